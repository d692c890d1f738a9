// Logic of the coolant-dq byte slice.
module dq_ctrl #(
  parameter int NDQ = 8
) (
  input  logic              ck2g,
  input  logic              rst_n,
  output logic              clk_out,
  input  logic [5:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,
  output logic [4*NDQ-1:0]  d,
  output logic              ser_en,
  output logic              oe,
  output logic [2:0]        vgp,
  output logic [2:0]        vgn,
  output logic [6:0]        zpu,
  output logic [6:0]        zpd,
  output logic              odt_en,
  output logic              zq_en,
  output logic              zq_sel,
  output logic              zq_swap,
  output logic              zq_clk,
  input  logic              zq_cmp,
  output logic              pvt_en,
  output logic              pvt_clk,
  input  logic [1:0]        pcode,
  input  logic [1:0]        ncode,
  output logic              dqsrx_en,
  output logic              dly_en,
  output logic              dly_half,
  output logic [7:0]        dly_code,
  output logic [5:0]        vref_code,
  input  logic              read_req,      // ck2g: a host read command
  output logic              read_cmd,      // ck2g: the read as issued to the memory
  input  logic              clk_r,
  input  logic              clk_f,
  input  logic [NDQ-1:0]    rx_r,
  input  logic [NDQ-1:0]    rx_f,
  output logic              train_done,
  output logic              train_error
);

  // CLOCKS AND RESETS
  logic       clk, gclk, gck2g;
  logic       rst_ck_n, rst_clk_n;
  logic [1:0] phase;
  logic       word_valid, tx_send;

  // registers
  logic [1:0]  mode;
  logic        prbs_en, host_reads, start_pulse, inject_pulse, clear_pulse, clock_ready_pulse;
  logic [7:0]  dqsrx_wait, settle_wait, lock_timeout, rx_timeout;
  logic [3:0]  zq_bound, min_pass, strobe_step, vref_step, count_words;
  logic        write_zq, write_pvt, write_full, write_half, write_read;
  logic [15:0] status;

  // mode control
  logic       gate_en, half, tx_on, strobe_open, fifo_reset, resume_check, running, idle;
  logic       resume_check_on;
  logic       start_refused, parked, train_start, host_reads_q;
  logic [7:0] resume_count;

  // ZQ and PVT
  logic            zq_clk_en, zq_busy, zq_done;
  logic [6:0]      probe_pu, probe_pd, zpu_code, zpd_code;
  logic [1:0][7:0] trip_pu, trip_pd;
  logic            err_pu_rail, err_pd_rail, err_spread;
  logic            pvt_clk_en, pvt_busy, pvt_done;
  logic [1:0]      pcode_major, ncode_major;

  // centring and sequence
  logic       centre_start, centre_done, centre_restart, centre_gate, no_eye, rx_time_out;
  logic [5:0] centre_vref, set_vref;
  logic [7:0] centre_dly, set_dly;
  logic       point_done, point_pass;
  logic [2:0] point_scan;
  logic [9:0] point_errors;
  logic       zq_start, pvt_start, train_restart, train_gate, centring, train_busy, train_active;
  logic       lock_time_out, latency_slip, latency_measure, latency_done;
  logic       gate_start, gate_done, gate_fail, gate_error, gate_busy, gate_marker, gate_once;
  logic       gate_trial;
  logic [3:0] gate_trial_latency, gate_trial_skip, gate_latency, word_skip;
  logic [15:0] codes_full, codes_half;
  logic [6:0] latency, latency_ref;
  logic [7:0] train_count;

  // data path
  logic [16*NDQ-1:0] tx_word, rx_word;
  logic [6:0]        word_position, sent_position, state0;
  logic              rx_valid, overflow;
  logic              stream, gate_closed, run_reset, gate_open, read_issue, read_req_q;
  logic              closed_clk, closed_gclk;   // gate_closed on the word clocks
  logic              rst_read_n;                // the read gate's own reset release
  logic [3:0]        burst_gray;
  logic [NDQ-1:0]    locked;
  logic              all_locked, checked;
  logic [7:0]        word_errors;
  logic [15:0]       error_total, word_total;

  dq_clocks u_clocks (
    .ck2g, .rst_n, .half, .gate_en, .tx_on, .zq_clk_en, .pvt_clk_en,
    .clk, .gclk, .gck2g, .rst_ck_n, .rst_clk_n, .phase, .word_valid, .tx_send,
    .clk_out, .zq_clk, .pvt_clk
  );

  // REGISTERS AND MODE
  // The mode's resume check pulse counts as waking, so the status stays waking from the idle exit
  // until the checker has locked and compared its latency.
  // Leaving host reads restarts the checker and its latency compare, as a resume does, because
  // the checker saw unrelated words.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) host_reads_q <= 1'b0;
    else            host_reads_q <= host_reads;

  assign resume_check_on = (resume_check || (host_reads_q && !host_reads && running)) && prbs_en;

  assign status = {parked, start_refused, half, overflow, latency_slip,
                   (!running && !idle) || resume_check_on || (train_active && !train_busy), idle,
                   half ? codes_half[15] : codes_full[15], all_locked,
                   rx_time_out || lock_time_out || gate_error, no_eye, err_spread, err_pd_rail, err_pu_rail,
                   train_busy, train_done};

  dq_regs u_regs (
    .clk, .gclk, .rst_n(rst_clk_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .mode, .prbs_en, .host_reads, .start_pulse, .inject_pulse, .clear_pulse, .clock_ready_pulse,
    .dqsrx_wait, .settle_wait,
    .lock_timeout, .rx_timeout, .zq_bound, .min_pass, .strobe_step, .vref_step, .count_words,
    .write_zq, .write_pvt, .write_full, .write_half, .write_read,
    .status,
    .zq_word({1'b0, zpd_code, 1'b0, zpu_code}),
    .zq_trip_pu({trip_pu[1], trip_pu[0]}),
    .zq_trip_pd({trip_pd[1], trip_pd[0]}),
    .pvt_word({2'b00, ncode_major, 2'b00, pcode_major, 1'b0, vgn, 1'b0, vgp}),
    .codes_full, .codes_half,
    .prbs_errors(error_total), .prbs_words(word_total),
    .latency({1'b0, latency_ref, 1'b0, latency}),
    .counts({resume_count, train_count}),
    .read_gate({half, 3'd0, word_skip, 4'd0, gate_latency})
  );

  dq_mode u_mode (
    .clk, .rst_n(rst_clk_n), .mode, .train_active, .start(start_pulse),
    .clock_ready(clock_ready_pulse), .gate_closed(closed_clk), .dqsrx_wait,
    .gate_en, .half, .tx_on, .odt_en, .dqsrx_en, .strobe_open, .fifo_reset, .resume_check,
    .train_start, .running, .idle, .parked, .start_refused, .resume_count
  );

  // TRAINING
  dq_zq u_zq (
    .clk(gclk), .rst_n(rst_clk_n), .start(zq_start), .bound(zq_bound), .zq_cmp,
    .write(write_zq), .wdata(reg_wdata),
    .zq_en, .zq_sel, .zq_swap, .zq_clk_en, .probe_pu, .probe_pd, .busy(zq_busy), .done(zq_done),
    .zpu(zpu_code), .zpd(zpd_code), .trip_pu, .trip_pd, .err_pu_rail, .err_pd_rail, .err_spread
  );

  dq_pvt u_pvt (
    .clk(gclk), .rst_n(rst_clk_n), .start(pvt_start), .pcode, .ncode,
    .write(write_pvt), .wdata(reg_wdata),
    .pvt_en, .pvt_clk_en, .busy(pvt_busy), .done(pvt_done), .pcode_major, .ncode_major, .vgp, .vgn
  );

  dq_centre u_centre (
    .clk(gclk), .rst_n(rst_clk_n), .start(centre_start),
    .vref_initial(set_vref), .dly_initial(set_dly),
    .min_pass, .strobe_step, .half, .vref_step, .count_words, .settle_wait, .lock_timeout,
    .rx_timeout, .rx_valid, .all_locked, .checked, .gate_closed(closed_gclk),
    .errors(word_errors),
    .checker_restart(centre_restart), .strobe_gate(centre_gate),
    .vref_code(centre_vref), .dly_code(centre_dly), .busy(), .done(centre_done), .no_eye,
    .rx_time_out, .point_done, .point_scan, .point_errors, .point_pass
  );

  dq_train u_train (
    .clk(gclk), .rst_n(rst_clk_n), .start(train_start), .half, .prbs_en,
    .resume_check(resume_check_on), .lock_timeout, .settle_wait,
    .write_full, .write_half, .write_read, .wdata(reg_wdata),
    .zq_start, .zq_done, .pvt_start, .pvt_done, .centre_start, .centre_done,
    .centre_no_eye(no_eye),
    .centre_vref, .centre_dly, .all_locked, .gate_closed(closed_gclk), .latency_measure,
    .latency_done,
    .latency, .gate_start, .gate_done, .gate_fail, .gate_trial_latency, .gate_trial_skip,
    .checker_restart(train_restart), .strobe_gate(train_gate), .centring, .busy(train_busy),
    .active(train_active),
    .done(train_done), .lock_time_out, .latency_slip, .gate_error, .vref_code(set_vref),
    .dly_code(set_dly), .codes_full, .codes_half, .latency_ref, .gate_latency, .word_skip,
    .train_count
  );

  dq_gatetrain #(.NDQ(NDQ)) u_gatetrain (
    .clk(gclk), .rst_n(rst_clk_n), .start(gate_start), .settle_wait, .gate_closed(closed_gclk),
    .rx_valid,
    .rx_word, .marker(gate_marker), .once(gate_once), .use_trial(gate_trial),
    .trial_latency(gate_trial_latency), .trial_skip(gate_trial_skip), .busy(gate_busy),
    .done(gate_done), .fail(gate_fail)
  );

  assign train_error = err_pu_rail || err_pd_rail || err_spread || no_eye || rx_time_out
                       || lock_time_out || gate_error;

  // ANALOG CONTROLS
  assign ser_en    = tx_on;
  assign oe        = tx_on;
  assign zpu       = zq_busy ? probe_pu : zpu_code;
  assign zpd       = zq_busy ? probe_pd : zpd_code;
  assign dly_half  = half;
  assign dly_code  = centring ? centre_dly : set_dly;
  assign vref_code = centring ? centre_vref : set_vref;

  // READS AND THE STROBE GATE
  // The logic reads back to back while it trains, checks a resume or counts PRBS, and otherwise
  // only on the host's commands. A code change stops the reads and waits for the gate to close.
  // The request is registered on the word clock before it crosses to the read gate's clock.
  always_ff @(posedge gclk or negedge rst_clk_n)
    if (!rst_clk_n) stream <= 1'b0;
    else            stream <= strobe_open && !fifo_reset && !centre_gate && !train_gate
                              && !gate_busy && (train_active || (prbs_en && !host_reads));

  dq_readgate u_readgate (
    .ck2g(gck2g), .rst_n(rst_read_n), .read_req(read_req_q), .stream, .once(gate_once), .phase,
    .gate_latency(gate_trial ? gate_trial_latency : gate_latency), .read_cmd(read_issue),
    .dly_en(gate_open), .run_reset, .burst_gray, .closed(gate_closed)
  );

  // The read side's reset is released through a flop of its own, so that the root's reset net
  // keeps its size (with the read gate on it, phase missed recovery by 19 ps at slow).
  always_ff @(posedge ck2g or negedge rst_ck_n)
    if (!rst_ck_n) rst_read_n <= 1'b0;
    else           rst_read_n <= 1'b1;

  // The gate and the command to the memory sit on ungated ck2g beside the root, like d: the
  // gated tree's insertion delay left them 34 ps late at slow. The command port is taken on the
  // fall of ck2g, half a cycle from the input and from the read gate's flops, because on the rise
  // it missed hold by 43 ps at the gated tree and by 5 ps at the root's crossing into it.
  always_ff @(negedge ck2g or negedge rst_read_n)
    if (!rst_read_n) read_req_q <= 1'b0;
    else             read_req_q <= read_req;

  always_ff @(posedge ck2g or negedge rst_read_n)
    if (!rst_read_n) begin
      read_cmd <= 1'b0;
      dly_en   <= 1'b0;
    end else begin
      read_cmd <= read_issue;
      dly_en   <= gate_open;
    end

  // Each word clock takes the gate's state through a flop of its own.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) closed_clk <= 1'b1;
    else            closed_clk <= gate_closed;

  always_ff @(posedge gclk or negedge rst_clk_n)
    if (!rst_clk_n) closed_gclk <= 1'b1;
    else            closed_gclk <= gate_closed;

  // DATA PATH
  dq_prbs_gen #(.NDQ(NDQ)) u_gen (
    .clk(gclk), .rst_n(rst_clk_n), .word_valid, .enable(train_busy || prbs_en),
    .marker(gate_marker),
    .inject(inject_pulse), .word(tx_word), .word_position
  );

  dq_txgear #(.NDQ(NDQ)) u_txgear (
    .gck2g, .ck2g, .rst_n(rst_ck_n), .phase, .send(tx_send), .word(tx_word), .word_position, .d,
    .sent_position
  );

  dq_rxpath #(.NDQ(NDQ)) u_rxpath (
    .clk_r, .clk_f, .rx_r, .rx_f, .clk(gclk), .rst_n(rst_clk_n), .run_reset, .burst_gray,
    .flush(fifo_reset), .skip(gate_trial ? gate_trial_skip : word_skip), .word(rx_word),
    .valid(rx_valid), .overflow
  );

  dq_prbs_check #(.NDQ(NDQ)) u_check (
    .clk(gclk), .rst_n(rst_clk_n), .valid(rx_valid), .rx_word,
    .restart(centre_restart || train_restart), .clear(clear_pulse),
    .count_enable(prbs_en && !train_busy), .locked, .all_locked, .checked,
    .errors(word_errors), .error_total, .word_total, .state0
  );

  dq_latency u_latency (
    .clk(gclk), .rst_n(rst_clk_n), .measure(latency_measure), .word_valid,
    .position(sent_position), .state0,
    .busy(), .done(latency_done), .latency
  );

endmodule
