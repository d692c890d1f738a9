// PVT encoder: detector codes through a synchroniser and a majority of 8 launches to slew codes.
module dq_pvt
  import dq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] pcode,           // asynchronous thermometer codes
  input  logic [1:0] ncode,
  input  logic        write,          // host override of vgp and vgn
  input  logic [15:0] wdata,
  output logic       pvt_en,
  output logic       pvt_clk_en,
  output logic       busy,
  output logic       done,
  output logic [1:0] pcode_major,     // 0 slow, 1 typical, 3 fast
  output logic [1:0] ncode_major,
  output logic [2:0] vgp,
  output logic [2:0] vgn
);

  localparam int WARM     = 2;        // clk cycles of pvt_en before the first launch
  localparam int LAUNCHES = 8;
  localparam int LATENCY  = 3;        // launch to a synchronised code: falling-edge sample and two flops

  typedef enum logic [1:0] {IDLE, WARMUP, RUN, FINISH} state_t;

  state_t       state;
  logic [3:0]   count;
  logic [1:0]   p_meta, p_sync, n_meta, n_sync;
  logic [LATENCY-1:0] sample_pipe;
  logic [3:0]   p_slow, p_fast, n_slow, n_fast;

  function automatic logic [1:0] majority(input logic [3:0] slow, input logic [3:0] fast);
    if (slow >= 4'd5)      return 2'd0;
    else if (fast >= 4'd5) return 2'd3;
    else                   return 2'd1;
  endfunction

  assign busy = state != IDLE;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {p_meta, p_sync, n_meta, n_sync} <= '0;
    else begin
      p_meta <= pcode;
      p_sync <= p_meta;
      n_meta <= ncode;
      n_sync <= n_meta;
    end

  // LAUNCHES AND MAJORITY
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      pvt_en      <= 1'b0;
      pvt_clk_en  <= 1'b0;
      done        <= 1'b0;
      sample_pipe <= '0;
      {p_slow, p_fast, n_slow, n_fast} <= '0;
      pcode_major <= 2'd1;
      ncode_major <= 2'd1;
      vgp         <= slew_code(2'd1);
      vgn         <= slew_code(2'd1);
    end else begin
      done        <= 1'b0;
      sample_pipe <= {sample_pipe[LATENCY-2:0], pvt_clk_en};
      if (sample_pipe[LATENCY-1]) begin
        p_slow <= p_slow + (p_sync == 2'd0);
        p_fast <= p_fast + (p_sync == 2'd3);
        n_slow <= n_slow + (n_sync == 2'd0);
        n_fast <= n_fast + (n_sync == 2'd3);
      end
      if (write && state == IDLE) begin
        vgp <= wdata[2:0];
        vgn <= wdata[6:4];
      end
      case (state)
        IDLE:
          if (start) begin
            pvt_en <= 1'b1;
            count  <= '0;
            {p_slow, p_fast, n_slow, n_fast} <= '0;
            state  <= WARMUP;
          end
        WARMUP: begin
          count <= count + 4'd1;
          if (count == WARM[3:0] - 4'd1) begin
            count      <= '0;
            pvt_clk_en <= 1'b1;
            state      <= RUN;
          end
        end
        RUN: begin
          count <= count + 4'd1;
          if (count == LAUNCHES[3:0] - 4'd1) pvt_clk_en <= 1'b0;
          if (count == LAUNCHES[3:0] + LATENCY[3:0]) state <= FINISH;
        end
        FINISH: begin
          pcode_major <= majority(p_slow, p_fast);
          ncode_major <= majority(n_slow, n_fast);
          vgp         <= slew_code(majority(p_slow, p_fast));
          vgn         <= slew_code(majority(n_slow, n_fast));
          pvt_en      <= 1'b0;
          done        <= 1'b1;
          state       <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
