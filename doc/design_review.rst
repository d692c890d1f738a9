Design review table
===================

Every review of coolant-dq ends here as one row a finding: the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it, with its latest result. Five reviews
are recorded: the design review of the plan (R1 to R10), the second review of the plan (S1 to S3),
the review of the first lane (V1 to V11), the review of the logic, model, corners and layout
stand-in (W1 to W18, with the smaller logic findings L1 to L4), and the review of the routed logic,
the model's codes and the lvt receive side (X1 to X12). Later changes to the architecture
are reviewed the same way (C1 to C6). A row whose part is not built yet says so, and its item
stands on the pending list (``signoff/pending``) until the part exists.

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
       Built: the model carries ser4, predrv and drv latency per edge, the channel copy, dqsrx and dqsdly per code, DC levels from operating points and the byte kick. The first lane's CI run (commit dcb71db) missed model_eye_error at ss by 0.04 % (20.04 %, the width); the edge tables were then divided by the settled swing in place of being stretched to it (Design failures, Model and model bench). CI run of commit 44e09b5 on the fixed model: model eye error 7.9, 13.2 and 10.9 % at tt, ss and ff; sample margins 41.8 ps and 77.6 mV, 27.5 ps and 62.4 mV, 41.2 ps and 90.2 mV.
   * - R2
     - The slew's 80 % point can sit on a plateau of the segmented falling edge.
     - high
     - Legs split 2/1/1/2, segments spaced closer than one segment's edge; vgn orders turn-on and
       release; the slew bench drives the channel.
     - tx bench dwell_ps between 15 and 85 % of the settled swing, both edges. tx bench on the reworked pre-driver: longest dwell 12.2 ps at tt over every code, 9.9 at ss and 10.8 at ff on their codes (budget 15). At the extremes (tx bench runs 9 to 12) the dwell is 3.6 to 6.3 ps with Rtt 54 at every corner, but 91.8, 66.4 and 109.9 ps at tt, ss and ff with Rtt 66, where the far end's reflection holds the TX pad at 14 to 16 % (falling) and 85 to 86 % (rising) until it returns after 275 ps; the fall slew at Ron 44 and Rtt 66 is 4.86 V/ns at tt (pending).
   * - R3
     - Duty cycle: the non-overlap gap skews the pad's edges, and out_f - out_r of the strobe line
       drifts with the code.
     - medium
     - The pull-down sets both pad edges; dqsdly splits its load bits between odd and even stages.
     - tx bench dcd_ps; dqsdly bench rf_err_max_ps; lane duty_pct. TX-pad DCD 0.99 ps at tt, -10.8 at ss, +8.6 at ff on the reworked pre-driver (budget 2: missed at ss and ff, pending); out_f - out_r within 3.4 ps in the model bench at tt; RX-pad 1010 duty 56.6 % at tt in the lane (stretch row missed).
   * - R4
     - ZQ that cannot succeed ends "done" with a rail code, and 5-bit quantisation broke the budget.
     - high
     - 6-bit trim with headroom for the comparator offset; a rail trip or a straight/swapped spread
       over twice the offset is an error with safe typical codes.
     - Logic bench cases ZQ open, ZQ shorted and no eye; zqcal bench trip codes at rscale 0.8 and
       1.2. zqcal bench: every trip inside the trim range at tt, ss and ff and at rscale 0.8 and 1.2 (closest: 2 LSB from code 63 at ss). Logic bench cases zq_open and zq_short: pass (logic bench, 10 cases, committed parameters; error flag, typical codes, never done on a rail code).
   * - R5
     - Leaving idle sends runt strobes to the slicers and the RX FIFO.
     - high
     - dqsrx output low while disabled; dqsdly has a glitch-free enable; a fixed resume order ends
       with a FIFO reset before the checker starts.
     - dqsrx bench out_en0_max_mv; dqsdly bench runt_count; logic bench idle and resume case.
       dqsrx out held low while disabled (first lane); the logic's resume order and fixed-latency compare are built, and the logic bench's rate and idle case runs over three reset phases: pass over three reset phases (codes unchanged, no retraining, error-free after resume). dqsdly after a quiet line: closed by the second attempt of V2 on an ideal input (the first pulse after 100 ns quiet whole and on time at every corner); on the strobe chain (W10) the first data-carrying pulse's delay and width rows are pending (the channel copy's settling after the quiet line).
   * - R6
     - PVT detector codes at boundaries and at the ends of the range.
     - medium
     - Thermometer detector outputs, a two-flop synchroniser and a majority of 8 launches; a code map
       whose neighbours also meet 5 to 9 V/ns; end codes checked off the locked corners.
     - pvtdet bench margins at tt, ss, ff and at ss 0.665 V 0 C, ff 0.735 V 105 C; tx bench slews of
       every code at each corner. pvtdet bench at tt, ss, ff: codes 1/1, 0/0, 3/3 with margins of 13.8 % or more. At ff 0.735 V 105 C both detectors read 01 (margin 0.1 %; 1.8 / 0.3 % on the W13 lines, run of 2026-12-21), and with passives crossed against transistors the N margin falls to 4.1 % (ss) and 0.3 % (ff); there is no temperature inversion. The neighbouring codes give 5.21 V/ns falling at ss (code 001) and 8.98 V/ns rising at ff (code 001): inside 5 to 9 with no spare. Open items on the pending list.
   * - R7
     - VREF and the strobe serve the byte but were budgeted and proven on one DQ.
     - medium
     - Byte budgets for the kick; dqsdly's table measured with the byte's load; the lane carries
       14 dummy slicers on VREF and the strobe.
     - vrefdac bench kick_dv_mv with 16 slicers; the lane with its dummies. The model bench measures the strobe table with 16 slicers on the strobe and the kick with 8 slicers deciding together: 2.5 mV peak at tt. The lane carries the byte's 14 other slicers as two 7-fold copies.
   * - R8
     - The logic-to-ser4 hand-off was neither closed nor checked.
     - high
     - One clock root; ser4 retimes on ck270 (window 30 to 300 ps after ck0); SDC output delays on
       d[3:0].
     - ser4 bench rows ser4_window_early and ser4_window_late; the flow bench's rows flow_d_late
       and flow_d_early. ser4 rows met at tt, ss and ff; d lands 223.38 ps after ck0 at slow and
       86.13 ps at fast in the CI run of commit 21bdef6.
   * - R9
     - dqsdly's 7 bits could not give its range and step, nor centre the half-rate eye.
     - medium
     - 8 bits and a half input that doubles the unit load.
     - dqsdly bench range_ps at ff and lsb_ps at ss, both modes. On the 32-stage line (dqsdly bench, development runs of 2026-12-20): range 238.4 ps at ff (487.6 with half), step 2.81 ps at ss (5.79 with half), 1.64 ps at tt.
   * - R10
     - Idle power was dominated by the ungated logic, outside the row.
     - medium
     - clk gated everywhere but an always-on island, costed from the kit's Liberty in the model
       bench.
     - Model bench idle_logic_mw beside idle_mw, with the logic costed by OpenSTA on its own
       idle simulation: idle_mw 0.282 / 0.277 / 0.365 mW at tt / ss / ff, the logic 0.226 at tt
       (development runs of 2026-12-22; see W18).
   * - S1
     - ser4 retimed on ck90 or ck180, where d[3:0] may still be changing.
     - high
     - ser4 retimes on ck270 (75 ps setup, 155 ps hold inside the window).
     - ser4 bench with data changing 30 ps and settling 320 ps after ck0. 0 / 0 errors at tt, ss and ff; rows ser4_window_early and ser4_window_late met in the CI run.
   * - S2
     - No row or bench times the hand-off from the slicers to the capture logic.
     - medium
     - The SDC defines the strobe clocks and gives rx_r and rx_f input delays from the slicer runs
       at ff and ss, with the capture edge stated.
     - Flow bench, project rows flow_rx_setup and flow_rx_hold (flow/dq_ctrl.sdc: 11.8 to 24.7 ps
       against the clk_r or clk_f edge that fires the slicer, taken on the next). CI run of commit
       21bdef6 (routed, extracted): setup +38.94 ps at slow, hold +17.41 ps at fast.
   * - S3
     - The half-rate clock plan let clk fall to 250 MHz.
     - medium
     - At half rate ck0 is divided by two, so clk stays at 500 MHz; the ratio changes only with
       clocks gated, then the resume sequence runs.
     - Logic bench half-rate case over several reset phases. One divider on ck2g, clk stays 500 MHz at half rate; the logic bench's rate case over three reset phases: pass over three reset phases.
   * - V1
     - No slew code brings ff's falling edge under 9.0 V/ns (9.70 early, 9.54 late), and at ss the
       rising edge spans 4.39 to 5.60 V/ns.
     - high
     - predrv rework so that some code at every corner puts both edges in 5.5 to 8.5 V/ns, dwell
       at most 15 ps.
     - tx bench, fastest and slowest code's slews at tt, ss, ff; model rows slew_rise and
       slew_fall on the logic's codes. Reworked: each corner's own code gives fall / rise 6.49 / 7.14 V/ns at tt (001), 7.28 / 6.18 at ss (111) and 7.09 / 8.12 at ff (000), all inside 5.5 to 8.5; the fastest and slowest codes are 8.16 / 8.19 and 5.71 / 6.55 at tt, 9.59 / 10.17 and 7.09 / 8.12 at ff. Model rows slew_rise and slew_fall on the logic's codes: met at every corner in the CI run of commit dcb71db: rise / fall 7.35 / 6.20 V/ns at tt, 6.29 / 6.61 at ss, 8.45 / 7.14 at ff; with the typical code ss falls at 4.95 and ff rises at 9.38 V/ns (stretch rows, missed), which is the technique at work.
   * - V2
     - dqsdly loses the strobe after a quiet line at ss, and the first pulse after a code change in
       a quiet line can be a runt.
     - high
     - Block fix, with a bench that checks the first pulse after 100 ns quiet at every corner. The
       logic changes the strobe code only with dly_en low.
     - dqsdly bench at tt, ss, ff with its quiet-line case (100 ns gap, code changed inside it): the first pulse was lost at tt and ss and 76 ps late at ff, and the bench failed at ss. First attempt, plate ties, recorded and not kept: the first pulse stayed 4.9, 26.7 and 3.4 ps late at tt, ss and ff, because at ss the loaded nodes do not settle within a high phase. Second attempt, kept: each plate switch goes to the rail its node rests at, and the line has 32 stages at half the load each; out_f rests high while the gate is closed (Design failures, dqsdly after a quiet line). Project bench dqsdly_quiet (rows dqsdly_quiet_dly_err, _width_err, _swing, _glitch): first against eighth pulse 0.0 / 0.1, 0.3 / 0.4 and 0.2 / 0.2 ps (delay / width) at tt, ss and ff, 0.1 / 0.2 at ss 0 C, swing 101 %; no runt and no unpaired edge in the dqsdly bench at tt, ss, ff and ss 0 C (development runs of 2026-12-20). The bench dqsdly_quiet has since moved to the strobe chain (W10).
   * - V3
     - The lane and the tx bench drove block inputs straight from ideal sources.
     - medium
     - Data and clocks reach ser4 and predrv through kit inverters with real edges.
     - Lane and tx bench decks. Done: ser4's clocks and data come through drivers with the kit cells' device sizes (BUFx4, BUFx2) in the lane and the model bench; the tx bench drives din through the kit's INVx1 and INVx2.
   * - V4
     - No row used the block benches, so CI never ran them and the datasheet's block tables could go
       stale.
     - medium
     - The model bench runs the block decks at each corner; the datasheet's tables come from that
       run.
     - Model bench at tt, ss, ff. Done: the model bench runs the zqcal, pvtdet and slicer decks and its own tx, dqs, vref and zq decks at every corner in CI; the datasheet's first tables come from that run. The row-less block benches run outside CI (make blocks).
   * - V5
     - The slicer's 40-fin input pair is estimated at about 20 mV 3-sigma against the stated 15 mV.
     - high
     - slicer_mc (fixed seed list, delvtrand from sigvt1/sqrt(fins)) and sizing.
     - slicer_mc bench (40 seeds and the nominal in one deck, each copy clocked by a kit inverter,
       a bisection after forced decisions): 31.7, 39.3 and 29.0 mV at tt, ss and ff (row
       slicer_offset_3sigma, at most 15: missed). The latch pair counts about as much as the input
       pair. A first resize (130-fin rvt pair) met the row but tripled the byte's kick on VREF while
       the falling slicers' clock idled low, and was not kept. Kept: a 140-fin rvt input pair and a
       24-fin slvt latch, with dqsdly's out_f resting high while its gate is closed, so the first
       strobe edge puts half the byte's slicers into evaluation and half into precharge:
       slicer_mc 12.38, 13.41 and 11.96 mV at tt, ss and ff, byte kick 3.25, 2.81 and 4.60 mV in
       the vrefdac bench (runs of 2026-12-20; Design failures, slicer and vrefdac).
   * - V6
     - Block files opened with headers that listed ports, schemes and simulated figures, which go
       stale.
     - low
     - A title line at most; size reasons beside the devices; design notes in the block design
       notes, figures in the datasheet; the review table is this file.
     - Reading of blocks/ and benches/. Done for every block file: a title line, size reasons beside the devices, design notes in doc/blocks.md. The bench decks keep their measurement definitions as comments.
   * - V7
     - At ss with rscale 1.2 a 15 mV ZQ comparator offset sends the swapped search past code 63; no
       run shows it because the runs have no mismatch.
     - high
     - A stated comparator offset as a bench source in every zqcal run, with the trim range holding
       the 240 ohm code plus the offset at every corner; the zqcal_mc bench bounds the offset
       (project row zqcal_offset_3sigma, at most 8 mV).
     - zqcal bench at tt, ss, ff (margin_lo_lsb, margin_hi_lsb) and zqcal_mc bench at tt, ss, ff. The zqcal comparator has a stated offset of 8 mV (15 mV cannot fit the trim range at ss with rscale 1.2), a bench source behind the crossing in every run; highest trip 61 at ss. zqcal_mc (50 fixed seeds, delvtrand from sigvt1/sqrt(nfin) on 34 comparator devices, offset from clocked decisions of the whole block): 3-sigma 6.97, 7.96 and 6.81 mV at tt, ss and ff on the first bias, with 0.04 mV to spare at ss, because a 3-sigma draw of the 2-fin bias diode starved the second stage (Design failures, zqcal). With the bias at 16, 64 and 32 fins: 6.18, 6.63 and 6.03 mV (zqcal_mc runs of 2026-12-20), every trip code kept but one (57 to 56 at ss, rscale 0.8), and the ZQ FSM waits 260 cycles after zq_en for the reference (vref_en_settle_ns 199, 347 and 135 at tt, ss and ff; zqcal bench at ss rerun on the merged tree).
   * - V8
     - The bench DQS left at the typical DQ latency at every corner, and a model assuming edge
       alignment would train the ss strobe about 35 ps early while model_eye_error passed.
     - high
     - The DQS launch is written once (model/bench_timing.py) and read by the model; the lane prints
       the model's predicted strobe position beside the measured one, and a project row holds the
       difference.
     - Lane at every corner: strobe_model_err_pct (row strobe_model_error, at most 20 % of the eye width). Done: model/bench_timing.py holds the DQS launch; the lane prints model_strobe_to_centre_ps beside strobe_to_centre_ps, and the project row strobe_model_error holds their difference within 20 % of the eye width: 12.3 % at tt, 13.2 % at ss and 12.5 % at ff in the CI run of commit dcb71db; 7.9, 13.2 and 10.9 % in the CI run of commit 44e09b5.
   * - V9
     - The model steps run in both the model and the lane bench at every corner: 100 to 150
       minutes of CI on 2 cores.
     - medium
     - Model steps at most 5 CPU-min a corner; CI at most 120 CPU-min.
     - CPU times printed by the benches and CI. Missed: the model steps took 1108 to 1254 CPU-s a corner in the CI-equivalent run of commit f70c4d3 and 509 to 555 after the recorded attempts (pvtdet to its first measured launch at a 4 ps step, the strobe table on 7 codes, shared code inverters; lane runs of 2026-12-20), against 300. The CI run of commit 44e09b5 took 24 min wall and 110 CPU-min on 8 cores (model steps 468 to 550 CPU-s a corner), inside the 120 CPU-min budget. The CI run of commit 40c0560 took 28 min wall and 127 CPU-min (model steps 572 to 683 CPU-s a corner), over the budget, after the 32-stage dqsdly and its quiet bench. The CI run of commit 91c54c9 took 33.5 min wall and 166 CPU-min on 8 cores against the plan's later budget of 45 min and 225 CPU-min (row X6); the model steps, 386 to 478 CPU-s a corner, are still over 300 (pending model-steps-cpu).
   * - V10
     - The flow cannot see a wrong d[3:0] window (ASAP7's SDC is in ps).
     - medium
     - The flow bench prints the arrival extremes of d[3:0] and of rx_r/rx_f against project rows.
     - Flow bench, project rows flow_d_late and flow_d_early. CI run of commit 21bdef6 (routed,
       extracted): d 86.13 ps after ck0 at fast and 223.38 ps at slow, inside 30 to 300 ps.
   * - V11
     - A logic fault that no case sees: an open or shorted ZQ pin ends on a rail at once, so a
       time-out that never starts changes nothing there.
     - medium
     - The planted logic fault sits where a case sees it, in the wait of the no-eye case.
     - Logic bench no-eye case and the logic [[fault]] entry. The planted fault logic_lock_timeout makes the lock wait's time-out never start, so the no-eye case and every training hang to their cycle bounds: with the patch on a copy every one of the 10 cases fails; the [[fault]] entry logic_lock_timeout is caught by signoff run.
   * - C1
     - Change to the architecture's ports: drvleg takes its pull-up code inverted (zpub0..zpub5) in
       place of zpu0..zpu5. A parent that passed zpu straight to a leg would turn the pull-up code
       round and calibrate to the wrong end of the range.
     - medium
     - One inverter a bit in each parent (drv, odt, zqcal), one fin a leg, so every leg's gates see
       the same edge as before and the lane carries 12 devices a parent in place of 12 a leg. The
       parents keep zpu0..zpu5 as their ports; the drvleg bench and the model bench's zq deck hold
       the same inverters.
     - drvleg bench at tt (code240 25 / 26 as before); the model bench's zqcal and zq runs at ss
       (trip codes 61 / 53 / 53 / 60 and impedances within 0.03 % of the per-leg inverters); lane
       runs at tt, ss and ff of 2026-12-20 (every binding row met).
   * - C2
     - Change to the model bench's strobe table: codes 0, 7, 8, 16, ..., 128 are simulated, so bits 0
       to 2 share code 7's weight in the ratio 1 : 2 : 4 and code 255 no longer checks the sum of
       the weights (it measured 8.8 and 8.0 ps over the built table at tt and ff).
     - low
     - Kept for CPU (design review V9). The trained codes sit far from 255 (21 to 168), and the
       lane's strobe row compares the model's strobe position with the transistor lane's at the
       trained code.
     - CI run of commit 44e09b5: strobe_model_err 7.9, 13.2 and 10.9 % at tt, ss and ff (row at
       most 20 %).
   * - C3
     - Change to dqsdly's idle state: with the gate closed out_f rests high (out_r low), where both
       rested low. A slicer or capture flop that took out_f's rise as its first edge after a quiet
       line would see one edge fewer.
     - medium
     - Kept, because the first strobe edge then evaluates the rising-edge slicers while it
       precharges the falling-edge ones, so their kicks on VREF partly cancel (byte kick 4.60 mV at
       ff; 12.7 mV with the first resize, a 130-fin pair, and both clocks resting low). After the
       gate opens, out_f falls with out_r's first rise and the falling-edge slicers decide on its
       first rise, as before; the RX FIFO is reset after every resume.
     - dqsdly bench (unpaired_count 0 at tt, ss, ff and the four crossings, make crossed of
       2026-12-20) and dqsdly_quiet rows; vrefdac bench with clk_f resting high; lane at tt, ss, ff
       in the CI run of commit 40c0560: 0 errors in 127 bits at each corner.
   * - C4
     - Change to the RX FIFO: the write decision (the entry, or none when full) is registered two
       strobe cycles ahead of the write, so the full flag it uses is up to two strobe cycles older.
       A read that frees the last entry inside that time still finds the word dropped and
       overflow set.
     - low
     - Kept for timing: a 250 ps strobe period holds about three gates at the flow's slow Liberty
       corner, and the decoded write enable fanned out to 1024 flops missed by 306 ps. The FIFO
       runs far from full in every mode, because both domains move one word each 16 UI.
     - Logic bench (10 cases, 0 failures, 0 unknown bits after reset) in the CI run of commit
       40c0560; the worst strobe path went from -346 to -117 ps in the make layout runs of
       2026-12-20 (Design failures, Logic layout).
   * - C5
     - Change to the RX FIFO with the smaller strobe domain (W3), in place of C4's write decision:
       four entries and no full flag on the write side. A reader that fell behind would find an
       entry rewritten before it read it.
     - low
     - Kept: both sides move one word each 16 UI and the reader takes a word whenever the FIFO is
       not empty, so it reads an entry at most about 6.3 ns after its write (pointer half a strobe
       cycle later, two synchroniser flops and the read, each 2 ns), against 8 ns before the entry
       is written again at 8.0 Gb/s and 16 ns at 4.0 Gb/s. A reader three words behind sets
       overflow.
     - Logic cases rate_and_idle_phase0..2 and strobe_phase_step check the overflow bit clear
       after every resume at both rates. Logic bench in the CI run of commit 21bdef6: 17 cases, 0 failures.
   * - C6
     - dqsdly's gate took en only on strobe edges, so later runs started open.
     - high
     - en low clears the gate while the strobe is low.
     - Rows dqsdly_runs_* at tt, ss, ff; logic bench 28 of 28 (run logic_fixed4).
   * - W1
     - Word clocks from a divider flop behind gates. After the tree ck2g reached its flops at 149
       to 223 ps and the word flops at 808 to 1,005 ps at slow, and the latency balancer put
       delay buffers ahead of a gate's enable flop: setup -359 ps and hold -222 ps at slow.
     - high
     - One clock tree. A free-running phase counter on ck2g makes a registered word tick, and
       every word clock (clk, gclk, gck2g) is ck2g through a gate at the root whose enable is a
       register on ck2g. The SDC creates each as a generated clock on its gate's output
       (-edges), and the tree is built without latency balancing. The analog clocks that leave
       the block are half-duty registers on ck2g. The word domain's reset release is not timed
       against gclk, which is off while it happens.
     - Flow bench, rows flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast.
       CI run of commit 21bdef6: routed with no violation; setup +2.92 ps and hold +32.36 ps at
       slow, setup +78.36 ps and hold +17.41 ps at fast, 5 % derate (on the first cut -359,
       -222, -57 and -122 ps). The worst setup path is the FIFO entry decode in the strobe domain.
   * - W2
     - d[3:0] lands late: 186 ps of tree, 112 ps of clock-to-Q, an inverter and a port buffer put d
       385.8 ps after ck0 at slow, against ser4's 300.
     - high
     - The d register sits on ungated ck2g beside the root and takes the gearbox's nibble there.
       The gearbox decodes its own copy of the phase on gck2g, so the hold buffers of the
       crossing from the root to the later gated tree stay out of the path to d.
     - Flow bench, project rows flow_d_late (at most 300 ps at slow) and flow_d_early (at least
       30 ps at fast). CI run of commit 21bdef6: d settles 223.38 ps after ck0 at slow and changes no earlier
       than 86.13 ps at fast (385.8 and 151.7 ps on the first cut).
   * - W3
     - The strobe domain is too big to close or route: 1,176 flops on the 4 GHz strobe, 1,024 of
       them an enable-muxed FIFO, every asynchronous-reset flop a DFFASRHQNx1 with a tie cell,
       13,003 cells, 52 CPU-min a detailed-routing pass.
     - high
     - The strobe clocks reach only the capture (16 flops), a 16-bit shift per DQ (128), a one-hot
       ring of 8 that counts the strobe cycles, the write pointer and four entry-gate enables:
       171 flops for the byte. The four FIFO entries (512 flops) are each clocked by their own
       gate on the falling strobe edge, once a word. Data registers carry no reset, and the
       strobe domain's counters reset synchronously. The router runs to convergence and repair
       covers every endpoint.
     - Flow bench in CI. CI run of commit 21bdef6: 11,638 cells and 1,906 flops after synthesis (13,003 and
       2,407 on the first cut; the adders are left to the gate mapping, Design failures), the
       router converges in four passes (2868, 194, 59, 0 violations), 65.5 CPU-min and 36.3 min on
       two cores for the whole flow, over the aim of about 20 CPU-min; 2,231 CPU-s in the CI run
       of commit b707dd2, inside the plan's budget of 2,400.
   * - W16
     - Nothing fixes the word boundary: which strobe edge carries bit 0 of a word depends on where
       the strobe domain's reset release falls against the strobe, and a boundary two bits off
       fails the fixed-latency compare behind the resume rows.
     - medium
     - The strobe domain is reset after every close of the strobe gate, while the strobe is
       quiet, and restarts on the same strobe edge after each opening; dly_en moves only on word
       clock edges that carry a word. Training sets a bit slip after the FIFO for each rate, so
       the latency reference lies on a word boundary, and keeps it with the rate's codes, which a
       resume reloads. The resume compare is exact (it allowed two bits). Drift between a
       training and a resume that carries a strobe edge across the gate's opening still moves the
       boundary by two bits, which the compare flags; placing the opening away from the strobe
       edges (read-gate training) is beyond this design.
     - Logic case strobe_phase_step: the strobe and its data 0 to 250 ps later against ck2g in
       seven steps, a training, idle and a resume at each. The boundary moves between 240 and
       250 ps (slip 1 bit, reference 112 bits, then slip 14, reference 0), and at every step the
       latency comes back exactly with no slip flag and no errors.
       Logic bench in the CI run of commit 21bdef6: 17 cases, 0 failures, 0 unknown bits after reset.
   * - W4
     - One register write can idle the slice mid-training. CTRL = idle | PRBS | START from running
       left the slice idle with the training frozen in ZQ and zq_en high, and half | START trained
       across idle and ended at the other rate, because the mode control's RUN guard read the
       sequencer's active flag, which rises one edge after the start.
     - high
     - The RUN guard reads the start pulse as well, so the training runs first at the rate in use
       and the mode changes after it.
     - Logic cases start_with_idle and start_with_half (training done with no error while the
       slice still runs at 8.0 Gb/s, then idle or 4.0 Gb/s, zq_en low, only the 8.0 Gb/s set
       valid, one training). Logic bench in the CI run of commit 21bdef6: pass (17 cases, 0
       failures, 0 unknown bits after reset). On the unfixed logic both fail: the training stalls
       in ZQ, and the half-rate write trains at 4.0 Gb/s.
   * - W7
     - A centring count wraps. dq_centre summed a point's errors in 10 bits before saturating
       (1,000 + 100 gave 76), so with count_words 8 or more a point with 1,024 errors passed.
     - high
     - The sum is held in 11 bits, one more than its limit of 1023. The other saturating counts
       (PRBS_ERR in 17 bits, PRBS_WORDS by equality) were already safe.
     - Logic case closed_eye_eight_words (count_words 8, the byte's count forced to 128 on every
       checked word): no point passes, no eye, safe codes. Logic bench in the CI run of commit 21bdef6: pass. On the unfixed logic 46 points passed and VREF 38, strobe 31 were
       trained.
   * - W5
     - The model's ZQ comparator replayed the logic's answer: it returned the trip codes found at
       240 ohm and ignored the pull-up code in the pull-down search, so a logic that calibrated the
       pull-down against a stale pull-up code passed every case.
     - high
     - The comparator is computed (model/zq.py): the replica leg's pull-up and pull-down currents
       at every code are tabled at the comparator's two thresholds (zqcal's VREF plus and minus the
       stated 8 mV), and a decision compares the current into the node with the current out of it
       at the threshold, against the case's ZQ resistor (240 ohm, infinity open, 0 shorted) or the
       live pull-up code. At 240 ohm the computed trips equal the zqcal block's transistor trips
       at tt, ss and ff (28 / 23, 25 / 29; 61 / 53, 53 / 60; 10 / 7, 8 / 11), which the model
       bench checks within one code. The open pin now reads too strong at every code (trips 0):
       the old stand-in answered 1 and the case expected 63 (Design failures).
     - Logic cases zq_resistor_tracking (tt at 228, 240 and 252 ohm: trips and codes equal to the
       model's search, no error bit, codes higher at the smaller resistor), zq_open and zq_short
       on 0 and infinite resistors, train_tt/ss/ff against the model's search. Logic bench in the CI
       run of commit 23f6440: 19 cases, 0 failures (tt: codes 30 / 32, 26 / 27 and 23 / 24 at 228,
       240 and 252 ohm). With the pull-up probe's reload deleted from dq_zq (a scratch copy):
       train_tt/ss/ff, the resistor cases and every case that trains fail; at tt the pull-down lands on 23 against 27, and at 228 / 240 / 252
       ohm its trips are 4 to 5 codes low.
   * - W6
     - The model's pad ignored the driver codes: decide() took only the VREF and strobe codes, so
       zq_open and zq_short checked their PRBS on the trained codes' edges, not on the typical ZQ
       codes they load.
     - high
     - The parameter file holds one measured set a code combination (ZQ codes, slew codes, edges,
       latencies and levels from a tx run and an operating point at those codes): the logic's
       codes, the same ZQ codes at the typical slew code, and the typical ZQ codes 25 / 26 at the
       logic's slew code. The testbench passes the codes the logic drives with every batch, and a
       combination with no measured set raises an error. The pad is modelled whenever the logic
       reads data (every sequencer step but ZQ and PVT, and at rest on a valid set). One tx run
       more a corner, about 50 CPU-s.
     - Model tests test_a_changed_code_changes_the_pad (the other set's VOL 20 mV lower shows at
       the pad), test_decide_takes_the_logic_codes and
       test_a_code_set_with_no_measured_edge_is_refused. zq_open and zq_short now carry 512
       error-free bits a DQ on the typical ZQ codes' own edges (logic bench in the CI run of
       commit 23f6440: pass). The W5 scratch copy above stops on "no measured edge for the codes
       zpu 26 zpd 23".
   * - W14
     - A good ZQ pin flagged as broken: the spread bound was 2 x 4 = 8 codes, and twice the
       stated offset is 9.4 codes at ss, so the computed comparator gives a spread of 9 at ss at
       239.0 ohm (pull-up trips 62 / 53), which the old bound flags as a spread error.
     - high
     - ZQ_BOUND resets to 6, a bound of 12 codes: 9.4 codes of offset and two of quantisation.
     - Logic case zq_resistor_steps (ss and ff at 238 to 242 ohm in steps of 0.5 ohm, the ZQ step
       alone): trips and codes equal to the model's search and no error bit at all 18 points
       (spread 8 or 9 at ss, 3 or 4 at ff). Logic bench in the CI run of commit 23f6440: pass.
   * - W9
     - The strobe path drifts after training. dqsrx and dqsdly at the trained code are 3 to 9 UI
       that the DQ side does not match, and a resume keeps the codes: at ss the trained code moves
       about -0.87 ps/mV and code 32 is 33 ps faster at 0 C than at 105 C, against a trained time
       margin of 24 to 29 ps at ss.
     - medium
     - No circuit change: a strobe delay referenced to the clock is beyond the specification. The
       datasheet gives, at each corner's trained code, the path's delay against temperature and
       supply and the step of each that uses half of the trained time margin (Datasheet, Strobe
       drift after training), so that the host knows when to re-centre.
     - ``make drift`` (the bench strobe_drift: the model bench's DQS chain at one code, 0 to 105 C
       and -35 to +35 mV at each corner) on commit ea40d86, codes and margins from the CI run of
       commit 59e1367: at ss (code 29, margin 23.6 ps) +0.25 ps/C and -0.90 ps/mV at the corner, so
       cooling by 43 C or a supply step of 12.7 mV (down) or 13.7 mV (up) uses half the margin, and
       +35 mV, inside the supply range, moves 28.5 ps; at tt (code 32) +79 C or -31 mV; at ff (code
       116) +79 C, and no supply step within 35 mV. With the margins of the CI run of commit
       23f6440 (the same codes; ff's margin 41.6 ps) the stored runs give +83 C at ff and the
       same steps at tt and ss. The script's parsing and arithmetic:
       tests/test_strobe_drift.py, pass.
   * - W10
     - The first strobe after a quiet line was proven only on an ideal input into 15 fF. In the
       model step's chain the first DQS pulse left dqsrx 15.7 ps late and 22.3 ps narrow and the
       gate swallowed it; the first clk_r pulse through was 5.0 ps late and 8.6 ps narrow.
     - high
     - The quiet bench drives the strobe chain: the bench DQS source behind 40 ohm, pads, two
       channel copies, odt at the code nearest 60 ohm (a replica swept over the 64 codes), dqsrx,
       and dqsdly with the byte's 16 slicers and 16 capture flops. A read burst after 100 ns quiet
       has an 8-edge preamble, and the bench measures n, fails if bit 0 falls on a swallowed edge,
       and takes the first data-carrying pulse on each phase against the eighth. No block change:
       the width the rows miss is in the RX pad's own pulse.
     - Bench dqsdly_quiet at tt, ss and ff (runs of 2026-12-21, Datasheet, dqsdly): bit 0 on edges
       5, 2 and 6, never swallowed. Swing 101 % and glitch under 0.05 mV: met. Delay error from
       the bench source 2.28, 4.96 and 1.98 ps (0.34, 1.09 and 0.29 from the RX pad's crossing):
       missed at tt and ss, pending. Width error 5.00, 8.53 and 3.69 ps: missed, pending. The RX pad's pulse
       is 4.29, 6.62 and 3.16 ps narrow (6.23 at ss with ideal 60 ohm terminations), and dqsrx and
       dqsdly add 0.5 to 1.9 ps. On the low-threshold preamplifier slicers, in the CI run of commit
       ecfa4ff: delay error 2.26, 5.00 and 1.97 ps, width error 5.04, 8.59 and 3.63 ps, the same
       pending rows (the ff run, which aborted in the CI run of commit a2c64e1 on the new slicer,
       ran with steps of about 1 ps over the bursts). Three recorded attempts at ss, none kept: a quiet line at VDDQ with
       1 tCK of static low (1.74 / 2.68 ps, delay / width), and a degenerated dqsrx pair (4.33 /
       7.34 ps, and 3.83 / 6.40 ps with dqsrx's DCD at 2.48 ps) (Design failures, The first strobe
       after a quiet line on the strobe chain).
   * - W13
     - A detector reading that stops training. With every wire load doubled at ss the N long tap
       still held the last launch's level at the next sample while the short tap had not been
       reached, so ncode read 10, the model bench stopped and no lane ran at ss. Any reset slower
       than 1.5 times the launch leaves such a range of slow lines; the first cut's ran at 1.07
       (N) and 1.26 (P) times.
     - high
     - One reset device a stage, sized so that the reset wave runs 1.6 (P, 1 fin) and 2 (N, 2
       fins) times as fast as the launch at every corner. A launch that has not reached a tap by
       about 1.5 periods is cleared on the way, so a line past the slow end reads 00. The P taps
       moved out to y45 / y64 (the line runs 7 to 10 % faster) and the N long tap to y62. The fast
       end has no such hazard and has no bench case.
     - pvtdet bench, which now checks each launch's code against its taps' arrivals and runs a
       case past the slow end with the detectors at 0.45 V (slow_end_pcode, slow_end_ncode, an
       error on 10). `signoff sim benches/blocks.toml pvtdet --corner tt,ss,ff` of 2026-12-21:
       codes 1/1, 0/0, 3/3, margins 15.2 / 14.2, 21.7 / 19.5 and 15.0 / 13.8 % (first cut 13.8 /
       13.8, 19.4 / 17.6, 14.8 / 13.8), idle 0.04, 0.58 and 0.02 uA; slow end 0 / 0 at every
       corner, where the first cut reads ncode 10 at tt. At ss with every wire load doubled: 0 / 0,
       margins 45.1 / 43.5 %, both long taps cleared before the launch reaches them. ``make
       wireload2`` on commit 23f6440 (with the strobe table's longer windows, Design failures):
       the lane runs at tt, ss and ff with every wire load doubled, 0 PRBS7 errors, every binding
       row met (ss: eye 163.3 mV / 0.602 UI, model eye error 16.4 %, detectors 00 / 00).
   * - W12
     - Ideal parts in the lane. An ideal VCVS copied the lane's pad onto the 14 dummy slicers'
       inputs, and the capture flops and the logic's capture clock were 1 to 2 fF capacitors.
     - medium
     - The dummies' pads replay the model's predicted DQ pad on the logic's codes, a PWL source
       behind the pads' source resistance (45 ohm of channel in parallel with 60 ohm of
       termination, over 7) and in front of their 7 pad capacitances; the source carries
       v + RC dv/dt so that the unloaded node follows the prediction. Every slicer output, the
       dummies' included, drives the kit flop DFFHQNx1_ASAP7_75t_L, clocked by its strobe phase,
       and those 8 flops a phase are the strobe's capture-clock load, also in the model bench's
       strobe table and the drift bench. The lane deck holds no controlled source.
     - tests/test_lane_burst.py (the replay against the model's pad and its RC lead, the thinning
       within 1 mV, an unmeasured code set refused) and tests/test_lane_behav.py, pass. Lane at ss
       on commit 803f84e with the codes of the CI run of commit 23f6440 (development run,
       ``--codes``): 0 errors in 143 burst bits, eye 183.0 mV / 0.677 UI (184.1 / 0.677 before),
       margins 24.2 ps / 45.0 mV (23.6 / 44.4). The kit flops cost about 40 % of the lane's CPU
       and the replay about 15 % (4 ns scratch decks against capacitors and the old copy); the ss
       lane took 1353 s against 580. CI run of commit a2c64e1: every binding lane row met at tt, ss
       and ff (ss eye 183.2 mV / 0.716 UI, energy 0.475 pJ/bit at tt, model eye error 13.1 % at
       worst).
   * - W15
     - The first bits of a burst are sampled by no strobe edge. Strobe edge k samples DQ bit
       k + n, n the strobe path in UI, while the lane's DQ and strobe ran from t = 0, so no bench
       saw the bits at the start of a read.
     - high
     - The lane sends one read burst on a quiet line (DQ high for 10 UI, then the burst) and
       starts the strobe from quiet (dqs_t low from the operating point) with a preamble of 8 edges
       (4 tCK, the longest DDR5 read preamble) and a postamble of at least 4; the logic's gate
       enable rises 1 UI before the first preamble edge. Every bit of the burst is compared, and a
       bit that no edge samples is an error. The lane prints n (strobe_bit_shift, counted back from
       the last source edge), the edges the gate swallowed and the first burst bit sampled.
     - Lane in the CI run of commit a2c64e1 at tt, ss and ff: 0 errors in 143 burst bits, every
       bit sampled (burst_unsampled 0), n = 2 / 3 / 2 UI, 2 preamble edges swallowed by the gate,
       sample margins 35.5 / 27.0 / 37.3 ps. Lane at ss, development run above: the same. tests/test_lane_behav.py: the stand-ins' lane samples bit 0 with
       n = 1 and the strobe pattern's preamble and postamble are tested in
       tests/test_lane_burst.py, pass.
   * - W11
     - The slicer leaves the specification's devices: its input pair was nmos_rvt and its latch
       pair nmos_slvt, and the offset row was met only through them (an upsized lvt pair gave 17
       to 18 mV at ss).
     - high
     - The slicer is rebuilt in nmos_lvt and pmos_lvt: a 160-fin pair on an 8-fin tail as a
       clocked preamplifier, and a latch that the preamplifier outputs start through PMOS inputs,
       so the latch's mismatch is divided by the preamplifier's gain. The tail is small so that
       the byte's VREF kick stays within 5 mV. Three recorded attempts (Design failures, slicer in
       low-threshold devices). The aperture widened past its 8 ps budget (pending
       slicer-aperture).
     - slicer_mc, runs of 2026-12-21: 11.27 / 11.76 / 11.02 mV at tt / ss / ff (row <= 15). Slicer
       bench with the clock from dqsdly's out_r under the phase's load: clk-to-q at 10 mV 25.4 /
       33.9 / 20.1 ps, no wrong decision. Model bench, slicer and VREF steps: kick peak 3.12 / 3.71
       / 4.04 mV in development runs, 3.05 / 4.47 / 4.04 mV in the model bench of the CI run of
       commit a2c64e1, where the VREF deck takes each code from its node sets with a 10 Gohm node
       shunt.
   * - W17
     - An offset trim would learn away the stated offset: calibrated on slicers that carry the
       stated 15 mV, a trim cancels it and the budget is tested at about 12 mV.
     - medium
     - No trim. The lvt slicer meets its offset row by its preamplifier's gain (W11), so nothing
       is calibrated and the stated +-15 mV stays a bench source in series with inn in the lane
       and an offset in the model, on top of every trained code. slicer_mc's figure is the raw
       3-sigma over its 40 seeds.
     - slicer_mc at tt, ss and ff (W11), and the lane's voltage margin, taken with the stated
       offset on each slicer (sample_margin_mv).
   * - W8
     - The 4.0 Gb/s figures were scaled from 8.0 Gb/s: the half-rate strobe table doubled the
       full-rate increments and the energy reused the full-rate per-event energies.
     - medium
     - The model bench measures the mode: the strobe chain at half = 1 with a 2 GHz strobe (codes
       0, 31, 32, 64 and 128), the TX and slicer energies with 1 GHz clocks, and the training at
       4.0 Gb/s (``--train-half``). The coarse strobe step at 4.0 Gb/s is a quarter of the
       register's, so that no closure is passed over. The TX edge responses stay the 8.0 Gb/s
       ones (pending ``half-rate-model-edges``).
     - Model bench energy4_pj_bit 0.839 / 0.760 / 0.933 at tt / ss / ff (row 1.8 at tt) and the
       half-rate training at every corner, development runs of 2026-12-22; the half-rate lane at
       tt (``make lane-half``) carried 143 bits with 0 errors, eye 329.5 mV and 0.927 UI.
   * - W18
     - ck2g still clocked the d register, the phase counter and the gate enables in idle, about 40
       flops at 2 GHz outside the island's budget.
     - medium
     - Costed, not gated: the model bench's idle step synthesises the logic, simulates it idle in
       Icarus and costs every toggling flop with OpenSTA from the kit's Liberty, the 49 flops on
       ck2g included (pending ``idle-logic-budget`` holds the logic's share over the plan's split).
     - Model bench idle_mw 0.282 / 0.277 / 0.365 mW at tt / ss / ff (row 0.4 at tt), of which the
       logic 0.226 at tt, development runs of 2026-12-22; the planted fault that leaves zqcal
       enabled in idle moves idle_mw to 1.318 mW at tt and fails the row.
   * - L1
     - Found by the review of the logic: a centring that finds no eye stores its safe codes with
       the valid bit set, so STATUS bit 8 reports a trained set.
     - medium
     - dq_train clears the valid bit of the set with the centring's no-eye flag.
     - Logic cases no_eye, closed_eye_eight_words and lost_strobe check the bit clear. Logic bench
       in the CI run of commit 21bdef6: pass.
   * - L2
     - Found by the review of the logic: an RX time-out at a scan point leaves dq_centre's wait
       count at its limit, so the next point's first wait runs on through the wrap, about 218
       extra cycles a point.
     - low
     - The RX time-out clears the count, as the lock and count time-outs did.
     - Logic case lost_strobe (the strobe held off at the slicers, every point ends on the RX
       time-out): 32 points, the longest 74 cycles against a bound of 80 (290 on the unfixed
       logic). Logic bench in the CI run of commit 21bdef6: pass.
   * - L3
     - Found by the review of the logic: a START written while the slice is idle or waking is
       dropped with no status bit, so a host waiting for train_done waits for nothing.
     - medium
     - The start is still dropped, because the sequencer's clock is gated, and STATUS bit 14
       (start refused) is set. The next start that is taken, or a reset, clears it.
     - Logic case start_refused (a start in idle and one while waking set the bit and start no
       training; a start while running clears it). Logic bench in the CI run of commit 21bdef6: pass.
   * - L4
     - Found by the review of the logic: min_pass = 0 is accepted, so a scan with no passing point
       passes the no-eye check and the centring goes on from code 0.
     - medium
     - A write of 0 to min_pass is taken as 1.
     - Logic case min_pass_zero (SCAN reads back 1 after 0 is written). Logic bench in the
       CI run of commit 21bdef6: pass.
   * - X6
     - CI past its limit: 137 to 156 min wall and 630 to 678 CPU-min on 8 cores, where a run stops
       at 120 min and a machine may have 2 cores. The model steps ran twice a corner at about
       2,200 CPU-s, the lane at 13 to 15 CPU-s a bit, dqsdly_quiet at 1 ps over both bursts, and
       the flow's planted fault reran the whole flow.
     - high
     - Identical devices on identical nets as one multiplied instance: a kit flop times n written
       from the kit's own cell text (benches/kitcell.py), the slicer's and drvleg's multipliers
       (odt's four legs, drv's paired legs, each strobe phase's eight slicers and flops, the
       lane's seven dummy flops a copy). The VREF levels from one DC sweep; the zqcal transistor
       decisions only at the computed trips (the whole search is `make zqsearch`); the aperture
       scanned in 8, 1 and 0.25 ps passes; operating points straight to source stepping or the
       lane's transient run-in; dqsdly_quiet at 1 ps only over the pulses its rows compare; the
       flow's router reuses pin access and global routing leaves M2 and M3 spare tracks; the
       flow's fault on a short bench, flow_place. Every cut was measured against the figures it
       touches; those not kept are in the design failures note.
     - CI run of commit b707dd2 (a clean clone, empty HOME, 8 cores): 38.3 min wall and 180
       CPU-min, every row met before met again and the four faults caught; the lane 1,105 to
       1,165 CPU-s a corner (its transient 695 to 714), dqsdly_quiet 188 to 206, the flow 2,231,
       the logic 274, flow_place 203. Still over budget, on the pending list: the model bench 633
       to 736 CPU-s a corner and the lane's model steps 410 to 451 against 300
       (``model-steps-cpu``), the zqcal fault's model run 596 against 300 (``fault-model-cpu``)
       and slicer_mc 125 to 178 CPU-s against 120 (``slicer-mc-cpu``). Multiplied instances are
       checked against their copies in tests/test_kitcell.py, test_drvleg_m.py, test_model_flops.py
       and test_dqsdly_quiet.py.
   * - X7
     - Records that disagree: the slicer rows credited to the rvt/slvt slicer, two unit loads in
       dqsdly.sp, two VREF kick figures, two strobe-domain flop counts, plots naming no run or an
       old one, and the flow rows shown at tt.
     - medium
     - The slicer rows name the lvt slicer; dqsdly.sp, vrefdac.sp and slicer.sp keep reasons and
       no run figures; the flop count stands in the datasheet only; the eye, training and margin
       plots are remade from the CI run named beside them; scripts/results_table.py gives slow,
       fast or the routed layout for the flow's rows and RTL for the logic's.
     - Read at the next review. The README's and the datasheet's tables and plots are from the CI
       run of commit 91c54c9.
   * - X8
     - The first cost budgets did not add up: the benches and faults made more than the cap
       before flow_place, logic, the Monte Carlo benches, channel and the tests.
     - high
     - The plan's budget table (about 225 CPU-min, 40 min wall on 8 cores); the flow and the lane
       listed first in signoff/coolant_dq.toml so both start at once; faults on short benches.
     - CI run of commit b707dd2: 180 CPU-min and 38.3 min wall on 8 cores against 225 and 40; the
       flow and the lane's corners started first; the specification's benches took 25.5 min and
       the four faults 10.0 min.
   * - X12
     - The flow fault's example would not be caught on a short bench: a window written in ns only
       widens it, and a one-corner repair shows only after the clock tree with hold repair.
     - medium
     - flow_place runs synthesis, floorplan, placement and the clock tree with hold repair at
       both corners, then times slow and fast with the same SDC and derate, and prints the
       slacks, the derate the timer applied and the output delays it read back as project rows.
       The planted fault (the late derate typed 1.005) moves its derate row.
     - CI run of commit 91c54c9: flow_place met its seven rows in 252 CPU-s (setup 7.77 / 82.55 ps,
       hold 10.01 / 11.71 ps at slow / fast, derate 5 %, output delays 200 / -30 ps); with the
       fault its derate row read 0.5 % and failed (218 CPU-s), and the routed flow was not rerun.
   * - X1
     - ZQ at ss sits at the top of its trim: the 240 ohm codes are 57 / 57 of 63, the search never
       probes code 63, and with the resistor 1.25 % low the rail flag loads the typical codes
       (Ron_pu 58.8 ohm and Rtt 88.2 ohm at ss).
     - high
     - Seven-bit trim (X11). The averaged 240 ohm codes are 42 / 39, 94 / 83 and 14 / 14 at tt, ss
       and ff, which leaves 33 codes under the top at ss and 14 above code 0 at ff against 12.7 and
       6.2 needed. Each search probes code 127 first, so a trip of 128 means code 127 itself reads
       too weak and a trip of 0 means code 0 reads strong enough; the spread bound is 10 (20
       codes).
     - Logic case zq_resistors at tt, ss and ff over 228 to 252 ohm: no error bit, the RTL's codes
       equal the model's, Ron and Rtt within 2.8 % (case limit 10 %); tests/test_zq_trim.py; the
       model bench and the lane at tt, ss and ff with 0 errors (development runs of 2026-12-22,
       runs/zq7/logic_zq, model5, lane1 and lane_ff2).
   * - X2
     - One read burst per strobe-gate opening: the strobe domain's word count carries one burst's
       preamble and postamble into the next, whose bit 0 lands about 12 bits off.
     - high
     - One gate owner on the ck2g side (dq_readgate) opens the gate before a run's first preamble
       edge and passes a gray-coded count of the run's bursts into the strobe domain, which skips
       the preamble, writes one word a burst and ignores the postamble.
     - Logic case read_bursts_quiet: four bursts with gaps of 20, 17 and 31 bits and postambles of
       1 and 3 edges, compared word for word against the tagged transmitted words. The logic bench
       passed 27 of 27 cases (development run of 2026-12-22, runs/reads/full7).
   * - X3
     - The word boundary is known only modulo PRBS7's period of 127, which is -1 modulo 16.
     - medium
     - The gate training (dq_gatetrain) reads a marker word of period 16 at gate latencies 0 to 15,
       so the boundary is absolute; the skip is kept for each rate in the READ register and reloaded
       on resume.
     - Logic case strobe_phase_step: seven strobe phases at playback depths 10 and 13 against
       tagged words, with the resume latency equal (runs/reads/full7).
   * - X4
     - A rate change wakes three clk cycles after it is written, before a PLL could relock.
     - medium
     - A rate change parks the slice in idle (STATUS bit 15) until the host writes clock-ready (CTRL
       bit 4); a start written with the rate change trains after clock-ready at the new rate.
     - Logic cases half_rate_clock_ready (ck2g switched 1 us after the write: parked, then no
       unknown bit, no retraining and no errors) and start_with_half (runs/reads/full7).
   * - X5
     - A resume after 35 mV of supply drift in idle at ss lands the strobe 28.5 ps off, past the
       time margin, with nothing to tell the host.
     - high
     - A resume whose checker does not lock, or locks at another latency, sets STATUS bit 11
       (retrain); the datasheet's resume row states the supply and temperature steps in idle that
       it holds for at each corner, from the drift table.
     - Logic case resume_drift_ss on the model: +13 mV passes, +35 mV with the die cooling to 0 C
       sets the bit (runs/reads/full7, t8). On the model +35 mV alone did not set it, because the
       model's eye is wider than the lane's margin (pending ``resume-drift-model-margin``).
   * - X9
     - A per-burst gate loses seamless reads and races its own close against the next open.
     - high
     - Seamless reads (commands 4 ck2g cycles apart) extend the run through the gray-coded burst
       count; any other read is held until 14 ck2g cycles after the last (doc/logic.md).
     - Logic cases read_bursts_seamless, read_gap_one_cycle and read_gap_minimum
       (runs/reads/full7). The command port takes one command a ck2g cycle (2 tCK), so the
       one-tCK gap is a one-cycle gap at the port (pending ``read-port-one-tck``).
   * - X10
     - The first burst after a wake is counted differently, because the strobe domain's reset
       release eats preamble edges of that burst only.
     - high
     - The run reset is set and released with the gate closed, after every run, and the gate's
       opening is trained at the centred codes.
     - Logic cases first_read_after_wake_ss, first_read_after_wake_ff and first_read_after_drift
       (+13.5 ps, 45 C); resume 92 / 88 / 90 ns at tt / ss / ff (runs/reads/full7, fresume).
   * - X11
     - Six binary bits cannot give ZQ headroom and steps of 1.75 % together on ASAP7: the six-bit
       leg stepped 2.39 % at ff's own code.
     - medium-high
     - Seven binary bits through drvleg, drv, odt, zqcal, the model and the registers. A pull-up
       bit is an equal pair of code switch and data device, a pull-down bit a stack of three equal
       devices, so the smallest bit is below one fin. The headroom rule (half of the 16 mV offset
       spread, 1 % of the resistor and two codes) asks for 12.7 codes at ss and 6.2 at ff.
     - drvleg bench step_all_pct: the largest step over every code is 1.68 % at tt, ss and ff and
       1.60 to 1.71 % at the crossed corners (runs/zq7/drvleg1 and the crossed drvleg runs);
       test_zq_trim checks every step of the model's tables.
