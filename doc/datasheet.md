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
| routed logic | none yet | comes with the flow |
| analog layout | none | no analog block is drawn on ASAP7 |

ASAP7 is a predictive kit, so no analog block of coolant-dq is drawn and none is extracted: there
is no GDS, no extracted netlist and no layout plot of them. The layout step is a stand-in. drvleg,
whose wires carry the pad current and the largest gate loads, has twice the estimated wire load on
every local net (`2*wload*cscale`), standing for the drawn and extracted leg. Every other block
keeps the estimate of one wire load a net (wload, 0.15 fF at every corner, scaled by cscale).

## Model bench and lane by corner (CI run of commit dcb71db)

Bench `model`

| figure | tt | ss | ff |
|---|---|---|---|
| ZQ trip codes, pull-up straight / swapped | 28 / 23 | 61 / 53 | 10 / 7 |
| ZQ trip codes, pull-down straight / swapped | 25 / 29 | 53 / 60 | 8 / 11 |
| ZQ codes the logic loaded, pull-up / pull-down | 26 / 27 | 57 / 57 | 9 / 10 |
| driver pull-up / pull-down impedance at VDDQ/2 (ohm) | 39.49 / 39.31 | 39.81 / 39.55 | 39.17 / 38.64 |
| termination at VDDQ/2 (ohm) | 59.23 | 59.72 | 58.75 |
| PVT detector codes P / N (0 slow, 1 typical, 3 fast) | 1 / 1 | 0 / 0 | 3 / 3 |
| detector margin to a code boundary, P / N (% of delay) | 14.0 / 14.1 | 19.4 / 17.7 | 14.2 / 13.1 |
| slew code the logic loaded, vgn / vgp (segment 3..1) | 001 / 001 | 111 / 111 | 000 / 000 |
| TX-pad slew rise / fall, logic's code (V/ns) | 7.35 / 6.20 | 6.29 / 6.61 | 8.45 / 7.14 |
| TX-pad slew rise / fall, typical code (V/ns) | 7.35 / 6.20 | 5.35 / 4.95 | 9.38 / 7.84 |
| slicer clk-to-q at 10 mV (ps) | 17.9 | 24.7 | 13.4 |
| slicer aperture width / centre (ps) | 1.25 / 1.30 | 1.67 / -0.15 | 2.09 / -1.01 |
| VREF at code 0 / 63 (mV) | 350.0 / 630.0 | 333.3 / 598.2 | 367.5 / 661.5 |
| VREF kick by the byte's decisions, data-dependent / peak (mV) | -0.14 / 2.50 | -0.12 / 1.78 | -0.16 / 3.77 |
| DQS channel copy, source to RX pad (ps) | 149.8 | 151.5 | 147.9 |
| DQS pad to clk_r at strobe code 0 / 255 (ps) | 215.1 / 639.2 | not printed | 155.5 / 400.0 |
| strobe table: additivity error at 255 / out_f - out_r error (ps) | 8.8 / -2.6 | not printed | 8.0 / -2.2 |
| VREF / strobe codes the logic trained | 40 / 76 | 38 / 23 | 42 / 32 |
| model eye at the RX pad: height (mV) / width (UI) | 216.2 / 0.802 | 204.7 / 0.764 | 232.8 / 0.804 |
| model strobe to eye centre (ps) | 6.6 | 4.7 | 0.7 |
| model energy at 8.0 Gb/s, estimate (pJ/bit) | 0.457 | 0.413 | 0.510 |
| CPU of the model steps (s) | 1098 | 1189 | 1224 |

Bench `lane`

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 |
| RX-pad eye height (mV) / width at the trained VREF (UI) | 210.1 / 0.723 | 184.5 / 0.637 | 234.4 / 0.767 |
| trained VREF at the slicers (mV) | 527.7 | 493.3 | 563.4 |
| strobe to eye centre, lane / model (ps) | -4.5 / 6.6 | -5.8 / 4.7 | -11.3 / 0.7 |
| sample margin, time (ps) / voltage with the stated offset (mV) | 40.7 / 73.2 | 34.0 / 62.5 | 36.7 / 59.2 |
| model eye error: worst / height / width / centre (%) | 12.3 / 2.9 / 10.9 / 12.3 | 20.0 / 10.9 / 20.0 / 13.2 | 12.5 / 0.7 / 4.8 / 12.5 |
| energy at 8.0 Gb/s, termination included (pJ/bit) | 0.451 | 0.414 | 0.497 |
| energy split: TX / termination / slicers / DQS and VREF share (pJ/bit) | 0.047 / 0.314 / 0.003 / 0.086 | 0.042 / 0.293 / 0.002 / 0.077 | 0.058 / 0.341 / 0.003 / 0.095 |
| 1010 duty cycle at the RX pad (%) | 56.6 | 50.3 | 59.4 |
| ck0 to TX pad (ps) | 143.5 | 184.6 | 120.7 |
| CPU of the transistor lane (s) | 1190 | 1051 | 1227 |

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

| figure | tt | ss | ff |
|---|---|---|---|
| one leg pull-up / pull-down at the tt code 25 / 26 (ohm) | 240.6 / 238.9 | 352.8 / 329.1 | 176.3 / 183.9 |
| code for 240 ohm, pull-up / pull-down | 25 / 26 | 57 / 56 | 8 / 8 |
| trip codes at rscale 0.8 ; 1.2, pull-up/pull-down | 23/24 ; 26/27 | 52/51 ; 56/55 | 8/7 ; 9/10 |
| pull-up range, code 0..63 (ohm) | 401.8..155.9 | 592.7..226.0 | 292.6..115.4 |
| pull-down range, code 0..63 (ohm) | 364.6..165.4 | 505.2..225.8 | 279.3..128.2 |
| largest step near the corner's own code (%) | 1.63 | 1.00 | 2.39 (> 1.75) |
| whole driver pull-up / pull-down at the tt code (ohm) | 40.09 / 39.81 | 58.8 / 54.8 | 29.4 / 30.7 |
| termination at the tt code (ohm) | 60.14 | 88.2 | 44.1 |
| termination off (en = 0): leakage (uA) | 0.043 | 0.91 | 0.014 |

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

## dqsdly (bench `dqsdly`; 304 devices)

Each output loaded with 15 fF, the charge equivalent of 8 slicer clocks and the capture clock.

| figure | tt | ss | ff |
|---|---|---|---|
| delay at code 0 (ps) | 191.6 | bench fails | 135.7 |
| range, code 0 to 255 / LSB (ps) | 423.9 / 1.66 | bench fails | 244.6 / 0.96 |
| half = 1: range / LSB (ps) | 862.4 / 3.38 | bench fails | 493.6 / 1.94 |
| step at the 127 to 128 carry (ps) | 1.56 | bench fails | 0.84 |
| largest single-bit error (ps) | 2.36 | bench fails | 2.12 |
| out_f - out_r error over the codes (ps) | 1.21 | bench fails | 0.50 |
| runts with en toggled asynchronously | 0 | bench fails | 0 |
| supply at 4 GHz, code 128 (uA) | 429.5 | bench fails | 409.1 |

Delay at tt: code 1 193.2, 2 194.8, 4 198.0, 8 204.3, 16 216.8, 32 242.6, 64 295.7, 127 402.8,
128 404.3, 255 615.6 ps. At ss the bench loses pulses after its quiet gaps (plates of off switches
leak at 105 C); codes 1 to 64 measured 288.4..466.0 ps there, about 2.8 ps a step, before it failed.

## slicer (bench `slicer`; 23 devices)

| figure | tt | ss | ff |
|---|---|---|---|
| clk to q, 10 mV (ps; budget <= 35 at ss) | 17.9 | 24.7 | 13.4 |
| clk to q, 50 / 200 mV (ps) | 15.8 / 15.4 | 21.6 / 20.8 | 11.8 / 11.8 |
| wrong decisions | 0 | 0 | 0 |
| kick charge on inn, peak-to-peak over a period (fC) | 1.03 | 0.93 | 1.17 |
| clk input capacitance (fF) | 1.61 | 1.43 | 1.90 |
| supply at 4 GHz (uA) | 17.1 | 16.4 | 19.2 |

## vrefdac (bench `vrefdac`; 265 devices)

Resistor string (9.7 kohm) with a row/column select: each of the 64 taps has one transmission gate
onto its row node, gated straight by its column line; 8 row gates join the rows to vref; two
break-before-make 3-to-8 decoders; 2.6 pF of decoupling. Columns from `signoff sim ... vrefdac
--corner C`.

| figure | tt | ss | ff |
|---|---|---|---|
| vref at code 0 / 32 / 63 (mV) | 349.98 / 492.21 / 629.99 | 333.26 / 468.04 / 598.24 | 367.48 / 516.82 / 661.49 |
| step (mV; budget <= 5) | 4.44 | 4.21 | 4.67 |
| code nearest 0.50 V (its level, mV) | 34 (501.10) | 40 (501.71) | 28 (498.15) |
| supply (uA; budget <= 100) | 71.71 | 57.12 | 94.10 |
| settling, code 0 to 63, to 1 mV (ns; budget <= 20) | 15.66 | 22.22 (miss) | 10.43 |
| settling, one step, to 1 mV (ns) | 9.79 | 11.85 | 7.56 |
| 16 slicers deciding alike: VREF excursion (mV; budget <= 5) | 3.83 | 2.90 | 5.23 (miss) |
| vref / supply with en = 0 (mV / uA) | 699.95 / 0.035 | 664.80 / 0.305 | 734.95 / 0.032 |

A scratch sweep of all 64 codes (not a committed bench) found them monotonic: steps 4.437..4.447 mV
at tt (largest INL 0.008 mV), 3.84..4.30 mV at ss (INL 0.44 mV, off-gate leakage at 105 C).

## zqcal (bench `zqcal`; 82 devices and two drvleg replicas)

Runs: `signoff sim benches/blocks.toml zqcal --corner C`, 2026-12-20, with the stated comparator
offset of 8 mV as a bench source behind the input crossing. Trip codes are straight / swapped; the
pull-down is searched against the second replica's pull-up at the rounded mean of the pull-up trips.

| figure | tt | ss | ff |
|---|---|---|---|
| pull-up trips | 28 / 23 | 61 / 53 | 10 / 7 |
| pull-down trips (against pull-up code) | 25 / 29 (26) | 53 / 60 (57) | 8 / 11 (9) |
| pull-up ; pull-down trips at rscale 0.8 | 27/22 ; 24/28 | 57/50 ; 51/57 | 10/7 ; 8/11 |
| pull-up ; pull-down trips at rscale 1.2 | 30/25 ; 27/32 | 61/53 ; 53/60 | 12/9 ; 11/14 |
| smallest margin of any trip to code 0 / 63 (LSB) | 22 / 31 | 50 / 2 | 7 / 49 |
| reference error against VDDQ/2 (mV) | -0.009 | -0.082 | +0.033 |
| comparator supply, enabled / idle (uA) | 71.6 / 0.10 | 55.7 / 0.72 | 97.6 / 0.07 |

The stated offset is bounded by the zqcal_mc bench: 50 fixed seeds, each drawing delvtrand with a
sigma of sigvt1/sqrt(nfin) on the 34 comparator devices, and the offset found from clocked decisions
of the whole block at the 240 ohm code (runs of `signoff sim signoff/coolant_dq.toml zqcal_mc`).

| figure (mV) | tt | ss | ff |
|---|---|---|---|
| offset, 3 sigma (row zqcal_offset_3sigma, at most 8) | 6.97 | 7.96 | 6.81 |
| offset mean / sigma | 0.18 / 2.32 | 0.15 / 2.65 | 0.21 / 2.27 |
| worst seed (offset) | 5 (6.09) | 5 (6.90) | 17 (5.89) |

After en rises the reference needs about 0.4 us to settle within 0.1 mV at
ss (a scratch run), so the ZQ FSM's first decision must wait that long.

## pvtdet_p and pvtdet_n (bench `pvtdet`; 45 and 47 devices)

Codes are 2*code1 + code0 (0 slow, 1 typical, 3 fast); the margin is the smaller distance of the two
taps from the sample instant, in % of the tap's delay. Runs: the model bench's pvtdet step in the CI
run (codes and margins, tables above) and `signoff sim benches/blocks.toml pvtdet --corner tt`,
2026-12-20 (currents).

| figure | tt | ss | ff |
|---|---|---|---|
| P short / long tap after the launch, sample instant (ps) | 834.7 / 1172.7, 1010.6 | | |
| N short / long tap after the launch, sample instant (ps) | 843.0 / 1172.1, 1010.5 | | |
| supply at 500 MHz / idle (uA) | 37.8 / 0.10 | | |
