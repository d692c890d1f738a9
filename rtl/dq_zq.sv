// ZQ calibration: pull-up then pull-down trip searches, straight and swapped, averaged.
module dq_zq
  import dq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] bound,           // comparator offset bound in LSB
  input  logic       zq_cmp,
  input  logic        write,          // host override of zpu and zpd
  input  logic [15:0] wdata,
  output logic       zq_en,
  output logic       zq_sel,
  output logic       zq_swap,
  output logic       zq_clk_en,
  output logic [6:0] probe_pu,
  output logic [6:0] probe_pd,
  output logic       busy,
  output logic       done,            // one cycle, with the results below
  output logic [6:0] zpu,
  output logic [6:0] zpd,
  output logic [1:0][7:0] trip_pu, // straight, swapped; 128 when code 127 is too weak
  output logic [1:0][7:0] trip_pd,
  output logic       err_pu_rail,
  output logic       err_pd_rail,
  output logic       err_spread
);

  localparam int SETTLE = 4;          // zq_clk cycles from a code change to the comparator read
  localparam int ENABLE_WAIT = 260;   // cycles from zq_en to the first probe, 1.5 times vref's settling

  typedef enum logic [2:0] {IDLE, ENABLE, PROBE, READ, CHECK, FINISH} state_t;

  state_t     state;
  logic [1:0] search;                 // 0, 1: pull-up straight, swapped; 2, 3: pull-down
  logic [2:0] bit_index;
  logic [7:0] low;                    // every code below low reads 1
  logic [2:0] wait_count;
  logic [8:0] enable_count;
  logic       cmp_q;
  logic [7:0] probe, step, trip;
  logic [7:0] trip_a, trip_b;
  logic [8:0] average;
  logic [7:0] spread;
  logic       last, rail, wide;

  // END CODE FIRST
  // bit_index 7 probes code 127 alone. If it reads 1 the trip is 128 and the search ends, so a rail
  // trip means that the end code itself failed.
  assign step    = 8'd1 << bit_index;
  assign probe   = low + step - 8'd1;
  assign last    = bit_index == 3'd0 || (bit_index == 3'd7 && cmp_q);
  assign trip    = cmp_q ? low + step : low;
  assign trip_a  = search[1] ? trip_pd[0] : trip_pu[0];
  assign trip_b  = search[1] ? trip_pd[1] : trip_pu[1];
  assign average = ({1'b0, trip_a} + {1'b0, trip_b} + 9'd1) >> 1;
  assign spread  = trip_a > trip_b ? trip_a - trip_b : trip_b - trip_a;
  assign rail    = trip_a == 8'd0 || trip_a == 8'd128 || trip_b == 8'd0 || trip_b == 8'd128;
  assign wide    = spread > {3'b0, bound, 1'b0};

  assign zq_sel  = search[1];
  assign zq_swap = search[0];
  assign busy    = state != IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_q <= 1'b0;
    else        cmp_q <= zq_cmp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      search      <= '0;
      bit_index   <= '0;
      low         <= '0;
      wait_count  <= '0;
      enable_count <= '0;
      zq_en       <= 1'b0;
      zq_clk_en   <= 1'b0;
      probe_pu    <= ZPU_TYP;
      probe_pd    <= ZPD_TYP;
      done        <= 1'b0;
      zpu         <= ZPU_TYP;
      zpd         <= ZPD_TYP;
      trip_pu     <= '0;
      trip_pd     <= '0;
      err_pu_rail <= 1'b0;
      err_pd_rail <= 1'b0;
      err_spread  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (write) begin
            zpu <= wdata[6:0];
            zpd <= wdata[14:8];
          end else if (start) begin
            zq_en       <= 1'b1;
            enable_count <= '0;
            search      <= 2'd0;
            bit_index   <= 3'd7;
            low         <= '0;
            wait_count  <= '0;
            probe_pd    <= ZPD_TYP;
            err_pu_rail <= 1'b0;
            err_pd_rail <= 1'b0;
            err_spread  <= 1'b0;
            state       <= ENABLE;
          end

        // REFERENCE SETTLING
        // The comparator clock stays off, so the latch is held in precharge as in the zqcal bench's
        // settling run.
        ENABLE: begin
          enable_count <= enable_count + 9'd1;
          if (enable_count == ENABLE_WAIT[8:0] - 9'd1) begin
            zq_clk_en <= 1'b1;
            state     <= PROBE;
          end
        end

        // SUCCESSIVE APPROXIMATION
        PROBE: begin
          if (search[1]) probe_pd <= probe[6:0];
          else           probe_pu <= probe[6:0];
          wait_count <= wait_count + 3'd1;
          if (wait_count == SETTLE[2:0]) state <= READ;
        end

        READ: begin
          wait_count <= '0;
          low <= trip;
          if (last) begin
            state <= CHECK;
            if (!search[0]) begin
              state     <= PROBE;
              search    <= search + 2'd1;
              bit_index <= 3'd7;
              low       <= '0;
            end
            if (search[1]) trip_pd[search[0]] <= trip;
            else           trip_pu[search[0]] <= trip;
          end else begin
            bit_index <= bit_index - 3'd1;
            state     <= PROBE;
          end
        end

        // RAIL AND SPREAD CHECK
        // A failed pull-up leaves nothing to calibrate the pull-down against, so both codes fall
        // back to the typical corner's.
        CHECK:
          if (!search[1]) begin
            if (rail || wide) begin
              err_pu_rail <= rail;
              err_spread  <= wide;
              zpu         <= ZPU_TYP;
              zpd         <= ZPD_TYP;
              state       <= FINISH;
            end else begin
              zpu       <= average[6:0];
              probe_pu  <= average[6:0];
              search    <= 2'd2;
              bit_index <= 3'd7;
              low       <= '0;
              state     <= PROBE;
            end
          end else begin
            err_pd_rail <= rail;
            err_spread  <= err_spread | wide;
            zpd         <= rail || wide ? ZPD_TYP : average[6:0];
            state       <= FINISH;
          end

        FINISH: begin
          zq_en     <= 1'b0;
          zq_clk_en <= 1'b0;
          done      <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
