import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402


# EDGES

def test_crossings_of_a_sine():
    t = np.linspace(0, 10e-9, 100001)
    edges = blocks.crossings(t, -np.cos(2 * np.pi * 1e9 * t), 0.0)
    assert edges == pytest.approx((np.arange(10) + 0.25) * 1e-9, abs=1e-14)


# KICKS

def synthetic_edges(period, kicks, steps):
    """Edges of a ring that moves later by steps[j] at kicks[j]."""
    edges = np.arange(1, 400) * period
    for t0, step in zip(kicks, steps):
        edges = np.where(edges > t0, edges + step, edges)
    return edges


def test_kick_steps_read_known_shifts_both_signs():
    period = 1e-9
    kicks, _ = blocks.kick_times(period)
    steps = np.where(np.arange(len(kicks)) % 2, 3e-12, -1e-12)
    found, phase, frequency = blocks.kick_steps(synthetic_edges(period, kicks, steps), kicks, period)
    assert found == pytest.approx(steps, abs=1e-15)
    assert frequency == pytest.approx(1e9, rel=1e-9)
    assert blocks.largest_gap(phase) < blocks.MAX_GAP


def test_kick_steps_follow_a_drifting_period():
    period = 1e-9
    kicks, _ = blocks.kick_times(period)
    cycles = np.arange(1, 400)
    edges = cycles * period * (1 + 2e-3 * np.exp(-cycles / 60))
    found, _, _ = blocks.kick_steps(edges, kicks, period)
    # steps of a 1 fC kick are a few picoseconds
    assert np.abs(found).max() < 0.03e-12


def test_kick_steps_fail_without_edges():
    period = 1e-9
    kicks, _ = blocks.kick_times(period)
    with pytest.raises(blocks.BlockError):
        blocks.kick_steps(np.arange(1, 20) * period, kicks, period)


def test_cycle_mean_of_known_shapes():
    phase = np.random.default_rng(3).permutation((np.arange(40) + 0.5) / 40)
    assert blocks.cycle_mean(phase, np.ones(40)) == pytest.approx(1.0)
    assert blocks.cycle_mean(phase, np.sin(2 * np.pi * phase)) == pytest.approx(0.0, abs=1e-12)
    assert blocks.cycle_mean(phase, np.sin(2 * np.pi * phase) ** 2) == pytest.approx(0.5, rel=0.01)


def test_cycle_mean_fails_on_a_gap():
    with pytest.raises(blocks.BlockError):
        blocks.cycle_mean(np.linspace(0, 0.5, 20), np.ones(20))


# NOISE SPECTRA

def test_white_and_flicker_of_a_known_spectrum():
    f = np.logspace(3, 10, 36)
    white, flicker = blocks.white_and_flicker(f, 2e-23 + 4e-17 / f, 1e9)
    assert white == pytest.approx(2e-23 + 4e-26, rel=1e-3)
    assert flicker == pytest.approx(4e-17, rel=0.01)


def test_doubled_flicker_reads_double():
    f = np.logspace(3, 10, 36)
    one = blocks.white_and_flicker(f, 2e-23 + 4e-17 / f, 1e9)[1]
    assert blocks.white_and_flicker(f, 2e-23 + 8e-17 / f, 1e9)[1] == pytest.approx(2 * one, rel=0.01)


def test_spectrum_without_a_floor_fails():
    f = np.logspace(3, 10, 36)
    with pytest.raises(blocks.BlockError):
        blocks.white_and_flicker(f, np.zeros_like(f), 1e9)


# FILTER

def filter_response(r1, c1, c2, r3, c3, f):
    s = 2j * np.pi * f
    node = 1 / (1 + s * r1 * c1)
    vctrl = 1 / (1 + s * r3 * c3)
    current = s * c2 + (1 - node) / r1 + (1 - vctrl) / r3
    return current, vctrl, node


def test_filter_fit_recovers_its_values():
    f = np.linspace(1e5, 2e6, 20)
    values = dict(r1=10.8e3, c1=53e-12, c2=2.2e-12, r3=17e3, c3=0.55e-12)
    fitted = blocks.filter_fit(f, *filter_response(*values.values(), f))
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_filter_fit_tells_r1_from_r3():
    f = np.linspace(1e5, 2e6, 20)
    fitted = blocks.filter_fit(f, *filter_response(17e3, 53e-12, 2.2e-12, 10.8e3, 0.55e-12, f))
    assert fitted["r1"] == pytest.approx(17e3, rel=1e-6) and fitted["r3"] == pytest.approx(10.8e3, rel=1e-6)


def test_filter_fit_of_a_dead_node_fails():
    f = np.linspace(1e5, 2e6, 20)
    current, vctrl, node = filter_response(10.8e3, 53e-12, 2.2e-12, 17e3, 0.55e-12, f)
    with pytest.raises(blocks.BlockError):
        blocks.filter_fit(f, -current, vctrl, node)
