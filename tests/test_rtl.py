import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
LOGIC_BENCH = os.path.join(ROOT, "benches", "logic.py")


def rtl_sources():
    files = sorted(f for f in os.listdir(RTL) if f.endswith(".sv"))
    files.remove("dq_pkg.sv")
    return [os.path.join(RTL, f) for f in ["dq_pkg.sv"] + files]


def synthesis_problems(sources, top, folder):
    """Synthesise in Yosys through read_slang; every latch, multiple driver, warning or error."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the synthesis check cannot run")
    log = folder / "synth.log"
    script = f"read_slang {' '.join(map(str, sources))}; synth -top {top}; check -assert; stat"
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True,
                       text=True, timeout=600)
    text = log.read_text() if log.exists() else ""
    problems = []
    if r.returncode != 0:
        problems.append(f"yosys exit {r.returncode}: {(r.stderr or text)[-2000:]}")
    # ABC's notes on combinational networks are not design warnings.
    problems += [ln for ln in text.splitlines()
                 if not ln.startswith("ABC:") and re.search(r"(^|: )warning:", ln, re.I)]
    problems += re.findall(r"^Latch inferred.*$|\$_DLATCH\w*|^.*multiple conflicting drivers.*$",
                           text, re.M)
    if r.returncode == 0 and not re.search(rf"=== {top} ===", text):
        problems.append(f"no statistics for {top}")
    return problems


def test_logic_synthesises_without_latch_or_multiple_driver(tmp_path):
    assert synthesis_problems(rtl_sources(), "dq_ctrl", tmp_path) == []


@pytest.mark.parametrize("body", [
    "always_latch if (en) q = a;",
    "always_comb begin if (en) q = a; end",
    "assign q = a; assign q = en;",
])
def test_the_synthesis_check_catches_a_latch_and_two_drivers(tmp_path, body):
    source = tmp_path / "bad.sv"
    source.write_text(f"module bad (input logic en, input logic a, output logic q);\n  {body}\n"
                      "endmodule\n")
    assert synthesis_problems([source], "bad", tmp_path) != []


def run_bench(tmp_path, params):
    out = tmp_path / "run"
    return subprocess.run([sys.executable, LOGIC_BENCH, "--params", str(params), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_bench_refuses_a_missing_parameter_file(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    r = run_bench(tmp_path, params)
    assert r.returncode != 0
    assert "missing model parameter file" in r.stderr and "tt.json" in r.stderr
    assert "failures =" not in r.stdout


def test_bench_refuses_a_garbled_parameter_file(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    for corner in ("tt", "ss", "ff"):
        (params / f"{corner}.json").write_text('{"schema": 1, "corner": ')
    r = run_bench(tmp_path, params)
    assert r.returncode != 0
    assert "bad model parameter file" in r.stderr and "tt.json" in r.stderr
