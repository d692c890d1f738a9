// Clock root of the logic: reset release, the word phase, and every clock made from ck2g.
module dq_clocks (
  input  logic       ck2g,
  input  logic       rst_n,
  input  logic       half,           // always-on domain; changed only while gate_en is low
  input  logic       gate_en,        // always-on domain: word logic and gearbox clocks on
  input  logic       tx_on,          // always-on domain: d carries the gearbox's nibbles
  input  logic       zq_clk_en,      // gated domain
  input  logic       pvt_clk_en,     // gated domain
  output logic       clk,            // always-on word clock, ck2g gated by the word tick
  output logic       gclk,           // word logic, ck2g gated by the word tick and gate_en
  output logic       gck2g,          // gearbox, ck2g gated by gate_en
  output logic       rst_ck_n,       // ck2g domain reset, released on ck2g
  output logic       rst_clk_n,      // word clock domain reset, released on clk
  output logic [1:0] phase,          // ck2g cycle within the word; 0 follows a word clock edge
  output logic       word_valid,     // clk domain: the next word clock edge carries a word
  output logic       tx_send,        // ck2g domain copy of tx_on
  output logic       clk_out,        // half-duty copies of the word clock that leave the block
  output logic       zq_clk,
  output logic       pvt_clk
);

  logic [1:0] sync_ck, sync_clk;
  logic [1:0] count_n, phase_next;   // the counter, held inverted so that synthesis keeps it
                                     // apart from the phase it copies
  logic       word_tick, gate_on, half_next, word_edge, zq_on_next, pvt_on_next;
  logic       half_ck;             // half, taken on ck2g
  logic       zq_on, pvt_on, zq_want, pvt_want;

  // RESET RELEASE
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) sync_ck <= '0;
    else        sync_ck <= {sync_ck[0], 1'b1};

  assign rst_ck_n = sync_ck[1];

  always_ff @(posedge clk or negedge rst_ck_n)
    if (!rst_ck_n) sync_clk <= '0;
    else           sync_clk <= {sync_clk[0], 1'b1};

  assign rst_clk_n = sync_clk[1];

  // PHASE COUNTER
  // Free-running on ck2g. word_tick is high in the cycle ahead of each word clock edge, once in
  // four cycles, or twice at half rate where ck2g runs at 1 GHz. The word logic and the gearbox
  // take the phase from a copy, so the hold buffers that the gated trees need on it stay out of
  // the counter's own loop (they cost the counter 11 to 22 ps of setup at slow after the clock
  // tree).
  assign phase_next = ~count_n + 2'd1;
  assign half_next  = half_ck ? !phase_next[0] : !phase_next[1];
  assign word_edge  = phase_next == 2'd0 || (half_ck && phase_next == 2'd2);

  // half comes from the always-on word clock, whose tree lags the root by about half a ck2g
  // period at slow, so the root's logic takes it through a flop of its own. It changes only in
  // idle, so the one cycle it lags does not matter.

  // The analog clocks take a new enable only at a word clock edge, so every pulse is whole. The
  // enables come from the gated tree, which lags the root, so each passes one flop first.
  assign zq_on_next  = word_edge ? zq_want : zq_on;
  assign pvt_on_next = word_edge ? pvt_want : pvt_on;

  always_ff @(posedge ck2g or negedge rst_ck_n)
    if (!rst_ck_n) begin
      count_n   <= 2'd0;
      half_ck   <= 1'b0;
      phase     <= 2'd3;
      word_tick <= 1'b1;
      gate_on   <= 1'b0;
      tx_send   <= 1'b0;
      clk_out   <= 1'b0;
      zq_want   <= 1'b0;
      pvt_want  <= 1'b0;
      zq_on     <= 1'b0;
      pvt_on    <= 1'b0;
      zq_clk    <= 1'b0;
      pvt_clk   <= 1'b0;
    end else begin
      count_n   <= ~phase_next;
      half_ck   <= half;
      phase     <= phase_next;
      word_tick <= phase_next == 2'd3 || (half_ck && phase_next == 2'd1);
      gate_on   <= gate_en;
      tx_send   <= tx_on;
      clk_out   <= half_next;
      zq_want   <= zq_clk_en;
      pvt_want  <= pvt_clk_en;
      zq_on     <= zq_on_next;
      pvt_on    <= pvt_on_next;
      zq_clk    <= half_next && zq_on_next;
      pvt_clk   <= half_next && pvt_on_next;
    end

  // WORD VALID
  // At half rate only the word clock edge that follows phase 3 carries a word.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) word_valid <= 1'b0;
    else            word_valid <= !half || phase == 2'd1;

  // CLOCK GATES AT THE ROOT
  dq_clkgate u_gate_clk  (.clk_in(ck2g), .rst_n(rst_ck_n), .enable(word_tick),
                          .clk_out(clk));
  dq_clkgate u_gate_gclk (.clk_in(ck2g), .rst_n(rst_ck_n), .enable(word_tick && gate_on),
                          .clk_out(gclk));
  dq_clkgate u_gate_ck   (.clk_in(ck2g), .rst_n(rst_ck_n), .enable(gate_on),
                          .clk_out(gck2g));

endmodule
