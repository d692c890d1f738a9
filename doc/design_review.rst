Design review table
===================

Every review of coolant-dq ends here as one row a finding: the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it, with its latest result. Three reviews
are recorded: the design review of the plan (R1 to R10), the second review of the plan (S1 to S3)
and the review of the first lane (V1 to V11). A row whose part is not built yet says so, and its
item stands on the pending list (``signoff/pending``) until the part exists.

Severity: *high* loses data or a binding row at some corner; *medium* costs margin or hides a fault
from the checks; *low* costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and latest result
   * - R1
     - The model can train codes that miss the transistor eye: latencies, DC levels from Ron and Rtt
       at VDDQ/2, the byte's kickback and the eye centre were left out of the model.
     - high
     - The model carries both absolute path latencies, DC levels from operating points and the
       kickback shift; the model-eye row bounds the centre position too.
     - Lane at every corner: rows model_eye_error, sample_margin_time and sample_margin_volt.
       RESULT_R1
   * - R2
     - The slew's 80 % point can sit on a plateau of the segmented falling edge.
     - high
     - Legs split 2/1/1/2, segments spaced closer than one segment's edge; vgn orders turn-on and
       release; the slew bench drives the channel.
     - tx bench dwell_ps between 15 and 85 % of the settled swing, both edges. RESULT_R2
   * - R3
     - Duty cycle: the non-overlap gap skews the pad's edges, and out_f - out_r of the strobe line
       drifts with the code.
     - medium
     - The pull-down sets both pad edges; dqsdly splits its load bits between odd and even stages.
     - tx bench dcd_ps; dqsdly bench rf_err_max_ps; lane duty_pct. RESULT_R3
   * - R4
     - ZQ that cannot succeed ends "done" with a rail code, and 5-bit quantisation broke the budget.
     - high
     - 6-bit trim with headroom for the comparator offset; a rail trip or a straight/swapped spread
       over twice the offset is an error with safe typical codes.
     - Logic bench cases ZQ open, ZQ shorted and no eye; zqcal bench trip codes at rscale 0.8 and
       1.2. RESULT_R4
   * - R5
     - Leaving idle sends runt strobes to the slicers and the RX FIFO.
     - high
     - dqsrx output low while disabled; dqsdly has a glitch-free enable; a fixed resume order ends
       with a FIFO reset before the checker starts.
     - dqsrx bench out_en0_max_mv; dqsdly bench runt_count; logic bench idle and resume case.
       RESULT_R5
   * - R6
     - PVT detector codes at boundaries and at the ends of the range.
     - medium
     - Thermometer detector outputs, a two-flop synchroniser and a majority of 8 launches; a code map
       whose neighbours also meet 5 to 9 V/ns; end codes checked off the locked corners.
     - pvtdet bench margins at tt, ss, ff and at ss 0.665 V 0 C, ff 0.735 V 105 C; tx bench slews of
       every code at each corner. RESULT_R6
   * - R7
     - VREF and the strobe serve the byte but were budgeted and proven on one DQ.
     - medium
     - Byte budgets for the kick; dqsdly's table measured with the byte's load; the lane carries
       14 dummy slicers on VREF and the strobe.
     - vrefdac bench kick_dv_mv with 16 slicers; the lane with its dummies. RESULT_R7
   * - R8
     - The logic-to-ser4 hand-off was neither closed nor checked.
     - high
     - One clock root; ser4 retimes on ck270 (window 30 to 300 ps after ck0); SDC output delays on
       d[3:0].
     - ser4 bench rows ser4_window_early and ser4_window_late; flow slack over d[3:0] (not built
       yet). RESULT_R8
   * - R9
     - dqsdly's 7 bits could not give its range and step, nor centre the half-rate eye.
     - medium
     - 8 bits and a half input that doubles the unit load.
     - dqsdly bench range_ps at ff and lsb_ps at ss, both modes. RESULT_R9
   * - R10
     - Idle power was dominated by the ungated logic, outside the row.
     - medium
     - clk gated everywhere but an always-on island, costed from the kit's Liberty in the model
       bench.
     - Model bench idle_logic_mw beside idle_mw (not built yet: idle row). RESULT_R10
   * - S1
     - ser4 retimed on ck90 or ck180, where d[3:0] may still be changing.
     - high
     - ser4 retimes on ck270 (75 ps setup, 155 ps hold inside the window).
     - ser4 bench with data changing 30 ps and settling 320 ps after ck0. RESULT_S1
   * - S2
     - No row or bench times the hand-off from the slicers to the capture logic.
     - medium
     - The SDC defines the strobe clocks and gives rx_r and rx_f input delays from the slicer runs
       at ff and ss, with the capture edge stated.
     - Flow bench (not built yet). RESULT_S2
   * - S3
     - The half-rate clock plan let clk fall to 250 MHz.
     - medium
     - At half rate ck0 is divided by two, so clk stays at 500 MHz; the ratio changes only with
       clocks gated, then the resume sequence runs.
     - Logic bench half-rate case over several reset phases. RESULT_S3
   * - V1
     - No slew code brings ff's falling edge under 9.0 V/ns (9.70 early, 9.54 late), and at ss the
       rising edge spans 4.39 to 5.60 V/ns.
     - high
     - predrv rework so that some code at every corner puts both edges in 5.5 to 8.5 V/ns, dwell
       at most 15 ps.
     - tx bench, fastest and slowest code's slews at tt, ss, ff; model rows slew_rise and
       slew_fall on the logic's codes. RESULT_V1
   * - V2
     - dqsdly loses the strobe after a quiet line at ss, and the first pulse after a code change in
       a quiet line can be a runt.
     - high
     - Block fix, with a bench that checks the first pulse after 100 ns quiet at every corner (not
       built yet). Meanwhile the logic changes the strobe code only with dly_en low.
     - dqsdly bench at ss (fails, open). RESULT_V2
   * - V3
     - The lane and the tx bench drove block inputs straight from ideal sources.
     - medium
     - Data and clocks reach ser4 and predrv through kit inverters with real edges.
     - Lane and tx bench decks. RESULT_V3
   * - V4
     - No row used the block benches, so CI never ran them and the datasheet's block tables could go
       stale.
     - medium
     - The model bench runs the block decks at each corner; the datasheet's tables come from that
       run.
     - Model bench at tt, ss, ff. RESULT_V4
   * - V5
     - The slicer's 40-fin input pair is estimated at about 20 mV 3-sigma against the stated 15 mV.
     - high
     - slicer_mc (fixed seed list, delvtrand from sigvt1/sqrt(fins)) and sizing (not built yet).
     - slicer_mc bench (not built yet). RESULT_V5
   * - V6
     - Block files opened with headers that listed ports, schemes and simulated figures, which go
       stale.
     - low
     - A title line at most; size reasons beside the devices; design notes in the block design
       notes, figures in the datasheet; the review table is this file.
     - Reading of blocks/ and benches/. RESULT_V6
   * - V7
     - At ss with rscale 1.2 a 15 mV ZQ comparator offset sends the swapped search past code 63; no
       run shows it because the runs have no mismatch.
     - high
     - A stated comparator offset as a bench source in every zqcal run, with the trim range holding
       the 240 ohm code plus the offset at every corner; zqcal_mc later bounds the offset.
     - zqcal bench at tt, ss, ff (margin_lo_lsb, margin_hi_lsb). RESULT_V7
   * - V8
     - The bench DQS left at the typical DQ latency at every corner, and a model assuming edge
       alignment would train the ss strobe about 35 ps early while model_eye_error passed.
     - high
     - The DQS launch is written once (model/bench_timing.py) and read by the model; the lane prints
       the model's predicted strobe position beside the measured one, and a project row holds the
       difference.
     - Lane at every corner: strobe_model_error_ps against 0.2 of the eye width. RESULT_V8
   * - V9
     - The model steps run in both the model and the lane bench at every corner: 100 to 150
       minutes of CI on 2 cores.
     - medium
     - Model steps at most 5 CPU-min a corner; CI at most 120 CPU-min.
     - CPU times printed by the benches and CI. RESULT_V9
   * - V10
     - The flow cannot see a wrong d[3:0] window (ASAP7's SDC is in ps).
     - medium
     - The flow bench prints the arrival extremes of d[3:0] and of rx_r/rx_f against project rows
       (with the flow, not built yet).
     - Flow bench (not built yet). RESULT_V10
   * - V11
     - A logic fault that no case sees: an open or shorted ZQ pin ends on a rail at once, so a
       time-out that never starts changes nothing there.
     - medium
     - The planted logic fault sits where a case sees it, in the wait of the no-eye case.
     - Logic bench no-eye case and the logic [[fault]] entry. RESULT_V11
