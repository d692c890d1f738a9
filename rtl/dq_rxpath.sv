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

  always_ff @(posedge clk_r or negedge rst_r_n)
    if (!rst_r_n) begin
      shift      <= '0;
      pairs      <= '0;
      wbin       <= '0;
      wgray      <= '0;
      rgray_meta <= '0;
      rgray_sync <= '0;
      overflow_r <= 1'b0;
    end else begin
      rgray_meta <= rgray;
      rgray_sync <= rgray_meta;
      shift      <= shift_next;
      pairs      <= pairs + 3'd1;
      if (pairs == 3'd7) begin
        if (full) overflow_r <= 1'b1;
        else begin
          wbin  <= wbin + 4'd1;
          wgray <= to_gray(wbin + 4'd1);
        end
      end
    end

  always_ff @(posedge clk_r)
    if (rst_r_n && pairs == 3'd7 && !full) mem[wbin[2:0]] <= shift_next;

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
