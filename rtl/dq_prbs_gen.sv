// PRBS7 generator, one per DQ, a 16-bit word for each valid word clock.
module dq_prbs_gen
  import dq_pkg::*;
#(
  parameter int NDQ = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 word_valid,
  input  logic                 enable,     // PRBS in place of the idle level (all ones)
  input  logic                 inject,     // flip bit 0 of DQ 0 in the next word sent
  output logic [16*NDQ-1:0]    word,
  output logic [6:0]           word_position  // DQ 0: sequence index of the word's first bit
);

  // DQ k starts 16 k bits along the sequence, so neighbouring pins do not carry the same data.
  function automatic logic [6:0] seed_of(input int k);
    logic [6:0] s;
    s = PRBS_SEED;
    for (int i = 0; i < k; i++) s = prbs_advance16(s);
    return s;
  endfunction

  logic [NDQ-1:0][6:0] state;
  logic [6:0]          position;       // DQ 0: sequence index of the next bit, 0 to 126
  logic                inject_pending;

  // WORD
  always_ff @(posedge clk)
    if (word_valid)
      for (int k = 0; k < NDQ; k++)
        word[16*k +: 16] <= enable ? prbs_word(state[k]) ^ {15'd0, k == 0 && inject_pending} : '1;

  // SEQUENCE STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < NDQ; k++) state[k] <= seed_of(k);
      word_position  <= '0;
      position       <= '0;
      inject_pending <= 1'b0;
    end else begin
      if (word_valid) begin
        if (enable) begin
          for (int k = 0; k < NDQ; k++) state[k] <= prbs_advance16(state[k]);
          word_position  <= position;
          position       <= position >= 7'd111 ? position - 7'd111 : position + 7'd16;
          inject_pending <= inject;
        end else begin
          if (inject) inject_pending <= 1'b1;
        end
      end else if (inject) begin
        inject_pending <= 1'b1;
      end
    end

endmodule
