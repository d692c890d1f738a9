// Idle activity of the synthesised dq_ctrl: a register write parks the running slice in idle.
`timescale 1ps/1ps
module tb_idle;

  localparam int NDQ       = 8;
  localparam int HALF_CK2G = 250;          // 2 GHz
  localparam int WINDOW    = 1024;         // ck2g cycles dumped: 256 word clocks, every count wraps

  logic              ck2g = 1'b0, rst_n = 1'b0, reg_we = 1'b0;
  logic [5:0]        reg_addr = '0;
  logic [15:0]       reg_wdata = '0;
  logic              clk_out, ser_en, oe, odt_en, zq_en, zq_sel, zq_swap, zq_clk;
  logic              pvt_en, pvt_clk, dqsrx_en, dly_en, dly_half, train_done, train_error;
  logic              read_cmd;
  logic [15:0]       reg_rdata;
  logic [4*NDQ-1:0]  d;
  logic [2:0]        vgp, vgn;
  logic [6:0]        zpu, zpd;
  logic [5:0]        vref_code;
  logic [7:0]        dly_code;

  always #HALF_CK2G ck2g = !ck2g;

  dq_ctrl dut (
    .ck2g, .rst_n, .clk_out, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .d, .ser_en, .oe, .vgp, .vgn, .zpu, .zpd, .odt_en, .zq_en, .zq_sel, .zq_swap, .zq_clk,
    .zq_cmp(1'b0), .pvt_en, .pvt_clk, .pcode(2'b01), .ncode(2'b01), .dqsrx_en,
    .dly_en, .dly_half, .dly_code, .vref_code, .read_req(1'b0), .read_cmd,
    .clk_r(1'b0), .clk_f(1'b0), .rx_r('0), .rx_f('0),
    .train_done, .train_error
  );

  // One register write, held over one word clock period of ck2g cycles.
  task automatic write_register(input logic [5:0] addr, input logic [15:0] data);
    @(negedge ck2g);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    repeat (4) @(negedge ck2g);
    reg_we    = 1'b0;
  endtask

  initial begin
    // RESET, THEN THE WAKE THAT FOLLOWS IT
    repeat (8) @(negedge ck2g);
    rst_n = 1'b1;
    repeat (2000) @(negedge ck2g);
    reg_addr = 6'h01;
    repeat (8) @(negedge ck2g);
    $display("idle_run_status = %h", reg_rdata);

    // PARK IN IDLE
    write_register(6'h00, 16'h0002);
    repeat (200) @(negedge ck2g);
    reg_addr = 6'h01;
    repeat (8) @(negedge ck2g);
    $display("idle_status = %h", reg_rdata);
    $display("idle_outputs = ser_en %b oe %b odt_en %b dqsrx_en %b dly_en %b zq_en %b pvt_en %b d %h",
             ser_en, oe, odt_en, dqsrx_en, dly_en, zq_en, pvt_en, d);

    // ACTIVITY WINDOW
    $dumpfile("idle.vcd");
    $dumpvars(0, dut);
    repeat (WINDOW) @(negedge ck2g);
    $dumpflush;
    $display("idle_window_ps = %0d", WINDOW * 2 * HALF_CK2G);
    $finish;
  end

endmodule
