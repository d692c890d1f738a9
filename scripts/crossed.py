#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/blocks.toml"
LIMITS = ROOT / "signoff/coolant_dq.limits.toml"
OUT = ROOT / "build/crossed"

BENCHES = ["ser4", "drvleg", "odt", "dqsrx", "dqsdly", "slicer", "vrefdac"]
LOCKED = ["tt", "ss", "ff"]

# CROSSINGS OF THE RANGES
# Each is a locked corner with some conditions moved to the other end of their range.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 105}),
    "ss_rc_fast": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_rc_slow": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ECHOED = re.compile(r'(?im)^\s*echo\s+"?\s*([A-Za-z_]\w*)\s*=\s*\$')


class Refused(Exception):
    pass


# CORNERS

def corners():
    """{name: (process, vdd, temp, params)} for the locked corners and the crossings, in table order."""
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise Refused(f"can't read the corners of {LIMITS}: {error!r}") from None
    if missing := [name for name in LOCKED if name not in entries]:
        raise Refused(f"{LIMITS} has no corner {', '.join(missing)}")

    table = {}
    for name in LOCKED:
        entry = entries[name]
        try:
            table[name] = (str(entry["process"]), float(entry["vdd"]), float(entry["temp"]), dict(entry["params"]))
        except (KeyError, TypeError, ValueError) as error:
            raise Refused(f"corner {name} of {LIMITS} lacks or garbles {error!r}") from None
    for name, (base, changes) in CROSSINGS.items():
        process, vdd, temp, params = table[base]
        unknown = set(changes) - {"vdd", "temp"} - set(params)
        if unknown:
            raise Refused(f"crossing {name} moves {', '.join(sorted(unknown))}, which corner {base} does not set")
        table[name] = (process, changes.get("vdd", vdd), changes.get("temp", temp),
                       params | {key: value for key, value in changes.items() if key in params})
    return table


def write_config(table):
    """A configuration that includes the project's and adds the crossings as corners of their own."""
    lines = [f'include = "{CONFIG}"', ""]
    for name, (process, vdd, temp, params) in table.items():
        if name in LOCKED:
            continue
        values = ", ".join(f"{key} = {value!r}" for key, value in params.items())
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd!r}",
                  f"temp = {temp!r}", f"params = {{{values}}}", ""]
    path = OUT / "crossed.toml"
    path.write_text("\n".join(lines))
    return path


# ONE BENCH AT EVERY CORNER

def run_bench(config, bench, names, workers):
    """Run signoff sim for one bench at the named corners; return its output and the CPU seconds of it and its children."""
    out, log = OUT / bench, OUT / f"{bench}.log"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(names),
               "--out", str(out.relative_to(ROOT)), "-j", str(workers)]
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    return log.read_text(), process.returncode, seconds, time.monotonic() - start


def summaries(text, bench, names):
    """{corner: summary} from the lines 'BENCH CORNER: ...' that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    return found


def is_fault(summary):
    items = re.sub(r" and \d+ more$", "", summary).split(", ")
    return not all(re.fullmatch(rf"[A-Za-z_]\w*=(?:none|{NUMBER}(?:\.\.{NUMBER})?)", item) for item in items)


def printed_values(log_text):
    """{name: [values]} of the lines 'name = number' in an ngspice log; nan for a measure that failed."""
    values = {}
    for line in log_text.splitlines():
        if failed := FAILED_MEASURE.match(line):
            values.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        match = PRINTED.match(line)
        if match and match[3].strip() != "bytes.":
            number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
            values.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return values


def agrees(summary, values):
    """The names that signoff's summary shows with another value than the log gives, to catch a misread log."""
    wrong = []
    for item in summary.split(", "):
        name, _, shown = item.partition("=")
        shown = re.sub(r" and \d+ more$", "", shown)
        numbers = values.get(name)
        if not numbers:
            wrong.append(name)
        elif shown == "none":
            if all(map(math.isfinite, numbers)):
                wrong.append(name)
        elif f"{min(numbers):.5g}" + (f"..{max(numbers):.5g}" if min(numbers) != max(numbers) else "") != shown:
            wrong.append(name)
    return wrong


def collect(bench, text, names):
    """{corner: ({name: text}, fault or '')} for one bench."""
    shown, results = summaries(text, bench, names), {}
    for name in names:
        summary = shown.get(name)
        if summary is None:
            results[name] = ({}, "signoff printed no result for this corner")
            continue
        if is_fault(summary):
            results[name] = ({}, summary)
            continue
        log = OUT / bench / "spec" / bench / name / "run.log"
        try:
            values = printed_values(log.read_text(errors="replace"))
        except OSError as error:
            results[name] = ({}, f"can't read {log.relative_to(ROOT)}: {error}")
            continue
        if wrong := agrees(summary, values):
            results[name] = ({}, f"the log {log.relative_to(ROOT)} disagrees with signoff's summary on {', '.join(wrong[:5])}")
            continue
        results[name] = ({key: format_value(numbers) for key, numbers in values.items()}, "")
    return results


def format_value(numbers):
    if not all(map(math.isfinite, numbers)):
        return "failed"
    if min(numbers) == max(numbers):
        return f"{numbers[0]:.5g}"
    return f"{min(numbers):.5g}..{max(numbers):.5g}"


# TABLE

def figures_of(bench, results):
    """The figures the deck echoes, in its order, then any other figure it printed as the deck's own."""
    deck = (ROOT / "benches" / f"{bench}_tb.sp").read_text()
    echoed = list(dict.fromkeys(name.lower() for name in ECHOED.findall(deck)))
    if echoed:
        return echoed
    return list(dict.fromkeys(key for values, _ in results.values() for key in values))


def write_table(path, table, outcomes, cpu, wall):
    lines = ["# Block benches at the locked corners and at their crossings", "",
             "| corner | models | vdd (V) | temp (C) | rscale | cscale |", "|---|---|---|---|---|---|"]
    for name, (process, vdd, temp, params) in table.items():
        lines.append(f"| {name} | {process} | {vdd:g} | {temp:g} | {params.get('rscale', '')} | {params.get('cscale', '')} |")
    lines += ["", "Every figure the deck echoes, as its run printed it. 'fails' marks a run that signoff found broken, "
              "'not printed' a figure the run left out, and 'failed' a measure that found nothing.", ""]

    names = list(table)
    for bench, (results, rows) in outcomes.items():
        lines += [f"## {bench}", "", "| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for figure in figures_of(bench, results):
            cells = []
            for name in names:
                values, fault = results[name]
                cells.append("fails" if fault else values.get(figure, "not printed"))
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
        faults = [f"- {name}: {fault}" for name, (_, fault) in results.items() if fault]
        lines += ["", *faults, *([""] if faults else [])]
        if rows:
            lines += [f"- {row}" for row in rows] + [""]
        lines += [f"CPU {cpu[bench]:.1f} s, wall {wall[bench]:.1f} s.", ""]
    lines += [f"All benches above: CPU {sum(cpu.values()):.1f} s.", ""]
    path.write_text("\n".join(lines))


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the locked corners and their crossings.")
    parser.add_argument("--bench", action="append", help=f"only this bench (default: {' '.join(BENCHES)})")
    parser.add_argument("-j", dest="workers", type=int, default=2, help="simulations at once, 1 or 2")
    args = parser.parse_args()
    benches = args.bench or BENCHES
    if unknown := [bench for bench in benches if bench not in BENCHES]:
        parser.error(f"no block bench {', '.join(unknown)}; there are: {' '.join(BENCHES)}")
    if args.workers not in (1, 2):
        parser.error("-j takes 1 or 2: the machine is shared")

    try:
        table = corners()
    except Refused as error:
        sys.exit(f"crossed: {error}")
    OUT.mkdir(parents=True, exist_ok=True)
    config = write_config(table)

    # Benches run one after another, and signoff runs each bench's corners two at a time.
    outcomes, cpu, wall, broken = {}, {}, {}, []
    for bench in benches:
        text, code, cpu[bench], wall[bench] = run_bench(config, bench, list(table), args.workers)
        results = collect(bench, text, list(table))
        rows = [line for line in text.splitlines() if line.startswith("row ")]
        if code not in (0, 1) or re.search(r"(?m)^SIGNOFF ERROR", text):
            results = {name: ({}, f"signoff sim stopped (exit {code}); see {(OUT / f'{bench}.log').relative_to(ROOT)}")
                       for name in table}
        outcomes[bench] = (results, rows)
        failing = [name for name, (_, fault) in results.items() if fault]
        broken += [f"{bench} at {name}" for name in failing]
        state = f"broken at {', '.join(failing)}" if failing else "every corner ran"
        print(f"{bench}: CPU {cpu[bench]:.1f} s, {state}", flush=True)

    # A partial run gets a table of its own, to keep the whole one.
    path = OUT / ("table.md" if benches == BENCHES else f"table_{'+'.join(benches)}.md")
    write_table(path, table, outcomes, cpu, wall)
    print(f"crossed: {path.relative_to(ROOT)} written; CPU {sum(cpu.values()):.1f} s in all")
    if broken:
        sys.exit(f"crossed: {len(broken)} runs broken: {', '.join(broken)}")


if __name__ == "__main__":
    main()
