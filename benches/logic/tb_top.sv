// Testbench top for the cocotb bench of dq_ctrl: clocks, strobe and slicer playback.
`timescale 1ps/1ps
module tb_top #(
  parameter int NDQ   = 8,
  parameter int BATCH = 8,            // words of decisions the model gives at once
  parameter int AHEAD = BATCH + 2     // words from a TX word to the play-back of its decisions
);

  // BENCH CONTROLS (driven from cocotb)
  logic              rst_n = 1'b0;
  logic              slow_clock = 1'b0;        // ck2g at 1 GHz in place of 2 GHz
  logic [5:0]        reg_addr = '0;
  logic [15:0]       reg_wdata = '0;
  logic              reg_we = 1'b0;
  logic              zq_cmp = 1'b0;
  logic [1:0]        pcode_set = 2'd1, ncode_set = 2'd1;
  integer            strobe_offset_ps = 0;     // strobe and data later against ck2g
  integer            dqsrx_valid_ps = 0;       // dqsrx's valid time after its enable rises
  integer            path_ps = 0;              // strobe path at code 0 beyond the first 100 ps
  integer            postamble = 2;            // strobe edges after a run's last burst
  integer            preamble = 8;             // strobe edges ahead of a run's first burst
  integer            drift_ps = 0;             // strobe drift after training
  integer            ahead = AHEAD;            // play-back depth: a read returns the TX word this
                                               // many words older than its command
  logic              read_req = 1'b0;
  logic [8+BATCH*16*NDQ-1:0] rx_in = '0;       // {first word number, BATCH words of decisions}

  // DUT
  logic              ck2g = 1'b0;
  logic              clk_out, ser_en, oe, odt_en, zq_en, zq_sel, zq_swap, zq_clk;
  logic              pvt_en, pvt_clk, dqsrx_en, dly_en, dly_half, train_done, train_error;
  logic [15:0]       reg_rdata;
  logic [4*NDQ-1:0]  d;
  logic [2:0]        vgp, vgn;
  logic [6:0]        zpu, zpd;
  logic [5:0]        vref_code;
  logic [7:0]        dly_code;
  logic [1:0]        pcode = '0, ncode = '0;
  logic              clk_r = 1'b0, clk_f = 1'b0;
  logic [NDQ-1:0]    rx_r = '0, rx_f = '0;
  logic              read_cmd;

  dq_ctrl #(.NDQ(NDQ)) dut (.*);

  // CK2G
  always #((slow_clock ? 1000 : 500) / 2) ck2g = !ck2g;

  // PVT DETECTORS
  // Each launch is sampled on the falling edge of pvt_clk; outputs hold while pvt_en is low.
  always @(negedge pvt_clk)
    if (pvt_en) begin
      pcode <= pcode_set;
      ncode <= ncode_set;
    end

  // TX CAPTURE
  // ser4 idles high with ser_en low, the POD idle level. A word's last nibble is on d while the
  // logic's phase is 2, so the words collected here are the logic's own.
  logic [31:0]       ck_count = 0;
  logic [16*NDQ-1:0] tx_accumulate, tx_word = '1;
  logic [31:0]       tx_number = 0;
  logic              tx_tick = 1'b0;

  always @(posedge ck2g) begin
    for (int k = 0; k < NDQ; k++)
      tx_accumulate[16*k +: 16] = {ser_en && oe ? d[4*k +: 4] : 4'hF, tx_accumulate[16*k+4 +: 12]};
    if (dut.phase == 2'd2) begin
      tx_word   <= tx_accumulate;
      tx_number <= ck_count / 4;
    end
    tx_tick  <= dut.phase == 2'd2;
    ck_count <= ck_count + 1;
  end

  // MEMORY
  // Each read returns one tagged TX word, ahead words older than its command, as a burst that
  // starts RL_MEMORY ck2g cycles after the command. A run's DQS toggles preamble edges ahead of
  // its first burst and postamble edges after its last; seamless reads (BL/2 apart) add no
  // preamble. The memory parks DQS_t low after its postamble, so a read whose edges would end
  // high gets one more falling edge. Edge k of a burst plays the model's decision of edge
  // k - preamble of its word in the TX stream, so that the strobe path at the code (the UI by
  // which a strobe edge trails the DQ bit it samples) is the model's own.
  localparam int RL_MEMORY = 6;
  localparam int SLOTS     = 256;

  logic              slot_edge [SLOTS];
  integer            slot_index [SLOTS];      // decision number: 16 x word number + bit
  integer            last_read = -100;
  integer            read_count = 0;          // reads taken, and the tag and cycle of each
  integer            read_tag [256];
  integer            read_cycle [256];

  initial for (int s = 0; s < SLOTS; s++) begin
    slot_edge[s]  = 1'b0;
    slot_index[s] = 0;
  end

  always @(posedge ck2g)
    if (read_cmd) begin
      integer first, tag, edges;
      first = 4 * (ck_count + RL_MEMORY);
      tag   = ck_count / 4 - ahead;
      edges = preamble + 16 + postamble;
      edges = edges + edges % 2;
      for (int k = ck_count - last_read == 4 ? preamble : 0; k < edges; k++) begin
        slot_edge[(first + k) % SLOTS]  = 1'b1;
        slot_index[(first + k) % SLOTS] = 16 * tag + k - preamble;
      end
      last_read = ck_count;
      read_tag[read_count % 256]   = tag;
      read_cycle[read_count % 256] = ck_count;
      read_count = read_count + 1;
    end

  // STROBE AND SLICER PLAY-BACK
  // Four strobe slots follow each ck2g edge, one UI apart, delayed by the strobe path and code.
  // Even slots are clk_r edges, odd ones clk_f, and a slot carries an edge only inside a burst.
  logic [16*NDQ-1:0] decisions [32];
  integer            slot = -1;
  integer            ui_ps, phase_ps;
  logic              strobe = 1'b0;           // the strobe at dqsdly's gate
  logic              open_gate;

  initial for (int w = 0; w < 32; w++) decisions[w] = '1;

  // dqsrx passes no strobe edge until its valid time after en rises, and holds its output low
  // while en is low.
  time dqsrx_rise = 0;

  always @(posedge dqsrx_en) dqsrx_rise = $time;
  always @(negedge dqsrx_en) strobe = 1'b0;

  // GATE
  // dqsdly's gate (benches/logic/strobe_gate.sv) opens on a falling strobe edge that reaches it.
  // An out_f edge passes on a falling strobe edge when the gate was open before it.
  strobe_gate gate (.strobe, .en(dly_en), .open_gate);

  always @(rx_in)
    for (int w = 0; w < BATCH; w++)
      decisions[(rx_in[8+BATCH*16*NDQ-1 -: 8] + w) % 32] = rx_in[16*NDQ*w +: 16*NDQ];

  always @(posedge ck2g) begin
    ui_ps    = slow_clock ? 250 : 125;
    phase_ps = 100 + path_ps + drift_ps + strobe_offset_ps + dly_code * (dly_half ? 2 : 1);
    for (int k = 0; k < 4; k++) slot <= #(phase_ps + k * ui_ps) 4 * ck_count + k;
  end

  always @(slot) begin
    logic [NDQ-1:0] level;
    integer         s;
    logic           strobe_valid;
    s = slot % SLOTS;
    strobe_valid = dqsrx_en && $time - dqsrx_rise >= dqsrx_valid_ps;
    for (int k = 0; k < NDQ; k++)
      level[k] = decisions[(slot_index[s] / 16) % 32][16*k + slot_index[s] % 16];
    if (slot % 2 == 0) begin
      clk_f = 1'b0;
      if (slot_edge[s] && strobe_valid) begin
        strobe = 1'b1;
        if (open_gate) begin
          clk_r = 1'b1;
          rx_r <= #30 level;
        end
      end
    end else begin
      clk_r = 1'b0;
      if (slot_edge[s] && strobe_valid) begin
        if (open_gate) begin
          clk_f = 1'b1;
          rx_f <= #30 level;
        end
        strobe = 1'b0;
      end
    end
    slot_edge[s] = 1'b0;
  end

endmodule
