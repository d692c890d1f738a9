// dq_zq alone against a comparator read from a table of decisions.
`timescale 1ns / 1ps
module tb_zq;
  import dq_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [3:0] bound;
  logic       zq_cmp;
  logic       zq_en, zq_sel, zq_swap, zq_clk_en, busy, done;
  logic [6:0] probe_pu, probe_pd, zpu, zpd;
  logic [1:0][7:0] trip_pu, trip_pd;
  logic       err_pu_rail, err_pd_rail, err_spread;

  // DECISIONS
  // pull_up[swap * 128 + code]; pull_down[(swap * 128 + pull-up code) * 128 + code]
  logic pull_up [0:255];
  logic pull_down [0:32767];

  dq_zq dut (
    .clk, .rst_n, .start, .bound, .zq_cmp, .write(1'b0), .wdata(16'd0),
    .zq_en, .zq_sel, .zq_swap, .zq_clk_en, .probe_pu, .probe_pd, .busy, .done,
    .zpu, .zpd, .trip_pu, .trip_pd, .err_pu_rail, .err_pd_rail, .err_spread
  );

  assign zq_cmp = zq_sel ? pull_down[{zq_swap, probe_pu, probe_pd}] : pull_up[{zq_swap, probe_pu}];

  always #1 clk = !clk;

  initial begin
    string table_file;
    int    bound_value;
    if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("bound=%d", bound_value)) begin
      $display("tb_zq: +table= and +bound= are needed");
      $finish;
    end
    $readmemb({table_file, ".pu"}, pull_up);
    $readmemb({table_file, ".pd"}, pull_down);
    bound = bound_value[3:0];
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    fork
      begin
        @(posedge done);
        @(negedge clk);
        $display("zq: trips %0d %0d %0d %0d codes %0d %0d errors %b%b%b", trip_pu[0], trip_pu[1],
                 trip_pd[0], trip_pd[1], zpu, zpd, err_pu_rail, err_pd_rail, err_spread);
      end
      begin
        repeat (5000) @(posedge clk);
        $display("zq: no end");
      end
    join_any
    $finish;
  end
endmodule
