// TX gearbox: 16-bit words to bytes at the 1 GHz phase, bytes to nibbles on ck2g.
module dq_txgear #(
  parameter int NDQ = 8
) (
  input  logic              gck2g,    // gated in idle
  input  logic              ck2g,     // the root, for the d register
  input  logic              rst_n,    // ck2g domain
  input  logic [1:0]        phase,    // word phase; 0 follows a word clock edge
  input  logic              send,     // d carries the nibbles, else the POD idle level
  input  logic [16*NDQ-1:0] word,
  input  logic [6:0]        word_position,
  output logic [4*NDQ-1:0]  d,
  output logic [6:0]        sent_position   // tag of the word going out
);

  logic [8*NDQ-1:0] byte_now, byte_high;
  logic [4*NDQ-1:0] nibble;
  logic [1:0]       word_phase;     // the phase, on the gearbox's own clock
  logic             high_nibble;    // phase[0], on the d register's clock

  // BYTES
  // The word is taken two ck2g cycles after the word clock edge that launches it, and its high
  // byte is held until the low byte has gone out. The gated tree lags the root, so the phase is
  // copied onto gck2g once and decoded there, and only two nets need hold buffers.
  always_ff @(posedge gck2g) word_phase <= {phase[1] ^ phase[0], !phase[0]};

  always_ff @(posedge gck2g)
    for (int k = 0; k < NDQ; k++) begin
      if (word_phase == 2'd1) begin
        byte_now[8*k +: 8]  <= word[16*k +: 8];
        byte_high[8*k +: 8] <= word[16*k+8 +: 8];
      end else if (word_phase == 2'd3) begin
        byte_now[8*k +: 8]  <= byte_high[8*k +: 8];
      end
    end

  always_ff @(posedge gck2g)
    if (word_phase == 2'd1) sent_position <= word_position;

  // D REGISTER
  // On ungated ck2g beside the root, so that d lands early in ser4's window. It keeps its reset
  // because the pin must idle high before the first clock.
  // The nibble select is a copy of phase[0] on ck2g of its own: phase[0] toggles every cycle, so
  // the inverse of last cycle's phase[0] equals this cycle's, and it resets to phase 3's low bit.
  // The hold buffers that phase needs on its way to the gated tree then stay off the d paths
  // (they cost 3.2 ps of setup there in the routed logic of the CI run of commit a2c64e1).
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) high_nibble <= 1'b1;
    else        high_nibble <= !phase[0];

  always_comb
    for (int k = 0; k < NDQ; k++)
      nibble[4*k +: 4] = high_nibble ? byte_now[8*k+4 +: 4] : byte_now[8*k +: 4];

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) d <= '1;
    else        d <= send ? nibble : '1;

endmodule
