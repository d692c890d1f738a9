#!/usr/bin/env python3
"""Every row of the model and the lane at 1x and 2x wire load on every net, with its margin."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/coolant_dq.toml"
LIMITS = ROOT / "signoff/coolant_dq.limits.toml"
PROJECT = ROOT / CONFIG
OUT = ROOT / "build/wireload2"
LOCKED = ("tt", "ss", "ff")
SUFFIX = "_w2"
BENCH = "lane"                 # runs the model steps first, so it prints the model's rows too


class Refused(Exception):
    pass


# CORNERS

def corners(limits_text):
    """{name: entry} of the locked corners, each with wload in its params."""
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
            wload = float(entry["params"]["wload"])
        except (KeyError, TypeError, ValueError):
            raise Refused(f"corner {name} sets no wload") from None
        if not (math.isfinite(wload) and wload > 0):
            raise Refused(f"corner {name}: wload {wload!r} is not a positive number")
        table[name] = entry
    return table


def doubled_config(table):
    """A configuration that includes the project's and adds each locked corner with wload doubled."""
    lines = [f'include = "{CONFIG}"', ""]
    for name, entry in table.items():
        params = dict(entry["params"]) | {"wload": 2 * float(entry["params"]["wload"])}
        values = ", ".join(f"{key} = {value!r}" for key, value in params.items())
        lines += ["[[corner]]", f'name = "{name}{SUFFIX}"', f'process = "{entry["process"]}"',
                  f'vdd = {float(entry["vdd"])!r}', f'temp = {float(entry["temp"])!r}',
                  f"params = {{{values}}}", ""]
    return "\n".join(lines)


# ROWS

def rows(limits_text, project_text):
    """The rows whose figure the lane bench prints (lane.* and model.*), in file order."""
    out = []
    for text in (limits_text, project_text):
        try:
            specs = tomllib.loads(text).get("spec", [])
        except ValueError as error:
            raise Refused(f"can't read the rows: {error}") from None
        for spec in specs:
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if bench not in ("lane", "model") or not figure:
                continue
            if "min" not in spec and "max" not in spec:
                raise Refused(f"row {spec.get('name')} has no min or max")
            out.append({"name": spec["name"], "figure": figure, "min": spec.get("min"),
                        "max": spec.get("max"), "unit": spec.get("unit", ""),
                        "corners": tuple(spec.get("corners", LOCKED)),
                        "stretch": bool(spec.get("stretch", False))})
    if not out:
        raise Refused("no row of the lane or the model bench found")
    return out


def margin(row, value):
    """Distance to the nearer limit, negative when the row is missed."""
    sides = []
    if row["min"] is not None:
        sides.append(value - float(row["min"]))
    if row["max"] is not None:
        sides.append(float(row["max"]) - value)
    return min(sides)


# FIGURES

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def figures(text, source):
    """The last value printed under each name; a garbled number is refused."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise Refused(f"{source}: not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise Refused(f"{source}: {m.group(1)} is {m.group(2)}")
            out[m.group(1)] = value
    return out


def run_lanes(config, names, workers, out):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", ",".join(names),
               "--out", str(out.relative_to(ROOT)), "-j", str(workers)]
    log = OUT / f"{out.name}.log"
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        try:
            subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise Refused("signoff is not on PATH") from None
    # signoff sim exits non-zero while rows are missed; each corner's own log is read instead.


def read_corner(folder, corner):
    path = folder / "spec" / BENCH / corner / "command.log"
    if not path.is_file():
        return None, f"no log {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"
    found = figures(path.read_text(errors="replace"), str(path))
    if "prbs_errors" not in found:
        return found, "the lane did not finish"
    return found, ""


# TABLE

def cell(row, found, why):
    if found is None:
        return "not run"
    if row["figure"] not in found:
        return "not printed" if not why else "failed"
    value = found[row["figure"]]
    m = margin(row, value)
    return f"{value:.4g} ({'+' if m >= 0 else ''}{m:.3g}{'' if m >= 0 else ', missed'})"


def table(row_list, base, doubled, title):
    lines = [f"# {title}", "",
             "Each cell is the figure and, in brackets, its margin to the nearer limit in the row's unit "
             "(negative and marked where the row is missed).", "",
             "| row | limit | corner | 1x wire load | 2x wire load |", "|---|---|---|---|---|"]
    for row in row_list:
        limit = " .. ".join(x for x in (
            None if row["min"] is None else f">= {row['min']:g}",
            None if row["max"] is None else f"<= {row['max']:g}") if x)
        limit += f" {row['unit']}" + (" (stretch)" if row["stretch"] else "")
        for corner in row["corners"]:
            if corner not in LOCKED:
                continue
            b, d = base.get(corner, (None, "")), doubled.get(corner, (None, ""))
            lines.append(f"| {row['name']} | {limit} | {corner} | {cell(row, *b)} | {cell(row, *d)} |")
    faults = [f"- {label} {corner}: {why}" for label, runs in (("1x", base), ("2x", doubled))
              for corner, (_, why) in runs.items() if why]
    if faults:
        lines += ["", "Runs that did not finish:", ""] + faults
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", dest="workers", type=int, default=3,
                        help="lanes at once, of six (each about 21 CPU-minutes)")
    parser.add_argument("--doubled", help="a folder holding 2x lane runs already made (spec/lane/"
                                          "CORNER_w2/command.log); with it no 2x lane is run")
    parser.add_argument("--base", help="a run folder holding the 1x lane runs (spec/lane/CORNER/"
                                       "command.log), e.g. build/signoff/coolant_dq after make test; "
                                       "without it the 1x lanes are run too")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("-j must be at least 1")
    try:
        limits_text, project_text = LIMITS.read_text(), PROJECT.read_text()
        corner_table = corners(limits_text)
        row_list = rows(limits_text, project_text)
        OUT.mkdir(parents=True, exist_ok=True)
        config = OUT / "wireload2.toml"
        config.write_text(doubled_config(corner_table))

        lanes = Path(args.doubled).resolve() if args.doubled else OUT / "lanes"
        if args.doubled and not lanes.is_dir():
            raise Refused(f"--doubled {args.doubled}: no such folder")
        names = [] if args.doubled else [name + SUFFIX for name in LOCKED]
        if args.base:
            base_folder = Path(args.base).resolve()
            if not base_folder.is_dir():
                raise Refused(f"--base {args.base}: no such folder")
            if not args.doubled and (base_folder == lanes.resolve() or lanes.resolve() in base_folder.parents):
                raise Refused(f"--base {args.base}: signoff sim empties {lanes.relative_to(ROOT)} "
                              f"before it runs, so the 1x runs must lie elsewhere")
        else:
            if args.doubled:
                raise Refused("--doubled needs --base: the 1x runs are not run beside given 2x runs")
            base_folder = lanes
            names += list(LOCKED)
        if names:
            run_lanes(config, names, args.workers, lanes)

        base = {c: read_corner(base_folder, c) for c in LOCKED}
        doubled = {c: read_corner(lanes, c + SUFFIX) for c in LOCKED}
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown commit"
        sources = (f"1x from {base_folder}, 2x from {lanes}" if args.doubled
                   else f"make wireload2 at commit {commit}")
        text = table(row_list, base, doubled, f"Rows at 1x and 2x wire load on every net ({sources})")
    except Refused as error:
        print(f"wireload2: {error}", file=sys.stderr)
        return 2
    (OUT / "table.md").write_text(text)
    print(text)
    missing = [c for runs in (base, doubled) for c, (_, why) in runs.items() if why]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
