# coolant-dq

coolant-dq is a DDR5-style DQ/DQS data slice for the DRAM interface of a memory controller: 8.0 Gb/s
per pin with a 4.0 Gb/s half-speed mode and an idle state that keeps its codes, on the
predictive ASAP7 low-threshold FinFET kit at VDD = VDDQ = 0.7 V, 0 to 105 C. Its technique is
PVT-compensated slew control: P and N PVT detector codes set the turn-on and release sequence of
three compensating segments of a 40 ohm pseudo-open-drain driver, ZQ alone sets impedance, and a
transistor non-overlap pre-driver stops shoot-through. The circuits are hand-written SPICE for
ngspice, the logic is SystemVerilog, and the bit-by-bit byte-lane model is Python.

The logic calibrates ZQ, encodes the detector codes and trains VREF and the strobe delay on the
model, whose parameters come from transistor block runs at the same corner; the transistor lane
then carries PRBS7 through the channel on the codes that the logic found.

## Block diagram

```
 dq_ctrl (rtl/, 500 MHz clk from ck2g)                        bench: ZQ 240 ohm, 2 GHz quadrature clocks
 16:8:4 gearbox --d[3:0]--> ser4 --> predrv --> drv (6 x drvleg) --> pad ==channel==> pad --+--> slicer_r --> rx_r
   PVT encoder --vgp/vgn[3:1]----------^             ^ zpu/zpd              odt (60 ohm) -+ +--> slicer_f --> rx_f
   ZQ FSM <--cmp-- zqcal (replica legs, comparator)                        vrefdac --> VREF (trained)
   pvtdet_p / pvtdet_n --pcode/ncode--> synchroniser, majority of 8             ^ clk_r / clk_f
   VREF and strobe centring, PRBS7, registers, mode control, idle and resume    |
 bench DQS source (40 ohm) ==two channel copies==> pads + odt --> dqsrx --> dqsdly (trained code)
 the byte's 14 other slicers load VREF and the strobe (two 7-fold copies on a replay of the model's pad)
```

Blocks, one subcircuit a file in `blocks/`: ser4 (quarter-rate 4:1 serialiser), predrv (non-overlap
pre-driver with the slew-code sequencing), drvleg (one 240 ohm leg with 7-bit ZQ trim), drv (six
legs in four segments, 2/1/1/2), pad (200 fF), odt (four pull-up legs, 60 ohm), dqsrx (differential
strobe receiver), dqsdly (8-bit switched-load strobe delay with glitch-free enable), slicer
(StrongARM with an SR latch), vrefdac (64-step VREF), pvtdet_p and pvtdet_n (PVT detectors), zqcal
(replica legs and comparator). The channel (`channel/channel.sp`) is the project's own RLGC ladder
with skin and dielectric loss. Design notes are in doc/blocks.md (circuits), doc/logic.md (the
logic) and doc/model.md (the model).

## Results

The table is written by scripts/results_table.py from the sign-off's own table of the CI run of
commit b707dd2 (`bash .ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-23). That
run passed and ended SIGNOFF OPEN: every row it failed stands on signoff/pending. It took 38.3
minutes wall and 180 CPU-minutes on 8 cores: the tests 167 s, the specification's benches 25.5
minutes and the four planted faults 10.0 minutes. By bench, in CPU-seconds: the lane 1,105 /
1,156 / 1,165 at tt / ss / ff (the model steps 410 / 444 / 451, then the transient 695 / 712 /
714; at ss the 100 ps run-in failed in 9 s and the 50 ps retry ran), the model 649 / 633 / 736,
the flow 2,231 on two threads, dqsdly_quiet 206 / 196 / 188, slicer_mc 163 / 125 / 178, zqcal_mc
78 / 68 / 81, flow_place 203, the logic 274, and the faults 197 (flow_place), 105 (logic), 596
(the model at tt) and the ser4 runs. The ser4 and channel decks print no CPU. "Not measured" rows
wait for parts not built yet, and each row not met stands on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Status | Run |
|---|---|---|---|---|---|---|
| PRBS7 errors at 8.0 Gb/s through the channel, typical corner | at most 0 | 0 | bits | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| PRBS7 errors at 8.0 Gb/s through the channel, with the logic's codes | at most 0 | 0 | bits | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| PRBS7 bits compared after settling | at least 127 | 143 | bits | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| Receive-pad eye height, slow corner | at least 70 | 195.63 | mV | ss | met on the schematic | CI run of commit b707dd2, bench lane |
| Receive-pad eye width, slow corner | at least 0.5 | 0.75365 | UI | ss | met on the schematic | CI run of commit b707dd2, bench lane |
| Energy at 8.0 Gb/s, termination included | at most 1.3 | 0.47085 | pJ/bit | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| Bit-by-bit model eye against the transistor lane: worst of height, width and centre position, each as % of the transistor eye's height or width | at most 20 | 11.844 | % | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| Driver pull-up impedance after ZQ calibration, at VDDQ/2 | at least 36, at most 44 | 39.532 | Ohm | ff | met on the schematic | CI run of commit b707dd2, bench model |
| Driver pull-down impedance after ZQ calibration, at VDDQ/2 | at least 36, at most 44 | 39.411 | Ohm | ff | met on the schematic | CI run of commit b707dd2, bench model |
| Receive termination to VDDQ after ZQ calibration, at VDDQ/2 | at least 54, at most 66 | 59.3 | Ohm | ff | met on the schematic | CI run of commit b707dd2, bench model |
| Transmit-pad slew, 20-80% of settled swing, rising, PVT codes applied | at least 5, at most 9 | 6.0457 | V/ns | ss | met on the schematic | CI run of commit b707dd2, bench model |
| Transmit-pad slew, 20-80% of settled swing, falling, PVT codes applied | at least 5, at most 9 | 7.4445 | V/ns | ff | met on the schematic | CI run of commit b707dd2, bench model |
| Energy at 4.0 Gb/s (model from transistor block energies) | at most 1.8 | 0.83662 | pJ/bit | tt | met on the schematic | CI run of commit b707dd2, bench model |
| Idle power of the byte slice, summed from transistor block benches | at most 0.4 | 0.32081 | mW | tt | met on the schematic | CI run of commit b707dd2, bench model |
| Idle exit to error-free PRBS (model) | at most 100 | 92 | ns | ss | met on the schematic | CI run of commit b707dd2, bench model |
| Trained codes changed across idle and resume (model) | at most 0 | 0 | codes | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| Training runs started by resume (model) | at most 0 | 0 | runs | tt | met on the schematic | CI run of commit b707dd2, bench model |
| Slicer offset, 3 sigma of a fixed-seed delvtrand loop; bounds the stated 15 mV | at most 15 | 11.76 | mV | ss | met on the schematic | CI run of commit b707dd2, bench slicer_mc |
| Channel insertion loss at 4 GHz, pad to pad | at least 5, at most 5.25 | 5.13 | dB | tt | met on the schematic | CI run of commit b707dd2, bench channel |
| Self-checking logic bench around the model: failed cases | at most 0 | 0 | cases | RTL | met | CI run of commit b707dd2, bench logic |
| Self-checking logic bench around the model: cases run | at least 6 | 28 | cases | RTL | met | CI run of commit b707dd2, bench logic |
| Output bits unknown after reset (Icarus) | at most 0 | 0 | bits | RTL | met | CI run of commit b707dd2, bench logic |
| Routed logic: DRC violations after detailed routing | at most 0 | 0 | violations | routed layout | met | CI run of commit b707dd2, bench flow |
| Worst setup slack, slow corner, 5% derate | at least 0 | 11 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Worst hold slack, slow corner, 5% derate | at least 0 | 28.71 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Worst setup slack, fast corner, 5% derate | at least 0 | 63.4 | ps | fast | met | CI run of commit b707dd2, bench flow |
| Worst hold slack, fast corner, 5% derate | at least 0 | 20.3 | ps | fast | met | CI run of commit b707dd2, bench flow |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | slow and fast | met | CI run of commit b707dd2, bench flow |
| Duty cycle of a 1010 pattern at the receive pad | at least 48, at most 52 | 60.637 | % | ff | missed on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Energy at 8.0 Gb/s, stretch | at most 1 | 0.47085 | pJ/bit | tt | met on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Receive-pad eye height at every corner | at least 70 | 195.63 | mV | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Receive-pad eye width at every corner | at least 0.5 | 0.75365 | UI | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Transmit-pad slew, rising, with the typical corner's code at every corner (uncompensated) | at least 5, at most 9 | 5.1344 | V/ns | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench model |
| Transmit-pad slew, falling, with the typical corner's code at every corner (uncompensated) | at least 5, at most 9 | 5.2466 | V/ns | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench model |
| Trained sampling instant to the nearer edge of the transistor eye (0.1 UI) | at least 12.5 | 25.319 | ps | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Trained VREF, with the stated slicer offset, to the nearer edge of the transistor eye | at least 10 | 53.125 | mV | ss | met on the schematic (stretch) | CI run of commit b707dd2, bench lane |
| Latest d[3:0] arrival at the logic's pins after the ck0 edge that launches it, slow corner (ser4 takes d until 300 ps) | at most 300 | 231.48 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Earliest d[3:0] arrival at the logic's pins after the ck0 edge that launches it, fast corner (ser4 holds d until 30 ps) | at least 30 | 90.03 | ps | fast | met | CI run of commit b707dd2, bench flow |
| Setup slack of rx_r and rx_f into their capture flops, slicer clock-to-q at ss as the input delay, slow corner | at least 0 | 57.61 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Hold slack of rx_r and rx_f into their capture flops, slicer clock-to-q at ff as the input delay, fast corner | at least 0 | 21.64 | ps | fast | met | CI run of commit b707dd2, bench flow |
| Model's predicted strobe position against the transistor lane's, as % of the eye width | at most 20 | 11.844 | % | tt | met on the schematic | CI run of commit b707dd2, bench lane |
| Strobe chain, read burst after 100 ns quiet (code changed in the gap): first data-carrying out_r and out_f pulses against the eighth, delay from the bench source's crossing | at most 2 | 4.8292 | ps | ss | missed on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Strobe chain, read burst after 100 ns quiet: first data-carrying pulses against the eighth, width of out_r high and out_f low at vdd/2 | at most 2 | 8.3262 | ps | ss | missed on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Strobe chain, read burst after 100 ns quiet: first data-carrying out_r peak and out_f low depth, % of vdd | at least 90 | 101.17 | % | ss | met on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Strobe chain, two runs 14 ck2g cycles apart with en on the logic's timing: difference of their out_r (or out_f) pulse counts | at most 0 | 0 | pulses | tt | met on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Strobe chain, two runs 14 ck2g cycles apart with en on the logic's timing: difference of their first out_r (or out_f) pulse's delay from the run's first source edge | at most 2 | 0.05 | ps | tt | met on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Strobe chain, 100 ns gap between the run-in and the read burst: out_r above vss or out_f below vdd | at most 50 | 0.098749 | mV | ff | met on the schematic | CI run of commit b707dd2, bench dqsdly_quiet |
| Worst setup slack after the clock tree and its repair, slow corner, 5% derate, placement parasitics | at least 0 | 6.51 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Worst hold slack after the clock tree and its repair, slow corner, 5% derate, placement parasitics | at least 0 | 10.01 | ps | slow | met | CI run of commit b707dd2, bench flow |
| Worst setup slack after the clock tree and its repair, fast corner, 5% derate, placement parasitics | at least 0 | 66.75 | ps | fast | met | CI run of commit b707dd2, bench flow |
| Worst hold slack after the clock tree and its repair, fast corner, 5% derate, placement parasitics | at least 0 | 12.89 | ps | fast | met | CI run of commit b707dd2, bench flow |
| On-chip variation derate as the timer holds it, the smaller of early and late on cells and nets, both corners | at least 5 | 5 | % | slow and fast | met | CI run of commit b707dd2, bench flow |
| Smallest -max output delay on d[*] as the timer holds it (500 ps ck2g period less ser4's 300 ps) | at least 200 | 200 | ps | tt | met | CI run of commit b707dd2, bench model |
| Largest -min output delay on d[*] as the timer holds it (ser4 holds d until 30 ps after ck0) | at most -30 | -30 | ps | tt | met | CI run of commit b707dd2, bench model |
| zqcal comparator offset, 3 sigma of a fixed-seed delvtrand loop; bounds the stated 8 mV that the zqcal bench and the model bench apply | at most 8 | 6.6519 | mV | ss | met on the schematic | CI run of commit b707dd2, bench zqcal_mc |
| ser4 bit errors with d[3:0] changing 30 ps after ck0 rises (window's early edge) | at most 0 | 0 | bits | tt | met on the schematic | CI run of commit b707dd2, bench ser4 |
| ser4 bit errors with d[3:0] settling 320 ps after ck0 rises (past the window's late edge) | at most 0 | 0 | bits | tt | met on the schematic | CI run of commit b707dd2, bench ser4 |

The transistor lane at each corner on the codes that the logic trained on the model, in the same
run (bench `lane`; written by scripts/datasheet_tables.py):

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

With the typical corner's slew code the TX pad rises at 5.13 V/ns at ss and 8.79 V/ns at ff in this
run, inside 5 to 9 V/ns by 0.13 and 0.21 V/ns; with the codes that the logic made of the PVT
detectors' codes the edges at those corners are 6.05 to 7.69 V/ns (the stretch rows slew_*_uncomp
against the rows slew_rise and slew_fall).

Block figures by corner are in the datasheet, the findings of every review with their runs in the
design review table, and each design failure in the design failures note (all under doc/). The
RX-pad eye at each corner is from the CI run of commit b707dd2 (bench `lane`). From the CI run of
commit 91c54c9: the training trace at tt (bench `logic`, `python3 scripts/plot_training.py`) and
the margin scan at tt (`python3 -m
model.lane_model` on the tt lane's model parameters at its trained codes, 36 and 32). Also
plotted: the channel's insertion loss (`make channel-plot`) and the
routed logic (bench `flow`).

![RX pad eye at tt](doc/img/eye_tt.png)
![Training trace at tt](doc/img/training_tt.png)
![Margin scan at tt](doc/img/margin_tt.png)

## Two commands

- `make lane`: the main job at the typical corner. The model bench's block runs, the logic trained
  on the model in cocotb, then the transistor lane on the logic's codes, on one core (1,205 CPU-s at tt in the CI run of commit 91c54c9):
  prints its figures and writes the eye plot to doc/img/eye_tt.png.
- `make test`: the project's tests (`pytest tests`), then the whole sign-off,
  `signoff run signoff/coolant_dq.toml`.

CI runs `.ci/run`, which installs what the project uses, runs `make test` and prints
`signoff/pending`. Longer runs are make targets outside CI, whose results are recorded in doc/:
`make blocks` (the block benches without rows, at tt, ss and ff), `make crossed` (the block benches
at the crossed corners), `make params` (the model parameter files that the logic bench reads),
`make drift RUN=<sign-off run folder>` (the strobe path's delay against temperature and supply at
the trained codes of that run's lanes, with the plot doc/img/strobe_drift.png) and `make layout` (the sign-off's flow bench on its own: the logic through the stock OpenROAD flow into
build/flow, and the plot of the block in doc/img/layout_dq_ctrl.png).

## The sign-off command

The project needs `signoff`, the machine's tested sign-off command (`signoff help`); it is not part
of this repository and nothing here wraps or re-implements its checks. Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is on the pending
list, `signoff/pending`, which holds every row not met yet and every row, block, bench and fault of
the specification not built yet, each with its reason. The configuration is
`signoff/coolant_dq.toml` (kind models), which includes the locked limits,
`signoff/coolant_dq.limits.toml`.

Tools the project needs on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model ($PDK_ROOT),
signoff, Icarus Verilog 13 and Yosys (with read_slang), Python 3.11 (the pinned packages, cocotb
among them, are installed by `.ci/run`), GNU make.
