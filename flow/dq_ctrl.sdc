# Times in ps and loads in fF (the ASAP7 Liberty units).

# CLOCKS
create_clock -name ck2g -period 500 [get_ports ck2g]

# The word clocks are ck2g through the clock gates at the root. clk and gclk pass one ck2g edge
# in four and gck2g every edge while the logic runs. Each is created on its gate's output, found
# as the driver of its net.
proc gate_output {net} {
  return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}
create_generated_clock -name clk   -source [get_ports ck2g] -edges {1 2 9} [gate_output clk]
create_generated_clock -name gclk  -source [get_ports ck2g] -edges {1 2 9} [gate_output gclk]
create_generated_clock -name gck2g -source [get_ports ck2g] -edges {1 2 3} [gate_output gck2g]

# The strobe at 8.0 Gb/s: clk_r rises on the strobe's rising edges, clk_f on its falling ones.
create_clock -name clk_r -period 250 -waveform {0 125} [get_ports clk_r]
create_clock -name clk_f -period 250 -waveform {125 250} [get_ports clk_f]

# Every corner of timing carries a 5 % on-chip variation derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set word_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set word_outputs [get_ports {reg_rdata* ser_en oe vgp* vgn* zpu* zpd* odt_en zq_en zq_sel zq_swap
  pvt_en dqsrx_en dly_half dly_code* vref_code* train_done train_error}]
set read_outputs [get_ports {dly_en read_cmd}]
set analog_clocks [get_ports {clk_out zq_clk pvt_clk}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [get_ports {d[*]}]
set_load 4 $word_outputs
set_load 4 $analog_clocks
set_load 4 $read_outputs

# SERIALISER DATA
# ser4 takes d[3:0] on ck270 (75 ps setup, 155 ps hold), which holds d still from 300 ps after ck0
# rises to 30 ps after the next rise. ck0 is ck2g, so the launch must land 30 to 300 ps after
# the ck2g edge that launches it: -max is the period less 300, -min is minus 30.
set_output_delay -clock ck2g -max 200 [get_ports {d[*]}]
set_output_delay -clock ck2g -min -30 [get_ports {d[*]}]

# SLICER OUTPUTS
# Each slicer decides on its strobe edge and its output is taken on the next one. The input delays
# are the slicer's clock-to-q (ss at 10 mV 33.9 ps, ff at 50 mV 17.5 ps). rx_r is against the
# clk_r rising edge that fires its slicer, rx_f against the clk_f rising edge (the strobe's fall).
set_input_delay -clock clk_r -max 33.9 [get_ports rx_r*]
set_input_delay -clock clk_r -min 17.5 [get_ports rx_r*]
set_input_delay -clock clk_f -max 33.9 [get_ports rx_f*]
set_input_delay -clock clk_f -min 17.5 [get_ports rx_f*]

# REGISTER PORT AND ANALOG CONTROLS
# The host and the analog blocks work on clk_out, which rises with clk. The host drives the
# register port on clk_out's fall, half a word period after the edge, within 400 ps.
set_input_delay -clock clk -max 1400 $word_inputs
set_input_delay -clock clk -min 1100 $word_inputs
set_output_delay -clock clk -max 1000 $word_outputs
set_output_delay -clock clk -min 0 $word_outputs
set_output_delay -clock ck2g -max 100 $analog_clocks
set_output_delay -clock ck2g -min 0 $analog_clocks

# READ COMMANDS AND THE STROBE GATE
# Reads are taken and issued on ck2g, and the gate opens a whole ck2g cycle ahead of a run's
# first strobe edge, so both hold the budget of the analog clocks.
set_input_delay -clock ck2g -max 200 [get_ports read_req]
set_input_delay -clock ck2g -min 50 [get_ports read_req]
set_output_delay -clock ck2g -max 100 $read_outputs
set_output_delay -clock ck2g -min 0 $read_outputs

# WORD HAND-OFF
# The gearbox takes each word at phase 1, two ck2g cycles after the word clock edge that launches it.
set gearbox_loads [get_pins {u_txgear.byte_now*/D u_txgear.byte_high*/D u_txgear.sent_position*/D}]
set_multicycle_path -setup 2 -from [get_clocks gclk] -to $gearbox_loads
set_multicycle_path -hold 1 -from [get_clocks gclk] -to $gearbox_loads

# half reaches the root's own flop from the always-on word clock. It changes only in idle, with
# the gated clocks stopped and at least four word clocks before any use, so it has two ck2g
# cycles.
set_multicycle_path -setup 2 -from [get_clocks clk] -to [get_pins {u_clocks.half_ck*/D}]
set_multicycle_path -hold 1 -from [get_clocks clk] -to [get_pins {u_clocks.half_ck*/D}]

# ASYNCHRONOUS INPUTS
# rst_n is released through two-flop synchronisers on ck2g and clk, and the comparator and detector
# codes pass two flops before use, so none of them has a path to time.
set_false_path -from [get_ports {rst_n zq_cmp pcode* ncode*}]

# The word domain's reset is released on clk while gate_en, which it also resets, holds gclk
# off, and gclk first runs after the resume's clock wait, so the release has no recovery or
# removal check against gclk.
set_false_path -from [get_cells -filter "ref_name =~ DFF*" {u_clocks.sync_clk?1?*}] -to [get_clocks gclk]

# The strobe domain's run reset and the FIFO's pointer clear are pulsed while the strobe gate is
# closed and end before it opens, so neither has a recovery check to meet against the strobe.
set_false_path -to [get_pins {u_rxpath.rst_w*/SETN u_rxpath.load_n*/RESETN u_rxpath.wbin*/RESETN
  u_rxpath.wbin*/SETN u_rxpath.wgray*/RESETN u_rxpath.wgray*/SETN}]

# STROBE CROSSINGS
# The FIFO crosses from the strobe into gclk on a gray pointer that moves half a strobe cycle
# before its entry is written, and an entry is read at least two gclk cycles after its pointer
# arrives. The
# crossings are held to one ck2g period, with no hold check. Into the strobe domain go the run's
# gray-coded burst count, through two flops on clk_r and read at least eight strobe edges after
# it moves, and the framing set-up, which changes only while the gate is closed: neither has a
# path to time.
set_false_path -from [get_clocks {gck2g gclk}] -to [get_clocks {clk_r clk_f}]
set_max_delay 500 -ignore_clock_latency -from [get_clocks {clk_r clk_f}] -to [get_clocks gclk]
set_false_path -hold -from [get_clocks {clk_r clk_f}] -to [get_clocks gclk]
