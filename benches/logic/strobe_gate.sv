// dqsdly's strobe gate: a flop that takes en on each falling strobe edge and is cleared while en
// and the strobe are both low.
`timescale 1ps/1ps
module strobe_gate (
  input  logic strobe,               // the strobe at dqsdly, low while quiet
  input  logic en,                   // dly_en
  output logic open_gate = 1'b0
);

  always @(negedge strobe or negedge en)
    if (!strobe) open_gate <= en;

endmodule
