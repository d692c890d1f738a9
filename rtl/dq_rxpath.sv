// RX capture on the strobe, 2:16 deserialiser framed by runs of bursts, and a gray-pointer FIFO.
module dq_rxpath #(
  parameter int NDQ = 8
) (
  input  logic              clk_r,        // strobe, rising edges for even bits
  input  logic              clk_f,        // strobe, rising edges for odd bits
  input  logic [NDQ-1:0]    rx_r,
  input  logic [NDQ-1:0]    rx_f,
  input  logic              clk,          // gated word clock
  input  logic              rst_n,        // clk domain reset
  input  logic              run_reset,    // ck2g domain, gate closed: frame the next run
  input  logic [3:0]        burst_gray,   // ck2g domain: bursts of the run
  input  logic              flush,        // clk domain, gate closed: empty the FIFO
  input  logic [3:0]        skip,         // bits of a run's first strobe edges ahead of bit 0
  output logic [16*NDQ-1:0] word,
  output logic              valid,
  output logic              overflow      // sticky
);

  localparam int DEPTH = 4;

  logic                    rst_w;        // the first edge of a run loads the framing
  logic                    load_n;       // the same for the ring alone, held inverted
  logic                    pointer_clear;
  logic [NDQ-1:0]          f_cap;
  logic [17*NDQ-1:0]       shift;
  logic [16*NDQ-1:0]       framed;
  logic [7:0]              ring, ring_load;   // one-hot, the strobe cycle within a word
  logic                    first, first_load, odd;
  logic [3:0]              words, words_gray, words_inc, words_inc_gray;
  logic [3:0]              burst_meta, burst_sync;
  logic                    due;             // a word is complete in the shift
  logic                    due_n;           // the same, held inverted, for the counts alone
  logic                    more;            // the run has bursts left
  logic [3:0]              differ;          // words and bursts, bit by bit
  logic [DEPTH-1:0]        next_entry;      // one-hot, the entry the next word goes to
  logic [2:0]              wbin, wbin_inc, wgray, wgray_inc, wgray_meta, wgray_sync;
  logic                    wrote;           // an entry is written in this strobe cycle
  logic [2:0]              rbin, rgray, wbin_sync;
  logic [DEPTH-1:0]        entry_write, entry_clk;
  logic [DEPTH-1:0][16*NDQ-1:0] mem;   // packed, so that synthesis keeps flops and their clocks
  logic                    empty, read;

  function automatic logic [2:0] to_gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  // FRAMING SET-UP
  // Bit 0 of a run's first burst lies skip bits after the run's first rising strobe edge. Its
  // word is complete in the shift floor(skip/2) + 9 edges after that edge, and later words follow
  // every eight. The ring's load and the odd select are formed here, on the word clock, from a
  // skip that changes only while the gate is closed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ring_load     <= 8'd1;
      first_load    <= 1'b0;
      odd           <= 1'b0;
      pointer_clear <= 1'b1;
    end else begin
      ring_load     <= 8'd1 << (3'd0 - 3'(skip >> 1));
      first_load    <= skip >= 4'd2;
      odd           <= skip[0];
      pointer_clear <= flush;
    end

  // RUN RESET
  // Set from the ck2g side while the gate is closed, and cleared by the run's first edge, which
  // loads the framing. Every run, the first after a wake included, starts the same way.
  always_ff @(posedge clk_r or posedge run_reset)
    if (run_reset) rst_w <= 1'b1;
    else           rst_w <= 1'b0;

  // The ring and its first flag take a copy of their own, held inverted so that synthesis keeps
  // it apart: on the shared net they missed the strobe period by 20 ps at slow.
  always_ff @(posedge clk_r or posedge run_reset)
    if (run_reset) load_n <= 1'b0;
    else           load_n <= 1'b1;

  // CAPTURE AND DESERIALISER
  // Each slicer output is taken one strobe period after its decision: rx_r straight into the
  // shift, rx_f on clk_f first, reaching the clk_r domain half a period later. The shift holds
  // the 17 bits up to the last even one, so a word ending on an even bit is written one edge
  // after it and a run needs no more than three strobe edges after its last bit.
  always_ff @(posedge clk_f) f_cap <= rx_f;

  always_ff @(posedge clk_r)
    for (int k = 0; k < NDQ; k++)
      shift[17*k +: 17] <= {rx_r[k], f_cap[k], shift[17*k+2 +: 15]};

  always_comb
    for (int k = 0; k < NDQ; k++)
      framed[16*k +: 16] = odd ? shift[17*k+1 +: 16] : shift[17*k +: 16];

  // WRITE SIDE
  // A word is written while the run has bursts left: the ck2g side's gray count of the run's
  // bursts against the words written. The postamble's edges after the last word write nothing.
  // Entry i is clocked only by the falling strobe edge that writes it, half a cycle after the
  // shift moved. The pointer moves on the rising edge before, so that a run needs no strobe edge
  // after its last word: the reader sees the pointer through two flops of its own, nanoseconds
  // after the entry has settled.
  always_ff @(posedge clk_r) begin
    burst_meta <= burst_gray;
    burst_sync <= burst_meta;
  end

  // The words written and the bursts counted are compared in gray code over two strobe cycles,
  // and the word's due flag, the entry it goes to and the counts' increments are registered
  // ahead of use: formed in the cycle of the write they took 441 ps against a 250 ps period at
  // slow. A word moves the counts seven cycles before the next is due. The counts take an
  // inverted copy of the due flag, which has the entry enables to drive.
  always_ff @(posedge clk_r)
    if (!load_n) begin
      ring  <= ring_load;
      first <= first_load;
    end else begin
      ring <= {ring[6:0], ring[7]};
      if (ring[7]) first <= 1'b0;
    end

  always_ff @(posedge clk_r)
    if (rst_w) begin
      words       <= '0;
      words_gray  <= '0;
      differ      <= '0;
      more        <= 1'b0;
      due         <= 1'b0;
      due_n       <= 1'b1;
      wrote       <= 1'b0;
      entry_write <= '0;
    end else begin
      differ <= words_gray ^ burst_sync;
      more   <= differ != '0;
      due   <= ring[6] && !first && more;
      due_n <= !(ring[6] && !first && more);
      if (!due_n) begin
        words      <= words_inc;
        words_gray <= words_inc_gray;
      end
      wrote <= due;
      for (int i = 0; i < DEPTH; i++) entry_write[i] <= due && next_entry[i];
    end

  // The pointer is cleared only by a flush, with the gate closed, and runs on from run to run.
  always_ff @(posedge clk_r or posedge pointer_clear)
    if (pointer_clear) begin
      wbin  <= '0;
      wgray <= '0;
    end else if (wrote) begin
      wbin  <= wbin_inc;
      wgray <= wgray_inc;
    end

  // The increments have no enable and no reset: wbin moves once a word, so they have settled
  // seven strobe cycles before they are taken, and the pointer's flops, slow with their
  // asynchronous clear, see a select and a flop output alone.
  always_ff @(posedge clk_r) begin
    wbin_inc       <= wbin + 3'd1;
    wgray_inc      <= to_gray(wbin + 3'd1);
    for (int i = 0; i < DEPTH; i++) next_entry[i] <= wbin[1:0] == i[1:0];
    words_inc      <= words + 4'd1;
    words_inc_gray <= (words + 4'd1) ^ ((words + 4'd1) >> 1);
  end

  for (genvar i = 0; i < DEPTH; i++) begin : g_entry
    dq_clkgate #(.ON_FALL(1'b1)) u_gate (.clk_in(clk_r), .rst_n(!rst_w),
                                         .enable(entry_write[i]), .clk_out(entry_clk[i]));

    always_ff @(posedge entry_clk[i]) mem[i] <= framed;
  end

  // READ SIDE
  // The reader runs a word or two behind the writer, and an entry is rewritten only four words
  // after its write. A reader three words behind sets overflow.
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
      overflow   <= 1'b0;
    end else if (flush) begin
      wgray_meta <= '0;
      wgray_sync <= '0;
      rbin       <= '0;
      rgray      <= '0;
      valid      <= 1'b0;
    end else begin
      wgray_meta <= wgray;
      wgray_sync <= wgray_meta;
      valid      <= read;
      if (wbin_sync - rbin >= 3'd3) overflow <= 1'b1;
      if (read) begin
        rbin  <= rbin + 3'd1;
        rgray <= to_gray(rbin + 3'd1);
      end
    end

  always_ff @(posedge clk)
    if (read) word <= mem[rbin[1:0]];

endmodule
