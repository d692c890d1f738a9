// Training sequencer: ZQ, PVT, centring and the read gate in turn, then the rate's latency.
module dq_train
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        half,            // the rate in use
  input  logic        prbs_en,
  input  logic        resume_check,    // the resume has restarted the checker
  input  logic [7:0]  lock_timeout,
  input  logic [7:0]  settle_wait,
  input  logic        write_full,      // host override of a code set
  input  logic        write_half,
  input  logic        write_read,      // host override of a rate's gate latency and skip
  input  logic [15:0] wdata,

  // parts of the sequence
  output logic        zq_start,
  input  logic        zq_done,
  output logic        pvt_start,
  input  logic        pvt_done,
  output logic        centre_start,
  input  logic        centre_done,
  input  logic        centre_no_eye,   // the centring ended on the safe codes
  input  logic [5:0]  centre_vref,
  input  logic [7:0]  centre_dly,
  input  logic        all_locked,
  input  logic        gate_closed,     // no read in flight, the strobe gate closed
  output logic        latency_measure,
  input  logic        latency_done,
  input  logic [6:0]  latency,
  output logic        gate_start,
  input  logic        gate_done,
  input  logic        gate_fail,
  input  logic [3:0]  gate_trial_latency,
  input  logic [3:0]  gate_trial_skip,

  // results
  output logic        checker_restart,
  output logic        strobe_gate,
  output logic        centring,        // codes come from the centring
  output logic        busy,            // training
  output logic        active,          // training, resume check, override or one pending
  output logic        done,
  output logic        lock_time_out,
  output logic        latency_slip,    // a resume's compare failed: retrain
  output logic        gate_error,
  output logic [5:0]  vref_code,
  output logic [7:0]  dly_code,
  output logic [15:0] codes_full,
  output logic [15:0] codes_half,
  output logic [6:0]  latency_ref,
  output logic [3:0]  gate_latency,    // ck2g cycles from a run's first read to the opening
  output logic [3:0]  word_skip,       // bits ahead of bit 0 in a run
  output logic [7:0]  train_count
);

  typedef enum logic [3:0] {
    IDLE, ZQ, PVT, CENTRE, GATE, GATE_SETTLE, VERIFY, MEASURE, RESUME_LOCK, RESUME_MEASURE,
    OVERRIDE, OVERRIDE_SETTLE
  } state_t;

  typedef struct packed {
    logic       valid;
    logic [5:0] vref;
    logic [7:0] dly;
    logic [6:0] latency;              // 127: no reference
    logic [3:0] gate;
    logic [3:0] skip;
  } code_set_t;

  localparam code_set_t SAFE_SET = {1'b0, VREF_SAFE, DLY_SAFE, 7'd127, GATE_SAFE, 4'd0};

  state_t     state;
  code_set_t  set_full, set_half, set_now;
  logic [7:0] wait_count;
  logic       start_pending;          // requests that met a busy sequencer
  logic       resume_pending;
  logic       override_pending, override_half;
  logic [15:0] override_data;
  logic [6:0] slip;

  assign set_now         = half ? set_half : set_full;
  assign active          = state != IDLE || start_pending || resume_pending || override_pending;
  assign centring        = state == CENTRE;
  assign busy            = state == ZQ || state == PVT || state == CENTRE || state == GATE
                           || state == GATE_SETTLE || state == VERIFY || state == MEASURE;
  assign vref_code       = set_now.vref;
  assign dly_code        = set_now.dly;
  assign latency_ref     = set_now.latency;
  assign gate_latency    = set_now.gate;
  assign word_skip       = set_now.skip;
  assign codes_full      = {set_full.valid, 1'b0, set_full.vref, set_full.dly};
  assign codes_half      = {set_half.valid, 1'b0, set_half.vref, set_half.dly};
  assign slip            = latency >= set_now.latency ? latency - set_now.latency
                                                       : set_now.latency - latency;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      set_full        <= SAFE_SET;
      set_half        <= SAFE_SET;
      wait_count      <= '0;
      start_pending    <= 1'b0;
      resume_pending   <= 1'b0;
      override_pending <= 1'b0;
      override_half    <= 1'b0;
      override_data    <= '0;
      zq_start        <= 1'b0;
      pvt_start       <= 1'b0;
      centre_start    <= 1'b0;
      latency_measure <= 1'b0;
      checker_restart <= 1'b0;
      strobe_gate     <= 1'b0;
      done            <= 1'b0;
      lock_time_out   <= 1'b0;
      latency_slip    <= 1'b0;
      gate_error      <= 1'b0;
      gate_start      <= 1'b0;
      train_count     <= '0;
    end else begin
      zq_start        <= 1'b0;
      pvt_start       <= 1'b0;
      centre_start    <= 1'b0;
      latency_measure <= 1'b0;
      checker_restart <= 1'b0;
      gate_start      <= 1'b0;
      if (start)        start_pending  <= 1'b1;
      if (resume_check) resume_pending <= 1'b1;
      // The gate latency and skip take effect at the next run, so the host writes them with its
      // reads stopped.
      if (write_read) begin
        if (wdata[15]) {set_half.gate, set_half.skip} <= {wdata[3:0], wdata[11:8]};
        else           {set_full.gate, set_full.skip} <= {wdata[3:0], wdata[11:8]};
      end
      if (write_full || write_half) begin
        override_pending <= 1'b1;
        override_half    <= write_half;
        override_data    <= wdata;
      end
      case (state)
        IDLE:
          if (start_pending) begin
            start_pending <= 1'b0;
            done          <= 1'b0;
            lock_time_out <= 1'b0;
            latency_slip  <= 1'b0;
            gate_error    <= 1'b0;
            train_count   <= train_count + 8'd1;
            zq_start      <= 1'b1;
            state         <= ZQ;
          end else if (resume_pending) begin
            resume_pending  <= 1'b0;
            checker_restart <= 1'b1;
            wait_count      <= '0;
            state           <= RESUME_LOCK;
          end else if (override_pending) begin
            override_pending <= 1'b0;
            wait_count       <= '0;
            state            <= OVERRIDE;
          end

        // SEQUENCE
        ZQ:
          if (zq_done) begin
            pvt_start <= 1'b1;
            state     <= PVT;
          end

        PVT:
          if (pvt_done) begin
            centre_start <= 1'b1;
            state        <= CENTRE;
          end

        CENTRE:
          if (centre_done) begin
            if (half) set_half <= {!centre_no_eye, centre_vref, centre_dly, 7'd127, GATE_SAFE, 4'd0};
            else      set_full <= {!centre_no_eye, centre_vref, centre_dly, 7'd127, GATE_SAFE, 4'd0};
            gate_start <= 1'b1;
            state      <= GATE;
          end

        // The gate is trained at the centred strobe code. A training with no result keeps the
        // safe gate and sets its error bit.
        GATE:
          if (gate_done) begin
            gate_error <= gate_fail;
            if (!gate_fail) begin
              if (half) {set_half.gate, set_half.skip} <= {gate_trial_latency, gate_trial_skip};
              else      {set_full.gate, set_full.skip} <= {gate_trial_latency, gate_trial_skip};
            end
            wait_count <= '0;
            state      <= GATE_SETTLE;
          end

        // The logic's reads start again after the gate training's last run, a minimum gap and a
        // read latency later, so the lock wait starts after a settle.
        GATE_SETTLE:
          if (wait_count >= settle_wait) begin
            checker_restart <= 1'b1;
            wait_count      <= '0;
            state           <= VERIFY;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        VERIFY:
          if (all_locked && !checker_restart) begin
            latency_measure <= 1'b1;
            state           <= MEASURE;
          end else if (wait_count >= lock_timeout) begin
            lock_time_out <= 1'b1;
            done          <= 1'b1;
            state         <= IDLE;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        MEASURE:
          if (latency_done) begin
            if (half) set_half.latency <= latency;
            else      set_full.latency <= latency;
            done  <= 1'b1;
            state <= IDLE;
          end

        // RESUME CHECK
        // The strobe domain restarts on the same strobe edge after every opening of its gate, so
        // the latency must come back exactly.
        RESUME_LOCK:
          if (all_locked && !checker_restart) begin
            latency_measure <= 1'b1;
            state           <= RESUME_MEASURE;
          end else if (wait_count >= lock_timeout) begin
            lock_time_out <= 1'b1;
            latency_slip  <= set_now.latency != 7'd127;
            state         <= IDLE;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        // A code set written by the host has no reference yet: the first lock after it sets one.
        RESUME_MEASURE:
          if (latency_done) begin
            if (set_now.latency == 7'd127) begin
              if (half) set_half.latency <= latency;
              else      set_full.latency <= latency;
            end else if (slip != 7'd0) begin
              latency_slip <= 1'b1;
            end
            state <= IDLE;
          end

        // CODE SET OVERRIDE
        // A new strobe code for the rate in use is applied with the strobe gated. With PRBS on,
        // the checker then settles, locks again and takes the latency reference.
        OVERRIDE: begin
          wait_count  <= wait_count == 8'd3 && !gate_closed && override_half == half ? wait_count
                                                                                 : wait_count + 8'd1;
          strobe_gate <= override_half == half && wait_count < 8'd6;
          if (wait_count == 8'd3 && (gate_closed || override_half != half)) begin
            if (override_half)
              set_half <= {1'b1, override_data[13:8], override_data[7:0], 7'd127, set_half.gate,
                           set_half.skip};
            else
              set_full <= {1'b1, override_data[13:8], override_data[7:0], 7'd127, set_full.gate,
                           set_full.skip};
          end
          if (wait_count == 8'd7) begin
            wait_count <= '0;
            if (override_half == half && prbs_en) state <= OVERRIDE_SETTLE;
            else                       state <= IDLE;
          end
        end

        OVERRIDE_SETTLE:
          if (wait_count >= settle_wait) begin
            wait_count      <= '0;
            checker_restart <= 1'b1;
            state           <= RESUME_LOCK;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
