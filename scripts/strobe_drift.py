#!/usr/bin/env python3
"""The strobe path's drift after training: delay against temperature and supply at each trained code."""
import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/coolant_dq.toml"
LIMITS = ROOT / "signoff/coolant_dq.limits.toml"
OUT = ROOT / "build/drift"
LOCKED = ("tt", "ss", "ff")
LANE_LOG = Path("spec/lane/{corner}/command.log")
CELLS = ["pad", "drvleg", "dqsrx", "dqsdly", "slicer", "DFFHQNx1_ASAP7_75t_L"]

TEMPS = (0, 25, 55, 85, 105)                    # C, at the corner's supply
SUPPLY_STEPS = (-35, -20, -10, 0, 10, 20, 35)   # mV from the corner's supply, at its temperature
CLOCKS = (("clk_r", "dly_r_ps"), ("clk_f", "dly_f_ps"))


class Refused(Exception):
    pass


# CORNERS

def corners(limits_text):
    """{name: entry} of the locked corners."""
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(limits_text)["corner"]}
    except (KeyError, TypeError, ValueError) as error:
        raise Refused(f"can't read the corners: {error!r}") from None
    table = {}
    for name in LOCKED:
        entry = entries.get(name)
        if entry is None:
            raise Refused(f"the limits have no corner {name}")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
            dict(entry["params"]), str(entry["process"])
        except (KeyError, TypeError, ValueError) as error:
            raise Refused(f"corner {name} lacks or garbles {error!r}") from None
        if temp not in TEMPS:
            raise Refused(f"corner {name}'s temperature {temp:g} C is not among the swept {TEMPS}")
        table[name] = entry
    return table


def points(name, entry):
    """{point name: (vdd, temp)}: the temperatures at the corner's supply, then the supplies at its
    temperature. The corner itself keeps its own name."""
    vdd, temp = float(entry["vdd"]), float(entry["temp"])
    out = {}
    for t in TEMPS:
        out[name if t == temp else f"{name}_t{t}"] = (vdd, float(t))
    for step in SUPPLY_STEPS:
        if step:
            out[f"{name}_v{'p' if step > 0 else 'm'}{abs(step)}"] = (round(vdd + step / 1000, 6), temp)
    return out


def config_text(table, selected, trained):
    """A configuration that includes the project's, with the sweep points as corners of their own and
    one strobe bench a corner at its trained codes."""
    lines = [f'include = "{CONFIG}"', ""]
    for name in selected:
        entry = table[name]
        values = ", ".join(f"{key} = {value!r}" for key, value in entry["params"].items())
        for point, (vdd, temp) in points(name, entry).items():
            if point == name:
                continue
            lines += ["[[corner]]", f'name = "{point}"', f'process = "{entry["process"]}"',
                      f"vdd = {vdd!r}", f"temp = {temp!r}", f"params = {{{values}}}", ""]
    for name in selected:
        lines += ["[[bench]]", f'name = "strobe_{name}"',
                  f'command = "python3 benches/strobe_drift.py --code {trained[name]["code"]} '
                  f'--zpu {trained[name]["zpu"]}"',
                  "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
                  "minutes = 10", ""]
    return "\n".join(lines)


# TRAINED CODES AND MARGINS

LOG_LINE = re.compile(r"^(trained_dqsdly|trained_zpu|sample_margin_ps) = (\S+)\s*$")


def lane_values(text, source):
    """trained_dqsdly, trained_zpu and sample_margin_ps from a lane's command.log, each printed once."""
    found = {}
    for line in text.splitlines():
        m = LOG_LINE.match(line)
        if not m:
            continue
        if m[1] in found:
            raise Refused(f"{source}: {m[1]} is printed twice")
        try:
            value = float(m[2])
        except ValueError:
            raise Refused(f"{source}: {m[1]} is not a number ({m[2]!r})") from None
        if not math.isfinite(value):
            raise Refused(f"{source}: {m[1]} is {m[2]}")
        found[m[1]] = value
    out = {}
    for key, name, top in (("code", "trained_dqsdly", 255), ("zpu", "trained_zpu", 127)):
        if name in found:
            value = found[name]
            if value != round(value) or not 0 <= value <= top:
                raise Refused(f"{source}: {name} = {value:g} is not a code from 0 to {top}")
            out[key] = int(value)
    if "sample_margin_ps" in found:
        out["margin_ps"] = found["sample_margin_ps"]
    return out


def given_values(text, option, kind):
    """{corner: value} from an option such as 'tt=32,ss=29'."""
    out = {}
    for item in text.split(","):
        corner, sep, value = item.strip().partition("=")
        if not sep or corner not in LOCKED:
            raise Refused(f"{option} {text!r}: each item is CORNER=VALUE with CORNER one of "
                          f"{', '.join(LOCKED)}")
        if corner in out:
            raise Refused(f"{option}: corner {corner} is given twice")
        try:
            out[corner] = kind(value)
        except ValueError:
            raise Refused(f"{option}: {value!r} for {corner} is not a number") from None
    return out


def trained_values(selected, run, codes, margins, zpus):
    """{corner: {code, zpu, margin_ps, source}}: the command line first, then the run folder's lanes."""
    given = {"code": given_values(codes, "--code", int) if codes else {},
             "zpu": given_values(zpus, "--zpu", int) if zpus else {},
             "margin_ps": given_values(margins, "--margin", float) if margins else {}}
    out = {}
    for name in selected:
        values = {key: table[name] for key, table in given.items() if name in table}
        source = "command line"
        if len(values) < 3:
            if run is None:
                missing = sorted({"code", "zpu", "margin_ps"} - set(values))
                raise Refused(f"corner {name}: no {', '.join(missing)} given and no --run folder to "
                              f"read them from")
            if not Path(run).is_dir():
                raise Refused(f"corner {name}: the run folder {run} is not there")
            path = Path(run) / str(LANE_LOG).format(corner=name)
            try:
                text = path.read_text(errors="replace")
            except OSError as error:
                raise Refused(f"corner {name}: can't read {path}: {error.strerror or error}") from None
            found = lane_values(text, str(path))
            missing = sorted({"code", "zpu", "margin_ps"} - set(values) - set(found))
            if missing:
                raise Refused(f"{path}: the lane printed no {', '.join(missing)} (did it finish?)")
            source = str(path) if not values else f"{path} and the command line"
            values = found | values
        if not 0 <= values["code"] <= 255:
            raise Refused(f"corner {name}: code {values['code']} is not from 0 to 255")
        if not 0 <= values["zpu"] <= 127:
            raise Refused(f"corner {name}: termination code {values['zpu']} is not from 0 to 127")
        if not (math.isfinite(values["margin_ps"]) and values["margin_ps"] > 0):
            raise Refused(f"corner {name}: the time margin {values['margin_ps']:g} ps is not positive")
        out[name] = values | {"source": source}
    return out


# ARITHMETIC

def slopes(x, y, x0):
    """(local, worst): the slope at x0 from its neighbours (one-sided at an end of the range), and
    the steepest slope between neighbouring points."""
    x, y = list(x), list(y)
    if len(x) < 2 or sorted(x) != x or len(set(x)) != len(x):
        raise Refused("a sweep needs two or more points in increasing order")
    if x0 not in x:
        raise Refused(f"the corner's point {x0:g} is not in the sweep")
    i = x.index(x0)
    lo, hi = max(i - 1, 0), min(i + 1, len(x) - 1)
    local = (y[hi] - y[lo]) / (x[hi] - x[lo])
    segments = [(y[k + 1] - y[k]) / (x[k + 1] - x[k]) for k in range(len(x) - 1)]
    return local, max(segments, key=abs)


def steps(x, y, x0, budget):
    """(down, up): the least move of x from x0 in each direction that moves y by budget (either
    sign), interpolated linearly between points; None where the sweep does not reach it."""
    if not (math.isfinite(budget) and budget > 0):
        raise Refused(f"the delay budget {budget!r} is not positive")
    x, y = list(x), list(y)
    i = x.index(x0)
    y0 = y[i]
    found = []
    for direction in (-1, 1):
        step, k = None, i
        while 0 <= k + direction < len(x):
            a, b = k, k + direction
            if abs(y[b] - y0) >= budget:
                # |y[a] - y0| is under the budget, so the segment crosses it once, on y[b]'s side
                target = y0 + math.copysign(budget, y[b] - y0)
                share = (target - y[a]) / (y[b] - y[a])
                step = abs(x[a] + share * (x[b] - x[a]) - x0)
                break
            k = b
        found.append(step)
    return tuple(found)


def analyse(entry, values, figures):
    """Figures of one corner: {clock: {...}} from the measured delays at each point."""
    vdd0, temp0 = float(entry["vdd"]), float(entry["temp"])
    budget = values["margin_ps"] / 2
    out = {}
    for clock, key in CLOCKS:
        temps = [(t, figures[p][key]) for p, (v, t) in figures["_points"].items() if v == vdd0]
        supplies = [(round((v - vdd0) * 1000, 3), figures[p][key])
                    for p, (v, t) in figures["_points"].items() if t == temp0]
        temps.sort()
        supplies.sort()
        tx, ty = [a for a, _ in temps], [b for _, b in temps]
        vx, vy = [a for a, _ in supplies], [b for _, b in supplies]
        t_local, t_worst = slopes(tx, ty, temp0)
        v_local, v_worst = slopes(vx, vy, 0.0)
        out[clock] = {"delay_ps": ty[tx.index(temp0)],
                      "temps_c": tx, "delay_vs_temp_ps": ty,
                      "supply_steps_mv": vx, "delay_vs_supply_ps": vy,
                      "ps_per_c": t_local, "ps_per_c_worst": t_worst,
                      "ps_per_mv": v_local, "ps_per_mv_worst": v_worst,
                      "temp_steps_c": steps(tx, ty, temp0, budget),
                      "supply_steps_mv_half": steps(vx, vy, 0.0, budget)}
    return out


# RUNS

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def run_figures(text, source):
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                value = float(m[2])
            except ValueError:
                raise Refused(f"{source}: not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise Refused(f"{source}: {m[1]} is {m[2]}")
            out[m[1]] = value
    return out


def run_corner(config, name, entry, code, workers, simulate):
    folder = OUT / name
    bench = f"strobe_{name}"
    sweep = points(name, entry)
    if simulate:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(sweep),
                   "--out", str(folder.relative_to(ROOT)), "-j", str(workers)]
        log = OUT / f"{name}.log"
        with open(log, "w") as stream:
            stream.write(" ".join(command) + "\n")
            stream.flush()
            try:
                subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise Refused("signoff is not on PATH") from None
    figures, broken = {"_points": sweep}, []
    for point in sweep:
        path = folder / "spec" / bench / point / "command.log"
        try:
            found = run_figures(path.read_text(errors="replace"), str(path))
        except OSError:
            broken.append(f"{point} (no log {path.relative_to(ROOT)})")
            continue
        if "dly_r_ps" not in found or "dly_f_ps" not in found:
            broken.append(f"{point} (see {path.relative_to(ROOT)})")
            continue
        if found.get("code") != code:
            broken.append(f"{point} (run at code {found.get('code', 'unknown'):g}, not {code})")
            continue
        figures[point] = found
    if broken:
        raise Refused(f"corner {name}: runs not usable: {', '.join(broken)}")
    return figures


# REPORT

def step_text(steps_found, x, x0, unit):
    """'-43.2 / +61.5 C': the step each way that the sweep covers; 'beyond -25' where the whole
    sweep that way stays inside the budget."""
    parts = []
    for sign, step, extent in ((-1, steps_found[0], x0 - min(x)), (1, steps_found[1], max(x) - x0)):
        if extent <= 0:
            continue
        mark = "-" if sign < 0 else "+"
        parts.append(f"{mark}{step:.3g}" if step is not None else f"beyond {mark}{extent:g}")
    return " / ".join(parts) + f" {unit}"


def table_md(results, trained, table, label):
    lines = ["# Strobe drift after training", "", label, "",
             "| corner | clock | code | margin (ps) | delay (ps) | ps/C at corner, worst | "
             "ps/mV at corner, worst | temp. step for half margin | supply step for half margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, clocks in results.items():
        values = trained[name]
        for clock, r in clocks.items():
            lines.append(
                f"| {name} | {clock} | {values['code']} | {values['margin_ps']:.2f} | {r['delay_ps']:.1f} | "
                f"{r['ps_per_c']:+.3f}, {r['ps_per_c_worst']:+.3f} | "
                f"{r['ps_per_mv']:+.3f}, {r['ps_per_mv_worst']:+.3f} | "
                f"{step_text(r['temp_steps_c'], r['temps_c'], float(table[name]['temp']), 'C')} | "
                f"{step_text(r['supply_steps_mv_half'], r['supply_steps_mv'], 0.0, 'mV')} |")
    lines += ["", "Delay (ps) at each point:", ""]
    for name, clocks in results.items():
        r = clocks["clk_r"]
        f = clocks["clk_f"]
        lines.append(f"- {name} ({trained[name]['source']}), temperature at {float(table[name]['vdd']):g} V: "
                     + ", ".join(f"{t:g} C {a:.2f} / {b:.2f}" for t, a, b in
                                 zip(r["temps_c"], r["delay_vs_temp_ps"], f["delay_vs_temp_ps"])))
        lines.append(f"- {name}, supply at {float(table[name]['temp']):g} C: "
                     + ", ".join(f"{v:+g} mV {a:.2f} / {b:.2f}" for v, a, b in
                                 zip(r["supply_steps_mv"], r["delay_vs_supply_ps"], f["delay_vs_supply_ps"])))
    lines += ["", "Each pair is clk_r / clk_f."]
    return "\n".join(lines) + "\n"


def plot(results, trained, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)
    for name, clocks in results.items():
        r = clocks["clk_r"]
        d0 = r["delay_ps"]
        half = trained[name]["margin_ps"] / 2
        text = f"{name}, code {trained[name]['code']}"
        left.plot(r["temps_c"], [d - d0 for d in r["delay_vs_temp_ps"]], "o-", color=colours.get(name),
                  ms=3, label=text)
        right.plot(r["supply_steps_mv"], [d - d0 for d in r["delay_vs_supply_ps"]], "o-",
                   color=colours.get(name), ms=3, label=text)
        for axis in (left, right):
            for level in (-half, half):
                axis.axhline(level, color=colours.get(name), ls=":", lw=0.8)
    left.set_xlabel("temperature (C), corner supply")
    right.set_xlabel("supply step (mV), corner temperature")
    left.set_ylabel("DQS pad to clk_r, change (ps)")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    fig.suptitle(f"Strobe drift at the trained codes (dotted: half of each time margin)\n{label}",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="a sign-off run folder whose lane logs (spec/lane/CORNER/command.log) "
                                      "give trained_dqsdly, trained_zpu and sample_margin_ps")
    parser.add_argument("--code", help="trained strobe codes, e.g. tt=32,ss=29,ff=116 (before --run's)")
    parser.add_argument("--zpu", help="termination codes, e.g. tt=26,ss=57,ff=9 (before --run's)")
    parser.add_argument("--margin", help="trained time margins in ps, e.g. tt=37.21 (before --run's)")
    parser.add_argument("--corner", default=",".join(LOCKED), help="corners, comma separated")
    parser.add_argument("--label", help="the run's name on the table and plot")
    parser.add_argument("--plot", help="write the plot here (PNG)")
    parser.add_argument("--no-sim", action="store_true",
                        help="read the runs already in build/drift in place of running them")
    parser.add_argument("-j", dest="workers", type=int, default=2, help="runs at once, 1 or 2")
    args = parser.parse_args(argv)
    if args.workers not in (1, 2):
        parser.error("-j takes 1 or 2: the machine is shared")
    selected = [c for c in args.corner.split(",") if c]
    if not selected or any(c not in LOCKED for c in selected) or len(set(selected)) != len(selected):
        parser.error(f"--corner takes some of {', '.join(LOCKED)}, each once")

    try:
        table = corners(LIMITS.read_text())
        trained = trained_values(selected, args.run, args.code, args.margin, args.zpu)
        OUT.mkdir(parents=True, exist_ok=True)
        config = OUT / "drift.toml"
        config.write_text(config_text(table, selected, trained))
        label = args.label or f"make drift, codes and margins from {args.run or 'the command line'}"

        results = {}
        for name in selected:
            print(f"strobe_drift: {name} at code {trained[name]['code']}, margin "
                  f"{trained[name]['margin_ps']:.2f} ps ({trained[name]['source']})", flush=True)
            figures = run_corner(config, name, table[name], trained[name]["code"], args.workers,
                                 not args.no_sim)
            results[name] = analyse(table[name], trained[name], figures)
    except Refused as error:
        sys.exit(f"strobe_drift: {error}")

    (OUT / "drift.json").write_text(json.dumps({"label": label, "trained": trained, "results": results},
                                               indent=1))
    (OUT / "table.md").write_text(table_md(results, trained, table, label))
    if args.plot:
        plot(results, trained, label, args.plot)
    print((OUT / "table.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
