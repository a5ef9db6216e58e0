import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import closure  # noqa: E402
import loop  # noqa: E402

CASES = ROOT / "tests/cases"
ARMED = (CASES / "closure_schedule_armed.txt").read_text()
SAME_EDGE = (CASES / "closure_schedule_same_edge.txt").read_text()
STEP = 10e-12


# SCHEDULE

def test_armed_schedule_gives_both_closures_with_a_lead_of_one_edge():
    startup, wake = closure.closures(ARMED)
    assert (startup["edge"], startup["tap"]) == (14, 128)
    assert (wake["edge"], wake["tap"]) == (23, 108)
    assert closure.pfd_lead(startup) == 1 and closure.pfd_lead(wake) == 1


def test_schedule_with_pfd_and_release_on_one_edge_has_no_lead():
    startup, wake = closure.closures(SAME_EDGE)
    assert closure.pfd_lead(startup) == 0 and closure.pfd_lead(wake) == 0


def test_replay_starts_at_the_first_change_and_ends_at_the_release():
    initial, changes = closure.replay(closure.closures(ARMED)[0])
    assert initial == {"pfd_en": 0, "pre": 1, "div_rst": 1}
    assert changes == [(0, {"pfd_en": 1, "pre": 0, "div_rst": 1}), (1, {"pfd_en": 1, "pre": 0, "div_rst": 0})]
    initial, changes = closure.replay(closure.closures(SAME_EDGE)[0])
    assert changes == [(0, {"pfd_en": 1, "pre": 0, "div_rst": 0})]


def test_pin_source_switches_after_the_reference_edges_of_its_changes():
    source = closure.pin_source("pfd_en", 0, [(0, 1), (1, 1)])
    moment = loop.T_START + loop.CHECK_DELAY
    assert f"pwl(0 0 {moment:.6g} 0 {moment + 50e-12:.6g} {{vdd}})" in source
    source = closure.pin_source("div_rst", 1, [(0, 1), (1, 0)])
    moment += 1 / loop.F_REF
    assert f"pwl(0 {{vdd}} {moment:.6g} {{vdd}} {moment + 50e-12:.6g} 0)" in source


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("edge 14 state 6 pfd_en 1 pre 0 div_rst 0", "edge 14 state 6 pfd_en x pre 0 div_rst 0"),
     "not read"),
    (lambda text: text.replace("6 passed, 0 failed", "5 passed, 1 failed"), "1 failed"),
    (lambda text: text.replace("6 passed, 0 failed\n", ""), "no result"),
    (lambda text: text.replace("edge 12 state 5 pfd_en 0 pre 1 div_rst 1 tap 128\n", ""), "out of order"),
    (lambda text: text.replace("edge 11 state 5 pfd_en 0", "edge 11 state 5 pfd_en 1"), "already move"),
    (lambda text: text.replace("edge 12 state 5 pfd_en 0 pre 1 div_rst 1 tap 128", "edge 12 state 5 pfd_en 0 pre 1 div_rst 1 tap 127"),
     "tap moves"),
    (lambda text: text.replace("div_rst 0", "div_rst 1"), "no closure"),
    (lambda text: "", "no result"),
])
def test_garbled_or_failing_schedule_fails(change, message):
    with pytest.raises(loop.BenchError, match=message):
        closure.closures(change(ARMED))


def test_logic_raises_pfd_en_one_edge_before_each_release(tmp_path):
    startup, wake = closure.closures(closure.run_schedule(SimpleNamespace(folder=tmp_path)))
    assert closure.pfd_lead(startup) == 1 and closure.pfd_lead(wake) == 1
    assert startup["tap"] == 128


# FIRST COMPARISON

def pulses(stop, *spans):
    """A 0-to-1 waveform that is high over each (start, end) span, with 20 ps edges."""
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    for start, end in spans:
        value = np.maximum(value, np.clip(np.minimum((time - start) / 20e-12, (end - time) / 20e-12) + 0.5, 0, 1))
    return time, value


def test_reference_edge_first_gives_the_up_time_less_the_reset():
    time, up = pulses(30e-9, (2e-9, 3.3e-9))
    _, dn = pulses(30e-9, (3.0e-9, 3.3e-9))
    assert closure.first_comparison(time, up, dn, 0.5, 1e-9) == pytest.approx(1.0e-9, abs=5e-12)


def test_lone_divider_edge_gives_a_long_negative_pulse():
    time, up = pulses(30e-9, (21.0e-9, 21.3e-9))
    _, dn = pulses(30e-9, (2.0e-9, 21.3e-9))
    assert closure.first_comparison(time, up, dn, 0.5, 1e-9) == pytest.approx(-19.0e-9, abs=5e-12)


def test_swapped_up_and_dn_swap_the_sign():
    time, first = pulses(30e-9, (2e-9, 3.3e-9))
    _, second = pulses(30e-9, (3.0e-9, 3.3e-9))
    assert closure.first_comparison(time, second, first, 0.5, 1e-9) == pytest.approx(-1.0e-9, abs=5e-12)


def test_only_the_first_comparison_counts():
    time, up = pulses(60e-9, (2e-9, 3.3e-9), (22e-9, 30e-9))
    _, dn = pulses(60e-9, (3.0e-9, 3.3e-9), (29.7e-9, 30e-9))
    assert closure.first_comparison(time, up, dn, 0.5, 1e-9) == pytest.approx(1.0e-9, abs=5e-12)


def test_pulse_before_the_start_is_left_out():
    time, up = pulses(60e-9, (2e-9, 12e-9), (22e-9, 22.5e-9))
    _, dn = pulses(60e-9, (11.7e-9, 12e-9), (22.2e-9, 22.5e-9))
    assert closure.first_comparison(time, up, dn, 0.5, 15e-9) == pytest.approx(0.2e-9, abs=5e-12)


def test_comparison_that_never_ends_fails():
    time, up = pulses(30e-9, (2e-9, 40e-9))
    _, dn = pulses(30e-9)
    with pytest.raises(loop.BenchError, match="does not end"):
        closure.first_comparison(time, up, dn, 0.5, 1e-9)


def test_missing_or_garbled_comparison_input_fails():
    time, up = pulses(30e-9, (2e-9, 3.3e-9))
    _, dn = pulses(30e-9)
    with pytest.raises(loop.BenchError, match="neither"):
        closure.first_comparison(time, dn, dn, 0.5, 1e-9)
    with pytest.raises(loop.BenchError, match="one value"):
        closure.first_comparison(time, up[:-1], dn, 0.5, 1e-9)
    bad = up.copy()
    bad[5] = np.nan
    with pytest.raises(loop.BenchError, match="not finite"):
        closure.first_comparison(time, bad, dn, 0.5, 1e-9)
    with pytest.raises(loop.BenchError, match="numbers"):
        closure.first_comparison(time, ["high"] * len(time), dn, 0.5, 1e-9)


# FREQUENCY

def test_cycle_frequencies_of_a_steady_ring():
    clock = np.arange(200) * 1e-9 + 0.3e-9
    assert np.allclose(closure.cycle_frequencies(clock, [20e-9, 40e-9, 60e-9]), 1e9)


def test_cycle_frequencies_follow_a_slow_cycle():
    clock = np.concatenate([np.arange(21) * 1e-9, 20e-9 + np.arange(1, 40) * 1.25e-9])
    frequencies = closure.cycle_frequencies(clock, [0, 20e-9, 40e-9])
    assert frequencies == pytest.approx([1e9, 0.8e9])


@pytest.mark.parametrize("values", [[1.005e9, 0.99e9], [0.99e9, 1.005e9]])
def test_largest_error_is_taken_with_its_sign_in_either_order(values):
    assert closure.largest_error_pct(values, 1e9) == pytest.approx(-1.0)


def test_frequency_outside_the_ring_edges_fails():
    clock = np.arange(10) * 1e-9
    with pytest.raises(loop.BenchError, match="cover"):
        closure.cycle_frequencies(clock, [0, 20e-9])
    with pytest.raises(loop.BenchError, match="increasing"):
        closure.cycle_frequencies(clock, [5e-9, 2e-9])


def test_closure_run_without_up_fails():
    startup = closure.closures(ARMED)[0]
    with pytest.raises(loop.BenchError, match="gives no up"):
        closure.closure_figures({name: np.zeros(3) for name in ("time", "vco", "ref", "div", "dn", "vctrl")}, 1.2,
                                startup)
