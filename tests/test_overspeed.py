import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import overspeed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 20e-12
RING = 2.0e9
REFERENCE = 50e6
WINDOW = (105e-9, 745e-9)
OPEN = 785e-9
TAU = 60e-9
START_VCTRL = 0.3


def run(count=1234, ring=RING, window=WINDOW, opened=OPEN, stop=1.2e-6, band_end=32):
    """A ring, a count window, the counter's bits, pre and a vctrl that decays from START_VCTRL to the tap."""
    time = np.arange(0, stop, STEP)
    data = {"time": time}
    data["vco"] = VDD * ((time * ring) % 1 < 0.5)
    data["ref"] = VDD * ((time * REFERENCE + 0.75) % 1 < 0.5)
    data["div"] = np.zeros_like(time)
    data["win"] = VDD * ((time >= window[0]) & (time < window[1]))
    data["pre"] = VDD * (time >= opened)
    tap = overspeed.TAP_VOLTS * VDD
    data["vctrl"] = np.where(time < opened, START_VCTRL, tap + (START_VCTRL - tap) * np.exp(-(time - opened) / TAU))
    for bit in range(6):
        data[f"band{bit}"] = VDD * (np.where(time < stop - 20e-9, 63, band_end) >> bit & 1)
    for bit in range(overspeed.COUNT_BITS):
        data[f"cnt{bit}"] = VDD * (np.where(time >= window[1], count, 0) >> bit & 1)
    return data


def count_figures(data):
    reference = measure.crossings(data["time"], data["ref"], VDD / 2)
    return overspeed.count_figures(data, VDD, reference)


def precharge_figures(data):
    return overspeed.precharge_figures(data, VDD)


# KNOWN ANSWERS

def test_counter_bits_read_in_order():
    assert count_figures(run(count=1234))["window_count"] == 1234
    assert count_figures(run(count=801))["window_count"] == 801


def test_ring_cycles_in_the_window():
    result = count_figures(run())
    assert result["window_ring_cycles"] == pytest.approx(RING * (WINDOW[1] - WINDOW[0]), abs=1)
    assert result["ring_window_mhz"] == pytest.approx(RING / 1e6, rel=1e-3)


def test_window_is_taken_from_rise_to_fall_of_win():
    data = run()
    inverted = dict(data, win=VDD - data["win"])
    with pytest.raises(measure.MeasureError):
        count_figures(inverted)


def test_opening_and_settling_to_the_tap():
    result = precharge_figures(run())
    assert result["open_ns"] == pytest.approx(OPEN * 1e9, abs=0.05)
    tolerance = overspeed.TAP_STEP * VDD
    expected = TAU * math.log((overspeed.TAP_VOLTS * VDD - START_VCTRL) / tolerance)
    assert result["tap_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)
    assert result["vctrl_at_open_v"] == pytest.approx(START_VCTRL, abs=1e-3)


def test_vctrl_that_leaves_the_tap_never_settles():
    data = run()
    data["vctrl"] = np.where(data["time"] < 1.1e-6, data["vctrl"], 0.9)
    assert math.isinf(precharge_figures(data)["tap_settle_ns"])


def test_band_at_the_end_and_the_hold():
    result = precharge_figures(run(band_end=32))
    assert result["band_end"] == 32
    assert result["hold_ns"] == pytest.approx((1.2e-6 - 20e-9 - OPEN) * 1e9, abs=0.05)
    assert precharge_figures(run(band_end=16))["band_end"] == 16


def test_count_windows_after_the_opening():
    assert precharge_figures(run())["windows_after_open"] == 0
    data = run()
    data["win"] = np.where((data["time"] > 805e-9) & (data["time"] < 1125e-9), VDD, data["win"])
    assert precharge_figures(data)["windows_after_open"] == 1


def test_band_that_never_changes_gives_no_hold_end():
    assert math.isinf(precharge_figures(run(band_end=63))["hold_ns"])


def test_count_run_opens_after_the_window():
    result = count_figures(run())
    assert result["open_ns"] == pytest.approx(OPEN * 1e9, abs=0.05)
    assert result["vctrl_at_open_v"] == pytest.approx(START_VCTRL, abs=1e-3)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("figures", [count_figures, precharge_figures])
def test_no_opening_fails(figures):
    with pytest.raises(measure.MeasureError, match="never opens"):
        figures(run(opened=2e-6))


def test_run_that_ends_before_the_read_fails():
    # the reference edge after the window comes at 745 ns
    with pytest.raises(measure.MeasureError, match="before the count is read"):
        count_figures(run(window=(105e-9, 735e-9), stop=740e-9))


@pytest.mark.parametrize("figures", [count_figures, precharge_figures])
def test_missing_counter_bit_fails(figures):
    data = run()
    del data["cnt11"]
    with pytest.raises(measure.MeasureError, match="cnt11"):
        figures(data)


@pytest.mark.parametrize("name", ["overspeed_garbled.table", "no_such.table"])
def test_garbled_run_file_fails(name):
    with pytest.raises(measure.MeasureError):
        overspeed.read_run(CASES / name)
