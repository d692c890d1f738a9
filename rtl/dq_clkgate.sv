// Glitch-free clock gate: the enable is taken while the clock is low.
module dq_clkgate (
  input  logic clk_in,
  input  logic rst_n,
  input  logic enable,
  output logic clk_out
);

  // A falling-edge flop in place of the usual latch keeps the netlist free of latches; the enable
  // then has half a clock period to arrive.
  logic enable_q;

  always_ff @(negedge clk_in or negedge rst_n)
    if (!rst_n) enable_q <= 1'b0;
    else        enable_q <= enable;

  assign clk_out = clk_in & enable_q;

endmodule
