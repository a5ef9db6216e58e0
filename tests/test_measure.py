import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, duration, step=1e-12, vdd=1.2, delay=0.0):
    time = np.arange(0, duration, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, vdd, 0.0)


# EDGES AND FREQUENCY

def test_frequency_of_a_known_square():
    time, value = square(960e6, 200e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.mean_frequency(edges, 20e-9, 180e-9) == pytest.approx(960e6, rel=1e-5)


def test_half_frequency_is_told_apart():
    time, value = square(480e6, 200e-9)
    edges = measure.crossings(time, value, 0.6)
    assert abs(measure.ppm(measure.mean_frequency(edges, 20e-9, 180e-9), 960e6)) > 4e5


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(100e6, 100e-9)
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    # the square starts high, so it falls at 5 ns and rises at 10 ns
    assert falling[0] == pytest.approx(5e-9, abs=2e-12)
    assert rising[0] == pytest.approx(10e-9, abs=2e-12)


def test_interpolated_crossing_is_exact_on_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.3, 1.2])
    assert measure.crossings(time, value, 0.6)[0] == pytest.approx(1e-9 + 1e-9 / 3)


def test_too_few_edges_fail():
    time, value = square(10e6, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(measure.crossings(time, value, 0.6), 0, 150e-9)


# PHASE ERROR

@pytest.mark.parametrize("offset", [+2e-9, -3e-9])
def test_phase_error_has_the_sign_of_a_late_divider(offset):
    reference = np.arange(10) * 20e-9 + 100e-9
    divider = reference[2:8] + offset
    errors = measure.phase_errors(reference, divider)
    assert np.allclose(errors, offset)


def test_phase_error_pairs_each_edge_with_the_nearest_reference():
    reference = np.array([0.0, 20e-9, 40e-9])
    divider = np.array([19e-9, 22e-9])
    assert np.allclose(measure.phase_errors(reference, divider), [-1e-9, 2e-9])


# POWER

def test_power_of_a_known_current_draw():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)
    assert measure.average_power(time, current, 1.2, 0, 1e-6) == pytest.approx(2.4e-3, rel=1e-3)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, -np.ones(11), 1.2, 0.5e-6, 2e-6)


def test_current_drawn_reads_positive_and_in_amperes():
    # ngspice reads a source that delivers 50 uA as -50 uA, and a 20 uA step lies half in the window
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1.5e-6, -50e-6, -70e-6)
    assert measure.average_current(time, current, 1e-6, 2e-6) == pytest.approx(60e-6, rel=1e-3)
    assert measure.average_current(time, -current, 1e-6, 2e-6) == pytest.approx(-60e-6, rel=1e-3)


def test_current_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, -np.ones(11), 0.5e-6, 2e-6)


# RIPPLE AND SETTLING

def test_peak_to_peak_picks_both_extremes_in_either_order():
    time = np.arange(6.0)
    assert measure.peak_to_peak(time, np.array([0, 3, -1, 2, 0, 0.0]), 0, 5) == 4
    assert measure.peak_to_peak(time, np.array([0, -1, 3, 2, 0, 0.0]), 0, 5) == 4


def test_settling_time_is_after_the_last_excursion():
    times = np.arange(8.0)
    assert measure.settled_time(times, [5, 1, 0, 3, 0.5, 0.2, 0.1, 0], 1.0) == 4.0
    assert measure.settled_time(times, [0, 0, 0, 0, 0, 0, 0, 3], 1.0) == math.inf


# FILES

def test_read_wrdata_reads_a_small_table():
    data = measure.read_wrdata(CASES / "wrdata_good.table", ["a", "b"])
    assert list(data) == ["time", "a", "b"]
    assert data["b"][1] == pytest.approx(-2e-3)


@pytest.mark.parametrize("name", ["wrdata_short_row.table", "wrdata_text.table", "wrdata_missing.table", "wrdata_backwards.table"])
def test_read_wrdata_refuses_a_bad_file(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["a", "b"])


# CHARGE

def test_charge_per_cycle_of_known_pulses():
    time = np.arange(0, 60e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 10e-9) & (time < 12e-9)] = 50e-6
    current[(time >= 30e-9) & (time < 31e-9)] = -50e-6
    charges = measure.charge_per_cycle(time, current, [10e-9, 30e-9, 50e-9], 5e-9, 15e-9)
    assert charges == pytest.approx([100e-15, -50e-15, 0], abs=1e-16)


def test_charge_around_an_edge_outside_the_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(time, np.zeros_like(time), [100e-9], 5e-9, 15e-9)


# PHASE, COUNTS AND LEVELS

def test_frequency_from_a_phase_ramp():
    time = np.linspace(0, 2e-6, 2001)
    cycles = 960e6 * time + 3.0
    assert measure.phase_frequency(time, cycles, 1e-6, 2e-6) == pytest.approx(960e6, rel=1e-9)
    assert measure.phase_frequency(time, cycles / 2, 1e-6, 2e-6) == pytest.approx(480e6, rel=1e-9)


def test_phase_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency(time, time, 0.5e-6, 1.5e-6)


def test_period_counts_of_a_known_divider():
    clock = np.arange(1, 100) * 1e-9
    divider = clock[[0, 19, 38, 58]] + 0.25e-9
    assert list(measure.period_counts(clock, divider)) == [19, 19, 20]


def test_period_counts_need_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.period_counts(np.arange(10.0), np.array([3.5]))


def test_levels_read_lsb_first():
    time = np.array([0.0, 1.0, 2.0])
    bit0 = np.array([1.2, 0.0, 0.0])
    bit1 = np.array([0.0, 0.0, 1.2])
    assert list(measure.levels_at(time, [bit0, bit1], [0.0, 2.0], 0.6)) == [1, 2]


# RING TIME ERROR

def test_ring_time_error_of_a_fast_ring_grows():
    time = np.linspace(0, 1e-6, 1001)
    cycles = 960e6 * (1 + 100e-6) * time
    errors = measure.ring_time_error(time, cycles, [0.5e-6, 1e-6], 960e6)
    assert errors == pytest.approx([50e-12, 100e-12], rel=1e-6)


def test_detrended_rms_ignores_a_tail_and_keeps_a_ripple():
    x = np.linspace(0, 1e-6, 51)
    ripple = 3e-12 * np.where(np.arange(51) % 2, 1.0, -1.0)
    tail = 40e-12 * np.exp(-x / 1e-6)
    assert measure.detrended_rms(x, tail, order=2) < 0.2e-12
    assert measure.detrended_rms(x, tail + ripple, order=2) == pytest.approx(3e-12, rel=0.05)


def test_detrended_rms_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.detrended_rms([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])


# CPU TIME

def test_cpu_seconds_counts_own_work_and_never_falls():
    before = measure.cpu_seconds()
    total = sum(index * index for index in range(2_000_000))
    after = measure.cpu_seconds()
    assert total > 0
    assert after - before > 0.01
    assert measure.cpu_seconds() >= after
