# Design failures

Each failure met while building coolant-dq: symptom, cause, fix, and the run that showed it. Runs
named `signoff sim ... BENCH --corner C` are `signoff sim signoff/coolant_dq.toml BENCH --corner C`
from the project's root; dates are the session's (2026-12-19).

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

- **drvleg bench lost its vectors.** Symptom: "no such vector vd" and 896 more errors. Cause: a `let`
  after `op` lives in that analysis's plot, which the next `op` replaces. Fix: every vector made
  before the first analysis. Run: the first `signoff sim ... drvleg --corner tt`.
- **Pull-up leg could not reach 240 ohm at ss.** Symptom: with 1 + 4-fin pull-up units, ss at rscale
  1.2 needed code 59, above the 58 that leaves (offset + 1) LSB. Cause: the PMOS spread (2.2x in
  conductance from ff/0.8 to ss/1.2) is wider than the NMOS's (1.9x). Fix: 1 + 6-fin units, base 34:
  ss needs 57, tt step 1.63 %. Open: the step near ff's own code is 2.39 % (> 1.75 %); with 6 binary
  bits the pull-up can't have both the range and the step at every corner. Run: a scratch code sweep
  at tt, ss, ff; `signoff sim ... drvleg --corner ff` (step_own_pct).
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

## slicer and vrefdac

- **Slicer decided the same way for +10 and -10 mV.** Cause: a NAND latch driven straight from the
  StrongARM's output nodes loads them unequally by its stored state (> 10 mV of offset). Fix: equal
  isolating inverters and a driven set-reset latch. Run: a scratch slicer deck at tt, +-10 mV.
- **A clock-driven dummy made kickback worse** (2.06 to 2.67 fC). Cause: the dummy turns off earlier
  on the clock ramp than the tail falls, adding a -1.2 fC spike. Fix: dropped. Run: scratch kick deck.
- **vrefdac bench at 8.5 min CPU.** Cause: a 40 ns run at 2 ps steps with two DAC copies and 16
  slicers. Fix: one DAC, slicer latches started in a state; still 2 min, reworked in the second pass.
  Run: `signoff sim ... vrefdac --corner tt`.
