import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.linear import Loop, delta_count, gain_code, gain_target, icp_code, loop_at  # noqa: E402
from model.params import CornerParams  # noqa: E402


# SECOND-ORDER LOOP
# R1 and C1 alone give the textbook type-II loop with known crossover, margin and -3 dB bandwidth.

def textbook(icp=50e-6, kvco=300e6, ratio=19.2, r=10.8e3, c=53e-12):
    params = CornerParams.plan()
    params.r1, params.c1, params.c2, params.r3, params.c3 = r, c, 1e-30, 0.0, 1e-30
    return Loop(params, icp, kvco, ratio), icp * kvco / ratio, r, c


def closed_forms(gain, r, c):
    omega_n = math.sqrt(gain / c)
    zeta = r / 2 * math.sqrt(gain * c)
    a = 1 + 2 * zeta ** 2
    bandwidth = omega_n * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    omega_c = math.sqrt((gain ** 2 * r ** 2 + math.sqrt(gain ** 4 * r ** 4 + 4 * gain ** 2 / c ** 2)) / 2)
    return bandwidth, omega_c / (2 * math.pi), math.degrees(math.atan(omega_c * r * c))


def test_second_order_continuous_matches_closed_forms():
    loop, gain, r, c = textbook()
    bandwidth, crossover, margin = closed_forms(gain, r, c)
    assert loop.bandwidth(sampled=False) == pytest.approx(bandwidth, rel=1e-3)
    assert loop.crossover(sampled=False) == pytest.approx(crossover, rel=1e-3)
    assert loop.phase_margin(sampled=False) == pytest.approx(margin, abs=0.05)


def test_double_pump_current_moves_the_answer():
    loop, gain, r, c = textbook(icp=100e-6)
    bandwidth, _, margin = closed_forms(gain, r, c)
    single = closed_forms(gain / 2, r, c)
    assert loop.bandwidth(sampled=False) == pytest.approx(bandwidth, rel=1e-3)
    assert loop.bandwidth(sampled=False) > 1.5 * single[0]
    assert loop.phase_margin(sampled=False) > single[2] + 5


def test_sampled_loop_tends_to_continuous_at_high_reference():
    params = CornerParams.plan()
    params.f_ref = 50e9
    loop = Loop(params, 50e-6, 300e6, 19.2)
    assert loop.bandwidth() == pytest.approx(loop.bandwidth(sampled=False), rel=2e-3)
    assert loop.phase_margin() == pytest.approx(loop.phase_margin(sampled=False), abs=0.1)


def test_plan_loop_gives_plan_figures():
    # architecture: crossover 1.27 MHz, margin 61 degrees, -3 dB at 2.03 MHz with R3-C3 loading
    loop = Loop(CornerParams.plan(), 50e-6, 300e6, 19.2)
    assert loop.crossover(sampled=False) == pytest.approx(1.27e6, rel=0.01)
    assert loop.phase_margin(sampled=False) == pytest.approx(61, abs=0.5)
    assert loop.bandwidth(sampled=False) == pytest.approx(2.03e6, rel=0.01)


def test_sampled_phase_lags_continuous_at_high_offset():
    loop = Loop(CornerParams.plan(), 50e-6, 300e6, 19.2)
    f = 10e6
    assert abs(loop.sampled(f)) > abs(loop.continuous(f))


# GAIN MEASUREMENT RULE

def test_plan_gain_measurement_picks_code_32():
    params = CornerParams.plan()
    band = params.best_band(960e6)
    assert gain_target() == pytest.approx(288)
    assert icp_code(params, band, 19.2) in (31, 32, 33)


def test_double_ring_gain_halves_the_code():
    params = CornerParams.plan()
    band = params.best_band(960e6)
    single = icp_code(params, band, 19.2)
    middle = params.vctrl_points[1]
    params.ring_hz = params.ring_hz[:, 1:2] * (1 + 2 * (params.ring_hz / params.ring_hz[:, 1:2] - 1))
    assert delta_count(params, band) > 1.9 * delta_count(CornerParams.plan(), band)
    assert icp_code(params, band, 19.2) == pytest.approx(single / 2, abs=1)
    assert params.ring_frequency(band, middle) == pytest.approx(CornerParams.plan().ring_frequency(band, middle))


def test_code_clamps_at_63():
    params = CornerParams.plan()
    params.ring_hz = params.ring_hz[:, 1:2] * (1 + 0.1 * (params.ring_hz / params.ring_hz[:, 1:2] - 1))
    assert icp_code(params, params.best_band(960e6), 19.2) == 63


def test_flat_band_fails():
    params = CornerParams.plan()
    params.ring_hz = np.repeat(params.ring_hz[:, 1:2], 3, axis=1)
    with pytest.raises(ValueError):
        loop_at(params, 960e6)


def test_gain_code_rounds_and_clamps_as_the_logic():
    # 288 * 19.2 / 173 = 31.96 rounds up; 288 * 19.2 / 176 = 31.42 rounds down
    assert gain_code(288, 19.2, 173) == 32
    assert gain_code(288, 19.2, 176) == 31
    assert gain_code(288, 19.2, 0) == 63
    assert gain_code(288, 19.2, 40) == 63
    assert gain_code(288, 10.0, 100000) == 1
