// Self-seeding PRBS7 checker, one per DQ, with byte error sums and counters.
module dq_prbs_check
  import dq_pkg::*;
#(
  parameter int NDQ = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 valid,          // a received word
  input  logic [16*NDQ-1:0]    rx_word,
  input  logic                 restart,        // drop lock and seed again
  input  logic                 clear,          // clear the totals
  input  logic                 count_enable,   // add checked words to the totals
  output logic [NDQ-1:0]       locked,
  output logic                 all_locked,
  output logic                 checked,        // one cycle: a word checked on every DQ
  output logic [7:0]           errors,         // bit errors of the byte in that word
  output logic [15:0]          error_total,    // saturating
  output logic [15:0]          word_total,     // saturating
  output logic [6:0]           state0          // DQ 0: the state expected next
);

  localparam int LOCK_WORDS = 2;      // error-free words after the seed before errors count

  logic [NDQ-1:0][6:0] lfsr;
  logic [NDQ-1:0]      seeded;
  logic [NDQ-1:0][1:0] good;
  logic [NDQ-1:0][4:0] mismatch;
  logic                counted;
  logic [7:0]          sum;

  assign all_locked = &locked;
  assign state0     = lfsr[0];

  // PER-DQ CHECK
  // Once locked the checker runs on its own state, so each wrong bit counts once. A seed of all
  // zeros is refused because a dead input would otherwise lock on it.
  for (genvar k = 0; k < NDQ; k++) begin : g_dq
    logic [15:0] w;
    logic [6:0]  seed;
    logic [4:0]  miss;

    assign w    = rx_word[16*k +: 16];
    assign seed = prbs_seed_from(w);
    assign miss = popcount16(prbs_word(lfsr[k]) ^ w);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        lfsr[k]     <= PRBS_SEED;
        seeded[k]   <= 1'b0;
        locked[k]   <= 1'b0;
        good[k]     <= '0;
        mismatch[k] <= '0;
      end else if (restart) begin
        seeded[k]   <= 1'b0;
        locked[k]   <= 1'b0;
        good[k]     <= '0;
        mismatch[k] <= '0;
      end else if (valid) begin
        mismatch[k] <= locked[k] ? miss : 5'd0;
        if (!seeded[k] || (!locked[k] && miss != 5'd0)) begin
          lfsr[k]   <= seed;
          seeded[k] <= seed != 7'd0;
          good[k]   <= '0;
        end else begin
          lfsr[k] <= prbs_advance16(lfsr[k]);
          if (!locked[k]) begin
            good[k] <= good[k] + 2'd1;
            if (good[k] == 2'(LOCK_WORDS - 1)) locked[k] <= 1'b1;
          end
        end
      end
  end

  // BYTE SUM AND TOTALS
  always_comb begin
    sum = '0;
    for (int k = 0; k < NDQ; k++) sum = sum + 8'(mismatch[k]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      counted     <= 1'b0;
      checked     <= 1'b0;
      errors      <= '0;
      error_total <= '0;
      word_total  <= '0;
    end else begin
      counted <= valid && all_locked && !restart;
      checked <= counted;
      errors  <= sum;
      if (clear) begin
        error_total <= '0;
        word_total  <= '0;
      end else if (counted && count_enable) begin
        error_total <= 17'(error_total) + 17'(sum) > 17'hFFFF ? 16'hFFFF : error_total + 16'(sum);
        word_total  <= word_total == 16'hFFFF ? word_total : word_total + 16'd1;
      end
    end

endmodule
