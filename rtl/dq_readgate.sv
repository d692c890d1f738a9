// Strobe gate owner: read commands, runs of bursts, the gate and the strobe domain's run reset.
module dq_readgate (
  input  logic       ck2g,            // gck2g, stopped in idle
  input  logic       rst_n,           // ck2g domain
  input  logic       read_req,        // host read, one ck2g cycle a command; three can wait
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
  logic [1:0]  pending;               // host commands held for their gap
  logic        read_req_q, once_q, once_seen, stream_q, request, want, host_issue, issue;
  logic        seamless, gap_ok;
  logic [1:0]  phase_q;
  logic        stream_ok, at_gate, in_run, no_command;
  logic [3:0]  latency_q;

  function automatic logic [3:0] to_gray(input logic [3:0] b);
    return b ^ (b >> 1);
  endfunction

  // COMMANDS
  // A command that is neither seamless nor at least MIN_GAP after the last is held until the
  // gap is met, so that the previous run's gate has closed and its reset has ended first.
  assign seamless  = since == SEAMLESS;
  assign gap_ok    = since >= MIN_GAP;
  assign stream_ok = seamless || (gap_ok && phase_q == 2'd0);
  assign request    = read_req_q || (once_q && !once_seen);
  assign want       = pending != '0 || request;
  assign host_issue = want && (seamless || gap_ok);
  assign issue      = host_issue || (stream_q && stream_ok);

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      since    <= 5'd31;
      pending  <= '0;
      read_req_q <= 1'b0;
      phase_q   <= '0;
      once_q    <= 1'b0;
      once_seen <= 1'b0;
      stream_q  <= 1'b0;
      latency_q <= '0;
      read_cmd  <= 1'b0;
      delayed  <= '0;
    end else begin
      // Every input passes a flop first. The word clock's tree lags this one and the root's
      // leads it, and the hold buffers of the root's crossings then stay on these nets alone.
      read_req_q <= read_req;
      phase_q   <= phase;
      once_q    <= once;
      once_seen <= once_q;
      stream_q  <= stream;
      latency_q <= gate_latency;
      read_cmd  <= issue;
      if (request && !host_issue && pending != 2'd3) pending <= pending + 2'd1;
      else if (!request && host_issue)               pending <= pending - 2'd1;
      delayed  <= {delayed[14:0], issue};
      if (issue)               since <= 5'd1;
      else if (since != 5'd31) since <= since + 5'd1;
    end

  // GATE
  // Each command reaches the gate gate_latency + 1 cycles after its issue. The first of a run
  // opens the gate and every one moves the close, so the runs seen here keep the spacing of the
  // commands and never overlap.
  assign in_run = close_count != '0;

  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) begin
      close_count <= '0;
      reset_count <= '0;
      burst_count <= '0;
      burst_gray  <= '0;
      dly_en      <= 1'b0;
      run_reset   <= 1'b0;
      closed      <= 1'b1;
      no_command  <= 1'b1;
      at_gate     <= 1'b0;
    end else begin
      at_gate <= delayed[latency_q];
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
      // closed is formed over two cycles and is read by the word clocks at least two word
      // clocks after a request, so a cycle of it that is stale does no harm.
      run_reset  <= reset_count != '0;
      no_command <= delayed == '0 && !want && !issue && !stream_q && !once_q;
      closed     <= no_command && !dly_en && !in_run && !at_gate && reset_count == '0
                    && !run_reset;
    end

endmodule
