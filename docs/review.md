# Review table

The project's own table of the faults found in the plan: the ten findings of the design review of
the plan (R1 to R10), and the three cases of the second review of the plan (S1 to S3). Each row
names the test or run that covers it and its latest result; a row whose part is not built yet says
which part will carry it, and stands on signoff/pending until then.

| # | finding (in short) | test or run that covers it | latest result |
|---|---|---|---|
| R1 | the model can train codes that miss the transistor eye (latencies, DC levels, kickback, centre) | lane at every corner: rows model_eye_error, sample_margin_*; the lane prints strobe_to_centre_ps now | not built yet: the model comes in a later issue; pending |
| R2 | the slew's 80 % point can sit on a plateau of the segmented edge | tx bench: dwell_ps between 15 and 85 % of the settled swing, both edges; drv split 2/1/1/2 | see the tx bench row below |
| R3 | duty cycle: the non-overlap gap, and out_f - out_r of the strobe line | lane duty_pct; dqsdly bench rf_err_max_ps over its codes | see below |
| R4 | ZQ that cannot succeed ends "done" with a rail code; 5-bit quantisation | drvleg 6-bit trim with its range (drvleg bench); logic cases ZQ open, shorted, no eye; zqcal at rscale 0.8 and 1.2 | leg built (drvleg bench); zqcal and logic not built yet: pending |
| R5 | leaving idle sends runt strobes to the slicers and the RX FIFO | dqsrx bench out_en0_max_mv (out low while en = 0); dqsdly bench runt_count with en toggled while the strobe runs | see below; the model's resume case is not built yet: pending |
| R6 | PVT detector codes at boundaries and ends | slew bench with neighbouring codes forced at each corner; pvtdet at the two off-corner points | not built yet (pvtdet, corners): pending |
| R7 | VREF and the strobe serve the byte but were proven on one DQ | vrefdac bench with 16 slicers deciding alike (kick_dv_mv); the lane carries 14 dummy slicers on VREF and the strobe, inputs from a copy of the RX pad | see below |
| R8 | the logic-to-ser4 hand-off was neither closed nor checked | ser4 bench with data changing at both window edges (S1); flow slack over d[3:0] | ser4: see S1; flow not built yet: pending |
| R9 | dqsdly's 7 bits could not give its range and step, nor centre the half-rate eye | dqsdly bench: 8 bits and half; range_ps, lsb_ps, range_half_ps, lsb_half_ps | see below |
| R10 | idle power dominated by the ungated logic | model bench idle_logic_mw beside idle_mw | not built yet (logic, model): pending |
| S1 | ser4 retimed on ck90 or ck180, where d[3:0] may still be changing | ser4 retimes on ck270 (75 ps setup, 155 ps hold in the window 30..300 ps); ser4 bench with data changing at 30 ps and at 300 ps after ck0 | see below |
| S2 | no row or bench times the hand-off from the slicers to the capture logic | rule for the logic and flow: the SDC defines the strobe clocks and gives rx_r and rx_f minimum and maximum input delays from the slicer block runs at ff and ss, with the capture edge stated for each | not built yet (logic, flow): pending |
| S3 | the half-rate clock plan contradicts itself (clk would fall to 250 MHz) | rule for the logic: at half rate divide ck0 by two, not four, so clk stays at 500 MHz; the ratio changes only with clocks gated, then the resume sequence runs; cocotb half-rate case over several reset phases | not built yet (logic, half rate): pending |
