#!/usr/bin/env python3
# GENERATOR: writes the known-answer cases of model/measure.py into tests/cases/ (or the folder given
# as the first argument). Every file here except this one is its output: regenerate, never edit.
#   python3 tests/cases/make_cases.py            (or: make cases)
# tests/test_measure.py writes them again into a temporary folder and checks the committed files
# are byte-equal, then checks each function on each case against the answer worked out by hand in
# the `why` text beside it.
#
# Waveform files are in the format of ngspice's `wrdata` with `set wr_singlescale` and
# `set wr_vecnames` (a header of vector names, then rows of "% .8e " numbers, time first), after one
# comment line naming this generator. The ideal waveforms are piecewise linear and are written as
# their corner points only (the measurements interpolate linearly, so nothing is lost); the
# exponential edges are sampled every 0.5 ps. index.toml lists the cases: function, file, arguments,
# the expected figures with their tolerances, or the refusal expected (a substring of the message).
#
# Signal levels are those of the POD pad: low 0.30 V, high 0.70 V (swing 0.40 V), UI 125 ps.
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
GEN = "tests/cases/make_cases.py"

UI = 125e-12
PS = 1e-12
V_LO, V_HI = 0.30, 0.70
SWING = V_HI - V_LO


def prbs7(n, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form, first n bits from the all-ones seed."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append((s >> 6) & 1)
        s = ((s << 1) | b) & 0x7F
    return out


BITS = prbs7(127)
BITS_S = "".join(str(b) for b in BITS)


# ----------------------------------------------------------------------------------------------
# File writers

def wrdata_text(note, names, rows):
    """ngspice wrdata layout: ' %-15s' names, then '% .8e ' values, after one comment line."""
    out = [f"* written by {GEN}: {note}\n", "".join(f" {n:<15s}" for n in names) + "\n"]
    for r in rows:
        out.append("".join(f"{x: .8e} " for x in r) + "\n")
    return "".join(out)


def toml_value(x):
    if isinstance(x, bool):
        return "true" if x else "false"
    if isinstance(x, int):
        return str(x)
    if isinstance(x, float):
        if math.isnan(x):
            return "nan"
        if math.isinf(x):
            return "inf" if x > 0 else "-inf"
        return repr(x)
    if isinstance(x, str):
        return '"' + x.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(x, dict):
        return "{ " + ", ".join(f"{k} = {toml_value(v)}" for k, v in x.items()) + " }"
    raise TypeError(x)


def index_text(cases):
    out = [f"# Known-answer cases for model/measure.py, written by {GEN}: regenerate, never edit.\n",
           "# Each [[case]]: func, file (in this folder) and the function's arguments; either expect\n",
           "# (figures) with tol (absolute, same units), or raises (a substring of the MeasureError\n",
           "# message; line = the line the message must name); why = the hand computation.\n"]
    for c in cases:
        out.append("\n[[case]]\n")
        for k, v in c.items():
            out.append(f"{k} = {toml_value(v)}\n")
    return "".join(out)


# ----------------------------------------------------------------------------------------------
# Waveforms (lists of (t, v) corner points)

def level(b):
    return V_HI if b else V_LO


def nrz_ramps(bits, t0, tr, t_end, shift_r=0.0, shift_f=0.0, pre=None):
    """NRZ with linear edges of 0-100 % time tr centred on the bit boundaries t0 + k*UI, rising edges
    moved by shift_r and falling edges by shift_f. Before t0 the waveform holds `pre` (a level), else
    the first bit's level."""
    v_start = level(bits[0]) if pre is None else pre
    pts = [(0.0, v_start)]
    prev = v_start
    for k, b in enumerate(bits):
        target = level(b)
        if target == prev:
            continue
        rising = target > prev
        tc = t0 + k * UI + (shift_r if rising else shift_f)
        full = abs(target - prev) / SWING  # a part-swing step (from `pre`) ramps at the same rate
        pts += [(tc - tr * full / 2, prev), (tc + tr * full / 2, target)]
        prev = target
    pts.append((t_end, prev))
    return pts


def slew_limited(bits, t_launch0, rate, t_end):
    """The pad follows its target (bit k's level from t_launch0 + k*UI) at a fixed rate (V/s),
    starting from the first bit's level: piecewise linear, corner points exact."""
    v = level(bits[0])
    pts = [(0.0, v)]
    for k, b in enumerate(bits):
        ta = t_launch0 + k * UI
        tb = ta + UI if k + 1 < len(bits) else t_end
        target = level(b)
        if abs(target - v) < 1e-15:
            continue
        pts.append((ta, v))
        t_reach = ta + abs(target - v) / rate
        if t_reach <= tb:
            pts.append((t_reach, target))
            v = target
        else:
            v = v + math.copysign(rate * (tb - ta), target - v)
    pts.append((t_end, v))
    return pts


def sample(fn, t_a, t_b, dt):
    n = int(round((t_b - t_a) / dt))
    return [(t_a + j * dt, fn(t_a + j * dt)) for j in range(n + 1)]


def dedupe(pts):
    """Drop repeated corner times (keep the later point) so that time strictly increases."""
    out = []
    for p in sorted(pts, key=lambda p: p[0]):
        if out and abs(p[0] - out[-1][0]) < 1e-18:
            out[-1] = p
        else:
            out.append(p)
    return out


# ----------------------------------------------------------------------------------------------
# The cases

def build():
    files = {}   # name -> text
    cases = []

    def wf(name, note, pts, names=("time", "v(pad)")):
        files[name] = wrdata_text(note, names, dedupe(pts) if len(names) == 2 else pts)

    def case(**kw):
        cases.append(kw)

    # ---- Eyes ---------------------------------------------------------------------------------
    t0 = 250 * PS
    n = len(BITS)
    t_end = t0 + n * UI + 250 * PS

    wf("eye_ramp.txt", "PRBS7, 0.30/0.70 V, linear 25 ps edges centred on the bit boundaries",
       nrz_ramps(BITS, t0, 25 * PS, t_end))
    common = dict(ncols=2, ui=UI, t0=t0, bits=BITS_S, skip_bits=0)
    case(name="eye_ramp", func="eye", file="eye_ramp.txt", **common,
         expect=dict(height_v=0.40, t_best=62.5 * PS, width_ui=1.0, vref=0.50, nbits=127),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=0.1e-3, nbits=0),
         why="levels reached between edges: height 0.70 - 0.30 = 0.40 V, flat from 12.5 to "
             "112.5 ps, so t_best is its middle 62.5 ps; settled mid-level 0.50 V; every edge "
             "crosses 0.50 V on a bit boundary, so the opening at 0.50 V is the whole UI")
    case(name="eye_ramp_vref060", func="eye", file="eye_ramp.txt", **common, vref=0.60,
         expect=dict(height_v=0.40, t_best=62.5 * PS, width_ui=0.90, vref=0.60),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=1e-12),
         why="at 0.60 V (3/4 of the swing) rising edges cross tr/4 = 6.25 ps after the boundary "
             "and falling edges 6.25 ps before the next: width (125 - 12.5) / 125 = 0.90 UI")
    case(name="eye_ramp_vref080", func="eye", file="eye_ramp.txt", **common, vref=0.80,
         expect=dict(height_v=0.40, width_ui=0.0),
         tol=dict(height_v=0.5e-3, width_ui=0.0),
         why="0.80 V is above every one: no opening at that level, width 0 (height unchanged)")

    wf("eye_dcd.txt", "PRBS7, 0.30/0.70 V, 25 ps edges, rising edges 5 ps early, falling 5 ps late",
       nrz_ramps(BITS, t0, 25 * PS, t_end, shift_r=-5 * PS, shift_f=+5 * PS))
    case(name="eye_dcd", func="eye", file="eye_dcd.txt", **common,
         expect=dict(height_v=0.40, t_best=62.5 * PS, width_ui=0.92, vref=0.50),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=0.1e-3),
         why="zeros are full from 5 + 12.5 = 17.5 ps to 125 - 5 - 12.5 = 107.5 ps, ones longer: "
             "height 0.40 V with t_best 62.5 ps; at 0.50 V a zero is entered 5 ps late and left "
             "5 ps early: width (125 - 10) / 125 = 0.92 UI")

    # Slew-limited pad: it moves towards the bit's level at a fixed rate, launched half a UI before
    # the labelled bit start, so each bit is at its extreme at the middle of its labelled UI.
    rate_open = 0.32 / UI
    wf("eye_slewlim_open.txt", "PRBS7, 0.30/0.70 V, slew-limited at 0.32 V per UI (2.56 V/ns), "
       "launched UI/2 before each bit", slew_limited(BITS, t0 - UI / 2, rate_open, t_end))
    case(name="eye_slewlim_open", func="eye", file="eye_slewlim_open.txt", **common,
         expect=dict(height_v=0.24, t_best=62.5 * PS, width_ui=0.75, vref=0.50, nbits=127),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=0.1e-3, nbits=0),
         why="the lowest one is a lone one after two or more zeros (from 0.30 V): it peaks at "
             "0.30 + 0.32 = 0.62 V at mid-UI; the highest zero mirrors it at 0.38 V: height "
             "0.24 V at 62.5 ps. At 0.50 V: that one crosses 0.20/0.32 = 0.625 UI after its launch "
             "(0.125 UI into the bit) and falls back through 0.50 V 0.12/0.32 = 0.375 UI after its "
             "peak (0.875 UI): width 0.75 UI")
    case(name="eye_slewlim_vref055", func="eye", file="eye_slewlim_open.txt", **common, vref=0.55,
         expect=dict(height_v=0.24, t_best=62.5 * PS, width_ui=0.4375, vref=0.55),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=1e-12),
         why="at 0.55 V the lone one crosses 0.25/0.32 = 0.78125 UI after launch (0.28125 UI) "
             "and falls through it 0.07/0.32 = 0.21875 UI after the peak (0.71875 UI); zeros stay "
             "below 0.55 V over that span: width 0.4375 UI")
    rate_closed = 0.16 / UI
    wf("eye_slewlim_closed.txt", "PRBS7, 0.30/0.70 V, slew-limited at 0.16 V per UI, launched UI/2 "
       "before each bit", slew_limited(BITS, t0 - UI / 2, rate_closed, t_end))
    case(name="eye_slewlim_closed", func="eye", file="eye_slewlim_closed.txt", **common,
         expect=dict(height_v=-0.08, t_best=62.5 * PS, width_ui=0.0, vref=0.50),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.0, vref=0.1e-3),
         why="a lone one after three or more zeros reaches only 0.30 + 0.16 = 0.46 V, a lone zero "
             "0.54 V: closed, height 0.46 - 0.54 = -0.08 V (reported, not clipped), width 0; runs of "
             "three settle (0.16 * 3 > 0.40), so the mid-level is still 0.50 V")

    pre = [1, 0, 1, 0, 1, 0, 1, 0]
    pre_bits = pre + BITS
    pre_s = "".join(str(b) for b in pre_bits)
    t0p = t0                            # preamble from t0, the PRBS from t0 + 8 UI
    wf("eye_ramp_preamble.txt", "8 preamble bits (1010...) while the pad floats at 0.50 V, then the "
       "PRBS7 of eye_ramp with 25 ps edges",
       nrz_ramps(BITS, t0p + len(pre) * UI, 25 * PS, t_end + len(pre) * UI, pre=0.50))
    common_p = dict(ncols=2, ui=UI, t0=t0p, bits=pre_s)
    case(name="eye_preamble_skipped", func="eye", file="eye_ramp_preamble.txt", **common_p,
         skip_bits=8,
         expect=dict(height_v=0.40, t_best=62.5 * PS, width_ui=1.0, vref=0.50, nbits=127),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.004, vref=0.1e-3, nbits=0),
         why="skip_bits = 8 leaves out the preamble: the eye of eye_ramp (the first PRBS bit's edge "
             "starts from 0.50 V, which only moves its crossing earlier)")
    case(name="eye_preamble_folded", func="eye", file="eye_ramp_preamble.txt", **common_p,
         skip_bits=0,
         expect=dict(height_v=0.0, t_best=59.375 * PS, width_ui=0.0, vref=0.50, nbits=135),
         tol=dict(height_v=0.5e-3, t_best=UI / 256, width_ui=0.0, vref=0.1e-3, nbits=0),
         why="folding the preamble puts ones and zeros at 0.50 V: lowest one = highest zero = "
             "0.50 V from 0 to 118.75 ps (the last preamble bit, a zero at 0.50 V, starts "
             "rising into the first PRBS one 6.25 ps before its UI ends), so height 0 with "
             "t_best 59.375 ps, width 0; the settled levels come from runs of three, all in the "
             "PRBS: mid-level 0.50 V")
    case(name="eye_refuse_one_value", func="eye", file="eye_ramp.txt", ncols=2, ui=UI, t0=t0,
         bits="1" * 127, skip_bits=0, raises="only one value",
         why="a pattern of ones alone has no eye")
    case(name="eye_refuse_few_bits", func="eye", file="eye_ramp.txt", **dict(common, skip_bits=120),
         raises="need at least 8", why="bits 120..126 are 7 bits")
    case(name="eye_refuse_short_wave", func="eye", file="eye_ramp.txt", ncols=2, ui=UI,
         t0=t_end - 7.5 * UI, bits=BITS_S, skip_bits=0, raises="need at least 8",
         why="from that t0 only 7 whole UIs remain in the waveform")
    case(name="eye_refuse_ui", func="eye", file="eye_ramp.txt", **dict(common, ui=0.0),
         raises="ui must be > 0", why="no UI")

    # ---- find_t0 ------------------------------------------------------------------------------
    n_rise = sum(1 for k in range(1, n) if BITS[k] > BITS[k - 1])
    n_fall = sum(1 for k in range(1, n) if BITS[k] < BITS[k - 1])
    t0_dcd = t0 + 5 * PS * (n_fall - n_rise) / (n_fall + n_rise)
    tf = dict(ncols=2, ui=UI, bits=BITS_S, t_lo=t0 - 0.4 * UI, t_hi=t0 + 0.4 * UI)
    case(name="t0_ramp", func="find_t0", file="eye_ramp.txt", **tf, expect=dict(t0=t0),
         tol=dict(t0=UI / 1024),
         why="the correlation peaks where the waveform at the rising boundaries balances it at the "
             "falling ones about the mid-level; edges alike crossing 0.50 V on the boundaries "
             "balance exactly at t0")
    case(name="t0_dcd", func="find_t0", file="eye_dcd.txt", **tf, expect=dict(t0=t0_dcd),
         tol=dict(t0=UI / 1024),
         why=f"at t0 + e a rising boundary sits 0.08 + 0.016 V/ps * e above 0.50 V and a falling one "
             f"0.08 - 0.016 V/ps * e: the balance 2 * 0.08 * (n_fall - n_rise) = 2 * 0.016 * e * "
             f"(n_fall + n_rise) gives e = 5 ps * ({n_fall} - {n_rise}) / {n_fall + n_rise}")
    case(name="t0_slewlim", func="find_t0", file="eye_slewlim_open.txt", **tf, expect=dict(t0=t0),
         tol=dict(t0=UI / 8),
         why="crossings of 0.50 V spread from -0.125 to +0.125 UI about the boundaries; past either "
             "end of that spread every boundary pulls the same way, so the peak lies inside it")
    case(name="t0_1010_dcd", func="find_t0", file="duty_47.txt", ncols=2, ui=UI, bits="10" * 6,
         t_lo=0.0, t_hi=200 * PS, expect=dict(t0=96.25 * PS), tol=dict(t0=UI / 1024),
         why="1010 crossing 0.50 V rising at 100 ps and falling at 217.5 ps (47 %): the balance "
             "0.02 V/ps * (t0 - 100 ps) = -0.02 V/ps * (t0 + 125 ps - 217.5 ps) puts t0 at 96.25 ps, "
             "the rising and falling boundaries 3.75 ps either side of their crossings")
    case(name="t0_refuse_wrong_rate", func="find_t0", file="duty_47.txt", ncols=2, ui=UI,
         bits="1100" * 3, t_lo=0.0, t_hi=500 * PS, raises="does not carry the pattern",
         why="a pattern toggling every 2 UI against a pad toggling every UI: each 2-UI bit holds "
             "one high and one low, so the correlation is near zero at every t0")
    case(name="t0_ramp_wide", func="find_t0", file="eye_ramp.txt", ncols=2, ui=UI, bits=BITS_S,
         t_lo=0.0, t_hi=t0 + 2 * UI, expect=dict(t0=t0), tol=dict(t0=UI / 512),
         why="a range of several UI: PRBS7 matches itself at one shift only")
    case(name="t0_refuse_no_pattern", func="find_t0", file="eye_ramp.txt", ncols=2, ui=UI,
         bits=BITS_S, t_lo=t_end - n * UI + 10 * PS, t_hi=t_end, raises="no complete pattern",
         why="every t0 in the range leaves the pattern's end past the waveform's")
    case(name="t0_refuse_inverted", func="find_t0", file="eye_ramp.txt", ncols=2, ui=UI,
         bits="".join("1" if b == "0" else "0" for b in BITS_S), t_lo=t0 - 0.4 * UI,
         t_hi=t0 + 0.4 * UI, raises="does not carry the pattern",
         why="the inverted pattern anti-correlates at every t0 within the range")

    # ---- Slew ---------------------------------------------------------------------------------
    def edge(t_a, tr, rising):
        a, b = (V_LO, V_HI) if rising else (V_HI, V_LO)
        return [(t_a, a), (t_a + tr, b)]

    lin = [(0.0, V_LO)]
    lin_edges = [(100, 40, True), (400, 40, False), (700, 57, True), (1000, 57, False),
                 (1300, 80, True), (1600, 80, False)]
    for ta, tr, r in lin_edges:
        lin += edge(ta * PS, tr * PS, r)
    lin.append((1900 * PS, V_LO))
    wf("slew_linear.txt", "linear 0-100 % edges of 40, 57 and 80 ps, rising and falling", lin)
    sl = dict(ncols=2, ui=UI, v_low=V_LO, v_high=V_HI)
    for ta, tr, r in lin_edges:
        s = SWING / (tr * PS) * 1e-9
        case(name=f"slew_linear_{'r' if r else 'f'}{tr}", func="slew", file="slew_linear.txt",
             **sl, t_edge=ta * PS, rising=r, expect=dict(slew_vns=s), tol=dict(slew_vns=s * 1e-3),
             why=f"a linear edge: 20 % to 80 % is 0.6 of the swing in 0.6 of the {tr} ps, so "
                 f"0.40 V / {tr} ps = {s:.5g} V/ns")
    case(name="slew_refuse_late_t_edge", func="slew", file="slew_linear.txt", **sl,
         t_edge=110 * PS, rising=True, raises="already past the 20 %",
         why="10 ps into the 40 ps edge the pad is at 25 % of the swing")

    tau = 20 * PS
    s_rc = 0.6 * SWING / (tau * math.log(4)) * 1e-9

    def rc(t):
        if t < 100 * PS:
            return V_LO
        up = V_LO + SWING * (1 - math.exp(-(t - 100 * PS) / tau))
        if t < 400 * PS:
            return up
        top = V_LO + SWING * (1 - math.exp(-300 * PS / tau))
        return V_LO + (top - V_LO) * math.exp(-(t - 400 * PS) / tau)
    wf("slew_rc.txt", "exponential (RC) edges, tau 20 ps, rising at 100 ps, falling at 400 ps, "
       "sampled every 0.5 ps", sample(rc, 0.0, 700 * PS, 0.5 * PS))
    for ta, r in ((100, True), (400, False)):
        case(name=f"slew_rc_{'r' if r else 'f'}", func="slew", file="slew_rc.txt", **sl,
             t_edge=ta * PS, rising=r, expect=dict(slew_vns=s_rc), tol=dict(slew_vns=s_rc * 2e-3),
             why=f"an RC edge passes 20 % and 80 % at tau*ln(1/0.8) and tau*ln(1/0.2): "
                 f"0.24 V / (20 ps * ln 4) = {s_rc:.5g} V/ns (tolerance covers linear "
                 f"interpolation of 0.5 ps samples)")

    wf("slew_plateau.txt", "edges with a 20 ps plateau at 75 % of the swing (segmented driver)",
       [(0.0, V_LO), (100 * PS, V_LO), (130 * PS, V_LO + 0.75 * SWING),
        (150 * PS, V_LO + 0.75 * SWING), (160 * PS, V_HI), (400 * PS, V_HI),
        (430 * PS, V_HI - 0.75 * SWING), (450 * PS, V_HI - 0.75 * SWING), (460 * PS, V_LO),
        (700 * PS, V_LO)])
    s_pl = 0.6 * SWING / (44 * PS) * 1e-9
    for ta, r in ((100, True), (400, False)):
        case(name=f"slew_plateau_{'r' if r else 'f'}", func="slew", file="slew_plateau.txt", **sl,
             t_edge=ta * PS, rising=r, expect=dict(slew_vns=s_pl), tol=dict(slew_vns=s_pl * 1e-3),
             why="0 to 75 % in 30 ps, 20 ps flat, 75 to 100 % in 10 ps: 20 % at 8 ps, 80 % at "
                 f"30 + 20 + 2 = 52 ps: 0.24 V / 44 ps = {s_pl:.5g} V/ns (the plateau counts)")

    wf("slew_reversed.txt", "a falling edge at 100 ps and a rising edge at 400 ps (40 ps)",
       [(0.0, V_HI)] + edge(100 * PS, 40 * PS, False) + edge(400 * PS, 40 * PS, True)
       + [(700 * PS, V_HI)])
    case(name="slew_refuse_reversed_r", func="slew", file="slew_reversed.txt", **sl,
         t_edge=100 * PS, rising=True, raises="reversed edge",
         why="a rising edge asked for where the pad falls: an error, never a negative slew")
    case(name="slew_refuse_reversed_f", func="slew", file="slew_reversed.txt", **sl,
         t_edge=400 * PS, rising=False, raises="reversed edge",
         why="a falling edge asked for where the pad rises")

    wf("slew_slow.txt", "a rising edge of 150 ps and a falling edge of 200 ps (0-100 %)",
       [(0.0, V_LO)] + edge(100 * PS, 150 * PS, True) + edge(500 * PS, 200 * PS, False)
       + [(900 * PS, V_LO)])
    case(name="slew_slow_inside", func="slew", file="slew_slow.txt", **sl, t_edge=100 * PS,
         rising=True, expect=dict(slew_vns=SWING / (150 * PS) * 1e-9),
         tol=dict(slew_vns=SWING / (150 * PS) * 1e-12),
         why="80 % falls 120 ps after t_edge, inside the 125 ps UI: 0.40 V / 150 ps = 2.6667 V/ns")
    case(name="slew_refuse_slow", func="slew", file="slew_slow.txt", **sl, t_edge=500 * PS,
         rising=False, raises="within one UI",
         why="the 20 % point of the falling edge is 160 ps after t_edge, past one UI")

    wf("slew_runt.txt", "a runt to 50 % and back, then a 40 ps rising edge",
       [(0.0, V_LO), (100 * PS, V_LO), (120 * PS, 0.50), (140 * PS, V_LO), (180 * PS, V_HI),
        (400 * PS, V_HI)])
    case(name="slew_refuse_runt", func="slew", file="slew_runt.txt", **sl, t_edge=100 * PS,
         rising=True, raises="not monotonic",
         why="the 20 % level is crossed up, down and up again before 80 %: which edge is meant "
             "is not defined, so it is refused")
    case(name="slew_refuse_levels", func="slew", file="slew_linear.txt", ncols=2, ui=UI,
         v_low=V_HI, v_high=V_LO, t_edge=100 * PS, rising=True, raises="must be above v_low",
         why="settled levels given the wrong way round")

    # ---- Duty ---------------------------------------------------------------------------------
    def clock(high_ps, t_end_ps, glitch_at=None):
        pts = [(0.0, V_LO)]
        for p in range(8):
            tr_c = (100 + 250 * p) * PS
            tf_c = tr_c + high_ps * PS
            pts += [(tr_c - 10 * PS, V_LO), (tr_c + 10 * PS, V_HI)]
            if glitch_at == p:
                m = (tr_c + tf_c) / 2
                pts += [(m - 5 * PS, V_HI), (m, 0.45), (m + 5 * PS, V_HI)]
            pts += [(tf_c - 10 * PS, V_HI), (tf_c + 10 * PS, V_LO)]
        pts.append((t_end_ps * PS, V_LO))
        return pts
    wf("duty_47.txt", "1010 at 8.0 Gb/s (250 ps period), 20 ps edges, high 117.5 ps at 0.50 V",
       clock(117.5, 2100))
    wf("duty_53.txt", "1010 at 8.0 Gb/s (250 ps period), 20 ps edges, high 132.5 ps at 0.50 V",
       clock(132.5, 2100))
    wf("duty_glitch.txt", "the 47 % 1010 with a dip to 0.45 V in its third high",
       clock(117.5, 2100, glitch_at=2))
    du = dict(ncols=2, vmid=0.50)
    case(name="duty_47", func="duty", file="duty_47.txt", **du, t_start=50 * PS,
         t_stop=2050 * PS, expect=dict(duty_pct=47.0), tol=dict(duty_pct=0.01),
         why="117.5 ps high of a 250 ps period = 47 %, seven whole periods")
    case(name="duty_47_mid_high", func="duty", file="duty_47.txt", **du, t_start=160 * PS,
         t_stop=2050 * PS, expect=dict(duty_pct=47.0), tol=dict(duty_pct=0.01),
         why="the window opens inside a high: whole periods only, still 47 %")
    case(name="duty_47_vmid060", func="duty", file="duty_47.txt", ncols=2, vmid=0.60,
         t_start=50 * PS, t_stop=2050 * PS, expect=dict(duty_pct=43.0), tol=dict(duty_pct=0.01),
         why="at 0.60 V each 20 ps edge crosses 5 ps later rising and 5 ps earlier falling: "
             "107.5 / 250 = 43 %")
    case(name="duty_53", func="duty", file="duty_53.txt", **du, t_start=50 * PS,
         t_stop=2050 * PS, expect=dict(duty_pct=53.0), tol=dict(duty_pct=0.01),
         why="132.5 / 250 = 53 %")
    case(name="duty_refuse_short", func="duty", file="duty_47.txt", **du, t_start=50 * PS,
         t_stop=500 * PS, raises="fewer than 2 whole periods",
         why="rising crossings at 100 and 350 ps only: one whole period")
    case(name="duty_refuse_flat", func="duty", file="duty_47.txt", **du, t_start=0.0,
         t_stop=85 * PS, raises="fewer than 2 whole periods", why="no crossing at all")
    case(name="duty_refuse_glitch", func="duty", file="duty_glitch.txt", **du, t_start=50 * PS,
         t_stop=2050 * PS, raises="irregular crossings",
         why="the dip splits one period into two short ones")
    case(name="duty_refuse_window", func="duty", file="duty_47.txt", **du, t_start=50 * PS,
         t_stop=2200 * PS, raises="outside the waveform", why="the file ends at 2100 ps")

    # ---- Energy -------------------------------------------------------------------------------
    pulses = [(0.0, 0.0)]
    for k in range(16):
        ta = (100 + 125 * k) * PS
        pulses += [(ta, 0.0), (ta + 25 * PS, -20e-3), (ta + 50 * PS, 0.0)]
    pulses.append((2200 * PS, 0.0))
    files["energy_pulses.txt"] = wrdata_text(
        "VDDQ 0.70 V source current: a -20 mA triangle 50 ps wide in each 125 ps bit",
        ("time", "v(vddq)", "i(vvddq)"), [(t, 0.70, i) for t, i in pulses])
    files["energy_const.txt"] = wrdata_text(
        "VDDQ 0.70 V source delivering a steady 10 mA", ("time", "v(vddq)", "i(vvddq)"),
        [(0.0, 0.70, -10e-3), (1e-9, 0.70, -10e-3), (2e-9, 0.70, -10e-3)])
    e_pulse = 0.70 * 0.5 * 50 * PS * 20e-3
    en = dict(ncols=3, nbits=8)
    case(name="energy_const", func="energy", file="energy_const.txt", **en, t_start=0.5e-9,
         t_stop=1.5e-9, expect=dict(energy_j=0.70 * 10e-3 * 1e-9 / 8),
         tol=dict(energy_j=1e-21), why="0.70 V * 10 mA * 1 ns / 8 bits = 0.875 pJ per bit")
    case(name="energy_pulses_whole", func="energy", file="energy_pulses.txt", **en,
         t_start=75 * PS, t_stop=1075 * PS, expect=dict(energy_j=e_pulse), tol=dict(energy_j=1e-21),
         why="eight whole triangles of 0.5 * 50 ps * 20 mA = 0.5 pC at 0.70 V: 0.35 pJ per bit")
    case(name="energy_pulses_cut", func="energy", file="energy_pulses.txt", **en,
         t_start=112.5 * PS, t_stop=1112.5 * PS, expect=dict(energy_j=e_pulse),
         tol=dict(energy_j=1e-21),
         why="the window opens 12.5 ps into a triangle (0.0625 pC of it left out) and closes "
             "12.5 ps into the ninth (0.0625 pC taken in): 4.0 pC in all, 0.35 pJ per bit; the "
             "ends fall between samples, so this checks the interpolation there")
    case(name="energy_pulses_scalar_v", func="energy", file="energy_pulses.txt", **en,
         v_scalar=0.70, t_start=112.5 * PS, t_stop=1112.5 * PS, expect=dict(energy_j=e_pulse),
         tol=dict(energy_j=1e-21), why="the same with v given as one number (a DC source)")
    case(name="energy_pulses_absorbed", func="energy", file="energy_pulses.txt", **en,
         negate_i=True, t_start=75 * PS, t_stop=1075 * PS, expect=dict(energy_j=-e_pulse),
         tol=dict(energy_j=1e-21),
         why="current into the + terminal (a source absorbing power): the energy is negative")
    case(name="energy_refuse_order", func="energy", file="energy_const.txt", **en,
         t_start=1.5e-9, t_stop=0.5e-9, raises="must be before", why="window reversed")
    case(name="energy_refuse_empty", func="energy", file="energy_const.txt", **en,
         t_start=1e-9, t_stop=1e-9, raises="must be before", why="window of zero length")
    case(name="energy_refuse_outside", func="energy", file="energy_const.txt", **en,
         t_start=0.5e-9, t_stop=2.5e-9, raises="outside the waveform", why="the file ends at 2 ns")
    case(name="energy_refuse_nbits", func="energy", file="energy_const.txt", ncols=3, nbits=0,
         t_start=0.5e-9, t_stop=1.5e-9, raises="positive integer", why="no bits")

    # ---- Impedance ----------------------------------------------------------------------------
    for nm, v, i, r, why in (
            ("imp_pullup_40", 0.35, 8.75e-3, 40.0, "VDDQ - VDDQ/2 = 0.35 V at 8.75 mA: 40 ohm"),
            ("imp_odt_60", 0.35, 0.35 / 60, 60.0, "0.35 V at 5.833 mA: 60 ohm"),
            ("imp_both_negative", -0.35, -8.75e-3, 40.0,
             "voltage and current both counted the other way: still 40 ohm")):
        case(name=nm, func="impedance", v_pad=v, i_pad=i, expect=dict(ohm=r),
             tol=dict(ohm=r * 1e-12), why=why)
    for nm, v, i, msg, why in (
            ("imp_refuse_zero", 0.35, 0.0, "current is zero", "an open device"),
            ("imp_refuse_nan", 0.35, math.nan, "NaN or inf", "a failed measure"),
            ("imp_refuse_inf", 0.35, math.inf, "NaN or inf", "a failed measure"),
            ("imp_refuse_sign", 0.35, -8.75e-3, "opposite signs",
             "ngspice's source current passed as it is for a device current"),
            ("imp_refuse_v_nan", math.nan, 8.75e-3, "NaN or inf", "a failed voltage measure"),
            ("imp_refuse_v_zero", 0.0, 8.75e-3, "voltage across the device is zero",
             "the pad sits on the rail")):
        case(name=nm, func="impedance", v_pad=v, i_pad=i, raises=msg, why=why)

    # ---- The data file ------------------------------------------------------------------------
    good = [(k * 1e-12, 0.3 + 0.01 * k, -1e-3 * k) for k in range(5)]
    files["wr_good.txt"] = wrdata_text("five rows, three columns", ("time", "v(pad)", "i(vddq)"),
                                       good)
    case(name="load_good", func="load", file="wr_good.txt", ncols=3,
         expect=dict(rows=5, t_last=4e-12, v_last=0.34), tol=dict(rows=0, t_last=0.0, v_last=1e-12),
         why="the rows as written")

    hdr = "".join(f" {n:<15s}" for n in ("time", "v(pad)")) + "\n"
    note = f"* written by {GEN}: "

    def row(t, v):
        return f"{t: .8e} {v: .8e} \n"
    rows5 = [row(k * 1e-12, 0.3 + 0.1 * k) for k in range(5)]

    def bad(name, what, text, raises, line=None, ncols=2, why=""):
        files[name] = note + what + "\n" + text
        c = dict(name=name.rsplit(".", 1)[0], func="load", file=name, ncols=ncols, raises=raises)
        if line is not None:
            c["line"] = line
        c["why"] = why or what
        cases.append(c)

    bad("bad_comment_only.txt", "a comment and nothing else", "", "no header line",
        why="no header, no data")
    bad("bad_header_only.txt", "header, no rows", hdr, "0 data row(s)")
    bad("bad_one_row.txt", "header and one row", hdr + rows5[0], "1 data row(s)")
    bad("bad_no_header.txt", "rows without the vector names", "".join(rows5), "no header line",
        line=2, why="written without `set wr_vecnames`")
    bad("bad_header_cols.txt", "three vector names where two are expected",
        "".join(f" {n:<15s}" for n in ("time", "v(pad)", "v(x)")) + "\n" + "".join(rows5),
        "header names 3 columns", line=2)
    bad("bad_not_time.txt", "first column is not time", " v(a)            v(pad)         \n"
        + "".join(rows5), "expected 'time'", line=2, why="written without `set wr_singlescale`")
    bad("bad_nonnumeric.txt", "a token that is not a number", hdr + "".join(rows5[:2])
        + " 2.00000000e-12  5.0000O000e-01 \n" + "".join(rows5[3:]), "non-numeric token", line=5,
        why="a letter O for a zero in row 3")
    bad("bad_garbled.txt", "binary garbage in the middle", hdr + "".join(rows5[:2])
        + "\x00\x7f\xff\xfe garbage \x01\n" + "".join(rows5[2:]), "non-numeric token", line=5)
    bad("bad_merged_rows.txt", "two rows run together on one line", hdr + rows5[0]
        + rows5[1].rstrip("\n") + rows5[2] + "".join(rows5[3:]), "4 columns, expected 2", line=4)
    bad("bad_short_row.txt", "a row missing its last column", hdr + "".join(rows5[:3])
        + " 3.00000000e-12 \n" + rows5[4], "1 columns, expected 2", line=6)
    bad("bad_truncated_row.txt", "cut off inside the last row", hdr + "".join(rows5[:4])
        + " 4.00000000e-12  7.0", "no newline", line=7,
        why="the last row is cut inside its second number; without the newline check it would "
            "read as 7.0 V")
    bad("bad_truncated_number.txt", "cut off inside the time of the last row", hdr
        + "".join(rows5[:4]) + " 4.000", "no newline", line=7)
    bad("bad_blank_inside.txt", "an empty line between rows", hdr + "".join(rows5[:2]) + "\n"
        + "".join(rows5[2:]), "empty row", line=5)
    bad("bad_nan.txt", "a NaN value", hdr + "".join(rows5[:3]) + " 3.00000000e-12 -nan \n"
        + rows5[4], "NaN or inf", line=6)
    bad("bad_inf.txt", "an inf value", hdr + "".join(rows5[:1]) + " 1.00000000e-12 inf \n"
        + "".join(rows5[2:]), "NaN or inf", line=4)
    bad("bad_overflow.txt", "a number too large for a double", hdr + "".join(rows5[:2])
        + " 2.00000000e-12  1.00000000e+999 \n" + "".join(rows5[3:]), "NaN or inf", line=5)
    bad("bad_time_back.txt", "time steps back", hdr + "".join(rows5[:3]) + row(1.5e-12, 0.6)
        + rows5[4], "time goes back", line=6)
    bad("bad_time_repeat.txt", "a time repeated", hdr + "".join(rows5[:3]) + row(2e-12, 0.6)
        + rows5[4], "the same time twice", line=6,
        why="as ngspice writes it when its smallest steps are finer than the digits it prints "
            "(seen in the behavioural lane with option numdgt=9)")
    case(name="load_missing", func="load", file="no_such_file.txt", ncols=2,
         raises="cannot read", why="the file does not exist")
    return files, cases


def write_cases(folder=HERE):
    """Write every case file and index.toml into folder; return the names written."""
    files, cases = build()
    files["index.toml"] = index_text(cases)
    os.makedirs(folder, exist_ok=True)
    for name, text in files.items():
        with open(os.path.join(folder, name), "w", encoding="latin-1", newline="\n") as f:
            f.write(text)
    return sorted(files)


if __name__ == "__main__":
    names = write_cases(sys.argv[1] if len(sys.argv) > 1 else HERE)
    print(f"{GEN}: wrote {len(names)} files")
