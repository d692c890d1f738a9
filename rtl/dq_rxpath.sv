// RX capture on the strobe, 2:16 deserialiser, a gray-pointer FIFO into the word clock, and the bit slip.
module dq_rxpath #(
  parameter int NDQ = 8
) (
  input  logic              clk_r,        // strobe, rising edges for even bits
  input  logic              clk_f,        // strobe, rising edges for odd bits
  input  logic [NDQ-1:0]    rx_r,
  input  logic [NDQ-1:0]    rx_f,
  input  logic              clk,          // gated word clock
  input  logic              rst_n,        // clk domain reset
  input  logic              dly_en,       // the strobe gate, clk domain
  input  logic              flush,        // clk domain: drop the words queued
  input  logic [3:0]        slip,         // bits taken from the previous word
  output logic [16*NDQ-1:0] word,
  output logic              valid,
  output logic              overflow      // sticky
);

  localparam int DEPTH = 4;

  logic                    gate_q, strobe_clear, strobe_arst_n, rst_r_n;
  logic                    rst_w;        // the write side's reset: the inverse of rst_r_n
  logic [1:0]              rst_sync;
  logic [NDQ-1:0]          r_cap, f_cap;
  logic [16*NDQ-1:0]       shift;
  logic [7:0]              count;        // one-hot, the strobe cycle within a word
  logic [2:0]              wbin, wbin_inc, wgray, wgray_meta, wgray_sync;
  logic [2:0]              rbin, rgray, wbin_sync;
  logic [DEPTH-1:0]        entry_write, entry_clk;
  logic [DEPTH-1:0][16*NDQ-1:0] mem;   // packed, so that synthesis keeps flops and their clocks
  logic [16*NDQ-1:0]       current, previous;
  logic                    empty, read, filled;

  function automatic logic [2:0] to_gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  // STROBE DOMAIN RESET
  // Pulsed one clk cycle after every close of the strobe gate, while the strobe is quiet, and
  // released on the strobe's second edge after the gate opens again. The word boundary then
  // falls on the same strobe edge after every opening, whatever the strobe's phase against clk.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gate_q       <= 1'b0;
      strobe_clear <= 1'b1;
    end else begin
      gate_q       <= dly_en;
      strobe_clear <= gate_q && !dly_en;
    end

  assign strobe_arst_n = rst_n && !strobe_clear;

  always_ff @(posedge clk_r or negedge strobe_arst_n)
    if (!strobe_arst_n) rst_sync <= '0;
    else                rst_sync <= {rst_sync[0], 1'b1};

  assign rst_r_n = rst_sync[1];

  // The write side's synchronous reset takes a second copy of the release flop, so that the
  // release reaches the cycle counter and the entry enables without the buffer tree of the whole
  // reset net (a strobe period holds only a few gates at the slow corner). The copy holds the
  // inverse, set where rst_sync[1] is cleared, so that synthesis does not merge the two flops.
  always_ff @(posedge clk_r or negedge strobe_arst_n)
    if (!strobe_arst_n) rst_w <= 1'b1;
    else                rst_w <= !rst_sync[0];

  // CAPTURE AND DESERIALISER
  // Each slicer output is taken one strobe period after its decision. The odd bit reaches the
  // clk_r domain half a period after its capture on clk_f.
  always_ff @(posedge clk_r) r_cap <= rx_r;
  always_ff @(posedge clk_f) f_cap <= rx_f;

  always_ff @(posedge clk_r)
    for (int k = 0; k < NDQ; k++)
      shift[16*k +: 16] <= {f_cap[k], r_cap[k], shift[16*k+2 +: 14]};

  // WRITE SIDE
  // Eight strobe cycles make a word. Entry i is clocked only by the falling strobe edge that
  // writes it, half a cycle after the shift moved, so the gated entry clocks' later arrival costs
  // no hold. The pointer's gray copy moves half a strobe cycle after the write, so a reader that
  // sees it finds the entry settled. A strobe period holds only a few gates at the slow corner, so
  // the cycle count is a one-hot ring and the pointer's increment is formed a word ahead.
  // Only the pointer's gray copy, which the reader sees, keeps an asynchronous reset. The rest
  // is reset on the strobe's first two edges after the gate opens, and resettable flops are too
  // slow for a strobe period anyway.
  always_ff @(posedge clk_r)
    if (rst_w) begin
      count       <= 8'd1;
      wbin        <= '0;
      entry_write <= '0;
    end else begin
      count <= {count[6:0], count[7]};
      if (count[7]) wbin <= wbin_inc;
      for (int i = 0; i < DEPTH; i++) entry_write[i] <= count[6] && wbin[1:0] == i[1:0];
    end

  // The increment has no enable and no reset: wbin moves once a word, so wbin_inc has settled
  // seven strobe cycles before it is taken, and the adder alone stays in the strobe period.
  always_ff @(posedge clk_r) wbin_inc <= wbin + 3'd1;

  always_ff @(posedge clk_r or negedge rst_r_n)
    if (!rst_r_n) wgray <= '0;
    else          wgray <= to_gray(wbin);

  for (genvar i = 0; i < DEPTH; i++) begin : g_entry
    dq_clkgate #(.ON_FALL(1'b1)) u_gate (.clk_in(clk_r), .rst_n(rst_r_n),
                                         .enable(entry_write[i]), .clk_out(entry_clk[i]));

    always_ff @(posedge entry_clk[i]) mem[i] <= shift;
  end

  // READ SIDE
  // Both domains move one word each 16 UI, so the reader runs a word or two behind the writer and
  // an entry is rewritten only four words after its write. A reader three words behind sets
  // overflow.
  assign empty     = rgray == wgray_sync;
  assign read      = !empty && !flush;
  assign wbin_sync = from_gray(wgray_sync);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wgray_meta <= '0;
      wgray_sync <= '0;
      rbin       <= '0;
      rgray      <= '0;
      valid      <= 1'b0;
      filled     <= 1'b0;
      overflow   <= 1'b0;
    end else if (strobe_clear) begin
      wgray_meta <= '0;
      wgray_sync <= '0;
      rbin       <= '0;
      rgray      <= '0;
      valid      <= 1'b0;
      filled     <= 1'b0;
    end else begin
      wgray_meta <= wgray;
      wgray_sync <= wgray_meta;
      valid      <= read && filled;
      if (read) filled <= 1'b1;
      if (wbin_sync - rbin >= 3'd3) overflow <= 1'b1;
      if (flush) begin
        rbin  <= wbin_sync;
        rgray <= wgray_sync;
      end else if (read) begin
        rbin  <= rbin + 3'd1;
        rgray <= to_gray(rbin + 3'd1);
      end
    end

  // A word is valid once the one before it is in, because the slip reaches back into it.
  always_ff @(posedge clk)
    if (read) begin
      current  <= mem[rbin[1:0]];
      previous <= current;
    end

  // BIT SLIP
  // The word boundary is set by training: slip bits of the previous word lead the current one.
  always_comb
    for (int k = 0; k < NDQ; k++) begin
      logic [31:0] window;
      window          = {current[16*k +: 16], previous[16*k +: 16]} << slip;
      word[16*k +: 16] = window[31:16];
    end

endmodule
