# Bit-by-bit model

The model is a byte lane of 8 DQ and one DQS, evaluated bit by bit from transistor block runs at one
corner. The logic's testbench trains against it (`ByteLane.decide`, `zq_cmp`, `pvt_codes`), and its
eye is compared with the transistor lane's at every corner. We build the RX-pad voltage by
superposing measured edges, because the edge changes with the slew code and the POD current follows
the data, so a statistical eye with one fixed linear edge would not do.

The code is `model/lane_model.py` (class `ByteLane`), `model/zq.py` (class `ZqPin`) and
`model/params.py` (`load_params`, which refuses a missing, garbled or out-of-range field with a
`ValueError` naming its key).

## RX-pad voltage

Bit j of DQ p crosses the TX pad at

    t_j = j * UI + t_ck0_to_pad + skew[p]

where t = 0 is the ck0 mid crossing that starts slot 0. When the file gives the two edges' own
latencies (`tx.t_ck0_to_pad_rise`, `tx.t_ck0_to_pad_fall`), each edge takes its own, so the TX-pad
DCD is kept. Bits before index 0 are 1 (POD idle high).

Each transition adds a measured RX-pad edge response, and the pad voltage is

    v(t) = VOH + sum over falling j of (VOL - VOH) * f(t - t_j)
               + sum over rising j of (VOH - VOL) * r(t - t_j)

f and r are the measured falling and rising responses (`tx.fall`, `tx.rise`, t = 0 at the TX-pad
mid crossing, so they include the channel), each taken from its level before the edge and divided
by the settled swing VOH - VOL. VOH and VOL are the settled RX-pad levels from the operating points
(`tx.voh`, `tx.vol`), never Ron and Rtt at VDDQ/2. A table is not stretched to reach 1 at its own
end. The lossy channel's slow tail leaves it 2 to 3 % of the swing short of the level after 1.46 ns
at ss, and stretching it would make every edge that much larger over its first nanosecond (the
model's eye came out 20 % wider than the transistor lane's at ss). The step's remainder enters when
the edge counts as settled, so a settled level is still the operating point's.

An edge older than its table has settled, so it enters only through the level of the bit it left.
The sum therefore runs over the last ceil(span / UI) + 1 bits (14 for a 1.6 ns table at 8.0 Gb/s).

## Strobe and decisions

Strobe decision i (both edges of DQS, one decision per UI) takes place at

    t_i = t_launch + i * UI + t_channel + t_pad_to_clk[dly_code] + t_drift + (i odd) * t_rf_err

t_i is the clk_r or clk_f mid crossing. Even i are rising strobe edges (slicer_r), odd i falling
ones (slicer_f). t_drift (`ByteLane.strobe_drift_s`, 0 unless a case sets it) is the strobe
path's move since training, which a logic case takes from the drift tables of the datasheet to
step the supply or temperature in idle. At 4.0 Gb/s the UI is 250 ps, and t_channel, the strobe table and t_rf_err are
the ones measured with dqsdly's half input high and a 2 GHz strobe (`dqs.t_channel_half`,
`dqs.t_pad_to_clk_half`, `dqs.t_rf_err_half`). A lane built at 4.0 Gb/s without them is refused.
The 8.0 Gb/s table is built from codes 0, 7, 8, 16, 32, 64 and 128, bits 0 to 2 sharing code 7's
weight. The half-rate table is built from codes 0, 31, 32, 64 and 128, bits 0 to 4 sharing code
31's weight, so that its run stays inside the step's CPU budget. On the runs at tt it is within
3.2 ps of a seven-code table. Decision i of DQ p is 1 when

    mean of v(t) over t_i + c +- a/2  >  VREF[vref_code] + offset[i mod 2] + kick_i + n_i,p

with these terms:

- c is the aperture centre from the clock crossing (`slicer.aperture_centre_s`, 0 when absent) and
  a the aperture width (`slicer.aperture_s`), averaged at 8 points.
- offset is +15 mV on slicer_r and -15 mV on slicer_f (`slicer.offset_v`), the same on every DQ.
- kick_i = kick_common + kick_v * (ones - zeros) / 8 over the byte's decisions at i - 1, and 0 for
  the first decision. `slicer.kick_v` is the VREF shift per decision with 8 slicers deciding alike,
  positive when deciding 1 raises VREF, and `slicer.kick_common_v` (0 when absent) the part that
  does not depend on the data. Older kicks are taken as recovered by the vrefdac decoupling.
- n is Gaussian noise of `slicer.noise_v_rms`, drawn per decision from the lane's seeded generator.

A whole-bit slip costs nothing, because the checker is self-seeding. `ByteLane.errors` therefore
counts, per DQ, the mismatches at the best alignment of decision i with bit i + s, for |s| <= 8.
`ByteLane.dead = True` makes every decision 0.

### Noise and jitter assumed

The model's error counts are estimates. The only random term is the threshold noise above. The
model has no random jitter and no supply noise. Deterministic timing enters through the measured
latencies, the per-pin skew (+-5 ps) and t_rf_err. ser4's phase error is not in the model,
because every bit slot starts exactly j * UI after ck0. The TX-pad DCD is in the model only when the
two edges' latencies are given.

## Driver codes

The file holds one measured code set in `tx` (the logic's trained codes at the corner) and further
sets in `tx_sets`. Each set carries its codes (`zpu`, `zpd`, `vg.vgn`, `vg.vgp`), its edges,
latencies and levels, all from a tx run and an operating point at those codes. The model bench
measures three sets a corner: the logic's ZQ codes with its slew code, the same ZQ codes with the
typical slew code (the uncompensated slew figures), and the typical ZQ codes 41 and 38 with the
logic's slew code, which a ZQ error loads. `ByteLane.set_tx_codes(zpu, zpd, vgn, vgp)` and the
`tx_codes` argument of `decide` select a set; a code set with no measured edge raises a
`ValueError` naming the sets that were measured. The logic's testbench passes the codes the logic
drives with every batch.

## Calibration answers

`zq_cmp(sel, swap, code_pu, code_pd)` computes the zqcal comparator at the corner. With sel = 0 the
replica's pull-up drives the ZQ pin against the resistor R to ground, and with sel = 1 the inner
replica's pull-up, at the live code code_pu, drives node mid against its own pull-down at code_pd.
The comparator trips at VREF + offset when straight and at VREF - offset when swapped (VREF of the
zqcal run, offset the stated 8 mV). Each node's voltage falls as the current out of it grows, so the
decision needs the leg currents only at the threshold v:

    sel = 0:  cmp = 1  when  I_pu(code_pu, v) < v / R
    sel = 1:  cmp = 1  when  I_pu(code_pu, v) > I_pd(code_pd, v)

I_pu and I_pd are the replica leg's pull-up and pull-down currents at every code with the pad held
at each threshold (`zq.leg_pu_i`, `zq.leg_pd_i`). cmp = 1 asks for a higher code. R is 240 ohm by
default, any value a case sets (`ByteLane(..., zq_resistor=R)` or `lane.zq_resistor`), infinity for
an open pin (the pull-up reads too strong at every code) and 0 for a shorted one (too weak).
`ZqPin.calibrate()` runs the logic's search on the comparator and returns the trips and codes a
correct logic reaches. As in the logic, each search probes code 127 first and ends with a trip of 128
when it reads 1; a pull-up trip of 0 or 128 returns no pull-down trips or codes, because the logic
then skips the pull-down search and loads its typical codes. The tables hold all 128 codes, and the
impedance tables (`zq.ron_pu`, `zq.ron_pd`, `zq.rtt`) span the trips plus and minus 16 codes and the
typical codes, which holds every resistor case from 228 to 252 ohm. The model bench checks at 240 ohm that these trips are the
zqcal block's own transistor trips within one code. It takes the block's decisions at each computed
trip and the code below it, and where the two do not bracket the block's trip, at one code further;
the pull-down's decisions are taken against the pull-up at the rounded mean of the block's pull-up
trips, as the block's search does. `make zqsearch` runs the block's whole search against the
computed comparator at one corner. `pvt_codes()` returns the detector codes (pcode, ncode) of the corner.

## Eye and comparison with the transistor lane

`ByteLane.eye(vref_code, dly_code)` sends the lane's burst (16 bits of 1010, then PRBS7 of at least
127 bits, without the quiet line ahead of it) on one DQ with no skew. It builds v(t) on a grid of UI/128 and measures it with the
project's measurements as the lane does: `find_t0` for the start of bit 0 at the RX pad, then `eye`
over the PRBS section, at VREF[vref_code] or at the mid-level when no code is given. The lane
measures its width at the mid-level, so the comparison passes no VREF code. It also returns
`strobe_to_centre_s`, the median over the decisions in the PRBS section of the strobe instant less
the eye's horizontal centre. The transistor lane prints the same figure as `strobe_to_centre_ps`.
`sample_to_centre_s` adds the aperture centre c.

`eye_error_pct(model_eye, lane_eye)` returns three errors and their worst (`worst_pct`, the figure of
the row model_eye_error, limit 20 %):

| error | definition |
|---|---|
| height_pct | abs(model height - lane height) / lane height |
| width_pct | abs(model width - lane width) / lane width |
| centre_pct | abs(model strobe_to_centre - lane strobe_to_centre) / lane width, wrapped to +-UI/2 |

`lane_eye(figures, ui)` takes the lane's printed `eye_height_mv`, `eye_width_ui` and
`strobe_to_centre_ps`. A closed transistor eye is refused, since no error can be stated against it.

`margin_scan(vref_code, dly_code)` counts the byte's errors on PRBS7 against every strobe code at
one VREF code and every VREF code at one strobe code (`plot_margin` draws it). The command
`python3 -m model.lane_model PARAMS --vref-code V --dly-code D [--plot PNG]` prints the model's eye,
errors and energy.

The half-rate lane (`make lane-half`, outside CI) runs the transistor lane at 4.0 Gb/s on the
codes of the logic's half-rate training and prints the same eye, error and energy figures. It
makes no comparison with the model.

## Energy

Energy is an estimate from block energies, per bit of the byte. Every DQ counts whole and the byte's
shared parts are divided by 8. For the bits b of 8 DQ over n bit times:

    E_bit = [ N_low * P_term * UI + N_rise * E_rise + N_fall * E_fall + 8n/4 * E_clock
              + 8n * E_decision + n/2 * E_dqs + n * UI * (P_dqs + P_vref) ] / (8n)

Each rate takes its own block energies: `energy` at 8.0 Gb/s and `energy_half` at 4.0 Gb/s,
which holds the same keys. At 4.0 Gb/s the UI doubles, so the termination and static shares
double as well. A lane asked for its 4.0 Gb/s energy without `energy_half` raises a `ValueError`
and never falls back on the 8.0 Gb/s figures. The default pattern is one PRBS7 period on every DQ
(63 low bits in 127).

| key (`energy.`) | unit | meaning |
|---|---|---|
| p_term_low_w | W | VDDQ power of one DQ while its pad is low (odt through channel and pull-down) |
| e_tx_rise_j | J | ser4, predrv and drv supply energy of one rising pad edge, clock excluded |
| e_tx_fall_j | J | the same for one falling pad edge |
| e_tx_clock_j | J | ser4 and its clock buffers per ck0 cycle (4 bits) with the data held |
| e_rx_decision_j | J | one slicer decision, including its clock load |
| e_dqs_cycle_j | J | dqsrx and dqsdly switching per DQS cycle (2 bits), with the byte's load |
| p_dqs_static_w | W | DQS path static power: the pair's termination and dqsrx bias |
| p_vref_w | W | vrefdac static power |

The 4.0 Gb/s figures come from runs at that rate:

- The TX energies come from a tx run with 1 GHz quadrature clocks and 250 ps bits at the logic's
  ZQ and slew codes. `e_tx_clock_j` is per 1 GHz ck0 cycle, which still carries 4 bits.
- The DQS path energies and the decision energy come from the half-rate DQS run (half = 1, 2 GHz
  strobe). The byte's 16 slicers sit on their own supply there and decide once a strobe cycle
  with their inputs held. The capture flops are on a supply of their own and are not counted.
- `p_term_low_w` and `p_vref_w` are DC figures and are the 8.0 Gb/s ones.

`energy_half.method` holds a method string for each family (`tx`, `dqs`, `rx`, `dc`).

## Idle power

Idle power is not a model estimate. The model bench measures it at each corner (the row holds it at
tt) as the sum of the byte slice's analog blocks, each from transistor runs in its idle state, and
the logic, costed from the kit's Liberty with the activity of its own simulation in idle.

The analog blocks sit in one deck at their operating point, each kind on its own supply source,
with the trained codes held and every enable as the logic drives it in idle:

- one DQ pin of the eight: predrv and drv with oe = 0, the pad, odt off, the channel to the
  memory's pad, and its two slicers, all counted 8 times;
- the DQS pair: both pads and channels, two odt off, dqsrx off and dqsdly with en = 0, which holds
  out_r low and out_f high;
- vrefdac on at the trained code, pvtdet_p and pvtdet_n off with their clock low, and zqcal off
  with sel and swap high (a calibration leaves them there) and the bench 240 ohm on its pin.

With the driver and the terminations off at both ends, each pad floats at the level where the
leakage of its off pull-up and pull-down legs balances, and the operating point gives that level
(the bench prints it).

Two parts need short transients. ser4 keeps its quadrature clocks in idle, so one ser4 runs with en
= 0 and 2 GHz clocks through kit-size buffers, loaded by predrv. Its own supply is averaged over
four ck0 cycles. Each clock pin is costed at vdd times the charge it stores and gives back in a
period, the swing of the running integral of a sense source's current, because the solver's
ringing on that current would double a sum of its inflow. Both are counted 8 times. The
falling-edge slicer parks with its clock high, where a DC operating point leaves its latch at the
metastable point, so the pin's two slicers run on their own with the pad and VREF levels of the
idle deck, clk_f rising once, and are measured 1.5 ns later, counted 8 times.

The logic is synthesised by the bench itself from rtl/ (top dq_ctrl) onto the flow's RVT cells
with its slow library, as the flow maps it. The netlist runs in Icarus on the kit's cell models:
reset, the wake that follows it, then a register write of mode 2, which parks the running slice in
idle as a host does after training (the mode register resets to full rate, so a slice left after
reset wakes and runs). The testbench checks that the status shows idle, that every analog enable
is low and that d sits at 1111, then dumps 1024 ck2g cycles at 2 GHz, over which every counter
that still runs in idle wraps. OpenSTA reads that VCD onto the netlist and reports power from the
Liberty corner nearest the transistor corner: TT for tt, SS for ss and FF for ff (0.70, 0.63 and
0.77 V). Every flop and clock gate is costed at its own activity, and no pin may be left without
one. The loads are pin capacitances alone, because the idle step does not place the logic.

| figure | meaning |
|---|---|
| idle_mw | idle_analog_mw + idle_logic_mw |
| idle_analog_mw | the sum of the idle_*_uw parts |
| idle_BLOCK_uw | one block kind in the byte, idle_BLOCK_copies of it |
| idle_ser4_clock_pins_uw | the charge that the 8 ser4 clock inputs take from the clock buffers |
| idle_logic_mw, idle_logic_leakage_uw | the logic from Liberty, and its leakage share |
| idle_flops_clk, idle_flops_ck2g | flops whose clock still toggles in idle, on the word clock and on ck2g |
| idle_flops_gated, idle_flops_other | flops whose clock is stopped, and any at another rate |
| idle_dq_pad_v, idle_dqs_t_pad_v, idle_dqs_c_pad_v, idle_vref_v | pad and VREF levels in idle |
| cpu_idle_s, cpu_idle_gmin_s, cpu_idle_ser4_s, cpu_idle_slicer_s, cpu_idle_logic_s | CPU time of each part (idle_gmin runs only where source stepping fails) |

## Parameters

One JSON file per corner (schema 1), written by the model bench from block runs at that corner.
All times are in s, voltages in V and resistances in ohm.

| key | meaning | source |
|---|---|---|
| ui | 8.0 Gb/s UI (125 ps) | bench timing |
| zq.cmp_v | comparator thresholds [straight, swapped]: zqcal's VREF plus and minus the offset | zqcal run |
| zq.leg_pu_i, zq.leg_pd_i | replica leg current at each threshold, [straight, swapped] x 64 codes | leg operating points (zqcmp deck) |
| zq.pu_trip, zq.pd_trip | the zqcal block's own trip codes at 240 ohm [straight, swapped], kept as the check of the computed comparator | zqcal decisions at the computed trips and next to them, with the stated offset |
| zq.ron_pu, ron_pd, rtt | impedance per code near the trips | drv and odt operating points |
| pvt.pcode, pvt.ncode | detector codes (0, 1 or 3) | pvtdet_p and pvtdet_n runs |
| tx.zpu, tx.zpd, tx.vg | the set's codes | the logic's calibration |
| tx_sets | further code sets, each with the fields of tx (the slews optional) | tx runs |
| tx.t_ck0_to_pad | ck0 edge to TX-pad mid crossing (ser4, predrv, drv) | tx run |
| tx.t_ck0_to_pad_rise, _fall | the same for each edge (optional) | tx run |
| tx.rise, tx.fall | RX-pad response to one isolated edge, at least 1.5 ns, settled | tx run with channel and odt |
| tx.voh, tx.vol | settled RX-pad levels | operating points |
| dqs.t_launch | bench DQS first rising mid crossing | bench timing (DQS_LAUNCH) |
| dqs.t_channel | DQS source crossing to RX DQS pad zero crossing | dqs run |
| dqs.t_pad_to_clk | RX DQS pad crossing to clk_r rising crossing, 256 codes | dqs run, dqsdly loaded by 16 slicers |
| dqs.t_pad_to_clk_half | the same with half = 1 (optional, needed at 4.0 Gb/s), with its `_method` | half-rate dqs run, 2 GHz strobe |
| dqs.t_rf_err | out_f - out_r less half a DQS period, worst over codes | dqs run |
| dqs.t_rf_err_half, t_channel_half | t_rf_err and t_channel at half rate (required with the half-rate table) | half-rate dqs run |
| slicer.offset_v | [slicer_r, slicer_f] offsets | stated, +-15 mV |
| slicer.noise_v_rms, aperture_s, clk_to_q_s | slicer noise, aperture width, clk-to-q | slicer run or budget |
| slicer.aperture_centre_s | aperture centre from the clk crossing (optional) | aperture scans: 8 ps, then 1 ps and 0.25 ps steps inside the bracket |
| slicer.kick_v, kick_common_v | VREF shift one UI after 8 slicers decide alike, by sign and common (optional) | vrefdac run with 16 slicers |
| vref.v | vrefdac output, 64 codes | one DC sweep of the vrefdac, checked at code 32 with the byte's 16 slicers on it |
| byte.skew_s | stated per-pin skew, 8 values within +-5 ps | stated |
| energy | the keys above | block runs |
| energy_half | the same keys at 4.0 Gb/s and their method strings (optional, needed at 4.0 Gb/s) | block runs at 4.0 Gb/s |

The clk-to-q time is checked but does not enter the decisions. It adds the same latency to every
decision, and the testbench reads the decisions on the logic's own strobe. Fields not named here
(vdd, temp, rscale, cscale, `zq.pd_against_pu_code`, `pvt.*_margin_pct`, the slews) are
checked and carried for the record, and any other field is ignored.

The model assumes linear superposition of one rising and one falling edge. A pattern-dependent
edge (a second edge before the first has settled, with the legs in a different part of their
curves) shows up as a difference from the transistor eye, which the row model_eye_error bounds.
