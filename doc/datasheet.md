# coolant-dq datasheet

A DDR5-style DQ/DQS data slice on predictive ASAP7 low-threshold FinFETs at VDD = VDDQ = 0.7 V,
8.0 Gb/s per pin. This sheet gathers the block figures as simulated; the sign-off rows, with their
limits, are in the README's table of results.

Corners: tt 0.70 V 25 C (R, C nominal); ss 0.665 V 105 C (R, C +20 %); ff 0.735 V 0 C (R, C
-20 %). Every figure names the run that printed it. The first two sections come from the sign-off's
own benches in CI (the model bench's block runs, the logic trained on the model, and the transistor
lane on the logic's codes). The block sections after them come from the block benches that carry
no row, run outside CI (`make blocks`, or `signoff sim benches/blocks.toml BENCH --corner C`):
except where a section says otherwise they are the runs of 2026-12-19, on the first lane's
netlists with the typical corner's codes at every corner. The crossed corners are in
doc/crossed_corners.md.

## Views and layout

| view | where | state |
|---|---|---|
| SPICE schematics | blocks/ | every data-path block, the PVT detectors and zqcal in transistors |
| bit-by-bit model | model/ | parameters from block runs at each corner |
| RTL | rtl/ | dq_ctrl, synthesisable |
| routed logic | flow/ (stock OpenROAD flow, ASAP7) | routed with no violation, timing closed at slow and fast with a 5 % derate (Logic layout below) |
| analog layout | none | no analog block is drawn on ASAP7 |

ASAP7 is a predictive kit, so no analog block of coolant-dq is drawn and none is extracted: there
is no GDS, no extracted netlist and no layout plot of them. The layout step is a stand-in. drvleg,
whose wires carry the pad current and the largest gate loads, has twice the estimated wire load on
every local net (`2*wload*cscale`), standing for the drawn and extracted leg. Every other block
keeps the estimate of one wire load a net (wload, 0.15 fF at every corner, scaled by cscale).

## Model bench and lane by corner (CI run of commit b707dd2)

Bench `model`

| figure | tt | ss | ff |
|---|---|---|---|
| ZQ trip codes, pull-up straight / swapped | 46 / 38 | 101 / 87 | 16 / 11 |
| ZQ trip codes, pull-down straight / swapped | 36 / 42 | 78 / 88 | 12 / 16 |
| ZQ trip codes of the model's computed comparator at 240 ohm, pull-up straight / swapped | 46 / 38 | 101 / 87 | 16 / 11 |
| ZQ trip codes of the model's computed comparator at 240 ohm, pull-down straight / swapped | 36 / 42 | 78 / 88 | 12 / 16 |
| ZQ codes the logic loaded, pull-up / pull-down | 42 / 39 | 94 / 83 | 14 / 14 |
| driver pull-up / pull-down impedance at VDDQ/2 (ohm) | 39.69 / 39.62 | 39.87 / 39.64 | 39.53 / 39.41 |
| termination at VDDQ/2 (ohm) | 59.54 | 59.81 | 59.30 |
| PVT detector codes P / N (0 slow, 1 typical, 3 fast) | 1 / 1 | 0 / 0 | 3 / 3 |
| detector margin to a code boundary, P / N (% of delay) | 16.4 / 15.5 | 22.1 / 20.0 | 12.2 / 10.9 |
| slew code the logic loaded, vgn / vgp (segment 3..1) | 001 / 001 | 111 / 111 | 000 / 000 |
| TX-pad slew rise / fall, logic's code (V/ns) | 6.98 / 6.68 | 6.05 / 7.23 | 7.69 / 7.44 |
| TX-pad slew rise / fall, typical code (V/ns) | 6.98 / 6.68 | 5.13 / 5.25 | 8.79 / 8.12 |
| slicer clk-to-q at 10 mV (ps) | 25.4 | 33.9 | 20.1 |
| slicer aperture width / centre (ps) | 9.58 / 7.89 | 11.25 / 9.50 | 8.33 / 6.54 |
| VREF at code 0 / 63 (mV) | 350.0 / 630.0 | 333.2 / 598.2 | 367.5 / 661.5 |
| VREF kick by 8 slicers deciding alike, data-dependent / peak from rest in the idle state (mV) | -0.64 / 3.07 | -0.53 / 4.47 | -0.77 / 4.07 |
| DQS channel copy, source to RX pad (ps) | 149.5 | 151.5 | 147.6 |
| DQS pad to clk_r at strobe code 0 / 128 (ps) | 281.6 / 484.7 | 414.3 / 764.9 | 204.0 / 319.6 |
| strobe table: out_f - out_r error, worst code (ps) | -3.0 | -4.2 | -2.4 |
| VREF / strobe codes the logic trained | 38 / 35 | 34 / 31 | 38 / 120 |
| model eye at the RX pad: height (mV) / width (UI) | 207.1 / 0.801 | 205.8 / 0.797 | 215.9 / 0.783 |
| model strobe to eye centre (ps) | -3.6 | -16.0 | -4.0 |
| model energy at 8.0 Gb/s, estimate (pJ/bit) | 0.462 | 0.416 | 0.517 |
| CPU of the model steps (s) | 649 | 633 | 736 |

The ZQ trip codes are the zqcal block's own transistor trips at 240 ohm, from its comparator's
decisions at the model's computed trip codes and the codes below them (the whole transistor search
is `make zqsearch`, which gave the same codes at tt in a development run of 2026-12-22). The rows below them are the
model's computed comparator at 240 ohm, which the logic trains against. The VREF levels come from
one DC sweep of vrefdac over its 64 codes, checked against the loaded level at code 32. The peak from rest
of the VREF kick starts from the strobe gate's idle state, with the falling-edge slicers parked
decided. The model bench also measures the driver's edges at the typical ZQ codes 41 and 38 with
the logic's slew code, which a ZQ error loads (no slew figure: at ss that set's falling TX pad
dwells on the far end's reflection over a UI).

The slicer rows of these two tables (clk-to-q, aperture, VREF kick, slicer energy) are from the
lvt slicer with its clocked preamplifier (blocks/slicer.sp of that commit), the slicer of every run
since commit dd55360.

Bench `lane`

| figure | tt | ss | ff |
|---|---|---|---|
| errors / bits compared over the burst (1010, then PRBS7) | 0 / 143 | 0 / 143 | 0 / 143 |
| burst bits no strobe edge sampled / strobe path n (UI) / preamble edges the gate swallowed | 0 / 2 / 2 | 0 / 3 / 2 | 0 / 2 / 2 |
| RX-pad eye height (mV) / width at the trained VREF (UI) | 213.2 / 0.794 | 195.6 / 0.754 | 230.1 / 0.806 |
| trained VREF at the slicers (mV) | 518.5 | 476.0 | 544.6 |
| strobe to eye centre, lane / model (ps) | -15.4 / -3.6 | -21.8 / -16.0 | -12.5 / -4.0 |
| sample margin, time (ps) / voltage with the stated offset (mV) | 34.2 / 75.4 | 25.3 / 53.1 | 37.9 / 86.3 |
| model eye error: worst / height / width / centre (%) | 11.8 / 2.9 / 1.0 / 11.8 | 6.1 / 5.2 / 5.8 / 6.1 | 8.4 / 6.2 / 2.9 / 8.4 |
| energy at 8.0 Gb/s, termination included (pJ/bit) | 0.471 | 0.418 | 0.521 |
| energy split: TX / termination / slicers / DQS and VREF share (pJ/bit) | 0.067 / 0.308 / 0.011 / 0.085 | 0.045 / 0.287 / 0.009 / 0.076 | 0.079 / 0.332 / 0.014 / 0.096 |
| 1010 duty cycle at the RX pad (%) | 57.5 | 51.3 | 60.6 |
| ck0 to TX pad (ps) | 148.7 | 192.5 | 124.8 |
| CPU of the transistor lane (s) | 695 | 712 | 714 |

The lane sends one read burst on a quiet line. DQ is held high for 10 UI, then carries 16 bits of
1010 and 127 bits of PRBS7, and every bit of the burst is compared; a burst bit that no strobe edge
samples counts as an error (burst_unsampled). The strobe pair is held quiet (dqs_t low) from the
operating point, toggles a preamble of 8 edges (4 tCK) before bit 0 and at least 4 edges after the
last bit, and the logic's gate enable rises 1 UI before the first preamble edge leaves the source,
so the dqsdly gate opens on the first falling edge that reaches it. Strobe edge k samples bit k + n,
where n is the strobe path in UI (2 at tt and ff and 3 at ss at the trained codes), so bit 0 is
sampled by a preamble edge. The byte's 14 other slicers sit on VREF and the strobe as two 7-fold
copies whose pads replay the model's predicted DQ pad on the logic's codes (a PWL source behind the
pads' source resistance, 45 ohm of channel in parallel with 60 ohm of termination, divided by 7, and
their 7 pad capacitances). Every slicer output, the dummies' included, drives the kit flop
DFFHQNx1_ASAP7_75t_L that captures it, clocked by its strobe phase.

## 4.0 Gb/s, idle and resume (model bench, CI run of commit ad5980c)

At 4.0 Gb/s ck0 runs at 1 GHz, clk stays at 500 MHz and dqsdly's half input is high. The model
bench measures this mode with its own runs: the strobe chain at half = 1 with a 2 GHz strobe, and
the TX and slicer energies with 1 GHz clocks, and the logic then trains its half-rate code set on
that model. In idle the clocks to the data path are gated, the termination, the PVT detectors and
dqsrx are off, VREF stays on, and every code is held. Idle power is the sum of the blocks' supply
currents at the idle operating point and the logic, which the bench synthesises, simulates idle
in Icarus and costs with OpenSTA from the kit's Liberty, every flop that still toggles included.
Resume is timed on the model from the idle exit to running with the checker locked at the
trained latency.

| figure | tt | ss | ff |
|---|---|---|---|
| VREF / strobe codes the logic trained at 4.0 Gb/s | 34 / 36 | 34 / 48 | 34 / 91 |
| DQS pad to clk_r at half = 1, strobe code 0 / 32 / 128 (ps) | 282.1 / 382.8 / 700.6 | 415.1 / 588.6 / 1139.6 | 204.5 / 261.9 / 442.6 |
| energy at 4.0 Gb/s (pJ/bit) | 0.837 | 0.757 | 0.930 |
| energy at 4.0 Gb/s: TX / termination / slicers / DQS and VREF share (pJ/bit) | 0.089 / 0.577 / 0.009 / 0.162 | 0.078 / 0.525 / 0.008 / 0.145 | 0.103 / 0.635 / 0.011 / 0.180 |
| idle power (mW) | 0.321 | 0.311 | 0.415 |
| idle power: analog / logic (mW) | 0.056 / 0.264 | 0.081 / 0.229 | 0.076 / 0.339 |
| flops clocked in idle: word clock / ck2g | 75 / 57 | 75 / 57 | 75 / 57 |
| idle pad levels: DQ / DQS_t / VREF (V) | 0.423 / 0.496 / 0.501 | 0.640 / 0.648 / 0.476 | 0.174 / 0.195 / 0.554 |
| resume to running and checked (ns) | 88 | 88 | 90 |
| resume: codes changed / trainings / PRBS errors / bits | 0 / 0 / 0 / 512 | 0 / 0 / 0 / 512 | 0 / 0 / 0 / 512 |

The rows energy_4g and idle_power are held at tt (1.8 pJ/bit and 0.4 mW); the idle power at ff,
0.415 mW, is over the tt figure because of the fast corner's leakage and is not a row. In that CI
run the planted zqcal fault gave no idle figure (its idle slicer run did not find its operating
point), so the model bench now retries that run with gmin stepping; see Design failures.

The transistor lane at 4.0 Gb/s (`make lane-half`, outside CI) carried 143 bits with no error at
tt on the half-rate codes 34 / 35 of its own model steps, with an RX-pad eye of 329.6 mV and 0.927
UI and 0.895 pJ/bit, in a development run of 2026-12-22 on commit 1b994e2, before the seven-bit
trim and the read path were merged.

![Half-rate eye at tt](img/eye_half_tt.png)

## ZQ calibration on the seven-bit trim

The trim has seven bits and the search probes code 127 before its successive approximation, so a
trip of 128 means that code 127 itself is too weak and a trip of 0 that code 0 is strong enough
(design review X1, X11). The rows of the model bench above come from the six-bit trim of that
commit. On the seven-bit trim, the model bench of a development run of 2026-12-22 (`signoff sim
signoff/coolant_dq.toml model --corner tt,ss,ff`, runs/zq7/model5) gave:

| figure | tt | ss | ff |
|---|---|---|---|
| ZQ trip codes, pull-up straight / swapped | 46 / 38 | 101 / 87 | 16 / 11 |
| ZQ trip codes, pull-down straight / swapped | 36 / 42 | 78 / 88 | 12 / 16 |
| ZQ codes the logic loaded, pull-up / pull-down | 42 / 39 | 94 / 83 | 14 / 14 |
| driver pull-up / pull-down impedance at VDDQ/2 (ohm) | 39.69 / 39.62 | 39.87 / 39.64 | 39.53 / 39.41 |
| termination at VDDQ/2 (ohm) | 59.54 | 59.81 | 59.30 |
| TX-pad slew rise / fall, logic's code (V/ns) | 6.98 / 6.68 | 6.05 / 7.23 | 7.69 / 7.44 |
| TX-pad slew rise / fall, typical code (V/ns) | 6.98 / 6.68 | 5.13 / 5.25 | 8.79 / 8.12 |
| model eye at the RX pad: height (mV) / width (UI) | 207.1 / 0.769 | 205.8 / 0.758 | 215.9 / 0.747 |

The block's own transistor trips equal the computed comparator's at every corner. A ZQ error loads
the typical codes 41 / 38, the codes nearest 240 ohm at tt.

The transistor lane on these codes (`signoff sim signoff/coolant_dq.toml lane --corner C`,
development runs of 2026-12-22, runs/zq7/lane1 at tt and ss, runs/zq7/lane_ff2 at ff):

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS errors / bits compared | 0 / 143 | 0 / 143 | 0 / 143 |
| eye at the RX pad: height (mV) / width (UI) | 213.7 / 0.777 | 195.6 / 0.716 | 230.0 / 0.770 |
| sampling margin, time (ps) / voltage (mV) | 30.0 / 56.8 | 22.9 / 44.6 | 35.5 / 76.9 |
| model's strobe position against the lane's (% of the eye width) | 14.5 | 6.4 | 8.6 |
| energy at 8.0 Gb/s (pJ/bit) | 0.471 | 0.418 | 0.521 |
| duty of a 1010 section at the RX pad (%) | 57.5 | 51.3 | 60.6 |

At ff the lane's run-in failed at its first 100 ps steps and passed on the retry at 10 ps steps,
which the lane now makes by itself (1412 CPU-s for the corner's model steps and both lane runs).

The codes and impedances against the ZQ resistor come from the logic bench's case zq_resistors
(`python3 benches/logic.py --params model/params --cases zq_resistors`, development run of
2026-12-22 on the parameter files above). The logic runs its ZQ sequence on the model's computed
comparator, the codes equal the model's own search at every resistor, and no error bit is set.
Ron and Rtt are the model's tables at the codes reached, each within 2.8 % of 40 R / 240 and
60 R / 240 (the case allows 10 %).

| corner | resistor (ohm) | pull-up trips, straight / swapped | pull-down trips, straight / swapped | zpu / zpd | Ron pull-up / pull-down (ohm) | Rtt (ohm) |
|---|---|---|---|---|---|---|
| tt | 228 | 52 / 43 | 42 / 49 | 48 / 46 | 37.62 / 37.33 | 56.43 |
| tt | 232 | 50 / 41 | 40 / 47 | 46 / 44 | 38.28 / 37.95 | 57.43 |
| tt | 236 | 48 / 40 | 38 / 45 | 44 / 42 | 38.97 / 38.60 | 58.46 |
| tt | 237 | 47 / 39 | 37 / 43 | 43 / 40 | 39.33 / 39.27 | 59.00 |
| tt | 240 | 46 / 38 | 36 / 42 | 42 / 39 | 39.69 / 39.62 | 59.54 |
| tt | 244 | 44 / 36 | 34 / 40 | 40 / 37 | 40.44 / 40.34 | 60.66 |
| tt | 248 | 42 / 35 | 33 / 39 | 39 / 36 | 40.83 / 40.71 | 61.24 |
| tt | 252 | 40 / 33 | 31 / 37 | 37 / 34 | 41.63 / 41.47 | 62.44 |
| ss | 228 | 111 / 96 | 87 / 98 | 104 / 93 | 37.71 / 37.43 | 56.57 |
| ss | 232 | 107 / 93 | 83 / 94 | 100 / 89 | 38.54 / 38.27 | 57.81 |
| ss | 236 | 104 / 90 | 80 / 91 | 97 / 86 | 39.19 / 38.94 | 58.79 |
| ss | 237 | 103 / 89 | 79 / 90 | 96 / 85 | 39.42 / 39.17 | 59.13 |
| ss | 240 | 101 / 87 | 78 / 88 | 94 / 83 | 39.87 / 39.64 | 59.81 |
| ss | 244 | 98 / 85 | 76 / 86 | 92 / 81 | 40.34 / 40.12 | 60.51 |
| ss | 248 | 95 / 82 | 73 / 83 | 89 / 78 | 41.07 / 40.86 | 61.61 |
| ss | 252 | 92 / 80 | 70 / 80 | 86 / 75 | 41.83 / 41.64 | 62.74 |
| ff | 228 | 20 / 15 | 16 / 21 | 18 / 19 | 37.55 / 37.19 | 56.32 |
| ff | 232 | 19 / 14 | 15 / 20 | 17 / 18 | 38.02 / 37.61 | 57.03 |
| ff | 236 | 18 / 12 | 13 / 18 | 15 / 16 | 39.01 / 38.49 | 58.52 |
| ff | 237 | 17 / 12 | 13 / 18 | 15 / 16 | 39.01 / 38.49 | 58.52 |
| ff | 240 | 16 / 11 | 12 / 16 | 14 / 14 | 39.53 / 39.41 | 59.30 |
| ff | 244 | 15 / 10 | 11 / 15 | 13 / 13 | 40.07 / 39.89 | 60.10 |
| ff | 248 | 14 / 9 | 10 / 14 | 12 / 12 | 40.61 / 40.38 | 60.92 |
| ff | 252 | 13 / 8 | 9 / 13 | 11 / 11 | 41.18 / 40.89 | 61.77 |

## Strobe drift after training

The strobe path (dqsrx, then dqsdly at the trained code, loaded by the byte's 16 slicers) is 2.5 to
4 UI long at the trained codes, and nothing on the DQ side tracks it. Training centres the strobe
at one temperature and supply and a resume keeps the codes, so whatever the path's delay moves
afterwards comes out of the trained time margin. We give the delay from the DQS RX pad (the
crossing of dqs_t and dqs_c) to clk_r at each corner's trained code, its slopes, and the step of
temperature and of supply, each alone with the rest at the corner, that moves it by half of the
trained time margin.

| corner | trained code | time margin (ps) | delay (ps) | ps/C at the corner (worst) | ps/mV at the corner (worst) | temperature step for half the margin | supply step for half the margin |
|---|---|---|---|---|---|---|---|
| tt | 32 | 37.2 | 331.6 | +0.28 (+0.30) | -0.54 (-0.64) | +79 C (cooling to 0 C moves 7.4 ps) | -31 mV (+35 mV moves 17.1 ps) |
| ss | 29 | 23.6 | 493.7 | +0.25 (+0.42) | -0.90 (-1.05) | -43 C | -12.7 mV, +13.7 mV |
| ff | 116 | 41.6 | 310.0 | +0.28 (+0.28) | -0.45 (-0.52) | +83 C | none within 35 mV (17.4 ps at -35 mV, 14.2 at +35) |

Run: `make drift` on commit ea40d86, with the codes and margins of the CI run of commit 59e1367
(its lanes' trained_dqsdly, trained_zpu and sample_margin_ps). The CI run of commit 23f6440 trained
the same strobe and ZQ codes with the same margins at tt and ss and 41.6 ps at ff (40.0 before), so
the table was made again from the stored runs with its margins (`scripts/strobe_drift.py --no-sim`). Each point is one run of the bench
`strobe_drift` through the sign-off header and netlist: the model bench's DQS chain (40 ohm source,
pads, channel copies, termination at the trained ZQ code) with the code held from the start, the
delay averaged over the 4th to 6th pulses after a left-out pulse (those three agree within 0.16 ps).
Temperatures 0, 25, 55, 85 and 105 C at the corner's supply, supplies -35 to +35 mV at its
temperature; 33 runs, 35 CPU-minutes. The local slope is taken between the corner's neighbouring
points, the worst between any two neighbouring points, and the steps are interpolated linearly.
clk_f, timed from the falling RX pad edge, is 0.8 to 1.9 ps earlier and gives the same steps within
1.1 C and 0.5 mV. Every operating point was found by gmin stepping, with the "singular matrix"
warnings on the dqsdly line that its own bench shows, and every run completed.

![Strobe drift](img/strobe_drift.png)

The path slows as it heats and as the supply falls, so the two steps add when the die cools while
the supply rises, or the reverse. At ss, cooling by 43 C or a supply step of 13 mV after training
uses half of the time margin. Because ss already sits at the bottom of the 0.665 to 0.735 V range,
a supply that rises by 35 mV within the specification moves the strobe 28.5 ps, more than the whole
23.6 ps margin. A training therefore holds only near the temperature and supply it ran at: the host
must re-centre (train again) when either has moved by these steps, or periodically. Wider drift
needs a strobe delay referenced to the clock, which is beyond the specification.

### Resume after drift in idle

A resume keeps the trained codes, so the resume row (error-free PRBS within 100 ns, no code
changed, no training) holds only while the strobe path has moved by less than half of the trained
time margin since training. From the table above, it holds for these steps in idle, each alone
with the other at the corner:

| corner | supply step in idle | temperature step in idle |
|---|---|---|
| tt | -31 to +35 mV | warming by up to 79 C, or cooling to 0 C (7.4 ps) |
| ss | -12.7 to +13.7 mV | cooling by up to 43 C (ss sits at 105 C) |
| ff | -35 to +35 mV (at most 17.4 ps) | warming by up to 83 C (ff sits at 0 C) |

Steps that add (the die cooling while the supply rises, or the reverse) must stay inside the
same half margin together. A resume whose checker does not lock, or locks at another latency,
sets STATUS bit 11 (retrain), and the host then trains again. On the model at ss (logic bench
case resume_drift_ss), a supply rise of 13 mV in idle resumed with no errors and no retrain bit,
and a rise of 35 mV with the die cooling from 105 to 0 C set the bit.

## Every wire load doubled

Each row of the model and the lane at the estimated wire load (1x: the CI run of commit 23f6440)
and with wload doubled on every net (2x: `make wireload2 BASE=<that CI run>` on commit 23f6440,
2026-12-21, which reused its 1x lanes). drvleg carries twice the estimate in both, so it sits at
four times in the 2x runs. Each cell gives the figure and, in brackets, its margin to the nearer
limit. Rows whose figure is not built yet are left out.

At 2x the PVT detectors read one corner slower at tt (slow) and at ff (typical), and the logic
loads that corner's slew code; at ss they read their slow end code (00 / 00, the detectors of
design review W13). Every binding row holds at tt, ss and ff. The thinnest are the model eye error
at ss (16.4 %, limit 20) and the slew at ff (8.89 V/ns rising, limit 9). Of the stretch rows, the
duty cycle misses at ss (47.5 %) and ff, and the uncompensated slew misses at ss.

| row | limit | corner | 1x wire load | 2x wire load |
|---|---|---|---|---|
| prbs7_errors_tt | <= 0 bits | tt | 0 (+0) | 0 (+0) |
| prbs7_errors | <= 0 bits | tt | 0 (+0) | 0 (+0) |
| prbs7_errors | <= 0 bits | ss | 0 (+0) | 0 (+0) |
| prbs7_errors | <= 0 bits | ff | 0 (+0) | 0 (+0) |
| prbs7_bits | >= 127 bits | tt | 127 (+0) | 127 (+0) |
| prbs7_bits | >= 127 bits | ss | 127 (+0) | 127 (+0) |
| prbs7_bits | >= 127 bits | ff | 127 (+0) | 127 (+0) |
| eye_height_ss | >= 70 mV | ss | 184.1 (+114) | 163.3 (+93.3) |
| eye_width_ss | >= 0.5 UI | ss | 0.6773 (+0.177) | 0.6017 (+0.102) |
| energy_8g | <= 1.3 pJ/bit | tt | 0.4537 (+0.846) | 0.4745 (+0.826) |
| model_eye_error | <= 20 % | tt | 12.79 (+7.21) | 7.636 (+12.4) |
| model_eye_error | <= 20 % | ss | 7.784 (+12.2) | 16.44 (+3.56) |
| model_eye_error | <= 20 % | ff | 8.676 (+11.3) | 9.639 (+10.4) |
| ron_pu | >= 36 .. <= 44 Ohm | tt | 39.49 (+3.49) | 39.49 (+3.49) |
| ron_pu | >= 36 .. <= 44 Ohm | ss | 39.81 (+3.81) | 39.81 (+3.81) |
| ron_pu | >= 36 .. <= 44 Ohm | ff | 39.17 (+3.17) | 39.17 (+3.17) |
| ron_pd | >= 36 .. <= 44 Ohm | tt | 39.31 (+3.31) | 39.31 (+3.31) |
| ron_pd | >= 36 .. <= 44 Ohm | ss | 39.55 (+3.55) | 39.55 (+3.55) |
| ron_pd | >= 36 .. <= 44 Ohm | ff | 38.64 (+2.64) | 38.64 (+2.64) |
| rtt | >= 54 .. <= 66 Ohm | tt | 59.23 (+5.23) | 59.23 (+5.23) |
| rtt | >= 54 .. <= 66 Ohm | ss | 59.72 (+5.72) | 59.72 (+5.72) |
| rtt | >= 54 .. <= 66 Ohm | ff | 58.75 (+4.75) | 58.75 (+4.75) |
| slew_rise | >= 5 .. <= 9 V/ns | tt | 7.337 (+1.66) | 8.095 (+0.905) |
| slew_rise | >= 5 .. <= 9 V/ns | ss | 6.268 (+1.27) | 5.876 (+0.876) |
| slew_rise | >= 5 .. <= 9 V/ns | ff | 8.435 (+0.565) | 8.885 (+0.115) |
| slew_fall | >= 5 .. <= 9 V/ns | tt | 6.167 (+1.17) | 7.403 (+1.6) |
| slew_fall | >= 5 .. <= 9 V/ns | ss | 6.558 (+1.56) | 6.285 (+1.28) |
| slew_fall | >= 5 .. <= 9 V/ns | ff | 7.123 (+1.88) | 7.595 (+1.4) |
| duty_1010 | >= 48 .. <= 52 % (stretch) | tt | 56.38 (-4.38, missed) | 49.96 (+1.96) |
| duty_1010 | >= 48 .. <= 52 % (stretch) | ss | 50.23 (+1.77) | 47.46 (-0.54, missed) |
| duty_1010 | >= 48 .. <= 52 % (stretch) | ff | 59.37 (-7.37, missed) | 54.56 (-2.56, missed) |
| energy_8g_stretch | <= 1 pJ/bit (stretch) | tt | 0.4537 (+0.546) | 0.4745 (+0.526) |
| eye_height | >= 70 mV (stretch) | tt | 208.9 (+139) | 215.1 (+145) |
| eye_height | >= 70 mV (stretch) | ss | 184.1 (+114) | 163.3 (+93.3) |
| eye_height | >= 70 mV (stretch) | ff | 232.7 (+163) | 239.8 (+170) |
| eye_width | >= 0.5 UI (stretch) | tt | 0.8029 (+0.303) | 0.7726 (+0.273) |
| eye_width | >= 0.5 UI (stretch) | ss | 0.6773 (+0.177) | 0.6017 (+0.102) |
| eye_width | >= 0.5 UI (stretch) | ff | 0.832 (+0.332) | 0.7989 (+0.299) |
| slew_rise_uncomp | >= 5 .. <= 9 V/ns (stretch) | tt | 7.337 (+1.66) | 6.822 (+1.82) |
| slew_rise_uncomp | >= 5 .. <= 9 V/ns (stretch) | ss | 5.352 (+0.352) | 4.825 (-0.175, missed) |
| slew_rise_uncomp | >= 5 .. <= 9 V/ns (stretch) | ff | 9.372 (-0.372, missed) | 8.885 (+0.115) |
| slew_fall_uncomp | >= 5 .. <= 9 V/ns (stretch) | tt | 6.167 (+1.17) | 5.92 (+0.92) |
| slew_fall_uncomp | >= 5 .. <= 9 V/ns (stretch) | ss | 4.921 (-0.0795, missed) | 4.595 (-0.405, missed) |
| slew_fall_uncomp | >= 5 .. <= 9 V/ns (stretch) | ff | 7.81 (+1.19) | 7.595 (+1.4) |
| sample_margin_time | >= 12.5 ps (stretch) | tt | 37.21 (+24.7) | 33.72 (+21.2) |
| sample_margin_time | >= 12.5 ps (stretch) | ss | 23.59 (+11.1) | 23.14 (+10.6) |
| sample_margin_time | >= 12.5 ps (stretch) | ff | 41.64 (+29.1) | 39.18 (+26.7) |
| sample_margin_volt | >= 10 mV (stretch) | tt | 72.76 (+62.8) | 67.58 (+57.6) |
| sample_margin_volt | >= 10 mV (stretch) | ss | 44.35 (+34.4) | 40.05 (+30.1) |
| sample_margin_volt | >= 10 mV (stretch) | ff | 86.9 (+76.9) | 89.87 (+79.9) |
| strobe_model_error | <= 20 % | tt | 12.79 (+7.21) | 7.636 (+12.4) |
| strobe_model_error | <= 20 % | ss | 7.784 (+12.2) | 14.98 (+5.02) |
| strobe_model_error | <= 20 % | ff | 8.676 (+11.3) | 9.639 (+10.4) |

## Logic layout (bench `flow`)

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) by
`flow/run.py`, with the project's `flow/config.mk` and `flow/dq_ctrl.sdc`. The flow repairs at the
slow and fast Liberty corners together (0.63 V 100 C and 0.77 V 0 C, wider than the project's ss
and ff), builds the clock tree without latency balancing, repairs every endpoint and routes to
convergence. Every figure carries a 5 % derate. The script then times the routed and extracted
block in one OpenROAD session for each corner. It is the sign-off's `flow` bench, and
`make layout` runs it on its own.

The figures come from the CI run of commit 91c54c9 (bench `flow`). In the CI run of commit a2c64e1
the worst setup path at slow missed by 3.2 ps: the `d` register's nibble select took `phase[0]`
through the six hold buffers that `phase` needs on its way to the gated tree; with the select on a
ck2g flop of its own, the strobe domain's reset release missed next by 1.2 ps after global route
(run flow1), and it now has a release flop of its own for the write side (Design failures, Logic
after the clock and strobe-domain rework).

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ps) | 12.55 | 80.44 | >= 0 |
| worst hold slack (ps) | 22.93 | 13.48 | >= 0 |
| `d[*]` after ck0: latest at slow, earliest at fast (ps) | 218.68 | 84.82 | 30 to 300 (ser4's window) |
| `rx_r` / `rx_f` at the capture flop after the firing edge: latest, earliest (ps) | 323.95 | 55.06 | |
| `rx_r` / `rx_f` capture slack: setup at slow, hold at fast (ps) | 26.97 | 13.48 | >= 0 |
| derate, early and late (%) | 5 | 5 | >= 5 |
| detailed-route violations after convergence | 0 | | 0 |

The slicer's clock-to-q in the SDC is that of the low-threshold preamplifier slicer (33.9 ps at ss
at 10 mV, 17.5 ps at ff at 50 mV). The flow took 2,559 CPU-seconds on two threads in that run: 29
in synthesis, 33 in the floorplan, 101 in placement, 52 in the clock tree, 323 in global routing,
1,942 in detailed routing, 42 in the final step and 13 in the bench's own timing. To spend less in
the router, the detailed router reuses the pin access that global routing stored, and global
routing leaves M2 a tenth and M3 two fifths of their tracks, so the router's first pass leaves
fewer violations on the lower layers; placement is not routability-driven, and the flow's own
metrics and IR drop analysis are skipped, because the bench times the layout itself. That is
over the budget of 40 CPU-minutes in that run. In the CI run of commit b707dd2 the flow took 2,231
CPU-seconds, inside it.

The flow's planted fault runs on a short bench of its own, `flow_place`: the same flow through
synthesis, floorplan, placement and the clock tree with its hold repair at both corners, then
timed at slow and fast on placement estimates with the same SDC and derate. Its project rows hold
the slacks, the derate the timer applied and the `d[*]` output delays it read back.

| figure (bench `flow_place`, CI run of commit 91c54c9) | slow | fast | limit |
|---|---|---|---|
| worst setup slack after the clock tree (ps) | 7.77 | 82.55 | >= 0 |
| worst hold slack after the clock tree (ps) | 10.01 | 11.71 | >= 0 |
| derate the timer applied (%) | 5 | 5 | >= 5 |
| `d[*]` output delay read back, -max / -min (ps) | 200 | -30 | >= 200, <= -30 |
| CPU (s) | 252 | | 600 |

With the planted fault (the late derate typed 1.005) the derate row reads 0.5 % and fails; that
run took 218 CPU-seconds.

The flow's synthesis in the CI run of commit 91c54c9 gives 11,642 cells and 1,907 flops (13,003 and 2,407 in the first cut).
Half and full adders are left to the gate mapping, because the resizer's hold repair crashes on
their outputs (Design failures, Logic after the clock and strobe-domain rework). The strobe domain
(capture, shift, word counter, write pointer and the FIFO entries' gate enables) holds 172 flops
for the byte, and the four FIFO entries 512 more, each clocked once a word.

With the read bursts (one gate owner, run framing, the trained read gate and clock-ready), the
flow_place bench's synthesis gives 10,567 cells and 1,944 flops (development run of 2026-12-22,
fp12), and the strobe domain holds 211 flops by count of the RTL (the 17-bit shift of each
DQ, the framing and counts, and the pointer). That run meets every flow_place row: setup 5.83 /
66.40 ps and hold 10.03 / 10.84 ps at slow / fast, derate 5 %, `d` output delays 200 / -30 ps. The
routed `flow` bench was not run with them. The plot shows the
routed block without the supply grid (`python3 scripts/plot_layout.py --odb` on the 6_final.odb of
the CI run of commit 91c54c9).

![Routed dq_ctrl](img/layout_dq_ctrl.png)

## Channel (bench `channel`; channel/channel.sp, a fixed board and package model)

| figure | tt | ss | ff |
|---|---|---|---|
| insertion loss at 2 / 4 / 8 GHz, pad to pad, 45 ohm ports (dB) | 3.285 / 5.130 / 8.652 | - / 5.20 / - | - / 5.07 / - |
| group delay at 4 GHz, pads included (ps) | 136.8 | | |
| Z0, bare board trace / one package (ohm) | 45.59 / 45.52 | | |
| DC resistance, whole channel (ohm) | 1.92 | | |

Controller package, board trace and DRAM package: 20 + 100 + 20 sections of 0.15 mm, each with
three parallel R-L skin branches (R within 2.4 % of rdc*sqrt(1 + f/12.5 MHz) over 0.2..20 GHz) and
three series R-C dielectric branches in the shunt (G within 3.1 % of g1*f). The loss per mm is
several times a real laminate's: the price of 5 dB in 137 ps. The transient pulse response matches
the inverse FFT of the AC transfer function within 0.02 % of the peak (tests/test_channel.py).
![channel loss](img/channel_loss.png)

## ser4 (bench `ser4`; 189 devices)

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors, data changing 30 ps / 300 ps after ck0 | 0 / 0 | 0 / 0 | 0 / 0 |
| latency, ck0 edge opening slot 0 to dout at vdd/2 (ps) | 40.2 | 54.7 | 31.7 |
| jitter p-p on the 125 ps grid, DCD included (ps) | 0.89 | 0.74 | 1.29 |
| dout 20-80 % rise / fall into 3 fF (ps) | 10.6 / 12.4 | 15.8 / 17.4 | 7.7 / 9.5 |
| supply current at 8 Gb/s (uA) | 28.7 | 27.8 | 31.5 |
| idle (en = 0): dout p-p (mV) / supply (uA) | ~0 / 0.10 | ~0 / 0.30 | ~0 / 0.08 |

Retimes d[3:0] on ck270 (75 ps setup and 155 ps hold inside the window 30..300 ps after ck0); d2
and d3 pass a latch open while ck0 & ck90. A scratch scan of the launch time (not a committed
bench) took data starting up to 380 ps at ss and from -110 ps at ff without an error.

## Driver leg, driver and termination (benches `drvleg`, `odt`)

The seven-bit leg (design review X11). Runs: `signoff sim benches/blocks.toml drvleg --corner
tt,ss,ff`, development run of 2026-12-22 (runs/zq7/drvleg1).

| figure | tt | ss | ff |
|---|---|---|---|
| one leg pull-up / pull-down at the tt code 41 / 38 (ohm) | 240.4 / 239.9 | 353.7 / 331.0 | 176.2 / 184.8 |
| code for 240 ohm, pull-up / pull-down | 41 / 38 | 93 / 81 | 13 / 13 |
| codes for 216 and 264 ohm (Ron 36 and 44 ohm), pull-up / pull-down | 53 / 51 and 32 / 28 | 113 / 100 and 78 / 67 | 21 / 22 and 6 / 5 |
| trip codes at rscale 0.8 ; 1.2, pull-up/pull-down | 39/35 ; 43/40 | 86/75 ; 93/81 | 13/12 ; 16/16 |
| pull-up range, code 0..127 (ohm) | 401.9..139.5 | 593.3..201.9 | 292.6..103.7 |
| pull-down range, code 0..127 (ohm) | 372.4..140.0 | 516.1..190.2 | 285.3..109.1 |
| largest step near the corner's own code (%) | 0.97 | 0.62 | 1.42 |
| largest step over every code, pull-up / pull-down (%) | 1.68 / 1.49 | 1.68 / 1.50 | 1.67 / 1.48 |
| whole driver pull-up / pull-down at the tt code (ohm) | 40.06 / 39.98 | 58.95 / 55.16 | 29.36 / 30.81 |

The largest step over every code is the step from code 0 to 1. At the crossed corners (`python3
scripts/crossed.py --bench drvleg`, development run of 2026-12-22) it is 1.70 % at ss 0 C, 1.65 % at
ff 0.665 V 105 C, 1.71 % at ss with fast passives and 1.60 % at ff with slow passives, and the step
at each crossing's own 240 ohm code is 0.69 to 1.28 %. doc/crossed_corners.md still holds the
six-bit leg of its own run. The termination's leakage with en
= 0 and its impedance at the tt code were not rerun on the seven-bit leg; the termination at each
corner's own code is in the model bench's figures.

## Pre-driver and driver at the TX pad (bench `tx`: predrv + drv + pads + channel + odt)

The reworked pre-driver (design review V1). Each corner runs with its own 240-ohm ZQ code, as
calibration would give, and its own slew code from the PVT map (slow 111, typical 001, fast 000 as
vgn[3:1], vgp the same); din comes through the kit's INVx1 and INVx2. Runs: `signoff sim
benches/blocks.toml tx --corner C` on the committed pre-driver, 2026-12-20. At ss the bench's
sweep of the other codes ends before their slow rising edges reach 80 % of the swing, so those
rising slews were not measured (the run is void as a whole for that reason) and only the ss code's
figures are given.

| figure | tt (001) | ss (111) | ff (000) |
|---|---|---|---|
| slew 20-80 % of settled swing, fall / rise (V/ns) | 6.49 / 7.14 | 7.28 / 6.18 | 7.09 / 8.12 |
| non-overlap gap, fall / rise (ps; budget >= 5 at ff, <= 15 at ss) | 21.7 / 16.6 | 28.6 / 22.6 | 18.1 / 9.4 |
| pad DCD (ps; budget 2) | 0.99 | -10.8 | 8.6 |
| din to TX pad (ps) | 107.0 | 131.6 | 91.1 |
| longest dwell between 15 and 85 %, any code (ps) | 12.2 | 9.9 (own code) | 10.8 |
| VOL / VOH at the TX pad (mV) | 242 / 704 | 238 / 668 | 254 / 740 |
| shoot-through charge (fC) | 3.1 | 5.3 | 3.0 |

Fall / rise slews of every code (V/ns), vgn[3:1], vgp following vgn:

| code | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.71 / 6.55 | 6.49 / 7.14 | 6.52 / 7.24 | 7.37 / 7.79 | 6.30 / 6.97 | 7.20 / 7.61 | 7.21 / 7.87 | 8.16 / 8.19 |
| ss | 4.35 / - | 5.21 / - | 5.13 / - | 6.27 / - | 4.94 / - | 6.03 / - | 5.87 / - | 7.28 / 6.18 |
| ff | 7.09 / 8.12 | 7.85 / 8.98 | 8.00 / 8.99 | 8.76 / 9.78 | 7.75 / 8.67 | 8.60 / 9.56 | 8.76 / 9.79 | 9.59 / 10.17 |

Every corner's own code is inside 5.5 to 8.5 V/ns on both edges; the typical code at ff (the
uncompensated driver) rises at 8.98 V/ns, and the model bench's CI runs print both (tables below).
The neighbours of design review R6 hold 5 to 9 V/ns only just: ss at code 001 falls at 5.21 V/ns,
and ff at 001 rises at 8.98 V/ns. The gaps at ss and the DCD at ss and ff are over their budgets
(Design failures, pre-driver rework).

## dqsrx (bench `dqsrx`; 31 devices)

| figure | tt | ss | ff |
|---|---|---|---|
| delay rise / fall (ps; budget <= 40 at ss) | 20.8 / 21.1 | 27.2 / 27.7 | 17.0 / 17.3 |
| DCD (ps; budget <= 2 at ss) | 0.31 | 0.51 | 0.26 |
| bias, inputs static (uA; budget <= 200) | 47.7 | 35.5 | 65.6 |
| en = 0: supply (uA) / out's highest (mV) | 0.003 / 0.006 | 0.048 / 0.051 | 0.001 / 0.005 |
| valid after en rises (ns; budget <= 20) | 3.9 | 6.1 | 2.1 |

## dqsdly (bench `dqsdly`; 388 devices)

Each output loaded with 15 fF, the charge equivalent of 8 slicer clocks and the capture clock. The
figures are from development runs of 2026-12-23 on the gate flop with its clear (run blk_dqsdly,
`signoff sim benches/blocks.toml dqsdly --corner C`). They equal those of the runs of 2026-12-20,
before the clear, to the digits given.

| figure | tt | ss | ff |
|---|---|---|---|
| delay at code 0 (ps) | 261.3 | 388.2 | 186.9 |
| range, code 0 to 255 / LSB (ps) | 418.6 / 1.64 | 715.5 / 2.81 | 238.4 / 0.93 |
| half = 1: range / LSB (ps) | 855.4 / 3.35 | 1477.7 / 5.79 | 487.6 / 1.91 |
| step at the 127 to 128 carry (ps) | 1.26 | 2.99 | 0.48 |
| largest single-bit error (ps) | 8.04 | 12.90 | 4.42 |
| out_f - out_r error over the codes (ps) | 0.91 | 1.66 | 0.41 |
| runts with en toggled asynchronously / after a code change | 0 / 0 | 0 / 0 | 0 / 0 |
| out_r rises without out_f falling, or the reverse, at the gate | 0 | 0 | 0 |
| supply at 4 GHz, code 128 (uA) | 485.8 | 511.0 | 467.9 |
| first pulse after 100 ns quiet: delay (ps) | 467.0 | 741.1 | 306.7 |
| first against eighth pulse, delay / width (ps) | 0.0 / 0.0 | 0.3 / 0.3 | 0.1 / 0.2 |
| first pulse's swing (% of vdd) | 100.5 | 100.7 | 100.6 |

Delay at tt: code 1 262.7, 2 264.2, 4 267.2, 8 272.7, 16 286.4, 32 309.8, 64 358.3, 127 463.5,
128 464.7, 255 679.9 ps. Because the line's delay is convex in load, a code's delay exceeds code 0
plus its bits' single weights, by 9.9 ps at code 127 and 22.9 ps at code 255 (tt). While the gate
is closed, out_r is low and out_f high. Every run found its operating point by gmin stepping, and
most printed "singular matrix" warnings there on the dummy gate load on xf. Every run completed.

### Two runs and a quiet line, on the strobe chain (bench `dqsdly_quiet`)

The rows dqsdly_quiet_* and dqsdly_runs_* are measured on the strobe chain: the bench DQS source
behind 40 ohm, pads, two channel copies, odt at the code nearest 60 ohm (a replica swept over the
128 codes at VDDQ/2), dqsrx, and dqsdly driving the byte's 16 slicers and 16 capture flops. en
follows the logic's read gate: it rises ahead of each run and falls 11 `ck2g` cycles (5.5 ns)
later, with the strobe quiet. A run-in burst of 14 edges is followed 14 `ck2g` cycles later by a
second run of the same edges, and the rows dqsdly_runs_* compare the two. The line is then quiet
for 100 ns while the code goes from 127 to 255 (half = 1) and to 128, and a read burst follows
with an 8-edge preamble, 16 data edges and a 2-edge postamble. Every run starts with the gate
closed, and its first two edges are swallowed at every corner. Bit 0 is sampled by edge 8 - n,
where n is the path from the RX pad in whole UI, and the rows dqsdly_quiet_* compare the first
data-carrying pulse on each phase with the eighth after it. The figures are from development runs
of 2026-12-23 (`signoff sim signoff/coolant_dq.toml dqsdly_quiet --corner C`, runs
quiet_fixed2tt and quiet_fixed2).

| figure | tt | ss | ff |
|---|---|---|---|
| termination code (ohm at VDDQ/2) | 41 (60.10) | 93 (60.16) | 13 (60.10) |
| two runs: out_r pulses, run-in / second run | 6 / 6 | 6 / 6 | 6 / 6 |
| two runs: first out_r pulse after the run's first source edge, run-in / second run (ps) | 885.61 / 885.60 | 1167.65 / 1167.60 | 718.87 / 718.85 |
| two runs: largest difference of the first out_r or out_f pulse (ps; row <= 2) | 0.05 | 0.05 | 0.02 |
| path from the RX pad at code 128 (UI) / n | 3.875 / 3 | 6.124 / 6 | 2.551 / 2 |
| edge that samples bit 0 (first out_r, out_f pulses through the gate: 2, 3) | 5 | 2 | 6 |
| first data-carrying out_r pulse: delay from the RX pad (ps) | 484.4 | 766.4 | 318.7 |
| delay error against the eighth from the bench source (ps; row <= 2) | 2.21 | 4.83 | 1.95 |
| width error against the eighth (ps; row <= 2) | 4.93 | 8.33 | 3.58 |
| of the width error, on the worse phase: RX pad, dqsrx, dqsdly (ps) | -4.21, -0.72, -0.01 | -6.47, -1.33, -0.53 | -3.11, -0.44, -0.02 |
| of the delay error, from the RX pad's crossing on (ps) | 0.31 | 1.07 | 0.26 |
| swing (% of vdd; row >= 90) | 101.8 | 101.2 | 101.9 |
| largest output glitch in the gap, the gate's close included (mV; row <= 50) | 0.080 | 0.097 | 0.099 |
| first pulse through the gate: delay error from the bench source / width error (ps) | 4.44 / 7.61 | 4.83 / 8.33 | 4.11 / 7.10 |
| CPU (s) | 258 | 222 | 227 |

The runs rows, the swing and the glitch rows are met at every corner, the delay row at ff only
and the width row at none. On the gate as first drawn, which took en only on a falling strobe
edge, the second run at tt passed 7 out_r pulses, the first 644.7 ps after its first source edge
(preamble edge 0), a strobe period earlier than the run-in's (run quiet_drawn). The delay is taken
from the bench source, because DQ is launched on time. Most of the width error is in the RX pad's
own pulse, which the channel copy has not settled two to six edges after 100 ns at one level: its
rising crossing comes late and its falling crossing early against the source. dqsrx and dqsdly
together add 0.5 to 1.9 ps. Each phase's 8 capture flops are one kit flop times 8, the replica's
code sweep is a deck of its own, and the steps are 1 ps only over the read burst's two windows
whose pulses the rows compare (2 ps over the rest of the three runs).

## slicer (bench `slicer`; 25 devices)

A 160-fin lvt input pair on an 8-fin tail as a clocked preamplifier, and a latch started by its
outputs through 24-fin PMOS inputs, in nmos_lvt and pmos_lvt only (design review W11). Runs of
2026-12-21: `signoff sim benches/blocks.toml slicer --corner C`, with the clock from dqsdly's out_r
at code 32 under the phase's load (7 slicers and 8 kit flops) and a kit flop's D pin on q, and
`signoff sim signoff/coolant_dq.toml slicer_mc --corner C`.

| figure | tt | ss | ff |
|---|---|---|---|
| clk to q, 10 mV (ps; budget <= 35 at ss) | 25.4 | 33.9 | 20.1 |
| clk to q, 50 / 200 mV (ps) | 22.4 / 23.6 | 30.8 / 32.7 | 17.5 / 18.0 |
| wrong decisions | 0 | 0 | 0 |
| kick charge on inn, peak-to-peak over a period (fC) | 3.62 | 3.23 | 4.18 |
| charge into the clock pin over a rising edge, over vdd (fF) | 0.78 | 0.67 | 0.93 |
| supply at 4 GHz (uA) | 52.4 | 48.3 | 60.8 |
| offset over 40 delvtrand seeds, 3-sigma (mV; limit <= 15) | 11.27 | 11.76 | 11.02 |
| offset sigma / mean (mV) | 3.63 / 0.39 | 3.78 / 0.43 | 3.55 / 0.36 |
| aperture width / centre after the clock (ps; budget 8 with setup) | 9.17 / 7.63 | 10.83 / 9.20 | 8.33 / 6.43 |
| VREF kick by 8 slicers deciding alike, data-dependent / peak from rest (mV; budget 5) | -0.64 / 3.12 | -0.53 / 3.71 | -0.77 / 4.04 |

The aperture and VREF kick rows come from development runs of `python3 benches/model.py --only
slicer,vref` at each corner (the model bench's slicer and VREF steps, on its own netlist of a
`signoff sim` run folder). The aperture misses its budget at every corner (pending slicer-aperture).
The kick row's tt figure came from a run with a 10 Gohm node shunt, which the VREF deck now keeps
(3.05 / 4.47 / 4.04 mV in the model bench of the CI run of commit a2c64e1). The clock charge is now taken at the
slicer's own clock pin, through a 0 V source between out_r and the pin. It is 0.67 to 0.93 fF
against the StrongARM's 1.05 to 1.39 fF (measured from an ideal clock source, which gives 0.69 fF
for the new slicer at ss), so each of dqsdly's outputs carries about 3 to 4 fF less with its 8
slicers, and the strobe table shortens when the model bench next measures it. The rvt/slvt StrongARM
before it, with an ideal 20 ps clock and 1 fF on q, read 23.6 / 31.3 / 18.7 ps of clk-to-q at 10 mV,
12.38 / 13.41 / 11.96 mV of offset and 3.76 / 3.41 / 4.27 fC of kick charge.

## vrefdac (bench `vrefdac`; 265 devices)

Resistor string (9.7 kohm) with a row/column select: each of the 64 taps has one transmission gate
onto its row node, gated straight by its column line; 8 row gates join the rows to vref; two
break-before-make 3-to-8 decoders; 2.6 pF of decoupling. Runs: `signoff sim benches/blocks.toml
vrefdac --corner C`, 2026-12-20, with the resized slicer and the strobe path's idle state (clk_r
low, clk_f high as dqsdly's out_f rests with its gate closed), so the first strobe edge puts 8
slicers into evaluation and 8 into precharge.

| figure | tt | ss | ff |
|---|---|---|---|
| vref at code 0 / 32 / 63 (mV) | 349.98 / 492.21 / 629.99 | 333.26 / 468.04 / 598.24 | 367.48 / 516.82 / 661.49 |
| step (mV; budget <= 5) | 4.44 | 4.21 | 4.67 |
| code nearest 0.50 V (its level, mV) | 34 (501.10) | 40 (501.71) | 28 (498.15) |
| supply (uA; budget <= 100) | 71.71 | 57.12 | 94.10 |
| settling, code 0 to 63, to 1 mV (ns; budget <= 20) | 16.02 | 22.58 (miss) | 10.80 |
| settling, one step, to 1 mV (ns) | 10.01 | 12.05 | 7.79 |
| 16 slicers deciding alike: VREF excursion (mV; budget <= 5) | 3.25 | 2.81 | 4.60 |
| vref / supply with en = 0 (mV / uA) | 699.95 / 0.035 | 664.80 / 0.305 | 734.95 / 0.032 |

A scratch sweep of all 64 codes (not a committed bench) found them monotonic: steps 4.437..4.447 mV
at tt (largest INL 0.008 mV), 3.84..4.30 mV at ss (INL 0.44 mV, off-gate leakage at 105 C).

With 2.3 pF of decoupling the same bench gave 20.22 ns of full-scale settling at ss and a 5.16 mV
kick at ff, both over budget, so 2.6 pF stays.

At the crossed corners (`make crossed` of 2026-12-20, doc/crossed_corners.md) full-scale settling
misses at ss 0 C (22.36 ns) and at ff with slow passives (22.26 ns). The byte kick is 4.65 mV at most
(ff 105 C 0.665 V), and the slicer's clk-to-q at 10 mV is 29.7 ps at most (ss with fast passives).

## zqcal (bench `zqcal`; 82 devices and two drvleg replicas)

Runs: `signoff sim benches/blocks.toml zqcal --corner C`, 2026-12-20, with the stated comparator
offset of 8 mV as a bench source behind the input crossing. Trip codes are straight / swapped; the
pull-down is searched against the second replica's pull-up at the rounded mean of the pull-up trips.

| figure | tt | ss | ff |
|---|---|---|---|
| pull-up trips | 28 / 23 | 61 / 53 | 10 / 7 |
| pull-down trips (against pull-up code) | 25 / 29 (26) | 53 / 60 (57) | 8 / 11 (9) |
| pull-up ; pull-down trips at rscale 0.8 | 27/22 ; 24/28 | 57/50 ; 51/56 | 10/7 ; 8/11 |
| pull-up ; pull-down trips at rscale 1.2 | 30/25 ; 27/32 | 61/53 ; 53/60 | 12/9 ; 11/14 |
| smallest margin of any trip to code 0 / 63 (LSB) | 22 / 31 | 50 / 2 | 7 / 49 |
| reference error against VDDQ/2 (mV) | -0.009 | -0.082 | +0.033 |
| comparator supply, enabled / idle (uA) | 85.9 / 0.11 | 69.0 / 0.83 | 115.4 / 0.08 |
| reference with en = 0, settling start (V) | 0.419 | 0.619 | 0.268 |
| reference settling after en, within 0.1 mV (ns) | 199 | 347 | 135 |

On the seven-bit trim the bench's whole search (code 127 probed first, then seven probes) gave the
trips of the model bench at every corner (`signoff sim benches/blocks.toml zqcal --corner
tt,ss,ff`, development run of 2026-12-22, runs/zq7/zqcal_blk); the table above is of the six-bit
trim.

| figure (seven bits) | tt | ss | ff |
|---|---|---|---|
| pull-up trips | 46 / 38 | 101 / 87 | 16 / 11 |
| pull-down trips (against pull-up code) | 36 / 42 (42) | 78 / 88 (94) | 12 / 16 (14) |
| pull-up ; pull-down trips at rscale 0.8 | 43/36 ; 35/40 | 93/81 ; 72/80 | 16/11 ; 12/16 |
| pull-up ; pull-down trips at rscale 1.2 | 48/40 ; 38/45 | 101/87 ; 78/88 | 20/14 ; 15/20 |
| smallest margin of any trip to code 0 / 127 (LSB) | 35 / 79 | 72 / 26 | 11 / 107 |

The stated offset is bounded by the zqcal_mc bench: 50 fixed seeds, each drawing delvtrand with a
sigma of sigvt1/sqrt(nfin) on the 34 comparator devices, and the offset found from clocked decisions
of the whole block at the 240 ohm code (runs of `signoff sim signoff/coolant_dq.toml zqcal_mc`).

| figure (mV) | tt | ss | ff |
|---|---|---|---|
| offset, 3 sigma (row zqcal_offset_3sigma, at most 8) | 6.18 | 6.63 | 6.03 |
| offset mean / sigma | 0.12 / 2.06 | 0.09 / 2.21 | 0.12 / 2.01 |
| worst seed (offset) | 17 (5.89) | 17 (5.89) | 17 (5.81) |

On the seven-bit trim zqcal_mc gave 6.18 mV at tt (3 sigma; mean 0.12, sigma 2.06, trip code 41; development run of 2026-12-22, runs/zq7/zqcal_mc); ss and ff were not rerun.

The settling is measured from the operating point with en = 0, where leakage holds the reference,
with the comparator clock stopped as the ZQ FSM keeps it. The FSM waits 260 cycles (0.52 us) after
zq_en before its first probe.

## pvtdet_p and pvtdet_n (bench `pvtdet`; 44 and 46 devices)

Codes are 2*code1 + code0 (0 slow, 1 typical, 3 fast); the margin is the smaller distance of the two
taps from the sample instant, in % of the tap's delay. A tap that the launch does not reach within
the period (the reset clears the launch first) reads as not arrived and enters the margin at the end
of the period. Runs: `signoff sim benches/blocks.toml pvtdet --corner tt,ss,ff --out build/pvt1`,
2026-12-21, at the bench's 1 ps step, on the bench before its 20 ps boundary allowance (a tap that
close to the sample may read either way), which no tap of these runs comes near. The model bench runs the deck to its first measured launch at a
4 ps step, which moves the margins by up to 3 points. The model table above is from the first
cut's lines (14.8 / 15.1, 19.8 / 18.1 and 12.1 / 10.6 %). On the new lines the model bench's pvt
step gives 16.4 / 15.5, 22.1 / 20.0 and 12.2 / 10.9 % at tt, ss and ff, with the same codes
(development runs `python3 benches/model.py --only pvt --out build/model_pvt_C` on the netlist of
build/pvt1, 2026-12-21, 39 to 45 CPU-s each).

| figure | tt | ss | ff |
|---|---|---|---|
| codes P / N | 1 / 1 | 0 / 0 | 3 / 3 |
| P short / long tap after the launch, sample instant (ps) | 843.5 / 1192.1, 1010.4 | 1295.0 / 1838.6, 1014.3 | 619.2 / 877.0, 1008.3 |
| N short / long tap after the launch, sample instant (ps) | 860.1 / 1177.7, 1010.5 | 1259.4 / 1730.7, 1014.3 | 645.9 / 886.1, 1008.3 |
| margin to a code boundary, P / N (% of delay) | 15.2 / 14.2 | 21.7 / 19.5 | 15.0 / 13.8 |
| supply at 500 MHz / idle (uA) | 38.3 / 0.04 | 38.2 / 0.58 | 42.1 / 0.02 |
| past the slow end (detectors at 0.45 V): codes P / N | 0 / 0 | 0 / 0 | 0 / 0 |

The first cut's lines gave margins of 13.8 / 13.8, 19.4 / 17.6 and 14.8 / 13.8 % and idle currents
of 0.10, 0.62 and 0.07 uA at tt, ss and ff (runs of 2026-12-20). With the detectors at 0.45 V the
short taps are reached 1439 (P) and 1417 ps (N) after the launch at ff, after the sample, and not
within the period at tt and ss. The first cut's lines read ncode 10 at tt there (Design failures,
PVT detectors).

Beyond the locked corners the same bench ran at three more points, each a corner of a configuration
under build/ that includes benches/blocks.toml: ss with every wire load doubled (wload 0.3 fF),
ss models at 0.665 V 0 C, and ff models at 0.735 V 105 C. Runs: `signoff sim build/pvt_w2.toml
pvtdet --corner ss_w2,ff_hot,ss_cold --out build/pvt_w2`, 2026-12-21, on the bench before its
boundary allowance, and ff 0.735 V 105 C again on the final bench (`--corner ff_hot --out
build/pvt_ffhot`, the figures below). The first ff 0.735 V 105 C run flagged the N code against its
long tap, which arrived 3.4 ps before the sample instant and was not taken by the flop.

| point | codes P / N | short / long tap, P (ps) | short / long tap, N (ps) | sample (ps) | margin P / N (%) |
|---|---|---|---|---|---|
| ss, every wire load doubled | 0 / 0 | 1855.0 / not reached | 1802.9 / not reached | 1017.8 | 45.1 / 43.5 |
| ss models, 0.665 V 0 C | 0 / 0 | 1113.4 / 1578.5 | 1125.1 / 1544.6 | 1013.1 | 9.0 / 10.0 |
| ff models, 0.735 V 105 C | 1 / 1 | 727.0 / 1027.5 | 732.9 / 1005.7 | 1009.1 / 1009.0 | 1.8 / 0.3 |

With every wire load doubled at ss both long taps are cleared before the launch reaches them, and
the short taps arrive 837 and 785 ps after the sample. At ff 0.735 V 105 C the long taps
sit at the sample (P 1.8 %, N 0.3 % of their delay), and both detectors read 01, the typical code
(pending pvtdet-passive-spread; there is no temperature inversion, so ff at 0 C stays the fast
extreme).
