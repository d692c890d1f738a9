import importlib.util
import os
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("wireload2", os.path.join(ROOT, "scripts", "wireload2.py"))
w2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(w2)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {rscale = 1.0, cscale = 1.0, wload = 0.15e-15, sigvt1 = 0.030}
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.2, cscale = 1.2, wload = 0.15e-15, sigvt1 = 0.030}
[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {rscale = 0.8, cscale = 0.8, wload = 0.15e-15, sigvt1 = 0.030}
[[spec]]
name = "eye_height_ss"
figure = "lane.eye_height_mv"
min = 70
unit = "mV"
corners = ["ss"]
[[spec]]
name = "ron_pu"
figure = "model.ron_pu_ohm"
min = 36
max = 44
unit = "Ohm"
[[spec]]
name = "channel_loss"
figure = "channel.il_4ghz_db"
max = 6
"""


def test_doubled_corners():
    text = w2.doubled_config(w2.corners(LIMITS))
    added = tomllib.loads(text)["corner"]
    assert [c["name"] for c in added] == ["tt_w2", "ss_w2", "ff_w2"]
    assert added[1]["params"]["wload"] == pytest.approx(0.30e-15)
    assert added[1]["params"]["cscale"] == 1.2 and added[1]["vdd"] == 0.665


def test_corner_without_wload_refused():
    with pytest.raises(w2.Refused, match="sets no wload"):
        w2.corners(LIMITS.replace("wload = 0.15e-15, sigvt1 = 0.030}", "sigvt1 = 0.030}", 1))


def test_rows_of_the_lane_bench_only():
    row_list = w2.rows(LIMITS, "")
    assert [r["name"] for r in row_list] == ["eye_height_ss", "ron_pu"]
    assert row_list[0]["corners"] == ("ss",) and row_list[1]["corners"] == ("tt", "ss", "ff")


def test_margin_to_the_nearer_limit():
    ron = w2.rows(LIMITS, "")[1]
    assert w2.margin(ron, 39.0) == pytest.approx(3.0)
    assert w2.margin(ron, 43.0) == pytest.approx(1.0)
    assert w2.margin(ron, 45.5) == pytest.approx(-1.5)
    assert "missed" in w2.cell(ron, {"ron_pu_ohm": 45.5}, "")
    assert w2.cell(ron, {"ron_pu_ohm": 40.0}, "").startswith("40 (+4")


def test_garbled_figure_refused():
    assert w2.figures("ron_pu_ohm = 39.5\nnoise\n", "log") == {"ron_pu_ohm": 39.5}
    with pytest.raises(w2.Refused, match="not a number"):
        w2.figures("ron_pu_ohm = 39.5x\n", "log")
    with pytest.raises(w2.Refused, match="nan"):
        w2.figures("ron_pu_ohm = nan\n", "log")


def test_table_marks_runs_missing():
    row_list = w2.rows(LIMITS, "")
    base = {"tt": ({"ron_pu_ohm": 40.0, "prbs_errors": 0}, ""), "ss": (None, "no log"),
            "ff": ({"ron_pu_ohm": 41.0}, "the lane did not finish")}
    text = w2.table(row_list, base, {}, "t")
    assert "| ron_pu | >= 36 .. <= 44 Ohm | ss | not run | not run |" in text
    assert "1x ss: no log" in text and "1x ff: the lane did not finish" in text
