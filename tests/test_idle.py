import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.spice_run import BenchError  # noqa: E402

# The bench file shares its name with the model package, so it is loaded under another name.
_spec = importlib.util.spec_from_file_location("model_bench_idle",
                                               os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

CASES = os.path.join(ROOT, "tests", "cases", "idle")
VDD = 0.7


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- SUPPLY CURRENTS TO BLOCK POWER

def currents(**changes):
    figures = {f"idle_i_{s}": -1e-6 for s in mb.IDLE_SOURCES}
    figures.update(changes)
    return figures


def test_parts_scale_each_source_by_its_copies():
    parts = mb.idle_parts(currents(idle_i_vpre=-2e-6, idle_i_vvr=-70e-6), VDD)
    assert parts["predrv"] == pytest.approx(8 * 2e-6 * VDD)
    assert parts["vrefdac"] == pytest.approx(70e-6 * VDD)
    # the DQ pin's termination times 8 and the DQS pair's two on one source
    assert parts["odt"] == pytest.approx(9 * 1e-6 * VDD)
    assert parts["zqcal"] == pytest.approx(1e-6 * VDD)


def test_parts_sign_a_delivering_source_is_positive():
    parts = mb.idle_parts(currents(idle_i_vzq=-3e-6), VDD)
    assert parts["zqcal"] > 0
    parts = mb.idle_parts(currents(idle_i_vzq=1e-12), VDD)
    assert parts["zqcal"] < 0 and parts["zqcal"] > -mb.IDLE_SINK_W


def test_parts_refuse_a_source_taking_power_back():
    with pytest.raises(BenchError, match="takes back"):
        mb.idle_parts(currents(idle_i_vdly=2e-6), VDD)


def test_parts_refuse_a_missing_current():
    figures = currents()
    del figures["idle_i_vrx"]
    with pytest.raises(BenchError, match="dqsrx"):
        mb.idle_parts(figures, VDD)


def test_state_check_accepts_the_idle_levels_and_refuses_one_off():
    figures = {f"idle_v_{n.replace('.', '_')}": level * VDD for n, level in mb.IDLE_LEVELS}
    mb.idle_state_check(figures, VDD)
    figures["idle_v_clk_f"] = 0.3
    with pytest.raises(BenchError, match="clk_f"):
        mb.idle_state_check(figures, VDD)


# ---- CLOCK PINS AND CLOCKED SUPPLY

def square_current(amplitude, period=500e-12, cycles=6, samples=200):
    t = np.linspace(0, cycles * period, cycles * samples + 1)
    i = np.where((t % period) < period / 2, amplitude, -amplitude)
    return t, i


def test_pin_charge_is_the_charge_stored_each_period():
    t, i = square_current(10e-6)
    p = mb.pin_charge_power(t, i, VDD, 1e-9, 3e-9, 500e-12)
    assert p == pytest.approx(VDD * 10e-6 / 2, rel=1e-2)


def test_pin_charge_ignores_ringing_and_scales_with_vdd():
    t, i = square_current(10e-6, samples=400)
    ringing = 20e-6 * np.where(np.arange(t.size) % 2, 1.0, -1.0)
    p = mb.pin_charge_power(t, i, VDD, 1e-9, 3e-9, 500e-12)
    assert mb.pin_charge_power(t, i + ringing, VDD, 1e-9, 3e-9, 500e-12) == \
        pytest.approx(p, rel=0.02)
    assert mb.pin_charge_power(t, i, 2 * VDD, 1e-9, 3e-9, 500e-12) == pytest.approx(2 * p)
    # the charge that flows out first is the same swing
    assert mb.pin_charge_power(t, -i, VDD, 1e-9, 3e-9, 500e-12) == pytest.approx(p, rel=2e-3)


def test_pin_charge_refuses_a_window_outside_part_periods_and_a_garbled_waveform():
    t, i = square_current(10e-6)
    with pytest.raises(BenchError, match="window"):
        mb.pin_charge_power(t, i, VDD, 2e-9, 4e-9, 500e-12)
    with pytest.raises(BenchError, match="whole"):
        mb.pin_charge_power(t, i, VDD, 1e-9, 2.2e-9, 500e-12)
    with pytest.raises(BenchError, match="waveform"):
        mb.pin_charge_power(t, i[:-1], VDD, 1e-9, 2e-9, 500e-12)
    with pytest.raises(BenchError, match="waveform"):
        mb.pin_charge_power(t[::-1], i, VDD, 1e-9, 2e-9, 500e-12)


def test_supply_power_of_a_constant_draw():
    t = np.linspace(0, 3e-9, 301)
    assert mb.supply_power(t, np.full_like(t, -5e-6), VDD, 1e-9, 3e-9) == \
        pytest.approx(VDD * 5e-6)
    with pytest.raises(BenchError):
        mb.supply_power(t, np.full_like(t, -5e-6), VDD, 2e-9, 4e-9)


def test_clock_sources_put_a_sense_source_at_every_pin():
    text = mb.idle_clock_sources(VDD)
    for name, sense in (("ck0", "Vs0"), ("ck90", "Vs90"), ("ck180", "Vs180"), ("ck270", "Vs270")):
        assert f"x{name} {name}_src {name}_drv vlog 0 bufx4" in text
        assert f"{sense} {name}_drv {name} 0" in text


def test_idle_decks_fill_every_token():
    tokens = {"HEADER": "h", "NETLIST": "n", "ROOT": ROOT}
    mb.render("idle.sp", tokens | {"VGP": "lo lo lo", "VGN": "lo lo lo", "ZPU": "lo " * 6,
                                   "ZPD": "lo " * 6, "DLY": "lo " * 8, "VREF": "lo " * 6,
                                   "READ": mb.idle_read_lines(),
                                   "STEPPING": mb.IDLE_STEPPING[0][1]})
    mb.render("idle_ser4.sp", tokens | {"CLOCKS": "", "VGP": "", "VGN": "", "TSTEP": "1p",
                                        "TSTOP": "1n", "TMAX": "2p"})
    mb.render("idle_slicer.sp", tokens | {"DQ": "0.4", "VREF": "0.5", "TSTEP": "1p",
                                          "TSTOP": "1n", "TMAX": "2p"})
    with pytest.raises(BenchError, match="not filled"):
        mb.render("idle.sp", tokens)


# ---- THE LOGIC'S POWER REPORT AND ACTIVITY

def test_power_report_totals_and_activity():
    report = mb.parse_power_report(case_text("sta_power.txt"))
    assert report["total_w"] == pytest.approx(2.255576e-4)
    assert report["leakage_w"] == pytest.approx(1.678427e-6)
    assert report["internal_w"] == pytest.approx(1.860084e-4)
    assert report["unannotated"] == 0
    assert report["ports"] == {"ck2g": 4e9, "zq_clk": 0.0, "pvt_clk": 0.0}
    assert len(report["flops"]) == 7
    assert report["flops"][2] == ("_15029_", "DFFHQx4_ASAP7_75t_R", 4e9)


def test_power_report_refuses_a_missing_section_or_a_garbled_total():
    text = case_text("sta_power.txt")
    with pytest.raises(BenchError, match="end"):
        mb.parse_power_report(text.replace("=== end", ""))
    with pytest.raises(BenchError, match="Total"):
        mb.parse_power_report(text.replace("Total       ", "Totals      "))
    with pytest.raises(BenchError, match="add up"):
        mb.parse_power_report(text.replace("2.255576e-04", "4.511152e-04"))
    with pytest.raises(BenchError, match="twice"):
        mb.parse_power_report(text + "=== power\n")
    with pytest.raises(BenchError, match="activity line"):
        mb.parse_power_report(text.replace("flop _15030_ DFFHQx4_ASAP7_75t_R 1.00000e+09",
                                           "flop _15030_ DFFHQx4_ASAP7_75t_R many"))
    with pytest.raises(BenchError, match="unannotated"):
        mb.parse_power_report(text.replace("unannotated     0", ""))


def test_flops_sorted_by_clock_rate():
    report = mb.parse_power_report(case_text("sta_power.txt"))
    counts = mb.flop_clock_counts(report["flops"], report["ports"]["ck2g"])
    assert counts == {"ck2g": 2, "clk": 2, "gated": 2, "other": 1}


def test_flop_rates_are_read_against_ck2g():
    flops = [("a", "c", 1e9), ("b", "c", 4e9)]
    # at half the reference rate the quarter-rate flop reads as ck2g and the other as neither
    assert mb.flop_clock_counts(flops, 1e9) == {"ck2g": 1, "clk": 0, "gated": 0, "other": 1}
    with pytest.raises(BenchError, match="ck2g"):
        mb.flop_clock_counts(flops, 0.0)


IDLE_TB = """idle_run_status = 0000
idle_status = 0200
idle_outputs = ser_en 0 oe 0 odt_en 0 dqsrx_en 0 dly_en 0 zq_en 0 pvt_en 0 d ffffffff
idle_window_ps = 512000
"""


def test_testbench_read_back_gives_the_window():
    assert mb.idle_tb_check(IDLE_TB) == pytest.approx(512e-9)


@pytest.mark.parametrize("old, new", [
    ("idle_status = 0200", "idle_status = 0000"),
    ("idle_run_status = 0000", "idle_run_status = 0200"),
    ("odt_en 0", "odt_en 1"),
    ("d ffffffff", "d fffffff0"),
    ("idle_window_ps = 512000\n", ""),
    ("idle_status = 0200", "idle_status = zzzz"),
])
def test_testbench_read_back_refuses_a_slice_not_idle_or_garbled(old, new):
    with pytest.raises(BenchError):
        mb.idle_tb_check(IDLE_TB.replace(old, new))
