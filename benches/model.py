#!/usr/bin/env python3
import argparse
import gzip
import json
import math
import os
import re
import resource
import subprocess
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import bench_timing as timing  # noqa: E402
from model import measure as ms  # noqa: E402
from benches.kitcell import KitCellError, multiplied  # noqa: E402
from benches.spice_run import BenchError, code_bit_ramps as bit_ramps, run_deck, write_spiceinit  # noqa: E402
from model.params import VREF_CODES, ZQ_BITS, ZQ_CODES, tx_codes as tx_set_key  # noqa: E402
from model.zq import ZqPin  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
END_MARK = "MODEL_RUN_DONE"
BLOCK_RUNS = ("zq", "pvt", "slicer", "vref", "dqs", "tx")
LOGIC_TIMEOUT_S = 2400           # one training case of the logic in cocotb
LOGIC_CPU = {}

UI = timing.UI
TCK = 4 * UI                 # ck0 period, 2 GHz
TDQS = 2 * UI                # DQS period, 4 GHz
TEDGE = 20e-12               # bench source edges
T0 = 100e-12                 # first ck0 ramp starts here

# The logic's typical corner codes: the ZQ codes it loads after a ZQ error, and the slew code of
# detector code 01 (vgn = vgp = 001, bit i-1 drives segment i, so segment 1 alone is early).
TYPICAL_ZPU = 41
TYPICAL_ZPD = 38
TYPICAL_VG = (1, 0, 0)

ZQ_TRIP_TOLERANCE = 1        # computed against transistor trip codes at 240 ohm
ZQ_SPAN = 16                 # codes measured each side of the trips: the resistor cases' 5 % and
                             # half the offset spread at ss
PVT_TMAX = "4p"              # the pvtdet run's maximum step
DQS_TMAX = "2p"              # the DQS run's maximum step
TX_TMAX = "2p"               # the TX run's maximum step
DQS_CODES = (0, 7, 8, 16, 32, 64, 128)   # code 0, the three low bits together, each higher bit
DQS_LOW_BITS = 7           # the low bits' weight, shared 1 : 2 : 4 as the block's binary loads
KICK_CODE = 32
VREF_LOAD_TOLERANCE = 0.1e-3   # the loaded level at KICK_CODE against the sweep's
DQS_SETTLE = 110e-12       # RX pad edges this long after en falls see the window's code
DQS_GAP = 6                # the source leaves out its 7th pulse: the mark that counts the line
DQS_SETTLE_PULSES = 4      # code 0 is measured on the 5th pulse after the mark
KICK_PATTERN = (1, 1, 0, 0, 1, 0, 0, 1)

# The slicer's noise is the budget's figure, never a simulation: ngspice transients carry no device
# noise, and .noise linearises about one operating point, which a clocked latch does not have.
SLICER_NOISE_V_RMS = 1.5e-3
SLICER_OFFSETS_V = (0.015, -0.015)
CAPTURE_FLOP = "DFFHQNx1_ASAP7_75t_L"   # the logic's capture flop (ports VSS VDD CLK D QN)
# The stated per-pin skew of the byte, DQ0..DQ7 (+-5 ps, a fixed spread, not drawn).
BYTE_SKEW_S = (-1.4e-12, 5.0e-12, -3.6e-12, 0.7e-12, 3.6e-12, -5.0e-12, 2.1e-12, -0.7e-12)

APERTURE_DV = 0.010          # step half-height, the clk-to-q row's overdrive
APERTURE_COARSE = np.arange(-6, 43, 8) * 1e-12      # step times from the source clock edge
APERTURE_STEPS = (1e-12, 0.25e-12)                  # then inside each pass's bracket
APERTURE_SHARE = 0.6         # d = -/+0.6 dv: the 20 % and 80 % points of the aperture


def fail(message):
    print(f"model: error: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------------------------
# RUNS

def bits_of(code, width):
    return [(code >> k) & 1 for k in range(width)]


def code_nets(code, width):
    return " ".join("hi" if b else "lo" for b in bits_of(code, width))


def vg_nets(bits):
    return " ".join("hi" if b else "lo" for b in bits)


def code_bit_sources(nets, sweep):
    """B-sources holding nets[k] at bit k of the (rounded) voltage of the node `sweep`, in 0/vdd."""
    n = f"floor(v({sweep})+0.5)"
    return "\n".join(f"B{net} {net} 0 v = {{vdd}}*(floor({n}/{1 << k}) - 2*floor({n}/{2 << k}))"
                      for k, net in enumerate(nets))


def code_bit_ramps(nets, sweep):
    return bit_ramps(nets, sweep, ZQ_CODES)


def render(template, tokens):
    path = os.path.join(DECKS, template)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"cannot read the deck {path}: {e.strerror}") from None
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise BenchError(f"{template}: {', '.join(left)} not filled in")
    return text


class Runner:
    """Runs the bench's decks in the run folder and keeps each run's CPU time."""

    def __init__(self, work, header, netlist):
        self.work, self.header, self.netlist = work, header, netlist
        self.cpu = {}
        self.levels = {}             # the levels run of each ZQ code pair, which no slew code moves
        write_spiceinit(work, [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"])

    def tokens(self, **extra):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, **extra}

    def run(self, name, text):
        out, cpu = run_deck(self.work, name, text, END_MARK)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return out


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source):
    """The figures `name = number` that a run printed, exactly once each, all finite."""
    wanted, found = set(names), {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m or m.group(1) not in wanted:
            continue
        name = m.group(1)
        if name in found:
            raise BenchError(f"{source}: {name} is printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number ({m.group(2)!r})") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing[:4])}"
                         f"{' ...' if len(missing) > 4 else ''}")
    return found


def integer_figure(figures, name, low, high, source):
    x = figures[name]
    if x != round(x) or not low <= x <= high:
        raise BenchError(f"{source}: {name} = {x:g} is not an integer from {low} to {high}")
    return int(round(x))


def adapt_block_bench(path, netlist):
    """A block bench deck made to run through the corner's header and netlist, as signoff runs it.

    The netlist's leaf blocks replace the deck's own .include of them; parents and the channel are
    included from the project; the run must reach the end of its control block.
    """
    with open(path) as f:
        lines = f.read().split("\n")
    with open(netlist) as f:
        listed = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", f.read()))
    out = [lines[0], "@INCLUDES@"]
    for line in lines[1:]:
        m = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if m:
            target = m.group(1)
            target = target if os.path.isabs(target) else os.path.join(ROOT, target)
            if not os.path.isfile(target):
                raise BenchError(f"{path}: included file {m.group(1)} is missing")
            with open(target) as f:
                defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", f.read()))
            if defined and defined <= listed:
                continue
            line = f".include {target}"
        out.append(line)
    ends = [k for k, line in enumerate(out) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError(f"{path}: no .control block")
    out.insert(ends[-1], f"echo {END_MARK}")
    return "\n".join(out)


def run_block_bench(runner, name, bench, names, settings=(), stop_at=None):
    """A block bench at the corner; settings are (line, replacement) pairs that the deck must hold.

    stop_at, when given, is a line of the deck's control block where the model's run ends: the
    analyses after it measure what the model does not use.
    """
    path = os.path.join(ROOT, "benches", bench)
    if not os.path.isfile(path):
        raise BenchError(f"benches/{bench} is missing, so the {name} figures cannot be measured")
    text = adapt_block_bench(path, runner.netlist)
    for line, replacement in settings:
        if line not in text:
            raise BenchError(f"benches/{bench} has no line '{line}' for the model bench to set")
        text = text.replace(line, replacement)
    if stop_at is not None:
        start, end = text.find(stop_at), text.rfind(f"echo {END_MARK}")
        if start < 0 or end < start:
            raise BenchError(f"benches/{bench} has no line '{stop_at}' in its control block for "
                             f"the model bench to stop at")
        text = text[:start] + text[end:]
    text = text.replace("@INCLUDES@", f".include {runner.header}\n.include {runner.netlist}", 1)
    return read_figures(runner.run(name, text), names, f"benches/{bench}")


def load_vectors(runner, name, vectors):
    """The vectors of a run's data file, each from the column its header names."""
    try:
        names, data = ms.load_wrdata_named(os.path.join(runner.work, f"{name}.dat"), 1 + len(vectors))
    except ms.MeasureError as e:
        raise BenchError(str(e)) from None
    header = [n.lower() for n in names[1:]]
    if sorted(header) != sorted(v.lower() for v in vectors):
        raise BenchError(f"{name}.dat holds {', '.join(names[1:])}, expected "
                         f"{', '.join(vectors)}")
    return {v: data[:, 1 + header.index(v.lower())] for v in vectors} | {"time": data[:, 0]}


# ---------------------------------------------------------------------------------------------
# ZQ: TRIP CODES AND IMPEDANCE TABLES

def zq_reads(kind, codes, first, nodes):
    lines = []
    for c in codes:
        for node, source in nodes:
            lines += [f"let cur = i({source})[{c - first}]", f'echo "{node}_{kind}_i_c{c} = $&cur"']
    return "\n".join(lines)




def zq_codes(trips, typical):
    """The contiguous codes from ZQ_SPAN below the lowest trip to ZQ_SPAN above the highest, and on
    to the typical code, inside the code range."""
    low = max(min(min(trips) - ZQ_SPAN, typical), 0)
    high = min(max(max(trips) + ZQ_SPAN, typical), ZQ_CODES - 1)
    return list(range(low, high + 1))


def zq_tables(figures, pu_codes, pd_codes, vdd):
    """Impedance tables {code: ohm} from the currents at a pad held at VDDQ/2."""
    half = vdd / 2
    try:
        return {
            "leg_pu": {str(c): ms.impedance(half, figures[f"leg_pu_i_c{c}"]) for c in pu_codes},
            "leg_pd": {str(c): ms.impedance(half, -figures[f"leg_pd_i_c{c}"]) for c in pd_codes},
            "ron_pu": {str(c): ms.impedance(half, figures[f"drv_pu_i_c{c}"]) for c in pu_codes},
            "ron_pd": {str(c): ms.impedance(half, -figures[f"drv_pd_i_c{c}"]) for c in pd_codes},
            "rtt": {str(c): ms.impedance(half, figures[f"odt_pu_i_c{c}"]) for c in pu_codes},
        }
    except ms.MeasureError as e:
        raise BenchError(f"zq tables: {e}") from None


def cmp_reads(kind):
    """Echo lines of the comparator tables: the leg current at every code, from the sweep's vector."""
    lines = []
    for c in range(ZQ_CODES):
        lines += [f"let cur = i(Vleg)[{c}]", f'echo "cmp_{kind}_i_c{c} = $&cur"']
    return "\n".join(lines)


def cmp_tables(figures):
    """Leg currents at the two thresholds, [straight, swapped] x every code, out of the pull-up into the
    pad and out of the pad into the pull-down."""
    tables = {}
    for side, sign in (("pu", 1.0), ("pd", -1.0)):
        rows = []
        for way in ("s", "w"):
            row = [sign * figures[f"cmp_{side}_{way}_i_c{c}"] for c in range(ZQ_CODES)]
            if min(row) <= 0:
                raise BenchError(f"zq comparator tables: the {side} leg carries no current at "
                                 f"some code")
            if any(b <= a for a, b in zip(row, row[1:])):
                raise BenchError(f"zq comparator tables: the {side} leg's current does not grow "
                                 f"with the code")
            rows.append(row)
        tables[f"leg_{side}_i"] = rows
    return tables


def zq_decision_control(decisions, vdd):
    """The control block of a zqcal run that takes one comparator decision at each given code.

    decisions are (sel, swap, pu code, pd code, previous pu code, previous pd code). Each run leaves
    the previous codes for the new ones at 0.55 ns, as the search in benches/zqcal_tb.sp does, and
    reads cmp at 2.75 ns, after the edge of 2.5 ns.
    """
    lines = []
    for k, (sel, swap, pu, pd, old_pu, old_pd) in enumerate(decisions):
        lines += [f"alter Vsel dc = {sel * vdd:.6f}", f"alter Vswap dc = {swap * vdd:.6f}"]
        for prefix, new, old in (("vu", pu, old_pu), ("vd", pd, old_pd)):
            for bit, (a, b) in enumerate(zip(bits_of(old, ZQ_BITS), bits_of(new, ZQ_BITS))):
                lines.append(f"alter @{prefix}{bit}[pwl] = [ 0 {a * vdd:.6f} 0.55n {a * vdd:.6f} "
                             f"0.57n {b * vdd:.6f} ]")
        lines += ["destroy all", "tran 2p 2.8n", f"meas tran cmp{k} find v(cmp) at=2.75n",
                  f'echo "zq_cmp_{k} = $&cmp{k}"']
    return "\n".join(lines)


def zq_decisions(runner, name, decisions, vdd):
    """The zqcal block's comparator decisions (1 asks for a higher code) at the given codes."""
    src = "benches/zqcal_tb.sp"
    path = os.path.join(ROOT, "benches", "zqcal_tb.sp")
    if not os.path.isfile(path):
        raise BenchError(f"{src} is missing, so the zqcal trips cannot be checked")
    text = adapt_block_bench(path, runner.netlist)
    start, end = text.find("* SEARCHES"), text.rfind(f"echo {END_MARK}")
    if start < 0 or end < start:
        raise BenchError(f"{src} has no line '* SEARCHES' in its control block")
    text = text[:start] + zq_decision_control(decisions, vdd) + "\n" + text[end:]
    text = text.replace("@INCLUDES@", f".include {runner.header}\n.include {runner.netlist}", 1)
    found = read_figures(runner.run(name, text), [f"zq_cmp_{k}" for k in range(len(decisions))], src)
    out = []
    for k, decision in enumerate(decisions):
        v = found[f"zq_cmp_{k}"]
        if v > 0.8 * vdd:
            out.append(1)
        elif v < 0.2 * vdd:
            out.append(0)
        else:
            raise BenchError(f"{src}: cmp = {v:.3f} V at sel {decision[0]}, swap {decision[1]}, "
                             f"codes {decision[2]} / {decision[3]}: no decision")
    return out


def zq_block_trips(runner, name, sel, codes, pu_code, vdd):
    """The zqcal block's trip codes [straight, swapped] near the computed ones.

    Trip T reads 1 at code T - 1 and 0 at T, as in the search, with every code below 0 reading 1 and
    every code above the end code reading 0. The decisions are taken at the computed code and the code below;
    where they do not bracket the block's trip, the check walks on, one code a run, until they do
    or the trip is more than ZQ_TRIP_TOLERANCE codes out. Each decision follows a change from the
    neighbouring code, as the last steps of a search do.
    """
    found = [{-1: 1, ZQ_CODES: 0} for _ in codes]
    todo = [(swap, c) for swap, t in enumerate(codes) for c in (t - 1, t) if 0 <= c < ZQ_CODES]
    trips = [None] * len(codes)
    for attempt in range(ZQ_TRIP_TOLERANCE + 1):
        runs = []
        for swap, c in todo:
            old = min(max(c + 1 if c < codes[swap] else c - 1, 0), ZQ_CODES - 1)
            runs.append((sel, swap, pu_code, c, pu_code, old) if sel else (sel, swap, c, 0, old, 0))
        for (swap, c), d in zip(todo, zq_decisions(runner, f"{name}{attempt or ''}", runs, vdd)):
            found[swap][c] = d
        todo = []
        for swap, t in enumerate(codes):
            low = max(c for c, d in found[swap].items() if d == 1)
            high = min(c for c, d in found[swap].items() if d == 0)
            if high < low:
                raise BenchError(f"zq: the zqcal block's decisions (sel {sel}, swap {swap}) do not "
                                 f"fall with the code: {dict(sorted(found[swap].items()))}")
            if high == low + 1:
                trips[swap] = high
            else:
                todo.append((swap, low + 1 if low >= t else high - 1))
        if not todo:
            return trips
    raise BenchError(f"zq: the zqcal block's trips (sel {sel}) are more than {ZQ_TRIP_TOLERANCE} "
                     f"code from the computed {list(codes)}: decisions "
                     f"{[dict(sorted(f.items())) for f in found]}")


def zq_comparator(runner, vdd, found):
    """The computed comparator from the zqcal run's VREF and offset: its section and its trips."""
    vref = vdd / 2 + found["vref_err_mv"] * 1e-3
    offset = found["zq_offset_mv"] * 1e-3
    thresholds = [vref + offset, vref - offset]
    bits = (code_bit_ramps([f"zpu{k}" for k in range(ZQ_BITS)], "pucode") + "\n"
            + code_bit_ramps([f"zpd{k}" for k in range(ZQ_BITS)], "pdcode"))
    text = render("zqcmp.sp", runner.tokens(
        CODE_BITS=bits, THR_STRAIGHT=f"{thresholds[0]:.6f}", THR_SWAPPED=f"{thresholds[1]:.6f}",
        **{f"{side.upper()}_{way}_READ": cmp_reads(f"{side}_{tag}")
           for side in ("pu", "pd") for way, tag in (("STRAIGHT", "s"), ("SWAPPED", "w"))}))
    names = [f"cmp_{side}_{way}_i_c{c}" for side in ("pu", "pd") for way in ("s", "w")
             for c in range(ZQ_CODES)]
    currents = read_figures(runner.run("zqcmp", text), names, "benches/model/zqcmp.sp")
    section = {"offset_v": offset, "cmp_v": [float(v) for v in thresholds], **cmp_tables(currents)}
    return section, ZqPin(section).calibrate()


def zq_trip_check(model, pu, pd):
    """Printed trips of the block and the computed comparator, after the tolerance check."""
    printed = {"pu_trip_straight": pu[0], "pu_trip_swapped": pu[1],
               "pd_trip_straight": pd[0], "pd_trip_swapped": pd[1],
               "model_pu_trip_straight": model["pu_trip"][0],
               "model_pu_trip_swapped": model["pu_trip"][1],
               "model_pd_trip_straight": model["pd_trip"][0],
               "model_pd_trip_swapped": model["pd_trip"][1]}
    worst = max(abs(a - b) for a, b in zip(model["pu_trip"] + model["pd_trip"], pu + pd))
    if worst > ZQ_TRIP_TOLERANCE:
        print_figures(printed)
        raise BenchError(f"zq: the computed comparator's trip codes {model['pu_trip']} / "
                         f"{model['pd_trip']} are up to {worst} codes from the zqcal block's "
                         f"{pu} / {pd} at 240 ohm (tolerance {ZQ_TRIP_TOLERANCE})")
    return printed, worst


def run_zq(runner, vdd):
    found = run_block_bench(runner, "zqcal", "zqcal_tb.sp", ("zq_offset_mv", "vref_err_mv"),
                            stop_at="* SEARCHES")
    section, model = zq_comparator(runner, vdd, found)

    # The block's own trips at 240 ohm, from decisions at the computed trips; the pull-down
    # against the pull-up at the rounded mean of the block's pull-up trips, as its search does.
    pu = zq_block_trips(runner, "zqtrip_pu", 0, model["pu_trip"], 0, vdd)
    against = (pu[0] + pu[1] + 1) // 2
    pd = zq_block_trips(runner, "zqtrip_pd", 1, model["pd_trip"], against, vdd)
    printed, _ = zq_trip_check(model, pu, pd)

    # Impedance tables over the codes of the resistor cases and the typical codes
    pu_codes = zq_codes(pu + [against], TYPICAL_ZPU)
    pd_codes = zq_codes(pd, TYPICAL_ZPD)
    bits = (code_bit_ramps([f"zpu{k}" for k in range(ZQ_BITS)], "pucode") + "\n"
            + code_bit_ramps([f"zpd{k}" for k in range(ZQ_BITS)], "pdcode"))
    text = render("zq.sp", runner.tokens(
        CODE_BITS=bits, PU_FIRST=pu_codes[0], PU_LAST=pu_codes[-1], PD_FIRST=pd_codes[0],
        PD_LAST=pd_codes[-1],
        PU_READ=zq_reads("pu", pu_codes, pu_codes[0], (("leg", "Vleg"), ("drv", "Vdrv"),
                                                       ("odt", "Vodt"))),
        PD_READ=zq_reads("pd", pd_codes, pd_codes[0], (("leg", "Vleg"), ("drv", "Vdrv")))))
    names = ([f"{n}_pu_i_c{c}" for n in ("leg", "drv", "odt") for c in pu_codes]
             + [f"{n}_pd_i_c{c}" for n in ("leg", "drv") for c in pd_codes])
    figures = read_figures(runner.run("zq", text), names, "benches/model/zq.sp")
    section |= {"pu_trip": pu, "pd_trip": pd, "pd_against_pu_code": against,
                **zq_tables(figures, pu_codes, pd_codes, vdd),
                "method": "the comparator is computed from the replica leg's currents at its two "
                          "thresholds (vref of the zqcal run plus and minus the stated offset); "
                          "pu_trip and pd_trip are the zqcal block's own transistor trips at "
                          "240 ohm, from its decisions at the computed trip codes and the codes "
                          "next to them, kept as a check"}
    return section, printed


def run_zq_search(runner, vdd):
    """The zqcal block's whole successive-approximation search at 240 ohm against the computed
    comparator (make zqsearch, outside CI)."""
    names = ("pu_trip_straight", "pu_trip_swapped", "pd_trip_straight", "pd_trip_swapped",
             "zq_offset_mv", "vref_err_mv", "pd_against_pu_code")
    found = run_block_bench(runner, "zqcal", "zqcal_tb.sp", names,
                            settings=(("let passes = 3", "let passes = 1"),))
    src = "benches/zqcal_tb.sp"
    pu = [integer_figure(found, f"pu_trip_{w}", 0, ZQ_CODES, src) for w in ("straight", "swapped")]
    pd = [integer_figure(found, f"pd_trip_{w}", 0, ZQ_CODES, src) for w in ("straight", "swapped")]
    against = integer_figure(found, "pd_against_pu_code", 0, ZQ_CODES - 1, src)
    _, model = zq_comparator(runner, vdd, found)
    printed, worst = zq_trip_check(model, pu, pd)
    return printed | {"pd_against_pu_code": against, "zqsearch_worst_codes": worst}


# ---------------------------------------------------------------------------------------------
# PVT DETECTORS

def run_pvt(runner):
    names = ("pcode", "ncode", "p_margin_pct", "n_margin_pct")
    # The model reads the codes of the first launch after the two warm-up launches (the bench's
    # launches 3 and 4 check that the code holds, and its idle run and slow-end case measure what
    # the model does not use). The codes need no 1 ps step: the taps sit 13 % or more of their delay
    # from the sample instant, and a 4 ps bound moves the margins by up to about 3 points (ff:
    # 12.2 / 10.9 % against 15.0 / 13.8 % on the pvtdet bench's 1 ps step), so the printed margins
    # are not the block's; the pvtdet bench's are.
    found = run_block_bench(runner, "pvtdet", "pvtdet_tb.sp", names,
                            settings=(("tran 1p 11n 0 1p uic", f"tran 1p 7n 0 {PVT_TMAX} uic"),
                                      ("while i < 5", "while i < 3"),
                                      ("from=4.2n to=10.2n", "from=4.2n to=6.2n")),
                            stop_at="* IDLE: EN LOW, CLOCK STILL RUNNING")
    section = {}
    for key in ("pcode", "ncode"):
        code = integer_figure(found, key, 0, 3, "benches/pvtdet_tb.sp")
        if code == 2:
            raise BenchError(f"benches/pvtdet_tb.sp: {key} = 2 (10) is not a thermometer code")
        section[key] = code
    section["p_margin_pct"] = found["p_margin_pct"]
    section["n_margin_pct"] = found["n_margin_pct"]
    return section, dict(section)


# ---------------------------------------------------------------------------------------------
# SLICER: CLK-TO-Q, KICK CHARGE, SUPPLY, APERTURE

def step_pwl(tclk0, taus, level_before, level_after):
    """inp for the aperture scan: before-level in each precharge phase, a 2 ps step at tau."""
    pts = [(0.0, level_before)]
    for k, tau in enumerate(taus):
        edge = tclk0 + TEDGE / 2 + k * TDQS
        pts += [(edge + tau - 1e-12, level_before), (edge + tau + 1e-12, level_after),
                (edge + UI + 10e-12, level_after), (edge + UI + 12e-12, level_before)]
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in pts)


def flip_time(taus, decisions, early, source):
    """Where a scan of decisions against the step time flips from `early` to its opposite.

    The decisions must read `early` at the first taus and the other value at the last, with a
    single change between them; the flip is the middle of that interval.
    """
    d = np.asarray(decisions)
    if d[0] != early or d[-1] == early:
        raise BenchError(f"{source}: the scan does not cross the aperture (decisions "
                         f"{''.join(map(str, d))} from {taus[0]*1e12:.2f} to {taus[-1]*1e12:.2f} ps)")
    changes = np.nonzero(d[1:] != d[:-1])[0]
    if changes.size != 1:
        raise BenchError(f"{source}: the decisions change {changes.size} times across the scan "
                         f"({''.join(map(str, d))}): noise or a wrong edge")
    k = changes[0]
    return 0.5 * (taus[k] + taus[k + 1])


APERTURE_POINTS = {"20": -APERTURE_SHARE, "50": 0.0, "80": APERTURE_SHARE}


def aperture_scan(runner, name, taus, vdd):
    """One run of the three slicers, each with its own step times from the source clock edge.

    Returns {point: (decisions, clock buffer delays)}.
    """
    tclk0 = 200e-12
    n = len(next(iter(taus.values())))
    tokens = {}
    for point, share in APERTURE_POINTS.items():
        d = share * APERTURE_DV
        tokens[f"STEP{point}"] = step_pwl(tclk0, taus[point], 0.5 - APERTURE_DV + d,
                                          0.5 + APERTURE_DV + d)
    tstop = tclk0 + n * TDQS + 50e-12
    runner.run(name, render("aperture.sp", runner.tokens(
        TCLK=f"{tclk0:.4e}", TSTEP="0.5p", TSTOP=f"{tstop:.4e}", TMAX="2p", **tokens)))
    os.replace(os.path.join(runner.work, "aperture.dat"), os.path.join(runner.work, f"{name}.dat"))
    vecs = [f"v(clk{p})" for p in APERTURE_POINTS] + [f"v(q{p})" for p in APERTURE_POINTS]
    col = load_vectors(runner, name, vecs)
    return {point: aperture_decisions(col["time"], col[f"v(clk{point})"], col[f"v(q{point})"],
                                      vdd, tclk0, n, f"{name} {point} %")
            for point in APERTURE_POINTS}


def aperture_decisions(t, clk, q, vdd, tclk0, n, source):
    """Decisions of a scan (q read 100 ps after each clock edge) and the clock buffer's delays."""
    try:
        edges, direction = ms.crossings(t, clk, vdd / 2)
    except ms.MeasureError as e:
        raise BenchError(f"{source}: {e}") from None
    rising = edges[direction > 0][:n]
    if rising.size != n:
        raise BenchError(f"{source}: {rising.size} clock edges, expected {n}")
    decisions = (np.interp(rising + 100e-12, t, q) > vdd / 2).astype(int)
    return decisions, rising - (tclk0 + TEDGE / 2 + np.arange(n) * TDQS)


def aperture_flips(runner, vdd):
    """Each point's flip from the source clock edge and the clock buffer's delay, in s.

    A coarse pass brackets each flip, and each finer pass scans the bracket the last one left. The
    flip is taken from every decision of the three passes together, which must change once.

    A finer pass starts with a decision at the coarse pass's first step time, which must read 1.
    Without it, the first decision of a run, next to the flip, came out the other way than the
    same step time later in a run.
    """
    taus = {p: APERTURE_COARSE for p in APERTURE_POINTS}
    scanned = {p: ([], [], []) for p in APERTURE_POINTS}
    for k in range(len(APERTURE_STEPS) + 1):
        name = "aperture_coarse" if k == 0 else f"aperture_fine{k}"
        lead = 0 if k == 0 else 1
        if lead:
            taus = {p: np.concatenate([APERTURE_COARSE[:1], v]) for p, v in taus.items()}
        for point, (decisions, delay) in aperture_scan(runner, name, taus, vdd).items():
            if lead and decisions[0] != 1:
                raise BenchError(f"{name} {point} %: the first decision, "
                                 f"{APERTURE_COARSE[0] * 1e12:.0f} ps ahead of the edge, reads 0")
            scanned[point][0].extend(taus[point][lead:])
            scanned[point][1].extend(decisions[lead:])
            scanned[point][2].extend(delay)
        if k == len(APERTURE_STEPS):
            break
        step = APERTURE_STEPS[k]
        taus = {}
        for point, (times, decisions, _) in scanned.items():
            order = np.argsort(times)
            times = np.asarray(times)[order]
            flip = flip_time(times, np.asarray(decisions)[order], 1, f"{name} {point} %")
            low = times[times < flip].max()
            count = int(round((times[times > flip].min() - low) / step))
            taus[point] = low + step * np.arange(1, count)
        if len({len(v) for v in taus.values()}) != 1:
            raise BenchError(f"{name}: the three points' brackets differ in width")
    flips = {}
    for point, (times, decisions, delay) in scanned.items():
        if np.ptp(delay) > 0.5e-12:
            raise BenchError(f"aperture {point} %: the clock buffer's delay moves by "
                             f"{np.ptp(delay)*1e12:.2f} ps")
        times = np.asarray(times)
        order = np.argsort(times)
        flips[point] = (flip_time(times[order], np.asarray(decisions)[order], 1,
                                  f"aperture {point} %"), float(np.mean(delay)))
    return flips


def phase_load_flops(netlist):
    """Settings of the slicer bench: its eight phase-load capture flops (D low, clock out_r, the
    outputs open) as one kit flop times 8."""
    with open(netlist) as f:
        text = f.read()
    try:
        flop, cell = multiplied(text, CAPTURE_FLOP, 8)
    except KitCellError as e:
        raise BenchError(f"capture flop times 8: {e}") from None
    lines = [f"Xc{k} 0 vlog clk_r lo cq{k} {CAPTURE_FLOP}" for k in range(1, 9)]
    return ([(lines[0], f"{cell}Xc1 0 vlog clk_r lo cq1 {flop}")]
            + [(line, f"* {line}   $ in Xc1") for line in lines[1:]])


def run_slicer(runner, vdd):
    # KLU, because on Sparse 1.3 the deck with its flops merged took another path from the
    # operating point and half as many iterations again.
    found = run_block_bench(runner, "slicer", "slicer_tb.sp",
                            ("tcq_10mv_ps", "kick_fc", "idd_ua", "errors"),
                            settings=phase_load_flops(runner.netlist)
                            + [("\n.control\n", "\n.option klu\n.control\n")])
    if found["errors"] != 0:
        raise BenchError(f"benches/slicer_tb.sp: {found['errors']:g} wrong decisions")

    flips = {p: flip - delay for p, (flip, delay) in aperture_flips(runner, vdd).items()}

    # A uniform aperture of the same 20 to 80 % span, as the model averages the pad over it. Its
    # magnitude is kept at one scan step at least, and the flips' order is printed as a check.
    span = flips["80"] - flips["20"]
    width = max(abs(span), APERTURE_STEPS[-1]) / APERTURE_SHARE
    section = {"offset_v": list(SLICER_OFFSETS_V), "noise_v_rms": SLICER_NOISE_V_RMS,
               "aperture_s": width, "aperture_centre_s": flips["50"],
               "clk_to_q_s": found["tcq_10mv_ps"] * 1e-12,
               "kick_charge_c": found["kick_fc"] * 1e-15}
    energy = {"e_rx_decision_j": vdd * found["idd_ua"] * 1e-6 * TDQS}
    printed = {"slicer_tcq_10mv_ps": found["tcq_10mv_ps"], "aperture_ps": width * 1e12,
               "aperture_order_ok": int(span > 0),
               "aperture_centre_ps": flips["50"] * 1e12}
    return section, energy, printed


# ---------------------------------------------------------------------------------------------
# VREF: LEVELS, SUPPLY AND KICKBACK

def vref_reads():
    """Echo lines of the VREF sweep: the level and the string's supply current at every code."""
    lines = []
    for c in range(VREF_CODES):
        lines += [f"let x = v(vref)[{c}]", f'echo "vref_c{c} = $&x"',
                  f"let x = i(Vvr)[{c}]", f'echo "idd_c{c} = $&x"']
    return "\n".join(lines)


SLICER_GROUP = 8             # slicers and capture flops on each strobe phase of the byte
SLICER_SCALED = re.compile(r"(?im)^\s*\.subckt\s+slicer\s+(\S+\s+){7}(params:\s*)?.*\bm\s*=")


def merged_slicer_loads(nets, netlist, vdd_net, precharged=False, flop_net=None):
    """Eight slicers on each (inp, inn, clk) group of nets, each output on the kit flop that
    captures it: one slicer times 8 (its m) and one kit flop times 8 a group.

    The eight copies of a group see the same inputs and clock and each drives only its own
    identical flop, so the merged group has the copies' waveforms. With precharged, the
    preamplifier and latch nodes also get their precharge levels as node sets, and q and qb a
    copy's 1 Gohm towards those levels, over 8: the VREF run's operating points, with every clock
    low, failed at some codes without them. Gmin stepping drops the node sets, and set-reset
    latches left at their metastable point failed the operating points at ff. The resistors
    carry under 1 nA a copy against the keepers' microamps. flop_net, when given, supplies the
    capture flops apart from the slicers.
    """
    try:
        with open(netlist) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"cannot read the netlist {netlist}: {e.strerror}") from None
    if not SLICER_SCALED.search(text):
        raise BenchError("the netlist's slicer has no m parameter, so its copies cannot be merged")
    try:
        flop, cell = multiplied(text, CAPTURE_FLOP, SLICER_GROUP)
    except KitCellError as e:
        raise BenchError(f"capture flop times {SLICER_GROUP}: {e}") from None
    lines = [cell.rstrip("\n")]
    for k, (inp, inn, clk) in enumerate(nets):
        lines += [f"xsl{k} {inp} {inn} {clk} q{k} qb{k} {vdd_net} 0 slicer m={SLICER_GROUP}",
                  f"xcap{k} 0 {flop_net or vdd_net} {clk} q{k} capq{k} {flop}",
                  f".nodeset v(q{k})=0 v(qb{k})={{vdd}}"]
        if precharged:
            lines += [precharge_nodesets(f"xsl{k}"),
                      f"Rq{k} q{k} 0 125meg", f"Rqb{k} qb{k} {vdd_net} 125meg"]
    return "\n".join(lines)


def precharge_nodesets(name):
    high = " ".join(f"v({name}.{n})={{vdd}}" for n in ("fa", "fb", "ia", "ib"))
    return f".nodeset {high} v({name}.oa)=0 v({name}.ob)=0"


def run_vref(runner, vdd):
    tclk0 = 0.3e-9
    n = len(KICK_PATTERN)
    pts = [(0.0, 0.3)]
    for k, b in enumerate(KICK_PATTERN):
        t = tclk0 + k * TDQS - 60e-12
        pts += [(t, pts[-1][1]), (t + 10e-12, 0.7 if b else 0.3)]
    inp = " ".join(f"{t:.6e} {v}" for t, v in pts)
    loads = merged_slicer_loads((("inp", "vref", "clk_r"), ("lo_in", "vref", "clk_f")),
                                runner.netlist, "vsl", precharged=True)
    loads += "\nVloin lo_in 0 0.3"
    tstop = tclk0 + n * TDQS + 100e-12

    # Levels and supply from one sweep of the string, then the loaded level at the kick code
    text = render("vreflevels.sp", runner.tokens(
        CODE_BITS=code_bit_sources([f"c{k}" for k in range(6)], "code"), READ=vref_reads()))
    names = [f"vref_c{c}" for c in range(VREF_CODES)] + [f"idd_c{c}" for c in range(VREF_CODES)]
    figures = read_figures(runner.run("vreflevels", text), names, "benches/model/vreflevels.sp")
    levels = [figures[f"vref_c{c}"] for c in range(VREF_CODES)]
    steps = np.diff(levels)
    if not (steps > 0).all():
        k = int(np.argmin(steps))
        raise BenchError(f"vref: not monotonic, code {k + 1} is {steps[k]*1e3:.3f} mV from code {k}")
    supply = [-figures[f"idd_c{c}"] for c in range(VREF_CODES)]
    if min(supply) <= 0:
        raise BenchError("vref: the vrefdac supply delivers no current at some code")

    text = render("vref.sp", runner.tokens(
        CODE_BITS=code_bit_sources([f"c{k}" for k in range(6)], "code"),
        KICK_CODE=KICK_CODE, TCLK=f"{tclk0:.4e}", INP=inp, SLICERS=loads, TSTEP="1p",
        TSTOP=f"{tstop:.4e}", TMAX="2p", CLKF=idle_clk_f(tclk0, tstop, vdd),
        THOLD=f"{KICK_HOLD_END:.4e}", THOLD_END=f"{KICK_HOLD_END + 1e-12:.4e}"))
    loaded = read_figures(runner.run("vref", text), ["vref_loaded"],
                          "benches/model/vref.sp")["vref_loaded"]
    if abs(loaded - levels[KICK_CODE]) > VREF_LOAD_TOLERANCE:
        raise BenchError(f"vref: {loaded * 1e3:.3f} mV at code {KICK_CODE} with the slicers on it, "
                         f"{levels[KICK_CODE] * 1e3:.3f} mV without")

    col = load_vectors(runner, "vref", ["v(vref)", "v(clk_r)", "v(clk_f)"])
    v_idle = idle_rest(col["time"], col["v(vref)"], col["v(clk_r)"], col["v(clk_f)"], vdd,
                       KICK_HOLD_END + 1e-12, tclk0 - 60e-12)
    kick = kick_shift(col["time"], col["v(vref)"], col["v(clk_r)"], vdd, KICK_PATTERN, v_idle)
    section = {"v": levels, "loaded": {str(KICK_CODE): loaded},
               "method": "one DC sweep of the vrefdac over its 64 codes (its loads are gates, so "
                         "the levels are static), checked at the kick code with the byte's 16 "
                         "slicers and their capture flops on it"}
    energy = {"p_vref_w": vdd * max(supply)}
    printed = {"vref_c0_mv": levels[0] * 1e3, "vref_c63_mv": levels[63] * 1e3,
               "vref_loaded_err_mv": (loaded - levels[KICK_CODE]) * 1e3,
               "kick_mv": kick["kick_v"] * 1e3, "kick_peak_mv": kick["peak_v"] * 1e3}
    return section, kick, energy, printed


KICK_CLKF_UP = 20e-12         # clk_f rises to its idle level, the falling group decides
KICK_HOLD_END = 180e-12       # VREF let go, the idle state set
KICK_REST_DRIFT = 0.05e-3     # VREF's largest move between KICK_HOLD_END and the first input change
KICK_EDGE_SKEW = 5e-12        # clk_r rising to clk_f falling on the first strobe edge


def idle_clk_f(tclk0, tstop, vdd):
    """PWL of the falling group's clock source: low for the operating points, up to the idle level
    at KICK_CLKF_UP, then from tclk0 on clk_r's complement (it falls as clk_r rises)."""
    pts = [(0.0, 0.0), (KICK_CLKF_UP, 0.0), (KICK_CLKF_UP + TEDGE, vdd)]
    t = tclk0
    while t < tstop:
        pts += [(t, vdd), (t + TEDGE, 0.0), (t + UI, 0.0), (t + UI + TEDGE, vdd)]
        t += TDQS
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def idle_rest(t, vref, clk_r, clk_f, vdd, t_rest, t_quiet):
    """VREF in the idle state at t_rest, after checking that the run is in that state.

    At t_rest clk_r must be low and clk_f high, VREF must hold still until t_quiet (the first input
    change), and the first strobe edge after t_rest must be clk_r rising as clk_f falls.
    """
    def at(v):
        return float(np.interp(t_rest, t, v))

    if not (at(clk_r) < 0.1 * vdd and at(clk_f) > 0.9 * vdd):
        raise BenchError(f"kickback: clk_r {at(clk_r):.3f} V, clk_f {at(clk_f):.3f} V at rest, not "
                         f"at the strobe gate's idle levels (low, high)")
    try:
        rise, rise_dir = ms.crossings(t, clk_r, vdd / 2, t_a=t_rest)
        fall, fall_dir = ms.crossings(t, clk_f, vdd / 2, t_a=t_rest)
    except ms.MeasureError as e:
        raise BenchError(f"kickback: {e}") from None
    if rise.size == 0 or fall.size == 0 or rise_dir[0] < 0 or fall_dir[0] > 0:
        raise BenchError("kickback: the first strobe edge is not clk_r rising with clk_f falling")
    if abs(fall[0] - rise[0]) > KICK_EDGE_SKEW:
        raise BenchError(f"kickback: clk_f falls {(fall[0] - rise[0]) * 1e12:.1f} ps from the first "
                         f"clk_r edge")
    quiet = (t >= t_rest) & (t <= t_quiet)
    drift = float(np.max(np.abs(vref[quiet] - at(vref)))) if quiet.any() else math.inf
    if drift > KICK_REST_DRIFT:
        raise BenchError(f"kickback: VREF moves {drift * 1e3:.3f} mV at rest before the first edge")
    return at(vref)


def kick_shift(t, vref, clk, vdd, pattern, v_rest):
    """VREF shift caused by one decision of the eight deciding slicers, by sign of the decision.

    The step of each decision is VREF one UI (half a strobe period) after its clock edge, at the
    other phase's decision, minus VREF just before the edge. kick_v is half the difference of the
    mean steps after ones and after zeros (the model adds it times the byte's mean decision sign).
    The common part is a level shift that training absorbs. peak_v is the largest excursion from
    v_rest, VREF in the idle state, from just before the first edge on.
    """
    try:
        edges, direction = ms.crossings(t, clk, vdd / 2)
    except ms.MeasureError as e:
        raise BenchError(f"kickback: {e}") from None
    rising = edges[direction > 0][:len(pattern)]
    if rising.size != len(pattern):
        raise BenchError(f"kickback: {rising.size} clock edges, expected {len(pattern)}")
    before = np.interp(rising - 5e-12, t, vref)
    after = np.interp(rising + UI, t, vref)
    step = after - before
    b = np.asarray(pattern)
    up, down = step[b == 1].mean(), step[b == 0].mean()
    window = t >= rising[0] - 20e-12
    return {"kick_v": 0.5 * (up - down), "common_v": 0.5 * (up + down),
            "peak_v": float(np.max(np.abs(vref[window] - v_rest)))}


# ---------------------------------------------------------------------------------------------
# DQS PATH: CHANNEL AND STROBE DELAY TABLE

def dqs_windows(codes, period=TDQS, bound=None, gap=DQS_GAP, settle=DQS_SETTLE_PULSES):
    """Code windows of the DQS run: (code, en falls, code set, en rises, window end).

    Window 0 holds code 0 from the start and carries the mark (a pulse left out); its pulse settle
    after the mark is measured (the fifth at 8.0 Gb/s, as out_f still comes about 4 ps early on
    the third). Each later window
    drops en, sets its code and raises en again while the strobe runs on. It starts 25 ps before
    a rising edge of the source and measures the pulse after the one that reaches the RX pad about
    170 ps in, so the first edges after a code change or the mark are not measured. It lasts for
    the slowest line's delay at its code (ss with every wire load doubled) plus the falling half of
    the strobe (checked after the run). period is the strobe period, bound the line's delay bound
    at a code (dqs_bound at 8.0 Gb/s) and gap the pulse left out.
    """
    bound = bound or dqs_bound
    t_first = 300e-12
    t_mark = t_first + (gap + 1 + settle) * period + 200e-12
    out = [(codes[0], None, None, None, t_mark + bound(codes[0]) + period)]
    for c in codes[1:]:
        m = math.ceil((out[-1][4] + 25e-12 - t_first - TEDGE / 2) / period)
        start = t_first + TEDGE / 2 + m * period - 25e-12
        out.append((c, start, start + 40e-12, start + 120e-12,
                    start + 220e-12 + 2 * period + bound(c)))
    return t_first, out


def dqs_bound(code):
    return 0.60e-9 + 3.6e-12 * code


def pwl_levels(changes, level0, vdd):
    """PWL text of a 0/vdd control changing at the given (time, level) pairs, with 20 ps edges."""
    pts, level = [(0.0, level0)], level0
    for t, new in changes:
        pts += [(t, level), (t + TEDGE, new)]
        level = new
    return " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts)


def dqs_controls(windows, vdd):
    en = []
    code_changes = [[] for _ in range(8)]
    for code, t_off, t_code, t_on, _ in windows[1:]:
        en += [(t_off, 0), (t_on, 1)]
        for k, b in enumerate(bits_of(code, 8)):
            code_changes[k].append((t_code, b))
    lines = [f"Ven ensrc 0 pwl({pwl_levels(en, 1, vdd)})", "xen ensrc en vlog 0 bufx4"]
    for k in range(8):
        lines.append(f"Vcode{k} csrc{k} 0 pwl({pwl_levels(code_changes[k], 0, vdd)})")
        lines.append(f"xcode{k} csrc{k} code{k} vlog 0 bufx4")
    return "\n".join(lines)


def dqs_source(t_first, tstop, vdd, period=TDQS, gap=DQS_GAP):
    """PWL of dqs_t and dqs_c: low / high until t_first, then a strobe of the given period (4 GHz
    by default) without pulse gap."""
    pts_t, pts_c = [(0.0, 0.0)], [(0.0, vdd)]
    m = 0
    while t_first + m * period < tstop:
        if m != gap:
            for t, level in ((t_first + m * period, 1), (t_first + m * period + period / 2, 0)):
                pts_t += [(t, (1 - level) * vdd), (t + TEDGE, level * vdd)]
                pts_c += [(t, level * vdd), (t + TEDGE, (1 - level) * vdd)]
        m += 1
    return (" ".join(f"{a:.6e} {b:.4f}" for a, b in pts_t),
            " ".join(f"{a:.6e} {b:.4f}" for a, b in pts_c))


def after_gap(edges, source, period=TDQS):
    """Index of the first edge after the one interval of about two periods (the mark)."""
    gaps = np.nonzero(np.abs(np.diff(edges) - 2 * period) < period / 4)[0]
    if gaps.size != 1:
        raise BenchError(f"{source}: {gaps.size} marks (a pulse left out) found, expected one")
    return int(gaps[0]) + 1


def match_delay(targets, sources, predicted, period, source):
    """The delay from a source edge to the target edge nearest source + predicted.

    Refused when no target lies within a quarter period of the prediction.
    """
    best = targets[np.argmin(np.abs(targets - (sources + predicted)))]
    delay = best - sources
    if abs(delay - predicted) > period / 4:
        raise BenchError(f"{source}: no clock edge within {period/4*1e12:.0f} ps of the predicted "
                         f"delay {predicted*1e12:.1f} ps (nearest {delay*1e12:.1f} ps)")
    return float(delay)


def strobe_table(delays, low_bits=DQS_LOW_BITS):
    """t_pad_to_clk for all 256 codes, by adding bit weights to code 0.

    t(c) = t(0) + sum over the set bits b of c of w_b, with w_b = t(2^b) - t(0) for the higher
    bits and w_b = (2^b / low_bits) (t(low_bits) - t(0)) for the low bits (code low_bits = 2^n - 1,
    7 at 8.0 Gb/s), whose loads are binary and whose weights are measured together.
    """
    n = low_bits.bit_length()
    if low_bits != (1 << n) - 1:
        raise BenchError(f"dqs: the low bits' code {low_bits} is not 2^n - 1")
    base = delays[0]
    low = delays[low_bits] - base
    weights = [low * (1 << b) / low_bits for b in range(n)]
    weights += [delays[1 << b] - base for b in range(n, 8)]
    return [base + sum(w for b, w in enumerate(weights) if (c >> b) & 1) for c in range(256)]


DQS_VECTORS = ["v(st)", "v(sc)", "v(dqst_rx)", "v(dqsc_rx)", "v(dqs_cmos)", "v(clk_r)", "v(clk_f)",
               "i(vdqs)"]


def run_dqs(runner, zpu, vdd):
    t_first, windows = dqs_windows(DQS_CODES)
    tstop = windows[-1][4]
    dqs_t, dqs_c = dqs_source(t_first, tstop, vdd)
    # Every slicer of a phase has the same inputs, held at a decided level
    loads = merged_slicer_loads((("sl_inp", "sl_inn", "clk_r"), ("sl_inp", "sl_inn", "clk_f")),
                                runner.netlist, "vsl")
    text = render("dqs.sp", runner.tokens(
        DQS_T=dqs_t, DQS_C=dqs_c, ZPU=code_nets(zpu, ZQ_BITS), CONTROLS=dqs_controls(windows, vdd),
        SLICERS=loads, HALF="Vhalf half 0 0", VECTORS=" ".join(DQS_VECTORS), DATA="dqs.dat",
        TSTEP="0.5p", TSTOP=f"{tstop:.4e}", TMAX=DQS_TMAX))
    runner.run("dqs", text)
    col = load_vectors(runner, "dqs", DQS_VECTORS)
    return dqs_figures(col, windows, t_first, vdd)


def dqs_figures(col, windows, t_first, vdd, period=TDQS, gap=DQS_GAP, low_bits=DQS_LOW_BITS,
                settle=DQS_SETTLE_PULSES):
    """The strobe table, t_rf_err and the DQS path energies of a DQS run at the strobe period.

    With the slicers' supply current (i(vsl)) in col, the energy of one slicer decision as well,
    from the cycles after the mark in code 0's window (decision_energy).
    """
    t = col["time"]
    try:
        src, src_dir = ms.crossings(t, col["v(st)"] - col["v(sc)"], 0.0)
        rx, rx_dir = ms.crossings(t, col["v(dqst_rx)"] - col["v(dqsc_rx)"], 0.0)
        ckr, ckr_dir = ms.crossings(t, col["v(clk_r)"], vdd / 2)
        ckf, ckf_dir = ms.crossings(t, col["v(clk_f)"], vdd / 2)
    except ms.MeasureError as e:
        raise BenchError(f"dqs: {e}") from None
    src_r = src[src_dir > 0]
    rx_r, rx_f = rx[rx_dir > 0], rx[rx_dir < 0]
    ckr, ckf = ckr[ckr_dir > 0], ckf[ckf_dir > 0]
    if src_r.size < 8 or rx_r.size < 8 or ckr.size < 4 or ckf.size < 4:
        raise BenchError("dqs: the strobe does not reach clk_r and clk_f")

    # Channel: the k-th source edge against the k-th RX pad edge, before the mark.
    k = np.arange(1, gap)
    channel = rx_r[k] - src_r[k]
    if not ((channel > 0) & (channel < period)).all():
        raise BenchError(f"dqs: source to RX pad delays {channel*1e12} ps are not within a period")
    t_channel = float(np.median(channel))

    # Code 0: the first clk_r edge after the mark belongs to the first RX pad edge after it, which
    # fixes the count of periods in the line (the enable flops may swallow the first pulses).
    g_rx = after_gap(rx_r[rx_r < windows[0][4]], "dqs RX pad", period)
    g_ck = after_gap(ckr[ckr < windows[0][4]], "dqs clk_r", period)
    first = ckr[g_ck] - rx_r[g_rx]
    if first <= 0:
        raise BenchError("dqs: clk_r rises before the strobe reaches the RX pad")
    delays, rf_errors = {}, []
    last = 0
    for code, t_off, t_code, t_on, t_end in windows:
        # The prediction that picks the clock edge: code 0 from the mark, the first code at 2 ps a
        # step (scaled with the period), each later code in proportion to the last one measured.
        if code == 0:
            edge = rx_r[g_rx + settle]
            predicted = first
        else:
            edge = rx_r[rx_r >= t_off + DQS_SETTLE][1]
            predicted = delays[0] + (code * 2e-12 * period / TDQS if last == 0
                                     else (delays[last] - delays[0]) * code / last)
        d = match_delay(ckr, edge, predicted, period, f"dqs code {code}")
        fall = rx_f[rx_f > edge][0]
        d_f = match_delay(ckf, fall, d, period, f"dqs code {code}, clk_f")
        if fall + d_f + period / 2 > t_end:
            raise BenchError(f"dqs code {code}: the measured strobe ends after its window "
                             f"({(fall + d_f + period / 2)*1e9:.3f} ns > {t_end*1e9:.3f} ns): the "
                             f"line is slower than the window allows")
        delays[code] = d
        last = code
        rf_errors.append(float((fall + d_f) - (edge + d) - period / 2))

    table = strobe_table(delays, low_bits)
    if any(table[c + 1] <= table[c] for c in range(255)):
        raise BenchError("dqs: the strobe delay table built from bit weights is not monotonic")
    t_rf_err = float(max(rf_errors, key=abs))

    # DQS path energy: static power before the strobe starts, then per cycle after the mark.
    p = -vdd * col["i(vdqs)"]
    quiet = (t > 0.5 * t_first) & (t < t_first)
    p_static = float(np.mean(p[quiet]))
    ta, tb = rx_r[g_rx], rx_r[g_rx + 1]
    try:
        e_cycle = ms.energy(t, vdd, col["i(vdqs)"], ta, tb, 1) - p_static * (tb - ta)
    except ms.MeasureError as e:
        raise BenchError(f"dqs energy: {e}") from None
    energy = {"e_dqs_cycle_j": e_cycle, "p_dqs_static_w": p_static}
    if "i(vsl)" in col:
        energy["e_rx_decision_j"] = decision_energy(t, vdd, col["i(vsl)"], ckr, g_ck,
                                                    windows[0][4], period, settle)
    section = {"t_launch": timing.DQS_LAUNCH, "t_pad_to_clk": table, "t_rf_err": float(t_rf_err),
               "t_channel": t_channel,
               "t_pad_to_clk_measured": {str(c): d for c, d in delays.items()},
               "t_rf_err_measured": {str(c): e for c, e in zip(delays, rf_errors)},
               "t_pad_to_clk_method": "codes 0, 7, 8, 16, ..., 128 simulated; every other code "
                                      "is code 0 plus the bit weights it holds, bits 0 to 2 "
                                      "sharing code 7's weight 1 : 2 : 4"}
    printed = {"t_channel_ps": t_channel * 1e12, "t_pad_to_clk_c0_ps": delays[0] * 1e12,
               "t_pad_to_clk_c128_ps": delays[128] * 1e12, "t_rf_err_ps": t_rf_err * 1e12}
    return section, energy, printed


def decision_energy(t, vdd, i_slicers, ckr, g_ck, t_end, period, settle):
    """One slicer decision: the slicers' supply over the strobe cycles from the second clk_r edge
    after the mark to the measured one, over the 2 SLICER_GROUP slicers that decide once a cycle."""
    cycles = settle - 1
    if cycles < 1 or g_ck + settle >= ckr.size or ckr[g_ck + settle] > t_end:
        raise BenchError(f"dqs: fewer than {settle + 1} clk_r edges after the mark in code 0's "
                         f"window")
    ta, tb = ckr[g_ck + 1] - period / 4, ckr[g_ck + settle] - period / 4
    try:
        e = ms.energy(t, vdd, i_slicers, ta, tb, cycles * 2 * SLICER_GROUP)
    except ms.MeasureError as exc:
        raise BenchError(f"dqs slicer energy: {exc}") from None
    if not e > 0:
        raise BenchError("dqs slicer energy: the slicers' supply delivers nothing")
    return e


# ---------------------------------------------------------------------------------------------
# TX: EDGES AT THE RX PAD, SLEW, LATENCY, LEVELS AND ENERGY

TX_ONES_BEFORE = 4           # bits of ones before the falling edge
TX_RUN = 13                  # zeros, then ones, after each edge: 1.625 ns
TX_PRE_RESPONSE = 50e-12     # the responses start this long before the TX-pad crossing
TX_RESPONSE = 1.46e-9        # and run this long after it
TX_RESPONSE_STEP = 2e-12
TX_LATENCY_BOUND = 2 * UI    # slot to TX-pad crossing, the slowest set (typical ZQ codes at ss)


def tx_bits():
    bits = [1] * TX_ONES_BEFORE + [0] * TX_RUN + [1] * TX_RUN
    return bits + [1] * ((-len(bits)) % 4 + 4)


def tx_sources(bits, vdd, ui=UI):
    """Quadrature clocks of period 4 ui (2 GHz by default) and the data nibbles of bits."""
    tck = 4 * ui
    lines = []
    # ck180 and ck270 start high, as the phases before T0 would leave them: with every phase low,
    # no slot of ser4 drives its output node and the operating point fails.
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        low, high = (0, vdd) if k < 2 else (vdd, 0)
        td = T0 + (k % 2) * ui
        lines.append(f"V{name} {name}_src 0 pulse({low} {high} {td:.4e} {TEDGE:.1e} {TEDGE:.1e} "
                     f"{tck/2 - TEDGE:.4e} {tck:.4e})")
        lines.append(f"x{name} {name}_src {name} vlog 0 bufx4")
    data = []
    nibbles = len(bits) // 4
    for i in range(4):
        changes = []
        for n in range(1, nibbles):
            if bits[4 * n + i] != bits[4 * (n - 1) + i]:
                changes.append((T0 + TEDGE / 2 + n * tck + timing.DATA_LAUNCH - TEDGE / 2,
                                bits[4 * n + i]))
        data.append(f"Vd{i} d{i}_src 0 pwl({pwl_levels(changes, bits[i], vdd)})")
        data.append(f"xd{i} d{i}_src d{i} vlog 0 bufx2")
    return "\n".join(lines), "\n".join(data)


def run_levels(runner, zpu, zpd):
    if (zpu, zpd) in runner.levels:
        return runner.levels[(zpu, zpd)]
    text = render("levels.sp", runner.tokens(ZPU=code_nets(zpu, ZQ_BITS), ZPD=code_nets(zpd, ZQ_BITS)))
    names = ("high_rx_v", "high_tx_v", "low_rx_v", "low_tx_v", "low_odt_a")
    levels = read_figures(runner.run(f"levels_{zpu}_{zpd}", text), names,
                          "benches/model/levels.sp")
    if not levels["high_rx_v"] - levels["low_rx_v"] > 0.05:
        raise BenchError(f"levels: the RX pad swings only {levels['low_rx_v']:.4g} to "
                         f"{levels['high_rx_v']:.4g} V")
    runner.levels[(zpu, zpd)] = levels
    return levels


def run_tx(runner, zpu, zpd, vg, vdd, slew=True):
    """One transient at the given ZQ and slew codes: the tx parameters and the TX energies.

    slew=False leaves the TX-pad slew out, for a set that only carries data (the typical ZQ codes of
    a ZQ error): the slew refuses an edge that dwells over a UI, and it is no figure of that set.
    """
    bits = tx_bits()
    slot0 = T0 + TEDGE / 2 + TCK
    clocks, data = tx_sources(bits, vdd)
    j_fall, j_rise = TX_ONES_BEFORE, TX_ONES_BEFORE + TX_RUN
    tstop = slot0 + j_rise * UI + TX_LATENCY_BOUND + TX_RESPONSE + 50e-12
    tag = f"{zpu}_{zpd}_{''.join(map(str, vg['vgn']))}{''.join(map(str, vg['vgp']))}"
    text = render("tx.sp", runner.tokens(
        CLOCKS=clocks, DATA=data, ZPU=code_nets(zpu, ZQ_BITS), ZPD=code_nets(zpd, ZQ_BITS),
        VGN=vg_nets(vg["vgn"]), VGP=vg_nets(vg["vgp"]), TSTEP="0.5p", TSTOP=f"{tstop:.4e}",
        TMAX=TX_TMAX))
    runner.run(f"tx_{tag}", text)
    os.replace(os.path.join(runner.work, "tx.dat"), os.path.join(runner.work, f"tx_{tag}.dat"))
    col = load_vectors(runner, f"tx_{tag}", ["v(ck0)", "v(pad_tx)", "v(pad_rx)", "i(vtx)",
                                              "i(vodt)"])
    section, energy = tx_figures(col, j_fall, j_rise, vdd, vg, run_levels(runner, zpu, zpd), slew)
    return {"zpu": zpu, "zpd": zpd, **section}, energy


def tx_edges(col, j_fall, j_rise, vdd, ui=UI):
    """The ck0 edge of slot 0, the settled TX-pad levels and the pad's falling and rising mid
    crossings at bits j_fall and j_rise: (slot0, low_tx, high_tx, tf, tr)."""
    t = col["time"]
    vtx = col["v(pad_tx)"]
    try:
        ck, ck_dir = ms.crossings(t, col["v(ck0)"], vdd / 2)
    except ms.MeasureError as e:
        raise BenchError(f"tx: {e}") from None
    ck = ck[ck_dir > 0]
    slot0 = ck[ck > T0 + 3 * ui][0]

    # Settled TX-pad levels at the end of each run, the mid level, and both crossings.
    low_tx = float(np.mean(vtx[(t > slot0 + (j_rise - 0.5) * ui) & (t < slot0 + j_rise * ui)]))
    high_tx = float(np.mean(vtx[(t > slot0 + (j_fall - 0.5) * ui) & (t < slot0 + j_fall * ui)]))
    mid = 0.5 * (low_tx + high_tx)
    try:
        fall, fall_dir = ms.crossings(t, vtx, mid, slot0 + (j_fall - 1) * ui, slot0 + (j_fall + 4) * ui)
        rise, rise_dir = ms.crossings(t, vtx, mid, slot0 + (j_rise - 1) * ui, slot0 + (j_rise + 4) * ui)
    except ms.MeasureError as e:
        raise BenchError(f"tx: {e}") from None
    if fall.size != 1 or fall_dir[0] > 0 or rise.size != 1 or rise_dir[0] < 0:
        raise BenchError(f"tx: the TX pad crosses its mid level {fall.size} and {rise.size} "
                         f"times at the two edges (one each expected)")
    return slot0, low_tx, high_tx, float(fall[0]), float(rise[0])


def tx_energies(col, vdd, slot0, j_fall, tf, tr, ui=UI):
    """TX supply per ck0 cycle (4 ui) with no data edge (the settled ones before the fall), and
    each edge's excess over that in the 1 ns after it."""
    t, i_tx = col["time"], col["i(vtx)"]
    e = {}
    try:
        quiet = ms.energy(t, vdd, i_tx, slot0 + (j_fall - 4) * ui, slot0 + j_fall * ui, 1)
        base = quiet / (4 * ui)
        for name, edge in (("fall", tf), ("rise", tr)):
            window = ms.energy(t, vdd, i_tx, edge - ui / 2, edge + 1e-9, 1)
            e[f"e_tx_{name}_j"] = window - base * (1e-9 + ui / 2)
    except ms.MeasureError as exc:
        raise BenchError(f"tx energy: {exc}") from None
    e["e_tx_clock_j"] = quiet
    return e


def tx_figures(col, j_fall, j_rise, vdd, vg, levels, slew=True):
    t = col["time"]
    vtx, vrx = col["v(pad_tx)"], col["v(pad_rx)"]
    slot0, low_tx, high_tx, tf, tr = tx_edges(col, j_fall, j_rise, vdd)
    try:
        if slew:
            slew_fall = ms.slew(t, vtx, tf - UI / 2, UI, False, low_tx, high_tx)
            slew_rise = ms.slew(t, vtx, tr - UI / 2, UI, True, low_tx, high_tx)
    except ms.MeasureError as e:
        raise BenchError(f"tx: {e}") from None
    lat_fall, lat_rise = tf - (slot0 + j_fall * UI), tr - (slot0 + j_rise * UI)
    if not (0 < lat_fall < TX_LATENCY_BOUND and 0 < lat_rise < TX_LATENCY_BOUND):
        raise BenchError(f"tx: latencies {lat_fall*1e12:.1f} / {lat_rise*1e12:.1f} ps are not "
                         f"within two UI of the slot")

    # RX-pad responses, t = 0 at each edge's TX-pad crossing.
    rel = np.arange(-TX_PRE_RESPONSE, TX_RESPONSE + TX_RESPONSE_STEP / 2, TX_RESPONSE_STEP)
    if tr + rel[-1] > t[-1]:
        raise BenchError("tx: the run ends before the rising response does")
    response = {name: {"t": [float(x) for x in rel],
                       "v": [float(x) for x in np.interp(edge + rel, t, vrx)]}
                for name, edge in (("fall", tf), ("rise", tr))}

    # Energies: the transmitter's, and the termination while low.
    e = tx_energies(col, vdd, slot0, j_fall, tf, tr)
    e["p_term_low_w"] = -vdd * levels["low_odt_a"]
    if e["p_term_low_w"] <= 0 or e["e_tx_clock_j"] <= 0:
        raise BenchError("tx energy: the termination or the transmitter supply delivers nothing")

    section = {"vg": {"vgn": list(vg["vgn"]), "vgp": list(vg["vgp"])},
               "t_ck0_to_pad": 0.5 * (lat_fall + lat_rise),
               "t_ck0_to_pad_fall": lat_fall, "t_ck0_to_pad_rise": lat_rise,
               "rise": response["rise"], "fall": response["fall"],
               "voh": levels["high_rx_v"], "vol": levels["low_rx_v"],
               "voh_tx": levels["high_tx_v"], "vol_tx": levels["low_tx_v"],
               **({"slew_rise_vns": slew_rise, "slew_fall_vns": slew_fall} if slew else {})}
    return section, e


# ---------------------------------------------------------------------------------------------
# IDLE: BLOCK BENCHES WITH EN LOW, AND THE LOGIC COSTED FROM LIBERTY

# Supply sources of the idle deck: the block kind each feeds, and the byte's copies of that kind
# behind one copy in the deck (one DQ pin of eight; the DQS pair's two terminations on one source).
IDLE_SOURCES = {"vpre": ("predrv", 8), "vdrv": ("drv", 8), "vodt": ("odt", 8), "vodts": ("odt", 1),
                "vrx": ("dqsrx", 1), "vdly": ("dqsdly", 1),
                "vvr": ("vrefdac", 1), "vpp": ("pvtdet_p", 1), "vpn": ("pvtdet_n", 1),
                "vzq": ("zqcal", 1)}
IDLE_COPIES = {"ser4": 8, "predrv": 8, "drv": 8, "odt": 10, "slicer": 16, "dqsrx": 1,
               "dqsdly": 1, "vrefdac": 1, "pvtdet_p": 1, "pvtdet_n": 1, "zqcal": 1}
IDLE_SER4_COPIES = 8
IDLE_SLICER_SCALE = 8         # the slicer run holds one DQ pin's two
IDLE_SINK_W = 1e-9            # a supply may take back this much (leakage between supplies)

# Nodes whose level is the idle state the deck must be in: (node, level as a share of vdd).
IDLE_LEVELS = (("dout", 1), ("gp0", 1), ("gp3", 1), ("gn0", 0), ("gn3", 0), ("dqs_cmos", 0),
               ("clk_r", 0), ("clk_f", 1), ("pc0", 0), ("pc1", 0), ("nc0", 0), ("nc1", 0),
               ("xslr.oa", 0), ("xslr.ob", 0))
IDLE_LEVEL_TOLERANCE = 0.1    # of vdd
IDLE_NODES = ("dq", "dqst", "dqsc", "vref", "zq")
IDLE_TMAX = "2p"
# Newton straight to source stepping finds the idle point in about 2 CPU-s at tt and ss, where gmin
# stepping fails after half a minute; at ff source stepping fails and gmin stepping finds it in
# 25. The fallback run-in is kept short, since its result is refused.
IDLE_SLICER_GMIN = "optran 0 1 0 100p 2n 1n"
IDLE_STEPPING = (("idle", "optran 1 0 1 100p 2n 1n"), ("idle_gmin", "optran 0 1 0 100p 2n 1n"))
IDLE_SER4_CYCLES = (2, 6)     # ck0 cycles after T0 between which ser4 is measured
IDLE_SLICER_WINDOW = (2.5e-9, 3.0e-9)   # after clk_f's last edge at 1 ns


def idle_read_lines():
    """Echo lines of the idle deck: every supply's current and the idle-state node levels."""
    lines = []
    for source in IDLE_SOURCES:
        lines += [f"let x = i({source})", f'echo "idle_i_{source} = $&x"']
    for node in [n for n, _ in IDLE_LEVELS] + list(IDLE_NODES):
        lines += [f"let x = v({node})", f'echo "idle_v_{node.replace(".", "_")} = $&x"']
    return "\n".join(lines)


def idle_parts(figures, vdd):
    """Idle power of each block kind in the byte, in W, from the deck's supply currents.

    A source delivering power has a negative current. Every source is scaled by the byte's copies
    of its block behind it; a source that takes back more than IDLE_SINK_W is refused.
    """
    parts = {}
    for source, (block, scale) in IDLE_SOURCES.items():
        if f"idle_i_{source}" not in figures:
            raise BenchError(f"idle: no current of the {block} supply ({source})")
        p = -vdd * figures[f"idle_i_{source}"]
        if p < -IDLE_SINK_W:
            raise BenchError(f"idle: the {block} supply ({source}) takes back {-p * 1e6:.4g} uW")
        parts[block] = parts.get(block, 0.0) + scale * p
    return parts


def idle_state_check(figures, vdd):
    """Refuses a deck whose nodes are not at their idle levels (a block not off, a latch undecided)."""
    wrong = []
    for node, level in IDLE_LEVELS:
        v = figures[f"idle_v_{node.replace('.', '_')}"]
        if abs(v - level * vdd) > IDLE_LEVEL_TOLERANCE * vdd:
            wrong.append(f"{node} {v:.3f} V")
    if wrong:
        raise BenchError(f"idle: the deck is not in the idle state: {', '.join(wrong)}")


def pin_charge_power(t, i, vdd, t_start, t_stop, period):
    """Power that a clock pin takes from its driver's supply: vdd times the charge that the pin
    stores and gives back in each clock period, over the period.

    The charge is the running integral of i (into the pin). Its peak-to-peak swing in each whole
    period of [t_start, t_stop] is taken, so that the solver's ringing on the sense current, which
    moves charge in and out within a few steps, is not counted as charge drawn.
    """
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise BenchError("idle clock pins: the waveform is not a rising time axis with one current "
                         "a sample")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise BenchError(f"idle clock pins: the window [{t_start:.4g}, {t_stop:.4g}] s is not "
                         f"inside the run")
    cycles = (t_stop - t_start) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise BenchError(f"idle clock pins: the window holds {cycles:.4g} clock periods, not a "
                         f"whole number")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    swings = []
    for k in range(round(cycles)):
        a, b = t_start + k * period, t_start + (k + 1) * period
        inside = (t > a) & (t < b)
        q = np.concatenate(([np.interp(a, t, charge)], charge[inside], [np.interp(b, t, charge)]))
        swings.append(np.ptp(q))
    return vdd * float(np.mean(swings)) / period


def supply_power(t, i, vdd, t_start, t_stop):
    """Mean power a supply source delivers over [t_start, t_stop]."""
    try:
        return ms.energy(t, vdd, i, t_start, t_stop, 1) / (t_stop - t_start)
    except ms.MeasureError as e:
        raise BenchError(f"idle supply: {e}") from None


def idle_clock_sources(vdd):
    """Quadrature 2 GHz clocks behind kit-size buffers, each through a sense source into its pin."""
    lines = []
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        low, high = (0, vdd) if k < 2 else (vdd, 0)
        td = T0 + (k % 2) * UI
        lines += [f"V{name} {name}_src 0 pulse({low} {high} {td:.4e} {TEDGE:.1e} {TEDGE:.1e} "
                  f"{TCK/2 - TEDGE:.4e} {TCK:.4e})",
                  f"x{name} {name}_src {name}_drv vlog 0 bufx4",
                  f"Vs{name[2:]} {name}_drv {name} 0"]
    return "\n".join(lines)


def run_idle_ser4(runner, vg, vdd):
    """ser4 with en low and its clocks running: its own supply and its clock pins, one copy."""
    t_a, t_b = (T0 + n * TCK for n in IDLE_SER4_CYCLES)
    text = render("idle_ser4.sp", runner.tokens(
        CLOCKS=idle_clock_sources(vdd), VGP=vg_nets(vg["vgp"]), VGN=vg_nets(vg["vgn"]),
        TSTEP="0.5p", TSTOP=f"{t_b + 20e-12:.4e}", TMAX=IDLE_TMAX))
    runner.run("idle_ser4", text)
    pins = ("i(vs0)", "i(vs90)", "i(vs180)", "i(vs270)")
    col = load_vectors(runner, "idle_ser4", ["v(ck0)", "i(vser)", *pins])
    own = supply_power(col["time"], col["i(vser)"], vdd, t_a, t_b)
    clocks = sum(pin_charge_power(col["time"], col[p], vdd, t_a, t_b, TCK) for p in pins)
    if own <= 0 or clocks <= 0:
        raise BenchError(f"idle ser4: supply {own * 1e6:.4g} uW, clock pins {clocks * 1e6:.4g} uW")
    return own, clocks


def run_idle_slicers(runner, dq, vref, vdd):
    """The DQ pin's two slicers in idle: clk_r low, clk_f high after one decision. Mean power, W."""
    t_a, t_b = IDLE_SLICER_WINDOW
    text = render("idle_slicer.sp", runner.tokens(
        DQ=f"{dq:.6f}", VREF=f"{vref:.6f}", TSTEP="1p", TSTOP=f"{t_b + 20e-12:.4e}",
        TMAX=IDLE_TMAX))
    try:
        runner.run("idle_slicer", text)
    except BenchError as exc:
        # The default operating point of this deck sits on a numerical edge: a DQ level 5 uV away
        # (the planted zqcal fault at tt) fails its transient operating point, which gmin stepping
        # then finds.
        if "Transient op failed" not in str(exc):
            raise
        runner.run("idle_slicer_gmin", text.replace(".control\n", ".control\n" + IDLE_SLICER_GMIN + "\n", 1))
    col = load_vectors(runner, "idle_slicer", ["v(clk_f)", "v(xslf.oa)", "v(xslf.ob)", "i(vsl)"])
    at_end = {k: float(np.interp(t_b, col["time"], col[k])) for k in col}
    if at_end["v(clk_f)"] < (1 - IDLE_LEVEL_TOLERANCE) * vdd:
        raise BenchError(f"idle slicers: clk_f is {at_end['v(clk_f)']:.3f} V, not high")
    if abs(at_end["v(xslf.oa)"] - at_end["v(xslf.ob)"]) < (1 - 2 * IDLE_LEVEL_TOLERANCE) * vdd:
        raise BenchError(f"idle slicers: the falling slicer's latch is undecided "
                         f"({at_end['v(xslf.oa)']:.3f} / {at_end['v(xslf.ob)']:.3f} V)")
    return supply_power(col["time"], col["i(vsl)"], vdd, t_a, t_b)


def run_idle_analog(runner, trained, vdd):
    """Every block of the byte slice in idle at the corner: {part: W} and the printed figures."""
    vg = {"vgn": [(trained["trained_vgn"] >> k) & 1 for k in range(3)],
          "vgp": [(trained["trained_vgp"] >> k) & 1 for k in range(3)]}
    zpu, zpd = trained["trained_zpu"], trained["trained_zpd"]
    names = ([f"idle_i_{s}" for s in IDLE_SOURCES]
             + [f"idle_v_{n.replace('.', '_')}" for n, _ in IDLE_LEVELS]
             + [f"idle_v_{n.replace('.', '_')}" for n in IDLE_NODES])
    for name, stepping in IDLE_STEPPING:
        text = render("idle.sp", runner.tokens(
            VGP=vg_nets(vg["vgp"]), VGN=vg_nets(vg["vgn"]), ZPU=code_nets(zpu, ZQ_BITS),
            ZPD=code_nets(zpd, ZQ_BITS), DLY=code_nets(trained["trained_dqsdly"], 8),
            VREF=code_nets(trained["trained_vref"], 6), READ=idle_read_lines(),
            STEPPING=stepping))
        log = runner.run(name, text)
        if "Transient op started" not in log:
            break
    else:
        raise BenchError("idle: source and gmin stepping both failed, and the transient run-in that "
                         "ngspice fell back to is not the idle operating point")
    figures = read_figures(log, names, "benches/model/idle.sp")
    idle_state_check(figures, vdd)
    parts = idle_parts(figures, vdd)
    parts["slicer"] = IDLE_SLICER_SCALE * run_idle_slicers(runner, figures["idle_v_dq"],
                                                           figures["idle_v_vref"], vdd)
    own, clocks = run_idle_ser4(runner, vg, vdd)
    parts["ser4"] = IDLE_SER4_COPIES * own
    parts["ser4_clock_pins"] = IDLE_SER4_COPIES * clocks
    printed = {f"idle_{part}_uw": p * 1e6 for part, p in parts.items()}
    printed |= {f"idle_{block}_copies": n for block, n in IDLE_COPIES.items()}
    printed |= {"idle_dq_pad_v": figures["idle_v_dq"], "idle_dqs_t_pad_v": figures["idle_v_dqst"],
                "idle_dqs_c_pad_v": figures["idle_v_dqsc"], "idle_vref_v": figures["idle_v_vref"]}
    return parts, printed


# The flow's cells (ORFS asap7, its primary threshold RVT) and the files of each Liberty corner.
FLOW_LIBERTY = ("asap7sc7p5t_AO_RVT_{c}_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_{c}_nldm_220122.lib.gz",
                "asap7sc7p5t_OA_RVT_{c}_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_{c}_nldm_211120.lib.gz",
                "asap7sc7p5t_SEQ_RVT_{c}_nldm_220123.lib")
FLOW_CELL_MODELS = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
                    "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
                    "asap7sc7p5t_SEQ_RVT_TT_220101.v")
FLOW_DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
FLOW_SYNTH_CORNER = "SS"              # the flow maps against its slow library
LIBERTY_CORNER = {"tt": "TT", "ss": "SS", "ff": "FF"}
IDLE_TOOL_TIMEOUT_S = 600
IDLE_STATUS_BIT = 9                   # status register: the slice is in idle
CK2G_PERIOD_PS = 500
CLOCK_RATE_TOLERANCE = 0.02           # of the ck2g pin's toggle rate


def flow_file(*parts):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("$FLOW_HOME is not set, so the flow's Liberty cells cannot be found")
    path = os.path.join(home, "platforms", "asap7", *parts)
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    return path


def run_tool(command, folder, log_name, source):
    """One tool run in the logic's folder, its output kept in log_name; refused on a non-zero exit."""
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                             timeout=IDLE_TOOL_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{source} ran past {IDLE_TOOL_TIMEOUT_S} s") from None
    with open(os.path.join(folder, log_name), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{source} failed (exit {run.returncode}); see "
                         f"{os.path.join(folder, log_name)}")
    return run.stdout


def synth_script(sources, liberty, netlist):
    dont_use = " ".join(f"-dont_use {c}" for c in FLOW_DONT_USE)
    libs = " ".join(f"-liberty {lib}" for lib in liberty)
    seq = [lib for lib in liberty if "_SEQ_" in lib]
    return "\n".join([
        f"read_slang {' '.join(sources)} --top dq_ctrl",
        "synth -top dq_ctrl -flatten",
        f"dfflibmap -liberty {seq[0]} {dont_use}",
        "opt",
        "setundef -zero",
        f"abc {libs} {dont_use}",
        "opt_clean -purge",
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L",
        f"write_verilog -noattr -noexpr {netlist}", ""])


def power_script(liberty, netlist, vcd):
    reads = "\n".join(f"read_liberty {lib}" for lib in liberty)
    return f"""{reads}
read_verilog {netlist}
link_design dq_ctrl
create_clock -name ck2g -period {CK2G_PERIOD_PS} [get_ports ck2g]
read_vcd -scope tb_idle/dut {vcd}
puts "=== annotation"
report_activity_annotation
puts "=== power"
report_power -digits 6
puts "=== activity"
foreach name {{ck2g zq_clk pvt_clk}} {{
  puts "port $name [lindex [get_property [get_ports $name] activity] 0]"
}}
foreach reg [all_registers -cells] {{
  set clock [get_pins -of_objects $reg -filter "name == CLK"]
  puts "flop [get_full_name $reg] [get_property $reg ref_name] [lindex [get_property $clock activity] 0]"
}}
puts "=== end"
"""


_POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def parse_power_report(text):
    """The sections of the power session: total internal, switching, leakage and total (W), the
    unannotated pin count, the ports' and every flop's clock toggle rates (per s)."""
    parts, name = {}, None
    for line in text.splitlines():
        m = re.match(r"^=== (\w+)$", line)
        if m:
            name = m.group(1)
            if name in parts:
                raise BenchError(f"power report: section {name} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    missing = [k for k in ("annotation", "power", "activity", "end") if k not in parts]
    if missing:
        raise BenchError(f"power report: no section {', '.join(missing)}")
    totals = _POWER_TOTAL.findall("\n".join(parts["power"]))
    if len(totals) != 1:
        raise BenchError(f"power report: {len(totals)} Total lines, expected one")
    try:
        internal, switching, leakage, total = (float(x) for x in totals[0])
    except ValueError:
        raise BenchError(f"power report: the Total line is not numbers: {totals[0]}") from None
    if not all(math.isfinite(x) and x >= 0 for x in (internal, switching, leakage, total)) \
            or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise BenchError(f"power report: the Total line does not add up: {totals[0]}")
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", "\n".join(parts["annotation"]), re.M)
    if len(unannotated) != 1:
        raise BenchError("power report: no unannotated pin count")
    ports, flops = {}, []
    for line in parts["activity"]:
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "port" and len(fields) == 3:
                ports[fields[1]] = float(fields[2])
                continue
            if fields[0] == "flop" and len(fields) == 4:
                flops.append((fields[1], fields[2], float(fields[3])))
                continue
        except ValueError:
            pass
        raise BenchError(f"power report: unreadable activity line {line!r}")
    return {"internal_w": internal, "switching_w": switching, "leakage_w": leakage,
            "total_w": total, "unannotated": int(unannotated[0]), "ports": ports, "flops": flops}


def flop_clock_counts(flops, ck2g_rate):
    """Flops by the rate of their clock pin against ck2g's: on ck2g, on the word clock (a quarter),
    gated (still), and any other rate."""
    if not ck2g_rate > 0:
        raise BenchError("idle logic: ck2g does not toggle in the activity window")
    counts = {"ck2g": 0, "clk": 0, "gated": 0, "other": 0}
    for _, _, rate in flops:
        share = rate / ck2g_rate
        if share == 0:
            counts["gated"] += 1
        elif abs(share - 1) < CLOCK_RATE_TOLERANCE:
            counts["ck2g"] += 1
        elif abs(share - 0.25) < CLOCK_RATE_TOLERANCE:
            counts["clk"] += 1
        else:
            counts["other"] += 1
    return counts


def idle_tb_check(text):
    """The idle testbench's read-back: the slice ran, then sat in idle with every analog enable low
    and d at the POD idle level; returns the dumped window in s."""
    found = dict(re.findall(r"^(idle_\w+) = (.*)$", text, re.M))
    for key in ("idle_run_status", "idle_status", "idle_outputs", "idle_window_ps"):
        if key not in found:
            raise BenchError(f"idle testbench: no {key} printed")
    try:
        run, idle = int(found["idle_run_status"], 16), int(found["idle_status"], 16)
        window = int(found["idle_window_ps"]) * 1e-12
    except ValueError:
        raise BenchError("idle testbench: a status or the window is not a number") from None
    if run >> IDLE_STATUS_BIT & 1 or not idle >> IDLE_STATUS_BIT & 1:
        raise BenchError(f"idle testbench: status {run:04x} before and {idle:04x} after the write: "
                         f"the slice did not go from running to idle")
    outputs = found["idle_outputs"].split()
    levels = dict(zip(outputs[0::2], outputs[1::2]))
    enables = ("ser_en", "oe", "odt_en", "dqsrx_en", "dly_en", "zq_en", "pvt_en")
    if any(levels.get(k) != "0" for k in enables) or levels.get("d", "").lower() != "ffffffff":
        raise BenchError(f"idle testbench: outputs in idle are {found['idle_outputs']}")
    return window


def run_idle_logic(runner, corner, header):
    """The logic synthesised with the flow's cells, simulated into idle, costed by OpenSTA from the
    corner's Liberty with every pin's activity from the simulation."""
    folder = os.path.join(runner.work, "idle_logic")
    os.makedirs(folder, exist_ok=True)
    view = LIBERTY_CORNER[logic_case(corner["corner"], header)]
    lib_dir = ("lib", "NLDM")
    synth_libs = [flow_file(*lib_dir, f.format(c=FLOW_SYNTH_CORNER)) for f in FLOW_LIBERTY]
    power_libs = [flow_file(*lib_dir, f.format(c=view)) for f in FLOW_LIBERTY]
    models = [flow_file("verilog", "stdcell", f) for f in FLOW_CELL_MODELS]
    local = []
    for lib in synth_libs:
        name = os.path.join(folder, os.path.basename(lib).removesuffix(".gz"))
        opener = gzip.open if lib.endswith(".gz") else open
        with opener(lib, "rb") as src, open(name, "wb") as dst:
            shutil.copyfileobj(src, dst)
        local.append(name)
    rtl = os.path.join(ROOT, "rtl")
    sources = [os.path.join(rtl, "dq_pkg.sv")] + sorted(
        os.path.join(rtl, f) for f in os.listdir(rtl) if f.endswith(".sv") and f != "dq_pkg.sv")
    netlist = os.path.join(folder, "dq_ctrl_syn.v")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "synth.ys"), "w") as f:
        f.write(synth_script(sources, local, netlist))
    run_tool(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "yosys.out", "yosys")
    for name in local:
        os.remove(name)
    with open(netlist) as f:
        generic = sorted(set(re.findall(r"(?m)^\s*\\?(\$_\w+)", f.read())))
    if generic:
        raise BenchError(f"idle logic: synthesis left cells unmapped: {', '.join(generic[:4])}")
    tb = os.path.join(ROOT, "benches", "logic", "tb_idle.sv")
    run_tool(["iverilog", "-g2012", "-o", "idle.vvp", "-s", "tb_idle", tb, netlist, *models],
             folder, "iverilog.log", "iverilog")
    window = idle_tb_check(run_tool(["vvp", "-n", "idle.vvp"], folder, "vvp.log", "vvp"))
    with open(os.path.join(folder, "power.tcl"), "w") as f:
        f.write(power_script(power_libs, netlist, "idle.vcd"))
    report = parse_power_report(run_tool(["sta", "-no_init", "-exit", "power.tcl"], folder,
                                         "sta.log", "sta"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.cpu["idle_logic"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if report["unannotated"]:
        raise BenchError(f"idle logic: {report['unannotated']} pins have no activity from the "
                         f"simulation")
    ck2g = report["ports"].get("ck2g", 0.0)
    if abs(ck2g * CK2G_PERIOD_PS * 1e-12 - 2) > 0.01:
        raise BenchError(f"idle logic: ck2g toggles {ck2g:.4g} times a second, not twice a period")
    for port in ("zq_clk", "pvt_clk"):
        if report["ports"].get(port, 1.0) != 0:
            raise BenchError(f"idle logic: {port} still toggles in idle")
    counts = flop_clock_counts(report["flops"], ck2g)
    return {"idle_logic_mw": report["total_w"] * 1e3,
            "idle_logic_leakage_uw": report["leakage_w"] * 1e6,
            "idle_flops_clk": counts["clk"], "idle_flops_ck2g": counts["ck2g"],
            "idle_flops_other": counts["other"], "idle_flops_gated": counts["gated"],
            "idle_window_ns": window * 1e9}


def run_idle(runner, corner, trained, header):
    """Idle power of the byte slice: the analog blocks from transistor runs plus the logic."""
    parts, printed = run_idle_analog(runner, trained, corner["vdd"])
    logic = run_idle_logic(runner, corner, header)
    analog_mw = sum(parts.values()) * 1e3
    return printed | logic | {"idle_analog_mw": analog_mw,
                              "idle_mw": analog_mw + logic["idle_logic_mw"]}


# ---------------------------------------------------------------------------------------------
# PARAMETER FILE AND THE LOGIC

def check_params(params):
    """The model's own validation where it exists, else the checks that the printing relies on."""
    try:
        from model.params import validate_params
    except ImportError:
        validate_params = None
    if validate_params is not None:
        try:
            validate_params(params)
        except ValueError as e:
            raise BenchError(f"params.json refused by the model: {e}") from None
        return
    for key in ("zq", "pvt", "tx", "dqs", "slicer", "vref", "byte", "energy"):
        if key not in params:
            raise BenchError(f"params.json: section {key} missing")
    if len(params["dqs"]["t_pad_to_clk"]) != 256 or len(params["vref"]["v"]) != 64:
        raise BenchError("params.json: the strobe or VREF table has the wrong length")


def write_params(path, params):
    check_params(params)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        json.dump(params, f, indent=1)
        f.write("\n")
    os.replace(tmp, path)


LOGIC_CASES = ("tt", "ss", "ff")   # the logic bench's training cases, one a set of models


def logic_case(corner, header):
    """The logic bench's training case for a corner: its own name, or its models' corner.

    A corner outside the locked three (a crossing, doubled wire loads) trains with the case of the
    models its header includes; the case differs only in the parameter file it reads.
    """
    if corner in LOGIC_CASES:
        return corner
    try:
        with open(header) as f:
            models = set(re.findall(r"7nm_(TT|SS|FF)\.pm", f.read()))
    except OSError as e:
        raise BenchError(f"can't read the header {header}: {e}") from None
    if len(models) != 1:
        raise BenchError(f"corner {corner}: the header includes {len(models)} sets of models, so "
                         f"no training case of the logic can be chosen")
    return models.pop().lower()


def run_logic(params_path, step, header):
    """The logic (rtl/ dq_ctrl in cocotb and Icarus) on the model built from params_path.

    "calibrate" runs the ZQ and PVT steps of the corner's training and returns their codes
    ({"zpu", "zpd", "vgn", "vgp"}); "train" runs the corner's whole training case and returns every
    trained code and the case's outcome as {name: number}; "resume" trains, enters idle and resumes,
    and returns the resume figures; "train_half" trains at 8.0 Gb/s, then at 4.0 Gb/s, and returns
    the half-rate codes and outcome under names that begin with half_.
    """
    with open(params_path) as f:
        corner = json.load(f)["corner"]
    case = logic_case(corner, header)
    folder = os.path.join(os.path.dirname(os.path.abspath(params_path)), f"logic_{step}")
    os.makedirs(os.path.join(folder, "params"), exist_ok=True)
    shutil.copyfile(params_path, os.path.join(folder, "params", f"{case}.json"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"),
                              "--params", os.path.join(folder, "params"), "--out", folder,
                              f"--{step.replace('_', '-')}", case], capture_output=True, text=True,
                             timeout=LOGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the logic's {step} step at {corner} ran past {LOGIC_TIMEOUT_S} s") \
            from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    LOGIC_CPU[step] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, "logic.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the logic's {step} step at {corner} did not run (exit "
                         f"{run.returncode}): {run.stderr.strip()[-300:]}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    if step == "resume":
        return resume_figures(found, corner, folder)
    wanted = (f"{step}_failures", "zpu", "zpd", "vgn", "vgp") + (
        ("vref", "dqsdly") if step != "calibrate" else ())
    missing = [k for k in wanted if k not in found]
    if missing:
        raise BenchError(f"the logic's {step} step at {corner} printed no {', '.join(missing)}")
    if step == "calibrate":
        if found["calibrate_failures"] != "0":
            raise BenchError(f"the logic's ZQ and PVT steps at {corner} failed (see "
                             f"{os.path.join(folder, 'cases.log')})")
        return {"zpu": found["zpu"], "zpd": found["zpd"], "vgn": list(found["vgn"]),
                "vgp": list(found["vgp"])}
    tag = "half_" if step == "train_half" else ""
    failures = "half_logic_failures" if tag else "logic_train_failures"
    return {failures: int(found[f"{step}_failures"]),
            f"{tag}trained_zpu": int(found["zpu"]), f"{tag}trained_zpd": int(found["zpd"]),
            f"{tag}trained_vref": int(found["vref"]), f"{tag}trained_dqsdly": int(found["dqsdly"]),
            f"{tag}trained_vgn": int(found["vgn"][::-1], 2),
            f"{tag}trained_vgp": int(found["vgp"][::-1], 2)}


RESUME_FIGURES = {"resume_ns": float, "resume_code_changes": int, "resume_trainings": int,
                  "resume_prbs_errors": int, "resume_prbs_bits": int}


def resume_figures(found, corner, folder):
    """The resume step's figures as numbers; a failed case or a missing figure stops the bench."""
    if found.get("resume_failures") != "0":
        raise BenchError(f"the logic's resume case at {corner} failed (see "
                         f"{os.path.join(folder, 'cases.log')})")
    out = {}
    for name, kind in RESUME_FIGURES.items():
        try:
            out[name] = kind(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"the logic's resume step at {corner} printed no number for {name}: "
                             f"{found.get(name)!r}") from None
    return out


def check_codes(codes):
    try:
        zpu, zpd = int(codes["zpu"]), int(codes["zpd"])
        vgn, vgp = [int(b) for b in codes["vgn"]], [int(b) for b in codes["vgp"]]
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"the logic's codes are incomplete or garbled: {codes!r} ({e})") from None
    if not (0 <= zpu < ZQ_CODES and 0 <= zpd < ZQ_CODES) or len(vgn) != 3 or len(vgp) != 3 \
            or not set(vgn + vgp) <= {0, 1}:
        raise BenchError(f"the logic's codes are out of range: {codes!r}")
    return {"zpu": zpu, "zpd": zpd, "vg": {"vgn": vgn, "vgp": vgp}}


def parse_codes(text):
    """--codes ZPU,ZPD,VGN,VGP, the slew codes as bits of segments 1..3 (e.g. 25,26,100,100)."""
    parts = text.split(",")
    if len(parts) != 4 or not all(re.fullmatch(r"\d+", p) for p in parts[:2]) \
            or not all(re.fullmatch(r"[01]{3}", p) for p in parts[2:]):
        raise BenchError(f"--codes {text!r}: expected ZPU,ZPD,VGN,VGP such as 25,26,100,100")
    return check_codes({"zpu": parts[0], "zpd": parts[1], "vgn": list(parts[2]),
                        "vgp": list(parts[3])})


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def table_value(table, code, what):
    if str(code) not in table:
        raise BenchError(f"{what}: code {code} is not in the measured table ({', '.join(table)})")
    return table[str(code)]


# ---------------------------------------------------------------------------------------------

def environment(args):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through `signoff sim "
                             f"signoff/coolant_dq.toml model --corner tt`")
    if not args.out and not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("$SIGNOFF_DIR is not set (or give --out DIR for a development run)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise BenchError(f"missing file {f}")
    corner = {"corner": os.environ["SIGNOFF_CORNER"]}
    for key, var, kind in (("vdd", "SIGNOFF_VDD", float), ("temp", "SIGNOFF_TEMP", float),
                           ("rscale", "SIGNOFF_RSCALE", float), ("cscale", "SIGNOFF_CSCALE", float)):
        text = os.environ.get(var)
        if text is None:
            raise BenchError(f"${var} is not set")
        try:
            corner[key] = kind(text)
        except ValueError:
            raise BenchError(f"${var} is not a number: {text!r}") from None
        if not math.isfinite(corner[key]):
            raise BenchError(f"${var} is not finite: {text!r}")
    if not 0.3 < corner["vdd"] < 1.5:
        raise BenchError(f"$SIGNOFF_VDD = {corner['vdd']} V is not a supply of this kit")
    work = args.out or os.environ["SIGNOFF_DIR"]
    os.makedirs(work, exist_ok=True)
    return header, netlist, work, corner


def parse_args(argv):
    p = argparse.ArgumentParser(
        description="Model parameters of coolant-dq from block runs at one corner, then the logic "
                    "on the model, and the locked model figures.")
    p.add_argument("--out", help="development run: this folder instead of $SIGNOFF_DIR")
    p.add_argument("--only", help="development run: these block runs only, comma separated ("
                                  + ", ".join(BLOCK_RUNS) + "); writes no parameter file")
    p.add_argument("--codes", help="development run: ZPU,ZPD,VGN,VGP in place of the logic's "
                                   "calibration (e.g. 25,26,100,100)")
    p.add_argument("--lane-steps", action="store_true",
                   help="the lane bench's steps: the blocks, the 8.0 Gb/s model and the logic's "
                        "training, without the half-rate, idle and resume steps that no lane row "
                        "uses")
    p.add_argument("--zqsearch", action="store_true",
                   help="the zqcal block's whole search against the computed comparator, and "
                        "nothing else (make zqsearch)")
    args = p.parse_args(argv)
    if args.zqsearch and (args.only or args.codes):
        raise BenchError("--zqsearch runs alone, without --only or --codes")
    if (args.only or args.codes) and not args.out:
        raise BenchError("--only and --codes are for development runs, with --out DIR")
    args.codes = parse_codes(args.codes) if args.codes else None
    if args.only:
        args.only = [b for b in args.only.split(",") if b]
        unknown = sorted(set(args.only) - set(BLOCK_RUNS))
        if unknown or not args.only:
            raise BenchError(f"--only: unknown block run(s) {', '.join(unknown) or '(none)'}; "
                             f"choose from {', '.join(BLOCK_RUNS)}")
    return args


def main(argv=None):
    try:
        args = parse_args(sys.argv[1:] if argv is None else argv)
        header, netlist, work, corner = environment(args)
    except BenchError as e:
        fail(str(e))
    runner = Runner(work, header, netlist)
    try:
        if args.zqsearch:
            print_figures(run_zq_search(runner, corner["vdd"]) | cpu_figures(runner))
            return None
        return run_all(args, runner, corner, work)
    except BenchError as e:
        print_figures(cpu_figures(runner))
        fail(str(e))


def cpu_figures(runner):
    out = {f"cpu_{name}_s": round(cpu, 2) for name, cpu in runner.cpu.items()}
    out |= {f"cpu_logic_{step}_s": round(cpu, 2) for step, cpu in LOGIC_CPU.items()}
    out["cpu_s"] = round(sum(runner.cpu.values()) + sum(LOGIC_CPU.values()), 2)
    return out


def run_all(args, runner, corner, work):
    vdd = corner["vdd"]
    todo = args.only or list(BLOCK_RUNS)
    params = {"schema": 1,
              "generated_by": f"benches/model.py at corner {corner['corner']} (block runs through "
                              f"the sign-off header and netlist; generated, do not edit)",
              **corner, "ui": UI}
    energy = {}

    if "zq" in todo:
        params["zq"], printed = run_zq(runner, vdd)
        print_figures(printed)
    if "pvt" in todo:
        params["pvt"], printed = run_pvt(runner)
        print_figures(printed)
    if "slicer" in todo:
        params["slicer"], e, printed = run_slicer(runner, vdd)
        energy |= e
        print_figures(printed)
    if "vref" in todo:
        params["vref"], kick, e, printed = run_vref(runner, vdd)
        energy |= e
        if "slicer" in params:
            params["slicer"]["kick_v"] = kick["kick_v"]
            params["slicer"]["kick_common_v"] = kick["common_v"]
        print_figures(printed)
    if "dqs" in todo:
        zpu = provisional_codes(params, args)["zpu"]
        params["dqs"], e, printed = run_dqs(runner, zpu, vdd)
        energy |= e
        print_figures(printed)
    params["byte"] = {"skew_s": list(BYTE_SKEW_S)}
    params["energy"] = energy
    if "tx" not in todo:
        raise BenchError("development run of part of the blocks: no parameter file written")

    # TX at the typical slew code and the ZQ codes of the model's own search (or the logic's, when
    # they differ), then at the logic's slew code, and at the typical ZQ codes that a ZQ error
    # loads with the logic's slew code.
    first = provisional_codes(params, args)
    typical = {"vgn": list(TYPICAL_VG), "vgp": list(TYPICAL_VG)}
    tx_typical, e = run_tx(runner, first["zpu"], first["zpd"], typical, vdd)
    params["tx"], params["energy"] = tx_typical, energy | e
    path = os.path.join(work, "params.json")
    if set(todo) != set(BLOCK_RUNS):
        print_figures(slew_figures(tx_typical, "uncomp_"))
        raise BenchError("development run of part of the blocks: no parameter file written")
    write_params(path, params)

    codes = args.codes or check_codes(run_logic(path, "calibrate", runner.header))
    if (codes["zpu"], codes["zpd"]) != (first["zpu"], first["zpd"]):
        tx_typical, e = run_tx(runner, codes["zpu"], codes["zpd"], typical, vdd)
    measured = {tx_set_key(tx_typical): (tx_typical, e)}

    def measure(zpu, zpd, vg, slew=True):
        key = tx_set_key({"zpu": zpu, "zpd": zpd, "vg": vg})
        if key not in measured:
            measured[key] = run_tx(runner, zpu, zpd, vg, vdd, slew)
        return measured[key]

    tx_codes, e = measure(codes["zpu"], codes["zpd"], codes["vg"])
    measure(TYPICAL_ZPU, TYPICAL_ZPD, codes["vg"], slew=False)
    params["tx"], params["energy"] = tx_codes, energy | e
    params["tx_sets"] = [tx for tx, _ in measured.values() if tx is not tx_codes]
    write_params(path, params)

    zq = params["zq"]
    out = {"ron_pu_ohm": table_value(zq["ron_pu"], codes["zpu"], "ron_pu"),
           "ron_pd_ohm": table_value(zq["ron_pd"], codes["zpd"], "ron_pd"),
           "rtt_ohm": table_value(zq["rtt"], codes["zpu"], "rtt"),
           "zpu_code": codes["zpu"], "zpd_code": codes["zpd"]}
    out |= slew_figures(tx_codes, "") | slew_figures(tx_typical, "uncomp_")
    print_figures(out)
    if args.codes:
        raise BenchError("development run with --codes: the logic's calibration was not run")
    trained = run_logic(path, "train", runner.header)
    model = model_figures(path, trained)
    print_figures(trained | {k: v for k, v in model.items() if not k.startswith("_")})

    # HALF RATE, IDLE AND RESUME
    result = {}
    if not args.lane_steps:
        result["half_codes"] = run_half_rate(runner, path, params, codes, vdd)
        print_figures(run_idle(runner, corner, trained, runner.header))
        print_figures(run_logic(path, "resume", runner.header))
    print_figures(cpu_figures(runner))
    return {"params": path, "trained": trained, "model": model,
            "codes": trained_codes(trained, "trained_"), **result}


def trained_codes(trained, prefix):
    """The logic's codes as the lane takes them, the slew codes as bits of segments 1..3."""
    return {"zpu": trained[f"{prefix}zpu"], "zpd": trained[f"{prefix}zpd"],
            "vgn": [(trained[f"{prefix}vgn"] >> k) & 1 for k in range(3)],
            "vgp": [(trained[f"{prefix}vgp"] >> k) & 1 for k in range(3)],
            "vref": trained[f"{prefix}vref"], "dqsdly": trained[f"{prefix}dqsdly"]}


def model_figures(path, trained):
    """The model's eye, strobe position and energy at the trained codes (estimates)."""
    from model.lane_model import ByteLane
    from model.params import load_params
    try:
        lane = ByteLane(load_params(path), seed=1)
        eye = lane.eye(trained["trained_vref"], trained["trained_dqsdly"])
        energy = lane.energy()
    except ValueError as e:
        raise BenchError(f"the model refused its own parameters: {e}") from None
    return {"model_eye_height_mv": eye["height_v"] * 1e3, "model_eye_width_ui": eye["width_ui"],
            "model_strobe_to_centre_ps": eye["strobe_to_centre_s"] * 1e12,
            "model_energy_pj_bit": energy["total"] * 1e12, "_eye": eye}


def slew_figures(tx, tag):
    return {f"slew_rise_{tag}vns": tx["slew_rise_vns"], f"slew_fall_{tag}vns": tx["slew_fall_vns"]}


def provisional_codes(params, args):
    """ZQ codes before the logic runs: the model's own search at 240 ohm."""
    if args.codes:
        return args.codes
    if "zq" not in params:
        raise BenchError("the ZQ codes are needed: run zq, or give --codes")
    found = ZqPin(params["zq"]).calibrate()
    return {"zpu": found["zpu"], "zpd": found["zpd"]}



# ---------------------------------------------------------------------------------------------
# HALF RATE: 1 GHZ CLOCKS, 2 GHZ STROBE, DQSDLY HALF = 1

HALF_UI = 2 * UI             # 4.0 Gb/s
HALF_TDQS = 2 * TDQS         # 2 GHz strobe
HALF_TX_ONES = 4             # one ck0 cycle of ones before the falling edge
HALF_TX_RUN = 6              # zeros, then ones: 1.5 ns, past each edge's 1 ns energy window
HALF_PRINTED_CODES = (0, 32, 128)
# The half-rate DQS run measures bits 0 to 4 together (binary twin loads, shared 1 : 2 : 4 : 8 :
# 16), leaves out its 3rd pulse and measures code 0 on the 4th after it, so that it holds 12.8 ns
# of simulated time in place of 21 ns.
DQS_HALF_CODES = (0, 31, 32, 64, 128)
DQS_HALF_LOW_BITS = 31
DQS_HALF_GAP = 2
DQS_HALF_SETTLE = 3

HALF_TABLE_METHOD = ("codes 0, 31, 32, 64 and 128 simulated with dqsdly half = 1 (driven high "
                     "through a logic buffer) and a 2 GHz bench strobe, on the chain of the 8.0 "
                     "Gb/s table; every other code is code 0 plus the bit weights it holds, bits 0 "
                     "to 4 sharing code 31's weight 1 : 2 : 4 : 8 : 16")
HALF_ENERGY_METHOD = {
    "tx": "ser4 with its clock buffers, predrv and drv at the logic's ZQ and slew codes, 1 GHz "
          "quadrature clocks and 250 ps bits: e_tx_rise_j and e_tx_fall_j per pad edge, "
          "e_tx_clock_j per 1 GHz ck0 cycle with the data held",
    "dqs": "dqsrx and dqsdly (half = 1) driving the byte's 16 slicers and capture flops, 2 GHz "
           "strobe: e_dqs_cycle_j per strobe cycle after the mark, p_dqs_static_w before the "
           "strobe starts",
    "rx": "the byte's 16 slicers on their own supply in the same run, each deciding once a 2 GHz "
          "strobe cycle with its inputs held: e_rx_decision_j per decision (the capture flops, on "
          "a supply of their own, are not counted)",
    "dc": "p_term_low_w and p_vref_w are the 8.0 Gb/s runs' DC figures (the termination's "
          "operating point, the VREF string), which do not depend on the rate",
}


def dqs_bound_half(table):
    """The line's delay bound at half = 1, from the corner's 8.0 Gb/s strobe table: each code's
    delay over code 0 taken twice, plus 10 % and 50 ps. It sizes the code windows only, and a
    line slower than its window is refused after the run."""
    table = list(table)
    if len(table) != 256:
        raise BenchError(f"dqs at half rate: the 8.0 Gb/s strobe table has {len(table)} codes")

    def bound(code):
        return 1.1 * (2 * table[code] - table[0]) + 50e-12
    return bound


def run_dqs_half(runner, zpu, vdd, table):
    """The DQS run with half = 1 and a 2 GHz strobe: the half-rate strobe table and energies.
    table is the corner's 8.0 Gb/s strobe table, which sizes the code windows."""
    t_first, windows = dqs_windows(DQS_HALF_CODES, HALF_TDQS, dqs_bound_half(table), DQS_HALF_GAP,
                                   DQS_HALF_SETTLE)
    tstop = windows[-1][4]
    dqs_t, dqs_c = dqs_source(t_first, tstop, vdd, HALF_TDQS, DQS_HALF_GAP)
    loads = merged_slicer_loads((("sl_inp", "sl_inn", "clk_r"), ("sl_inp", "sl_inn", "clk_f")),
                                runner.netlist, "vsl", flop_net="vcap")
    supply = "Vcap vcap 0 {vdd}       $ the capture flops, apart from the slicers' supply"
    half = "Vhalf half_src 0 {vdd}\nxhalf half_src half vlog 0 bufx4"
    vectors = DQS_VECTORS + ["i(vsl)"]
    text = render("dqs.sp", runner.tokens(
        DQS_T=dqs_t, DQS_C=dqs_c, ZPU=code_nets(zpu, ZQ_BITS), CONTROLS=dqs_controls(windows, vdd),
        SLICERS=f"{supply}\n{loads}", HALF=half, VECTORS=" ".join(vectors),
        DATA="dqs_half.dat", TSTEP="0.5p", TSTOP=f"{tstop:.4e}", TMAX=DQS_TMAX))
    runner.run("dqs_half", text)
    col = load_vectors(runner, "dqs_half", vectors)
    return dqs_figures(col, windows, t_first, vdd, HALF_TDQS, DQS_HALF_GAP, DQS_HALF_LOW_BITS,
                       DQS_HALF_SETTLE)


def half_tx_bits():
    bits = [1] * HALF_TX_ONES + [0] * HALF_TX_RUN + [1] * HALF_TX_RUN
    return bits + [1] * ((-len(bits)) % 4 + 4)


def run_tx_half(runner, zpu, zpd, vg, vdd):
    """The transmitter's energies with 1 GHz quadrature clocks at the given codes."""
    bits = half_tx_bits()
    clocks, data = tx_sources(bits, vdd, HALF_UI)
    j_fall, j_rise = HALF_TX_ONES, HALF_TX_ONES + HALF_TX_RUN
    slot0 = T0 + TEDGE / 2 + 4 * HALF_UI
    tstop = slot0 + j_rise * HALF_UI + TX_LATENCY_BOUND + 1e-9 + 50e-12
    text = render("tx.sp", runner.tokens(
        CLOCKS=clocks, DATA=data, ZPU=code_nets(zpu, ZQ_BITS), ZPD=code_nets(zpd, ZQ_BITS),
        VGN=vg_nets(vg["vgn"]), VGP=vg_nets(vg["vgp"]), TSTEP="0.5p", TSTOP=f"{tstop:.4e}",
        TMAX=TX_TMAX))
    runner.run("tx_half", text)
    os.replace(os.path.join(runner.work, "tx.dat"), os.path.join(runner.work, "tx_half.dat"))
    col = load_vectors(runner, "tx_half", ["v(ck0)", "v(pad_tx)", "v(pad_rx)", "i(vtx)",
                                           "i(vodt)"])
    return tx_half_energies(col, j_fall, j_rise, vdd)


def tx_half_energies(col, j_fall, j_rise, vdd):
    slot0, _, _, tf, tr = tx_edges(col, j_fall, j_rise, vdd, HALF_UI)
    lat_fall, lat_rise = tf - (slot0 + j_fall * HALF_UI), tr - (slot0 + j_rise * HALF_UI)
    if not (0 < lat_fall < TX_LATENCY_BOUND and 0 < lat_rise < TX_LATENCY_BOUND):
        raise BenchError(f"tx at half rate: latencies {lat_fall*1e12:.1f} / {lat_rise*1e12:.1f} "
                         f"ps are not within {TX_LATENCY_BOUND*1e12:.0f} ps of the slot")
    e = tx_energies(col, vdd, slot0, j_fall, tf, tr, HALF_UI)
    if not (e["e_tx_clock_j"] > 0 and e["e_tx_rise_j"] > 0 and e["e_tx_fall_j"] > 0):
        raise BenchError(f"tx energy at half rate: not every figure is positive ({e})")
    return e


def run_half_rate(runner, path, params, codes, vdd):
    """The 4.0 Gb/s mode on the logic's 8.0 Gb/s codes: the strobe table and block energies with
    half = 1 and the 1 GHz clocks, then the logic trained at half rate on the model, and the
    model's energy at 4.0 Gb/s. Returns the half-rate codes as the lane takes them."""
    cpu_before = sum(runner.cpu.values())
    dqs, e_dqs, _ = run_dqs_half(runner, codes["zpu"], vdd, params["dqs"]["t_pad_to_clk"])
    e_tx = run_tx_half(runner, codes["zpu"], codes["zpd"], codes["vg"], vdd)
    cpu_blocks = sum(runner.cpu.values()) - cpu_before

    params["dqs"] |= {"t_pad_to_clk_half": dqs["t_pad_to_clk"],
                      "t_pad_to_clk_half_method": HALF_TABLE_METHOD,
                      "t_rf_err_half": dqs["t_rf_err"],
                      "t_channel_half": dqs["t_channel"],
                      "t_pad_to_clk_half_measured": dqs["t_pad_to_clk_measured"],
                      "t_rf_err_half_measured": dqs["t_rf_err_measured"]}
    energy = params["energy"]
    params["energy_half"] = {"p_term_low_w": energy["p_term_low_w"], "p_vref_w": energy["p_vref_w"],
                             **e_tx, **e_dqs, "method": dict(HALF_ENERGY_METHOD)}
    write_params(path, params)

    trained = run_logic(path, "train_half", runner.header)
    from model.lane_model import ByteLane
    from model.params import load_params
    try:
        e4 = ByteLane(load_params(path), seed=1, rate_gbps=4.0).energy()
    except ValueError as e:
        raise BenchError(f"the model refused its half-rate parameters: {e}") from None

    measured = dqs["t_pad_to_clk_measured"]
    figures = {f"half_t_pad_to_clk_c{c}_ps": measured[str(c)] * 1e12 for c in HALF_PRINTED_CODES}
    figures |= {"half_t_rf_err_ps": dqs["t_rf_err"] * 1e12,
                "half_t_channel_ps": dqs["t_channel"] * 1e12}
    eh = params["energy_half"]
    figures |= {f"half_{k[:-2]}_fj": eh[k] * 1e15 for k in ("e_tx_rise_j", "e_tx_fall_j",
                                                          "e_tx_clock_j", "e_dqs_cycle_j",
                                                          "e_rx_decision_j")}
    figures |= {"half_p_dqs_static_mw": eh["p_dqs_static_w"] * 1e3}
    figures |= trained
    figures |= {f"energy4_{k}_pj_bit": e4[k] * 1e12 for k in ("termination", "tx", "rx", "shared")}
    figures["energy4_pj_bit"] = e4["total"] * 1e12
    figures |= {"cpu_half_blocks_s": round(cpu_blocks, 2),
                "cpu_half_logic_s": round(LOGIC_CPU.get("train_half", 0.0), 2),
                "cpu_half_s": round(cpu_blocks + LOGIC_CPU.get("train_half", 0.0), 2)}
    print_figures(figures)
    return trained_codes(trained, "half_trained_")


if __name__ == "__main__":
    main()
