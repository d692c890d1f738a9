import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "model.py")
CASES = os.path.join(ROOT, "tests", "cases", "model_bench")

# The bench file shares its name with the model package, so it is loaded under another name.
_spec = importlib.util.spec_from_file_location("model_bench", BENCH)
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)
sys.path.insert(0, os.path.join(ROOT, "tests"))
import model_cases  # noqa: E402
from model.zq import ZqPin  # noqa: E402

PS = 1e-12


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def run_bench(tmp_path, args, **env_changes):
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* test cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="25", SIGNOFF_RSCALE="1.0",
               SIGNOFF_CSCALE="1.0", SIGNOFF_DIR=str(tmp_path / "run"))
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, BENCH, *args], env=env, capture_output=True, text=True,
                          timeout=60)


# ---- ARGUMENTS AND ENVIRONMENT

@pytest.mark.parametrize("args, words", [
    (["--only", "dqs"], "development runs"),
    (["--codes", "25,26,100,100"], "development runs"),
    (["--out", "x", "--codes", "25,26,12,100"], "ZPU,ZPD,VGN,VGP"),
    (["--out", "x", "--codes", "25,26,100"], "ZPU,ZPD,VGN,VGP"),
    (["--out", "x", "--codes", "128,26,100,100"], "out of range"),
    (["--out", "x", "--only", "dqs,eye"], "unknown block run"),
    (["--out", "x", "--only", ","], "unknown block run"),
])
def test_bad_arguments(tmp_path, args, words):
    args = [str(tmp_path / a) if a == "x" else a for a in args]
    done = run_bench(tmp_path, args)
    assert done.returncode != 0
    assert words in done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_HEADER": None}, "$SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_DIR": None}, "$SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "0,7"}, "not a number"),
    ({"SIGNOFF_VDD": "nan"}, "not finite"),
    ({"SIGNOFF_VDD": "7"}, "not a supply"),
    ({"SIGNOFF_RSCALE": None}, "$SIGNOFF_RSCALE is not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "missing file"),
])
def test_bad_environment(tmp_path, changes, words):
    done = run_bench(tmp_path, [], **changes)
    assert done.returncode != 0
    assert words in done.stderr
    assert "Traceback" not in done.stderr


# ---- PRINTED FIGURES

def test_figures_of_a_block_bench():
    names = ("pu_trip_straight", "pu_trip_swapped", "pd_trip_straight", "pd_trip_swapped",
             "zq_offset_mv", "pd_against_pu_code")
    found = mb.read_figures(case_text("zqcal.log"), names, "case")
    assert found == {"pu_trip_straight": 23, "pu_trip_swapped": 28, "pd_trip_straight": 29,
                     "pd_trip_swapped": 24, "zq_offset_mv": 15, "pd_against_pu_code": 26}
    assert mb.integer_figure(found, "pu_trip_swapped", 0, 64, "case") == 28


@pytest.mark.parametrize("case, names, words", [
    ("twice.log", ("pcode", "ncode"), "printed twice"),
    ("garbled.log", ("pcode", "ncode"), "not a number"),
    ("nan.log", ("tcq_10mv_ps", "kick_fc"), "kick_fc is nan"),
    ("missing.log", ("pcode", "n_margin_pct"), "no figure n_margin_pct"),
])
def test_bad_figures(case, names, words):
    with pytest.raises(mb.BenchError, match=re.escape(words)):
        mb.read_figures(case_text(case), names, case)


def test_figure_not_an_integer():
    with pytest.raises(mb.BenchError, match="not an integer"):
        mb.integer_figure({"pcode": 1.5}, "pcode", 0, 3, "case")
    with pytest.raises(mb.BenchError, match="not an integer"):
        mb.integer_figure({"pu_trip_straight": 65.0}, "pu_trip_straight", 0, 64, "case")


def test_detector_code_ten_refused(tmp_path, monkeypatch):
    text = case_text("pvt_ten.log")
    monkeypatch.setattr(mb, "run_block_bench",
                        lambda runner, name, bench, names, **kw: mb.read_figures(text, names, bench))
    with pytest.raises(mb.BenchError, match="not a thermometer code"):
        mb.run_pvt(None)


def test_block_bench_stops_where_asked(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "x_tb.sp").write_text("x bench\n.control\ntran 1p 1n\necho \"a = 1\"\n"
                                   "* SECOND PART\ntran 1p 9n\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setattr(mb, "ROOT", str(tmp_path))

    class Runner:
        header, netlist = "h.spice", str(tmp_path / "cells.spice")

        def run(self, name, text):
            self.text = text
            return "a = 1\n"

    r = Runner()
    assert mb.run_block_bench(r, "x", "x_tb.sp", ("a",), stop_at="* SECOND PART") == {"a": 1.0}
    assert "9n" not in r.text and f"echo {mb.END_MARK}\n.endc" in r.text
    with pytest.raises(mb.BenchError, match="no line '\\* THIRD PART'"):
        mb.run_block_bench(r, "x", "x_tb.sp", ("a",), stop_at="* THIRD PART")


# ---- BLOCK BENCH DECKS THROUGH THE HEADER AND NETLIST

def test_block_bench_adapted(tmp_path):
    deck = tmp_path / "some_tb.sp"
    deck.write_text("some bench: title\n.include blocks/drv.sp\n.include blocks/slicer.sp\n"
                    "X1 a b c slicer\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends slicer\n")
    text = mb.adapt_block_bench(str(deck), str(netlist)).split("\n")
    assert text[0] == "some bench: title" and text[1] == "@INCLUDES@"
    assert f".include {ROOT}/blocks/drv.sp" in text       # a parent: from the project
    assert not any("slicer.sp" in line for line in text)  # a leaf: from the netlist
    assert text.index(f"echo {mb.END_MARK}") == text.index(".endc") - 1


@pytest.mark.parametrize("body, words", [
    (".include blocks/nokit_leaf.sp\n.control\nop\n.endc\n", "is missing"),
    ("X1 a b c slicer\nop\n", "no .control block"),
])
def test_block_bench_refused(tmp_path, body, words):
    deck = tmp_path / "bad_tb.sp"
    deck.write_text("bad bench\n" + body + ".end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    with pytest.raises(mb.BenchError, match=words):
        mb.adapt_block_bench(str(deck), str(netlist))


def test_missing_block_bench_fails():
    runner = type("R", (), {"netlist": os.devnull})()
    with pytest.raises(mb.BenchError, match="nokit_tb.sp is missing"):
        mb.run_block_bench(runner, "nokit", "nokit_tb.sp", ("x",))


# ---- ZQ TABLES

def test_zq_tables_known_answer():
    # 0.35 V across each: 240 ohm legs, 40 ohm driver, 60 ohm termination; the pull-down currents
    # flow out of the pad source (negative).
    f = {"leg_pu_i_c25": 0.35 / 240, "drv_pu_i_c25": 0.35 / 40, "odt_pu_i_c25": 0.35 / 60,
         "leg_pd_i_c26": -0.35 / 238, "drv_pd_i_c26": -0.35 / 39.5}
    t = mb.zq_tables(f, [25], [26], 0.7)
    assert t["leg_pu"]["25"] == pytest.approx(240)
    assert t["ron_pu"]["25"] == pytest.approx(40)
    assert t["rtt"]["25"] == pytest.approx(60)
    assert t["leg_pd"]["26"] == pytest.approx(238)
    assert t["ron_pd"]["26"] == pytest.approx(39.5)


def test_zq_tables_wrong_sign_refused():
    f = {"leg_pu_i_c25": -0.35 / 240, "drv_pu_i_c25": 0.35 / 40, "odt_pu_i_c25": 0.35 / 60}
    with pytest.raises(mb.BenchError, match="opposite signs"):
        mb.zq_tables(f, [25], [], 0.7)


def test_zq_codes():
    assert mb.zq_codes([23, 28], 41) == list(range(23 - mb.ZQ_SPAN, 28 + mb.ZQ_SPAN + 1))
    assert mb.zq_codes([94, 101], 41) == list(range(41, 101 + mb.ZQ_SPAN + 1))
    assert mb.zq_codes([110, 118], 41) == list(range(41, 128))
    assert mb.zq_codes([2, 5], 41) == list(range(0, 42))


def test_typical_codes_match_the_logic():
    path = os.path.join(ROOT, "rtl", "dq_pkg.sv")
    if not os.path.isfile(path):
        pytest.fail("rtl/dq_pkg.sv is missing: the logic's typical codes cannot be compared")
    with open(path) as f:
        text = f.read()
    zpu = int(re.search(r"ZPU_TYP\s*=\s*7'd(\d+)", text).group(1))
    zpd = int(re.search(r"ZPD_TYP\s*=\s*7'd(\d+)", text).group(1))
    table = re.search(r"VG_TABLE\s*=\s*\{([^}]*)\}", text).group(1)
    entries = re.findall(r"3'b([01]{3})", table)          # written from entry 3 down to entry 0
    typical = entries[::-1][1]                           # detector code 01
    assert (zpu, zpd) == (mb.TYPICAL_ZPU, mb.TYPICAL_ZPD)
    assert [int(b) for b in reversed(typical)] == list(mb.TYPICAL_VG)


# ---- STROBE DELAY TABLE

def test_strobe_table_by_bit_weights():
    weights = [1.5, 3.1, 6.4, 12.5, 25.6, 51.0, 103.0, 207.0]
    delays = {0: 200.0, 7: 200.0 + 1.5 + 3.1 + 6.4}
    for b, w in enumerate(weights[3:], start=3):
        delays[1 << b] = 200.0 + w
    table = mb.strobe_table({c: d * PS for c, d in delays.items()})
    low = [11.0 * k / 7 for k in (1, 2, 4)]          # code 7's weight shared 1 : 2 : 4
    assert len(table) == 256
    assert table[0] == pytest.approx(200 * PS)
    assert table[1] == pytest.approx((200 + low[0]) * PS)
    assert table[5] == pytest.approx((200 + low[0] + low[2]) * PS)
    assert table[7] == pytest.approx(211 * PS)
    assert table[128] == pytest.approx(407 * PS)
    assert table[255] == pytest.approx((200 + sum(weights)) * PS)


def test_match_delay():
    targets = np.array([100, 350, 600, 850]) * PS
    assert mb.match_delay(targets, 50 * PS, 560 * PS, 250 * PS, "case") == pytest.approx(550 * PS)
    assert mb.match_delay(targets, 50 * PS, 320 * PS, 250 * PS, "case") == pytest.approx(300 * PS)
    with pytest.raises(mb.BenchError, match="no clock edge"):
        mb.match_delay(targets, 50 * PS, 425 * PS, 250 * PS, "case")


def test_after_gap():
    edges = np.array([0, 250, 500, 1000, 1250]) * PS
    assert mb.after_gap(edges, "case") == 3
    with pytest.raises(mb.BenchError, match="0 marks"):
        mb.after_gap(np.array([0, 250, 500, 750]) * PS, "case")
    with pytest.raises(mb.BenchError, match="2 marks"):
        mb.after_gap(np.array([0, 500, 750, 1250]) * PS, "case")


def synthetic_dqs(t_channel, delay, rf_err, vdd=0.7, period=mb.TDQS, bound=None,
                  codes=mb.DQS_CODES, gap=mb.DQS_GAP, settle=mb.DQS_SETTLE_PULSES):
    """Waveforms of the DQS run for a line whose delay at code c is delay(c)."""
    t_first, windows = mb.dqs_windows(codes, period, bound, gap, settle)
    tstop = windows[-1][4]
    t = np.arange(0.0, tstop, 0.1 * PS)
    src = []
    m = 0
    while t_first + m * period < tstop:
        if m != gap:
            src.append(t_first + mb.TEDGE / 2 + m * period)
        m += 1
    src = np.array(src)

    def square(rises, width):
        v = np.zeros_like(t)
        for r in rises:
            v[(t >= r) & (t < r + width)] = 1.0
        return v

    st = square(src, period / 2)
    rx = square(src + t_channel, period / 2)
    code_at = np.zeros_like(src + t_channel)
    starts = [w[1] for w in windows[1:]]
    for k, r in enumerate(src + t_channel):
        n = sum(1 for s in starts if r >= s)
        code_at[k] = windows[n][0]
    rises = np.array([r + delay(int(c)) for r, c in zip(src + t_channel, code_at)])
    col = {"time": t, "v(st)": st * vdd, "v(sc)": (1 - st) * vdd, "v(dqst_rx)": 0.3 + 0.4 * rx,
           "v(dqsc_rx)": 0.7 - 0.4 * rx, "v(dqs_cmos)": rx * vdd,
           "v(clk_r)": square(rises, period / 4) * vdd,
           "v(clk_f)": square(rises + period / 2 + rf_err, period / 4) * vdd,
           "i(vdqs)": np.full_like(t, -1e-3)}
    return col, windows, t_first


def test_dqs_figures_known_answer():
    def delay(c):
        return (310 + 2.9 * c) * PS          # longer than a strobe period: the mark counts it

    col, windows, t_first = synthetic_dqs(147 * PS, delay, 1.2 * PS)
    section, energy, printed = mb.dqs_figures(col, windows, t_first, 0.7)
    assert section["t_channel"] == pytest.approx(147 * PS, abs=0.6 * PS)
    assert section["t_pad_to_clk"][0] == pytest.approx(310 * PS, abs=0.6 * PS)
    assert section["t_pad_to_clk"][100] == pytest.approx(delay(100), abs=1.2 * PS)
    assert section["t_pad_to_clk"][255] == pytest.approx(delay(255), abs=1.2 * PS)
    assert section["t_rf_err"] == pytest.approx(1.2 * PS, abs=0.6 * PS)
    assert printed["t_pad_to_clk_c128_ps"] == pytest.approx(delay(128) / PS, abs=0.6)
    assert energy["p_dqs_static_w"] == pytest.approx(0.7e-3)


FULL_RATE_TABLE = [(282 + 1.66 * c) * PS for c in range(256)]   # sizes the half-rate windows


def half_rate_dqs(delay, rf_err):
    return synthetic_dqs(147 * PS, delay, rf_err, period=mb.HALF_TDQS,
                         bound=mb.dqs_bound_half(FULL_RATE_TABLE), codes=mb.DQS_HALF_CODES,
                         gap=mb.DQS_HALF_GAP, settle=mb.DQS_HALF_SETTLE)


def test_dqs_figures_at_half_rate_known_answer():
    # A line whose steps are 3.4 ps behind a 2 GHz strobe; the slicers draw 1.6 mA, so a decision
    # of one of 16 slicers over a 500 ps cycle takes 0.7 V * 1.6 mA * 500 ps / 16.
    def delay(c):
        return (282 + 3.4 * c) * PS

    col, windows, t_first = half_rate_dqs(delay, -2.4 * PS)
    col["i(vsl)"] = np.full_like(col["time"], -1.6e-3)
    section, energy, printed = mb.dqs_figures(col, windows, t_first, 0.7, mb.HALF_TDQS,
                                              mb.DQS_HALF_GAP, mb.DQS_HALF_LOW_BITS,
                                              mb.DQS_HALF_SETTLE)
    assert sorted(section["t_pad_to_clk_measured"], key=int) == [str(c) for c in mb.DQS_HALF_CODES]
    assert section["t_channel"] == pytest.approx(147 * PS, abs=0.6 * PS)
    assert section["t_pad_to_clk"][0] == pytest.approx(282 * PS, abs=0.6 * PS)
    assert section["t_pad_to_clk"][17] == pytest.approx(delay(17), abs=0.6 * PS)
    assert section["t_pad_to_clk"][128] == pytest.approx(delay(128), abs=0.6 * PS)
    assert section["t_pad_to_clk"][255] == pytest.approx(delay(255), abs=1.2 * PS)
    assert section["t_rf_err"] == pytest.approx(-2.4 * PS, abs=0.6 * PS)
    assert energy["e_rx_decision_j"] == pytest.approx(0.7 * 1.6e-3 * 500 * PS / 16, rel=1e-3)
    assert energy["p_dqs_static_w"] == pytest.approx(0.7e-3)


def test_dqs_figures_at_half_rate_refused():
    col, windows, t_first = half_rate_dqs(lambda c: (282 + 3.4 * c) * PS, 0.0)
    with pytest.raises(mb.BenchError, match="marks"):
        mb.dqs_figures(col, windows, t_first, 0.7)           # read at the 4 GHz period
    # A line 100 ps and 30 % slower than twice the 8.0 Gb/s steps overruns the windows.
    col, windows, t_first = half_rate_dqs(lambda c: (382 + 1.3 * 2 * 1.66 * c) * PS, 0.0)
    with pytest.raises(mb.BenchError, match="slower than the window allows|no clock edge"):
        mb.dqs_figures(col, windows, t_first, 0.7, mb.HALF_TDQS, mb.DQS_HALF_GAP,
                       mb.DQS_HALF_LOW_BITS, mb.DQS_HALF_SETTLE)


def test_five_code_half_rate_table_against_seven_codes():
    # The half-rate run measures bits 0 to 4 together to stay inside its CPU budget. On the runs at
    # tt the two tables stay within 3.5 ps (1.4 % of the 250 ps UI) of each other, and the codes
    # both runs measured agree within 0.1 ps.
    import json
    with open(os.path.join(CASES, "half_rate_tables_tt.json")) as f:
        runs = json.load(f)
    seven = {int(c): d * PS for c, d in runs["seven_codes_ps"].items()}
    five = {int(c): d * PS for c, d in runs["five_codes_ps"].items()}
    assert sorted(five) == list(mb.DQS_HALF_CODES)
    for c in set(seven) & set(five):
        assert five[c] == pytest.approx(seven[c], abs=0.1 * PS)
    a, b = np.array(mb.strobe_table(seven, 7)), np.array(mb.strobe_table(five, 31))
    assert np.all(np.diff(a) > 0) and np.all(np.diff(b) > 0)
    assert np.max(np.abs(a - b)) < 3.5 * PS
    assert np.max(np.abs(a - b)) > 1 * PS          # the two ways of building the table differ


def test_strobe_table_with_five_low_bits():
    delays = {0: 280 * PS, 31: 380 * PS, 32: 390 * PS, 64: 500 * PS, 128: 700 * PS}
    table = mb.strobe_table(delays, 31)
    assert table[1] - table[0] == pytest.approx(100 / 31 * PS)
    assert table[16] - table[0] == pytest.approx(1600 / 31 * PS)
    assert table[31] == pytest.approx(380 * PS) and table[224] == pytest.approx(1030 * PS)
    with pytest.raises(mb.BenchError, match="not 2\\^n - 1"):
        mb.strobe_table(delays, 30)


def test_decision_energy_needs_the_edges_after_the_mark():
    t = np.arange(0.0, 4e-9, 1 * PS)
    ckr = np.array([1.0, 1.5, 2.0]) * 1e-9
    with pytest.raises(mb.BenchError, match="fewer than 4"):
        mb.decision_energy(t, 0.7, np.full_like(t, -1e-3), ckr, 0, 3e-9, mb.HALF_TDQS, 3)
    with pytest.raises(mb.BenchError, match="delivers nothing"):
        mb.decision_energy(t, 0.7, np.zeros_like(t), np.append(ckr, 2.5e-9), 0, 3e-9,
                           mb.HALF_TDQS, 3)
    # two cycles of 16 decisions at 1 mA
    e = mb.decision_energy(t, 0.7, np.full_like(t, -1e-3), np.append(ckr, 2.5e-9), 0, 3e-9,
                           mb.HALF_TDQS, 3)
    assert e == pytest.approx(0.7 * 1e-3 * 1e-9 / 32, rel=1e-6)


def test_dqs_figures_slow_line_refused():
    col, windows, t_first = synthetic_dqs(147 * PS, lambda c: (630 + 4.4 * c) * PS, 0.0)
    with pytest.raises(mb.BenchError, match="slower than the window allows|no clock edge"):
        mb.dqs_figures(col, windows, t_first, 0.7)


# ---- SLICER APERTURE AND KICKBACK

def test_flip_time():
    taus = np.arange(0, 6) * PS
    assert mb.flip_time(taus, [1, 1, 1, 0, 0, 0], 1, "case") == pytest.approx(2.5 * PS)
    with pytest.raises(mb.BenchError, match="does not cross"):
        mb.flip_time(taus, [1, 1, 1, 1, 1, 1], 1, "case")
    with pytest.raises(mb.BenchError, match="does not cross"):
        mb.flip_time(taus, [0, 0, 0, 1, 1, 1], 1, "case")
    with pytest.raises(mb.BenchError, match="change 3 times"):
        mb.flip_time(taus, [1, 0, 1, 0, 0, 0], 1, "case")


def test_load_vectors_by_header_name(tmp_path):
    """The aperture deck writes v(clk50) before v(clk20): columns are taken by their header names,
    not by the order the caller lists them (they were read swapped before)."""
    (tmp_path / "ap.dat").write_text(" time v(clk50) v(clk20) v(q50) v(q20)\n"
                                     " 0 1 2 3 4\n 1e-12 5 6 7 8\n")
    runner = type("R", (), {"work": str(tmp_path)})()
    col = mb.load_vectors(runner, "ap", ["v(clk20)", "v(clk50)", "v(q20)", "v(q50)"])
    assert list(col["v(clk20)"]) == [2, 6] and list(col["v(clk50)"]) == [1, 5]
    assert list(col["v(q20)"]) == [4, 8] and list(col["time"]) == [0, 1e-12]
    with pytest.raises(mb.BenchError, match="expected"):
        mb.load_vectors(runner, "ap", ["v(clk20)", "v(clk80)", "v(q20)", "v(q50)"])


def test_kick_shift_known_answer():
    # VREF steps +3 mV after a decision of ones and -1 mV after zeros, 20 ps after each edge.
    pattern = (1, 1, 0, 0, 1, 0, 0, 1)
    t = np.arange(0, 2.5e-9, 0.5 * PS)
    edges = 0.3e-9 + np.arange(len(pattern)) * mb.TDQS
    clk = np.zeros_like(t)
    vref = np.full_like(t, 0.5)
    for e, b in zip(edges, pattern):
        clk[(t >= e) & (t < e + mb.UI)] = 0.7
        vref[t >= e + 20 * PS] += 3e-3 if b else -1e-3
    k = mb.kick_shift(t, vref, clk, 0.7, pattern, 0.5)
    assert k["kick_v"] == pytest.approx(2e-3, abs=1e-6)
    assert k["common_v"] == pytest.approx(1e-3, abs=1e-6)
    assert k["peak_v"] == pytest.approx(8e-3, abs=1e-6)   # +3 +3 -1 -1 +3 -1 -1 +3 mV


def idle_run(vdd=0.7, tclk0=0.3e-9):
    """Clocks of the VREF run: clk_f from the bench's PWL, clk_r its complement from tclk0."""
    t = np.arange(0, 2.4e-9, 0.5 * PS)
    pts = np.array(mb.idle_clk_f(tclk0, t[-1], vdd).split(), dtype=float).reshape(-1, 2)
    clk_f = np.interp(t, pts[:, 0], pts[:, 1])
    clk_r = np.where(t >= tclk0, vdd - clk_f, 0.0)
    return t, clk_r, clk_f


def test_idle_clk_f_rests_high_and_follows_clk_r():
    t, clk_r, clk_f = idle_run()
    assert clk_f[0] == 0.0                          # low for the operating points
    rest = (t > mb.KICK_CLKF_UP + mb.TEDGE) & (t < 0.3e-9)
    assert (clk_f[rest] == 0.7).all()                # the idle level before the first edge
    fall, d = mb.ms.crossings(t, clk_f, 0.35, t_a=mb.KICK_HOLD_END)
    assert d[0] == -1 and fall[0] == pytest.approx(0.3e-9 + mb.TEDGE / 2, abs=0.1 * PS)
    # then half a strobe period low and half high, as the pulse that drives clk_r
    assert list(d[:4]) == [-1, 1, -1, 1]
    assert np.diff(fall[:4]) == pytest.approx([mb.UI] * 3, abs=0.1 * PS)


def test_idle_rest_returns_vref_at_rest():
    t, clk_r, clk_f = idle_run()
    vref = np.full_like(t, 0.5)
    vref[t < mb.KICK_HOLD_END] -= 0.2e-3             # the falling group deciding, VREF held
    vref[t > 0.35e-9] -= 2e-3
    assert mb.idle_rest(t, vref, clk_r, clk_f, 0.7, mb.KICK_HOLD_END + PS, 0.24e-9) == 0.5


@pytest.mark.parametrize("change, message", [
    ("clk_f_low", "idle levels"),
    ("drift", "moves 0.100 mV"),
    ("late_fall", "clk_f falls"),
])
def test_idle_rest_refuses_another_state(change, message):
    t, clk_r, clk_f = idle_run()
    vref = np.full_like(t, 0.5)
    if change == "clk_f_low":
        clk_f = np.where(t < 0.3e-9, 0.0, clk_f)     # the falling group held in precharge
    elif change == "drift":
        vref = vref - 0.1e-3 * (t > 0.2e-9)
    else:
        clk_f = np.interp(t - 10 * PS, t, clk_f)
    with pytest.raises(mb.BenchError, match=message):
        mb.idle_rest(t, vref, clk_r, clk_f, 0.7, mb.KICK_HOLD_END + PS, 0.24e-9)


def test_vref_sweep_reads():
    # the sweep reads every code's level and supply current from its own point
    reads = mb.vref_reads().split("\n")
    assert reads[-4:] == ["let x = v(vref)[63]", 'echo "vref_c63 = $&x"', "let x = i(Vvr)[63]",
                          'echo "idd_c63 = $&x"']
    assert len(reads) == 4 * mb.VREF_CODES


FLOP_TEXT = f""".subckt {mb.CAPTURE_FLOP} VSS VDD CLK D QN
NM0 QN D VSS VSS nmos_lvt l=2e-08 nfin=2
C1 QN VSS 0.5f
R1 D CLK 80
.ends {mb.CAPTURE_FLOP}
"""


@pytest.mark.parametrize("header", ["m=1", "params: m=1"])
def test_vref_run_merged_loads(tmp_path, header):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt slicer inp inn clk q qb vdd vss {header}\n.ends slicer\n" + FLOP_TEXT)
    text = mb.merged_slicer_loads((("inp", "vref", "clk_r"), ("lo_in", "vref", "clk_f")),
                                  str(netlist), "vsl", precharged=True).split("\n")
    flop = f"{mb.CAPTURE_FLOP}_x8"
    assert f".subckt {flop} VSS VDD CLK D QN" in text
    assert "NM0 QN D VSS VSS nmos_lvt l=2e-08 nfin=2 m=8" in text
    for k, (inp, clk) in enumerate((("inp", "clk_r"), ("lo_in", "clk_f"))):
        assert f"xsl{k} {inp} vref {clk} q{k} qb{k} vsl 0 slicer m=8" in text
        assert f"xcap{k} 0 vsl {clk} q{k} capq{k} {flop}" in text
        # a copy's 1 Gohm towards the precharge levels, eight in parallel
        assert f"Rq{k} q{k} 0 125meg" in text and f"Rqb{k} qb{k} vsl 125meg" in text
        assert (f".nodeset v(xsl{k}.fa)={{vdd}} v(xsl{k}.fb)={{vdd}} v(xsl{k}.ia)={{vdd}} "
                f"v(xsl{k}.ib)={{vdd}} v(xsl{k}.oa)=0 v(xsl{k}.ob)=0") in text
    assert sum(line.startswith("xsl") for line in text) == 2
    # the strobe table's loads: no precharge node sets, no resistors
    plain = mb.merged_slicer_loads((("sl_inp", "sl_inn", "clk_r"), ("sl_inp", "sl_inn", "clk_f")),
                                   str(netlist), "vsl").split("\n")
    assert "xsl1 sl_inp sl_inn clk_f q1 qb1 vsl 0 slicer m=8" in plain
    assert f"xcap1 0 vsl clk_f q1 capq1 {flop}" in plain
    assert not any(line.startswith(("Rq", ".nodeset v(xsl")) for line in plain)


def dqs_decks(tmp_path, monkeypatch):
    """The decks of the 8.0 Gb/s and the half-rate DQS runs, as rendered for ngspice."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss m=1\n.ends slicer\n" + FLOP_TEXT)
    decks = {}

    class Runner:
        def tokens(self, **extra):
            return {"HEADER": "h.spice", "NETLIST": str(netlist), "ROOT": mb.ROOT, **extra}

        def run(self, name, text):
            decks[name] = text

    runner = Runner()
    runner.netlist = str(netlist)
    monkeypatch.setattr(mb, "load_vectors", lambda runner, name, vectors: {"vectors": vectors})
    monkeypatch.setattr(mb, "dqs_figures", lambda col, *args: col["vectors"])
    full = mb.run_dqs(runner, 26, 0.7)
    half = mb.run_dqs_half(runner, 26, 0.7, FULL_RATE_TABLE)
    return decks["dqs"], decks["dqs_half"], full, half


def test_dqs_half_deck(tmp_path, monkeypatch):
    full, half, full_vectors, half_vectors = dqs_decks(tmp_path, monkeypatch)
    flop = f"{mb.CAPTURE_FLOP}_x8"

    # dqsdly's half input tied low at 8.0 Gb/s, the capture flops on the slicers' supply
    assert "Vhalf half 0 0" in full and "xhalf" not in full and "Vcap" not in full
    assert f"xcap0 0 vsl clk_r q0 capq0 {flop}" in full
    assert "wrdata dqs.dat " in full and "i(vsl)" not in full and "i(vsl)" not in full_vectors

    # at half rate: half driven high through a logic buffer, the flops on a supply of their own,
    # and the slicers' current written
    assert "Vhalf half_src 0 {vdd}\nxhalf half_src half vlog 0 bufx4" in half
    assert "Vhalf half 0 0" not in half
    assert "Vcap vcap 0 {vdd}" in half and f"xcap0 0 vcap clk_r q0 capq0 {flop}" in half
    assert "xsl0 sl_inp sl_inn clk_r q0 qb0 vsl 0 slicer m=8" in half
    assert "wrdata dqs_half.dat " in half and "i(vsl)" in half_vectors
    assert "@" not in half


def test_vref_run_merged_loads_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends slicer\n" + FLOP_TEXT)
    with pytest.raises(mb.BenchError, match="no m parameter"):
        mb.merged_slicer_loads((("a", "b", "clk_r"),), str(netlist), "vsl")
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss m=1\n.ends slicer\n")
    with pytest.raises(mb.BenchError, match="no subcircuit"):
        mb.merged_slicer_loads((("a", "b", "clk_r"),), str(netlist), "vsl")


def test_slicer_bench_phase_load_merged(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLOP_TEXT)
    settings = mb.phase_load_flops(str(netlist))
    with open(os.path.join(ROOT, "benches", "slicer_tb.sp")) as f:
        deck = f.read()
    for line, replacement in settings:
        assert deck.count(line) == 1
        deck = deck.replace(line, replacement)
    assert f"Xc1 0 vlog clk_r lo cq1 {mb.CAPTURE_FLOP}_x8" in deck
    assert not re.search(rf"(?m)^Xc[2-8] .*{mb.CAPTURE_FLOP}", deck)


def test_levels_run_once_a_zq_code_pair(tmp_path):
    runner = mb.Runner(str(tmp_path), "h.spice", "cells.spice")
    runs = []

    def run(name, text):
        runs.append(name)
        return "high_rx_v = 0.7\nhigh_tx_v = 0.69\nlow_rx_v = 0.25\nlow_tx_v = 0.2\nlow_odt_a = -6e-3\n"

    runner.run = run
    first = mb.run_levels(runner, 57, 57)
    assert mb.run_levels(runner, 57, 57) == first
    mb.run_levels(runner, 25, 26)
    assert runs == ["levels_57_57", "levels_25_26"]


# ---- STIMULI

def test_code_bit_sources():
    lines = mb.code_bit_sources(["c0", "c1", "c2"], "code").split("\n")
    assert lines[2] == "Bc2 c2 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))"


def synthetic_tx_half(vdd=0.7, e_fall=60e-15, e_rise=280e-15, i_quiet=1e-3, latency=110 * PS):
    """A 1 GHz TX run of half_tx_bits: a steady supply current, and each pad edge drawing its
    energy as a 20 ps pulse."""
    ui = mb.HALF_UI
    t = np.arange(0.0, 8e-9, 0.5 * PS)
    ck0 = np.where(((t - mb.T0 - mb.TEDGE / 2) % (4 * ui)) < 2 * ui, vdd, 0.0) * (t > mb.T0)
    slot0 = mb.T0 + mb.TEDGE / 2 + 4 * ui
    j_fall, j_rise = mb.HALF_TX_ONES, mb.HALF_TX_ONES + mb.HALF_TX_RUN
    tf, tr = slot0 + j_fall * ui + latency, slot0 + j_rise * ui + latency
    pad = np.where((t > tf) & (t < tr), 0.3, vdd)
    i = np.full_like(t, -i_quiet)
    for edge, e in ((tf, e_fall), (tr, e_rise)):
        i[(t >= edge) & (t < edge + 20 * PS)] -= e / vdd / (20 * PS)
    col = {"time": t, "v(ck0)": ck0, "v(pad_tx)": pad, "v(pad_rx)": pad, "i(vtx)": i,
           "i(vodt)": np.zeros_like(t)}
    return col, j_fall, j_rise


def test_tx_energies_at_half_rate_known_answer():
    col, j_fall, j_rise = synthetic_tx_half()
    e = mb.tx_half_energies(col, j_fall, j_rise, 0.7)
    assert e["e_tx_fall_j"] == pytest.approx(60e-15, rel=0.02)
    assert e["e_tx_rise_j"] == pytest.approx(280e-15, rel=0.02)
    assert e["e_tx_clock_j"] == pytest.approx(0.7 * 1e-3 * 1e-9, rel=0.01)   # one 1 ns ck0 cycle


def test_tx_energies_at_half_rate_refused():
    col, j_fall, j_rise = synthetic_tx_half(latency=300 * PS)
    with pytest.raises(mb.BenchError, match="latencies"):
        mb.tx_half_energies(col, j_fall, j_rise, 0.7)
    col, j_fall, j_rise = synthetic_tx_half()
    with pytest.raises(mb.BenchError, match="crosses its mid level"):
        mb.tx_half_energies(col, j_rise, j_fall, 0.7)       # the edges swapped
    col["i(vtx)"] = np.zeros_like(col["time"])
    with pytest.raises(mb.BenchError, match="not every figure is positive"):
        mb.tx_half_energies(col, j_fall, j_rise, 0.7)


def test_half_tx_bits():
    bits = mb.half_tx_bits()
    assert len(bits) % 4 == 0
    j_fall, j_rise = mb.HALF_TX_ONES, mb.HALF_TX_ONES + mb.HALF_TX_RUN
    assert bits[:j_fall] == [1] * 4 and bits[j_fall:j_rise] == [0] * mb.HALF_TX_RUN
    assert all(bits[j_rise:])
    assert mb.HALF_TX_RUN * mb.HALF_UI > 1e-9 + mb.HALF_UI / 2   # the fall's window ends first


def test_tx_data_launch():
    bits = mb.tx_bits()
    assert len(bits) % 4 == 0 and bits[mb.TX_ONES_BEFORE - 1] == 1 and bits[mb.TX_ONES_BEFORE] == 0
    _, data = mb.tx_sources(bits, 0.7)
    # d0 carries bits 0, 4, 8, ...: it falls with the nibble of the first zero, launched
    # DATA_LAUNCH after the ck0 mid crossing of that nibble's cycle.
    d0 = re.search(r"Vd0 d0_src 0 pwl\(([^)]*)\)", data).group(1).split()
    ramp = float(d0[2])
    nibble = mb.TX_ONES_BEFORE // 4
    launch = mb.T0 + mb.TEDGE / 2 + nibble * mb.TCK + mb.timing.DATA_LAUNCH
    assert ramp + mb.TEDGE / 2 == pytest.approx(launch)
    assert float(d0[3]) == pytest.approx(0.7) and float(d0[5]) == pytest.approx(0.0)


def test_parse_codes():
    c = mb.parse_codes("25,26,100,110")
    assert c == {"zpu": 25, "zpd": 26, "vg": {"vgn": [1, 0, 0], "vgp": [1, 1, 0]}}


# ---- PARAMETER FILE

def test_params_refused_without_a_section(tmp_path):
    with pytest.raises(mb.BenchError, match="params.json"):
        mb.write_params(str(tmp_path / "params.json"), {"schema": 1, "corner": "tt"})
    assert not (tmp_path / "params.json").exists()


# ---- THE WHOLE SEQUENCE ON STAND-IN BLOCK RUNS

def stand_in_runs(monkeypatch, calls):
    vdd = 0.7
    t = list(np.arange(-50, 1461, 10) * PS)

    def edge(v0, v1):
        return {"t": t, "v": [v0 + (v1 - v0) * min(max((x - 100 * PS) / (60 * PS), 0), 1) for x in t]}

    def tx(runner, zpu, zpd, vg, vdd, slew=True):
        calls.append(("tx", zpu, zpd, tuple(vg["vgn"]), tuple(vg["vgp"])))
        slew = 6.0 + sum(vg["vgn"])                      # a code with more early bits is faster
        return ({"zpu": zpu, "zpd": zpd, "vg": vg, "t_ck0_to_pad": 120 * PS, "rise": edge(0.25, 0.7), "fall": edge(0.7, 0.25),
                 "voh": 0.7, "vol": 0.25, "slew_rise_vns": slew, "slew_fall_vns": slew + 0.5},
                {"e_tx_rise_j": 0.3e-12, "e_tx_fall_j": 0.05e-12, "e_tx_clock_j": 0.01e-12,
                 "p_term_low_w": 4.6e-3})

    table = {str(c): 40.0 + 25 - c for c in range(20, 45)}
    monkeypatch.setattr(mb, "run_zq", lambda runner, vdd: (
        {"offset_v": 0.008, **model_cases.zq_tables(vdd, 26, 27), "pu_trip": [28, 23],
         "pd_trip": [25, 29], "pd_against_pu_code": 26, "ron_pu": table, "ron_pd": table, "rtt": {c: 1.5 * r for c, r in table.items()}}, {}))
    monkeypatch.setattr(mb, "run_pvt", lambda runner: (
        {"pcode": 0, "ncode": 1, "p_margin_pct": 10.0, "n_margin_pct": 12.0}, {}))
    monkeypatch.setattr(mb, "run_slicer", lambda runner, vdd: (
        {"offset_v": [0.015, -0.015], "noise_v_rms": 1.5e-3, "aperture_s": 1.2 * PS,
         "clk_to_q_s": 18 * PS}, {"e_rx_decision_j": 3e-15}, {}))
    monkeypatch.setattr(mb, "run_vref", lambda runner, vdd: (
        {"v": [0.35 + 0.0044 * c for c in range(64)]}, {"kick_v": 1e-4, "common_v": 1e-3},
        {"p_vref_w": 5e-5}, {}))
    monkeypatch.setattr(mb, "run_dqs", lambda runner, zpu, vdd: (
        {"t_launch": 112 * PS, "t_pad_to_clk": [(215 + 1.66 * c) * PS for c in range(256)],
         "t_rf_err": -1 * PS, "t_channel": 151 * PS},
        {"e_dqs_cycle_j": 0.18e-12, "p_dqs_static_w": 4.5e-3}, {}))
    monkeypatch.setattr(mb, "run_tx", tx)
    monkeypatch.setattr(mb, "run_idle", lambda runner, corner, trained, header: {
        "idle_mw": 0.25 + trained["trained_dqsdly"] / 1000})

    def dqs_half(runner, zpu, vdd, table):
        assert len(table) == 256
        calls.append(("dqs_half", zpu))
        measured = {str(c): (215 + 3.32 * c) * PS for c in mb.DQS_CODES}
        return ({"t_launch": 112 * PS, "t_pad_to_clk": [(215 + 3.32 * c) * PS for c in range(256)],
                 "t_rf_err": -2 * PS, "t_channel": 151 * PS, "t_pad_to_clk_measured": measured,
                 "t_rf_err_measured": {c: -2 * PS for c in measured}},
                {"e_dqs_cycle_j": 0.2e-12, "p_dqs_static_w": 4.5e-3, "e_rx_decision_j": 8e-15}, {})

    def tx_half(runner, zpu, zpd, vg, vdd):
        calls.append(("tx_half", zpu, zpd, tuple(vg["vgn"]), tuple(vg["vgp"])))
        return {"e_tx_rise_j": 0.3e-12, "e_tx_fall_j": 0.06e-12, "e_tx_clock_j": 0.01e-12}

    monkeypatch.setattr(mb, "run_dqs_half", dqs_half)
    monkeypatch.setattr(mb, "run_tx_half", tx_half)


def logic_stand_in(calibrated, steps=None):
    """The logic's steps: the calibration's codes, then fixed trained codes at each rate."""
    def logic(path, step, header):
        if steps is not None:
            steps.append(step)
        if step == "calibrate":
            return calibrated
        if step == "resume":
            return {"resume_ns": 86.0, "resume_code_changes": 0, "resume_trainings": 0}
        if step == "train_half":
            return {"half_logic_failures": 0, "half_trained_zpu": 27, "half_trained_zpd": 26,
                    "half_trained_vref": 33, "half_trained_dqsdly": 60, "half_trained_vgn": 7,
                    "half_trained_vgp": 0}
        return {"logic_train_failures": 0, "trained_zpu": 27, "trained_zpd": 26, "trained_vref": 30,
                "trained_dqsdly": 100, "trained_vgn": 7, "trained_vgp": 0}
    return logic


@pytest.mark.parametrize("lane_steps", [False, True])
def test_sequence_with_the_logic(tmp_path, monkeypatch, capsys, lane_steps):
    calls, steps = [], []
    stand_in_runs(monkeypatch, calls)
    stand_in = logic_stand_in({"zpu": 27, "zpd": 26, "vgn": [1, 1, 1], "vgp": [0, 0, 0]}, steps)

    def logic(path, step, header):
        assert mb.json.load(open(path))["tx"]["vg"]["vgn"] == ([1, 0, 0] if step == "calibrate"
                                                              else [1, 1, 1])
        return stand_in(path, step, header)

    monkeypatch.setattr(mb, "run_logic", logic)
    monkeypatch.setattr(mb, "model_figures", lambda path, trained: {"model_eye_height_mv": 1.0})
    args = mb.parse_args(["--out", str(tmp_path)] + (["--lane-steps"] if lane_steps else []))
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    result = mb.run_all(args, runner, corner, str(tmp_path))
    out = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))

    # Provisional TX at the model's own ZQ codes and the typical slew code, again at the logic's
    # ZQ codes for the uncompensated figures, then at the logic's whole code, then at the typical
    # ZQ codes with the logic's slew code.
    first = ZqPin(model_cases.zq_tables(0.7, 26, 27)).calibrate()
    assert (first["zpu"], first["zpd"]) != (27, 26)
    assert calls == [("tx", first["zpu"], first["zpd"], (1, 0, 0), (1, 0, 0)),
                     ("tx", 27, 26, (1, 0, 0), (1, 0, 0)), ("tx", 27, 26, (1, 1, 1), (0, 0, 0)),
                     ("tx", mb.TYPICAL_ZPU, mb.TYPICAL_ZPD, (1, 1, 1), (0, 0, 0))] + (
                     [] if lane_steps else [("dqs_half", 27), ("tx_half", 27, 26, (1, 1, 1), (0, 0, 0))])
    assert steps == ["calibrate", "train"] + ([] if lane_steps else ["train_half", "resume"])
    assert ("resume_ns" in out) != lane_steps
    assert float(out["ron_pu_ohm"]) == 38.0 and float(out["ron_pd_ohm"]) == 39.0
    assert float(out["rtt_ohm"]) == 57.0
    assert float(out["slew_rise_vns"]) == 9.0 and float(out["slew_fall_vns"]) == 9.5
    assert float(out["slew_rise_uncomp_vns"]) == 7.0 and float(out["slew_fall_uncomp_vns"]) == 7.5
    assert out["trained_vref"] == "30"
    if not lane_steps:
        assert float(out["idle_mw"]) == pytest.approx(0.35)   # the idle step on the trained codes
    from model.params import load_params
    params = load_params(str(tmp_path / "params.json"))
    assert params["tx"]["vg"]["vgn"] == [1, 1, 1]
    assert [(tx["zpu"], tx["zpd"], tx["vg"]["vgn"]) for tx in params["tx_sets"]] == [
        (27, 26, [1, 0, 0]), (mb.TYPICAL_ZPU, mb.TYPICAL_ZPD, [1, 1, 1])]

    # Half rate: the measured table, the 4.0 Gb/s energies (the DC figures from 8.0 Gb/s), the
    # logic's half-rate codes and the model's energy on them (none of it in the lane's steps).
    if lane_steps:
        assert "t_pad_to_clk_half" not in params["dqs"] and "half_codes" not in result
        return
    assert params["dqs"]["t_pad_to_clk_half"][10] == pytest.approx((215 + 33.2) * PS)
    assert params["dqs"]["t_rf_err_half"] == -2 * PS
    assert "simulated with dqsdly half = 1" in params["dqs"]["t_pad_to_clk_half_method"]
    half = params["energy_half"]
    assert half["e_tx_fall_j"] == 0.06e-12 and half["e_rx_decision_j"] == 8e-15
    assert half["p_term_low_w"] == params["energy"]["p_term_low_w"] == 4.6e-3
    assert half["p_vref_w"] == params["energy"]["p_vref_w"]
    assert float(out["half_t_pad_to_clk_c128_ps"]) == pytest.approx(215 + 3.32 * 128)
    assert out["half_trained_vref"] == "33" and out["half_logic_failures"] == "0"
    from model.lane_model import ByteLane
    e4 = ByteLane(params, rate_gbps=4.0).energy()["total"]
    assert float(out["energy4_pj_bit"]) == pytest.approx(e4 * 1e12, rel=1e-5)
    scaled = dict(params, energy_half=dict(params["energy"], method=half["method"]))
    assert abs(e4 - ByteLane(scaled, rate_gbps=4.0).energy()["total"]) > 1e-16
    assert result["half_codes"] == {"zpu": 27, "zpd": 26, "vgn": [1, 1, 1], "vgp": [0, 0, 0],
                                    "vref": 33, "dqsdly": 60}
    assert result["codes"]["dqsdly"] == 100


def test_lane_steps_leave_the_half_rate_out(tmp_path, monkeypatch, capsys):
    calls, steps = [], []
    stand_in_runs(monkeypatch, calls)
    monkeypatch.setattr(mb, "run_logic", logic_stand_in(
        {"zpu": 27, "zpd": 26, "vgn": [1, 1, 1], "vgp": [0, 0, 0]}, steps))
    monkeypatch.setattr(mb, "model_figures", lambda path, trained: {"model_eye_height_mv": 1.0})
    args = mb.parse_args(["--out", str(tmp_path), "--lane-steps"])
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    result = mb.run_all(args, runner, corner, str(tmp_path))
    assert steps == ["calibrate", "train"]
    assert not [c for c in calls if c[0] in ("dqs_half", "tx_half")]
    assert "half_codes" not in result
    assert "energy4_pj_bit" not in capsys.readouterr().out


def test_sequence_without_the_logic_fails(tmp_path, monkeypatch, capsys):
    stand_in_runs(monkeypatch, [])

    def no_logic(path, step, header):
        raise mb.BenchError("the logic's training at tt did not run")

    monkeypatch.setattr(mb, "run_logic", no_logic)
    args = mb.parse_args(["--out", str(tmp_path)])
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    with pytest.raises(mb.BenchError, match="did not run"):
        mb.run_all(args, runner, corner, str(tmp_path))
    assert "ron_pu_ohm" not in capsys.readouterr().out
    assert (tmp_path / "params.json").exists()         # the block runs are kept for the logic


def test_logic_code_outside_the_table(tmp_path, monkeypatch):
    stand_in_runs(monkeypatch, [])
    monkeypatch.setattr(mb, "run_logic", lambda path, step, header: {"zpu": 63, "zpd": 26, "vgn": [1, 0, 0],
                                                             "vgp": [1, 0, 0]})
    args = mb.parse_args(["--out", str(tmp_path)])
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    with pytest.raises(mb.BenchError, match="code 63 is not in the measured table"):
        mb.run_all(args, runner, corner, str(tmp_path))


def test_sequence_typical_slew_code_runs_tx_at_the_logic_and_safe_codes(tmp_path, monkeypatch, capsys):
    calls = []
    stand_in_runs(monkeypatch, calls)
    monkeypatch.setattr(mb, "run_logic", logic_stand_in(
        {"zpu": 25, "zpd": 27, "vgn": [1, 0, 0], "vgp": [1, 0, 0]}))
    monkeypatch.setattr(mb, "model_figures", lambda path, trained: {"model_eye_height_mv": 1.0})
    args = mb.parse_args(["--out", str(tmp_path)])
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    mb.run_all(args, runner, corner, str(tmp_path))
    first = ZqPin(model_cases.zq_tables(0.7, 26, 27)).calibrate()
    assert calls[:3] == [("tx", first["zpu"], first["zpd"], (1, 0, 0), (1, 0, 0)),
                         ("tx", 25, 27, (1, 0, 0), (1, 0, 0)), ("tx", mb.TYPICAL_ZPU, mb.TYPICAL_ZPD, (1, 0, 0), (1, 0, 0))]
    out = capsys.readouterr().out
    assert "slew_rise_vns = 7\n" in out and "slew_rise_uncomp_vns = 7\n" in out


def test_logic_case_of_a_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_w2\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.param wload=3e-16\n")
    assert mb.logic_case("tt", str(header)) == "tt"
    assert mb.logic_case("ss_w2", str(header)) == "ss"
    header.write_text("* odd\n.include /x/7nm_SS.pm\n.include /x/7nm_FF.pm\n")
    with pytest.raises(mb.BenchError, match="2 sets of models"):
        mb.logic_case("odd", str(header))
    with pytest.raises(mb.BenchError, match="can't read the header"):
        mb.logic_case("odd", str(tmp_path / "none.spice"))


# ---- ZQ TRIPS AT THE COMPUTED CODES

def block_with_trips(trips, calls):
    """A stand-in for the zqcal block's decisions: 1 below each swap's trip, 0 from it on."""
    def decisions(runner, name, runs, vdd):
        calls.append([(r[1], r[3] if r[0] else r[2]) for r in runs])
        return [int((r[3] if r[0] else r[2]) < trips[r[1]]) for r in runs]
    return decisions


@pytest.mark.parametrize("computed, trips, runs", [
    ([28, 23], [28, 23], 1),     # the computed trips are the block's
    ([28, 23], [29, 23], 2),     # one code above: a second run at code 29
    ([28, 23], [28, 22], 2),     # one code below: a second run at code 21
    ([1, 127], [0, 128], 1),     # the ends of the code range need no code outside it
    ([0, 128], [1, 127], 2),
])
def test_zq_block_trips_bracketed(monkeypatch, computed, trips, runs):
    calls = []
    monkeypatch.setattr(mb, "zq_decisions", block_with_trips(trips, calls))
    assert mb.zq_block_trips(None, "zqtrip_pu", 0, computed, 0, 0.7) == trips
    assert len(calls) == runs
    assert all(0 <= code <= 127 for run in calls for _, code in run)
    if computed[0] > 0:
        assert calls[0][:2] == [(0, computed[0] - 1), (0, computed[0])]


def test_zq_block_trips_pull_down_runs_against_the_pull_up_code(monkeypatch):
    seen = []

    def decisions(runner, name, runs, vdd):
        seen.extend(runs)
        return [int(r[3] < 25) for r in runs]

    monkeypatch.setattr(mb, "zq_decisions", decisions)
    assert mb.zq_block_trips(None, "zqtrip_pd", 1, [25, 25], 26, 0.7) == [25, 25]
    # sel, swap, pu code, pd code, previous pu code, previous pd code: each code after its neighbour
    assert seen[:2] == [(1, 0, 26, 24, 26, 25), (1, 0, 26, 25, 26, 24)]


def test_zq_block_trips_too_far(monkeypatch):
    monkeypatch.setattr(mb, "zq_decisions", block_with_trips([31, 23], []))
    with pytest.raises(mb.BenchError, match="more than 1 code"):
        mb.zq_block_trips(None, "zqtrip_pu", 0, [28, 23], 0, 0.7)


def test_zq_block_trips_not_monotonic(monkeypatch):
    monkeypatch.setattr(mb, "zq_decisions", lambda runner, name, runs, vdd: [0, 1] * (len(runs) // 2))
    with pytest.raises(mb.BenchError, match="do not fall with the code"):
        mb.zq_block_trips(None, "zqtrip_pu", 0, [28, 23], 0, 0.7)


def test_zq_decision_control():
    lines = mb.zq_decision_control([(0, 1, 5, 0, 4, 0)], 0.7).split("\n")
    assert lines[:2] == ["alter Vsel dc = 0.000000", "alter Vswap dc = 0.700000"]
    # code 4 (100) to code 5 (101): bit 0 rises at 0.55 ns
    assert lines[2] == "alter @vu0[pwl] = [ 0 0.000000 0.55n 0.000000 0.57n 0.700000 ]"
    assert lines[4] == "alter @vu2[pwl] = [ 0 0.700000 0.55n 0.700000 0.57n 0.700000 ]"
    assert lines[-4:] == ["destroy all", "tran 2p 2.8n", "meas tran cmp0 find v(cmp) at=2.75n",
                          'echo "zq_cmp_0 = $&cmp0"']


# ---- APERTURE PASSES

def test_aperture_passes_bracket_the_flip(monkeypatch):
    flips = {"20": 19.3e-12, "50": 22.4e-12, "80": 25.2e-12}
    scans = []

    def scan(runner, name, taus, vdd):
        scans.append((name, {p: np.asarray(v) for p, v in taus.items()}))
        return {p: ((np.asarray(v) < flips[p]).astype(int), np.full(len(v), 14.5e-12))
                for p, v in taus.items()}

    monkeypatch.setattr(mb, "aperture_scan", scan)
    found = mb.aperture_flips(None, 0.7)
    assert [n for n, _ in scans] == ["aperture_coarse", "aperture_fine1", "aperture_fine2"]
    assert [len(t["50"]) for _, t in scans] == [7, 8, 4]
    # the finer passes lead with a decision far ahead of the edge
    assert all(t[p][0] == mb.APERTURE_COARSE[0] for _, t in scans[1:] for p in t)
    assert found["20"][0] == pytest.approx(19.375e-12)
    assert found["50"][0] == pytest.approx(22.375e-12)
    assert found["80"][0] == pytest.approx(25.125e-12)
    assert found["50"][1] == pytest.approx(14.5e-12)


def test_aperture_passes_refuse_a_second_change(monkeypatch):
    def scan(runner, name, taus, vdd):
        out = {}
        for p, v in taus.items():
            d = (np.asarray(v) < 20e-12).astype(int)
            if name == "aperture_fine2":
                d[2] = 0            # 19.5 ps reads 0 between two that read 1
            out[p] = (d, np.full(len(v), 14.5e-12))
        return out

    monkeypatch.setattr(mb, "aperture_scan", scan)
    with pytest.raises(mb.BenchError, match="change 3 times"):
        mb.aperture_flips(None, 0.7)


def test_resume_figures_read_as_numbers():
    found = {"resume_failures": "0", "resume_ns": "86.0", "resume_code_changes": "0",
             "resume_trainings": "1", "resume_prbs_errors": "0", "resume_prbs_bits": "512"}
    out = mb.resume_figures(found, "tt", "/run")
    assert out == {"resume_ns": 86.0, "resume_code_changes": 0, "resume_trainings": 1,
                   "resume_prbs_errors": 0, "resume_prbs_bits": 512}
    assert isinstance(out["resume_trainings"], int)


@pytest.mark.parametrize("change, words", [
    ({"resume_failures": "1"}, "failed"),
    ({"resume_failures": None}, "failed"),
    ({"resume_ns": None}, "resume_ns"),
    ({"resume_code_changes": "0.5"}, "resume_code_changes"),
    ({"resume_trainings": "many"}, "resume_trainings"),
])
def test_resume_figures_refused(change, words):
    found = {"resume_failures": "0", "resume_ns": "86.0", "resume_code_changes": "0",
             "resume_trainings": "0", "resume_prbs_errors": "0", "resume_prbs_bits": "512"}
    for key, value in change.items():
        if value is None:
            del found[key]
        else:
            found[key] = value
    with pytest.raises(mb.BenchError, match=words):
        mb.resume_figures(found, "tt", "/run")


def test_lane_steps_leave_the_idle_step_out(tmp_path, monkeypatch, capsys):
    stand_in_runs(monkeypatch, [])
    monkeypatch.setattr(mb, "run_logic", lambda path, step, header: (
        {"zpu": 25, "zpd": 27, "vgn": [1, 0, 0], "vgp": [1, 0, 0]} if step == "calibrate" else {"logic_train_failures": 0, "trained_zpu": 27, "trained_zpd": 26, "trained_vref": 30, "trained_dqsdly": 100, "trained_vgn": 7, "trained_vgp": 0}))
    monkeypatch.setattr(mb, "model_figures", lambda path, trained: {"model_eye_height_mv": 1.0})
    args = mb.parse_args(["--out", str(tmp_path), "--lane-steps"])
    runner = type("R", (), {"cpu": {}, "header": "header.spice"})()
    corner = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    mb.run_all(args, runner, corner, str(tmp_path))
    out = capsys.readouterr().out
    assert "trained_vref = 30" in out and "idle_mw" not in out

