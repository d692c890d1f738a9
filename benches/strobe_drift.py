#!/usr/bin/env python3
"""The strobe path's delay, DQS pad to clk_r and clk_f, at one delay code and one corner."""
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import bench_timing as timing  # noqa: E402
from model import measure as ms  # noqa: E402
from model.params import ZQ_BITS, ZQ_CODES  # noqa: E402
from benches.spice_run import BenchError, run_deck, write_spiceinit  # noqa: E402

DECK = os.path.join(ROOT, "benches", "strobe_drift.sp")
END_MARK = "STROBE_RUN_DONE"
VECTORS = ("v(dqst_rx)", "v(dqsc_rx)", "v(clk_r)", "v(clk_f)")

UI = timing.UI
TDQS = 2 * UI                # DQS period, 4 GHz
TEDGE = 20e-12               # source edges
T_FIRST = 300e-12            # first rising edge of the source
GAP = 4                      # the source leaves out this pulse: the mark that counts the periods
SETTLE = 3                   # pulses after the mark left to settle
MEASURED = 3                 # pulses measured after them
SPREAD_MAX = 1e-12           # measured pulses that differ more than this have not settled
TSTEP, TMAX = "0.5p", "2p"   # the model bench's DQS run settings


def fail(message):
    print(f"strobe_drift: error: {message}", file=sys.stderr)
    sys.exit(1)


# DECK

def line_bound(code):
    """A bound on the path's delay at the slowest corner and 35 mV under its supply."""
    return 0.55e-9 + 3.6e-12 * code


def source(vdd, tstop):
    """PWL of dqs_t and dqs_c: low / high until T_FIRST, then a 4 GHz strobe without pulse GAP."""
    pts_t, pts_c = [(0.0, 0.0)], [(0.0, vdd)]
    m = 0
    while T_FIRST + m * TDQS < tstop:
        if m != GAP:
            for t, level in ((T_FIRST + m * TDQS, 1), (T_FIRST + m * TDQS + UI, 0)):
                pts_t += [(t, (1 - level) * vdd), (t + TEDGE, level * vdd)]
                pts_c += [(t, level * vdd), (t + TEDGE, (1 - level) * vdd)]
        m += 1
    return (" ".join(f"{a:.6e} {b:.4f}" for a, b in pts_t),
            " ".join(f"{a:.6e} {b:.4f}" for a, b in pts_c))


def stop_time(code):
    last = T_FIRST + (GAP + 1 + SETTLE + MEASURED) * TDQS
    return last + UI + 0.25e-9 + line_bound(code)   # 0.25 ns: the channel copy, 150 ps, and spare


def code_nets(code, width):
    return " ".join("hi" if (code >> k) & 1 else "lo" for k in range(width))


def render(header, netlist, code, zpu, vdd):
    with open(DECK) as f:
        text = f.read()
    tstop = stop_time(code)
    dqs_t, dqs_c = source(vdd, tstop)
    tokens = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "DQS_T": dqs_t, "DQS_C": dqs_c,
              "ZPU": code_nets(zpu, ZQ_BITS), "CODE": code_nets(code, 8), "TSTEP": TSTEP,
              "TSTOP": f"{tstop:.4e}", "TMAX": TMAX}
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise BenchError(f"benches/strobe_drift.sp: {', '.join(left)} not filled in")
    return text


# MEASUREMENT

def after_gap(edges, what):
    """Index of the first edge after the one interval of about two periods (the mark)."""
    gaps = np.nonzero(np.abs(np.diff(edges) - 2 * TDQS) < TDQS / 4)[0]
    if gaps.size != 1:
        raise BenchError(f"{what}: {gaps.size} marks (a pulse left out) found, expected one")
    return int(gaps[0]) + 1


def delays(t, rx, clk_r, clk_f, vdd):
    """Delays (s) of the measured pulses: RX pad rising to clk_r rising, RX pad falling to clk_f rising.

    rx is the differential RX pad voltage. The first clk_r edge after the mark belongs to the first
    RX pad edge after it, which fixes the count of periods in the line.
    """
    try:
        pad, pad_dir = ms.crossings(t, rx, 0.0)
        ckr, ckr_dir = ms.crossings(t, clk_r, vdd / 2)
        ckf, ckf_dir = ms.crossings(t, clk_f, vdd / 2)
    except ms.MeasureError as error:
        raise BenchError(f"strobe: {error}") from None
    pad_r, pad_f = pad[pad_dir > 0], pad[pad_dir < 0]
    ckr, ckf = ckr[ckr_dir > 0], ckf[ckf_dir > 0]

    g_pad = after_gap(pad_r, "RX pad")
    g_ck = after_gap(ckr, "clk_r")
    first = g_pad + SETTLE + MEASURED
    if first > pad_r.size or g_ck + SETTLE + MEASURED > ckr.size:
        raise BenchError(f"strobe: the run ends before the {SETTLE + MEASURED}th pulse after the "
                         f"mark reaches clk_r")
    if ckr[g_ck] <= pad_r[g_pad]:
        raise BenchError("strobe: clk_r rises before the strobe reaches the RX pad")

    rise, fall = [], []
    for k in range(SETTLE, SETTLE + MEASURED):
        edge = pad_r[g_pad + k]
        d_r = ckr[g_ck + k] - edge
        falling = pad_f[pad_f > edge]
        if falling.size == 0:
            raise BenchError(f"strobe: no RX pad falling edge after pulse {k} of the mark")
        target = falling[0] + d_r
        nearest = ckf[np.argmin(np.abs(ckf - target))] if ckf.size else math.inf
        if abs(nearest - target) > TDQS / 4:
            raise BenchError(f"strobe: no clk_f edge within {TDQS/4*1e12:.0f} ps of pulse {k}'s "
                             f"falling edge plus the clk_r delay")
        rise.append(d_r)
        fall.append(nearest - falling[0])
    return np.array(rise), np.array(fall)


def figures(rise, fall):
    spread = max(np.ptp(rise), np.ptp(fall))
    if spread > SPREAD_MAX:
        raise BenchError(f"strobe: the measured pulses differ by {spread*1e12:.2f} ps (more than "
                         f"{SPREAD_MAX*1e12:g}): the path has not settled")
    return {"dly_r_ps": float(np.mean(rise)) * 1e12, "dly_f_ps": float(np.mean(fall)) * 1e12,
            "spread_ps": float(spread) * 1e12}


# MAIN

def environment():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through signoff sim (scripts/strobe_drift.py "
                             f"does)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"missing file {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not 0.3 < vdd < 1.5:
        raise BenchError(f"$SIGNOFF_VDD = {vdd} V is not a supply of this kit")
    return header, netlist, vdd, os.environ["SIGNOFF_DIR"]


def code(text, top):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if not 0 <= value <= top:
        raise argparse.ArgumentTypeError(f"{value} is not a code from 0 to {top}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", required=True, type=lambda s: code(s, 255),
                        help="dqsdly's delay code (the trained code)")
    parser.add_argument("--zpu", required=True, type=lambda s: code(s, ZQ_CODES - 1),
                        help="the termination's pull-up code (the ZQ code trained with it)")
    args = parser.parse_args(argv)
    try:
        header, netlist, vdd, work = environment()
        write_spiceinit(work)
        text = render(header, netlist, args.code, args.zpu, vdd)
        _, cpu = run_deck(work, "strobe", text, END_MARK)
        try:
            names, data = ms.load_wrdata_named(os.path.join(work, "strobe.dat"), 1 + len(VECTORS))
        except ms.MeasureError as error:
            raise BenchError(str(error)) from None
        if [name.lower() for name in names[1:]] != list(VECTORS):
            raise BenchError(f"strobe.dat holds {', '.join(names[1:])}, expected {', '.join(VECTORS)}")
        t = data[:, 0]
        rise, fall = delays(t, data[:, 1] - data[:, 2], data[:, 3], data[:, 4], vdd)
        out = figures(rise, fall)
    except BenchError as error:
        fail(str(error))
    out["code"] = args.code
    out["cpu_s"] = round(cpu, 2)
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
