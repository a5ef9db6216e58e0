import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 0.5e-9
START = 2e-9
LEVEL = 0.6
SEQUENCE = [16, 15, 16, 15, 15, 16]


def run(counts, words, delay=0.3 * PERIOD, logic=0.15e-9, steps=20):
    """A clock from START, a divider that rises delay after the clock edges that end each of counts, high for a
    different number of clock periods each time, and p stepping to the next of words logic after each divider
    edge. The first divider edge comes with the first clock edge after START."""
    ends = START + np.concatenate([[0], np.cumsum(counts)]) * PERIOD + delay
    stop = ends[-1] + 3 * PERIOD
    time = np.arange(0, stop, PERIOD / steps)
    clock = np.where(time >= START, ((time - START) % PERIOD < PERIOD / 2) * 1.2, 0.0)
    widths = [(1 + index % 3) * PERIOD for index in range(len(ends))]
    div = np.zeros_like(time)
    for edge, width in zip(ends, widths):
        div[(time >= edge) & (time < edge + width)] = 1.2
    word = np.full(len(time), words[0])
    for edge, value in zip(ends, words[1:]):
        word[time >= edge + logic] = value
    data = {"time": time, "clk": clock, "div": div}
    data.update({f"p{bit}": (word >> bit & 1) * 1.2 for bit in range(5)})
    return data


def check(data, sequence=SEQUENCE):
    return divider.crossing_errors(data, sequence, LEVEL, START - PERIOD / 4)


# KNOWN ANSWERS

def test_every_period_right():
    assert check(run(SEQUENCE, SEQUENCE)) == (0, 6)


def test_a_sixteen_that_ends_after_eight_is_one_error():
    counts = [16, 15, 8, 15, 15, 16]
    assert check(run(counts, SEQUENCE)) == (1, 6)


@pytest.mark.parametrize("index", [0, 3, 5])
def test_one_missed_clock_period_is_one_error(index):
    counts = list(SEQUENCE)
    counts[index] -= 1
    assert check(run(counts, SEQUENCE)) == (1, 6)


def test_one_extra_clock_period_is_one_error():
    counts = list(SEQUENCE)
    counts[2] += 1
    assert check(run(counts, SEQUENCE)) == (1, 6)


def test_ratios_are_read_before_the_edge_that_latches_them():
    # the word changes 40 ps after each divider edge, so a read after the edge takes the next period's ratio
    assert check(run(SEQUENCE, SEQUENCE, logic=40e-12)) == (0, 6)


def test_periods_are_taken_between_rising_divider_edges():
    # the divider's high time differs from period to period, so falling edges give other counts
    data = run(SEQUENCE, SEQUENCE)
    inverted = dict(data, div=1.2 - data["div"])
    with pytest.raises(measure.MeasureError):
        check(inverted)


def test_stopped_divider_counts_every_period_it_did_not_end():
    data = run(SEQUENCE[:3], SEQUENCE[:3] + [15])
    assert check(data) == (3, 6)


# INPUTS THAT MUST FAIL

def test_ratio_off_the_sequence_fails():
    words = list(SEQUENCE)
    words[4] = 14
    with pytest.raises(measure.MeasureError, match="divider edge 4 latches ratio 14"):
        check(run(SEQUENCE, words))


def test_missing_ratio_bit_fails():
    data = run(SEQUENCE, SEQUENCE)
    del data["p3"]
    with pytest.raises(measure.MeasureError, match="p3"):
        check(data)


def test_no_divider_edge_fails():
    data = run(SEQUENCE, SEQUENCE)
    data["div"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        check(data)


def test_empty_sequence_fails():
    with pytest.raises(measure.MeasureError):
        check(run(SEQUENCE, SEQUENCE), [])


# RUN FILES

def test_run_file_gives_its_known_answer():
    data = divider.read_run(CASES / "divider_crossing.table")
    assert divider.crossing_errors(data, [9, 8, 9], LEVEL, START - PERIOD / 4) == (1, 3)


@pytest.mark.parametrize("name", ["divider_crossing_garbled.table", "divider_crossing_short_row.table", "no_such.table"])
def test_garbled_run_file_fails(name):
    with pytest.raises(measure.MeasureError):
        divider.read_run(CASES / name)


# TOP BAND RUN

def ring_edges(frequency, drift=0.0):
    """Rising edges of a ring from 0 to the run's stop, its frequency changing by drift over the window."""
    edges, moment = [], 0.0
    while moment < divider.ring_stop() + 1e-9:
        edges.append(moment)
        share = min(max((moment - divider.RING_START) / (divider.ring_stop() - divider.RING_START), 0.0), 1.0)
        moment += 1 / (frequency * (1 + drift * share))
    return np.array(edges)


def test_window_frequency_known_answer():
    assert divider.window_frequency(ring_edges(1.5e9)) == pytest.approx(1.5e9, rel=1e-3)


def test_ring_still_settling_fails():
    with pytest.raises(measure.MeasureError):
        divider.window_frequency(ring_edges(1.5e9, drift=0.04))


def test_corner_without_a_bound_takes_the_ceiling():
    assert divider.ring_bound("crossing") == divider.vco.F_CEILING
    assert divider.ring_bound("ss_hot") < divider.ring_bound("tt") < divider.vco.F_CEILING


def test_ring_within_its_bound_is_not_run_again():
    assert divider.next_bound(1.64e9, 1.72e9) is None
    assert divider.next_bound(1.72e9, 1.72e9) is None


def test_ring_faster_than_its_bound_runs_again_finer():
    assert divider.next_bound(1.80e9, 1.72e9) == pytest.approx(divider.RERUN_MARGIN * 1.80e9)
    assert divider.next_bound(1.80e9, 1.72e9) > 1.80e9
