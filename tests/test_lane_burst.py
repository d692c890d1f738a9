"""The lane bench's read burst: the DQ pattern, the strobe's preamble and postamble, the dummy pads."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import lane  # noqa: E402
from model.lane_model import prbs7  # noqa: E402

PARAMS_TT = os.path.join(ROOT, "model", "params", "tt.json")
CODES_TT = {"zpu": 42, "zpd": 39, "vgp": [1, 0, 0], "vgn": [1, 0, 0], "vref": 36, "dqsdly": 32}


def test_burst_starts_on_a_quiet_line_and_ends_on_one():
    bits = lane.bits_pattern(127)
    assert len(bits) % 4 == 0
    assert bits[:lane.QUIET] == [1] * lane.QUIET
    start = lane.QUIET + lane.PREAMBLE
    assert bits[lane.QUIET:start] == [1, 0] * (lane.PREAMBLE // 2)
    assert bits[start:start + 127] == prbs7(127)
    assert set(bits[start + 127:]) == {1} and len(bits[start + 127:]) >= 8


@pytest.mark.parametrize("n_prbs", [127, 128, 200])
def test_strobe_has_its_preamble_and_postamble(n_prbs):
    first, last = lane.strobe_slots(n_prbs)
    assert first == lane.QUIET - lane.STROBE_PREAMBLE >= 0
    last_bit = lane.QUIET + lane.PREAMBLE + n_prbs - 1
    assert last - last_bit in (lane.STROBE_POSTAMBLE, lane.STROBE_POSTAMBLE + 1)
    assert (last - first + 1) % 2 == 0


def edges_of(pwl_text):
    values = [float(x) for x in pwl_text.split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert (np.diff(t) >= 0).all()
    return t, v


def test_strobe_pwl_rises_first_and_ends_where_it_started():
    first, last = lane.strobe_slots(127)
    t, v = edges_of(lane.strobe_pwl(first, last, 1e-9, 0.0, 0.7))
    assert v[0] == 0.0 and v[-1] == 0.0
    ups = np.nonzero(np.diff(v) > 0)[0]
    downs = np.nonzero(np.diff(v) < 0)[0]
    assert len(ups) + len(downs) == last - first + 1
    assert t[ups[0]] == pytest.approx(1e-9) and ups[0] < downs[0]
    assert t[downs[0]] - t[ups[0]] == pytest.approx(lane.UI)
    # the complement starts high and falls first
    t, v = edges_of(lane.strobe_pwl(first, last, 1e-9, 0.7, 0.0))
    assert v[0] == 0.7 and v[-1] == 0.7 and np.diff(v)[np.nonzero(np.diff(v))[0][0]] < 0


def test_replay_follows_the_model_pad_behind_the_pad_impedance():
    from model.lane_model import ByteLane
    from model.params import load_params
    bits = lane.bits_pattern(127)
    t0, tstop = 0.6e-9, 0.6e-9 + len(bits) * lane.UI
    t, v = edges_of(lane.replay_pwl(PARAMS_TT, CODES_TT, bits, t0, tstop))
    model = ByteLane(load_params(PARAMS_TT))
    model.set_tx_codes(42, 39, 1, 1)
    fine = np.arange(0.0, tstop - t0, lane.REPLAY_STEP)
    pad = model.pad_voltage(bits, fine)
    slope = np.gradient(pad, fine)
    at = np.rint((t[1:] - t0) / lane.REPLAY_STEP).astype(int)
    assert np.allclose(fine[at] + t0, t[1:], rtol=0, atol=1e-15)
    # quiet before bit 0: the high level; the source leads the pad by R C dv/dt
    assert v[0] == pytest.approx(model.voh, abs=1e-4)
    tau = lane.PAD_SOURCE_OHM * lane.PAD_F * load_params(PARAMS_TT)["cscale"]
    assert np.allclose(v[1:], pad[at] + tau * slope[at], rtol=0, atol=1e-5)
    assert np.abs(tau * slope).max() > 0.01
    # thinned: within its tolerance of the fine source
    source = pad + tau * slope
    assert np.max(np.abs(np.interp(fine + t0, t[1:], v[1:]) - source)) <= lane.REPLAY_TOL + 1e-5
    assert len(t) < fine.size / 3
    assert 3e-12 < tau < 8e-12


def test_replay_refuses_codes_without_measured_edges():
    bits = lane.bits_pattern(127)
    with pytest.raises(ValueError, match="no measured edge"):
        lane.replay_pwl(PARAMS_TT, dict(CODES_TT, zpu=40), bits, 0.6e-9, 20e-9)


def test_thin_keeps_only_the_corners_a_pwl_needs():
    t = np.linspace(0.0, 1.0, 101)
    assert lane.thin(t, 2.0 * t, 1e-6) == [0, 100]
    tri = np.minimum(t, 1.0 - t)
    assert lane.thin(t, tri, 1e-6) == [0, 50, 100]
    rng = np.random.default_rng(7)
    v = np.cumsum(rng.normal(0, 1e-3, t.size))
    keep = lane.thin(t, v, 2e-3)
    assert keep[0] == 0 and keep[-1] == 100 and len(keep) < 101
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 2e-3 + 1e-12
