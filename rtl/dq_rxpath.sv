// RX capture on the strobe, 2:16 deserialiser and a gray-pointer FIFO into clk.
module dq_rxpath #(
  parameter int NDQ = 8
) (
  input  logic              clk_r,        // strobe, rising edges for even bits
  input  logic              clk_f,        // strobe, rising edges for odd bits
  input  logic [NDQ-1:0]    rx_r,
  input  logic [NDQ-1:0]    rx_f,
  input  logic              clk,          // gated word clock
  input  logic              rst_n,        // clk domain reset
  input  logic              fifo_reset,   // clk domain request, held for a few cycles
  output logic [16*NDQ-1:0] word,
  output logic              valid,
  output logic              overflow      // sticky
);

  localparam int DEPTH = 8;

  logic                    strobe_arst_n, rst_r_n;
  logic [1:0]              rst_sync;
  logic [NDQ-1:0]          r_cap, f_cap;
  logic [16*NDQ-1:0]       shift, shift_next;
  logic [2:0]              pairs;
  logic [3:0]              wbin, wgray, wgray_meta, wgray_sync;
  logic [3:0]              rbin, rgray, rgray_meta, rgray_sync;
  logic [16*NDQ-1:0]       mem [DEPTH];
  logic                    full, empty;
  logic                    full_q, pairs_six;
  logic [DEPTH-1:0]        write_entry;   // one-hot, the entry written at the next pairs == 7
  logic                    write_skip;    // no entry free for the next word
  logic                    overflow_r, overflow_meta;

  function automatic logic [3:0] to_gray(input logic [3:0] b);
    return b ^ (b >> 1);
  endfunction

  // STROBE DOMAIN RESET
  // Asserted at once, released on the strobe: the strobe runs only once dly_en is open.
  assign strobe_arst_n = rst_n && !fifo_reset;

  always_ff @(posedge clk_r or negedge strobe_arst_n)
    if (!strobe_arst_n) rst_sync <= '0;
    else                rst_sync <= {rst_sync[0], 1'b1};

  assign rst_r_n = rst_sync[1];

  // CAPTURE
  // Each slicer output is taken one strobe period after its decision. The odd bit reaches the
  // clk_r domain half a period after its capture on clk_f.
  always_ff @(posedge clk_r or negedge rst_r_n)
    if (!rst_r_n) r_cap <= '0;
    else          r_cap <= rx_r;

  always_ff @(posedge clk_f or negedge rst_r_n)
    if (!rst_r_n) f_cap <= '0;
    else          f_cap <= rx_f;

  // DESERIALISER AND WRITE SIDE
  always_comb
    for (int k = 0; k < NDQ; k++)
      shift_next[16*k +: 16] = {f_cap[k], r_cap[k], shift[16*k+2 +: 14]};

  assign full = wgray == {~rgray_sync[3:2], rgray_sync[1:0]};

  // The write decision is registered two strobe cycles ahead of the write, because a strobe
  // period holds only about three gates at the flow's slow corner. full_q and the decision are
  // up to two cycles stale, which can only report the FIFO full when a read has just freed it.
  always_ff @(posedge clk_r or negedge rst_r_n)
    if (!rst_r_n) begin
      shift       <= '0;
      pairs       <= '0;
      wbin        <= '0;
      wgray       <= '0;
      rgray_meta  <= '0;
      rgray_sync  <= '0;
      full_q      <= 1'b0;
      pairs_six   <= 1'b0;
      write_entry <= '0;
      write_skip  <= 1'b0;
      overflow_r  <= 1'b0;
    end else begin
      rgray_meta  <= rgray;
      rgray_sync  <= rgray_meta;
      shift       <= shift_next;
      pairs       <= pairs + 3'd1;
      full_q      <= full;
      pairs_six   <= pairs == 3'd5;
      write_skip  <= pairs_six && full_q;
      for (int i = 0; i < DEPTH; i++)
        write_entry[i] <= pairs_six && !full_q && wbin[2:0] == i[2:0];
      if (write_skip) overflow_r <= 1'b1;
      if (|write_entry) begin
        wbin  <= wbin + 4'd1;
        wgray <= to_gray(wbin + 4'd1);
      end
    end

  always_ff @(posedge clk_r)
    for (int i = 0; i < DEPTH; i++)
      if (write_entry[i]) mem[i] <= shift_next;

  // READ SIDE
  assign empty = rgray == wgray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wgray_meta    <= '0;
      wgray_sync    <= '0;
      rbin          <= '0;
      rgray         <= '0;
      word          <= '0;
      valid         <= 1'b0;
      overflow_meta <= 1'b0;
      overflow      <= 1'b0;
    end else if (fifo_reset) begin
      wgray_meta <= '0;
      wgray_sync <= '0;
      rbin       <= '0;
      rgray      <= '0;
      valid      <= 1'b0;
    end else begin
      wgray_meta    <= wgray;
      wgray_sync    <= wgray_meta;
      overflow_meta <= overflow_r;
      overflow      <= overflow | overflow_meta;
      valid         <= !empty;
      if (!empty) begin
        word  <= mem[rbin[2:0]];
        rbin  <= rbin + 4'd1;
        rgray <= to_gray(rbin + 4'd1);
      end
    end

endmodule
