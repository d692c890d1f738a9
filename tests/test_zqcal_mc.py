import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "zqcal_mc.py")

_spec = importlib.util.spec_from_file_location("zqcal_mc", BENCH)
zq = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(zq)

NETLIST = """* cells
.subckt drvleg gp gn pad vdd vss
Nnb_c nd vdd snb vss nmos_lvt l=20n nfin=45
.ends drvleg
.subckt zqcal zq sel swap clk en cmp crossn cmpn vdd vss
Nxs1 inp swapb sense vss nmos_lvt l=20n nfin=8    $ straight
Npa pan inp tail1 vss nmos_lvt l=20n nfin=512     $ input pair
Npb pap cmpn tail1 vss nmos_lvt
+ l=20n nfin=512
Nl5 oa ob vdd vdd pmos_lvt l=20n nfin=2
Rla vdd pan {14k*rscale}
.ends zqcal
"""
FOUR = ("Nxs1", "Npa", "Npb", "Nl5")


# ---- CORNER AND NETLIST

def test_corner_param():
    header = "* ss\n.include models\n.param vdd=0.665\n.param sigvt1=0.03\n"
    assert zq.corner_param(header, "sigvt1") == 0.03
    assert zq.corner_param(header, "vdd") == 0.665


@pytest.mark.parametrize("header, words", [
    ("* tt\n.param vdd=0.7\n", "no .param sigvt1"),
    ("* tt\n.param sigvt1=3O m\n", "no .param sigvt1"),
    ("* tt\n.param sigvt1=3Om\n", "not a number"),
    ("* tt\n.param sigvt1=0.03\n.param sigvt1=0.02\n", "2 times"),
    ("* tt\n.param sigvt1=-0.03\n", "not a positive number"),
])
def test_corner_param_refused(header, words):
    with pytest.raises(zq.BenchError, match=words):
        zq.corner_param(header, "sigvt1")


def test_device_fins():
    fins = zq.device_fins(zq.subckt_body(NETLIST, "zqcal"), FOUR)
    assert fins == {"Nxs1": 8, "Npa": 512, "Npb": 512, "Nl5": 2}


@pytest.mark.parametrize("netlist, words", [
    (NETLIST.replace("Nl5 oa", "Nl6 oa"), "no device Nl5"),
    (NETLIST.replace("nfin=2\n", "nfin=two\n"), "nfin is not a number"),
    (NETLIST.replace("nfin=2\n", "nfin=2.5\n"), "not a whole number"),
    (NETLIST.replace("nfin=2\n", "\n"), "no single nfin"),
    (NETLIST.replace("nfin=2\n", "nfin=2 m=2\n"), "multiplier"),
    (NETLIST.replace(".subckt zqcal", ".subckt zqcal_old"), "no .subckt zqcal"),
    (NETLIST.replace(".ends zqcal", ""), "has no .ends"),
])
def test_device_fins_refused(netlist, words):
    with pytest.raises(zq.BenchError, match=words):
        zq.device_fins(zq.subckt_body(netlist, "zqcal"), FOUR)


def test_every_comparator_device_is_in_the_block():
    with open(os.path.join(ROOT, "blocks", "zqcal.sp")) as f:
        fins = zq.device_fins(zq.subckt_body(f.read(), "zqcal"), zq.COMPARATOR)
    assert len(fins) == len(zq.COMPARATOR) == len(set(zq.COMPARATOR))


# ---- DRAWS

def test_draws_fixed_and_scaled_by_fins():
    fins = {"Npa": 512, "Nl5": 2}
    assert zq.draw_delvtrand(7, fins, 0.03) == zq.draw_delvtrand(7, fins, 0.03)
    assert zq.draw_delvtrand(7, fins, 0.03) != zq.draw_delvtrand(8, fins, 0.03)
    draws = [zq.draw_delvtrand(seed, fins, 0.03) for seed in range(4000)]
    for device, n in fins.items():
        x = np.array([d[device] for d in draws])
        assert np.std(x) == pytest.approx(0.03 / math.sqrt(n), rel=0.05)
        assert abs(np.mean(x)) < 0.1 * 0.03 / math.sqrt(n)


# ---- PREAMP NULL

def test_dc_null_known_answer():
    x = np.arange(-16, 17) * 1e-3
    y = -21.6 * (x - 3.3e-3)
    assert zq.dc_null(x, y) == pytest.approx(3.3e-3, abs=1e-9)
    assert zq.dc_null(x, np.tanh(-10 * (x + 2e-3))) == pytest.approx(-2e-3, abs=1e-4)


@pytest.mark.parametrize("y, words", [
    (lambda x: 21.6 * (x - 3.3e-3), "does not fall once"),
    (lambda x: -21.6 * (x - 0.05), "does not cross zero"),
    (lambda x: np.cos(400 * x), "does not fall once"),
    (lambda x: np.where(x > 0, np.nan, 1.0), "NaN or inf"),
])
def test_dc_null_refused(y, words):
    x = np.arange(-16, 17) * 1e-3
    with pytest.raises(zq.BenchError, match=words):
        zq.dc_null(x, y(x))


# ---- DECISIONS AND SEARCH

def test_trip_point():
    offset, width = zq.trip_point([(1e-3, 0), (3e-3, 1), (2e-3, 1), (-4e-3, 0)])
    assert offset == pytest.approx(1.5e-3) and width == pytest.approx(1e-3)


@pytest.mark.parametrize("decisions, words", [
    ([], "no decisions"),
    ([(1e-3, 1), (2e-3, 1)], "all 1"),
    ([(1e-3, 0), (2e-3, 0)], "all 0"),
    ([(1e-3, 1), (2e-3, 0)], "not monotonic"),
    ([(1e-3, 0), (2e-3, 2)], "neither 0 nor 1"),
])
def test_trip_point_refused(decisions, words):
    with pytest.raises(zq.BenchError, match=words):
        zq.trip_point(decisions)


def comparator(offset, center=-0.96e-3):
    """Decisions of an ideal comparator: the source sets cmpn above crossn, and inp sits `center`
    above crossn, so the input difference is center - source."""
    def decide(values):
        return [(center - v, 1 if center - v > offset else 0) for v in values]
    return decide


@pytest.mark.parametrize("offset", [3.3e-3, -3.3e-3, 0.1e-3, 9.7e-3])
def test_search_known_offset(offset):
    center = -0.96e-3
    points = zq.search(comparator(offset, center), guess=center - 0.4e-3)
    found, width = zq.trip_point(points)
    assert width <= zq.RESOLUTION_V * 1.001
    assert found == pytest.approx(offset, abs=zq.RESOLUTION_V / 2 + 1e-12)
    assert len(points) <= 2 + zq.MAX_WIDEN + 8


def test_search_gives_up_by_count():
    with pytest.raises(zq.BenchError, match="no trip within"):
        zq.search(lambda values: [(-v, 1) for v in values], guess=0.0)


# ---- STATISTICS

def test_statistics_known_answer():
    unit = np.array([-1.5, -1.0, -0.5, 0.0, 0.0, 0.0, 0.0, 0.5, 1.0, 1.5])
    unit = unit / np.std(unit, ddof=1)
    offsets = 1e-3 * (0.4 + 2.0 * unit)
    f = zq.statistics(offsets, nominal=0.1e-3)
    assert f["offset_sigma_mv"] == pytest.approx(2.0)
    assert f["offset_3sigma_mv"] == pytest.approx(6.0)
    assert f["offset_mean_mv"] == pytest.approx(0.4)
    assert f["offset_count"] == 10
    assert f["offset_worst_index"] == 9
    assert f["offset_worst_mv"] == pytest.approx(1e3 * offsets[9])


@pytest.mark.parametrize("offsets, words", [
    ([1e-3] * 9, "9 samples"),
    ([1e-3] * 9 + [float("nan")], "NaN or inf"),
])
def test_statistics_refused(offsets, words):
    with pytest.raises(zq.BenchError, match=words):
        zq.statistics(offsets, 0.0)


# ---- LOGS

def decision_line(k, vin_mv, oa, ob, q, qb, tend="2E-10"):
    return f"decision {k} -1.2 {vin_mv} {tend} {oa} {ob} {q} {qb}"


def test_read_decisions():
    text = "\n".join(["Circuit: zqcal_mc", decision_line(0, "1.24787", 0.0001, 0.664, 0.664, 5e-5),
                      "No. of Data Rows : 139", decision_line(1, "-0.75", 0.664, 1e-4, 5e-5, 0.664),
                      zq.END_MARK])
    assert zq.read_decisions(text, 2, 0.665) == [(pytest.approx(1.24787e-3), 1),
                                                 (pytest.approx(-0.75e-3), 0)]


@pytest.mark.parametrize("lines, words", [
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5)], "holds 1 decisions"),
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5), decision_line(0, "1.1", 0.0001, 0.664, 0.664, 5e-5)],
     "out of order"),
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5), "decision 1 -1.2 1,1 2.5E-10 0 0.6 0.6 0"],
     "unreadable line"),
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5), decision_line(1, "1.1", 0.3, 0.3, 0.664, 5e-5)],
     "unresolved"),
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5), decision_line(1, "1.1", 0.0001, 0.664, 5e-5, 0.664)],
     "unresolved"),
    ([decision_line(0, "1.2", 0.0001, 0.664, 0.664, 5e-5),
      decision_line(1, "1.1", 0.0001, 0.664, 0.664, 5e-5, tend="1.2E-10")], "ended at"),
])
def test_read_decisions_refused(lines, words):
    with pytest.raises(zq.BenchError, match=words):
        zq.read_decisions("\n".join(lines), 2, 0.665)


def test_read_null():
    text = "null 0 -16.96 300.1\nnull 1 -14.96 287.5\n"
    x, y = zq.read_null(text, 2)
    assert list(x) == pytest.approx([-16.96e-3, -14.96e-3]) and list(y) == pytest.approx([0.3001, 0.2875])
    with pytest.raises(zq.BenchError, match="out of order or missing"):
        zq.read_null(text, 3)
    with pytest.raises(zq.BenchError, match="unreadable"):
        zq.read_null(text + "null 2 -12.96 nan\n", 3)


def test_read_sense_and_op():
    assert zq.read_sense("sense_minus_vref_mv = -0.962\n") == pytest.approx(-0.962e-3)
    with pytest.raises(zq.BenchError, match="0 sense_minus_vref_mv"):
        zq.read_sense("sense = 1\n")
    op = "\n".join([f"xzq.n{k} = {k * 0.01:e}" for k in range(30)]
                   + ["vdd = 6.65e-01", "zpu3 = 0", "cmpn = 3.3e-01", "vdd#branch = -1.3e-03"])
    sets = zq.read_op(op).split("\n")
    assert len(sets) == 30 and sets[2] == ".nodeset v(xzq.n2)=0.02"
    with pytest.raises(zq.BenchError, match="node voltages"):
        zq.read_op("vdd = 0.7\n")


# ---- ENVIRONMENT

def run_bench(tmp_path, args, **env_changes):
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.param vdd=0.7\n.param sigvt1=0.03\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"))
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, BENCH, *args], env=env, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("args, changes, words", [
    ([], {"SIGNOFF_HEADER": None}, "$SIGNOFF_HEADER is not set"),
    ([], {"SIGNOFF_DIR": None}, "$SIGNOFF_DIR is not set"),
    ([], {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "cannot read"),
    ([], {}, "zqcal has no device Nxs2"),
    (["--samples", "12"], {}, "development runs"),
])
def test_bench_refuses(tmp_path, args, changes, words):
    done = run_bench(tmp_path, args, **changes)
    assert done.returncode != 0
    assert words in done.stderr
    assert "Traceback" not in done.stderr
    assert "offset_3sigma_mv" not in done.stdout
