#!/usr/bin/env python3
"""The strobe chain's gate over two runs and its first pulse after a quiet line, its capture flops
as kit flops times 8."""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.kitcell import KitCellError, multiplied  # noqa: E402
from benches.spice_run import BenchError, code_bit_ramps, run_deck, write_spiceinit  # noqa: E402
from model.params import ZQ_BITS, ZQ_CODES  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "dqsdly_quiet_tb.sp")
ZQ_TEMPLATE = os.path.join(ROOT, "benches", "dqsdly_quiet_zq.sp")
END_MARK = "DQSDLY_QUIET_DONE"
FLOP = "DFFHQNx1_ASAP7_75t_L"
FLOPS_A_PHASE = 8
FIGURES = ("quiet_dly_err_ps", "quiet_width_err_ps", "quiet_swing_pct", "quiet_glitch_mv",
           "quiet_runs_pulse_diff", "quiet_runs_first_dly_diff_ps")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^(quiet_\w+) = ({_NUMBER})\s*$", re.M)


def fail(message):
    print(f"dqsdly_quiet: error: {message}", file=sys.stderr)
    sys.exit(1)


def with_corner(template, source, header, netlist, cells=""):
    """A deck from a template: its title, the corner's header and cells, the extra cells, and the
    template's body with the project's includes as absolute paths and the end mark."""
    title, _, body = template.partition("\n")

    def absolute(match):
        path = os.path.join(ROOT, match.group(1))
        if not os.path.isfile(path):
            raise BenchError(f"{source}: missing include {match.group(1)}")
        return f".include {path}"

    body = re.sub(r"(?m)^\.include\s+(\S+)\s*$", absolute, body)
    body, marks = re.subn(r"(?m)^\.endc\s*$", f"echo {END_MARK}\n.endc", body, count=1)
    if not marks:
        raise BenchError(f"{source} has no .endc")
    return "\n".join([title, f".include {header}", f".include {netlist}", "", cells, body])


def zq_deck(template, header, netlist):
    """The replica sweep that picks the pull-up code."""
    bits = code_bit_ramps([f"cz{k}" for k in range(ZQ_BITS)], "code", ZQ_CODES)
    return with_corner(template.replace("@CODE_BITS@", bits), ZQ_TEMPLATE, header, netlist)


def zq_code(log):
    """The pull-up code and its resistance, as the replica sweep printed them."""
    found = dict(_PRINTED.findall(log))
    try:
        code, ohm = float(found["quiet_zpu_code"]), float(found["quiet_rtt_ohm"])
    except KeyError:
        raise BenchError("the replica sweep printed no quiet_zpu_code or quiet_rtt_ohm") from None
    if code != int(code) or not 0 <= code < ZQ_CODES:
        raise BenchError(f"the replica sweep found no pull-up code (quiet_zpu_code = {code:g})")
    return int(code), ohm


def deck(template, header, netlist_text, netlist, code):
    """The bench deck: the template with the corner's header and cells, the flop times 8 and the
    pull-up code."""
    try:
        flop_x8, flop_text = multiplied(netlist_text, FLOP, FLOPS_A_PHASE)
    except KitCellError as e:
        raise BenchError(f"{netlist}: {e}") from None
    if f" {flop_x8}" not in template:
        raise BenchError(f"{TEMPLATE} instantiates no {flop_x8}")
    template, found = re.subn(r"(?m)^\.param zpu_code=-1$", f".param zpu_code={code}", template)
    if found != 1:
        raise BenchError(f"{TEMPLATE} needs exactly one line '.param zpu_code=-1'")
    return with_corner(template, TEMPLATE, header, netlist, flop_text)


def figures(log):
    """Every quiet_* figure the deck echoed, and a refusal when one of the rows' figures is missing
    or printed twice."""
    found = {}
    for name, value in _PRINTED.findall(log):
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--out", help="development run: this folder instead of $SIGNOFF_DIR")
    args = p.parse_args(argv)
    work = args.out or os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        fail("$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR must be set: run this through "
             "`signoff sim signoff/coolant_dq.toml dqsdly_quiet`")
    for path in (header, netlist, TEMPLATE, ZQ_TEMPLATE):
        if not os.path.isfile(path):
            fail(f"missing file {path}")
    os.makedirs(work, exist_ok=True)
    with open(TEMPLATE) as f:
        template = f.read()
    with open(ZQ_TEMPLATE) as f:
        zq_template = f.read()
    with open(netlist) as f:
        netlist_text = f.read()
    write_spiceinit(work)
    try:
        log, cpu_zq = run_deck(work, "zq", zq_deck(zq_template, header, netlist), END_MARK)
        code, ohm = zq_code(log)
        print(f"quiet_zpu_code = {code}")
        print(f"quiet_rtt_ohm = {ohm:.12g}")
        text = deck(template, header, netlist_text, netlist, code)
        log, cpu = run_deck(work, "dqsdly_quiet", text, END_MARK)
        found = figures(log)
    except BenchError as e:
        fail(str(e))
    for name, value in found.items():
        print(f"{name} = {value:.12g}")
    print(f"quiet_cpu_zq_s = {cpu_zq:.1f}")
    print(f"quiet_cpu_s = {cpu_zq + cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
