import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lms_sweep  # noqa: E402


def ar1(length, pole, seed=1):
    rng = np.random.default_rng(seed)
    values = np.zeros(length)
    for index in range(1, length):
        values[index] = pole * values[index - 1] + rng.normal()
    return values


def test_exact_codes():
    assert lms_sweep.exact_code(1.0) == 32
    assert lms_sweep.exact_code(0.85) == pytest.approx(54.06, abs=0.01)
    assert lms_sweep.exact_code(1.15) == pytest.approx(15.70, abs=0.01)


def test_divide_words():
    assert lms_sweep.Case(18.51, 2, 1.0).divide() == (19, -32113)
    assert lms_sweep.Case(10.26, 4, 1.0).divide() == (10, 17039)
    assert lms_sweep.Case(19.2, 2, 1.0).divide() == (19, 13107)


def test_time_constant_of_a_known_process():
    # x[n] = a x[n-1] + w falls to 1/e after 1/(1 - a) lags, and its integrated time is 1/2 + a/(1 - a)
    assert lms_sweep.time_constant(ar1(400000, 0.99)) == pytest.approx(100, rel=0.25)
    assert lms_sweep.time_constant(ar1(400000, 0.9)) == pytest.approx(10, rel=0.25)
    assert lms_sweep.time_constant(np.full(100, 3.0)) == 0.0


@pytest.mark.parametrize("trace", [np.array([1.0, 2.0]), np.array([1.0, math.nan] * 20), np.ones((20, 2))])
def test_time_constant_refuses_a_bad_trace(trace):
    with pytest.raises(lms_sweep.SweepError):
        lms_sweep.time_constant(trace)


def test_settling_is_judged_on_the_second_half():
    trace = np.concatenate([np.full(5000, 40.0), np.full(5000, 32.0)])
    figures = lms_sweep.settle_figures(trace, 32.0)
    assert figures["mean"] == 32.0 and figures["spread"] == 0.0 and figures["passed"]
    swapped = lms_sweep.settle_figures(trace[::-1], 32.0)
    assert swapped["mean"] == 40.0 and not swapped["within"]


@pytest.mark.parametrize("level, exact, within", [(32.9, 32.0, True), (31.1, 32.0, True), (33.1, 32.0, False),
                                                  (30.9, 32.0, False)])
def test_settling_span_in_both_directions(level, exact, within):
    figures = lms_sweep.settle_figures(np.full(1000, level), exact)
    assert figures["within"] == within
    assert figures["offset"] == pytest.approx(level - exact)


def test_spread_of_the_mean_narrows_the_span():
    # the second half alternates between 32 and 33 in eight blocks, so its batch means spread
    rng = np.random.default_rng(3)
    half = np.repeat(32.5 + 0.6 * rng.choice([-1, 1], 8), 1000)
    figures = lms_sweep.settle_figures(np.concatenate([half, half]), 32.0)
    assert figures["standard_error"] > 0.15
    assert figures["mean"] == pytest.approx(half.mean())
    assert figures["within"] == (abs(figures["offset"]) + 2 * figures["standard_error"] <= 1)


def test_a_slow_trace_is_too_short():
    # a quarter of a slow wave in the second half decorrelates over most of it
    trace = 32 + 0.5 * np.sin(2 * np.pi * np.arange(4000) / 8000)
    figures = lms_sweep.settle_figures(trace, 32.0)
    assert figures["tau"] > 400 and not figures["long_enough"] and not figures["passed"]
    quick = lms_sweep.settle_figures(32 + 0.05 * ar1(4000, 0.9), 32.0)
    assert quick["tau"] < 40 and quick["long_enough"] and quick["passed"]


def test_gain_error_sign_and_size():
    # at a gain of 0.85 one step beyond the exact code leaves 0.85 * 0.8 % too much
    exact = lms_sweep.exact_code(0.85)
    assert lms_sweep.settle_figures(np.full(100, exact), exact, gain=0.85)["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    high = lms_sweep.settle_figures(np.full(100, exact + 1), exact, gain=0.85)["gain_error_pct"]
    low = lms_sweep.settle_figures(np.full(100, exact - 1), exact, gain=0.85)["gain_error_pct"]
    assert high == pytest.approx(0.68) and low == pytest.approx(-0.68)


def test_short_trace_fails():
    with pytest.raises(lms_sweep.SweepError):
        lms_sweep.settle_figures(np.full(10, 32.0), 32.0)
