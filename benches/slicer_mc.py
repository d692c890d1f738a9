#!/usr/bin/env python3
"""The slicer's input-referred offset over a fixed list of mismatch seeds, at one corner."""
import argparse
import ast
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure as ms  # noqa: E402
from benches.spice_run import BenchError, run_deck, write_spiceinit  # noqa: E402

END_MARK = "SLICER_MC_DONE"

# The fixed seed list: sample k draws its devices' delvtrand from default_rng(SEEDS[k]), in the
# order of the slicer's devices in the netlist.
# Every N device of each copy takes delvtrand, normal with sigma sigvt1 / sqrt(fins), from
# default_rng(seed); the copies and one with no mismatch sit side by side in one deck, each with its
# own kit inverter as clock driver. The figure is 3 x the sample sigma + |mean|, because the row
# bounds a slicer's offset from zero.
SEEDS = tuple(range(5001, 5041))          # 40 samples
CELL = "slicer"                           # the subcircuit under test
CLOCK_CELL = "INVx2_ASAP7_75t_L"          # each copy's clock driver (kit inverter)
CLOCK_PORTS = ("VSS", "VDD", "A", "Y")    # its ports, as the netlist must define them

VCM = 0.50                # inn (VREF) and the common level of inp, V
TCLK = 250e-12            # 4 GHz, the strobe's rate in the lane
TEDGE = 20e-12            # source clock edges
T0 = 150e-12              # first source clock edge (falling: the inverter's output rises)
INPUT_AT = 180e-12        # inp moves this long after a source edge (mid precharge), over INPUT_RAMP
INPUT_RAMP = 10e-12
SAMPLE_AFTER = 110e-12    # q read this long after the copy's clock crosses vdd/2
QLOAD = "1f"              # on q (the capture flop) and on qb (the same, so the latch is balanced)

SPAN = 0.064              # V; the search starts from +-SPAN
BITS = 7                  # runs; each halves every interval: 128 mV / 2^7 = 1 mV
FORCE = 0.082             # V; the forced decisions' levels, -FORCE (a 0) and +FORCE (a 1)
# The latch remembers its last decision (about 0.5 mV), so every tested level follows a forced
# decision, and a copy's offset is the mean of its thresholds after a 0 and after a 1.
TSTEP = "2p"              # data written on this grid (linearised); q is flat where it is read
# With the default chgtol (1e-14 C) the fF node charges never limit the step and the offset follows
# the maximum step; at 1e-18 C a 10 ps bound stays within 0.25 mV of 0.5 ps runs.
TMAX = "10p"              # maximum step
OPTIONS = ["chgtol=1e-18", "klu"]   # KLU: a third less factor time than Sparse (51 copies)
# Each run starts from .ic (q low, qb high, every other node 0) with uic, not from an operating
# point: the operating point of 41 balanced latches needed gmin stepping (about 2600 iterations,
# half of a run's CPU). Each run's first decision is a forced one, and the decisions came out the
# same as from the operating point (run r1 at tt, 41 copies).


def fail(message):
    print(f"slicer_mc: error: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------------------------
# INPUTS: the corner's header and netlist

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, what):
    m = re.fullmatch(rf"({_NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip(), re.I)
    if not m:
        raise BenchError(f"{what}: {text!r} is not a number")
    value = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def header_param(text, name, source):
    """The value of `.param NAME=value` in the corner's header: exactly one, a plain number."""
    found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError(f"{source}: no '.param {name}=...' line")
    if len(found) > 1:
        raise BenchError(f"{source}: '.param {name}' is set {len(found)} times")
    return spice_number(found[0], f"{source}: .param {name}")


def corner_sigvt1(header_text, source, env=None):
    """sigvt1 from the header, checked against $SIGNOFF_SIGVT1 where signoff sets it."""
    sig = header_param(header_text, "sigvt1", source)
    if not 0 < sig < 0.2:
        raise BenchError(f"{source}: sigvt1 = {sig} V is not a one-fin Vth sigma")
    env = os.environ if env is None else env
    if env.get("SIGNOFF_SIGVT1"):
        other = spice_number(env["SIGNOFF_SIGVT1"], "$SIGNOFF_SIGVT1")
        if abs(other - sig) > 1e-9:
            raise BenchError(f"$SIGNOFF_SIGVT1 = {other} but the header sets sigvt1 = {sig}")
    return sig


def _eval_fins(expr, m, what):
    """nfin as written on a device line ({40*m}, 40, '{20 * m}'), with the subcircuit's m."""
    text = expr.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise BenchError(f"{what}: nfin={expr} is not an expression of numbers and m") from None

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() == "m":
            return float(m)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(node.left), ev(node.right)
            return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b,
                    ast.Div: a / b if b else math.inf}[type(node.op)]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return ev(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        raise BenchError(f"{what}: nfin={expr} is not an expression of numbers and m")

    fins = ev(tree)
    if not math.isfinite(fins) or fins < 1 or abs(fins - round(fins)) > 1e-9:
        raise BenchError(f"{what}: nfin={expr} gives {fins:g} fins at m={m:g}, not a whole "
                         f"number of at least 1")
    return int(round(fins))


def parse_subckt(netlist_text, name, source):
    """The subcircuit `name` of the netlist: its ports, header line, and devices.

    Returns {"ports": [...], "header": str, "devices": [(dev, line, fins)], "other": [line]}
    with the devices (N lines, BSIM-CMG) in netlist order and their fins at m = 1 (nfin times nf
    and the instance m, where given). The subcircuit must hold at least one device and no
    subcircuit instance (an X line would hide devices from the draw).
    """
    lines = netlist_text.split("\n")
    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = [k for k, line in enumerate(joined)
             if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if not start:
        raise BenchError(f"{source}: no subcircuit {name}")
    if len(start) > 1:
        raise BenchError(f"{source}: subcircuit {name} is defined {len(start)} times")
    k0 = start[0]
    end = next((k for k in range(k0 + 1, len(joined))
                if re.match(r"(?i)\s*\.ends\b", joined[k])), None)
    if end is None:
        raise BenchError(f"{source}: subcircuit {name} has no .ends")
    head = joined[k0].split("$")[0].split()
    params = {}
    ports = []
    for tok in head[2:]:
        if tok.lower() == "params:":
            continue
        if "=" in tok:
            key, _, value = tok.partition("=")
            params[key.lower()] = value
        else:
            if params:
                raise BenchError(f"{source}: subcircuit {name}: port {tok} after its parameters")
            ports.append(tok)
    m = spice_number(params.get("m", "1"), f"{source}: {name} m")
    devices, other = [], []
    for line in joined[k0 + 1:end]:
        body = line.split("$")[0].rstrip()
        s = body.strip()
        if not s or s.startswith("*"):
            continue
        kind = s[0].upper()
        if kind == "X":
            raise BenchError(f"{source}: {name} instantiates a subcircuit ({s.split()[0]}); the "
                             f"bench draws delvtrand for N devices only")
        if kind == "M":
            raise BenchError(f"{source}: {name} has an M device ({s.split()[0]}); BSIM-CMG "
                             f"devices are N devices here")
        if kind != "N":
            other.append(body)
            continue
        toks = s.split()
        dev = toks[0]
        if any(t.lower().startswith("delvtrand=") for t in toks):
            raise BenchError(f"{source}: {name} device {dev} already sets delvtrand")
        kv = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in toks[1:] if "=" in t}
        if "nfin" not in kv:
            raise BenchError(f"{source}: {name} device {dev} has no nfin")
        fins = _eval_fins(kv["nfin"], m, f"{source}: {name} device {dev}")
        for key in ("nf", "m"):
            if key in kv:
                fins *= _eval_fins(kv[key], m, f"{source}: {name} device {dev} {key}")
        devices.append((dev, body, fins))
    if not devices:
        raise BenchError(f"{source}: subcircuit {name} holds no N device")
    names = [d[0].lower() for d in devices]
    if len(set(names)) != len(names):
        raise BenchError(f"{source}: {name} has two devices of one name")
    return {"ports": ports, "header": joined[k0].split("$")[0].rstrip(), "devices": devices,
            "other": other, "m": m}


def draws(seed, fins, sigvt1):
    """delvtrand of each device for one seed: normal, sigma sigvt1 / sqrt(fins), in volts."""
    rng = np.random.default_rng(seed)
    sig = sigvt1 / np.sqrt(np.asarray(fins, dtype=float))
    return rng.standard_normal(len(sig)) * sig


def subckt_copy(sub, new_name, dvt):
    """The slicer's subcircuit under a new name with delvtrand on every device."""
    head = re.sub(rf"(?i)^(\s*\.subckt\s+)\S+", lambda mm: mm.group(1) + new_name, sub["header"])
    out = [head]
    for (dev, body, _), dv in zip(sub["devices"], dvt):
        out.append(f"{body} delvtrand={dv:.6e}")
    out += sub["other"]
    out.append(f".ends {new_name}")
    return "\n".join(out)


# ---------------------------------------------------------------------------------------------
# MEASUREMENT (pure: arrays in, numbers out)

def levels_pwl(levels, vcm=VCM):
    """inp as a PWL: one level a clock period, each moved to mid precharge before its decision."""
    seq = list(levels)
    pts = [(0.0, vcm + seq[0])]
    for k in range(1, len(seq)):
        t = T0 + (k - 1) * TCLK + INPUT_AT
        pts += [(t, vcm + seq[k - 1]), (t + INPUT_RAMP, vcm + seq[k])]
    return " ".join(f"{t:.6e} {v:.7f}" for t, v in pts)


def decisions(t, clk, q, qb, vdd, n, source):
    """The n decisions of one copy: q read SAMPLE_AFTER its clock's rising vdd/2 crossings.

    Raises BenchError when the clock has not n rising crossings, or when q and qb are not within
    20 % of opposite rails at a read (an undecided or broken latch).
    """
    try:
        edges, direction = ms.crossings(t, clk, vdd / 2)
    except ms.MeasureError as e:
        raise BenchError(f"{source}: clock: {e}") from None
    rising = edges[direction > 0]
    if rising.size < n:
        raise BenchError(f"{source}: {rising.size} rising clock edges, {n} expected")
    if n > 1 and np.abs(np.diff(rising[:n]) - TCLK).max() > 5e-12:
        raise BenchError(f"{source}: the clock's rising edges are not {TCLK*1e12:g} ps apart")
    at = rising[:n] + SAMPLE_AFTER
    if at[-1] > t[-1]:
        raise BenchError(f"{source}: the run ends before the last decision is read")
    qv, qbv = np.interp(at, t, q), np.interp(at, t, qb)
    hi, lo = 0.8 * vdd, 0.2 * vdd
    good = ((qv > hi) & (qbv < lo)) | ((qv < lo) & (qbv > hi))
    if not good.all():
        k = int(np.argmin(good))
        raise BenchError(f"{source}: decision {k}: q = {qv[k]:.3f} V, qb = {qbv[k]:.3f} V, not a "
                         f"decided latch")
    return (qv > vdd / 2).astype(int)


def run_levels(interval0, interval1):
    """One run's inp sequence for a copy: -FORCE, after0's midpoint, +FORCE, after1's midpoint."""
    return [-FORCE, 0.5 * sum(interval0), FORCE, 0.5 * sum(interval1)]


def halve(interval, decision):
    """The half of a (lo, hi) threshold interval that a decision at its midpoint leaves: 1 says
    the threshold is at or below the midpoint."""
    lo, hi = interval
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise BenchError(f"interval ({lo}, {hi}) is not an interval")
    if decision not in (0, 1):
        raise BenchError(f"decision {decision!r} is not 0 or 1")
    mid = 0.5 * (lo + hi)
    return (lo, mid) if decision == 1 else (mid, hi)


def update(intervals, dec, source):
    """Checks a run's four decisions of one copy and halves its two intervals."""
    dec = [int(x) for x in dec]
    if len(dec) != 4:
        raise BenchError(f"{source}: {len(dec)} decisions, 4 expected")
    if dec[0] != 0 or dec[2] != 1:
        raise BenchError(f"{source}: the forced decisions at -{FORCE*1e3:g} and +{FORCE*1e3:g} mV "
                         f"came out {dec[0]} and {dec[2]} (the offset is beyond the forcing levels)")
    return halve(intervals[0], dec[1]), halve(intervals[1], dec[3])


def threshold(interval, span, source):
    """The midpoint of a final interval; one that still touches +-span never saw both answers."""
    lo, hi = interval
    if lo <= -span + 1e-12 or hi >= span - 1e-12:
        side = "-" if lo <= -span + 1e-12 else "+"
        raise BenchError(f"{source}: the threshold is at or beyond {side}{span*1e3:g} mV, outside "
                         f"the search")
    return 0.5 * (lo + hi)


def statistics(offsets, seeds):
    """The figures of a sample of offsets (V): 3 sigma + |mean|, and the parts of it, in mV."""
    x = np.asarray(offsets, dtype=float)
    if x.ndim != 1 or x.size != len(seeds):
        raise BenchError(f"{x.size} offsets for {len(seeds)} seeds")
    if x.size < 10:
        raise BenchError(f"{x.size} samples: too few for a 3-sigma estimate (at least 10)")
    if not np.isfinite(x).all():
        raise BenchError("an offset is not finite")
    mean, sigma = float(np.mean(x)), float(np.std(x, ddof=1))
    worst = int(np.argmax(np.abs(x)))
    return {"offset_3sigma_mv": 1e3 * (3 * sigma + abs(mean)),
            "offset_mean_mv": 1e3 * mean, "offset_sigma_mv": 1e3 * sigma,
            "offset_mean_stderr_mv": 1e3 * sigma / math.sqrt(x.size),
            "offset_worst_mv": 1e3 * float(x[worst]), "offset_worst_seed": int(seeds[worst]),
            "samples": int(x.size)}


# ---------------------------------------------------------------------------------------------
# RUNS

class Runner:
    """Runs the bench's decks in the run folder and keeps each run's CPU time."""

    def __init__(self, work, header, netlist):
        self.work, self.header, self.netlist = work, header, netlist
        self.cpu = {}
        write_spiceinit(work)

    def run(self, name, text):
        out, self.cpu[name] = run_deck(self.work, name, text, END_MARK)
        return out


def deck(runner, sub, copies, inputs, nsteps, name):
    """One transient of all copies. copies: [(name, dvt)]; inputs: a PWL for each copy; each copy
    has its own kit inverter on its clock and QLOAD on q and qb."""
    tstop = T0 + (nsteps - 1) * TCLK + TEDGE + SAMPLE_AFTER + 60e-12
    lines = [f"slicer_mc run {name}: {len(copies)} slicer copies with delvtrand, {nsteps} "
             f"decisions each", f".include {runner.header}", f".include {runner.netlist}"]
    lines += [f".option {o}" for o in OPTIONS] + [""]
    for cname, dvt in copies:
        lines.append(subckt_copy(sub, f"{CELL}_{cname}", dvt))
    lines += ["", "Vsl vsl 0 {vdd}", "Vck vck 0 {vdd}", f"Vinn inn 0 {VCM}",
              f"Vcks cks 0 pulse({{vdd}} 0 {T0:.4e} {TEDGE:.4e} {TEDGE:.4e} "
              f"{TCLK / 2 - TEDGE:.4e} {TCLK:.4e})"]
    save = []
    for (cname, _), pwl in zip(copies, inputs):
        lines += [f"Vinp_{cname} inp_{cname} 0 pwl({pwl})",
                  f"Xck_{cname} 0 vck cks clk_{cname} {CLOCK_CELL}",
                  f"X_{cname} inp_{cname} inn clk_{cname} q_{cname} qb_{cname} vsl 0 "
                  f"{CELL}_{cname}",
                  f"Cq_{cname} q_{cname} 0 {QLOAD}", f"Cqb_{cname} qb_{cname} 0 {QLOAD}",
                  f".ic v(q_{cname})=0 v(qb_{cname})={{vdd}}"]
        save += [f"v(clk_{cname})", f"v(q_{cname})", f"v(qb_{cname})"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=7",
              "save " + " ".join(save),
              f"tran {TSTEP} {tstop:.4e} 0 {TMAX} uic",
              "linearize " + " ".join(save),
              f"wrdata {name}.dat " + " ".join(save),
              "rusage time", f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines), save


def run_copies(runner, name, sub, copies, levels, vdd):
    """Runs every copy on its own input levels (levels[k] for copy k, one a decision) and returns
    each copy's decisions."""
    nsteps = len(levels[0])
    if len(levels) != len(copies) or any(len(x) != nsteps for x in levels):
        raise BenchError(f"run {name}: the copies' level lists differ in length")
    text, save = deck(runner, sub, copies, [levels_pwl(x) for x in levels], nsteps, name)
    runner.run(name, text)
    try:
        _, data = ms.load_wrdata_named(os.path.join(runner.work, f"{name}.dat"), 1 + len(save))
    except ms.MeasureError as e:
        raise BenchError(str(e)) from None
    t = data[:, 0]
    return [decisions(t, data[:, 1 + 3 * k], data[:, 2 + 3 * k], data[:, 3 + 3 * k], vdd,
                      nsteps, f"run {name}: copy {cname}")
            for k, (cname, _) in enumerate(copies)]


def measure_offsets(runner, sub, copies, vdd):
    """after0 and after1 (V) of every copy: BITS runs of bisection."""
    intervals = [((-SPAN, SPAN), (-SPAN, SPAN)) for _ in copies]
    for r in range(1, BITS + 1):
        levels = [run_levels(*iv) for iv in intervals]
        dec = run_copies(runner, f"r{r}", sub, copies, levels, vdd)
        intervals = [update(iv, d, f"run r{r}: copy {c[0]}")
                     for iv, d, c in zip(intervals, dec, copies)]
    after0 = [threshold(iv[0], SPAN, f"after a 0: copy {c[0]}") for iv, c in zip(intervals, copies)]
    after1 = [threshold(iv[1], SPAN, f"after a 1: copy {c[0]}") for iv, c in zip(intervals, copies)]
    return np.array(after0), np.array(after1)


# ---------------------------------------------------------------------------------------------

def environment(args):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through `signoff sim "
                             f"signoff/coolant_dq.toml slicer_mc --corner tt`")
    if not args.out and not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("$SIGNOFF_DIR is not set (or give --out DIR for a development run)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    texts = {}
    for f in (header, netlist):
        try:
            with open(f, errors="replace") as fh:
                texts[f] = fh.read()
        except OSError as e:
            raise BenchError(f"cannot read {f}: {e.strerror or e}") from None
    vdd = spice_number(os.environ["SIGNOFF_VDD"], "$SIGNOFF_VDD")
    if not 0.3 < vdd < 1.5:
        raise BenchError(f"$SIGNOFF_VDD = {vdd} V is not a supply of this kit")
    hv = header_param(texts[header], "vdd", header)
    if abs(hv - vdd) > 1e-9:
        raise BenchError(f"$SIGNOFF_VDD = {vdd} but the header sets vdd = {hv}")
    sigvt1 = corner_sigvt1(texts[header], header)
    sub = parse_subckt(texts[netlist], CELL, netlist)
    if len(sub["ports"]) != 7:
        raise BenchError(f"{netlist}: {CELL} has {len(sub['ports'])} ports, 7 expected "
                         f"(inp inn clk q qb vdd vss)")
    if abs(sub["m"] - 1) > 1e-12:
        raise BenchError(f"{netlist}: {CELL} defaults to m = {sub['m']:g}; the bench needs one "
                         f"slicer (m = 1)")
    ck = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(CLOCK_CELL)}\s+(.*)$", texts[netlist])
    if not ck or [p.upper() for p in ck.group(1).split()[:4]] != list(CLOCK_PORTS):
        raise BenchError(f"{netlist}: no subcircuit {CLOCK_CELL} with ports "
                         f"{' '.join(CLOCK_PORTS)} (list it in the bench's cells)")
    work = args.out or os.environ["SIGNOFF_DIR"]
    os.makedirs(work, exist_ok=True)
    return header, netlist, work, vdd, sigvt1, sub


def parse_args(argv):
    p = argparse.ArgumentParser(description="Slicer offset over a fixed list of delvtrand seeds.")
    p.add_argument("--out", help="development run: this folder instead of $SIGNOFF_DIR")
    p.add_argument("--samples", type=int, help="development run: the first N seeds only")
    p.add_argument("--seeds", help="development run: these seeds (comma separated)")
    p.add_argument("--tmax", help="development run: this maximum step in place of " + TMAX)
    p.add_argument("--option", help="development run: more .option settings")
    p.add_argument("--span", type=float, help="development run: the search's +-span in mV "
                                               "(the forced levels move with it)")
    p.add_argument("--bits", type=int, help="development run: this many bisection runs")
    p.add_argument("--sensitivity", action="store_true",
                   help="development run: each device's share of the offset sigma")
    args = p.parse_args(argv)
    dev = (args.samples is not None, args.seeds, args.tmax, args.option, args.sensitivity,
           args.span, args.bits)
    if any(dev) and not args.out:
        raise BenchError("--samples, --seeds, --tmax, --option, --span, --bits and --sensitivity "
                         "are for development runs, with --out DIR")
    if args.span is not None and not 1 <= args.span <= 200:
        raise BenchError("--span must be from 1 to 200 mV")
    if args.bits is not None and not 1 <= args.bits <= 12:
        raise BenchError("--bits must be from 1 to 12")
    if args.samples is not None and not 1 <= args.samples <= len(SEEDS):
        raise BenchError(f"--samples must be from 1 to {len(SEEDS)}")
    if args.seeds:
        try:
            args.seeds = tuple(int(x) for x in args.seeds.split(","))
        except ValueError:
            raise BenchError(f"--seeds {args.seeds!r}: expected integers, comma separated") from None
    return args


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def run_sensitivity(runner, sub, sigvt1, vdd):
    fins = [d[2] for d in sub["devices"]]
    copies = [("nom", np.zeros(len(fins)))]
    for k, (dev, _, f) in enumerate(sub["devices"]):
        dvt = np.zeros(len(fins))
        dvt[k] = sigvt1 / math.sqrt(f)
        copies.append((dev.lower(), dvt))
    after0, after1 = measure_offsets(runner, sub, copies, vdd)
    offs = 0.5 * (after0 + after1)
    share = (offs[1:] - offs[0]) * 1e3
    for (dev, _, f), s0, a0, a1 in zip(sub["devices"], share, after0[1:], after1[1:]):
        print(f"sens_{dev.lower()}_mv = {s0:.4g}   # {f} fins, offset for +1 sigma of delvtrand "
              f"(after 0: {a0*1e3:.2f}, after 1: {a1*1e3:.2f} mV)")
    print_figures({"sens_rss_sigma_mv": float(np.sqrt(np.sum(share ** 2))),
                   "offset_nominal_mv": float(offs[0] * 1e3),
                   "memory_nominal_mv": float(0.5 * (after1[0] - after0[0]) * 1e3),
                   "cpu_s": round(sum(runner.cpu.values()), 2)})


def main(argv=None):
    global TMAX, SPAN, BITS, FORCE
    try:
        args = parse_args(sys.argv[1:] if argv is None else argv)
        header, netlist, work, vdd, sigvt1, sub = environment(args)
        runner = Runner(work, header, netlist)
    except BenchError as e:
        fail(str(e))
    if args.tmax:
        TMAX = args.tmax
    if args.option:
        OPTIONS.append(args.option)
    if args.span:
        SPAN, FORCE = args.span * 1e-3, args.span * 1e-3 + 0.018
    if args.bits:
        BITS = args.bits
    try:
        if args.sensitivity:
            run_sensitivity(runner, sub, sigvt1, vdd)
            return
        seeds = args.seeds or (SEEDS[:args.samples] if args.samples else SEEDS)
        fins = [d[2] for d in sub["devices"]]
        copies = [("nom", np.zeros(len(fins)))]
        copies += [(f"s{seed}", draws(seed, fins, sigvt1)) for seed in seeds]
        after0, after1 = measure_offsets(runner, sub, copies, vdd)
        offsets, memory = 0.5 * (after0 + after1), 0.5 * (after1 - after0)
        with open(os.path.join(work, "offsets.csv"), "w") as f:
            f.write("seed,offset_mv,after0_mv,after1_mv\n")
            for name, o, a0, a1 in zip(["nominal", *seeds], offsets, after0, after1):
                f.write(f"{name},{o*1e3:.3f},{a0*1e3:.3f},{a1*1e3:.3f}\n")
        figures = statistics(offsets[1:], seeds)
        figures |= {"offset_nominal_mv": float(offsets[0] * 1e3),
                    "memory_nominal_mv": float(memory[0] * 1e3),
                    "memory_max_mv": float(np.max(np.abs(memory)) * 1e3),
                    "resolution_mv": 2 * SPAN / 2 ** BITS * 1e3,
                    "sigvt1_mv": sigvt1 * 1e3, "devices": len(fins),
                    "cpu_s": round(sum(runner.cpu.values()), 2)}
        print_figures(figures)
    except BenchError as e:
        print_figures({"cpu_s": round(sum(runner.cpu.values()), 2)})
        fail(str(e))


if __name__ == "__main__":
    main()
