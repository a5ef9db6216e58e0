import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

LOG = """Reference value :  1.2e-07
Error: time reversal (1.22189e-07->1.221767548e-07) in Icarus Shim VPI
Error: time reversal (1.42151e-07->1.421388472e-07) in Icarus Shim VPI
"""


# COSIMULATION TIME REVERSALS

def test_reversals_away_from_input_edges_are_counted():
    assert loop.reversals(LOG, [1.2204e-07, 1.4200e-07]) == 2


def test_reversal_over_an_input_edge_fails():
    with pytest.raises(loop.BenchError):
        loop.reversals(LOG, [1.2218e-07])


def test_no_reversal_counts_zero():
    assert loop.reversals("Reference value :  1e-9\n", [1e-9]) == 0


# RING FIT

def test_ring_fit_goes_through_its_points_and_inverts():
    fit = loop.RingFit(0.6, 0.1, 900e6, 950e6, 1010e6)
    assert fit.frequency(0.5) == pytest.approx(900e6)
    assert fit.frequency(0.7) == pytest.approx(1010e6)
    assert fit.frequency(fit.vctrl_for(960e6)) == pytest.approx(960e6)
    assert fit.gain(0.6) == pytest.approx(550e6)


def test_ring_fit_refuses_a_falling_gain():
    with pytest.raises(loop.BenchError):
        loop.RingFit(0.6, 0.1, 1010e6, 950e6, 900e6)


def test_ring_fit_expression_evaluates_to_the_fit():
    fit = loop.RingFit(0.6, 0.1, 900e6, 950e6, 1010e6)
    text = fit.expression("vctrl").replace("v(vctrl)", "0.65")
    assert eval(text) == pytest.approx(fit.frequency(0.65))


# BAND SEARCH

def test_next_band_interpolates_the_period():
    # 1/f linear in the code: f = 1e9 / (1 + code/63) between 1 GHz and 500 MHz
    measured = {code: 1e9 / (1 + code / 63) for code in (0, 63)}
    assert loop.next_band(measured) == round(63 * (1e9 / 960e6 - 1))


def test_next_band_works_for_a_falling_code_too():
    measured = {0: 500e6, 63: 1000e6}
    band = loop.next_band(measured)
    assert 55 <= band <= 63


def test_neighbour_toward_the_target_with_a_rising_bank():
    assert loop.toward_target({32: 600e6, 63: 1500e6, 50: 930e6}, 50) == 51
    assert loop.toward_target({32: 600e6, 63: 1500e6, 50: 990e6}, 50) == 49


def test_neighbour_toward_the_target_with_a_falling_bank():
    assert loop.toward_target({32: 1500e6, 63: 600e6, 40: 930e6}, 40) == 39
    assert loop.toward_target({32: 1500e6, 63: 600e6, 40: 990e6}, 40) == 41


def bank(runs, f_top=1500e6, gain=300e6):
    """A ring whose period grows linearly from band 63 down to band 0 (twice the top's period), and whose frequency
    rises by gain per volt around 0.6 V; each run is recorded."""
    lock = threading.Lock()

    def frequency(setup, band, vctrl, expected=None):
        with lock:
            runs.append((band, round(vctrl, 3)))
        return f_top / (1 + (63 - band) / 63) + gain * (vctrl - 0.6)
    return frequency


def nearest_band(f_top):
    return min(range(64), key=lambda band: abs(f_top / (1 + (63 - band) / 63) - 960e6))


def test_ring_gain_from_the_corner_band_and_its_neighbours(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "ring_frequency", bank(runs, f_top=1500e6))
    band = nearest_band(1500e6)
    monkeypatch.setitem(loop.CORNER_BANDS, "tt", band)
    found, fit = loop.ring_gain(SimpleNamespace(corner="tt", vdd=1.2, jobs=4))
    assert found == band
    assert sorted(runs) == [(band - 1, 0.6), (band, 0.5), (band, 0.6), (band, 0.7), (band + 1, 0.6)]
    assert fit.k1 == pytest.approx(300e6)


def test_ring_gain_takes_a_neighbour_of_the_corner_band_that_lies_nearer(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "ring_frequency", bank(runs, f_top=1500e6))
    band = nearest_band(1500e6)
    for start, step in ((band + 1, -1), (band - 1, 1)):
        runs.clear()
        monkeypatch.setitem(loop.CORNER_BANDS, "tt", start)
        assert loop.ring_gain(SimpleNamespace(corner="tt", vdd=1.2, jobs=2))[0] == band
        assert (band, 0.5) in runs and (start, 0.5) not in runs


def test_ring_gain_searches_where_the_corner_band_misses_the_target(monkeypatch):
    for f_top in (1300e6, 1800e6):
        runs = []
        monkeypatch.setattr(loop, "ring_frequency", bank(runs, f_top=f_top))
        monkeypatch.setitem(loop.CORNER_BANDS, "tt", 20)
        band, _ = loop.ring_gain(SimpleNamespace(corner="tt", vdd=1.2, jobs=4))
        assert band == nearest_band(f_top) != 20
        assert {(32, 0.6), (63, 0.6)} <= set(runs)


def test_ring_gain_searches_at_a_corner_without_a_band(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "ring_frequency", bank(runs))
    band, _ = loop.ring_gain(SimpleNamespace(corner="nocorner", vdd=1.2, jobs=1))
    assert band == nearest_band(1500e6)
    assert runs[:2] == [(32, 0.6), (63, 0.6)]


def test_brackets_needs_both_neighbours_around_the_target():
    assert loop.brackets({50: 950e6, 51: 962e6, 52: 975e6}, 51)
    assert loop.brackets({50: 975e6, 51: 962e6, 52: 950e6}, 51)
    assert not loop.brackets({50: 935e6, 51: 945e6, 52: 955e6}, 51)
    assert not loop.brackets({51: 962e6, 52: 975e6}, 51)


def test_ring_run_covers_the_measured_periods_at_the_expected_frequency():
    stop = loop.ring_stop(960e6)
    assert stop - loop.RING_START == pytest.approx((loop.RING_PERIODS + 2) / (0.8 * 960e6))
    assert loop.ring_stop(480e6) - loop.RING_START == pytest.approx(2 * (stop - loop.RING_START))


# RUN TIMES

def test_a_window_ending_at_the_stop_lies_inside_the_run():
    stop = loop.deck_time(40e-9 + 1.5e-6 + 1e-6)
    # the run's last time point as wrdata prints it
    time = np.array([0.0, float("2.540000e-06")])
    assert loop.measure.phase_frequency(time, time * 960e6, stop - 1e-6, stop) == pytest.approx(960e6)
    assert loop.deck_time(1.23456789e-7) == 1.23457e-7


# CODES

def test_bits_are_lsb_first():
    assert loop.bits(6, 4) == "vss vdd vdd vss"
    assert loop.bits(1, 3, "vdda") == "vdda vss vss"


# TRANSISTOR RUN FIGURES

def window(time, start, stop, vdd=1.2):
    return np.where((time >= start) & (time < stop), vdd, 0.0)


def synthetic_run(ratios, late=0.5e-9, vctrl_slope=1e5, wrong_ratio_at=None, marks=(2,), residue=1, late_output=None,
                  extra_strobe_at=None, decided_at=None):
    """Ring at 960 MHz, divider edges after the given ratios, reference at 50 MHz from 100 ns, 1 mA drawn, vctrl and
    the R1-C1 node on the same ramp, and the sample-cycle outputs of the divider edges in marks, each 0.15 ns after
    the ring edge that launches it."""
    step = 5e-12
    time = np.arange(0, 320e-9, step)
    vdd = 1.2
    ring = np.where(((time * 960e6) % 1.0) < 0.5, vdd, 0.0)
    reference = np.where(time >= loop.T_START, np.where((((time - loop.T_START) * 50e6) % 1.0) < 0.5, vdd, 0.0), 0.0)
    ring_edges = np.arange(1, 400) / 960e6
    start = np.searchsorted(ring_edges, loop.T_START + late)
    edges, launch, index = [], [], start
    for ratio in ratios:
        edges.append(ring_edges[index] + 0.25e-9)
        launch.append(index)
        index += ratio
    edges.append(ring_edges[index] + 0.25e-9)
    launch.append(index)
    divider = np.zeros_like(time)
    words = np.full_like(time, ratios[0])
    for k, edge in enumerate(edges):
        divider[(time >= edge) & (time < edge + 5e-9)] = vdd
        if k + 1 < len(ratios):
            word = ratios[k + 1] + (1 if wrong_ratio_at == k + 1 else 0)
            words[time >= edge + 0.2e-9] = word
    data = {"time": time, "vco": ring, "ref": reference, "div": divider,
            "vctrl": 0.6 + vctrl_slope * (time - loop.T_START).clip(0), "supply": np.full_like(time, -1e-3),
            "n1": 0.6 + vctrl_slope * (time - loop.T_START).clip(0), "c1_bottom": np.zeros_like(time)}
    for bit in range(5):
        data[f"p{bit}"] = ((words.astype(int) >> bit) & 1) * vdd

    # SAMPLE CYCLES, M_DAC = 2
    def at(edge, periods, name):
        return ring_edges[launch[edge] + periods + (1 if name == late_output else 0)] + 0.15e-9

    for name in ("sample", "az", "iso", "strobe", "residue"):
        data[name] = np.zeros_like(time)
    for mark in marks:
        data["sample"] += window(time, edges[mark] + 0.2e-9, edges[mark + 1] + 0.2e-9)
        data["az"] += window(time, at(mark, 3, "az"), at(mark, 5, "az"))
        data["iso"] += window(time, at(mark, 4, "iso"), at(mark + 1, 4, "iso"))
        data["strobe"] += window(time, at(mark + 1, 3, "strobe"), at(mark + 1, 4, "strobe"))
        decision = at(mark + 1, 3, "strobe") + 0.1e-9 if decided_at is None else edges[mark + decided_at[0]] + decided_at[1]
        data["residue"] = np.where(time >= decision, residue * vdd, data["residue"])
    if extra_strobe_at is not None:
        data["strobe"] += window(time, at(extra_strobe_at, 3, None), at(extra_strobe_at, 4, None))
    return data, time[-1]


def test_transistor_figures_of_a_right_divider_and_a_rising_vctrl():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19])
    figures = loop.transistor_figures(data, 1.2, stop)
    assert figures["check_count_errors"] == 0
    assert figures["check_periods"] >= 9
    assert figures["check_correction_right"] == 1
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_transistor_figures_catch_a_wrong_count():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], wrong_ratio_at=3)
    assert loop.transistor_figures(data, 1.2, stop)["check_count_errors"] == 1


def test_transistor_figures_catch_a_correction_of_the_wrong_sign():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], vctrl_slope=-1e5)
    assert loop.transistor_figures(data, 1.2, stop)["check_correction_right"] == 0


def test_sample_cycle_in_place_gives_its_residue(capsys):
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19])
    figures = loop.transistor_figures(data, 1.2, stop)
    assert figures["check_sample_cycles"] == 1
    assert figures["check_sample_timing_errors"] == 0
    # marked at edge 2, so the comparison at edge 3 is the sample cycle
    assert figures["samples"] == [3]
    assert "check_sample_residue_edge3 = 1" in capsys.readouterr().out


def test_sample_cycle_residue_of_zero(capsys):
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], marks=(4,), residue=0)
    figures = loop.transistor_figures(data, 1.2, stop)
    assert figures["samples"] == [5]
    assert "check_sample_residue_edge5 = 0" in capsys.readouterr().out


def test_residue_is_read_at_the_second_edge_after_the_strobe(capsys):
    ratios = [19, 19, 20, 19, 19, 20, 19, 19, 20, 19]
    # marked at edge 2: a decision after edge 4 is still read at edge 5, one after edge 5 is not
    data, stop = synthetic_run(ratios, decided_at=(2, 1e-9))
    loop.transistor_figures(data, 1.2, stop)
    assert "check_sample_residue_edge3 = 1" in capsys.readouterr().out
    data, stop = synthetic_run(ratios, decided_at=(3, 1e-9))
    loop.transistor_figures(data, 1.2, stop)
    assert "check_sample_residue_edge3 = 0" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["az", "iso", "strobe"])
def test_sample_cycle_output_one_period_late_is_caught(name):
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], late_output=name)
    # both edges missing from their places and both found elsewhere
    assert loop.transistor_figures(data, 1.2, stop)["check_sample_timing_errors"] == 4


def test_strobe_on_an_unmarked_cycle_is_caught():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], extra_strobe_at=6)
    assert loop.transistor_figures(data, 1.2, stop)["check_sample_timing_errors"] == 2


def test_transistor_run_without_a_sample_cycle_fails():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], marks=())
    with pytest.raises(loop.BenchError):
        loop.transistor_figures(data, 1.2, stop)


def test_sample_marks_read_the_mark_before_the_next_edge():
    time = np.linspace(0, 100e-9, 10001)
    divider = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    sample = window(time, 50.2e-9, 70.2e-9) + window(time, 10.2e-9, 30.2e-9)
    assert loop.sample_marks(time, sample, divider, 0.6) == [0, 2]
    assert loop.sample_marks(time, np.zeros_like(time), divider, 0.6) == []


def test_mark_on_the_last_divider_edge_fails():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.arange(1, 95) * 1e-9
    with pytest.raises(loop.BenchError):
        loop.sample_cycle_errors(time, {}, clock, np.array([10.1e-9, 30.1e-9]), [1], 0.6)


def phase_run(marks, iso_delay=0.05e-9, period=1 / 960e6, ratio=19):
    """Settling-run columns: the ring's phase in cycles, divider edges at whole thresholds, iso after the ticks."""
    time = np.arange(0, 400e-9, 10e-12)
    cycles = time / period
    thresholds = 26 + ratio * np.arange(18)
    edges = thresholds * period + 0.04e-9
    data = {"time": time, "cycles": cycles, "div": np.zeros_like(time), "sample": np.zeros_like(time),
            "iso": np.zeros_like(time)}
    for edge in edges:
        data["div"] += window(time, edge, edge + 8e-9)
    for mark in marks:
        data["sample"] += window(time, edges[mark] + 0.2e-9, edges[mark + 1] + 0.2e-9)
        data["iso"] += window(time, (thresholds[mark] + 4) * period + iso_delay, (thresholds[mark + 1] + 4) * period + iso_delay)
    return data


def test_settling_run_iso_on_the_ring_phase():
    errors, samples = loop.settle_samples(phase_run([2, 9]), 1.2)
    assert errors == [] and samples == [3, 10]


def test_settling_run_iso_a_period_late_is_caught():
    errors, _ = loop.settle_samples(phase_run([2], iso_delay=1.05e-9), 1.2)
    assert len(errors) == 4


def test_settling_run_without_a_mark_fails():
    with pytest.raises(loop.BenchError):
        loop.settle_samples(phase_run([]), 1.2)


# SETTLING RUN FIGURES

def test_settle_figures_give_the_ring_error_in_ppm_both_ways():
    time = np.arange(0, 2.6e-6, 20e-12)
    reference = np.where((((time - loop.T_START) * 50e6) % 1.0) < 0.5, 1.2, 0.0) * (time >= loop.T_START)
    divider = np.roll(reference, 100)
    for error in (+50e-6, -30e-6):
        data = {"time": time, "cycles": 960e6 * (1 + error) * time, "ref": reference, "div": divider,
                "vctrl": np.full_like(time, 0.61)}
        figures = loop.settle_figures(data, 1.2, time[-1])
        assert figures["lock_ppm"] == pytest.approx(abs(error) * 1e6, rel=1e-3)
        assert figures["settle_wander_ps"] < 0.1


def test_correction_sign_looks_through_the_modulation():
    # short ratios first put every divider edge early, but the ring itself lags by the initial 0.5 ns
    data, stop = synthetic_run([18, 18, 18, 18, 21, 21, 21, 21, 18, 21])
    figures = loop.transistor_figures(data, 1.2, stop)
    assert figures["check_ring_lag_mean_ps"] > 0
    assert figures["check_correction_right"] == 1


def test_divider_edge_ahead_of_a_reference_edge_beyond_the_stop_is_left_out():
    # short ratios bring the last divider edge to 223.2 ns, ahead of the reference edge at 225 ns
    data, _ = synthetic_run([19, 19, 19, 19, 19, 19, 19, 19, 19, 18])
    inside = data["time"] < 224.9e-9
    data = {name: values[inside] for name, values in data.items()}
    figures = loop.transistor_figures(data, 1.2, data["time"][-1])
    assert figures["check_periods"] == 9
    assert 0 < figures["check_ring_lag_mean_ps"] < 2000


def test_correction_is_read_across_both_plates_of_c1():
    # C1's bottom plate floats on a sample cycle and takes n1 up with it; only the difference integrates
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19], vctrl_slope=-1e5)
    lift = np.where((data["time"] > 80e-9) & (data["time"] < 100e-9), 0.05, 0.0) + 0.2 * (data["time"] > 100e-9)
    data["n1"] = 0.6 + 2e4 * (data["time"] - loop.T_START).clip(0) + lift
    data["c1_bottom"] = lift
    figures = loop.transistor_figures(data, 1.2, stop)
    assert figures["check_integrator_change_mv"] == pytest.approx(2e4 * 8 * 20e-9 * 1e3, rel=0.02)
    assert figures["check_vctrl_mean_slope_mv_per_cycle"] < 0
    assert figures["check_correction_right"] == 1


# CORRECTION READING
# Ten divider edges near 960 MHz, scaled from the transistor run at tt. The R1-C1 node takes a step of `gain` per
# second of lag after each edge, and vctrl adds a proportional bump of `proportional` per second of lag and pump and
# DAC pulses of `ripple` that start 1 ns before each divider edge, of the sign given for that edge.

TAU = 20e-9  # R1 C2


def trajectory(lags, gain=0.4e6, proportional=15e6, ripple=6e-3, signs=None):
    lags = np.asarray(lags, dtype=float)
    time = np.arange(0, 240e-9, 10e-12)
    edges = loop.T_START + 20e-9 * np.arange(len(lags)) + lags
    signs = np.resize([1, -1], len(lags)) if signs is None else np.asarray(signs)
    node = np.full_like(time, 0.6)
    vctrl = node.copy()
    for edge, lag, sign in zip(edges, lags, signs):
        after = (time - edge).clip(0)
        decay = np.where(time >= edge, np.exp(-after / TAU), 0.0)
        node += gain * lag * np.where(time >= edge, 1 - decay, 0.0)
        vctrl += proportional * lag * decay
        start = edge - 1e-9
        vctrl += sign * ripple * np.where(time >= start, np.exp(-(time - start).clip(0) / 2e-9), 0.0)
    return time, vctrl + node - 0.6, node, edges, lags


def two_instants(time, vctrl, edges, lags):
    """The reading that the row used before: vctrl at the last divider edge less the first, times the lag's sign."""
    return (np.interp(edges[-1], time, vctrl) - np.interp(edges[0], time, vctrl)) * np.sign(lags.mean())


SHRINKING = np.linspace(1.0e-9, 0.3e-9, 10)
GROWING = np.linspace(0.5e-9, 1.0e-9, 10)
SMALL_GROWING = np.linspace(0.1e-9, 0.2e-9, 10)


def test_correcting_loop_with_a_shrinking_lag_passes_though_vctrl_falls():
    time, vctrl, node, edges, lags = trajectory(SHRINKING, signs=[1] + [-1, 1] * 4 + [-1])
    reading = loop.correction(time, vctrl, node, edges, lags)
    assert reading["check_correction_right"] == 1
    assert reading["check_integrator_change_mv"] == pytest.approx(0.4e6 * SHRINKING[:-1].sum() * 1e3, rel=0.15)
    assert reading["check_lag_trend_ps_per_cycle"] == pytest.approx(-700 / 9, rel=1e-3)
    assert reading["check_ring_lag_mean_ps"] == pytest.approx(650, rel=1e-3)
    # the proportional part falls with the lag faster than the node rises, and the ripple reverses the old reading
    assert reading["check_vctrl_mean_slope_mv_per_cycle"] < 0
    assert two_instants(time, vctrl, edges, lags) < 0


def test_correcting_loop_with_a_leading_ring_passes():
    time, vctrl, node, edges, lags = trajectory(-SHRINKING)
    reading = loop.correction(time, vctrl, node, edges, lags)
    assert reading["check_correction_right"] == 1
    assert reading["check_integrator_change_mv"] < -1
    assert reading["check_lag_trend_ps_per_cycle"] > 0


def test_pump_of_the_wrong_sign_fails_though_the_old_reading_passes_it():
    for sign in (1, -1):
        lags = sign * SMALL_GROWING
        time, vctrl, node, edges, _ = trajectory(lags, gain=-0.4e6, proportional=-15e6, signs=[-sign] + [1, -1] * 4 + [sign])
        reading = loop.correction(time, vctrl, node, edges, lags)
        assert reading["check_correction_right"] == 0
        assert reading["check_integrator_change_mv"] * sign < -0.3
        assert two_instants(time, vctrl, edges, lags) > 0


def test_shrinking_lag_with_a_still_node_fails():
    # a ring that starts fast closes its lag with no help from the pump
    for sign in (1, -1):
        time, vctrl, node, edges, lags = trajectory(sign * SHRINKING, gain=0.0, proportional=0.0)
        reading = loop.correction(time, vctrl, node, edges, lags)
        assert abs(reading["check_integrator_change_mv"]) < 1e-9
        assert reading["check_correction_right"] == 0


def test_node_moving_right_while_the_lag_runs_away_fails():
    for sign in (1, -1):
        time, vctrl, node, edges, lags = trajectory(sign * GROWING)
        reading = loop.correction(time, vctrl, node, edges, lags)
        assert reading["check_integrator_change_mv"] * sign > 1
        assert reading["check_correction_right"] == 0


def test_node_move_below_the_floor_fails():
    lags = np.full(10, 0.3e-9)
    gain = 0.5 * loop.CORRECTION_FLOOR / lags[:-1].sum()
    time, vctrl, node, edges, _ = trajectory(lags, gain=gain)
    assert loop.correction(time, vctrl, node, edges, lags)["check_correction_right"] == 0
    time, vctrl, node, edges, _ = trajectory(lags, gain=4 * gain)
    assert loop.correction(time, vctrl, node, edges, lags)["check_correction_right"] == 1


def test_missing_or_garbled_correction_input_fails():
    time, vctrl, node, edges, lags = trajectory(SHRINKING)
    cases = [
        (time, vctrl[:-1], node, edges, lags),
        (time, vctrl, node, edges, lags[:-1]),
        (time, vctrl, node, edges[:2], lags[:2]),
        (time, vctrl, node, [], []),
        (time, np.where(time > 100e-9, np.nan, vctrl), node, edges, lags),
        (time, vctrl, node, edges, np.where(np.arange(10) == 4, np.inf, lags)),
        (time, vctrl, node, edges[::-1], lags),
        (time[::-1], vctrl, node, edges, lags),
        (time, vctrl, node, edges + 50e-9, lags),
        (time, vctrl, ["high"] * len(time), edges, lags),
        (time, vctrl, None, edges, lags),
    ]
    for case in cases:
        with pytest.raises(loop.BenchError):
            loop.correction(*case)


def test_transistor_run_without_the_integrating_node_fails():
    data, stop = synthetic_run([19, 19, 20, 19, 19, 20, 19, 19, 20, 19])
    del data["c1_bottom"]
    with pytest.raises(loop.BenchError, match="c1_bottom"):
        loop.transistor_figures(data, 1.2, stop)


# RATIO

def test_ratio_words_keep_the_fraction_within_half_a_period():
    assert loop.ratio_words(19.2) == (loop.N_INT, loop.FRACTION)
    assert loop.ratio_words(10.25) == (10, 16384)
    assert loop.ratio_words(17.63) == (18, round(-0.37 * 65536))
    assert loop.ratio_words(12.5) == (13, -32768)
    for ratio in (9.99, 19.21, float("nan"), "15"):
        with pytest.raises(loop.BenchError):
            loop.ratio_words(ratio)


def test_set_ratio_moves_the_target_and_back():
    defaults = (loop.RATIO, loop.N_INT, loop.FRACTION, loop.F_TARGET, loop.KVCO_NOMINAL)
    try:
        loop.set_ratio(12.68)
        assert (loop.N_INT, loop.FRACTION) == (13, round(-0.32 * 65536))
        assert loop.F_TARGET == pytest.approx(634e6)
        assert loop.KVCO_NOMINAL == pytest.approx(0.31 * 634e6)
        assert "p0 p1 p2 p3 p4" in loop.transistor_deck(None, 40, 20, 0.6, 225e-9)
    finally:
        loop.set_ratio(19.2)
    assert (loop.RATIO, loop.N_INT, loop.FRACTION, loop.F_TARGET, loop.KVCO_NOMINAL) == defaults


def test_transistor_deck_saves_both_plates_of_c1():
    deck = loop.transistor_deck(None, 40, 20, 0.6, 225e-9)
    saved = next(line for line in deck.splitlines() if line.startswith("wrdata transistors.dat")).split()[2:]
    assert len(saved) == len(loop.TRANSISTOR_COLUMNS)
    assert saved[-2:] == ["v(xcore.xfilter.n1)", "v(xcore.xfilter.cb)"]


# MODEL COMPARISON INPUT

def test_trajectory_starts_at_the_first_reference_edge_on_an_even_grid():
    time = np.linspace(0, 400e-9, 4001)
    data = {"time": time, "vctrl": 0.6 + 1e5 * time}
    run = loop.trajectory("settle", data, 40, 30, 0.6, 2e-9, [3, 52])
    assert run.time_s[0] == pytest.approx(loop.T_START)
    assert np.allclose(np.diff(run.time_s), loop.COMPARE_STEP)
    # vctrl is interpolated, not shifted: at 200 ns the ramp reads 0.62 V
    assert run.vctrl[np.argmin(abs(run.time_s - 200e-9))] == pytest.approx(0.62, abs=1e-6)
    assert run.preset["late_s"] == 2e-9 and run.preset["n_int"] == loop.N_INT
    assert run.preset["samples"] == [3, 52]


def test_trajectory_of_a_run_too_short_fails():
    time = np.linspace(0, loop.T_START + 5e-9, 50)
    with pytest.raises(loop.step_agreement.AgreementError):
        loop.trajectory("check", {"time": time, "vctrl": np.full(50, 0.6)}, 40, 30, 0.6, 1e-9, [3])


# STANDBY RUN

def standby_run(currents):
    time = np.linspace(0, 150e-9, 1501)
    return {"time": time, **{name: np.full_like(time, -value) for name, value in currents.items()}}


def test_standby_figures_sum_the_blocks_against_the_locked_current():
    # 150 uA in standby against 1.2 mW locked at 1.2 V, which is 1 mA
    data = standby_run({"xbias": 100e-6, "xvco": 50e-6})
    blocks, total, fraction = loop.standby_figures(data, ["xbias", "xvco"], 1.2e-3, 1.2, 50e-9, 130e-9)
    assert blocks == pytest.approx({"xbias": 100e-6, "xvco": 50e-6}, rel=1e-6)
    assert total == pytest.approx(150e-6, rel=1e-6)
    assert fraction == pytest.approx(0.15, rel=1e-6)
    # at 1.0 V the same power is 1.2 mA
    assert loop.standby_figures(data, ["xbias", "xvco"], 1.2e-3, 1.0, 50e-9, 130e-9)[2] == pytest.approx(0.125, rel=1e-6)


def test_standby_without_a_block_or_a_locked_power_fails():
    data = standby_run({"xbias": 100e-6})
    with pytest.raises(loop.BenchError):
        loop.standby_figures(data, ["xbias", "xvco"], 1.2e-3, 1.2, 50e-9, 130e-9)
    for power in (0.0, -1e-3, float("nan")):
        with pytest.raises(loop.BenchError):
            loop.standby_figures(data, ["xbias"], power, 1.2, 50e-9, 130e-9)


def test_standby_window_is_whole_reference_cycles_after_the_first():
    start, stop = loop.standby_window()
    assert start == pytest.approx(loop.T_START + 1 / loop.F_REF)
    assert (stop - start) * loop.F_REF == pytest.approx(loop.STANDBY_CYCLES)


def test_standby_deck_holds_the_core_as_the_logic_does_in_standby():
    instances, deck = loop.standby_deck(None, 51, 26, 0.6)
    lines = deck.splitlines()
    header = next(line for line in lines if line.startswith(".subckt synth_core_split")).split()[2:]
    start = next(index for index, line in enumerate(lines) if line.startswith("xcore "))
    nodes = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        nodes += line[1:].split()
    assert nodes[-1] == "synth_core_split"
    ports = dict(zip(header, nodes[:-1]))
    assert len(nodes) - 1 == len(header)
    assert [ports[name] for name in ("bias_en", "en", "pfd_en", "rst", "pre")] == ["vddd", "vss", "vss", "vddd", "vss"]
    assert [ports[name] for name in ("sign", "sample", "win", "clr", "mdac4")] == ["vss", "vss", "vss", "vddd", "vss"]
    assert [ports[f"p{bit}"] for bit in range(5)] == loop.bits(loop.N_INT, 5, "vddd").split()
    assert [ports[f"band{bit}"] for bit in range(6)] == loop.bits(51, 6, "vddd").split()
    assert all(ports[f"code{bit}"] == "vss" for bit in range(7))
    assert all(ports[f"vdd_{instance}"] == f"vdd_{instance}" for instance in instances)


# WAKE RUN

def wake_run(tau_up=5e-9, tau_down=20e-9, tau_comparator=10e-9, en_at=20e-9):
    time = np.linspace(0, 420e-9, 42001)
    after = np.clip(time - en_at, 0, None)
    return {"time": time,
            "up": 50e-6 * (1 - np.exp(-after / tau_up)),
            "down": -48e-6 * (1 - np.exp(-after / tau_down)),
            "comparator": -30e-6 * (1 - np.exp(-after / tau_comparator)),
            "en": np.where(time < en_at, 0.0, 1.2)}


def test_wake_time_is_where_each_current_stays_within_one_percent():
    times, settled = loop.wake_figures(wake_run(), 1.2)
    # an exponential comes within 1 % after ln(100) time constants
    assert times["up"] == pytest.approx(5e-9 * np.log(100), abs=0.02e-9)
    assert times["down"] == pytest.approx(20e-9 * np.log(100), abs=0.02e-9)
    assert times["comparator"] == pytest.approx(10e-9 * np.log(100), abs=0.02e-9)
    assert settled["up"] == pytest.approx(50e-6, rel=1e-6)
    assert settled["down"] == pytest.approx(-48e-6, rel=1e-6)


def test_wake_times_follow_their_own_columns_either_way():
    times = loop.wake_figures(wake_run(tau_up=20e-9, tau_down=5e-9), 1.2)[0]
    assert times["up"] > times["down"]
    assert times["up"] == pytest.approx(20e-9 * np.log(100), abs=0.02e-9)


def test_wake_time_counts_from_en():
    early = loop.wake_figures(wake_run(en_at=20e-9), 1.2)[0]["up"]
    late = loop.wake_figures(wake_run(en_at=60e-9), 1.2)[0]["up"]
    assert late == pytest.approx(early, abs=0.02e-9)


def test_wake_current_still_moving_or_missing_fails():
    with pytest.raises(loop.BenchError, match="down"):
        loop.wake_figures(wake_run(tau_down=200e-9), 1.2)
    data = wake_run()
    del data["comparator"]
    with pytest.raises(loop.BenchError, match="comparator"):
        loop.wake_figures(data, 1.2)
    data = wake_run()
    data["en"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="en"):
        loop.wake_figures(data, 1.2)
    data = wake_run()
    data["up"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="up"):
        loop.wake_figures(data, 1.2)


def test_wake_deck_gates_the_bias_outputs_with_en():
    deck = loop.wake_deck(None, 26, 0.6)
    biases = [line.split() for line in deck.splitlines() if line.startswith("xbias_")]
    assert len(biases) == 2
    assert all(words[1:3] == ["vddd", "en"] for words in biases)
    assert "xsense vcp_up vss vss residue cmp_in en vddd vss chargesense" in deck
    assert "v_cmp cmp_up cmp_in 0" in deck


# LOCKED CORE

CORE_TEXT = """.subckt synth_core ref bias_en en vdd vss
xbias bias_en en iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en ib_vco vco_out vdd vss vco
.ends synth_core
"""


def test_locked_core_takes_the_bias_output_enable_from_bias_en():
    text = loop.locked_core(CORE_TEXT)
    lines = text.splitlines()
    assert lines[0] == ".subckt synth_core_locked ref bias_en en vdd vss"
    assert "xbias bias_en bias_en iref_cp ib_amp ib_vco ib_cmp vdd vss bias" in lines
    # the ring keeps en
    assert "xvco vctrl en ib_vco vco_out vdd vss vco" in lines
    assert lines[-1] == ".ends synth_core_locked"


def test_locked_core_of_the_project():
    text = loop.locked_core((Path(__file__).resolve().parents[1] / "netlist/synth_core.spice").read_text())
    assert ".subckt synth_core_locked " in text
    assert "xbias bias_en bias_en iref_cp" in text


def test_locked_core_without_its_bias_or_subcircuit_fails():
    with pytest.raises(loop.BenchError):
        loop.locked_core(CORE_TEXT.replace("xbias bias_en en", "xbias bias_en bias_en"))
    with pytest.raises(loop.BenchError):
        loop.locked_core(CORE_TEXT, "other")


def test_wake_window_from_the_sequencer_constant():
    text = (Path(__file__).resolve().parents[1] / "rtl/sequencer.sv").read_text()
    assert loop.wake_cycles(text) == 20
    # the PFD starts on the edge after the timer reaches zero and pumps from the edge after that
    assert loop.wake_window(4) == pytest.approx(120e-9)
    assert loop.wake_cycles("localparam logic [4:0] WAKE_CYCLES = 5'd7;") == 7


def test_wake_constant_garbled_or_missing_fails():
    for text in ("", "localparam logic [4:0] WAKE_CYCLES = 5'd40;", "localparam logic [4:0] WAKE_CYCLES = 4'd4;",
                 "localparam logic [4:0] WAKE_CYCLES = 5'd4;\nlocalparam logic [4:0] WAKE_CYCLES = 5'd4;"):
        with pytest.raises(loop.BenchError):
            loop.wake_cycles(text)
