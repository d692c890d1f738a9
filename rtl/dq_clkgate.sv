// Glitch-free clock gate: the enable is taken while the gated clock is low.
module dq_clkgate #(
  parameter bit ON_FALL = 1'b0    // pass the falling edges of clk_in, as rising edges
) (
  input  logic clk_in,
  input  logic rst_n,
  input  logic enable,
  output logic clk_out
);

  // A flop on the opposite edge in place of the usual latch keeps the netlist free of latches; the
  // enable then has half a clock period to arrive.
  logic enable_q;

  // The falling-edge gate serves a 4 GHz strobe, where half a period holds no resettable flop's
  // clock-to-q, so its reset is synchronous.
  if (ON_FALL) begin : g_fall
    always_ff @(posedge clk_in) enable_q <= rst_n && enable;

    assign clk_out = !clk_in & enable_q;
  end else begin : g_rise
    always_ff @(negedge clk_in or negedge rst_n)
      if (!rst_n) enable_q <= 1'b0;
      else        enable_q <= enable;

    assign clk_out = clk_in & enable_q;
  end

endmodule
