// Register port: control and wait fields on the always-on clock, configuration on the gated one.
module dq_regs
  import dq_pkg::*;
(
  input  logic        clk,            // always-on word clock
  input  logic        gclk,           // gated word clock
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control, always-on
  output logic [1:0]  mode,           // 0 full rate, 1 half rate, 2 or 3 idle
  output logic        prbs_en,
  output logic        host_reads,     // reads only on the host's commands
  output logic        start_pulse,
  output logic        inject_pulse,
  output logic        clear_pulse,
  output logic        clock_ready_pulse,
  output logic [7:0]  dqsrx_wait,     // clk cycles from dqsrx_en to a valid strobe
  output logic [7:0]  settle_wait,    // clk cycles after a code change

  // configuration, gated
  output logic [7:0]  lock_timeout,
  output logic [7:0]  rx_timeout,
  output logic [3:0]  zq_bound,
  output logic [3:0]  min_pass,
  output logic [3:0]  strobe_step,
  output logic [3:0]  vref_step,
  output logic [3:0]  count_words,

  // code overrides, to their owners
  output logic        write_zq,
  output logic        write_pvt,
  output logic        write_full,
  output logic        write_half,
  output logic        write_read,

  // read back
  input  logic [15:0] status,
  input  logic [15:0] zq_word,
  input  logic [15:0] zq_trip_pu,
  input  logic [15:0] zq_trip_pd,
  input  logic [15:0] pvt_word,
  input  logic [15:0] codes_full,
  input  logic [15:0] codes_half,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] prbs_words,
  input  logic [15:0] latency,
  input  logic [15:0] counts,
  input  logic [15:0] read_gate
);

  logic write_ctrl;

  assign write_ctrl = reg_we && reg_addr == A_CTRL;
  assign write_zq   = reg_we && reg_addr == A_ZQ;
  assign write_pvt  = reg_we && reg_addr == A_PVT;
  assign write_full = reg_we && reg_addr == A_CODES_FULL;
  assign write_half = reg_we && reg_addr == A_CODES_HALF;
  assign write_read = reg_we && reg_addr == A_READ;

  // ALWAYS-ON FIELDS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode         <= 2'd0;
      prbs_en      <= 1'b0;
      host_reads   <= 1'b0;
      start_pulse  <= 1'b0;
      inject_pulse <= 1'b0;
      clear_pulse  <= 1'b0;
      clock_ready_pulse <= 1'b0;
      dqsrx_wait   <= 8'd10;
      settle_wait  <= 8'd12;
    end else begin
      start_pulse  <= write_ctrl && reg_wdata[8];
      inject_pulse <= write_ctrl && reg_wdata[9];
      clear_pulse  <= write_ctrl && reg_wdata[10];
      clock_ready_pulse <= write_ctrl && reg_wdata[4];
      if (write_ctrl) begin
        mode    <= reg_wdata[1:0];
        prbs_en <= reg_wdata[2];
        host_reads <= reg_wdata[3];
      end
      if (reg_we && reg_addr == A_WAIT) {settle_wait, dqsrx_wait} <= reg_wdata;
    end

  // GATED FIELDS
  // Writes to these are lost while the slice is idle; reads return the held values.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      lock_timeout <= 8'd32;
      rx_timeout   <= 8'd40;
      zq_bound     <= 4'd10;
      min_pass     <= 4'd2;   // at ss an eye of 0.7 UI spans only three coarse strobe points
      strobe_step  <= 4'd8;
      vref_step    <= 4'd4;
      count_words  <= 4'd4;
    end else if (reg_we) begin
      case (reg_addr)
        A_TIMEOUT:  {rx_timeout, lock_timeout} <= reg_wdata;
        A_ZQ_BOUND: zq_bound <= reg_wdata[3:0];
        // min_pass 0 would pass a scan with no passing point, so it is taken as 1.
        A_SCAN: begin
          {count_words, vref_step, strobe_step} <= reg_wdata[15:4];
          min_pass <= reg_wdata[3:0] == 4'd0 ? 4'd1 : reg_wdata[3:0];
        end
        default: ;
      endcase
    end

  // READ BACK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        A_CTRL:       reg_rdata <= {12'd0, host_reads, prbs_en, mode};
        A_STATUS:     reg_rdata <= status;
        A_ZQ:         reg_rdata <= zq_word;
        A_ZQ_TRIP_PU: reg_rdata <= zq_trip_pu;
        A_ZQ_TRIP_PD: reg_rdata <= zq_trip_pd;
        A_PVT:        reg_rdata <= pvt_word;
        A_CODES_FULL: reg_rdata <= codes_full;
        A_CODES_HALF: reg_rdata <= codes_half;
        A_PRBS_ERR:   reg_rdata <= prbs_errors;
        A_PRBS_WORDS: reg_rdata <= prbs_words;
        A_LATENCY:    reg_rdata <= latency;
        A_TIMEOUT:    reg_rdata <= {rx_timeout, lock_timeout};
        A_ZQ_BOUND:   reg_rdata <= {12'd0, zq_bound};
        A_SCAN:       reg_rdata <= {count_words, vref_step, strobe_step, min_pass};
        A_WAIT:       reg_rdata <= {settle_wait, dqsrx_wait};
        A_COUNT:      reg_rdata <= counts;
        A_READ:       reg_rdata <= read_gate;
        default:      reg_rdata <= '0;
      endcase

endmodule
