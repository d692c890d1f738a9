import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "drift")
sys.path.insert(0, ROOT)
from benches import strobe_drift as bench  # noqa: E402
from benches.spice_run import BenchError  # noqa: E402

spec = importlib.util.spec_from_file_location("strobe_drift", os.path.join(ROOT, "scripts", "strobe_drift.py"))
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


# CORNERS AND POINTS

def test_points_of_the_locked_corners():
    table = drift.corners(drift.LIMITS.read_text())
    ss = drift.points("ss", table["ss"])
    assert list(ss)[:5] == ["ss_t0", "ss_t25", "ss_t55", "ss_t85", "ss"]
    assert ss["ss"] == (0.665, 105.0)
    assert ss["ss_vm35"] == (0.63, 105.0) and ss["ss_vp10"] == (0.675, 105.0)
    assert len(ss) == len(drift.TEMPS) + len(drift.SUPPLY_STEPS) - 1
    assert drift.points("ff", table["ff"])["ff"] == (0.735, 0.0)


def test_corner_off_the_sweep_refused():
    text = drift.LIMITS.read_text().replace("temp = 105", "temp = 110", 1)
    with pytest.raises(drift.Refused, match="not among the swept"):
        drift.corners(text)


# TRAINED CODES AND MARGINS

def test_values_from_a_run_folder():
    run = os.path.join(CASES, "run")
    got = drift.trained_values(["tt", "ss"], run, None, None, None)
    assert (got["tt"]["code"], got["tt"]["zpu"], got["tt"]["margin_ps"]) == (32, 26, 37.2075)
    assert (got["ss"]["code"], got["ss"]["zpu"], got["ss"]["margin_ps"]) == (29, 57, 23.5915)


def test_lane_without_a_margin_refused_unless_given():
    run = os.path.join(CASES, "run")
    with pytest.raises(drift.Refused, match="no margin_ps"):
        drift.trained_values(["ff"], run, None, None, None)
    got = drift.trained_values(["ff"], run, None, "ff=40", None)
    assert (got["ff"]["code"], got["ff"]["margin_ps"]) == (116, 40.0)


def test_command_line_first():
    run = os.path.join(CASES, "run")
    got = drift.trained_values(["tt"], run, "tt=33", None, None)
    assert got["tt"]["code"] == 33 and got["tt"]["margin_ps"] == 37.2075
    alone = drift.trained_values(["ss"], None, "ss=30", "ss=24.0", "ss=57")
    assert alone["ss"]["source"] == "command line"
    with pytest.raises(drift.Refused, match="no zpu given and no --run"):
        drift.trained_values(["ss"], None, "ss=30", "ss=24.0", None)


@pytest.mark.parametrize("name, message", [("twice.log", "printed twice"),
                                           ("garbled.log", "not a number"),
                                           ("fraction.log", "not a code"),
                                           ("nan.log", "is nan")])
def test_bad_lane_logs_refused(name, message):
    with open(os.path.join(CASES, "bad", name)) as f:
        text = f.read()
    with pytest.raises(drift.Refused, match=message):
        drift.lane_values(text, name)


@pytest.mark.parametrize("text, message", [("xx=3", "CORNER=VALUE"), ("tt", "CORNER=VALUE"),
                                           ("tt=1,tt=2", "given twice"), ("tt=abc", "not a number")])
def test_bad_options_refused(text, message):
    with pytest.raises(drift.Refused, match=message):
        drift.given_values(text, "--code", int)


def test_out_of_range_values_refused():
    with pytest.raises(drift.Refused, match="not from 0 to 255"):
        drift.trained_values(["tt"], None, "tt=256", "tt=30", "tt=26")
    with pytest.raises(drift.Refused, match="not positive"):
        drift.trained_values(["tt"], None, "tt=32", "tt=-1", "tt=26")


# ARITHMETIC

def test_slopes_and_steps():
    # -0.2 ps/C up to 55 C, then -0.4 ps/C; the corner at 105 C and 11 ps of budget
    x = [0, 25, 55, 85, 105]
    y = [20.0, 15.0, 9.0, -3.0, -11.0]
    assert drift.slopes(x, y, 105) == pytest.approx((-0.4, -0.4))
    assert drift.slopes(x, y, 25) == pytest.approx((-11 / 55, -0.4))
    # from -11 ps: -3 at 85 C (8 ps), 9 at 55 C (20 ps); 11 ps is reached at 85 - 3/12 * 30 = 77.5 C
    assert drift.steps(x, y, 105, 11.0) == pytest.approx((27.5, None))
    # from 15 ps at 25 C: 20 at 0 C is only 5 ps, so cooler is never reached; hotter, 4 ps at 55 C
    # (6 ps), -3 at 85 C (18 ps): 11 ps at 55 + 5/12 * 30 = 67.5 C
    down, up = drift.steps(x, y, 25, 11.0)
    assert down is None and up == pytest.approx(42.5)
    assert drift.step_text((down, up), x, 25, "C") == "beyond -25 / +42.5 C"
    assert drift.step_text((27.5, None), x, 105, "C") == "-27.5 C"


def test_step_on_a_turning_curve():
    # the curve turns back: the budget is met on the far side, where |y - y0| first reaches it
    x = [-20, -10, 0, 10, 20]
    y = [0.0, 3.0, 0.0, -6.0, -12.0]
    assert drift.steps(x, y, 0, 3.0) == pytest.approx((10.0, 5.0))


def test_analyse_one_corner():
    entry = {"vdd": 0.665, "temp": 105}
    sweep = drift.points("ss", entry)
    figures = {"_points": sweep}
    for point, (vdd, temp) in sweep.items():
        dly = 500 + 0.3 * (temp - 105) - 0.9 * (vdd - 0.665) * 1000
        figures[point] = {"dly_r_ps": dly, "dly_f_ps": dly + 1}
    result = drift.analyse(entry, {"margin_ps": 24.0}, figures)
    r = result["clk_r"]
    assert r["delay_ps"] == pytest.approx(500)
    assert r["ps_per_c"] == pytest.approx(0.3) and r["ps_per_mv"] == pytest.approx(-0.9)
    assert r["temp_steps_c"] == pytest.approx((40.0, None))
    down, up = r["supply_steps_mv_half"]
    assert down == pytest.approx(12 / 0.9) and up == pytest.approx(12 / 0.9)
    assert result["clk_f"]["delay_ps"] == pytest.approx(501)


def test_run_figures_refuse_garbled_numbers():
    assert drift.run_figures("dly_r_ps = 331.6\nnoise\n", "log") == {"dly_r_ps": 331.6}
    with pytest.raises(drift.Refused, match="not a number"):
        drift.run_figures("dly_r_ps = 33x\n", "log")


# THE BENCH'S MEASUREMENT

def strobe_waveforms(d_r, d_f, swallowed=1):
    """RX pad and clocks of the bench's source timing: a mark, clk_r d_r after each RX rising edge
    and clk_f d_f after each falling one, the first pulses swallowed by the gate."""
    t = np.arange(0, 4e-9, 0.5e-12)
    rx = np.full(t.size, -0.2)
    clk_r = np.zeros(t.size)
    clk_f = np.zeros(t.size)
    pulses = [m for m in range(14) if m != bench.GAP]
    for n, m in enumerate(pulses):
        start = bench.T_FIRST + 0.15e-9 + m * bench.TDQS
        rx[(t >= start) & (t < start + bench.UI)] = 0.2
        if n >= swallowed:
            clk_r[(t >= start + d_r) & (t < start + d_r + bench.UI)] = 0.7
            clk_f[(t >= start + bench.UI + d_f) & (t < start + 2 * bench.UI + d_f)] = 0.7
    return t, rx, clk_r, clk_f


def test_delays_of_a_known_strobe():
    t, rx, clk_r, clk_f = strobe_waveforms(520e-12, 522e-12)
    rise, fall = bench.delays(t, rx, clk_r, clk_f, 0.7)
    assert rise.size == bench.MEASURED
    assert rise == pytest.approx(520e-12, abs=0.6e-12)
    assert fall == pytest.approx(522e-12, abs=0.6e-12)
    out = bench.figures(rise, fall)
    assert out["dly_r_ps"] == pytest.approx(520, abs=0.6)


def test_strobe_without_a_mark_refused():
    t, rx, clk_r, clk_f = strobe_waveforms(330e-12, 330e-12)
    filled = bench.T_FIRST + 0.15e-9 + bench.GAP * bench.TDQS
    rx[(t >= filled) & (t < filled + bench.UI)] = 0.2
    with pytest.raises(BenchError, match="0 marks"):
        bench.delays(t, rx, clk_r, clk_f, 0.7)


def test_unsettled_pulses_refused():
    with pytest.raises(BenchError, match="not settled"):
        bench.figures(np.array([330e-12, 331e-12, 332e-12]), np.array([330e-12] * 3))


def test_bench_arguments_refused():
    with pytest.raises(SystemExit):
        bench.main(["--code", "256", "--zpu", "26"])
    with pytest.raises(SystemExit):
        bench.main(["--code", "32"])


def test_missing_run_folder_refused():
    with pytest.raises(drift.Refused, match="is not there"):
        drift.trained_values(["tt"], os.path.join(CASES, "nowhere"), None, None, None)


def test_runs_at_another_code_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "ROOT", tmp_path)
    monkeypatch.setattr(drift, "OUT", tmp_path / "drift")
    entry = {"vdd": 0.665, "temp": 105}
    for point in drift.points("ss", entry):
        folder = tmp_path / "drift" / "ss" / "spec" / "strobe_ss" / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("dly_r_ps = 493.7\ndly_f_ps = 491.8\ncode = 29\n")
    figures = drift.run_corner(None, "ss", entry, 29, 1, simulate=False)
    assert figures["ss"]["dly_r_ps"] == 493.7
    with pytest.raises(drift.Refused, match="run at code 29, not 30"):
        drift.run_corner(None, "ss", entry, 30, 1, simulate=False)
    (tmp_path / "drift" / "ss" / "spec" / "strobe_ss" / "ss_t0" / "command.log").unlink()
    with pytest.raises(drift.Refused, match="ss_t0 \\(no log"):
        drift.run_corner(None, "ss", entry, 29, 1, simulate=False)
