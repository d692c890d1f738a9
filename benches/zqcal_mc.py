#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.spice_run import BenchError, run_deck, write_spiceinit  # noqa: E402

END_MARK = "ZQCAL_MC_DONE"

SEEDS = tuple(range(1, 51))

# Comparator devices that take a delvtrand draw, in the order they are drawn: every transistor from
# the crossing to the latch's regenerating nodes oa and ob, the preamp bias, and the gates that load
# oa and ob. The crossing switches carry no current and are drawn anyway, so that a later change
# that puts current through them is seen. The preamp loads are resistors and take no draw, because
# sigvt1 is a threshold sigma and the kit states no resistor matching.
COMPARATOR = (
    "Nxs1", "Nxs2", "Nxs3", "Nxs4", "Nxc1", "Nxc2", "Nxc3", "Nxc4",     # input crossing
    "Nbh", "Nbd", "Nbo",                                                # preamp bias
    "Ntail1", "Npa", "Npb", "Ntail2", "Nsa", "Nsb",                     # preamp
    "Nlt", "Nl1", "Nl2", "Nl3", "Nl4", "Nl5", "Nl6", "Nl7", "Nl8", "Nl9", "Nl10",   # latch
    "Nia1", "Nia2", "Nib1", "Nib2", "Nq1", "Nqb1",                      # gates on oa and ob
)

# Search of the trip point, by count. Voltages are those of the stated-offset source.
# The preamp's null is found from operating points, which take the node sets; a dc sweep does not
# take them and starts every sample with a gmin stepping of about 0.8 s.
NULL_POINTS_V = tuple(k * 4e-3 for k in range(-4, 5))   # operating points about the nominal null
FIRST_STEP_V = 0.5e-3         # first bracket each side of the guessed trip
RESOLUTION_V = 0.25e-3        # final bracket width
MAX_WIDEN = 8                 # doublings of the first step before a sample is refused
CODE_BITS = 7

# Decision transient: the clock rises at 20 ps from a settled precharge. At ss the set-reset latch
# has flipped 85 ps after the clock source's edge with the input 0.02 mV from the trip, so 0.2 ns
# leaves room for a slower regeneration. The 2 ps step is the zqcal bench's, for the latch edge.
TMAX = "2p"
TSTOP = "0.2n"
RESOLVED_SHARE = 0.2          # oa and ob within 20 % of opposite rails


def fail(message):
    print(f"zqcal_mc: error: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------------------------
# INPUTS

def corner_param(header_text, name):
    """The value of `.param NAME=VALUE` in the corner's header, given exactly once."""
    found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", header_text)
    if not found:
        raise BenchError(f"the header has no .param {name}")
    if len(found) > 1:
        raise BenchError(f"the header sets .param {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the header's .param {name} is not a number ({found[0]!r})") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the header's .param {name} = {found[0]} is not a positive number")
    return value


def subckt_body(netlist_text, name):
    """Lines of the first `.subckt NAME` of the netlist, continuation lines joined."""
    lines, body, inside = [], None, False
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside, body = True, []
        elif inside and words and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    if body is None:
        raise BenchError(f"the netlist has no .subckt {name}")
    raise BenchError(f"the netlist's .subckt {name} has no .ends")


def device_fins(body, devices):
    """nfin of each listed device of a subcircuit body; every device must be there, with nfin."""
    fins = {}
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0] not in devices:
            continue
        if words[0] in fins:
            raise BenchError(f"device {words[0]} is defined twice in zqcal")
        m = [w for w in words if w.lower().startswith("nfin=")]
        if len(m) != 1:
            raise BenchError(f"device {words[0]} of zqcal has no single nfin")
        try:
            n = float(m[0].split("=", 1)[1])
        except ValueError:
            raise BenchError(f"device {words[0]} of zqcal: nfin is not a number ({m[0]})") from None
        if n != round(n) or n < 1:
            raise BenchError(f"device {words[0]} of zqcal: nfin = {m[0].split('=', 1)[1]} is not "
                             f"a whole number of fins")
        if any(w.lower().startswith("m=") for w in words):
            raise BenchError(f"device {words[0]} of zqcal has a multiplier, which the fin count "
                             f"here does not take")
        fins[words[0]] = int(n)
    missing = [d for d in devices if d not in fins]
    if missing:
        raise BenchError(f"zqcal has no device {', '.join(missing)}")
    return fins


def draw_delvtrand(seed, fins, sigvt1):
    """One sample: delvtrand of each device, normal with sigma sigvt1/sqrt(nfin), drawn in order."""
    rng = np.random.default_rng(seed)
    return {d: float(rng.normal(0.0, sigvt1 / math.sqrt(fins[d]))) for d in fins}


# ---------------------------------------------------------------------------------------------
# MEASUREMENT

def dc_null(voffset, preamp):
    """The stated-offset source's value where the preamp's differential output crosses zero.

    The output falls as the source rises; exactly one crossing must lie inside the points.
    """
    x = np.asarray(voffset, dtype=float)
    y = np.asarray(preamp, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise BenchError("dc null: two equal columns of at least 2 points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("dc null: a point is NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise BenchError("dc null: the swept source does not increase")
    above = y > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise BenchError(f"dc null: the preamp does not cross zero between {x[0] * 1e3:.1f} and "
                         f"{x[-1] * 1e3:.1f} mV")
    if len(changes) > 1 or not above[changes[0]]:
        raise BenchError("dc null: the preamp's output does not fall once through zero")
    k = changes[0]
    return float(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))


def trip_point(decisions):
    """Input-referred offset from decisions [(v_in, bit)], bit = 1 where inp was above cmpn.

    Returns (offset, width): the middle of the last 0 and the first 1 along v_in, and the gap
    between them. Every 0 must lie below every 1.
    """
    if not decisions:
        raise BenchError("trip point: no decisions")
    zeros = [v for v, b in decisions if b == 0]
    ones = [v for v, b in decisions if b == 1]
    if len(zeros) + len(ones) != len(decisions):
        raise BenchError("trip point: a decision is neither 0 nor 1")
    if not zeros or not ones:
        raise BenchError("trip point: the decisions are all %d" % (1 if ones else 0))
    if max(zeros) >= min(ones):
        raise BenchError(f"trip point: a 0 at {max(zeros) * 1e3:.4f} mV is not below a 1 at "
                         f"{min(ones) * 1e3:.4f} mV (the comparator is not monotonic)")
    return (max(zeros) + min(ones)) / 2, min(ones) - max(zeros)


def search(decide, guess, first_step=FIRST_STEP_V, resolution=RESOLUTION_V, max_widen=MAX_WIDEN):
    """Decisions around a guessed trip until a 0 and a 1 are at most `resolution` apart.

    decide(values) takes source values and returns one (v_in, bit) each; the bit falls as the
    source rises. The bracket is first widened by doubling, then halved.
    """
    points = {}

    def ask(values):
        for v, result in zip(values, decide(values)):
            points[v] = result

    step = first_step
    low, high = guess - step, guess + step
    ask([low, high])
    widen = 0
    while points[low][1] == 0 or points[high][1] == 1:
        if widen == max_widen:
            raise BenchError(f"search: no trip within {step * 1e3:.2f} mV of the guess")
        widen += 1
        step *= 2
        if points[low][1] == 0:
            high, low = low, guess - step
            ask([low])
        else:
            low, high = high, guess + step
            ask([high])
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        ask([middle])
        if points[middle][1] == 1:
            low = middle
        else:
            high = middle
    return list(points.values())


def statistics(offsets, nominal):
    """Figures of a set of sample offsets (volts): 3 sigma about the mean, and the worst sample,
    the one furthest from the nominal comparator's offset."""
    x = np.asarray(offsets, dtype=float)
    if x.ndim != 1 or len(x) < 10:
        raise BenchError(f"statistics: {x.size} samples, need at least 10")
    if not np.all(np.isfinite(x)) or not math.isfinite(nominal):
        raise BenchError("statistics: an offset is NaN or inf")
    sigma = float(np.std(x, ddof=1))
    worst = int(np.argmax(np.abs(x - nominal)))
    return {"offset_3sigma_mv": 3e3 * sigma, "offset_mean_mv": 1e3 * float(np.mean(x)),
            "offset_sigma_mv": 1e3 * sigma, "offset_count": len(x),
            "offset_worst_mv": 1e3 * float(x[worst]), "offset_worst_index": worst,
            "offset_nominal_mv": 1e3 * nominal}


# ---------------------------------------------------------------------------------------------
# LOG READING

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NULL = re.compile(rf"^null (\d+) ({_NUMBER}) ({_NUMBER})\s*$")
_DECISION = re.compile(rf"^decision (\d+) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) "
                       rf"({_NUMBER}) ({_NUMBER}) ({_NUMBER})\s*$")
_SENSE = re.compile(rf"^sense_minus_vref_mv = ({_NUMBER})\s*$")


def _tagged(text, pattern, tag):
    """Lines of a log that start with the tag, each of which must match the pattern."""
    rows = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] != tag:
            continue
        m = pattern.match(line.strip())
        if m is None:
            raise BenchError(f"unreadable line in the log: {line.strip()[:120]!r}")
        rows.append(m.groups())
    return rows


def read_null(text, points):
    """(voffset, preamp) columns of the operating points, printed as 'null K VOFFSET_MV PREAMP_MV'."""
    rows = _tagged(text, _NULL, "null")
    if [int(r[0]) for r in rows] != list(range(points)):
        raise BenchError(f"the log holds {len(rows)} null points out of order or missing, "
                         f"expected {points}")
    data = np.array([[float(r[1]), float(r[2])] for r in rows]) * 1e-3
    if not np.all(np.isfinite(data)):
        raise BenchError("the log's null points hold NaN or inf")
    return data[:, 0], data[:, 1]


def read_decisions(text, count, vdd):
    """(v_in, bit) of each decision, printed as 'decision K VOFFSET_MV VIN_MV TEND OA OB Q QB'.

    A decision counts when the transient reached its end, oa and ob sit at opposite rails and the
    set-reset latch agrees with them.
    """
    rows = _tagged(text, _DECISION, "decision")
    if [int(r[0]) for r in rows] != list(range(count)):
        raise BenchError(f"the log holds {len(rows)} decisions out of order or missing, "
                         f"expected {count}")
    stop = float(TSTOP.rstrip("n")) * 1e-9
    low, high = RESOLVED_SHARE * vdd, (1 - RESOLVED_SHARE) * vdd
    out = []
    for r in rows:
        vin, tend, oa, ob, q, qb = (float(x) for x in r[2:])
        if not all(math.isfinite(x) for x in (vin, tend, oa, ob, q, qb)):
            raise BenchError(f"decision {r[0]}: NaN or inf in the log")
        if tend < stop * (1 - 1e-6):
            raise BenchError(f"decision {r[0]}: the transient ended at {tend:.4g} s")
        if oa < low and ob > high and q > high and qb < low:
            bit = 1
        elif ob < low and oa > high and qb > high and q < low:
            bit = 0
        else:
            raise BenchError(f"decision {r[0]}: unresolved (oa {oa:.3f}, ob {ob:.3f}, q {q:.3f}, "
                             f"qb {qb:.3f} V)")
        out.append((vin * 1e-3, bit))
    return out


def read_sense(text):
    rows = _tagged(text, _SENSE, "sense_minus_vref_mv")
    if len(rows) != 1:
        raise BenchError(f"the log holds {len(rows)} sense_minus_vref_mv lines, expected 1")
    return float(rows[0][0]) * 1e-3


_OP_LINE = re.compile(rf"^\s*(\S+)\s+=\s+({_NUMBER})\s*$")
# Nodes that a source sets, or that follow another node through the offset source, take no node
# set: a stale one (another code, another offset) fights the source and costs a gmin stepping.
_DRIVEN = re.compile(r"^(vdd|vclksup|sel|swap|en|ck0|zpu\d|zpd\d|cmpn)$")


def read_op(text):
    """Node voltages of an operating point written by `print all`, as .nodeset lines."""
    nodes = {}
    for line in text.splitlines():
        m = _OP_LINE.match(line)
        if m and "#" not in m.group(1) and not _DRIVEN.match(m.group(1)):
            nodes[m.group(1)] = float(m.group(2))
    if len(nodes) < 20:
        raise BenchError(f"the operating point holds {len(nodes)} node voltages")
    return "\n".join(f".nodeset v({k})={v:.9g}" for k, v in nodes.items())


# ---------------------------------------------------------------------------------------------
# DECKS

DECK = """zqcal_mc: comparator offset of one mismatch sample ({name})
.include {header}
.include {netlist}

* SUPPLIES AND PIN
Vdd vdd 0 {{vdd}}
Vclksup vclksup 0 {{vdd}}
Rzq zq 0 240
Xpad zq vdd 0 pad

* CONTROLS
Vsel sel 0 0
Vswap swap 0 0
Ven en 0 {{vdd}}

* CLOCK
* Low while the latch precharges at the operating point, one rising edge at 20 ps.
Vck ck0 0 pwl(0 0 20p 0 40p {{vdd}})
Nc1p ck1 ck0 vclksup vclksup pmos_lvt l=20n nfin=2
Nc1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2
Nc2p clk ck1 vclksup vclksup pmos_lvt l=20n nfin=4
Nc2n clk ck1 0 0 nmos_lvt l=20n nfin=4

* CODES
{codes}

* BLOCK
Xzq zq sel swap clk en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 cmp crossn cmpn vdd 0 zqcal
Voffset cmpn crossn 0
Ccmp cmp 0 1f
{nodesets}

.control
set num_threads=1
{alters}
{analyses}
echo {end}
.endc
.end
"""


def code_sources(code):
    lines = [f"Vu{k} zpu{k} 0 {'{vdd}' if (code >> k) & 1 else 0}" for k in range(CODE_BITS)]
    lines += [f"Vd{k} zpd{k} 0 0" for k in range(CODE_BITS)]
    return "\n".join(lines)


def alter_lines(delvtrand):
    return "\n".join(f"alter @{d.lower()[0]}.xzq.{d.lower()}[delvtrand] = {v:.6e}"
                     for d, v in delvtrand.items())


def op_analysis(op_file=None):
    lines = ["op"]
    if op_file:
        lines += ["set width=256", f"print all > {op_file}"]
    lines += ["let s = 1000*(v(xzq.sense) - v(xzq.vref))", 'echo "sense_minus_vref_mv = $&s"']
    return "\n".join(lines)


def null_analyses(values):
    out = []
    for k, value in enumerate(values):
        out += [f"alter Voffset dc = {value:.9e}",
                "op",
                "let vo = 1000*(v(cmpn) - v(crossn))",
                "let pre = 1000*(v(xzq.sap) - v(xzq.san))",
                f'echo "null {k} $&vo $&pre"',
                "destroy all"]
    return "\n".join(out)


def decision_analyses(values):
    out = []
    for k, value in enumerate(values):
        out += [f"alter Voffset dc = {value:.9e}",
                f"tran {TMAX} {TSTOP}",
                "let n = length(time) - 1",
                "let vo = 1000*(v(cmpn)[0] - v(crossn)[0])",
                "let vin = 1000*(v(xzq.inp)[0] - v(cmpn)[0])",
                "let tend = time[n]",
                "let oa = v(xzq.oa)[n]",
                "let ob = v(xzq.ob)[n]",
                "let q = v(xzq.q)[n]",
                "let qb = v(xzq.qb)[n]",
                f'echo "decision {k} $&vo $&vin $&tend $&oa $&ob $&q $&qb"',
                "destroy all"]
    return "\n".join(out)


class Runner:
    """Runs the bench's decks in the run folder and keeps their CPU time and count."""

    def __init__(self, work, header, netlist):
        self.work, self.header, self.netlist = work, header, netlist
        self.cpu, self.runs = 0.0, 0
        write_spiceinit(work)

    def run(self, name, code, analyses, alters="", nodesets=""):
        text = DECK.format(name=name, header=self.header, netlist=self.netlist,
                           codes=code_sources(code), nodesets=nodesets, alters=alters,
                           analyses=analyses, end=END_MARK)
        out, cpu = run_deck(self.work, name, text, END_MARK)
        self.cpu += cpu
        self.runs += 1
        return out


# ---------------------------------------------------------------------------------------------
# RUNS

def trip_code(runner):
    """The pull-up code that brings the ZQ pin's sense node nearest to the reference.

    The first operating point, at code 32, gives the node sets for the others.
    """
    op_file = "op_code32.txt"
    text = runner.run("code32", 32, op_analysis(op_file))
    with open(os.path.join(runner.work, op_file)) as f:
        nodesets = read_op(f.read())
    sense = {32: read_sense(text)}

    def at(code):
        if code not in sense:
            sense[code] = read_sense(runner.run(f"code{code}", code, op_analysis(),
                                                nodesets=nodesets))
        return sense[code]

    low, high = 0, (1 << CODE_BITS) - 1
    if at(low) >= 0 or at(high) < 0:
        raise BenchError(f"the sense node does not cross the reference over the codes "
                         f"({at(low) * 1e3:.2f} mV at code 0, {at(high) * 1e3:.2f} mV at {high})")
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < 0:
            low = middle
        else:
            high = middle
    return (low if abs(at(low)) < abs(at(high)) else high), sense, nodesets


def measure_sample(runner, name, code, nodesets, center, delvtrand, latch_shift=0.0):
    """Offset of one sample: the preamp's DC null, then decisions from the null moved by the
    nominal comparator's difference between its trip and its null."""
    alters = alter_lines(delvtrand)
    values = [center + v for v in NULL_POINTS_V]
    text = runner.run(f"{name}_null", code, null_analyses(values), alters, nodesets)
    voffset, preamp = read_null(text, len(values))
    null = dc_null(voffset, preamp)
    calls = []

    def decide(values):
        calls.append(len(calls))
        out = runner.run(f"{name}_tran{len(calls)}", code, decision_analyses(values), alters,
                         nodesets)
        return read_decisions(out, len(values), runner.vdd)

    decisions = search(decide, null + latch_shift)
    offset, width = trip_point(decisions)
    return offset, width, null, len(decisions)


def environment(args):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this through `signoff sim "
                             f"signoff/coolant_dq.toml zqcal_mc --corner tt`")
    if not args.out and not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("$SIGNOFF_DIR is not set (or give --out DIR for a development run)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    texts = []
    for path in (header, netlist):
        try:
            with open(path) as f:
                texts.append(f.read())
        except OSError as e:
            raise BenchError(f"cannot read {path}: {e.strerror}") from None
    work = args.out or os.environ["SIGNOFF_DIR"]
    os.makedirs(work, exist_ok=True)
    return header, netlist, texts[0], texts[1], work


def parse_args(argv):
    p = argparse.ArgumentParser(
        description="Input-referred offset of the zqcal comparator over a fixed list of "
                    "delvtrand samples at one corner.")
    p.add_argument("--out", help="development run: this folder instead of $SIGNOFF_DIR")
    p.add_argument("--samples", type=int, help="development run: the first N seeds only")
    args = p.parse_args(argv)
    if args.samples is not None:
        if not args.out:
            raise BenchError("--samples is for development runs, with --out DIR")
        if not 10 <= args.samples <= len(SEEDS):
            raise BenchError(f"--samples must be from 10 to {len(SEEDS)}")
    return args


def main(argv=None):
    try:
        args = parse_args(sys.argv[1:] if argv is None else argv)
        header, netlist, header_text, netlist_text, work = environment(args)
        sigvt1 = corner_param(header_text, "sigvt1")
        vdd = corner_param(header_text, "vdd")
        fins = device_fins(subckt_body(netlist_text, "zqcal"), COMPARATOR)
    except BenchError as e:
        fail(str(e))
    runner = Runner(work, header, netlist)
    runner.vdd = vdd
    try:
        figures = run_all(runner, fins, sigvt1, SEEDS[:args.samples] if args.samples else SEEDS)
    except BenchError as e:
        print(f"cpu_s = {runner.cpu:.2f}")
        fail(str(e))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run_all(runner, fins, sigvt1, seeds):
    code, sense, code_nodesets = trip_code(runner)
    op_file = "op_nominal.txt"
    runner.run("nominal_op", code, op_analysis(op_file), nodesets=code_nodesets)
    with open(os.path.join(runner.work, op_file)) as f:
        nodesets = read_op(f.read())
    center = sense[code]

    nominal, width, null, _ = measure_sample(runner, "nominal", code, nodesets, center,
                                             {d: 0.0 for d in fins})
    latch_shift = (center - nominal) - null
    offsets, rows = [], []
    for seed in seeds:
        draw = draw_delvtrand(seed, fins, sigvt1)
        offset, width, null, count = measure_sample(runner, f"seed{seed}", code, nodesets, center,
                                                    draw, latch_shift)
        offsets.append(offset)
        rows.append((seed, offset, width, null, count))

    # SAMPLES
    with open(os.path.join(runner.work, "samples.csv"), "w") as f:
        f.write("seed,offset_mv,bracket_mv,dc_null_mv,decisions\n")
        for seed, offset, width, null, count in rows:
            f.write(f"{seed},{offset * 1e3:.4f},{width * 1e3:.4f},{null * 1e3:.4f},{count}\n")
    for seed, offset, width, null, count in rows:
        print(f"seed {seed}: offset {offset * 1e3:+.3f} mV (bracket {width * 1e3:.3f} mV, "
              f"{count} decisions)")

    figures = statistics(offsets, nominal)
    worst = figures.pop("offset_worst_index")
    figures["offset_worst_seed"] = seeds[worst]
    figures["trip_code"] = code
    figures["latch_shift_mv"] = 1e3 * latch_shift
    figures["sigvt1_mv"] = 1e3 * sigvt1
    figures["devices"] = len(fins)
    figures["cpu_s"] = round(runner.cpu, 2)
    figures["ngspice_runs"] = runner.runs
    return figures


if __name__ == "__main__":
    sys.exit(main())
