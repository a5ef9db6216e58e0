import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402
from model.params import CornerParams  # noqa: E402

F = np.logspace(4, math.log10(25e6), 800)


# INTEGRATION

def test_flat_density_integrates_to_its_width():
    assert noise.integrate(F, np.full_like(F, 1e-12)) == pytest.approx(1e-12 * (25e6 - 1e4), rel=1e-4)


def test_falling_density_integrates_to_its_closed_form():
    a = 1e-3
    assert noise.integrate(F, a / F ** 2) == pytest.approx(a * (1 / 1e4 - 1 / 25e6), rel=1e-4)


def test_jitter_of_a_known_density():
    # flat -110 dBc/Hz, one-sided 2e-11 rad^2/Hz, over 10 kHz to 25 MHz at 1 GHz
    density = np.full_like(F, 2 * 10 ** -11)
    expected = math.sqrt(2e-11 * (25e6 - 1e4)) / (2 * math.pi * 1e9)
    assert noise.jitter_s(F, density, 1e9) == pytest.approx(expected, rel=1e-4)


def test_double_density_and_double_frequency():
    density = 1e-3 / F ** 2
    single = noise.jitter_s(F, density, 1e9)
    assert noise.jitter_s(F, 2 * density, 1e9) == pytest.approx(math.sqrt(2) * single, rel=1e-9)
    assert noise.jitter_s(F, density, 2e9) == pytest.approx(single / 2, rel=1e-9)


def test_garbled_density_fails():
    with pytest.raises(ValueError):
        noise.integrate(F, np.full(10, 1.0))
    with pytest.raises(ValueError):
        noise.integrate(F, np.where(F > 1e6, np.nan, 1.0))
    with pytest.raises(ValueError):
        noise.integrate(F[::-1], np.ones_like(F))


# CANCELLATION TERMS

def test_plan_budget_of_the_cancellation_terms():
    # architecture, budgets: residue 2.5 and 1.3 ps, pulse width 4.3 and 1.2 ps, requantization 1.6 and 0.8 ps
    plan = CornerParams.plan()
    low, _ = noise.jitter_by_source(plan, 500e6)
    high, _ = noise.jitter_by_source(plan, 960e6)
    assert low["residue"] * 1e12 == pytest.approx(2.5, abs=0.15)
    assert high["residue"] * 1e12 == pytest.approx(1.3, abs=0.1)
    assert low["pulse_width"] * 1e12 == pytest.approx(4.3, abs=0.2)
    assert high["pulse_width"] * 1e12 == pytest.approx(1.2, abs=0.1)
    assert low["requantization"] * 1e12 == pytest.approx(1.6, abs=0.1)
    assert high["requantization"] * 1e12 == pytest.approx(0.8, abs=0.1)


def test_requantization_uses_third_order():
    f = np.array([1e6])
    density = noise.requant_density(f, 50e6, 1.0)
    expected = 2 * (1 / 32) ** 2 * (2 * math.pi) ** 2 / (12 * 50e6) * (2 * math.sin(math.pi * 1e6 / 50e6)) ** 6
    assert density[0] == pytest.approx(expected, rel=1e-9)


def test_trim_reaches_a_small_gain_error():
    plan = CornerParams.plan()
    plan.dac_gain_up, plan.dac_gain_dn = 1.03, 0.97
    assert noise.trimmed_gain_error(plan) < 0.005


def test_worse_polarity_is_taken_in_both_orders():
    plan = CornerParams.plan()
    plan.dac_gain_up, plan.dac_gain_dn = 1.0, 1.5
    one = noise.trimmed_gain_error(plan)
    plan.dac_gain_up, plan.dac_gain_dn = 1.5, 1.0
    assert noise.trimmed_gain_error(plan) == pytest.approx(one)
    assert one > 0.1


def test_dac_of_the_wrong_sign_cannot_be_trimmed():
    plan = CornerParams.plan()
    plan.dac_gain_up = -1.0
    assert noise.trimmed_gain_error(plan) > 1.7
    parts, info = noise.jitter_by_source(plan, 960e6)
    assert info["beta"] > 1.7
    assert parts["residue"] > 20 * noise.jitter_by_source(CornerParams.plan(), 960e6)[0]["residue"]


def test_ring_noise_goes_through_the_high_pass():
    plan = CornerParams.plan()
    f, densities, info = noise.budget(plan, 960e6)
    free = noise.ring_density(plan, 960e6, f)
    assert densities["ring"][0] < 0.01 * free[0]
    assert densities["ring"][-1] == pytest.approx(free[-1], rel=0.1)


def test_dac_slow_noise_adds_in_amplitude_and_fast_in_power():
    grid = np.logspace(3, 10, 36)
    slow_only = np.where(grid < 1e9, 1e-20, 0.0) + 1e-30
    fast_only = np.full_like(grid, 1e-22)
    f = np.array([1e5])
    one = noise.dac_current(f, grid, slow_only, 0.1, 8)
    assert noise.dac_current(f, grid, slow_only, 0.1, 16) == pytest.approx(4 * one, rel=1e-6)
    one = noise.dac_current(f, grid, fast_only, 0.1, 8) - 0.01 * 1e-22
    assert noise.dac_current(f, grid, fast_only, 0.1, 16) - 0.04 * 1e-22 == pytest.approx(2 * one, rel=1e-6)


# DAC CELLS

EXACT = [[8, 8, 8, 8, 4, 2, 1]] * 2


def test_exact_cells_leave_no_error():
    assert np.abs(noise.cell_errors(12, 13107, EXACT, edges=4096)).max() < 1e-12


def test_a_binary_cell_error_shows_on_its_polarity_alone():
    strong_sink = [[8, 8, 8, 8, 4, 2, 1.5], [8, 8, 8, 8, 4, 2, 1]]
    strong_source = [[8, 8, 8, 8, 4, 2, 1], [8, 8, 8, 8, 4, 2, 1.5]]
    path = noise.CancelPath(12, 13107)
    _, codes = path.run(4096)
    codes = np.array(codes)
    sink = noise.cell_errors(12, 13107, strong_sink, edges=4096)
    source = noise.cell_errors(12, 13107, strong_source, edges=4096)
    # the error lands on the edges whose polarity holds the strong cell, with the sign that the polarity gives
    assert np.abs(sink[codes < 0]).max() < 1e-12 and np.abs(sink[codes > 0]).max() > 0.005
    assert np.abs(source[codes > 0]).max() < 1e-12 and np.abs(source[codes < 0]).max() > 0.005
    assert np.mean(sink[codes > 0] * (np.abs(codes[codes > 0]) % 2 * 2 - 1)) > 0
    assert np.mean(source[codes < 0] * (np.abs(codes[codes < 0]) % 2 * 2 - 1)) < 0


def test_a_cell_gain_alone_is_trimmed_out():
    scaled = [[9, 9, 9, 9, 4.5, 2.25, 1.125], [7, 7, 7, 7, 3.5, 1.75, 0.875]]
    assert np.abs(noise.cell_errors(12, 13107, scaled, edges=4096)).max() < 1e-12


def test_cells_of_the_wrong_sign_leave_the_gain_to_the_residue():
    flipped = [[-8, -8, -8, -8, -4, -2, -1], [8, 8, 8, 8, 4, 2, 1]]
    assert np.abs(noise.cell_errors(12, 13107, flipped, edges=4096)).max() < 1e-12


def test_garbled_cells_fail():
    with pytest.raises(ValueError):
        noise.cell_errors(12, 13107, [[8, 8, 8, 8, 4, 2]] * 2, edges=64)


def test_white_sequence_density_is_its_variance_over_the_rate():
    values = np.random.default_rng(7).normal(0, 0.01, 1 << 16)
    density = noise.sequence_density(np.array([1e6, 5e6, 20e6]), 50e6, values)
    assert density == pytest.approx(np.full(3, 1e-4 / 50e6), rel=0.15)
    with pytest.raises(ValueError):
        noise.sequence_density(np.array([1e6]), 50e6, values[:100])


def test_cells_between_outputs_are_linear_in_frequency():
    plan = CornerParams.plan()
    plan.dac_cell_f = [960e6, 500e6]
    plan.dac_cells = [[[8, 8, 8, 8, 4, 2, 1.4]] * 2, [[8, 8, 8, 8, 4, 2, 1.2]] * 2]
    assert noise.cells_at(plan, 730e6)[0][6] == pytest.approx(1.3)
    assert noise.cells_at(plan, 400e6)[1][6] == pytest.approx(1.2)
    assert noise.cells_at(plan, 1100e6)[1][6] == pytest.approx(1.4)
    plan.dac_cells = None
    with pytest.raises(ValueError):
        noise.cells_at(plan, 730e6)


# RING CONTROL PATH

def test_control_noise_turns_frequency_noise_into_phase_noise():
    from model.params import ControlNoise
    item = ControlNoise(band=5, f_hz=500e6, vctrl=0.6, sensitivity={"vbn": 1e9}, kvco=2e8, f=[1e3, 1e9],
                        freq_psd=[400.0, 400.0], vctrl_psd=[1e-14, 1e-14])
    plan = CornerParams.plan()
    plan.control_noise = [item]
    f = np.array([1e6, 4e6])
    assert noise.control_density(plan, 500e6, f) == pytest.approx(400.0 / f ** 2)
    assert noise.control_density(plan, 1000e6, f) == pytest.approx(1600.0 / f ** 2)


def test_measured_ring_without_its_control_path_fails():
    plan = CornerParams.plan()
    plan.ring_noise[0].measured = True
    with pytest.raises(ValueError):
        noise.budget(plan, 960e6)
