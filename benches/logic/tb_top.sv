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
  // ser4 idles high with ser_en low, the POD idle level.
  logic [31:0]       ck_count = 0;
  logic [16*NDQ-1:0] tx_accumulate, tx_word = '1;
  logic [31:0]       tx_number = 0;
  logic              tx_tick = 1'b0;

  always @(posedge ck2g) begin
    for (int k = 0; k < NDQ; k++)
      tx_accumulate[16*k +: 16] = {ser_en && oe ? d[4*k +: 4] : 4'hF, tx_accumulate[16*k+4 +: 12]};
    if (ck_count % 4 == 3) begin
      tx_word   <= tx_accumulate;
      tx_number <= ck_count / 4;
    end
    tx_tick  <= ck_count % 4 == 3;
    ck_count <= ck_count + 1;
  end

  // STROBE AND SLICER PLAY-BACK
  // Four strobe slots follow each ck2g edge, one UI apart, delayed by the strobe code. Slot s
  // plays decision s mod 16 of word s / 16 - AHEAD; even slots are clk_r edges, odd ones clk_f.
  logic [16*NDQ-1:0] decisions [32];
  integer            slot = -1;
  integer            ui_ps, phase_ps;
  logic              on_r = 1'b0, on_f = 1'b0;

  initial for (int w = 0; w < 32; w++) decisions[w] = '1;

  // dqsrx passes no strobe edge until its valid time after en rises.
  time dqsrx_rise = 0;
  logic strobe_valid;

  always @(posedge dqsrx_en) dqsrx_rise = $time;

  assign strobe_valid = dly_en && dqsrx_en;

  always @(rx_in)
    for (int w = 0; w < BATCH; w++)
      decisions[(rx_in[8+BATCH*16*NDQ-1 -: 8] + w) % 32] = rx_in[16*NDQ*w +: 16*NDQ];

  always @(posedge ck2g) begin
    ui_ps    = slow_clock ? 250 : 125;
    phase_ps = 100 + strobe_offset_ps + dly_code * (dly_half ? 2 : 1);
    for (int k = 0; k < 4; k++) slot <= #(phase_ps + k * ui_ps) 4 * ck_count + k;
  end

  always @(slot) begin
    logic [16*NDQ-1:0] word;
    word = decisions[(slot / 16 + 32 - AHEAD) % 32];
    if (slot % 2 == 0) begin
      clk_f = 1'b0;
      on_f  = strobe_valid && $time - dqsrx_rise >= dqsrx_valid_ps;
      if (on_r) begin
        clk_r = 1'b1;
        for (int k = 0; k < NDQ; k++) rx_r[k] <= #30 word[16*k + slot % 16];
      end
    end else begin
      clk_r = 1'b0;
      on_r  = strobe_valid && $time - dqsrx_rise >= dqsrx_valid_ps;
      if (on_f) begin
        clk_f = 1'b1;
        for (int k = 0; k < NDQ; k++) rx_f[k] <= #30 word[16*k + slot % 16];
      end
    end
  end

endmodule
