// Mode control on the always-on clock: rate, idle entry and the resume sequence.
module dq_mode (
  input  logic       clk,             // always-on word clock
  input  logic       rst_n,
  input  logic [1:0] mode,            // 0 full rate, 1 half rate, 2 or 3 idle
  input  logic       train_active,    // a training or a check is running
  input  logic       start,           // start written, taken only while running
  input  logic       clock_ready,     // the host has switched ck2g to the new rate
  input  logic       gate_closed,     // no read in flight, the strobe gate closed
  input  logic [7:0] dqsrx_wait,
  output logic       gate_en,         // word clock and ck2g to the gated logic
  output logic       half,
  output logic       tx_on,           // ser_en and oe
  output logic       odt_en,
  output logic       dqsrx_en,
  output logic       strobe_open,     // allows dly_en
  output logic       fifo_reset,
  output logic       resume_check,    // one cycle: start the checker
  output logic       train_start,     // a start taken, or one held over a rate change
  output logic       running,
  output logic       idle,
  output logic       parked,          // a rate change waits for clock-ready
  output logic       start_refused,   // the last start was written while not running
  output logic [7:0] resume_count
);

  localparam logic [7:0] CLOCK_WAIT  = 8'd4;   // 8 ns for the gated clocks to come back
  localparam logic [7:0] ODT_WAIT    = 8'd3;   // termination settled
  localparam logic [7:0] STROBE_WAIT = 8'd2;   // first strobe pulses through dqsdly
  localparam logic [7:0] FIFO_HOLD   = 8'd4;   // reset held over both FIFO domains
  localparam logic [7:0] STOP_WAIT   = 8'd2;

  typedef enum logic [3:0] {
    RUN, STOP_STROBE, STOP_ANALOG, STOP_CLOCK, IDLE,
    WAKE_CLOCK, WAKE_ODT, WAKE_DQSRX, WAKE_STROBE, WAKE_FIFO, WAKE_CHECK
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic       want_idle, want_half, rate_change, start_after, start_held;

  assign want_idle = mode[1];
  assign want_half = mode == 2'd1;
  assign rate_change = !want_idle && want_half != half;
  assign train_start = (start && state == RUN && !rate_change) || start_held;
  assign running   = state == RUN;
  assign idle      = state == IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      gate_en      <= 1'b0;
      half         <= 1'b0;
      tx_on        <= 1'b0;
      odt_en       <= 1'b0;
      dqsrx_en     <= 1'b0;
      strobe_open  <= 1'b0;
      fifo_reset   <= 1'b1;
      resume_check <= 1'b0;
      start_refused <= 1'b0;
      resume_count <= '0;
      start_held   <= 1'b0;
      parked       <= 1'b0;
      start_after  <= 1'b0;
    end else begin
      resume_check <= 1'b0;
      start_held   <= 1'b0;
      count        <= count + 8'd1;
      if (start) start_refused <= state != RUN;
      case (state)
        // The sequencer's active flag rises one edge after a start, so the guard also reads the
        // start itself: a start written with idle trains at the rate in use first. A start
        // written with a rate change is held, and trains once the slice runs at the new rate.
        RUN: begin
          count <= '0;
          if (start && rate_change) start_after <= 1'b1;
          if (rate_change && !train_active) state <= STOP_STROBE;
          else if (want_idle && !train_active && !start) state <= STOP_STROBE;
        end

        // IDLE ENTRY
        STOP_STROBE: begin
          strobe_open <= 1'b0;
          if (count >= STOP_WAIT && gate_closed) begin
            count <= '0;
            state <= STOP_ANALOG;
          end
        end

        STOP_ANALOG: begin
          tx_on    <= 1'b0;
          odt_en   <= 1'b0;
          dqsrx_en <= 1'b0;
          if (count == STOP_WAIT) begin
            count <= '0;
            state <= STOP_CLOCK;
          end
        end

        STOP_CLOCK: begin
          gate_en <= 1'b0;
          if (count == STOP_WAIT) begin
            count <= '0;
            state <= IDLE;
          end
        end

        // The divide ratio follows the mode only here, with every clock but this one gated. A
        // new rate parks the slice until the host writes clock-ready, because ck2g may still run
        // at the old rate while its source relocks.
        IDLE: begin
          if (rate_change) begin
            half   <= want_half;
            parked <= 1'b1;
          end else if (clock_ready) begin
            parked <= 1'b0;
          end
          if (count < STOP_WAIT || want_idle || rate_change || parked) count <= count + 8'd1;
          else begin
            count <= '0;
            state <= WAKE_CLOCK;
          end
        end

        // RESUME
        WAKE_CLOCK: begin
          gate_en <= 1'b1;
          if (count == CLOCK_WAIT) begin
            count <= '0;
            state <= WAKE_ODT;
          end
        end

        // The termination settles inside dqsrx's valid time, so both start together and the
        // longer of the two waits holds.
        WAKE_ODT: begin
          odt_en   <= 1'b1;
          tx_on    <= 1'b1;
          dqsrx_en <= 1'b1;
          count    <= '0;
          state    <= WAKE_DQSRX;
        end

        WAKE_DQSRX:
          if (count >= dqsrx_wait && count >= ODT_WAIT) begin
            count <= '0;
            state <= WAKE_STROBE;
          end

        WAKE_STROBE: begin
          strobe_open <= 1'b1;
          if (count == STROBE_WAIT) begin
            count <= '0;
            state <= WAKE_FIFO;
          end
        end

        WAKE_FIFO: begin
          fifo_reset <= count < FIFO_HOLD;
          if (count == FIFO_HOLD + STOP_WAIT) begin
            count <= '0;
            state <= WAKE_CHECK;
          end
        end

        WAKE_CHECK: begin
          resume_check <= !start_after;
          start_held   <= start_after;
          start_after  <= 1'b0;
          resume_count <= resume_count + 8'd1;
          state        <= RUN;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
