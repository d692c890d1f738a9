import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
import model_cases as cases  # noqa: E402
from model_cases import (PS, T_CHANNEL, T_FALL_2080, T_RISE_2080, UI, VOH, VOL,  # noqa: E402
                         erf_edge, synthetic_params)
from model.lane_model import (MAX_BIT_SHIFT, NDQ, ByteLane, eye_error_pct, lane_eye,  # noqa: E402
                              prbs7)
from model.params import load_params, validate_params  # noqa: E402

SWING = VOH - VOL


def quiet(params):
    """No noise, no aperture, no kickback: decisions follow the pad voltage alone."""
    params["slicer"].update(noise_v_rms=0.0, aperture_s=0.0, kick_v=0.0)
    return params


def prbs_byte(n):
    return np.array([prbs7(n, seed=0x7F - 11 * k) for k in range(NDQ)])


# ---- SYNTHETIC FILE

def test_synthetic_file_loads(tmp_path):
    params = load_params(cases.write(str(tmp_path)))
    assert params["schema"] == 1 and len(params["vref"]["v"]) == 64
    assert params == synthetic_params()


# ---- EYE KNOWN ANSWERS

def test_ideal_steps_give_the_whole_swing_and_one_ui():
    eye = ByteLane(synthetic_params(ideal=True)).eye()
    assert eye["height_v"] == pytest.approx(SWING, abs=1e-3)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)


def test_slow_edges_close_the_eye_by_their_isi():
    # Gaussian edges give positive pulse samples summing to 1, and PRBS7 holds 0001000 and 1110111,
    # so the height is swing * (2 p0 - 1) with p0 = erf(UI / (2 sqrt(2) sigma)) at the eye centre.
    t_2080 = 100 * PS
    sigma = t_2080 / cases.ERF_2080
    height = SWING * (2 * math.erf(UI / (2 * math.sqrt(2) * sigma)) - 1)
    eye = ByteLane(synthetic_params(t_rise=t_2080, t_fall=t_2080)).eye()
    assert eye["height_v"] == pytest.approx(height, abs=1e-3)


def test_launch_shift_moves_the_sampling_instant_exactly():
    base = synthetic_params()
    later = copy.deepcopy(base)
    later["dqs"]["t_launch"] += 10 * PS
    a, b = ByteLane(base).eye(None, 20), ByteLane(later).eye(None, 20)
    assert b["strobe_to_centre_s"] - a["strobe_to_centre_s"] == pytest.approx(10 * PS, abs=1e-16)


def test_dq_latency_moves_the_sampling_instant_back():
    base = synthetic_params()
    later = copy.deepcopy(base)
    later["tx"]["t_ck0_to_pad"] += 10 * PS
    a, b = ByteLane(base).eye(None, 20), ByteLane(later).eye(None, 20)
    shift = b["strobe_to_centre_s"] - a["strobe_to_centre_s"]
    assert shift == pytest.approx(-10 * PS, abs=0.05 * PS)


def test_strobe_instants():
    params = synthetic_params()
    params["dqs"]["t_rf_err"] = 3 * PS
    lane = ByteLane(params)
    dqs = params["dqs"]
    first = dqs["t_launch"] + dqs["t_channel"] + dqs["t_pad_to_clk"][10]
    expected = first + np.array([0, UI + 3 * PS, 2 * UI, 3 * UI + 3 * PS])
    assert np.allclose(lane.strobe_times(4, 10), expected, rtol=0, atol=1e-18)


# ---- EDGE ORDER

def test_swapped_rise_and_fall_are_refused(tmp_path):
    params = synthetic_params()
    params["tx"]["rise"], params["tx"]["fall"] = params["tx"]["fall"], params["tx"]["rise"]
    path = tmp_path / "swapped.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match=r"tx\.rise\.v: .*swapped"):
        load_params(path)
    with pytest.raises(ValueError, match=r"tx\.rise"):
        ByteLane(params)


def edge_table_voltage(table, tau):
    return np.interp(tau, table["t"], table["v"])


def test_each_transition_takes_its_own_edge():
    # Rise 20 ps, fall 60 ps: the pad after a 1->0 bit must follow the falling table and after a
    # 0->1 bit the rising one. The same check on a lane with the two shapes exchanged must fail.
    params = synthetic_params(t_rise=20 * PS, t_fall=60 * PS)
    exchanged = copy.deepcopy(params)
    exchanged["tx"]["rise"] = synthetic_params(t_rise=60 * PS)["tx"]["rise"]
    exchanged["tx"]["fall"] = synthetic_params(t_fall=20 * PS)["tx"]["fall"]
    bits = [1] * 4 + [0] * 20 + [1] * 20
    tau = np.linspace(0, 400 * PS, 81)
    t_fall = params["tx"]["t_ck0_to_pad"] + 4 * UI
    t_rise = params["tx"]["t_ck0_to_pad"] + 24 * UI

    def worst(p):
        lane = ByteLane(p)
        return max(np.max(np.abs(lane.pad_voltage(bits, t_fall + tau)
                                 - edge_table_voltage(params["tx"]["fall"], tau))),
                   np.max(np.abs(lane.pad_voltage(bits, t_rise + tau)
                                 - edge_table_voltage(params["tx"]["rise"], tau))))

    assert worst(params) < 1e-4
    assert worst(exchanged) > 0.05


def test_unsettled_table_is_not_stretched():
    # A rising table that ends 3 % of the swing short of VOH (a slow tail): inside the table the
    # pad follows it as measured, and once the edge has settled the pad is at VOH.
    params = synthetic_params()
    rise = params["tx"]["rise"]
    short = 0.03 * (VOH - VOL)
    rise["v"] = [v - short * (v - VOL) / (VOH - VOL) for v in rise["v"]]
    lane = ByteLane(params)
    bits = [1] * 4 + [0] * 20 + [1] * 40
    t_rise = params["tx"]["t_ck0_to_pad"] + 24 * UI
    tau = np.linspace(0, rise["t"][-1] - 1 * PS, 161)
    inside = lane.pad_voltage(bits, t_rise + tau)
    assert np.max(np.abs(inside - edge_table_voltage(rise, tau))) < 1e-4
    assert lane.pad_voltage(bits, [t_rise + rise["t"][-1] + 8 * UI])[0] == pytest.approx(VOH)


def test_superposition_of_close_edges():
    # A lone 0 between ones: the pad is VOH + (fall(t - t0) - VOH) + (rise(t - t1) - VOL).
    params = synthetic_params(t_rise=60 * PS, t_fall=60 * PS)
    lane = ByteLane(params)
    t0 = params["tx"]["t_ck0_to_pad"] + 5 * UI
    t = t0 + np.linspace(0, 600 * PS, 121)
    expected = (VOH + edge_table_voltage(params["tx"]["fall"], t - t0) - VOH
                + edge_table_voltage(params["tx"]["rise"], t - t0 - UI) - VOL)
    assert np.max(np.abs(lane.pad_voltage([1] * 5 + [0] + [1] * 10, t) - expected)) < 1e-4


def test_rise_and_fall_latencies_apart():
    # Rising edges 6 ps late, falling ones 6 ps early: each edge follows its own table at its own
    # latency, and the ideal eye narrows by the 12 ps between them.
    params = synthetic_params(t_rise=20 * PS, t_fall=60 * PS)
    base = params["tx"]["t_ck0_to_pad"]
    params["tx"].update(t_ck0_to_pad_rise=base + 6 * PS, t_ck0_to_pad_fall=base - 6 * PS)
    lane = ByteLane(params)
    bits = [1] * 4 + [0] * 20 + [1] * 20
    tau = np.linspace(0, 400 * PS, 81)
    fall = lane.pad_voltage(bits, base - 6 * PS + 4 * UI + tau)
    rise = lane.pad_voltage(bits, base + 6 * PS + 24 * UI + tau)
    assert np.max(np.abs(fall - edge_table_voltage(params["tx"]["fall"], tau))) < 1e-4
    assert np.max(np.abs(rise - edge_table_voltage(params["tx"]["rise"], tau))) < 1e-4

    ideal = synthetic_params(ideal=True)
    ideal["tx"].update(t_ck0_to_pad_rise=base + 6 * PS, t_ck0_to_pad_fall=base - 6 * PS)
    assert ByteLane(ideal).eye()["width_ui"] == pytest.approx(1 - 12 * PS / UI, abs=0.01)


def test_aperture_centre_moves_the_sampling_instant():
    params = synthetic_params()
    centre, _ = centre_and_edge_codes(ByteLane(params))
    bits = prbs_byte(128)
    for shift, fails in ((0.0, False), (UI / 2, True), (-UI / 2, True)):
        params["slicer"]["aperture_centre_s"] = shift
        lane = ByteLane(params)
        assert (lane.errors(bits, lane.decide(bits, 32, centre)).sum() > 0) == fails
        eye = lane.eye(None, centre)
        assert eye["sample_to_centre_s"] - eye["strobe_to_centre_s"] == pytest.approx(shift,
                                                                                     abs=1e-18)


def test_aperture_averages_the_pad():
    params = synthetic_params(ideal=True)
    params["slicer"]["aperture_s"] = 16 * PS
    lane = ByteLane(params)
    bits = [1] * 4 + [0] * 12
    t_step = params["tx"]["t_ck0_to_pad"] + 4 * UI + cases.T_CHANNEL - 0.5e-15
    after, before = lane.slicer_input(bits, [t_step + 4 * PS, t_step - 4 * PS])
    assert after == pytest.approx(VOH - 0.75 * SWING, abs=1e-4)
    assert before == pytest.approx(VOH - 0.25 * SWING, abs=1e-4)


# ---- DECISIONS

def centre_and_edge_codes(lane):
    offset = lane.eye(None, 0)["strobe_to_centre_s"]
    centre = int(round(-offset / cases.DLY_STEP))
    return centre, centre + int(round(UI / 2 / cases.DLY_STEP))


def test_centred_strobe_passes_and_edge_strobe_fails():
    lane = ByteLane(synthetic_params())
    centre, edge = centre_and_edge_codes(lane)
    bits = prbs_byte(254)
    compared = NDQ * (254 - 2 * MAX_BIT_SHIFT)
    assert lane.errors(bits, lane.decide(bits, 32, centre)).sum() == 0
    assert lane.errors(bits, lane.decide(bits, 32, edge)).sum() > 0.02 * compared


def test_decide_returns_a_decision_per_strobe_edge():
    lane = ByteLane(synthetic_params())
    bits = prbs_byte(64)
    decisions = lane.decide(bits, 32, 3)
    assert decisions.shape == (NDQ, 64) and np.issubdtype(decisions.dtype, np.integer)
    assert set(np.unique(decisions)) <= {0, 1}


def test_bits_before_the_stream_are_idle_high():
    params = quiet(synthetic_params())
    lane = ByteLane(params)
    centre, _ = centre_and_edge_codes(lane)
    params["tx"]["t_ck0_to_pad"] += 2 * UI
    lane = ByteLane(params)
    decisions = lane.decide(np.zeros((NDQ, 12), dtype=int), 32, centre)
    assert (decisions[:, :2] == 1).all() and (decisions[:, 2:] == 0).all()


def test_dead_lane_decides_zero():
    lane = ByteLane(synthetic_params())
    lane.dead = True
    assert not lane.decide(np.ones((NDQ, 40), dtype=int), 32, 3).any()


@pytest.mark.parametrize("bits, vref_code, dly_code, words", [
    (np.ones((NDQ - 1, 8)), 32, 3, "shape"),
    (np.full((NDQ, 8), 2), 32, 3, "only 0 and 1"),
    (np.ones((NDQ, 8)), 64, 3, "vref_code"),
    (np.ones((NDQ, 8)), 32, 256, "dly_code"),
    (np.ones((NDQ, 8)), 32, -1, "dly_code"),
])
def test_decide_refuses_bad_arguments(bits, vref_code, dly_code, words):
    with pytest.raises(ValueError, match=words):
        ByteLane(synthetic_params()).decide(bits, vref_code, dly_code)


def lane_at_threshold(distance_below_voh, offsets=(0.015, -0.015), kick=0.0, noise=0.0,
                      common=None):
    params = quiet(synthetic_params())
    params["vref"]["v"][40] = VOH - distance_below_voh
    params["slicer"].update(offset_v=list(offsets), kick_v=kick, noise_v_rms=noise)
    if common is not None:
        params["slicer"]["kick_common_v"] = common
    return ByteLane(params)


def test_slicer_offsets_by_phase():
    # VREF 10 mV under the high level: slicer_r (+15 mV) reads 0, slicer_f (-15 mV) reads 1.
    decisions = lane_at_threshold(0.010).decide(np.ones((NDQ, 8), dtype=int), 40, 3)
    assert (decisions[:, 0::2] == 0).all() and (decisions[:, 1::2] == 1).all()


def test_kickback_follows_the_previous_byte_decision():
    # VREF 20 mV under the high level, kick 40 mV: after a byte of ones VREF rises past the pad, so
    # slicer_f reads 0; after a byte of zeros it falls and slicer_r reads 1 again.
    decisions = lane_at_threshold(0.020, kick=0.040).decide(np.ones((NDQ, 8), dtype=int), 40, 3)
    assert (decisions[:, 0::2] == 1).all() and (decisions[:, 1::2] == 0).all()


def test_common_kick_shifts_every_later_decision():
    # VREF 20 mV under the high level and a common kick of +30 mV: only the first decision,
    # with no kick before it, reads the ones.
    ones = np.ones((NDQ, 8), dtype=int)
    decisions = lane_at_threshold(0.020, offsets=(0.0, 0.0), common=0.030).decide(ones, 40, 3)
    assert (decisions[:, 0] == 1).all() and (decisions[:, 1:] == 0).all()
    decisions = lane_at_threshold(0.020, offsets=(0.0, 0.0), common=-0.030).decide(ones, 40, 3)
    assert (decisions == 1).all()


def test_noise_is_gaussian_of_the_stated_rms():
    # Threshold one sigma under the high level: 15.87 % of the ones read 0 (2.3 % at half the
    # sigma, 30.9 % at twice).
    lane = lane_at_threshold(0.010, offsets=(0.0, 0.0), noise=0.010)
    decisions = lane.decide(np.ones((NDQ, 4000), dtype=int), 40, 3)
    assert np.mean(decisions == 0) == pytest.approx(0.1587, abs=0.015)
    again = lane_at_threshold(0.010, offsets=(0.0, 0.0), noise=0.010)
    assert (again.decide(np.ones((NDQ, 4000), dtype=int), 40, 3) == decisions).all()


def test_checker_alignment_absorbs_whole_bits():
    lane = ByteLane(synthetic_params())
    bits = prbs_byte(100)
    for shift in (-3, 0, 2):
        decisions = np.roll(bits, shift, axis=1)
        assert lane.errors(bits, decisions).sum() == 0
    assert lane.errors(bits, 1 - bits).min() > 30


def test_margin_scan_is_a_bathtub():
    # Edges of 100 ps leave an eye of 0.17 V about 0.50 V, inside the VREF range 0.35 to 0.63 V.
    lane = ByteLane(synthetic_params(t_rise=100 * PS, t_fall=100 * PS))
    centre, edge = centre_and_edge_codes(lane)
    scan = lane.margin_scan(32, centre, nbits=64, dly_codes=[centre, edge],
                            vref_codes=[0, 32, 63])
    assert scan["errors_by_dly"][0] == 0 and scan["errors_by_dly"][1] > 0
    assert scan["errors_by_vref"][1] == 0
    assert scan["errors_by_vref"][0] > 0 and scan["errors_by_vref"][2] > 0


# ---- CALIBRATION ANSWERS

def test_zq_comparator_from_resistor_legs():
    # Legs of 240 ohm at code 31 (pull-up) and 28 (pull-down), 1.2 % a code: at 240 ohm the pin
    # sits at VDDQ/2 with code 31, and the 8 mV thresholds at 0.35 V are 2.3 % of the pin's
    # divider, about two codes each side.
    lane = ByteLane(synthetic_params())
    for swap in (0, 1):
        pu = [lane.zq_cmp(0, swap, code, 0) for code in range(cases.ZQ_CODES)]
        trip = pu.index(0)
        assert pu == [1] * trip + [0] * (cases.ZQ_CODES - trip)
        v = lane.zq.thresholds[swap]
        r = cases.leg_ohm(trip, 31)
        assert 0.7 * 240 / (240 + r) > v                         # first code that reads 0
        r = cases.leg_ohm(trip - 1, 31)
        assert 0.7 * 240 / (240 + r) < v                         # last code that reads 1
    found = lane.zq.calibrate()
    assert found["pu_trip"][0] > found["zpu"] > found["pu_trip"][1]
    assert abs(found["zpu"] - 31) <= 1
    assert abs(found["zpd"] - (28 + found["zpu"] - 31)) <= 1     # the pull-down matches zpu


def test_zq_pull_down_follows_the_live_pull_up_code():
    # A stronger pull-up at mid needs a stronger pull-down to bring mid down to the threshold.
    lane = ByteLane(synthetic_params())
    weak = lane.zq.trip(1, 0, 20)
    strong = lane.zq.trip(1, 0, 40)
    assert strong > weak + 8
    assert [lane.zq_cmp(1, 0, 40, c) for c in range(cases.ZQ_CODES)].index(0) == strong


def test_zq_resistor_moves_the_codes_the_right_way():
    low, mid, high = (ByteLane(synthetic_params(), zq_resistor=r).zq.calibrate()
                      for r in (228.0, 240.0, 252.0))
    assert low["zpu"] > mid["zpu"] > high["zpu"]
    assert low["zpd"] > mid["zpd"] > high["zpd"]


def test_zq_open_and_shorted_pins_read_the_rails():
    lane = ByteLane(synthetic_params(), zq_resistor=math.inf)
    assert lane.zq.calibrate()["pu_trip"] == [0, 0]
    lane.zq_resistor = 0.0
    assert lane.zq.calibrate()["pu_trip"] == [cases.ZQ_CODES, cases.ZQ_CODES]


@pytest.mark.parametrize("ohm", [-1.0, math.nan, "240", True])
def test_zq_resistor_refuses_bad_values(ohm):
    with pytest.raises(ValueError, match="zq resistor"):
        ByteLane(synthetic_params(), zq_resistor=ohm)


@pytest.mark.parametrize("args", [(2, 0, 0, 0), (0, 2, 0, 0), (0, 0, 128, 0), (1, 0, 0, -1),
                                  (0, True, 0, 0)])
def test_zq_cmp_refuses_bad_arguments(args):
    with pytest.raises(ValueError, match="zq_cmp"):
        ByteLane(synthetic_params()).zq_cmp(*args)


def test_pvt_codes():
    params = synthetic_params()
    params["pvt"].update(pcode=0, ncode=3)
    assert ByteLane(params).pvt_codes() == (0, 3)


# ---- TX CODES

def two_code_sets():
    """The file's own set, and one at other ZQ codes with a 20 mV lower VOL and a later fall."""
    params = synthetic_params()
    other = json.loads(json.dumps(params["tx"]))
    other.update(zpu=25, zpd=26, vol=params["tx"]["vol"] - 0.02)
    other["fall"] = erf_edge(VOH, VOL - 0.02, T_FALL_2080, T_CHANNEL + 5 * PS)
    other["rise"] = erf_edge(VOL - 0.02, VOH, T_RISE_2080)
    params["tx_sets"] = [other]
    return params


def test_a_changed_code_changes_the_pad():
    lane = ByteLane(two_code_sets())
    bits = [1, 0, 0, 0, 1, 1, 0, 1] * 4
    t = np.arange(0, 30 * UI, UI / 8)
    own = lane.pad_voltage(bits, t)
    lane.set_tx_codes(25, 26, 1, 1)
    other = lane.pad_voltage(bits, t)
    assert np.max(np.abs(other - own)) > 0.015
    assert min(other) == pytest.approx(VOL - 0.02, abs=1e-3)
    lane.set_tx_codes(31, 28, 1, 1)
    assert np.array_equal(lane.pad_voltage(bits, t), own)


def test_decide_takes_the_logic_codes():
    lane = ByteLane(two_code_sets())
    bits = np.array([prbs7(64, seed=0x7F - 11 * k) for k in range(8)])
    lane.decide(bits, 32, 20, tx_codes=(25, 26, 1, 1))
    assert lane.tx_codes == (25, 26, 1, 1)


@pytest.mark.parametrize("codes", [(26, 26, 1, 1), (31, 28, 7, 7), (25, 26, 1, 0)])
def test_a_code_set_with_no_measured_edge_is_refused(codes):
    lane = ByteLane(two_code_sets())
    bits = np.array([prbs7(64, seed=0x7F - 11 * k) for k in range(8)])
    with pytest.raises(ValueError, match="no measured edge"):
        lane.decide(bits, 32, 20, tx_codes=codes)


def test_a_further_set_needs_no_slew_but_the_own_set_does(tmp_path):
    params = two_code_sets()
    for key in ("slew_rise_vns", "slew_fall_vns"):
        del params["tx_sets"][0][key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    load_params(path)
    del params["tx"]["slew_rise_vns"]
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match=r"tx\.slew_rise_vns: missing"):
        load_params(path)


def test_a_code_set_measured_twice_is_refused(tmp_path):
    params = two_code_sets()
    params["tx_sets"].append(params["tx_sets"][0])
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match=r"tx_sets\[1\]: the codes .* measured twice"):
        load_params(path)


# ---- RATES

def test_half_rate_uses_its_own_strobe_table():
    params = synthetic_params()
    lane = ByteLane(params, rate_gbps=4.0)
    assert lane.ui == pytest.approx(2 * UI, rel=1e-12, abs=0)
    dqs = params["dqs"]
    first = dqs["t_launch"] + dqs["t_channel_half"] + dqs["t_pad_to_clk_half"][10]
    assert lane.strobe_times(1, 10)[0] == pytest.approx(first, rel=1e-12, abs=0)


def test_half_rate_uses_its_own_rf_error():
    params = synthetic_params()
    full, half = ByteLane(params), ByteLane(params, rate_gbps=4.0)
    dqs = params["dqs"]
    for lane, table, rf_err, ui in ((full, "t_pad_to_clk", dqs["t_rf_err"], UI),
                                    (half, "t_pad_to_clk_half", dqs["t_rf_err_half"], 2 * UI)):
        t = lane.strobe_times(2, 10)
        assert t[1] - t[0] == pytest.approx(ui + rf_err, rel=1e-12, abs=0)
    assert dqs["t_rf_err_half"] != dqs["t_rf_err"]


@pytest.mark.parametrize("key, value, words", [
    ("t_rf_err_half", None, "t_rf_err_half: missing"),
    ("t_rf_err_half", 300 * PS, "t_rf_err_half: .* outside"),
    ("t_channel_half", None, "t_channel_half: missing"),
    ("t_channel_half", "150p", "t_channel_half: expected a number"),
    ("t_pad_to_clk_half_method", None, "t_pad_to_clk_half_method: missing"),
    ("t_pad_to_clk_half_method", " ", "t_pad_to_clk_half_method: expected non-empty text"),
])
def test_half_rate_table_fields_refused(key, value, words):
    params = synthetic_params()
    if value is None:
        del params["dqs"][key]
    else:
        params["dqs"][key] = value
    with pytest.raises(ValueError, match=words):
        validate_params(params)


def test_half_rate_without_its_table_is_refused():
    params = synthetic_params()
    del params["dqs"]["t_pad_to_clk_half"]
    with pytest.raises(ValueError, match="t_pad_to_clk_half"):
        ByteLane(params, rate_gbps=4.0)
    with pytest.raises(ValueError, match="rate_gbps"):
        ByteLane(synthetic_params(), rate_gbps=5.0)


# ---- ENERGY

def test_energy_known_answer():
    # Per DQ: 0 1 1 0 0 0 0 0 after the idle 1, so 6 low bits, 1 rise, 2 falls.
    params = synthetic_params()
    lane = ByteLane(params)
    bits = np.tile([0, 1, 1, 0, 0, 0, 0, 0], (NDQ, 1))
    for rate, ui, key in ((8.0, UI, "energy"), (4.0, 2 * UI, "energy_half")):
        e = params[key]
        got = lane.energy(rate_gbps=rate, tx_bits=bits)
        assert got["termination"] == pytest.approx(6 * e["p_term_low_w"] * ui / 8, rel=1e-12, abs=0)
        assert got["tx"] == pytest.approx((e["e_tx_rise_j"] + 2 * e["e_tx_fall_j"]
                                           + 2 * e["e_tx_clock_j"]) / 8, rel=1e-12, abs=0)
        assert got["rx"] == pytest.approx(e["e_rx_decision_j"], rel=1e-12, abs=0)
        shared = 4 * e["e_dqs_cycle_j"] + 8 * ui * (e["p_dqs_static_w"] + e["p_vref_w"])
        assert got["shared"] == pytest.approx(shared / 8 / 8, rel=1e-12, abs=0)
        assert got["total"] == pytest.approx(got["termination"] + got["tx"] + got["rx"]
                                             + got["shared"], rel=1e-12, abs=0)


def test_energy_at_half_rate_needs_its_own_block_energies():
    params = synthetic_params()
    del params["energy_half"]
    lane = ByteLane(params, rate_gbps=4.0)
    assert lane.energy(rate_gbps=8.0)["total"] > 0
    with pytest.raises(ValueError, match="energy_half: missing"):
        lane.energy()


@pytest.mark.parametrize("key, value, words", [
    ("e_tx_rise_j", "0.2p", "energy_half.e_tx_rise_j: expected a number"),
    ("e_dqs_cycle_j", -1e-13, "energy_half.e_dqs_cycle_j: .* outside"),
    ("p_vref_w", None, "energy_half.p_vref_w: missing"),
    ("method", {"tx": "x", "dqs": "x", "rx": "x"}, "energy_half.method.dc: missing"),
    ("method", None, "energy_half.method.tx: missing"),
])
def test_garbled_half_rate_energies_refused(key, value, words):
    params = synthetic_params()
    if value is None:
        del params["energy_half"][key]
    else:
        params["energy_half"][key] = value
    with pytest.raises(ValueError, match=words):
        validate_params(params)


def test_energy_of_prbs7_counts_its_low_bits():
    params = synthetic_params()
    lane = ByteLane(params)
    got = lane.energy()
    assert got["bits"] == 127
    assert got["termination"] == pytest.approx(63 / 127 * params["energy"]["p_term_low_w"] * UI,
                                               rel=1e-12, abs=0)


# ---- COMPARISON WITH THE TRANSISTOR LANE

LANE = {"height_v": 0.100, "width_ui": 0.60, "strobe_to_centre_s": 0.0, "ui": UI}


def model_eye(**change):
    return dict(LANE, **change)


@pytest.mark.parametrize("change, worst_key, worst", [
    ({"height_v": 0.115}, "height_pct", 15.0),
    ({"height_v": 0.085}, "height_pct", 15.0),
    ({"width_ui": 0.54}, "width_pct", 10.0),
    ({"width_ui": 0.66}, "width_pct", 10.0),
    ({"strobe_to_centre_s": 0.075 * UI}, "centre_pct", 12.5),
    ({"strobe_to_centre_s": -0.075 * UI}, "centre_pct", 12.5),
    ({"height_v": 0.105, "width_ui": 0.66, "strobe_to_centre_s": 0.03 * UI}, "width_pct", 10.0),
    ({"height_v": 0.110, "width_ui": 0.57, "strobe_to_centre_s": 0.03 * UI}, "height_pct", 10.0),
    ({"height_v": 0.103, "width_ui": 0.63, "strobe_to_centre_s": -0.045 * UI}, "centre_pct", 7.5),
])
def test_eye_error_is_the_worst_of_three(change, worst_key, worst):
    errors = eye_error_pct(model_eye(**change), LANE)
    assert errors[worst_key] == pytest.approx(worst, abs=1e-9)
    assert errors["worst_pct"] == pytest.approx(worst, abs=1e-9)


def test_eye_error_wraps_whole_bits():
    errors = eye_error_pct(model_eye(strobe_to_centre_s=UI - 0.03 * UI), LANE)
    assert errors["centre_pct"] == pytest.approx(5.0, abs=1e-9)


def test_eye_error_refuses_a_closed_lane_eye_and_other_uis():
    with pytest.raises(ValueError, match="closed"):
        eye_error_pct(model_eye(), dict(LANE, width_ui=0.0))
    with pytest.raises(ValueError, match="different UIs"):
        eye_error_pct(model_eye(ui=2 * UI), LANE)
    with pytest.raises(ValueError, match="finite"):
        eye_error_pct(model_eye(height_v=math.nan), LANE)


def test_lane_eye_from_printed_figures():
    eye = lane_eye({"eye_height_mv": 100.0, "eye_width_ui": 0.6, "strobe_to_centre_ps": -5.0}, UI)
    assert eye == pytest.approx({"height_v": 0.1, "width_ui": 0.6, "strobe_to_centre_s": -5e-12,
                                 "ui": UI}, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="strobe_to_centre_ps"):
        lane_eye({"eye_height_mv": 100.0, "eye_width_ui": 0.6}, UI)


def test_model_eye_against_itself_has_no_error():
    eye = ByteLane(synthetic_params()).eye(None, 20)
    assert eye_error_pct(eye, eye)["worst_pct"] == 0.0


# ---- PARAMETER FILE

def set_key(params, key, value):
    *path, last = key.split(".")
    node = params
    for part in path:
        node = node[part]
    if value is DELETE:
        del node[last]
    else:
        node[last] = value


DELETE = object()
FALL_T = synthetic_params()["tx"]["fall"]["t"]
FALL_T_BACK = FALL_T[:5] + [FALL_T[6], FALL_T[5]] + FALL_T[7:]
RISE_T_SHORT = [x * 0.5 for x in synthetic_params()["tx"]["rise"]["t"]]


@pytest.mark.parametrize("key, value, words", [
    ("slicer.kick_v", DELETE, r"slicer\.kick_v: missing"),
    ("energy.p_vref_w", DELETE, r"energy\.p_vref_w: missing"),
    ("vdd", "0.7", r"vdd: expected a number"),
    ("ui", True, r"ui: expected a number"),
    ("zq.pd_against_pu_code", 31.0, r"zq\.pd_against_pu_code: expected an integer"),
    ("tx.voh", math.nan, r"tx\.voh: nan is not a finite"),
    ("slicer.noise_v_rms", math.inf, r"slicer\.noise_v_rms: inf"),
    ("schema", 2, r"schema: version 2"),
    ("tx.fall.t", FALL_T_BACK, r"tx\.fall\.t: time does not increase"),
    ("tx.rise.t", RISE_T_SHORT, r"tx\.rise\.t: the response spans"),
    ("vref.v", [0.5] * 63, r"vref\.v: 63 entries, expected 64"),
    ("dqs.t_pad_to_clk", [1e-10] * 255, r"dqs\.t_pad_to_clk: 255 entries"),
    ("byte.skew_s", [6e-12] + [0.0] * 7, r"byte\.skew_s\[0\]: 6e-12 is outside"),
    ("pvt.pcode", 2, r"pvt\.pcode: 2 is not a thermometer code"),
    ("zq.pu_trip", [28], r"zq\.pu_trip: 1 entries, expected 2"),
    ("zq.rtt", {"x": 60.0}, r"zq\.rtt: 'x' is not a code"),
    ("zq.cmp_v", [0.34, 0.36], r"zq\.cmp_v: the straight threshold"),
    ("zq.leg_pu_i", [[1e-3] * 128], r"zq\.leg_pu_i: 1 entries, expected 2"),
    ("zq.leg_pd_i", [[1e-3] * 128, [0.0] * 128], r"zq\.leg_pd_i\[1\]\[0\]: 0 is outside \(0"),
    ("tx.zpu", 128, r"tx\.zpu: 128 is outside"),
    ("tx_sets", [{"zpu": 1}], r"tx_sets\[0\]: tx\.zpd: missing"),
    ("tx.vol", 0.68, r"tx\.vol: .* not at least 50 mV below"),
    ("dqs", [], r"dqs: expected an object"),
    ("tx.t_ck0_to_pad_rise", -1e-12, r"tx\.t_ck0_to_pad_rise: -1e-12 is outside"),
    ("slicer.aperture_centre_s", 2e-10, r"slicer\.aperture_centre_s: 2e-10 is outside"),
])
def test_load_params_refuses_bad_fields(tmp_path, key, value, words):
    params = synthetic_params()
    set_key(params, key, value)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match=words):
        load_params(path)


def test_load_params_refuses_a_garbled_or_missing_file(tmp_path):
    text = json.dumps(synthetic_params())
    path = tmp_path / "cut.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError, match="not a JSON file"):
        load_params(path)
    with pytest.raises(ValueError, match="cannot read"):
        load_params(tmp_path / "absent.json")
    path.write_text("[1, 2]")
    with pytest.raises(ValueError, match="params: expected an object"):
        load_params(path)
