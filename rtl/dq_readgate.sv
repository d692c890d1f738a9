// Strobe gate owner: read commands, runs of bursts, the gate and the strobe domain's run reset.
module dq_readgate (
  input  logic       ck2g,            // gck2g, stopped in idle
  input  logic       rst_n,           // ck2g domain
  input  logic       read_req,        // host read, one ck2g cycle a command
  input  logic       stream,          // gclk domain: back-to-back reads while high
  input  logic       once,            // gclk domain: one read (gate training)
  input  logic [1:0] phase,           // word phase; stream reads start at phase 0
  input  logic [3:0] gate_latency,    // ck2g cycles from a run's first command to the opening
  output logic       read_cmd,        // the command as issued to the memory
  output logic       dly_en,          // the strobe gate
  output logic       run_reset,       // strobe domain: set the run's framing, gate closed
  output logic [3:0] burst_gray,      // bursts of the run so far, gray coded
  output logic       closed           // no read held or in flight, gate closed
);

  localparam logic [4:0] SEAMLESS = 5'd4;    // BL16: 16 UI, four ck2g cycles
  localparam logic [3:0] RUN_TAIL = 4'd11;   // the run's last opening point to the close
  localparam logic [1:0] RESET_CYCLES = 2'd2;
  localparam logic [4:0] MIN_GAP = 5'd14;    // command to command between two runs

  logic [4:0]  since;                 // ck2g cycles since the last command, saturating
  logic [15:0] delayed;               // commands, one bit a ck2g cycle, newest in bit 0
  logic [3:0]  close_count;
  logic [1:0]  reset_count;
  logic [3:0]  burst_count;
  logic        once_q, pending, want, issue, seamless, gap_ok, stream_ok, at_gate, in_run;

  function automatic logic [3:0] to_gray(input logic [3:0] b);
    return b ^ (b >> 1);
  endfunction

  // COMMANDS
  // A command that is neither seamless nor at least MIN_GAP after the last is held until the
  // gap is met, so that the previous run's gate has closed and its reset has ended first.
  assign seamless  = since == SEAMLESS;
  assign gap_ok    = since >= MIN_GAP;
  assign stream_ok = seamless || (gap_ok && phase == 2'd0);
  assign want      = pending || read_req || (once && !once_q);
  assign issue     = (want && (seamless || gap_ok)) || (stream && stream_ok);

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      since    <= 5'd31;
      pending  <= 1'b0;
      once_q   <= 1'b0;
      read_cmd <= 1'b0;
      delayed  <= '0;
    end else begin
      once_q   <= once;
      read_cmd <= issue;
      pending  <= want && !issue;
      delayed  <= {delayed[14:0], issue};
      if (issue)               since <= 5'd1;
      else if (since != 5'd31) since <= since + 5'd1;
    end

  // GATE
  // Each command reaches the gate gate_latency cycles after its issue. The first of a run opens
  // the gate and every one moves the close, so the runs seen here keep the spacing of the
  // commands and never overlap.
  assign at_gate = delayed[gate_latency];
  assign in_run  = close_count != '0;

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      close_count <= '0;
      reset_count <= '0;
      burst_count <= '0;
      burst_gray  <= '0;
      dly_en      <= 1'b0;
      run_reset   <= 1'b0;
      closed      <= 1'b1;
    end else begin
      if (at_gate) begin
        dly_en      <= 1'b1;
        close_count <= RUN_TAIL;
        burst_count <= burst_count + 4'd1;
        burst_gray  <= to_gray(burst_count + 4'd1);
      end else if (close_count == 4'd1) begin
        close_count <= '0;
        dly_en      <= 1'b0;
        reset_count <= RESET_CYCLES;
      end else if (in_run) begin
        close_count <= close_count - 4'd1;
      end

      // RUN RESET
      // The strobe domain's framing is set while the gate is closed, so the first edge of every
      // run, the first after a wake included, finds it in the same state.
      if (reset_count != '0) begin
        reset_count <= reset_count - 2'd1;
        burst_count <= '0;
        burst_gray  <= '0;
      end
      run_reset <= reset_count != '0;
      closed    <= !dly_en && !in_run && reset_count == '0 && !run_reset && delayed == '0
                   && !want && !issue && !stream;
    end

endmodule
