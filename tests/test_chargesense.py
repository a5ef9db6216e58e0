import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import chargesense  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RATIO = 9
PERIOD = 2e-9


def ramp(time, moments, levels, edge=30e-12):
    """A waveform stepping to each level at its moment, with linear edges."""
    value = np.full(len(time), float(levels[0]))
    for moment, before, after in zip(moments, levels[:-1], levels[1:]):
        share = np.clip((time - moment) / edge, 0, 1)
        value = np.where(time >= moment, before + (after - before) * share, value)
    return value


def run(delay=3e-9, decided=None, glitch=None, stop=None):
    """Strobes and az as scheduled and a residue that takes each decided level delay after its strobe falls
    (the sign of the charge unless given), with an optional (start, stop) glitch to the other rail."""
    edges, sample = chargesense.schedule(RATIO, PERIOD)
    signs = chargesense.signs()
    decided = [sign > 0 for sign in signs] if decided is None else decided
    time = np.arange(0, stop or edges[-1], 5e-12)
    strobe = np.zeros(len(time))
    for cycle in sample:
        rise, fall = cycle["strobe"]
        strobe = np.maximum(strobe, ramp(time, [rise, fall], [0, VDD, 0]))
    moments = [cycle["strobe"][1] + delay for cycle in sample]
    residue = ramp(time, moments, [0.0, *(VDD * level for level in decided)])
    if glitch:
        inside = (time >= glitch[0]) & (time < glitch[1])
        residue[inside] = VDD - residue[inside]
    vcp = np.full(len(time), VDD / 2)
    return {"time": time, "strobe": strobe, "residue": residue, "vcp": vcp}, sample, signs


def test_window_known_answer():
    assert chargesense.window(9, 2e-9) == pytest.approx(24e-9)
    assert chargesense.window(8, 0.5e-9, m_dac=2) == pytest.approx(6e-9)


def test_schedule_puts_the_read_a_window_after_the_strobe():
    edges, sample = chargesense.schedule(RATIO, PERIOD)
    for cycle in sample:
        start = edges[cycle["mark"]]
        assert cycle["az"][0] == pytest.approx(start + 5 * PERIOD)
        assert cycle["strobe"][0] == pytest.approx(start + (RATIO + 5) * PERIOD)
        assert cycle["read"] + chargesense.READ_BEFORE - cycle["strobe"][1] == pytest.approx(
            chargesense.window(RATIO, PERIOD))
    # the next az starts after the read
    for first, second in zip(sample, sample[1:]):
        assert second["az"][0] > first["read"]


def test_decision_time_known_answer():
    data, sample, signs = run(delay=3e-9)
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert all(figure["right"] for figure in figures)
    for figure in figures[1:]:
        assert figure["decision"] == pytest.approx(3e-9, abs=5e-12)
        assert figure["changes"] == 1
        assert figure["departure"] < 0.01
    decision, wrong, hold = chargesense.case_figures(figures)
    assert decision == pytest.approx(3e-9, abs=5e-12)
    assert (wrong, hold) == (0, 0)


def test_glitch_before_the_read_is_a_hold_error():
    data, sample, signs = run()
    start = sample[2]["strobe"][1] + 8e-9
    data, sample, signs = run(glitch=(start, start + 0.2e-9))
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert figures[2]["changes"] == 3
    assert chargesense.case_figures(figures)[2] == 1


def test_droop_before_the_read_is_a_hold_error():
    data, sample, signs = run()
    read = sample[1]["read"]
    inside = (data["time"] > read - 2e-9) & (data["time"] <= read)
    data["residue"][inside] -= 0.2 * VDD
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert figures[1]["departure"] == pytest.approx(0.2, abs=0.01)
    assert chargesense.case_figures(figures)[2] == 1


def test_wrong_decision_is_counted_and_leaves_no_time():
    decided = [sign > 0 for sign in chargesense.signs()]
    decided[2] = not decided[2]
    data, sample, signs = run(decided=decided)
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert [figure["right"] for figure in figures] == [True, True, False, True]
    decision, wrong, _ = chargesense.case_figures(figures)
    assert decision is None and wrong == 1
    with pytest.raises(measure.MeasureError):
        chargesense.margin([(decision, 24e-9)])


def test_late_decision_after_the_read_is_wrong():
    data, sample, signs = run(delay=30e-9)
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert not figures[1]["right"]


def test_margin_takes_latest_decision_and_shortest_window_in_either_order():
    cases = [(3e-9, 24e-9), (2e-9, 5e-9)]
    for order in (cases, cases[::-1]):
        decision, window, spare = chargesense.margin(order)
        assert (decision, window) == (3e-9, 5e-9)
        assert spare == pytest.approx(2e-9)
    assert chargesense.margin([(6e-9, 5e-9)])[2] < 0


def test_missing_or_short_input_fails():
    data, sample, signs = run()
    with pytest.raises(measure.MeasureError):
        chargesense.sample_figures({key: value for key, value in data.items() if key != "residue"}, sample, signs, VDD)
    with pytest.raises(measure.MeasureError):
        chargesense.sample_figures(data, sample, signs[:-1], VDD)
    short, sample, signs = run(stop=sample[-1]["read"] - 1e-9)
    with pytest.raises(measure.MeasureError):
        chargesense.sample_figures(short, sample, signs, VDD)
    with pytest.raises(measure.MeasureError):
        chargesense.margin([])


def test_missing_strobe_fails():
    data, sample, signs = run()
    data["strobe"] = np.zeros(len(data["time"]))
    with pytest.raises(measure.MeasureError):
        chargesense.sample_figures(data, sample, signs, VDD)


def test_garbled_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "chargesense_garbled.dat", chargesense.COLUMNS)


def test_bumps_push_against_the_charge_at_both_edges_before_the_read():
    edges, sample = chargesense.schedule(RATIO, PERIOD)
    polarity = chargesense.bump_polarity(len(edges) - 1)
    for cycle, sign in zip(sample, chargesense.signs()):
        assert polarity[cycle["mark"] + 1] == -sign
        assert polarity[cycle["mark"] + 2] == -sign


def test_next_pulse_known_answer():
    assert chargesense.next_pulse(9, 2e-9, lead=0) == pytest.approx(6e-9)
    assert chargesense.next_pulse(9, 2e-9) == pytest.approx(3.75e-9)
    assert chargesense.next_pulse(17, 1e-9, m_dac=2, lead=1) == pytest.approx(12e-9)


def test_signal_is_vcp_before_the_strobe_falls_less_vcp_after_az():
    data, sample, signs = run()
    cycle = sample[1]
    start, stop = cycle["charge"]
    data["vcp"] = data["vcp"] + np.where((data["time"] > start) & (data["time"] < stop), 1e-3, 0.0)
    figures = chargesense.sample_figures(data, sample, signs, VDD)
    assert figures[1]["signal"] == pytest.approx(1e-3, abs=1e-6)
    assert figures[2]["signal"] == pytest.approx(0, abs=1e-6)


def test_idle_power_known_answer_and_short_run():
    data, sample, signs = run()
    time = data["time"]
    data["supply"] = np.full(len(time), 70e-6)
    data["bias"] = np.full(len(time), 5e-6)
    # a sample's draw before the idle span does not count
    data["supply"][time < sample[-2]["read"] - 1e-9] = 1e-3
    supply, bias = chargesense.idle_power(data, sample, VDD)
    assert supply == pytest.approx(84e-6, rel=1e-3)
    assert bias == pytest.approx(6e-6, rel=1e-3)
    short = {key: value[time < sample[-2]["read"]] for key, value in data.items()}
    with pytest.raises(measure.MeasureError):
        chargesense.idle_power(short, sample, VDD)
