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

  state_t     state;
  logic [6:0] snap_state, snap_position;
  logic [6:0] search_state, index;

  assign busy = state != IDLE;

  // The checker's index is found by stepping a copy of the generator from its seed until the two
  // states agree, at most 127 clk cycles, in place of a 127-entry table.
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
          if (search_state == snap_state || index == 7'd127) begin
            latency <= index == 7'd127 ? 7'd127
                     : snap_position >= index ? snap_position - index
                     : snap_position + 7'd127 - index;
            done    <= 1'b1;
            state   <= IDLE;
          end else begin
            search_state <= prbs_step(search_state);
            index        <= index + 7'd1;
          end
        default: state <= IDLE;
      endcase
    end

endmodule
