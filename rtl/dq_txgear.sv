// TX gearbox: 16-bit words to bytes at the 1 GHz phase, bytes to nibbles on ck2g.
module dq_txgear #(
  parameter int NDQ = 8
) (
  input  logic              ck2g,     // gated in idle
  input  logic              rst_n,
  input  logic [1:0]        phase,    // divider phase; the word changes where it turns 0
  input  logic [16*NDQ-1:0] word,
  input  logic [6:0]        word_position,
  output logic [4*NDQ-1:0]  d,
  output logic [6:0]        sent_position   // tag of the word going out
);

  logic [8*NDQ-1:0] byte_now, byte_high;

  // The word is taken two ck2g cycles after the clk edge that launches it, and its high byte is
  // held until the low byte has gone out.
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      byte_now      <= '1;
      byte_high     <= '1;
      d             <= '1;
      sent_position <= '0;
    end else begin
      if (phase == 2'd1) sent_position <= word_position;
      for (int k = 0; k < NDQ; k++) begin
        d[4*k +: 4] <= phase[0] ? byte_now[8*k+4 +: 4] : byte_now[8*k +: 4];
        if (phase == 2'd1) begin
          byte_now[8*k +: 8]  <= word[16*k +: 8];
          byte_high[8*k +: 8] <= word[16*k+8 +: 8];
        end else if (phase == 2'd3) begin
          byte_now[8*k +: 8]  <= byte_high[8*k +: 8];
        end
      end
    end

endmodule
