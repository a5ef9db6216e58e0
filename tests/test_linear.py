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
    loop = Loop(params, 50e-6, 300e6, 19.2, sample_share=0)
    assert loop.bandwidth() == pytest.approx(loop.bandwidth(sampled=False), rel=2e-3)
    assert loop.phase_margin() == pytest.approx(loop.phase_margin(sampled=False), abs=0.1)


def impulse_invariant(params, icp, kvco, ratio, f):
    """Sampled open-loop gain from the partial fractions of Zt(s)/s, each pole p taken to r z/(z - exp(pT))."""
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    period = 1 / params.f_ref
    numerator = np.array([r1 * c1, 1.0])
    quadratic = np.array([r1 * c1 * c2 * r3 * c3, r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2), c1 + c2 + c3])
    poles = np.roots(quadratic)
    z = np.exp(2j * math.pi * np.asarray(f, dtype=float) * period)
    rest = quadratic[0] * np.poly(poles)
    a = np.polyval(numerator, 0) / np.polyval(rest, 0)
    b = (np.polyval(np.polyder(numerator), 0) * np.polyval(rest, 0)
         - np.polyval(numerator, 0) * np.polyval(np.polyder(rest), 0)) / np.polyval(rest, 0) ** 2
    total = a * period * z / (z - 1) ** 2 + b * z / (z - 1)
    for index, pole in enumerate(poles):
        others = np.polymul(quadratic[0] * np.poly(np.delete(poles, index)), [1.0, 0.0, 0.0])
        total += np.polyval(numerator, pole) / np.polyval(others, pole) * z / (z - np.exp(pole * period))
    return icp * period * kvco / ratio * total


def test_state_steps_match_partial_fractions_without_sample_cycles():
    params = CornerParams.plan()
    f = np.logspace(3, math.log10(24e6), 40)
    loop = Loop(params, 50e-6, 300e6, 19.2, sample_share=0)
    assert np.allclose(loop.sampled(f), impulse_invariant(params, 50e-6, 300e6, 19.2, f), rtol=1e-9, atol=0)
    assert loop.sampled(1e6) == pytest.approx(loop.sampled(np.array([1e6]))[0])


# SAMPLE CYCLES
# While iso holds, the filter stands still and the ring runs on at the held vctrl, so iso for a share p of the
# time stretches the filter's own time by 1/(1 - p), which is R1 and R3 over (1 - p) in a loop without iso.

def stretched(params, factor):
    changed = CornerParams.plan()
    changed.r1, changed.r3 = params.r1 * factor, params.r3 * factor
    return changed


def plan_at(f_out):
    """Plan loop at f_out: ring gain 0.31 f per volt and the pump current that keeps Icp Kvco / N."""
    ratio = f_out / 50e6
    kvco = 0.31 * f_out
    return 50e-6 * PLAN_GAIN / (kvco / ratio), kvco, ratio


PLAN_GAIN = 300e6 / 19.2


def test_iso_after_every_pulse_matches_the_plan_estimate():
    # M_DAC = 2 at 500 MHz holds each pulse's charge on C2 for 4 ring periods, 8 ns of 20
    params = CornerParams.plan()
    icp, kvco, ratio = plan_at(500e6)
    held = Loop(params, icp, kvco, ratio, hold=4 / 500e6)
    plain = Loop(params, icp, kvco, ratio, sample_share=0)
    estimate = Loop(stretched(params, 20 / 12), icp, kvco, ratio, sample_share=0)

    # proportional gain up by about 1.6, margin from about 61 to about 47 degrees, bandwidth about 3.2 MHz
    f = np.array([1e5, 3e5, 1e6, 2e6])
    assert np.allclose(abs(held.sampled(f)), abs(estimate.sampled(f)), rtol=0.05)
    assert abs(held.sampled(1e6)) / abs(plain.sampled(1e6)) == pytest.approx(1.6, abs=0.1)
    assert plain.phase_margin(sampled=False) == pytest.approx(60.8, abs=0.5)
    assert estimate.phase_margin(sampled=False) == pytest.approx(47, abs=1)
    assert held.bandwidth() == pytest.approx(estimate.bandwidth(sampled=False), rel=0.03)
    assert 3.0e6 < held.bandwidth() < 3.5e6

    # the estimate leaves out that vctrl also stands still for 8 ns after each pulse, which costs 5 to 10 degrees
    # more at a crossover near 1.8 MHz
    assert estimate.phase_margin() - 10 < held.phase_margin() < estimate.phase_margin() - 5


@pytest.mark.parametrize("f_out", [500e6, 960e6])
def test_one_sample_cycle_in_32_stretches_the_filter(f_out):
    params = CornerParams.plan()
    icp, kvco, ratio = plan_at(f_out)
    marked = Loop(params, icp, kvco, ratio)
    plain = Loop(params, icp, kvco, ratio, sample_share=0)
    estimate = Loop(stretched(params, 32 / 31), icp, kvco, ratio, sample_share=0)
    crossover = plain.crossover()
    change = abs(marked.sampled(crossover)) / abs(plain.sampled(crossover)) - 1
    assert change == pytest.approx(1 / 31, abs=0.005)
    assert marked.bandwidth() == pytest.approx(estimate.bandwidth(), rel=0.01)
    assert marked.phase_margin() == pytest.approx(estimate.phase_margin(), abs=0.5)
    assert plain.phase_margin() - 1 < marked.phase_margin() < plain.phase_margin()


def test_iso_that_never_ends_fails():
    params = CornerParams.plan()
    for options in ({"sample_share": 1.0}, {"sample_share": -0.1}, {"hold": 20e-9}, {"hold": -1e-9}):
        with pytest.raises(ValueError):
            Loop(params, 50e-6, 300e6, 19.2, **options)


def test_bandwidth_grows_with_the_share_of_sample_cycles():
    params = CornerParams.plan()
    icp, kvco, ratio = plan_at(730e6)
    shares = [Loop(params, icp, kvco, ratio, sample_share=share).bandwidth() for share in (0, 1 / 32, 1 / 16)]
    assert shares[0] < shares[1] < shares[2]
    assert shares[2] - shares[0] == pytest.approx(2 * (shares[1] - shares[0]), rel=0.1)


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
