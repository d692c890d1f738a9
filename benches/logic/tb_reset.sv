// Reset test of dq_ctrl: output bits left X or Z with every input held at 0, then at 1.
`timescale 1ps/1ps
module tb_reset;

  localparam int NDQ = 8;

  logic              ck2g = 1'b0, rst_n = 1'b1, run_clock = 1'b0, level = 1'b0;
  logic              clk_out, ser_en, oe, odt_en, zq_en, zq_sel, zq_swap, zq_clk;
  logic              pvt_en, pvt_clk, dqsrx_en, dly_en, dly_half, train_done, train_error;
  logic              read_cmd;
  logic [15:0]       reg_rdata;
  logic [4*NDQ-1:0]  d;
  logic [2:0]        vgp, vgn;
  logic [6:0]        zpu, zpd;
  logic [5:0]        vref_code;
  logic [7:0]        dly_code;
  integer            unknown = 0;

  dq_ctrl #(.NDQ(NDQ)) dut (
    .ck2g, .rst_n, .clk_out,
    .reg_addr({6{level}}), .reg_wdata({16{level}}), .reg_we(level), .reg_rdata,
    .d, .ser_en, .oe, .vgp, .vgn, .zpu, .zpd, .odt_en, .zq_en, .zq_sel, .zq_swap, .zq_clk,
    .zq_cmp(level), .pvt_en, .pvt_clk, .pcode({2{level}}), .ncode({2{level}}), .dqsrx_en,
    .dly_en, .dly_half, .dly_code, .vref_code, .read_req(level), .read_cmd,
    .clk_r(level), .clk_f(level), .rx_r({NDQ{level}}), .rx_f({NDQ{level}}),
    .train_done, .train_error
  );

  wire [66+4*NDQ-1:0] outputs = {clk_out, reg_rdata, d, ser_en, oe, vgp, vgn, zpu, zpd, odt_en,
                                  zq_en, zq_sel, zq_swap, zq_clk, pvt_en, pvt_clk, dqsrx_en,
                                  dly_en, dly_half, dly_code, vref_code, train_done, train_error,
                                  read_cmd};

  always #250 if (run_clock) ck2g = !ck2g;

  task automatic count(input string when);
    integer n;
    n = 0;
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    if (n != 0) $display("inputs at %0d, %s: %0d output bits X or Z", level, when, n);
    unknown += n;
  endtask

  // SEQUENCE
  // Reset falls before any clock edge, is held over 40 ck2g cycles, then released for 400.
  initial begin
    for (int v = 0; v < 2; v++) begin
      level     = v;
      run_clock = 1'b0;
      rst_n     = 1'b0;
      #1000 count("reset, no clock");
      run_clock = 1'b1;
      #20000 count("reset, ck2g running");
      rst_n = 1'b1;
      #200000 count("400 ck2g cycles after release");
    end
    $display("reset_unknown_bits = %0d", unknown);
    $finish;
  end

endmodule
