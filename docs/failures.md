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
