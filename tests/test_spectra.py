import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spectra  # noqa: E402
from model.noise import shaped  # noqa: E402

RATE = 50e6
LOW, HIGH = 200e3, 20e6


def shaped_sequence(order, count=131072, lsb=1.0, seed=7):
    """White uniform error of variance lsb^2/12 through `order` differences."""
    sequence = np.random.default_rng(seed).uniform(-0.5, 0.5, count + order) * lsb
    for _ in range(order):
        sequence = np.diff(sequence)
    return sequence


# DENSITY

def test_white_sequence_gives_its_variance_over_the_rate():
    f, density = spectra.welch(shaped_sequence(0), RATE)
    inside = (f > 1e5) & (f < 24e6)
    assert density[inside].mean() == pytest.approx(1 / 12 / RATE, rel=0.03)


def test_third_order_sequence_matches_its_closed_form():
    f, density = spectra.welch(2 * np.pi * shaped_sequence(3, lsb=1 / 32), RATE)
    closed = (1 / 32) ** 2 * shaped(np.maximum(f, 1.0), RATE, 3)
    error, _ = spectra.largest_error_db(f, density, closed, LOW, HIGH)
    assert abs(error) < 0.7


def test_wrong_exponent_is_far_off():
    # the second-order form against a third-order sequence: the DR10 slip
    f, density = spectra.welch(2 * np.pi * shaped_sequence(3, lsb=1 / 32), RATE)
    closed = (1 / 32) ** 2 * shaped(np.maximum(f, 1.0), RATE, 2)
    error, where = spectra.largest_error_db(f, density, closed, LOW, HIGH)
    assert error < -20 and where < 300e3


def test_double_density_reads_three_db():
    f = np.linspace(0, RATE / 2, 4097)
    closed = np.full_like(f, 1e-10)
    error, _ = spectra.largest_error_db(f, 2 * closed, closed, LOW, HIGH)
    assert error == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_largest_error_is_taken_in_both_orders():
    f = np.linspace(0, RATE / 2, 4097)
    closed = np.full_like(f, 1e-10)
    model = closed * np.where(f < 1e6, 10 ** 0.1, 10 ** -0.2)
    error, where = spectra.largest_error_db(f, model, closed, LOW, HIGH)
    assert error == pytest.approx(-2, abs=1e-9) and where > 1e6
    model = closed * np.where(f < 1e6, 10 ** -0.2, 10 ** 0.1)
    error, where = spectra.largest_error_db(f, model, closed, LOW, HIGH)
    assert error == pytest.approx(-2, abs=1e-9) and where < 1e6


def test_short_or_garbled_sequence_fails():
    with pytest.raises(ValueError):
        spectra.welch(np.ones(100), RATE)
    sequence = shaped_sequence(1)
    sequence[500] = np.nan
    with pytest.raises(ValueError):
        spectra.welch(sequence, RATE)
    f = np.linspace(0, RATE / 2, 4097)
    with pytest.raises(ValueError):
        spectra.largest_error_db(f, np.zeros_like(f), np.ones_like(f), LOW, HIGH)


# SPUR

def tone(amplitude, offset, count=65536):
    return amplitude * np.sin(2 * np.pi * offset * np.arange(count) / RATE)


def test_tone_reads_its_sideband():
    assert spectra.spur_dbc(tone(0.01, 781250), RATE, [781250]) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_double_tone_reads_six_db_more():
    single = spectra.spur_dbc(tone(0.01, 781250), RATE, [781250])
    assert spectra.spur_dbc(tone(0.02, 781250), RATE, [781250]) == pytest.approx(single + 6.02, abs=0.05)


def test_largest_of_two_tones_in_both_orders():
    both = tone(0.01, 781250) + tone(0.002, 1562500)
    assert spectra.spur_dbc(both, RATE, [781250, 1562500]) == pytest.approx(-46.02, abs=0.05)
    both = tone(0.002, 781250) + tone(0.01, 1562500)
    assert spectra.spur_dbc(both, RATE, [781250, 1562500]) == pytest.approx(-46.02, abs=0.05)


def test_spur_offsets_fold_into_the_first_nyquist_zone():
    offsets = spectra.spur_offsets(1024, RATE, count=3)
    assert offsets == pytest.approx([781250, 1562500, 2343750])
    assert spectra.spur_offsets(int(0.75 * 65536), RATE, count=1) == pytest.approx([12.5e6])


def test_spur_outside_the_band_or_short_fails():
    with pytest.raises(ValueError):
        spectra.spur_dbc(tone(0.01, 781250), RATE, [30e6])
    with pytest.raises(ValueError):
        spectra.spur_dbc(np.ones(100), RATE, [781250])


# BIT-EXACT REQUANTIZATION

def test_requantization_error_stays_within_its_lsb_range():
    error = spectra.requant_sequence(19, round(0.2 * 65536), cycles=8192)
    assert np.abs(error).max() < 4 / 32
    assert np.std(error) > 0.1 / 32


# ENSEMBLE

def test_ensemble_of_equal_members_has_no_spread():
    f = np.linspace(0, RATE / 2, 4097)
    closed = np.full((4, len(f)), 1e-10)
    error, _, spread = spectra.ensemble_error_db(f, 2 * closed, closed, LOW, HIGH)
    assert error == pytest.approx(10 * math.log10(2), abs=1e-9) and spread == pytest.approx(0, abs=1e-12)


def test_ensemble_spread_of_members_one_db_apart():
    f = np.linspace(0, RATE / 2, 4097)
    closed = np.full((2, len(f)), 1e-10)
    models = closed * np.array([[10 ** 0.05], [10 ** -0.05]])
    _, _, spread = spectra.ensemble_error_db(f, models, closed, LOW, HIGH)
    # two members at +0.5 and -0.5 dB: standard deviation 0.707 dB, over the root of two
    assert spread == pytest.approx(0.5, abs=1e-9)
