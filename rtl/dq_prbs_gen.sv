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
  input  logic                 marker,     // the read gate training's marker in place of PRBS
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

  logic [NDQ-1:0][6:0] state;          // the word on show
  logic [6:0]          position;       // DQ 0: sequence index of that word's first bit, 0 to 126
  logic                word_on, inject_pending, inject_shown;

  // WORD
  // The word is formed from the state, in place of a register of its own. The gearbox takes it
  // two ck2g cycles after the word clock edge, so the state has a multicycle path to it.
  always_comb
    for (int k = 0; k < NDQ; k++)
      word[16*k +: 16] = !word_on ? '1
                       : marker  ? 16'hFF00
                       : prbs_word(state[k]) ^ {15'd0, k == 0 && inject_shown};

  assign word_position = position;

  // SEQUENCE STATE
  // A word shown is sent, so the state moves on at the next word edge, also when PRBS stops.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < NDQ; k++) state[k] <= seed_of(k);
      position       <= '0;
      word_on        <= 1'b0;
      inject_pending <= 1'b0;
      inject_shown   <= 1'b0;
    end else begin
      if (word_valid) begin
        word_on <= enable;
        if (word_on) begin
          for (int k = 0; k < NDQ; k++) state[k] <= prbs_advance16(state[k]);
          position <= position >= 7'd111 ? position - 7'd111 : position + 7'd16;
        end
        if (enable) begin
          inject_shown   <= inject_pending;
          inject_pending <= inject;
        end else if (inject) begin
          inject_pending <= 1'b1;
        end
      end else if (inject) begin
        inject_pending <= 1'b1;
      end
    end

endmodule
