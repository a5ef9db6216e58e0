import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import filter as bench  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases"


# SEQUENCER HOLD

def test_hold_from_the_sequencer_constant():
    text = (CASES / "sequencer_hold.sv").read_text()
    assert bench.precharge_cycles(text) == 24
    assert bench.hold_seconds(24, 50e6) == pytest.approx(500e-9)
    assert bench.hold_seconds(16, 50e6) == pytest.approx(340e-9)


def test_the_project_sequencer_is_read():
    cycles = bench.precharge_cycles((ROOT / "rtl/sequencer.sv").read_text())
    assert 0 < cycles < 32


@pytest.mark.parametrize("text", [
    "localparam logic [4:0] BIAS_CYCLES = 5'd16;",
    "localparam logic [4:0] PRECHARGE_CYCLES = 5'd;",
    "localparam logic [4:0] PRECHARGE_CYCLES = 5'd40;",
    "localparam logic [4:0] PRECHARGE_CYCLES = 4'd12;",
    "localparam logic [4:0] PRECHARGE_CYCLES = 5'd16;\nlocalparam logic [4:0] PRECHARGE_CYCLES = 5'd24;",
])
def test_a_missing_or_garbled_constant_fails(text):
    with pytest.raises(measure.MeasureError):
        bench.precharge_cycles(text)


# PRECHARGE SETTLING

def exponential(start, initial, final, tau, stop=1.5e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    wave = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, wave


@pytest.mark.parametrize("initial, final", [(0.0, 0.82), (1.2, 0.37)])
def test_settling_of_an_exponential(initial, final):
    tau = 60e-9
    time, wave = exponential(20e-9, initial, final, tau)
    expected = tau * np.log(abs(final - initial) / 2.5e-3)
    assert bench.settle_time(time, wave, 20e-9) == pytest.approx(expected, abs=0.2e-9)
    slower = exponential(20e-9, initial, final, 2 * tau)
    assert bench.settle_time(*slower, 20e-9) == pytest.approx(2 * expected, abs=0.4e-9)


def test_settling_counts_from_the_start_given():
    time, wave = exponential(100e-9, 0.0, 0.82, 60e-9)
    assert bench.settle_time(time, wave, 100e-9) == pytest.approx(60e-9 * np.log(0.82 / 2.5e-3), abs=0.2e-9)


def test_a_late_excursion_counts():
    time, wave = exponential(20e-9, 0.0, 0.82, 60e-9)
    wave = wave.copy()
    wave[(time > 700e-9) & (time < 710e-9)] -= 5e-3
    assert bench.settle_time(time, wave, 20e-9) > 680e-9


def test_a_record_still_moving_fails():
    time, wave = exponential(20e-9, 0.0, 0.82, 600e-9)
    with pytest.raises(measure.MeasureError):
        bench.settle_time(time, wave, 20e-9)


def test_a_garbled_record_fails():
    time, wave = exponential(20e-9, 0.0, 0.82, 60e-9)
    wave = wave.copy()
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.settle_time(time, wave, 20e-9)
    with pytest.raises(measure.MeasureError):
        bench.settle_time(time[:1], wave[:1], 0.0)
    with pytest.raises(measure.MeasureError):
        bench.settle_time(time, wave, 2e-6)


@pytest.mark.parametrize("settling", [[380e-9, 300e-9], [300e-9, 380e-9]])
def test_margin_against_the_slower_settling(settling):
    margin, fraction = bench.hold_margin(500e-9, settling)
    assert margin == pytest.approx(120e-9)
    assert fraction == pytest.approx(120 / 380)


def test_margin_goes_negative_when_the_hold_is_short():
    margin, fraction = bench.hold_margin(340e-9, [366e-9, 303e-9])
    assert margin == pytest.approx(-26e-9)
    assert fraction < 0


def test_margin_without_settling_fails():
    with pytest.raises(measure.MeasureError):
        bench.hold_margin(500e-9, [])
    with pytest.raises(measure.MeasureError):
        bench.hold_margin(500e-9, [0.0, 0.0])


# STANDBY TAP

@pytest.mark.parametrize("low, high", [(1.5e-3, -1.0e-3), (-1.0e-3, 1.5e-3), (-1.5e-3, 1.0e-3)])
def test_worst_error_keeps_its_sign(low, high):
    strong = {0: 0.37, 255: 0.82}
    held = {0: 0.37 + low, 255: 0.82 + high}
    error, code = bench.worst_error(strong, held)
    expected = low if abs(low) > abs(high) else high
    assert error == pytest.approx(expected)
    assert code == (0 if abs(low) > abs(high) else 255)


def test_errors_at_different_codes_fail():
    with pytest.raises(measure.MeasureError):
        bench.worst_error({0: 0.37, 255: 0.82}, {0: 0.37, 128: 0.6})
    with pytest.raises(measure.MeasureError):
        bench.worst_error({}, {})


def test_frequency_error():
    assert bench.frequency_pct(2.4e-3, 0.63) == pytest.approx(0.1512)
    assert bench.frequency_pct(-2.4e-3, 0.63) == pytest.approx(0.1512)


def test_printed_values_from_a_log():
    text = (CASES / "filter_static.log").read_text()
    assert bench.printed_value(text, "strong_0") == pytest.approx(0.3743394)
    assert bench.printed_value(text, "held_0") == pytest.approx(0.3745102)


@pytest.mark.parametrize("name", ["held_255", "supply_0", "strong_128"])
def test_a_missing_or_garbled_print_fails(name):
    text = (CASES / "filter_static.log").read_text()
    with pytest.raises(measure.MeasureError):
        bench.printed_value(text, name)


# SWITCHED OFF

@pytest.mark.parametrize("codes, largest", [((0, 255), 8.1e-6), ((255, 0), 8.1e-6), ((2, 1, 3), 2.0e-5),
                                            ((1, 2, 3), 2.0e-5)])
def test_off_current_is_the_largest_over_the_codes(codes, largest):
    text = (CASES / "filter_off.log").read_text()
    assert bench.off_current(text, codes) == pytest.approx(largest)


@pytest.mark.parametrize("codes", [(0, 255, 128), (0, 9)])
def test_a_missing_or_garbled_off_current_fails(codes):
    text = (CASES / "filter_off.log").read_text()
    with pytest.raises(measure.MeasureError):
        bench.off_current(text, codes)


# MISMATCH SAMPLE

def test_mismatch_header_takes_the_mismatch_libraries_and_the_seed():
    header = bench.mismatch_header((CASES / "filter_header.spice").read_text(), 7)
    libraries = [line.split()[-1] for line in header.splitlines() if line.startswith(".lib")]
    assert libraries == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                         "hbt_wcs_mismatch", "dio_ss"]
    assert header.splitlines()[-1] == ".option seed=7"
    assert ".temp 125" in header and ".param vdd=1.14" in header


def test_a_header_without_its_libraries_fails():
    text = (CASES / "filter_header.spice").read_text()
    with pytest.raises(measure.MeasureError):
        bench.mismatch_header(text.replace("res_wcs", "nokit_wcs"), 7)
    with pytest.raises(measure.MeasureError):
        bench.mismatch_header("", 7)


def test_seed_from_signoff_or_by_hand(monkeypatch):
    args = type("Args", (), {"seed": 3})()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.sample_seed(args) == 3
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert bench.sample_seed(args) is None
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert bench.sample_seed(args) == 12


@pytest.mark.parametrize("held_0, held_255, error, code", [(0.3775, 0.8220, 3.1e-3, 0), (0.3745, 0.8189, -3.1e-3, 255)])
def test_held_taps_of_a_sample(held_0, held_255, error, code):
    text = f"strong_0 = 0.3744\nheld_0 = {held_0}\nstrong_255 = 0.8220\nheld_255 = {held_255}\n"
    found, where = bench.worst_error(*bench.held_taps(text, (0, 255)))
    assert found == pytest.approx(error, abs=1e-6)
    assert where == code


def test_a_sample_without_a_held_tap_fails():
    with pytest.raises(measure.MeasureError):
        bench.held_taps("strong_0 = 0.3744\nstrong_255 = 0.8220\nheld_255 = 0.8220\n", (0, 255))
