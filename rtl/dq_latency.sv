// Fixed-latency compare: bits in flight from the PRBS generator to the checker, modulo 127.
module dq_latency
  import dq_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       measure,         // start a measurement; the checker must be locked
  input  logic       word_valid,
  input  logic [6:0] position,        // DQ 0: index of the first bit of the word being sent
  input  logic [6:0] state0,          // checker, DQ 0: state expected next
  output logic       busy,
  output logic       done,
  output logic [6:0] latency          // 127 when the state was not found
);

  typedef enum logic [1:0] {IDLE, SNAP, SEARCH} state_t;

  localparam int STEPS = 32;           // generator states tried in one clk cycle

  state_t     state;
  logic [6:0] snap_state, snap_position;
  logic [6:0] search_state, index;
  logic [6:0] ahead [STEPS];
  logic [6:0] found_step;
  logic       found;
  logic [6:0] hit;                     // the generator's index of the checker's state

  assign busy = state != IDLE;
  assign hit  = index + found_step;

  // The checker's index is found by stepping a copy of the generator from its seed until the two
  // states agree, STEPS states a cycle, so the search ends within 4 clk cycles and a resume's
  // compare stays inside its time.
  always_comb begin
    found      = 1'b0;
    found_step = '0;
    ahead[0]   = search_state;
    for (int j = 1; j < STEPS; j++) ahead[j] = prbs_step(ahead[j-1]);
    for (int j = STEPS - 1; j >= 0; j--)
      if (ahead[j] == snap_state && 8'(index) + 8'(j) < 8'd127) begin
        found      = 1'b1;
        found_step = 7'(j);
      end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      snap_state    <= '0;
      snap_position <= '0;
      search_state  <= PRBS_SEED;
      index         <= '0;
      done          <= 1'b0;
      latency       <= 7'd127;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (measure) state <= SNAP;
        SNAP:
          if (word_valid) begin
            snap_state    <= state0;
            snap_position <= position;
            search_state  <= PRBS_SEED;
            index         <= '0;
            state         <= SEARCH;
          end
        SEARCH:
          if (found) begin
            latency <= snap_position >= hit ? snap_position - hit : snap_position + 7'd127 - hit;
            done    <= 1'b1;
            state   <= IDLE;
          end else if (8'(index) + 8'(STEPS) >= 8'd127) begin
            latency <= 7'd127;
            done    <= 1'b1;
            state   <= IDLE;
          end else begin
            search_state <= prbs_step(ahead[STEPS-1]);
            index        <= index + 7'(STEPS);
          end
        default: state <= IDLE;
      endcase
    end

endmodule
