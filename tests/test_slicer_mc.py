import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("slicer_mc", os.path.join(ROOT, "benches", "slicer_mc.py"))
mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc)


def test_statistics_known_answer():
    # Offsets +-2 mV about a 1 mV mean: sample sigma 2 * sqrt(10 / 9) mV, figure 3 sigma + |mean|.
    offsets = [(1 + 2 * (-1) ** k) * 1e-3 for k in range(10)]
    figures = mc.statistics(offsets, list(range(10)))
    sigma = 2 * np.sqrt(10 / 9)
    assert figures["offset_sigma_mv"] == pytest.approx(sigma)
    assert figures["offset_3sigma_mv"] == pytest.approx(3 * sigma + 1)
    flipped = mc.statistics([-x for x in offsets], list(range(10)))
    assert flipped["offset_3sigma_mv"] == pytest.approx(3 * sigma + 1)
    assert flipped["offset_mean_mv"] == pytest.approx(-1)


def test_statistics_refuses_short_or_broken_samples():
    with pytest.raises(mc.BenchError, match="too few"):
        mc.statistics([1e-3] * 5, list(range(5)))
    with pytest.raises(mc.BenchError, match="offsets for"):
        mc.statistics([1e-3] * 12, list(range(10)))
    with pytest.raises(mc.BenchError, match="not finite"):
        mc.statistics([1e-3] * 11 + [float("nan")], list(range(12)))


def test_draws_scale_with_fins():
    big = mc.draws(7, [1] * 4000, 0.03)
    wide = mc.draws(7, [16] * 4000, 0.03)
    assert np.std(big) == pytest.approx(0.03, rel=0.05)
    assert np.std(wide) == pytest.approx(0.03 / 4, rel=0.05)
    assert np.array_equal(mc.draws(7, [2, 3], 0.03), mc.draws(7, [2, 3], 0.03))


def test_bisection_finds_a_known_threshold():
    interval = (-mc.SPAN, mc.SPAN)
    for _ in range(mc.BITS):
        mid = 0.5 * sum(interval)
        interval = mc.halve(interval, int(mid >= 0.0137))
    assert mc.threshold(interval, mc.SPAN, "case") == pytest.approx(0.0137, abs=1e-3)
    with pytest.raises(mc.BenchError, match="outside"):
        mc.threshold((mc.SPAN - 1e-3, mc.SPAN), mc.SPAN, "case")
    with pytest.raises(mc.BenchError, match="not 0 or 1"):
        mc.halve((0.0, 1e-3), 2)


def test_forced_decisions_checked():
    with pytest.raises(mc.BenchError, match="forced decisions"):
        mc.update([(-1e-3, 1e-3), (-1e-3, 1e-3)], [1, 0, 1, 0], "case")


def test_header_sigvt1():
    assert mc.corner_sigvt1(".param sigvt1=0.03\n", "h", env={}) == pytest.approx(0.03)
    with pytest.raises(mc.BenchError, match="no '.param sigvt1"):
        mc.corner_sigvt1(".param vdd=0.7\n", "h", env={})
    with pytest.raises(mc.BenchError, match="not a number"):
        mc.corner_sigvt1(".param sigvt1=abc\n", "h", env={})
