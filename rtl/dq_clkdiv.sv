// Reset release and the word clock divider on ck2g, the one clock root of the logic.
module dq_clkdiv (
  input  logic       ck2g,
  input  logic       rst_n,
  input  logic       half,           // ck2g / 2 in place of ck2g / 4; changed only with clocks gated
  output logic       clk,            // 500 MHz word clock
  output logic       rst_ck_n,       // ck2g domain reset, released on ck2g
  output logic       rst_clk_n,      // word clock domain reset, released on clk
  output logic [1:0] phase,          // ck2g cycle within the word; 0 follows the rising edge of a word clk
  output logic       word_valid      // the next rising clk edge carries a word
);

  logic [1:0] sync_ck, sync_clk;
  logic [1:0] phase_next;

  // RESET RELEASE
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) sync_ck <= '0;
    else        sync_ck <= {sync_ck[0], 1'b1};

  assign rst_ck_n = sync_ck[1];

  always_ff @(posedge clk or negedge rst_ck_n)
    if (!rst_ck_n) sync_clk <= '0;
    else           sync_clk <= {sync_clk[0], 1'b1};

  assign rst_clk_n = sync_clk[1];

  // DIVIDER
  // clk and word_valid are flops on ck2g, so neither can glitch when half changes. word_valid moves
  // only on edges where clk falls, to keep it off the clk edges that sample it.
  assign phase_next = phase + 2'd1;

  always_ff @(posedge ck2g or negedge rst_ck_n)
    if (!rst_ck_n) begin
      phase      <= 2'd3;
      clk        <= 1'b0;
      word_valid <= 1'b0;
    end else begin
      phase <= phase_next;
      clk   <= half ? !phase_next[0] : !phase_next[1];
      if (phase_next == 2'd3)      word_valid <= 1'b1;
      else if (phase_next == 2'd1) word_valid <= !half;
    end

endmodule
