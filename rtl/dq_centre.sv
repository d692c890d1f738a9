// Joint VREF and strobe-delay centring on the byte's PRBS7 error counts.
module dq_centre
  import dq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] vref_initial,    // codes in use when the centring starts
  input  logic [7:0] dly_initial,
  input  logic [3:0] min_pass,        // fewer passing points in the widest opening: no eye
  input  logic [3:0] strobe_step,     // coarse strobe scan step in codes at 8.0 Gb/s
  input  logic       half,            // 4.0 Gb/s: a quarter of that step
  input  logic [3:0] vref_step,
  input  logic [3:0] count_words,     // words counted at each point
  input  logic [7:0] settle_wait,     // clk cycles after a code change
  input  logic [7:0] lock_timeout,    // clk cycles for the checker to lock
  input  logic [7:0] rx_timeout,      // clk cycles to wait for an RX word
  input  logic       rx_valid,        // a word came out of the RX FIFO
  input  logic       all_locked,
  input  logic       checked,
  input  logic       gate_closed,     // no read in flight, the strobe gate closed
  input  logic [7:0] errors,
  output logic       checker_restart,
  output logic       strobe_gate,     // holds dly_en low
  output logic [5:0] vref_code,
  output logic [7:0] dly_code,
  output logic       busy,
  output logic       done,
  output logic       no_eye,
  output logic       rx_time_out,

  // trace of the last point
  output logic       point_done,
  output logic [2:0] point_scan,      // 0 strobe coarse, 1 VREF, 2 and 3 strobe edges
  output logic [9:0] point_errors,    // 1023 when the checker did not lock
  output logic       point_pass
);

  typedef enum logic [3:0] {
    IDLE, SCAN_START, POINT_START, GATE, CHANGE, OPEN, SETTLE, RX_WAIT, LOCK, COUNT, POINT_END,
    SCAN_END, FINISH
  } state_t;

  localparam logic [2:0] SCAN_COARSE = 3'd0, SCAN_VREF = 3'd1, SCAN_LOW = 3'd2, SCAN_HIGH = 3'd3,
                         LOAD = 3'd4;

  state_t     state;
  logic [2:0] scan;
  logic [8:0] code, code_last;        // the code being scanned, and the scan's last
  logic [8:0] step;
  logic [5:0] vref_hold, vref_target;
  logic [7:0] dly_hold, dly_target;
  logic [7:0] wait_count;
  logic [3:0] words;
  logic [10:0] total;                 // errors at the point, saturating at 1023
  logic       locked_ok;
  logic [8:0] run_start, run_length, best_start, best_length;
  logic [8:0] centre;
  logic [8:0] coarse_step;
  logic [7:0] coarse_low, coarse_high;  // the coarse opening's first and last passing codes
  logic [7:0] edge_low, edge_high;
  logic       high_open;                // the high edge scan has not failed yet

  assign busy        = state != IDLE;
  assign centre      = best_start + (((best_length - 9'd1) * step) >> 1);
  // At 4.0 Gb/s each strobe code is twice the delay and the eye's closures are about half as
  // wide in time (about 17 ps, 3 codes at ss), so an 8-code step can pass over a closure and join
  // two openings into one, whose centre then sits on the closure. A quarter of the step finds every
  // closure of 2 codes or more.
  assign coarse_step = half ? {5'd0, strobe_step[3:2] == 2'd0 ? 4'd1 : {2'd0, strobe_step[3:2]}}
                            : {5'd0, strobe_step == 4'd0 ? 4'd1 : strobe_step};
  assign vref_target = scan == SCAN_VREF ? code[5:0] : vref_hold;
  assign dly_target  = scan == SCAN_VREF || scan == LOAD ? dly_hold : code[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      scan            <= SCAN_COARSE;
      code            <= '0;
      code_last       <= '0;
      step            <= 9'd1;
      vref_hold       <= VREF_SAFE;
      dly_hold        <= DLY_SAFE;
      wait_count      <= '0;
      words           <= '0;
      total           <= '0;
      locked_ok       <= 1'b0;
      run_start       <= '0;
      run_length      <= '0;
      best_start      <= '0;
      best_length     <= '0;
      coarse_low      <= '0;
      coarse_high     <= '0;
      edge_low        <= '0;
      edge_high       <= '0;
      high_open       <= 1'b0;
      checker_restart <= 1'b0;
      strobe_gate     <= 1'b0;
      vref_code       <= VREF_SAFE;
      dly_code        <= DLY_SAFE;
      done            <= 1'b0;
      no_eye          <= 1'b0;
      rx_time_out     <= 1'b0;
      point_done      <= 1'b0;
      point_scan      <= '0;
      point_errors    <= '0;
      point_pass      <= 1'b0;
    end else begin
      done            <= 1'b0;
      point_done      <= 1'b0;
      checker_restart <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            no_eye      <= 1'b0;
            rx_time_out <= 1'b0;
            vref_code   <= vref_initial;
            dly_code    <= dly_initial;
            vref_hold   <= VREF_SAFE;
            dly_hold    <= DLY_SAFE;
            scan        <= SCAN_COARSE;
            state       <= SCAN_START;
          end

        // SCAN SET-UP
        SCAN_START: begin
          run_length  <= '0;
          best_length <= '0;
          case (scan)
            SCAN_COARSE: begin
              code      <= '0;
              code_last <= 9'd255;
              step      <= coarse_step;
            end
            SCAN_VREF: begin
              code      <= '0;
              code_last <= 9'd63;
              step      <= {5'd0, vref_step == 4'd0 ? 4'd1 : vref_step};
            end
            SCAN_LOW: begin
              code      <= {1'b0, coarse_low} >= coarse_step ? {1'b0, coarse_low} - coarse_step + 9'd1
                                                              : '0;
              code_last <= {1'b0, coarse_low};
              step      <= 9'd1;
            end
            default: begin
              code      <= {1'b0, coarse_high};
              code_last <= {1'b0, coarse_high} + coarse_step - 9'd1 > 9'd255 ? 9'd255
                         : {1'b0, coarse_high} + coarse_step - 9'd1;
              step      <= 9'd1;
              high_open <= 1'b1;
              edge_high <= coarse_high;
            end
          endcase
          state <= POINT_START;
        end

        // ONE POINT
        // The strobe delay code changes only with the strobe gated: after a quiet spell the delay
        // line gives a whole first pulse only if its code settled before the strobe came back.
        POINT_START:
          if (dly_target != dly_code) state <= GATE;
          else                        state <= CHANGE;

        GATE: begin
          strobe_gate <= 1'b1;
          if (wait_count < 8'd2) wait_count <= wait_count + 8'd1;
          if (wait_count == 8'd2 && gate_closed) begin
            wait_count <= '0;
            state      <= CHANGE;
          end
        end

        CHANGE: begin
          vref_code  <= vref_target;
          dly_code   <= dly_target;
          wait_count <= wait_count + 8'd1;
          if (wait_count == 8'd1) begin
            wait_count <= '0;
            state      <= OPEN;
          end
        end

        OPEN: begin
          strobe_gate <= 1'b0;
          state       <= SETTLE;
        end

        SETTLE: begin
          wait_count <= wait_count + 8'd1;
          if (wait_count >= settle_wait) begin
            wait_count <= '0;
            if (scan == LOAD) state <= FINISH;
            else              state <= RX_WAIT;
          end
        end

        RX_WAIT:
          if (rx_valid) begin
            wait_count      <= '0;
            checker_restart <= 1'b1;
            state           <= LOCK;
          end else if (wait_count >= rx_timeout) begin
            wait_count  <= '0;
            rx_time_out <= 1'b1;
            locked_ok   <= 1'b0;
            total       <= 11'd1023;
            state       <= POINT_END;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        LOCK:
          if (all_locked && !checker_restart) begin
            wait_count <= '0;
            words      <= '0;
            total      <= '0;
            locked_ok  <= 1'b1;
            state      <= COUNT;
          end else if (wait_count >= lock_timeout) begin
            wait_count <= '0;
            locked_ok  <= 1'b0;
            total      <= 11'd1023;
            state      <= POINT_END;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        COUNT:
          if (checked) begin
            wait_count <= '0;
            total      <= total + 11'(errors) > 11'd1023 ? 11'd1023 : total + 11'(errors);
            words      <= words + 4'd1;
            if (words + 4'd1 >= count_words) state <= POINT_END;
          end else if (wait_count >= rx_timeout) begin
            wait_count  <= '0;
            rx_time_out <= 1'b1;
            locked_ok   <= 1'b0;
            total       <= 11'd1023;
            state       <= POINT_END;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        // WIDEST OPENING
        POINT_END: begin
          point_done   <= 1'b1;
          point_scan   <= scan;
          point_errors <= total[9:0];
          point_pass   <= locked_ok && total == '0;
          if (locked_ok && total == '0) begin
            if (run_length == '0) run_start <= code;
            run_length <= run_length + 9'd1;
            // A later strobe opening must be wider by two coarse points to win, because one point
            // is the scan's own quantisation and a later opening has a longer strobe path, which
            // drifts more after training.
            if ((run_length != '0 && run_start == best_start)
                || run_length + 9'd1 > best_length + (scan == SCAN_COARSE && best_length != '0 ? 9'd1 : 9'd0)) begin
              best_length <= run_length + 9'd1;
              best_start  <= run_length == '0 ? code : run_start;
            end
          end else begin
            run_length <= '0;
          end
          if (scan == SCAN_HIGH) begin
            if (!(locked_ok && total == '0)) high_open <= 1'b0;
            else if (high_open)              edge_high <= code[7:0];
          end
          if (code + step > code_last) state <= SCAN_END;
          else begin
            code  <= code + step;
            state <= POINT_START;
          end
        end

        // A coarse or VREF scan without an opening leaves the safe codes and ends the centring;
        // the sequence after it goes on. The edge scans step by one code over the coarse step
        // that holds each end of the strobe opening.
        SCAN_END: begin
          state <= SCAN_START;
          case (scan)
            SCAN_COARSE, SCAN_VREF:
              if (best_length < {5'd0, min_pass}) begin
                no_eye    <= 1'b1;
                vref_hold <= VREF_SAFE;
                dly_hold  <= DLY_SAFE;
                scan      <= LOAD;
                state     <= POINT_START;
              end else if (scan == SCAN_COARSE) begin
                coarse_low  <= best_start[7:0];
                coarse_high <= 8'(best_start + (best_length - 9'd1) * step);
                dly_hold    <= centre[7:0];
                scan        <= SCAN_VREF;
              end else begin
                vref_hold <= centre[5:0];
                scan      <= SCAN_LOW;
              end
            SCAN_LOW: begin
              edge_low <= run_length != '0 ? run_start[7:0] : coarse_low;
              scan     <= SCAN_HIGH;
            end
            default: begin
              dly_hold <= 8'(({1'b0, edge_low} + {1'b0, edge_high}) >> 1);
              scan     <= LOAD;
              state    <= POINT_START;
            end
          endcase
        end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
