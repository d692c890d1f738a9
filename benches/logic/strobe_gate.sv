// dqsdly's strobe gate as the block draws it: one flop takes en on each falling strobe edge.
`timescale 1ps/1ps
module strobe_gate (
  input  logic strobe,               // the strobe at dqsdly, low while quiet
  input  logic en,                   // dly_en
  output logic open_gate = 1'b0      // closed from power-up, as en is low then
);

  always @(negedge strobe) open_gate <= en;

endmodule
