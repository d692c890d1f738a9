// Shared constants and PRBS7 arithmetic of the coolant-dq logic.
package dq_pkg;

  // SAFE AND TYPICAL CODES
  localparam logic [6:0] ZPU_TYP   = 7'd41;
  localparam logic [6:0] ZPD_TYP   = 7'd38;
  localparam logic [5:0] VREF_SAFE = 6'd30;
  localparam logic [7:0] DLY_SAFE  = 8'd60;
  localparam logic [3:0] GATE_SAFE = 4'd4;    // read gate latency before training (ck2g cycles)

  // PVT CODE MAP
  // Detector code (0 slow, 1 typical, 2 read as typical, 3 fast) to the three segment bits,
  // bit i-1 for segment i, 1 = early, three bits per code from code 0 up. The same map serves
  // vgp (from pcode) and vgn (from ncode).
  localparam logic [11:0] VG_TABLE = {3'b000, 3'b001, 3'b001, 3'b111};

  function automatic logic [2:0] slew_code(input logic [1:0] code);
    return VG_TABLE[3*code +: 3];
  endfunction

  // REGISTER ADDRESSES
  localparam logic [5:0] A_CTRL       = 6'h00;
  localparam logic [5:0] A_STATUS     = 6'h01;
  localparam logic [5:0] A_ZQ         = 6'h02;
  localparam logic [5:0] A_ZQ_TRIP_PU = 6'h03;
  localparam logic [5:0] A_ZQ_TRIP_PD = 6'h04;
  localparam logic [5:0] A_PVT        = 6'h05;
  localparam logic [5:0] A_CODES_FULL = 6'h06;
  localparam logic [5:0] A_CODES_HALF = 6'h07;
  localparam logic [5:0] A_PRBS_ERR   = 6'h08;
  localparam logic [5:0] A_PRBS_WORDS = 6'h09;
  localparam logic [5:0] A_LATENCY    = 6'h0A;
  localparam logic [5:0] A_TIMEOUT    = 6'h0B;
  localparam logic [5:0] A_ZQ_BOUND   = 6'h0C;
  localparam logic [5:0] A_SCAN       = 6'h0D;
  localparam logic [5:0] A_WAIT       = 6'h0E;
  localparam logic [5:0] A_COUNT      = 6'h0F;
  localparam logic [5:0] A_READ       = 6'h10;

  // PRBS7 (x^7 + x^6 + 1)
  // The state holds the next seven bits of the sequence, the oldest in bit 6, so bit 6 is the one
  // sent next and each step shifts in bit 6 xor bit 5.
  localparam logic [6:0] PRBS_SEED = 7'h7F;

  function automatic logic [6:0] prbs_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  function automatic logic [15:0] prbs_word(input logic [6:0] state);
    logic [6:0] s;
    logic [15:0] word;
    s = state;
    for (int i = 0; i < 16; i++) begin
      word[i] = s[6];
      s = prbs_step(s);
    end
    return word;
  endfunction

  function automatic logic [6:0] prbs_advance16(input logic [6:0] state);
    logic [6:0] s;
    s = state;
    for (int i = 0; i < 16; i++) s = prbs_step(s);
    return s;
  endfunction

  // State that continues a received word: its last seven bits, advanced past themselves.
  function automatic logic [6:0] prbs_seed_from(input logic [15:0] word);
    logic [6:0] s;
    s = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
    for (int i = 0; i < 7; i++) s = prbs_step(s);
    return s;
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] word);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++) n = n + word[i];
    return n;
  endfunction

endpackage
