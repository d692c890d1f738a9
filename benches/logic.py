#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic")
CORNERS = ("tt", "ss", "ff")
RESET_TIMEOUT_S = 120
CASES_TIMEOUT_S = 2400   # the cases took 468 CPU-s on the slower machine of 2026-12-21


def fail(message):
    print(f"logic: error: {message}", file=sys.stderr)
    sys.exit(1)


def rtl_sources():
    """The package first, then every other part of the logic."""
    rtl = os.path.join(ROOT, "rtl")
    files = sorted(f for f in os.listdir(rtl) if f.endswith(".sv"))
    if "dq_pkg.sv" not in files or "dq_ctrl.sv" not in files:
        fail(f"{rtl}: dq_pkg.sv or dq_ctrl.sv is missing")
    files.remove("dq_pkg.sv")
    return [os.path.join(rtl, f) for f in ["dq_pkg.sv"] + files]


def check_params(folder, corners=CORNERS):
    sys.path.insert(0, ROOT)
    try:
        from model.params import load_params
    except ImportError as e:
        fail(f"the model package cannot be imported: {e}")
    for corner in corners:
        path = os.path.join(folder, f"{corner}.json")
        if not os.path.isfile(path):
            fail(f"missing model parameter file {path}")
        try:
            load_params(path)
        except ValueError as e:
            fail(f"bad model parameter file: {e}")


def reset_test(work, sources):
    """Compile and run tb_reset.sv; returns the number of output bits left X or Z."""
    image = os.path.join(work, "reset.vvp")
    log = os.path.join(work, "reset.log")
    tb = os.path.join(BENCH, "tb_reset.sv")
    with open(log, "w") as f:
        build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "tb_reset", *sources, tb],
                               stdout=f, stderr=subprocess.STDOUT, timeout=RESET_TIMEOUT_S)
        if build.returncode != 0:
            fail(f"iverilog failed on the reset test (see {log})")
        run = subprocess.run(["vvp", "-n", image], stdout=f, stderr=subprocess.STDOUT,
                             timeout=RESET_TIMEOUT_S)
    text = open(log).read()
    found = re.findall(r"^reset_unknown_bits = (\d+)$", text, re.M)
    if run.returncode != 0 or len(found) != 1:
        fail(f"the reset test did not finish with one result (exit {run.returncode}, see {log})")
    return int(found[0])


# The model bench's calibration, resume and half-rate training steps are cases of their own,
# outside the logic bench's list (its rate and idle cases resume and train at half rate too).
BENCH_CASES = r"^(?!.*\.(calibrate|resume|train_half)_)"
RESUME_FIGURES = ("resume_ns", "resume_code_changes", "resume_trainings", "resume_prbs_errors",
                  "resume_prbs_bits")


def cocotb_cases(work, sources, params_dir, only):
    """Run the cocotb cases; returns (case names, failing case names)."""
    from cocotb_tools.runner import get_runner

    build_dir = os.path.join(work, "sim_build")
    results = os.path.join(work, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    # The runner hands this process's sys.path to the simulator's Python.
    for folder in (ROOT, BENCH):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    bench = [os.path.join(BENCH, name) for name in ("strobe_gate.sv", "tb_top.sv")]
    runner.build(sources=[*sources, *bench], hdl_toplevel="tb_top",
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(work, "build.log"))
    env = {"LOGIC_ROOT": ROOT, "LOGIC_PARAMS_DIR": params_dir, "LOGIC_OUT": work}
    try:
        runner.test(hdl_toplevel="tb_top", test_module="logic_cases", build_dir=build_dir,
                    test_dir=work, extra_env=env, results_xml=results,
                    testcase=only or None, test_filter=None if only else BENCH_CASES,
                    log_file=os.path.join(work, "cases.log"))
    except SystemExit as e:
        fail(f"the cocotb run stopped (exit {e.code}); see {os.path.join(work, 'cases.log')}")
    if not os.path.isfile(results):
        fail(f"the cocotb run left no results file; see {os.path.join(work, 'cases.log')}")
    names, failed = [], []
    for case in ET.parse(results).getroot().iter("testcase"):
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        fail("the cocotb run reported no case")
    return names, failed


def train_only(work, sources, params_dir, corner, step):
    """One corner's training case, its ZQ and PVT steps alone, or its training at 8.0 and then
    4.0 Gb/s; prints the outcome and codes (the half-rate ones for the last)."""
    codes_file = os.path.join(work, f"codes_{corner}.json")
    if os.path.exists(codes_file):
        os.remove(codes_file)
    names, failed = cocotb_cases(work, sources, params_dir, [f"{step}_{corner}"])
    if not os.path.isfile(codes_file):
        fail(f"the {step} case at {corner} wrote no codes (see {os.path.join(work, 'cases.log')})")
    with open(codes_file) as f:
        codes = json.load(f)
    print(f"{step}_failures = {len(failed)}")
    for key in ("zpu", "zpd") + (("vref", "dqsdly") if step != "calibrate" else ()):
        print(f"{key} = {codes[key]}")
    for key in ("vgn", "vgp"):
        print(f"{key} = {''.join(str(b) for b in codes[key])}")


def resume_only(work, sources, params_dir, corner):
    """One corner's resume case: training, idle and the resume; prints its figures."""
    figures_file = os.path.join(work, f"resume_{corner}.json")
    if os.path.exists(figures_file):
        os.remove(figures_file)
    names, failed = cocotb_cases(work, sources, params_dir, [f"resume_{corner}"])
    print(f"resume_failures = {len(failed)}")
    if not os.path.isfile(figures_file):
        return
    with open(figures_file) as f:
        figures = json.load(f)
    for key in RESUME_FIGURES:
        if key not in figures:
            fail(f"the resume case at {corner} wrote no {key} (see {figures_file})")
        print(f"{key} = {figures[key]}")


def main():
    # Exits non-zero only when the bench cannot run; a failing case is a figure.
    p = argparse.ArgumentParser(description="reset test and cocotb cases of dq_ctrl on the model")
    p.add_argument("--params", default=os.path.join(ROOT, "model", "params"),
                   help="folder of the model parameter files tt.json, ss.json and ff.json")
    p.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                   help="run folder (default $SIGNOFF_DIR); the training traces are written here")
    p.add_argument("--cases", default="", help="comma list of cases to run (default: all)")
    p.add_argument("--train", choices=CORNERS,
                   help="the model bench's logic step: only this corner's training case, on its "
                        "parameter file alone, then the trained codes as figures")
    p.add_argument("--calibrate", choices=CORNERS,
                   help="the model bench's first logic step: only the ZQ and PVT steps of this "
                        "corner's training, then their codes as figures")
    p.add_argument("--resume", choices=CORNERS,
                   help="the model bench's resume step: this corner's training, idle and resume, "
                        "then the resume figures")
    p.add_argument("--train-half", choices=CORNERS,
                   help="the model bench's half-rate step: this corner's training at 8.0 Gb/s, "
                        "then at 4.0 Gb/s, then the half-rate codes as figures")
    args = p.parse_args()
    steps = [s for s in ("train", "calibrate", "resume", "train_half") if getattr(args, s)]
    if len(steps) > 1:
        fail("--train, --calibrate, --resume and --train-half are separate steps: give one")
    if not args.out:
        fail("no run folder: give --out or set $SIGNOFF_DIR")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    corner = args.train or args.calibrate or args.resume or args.train_half
    check_params(os.path.abspath(args.params), [corner] if corner else CORNERS)
    work = os.path.abspath(args.out)
    os.makedirs(work, exist_ok=True)
    sources = rtl_sources()
    if args.resume:
        resume_only(work, sources, os.path.abspath(args.params), corner)
        return
    if corner:
        train_only(work, sources, os.path.abspath(args.params), corner, steps[0])
        return

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    unknown = reset_test(work, sources)
    only = [c for c in args.cases.split(",") if c]
    names, failed = cocotb_cases(work, sources, os.path.abspath(args.params), only)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name in names:
        print(f"case {name}: {'FAIL' if name in failed else 'pass'}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(names)}")
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")


if __name__ == "__main__":
    main()
