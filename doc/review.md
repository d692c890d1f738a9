# Review table

The project's own table of the faults found in the plan: the ten findings of the design review of
the plan (R1 to R10), and the three cases of the second review of the plan (S1 to S3). Each row
names the test or run that covers it and its latest result; a row whose part is not built yet says
which part will carry it, and stands on signoff/pending until then.

| # | finding (in short) | test or run that covers it | latest result |
|---|---|---|---|
| R1 | the model can train codes that miss the transistor eye (latencies, DC levels, kickback, centre) | lane at every corner: rows model_eye_error, sample_margin_*; the lane prints strobe_to_centre_ps now | not built yet: the model comes in a later issue; pending. Meanwhile the lane prints strobe_to_centre_ps (0.7 ps at tt with the hand-chosen code; 13.2 at ss and 42.8 at ff on the tt codes, CI run of commit 89c5ae6) |
| R2 | the slew's 80 % point can sit on a plateau of the segmented edge | tx bench: dwell_ps between 15 and 85 % of the settled swing, both edges; drv split 2/1/1/2 | tx bench at tt: dwell 12.2 ps, ss 10.6, ff 9.9 (each corner's ZQ code); the Ron/Rtt extremes not run yet (pending) |
| R3 | duty cycle: the non-overlap gap, and out_f - out_r of the strobe line | tx bench dcd_ps (TX pad); lane duty_pct (RX pad); dqsdly bench rf_err_max_ps over its codes | TX pad DCD 0.24 ps at tt (3.66 at ss); dqsdly out_f - out_r within 1.21 ps at tt, 0.50 at ff; lane duty at the RX pad 56.8 % at tt, 57.5 at ss, 55.5 at ff in the CI run of commit 89c5ae6 (the stretch row 50 +-2 % misses: after the channel the falling edge, a segmented turn-on, is slower than the rising one, a release; open) |
| R4 | ZQ that cannot succeed ends "done" with a rail code; 5-bit quantisation | drvleg 6-bit trim with its range (drvleg bench); logic cases ZQ open, shorted, no eye; zqcal at rscale 0.8 and 1.2 | leg built (drvleg bench); zqcal and logic not built yet: pending |
| R5 | leaving idle sends runt strobes to the slicers and the RX FIFO | dqsrx bench out_en0_max_mv (out low while en = 0); dqsdly bench runt_count with en toggled while the strobe runs | dqsrx out 0.006 mV max with en = 0 at tt, valid 3.9 ns after en; dqsdly runt_count 0 at tt and ff (bench fails at ss, pending); the model's resume case is not built yet: pending |
| R6 | PVT detector codes at boundaries and ends | slew bench with neighbouring codes forced at each corner; pvtdet at the two off-corner points | not built yet (pvtdet, corners): pending |
| R7 | VREF and the strobe serve the byte but were proven on one DQ | vrefdac bench with 16 slicers deciding alike (kick_dv_mv); the lane carries 14 dummy slicers on VREF and the strobe, inputs from a copy of the RX pad | kick 3.83 mV at tt, 2.90 at ss, 5.23 at ff (miss, pending); the lane at tt carries the dummies |
| R8 | the logic-to-ser4 hand-off was neither closed nor checked | ser4 bench with data at both window edges (S1); flow slack over d[3:0] | ser4: see S1; flow not built yet: pending |
| R9 | dqsdly's 7 bits could not give its range and step, nor centre the half-rate eye | dqsdly bench: 8 bits and half; range_ps, lsb_ps, range_half_ps, lsb_half_ps | range 244.6 ps at ff (>= 220), 493.6 ps with half (>= 440); step at ss not measured (the bench fails at ss; 2.8 ps a step for codes 1..64 before it failed): pending |
| R10 | idle power dominated by the ungated logic | model bench idle_logic_mw beside idle_mw | not built yet (logic, model): pending |
| S1 | ser4 retimed on ck90 or ck180, where d[3:0] may still be changing | ser4 retimes on ck270 (75 ps setup, 155 ps hold in the window 30..300 ps); ser4 bench with data changing at 30 ps and settling at 320 ps after ck0; the project's rows ser4_window_early and ser4_window_late | 0 / 0 errors at tt, ss and ff (ser4 bench); the project's rows ser4_window_early and ser4_window_late met at every corner in the CI run of commit 89c5ae6 |
| S2 | no row or bench times the hand-off from the slicers to the capture logic | rule for the logic and flow: the SDC defines the strobe clocks and gives rx_r and rx_f minimum and maximum input delays from the slicer block runs at ff and ss, with the capture edge stated for each | not built yet (logic, flow): pending |
| S3 | the half-rate clock plan contradicts itself (clk would fall to 250 MHz) | rule for the logic: at half rate divide ck0 by two, not four, so clk stays at 500 MHz; the ratio changes only with clocks gated, then the resume sequence runs; cocotb half-rate case over several reset phases | not built yet (logic, half rate): pending |
