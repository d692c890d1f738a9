// Read gate training: the gate's latency and the run's bit 0, from single reads of a marker word.
module dq_gatetrain #(
  parameter int NDQ = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        settle_wait,     // clk cycles for the marker to fill the TX pipeline
  input  logic              gate_closed,     // ck2g side: nothing in flight
  input  logic              rx_valid,
  input  logic [16*NDQ-1:0] rx_word,
  output logic              marker,          // the TX sends MARKER on every DQ
  output logic              once,            // one read
  output logic              use_trial,       // the trial latency and skip drive the gate
  output logic [3:0]        trial_latency,   // the result once done
  output logic [3:0]        trial_skip,
  output logic              busy,
  output logic              done,
  output logic              fail             // no latency whose reads agree
);

  // MARKER AND LEAD
  // The marker word (eight zeros, then eight ones) repeats with a period of 16 bits, so the
  // rotation at which a read returns it gives bit 0's place in the framed word.
  localparam logic [15:0] MARKER = 16'hFF00;
  localparam logic [3:0]  LEAD   = 4'd1;      // cycles of quiet stretch kept ahead of the preamble

  typedef enum logic [3:0] {
    IDLE, SETTLE, WAIT_CLOSED, READ, RX_WAIT, DRAIN, CHECK, PICK, FINISH
  } state_t;

  state_t     state;
  logic [7:0] wait_count;
  logic [4:0] offset, previous_offset;    // 16: not a marker
  logic       good, previous_good, found, checking;
  logic [3:0] best_latency, best_skip;

  // OFFSET OF THE MARKER
  // The place of the marker's bit 0 in DQ 0's word, if every DQ agrees.
  function automatic logic [4:0] marker_offset(input logic [16*NDQ-1:0] words);
    logic [4:0]  n;
    logic        agree;
    n = 5'd16;
    for (int r = 15; r >= 0; r--)
      if (words[15:0] == 16'((MARKER << r) | (MARKER >> (16 - r)))) n = 5'(r);
    agree = 1'b1;
    for (int k = 1; k < NDQ; k++)
      if (words[16*k +: 16] != words[15:0]) agree = 1'b0;
    return agree ? n : 5'd16;
  endfunction

  assign good      = offset != 5'd16;
  assign busy      = state != IDLE;
  assign marker    = busy;
  assign use_trial = busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      wait_count      <= '0;
      offset          <= 5'd16;
      previous_offset <= 5'd16;
      previous_good   <= 1'b0;
      found           <= 1'b0;
      checking        <= 1'b0;
      best_latency    <= '0;
      best_skip       <= '0;
      trial_latency   <= '0;
      trial_skip      <= '0;
      once            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
    end else begin
      done <= 1'b0;
      once <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            trial_latency <= '0;
            trial_skip    <= '0;
            previous_good <= 1'b0;
            found         <= 1'b0;
            checking      <= 1'b0;
            fail          <= 1'b0;
            wait_count    <= '0;
            state         <= SETTLE;
          end

        SETTLE: begin
          wait_count <= wait_count + 8'd1;
          if (wait_count >= settle_wait) state <= WAIT_CLOSED;
        end

        // ONE READ A LATENCY
        WAIT_CLOSED:
          if (gate_closed) state <= READ;

        READ: begin
          once       <= 1'b1;
          offset     <= 5'd16;
          wait_count <= '0;
          state      <= RX_WAIT;
        end

        RX_WAIT: begin
          wait_count <= wait_count + 8'd1;
          if (rx_valid) offset <= marker_offset(rx_word);
          if (wait_count >= 8'd3 && gate_closed) begin
            wait_count <= '0;
            state      <= DRAIN;
          end
        end

        // The run's word reaches the word clock a few cycles after the gate closes.
        DRAIN: begin
          wait_count <= wait_count + 8'd1;
          if (rx_valid) offset <= marker_offset(rx_word);
          if (wait_count == 8'd5) state <= CHECK;
        end

        // The latest latency that reads the same offset as the one before it still opens the
        // gate ahead of the preamble: a later one loses preamble edges and moves the offset.
        CHECK:
          if (checking) begin
            fail  <= !good || offset != 5'd0;
            state <= FINISH;
          end else begin
            if (good && previous_good && offset == previous_offset) begin
              found        <= 1'b1;
              best_latency <= trial_latency;
              best_skip    <= offset[3:0];
            end
            previous_good   <= good;
            previous_offset <= offset;
            if (trial_latency == 4'd15) state <= PICK;
            else begin
              trial_latency <= trial_latency + 4'd1;
              state         <= WAIT_CLOSED;
            end
          end

        PICK:
          if (found) begin
            checking      <= 1'b1;
            trial_latency <= best_latency >= LEAD ? best_latency - LEAD : '0;
            trial_skip    <= best_skip;
            state         <= WAIT_CLOSED;
          end else begin
            fail  <= 1'b1;
            state <= FINISH;
          end

        // The last read checks the result: bit 0 must come first in the word.
        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
