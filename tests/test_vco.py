import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import vco  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# the switch case: 1 GHz until a band switch at 19.5 ns, three recovering periods, then 2 GHz; both bands repeat
# a three-period pattern of about 0.1 %
SWITCH_CASE = CASES / "vco_switch_pattern.table"
FIRST = (0.0, (7e-9, 16e-9))
SECOND = (19.5e-9, (22.6e-9, 24.8e-9))


def switch_case():
    return measure.read_wrdata(SWITCH_CASE, ["clk"])


# FREQUENCY OF EACH BAND

def naive(data, window):
    edges = measure.crossings(data["time"], data["clk"], 0.6)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    return (len(inside) - 1) / (inside[-1] - inside[0])


def test_settled_band_gives_its_frequency_through_the_pattern():
    data = switch_case()
    windows = [SECOND[1], (22.6e-9, 27.8e-9)]
    found = vco.band_frequencies(data["time"], data["clk"], 0.6, windows, [SECOND[0]] * 2)
    assert found == pytest.approx([2e9] * 2, rel=1e-9)
    # four periods of the pattern read 0.04 % fast
    assert naive(data, SECOND[1]) / 2e9 - 1 == pytest.approx(3.75e-4, abs=5e-5)


def test_window_soon_after_the_switch_reads_the_transient():
    assert naive(switch_case(), (20.0e-9, 23.5e-9)) / 2e9 - 1 < -0.005


@pytest.mark.parametrize("order", [1, -1])
def test_bands_keep_the_order_of_their_windows(order):
    data = switch_case()
    moments, windows = zip(*[FIRST, SECOND][::order])
    found = vco.band_frequencies(data["time"], data["clk"], 0.6, windows, moments)
    assert found == pytest.approx([1e9, 2e9][::order], rel=1e-9)


def test_window_after_the_settling_periods_passes():
    # the window opens 3.6 periods after the switch
    data = switch_case()
    found = vco.band_frequencies(data["time"], data["clk"], 0.6, [(21.3e-9, 23.5e-9)], [SECOND[0]])
    assert found == pytest.approx([2e9], rel=1e-9)


def test_window_before_the_settling_periods_fails():
    # the window opens 2.4 periods after the switch
    data = switch_case()
    with pytest.raises(measure.MeasureError):
        vco.band_frequencies(data["time"], data["clk"], 0.6, [(20.7e-9, 22.3e-9)], [SECOND[0]])


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "vco_bands_garbled.table", ["clk"])


def test_band_with_too_few_edges_fails():
    data = measure.read_wrdata(CASES / "vco_bands_good.table", ["clk"])
    with pytest.raises(measure.MeasureError):
        vco.band_frequencies(data["time"], data["clk"], 0.6, [(25e-9, 33e-9)], [0.0])


def test_window_outside_the_run_fails():
    data = measure.read_wrdata(CASES / "vco_bands_good.table", ["clk"])
    with pytest.raises(measure.MeasureError):
        vco.band_frequencies(data["time"], data["clk"], 0.6, [(50e-9, 60e-9)], [0.0])


def test_first_band_of_a_run_needs_no_switch_moment():
    data = switch_case()
    found = vco.band_frequencies(data["time"], data["clk"], 0.6, [(2e-9, 6.5e-9), SECOND[1]], [None, SECOND[0]])
    assert found == pytest.approx([1e9, 2e9], rel=1e-9)


def test_window_without_its_moment_fails():
    data = switch_case()
    with pytest.raises(measure.MeasureError):
        vco.band_frequencies(data["time"], data["clk"], 0.6, [FIRST[1], SECOND[1]], [FIRST[0]])


def test_schedule_settles_each_band_on_its_own_period():
    moments, windows = vco.schedule([0, 32, 63], [2e-9, 1e-9, 0.5e-9], start=10e-9)
    assert moments == [None, windows[0][1], windows[1][1]]
    assert windows[0][0] == 10e-9
    # 0.3 ns for the band buffer and three periods
    assert windows[1][0] - moments[1] == pytest.approx(3.3e-9)
    assert windows[2][0] - moments[2] == pytest.approx(1.8e-9)
    assert [stop - start for start, stop in windows] == pytest.approx([8e-9, 4e-9, 2e-9])


def test_slowest_periods_fall_with_the_code():
    periods = vco.slowest_periods([0, 32, 63])
    assert periods[0] > periods[1] > periods[2] == pytest.approx(vco.T_TOP)


def test_extrapolation_gives_margin_and_fastest_band():
    periods, top = vco.extrapolated_periods([47, 63], [0, 32], [1 / 4e-9, 1 / 2.4e-9])
    # 4 ns at code 0 and 2.4 ns at 32 run on to 1.65 ns at 47 and 0.85 ns at 63
    assert periods == pytest.approx([vco.MARGIN * 1.65e-9, vco.MARGIN * 0.85e-9])
    assert top == pytest.approx(1 / 0.85e-9)


def test_extrapolation_of_rising_periods_falls_back_to_the_slowest_ring():
    periods, top = vco.extrapolated_periods([47, 63], [0, 32], [1 / 2e-9, 1 / 4e-9])
    assert periods == vco.slowest_periods([47, 63]) and top == vco.F_CEILING


# BUFFER AND DIVIDER CHECK

def test_count_window_lies_inside_the_check():
    assert vco.CHECK_START < vco.COUNT_WINDOW[0] < vco.COUNT_WINDOW[1] < vco.CHECK_STOP - 2e-9


def test_delayed_copy_misses_no_edge():
    clock = np.arange(100) * 0.4e-9
    assert vco.missed_edges(clock, clock + 0.1e-9, 2e-9, 38e-9) == 0


def test_copy_later_than_a_period_misses_no_edge():
    clock = np.arange(100) * 0.4e-9
    assert vco.missed_edges(clock, clock + 0.55e-9, 2e-9, 38e-9) == 0


def test_dropped_edges_are_counted():
    clock = np.arange(100) * 0.4e-9
    buffered = np.delete(clock + 0.3e-9, [20, 21, 60])
    assert vco.missed_edges(clock, buffered, 2e-9, 38e-9) == 3


def test_copy_at_half_the_rate_misses_half():
    clock = np.arange(100) * 0.4e-9
    # 91 edges from 2 to 38 ns, every other one copied; the window of copies may slip by one edge
    assert vco.missed_edges(clock, clock[::2] + 0.1e-9, 2e-9, 38e-9) in (45, 46)


def test_no_clock_fails():
    with pytest.raises(measure.MeasureError):
        vco.missed_edges(np.array([]), np.arange(10) * 1e-9, 0, 10e-9)


# OVERLAP

def test_overlap_known_answer_worst_last():
    # 120/110 - 1 = 9.09 %, 130/125 - 1 = 4.0 %
    assert vco.overlap_pct([100, 110, 125], [120, 130, 140]) == pytest.approx(4.0)


def test_overlap_known_answer_worst_first():
    # 130/125 - 1 = 4.0 %, 140/135 - 1 = 3.70 %
    assert vco.overlap_pct([100, 125, 135], [130, 140, 150]) == pytest.approx(100 * (140 / 135 - 1))


def test_overlap_gap_is_negative():
    assert vco.overlap_pct([100, 120], [110, 130]) == pytest.approx(100 * (110 / 120 - 1))


def test_overlap_with_low_and_high_swapped_is_told_apart():
    low, high = [100, 110, 121], [115, 126.5, 139.15]
    assert vco.overlap_pct(low, high) == pytest.approx(100 * (115 / 110 - 1))
    assert vco.overlap_pct(high, low) < 0


def test_overlap_counts_only_adjacent_codes():
    # codes 1 and 40 are not neighbours, so their gap does not count
    low, high = [100, 110, 300, 330], [115, 125, 350, 360]
    assert vco.overlap_pct(low, high, [0, 1, 40, 41]) == pytest.approx(100 * (115 / 110 - 1))


@pytest.mark.parametrize("low, high, codes", [
    ([100, 110], [120], None),
    ([100], [120], None),
    ([100, float("nan")], [120, 130], None),
    ([100, 0], [120, 130], None),
    ([100, 110, 120], [120, 130, 140], [0, 5, 9]),
    ([100, 110, 120], [120, 130, 140], [0, 1]),
])
def test_overlap_of_bad_input_fails(low, high, codes):
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct(low, high, codes)


# KVCO SPREAD

def test_straight_tuning_has_no_spread():
    points = [0.375, 0.6, 0.825]
    table = [[500e6, 550e6, 600e6], [900e6, 990e6, 1080e6]]
    assert vco.kvco_spread_pct(points, table) == pytest.approx(0, abs=1e-9)


def test_spread_known_answer():
    # gains 10 and 20 per volt against a mean of 15: one third off
    assert vco.kvco_spread_pct([0, 1, 2], [[100, 110, 130]]) == pytest.approx(100 / 3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_the_worst_band_in_either_order(order):
    table = [[100, 110, 130], [100, 104, 108]][::order]
    assert vco.kvco_spread_pct([0, 1, 2], table) == pytest.approx(100 / 3)


def test_spread_of_unequal_steps_uses_the_volts():
    # 10 MHz over 0.1 V and 20 MHz over 0.2 V is straight
    assert vco.kvco_spread_pct([0.4, 0.5, 0.7], [[500e6, 510e6, 530e6]]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("points, table", [
    ([0, 1], [[100, 110]]),
    ([0, 2, 1], [[100, 110, 120]]),
    ([0, 1, 2], [[100, 110]]),
    ([0, 1, 2], [[100, float("nan"), 120]]),
    ([0, 1, 2], [[120, 110, 100]]),
])
def test_spread_of_bad_input_fails(points, table):
    with pytest.raises(measure.MeasureError):
        vco.kvco_spread_pct(points, table)


# FILLING THE BANDS

def test_fill_is_linear_in_period():
    filled = vco.fill_bands([0, 63], [1e9, 0.5e9])
    assert filled[0] == pytest.approx(1e9) and filled[63] == pytest.approx(0.5e9)
    assert 1 / filled[21] == pytest.approx(1e-9 + 21 / 63 * 1e-9)


def test_fill_keeps_measured_bands():
    codes = [0, 1, 31, 32, 62, 63]
    measured = [400e6, 405e6, 700e6, 720e6, 1500e6, 1550e6]
    assert vco.fill_bands(codes, measured)[codes] == pytest.approx(measured)


@pytest.mark.parametrize("codes", [[0, 32], [1, 63], [0, 40, 20, 63]])
def test_fill_needs_both_ends_in_order(codes):
    with pytest.raises(measure.MeasureError):
        vco.fill_bands(codes, np.linspace(400e6, 1500e6, len(codes)))


# STEP AND TUNING

def test_step_known_answer_and_only_adjacent_codes():
    assert vco.step_pct([100, 103, 200, 207], [0, 1, 40, 41]) == pytest.approx(3.5)


def test_step_without_adjacent_codes_fails():
    with pytest.raises(measure.MeasureError):
        vco.step_pct([100, 200], [0, 40])


def test_tuning_known_answer():
    assert vco.tuning_pct([100, 200], [115, 226]) == pytest.approx(13.0)


# WAKE

PERIOD = 1e-9
ENABLE = 10e-9


def ring_edges(periods, start=3e-9):
    """Rising edges of a ring that starts `start` after ENABLE, with the given periods in units of PERIOD."""
    return ENABLE + start + np.concatenate([[0.0], np.cumsum(periods)]) * PERIOD


def test_wake_times_of_a_ring_that_settles_in_two_steps():
    # three periods 2 % long, three 0.05 % long, then settled: the run of periods from edge 3 is within 0.1 %,
    # and the one from edge 5 (0.05 % over one of its three periods) within 0.02 %
    edges = ring_edges([1.02] * 3 + [1.0005] * 3 + [1.0] * 40)
    times, settled = vco.wake_times(edges, ENABLE)
    assert times == pytest.approx([edges[3] - ENABLE, edges[5] - ENABLE], rel=1e-9)
    assert settled == pytest.approx(1 / PERIOD, rel=1e-9)


def test_wake_times_count_from_enable_and_ignore_edges_before_it():
    edges = ring_edges([1.02] * 3 + [1.0] * 40)
    early = np.concatenate([[ENABLE - 2e-9, ENABLE - 1e-9], edges])
    times, _ = vco.wake_times(early, ENABLE)
    assert times[0] == pytest.approx(edges[3] - ENABLE, rel=1e-9)
    later, _ = vco.wake_times(edges + 2e-9, ENABLE)
    assert later[0] - times[0] == pytest.approx(2e-9, rel=1e-6)


def test_a_fast_start_counts_as_outside_too():
    edges = ring_edges([0.98] * 3 + [1.0] * 40)
    times, _ = vco.wake_times(edges, ENABLE)
    assert times[0] == pytest.approx(edges[3] - ENABLE, rel=1e-9)


def test_a_ring_still_drifting_at_the_end_fails():
    with pytest.raises(measure.MeasureError):
        vco.wake_times(ring_edges(1 + 1e-4 * np.arange(46)), ENABLE)


def test_a_wake_run_with_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        vco.wake_times(ring_edges([1.0] * 10), ENABLE)


def test_wake_figure_is_the_slowest_band_in_either_order():
    slow = ([8e-9, 12e-9], 350e6, 90e-6)
    fast = ([5e-9, 6e-9], 1.5e9, 91e-6)
    for order in ([(0, slow), (63, fast)], [(63, fast), (0, slow)]):
        figures = vco.wake_figures(dict(order))
        assert figures["wake_ns"] == pytest.approx(12.0)
        assert figures["wake_b0_0p02pct_ns"] == pytest.approx(12.0)
        assert figures["wake_b63_0p1pct_ns"] == pytest.approx(5.0)
        assert figures["ring_standby_b0_ua"] == pytest.approx(90.0)


def test_wake_figures_without_runs_or_with_a_missing_time_fail():
    with pytest.raises(measure.MeasureError):
        vco.wake_figures({})
    with pytest.raises(measure.MeasureError):
        vco.wake_figures({0: ([8e-9], 350e6, 90e-6)})
