import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def reports():
    return {"slow": case("sta_slow.txt"), "fast": case("sta_fast.txt")}


def test_known_answer():
    values = flow.figures(case("route.log"), reports())
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ps"] == 12.5
    assert values["hold_slack_slow_ps"] == 3.25
    assert values["setup_slack_fast_ps"] == 40.0
    assert values["hold_slack_fast_ps"] == 1.75
    assert values["derate_pct"] == pytest.approx(5.0)
    # d counts from the launching ck2g edge (500 ps in the late path), rx_f from clk_f's rise at 125 ps
    assert values["d_late_ps"] == pytest.approx(170.0)
    assert values["d_early_ps"] == pytest.approx(130.0)
    assert values["rx_late_ps"] == pytest.approx(80.0)
    assert values["rx_setup_slack_ps"] == pytest.approx(190.0)
    assert values["rx_early_ps"] == pytest.approx(62.0)
    assert values["rx_hold_slack_ps"] == pytest.approx(12.0)


def test_worst_in_both_orders():
    text = flow.sections(case("sta_slow.txt"))["rx_late"]
    first, second = text.split("Startpoint: ")[1:]
    for order in (first + "Startpoint: " + second, second + "Startpoint: " + first):
        late, slack = flow.extreme("Startpoint: " + order, late=True)
        assert (late, slack) == (pytest.approx(80.0), pytest.approx(190.0))
        early, _ = flow.extreme("Startpoint: " + order, late=False)
        assert early == pytest.approx(65.0)
    assert flow.derate_pct("set_timing_derate -early 0.97\nset_timing_derate -late 1.05") == pytest.approx(3.0)
    assert flow.derate_pct("set_timing_derate -late 1.04\nset_timing_derate -early 0.95") == pytest.approx(4.0)
    assert flow.route_violations("Number of violations = 0.\nNumber of violations = 7.") == 7


def test_missing_section_fails():
    broken = case("sta_slow.txt").replace("=== rx_early\n", "")
    with pytest.raises(flow.FlowError, match="rx_early"):
        flow.figures(case("route.log"), {"slow": case("sta_slow.txt"), "fast": broken})
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.figures("[INFO DRT-0198] Complete detail routing.", reports())
    with pytest.raises(flow.FlowError, match="net delays"):
        flow.derate_pct("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05")


def test_garbled_report_fails():
    garbled = case("sta_slow.txt").replace("worst slack max 12.50", "worst slack max 12.5O")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(case("route.log"), {"slow": garbled, "fast": case("sta_fast.txt")})
    cut = case("sta_fast.txt").replace("          62.00   data arrival time\n", "")
    with pytest.raises(flow.FlowError, match="no launch edge, arrival or slack"):
        flow.figures(case("route.log"), {"slow": case("sta_slow.txt"), "fast": cut})
    with pytest.raises(flow.FlowError, match="no path"):
        flow.extreme("report_checks found nothing", late=True)
    twice = case("sta_slow.txt").replace("worst slack min 3.25", "worst slack min 3.25\nworst slack min 1.00")
    with pytest.raises(flow.FlowError, match="found 2"):
        flow.figures(case("route.log"), {"slow": twice, "fast": case("sta_fast.txt")})


def test_synth_counts():
    assert flow.synth_counts(case("synth_stat.txt")) == (10, 5)
    short = case("synth_stat.txt").replace("        4   36.829   AND2x2", "        3   36.829   AND2x2")
    with pytest.raises(flow.FlowError, match="do not add up"):
        flow.synth_counts(short)
    with pytest.raises(flow.FlowError, match="one cell count"):
        flow.synth_counts(case("synth_stat.txt").replace(" cells\n", " cels\n"))
    with pytest.raises(flow.FlowError, match="no ASAP7 cells"):
        flow.synth_counts("       10 1.35E+03 cells\n")
