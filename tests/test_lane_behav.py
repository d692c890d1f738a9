"""The lane bench's own test: benches/lane.py on the behavioural stand-ins of benches/behav/.

The stand-ins are ideal enough that the lane must carry PRBS7 without an error, so this checks the
bench script itself (deck writing, the run, the end-of-analysis check, the bit comparison, the
measurements it calls) apart from the transistor blocks. It runs ngspice directly, with a header
written here that defines only the corner parameters (the stand-ins and the pad need no device
models), so it takes seconds instead of the transistor lane's minutes.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE = os.path.join(ROOT, "benches", "lane.py")


def run_lane(tmp_path, *extra):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the lane bench cannot run")
    header = tmp_path / "header.spice"
    header.write_text("* behavioural lane test: corner parameters only\n"
                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n"
                      ".param wload=1.5e-16\n.param sigvt1=0.03\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=os.path.join(ROOT, "blocks", "pad.sp"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="behav")
    codes = os.path.join(ROOT, "tests", "cases", "lane", "codes_behav.json")
    params = os.path.join(ROOT, "model", "params", "tt.json")
    return subprocess.run([sys.executable, LANE, "--behav", "all", "--codes", codes, "--params", params,
                           *extra], env=env,
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_behavioural_lane_carries_prbs7(tmp_path):
    r = run_lane(tmp_path, "--bits", "127")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["prbs_bits"] >= 127
    assert f["prbs_errors"] == 0
    assert f["burst_unsampled"] == 0 and f["burst_first_sampled"] == 0
    assert f["burst_bits"] == 16 + 127 and f["prbs_bits"] == f["burst_bits"]
    # the stand-ins' strobe path is under 1 UI past the pad, and their gate swallows nothing
    assert f["strobe_bit_shift"] == 1 and f["strobe_bit_shift_spread"] == 0
    assert f["strobe_edges_swallowed"] == 0
    assert f["eye_height_mv"] > 70 and f["eye_width_ui"] > 0.5
    assert 45 < f["duty_pct"] < 55
    assert f["energy_pj_bit"] > 0
    assert (tmp_path / "eye.png").stat().st_size > 0
    deck = (tmp_path / "lane.sp").read_text()
    assert "PRBS7 at 8.0 Gb/s" in deck and "* 2 GHz quadrature clocks" in deck
    assert "xdly dqs_cmos en lo " in deck
    # dqsdly's code lines rise after the operating point, before the gate's enable
    assert "Vdly dlyhi 0 pwl(0 0 2.0000e-10 0 2.2000e-10 {vdd})" in deck


def test_behavioural_lane_at_half_rate(tmp_path):
    r = run_lane(tmp_path, "--half", "--bits", "127", "--plot", "eye_half.png")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["prbs_errors"] == 0 and f["prbs_bits"] == 16 + 127
    assert f["strobe_edges_swallowed"] == 0
    assert f["eye_width_ui"] > 0.5 and f["eye_height_mv"] > 70
    # the model comparison belongs to the 8.0 Gb/s lane
    assert "model_eye_err_pct" not in f
    deck = (tmp_path / "lane.sp").read_text()
    assert "PRBS7 at 4.0 Gb/s" in deck and "* 1 GHz quadrature clocks" in deck
    assert "xdly dqs_cmos en hi " in deck
    # 1 GHz clocks: 500 ps high in a 1 ns period; bits 250 ps apart on the strobe
    assert "pulse(0 {vdd} 1.0000e-10 2.0e-11 2.0e-11 4.8000e-10 1.0000e-09)" in deck
    assert (tmp_path / "eye_half.png").stat().st_size > 0


def test_lane_refuses_too_few_bits(tmp_path):
    r = run_lane(tmp_path, "--bits", "100")
    assert r.returncode != 0
    assert "at least 127" in r.stderr


def test_lane_refuses_unknown_block(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=0.7\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(header),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7")
    r = subprocess.run([sys.executable, LANE, "--behav", "nosuchblock"], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "unknown block" in r.stderr


def test_lane_needs_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, LANE], env=env, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER" in r.stderr
