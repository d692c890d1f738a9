# Design failures

Each failure met while building coolant-dq: symptom, cause, fix, and the run that showed it. Runs
named `signoff sim ... BENCH --corner C` are `signoff sim signoff/coolant_dq.toml BENCH --corner C`
from the project's root. The first lane's entries are from the runs of 2026-12-19; the logic, model, zqcal,
pvtdet and pre-driver rework entries from those of 2026-12-20.

## Channel

- **`pi` undefined.** Symptom: the first AC run stopped with "Undefined parameter [pi]". Cause:
  ngspice expressions have no `pi`. Fix: a local `.param twopi` in the section subcircuit. Run: a
  one-off AC deck of one section (ngspice -b, while fitting the branches).
- **Z0 read 49.4 ohm on a 45 ohm channel.** Symptom: sqrt(Zopen*Zshort) of the whole channel rippled
  between 46 and 52 ohm over 1 to 8 GHz. Cause: the open/short method is exact only for a uniform
  line; package and board differ slightly (45.6-4.9j against 45.2-1.4j ohm at 4 GHz). Fix: z0_ohm is
  measured on the bare board, z0_pkg_ohm on one package. Run: `signoff sim ... channel --corner tt`
  (first version of the bench).
- **A figure lost between analyses.** Symptom: "&rdc_ohm: no such variable". Cause: printed after
  `ac`, which replaced the operating point's vectors. Fix: printed right after `op`. Run: the same.

## Measurements

- **find_t0 missed the known t0 by 0.4 to 4 ps.** Symptom: the t0 cases of tests/test_measure.py
  failed. Cause: a correlation sampled at 16 points a bit is flat near its peak. Fix: the correlation
  is integrated exactly on the interpolated waveform and the peak found by bisection on its slope.
  Run: `python3 -m pytest tests/test_measure.py -q`.

## Lane bench

- **Repeated time stamps.** Symptom: the measurement refused lane.dat ("time 4.64551001e-09 does not
  increase on the previous row's"). Cause: ngspice takes steps down to 1e-22 s near breakpoints and
  wrdata printed 9 digits. Fix: the lane linearises the measured vectors onto a 0.5 ps grid before
  writing them. Run: `python3 -m pytest tests/test_lane_behav.py` (first version).
- **DQS at half its rate.** Symptom: the DQS-to-DQ alignment search found no match (correlation
  below zero). Cause: the bench DQS source had a 500 ps period; DQS toggles every UI (4 GHz, 250 ps).
  Fix: period 2 UI. Run: the behavioural lane (benches/lane.py --behav all).
- **The behavioural lane stalled at 4.58 ns.** Symptom: ngspice made no progress for 10 minutes,
  printing thousands of breakpoints at the same instants. Cause: the stand-in strobe path used ideal
  T-line delays behind switching B-sources, whose breakpoints multiplied once DQS ran at 4 GHz. Fix:
  XSPICE digital delays in the stand-ins. Run: the behavioural lane.
- **16 errors in 127 on the behavioural lane.** Symptom: prbs_errors = 16, strobe_to_centre_ps = -76.
  Cause: the stand-in strobe delay was a guess. Fix: its delay set from the measured offset (136 ps).
  Run: the behavioural lane.

- **The transistor lane too slow: 125 s for 3 ns at tt.** Symptom: the first transistor-TX lane ran
  ~40 s a simulated ns. Cause: device evaluation (BSIM-CMG through OSDI) takes ~85 % of the run
  (ngspice `rusage all`: load 26.4 s of 31.1 s of transient time on 1.3 ns), ~3.5 Newton iterations a
  time point and ~780 time points a ns, set by the circuit's own edges (a 5 ps step bound saved
  little more than a 2 ps one). Attempts: (1) KLU in place of Sparse 1.3: 151 to 125 s on 3 ns; (2)
  a 2 ps step bound in place of 1 ps: 125 to 91 s, with the TX pad moving <= 8 mV on edges (<= 1
  ps) and the RX pad <= 4 mV against the 1 ps run; (3) the preamble cut from 48 to 24 bits and the
  default run to 127 PRBS7 bits; (4) vrefdac cut from 813 to 265 devices (row/column select) and the
  run ended 1 ns after the last judged bit. Tried and dropped: sine clock and DQS sources (14 % fewer
  time points on 2.5 ns, no net gain in CPU); the 14 dummies as two instances with m = 7 (ngspice's
  subcircuit multiplier did not scale the OSDI devices: the copy's output never switched in a test
  deck). Still open: 614 to 669 s of CPU a corner in CI (2031 devices) against an aim of 10
  minutes. Runs: scratch 3 ns and 1.3 ns copies of the
  lane deck at tt (`ngspice -b`, `rusage all`); `signoff run` (cpu_s).
- **1 error in 127 at ff.** Symptom: prbs_errors = 1 at ff, strobe_to_centre_ps = 42.7 (eye 0.77 UI).
  Cause: every corner runs on the typical corner's codes and DQS timing; at ff the TX latency is 93
  ps against 112 at tt and the strobe delay shorter, so the decision sits near the eye's edge. Fix:
  per-corner codes from the logic (a later step); the row prbs7_errors stays pending. Run: `signoff
  run signoff/coolant_dq.toml` (lane at ff).

## ser4

- **Pattern-dependent jitter, 10.5 ps p-p.** Symptom: jitter_pp_ps = 10.45 at tt, DCD 3.9 ps; the
  mux-node crossing moved in ~2.5 ps steps with the earlier bits. Cause: the first mux was 3-stack
  clocked inverters sharing the mux node, clock next to it; opening a slot shared charge with the
  floating inner nodes of the other stacks, whose charge depended on earlier bits (larger clock
  drivers changed nothing). Run: the first `signoff sim ... ser4 --corner tt`.
- **Run-length ISI after reordering the stacks.** Symptom: 4.8 ps p-p; falls 54.4, 56.0, 57.5, 59.0 ps
  after runs of 1 to 4. Cause: the mux node was loaded through data transistors passing weak levels.
  Fix (both): one NAND3 / NOR3 pair a slot driving one PMOS / NMOS from the mux node to a rail, so the
  node meets only rail-connected drains. Run: a scratch variant of the ser4 deck at tt.
- **DCD 2.3 to 2.6 ps at all corners.** Cause: output rise slower than fall. Fix: output NAND2 PMOS 4
  to 5 fins: DCD 0.35 to 0.79 ps. Run: `signoff sim ... ser4 --corner tt|ss|ff`.
- **Singular-matrix warning at start.** Cause: a dummy load MOS with drain and source on one rail.
  Fix: a real 1-fin inverter as the dummy. Run: the first tt log.

## Driver, pre-driver, termination

- **Dwell at the termination extremes (open).** Symptom: the tx bench's runs at Ron 36 / 44 and
  Rtt 54 / 66 ohm (design review R2) give a longest dwell of 3.6 to 6.3 ps with Rtt 54 at every
  corner, but 91.8 ps at tt, 66.4 at ss and 109.9 at ff with Rtt 66, and a fall slew of 4.86 V/ns
  at Ron 44 / Rtt 66 at tt. Cause: not the segments. With Rtt 66 the far end reflects, and the
  reflection reaches the TX pad 275 ps after the edge (two channel delays). Until then the falling
  pad rests at 14 to 16 % of its swing and the rising pad at 85 to 86 %, on the edges of the 15 to
  85 % band that the dwell measure scans. Open. Runs: `signoff sim benches/blocks.toml tx --corner
  tt|ss|ff` with the extreme runs, and a scratch copy of the tt deck that wrote the TX and RX pads.
- **drvleg bench lost its vectors.** Symptom: "no such vector vd" and 896 more errors. Cause: a `let`
  after `op` lives in that analysis's plot, which the next `op` replaces. Fix: every vector made
  before the first analysis. Run: the first `signoff sim ... drvleg --corner tt`.
- **Pull-up leg could not reach 240 ohm at ss.** Symptom: with 1 + 4-fin pull-up units, ss at rscale
  1.2 needed code 59, above the 58 that leaves (offset + 1) LSB. Cause: the PMOS spread (2.2x in
  conductance from ff/0.8 to ss/1.2) is wider than the NMOS's (1.9x). Fix: 1 + 6-fin units, base 34:
  ss needs 57, tt step 1.63 %. Open: the step near ff's own code is 2.39 % (> 1.75 %); with 6 binary
  bits the pull-up can't have both the range and the step at every corner. Run: a scratch code sweep
  at tt, ss, ff; `signoff sim ... drvleg --corner ff` (step_own_pct).
- **Pull-up step near ff's code, first attempt: an LSB that grows with the code (not kept).** Symptom:
  step_own_pct 2.39 % at ff (budget 1.75 %). Cause: with a conductance linear in the code bits, the
  relative step is largest at the lowest codes, where ff sits; an LSB fine enough there leaves too few
  codes for the 2.2x PMOS spread. Tried: fingers behind a second code switch on zpub4 or zpub5, so
  bits 0..3 weigh more while bit 4 is set and bits 0..4 weigh more while bit 5 is set (LSB about
  1 : 1.7 : 2 : 2.7 over the four quarters). Sizes: base 38/228 fins, bits 0..3 1:1 (0.5-fin unit),
  bit 4 10/50, bit 5 26/156, bit-4 extras 1-1-1, 1-5-5, 2-10-10, 4-20-20 and bit-5 extras
  2^K-2^(K+1)-2^(K+1) fins (data, bit switch, quarter switch). Result: the pull-up step at ff's own
  code fell to 1.41 % and the ss trip at rscale 1.2 to 52 (from 56), but the bit-4 quarter starts
  with 1.96 % steps (codes 16 to 21, at tt, ss and ff alike), tt's own step rose to 1.72 % (code
  27) and ss's to 1.69 %. Bit 0's extra can't be made smaller than a 1-1-1 stack (about 0.33 fin
  against the 0.2 wanted). The operating points at tt and ff also fell back to source stepping on
  46 to 49 of 155 points (a node between two stacked code switches, the lower one on and the upper
  one off), so the bench took 7.2 minutes at ff in place of 49 s. The netlist is back to
  1 + 6-fin units. The same runs show that the pull-down alone steps 1.86 % at ff's own code (code
  4 to 5 of the window around 8), which step_own_pct hid behind the pull-up's 2.39 %. Run:
  `signoff sim benches/blocks.toml drvleg` at tt, ss and ff before and after, and scratch code
  sweeps of the pull-up at tt, ss and ff and of the pull-down at ff.
- **Slew code did nothing, gaps 21 to 30 ps (pre-driver, first cut).** Symptom: all-early and
  all-late slews equal (8.16 / 8.16 V/ns falling at tt); gaps 21 / 22 ps at tt, 28 / 30 at ss; pad
  DCD -7 ps at tt, -16 at ss. Cause: the non-overlap feedback (NAND4 sense, NOR2 final stage into
  ~8.6 fF, ~21 ps) was slower than the chain's lead, so every pull-down segment waited for it and all
  turned on together; the pull-down path's turn-on and release were unmatched. Fix: second pass:
  the feedback guards segment 0 only and segments 1..3 derive from it through code-switched loads
  (each late bit delays every later segment), turn-on and release taps of one chain with a 4-stage
  release lead (the rising pad crosses mid-level only when the last segment lets go). Now at tt:
  fall 8.35 / 7.96 V/ns and rise 7.43 / 5.89 V/ns all-early / all-late, DCD 0.24 ps, gaps 15.9 /
  13.5 ps. Run: `signoff sim ... tx --corner tt` before and after.
- **The tt ZQ codes at ss left the pad on a plateau.** Symptom: slew 0.81 V/ns and dwell 142 ps at ss;
  the early/late measures not found (old values printed). Cause: with ~57 ohm the incident step is
  short of 80 % until the reflection returns (design review R2), and the runs ended before it. Fix:
  the tx bench applies each corner's 240-ohm ZQ code, as calibration would, and runs to 1.5 ns. Run:
  `signoff sim ... tx --corner ss` before and after.
- **Delay cells through the gate nodes too slow.** Symptom: 3 to 5 V/ns, 16 to 22 ps a segment even
  all early. Cause: each delay cell held the heavy stage that drives the leg gates; a light line from
  gn0 was still ~10 ps a section (an ASAP7 stage is ~5 ps once the 0.15 fF wire load is counted).
  Fix: one request feeding three parallel stages a segment, with the code loads summed per segment.
  Run: scratch runs of the pre-driver at tt (second pass).
- **Open: the falling slew is set by the channel's tail.** Symptom: with every segment together the
  fall is ~8.4 V/ns at tt and the code moves it only 0.4 V/ns. Cause: the pad drops fast to ~0.42 V,
  then creeps to the 80 % level (0.333 V) along the lossy line's slow tail, so the 20-80 % time is
  the channel's more than the segments'. Run: the tx bench's all-early waveform at tt.

## dqsrx

- **59 uA with en = 0.** Cause: in idle both amplifier outputs were pulled high, so the weak
  cross-coupled pair fought the inverters. Fix: a footer and header on the pair, off with en: 3 nA.
  Run: a scratch op deck, then `signoff sim ... dqsrx --corner tt` (idle_ua).
- **DCD 3.2 ps at tt, 4.2 at ss.** Cause: 1-fin inverter PMOS and a 2-fin NOR pull-down, so out fell
  late. Fix: 2-fin PMOS, 3-fin NOR pull-down: 0.3 / 0.5 / 0.3 ps. Run: the dqsrx bench at tt, ss, ff.

## dqsdly (first cut, replaced)

- **No DC solution.** Symptom: "timestep too small", every node NaN at the start. Cause: capacitors
  behind two off switches in series left floating nodes held only by gate leakage; with them fixed,
  the start still took ~4,000 iterations (source stepping). Run: scratch op decks of the block.
- **Bit weights far from binary.** Symptom: bit 4 added 3.2 ps and bit 7 102 ps at tt (8x the
  capacitance, 31x the delay); falling edges barely saw the load. Cause: an NMOS pass switch from the
  line node charges its capacitor only to vdd - Vt, and slowly, so small loads were invisible and
  large ones edge-rate dependent. Fix: the second pass switches each capacitor at its bottom plate.
  Run: `signoff sim ... dqsdly --corner tt` (first cut).

## dqsdly (second pass)

- **out_f - out_r drifted with code** (-0.5 ps at code 0 to -2.2 ps at 255). Cause: the phase
  splitter took the slow line-end node directly, its threshold paired with no line stage. Fix: a
  receiving inverter with the line's 4/5 ratio. Run: a scratch deck at codes 0 and 255, tt.
- **The input inverter's N/P ratio swung that drift** (+0.7 ps with 3/3 fins, -1.1 ps with 3/4). Fix:
  4/5 fins. Run: the same deck.
- **half = 1 at code 0 was 43 ps slow, out_f - out_r -4.8 ps.** Cause: the twin load was joined
  through a series half switch whose channel loaded the off element. Fix: the twin has its own switch
  gated by code AND half. Run: the scratch bench at 2 GHz.
- **Not monotonic at 127 to 128** (-0.94 ps at tt). Cause: the delay grows faster than linearly with
  load, and the single-bit error figure hid it. Fix: a code-127 window and step_c128_ps in the bench,
  and trimmed weights (code5 1.945, code6 3.87, code7 7.78, code0 0.585 units): +1.56 ps at tt. Run:
  `signoff sim ... dqsdly --corner tt`.
- **A runt after a code change in a quiet line.** Symptom: the first out_r pulse 40 ps wide,
  0.686 V peak (start_runt_count = 1 at tt and ff). Cause: a plate switched off (or left at DC) while
  its node is high sits at vss, so the node's next falling edge sees that load once. Workaround: the
  logic changes codes only while en = 0. Run: the dqsdly bench at tt. Closed by the second V2
  attempt (plates switched to their node's rest rail).
- **The bench fails at ss.** Symptom: after its ~1 ns quiet gaps, pulses are lost at codes 128 and
  255 and at code 0 after the start burst; two measures are not found. Run: `signoff sim ...
  dqsdly --corner ss`. Closed by the second V2 attempt (32 stages).

## dqsdly after a quiet line (design review V2, first attempt)

The bench now has a quiet-line case: a run-in burst at code 127, then 100 ns with in low, the code
moved to 255 (half = 1) and then to 128 (half = 0) inside the gap, and eight 4 GHz pulses whose
first is compared with the eighth (quiet_dly_err_ps, quiet_width_err_ps). On the block as it stands
the first pulse is lost at tt and ss and 76 ps late at ff.
- **Two causes, shown at ss.** In a copy of the ss deck with the line nodes saved, the first code-128
  pulse after the gap was 125 ps wide on n1, 60 ps on n11 and gone before n12. (1) The nodes that
  rest high had their off plates near vss (the runt above, with the switches' leakage at 105 C), and
  their leading edges were about 5 ps slow. (2) At ss a loaded node takes about 40 ps at code 128 and
  65 ps at code 255 against a 125 ps high phase, so a first edge that starts from rest is 2 to 3 ps
  a node slower than the edges after it, which start from a part swing, and the pulse narrows at
  every node until it dies. The node delay is the total over 16 stages, and the total at ss is set by
  ff's range and a 2.9x ss/ff spread (1.5x of it from the passives).
- **Tried and not kept: plate ties.** A 1-fin PMOS from each plate to its node, on while the element
  is off, with a fitted 0.0225 fF an element and code 7 trimmed to 7.68 units to restore the weights.
  Codes 0 to 128 were then measured at ss and the runts went at tt and ff, but the first pulse after
  the gap stayed 4.9 ps late at tt (a PMOS tie cannot hold a plate the switch's turn-off kicks to
  -20 mV on a node resting low), 3.4 ps at ff and 26.7 ps late and 50 ps short at ss, codes from
  about 192 were still lost at ss, and the block grew from 304 to 464 transistors, a third more
  devices in the model's strobe run. NMOS ties on the nodes resting low put the first pulse within
  0.4 ps at tt but moved out_f - out_r to 10.5 ps; half-size dummy switches left it 11 ps late. The
  second cause needs faster nodes at ss (more stages, or load capacitors that do not follow cscale),
  which the next attempt must take. Runs: scratch decks of the block at tt and ss; the dqsdly bench
  with the quiet case at tt, ss and ff with and without the ties (run folders of 2026-12-20).
- **The quiet run aborts with a longer step.** "Timestep too small" at the line's first edges with
  a maximum step of 10 ps or more, with or without ties: the 104 ns quiet run is held to 4 ps
  (about 250 s a corner). Run: scratch quiet-line decks at tt.

## dqsdly after a quiet line (design review V2, second attempt, kept)

The scratch decks and bench runs of the intermediate netlists behind the first four items were not
kept, and their figures are quoted as recorded, not repeated. The kept line was run again on
2026-12-20 with `signoff sim benches/blocks.toml dqsdly --corner C` and `signoff sim
signoff/coolant_dq.toml dqsdly_quiet --corner C` at tt, ss and ff (Datasheet, dqsdly), and every
figure of the kept line below is from those runs.

- **Off plates (the first cause).** Fix: every element's plate switch goes to the rail its node rests
  at while in is low. Nodes that rest low (even stages) keep NMOS switches to vss, and nodes that rest
  high (odd stages) get PMOS switches to vdd, driven by the code's complement. An off plate then rests
  where its node's next edge leaves it, and leakage pulls it further that way. The complement
  inverters add 16 devices. start_runt_count is 0 at tt, ss and ff. On the 16-stage line the first
  pulse after the gap then arrived at ss, but 7.7 ps late and 11 ps short. Run: the quiet case as a
  scratch deck at ss (not kept).
- **Slow nodes at ss (the second cause).** The same 16-stage line with every element halved put the
  first pulse within 0.4 ps (delay) and 0.5 ps (width) at ss, so the error falls much faster than
  the node delay. At ss and code 255 the 16-stage line could not pass a 4 GHz strobe at all (the
  pulse died by n4). Runs: scratch decks at ss (not kept). Fix: 32 stages in 16 pairs with half the
  load each, so the range is unchanged. Cost: 386 devices in place of 304 (counted on the netlist),
  and code 0 is 70 ps slower at tt (261.3 ps, against 191.6 ps in the 16-stage line's last run).
- **out_f - out_r moved with code.** With the PMOS plate switches, small elements load the two edges
  unequally: code4 as cu/2 on all 32 stages moved out_f - out_r by 1.2 ps at ss. Fix: code4 on 8
  stages and code5 on 16, each at 2 cu. The NOR of the new out_f gate (below) made out_f 1.8 ps late
  with the NAND pair's strength; its timed NMOS went to 4 fins and the dummy load on xf to 1 + 1
  fins. Runs: the dqsdly bench's windows on the intermediate netlists (not kept). On the kept line
  rf_err_max_ps is 0.91, 1.66 and 0.41 ps at tt, ss and ff.
- **The carry turned negative** (-0.8 ps at tt) with the old -2.8 % trim on code7: a 32-stage line is
  less convex in load. Fix: code7 at -3.6 %. Runs: the dqsdly bench on the intermediate netlists (not
  kept). On the kept line step_c128_ps is 1.26, 2.99 and 0.48 ps at tt, ss and ff.
- **The quiet run aborts with a long step.** A 100 ps maximum step aborts at the line's edges just
  after the run-in burst ("timestep too small", also with gear integration; scratch quiet decks at
  ss, not kept). The quiet bench keeps the 1 ns step for the gap and paces the solver with unloaded
  pulse sources over the two bursts. With a breakpoint every 10 ps it passed at tt, ss and ff on the
  kept line (first against eighth pulse 0.2 / 0.2, 0.5 / 0.6 and 0.3 / 0.4 ps, about 30 CPU-s a
  corner), but it aborted on the variant below. The pacing is now 4 ps, the dqsdly bench's own step
  in its quiet case: 0.0 / 0.1, 0.3 / 0.4 and 0.2 / 0.2 ps, within 0.1 ps of that case, for 50 to
  100 CPU-s a corner against 320 to 525 s for the whole dqsdly bench. At 4 ps the first and eighth
  pulses can fall on the same time grid and differ by 1e-11 ps, so the bench lists its two error
  figures in as_printed. Runs: `signoff sim signoff/coolant_dq.toml dqsdly_quiet --corner C` at tt,
  ss and ff, with each pacing.
- **Tried and not kept: a dummy inverter on xf.** Every run finds its operating point by gmin
  stepping, and most print "singular matrix" warnings on the tied-off MOS caps that load xf (ser4 met
  the same). With the caps replaced by a 1 + 1-fin inverter whose output is unused, the warnings
  went, but the quiet run aborted with "timestep too small" at x1.n0: at 1.18 ns in the quiet bench
  with 10 ps pacing, and at 101.56 ns in the dqsdly bench's quiet case (4 ps step) at tt. The quiet
  bench with 4 ps pacing passed on it at tt, ss and ff. The tied-off caps were kept, because the
  dqsdly bench passes with them at every corner. Note that the kit's models abort on a step pattern
  that a one-device change can bring about, so a quiet run that passes today is no proof for the
  next netlist. Runs: `signoff sim signoff/coolant_dq.toml dqsdly_quiet` at tt, ss and ff and
  `signoff sim benches/blocks.toml dqsdly --corner tt` on the variant.

## slicer and vrefdac

- **Slicer decided the same way for +10 and -10 mV.** Cause: a NAND latch driven straight from the
  StrongARM's output nodes loads them unequally by its stored state (> 10 mV of offset). Fix: equal
  isolating inverters and a driven set-reset latch. Run: a scratch slicer deck at tt, +-10 mV.
- **A clock-driven dummy made kickback worse** (2.06 to 2.67 fC). Cause: the dummy turns off earlier
  on the clock ramp than the tail falls, adding a -1.2 fC spike. Fix: dropped. Run: scratch kick deck.
- **The slicer's offset: the 40-fin input pair is about 32 mV 3-sigma, not 20.** Symptom: slicer_mc
  gave 31.98 mV at tt and 29.01 at ff (sigma 9.68 and 8.84 mV) in its first runs, and at ss one
  sample's threshold lay beyond a +-32 mV search (39.3 mV with +-64 mV). Cause: the estimate counted
  the input pair only; one device at a time shifted by one sigma gave 4.75 mV a sigma on each input
  device and 4.5 on each 8-fin NMOS latch device at tt, and the latch pair's share grows at ss
  (3.1 mV a sigma at 105 C behind a 140-fin pair). Runs: development runs of `slicer_mc` at tt and
  ff, and scratch sensitivity decks at ss.
- **A resize met the offset but tripled the byte's kick on VREF (attempt, not kept).** Upsizing the
  lvt pair alone stayed near 17 to 18 mV at ss, and a smaller tail pushed clk-to-q at ss past 35 ps.
  Tried: input pair 130 fins rvt (less overdrive, more gain before the latch), NMOS latch 24 fins
  slvt, PMOS latch 8, tail 12: 12.60 / 13.81 / 12.22 mV at tt / ss / ff with clk-to-q at 10 mV
  30.8 ps at ss. But the kick charge rose from 1.03 to 3.46 fC at tt and the vrefdac bench's byte
  kick to 9.41 / 7.57 / 12.73 mV (budget 5; 3.83 / 2.90 / 5.23 before), mostly a step when the
  strobe starts: both slicer groups idle in precharge, so the first rising edge draws 8 slicers'
  gate charge with nothing giving it back. With clk_f idling high (the falling-edge slicers parked
  decided) a scratch copy of the kick run gave 2.87 / 2.41 / 4.02 mV, a change to the strobe path's
  idle state that was not made then. The slicer stayed at 40 fins. Runs: `signoff sim ...
  slicer_mc` at each corner; `signoff sim benches/blocks.toml vrefdac --corner tt|ss|ff` and
  scratch kick decks on the resized slicer.
- **The resize kept, once the falling slicers' clock idles high (second attempt).** Symptom: the
  40-fin slicer's offset as above. Cause: the kick step at the strobe's start came from both slicer
  groups idling in precharge. Fix: input pair 140 fins rvt, NMOS latch 24 fins slvt, PMOS latch 8,
  tail 12, with clk_f resting high as dqsdly's out_f now does while its gate is closed, so the first
  strobe edge sends 8 slicers into evaluation and 8 into precharge. The vrefdac bench starts clk_f
  high and sets the falling group's latches by .ic, because the operating point left them at the
  metastable point and 8 of them resolving at once stopped the settling runs 5 ps in. Results at
  tt / ss / ff: offset 12.38 / 13.41 / 11.96 mV 3-sigma, clk-to-q at 10 mV 23.6 / 31.3 / 18.7 ps,
  kick charge 3.76 / 3.41 / 4.27 fC, byte kick 3.25 / 2.81 / 4.60 mV (budget 5). The excursion
  left is data-dependent (+3.5 / -4.6 mV at ff, repeating with the 1100 pattern), not a start-up
  step. Note that 8 kick charges over 5 mV asks for 6.8 pF at ff by the sizing rule, against 2.08
  pF there; the bench meets the budget because the kick charge is a peak-to-peak on an ideal
  source and most of it comes back within the period. Runs: `signoff sim signoff/coolant_dq.toml
  slicer_mc --corner tt|ss|ff`, `signoff sim benches/blocks.toml slicer|vrefdac --corner
  tt|ss|ff` (2026-12-20), and a scratch copy of the kick run at ff for the waveform.
- **slicer_mc: the offset followed the time step.** Symptom: a 2 ps maximum step read 13.1 mV where
  0.25 and 0.5 ps read 14.1 on one sample. Cause: with the default chgtol (1e-14 C) the truncation
  error control never acts on fF node charges, so the step is the maximum step; a 5 ps maximum step
  with trtol 1 aborted. Fix: chgtol 1e-18 C and a 10 ps maximum step, within 0.25 mV of the 0.5 ps
  runs at half the CPU of a 1 ps step. Run: scratch runs of the bench at tt on three seeds.
- **slicer_mc: a staircase of inputs read the latch's memory.** Symptom: near the threshold the
  decisions toggled on a rising staircase. Cause: the threshold moves by about 0.5 mV with the
  previous decision. Fix: every tested level follows a forced decision, and a bisection replaces
  the staircase; the offset is the mean of the thresholds after a 0 and after a 1, and the memory is
  printed. Run: development runs of the bench at tt.
- **The model bench read the aperture's 20 % and 50 % scans swapped.** Symptom: on the resized
  slicer the model bench stopped at "aperture_fine 20 %: the scan does not cross the aperture";
  before, the 20 % and 80 % flips came out in reverse order at ss and ff. Cause: aperture.sp writes
  v(clk50) v(clk20) v(clk80), and load_vectors took the columns in the order the caller listed them
  (20, 50, 80), so each fine scan was centred on another point's coarse flip. Fix: load_vectors
  takes each column by its header name and refuses a file whose names differ. Read right, the
  40-fin slicer's aperture is 2.91 / 3.74 / 2.50 ps wide with its centre 2.30 / 3.10 / 1.74 ps after
  the clock at tt / ss / ff (the CI run of commit dcb71db had 1.25 / 1.67 / 2.09 and 1.30 / -0.15 /
  -1.01). Run: `python3 benches/model.py --out DIR --only slicer` at each corner.
- **vrefdac transient aborted at the code edge** ("Timestep too small ... 2.5e-23", at ff in the
  first cut, at tt in the second at 1.014 ns, at a decoder node). Cause: not found. It reproduced on
  the DAC alone and on one decoder alone; it stayed with a break-before-make decode, thicker
  inverters, skewed code bits, a 200 ps code edge and method=gear, and went away with a 30 ps code
  edge or a maximum step of 5 ps or less: a convergence failure of the simulator on a large step
  during switching, not a glitch of the circuit (the decode is break-before-make). Fix: the settling
  runs use a 5 ps maximum step (a tighter step, no tolerance loosened). Run: `signoff sim ...
  vrefdac --corner ff` (first cut); scratch decks of the second pass at tt, ss, ff.
- **Open: full-scale VREF settling at ss and the byte's kick at ff.** Symptom: 22.4 ns at ss
  (budget 20) and 5.49 mV at ff (budget 5) in the second pass; 22.2 ns and 5.23 mV in the third. Cause: the string's output resistance is at least
  x(1 - x) VDD / I, about 1.05 kohm at code 63 at ss with the string current held under 100 uA at
  ff; with the select gate and 2.6 pF x 1.2 the step takes ~5.6 time constants. More C meets the ff
  kick and worsens ss settling: a passive string and a capacitor can't meet both; a timed boost of
  the string or a buffer would. Run: the vrefdac bench, second pass, at ss and ff (scratch copies of
  the sign-off header).
- **A settling boost met both vrefdac budgets in the block bench but broke the model bench at ss
  (attempt, not kept).** Tried: every code change starts a self-timed window (each bit against a
  copy of itself delayed by 20 kohm and 20 fF, then 200 kohm into 50 fF), and while it runs a replica
  string of an eighth of the resistance drives the string's ends through rvt switches; the decoupling
  went from 2.6 to 3.0 pF. The block bench then settled full scale in 9.24 ns at ss (8.70 at ss 0 C,
  7.03 at ff with slow passives) and the byte's kick was 4.62 mV at ff (4.44 at ff 105 C 0.665 V),
  with every other figure within 0.1 mV, at 328 transistors in place of 265. But each full-scale
  change drew 5.18 pC at ff beyond the 94 uA static current, the model bench's VREF deck took three
  times the CPU at ff (99 s against 31), and at ss its operating point failed ("timestep too small"
  at the detector node xvref.xdc.b0), so the model could not be built there. Open: the boost's
  timing nodes need a defined DC state before it can go in. Runs: `signoff sim benches/blocks.toml
  vrefdac --corner ss|ff`, `scripts/crossed.py --bench vrefdac`, and `model.py --only slicer,vref`
  at ss and ff on the changed block.
- **Less decoupling for ss settling (second attempt at vrefdac-settle-ss, not kept).** Symptom:
  full-scale settling 22.58 ns at ss (budget 20) with the resized slicer. Tried: Cdec from 2.6 to
  2.3 pF, counting on the smaller kick of complementary clocks. Result: 20.22 ns at ss and a 5.16 mV
  kick at ff, both over budget. Cause: settling grows with C and the kick falls with it, and the
  product of ss settling and ff kick stayed near 104 ns mV at both values, where the two budgets
  allow 100, so no Cdec meets both. Fix: none, Cdec stays 2.6 pF. Runs: `signoff sim
  benches/blocks.toml vrefdac --corner ss|ff` at 2.6 and 2.3 pF, 2026-12-20.
- **vrefdac: 813 transistors, a third of the lane.** Symptom: the lane's CPU went up with the second
  pass; device evaluation dominates the lane. Cause: per-tap decode (a NAND2 and an inverter a tap)
  and one-hot gates. Fix: third pass, row/column select (tap gates driven straight by the column
  lines, 8 row gates), 265 transistors; the two gates in series cost settling: tap 96 / row 192 fins
  gave 23.0 ns at ss, tap 128 / row 512 gives 22.2 ns (second pass 22.4); larger taps slowed the
  one-step settle (their channel charge pulls vref ~3 mV, recovering with the string's ~6.8 ns).
  Runs: scratch full benches at ss (third pass); `signoff sim ... vrefdac --corner ss`.
- **vrefdac code 0 sat 5.6 mV high at tt.** Cause: the enable switch was ~220 ohm at tt (worked back
  from the second pass's own current and string), not the 60 planned. Fix: 48 fins (110 ohm) and Rbot
  retrimmed to 4772.5 ohm: code 0 = 349.98 mV at tt. Run: `signoff sim ... vrefdac --corner tt`.
- **vrefdac bench at 8.5 min CPU.** Cause: a 40 ns run at 2 ps steps with two DAC copies and 16
  slicers. Fix: one DAC, slicer latches started in a state; still 2 min, reworked in the second pass.
  Run: `signoff sim ... vrefdac --corner tt`.

- **The model bench's VREF deck with clk_f resting high (tried, not kept).** Symptom: with the
  falling group clocked in antiphase and resting high, as the lane has it, the deck stopped at ff
  ("Transient op failed, timestep too small"). With the decided latch state as a nodeset, gmin and
  source stepping still failed at ss and ff, and the runs were stopped there. Cause: 8 StrongARM
  latches in evaluation at the operating point.
  Kept: the falling group stays in precharge in that deck. Its data-dependent kick, which the model
  uses, is the rising group's alone either way, but its printed peak is the rising group's start-up
  step, which the lane's complementary clocks partly cancel (10.8 mV at ff against 4.60 in the
  vrefdac bench). Run: `python3 benches/model.py --only vref` at ss and ff, development runs of
  2026-12-20.

## Slicer in low-threshold devices (design review W11)

The rvt input pair and slvt latch pair of the 140-fin StrongARM were replaced by nmos_lvt and
pmos_lvt. Development runs below are `python3 benches/slicer_mc.py --out DIR --sensitivity --span 16
--bits 8` (one device at a time shifted by one sigma, 0.125 mV steps; the printed figure is the root
sum of squares) with $SIGNOFF_HEADER and $SIGNOFF_NETLIST pointing at scratch netlists, and the
slicer deck of the previous commit (ideal 20 ps clock) for clk-to-q, all at ss unless named. The
rvt/slvt slicer reads 4.32 mV in that sensitivity run (13.41 mV 3-sigma in slicer_mc).
- **Attempt 1, the StrongARM in lvt (not kept).** Symptom: with every device lvt and the sizes
  unchanged the sensitivity sum was 5.70 mV a sigma (at the bench's default 1 mV steps; three times
  that is 17.1 mV) and clk-to-q at 10 mV 34.7 ps. The input pair gave 2.5 mV a device, as its fins
  predict, but the 24-fin NMOS latch pair gave 3.0 mV a device (1.6 with slvt) and the PMOS pair
  1.0. With a 48-fin NMOS latch pair the sum rose to 7.26 mV (3.5 and 2.6 mV). Cause: the NMOS latch
  pair carries the input pair's current while it integrates, so its threshold error enters as a
  current against the pair's, divided only by their transconductance ratio (about 2 at ss). A larger
  latch pair passes more current and gained nothing. A smaller tail would raise the pair's gain but
  slow a slicer already at 34.7 ps, so it was not tried on this topology.
- **Attempt 2, a double-tail latch (not kept).** Tried: the same 140-fin pair and 12-fin tail as a
  preamplifier onto fa and fb (reset to vdd), and a second stage with its own PMOS tail on an
  inverted clock, a cross-coupled pair and NMOS inputs driven by fa and fb that hold its outputs
  low. clk-to-q at 10 mV was 31.2 ps at ss and 22.2 at tt, but the sensitivity sum was 10.45 mV:
  6.1 mV a device from the second stage's 6-fin PMOS pair and 3.0 from its NMOS inputs. Cause: the
  second stage's tail turns on one inverter delay after the clock, while fa and fb have barely
  moved, so the second stage fights its own mismatch from the start.
- **Attempt 3, a preamplifier whose outputs drive the latch (kept after resizing).** The
  second stage takes no clock. Each of fa and fb drives a PMOS input above its half of the
  cross-coupled latch and an NMOS reset of that half's output, so the latch starts only once its
  preamplifier output has fallen by a PMOS threshold, with that much gain built up. Sizing steps:
  - 140-fin pair, tail 12, PMOS inputs 8 fins: 6.16 mV (the PMOS inputs 2.8 mV a device) and
    34.6 ps, of which 15 ps from oa to q through 2-fin isolating inverters and 3-fin drivers.
  - Inverters 4 fins, set-reset drivers 6, PMOS inputs 16: 4.79 mV, 30.0 ps.
  - Pair 160, PMOS inputs 24, latch pair 12 / 6, output resets 6, tail 12: 3.95 mV, 29.3 ps, and
    slicer_mc 12.04 mV 3-sigma at ss (40 seeds). But the model bench's VREF run failed its
    operating points at ff (gmin and source stepping failed, "trouble with node xvref.xdc.b0").
  - With the PMOS inputs below the latch pair, so that sa and sb rest at vdd, the VREF run
    completed at ff, but clk-to-q rose to 32.9 ps, the sensitivity sum to 4.99 mV, and the VREF
    kick peak from rest to 6.35 mV at ff (budget 5; 6.75 with 8-fin resets on fa and fb). The VREF
    waveform dipped 5.6 mV within 20 ps of every strobe edge, against 2.7 mV for the rvt StrongARM.
    Cause: at each edge one group of 8 slicers evaluates and the other precharges. The evaluating
    pairs' channels form as fast as a 12-fin tail pulls t down, and the precharging group gives
    its charge back more slowly, so the two cancel late. An lvt pair holds more channel charge at
    the 0.5 V VREF than an rvt pair, so the mismatch in timing costs more.
  - The kick follows the tail: 3.45 mV at ff with tail 8 and a 140-fin pair, 5.45 mV with tail 10
    and 160 fins. Kept: tail 8 with the 160-fin pair, PMOS inputs above the latch pair. The
    slower tail also raises the pair's gain, so the offset fell as well.
  Results of the kept slicer: offset 11.27 / 11.76 / 11.02 mV 3-sigma at tt / ss / ff (sigma 3.63 /
  3.78 / 3.55 mV), clk-to-q at 10 mV 25.4 / 33.9 / 20.1 ps from dqsdly's out_r under the phase's
  load, no wrong decision, kick charge 3.62 / 3.23 / 4.18 fC, and a VREF kick peak from rest of 3.12
  / 3.71 / 4.04 mV in the model bench (budget 5; tt with the 10 Gohm shunt below). The aperture widened to 9.17 / 10.83 / 8.33 ps
  (budget 8 with setup; 6.67 / 7.92 / 5.42 before), because the preamplifier integrates for longer
  on the small tail: open. Runs: `signoff sim signoff/coolant_dq.toml slicer_mc --corner tt|ss|ff`,
  `signoff sim benches/blocks.toml slicer --corner tt|ss|ff` and `python3 benches/model.py --only
  slicer,vref --out DIR` at tt, ss and ff with the model bench's own netlist of a `signoff sim` run
  folder, 2026-12-21.
- **The model bench's VREF operating points with the new slicer (closed later).** Symptom: at ff the
  transient's operating point failed after every code of the sweep had converged, and on some
  sizings the sweep itself failed, with nan on every node. Two causes were found and fixed. First,
  VREF was held through its switch in the transient's operating point. With the same circuit and the
  hold open the operating point converged, so the hold now closes 1 ps into the run. Second, every
  operating point falls back to gmin stepping, which drops the node sets, and the set-reset latches
  of the 16 slicers, each held by one-fin keepers in the low phase, were found at their metastable
  point (q = qb = 0.35 V at ff in a one-slicer operating point). The VREF run now puts 1 Gohm on
  each q and qb towards its node-set level. With both fixes the kept slicer's VREF step runs at ss
  and ff, but at tt the first operating point still goes to nan. A 10 Gohm shunt on every node in
  place of 1 Tohm made tt and ff converge (kick peak 3.12 and 4.01 mV) and failed the first
  operating point at ss, 100 Gohm failed at ss too, and 50 or 200 gmin and source steps with 1 Tohm
  failed at tt, so the deck kept 1 Tohm, and the model bench stopped at tt on this slicer. Closed
  with the capture flops in the deck, each code's operating point started from the node sets and a
  10 Gohm shunt (The lane from a quiet strobe, Operating points with the kit capture flops). Runs:
  scratch copies of the VREF deck at ff, tt and ss, and `model.py --only slicer,vref` at tt, ss and
  ff, 2026-12-21.

## Pre-driver rework (slew authority, design review V1)

- **No code brought ff's falling edge under 9.0 V/ns.** Symptom: 9.69 V/ns all early and 9.47 all
  late at ff; at ss the rising edge spanned 4.39 to 5.60 V/ns. Cause: the code loads sat before the
  non-overlap NAND2, so every segment waited for the pull-up sense and the early-to-late spread was
  only 14 to 20 ps. Fix: segments 1 to 3 count their code loads from the sense node itself. Run:
  `signoff sim ... tx --corner ff` (first cut) and scratch copies of the tx bench.
- **Ideal gate ramps showed what the pad needs.** With every segment together the falling edge at ff
  stays near 9.9 V/ns whatever the gate ramp, and only a spread of turn-on (10 ps a segment: 7.45
  V/ns) slows it. The rising edge is set by when the pull-up arrives: after the pull-down lets go
  the pad stops near 72 to 75 % of the swing, and segment 0's pull-up alone reaches only about
  80 %. So the 80 % point of a rising edge depends on the pull-up's arrival, which design review R2
  had not counted. Fix: the pull-up segments arrive together and the release is mirrored (segment 0
  lets go last). Run: scratch decks of drv with PWL gate ramps at tt, ss, ff.
- **Release taken straight from the request chain.** Symptom: fall gap 25 ps and pad DCD -34 to
  -38 ps. Cause: the same chain also gated turn-on. Fix: each release stage is a NAND2 of the chain's
  first stage and its tap. Run: scratch variants at tt.
- **One release tap for every segment.** Symptom: at code 111 segment 3 let go after segment 0, a 20
  ps rise gap. Cause: unequal final stages. Fix: staggered taps. Run: scratch variants at tt, ss, ff.
- **Open: gaps and DCD at ss and ff.** The non-overlap gap is 28.6 ps (fall) and 22.6 ps (rise) at
  ss against the 15 ps budget, and the TX-pad DCD is -10.8 ps at ss and +8.6 ps at ff against 2 ps:
  the falling pad's mid level sits near the 3-leg step at 48 % of the swing, so the segments' turn-on
  moves the crossing with the code. Run: `signoff sim ... tx --corner ss|ff`.
- **The kit's cells in plain ngspice.** Symptom: "incorrect model type" on M0. Cause: the kit's SPICE
  netlists use M devices, which the BSIM-CMG OSDI model refuses. Fix: sign-off's deck benches name
  the kit cells (it converts them); the command benches use benches/drivers.sp, the kit cells'
  device sizes as N devices. Run: a scratch deck.
- **Non-overlap gap at ss (recorded attempt, not kept).** Symptom: 28.5 ps (fall) and 22.6 ps (rise)
  at ss against 15. Cause, shown by a scratch copy of the tx deck that prints every node's
  mid-level crossing: at ss the NAND4 sense took 16 ps from the last pull-up gate to puoffb and the
  NOR2 13 ps from puoffb to gn0; on the rise at code 111 y came 9 ps after gn0 (segments 1 to 3 let
  go only 9 to 15 ps ahead of segment 0, and y is two stages behind them), so pdoff waited for y.
  Fix: the series stacks of both senses are SLVT (the NAND4, the NOR2 into gn0, the NOR3 of y and
  its inverter's N, the pdoff and pdK stacks, the N stacks of the four pull-up NAND2s), because a
  lower threshold gains most where the overdrive is smallest, at ss. puoffb now drives the NOR2's
  device next to gn0, so gnm is charged while r0b waits. The NAND4 grew from 24 to 64 fins and
  drives the NOR2 alone, and an 8-fin copy (puoffc) starts segments 1 to 3. The NOR2's P went from
  48 to 80 fins (its release N from 16 to 24), y's stack from 6 to 10 fins, and the pull-up gates
  rise sooner (pur-side P 24 / 12 to 48 / 24 fins, pur's N 20 to 32), so the sense trips sooner
  after their mid-level. Steps at ss, code 111, fall / rise: SLVT and input order 22.4 / 14.9 ps,
  a 36-fin stack 20.0, the separate turn-on sense 18.7, the larger NOR2 and y 17.2 / 10.9, a 48-fin
  stack and faster pull-up gates 15.6 / 11.1, the final sizes 14.0 / 10.6. The faster turn-on moved
  the tt DCD from +0.8 to -8.0 ps, so the pull-up request delay has two more unit stages (-1.6 ps).
  Result: 14.0 / 11.9 ps at ss, 11.1 / 9.5 at tt, 9.5 / 7.6 at ff; every corner's own code stays
  inside 5.5 to 8.5 V/ns (tt 5.84 / 7.83, ss 6.02 / 7.25, ff 6.34 / 7.89) with dwell 12.3 ps at
  most; predrv has 264 transistors (252). Not kept, because of the same change: the neighbouring codes
  of design review R6 moved out of 5 to 9 V/ns (ss at 001 falls at 4.47 V/ns, ff at 001 rises at
  9.55), because segment 0 now turns on earlier while segments 1 to 3 do not, and the pull-up
  arrives sooner after the release. Tried and not kept: a 16-fin puoffc and 3-fin late units on the
  pull-up side (ss 001 fall 4.76, ff 001 rise 9.47, ss DCD -16.6 ps), then also 3-fin weak P in oK
  and LVT N in the pull-up NAND2s (ss 001 at 5.73 / 5.73 V/ns, but ff 001 rise 9.22, rise gap 13.5
  ps at ss and DCD -21.8 / -5.0 ps at ss / ff). Runs: scratch node-crossing decks at tt, ss and ff;
  `signoff sim benches/blocks.toml tx --corner tt|ss|ff` before and after (the other two only at ss
  and ff). A detector that reads one corner off lands on exactly that neighbouring code: with every
  wire load doubled ff reads the typical code (Every wire load doubled, below), where the fix's
  rising edge is 9.55 V/ns against the binding 9.0, so the pre-driver stays as it was.
- **The tx bench's code sweep ended before the rising edge at ss.** Symptom: every code's rising
  slew at ss unmeasured (m_r80 not found). Cause: the sweep runs lasted 1.0 ns, and at ss the rising
  pad reaches 80 % about 1.03 ns into the run. Fix: 1.2 ns sweep runs; the committed pre-driver then
  reads 5.25 V/ns rising at ss code 001 and 4.88 at 000. Run: `signoff sim benches/blocks.toml tx
  --corner ss` before and after.
- **Pad DCD and RX-pad duty (recorded attempt, not kept).** Symptom: DCD -11.3 ps at ss and +8.6 at
  ff (budget 2); the 1010 preamble's duty at the RX pad 56.6 % at tt and 59.4 % at ff. The
  node-crossing deck showed the code, not the corner, spreading the DCD: with the gap fix above the
  DCD at ss is -13.8, -0.8 and +12.7 ps at codes 111, 001 and 000. Idea: with the mirrored release
  a late bit moves a segment's turn-on later and its release earlier, so the pad's crossing moves
  twice. We made each segment a pure delay of segment 0 (oK = NOR2(r0b, puoffb) with weak drives,
  so one late load delays turn-on and release alike, segment 0 first on both edges, the release
  taps and units of segments 1 to 3 removed), and split drv 2/2/1/1 so that segment 1's step would
  hold the crossing of both edges. Result: DCD -26.6, -41.7 and -47.0 ps at ss (111, 001, 000) and
  -33.3 at ff (000). Cause: the edges' levels are not mirrored. From high, three of the six legs
  take the pad past mid-level (two legs 66 %, three 48 %); from low the line carries the DC current,
  and with every leg released the pad stops near 72 to 75 % until the pull-up arrives, so mid-level
  needs about four legs released. In a pure-delay order those are the late segments, and the rising
  crossing followed the code the other way. A probe that delayed segment 1's release with bits 1 and
  2 moved the ss DCD only from -13.8 to -12.1 ps at 111 and from +12.7 to +8.1 at 000, because at
  111 segment 3's release sets the rising crossing. The mirrored order stays: its rising crossing
  is on segment 0's own release, and the code acts on the falling crossing alone, through segment 1
  and the 48 % plateau. A next attempt needs segment 0 alone to take the falling pad past
  mid-level. The RX-pad duty was not measured (the lane was not run). Runs: scratch node-crossing
  decks at ss (111, 001, 000) and ff (000, 111), with predrv and drv restored afterwards.

## zqcal

- **A net named gnd.** Symptom: both pull-down trips were 63 at every rscale. Cause: ngspice takes a
  net named gnd as ground, so the inner pull-down gate never rose. Fix: renamed. Run: the first
  scratch zqcal bench at tt.
- **Latch kick on the reference.** Symptom: vref fell 4 to 5 mV at each clock edge and was still 2 mV
  low at the next. Cause: one preamp stage, a 48-fin latch pair and 100 fF on vref. Fix: a second
  preamp stage, a 12-fin latch pair and 2 pF: vref moves 0.1 mV. Run: a scratch single-decision run.
- **Reference switch mismatch.** Symptom: vref 0.67 mV below VDDQ/2 at tt. Cause: the PMOS header's
  on-resistance above the NMOS footer's. Fix: 64-fin header, 48-fin footer: within 0.12 mV at every
  corner. Run: a scratch operating-point sweep.
- **Time step.** Symptom: "Timestep too small" at the latch edge with a 5 or 10 ps maximum step,
  even with an ideal input. Fix: the bench runs at 2 ps. Run: the first bench run at tt.
- **Rail trips printed after a failed run.** Cause: an ngspice error inside a while loop ends the loop,
  so the failure flag was never set. Fix: a search counts only when all six decisions were counted.
  Run: the same.
- **A 15 mV comparator offset does not fit the trim range.** At ss with rscale 1.2 the pull-up's 240
  ohm code is 57 and an LSB is about 1.95 mV at the sense node, so 15 mV would need code 65. The
  comparator has a 512-fin preamp pair and a stated offset of 8 mV (an estimate of 6.9 mV 3-sigma
  from sigvt1 until the zqcal_mc loop exists): the highest trip is then 61. Run: `signoff sim ...
  zqcal --corner ss`.
- **The stated offset first sat inside the block** as an ideal source. Fix: the crossing's output and
  the comparator's input are ports (crossn, cmpn), one net in the product, and the bench puts the
  source between them. Run: `signoff sim ... zqcal --corner tt` (same trip codes before and after).
- **The stated offset is bounded with no margin at ss.** Symptom: the zqcal_mc bench gives a 3-sigma
  offset of 7.96 mV at ss against the stated 8 mV (6.97 at tt, 6.81 at ff). Seed 3 reads +6.0 mV at
  ss although its preamp null lies within 1 mV of the nominal one. Cause: the preamp's mirror diode
  Nbd has 2 fins (21 mV sigma) against tails of 8 and 4 fins. Seed 3 draws Nbd 3.3 sigma (delvtrand
  +70 mV, a stronger diode), so nbias falls from 0.31 to 0.26 V at ss and the tails carry about 0.4
  of their share (tail1 10 uA against 25). Both stages run in weak inversion, where the gain follows
  the load drop, so the latch's own offset is no longer divided by the preamp's gain. With Nbd alone
  set to zero the same seed reads 0.46 mV. A draw the other way (-3 sigma) takes tail1 to 44 uA and
  leaves tail2 0.12 V of headroom. The linear sum of single-device shifts at ss is 2.25 mV sigma
  (first pair 1.88, second pair 0.98, latch pair 0.58, regenerative NMOS 0.46 mV), against 2.65 mV
  from the 50 seeds. Fix: Nbd, Ntail1 and Ntail2 at 16, 64 and 32 fins, with the same 1:4 and 1:2
  ratios. A 3-sigma draw of the diode now moves tail1 from 33 uA to 20 or 52 uA at ss (11 or 44 uA
  about 25 uA before). The high draw leaves tail2 0.06 V (0.12 V before), and the 50 seeds still
  improve. The lower fin density also brings the currents to the 10, 40 and 20 uA the sizes were
  written for (8.6, 32 and 17 uA at tt before), so the first stage's load drop at ss goes from 0.21
  to 0.28 V and the enabled comparator draws 13 to 18 uA more. zqcal_mc: 6.18, 6.63 and 6.03 mV at
  tt, ss and ff. The zqcal bench keeps every trip code of the old bias at every corner and rscale
  but one (the swapped pull-down at ss with rscale 0.8, 57 to 56), with the same margins (22 / 31,
  50 / 2 and 7 / 49 LSB at tt, ss and ff). A 32/128/64-fin bias gave 6.51 mV at ss, and the same
  with 52 kohm of Rbias (old currents) 6.74 mV. We kept 16/64/32, because the larger bias buys
  0.1 mV and takes more of the second stage's headroom on a high draw. Runs: `signoff sim ...
  zqcal_mc --corner C` and `signoff sim ... zqcal --corner C` of 2026-12-20, and scratch operating
  points and zqcal_mc runs of the three biases at ss.
- **The first comparator read came before the reference had settled.** Symptom: the ZQ FSM read the
  comparator 5 cycles (10 ns) after raising zq_en, while vref starts from its idle level (0.62 V at
  ss, held there by the header's leakage) and needs 0.35 us at ss to come within 0.1 mV of its
  final value. Cause: the 30k/30k string on 2 pF, about 43 ns at ss with rscale and cscale at 1.2.
  Fix: the FSM waits 260 cycles (0.52 us, 1.5 times the ss figure) after zq_en with the comparator
  clock off, and the zqcal bench measures the settling from the idle operating point
  (vref_en_settle_ns 199, 347 and 135 ns at tt, ss and ff). Runs: `signoff sim ... zqcal --corner C`
  and `signoff sim ... logic` of 2026-12-20.

## PVT detectors

- **The operating point failed.** Symptom: "Transient op failed, timestep too small" after a
  6-minute run. Cause: the inner nodes of the weak stacks are held only by devices that are all off,
  and the kit cells on the bench made gmin and source stepping fail. Fix: the bench starts from uic
  with two warm-up launches. Run: the first `signoff sim ... pvtdet --corner tt`.
- **A late long tap at ss.** Symptom: on launch 1 the P long tap crossed 2009 ps after the launch.
  Cause: the stacks had not reached their periodic state, and a 1-fin reset closed to within 190 ps
  behind the launch edge. Fix: a 2-device reset stack and two warm-up launches. Run: plain ngspice
  at ss (first cut, 55 stages).
- **Idle current read too early** (4.5 uA at tt). Cause: read while the lines settled after uic.
  Fix: read over 4 to 6 ns. Run: plain tt and ss runs.
- **Wrong corner ratios.** Symptom: a 12-stage chain predicted ss/tt = 1.38, the whole line gave 1.53.
  Fix: taps placed from per-stage arrival times in the whole bench at tt, ss and ff. Runs: plain tt,
  ss, ff runs of 80-stage lines.
- **Open: no P/N separation.** With a 30 mV Vth shift on a 12-stage chain of the block's stage at tt,
  the P line slows 3.4 % for a weaker PMOS and 5.2 % for a weaker NMOS, the N line 5.0 % and 4.8 %:
  both detectors read the joint corner, because the restoring inverter and the reset put the other
  device in the launch path (no stage variant did better than about 1.2 : 1). Harmless at the
  locked corners, where P and N move together; the kit has no skewed models.
- **Open: passives against transistors.** Wire loads are a large share of each stage's load, so
  cscale moves the delay by about 13 %: ss models with cscale 0.8 read 00 with the N margin at
  4.1 %, and ff models with cscale 1.2 read 3 / 1 with margins 2.1 / 0.3 %. ff at 0.735 V 105 C reads
  01 (margin 0.1 %); no tap position keeps it 8 % clear while tt and ff keep theirs. There is no
  temperature inversion (hot is slower), so ff at 0 C stays the fast extreme. Runs: plain ngspice
  copies of the tt run with the point's models, supply, temperature and scales.
- **Gate-loaded stages against the passive spread (recorded attempt, not kept).** Tried: a 30-fin
  gate load on x in every stage (a PMOS gate with source and drain at VDD on the N line, an NMOS gate
  at VSS on the P line), so that device capacitance rather than wire sets the stage delay. The slower
  stage shortens the lines to 23 and 21 stages, with taps at y17 / y22 (N) and y15 / y20 (P), each
  trimmed by the load of its own stage (N 35 and 33 fins, P 44 and 33). The passive spread halved:
  from cscale 1.2 to 0.8 at ss the N short tap moves 6.3 % (1197 to 1122 ps), and both crossings
  read their corner's code. But the corner spread narrowed with it, and every locked corner lost
  margin (P / N in % of delay, all at the bench's 1 ps step):

  | point | committed lines | gate-loaded lines |
  |---|---|---|
  | tt | 13.8 / 13.8 | 11.7 / 10.4 |
  | ss | 19.4 / 17.6 | 17.0 / 15.3 |
  | ff | 14.8 / 13.8 | 11.9 / 10.5 |
  | ss, cscale 0.8 | 0 / 0, N at 4.1 | 0 / 0, 12.0 / 9.7 |
  | ff, cscale 1.2 | 3 / 1, 2.1 / 0.3 | 3 / 3, 6.5 / 4.8 |
  | ss, wload doubled | ncode 10 | ncode 10 |

  No tap trim recovers the locked margins. The long taps move only 1.24 (N) and 1.27 (P) times from
  ff to tt, where 13.8 % at both corners needs 1.32, so the best even split is 10.6 % (N) and 11.9 %
  (P). With every wire load doubled at ss the launch edges stay inside the period (long taps at 1898
  and 1836 ps, P / N), but the N line's reset passes its long tap 3070 ps after the launch, after the
  next sample at 3018 ps, so the flop still holds the last launch's level and ncode reads 10. Cause:
  the reset pull-up (two 1-fin PMOS in series) charges x against the PMOS gate load while that gate
  is fully on, because x is low. A load meant for the launch edge must leave the reset edge free.
  Fix: none; the committed lines were restored. Runs: `signoff sim benches/blocks.toml pvtdet
  --corner tt|ss|ff` on both versions; the crossings (scripts/crossed.py's ss_rc_fast and
  ff_rc_slow) and ss with wload 0.3 fF as corners of a scratch configuration that includes
  benches/blocks.toml; a plain ngspice copy of that ss deck run to 12.8 ns with each tap's launch and
  reset crossings printed. The committed lines' crossed figures are the plain ngspice runs above,
  and their doubled wire load run is `make wireload2` at commit a0641ba.
- **A launch's level left on a tap at the next sample (design review W13).** Symptom: with every
  wire load doubled at ss, ncode read 10 on every launch, and the P long tap was found after the
  next launch, so the pvtdet bench printed no margin and the model bench stopped. Cause: each
  stage's reset, two 1-fin devices in series, ran only 1.07 (N) and 1.26 (P) times as fast as the
  launch (per stage at ss with doubled loads: N launch 38.5 ps and reset 35.8 ps, P 42.4 and
  33.6 ps). The N long tap was reached 2447 ps after its launch and reset 3272 ps after it, so it
  still held that launch's level at the next launch's sample, 3018 ps after it, while the short
  tap (1751 ps) had not been reached: 10. A tap holds the last launch's level at a sample only if
  its reset comes more than a period after the sample while the launch reached it within one and a
  half periods, so any reset slower than 1.5 times the launch leaves a range of slow lines that
  read a wrong code (01 or 11 as well, once the short tap falls in it). Fix: one reset device a
  stage, sized so that the reset wave runs more than 1.5 times as fast as the launch at every
  corner: 1 fin in pvtdet_p (1.59, 1.60 and 1.69 times at ff, tt and ss), 2 fins in pvtdet_n
  (1.98 to 2.1 times). One fin in pvtdet_n gave 1.47 to 1.49 times, and two in pvtdet_p ran 2.2
  times and, with doubled wire loads at ss, cleared the launch by stage 36, short of any use for a
  long tap at ss. The launched pulse now dies where the
  reset catches it, so a slower line reads 00. The P line runs 7 to 10 % faster with one reset
  gate a stage input, and its taps moved from y41 / y58 to y45 / y64 (65 stages); the N long tap
  moved from y63 to y62 (63 stages). The pvtdet bench now takes a tap's arrival past any pulse
  that ends before the sample (the last launch's), counts a tap not reached within the period as
  not arrived, checks every code against its taps, and runs a case past the slow end with the
  detectors at 0.45 V. Runs: plain ngspice copies of the bench deck printing every stage's launch
  and reset crossings, at ss with doubled wire loads (both versions), at tt, ss and ff, and at tt
  with the detectors at 0.45 V, where the first cut reads ncode 10 (its N long tap reached 2487 ps
  after the launch and reset 3255 ps after it) and the new lines read 00; then `signoff sim
  benches/blocks.toml pvtdet --corner tt,ss,ff` and the doubled-load and crossed runs named in the
  datasheet.

## Logic

- **Half-rate training never started.** Cause: the start pulse came while the sequencer was still
  running its post-resume check. Fix: start, resume-check and code-write requests are held until the
  sequencer is free. Run: the logic bench's rate case on development parameters.
- **About 50 % errors and a false latency slip after a rate change.** Cause: the previous resume's
  latency search ran on the gated clock and froze in idle. Fix: mode control waits for any check to
  end before gating, and the latency compare uses the index of the word on the wire. Run: the same.
- **1834 errors after a host code write.** Cause: the strobe code changed while the checker stayed
  locked on the old bit alignment. Fix: a code write is applied with the strobe gated, then the
  checker relocks. Run: the same.
- **95 unknown bits in the reset test.** Cause in the testbench: a reset that starts low gives Icarus
  no falling edge. Fix: reset starts high and falls. Run: `python3 benches/logic.py`.
- **ss trained to the safe codes (no eye).** Symptom: logic_train_failures = 1 at ss, status 0x01a1,
  VREF 30 and strobe 60 loaded, in the model bench of the CI-equivalent run of commit f70c4d3. Cause:
  at ss the strobe step is about 3.3 ps, so a 0.7 UI opening spans three coarse points of 8 codes,
  under the no-eye threshold of four. Fix: min_pass resets to 2 (the no-eye case has none); the
  logic bench then trains ss to VREF 38, strobe 23 with 0 PRBS errors. Run: that run's
  model/ss/logic_train, then `python3 benches/logic.py --out DIR`.
- **Icarus refused a packed-array localparam and enum ternaries.** Fix: a flat 12-bit table read by a
  function, and if/else. Run: the first Icarus build.

## Model and model bench

- **Energy tests passed with factors of 8 and 2 planted.** Cause: pytest.approx keeps a 1e-12
  absolute tolerance, which swamps energies of 1e-13 J. Fix: abs=0 on every small comparison. Run:
  a scratch copy of the model with planted slips.
- **Half the bits wrong with the strobe one UI later.** Cause: the model's checker tried alignments on
  earlier bits only. Fix: alignments from -8 to +8 bits. Run: a strobe-code sweep on synthetic
  parameters.
- **VREF sweep too slow in the model bench.** Symptom: 1.5 s an operating point, 98 s for 64 codes.
  Cause: floating decoder nodes in vrefdac need gmin stepping. Fix: 9 codes simulated, the rest
  interpolated along the string (said in the parameter file). Run: the model bench's vref step at tt.
- **tx operating point failed.** Cause: with all four clock phases low no ser4 slot drives its node.
  Fix: ck180 and ck270 start high, as the phases before t = 0 leave them. Run: the model bench's tx
  step at tt.
- **DQS delay at code 0 two periods long.** Cause: dqsdly's enable flops swallow the first pulses.
  Fix: one pulse is left out of the strobe as a mark to count from. Run: the model bench's dqs step.
- **Early clk_f right after a code change (3 to 7 ps).** Cause: edges meet load plates left at vss by
  the change (the quiet-line fault of design review V2). Fix: a later pulse is measured. Run: the
  same.
- **VOL 13 to 15 mV off in the edge run.** Cause: the RX pad still settles on the channel's slow tail
  1.46 ns after an edge. Fix: VOH, VOL and the termination power come from operating points. Run: the
  model bench's tx step at tt.
- **No mark found at ss.** Symptom: "dqs clk_r: 0 marks (a pulse left out) found" at ss. Cause: at ss
  the enable flops swallowed the pulses before the mark, so clk_r started after it. Fix: the mark
  is the 7th pulse, not the 4th. Run: `signoff sim ... model --corner ss,ff`.
- **Code 255 lost at ss.** Symptom: no clk_r edge near the predicted 1030 ps. Cause: dqsdly loses
  pulses at long codes at ss (design review V2, closed by its second attempt). Fix, in the bench only: code 255 serves to
  check the bit weights' sum, so its loss was printed (dqs_c255_measured = 0) and not fatal; the
  block stays on the pending list. Code 255 was later dropped from the run to save CPU (below).
  Run: the model bench's dqs step at ss.
- **No aperture order at ss and ff.** Symptom: the 80 % flip 1 ps before the 20 % flip on a 0.25 ps
  scan. Cause: the aperture is narrower than the scan separates. Fix: the magnitude is kept (at
  least one scan step) and aperture_order_ok is printed. Run: the model bench at ss and ff.
- **Model steps over their CPU budget (design review V9).** Symptom: 1108 to 1254 CPU-s a corner in
  the CI-equivalent run of commit f70c4d3, against 300, run twice a corner (model and lane
  benches). Attempts: (1) the zqcal deck runs one rscale pass for the model (460 to 160 s) and the
  row-less block benches left CI; (2) pvtdet at a 2 ps step (590 to 300 s); (3) the pvtdet run ends
  after the first launch past the two warm-up launches and skips the idle run, at a 4 ps step
  (codes equal, margins 19.75 / 18.13 % against 19.43 / 17.69 % at 2 ps, 100 to 57 s at ss); the
  strobe table measures codes 0, 7, 8, 16, ..., 128 (bits 0 to 2 share code 7's weight 1 : 2 : 4,
  and code 255, the additivity check, is dropped), 16.7 to 12.1 ns of simulated time; the legs of
  drv, odt and zqcal share their pull-up code inverters (12 devices a parent in place of 12 a
  leg). A 4 ps step on the strobe run was tried and dropped: 305 to 209 s, but every delay moved
  1.2 to 1.4 ps against the 2 ps step the lane runs at. Now 509, 534 and 555 CPU-s at tt, ss and
  ff, with the strobe table (196 to 215 s) and zqcal (87 to 97 s) the largest. Open. Runs: scratch
  `model.py --only pvt|dqs` runs at ss; `signoff sim ... lane --corner tt|ss|ff` (cpu_s).
- **The model's eye width 20.04 % off at ss.** Symptom: model_eye_error missed at ss by 0.04 % (model
  0.764 UI, lane 0.637 UI at the trained VREF of 493 mV); tt and ff at 12.3 and 12.5 %. First
  recorded attempt: the cause was taken to be the superposition of isolated edges and not shown.
  Second attempt, the cause shown: the model's RX pad against the lane's on the same PRBS7 bits
  rose above VOH after every rise (0.68 V against 0.64 V at ss) and sat high after falls. Each
  response table was stretched to reach the settled swing at its own end, but the lossy channel's
  slow tail leaves a table 2 to 3 % of the swing short after 1.46 ns (rise 0.250 to 0.657 V, fall
  0.665 to 0.252 V, against VOL 0.239 and VOH 0.665 V at ss), so every edge came out 3 to 5 %
  large over its first nanosecond. Fix: a table is divided by the settled swing and not stretched,
  and the remainder enters when the edge counts as settled. Tried and dropped: one shape for both
  edges (eye 0.569 UI against 0.637), and an exponential tail fitted to each table's last 500 ps
  (a 2 ns time constant on the rise; eye 0.410 UI). The RMS difference between the two RX-pad
  waveforms fell from 35.0, 31.0 and 36.7 mV to 19.4, 17.1 and 20.0 mV at tt, ss and ff, and
  model_eye_error is 7.7, 12.5 and 9.9 % (width 0.9, 6.1 and 4.4 %). Runs: `signoff sim ... lane
  --corner ss` (the miss), scratch comparisons of the lane's lane.dat with the model on the same
  bits, then `signoff sim ... lane --corner tt|ss|ff` on the fixed model.
- **Test inputs broke the measurement cases' file list.** Fix: other benches' cases live in
  subfolders of tests/cases/. Run: `python3 -m pytest tests/test_measure.py`.
- **The VREF kick's peak from rest was measured in a state the slice never rests in.** Symptom: the
  model bench printed 7.38 / 5.41 / 10.79 mV at tt / ss / ff (CI run of commit 21bdef6), against
  the byte kick budget of 5 mV, while the vrefdac bench gave 3.25 / 2.81 / 4.60 mV. Cause: the
  vref deck held the falling-edge slicers in precharge (clock tied low) and started the rising
  group from precharge, so the first strobe edge drew 8 slicers' charge with nothing giving it
  back. In idle dqsdly's gate is closed with out_r low and out_f high, so the falling group sits in
  evaluation with its decision held, and the first edge after a resume precharges it as it
  evaluates the rising group. Fix: clk_f rests high and both clocks come from matched bench
  buffers, clk_r rising as clk_f falls on the first edge and complementary after it. VREF is held
  at its operating point while the falling group decides, let go 60 ps before the first input
  change, and checked to stay within 0.05 mV until then. An operating point with clk_f high
  landed on the latches' metastable point (their decision then kicked VREF by 0.78 mV before the
  first edge at ss), and with node sets or .ic on the latch it failed to converge at some codes.
  Precharge node sets on every slicer and a 1 Tohm shunt on every node made every operating point
  converge at the three corners. The data-dependent kick is unchanged (-0.55 / -0.47 / -0.65 mV).
  The common part handed to the model as kick_common_v fell from -5.37 to -0.55 mV at ss, since
  the falling group's precharge now offsets the rising group's evaluation. Peak from rest 2.82 /
  2.61 / 3.92 mV. Runs: `python3 benches/model.py --only vref` at tt, ss and ff on commit b673049,
  with the header and cells of the CI run of commit 21bdef6.

## Model answers every code (design review W5, W6, W14)

- **The open-pin case had the wrong rails.** Symptom: with the comparator computed from the pin,
  zq_open ended with both pull-up trips on 0, and the case expected 63. Cause: the bench's open
  pin answered 1 (asks a higher code) at every probe, a stand-in chosen for the rail check and not
  from the pin. An open pin sits at VDDQ, so the pull-up reads too strong at every code. Fix: the
  pins are 0 and infinite resistors in the computed comparator, and the cases expect 0 (open) and
  63 (shorted). Run: the logic bench on the new model (development run of 2026-12-21).
- **The typical ZQ codes' edge set refused at ss.** Symptom: "tx: slew: the falling edge ... does
  not cross the 20 % level within one UI" in the model bench at ss. Cause: at ss the typical codes
  (25, 26) give a 55 ohm pull-down against a 88 ohm termination, and the TX pad dwells on the far
  end's reflection above 20 % of its swing for over a UI. The slew is no figure of that set, which
  only carries data after a ZQ error. Fix: the set is measured without its slew (the parameter
  file makes the slew optional in further sets and required in the logic's own). Run: `make params`
  (development run of 2026-12-21), ss.
- **The typical codes' rise ran past the edge run at ss.** Symptom: "tx: the run ends before the
  rising response does". Cause: the slot-to-pad latency of that set is 195 ps at ss, and the run
  allowed 150 ps. Fix: the run and the latency check allow two UI. Run: the model bench's tx step
  at ss on codes 25, 26, 111111, then `signoff sim ... model --corner ss`.
- **make params copied the parameter file of a failed run.** Symptom: after the ss failure above,
  model/params/ss.json was the provisional file the bench writes for the logic's calibration step.
  Fix: make params first reads each corner's log for a finished training and no bench error. Run:
  the same.
- **The logic's resumes timed out with the pad modelled only on valid code sets.** Symptom:
  rate_and_idle_phase1 and phase2 ended with STATUS 0x01c0 (time-out) after each resume. Cause:
  the first rule for when the bench models the pad (a centring, or a valid code set) left the
  resume into 4.0 Gb/s on a not yet trained set with no data, though the logic checks its lock
  there. Fix: the pad is modelled in every step of the sequencer but ZQ and PVT, and at rest on a
  valid set. Run: the logic bench on the new model (development runs of 2026-12-21).

## Logic layout (OpenROAD flow)

Runs of 2026-12-20: two development runs of `make` in $FLOW_HOME with
`DESIGN_CONFIG=flow/config.mk`, then the script as a sign-off bench in a development configuration,
twice (run1 and run2). It is not a bench of the sign-off yet (the run's time, below). Slacks are at the flow's slow Liberty corner (0.63 V, 100 C) with the 5 % derate unless a
line says otherwise.
- **The strobe domain's FIFO write missed by 306 ps after placement.** Cause: `pairs == 7 && !full`
  was decoded in the write cycle and fanned out to the enables of all 1024 entry bits, while a
  strobe period is 250 ps and a resettable flop's clock-to-q alone is about 100 ps at the slow
  corner. Fix kept (rtl/dq_rxpath.sv): the entry to write, or none when full, is registered two
  strobe cycles ahead. The worst strobe path after the tree went from -346 ps (first run) to -117 ps
  (run1), and the logic bench still passes 10 of 10 cases with no unknown bit after reset
  (`signoff sim signoff/coolant_dq.toml logic`). Still missed: see the remaining misses below.
- **The word clock landed on a tie cell.** Symptom: STA-1062, "generated clock clk source pin
  u_clkdiv.clk$_DFF_PN0__333/H missing paths from master clock". Cause: the floorplan names the tie
  cell of the divider flop's set pin after the flop, so `u_clkdiv.clk$*` matched it too. Fix: the
  SDC takes only cells whose master is a flop.
- **`d*` also matched `dly_code`, `dly_en`, `dly_half` and `dqsrx_en`.** Symptom: the d window
  reported an analog control's path. Fix: `d[*]` in the SDC and in the bench's reports.
- **The tree builder crashed (signal 11 in separateMacroRegSinks).** Cause: with
  `DONT_BUFFER_PORTS = 1`, tried to take 35 ps off `d`, the word clock net drove the `clk_out` port
  directly. Fix: ports are buffered again (the stock setting).
- **The strobe reset's release missed recovery by 127 ps on `f_cap`.** Cause: `rst_r_n` is
  launched on `clk_r` and `f_cap` is on `clk_f`, half a strobe period later. The two-cycle
  exception for the release did not apply in run1, because OpenSTA keeps the netlist's escapes in
  flat names and the SDC's `rst_sync\[1\]*` matched no cell. Fix: a `?` for each bracket and a flop
  filter (run2).
- **run1 did not finish.** Symptom: "the command of bench flow had not finished after 40 minutes".
  Cause: at 45 % utilisation and a placement density of 0.6 the detailed router left 3105
  violations after its first pass (1140 of them end-of-line keep-outs on M2, with no global
  congestion) and took about 17 minutes a pass on two cores. The repair after global routing also
  took 6.5 minutes (690 CPU-s) on paths it cannot fix. Fix tried in run2: 35 % and 0.45, total-slack
  repair on the worst 5 % of endpoints, at most 4 router passes.
- **run2 did not finish either.** Symptom: the detailed router's first pass left 2781 violations
  after about 14 minutes on two cores, and its second pass ran at the same speed, so the four passes
  could not end inside the bench's 75 minutes. run2 was stopped in the second pass. It had spent
  928 CPU-s up to global routing (CTS 250 s and the repair after global routing 508 s of it). Fix
  tried: `DETAILED_ROUTE_END_ITERATION = 1`, which stops the router after its second pass, and
  `python3 flow/run.py --work` on run2's folder. The router then took 28 minutes (3282 CPU-s) and
  left 232 violations, and the script timed the extracted block (the datasheet's figures). Open:
  the router's time, not congestion (global routing left no overflow), keeps the bench over CI's
  budget.
- **The rx capture misses setup by 21 ps at slow once routed.** Cause: the flow puts hold buffers
  on `rx_r` and `rx_f` at fast, where the slicer's clock-to-q is 11.8 ps and the strobe tree about
  60 ps, and the same buffers are about twice as slow at slow. Open.

Misses that the flow cannot repair, seen on run1's clock-tree database (development STA at the
slow corner with placement parasitics, the bench's own SDC and derate) and again on run2's globally
routed database (the figures in the datasheet):
- **`d[*]` settles 404 ps after ck0 (limit 300).** Cause: ck2g reaches the gearbox's output flops
  through two root buffers, the ck2g clock gate (an INVx1 and a NOR2x1, 83 ps slew) and two
  levels of the gated tree, 240 ps in all, before 100 ps of clock-to-q, the output inverter and the
  port buffer. Open: the output flops would need a short ungated branch of ck2g, or a sized gate.
- **`clk` to ck2g crossings miss setup by up to 392 ps.** Cause: `clk` comes off the divider flop
  and drives about 2400 flops, so its edges reach the registers about 710 ps after ck2g's edge,
  against about 250 ps for ck2g's own registers. `gate_en` then reaches the ck2g gate's enable flop
  (falling edge, 250 ps) and `half` the divider flops (500 ps) after the edge that should take them.
  Open: both are quasi-static and would need two-flop synchronisers on ck2g.
- **The ck2g clock gate misses its gating check by 63 ps.** Cause: its falling-edge enable flop
  leaves half a 2 GHz period for clock-to-q and the skew to the gate. Open: the kit's ICG cell for
  the 2 GHz gate.
- **ck2g to `clk` paths miss hold by up to 231 ps at the slow corner** (`sent_position` into the
  latency compare, and the release of `rst_ck_n` into the `clk` domain's synchroniser). Cause: the
  same 460 ps between the two trees. The flow's hold repair did not reach them.
- **The strobe domain misses setup by 117 to 162 ps after the fix above.** Cause: after a 105 ps
  clock-to-q and 26 ps of tree skew, 250 ps leaves about 105 ps for a fan-out of 128 entry bits or a
  4-bit increment and its Gray code. Open: the write pointer and its Gray code precomputed a cycle
  ahead, and entry enables duplicated per byte.

## Logic after the clock and strobe-domain rework

Development runs of 2026-12-20 on the reworked logic (one clock tree gated at the root, a strobe
domain of capture, shift and counter, FIFO entries on their own gated strobe clocks): the logic
bench (`python3 benches/logic.py --out DIR`), the stock flow's synthesis alone (`make synth` in
$FLOW_HOME with `DESIGN_CONFIG=flow/config.mk`), and `python3 flow/run.py --work DIR` (runs named
by their folder below).
- **Synthesis stopped on an unmapped memory.** Symptom: "Cell dq_ctrl.u_rxpath.mem is an unmapped
  internal cell of type $mem_v2" and check -assert failed. Cause: the FIFO entries were an
  unpacked array written from four gated clocks, which Yosys infers as a memory with four write
  ports. Fix: a packed array, which stays as flops on their own clocks.
- **A resume into 4.0 Gb/s set the slip flag.** Symptom: rate_and_idle_phase1 and _phase2 failed
  with STATUS 0x2980 after the resume to 4.0 Gb/s (logic bench). Cause: at half rate the word
  clocks have two edges a word, and `dly_en` could open on either, so the strobe domain restarted
  eight bits apart after an override and after a resume. Fix: `dly_en` is a register that moves
  only on edges that carry a word. All cases pass.
- **Setup at slow missed by 72.5 ps after routing** (run flow1, the first reworked logic; routed
  with no violation, hold +49.6 ps at slow, setup +68.1 and hold +21.7 ps at fast, d 229.3 ps at
  slow and 85.7 ps at fast). Causes: in the strobe domain the cycle counter fed a 3-bit increment
  and the write pointer through resettable flops (92 ps clock-to-q) inside a 250 ps period
  (-75 ps); and the `d` register's nibble select shared the phase flop with the gearbox, whose
  crossing from the root to the later gated tree took five hold buffers into the `d` path
  (-41 ps). Fixes: a one-hot ring counts the strobe cycles and the pointer's increment is formed a
  word ahead; the gearbox decodes its own copy of the phase on `gck2g`.
- **The tree builder's hold repair crashed.** Symptom: "ODB-1200 InsertBufferBeforeLoads: Load pin
  '_17249_/SN' is not connected" in 4_1_cts after 630 iterations, with 1196 hold endpoints and
  -92.6 ns of hold TNS (runs flow2 to flow4, of the same logic with three floorplans). Cause: the
  FIFO entries took the shift on the same strobe edge through their gates, whose outputs reach the
  entry flops about 160 ps after the shift's own clock, so every entry bit missed hold. Fix: the
  entries are written by the falling strobe edge, through gates that pass the inverted strobe,
  half a cycle after the shift moves.
- **The hold repair crashed again, on a half adder.** Symptom: the same ODB-1200 on pin SN of an
  HAxp5 cell, with about 400 hold endpoints (runs flowA and flowD). Cause: the register port's
  inputs were timed against the word clock's rising edge with 100 ps of hold, where the host drives
  them half a word period later, and the word domain's reset release was timed for removal
  against gclk; the repair of these paths buffered a net that a half adder's carry drives, and the
  resizer listed the cell's sum output as a load. Fixes: the inputs against clk_out's fall as
  before (1100 to 1400 ps after the edge), the release untimed against gclk (gclk is off while it
  happens), and the platform's adder mapping left out (ADDER_MAP_FILE empty), because flowD, with
  only the phase counter's adder rewritten, crashed on another half adder. Synthesis then gives
  11,155 cells in place of 10,189.
- **Setup at slow missed by 49.7 ps in the strobe domain and by 21.8 ps at zq_clk after the tree**
  (runs flowA and flowE). Causes: resettable flops (115 ps clock-to-q at slow) for the write
  pointer's increment and the entry gates' enables inside a 250 ps strobe period (the enables have
  half of it); and zq_clk_en and pvt_clk_en, launched on the gated tree, decoded into the analog
  clocks on the root's branch, about 250 ps earlier. Fixes: the strobe domain's counter, pointer and
  gate enables reset synchronously on the strobe's first edges (only the pointer's gray copy, which
  the reader sees, keeps its asynchronous reset); each analog clock's enable passes one ck2g flop.
- **The flow costs 65.5 CPU-minutes, over the aim of about 20** (CI run of commit 21bdef6, 43 of
  them in the detailed router). Cause: the router's first pass leaves about 2900 violations on
  ASAP7's lower layers and the next two take most of the time (2868, 194, 59, then 0). Attempt,
  not kept: one site of cell padding in global and detailed placement (run flowG), whose first two
  passes left 2431 and 264 violations against 2373 and 183 without it (run flowE); it was stopped
  there. The flow took 2,231 CPU-s in the CI run of commit b707dd2, inside the plan's budget
  of 2,400.
- **The first planted flow fault was caught by 2.9 ps only.** The flow given the slow corner alone
  (run flowC, the logic before the two fixes above) left hold at fast at -2.9 ps, on the rx
  capture (setup at slow -41.4 ps, from the misses above). A catch that rests on 3 ps of one run's
  placement is no test, so the planted flow fault is a late derate typed 1.005 for 1.05, which the
  derate row reads back.
- **Setup at slow missed by 3.2 ps after routing, then by 1.2 ps in the strobe domain** (CI run of
  commit a2c64e1, flow_setup_slow -3.2 ps where the run before had +5.97; then run flow1 on
  2026-12-21, whose global route left -1.16 ps). The only input that changed in the first was the
  SDC's slicer clock-to-q (33.9 / 17.5 ps for the preamplifier slicer), which moved the placement.
  Causes: the `d` register's nibble select still took `phase[0]` itself, and the six hold buffers
  that `phase` needs on its way to the gated tree sat before the branch, in the `d` path; with that
  path fixed, the strobe domain's reset release (a 107 ps resettable flop at slow) reached the
  cycle counter and the entry enables through the buffer tree of the whole reset net, 1.2 ps late
  in a 250 ps period. Fixes: the nibble select is a ck2g copy of `phase[0]` of its own; the write
  side's synchronous reset takes a second release flop, which holds the inverse so that synthesis
  keeps it apart (a plain copy was merged into the first; the SDC leaves its set pin untimed, as it
  does the first's clear). Run flowB, with both: +7.81 ps after global route and +12.18 ps at slow
  after routing (hold +21.96 / +14.44 ps at slow / fast); the logic bench on it: 19 cases, 0 failures.
  The CI run of commit ecfa4ff routed the same sources to the same figures.
- **The flow ran past its own 60-minute time-out** (run flow1, 2026-12-21, stopped in the detailed
  router's second pass). Cause: that day's machine ran one thread 1.4 to 2.4 times slower than the
  one of the CI run of commit a2c64e1 (the tests took 157 s against about 65 s; in the CI run of
  commit ecfa4ff the model steps took 2206 CPU-s at tt against 1311, the lane 2179 against 1589). Fix: the flow's time-out is 270 minutes, under the bench's 300,
  and every bench's minutes were raised with room for such a machine and shared cores.

## Every wire load doubled (make wireload2)

The lane bench, with its model steps, was run at tt, ss and ff with wload doubled on every net
(drvleg, which already carries twice the estimate, then four times), outside CI.
- **The PVT detectors read one corner slower.** Symptom: tt reads pcode = ncode = 0 (slow) with its
  short taps at 1126 and 1159 ps against the 1013 ps sample, and ff reads 1 (typical), with margins
  of 9.6 to 12.6 %. Cause: wire loads are a large share of each detector stage's load (the same
  cause as the passive spread of the crossed corners), so doubling them slows every tap by about
  15 %. The logic then loads the slow corner's slew code at tt (111: 8.10 / 7.40 V/ns) and the
  typical code at ff (001: rise 8.89 V/ns, 0.11 V/ns inside 9.0). Every binding row is still met at tt and
  ff. Open: the taps would need to be placed on the drawn detector's own wire loads.
- **ss does not run.** Symptom: at ss a long tap arrives after the next launch (the
  measure finds no crossing before 7 ns) and ncode reads 10, so the model bench stops before the
  logic and no lane runs. Cause: the same slowing, on the slowest corner, pushes the long tap past
  the 2 ns launch period, and the first cut's reset was too slow to clear it before the next
  sample. Fixed in the detectors (PVT detectors, a launch's level left on a tap): the pvtdet bench
  at ss with doubled wire loads reads 00 / 00, and after the fix below `make wireload2` on commit
  23f6440 ran the whole lane at ss with every binding row met. Runs: `make wireload2` at commits a0641ba and 40c0560
  (build/wireload2/lanes/spec/lane/ss_w2/pvtdet.log: the P detector's long tap measure finds no
  crossing, and ncode reads 10).
- **The strobe table's windows were too short at ss.** Symptom: on the fixed detectors the model
  bench at ss with doubled wire loads read 00 / 00 and then stopped on "dqs code 0: the measured
  strobe ends after its window (4.048 ns > 4.000 ns)". Cause: the windows of the strobe-table run
  were sized for the slowest locked corner at the estimated wire load (0.50 ns plus 3.2 ps a
  code). Fix: 0.60 ns plus 3.6 ps a code, 9 % more simulated time in that run. Runs: `make
  wireload2` on commit 5ea2749 (ss_w2, stopped), then on commit 23f6440.

## Crossed corners (make crossed)

The block benches were run once at ss models 0.665 V 0 C, ff models 0.665 V 105 C, ss models with
rscale and cscale 0.8, and ff models with rscale and cscale 1.2 (doc/crossed_corners.md).
- **dqsdly loses pulses at ss, 0 C** (code-255 windows 3.01 and 5.36 ns, two measures not found), so
  the ss failure of design review V2 is not only leakage at 105 C: it follows the +20 % passives with
  slow transistors. Closed by the second V2 attempt: on the 32-stage line at ss 0 C the dqsdly
  bench counts no runt and no unpaired edge, and the quiet bench's first pulse is within 0.1 / 0.2
  ps of the eighth (make crossed of 2026-12-20).
- **dqsdly with fast passives at ss:** out_f - out_r is 11.4 ps off at code 255 (budget 2) and one
  runt is seen on the enable toggles. The 32-stage line of the second V2 attempt brought it to 1.45
  ps, with no runt, but at ss 0 C the error is now 2.11 ps (budget 2). Open at ss 0 C (make crossed
  of 2026-12-20).
- **vrefdac** settles full scale in 21.96 ns at ss 0 C and 21.72 ns at ff with slow passives (budget
  20), and the byte's kick is 5.02 mV at ff 105 C 0.665 V (budget 5). The kick is closed by the
  resized slicer with clk_f idling high (4.65 mV at ff 105 C 0.665 V, vrefdac bench, development run
  of 2026-12-20); the settling stays open (22.36 ns at ss 0 C, 22.26 at ff with slow passives).
- **drvleg's step near the corner's own code** is 1.85 % at ff 105 C 0.665 V and 2.17 % at ff with
  slow passives (budget 1.75 %). Open, with the ff miss.
- zqcal and pvtdet were run at the crossings by their own benches (plain ngspice): every zqcal search
  ends inside the trim range (highest margin to a rail: 2 LSB at ss with rscale 0.8).

## Strobe drift after training (make drift, design review W9)

- **A supply rise inside the range costs more than the whole margin at ss.** Symptom: trained at ss
  (code 29, 23.6 ps time margin), the DQS pad to clk_r delay is 28.5 ps shorter at 0.700 V than at
  0.665 V, and 34.7 ps shorter at 0 C than at 105 C. Cause: the strobe path is about 4 UI of
  gate delay at ss with nothing on the DQ side to track it, and a resume keeps the trained code.
  No fix in the design: a strobe delay referenced to the clock is beyond the specification, so the
  datasheet gives the steps that use half the margin (12.7 mV down, 13.7 mV up, or cooling by 43 C
  at ss) and the host re-centres. Run: `make drift` on commit ea40d86, codes and margins from the CI
  run of commit 59e1367.

## The lane from a quiet strobe (design review W12, W15)

- **A strobe edge that no source edge made.** Symptom: the stand-ins' lane counted 157 strobe edges
  from 156 source edges. Cause: the stand-in dqsdly held both outputs low while en was low, so
  opening the gate with in low raised clk_f, an edge the transistor gate never makes (its out_f idles
  high). Fix: the stand-in idles as the block does (out_r low, out_f high). Run:
  tests/test_lane_behav.py on the first cut of the burst lane.
- **The lane costs twice its CPU.** Symptom: the ss lane took 1353 s against 580 s on the same codes.
  Cause: the 16 kit capture flops (about 40 % more CPU than 0.6 fF capacitors in 4 ns scratch decks)
  and the replay's PWL corners, each a breakpoint that cuts the step (about 15 % against the old
  ideal copy; a 2 ps grid gave 10,600 corners). Fix, in part: the replay is thinned to the corners
  it needs within 1 mV (1,300 at ss). The flops stay, because the capture flop is the slicer's load.
  Runs: the development lanes at ss of 2026-12-21 and the 4 ns scratch decks beside them.
- **Operating points with the kit capture flops.** Symptom: with the 16 kit flops on the strobe
  phases, the operating point of the model bench's strobe-table deck and of the lane failed at ff
  (gmin and source stepping failed, then the default transient operating point: "timestep too
  small"), and the VREF deck failed at ff from the second code on, while at tt it converged with
  the flops and failed without them (the lvt slicer's first cut). One flop alone converges at ff
  in every state of its clock and D. Cause: not isolated; the slicer and flop latches at their
  metastable points and the devices' thermal nodes leave gmin stepping little to work with. Fix:
  the lane and strobe-table decks keep Newton, gmin and source stepping, and where those fail the
  operating point comes from a 100 ns transient with the supplies ramped over 2 ns (`optran 1 1 1
  100p 100n 2n`, in place of ngspice's default 10 us transient without a ramp, which failed at
  ff). That transient alone, straight after Newton, converged in op-only lane decks at tt, ss and
  ff with VREF at its trained level (510, 485 and 545 mV at t = 0), but failed the strobe-table
  deck at tt and ss ("timestep too small"), which stopped the first CI start on commit d6371de
  after 22 minutes; the VREF deck
  keeps the op command, because an operating point that the transient finds leaves the op
  command's vectors at zero (vref_c0 read 4 nV), and instead takes each code's operating point
  from the node sets after a reset with a 10 Gohm node shunt: every code converged at tt, ss and
  ff, with kick peaks of 3.05, 4.47 and 4.04 mV. Runs: op-only decks and `model.py --only vref`
  and `--only dqs` development runs of 2026-12-21 on the model bench's netlists of that day.

## The first strobe after a quiet line on the strobe chain (design review W10)

The quiet bench (dqsdly_quiet) now drives the strobe chain in place of an ideal input into 15 fF:
the bench DQS source behind 40 ohm with 20 ps edges, pads, two channel copies, odt at the code
nearest 60 ohm, dqsrx, and dqsdly loaded by the byte's 16 slicers and 16 capture flops. A run-in
burst sets the gate flop, the line is quiet for 100 ns while the code goes to 255 (half = 1) and
then to 128, and a read burst follows with an 8-edge preamble, 16 data edges and a 2-edge postamble.
The rows take the first data-carrying pulse on each phase (bit 0 on preamble edge 8 - n) against the
eighth after it, with delays from the bench source's crossing. Runs are `signoff sim ... dqsdly_quiet
--corner C --out build/FOLDER` of 2026-12-21, with the folders named below.

- **The bench cost 24 CPU-min at ss.** Symptom: the first run on the chain (build/q1) took 1453 s,
  and a copy of its deck spent 653 s in the DC sweep of a replica odt over the 64 codes. Cause:
  every point of the sweep of the whole deck fell back to gmin stepping (about 500 iterations a
  point, "singular matrix" at internal nodes of the slicers and of dqsdly's tied-off gate load),
  and breakpoints every 2 ps over the bursts restart the step at a tenth, so the solver took about
  4.6 steps a breakpoint. Fix: the replica steps through the codes in the transient (400 ps a
  code, before the run-in); the transient stops, the code lines are set and it resumes. An
  unloaded capacitor carrying a sine over each burst holds the step near 2 ps by its truncation
  error, with no breakpoints. The ss run then took 270 s (build/q3) with the same figures within
  0.1 ps. The final deck takes 395 to 413 CPU-s a corner (2 ps steps over the run-in as well,
  below), against an aim of about 2 CPU-min.
- **The run aborted twice.** Symptom: "timestep too small" at ss at 58.64 ns, just after the code
  change, with 1 ns steps there (build/q2), and at ff at 27.99 ns in the run-in with 4 ps steps
  (build/q3ff). Fix: 4 ps pacing over both code changes and 2 ps over the run-in. Runs:
  build/q4ff, build/q4ss, build/q4tt.
- **The width row is missed at every corner, by the channel.** Symptom: the first data-carrying
  pulse is 5.00, 8.53 and 3.69 ps narrower than the eighth at tt, ss and ff (row: 2 ps), while its
  delay from the RX pad is within 0.34, 1.09 and 0.29 ps. Bit 0 falls on edges 5, 2 and 6 (paths
  of 3.89, 6.15 and 2.57 UI at code 128). Cause, by stage: the RX pad's own pulse is 4.29, 6.62
  and 3.16 ps narrow, dqsrx takes 0.73, 1.47 and 0.33 ps more off it, and dqsdly widens it by 0.02
  ps at tt and narrows it by 0.45 and 0.20 ps at ss and ff. At ss the pad's rising crossing of
  edge 2 is 3.87 ps late and the falling one of edge 3 2.75 ps early against the source: two edges
  after 100 ns at one level the channel copy is still settling. With ideal 60 ohm resistors in
  place of the odt (a scratch copy of the ss deck, build/qideal_ss) the pad's pulse is still 6.23
  ps narrow and the output 8.09 ps, so neither the termination nor the strobe blocks can bring the
  width within 2 ps. The preamble is already the longest that DDR5 reads allow (4 tCK), and at ss
  bit 0 falls on the first edge that passes the gate. No fix; the row stays pending with these
  numbers. Runs: build/q4tt, build/q4ss, build/q4ff.
- **Attempt 1 at the quiet rows: a quiet line at VDDQ (not kept).** Tried: in the gap both lines
  held at VDDQ (the source at vdd behind its 40 ohm, as a DRAM whose DQS driver is off leaves them
  with the termination), then dqs_t low for 1 tCK before the 8-edge preamble, so the line's
  differential rests near its toggling mean. At ss the first data-carrying pulse's delay error
  from the source fell to 1.74 ps (4.96) and its width error to 2.68 ps (8.53): the RX pad's pulse
  1.90 ps narrow and dqsrx 0.48 ps more. Not kept, because the width row is still missed and the
  driven quiet line (dqs_t low) is the harder case, which the bench keeps. Run: `signoff sim
  signoff/coolant_dq.toml dqsdly_quiet --corner ss` on a scratch copy of commit d6371de,
  2026-12-21.
- **Attempt 2: a degenerated dqsrx input pair (not kept).** Tried: each amplifier's tail split in
  two 2-fin halves with 10 kohm and 10 fF between the pair's sources (a zero near 1.6 GHz), so that
  the receiver weighs the pad's recent edges above its slow settling. At ss the receiver's own part
  of the width error fell from 1.47 to 0.23 ps, but the row's figures only went from 4.96 to 4.33
  ps (delay) and 8.53 to 7.34 ps (width), because the RX pad's pulse is still 6.62 ps narrow at
  the crossing the pair switches on, and the dqsrx bench's DCD grew from 0.51 to 1.24 ps (delay
  27.4 / 26.2 ps, bias 34 uA). Run: `signoff sim signoff/coolant_dq.toml dqsdly_quiet --corner ss`
  and `signoff sim benches/blocks.toml dqsrx --corner ss` on a scratch copy of commit f9d509b,
  2026-12-21.
- **Attempt 3: the same pair degenerated harder (not kept).** Tried: 30 kohm and 6 fF between the
  sources (a zero near 0.9 GHz). At ss the receiver now widens the pulse by 0.71 ps against the
  pad's 6.62 ps narrowing, and the row's figures are 3.83 ps (delay) and 6.40 ps (width), but the
  dqsrx bench's DCD is 2.48 ps (budget 2; delay 27.6 / 25.1 ps, bias 33 uA). A linear equaliser
  ahead of a receiver that limits at the crossing can move the crossing only by what it takes off
  the low frequencies, and the pad's settling is most of the error, so no receiver change within
  the DCD budget closes 2 ps. Run: as attempt 2, 2026-12-21.
- **The quiet bench aborts at ff on the preamplifier slicer.** Symptom: in the CI run of commit
  a2c64e1 the ff run stopped at 28.1 ns in the run-in burst ("timestep too small", trouble with node
  xen.m), so the four rows had no value at ff; gear integration, a 10 Gohm node shunt and a tighter
  reltol aborted earlier still. Cause: the 2 ps pacing over the bursts was one step short of what
  the run-in needs at ff with the new slicers on the strobe. Fix: the pacing sine over both bursts
  at 160 GHz, near 1 ps a step; the ff run then completed with a delay error of 1.97 ps, a width
  error of 3.63 ps, swing 101.9 % and glitch 0.011 mV. Run: `signoff sim signoff/coolant_dq.toml
  dqsdly_quiet --corner ff` on a scratch copy of commit a2c64e1 with the change, 2026-12-21; tt and
  ss were not rerun with it.
- **The delay row first hid the channel.** Symptom: taken from the RX pad's crossing, the delay
  row passed at every corner (0.34, 1.09 and 0.29 ps), while from the bench source the first
  data-carrying edge is 2.28, 4.96 and 1.98 ps off. Cause: DQ is launched on time, so a strobe edge
  that the channel's settling moves is late against the data whatever the blocks do. Fix: the row
  is taken from the source's crossing, and it stays pending at tt and ss. Runs: the same folders.

## Model bench block steps at a fraction of their cost (design review X6)

The runs below are the model bench's ZQ, PVT, slicer and VREF steps (`run_zq`, `run_pvt`,
`run_slicer`, `run_vref` of `benches/model.py`) on the header and netlist of `signoff sim
signoff/coolant_dq.toml model --corner C`, or single decks taken from them, each in the named folder
under /work/runs/h1_model_blocks, 2026-12-22.

- **The VREF run never merged its slicers.** Symptom: the VREF step's deck held 16 slicers and 16
  kit flops, one each, though `slicer_loads` writes one slicer times 8 where the block has `m`.
  Cause: its test looks for `params:` on the slicer's `.subckt` line, and the sign-off netlist
  writes the parameter as a bare `m=1`. Fix: the VREF run takes its loads from
  `merged_slicer_loads`, which reads either form and refuses a slicer without `m`; `slicer_loads`
  is left as it was for the strobe table. Run: `benches/model.py` steps at tt in
  /work/runs/h1_model_blocks/new1_tt.
- **The unloaded VREF sweep read 25 uV high.** Symptom: the vrefdac alone, swept over its codes,
  gave 0.492209 V at code 32 against 0.492182 V loaded. Cause: the loaded run's 10 Gohm node shunt,
  not the slicers (their gates draw no DC current). Fix: the same shunt in the sweep, which then
  matches the loaded level to 1 uV at tt, ss and ff. Run: new1_tt and expA at tt.
- **KLU failed the VREF sweep (not kept).** Symptom: "timestep too small" at code 23 (ss) and code
  63 (ff, trouble with node xvref.xdc.b0). Cause: not found; Sparse 1.3 converges on the same deck.
  Fix: the sweep runs on Sparse 1.3. Runs: new5_ss and new5_ff, then expV_ss and expV_ff.
- **Faster VREF sweeps (not kept).** Every code change needs gmin stepping, about 0.4 CPU-s a code.
  Tried at tt: itl2 = 400 (70 CPU-s), 5 (55), 15 (20.5 against 25, a small gain not checked at ss
  and ff), the codes in Gray order (33), code bits ramped between codes in quarter steps (the sweep
  stopped early) and gminsteps 3 or 4 (the sweep failed). Run: expA.
- **The merged VREF run crawled at ff on Sparse 1.3 (not kept).** Symptom: 3313 time points and
  172 CPU-s for the kick transient against 1371 points in the unmerged run. Fix: KLU, which took
  1371 points and 12 CPU-s to the same kick within 1 nV. Run: new6_ff, then expF.
- **Merged phase-load flops in the slicer bench on Sparse 1.3 (not kept).** Symptom: the first
  transient took 3751 iterations against 2392, with singular-matrix warnings in xdly, and the run
  was stopped after 9 CPU-min. Fix: KLU, on which the merged deck took 2391 iterations and 14
  CPU-s for that transient (30 on Sparse and 23 on KLU unmerged), with every figure of the
  bench unchanged. Runs: new2_tt, expS.
- **The aperture's first decision of a run read the other way (not kept).** Symptom: with coarse,
  1 ps and 0.25 ps passes the 80 % flip at tt came out at 25.375 ps against 25.125 ps, and the
  aperture at 10.00 ps against 9.58 ps. Cause: 25.25 ps was the first decision of its run, next to
  the flip, and the same step time later in a run reads 0; KLU was not the cause (the old fine scan
  on KLU gave the old decisions). Fix: each finer pass starts with a decision 6 ps ahead of the
  edge; the flips are then the old ones at tt. Runs: new4_tt, expK, ap2_tt.
- **pvtdet at a 6 ps step (not kept).** Symptom: pcode and ncode read 0 at tt against 1 on the
  4 ps step (35 against 62 CPU-s). The pvt step is left as it was. Run: expP.

## The model bench's strobe table and TX runs at a lower cost

The strobe table run now carries each phase's eight slicers and eight capture flops as one
instance, and the strobe table and TX runs go from Newton straight to source stepping. The attempts
below were measured and not kept.
- **A larger maximum step moves the strobe table (not kept).** Tried: the strobe table run at a
  4 ps maximum step instead of 2 ps. CPU fell from 207 to 117 s at ss, but every code's delay grew
  by 1.4 to 2.9 ps (code 0 414.61 to 417.21 ps, code 128 765.19 to 766.56 ps), because the error
  adds up over the line's 32 stages. The larger step buys time only by moving the table that the
  training reads. Run: run_dqs of benches/model.py with DQS_TMAX = "4p" through the header and
  netlist of `signoff sim signoff/coolant_dq.toml model --corner ss`, in
  /work/runs/h2_model_strobe_tx/t4_dqs_ss.
- **The TX run aborts at a larger maximum step (not kept).** Tried: the TX run at a 4 ps maximum
  step. At tt (codes 26, 27, 100, 100) it stopped at 1.19 ns with "timestep too small" at the ck0
  clock buffer (xck0.m), so the run gives no figure. Run: run_tx with TX_TMAX = "4p", as above at
  tt, in /work/runs/h2_model_strobe_tx/tx4_tt.
- **A shorter TX pattern moves the rising edge (not kept).** Tried: 12 UI of zeros and of ones
  after each edge instead of 13, 2.8 % less simulated time. The falling edge's figures held (its
  response within 0.07 mV at tt), but the rising edge starts from a pad that has not settled:
  its latency grew by 0.30 to 0.43 ps, its RX-pad response moved by up to 1.9 mV, and its energy
  by 1.2 to 1.6 % at tt and ss. Runs: run_tx with TX_RUN = 12 on the codes of the tt and ss sets,
  in /work/runs/h2_model_strobe_tx/r12_tx_tt and r12_tx_ss, against o1_tx_tt and o1_tx_ss.
- **The code table without the channel copies saves too little (not built).** Profiled on 3 ns
  decks at tt, with the merged strobe loads: the whole chain took 41.3 CPU-s. The chain with the
  channel copies taken out and each RX pad driven through 45 ohm (the channel's own impedance) by
  a behavioural pwl of time, a 3,200-point table of the size a replay of the channel's drive
  needs, took 36.3 s, and a short channel run to record that drive (source, channel copies, pads,
  odt and dqsrx) took 12.1 s for the same 3 ns. A voltage source's PWL cannot carry the replay,
  because each corner is a breakpoint that cuts the step (a 1000-corner PWL gave 4.4 times the
  time points of a 2 ps grid), and evaluating the behavioural table costs most of what the channel
  copies did. The two runs would have saved about 4 % of the strobe table's CPU. Runs: the decks p1, pb and pe in
  /work/runs/h2_model_strobe_tx/prof, and the breakpoint test in prof/bp.

## The quiet bench's cost (dqsdly_quiet)

The quiet bench took 586 CPU-s at tt on this machine (base2_tt; 1,269 to 1,390 a corner in the CI
run of commit ecfa4ff), with steps near 1 ps over both bursts. It is now a command bench
(benches/dqsdly_quiet.py): each phase's 8 capture flops are one kit flop times 8, the replica odt's
sweep over the 64 pull-up codes runs in a deck of its own (benches/dqsdly_quiet_zq.sp), and the
1 ps steps cover only two windows of the read burst, from its first edge to the end of the first
data-carrying pulses and around the eighth after them, with 2 ps over the rest of both bursts.
Development runs write the bench's own decks with the tt or ff header and cells of `signoff sim ...
dqsdly_quiet --corner C` and run them in /work/runs/h4_dqsquiet/FOLDER; the final runs are
`signoff sim ... dqsdly_quiet --corner C --out /work/runs/h4_dqsquiet/FOLDER`, all of 2026-12-22.
The machine was shared, and one deck took 206 and 159 CPU-s in two runs (E_tt, final_tt), so
costs are compared on the Newton iteration count as well.

- **A stop in the gap aborted the resumed run.** Symptom: the transient stopped at 31 ns to place
  the fine windows, and the resumed run aborted at 31.006 ns (timestep too small, trouble with
  node xen.m) at tt (C_tt). Cause: the stop fell on a step of about 0.5 ns in the quiet gap, and
  the solver did not recover from it after the resume. Fix: the stop is at 29.9 ns, on the run-in's
  2 ps steps (C2_tt, E_tt).
- **The first windows left the first pulses through the gate on 2 ps steps.** Symptom: with the
  first window opening 30 ps before edge 8 - n - 1, the printed figures of the first pulses through
  the gate (edges 2 and 3) moved from 4.53 / 7.78 to 4.65 / 7.88 ps at tt and from 4.17 / 7.21 to
  4.71 / 7.43 ps at ff (delay / width error against the CI run of commit ecfa4ff; final_tt,
  final_ff), while the rows' figures stayed. Cause: those edges fell before the window. Fix: the
  first window opens at the read burst's first edge, and the coverage check includes the first
  pulses through the gate (final2_tt, final2_ss, final2_ff).
- **4 ps steps over the run-in (not kept).** Tried: the run-in paced at 4 ps in place of 2 ps, which
  would have saved about 30 CPU-s. At ff the run aborted at 26.76 ns as the pacing began from the
  quiet line's 0.6 ns steps (P4_ff), and at 25.77 ns with the pacing ramped in over 1.1 ns (R4_ff),
  both with timestep too small. Begun at 2 ps and relaxed to 4 ps at 27 ns, the ff run reached the
  stop (R5_ff), but the tt run aborted at 28.79 ns in the run-in (D_tt, trouble with a channel
  node). Not kept: the run-in stays at 2 ps.
- **2 ps over the whole read burst (not kept).** Tried: no fine windows. At tt the run took 179
  CPU-s, but against the same bench at 1 ps the delay error went from 2.253 to 2.275 ps, the width
  error from 5.041 to 5.038 ps and the swing from 101.82 to 101.69 % (B_tt against A_tt), and at ff
  the delay and width errors were 1.930 and 3.572 ps against 1.97 and 3.63 ps in the CI run of
  commit ecfa4ff (B_ff). Not kept, because the two missed rows may move only by the merge's
  numerical noise (about 0.005 ps). The 1 ps windows bring them back to 2.252 and 5.036 ps
  (final2_tt).
- **Windows on 1.33 ps steps (not kept).** Tried: the windows paced at 120 GHz in place of 160 GHz,
  about 20 CPU-s less at tt. The delay error went to 2.265 ps, the width error to 5.033 ps and the
  swing to 101.75 % against 2.255, 5.038 and 101.81 with 1 ps windows (F_tt against E_tt). Not
  kept, for the same reason.
- **A second pacing sine in quadrature (not kept).** Tried: a cosine on a second node beside each
  sine, so that the step limit would not swing over each period and fewer steps would be
  rejected. Over the run-in at tt it rejected 768 steps against 788 and took 70.2 CPU-s against
  66.6 (PQ_tt against P2_tt), because the rejected steps come from the circuit's edges. Not kept.
- **The replica sweep on 20 ps steps (not kept).** Tried: the sweep deck with a 20 ps maximum step.
  It found the same code at tt (25) at 60.139 ohm against 60.126 ohm, because the old sweep read
  each code's current between the whole deck's coarse steps. Not kept, so the printed resistance
  stays as it was; the sweep runs on the default step limit and gives 60.1259, 60.2645 and
  60.017 ohm at tt, ss and ff as before (folders zqprobe, final2_tt, final2_ss, final2_ff).

## Lane transient cost (multiplied instances and the run-in)

We brought the lane's transient down by writing identical devices on identical nets as one
multiplied instance (the dummy slicers' capture flops as the kit flop times seven, drv's paired legs
and odt's four legs as drvleg with m) and by skipping the gmin and source stepping that failed ahead
of the run-in. Both were measured at tt on the same codes against the deck before them.

- **A 50 ns run-in (not kept).** Tried: the operating point's transient run-in cut from 100 ns to
  50 ns on the merged deck. The transient fell from 812 to 726 CPU-s at tt, and VREF at t = 0 stayed
  within 0.2 mV, but the TX energy moved from 0.06374 to 0.06338 pJ/bit (0.6 %), the voltage margin
  from 68.59 to 68.47 mV and the eye width by 0.0002 UI. Cause: at 50 ns the pre-driver's slow
  internal nodes were still up to 142 mV and dqsdly's gate nodes about 100 mV from where 100 ns
  leaves them (30 ns: 181 and 153 mV), and the pre-driver's nodes are still settling while the PRBS
  energy is counted. Not kept, because the figures moved for a reason other than the merge. Run:
  `python3 benches/lane.py --codes codes_tt.json --params model/params/tt.json` under the lane
  bench's tt environment, on a scratch copy with `optran 0 0 0 100p 50n 2n`, folder
  /work/runs/h3_lane/try50_tt (2026-12-22); the node comparison from op-only decks in
  /work/runs/h3_lane/probes.

## Flow cost (flow bench at most 40 CPU-minutes)

Runs of 2026-12-22 on an 8-core machine shared with other work, each `python3 flow/run.py --work
/work/runs/h5_flow/<run>` on a scratch copy of the worktree with the settings named. The figures are
CPU-s of the flow's steps (user + sys, two threads).

- **The flow costs 3385 CPU-s (56.4 CPU-minutes) on this machine** (run base, the settings of commit
  31f1751; 2000 s wall). Stages: synthesis 24, floorplan 30, placement 136, clock tree 70, global
  routing 312, detailed routing 2689, final 88. Pin access runs twice, 233 s in global routing and
  260 s in detailed routing. The router's first three passes rip up and reroute every net by its
  own schedule; they took 859, 1114 and 360 s and left 2641, 200 and 89 violations (M2 end-of-line
  keep-outs 1065 of the first), then a fourth pass of 53 s left none. The passes cost most where
  violations are left to repair, so the second is the dearest.
- **Attempt 1: a denser floorplan (not kept).** Tried: 55 % utilisation and a placement density of
  0.65, with the report settings of attempt 2. Pin access in global routing took 323 s (233) and
  the first routing pass 971 s with 3175 violations (859 s, 2641), so the run was stopped in the
  second pass. Run: flowA.
- **Attempt 2: one pin access, and no work the bench does not read (kept).** The detailed router
  takes the access points that global routing stored in the database (`-no_pin_access`), and
  routability-driven placement (global routing finds no overflow), the flow's own metrics and its
  IR drop analysis are left out. 2804 CPU-s (46.7 CPU-minutes, 1661 s wall): synthesis 33,
  floorplan 27, placement 104, clock tree 66, global routing 301, detailed routing 2201 (passes
  912, 905, 310 s with 2656, 225, 73 violations, then none), final 35, timing 14. Every row is still
  met: no route violation, setup 11.49 / 80.55 ps and hold 23.95 / 14.12 ps at slow / fast,
  d 222.57 ps late and 85.86 ps early, rx setup 28.21 ps and hold 14.12 ps. Run: flowB.
- **Attempt 3: routing capped at M5 (not kept).** Tried: attempt 2 with `MAX_ROUTING_LAYER = M5`,
  since M6 and M7 carried no wire. 2913 CPU-s (detailed routing 2303, passes 843, 967, 285 s with
  2742, 181, 32 violations), setup at slow 3.65 ps. Run: flowC.
- **Attempt 4: a sparser floorplan (not kept).** Tried: attempt 2 at 28 % and 0.38. Pin access took
  227 s and the first pass 871 s with 2674 violations, the same as attempt 2 within the machine's
  spread, so the run was stopped in the second pass. Run: flowD.
- **Attempt 5: M2 kept mostly for pin access (kept, then tightened).** Most first-pass violations
  are end-of-line keep-outs and shorts on M2 beside the cells' pins, so global routing was given a
  layer adjustment of 0.8 on M2 (0.25 on the others, the platform's value), which moved horizontal
  wiring to M4 (M2 wire 9764 um against 18720, M4 12952 against 4510). First pass 760 s with 1965
  violations, then 912 and 205 s; 2530 CPU-s in all (detailed routing 1958), every row still met.
  Run: flowE.
- **Attempt 6: M2 at 0.9 (kept).** First pass 695 s with 2016 violations, then 833 and 243 s;
  2442 CPU-s (40.7 CPU-minutes, 1326 s wall): synthesis 33, floorplan 33, placement 108, clock
  tree 65, global routing 301, detailed routing 1838, final 30, timing 12. No route violation,
  setup 12.58 / 79.99 ps and hold 25.02 / 14.91 ps at slow / fast, d 219.20 ps late and 85.60 ps
  early, rx setup 25.04 ps and hold 14.91 ps. Run: flowF. The second routing pass, which reroutes
  every net whatever the first left, costs about 830 to 910 s in every run, so with pin access
  (about 230 s) the passes that no setting skips come to about 1900 s before synthesis, placement,
  the tree and the rest.
- **Attempt 7: M3 at 0.6 as well (kept).** First pass 663 s with 2054 violations, then 886 and
  236 s; detailed routing 1849 s, the same as attempt 6 within the machine's spread, and 2374
  CPU-s in all (39.6 CPU-minutes, 1291 s wall): synthesis 26, floorplan 27, placement 93, clock
  tree 49, global routing 244, detailed routing 1849, final 48, timing 16. No route violation,
  setup 12.55 / 80.44 ps and hold 22.93 / 13.48 ps at slow / fast, d 218.68 ps late and 84.82 ps
  early, rx setup 26.97 ps and hold 13.48 ps. Run: flowG. The bench is under 40 CPU-minutes by
  less than the spread between runs of one setting on a shared machine (the same steps differ by
  up to 20 % from run to run), so a slower or busier machine can put it over again. The committed
  settings rerun on a busier machine (run flowH) gave every figure of flowG again, to the
  hundredth of a ps, but took 2748 CPU-s (45.8 CPU-minutes): first pass 816 s, detailed routing
  2113 s, global routing 315 s. Open: the bench meets 40 CPU-minutes only on a quiet machine.

## Resume figures on the model

- **Waking cleared for one cycle on the way out of idle.** Symptom: the first resume case on the
  model gave 66 ns from the idle exit to "running and not waking" at tt, with the checker not yet
  locked. Cause: mode control enters RUN and raises its resume-check pulse on the same clock edge,
  and the sequencer's active flag rises one edge later, so STATUS bit 10 read clear for one cycle.
  A host polling the bit could take the slice as ready before the check. Fix: the resume-check
  pulse counts as waking. Run: `python3 benches/logic.py --resume tt` (runs/resume/r1, r2).
- **The latency compare took up to 254 ns.** Symptom: with waking held through the hand-off the
  same case gave 246 ns at tt, against the 100 ns row. Cause: the compare found the checker's
  index by stepping a copy of the generator one state a clock cycle, up to 127 cycles. Fix: 32
  states a cycle, so the search ends within 4 cycles; 16 states a cycle gave 98 ns, too close to
  the row. The resume sequence also turns the termination and dqsrx on together, because the
  termination's 3 cycles fall inside dqsrx's valid wait (94 to 86 ns with both changes). Runs:
  runs/resume/r3 to r6; tt, ss and ff then gave 86, 86 and 88 ns, and the logic bench passed all
  19 cases (166 CPU-s, runs/resume/logic).
- **Setup at slow missed after the clock tree.** Symptom: with the resume changes the flow_place
  bench missed setup at slow by 31.5 ps (runs/resume/fp), and by 22.6 and 24.2 ps with the
  latency search at 16 states a cycle and at one (fp_s16, fp_s1): the same two paths each time,
  so the design, not the search, sat on the edge. Causes: the phase counter's own loop carried the
  hold buffers that the gated trees need on `phase` (phase[0] to phase[1], -10.9 to -22.2 ps);
  with a copy of the counter for those loads, `half` from the word clock's tree (218 ps late) into
  the root's logic came next (-14.5 ps, fp_pc); and the strobe domain's pointer increment held an
  enable and a reset mux behind the adder, one strobe period with 26 ps of clock skew against it
  (-24 to -41 ps). Fixes: the counter held inverted beside its copy `phase`, `half` taken on ck2g
  by a flop of its own (it changes only in idle), and the increment a plain flop with no enable or
  reset, because the pointer moves once a word. flow_place then met every row: setup 9.74 / 68.07
  ps and hold 11.36 / 10.44 ps at slow / fast (fp_pc3), and the logic bench passed 19 of 19
  (logic_pc3, 166.6 CPU-s).

## Idle power in the model bench

The idle step solves the byte slice's blocks at one operating point, so every latch in it must sit
in a state that a clocked history can reach. Attempts on the idle deck at tt, each run with the
development driver `python3 /work/runs/idle/dev/idle_dev.py tt DIR tt0` (the model bench's idle
functions on the header and cells of the tt run `/work/runs/idle/tt0`):

- **Plain operating point (not kept).** Symptom: the slicers' supply drew 0.26 mA and zqcal's
  35 uA, with the falling-edge slicer's oa and ob both at 0.357 V. Cause: the initial Newton
  failed, gmin stepping failed, and source stepping raised every supply from zero with both sides
  of each latch alike, which ends at the metastable point of a latch whose clock is held (the
  falling-edge slicer with clk_f high, zqcal's set-reset latch). 34 CPU-s. Run: dev/a1.
- **Transient run-in of 20 ns (not kept).** `optran 0 0 0 100p 20n 2n` decided every latch, but the
  floating pads had only reached 11 mV and 4 mV of their 0.43 V and 0.50 V leakage levels, and
  predrv drew 164 uA while its nodes were still moving, so the currents were not the idle state's.
  17 CPU-s. Run: dev/a2.
- **1 Gohm keepers on both latches (kept for zqcal only).** zqcal's latch then settled (52 nA), but
  the slicer stayed at 0.357 / 0.357 V. With the slicer's keepers set the other way, in the
  direction its inputs favour, source stepping failed and ngspice fell back to a transient run-in.
  42 CPU-s. Run: dev/a1 (idle_k.sp, idle_k2.sp).
- **A 1e12 ohm node shunt with node sets (not kept).** The initial Newton still failed and the
  slicer ended at the same metastable point. 37 CPU-s. Run: dev/a1 (idle_r.sp).

Kept: Newton straight to source stepping (2.4 CPU-s in place of 34 to 42), with zqcal's keepers and
a refusal of the transient fallback. The DQ pin's two slicers run on their own with the idle
deck's pad and VREF levels, clk_f rising once (4 CPU-s). Run: dev/a3, then `signoff sim
signoff/coolant_dq.toml model --corner C --out /work/runs/idle/C2` at tt, ss and ff (tt1 and ss1
before the two fixes below).
- **Source stepping at ff (not kept alone).** Symptom: the ff model run stopped on the refused
  transient fallback. Cause: source stepping fails on the idle deck at ff. Fix: where it fails, the
  bench reruns the deck with gmin stepping alone, which finds the point at ff (25 CPU-s; about 34
  more are lost on the failed source stepping). Run: /work/runs/idle/ff1, then dev/ff and dev/ff2.
- **Clock pins costed from the inflow of their sense current (not kept).** The sum of the positive
  part of each pin's current gave 9.36 / 6.33 / 19.0 uW for the 8 ser4 at tt / ss / ff. The sense
  current rings from step to step (734 sign changes in four cycles at tt), so the sum counted the
  ringing, 2 times the pin's charge at tt and 3.3 at ff. The swing of the running charge in each
  period gives 0.100 / 0.086 / 0.121 fC a pin and period, the same in every cycle, and 4.50 /
  3.67 / 5.72 uW. Runs: /work/runs/idle/tt1, ss1 and dev/ff2 (idle_ser4.dat).

## The 4.0 Gb/s mode measured

- **The 4.0 Gb/s strobe table and energies were estimates (design review W8).** Symptom: the model
  took every 8.0 Gb/s bit weight twice for the half-rate strobe table, and its 4.0 Gb/s energy
  reused the 8.0 Gb/s per-event energies. Measured with dqsdly's half input high and a 2 GHz
  strobe at tt, code 0 agrees with the estimate within 0.6 ps, but codes 32 and 128 come 4.9 and
  12.9 ps later (383.15 against 378.2 ps, 700.86 against 688.0 ps), because the delay grows
  faster than linearly with the load. The DQS path takes 287 fJ a strobe cycle against 180 fJ at
  8.0 Gb/s, since half = 1 switches in the twin loads. Fix: the model bench's half-rate step
  measures the table, t_rf_err, t_channel and the block energies at 4.0 Gb/s, and the estimate is
  gone. Run: `signoff sim signoff/coolant_dq.toml model --corner tt --out
  /work/runs/half/params_tt`.
- **The half-rate strobe run over the step's CPU budget.** Symptom: the DQS run at half = 1 with the
  8.0 Gb/s run's seven codes, its mark and its fixed code windows holds 21.0 ns of simulated time
  and took 232.6 CPU-s at tt, which with the TX run (25.7) and the logic (15.6) is over the
  half-rate step's 200 CPU-s. Cause: the cost follows the simulated time (11,152 time points at
  the 2 ps maximum step), and each window lasts two strobe periods plus the line's delay bound,
  which doubles with half = 1. Attempts:
  1. A 4 ps maximum step, not kept: 273.4 CPU-s, and every delay 2.0 to 4.5 ps later (code 0
     286.80 against 282.34 ps). Run: scratch script `dev_half.py dqs tt ... 4p` calling
     `run_dqs_half`, /work/runs/half/dev/dqs_tt_4p.
  2. The first RX-pad edge after a code change measured in place of the second, not kept (read
     from the 2 ps run's waveform): 10.8 ps early at code 128 (690.07 against 700.88 ps) and 0.23
     ps at code 64, because the pulse in flight during the change disturbs the next one.
  3. Kept: bits 0 to 4 measured together at code 31 (their twin loads are binary and are shared
     1 : 2 : 4 : 8 : 16, as bits 0 to 2 share code 7 at 8.0 Gb/s), the windows sized from the
     corner's 8.0 Gb/s table (twice each code's delay over code 0, plus 10 % and 50 ps; a slower
     line is still refused after the run), the 3rd pulse left out and code 0 taken on the 4th
     after it. That is 12.8 ns and 135.1 CPU-s at tt. The codes both runs measured agree within
     0.03 ps, and the tables agree within 3.2 ps (code 15; rms 1.8 ps, 1.3 % of the 250 ps UI).
     Code 31 measured is 3.1 ps later than the seven-code table's sum of bit weights, so neither
     table is exact between its measured codes. t_rf_err moved from -2.20 to -2.90 ps (code 0
     three pulses after the mark in place of five, where out_f has not settled), t_channel from
     153.86 to 155.68 ps (one pulse before the mark in place of five), the DQS cycle energy from
     290.9 to 287.1 fJ, and the decision energy stayed at 8.99 fJ. An intermediate step (the 4th
     pulse left out and code 0 on the 5th after it) held 13.8 ns and took 156.5 CPU-s, and 209.4
     CPU-s for the whole step in a model bench run on the loaded machine. Test:
     test_five_code_half_rate_table_against_seven_codes. Runs: /work/runs/half/dev/dqs_tt,
     dqs5_tt and dqs6_tt, /work/runs/half/model_tt.
  4. The TX run's zeros and ones cut from 6 to 5 bits, not kept: 22.1 against 25.7 CPU-s, but
     the rising edge's energy moved 3 % (296.4 against 287.6 fJ), because the pad has not settled
     low by the rise. Run: /work/runs/half/dev/tx5_tt.
- **The logic's half-rate centring finds no eye at ss.** Symptom: train_half_ss ended with status
  0x20a1 (no eye), the safe codes (VREF 30, strobe 60) and 1871 PRBS errors in 512 bits a DQ,
  while tt trained at VREF 34 and strobe 34 with no error. The coarse scan at VREF 30 failed only
  at strobe codes 24, 72, 160 and 248, so its widest run (80 to 152) held the closure near 116
  that the 8-code grid stepped over, and every VREF code failed at its centre, 116. Cause: at
  4.0 Gb/s the eye is about 0.93 UI wide (half-rate lane at tt), so the closure between two
  openings is about 17 ps, 2 to 3 strobe codes at ss, narrower than the coarse step of 8 codes.
  Tried and not kept: the case wrote a coarse step of 4 into SCAN before the half-rate training.
  ss then trained (VREF 32, strobe 93, no error) and tt moved to the opening at strobe 186 (about
  0.9 ns of strobe path), but a 3-code closure can still fall between 4-code points, so a host
  setting does not close it. Open: the coarse step must follow the rate in the logic, or the
  centring must find the closure it stepped over. Runs: `signoff sim signoff/coolant_dq.toml
  model --corner ss --out /work/runs/half/params_ss` (logic_train_half), and the case with the
  4-code step in a scratch copy, /work/runs/half/dev/ss_step4 and tt_step4.

## The half-rate training at ss

- **No eye at 4.0 Gb/s at ss.** Symptom: the model bench's half-rate training ended with no eye
  at ss and loaded the safe codes (half_logic_failures 1); tt and ff trained. The coarse scan at
  VREF 30 failed at strobe codes 24, 72, 120, 160 and 248 and passed at every other point, so its
  widest opening (168 to 240) held two eyes, and the VREF scan at its centre, 204, failed at every
  code. Cause: at 4.0 Gb/s each strobe code is twice the delay and the eye is nearly a whole UI
  wide, so its closures are 2 to 3 codes wide at ss and an 8-code step passes over some of them.
  Fix: the coarse step at 4.0 Gb/s is a quarter of the register's, 2 codes by default. A coarse
  step of 4 written by the case was tried on the half-rate branch: ss trained, but a 3-code
  closure can still fall between 4-code points. Runs: `python3 benches/logic.py --train-half ss`
  on the committed parameter files (runs/halfss: no eye; runs/halfss2: VREF 34, strobe 180, no
  error); tt and ff then trained to 34 / 35 and 34 / 88 (runs/half2_tt, half2_ff), 20 CPU-s each.

## The lane on a strobe code of 128 or more

- **The lane's operating point failed at tt.** Symptom: the CI run of stop 26 ended with the lane
  at tt and one more corner stopped before its transient ("Transient op failed, timestep too small",
  then "initial timepoint: trouble with node xchq.xbrd.x8.x5.x1.n1"), so every lane row read no
  value. The logic had trained the strobe to code 188 at tt (VREF 38). Cause: with dqsdly's code
  bit 7 set, the transient operating point of the lane deck does not converge. On the same deck
  with a 3 ns run-in, codes 188, 128, 192 and 255 (and 128 with half high) failed, while 0, 8, 32,
  60 and 64 passed. The run-in step of 100 ps failed, and so did 50, 30 and 20 ps, a supply ramp of
  1, 5 or 10 ns, rshunt 1e12, gmin 1e-11, Gear integration, Sparse 1.3 and an operating point with
  Newton skipped. A 10 ps run-in step found the point, but its 100 ns run-in took 357 CPU-s against
  49. Fix: dqsdly's code lines rise 200 ps into the transient, with the strobe quiet and the gate
  closed, so the operating point is found with the code at 0 (the run-in and 1 ns of transient
  through the code's rise: 111 CPU-s, no error). Runs: `signoff sim signoff/coolant_dq.toml lane
  --corner tt --out /work/runs/lane_tt` (the failure reproduced), op-only decks in
  /work/runs/optest, and the lane on the stop's tt codes (VREF 38, strobe 188) with the fix in
  /work/runs/lane188: 0 errors over 143 bits, eye 207.1 mV and 0.765 UI, time margin 39.9 ps, in
  1071 CPU-s.
- **The run-in still failed on the seven-bit codes.** Symptom: in the CI run of commit ad5980c the
  lane's 100 ps run-in failed at tt (strobe code 34, ZQ 42 / 39) and at ss (31, 94 / 83) with
  "singular matrix" warnings on the internal drain node of dqsdly's tied-off dummy PMOS (Ndp) and
  passed at ff (120, 14 / 14), while the zq7 branch's own runs had failed at ff and passed at tt
  and ss. So the failure does not follow one code bit: the point sits near a numerical edge of the
  run-in, and small changes of the codes move it across. Fix: the lane reruns the run-in at steps
  of 10 ps where the 100 ps run-in fails (from the zq7 branch), at about 300 CPU-s more, and
  both corners then carried their 143 bits with no error in that CI run.
- **Both run-in steps failed at tt in CI.** Symptom: in the CI run of commit ad5980c (62 min wall,
  SIGNOFF FAIL) the lane at tt failed its run-in at 100 ps and again at 10 ps ("trouble with node
  xpre.pur", then "xchq.xbrd.x8.x1.x1.n1"), so the lane's rows had no value at tt. On that deck
  (op-only copies in /work/runs/op2) the 100 ns run-in failed at 100 ps (12 CPU-s), with gmin
  stepping, with source stepping, with a 5 ns supply ramp and with Gear integration, and passed at
  50 ps (76 CPU-s) and 20 ps (166 CPU-s). Fix: the lane tries 50, 20 and 10 ps in turn after the
  100 ps run-in. The lane at tt on this fix (/work/runs/v_lane, not a whole CI run) failed at
  100 ps, found the point at 50 ps and carried 143 bits with no error: eye 213.5 mV and 0.777 UI,
  time margin 31.3 ps, 0.471 pJ/bit, 630 CPU-s of model steps and 1089 of transient.
- **The planted zqcal fault gave no idle figure.** Symptom: in the same CI run the fault
  zqcal_idle_enable failed to move idle_power because the model bench stopped in its idle slicer
  run ("Transient op failed" after Newton, gmin and source stepping, with singular-matrix warnings
  on the slicer's internal node and qf). Cause: the idle slicer deck's default operating point sits
  on a numerical edge: the faulted deck differs from the passing one only by a DQ level 5 uV higher
  (0.423385 against 0.423380 V). Fix: where the default run fails, the bench reruns the deck with
  gmin stepping alone before the run-in, which found the faulted deck's point (and the unfaulted
  one's) in /work/runs/op3; a run-in at 10 ps also found both, and a source-stepping run-in found
  neither. The model bench at tt with the fault applied to a copy (/work/runs/v_fault) then failed
  its default idle slicer run, found the point with gmin stepping, and gave idle_mw 1.350 mW
  against the row's 0.4, so the fault moves its row again.
- **The centring took a later strobe opening at tt.** Symptom: at tt the coarse scan at VREF 30
  passed at strobe codes 16 to 48, 96 to 128 and 168 to 208, and the centring took the last (6
  points against 5), so the strobe path grew by about 2 UI (code 188 against 32 in the CI run of
  commit 91c54c9). Cause: code 168 failed with 1 error in that run and passed in this one (the
  resume changes moved the point at which the checker counts), and the widest opening wins by a
  single point. One coarse point is the scan's own quantisation, while a longer strobe path drifts
  more after training (Strobe drift after training in the datasheet). Fix: in the coarse strobe
  scan a later opening must be wider by two points to win. The training then gave 38 / 32, 34 / 29
  and 40 / 116 at tt, ss and ff on the committed parameter files, and the logic bench passed 19 of
  19 cases (runs /work/runs/trn, trn2 and logic_all).

## Read bursts and the read gate (design review X2, X3, X9, X10)

Development runs of 2026-12-22, `python3 benches/logic.py --cases ...` in run folders of our own.

- **The marker came back 8 bits round.** Symptom: the first read gate training at tt read the
  marker word (eight zeros, then eight ones) with its bit 0 twelve places into the framed word,
  where the model's strobe path (edge i samples bit i + 4 at code 188) put it four places in.
  Cause in the testbench: it collected the nibbles on `d` into words on its own count of `ck2g`
  cycles, two nibbles away from the logic's word, so each tagged TX word was half of two. Fix:
  the testbench closes a word on the logic's phase 2, where `d` carries the word's last nibble.
  Run: `--cases train_tt`, then the same case passing with gate latency 5 and skip 4.
- **A first cut of the testbench counted the strobe path twice.** Symptom: bit 0 nine places in.
  Cause: the memory model shifted the data by the strobe path in UI on top of the model's own
  decisions, which already sample bit i + n on edge i. Fix: edge k of a burst plays the model's
  decision of edge k - 8 of its word. Run: `--cases train_tt`.
- **No read gate at ss and ff.** Symptom: train_ss and train_ff ended with the time-out bit
  (status 0x01c1), train_tt passed. Every single read's word reached the word clock only with the
  next read. Cause: the write pointer moved on the strobe edge after a word's last edge, and a run
  has no edge after its postamble; at tt the skip of 4 left just enough postamble, at ss and ff the
  skip did not. Fix: the pointer and its gray copy move on the word's own edge (the reader takes
  them through two flops, nanoseconds after the entry settles), so a run needs no edge after its
  last word. Run: `--cases train_ss,train_ff`, both passing.
- **No read gate at 4.0 Gb/s.** Symptom: the half-rate trainings of rate_and_idle_phase0 and
  start_with_half ended with the time-out bit (status 0x21c1). The marker came back at skip 7
  for latencies 0 to 6, and the check read at skip 7 returned no word. Cause: at 4.0 Gb/s the
  strobe path is about 1 UI, so only the postamble's 2 edges and one more follow the edge of a
  run's last bit, and the word then needed 4: one to capture `rx_r`, one into the shift, and the
  write. First attempt, not kept: a preamble of 2 tCK at 4.0 Gb/s in the testbench's memory, which
  moved the marker to skip 3 and failed the same way (odd skips need the most edges). Fix kept:
  `rx_r` goes straight into the shift, which holds 17 bits, so a word is written one rising edge
  after a last bit on a rising edge, and a run needs 3 edges after its last bit. A testbench of
  the receive path alone wrote the marker at skips 2 to 7 with exactly 3 edges after it. Runs:
  `--cases start_with_half` with the gate's scan printed, and that testbench.
- **The lock after the gate training timed out at 4.0 Gb/s.** Symptom: the same cases, time-out
  bit with the gate trained; every DQ locked 8 ns after the 64 ns lock time-out. Cause: the
  checker restarted as the gate training ended, while the logic's reads restarted only a minimum
  gap and a read latency later, at 1 ns a `ck2g` cycle. Fix: the sequencer waits `settle` cycles
  after the gate training before it restarts the checker. Run: the same.

## Read path timing after placement (flow_place, design review X2)

Development runs of `signoff sim signoff/coolant_dq.toml flow_place` of 2026-12-22 (fp1 to fp3),
slacks at the slow Liberty corner with the 5 % derate.

- **Setup -280 ps on the read gate, -259 ps in the strobe domain.** Symptom (fp1): the burst
  count missed setup by 280 ps on gck2g, the strobe domain's word count by 259 ps against a
  250 ps period, the read command and gate outputs by 34 ps, and the hold of the command port's
  input by 43 ps (14 ps at fast). Cause: the gate latency from the word clock ran through a
  16:1 select into the burst count in one `ck2g` cycle; the strobe side decoded the burst count
  from gray to binary and compared it in the cycle of the write; the outputs left from the gated
  tree. Fix: the latency, the stream and the one-shot request pass a flop on the read gate's own
  clock, the selected command is registered, the count is compared in gray code a cycle ahead,
  and the command port, `read_cmd` and `dly_en` sit on flops on ungated `ck2g`. Run: fp2, setup
  -76.7 ps at slow, hold met at both corners.
- **Setup -77 ps in the strobe domain, -51 ps on the read gate, recovery -19 ps.** Symptom
  (fp2). Cause: the word count's increment still followed the due flag in the same strobe
  cycle; the command port's hold buffers sat in the logic cone of the read gate's command
  counter; the read gate's 40 asynchronous resets deepened the root's reset net. Fix: the due
  flag and both increments are registered a cycle ahead, every input of the read gate passes a
  flop of its own first, the read side has its own reset release flop, and `half` into the
  root's flop has two `ck2g` cycles (it changes only in idle). Run: fp3, setup -50.8 ps at
  slow, hold met.
- **Setup -51 ps on the write pointer, -27 ps on the gate's closed flag.** Symptom (fp3). Cause:
  the pointer's flops, slow with their asynchronous clear, took their enable from an OR of the
  four entry enables and the gray code of the increment; the closed flag gathered every request
  and command term in one cycle. Fix: the pointer loads precomputed increments on a single
  registered write flag, and the closed flag is formed over two cycles (the word clocks read it
  two word clocks after a request at the earliest). Run: fp4, setup -21.9 ps at slow.
- **Setup -22 ps on the due flag, -20 ps on the ring, -3 ps on the closed flag.** Symptom (fp4).
  Cause: the gray compare of words and bursts still fed the due flag in one strobe cycle; the
  ring's load shared the run reset flop's net with twenty other loads; the closed flag still read
  the word clock's stream request. Fix: the compare is registered a cycle ahead of the due flag,
  the ring and its first flag load from a copy of the run reset flop of their own, and the closed
  flag reads the registered stream request. Run: fp5, setup -23.2 ps at slow.
- **Setup -23 ps on the compare, -2 ps on the entry enables.** Symptom (fp5). Cause: the gray
  compare (four XORs and an OR4) after a 117 ps clock-to-q still filled a strobe period at slow,
  and the entry enables decoded the pointer, whose flops are slow with their clear. Fix: the
  compare is split over two strobe cycles (bitwise difference, then its OR) and the next entry is
  decoded one-hot a cycle ahead; a word moves the counts seven cycles before the next is due.
  Run: fp6, setup -15.0 ps at slow.
- **Setup -15 ps on the word count, -2 ps on the read gate's stream request.** Symptom (fp6).
  Cause: the due flag drove the entry enables and eight count flops through their enable muxes;
  the stream request was formed from the sequencer's state in the cycle it crossed to the read
  gate's clock. Fix: the counts take an inverted copy of the due flag, and the stream request is
  a register on the word clock. Run: fp7, setup 7.4 ps at slow, hold -2.61 ps at fast.
- **Hold -2.6 ps at fast on the slicer inputs.** Symptom (fp7): `rx_r[3]` into
  the shift, after six hold buffers, with a capture clock delay of 92 ps against the input's
  17.5 ps. Cause: `rx_r` is taken one strobe period after its decision, so its hold rests on the
  slicer's clock-to-q alone against the strobe domain's own clock delay, and the repair did not
  close it (it had closed it to 10.9 to 12.1 ps in fp4 to fp6, with a different placement).
  Attempts, none kept: a hold margin of 20 ps in the flow's repair (fp8, the same -2.61 ps, and
  the repair reported it could not meet every hold check); `rx_r` taken on the fall of `clk_r`
  into a flop that fed the rise-clocked shift (fp9: the half-period transfer missed setup by
  36.6 ps at slow, the fall flop's clock-to-q alone being 122 ps there); the even bits shifted
  on the fall and the word assembled at the entry's write on the fall (fp10 and fp11: the logic
  bench passed 27 of 27 cases, run full6, but the entry flops, on the gated fall, missed hold by
  6.5 ps at fast and setup by 1.0 ps at slow). The design stays with the capture on the next
  rising edge. In fp12 (this capture, the command port on the fall of ck2g) the repair closed
  it and every flow_place row is met (hold 10.84 ps at fast), but the margin of this input moved
  from -2.61 to +12.1 ps with placement alone over fp4 to fp12, so a capture half a period after
  the decision that also times at slow is the fix still open.
- **Hold -5.0 ps at fast on the command port.** Symptom (fp10, with the capture of fp10): the read gate's first flop of
  `read_req`, on gck2g, from the root's copy of it on ck2g, which the gated tree lags. Cause: the
  command port crossed from the root to the gated tree on the same edge, and the repair left it
  short. Fix: the port is taken on the fall of ck2g, half a cycle from the input and from the
  read gate. Run: fp11 (no hold path of the port left), and fp12 with the capture of fp7.

## ZQ with seven bits (design review X1, X11)

- **Six bits at the top of the range at ss.** Symptom: at ss the 240 ohm codes were 57 / 57 of 63,
  and a resistor 1.25 % low put the pull-up trip on 63, so the rail flag loaded the typical codes
  (Ron_pu 58.8 ohm and Rtt 88.2 ohm at ss). The search never probed code 63. Cause: the pull-up's
  conductance moves about 2.1 times from ff to ss, and six bits cannot hold both a 1.75 % step at ff
  and headroom at ss. Fix: seven bits, a pull-up bit of one equal pair, a pull-down bit of a
  three-high stack, and a search that probes code 127 first. Runs: `signoff sim benches/blocks.toml
  drvleg --corner tt,ss,ff` (runs/zq7/drvleg1), `signoff sim ... model --corner tt,ss,ff`
  (runs/zq7/model5).
- **A pull-down LSB of one pair stepped too far at ff.** Symptom: with one-fin pairs as the pull-down
  LSB, 1.75 % at code 0 at ff needs a base of about 62 pairs, but ff reaches 240 ohm with 54 pairs
  in all. Cause: no device is narrower than one fin. Fix: a tied-on third device in every pull-down
  bit, two thirds of a pair; its largest step is 1.50 % at code 0. Run: a sweep of a scratch leg at
  tt, ss and ff (runs/zq7/explore).
- **A DC sweep of 128 codes did not converge at ff.** Symptom: the comparator tables' deck stopped
  with "Timestep too small; vpu = 84: trouble with node zpub0" at ff (runs/zq7/model2). Cause: every
  bit source jumped at the half code, and the sweep could not subdivide a jump. Tried and not kept:
  one operating point a code. It converged, but to a wrong root at code 49 at ff (1.9 % too much
  current, so the table was not monotonic), while a DC sweep of the pad voltage at the same code
  gave the smooth value (runs/zq7/model3ff, runs/zq7/explore). Fix: the code bits ramp over the
  middle 0.4 of each code, so the sweep can subdivide, and every whole code is exact.
- **The impedance sweep over every code failed at tt.** Symptom: the drv and odt tables over all 128
  codes stopped near code 90 at tt, and cost about 110 CPU-s where they had converged
  (runs/zq7/model4, runs/zq7/explore/zqt). Fix: a 1 Gohm shunt on every node of that deck (under
  1 nA against the legs' milliamps), and tables over the trips plus and minus 16 codes and the
  typical code, which hold every resistor case. Run: runs/zq7/model5.
- **A note inside a printed figure.** Symptom: "no figure cmp_pu_w_i_c9" while the log held
  "...Note: Starting dynamic gmin stepping" and then "mp_pu_w_i_c9 = 0.00101559" (runs/zq7/model1).
  Cause: ngspice writes notes to stderr at once and echo lines to stdout in blocks, and both go to
  one log. Fix: the benches' ngspice runs are line-buffered (stdbuf -oL). Run: runs/zq7/model4.
- **The quiet bench's replica sweep.** Symptom: dqsdly_quiet stopped at tt with "Timestep too
  small; vcode = 30: trouble with node vzq" (runs/zq7/dqsdly_quiet), then with "vector vz is not
  available" (runs/zq7/dqsdly_quiet2). Cause: its replica odt had moved from a 25 ns transient of
  64 codes to a DC sweep of 128 codes with jumping bits, and the supply value was read into the
  operating point's plot, which the sweep replaced. Fix: the ramped code bits and the 1 Gohm shunt of
  the model bench's tables, and the supply value made in the constant plot. Run: `signoff sim ...
  dqsdly_quiet --corner tt` (runs/zq7/dqsdly_quiet3: code 41, 60.10 ohm).
- **The lane's run-in at ff.** Symptom: the ff lane stopped with "Transient op failed, timestep too
  small" in the 100 ns run-in, at its first steps (runs/zq7/lane_ff); tt and ss ran. A 1 Gohm shunt
  on every node, a 50 ps step and a 10 ns supply ramp failed alike, and a 10 ps step passed
  (runs/zq7/laneff_try, decks B to E). Fix: the lane retries the run-in at 10 ps steps when the
  first one fails, so tt and ss keep their run. Run: `signoff sim ... lane --corner ff`
  (runs/zq7/lane_ff2: 0 errors in 143 bits).

## The read gate between runs (dqsdly)

Development runs of 2026-12-23: `python3 benches/logic.py` and `signoff sim ... dqsdly_quiet`
in run folders of our own.

- **The gate stayed open between read runs.** Symptom: with the logic bench's gate modelled as
  dqsdly's flop (it takes `dly_en` only on a falling strobe edge that reaches it), 14 of 28 cases
  failed: train_tt, train_ss and train_ff ended with STATUS 0x01c1 (read gate and error), and every
  read after a run's first came back with 64 or 65 of its 128 bits wrong (run logic_drawn2). On
  the strobe chain at tt, with en on the logic's timing, the run-in passed 6 out_r pulses, the
  first 885.6 ps after its first source edge (preamble edge 2), and a second run 14 `ck2g` cycles
  later passed 7, the first at 644.7 ps (edge 0) (run quiet_drawn). Cause: the logic drops
  `dly_en` 11 cycles after a run opens, after the run's last edge has passed dqsdly at every corner
  and code, so the flop never took the low enable, and the next run started open and two edges
  early. The testbench had set its gate from `dly_en` at every strobe slot, edge or not, and the
  quiet bench had dropped en inside the run-in's postamble, so neither showed it. Fix: the flop's
  master inverter became a NAND with en, so en = 0 clears the master, and the slave, which follows
  the master while xr is low, clears the gate at once in the quiet stretch. q still changes only
  while xr is low. Runs: the logic bench with the gate so modelled, 28 of 28 (run logic_fixed4);
  dqsdly_quiet at tt, ss and ff, both runs 6 pulses with first pulses within 0.05 ps (runs
  quiet_fixed2tt and quiet_fixed2); the dqsdly block bench unchanged to the digits of its table,
  with no runt and no unpaired edge while en toggles (run blk_dqsdly).
- **The testbench's strobe rested high after an odd postamble.** Symptom: with the cleared gate,
  read_bursts_quiet and read_bursts_seamless still misframed every read after a run whose
  postamble had 1 or 3 edges (run logic_fixed). Cause: the testbench's runs start on a rising edge,
  so an odd count of edges left its strobe high, where no gate can close without cutting a pulse. A
  DDR5 memory parks DQS_t low after its postamble. Fix: the testbench's memory ends such a run with
  one more falling edge. Run: the four read cases passing (run logic_fixed2).
- **A valid time read once.** Symptom: resume_tt, resume_ss and resume_ff stopped with "the checker
  did not count 32 words" (run logic_model_cases). Cause: a first cut of the new testbench took
  dqsrx's valid time in a continuous assignment of `$time`, which is evaluated only when dqsrx's
  enable changes, so after a wake no strobe edge ever became valid. Fix: the valid time is taken at
  each strobe slot. Run: resume_tt, resume_ss and resume_ff each alone, as the model bench runs
  them, passing (runs resume_alone_tt, _ss, _ff).
- **The quiet bench stopped at the en fall.** Symptom: dqsdly_quiet at ss and ff stopped with
  "Timestep too small ... trouble with node xen.m" at 32.7 ns, where en falls in the gap on steps
  of up to 1 ns (run quiet_fixed). Fix: 4 ps pacing over each fall of en. Run: quiet_fixed2.
