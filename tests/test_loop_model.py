import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.params import CornerParams  # noqa: E402

TARGET = 960e6


@pytest.fixture(scope="module")
def plan():
    params = CornerParams.plan()
    band = params.best_band(TARGET)
    return params, band, params.vctrl_for(band, TARGET)


@pytest.fixture(scope="module")
def integer():
    """N = 19 exactly, with vctrl where the ring runs at 950 MHz."""
    params = CornerParams.plan()
    band = params.best_band(950e6)
    return params, band, params.vctrl_for(band, 950e6)


def continuous_vctrl(params, icp, kvco, f_vco, late, times):
    """vctrl of the continuous-time type-II loop after a divider late by `late`: the averaged pump current
    I f_ref dt into the filter, and dt shrinking as the ring runs fast."""
    g1, g3 = 1 / params.r1, 1 / params.r3
    current = icp * params.icp_unit_up * params.f_ref
    a = np.array([[-(g1 + g3) / params.c2, g1 / params.c2, g3 / params.c2, current / params.c2],
                  [g1 / params.c1, -g1 / params.c1, 0, 0],
                  [g3 / params.c3, 0, -g3 / params.c3, 0],
                  [0, 0, -kvco / f_vco, 0]])
    start = np.array([0, 0, 0, late])
    return np.array([(expm(a * t) @ start)[2] for t in times])


def test_filter_step_is_exact():
    params = CornerParams.plan()
    mode = loop.FilterMode(params, precharge=True)
    x = np.array([0.5, 0.6, 0.55])
    u = np.array([20e-6, 1e-9, 0.7])
    state, area = mode.step(x, u, 7e-9)
    a = mode.v @ np.diag(mode.lam) @ mode.v_inv
    b = mode.v @ mode.b
    augmented = np.zeros((8, 8))
    augmented[:3, :3], augmented[:3, 3:6], augmented[6:, :3] = a, b, 0
    big = np.zeros((7, 7))
    big[:3, :3], big[:3, 3:6] = a, b
    exact = expm(big * 7e-9) @ np.concatenate([x, u, [0]])
    assert np.allclose(state, exact[:3], rtol=0, atol=1e-12)
    # the area of a constant state is that state times the time
    still = loop.FilterMode(params, precharge=False)
    level = np.full(3, 0.6)
    _, area = still.step(level, np.zeros(3), 5e-9)
    assert np.allclose(area, level * 5e-9, rtol=1e-9)


def test_phase_step_matches_continuous_loop(integer):
    params, band, vctrl = integer
    icp, late = 8, 500e-12
    cycles = 150
    result = loop.run(params, cycles, band, icp, 19, vctrl=vctrl, late=late, modulation=False)
    f_vco = params.ring_frequency(band, vctrl)
    expected = vctrl + continuous_vctrl(params, icp, params.kvco(band, vctrl), f_vco, late,
                                        result.time - result.time[0])
    excursion = np.abs(expected - vctrl).max()
    error = np.sqrt(np.mean((result.vctrl - expected) ** 2)) / excursion
    assert excursion > 1e-3
    assert error < 0.05


def test_late_divider_raises_vctrl_and_early_lowers_it(integer):
    params, band, vctrl = integer
    late = loop.run(params, 5, band, 32, 19, vctrl=vctrl, late=200e-12, modulation=False)
    early = loop.run(params, 5, band, 32, 19, vctrl=vctrl, late=-200e-12, modulation=False)
    assert late.vctrl[-1] - vctrl > 1e-3
    assert vctrl - early.vctrl[-1] > 1e-3
    assert late.phase_error[0] == pytest.approx(200e-12, abs=2e-12)
    assert early.phase_error[0] == pytest.approx(-200e-12, abs=2e-12)


def test_settles_to_the_target_frequency(plan):
    params, band, vctrl = plan
    result = loop.run(params, 200, band, 32, 19, 13107, vctrl=vctrl - 0.01, late=1e-9)
    mean_hz = np.diff(result.ring_phase[-50:]).mean() * params.f_ref
    assert abs(mean_hz / (19.2 * params.f_ref) - 1) < 100e-6


def test_logic_held_in_reset_counts_the_integer_ratio_one_edge_longer(plan):
    params, band, vctrl = plan
    ratio = 19 + 13107 / 65536
    free = loop.run(params, 4, band, 32, 19, 13107, vctrl=vctrl, late=1e-9)
    held = loop.run(params, 4, band, 32, 19, 13107, vctrl=vctrl, late=1e-9, reset_edges=1)
    # s gains p - N at each edge: the held run counts 19 over its first two periods, the free one 20 in its second
    assert held.s[2] == pytest.approx(2 * (19 - ratio))
    assert free.s[2] == pytest.approx((19 - ratio) + (20 - ratio))
    assert held.s[3] - held.s[2] == pytest.approx(free.s[2] - free.s[1])


def ring_wander(params, band, vctrl, cancel):
    result = loop.run(params, 300, band, 32, 19, 13107, vctrl=vctrl, late=1e-9, cancel=cancel)
    error = result.phase_error - result.s / TARGET
    return np.diff(error[-150:]).std()


def test_dac_cancels_the_modulation(plan):
    params, band, vctrl = plan
    with_dac, without = ring_wander(params, band, vctrl, True), ring_wander(params, band, vctrl, False)
    assert without > 5 * with_dac


def test_dense_trajectory_follows_the_edges(integer):
    params, band, vctrl = integer
    result = loop.run(params, 20, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False,
                      dense_times=[30e-9, 100e-9, 250e-9])
    assert len(result.dense_vctrl) == 3
    assert result.dense_vctrl[0] > vctrl
    assert result.dense_vctrl[-1] == pytest.approx(np.interp(250e-9, result.time, result.vctrl), abs=2e-3)


def test_residue_follows_the_dac_gain(plan):
    params, band, vctrl = plan
    for gain, positive in [(0.7, True), (1.3, False)]:
        weak = CornerParams.plan()
        weak.dac_gain_up = weak.dac_gain_dn = gain
        result = loop.run(weak, 80, band, 32, 19, 13107, vctrl=vctrl, late=0.0)
        big = np.abs(result.s) > 0.5
        signs = np.sign(result.charge[big]) * np.sign(result.s[big])
        assert (signs.mean() > 0.5) == positive and abs(signs.mean()) > 0.5


def test_bad_inputs_fail(plan):
    params, band, vctrl = plan
    with pytest.raises(ValueError):
        loop.run(params, 0, band, 32, 19)
    broken = CornerParams.plan()
    broken.ring_hz = None
    with pytest.raises((TypeError, ValueError)):
        loop.run(broken, 10, band, 32, 19)
    with pytest.raises(AttributeError):
        loop.run(object(), 10, band, 32, 19)


# ANALOG HALF

def running(analog, **extra):
    outputs = dict(bias_en=1, en=1, pfd_en=0, pre=1, tap=128, div_rst=1, win=0, clr=1, band=40, icp=32,
                   trim_up=32, trim_dn=32, mdac4=0)
    outputs.update(extra)
    analog.apply(outputs)


def test_count_over_a_window():
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    analog = AnalogHalf(params)
    running(analog)
    analog.advance(1e-6)
    running(analog, clr=0, win=1)
    analog.advance(1e-6 + 32 / params.f_ref)
    running(analog, clr=0, win=0)
    expected = params.ring_frequency(40, params.taps[128]) * 32 / params.f_ref
    assert abs(analog.count - expected) <= 1


def test_aborted_window_leaves_no_count():
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    analog = AnalogHalf(params)
    running(analog, clr=0, win=1)
    analog.advance(0.5e-6)
    running(analog, clr=1, win=0)
    assert analog.count == 0
    running(analog, clr=0, win=1)
    analog.advance(0.5e-6 + 16 / params.f_ref)
    running(analog, clr=0, win=0)
    expected = params.ring_frequency(40, params.taps[128]) * 16 / params.f_ref
    assert abs(analog.count - expected) <= 1


def test_precharge_takes_the_filter_to_the_tap():
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    analog = AnalogHalf(params, vctrl=0.5)
    running(analog, tap=255)
    analog.advance(1e-6)
    assert analog.vctrl == pytest.approx(params.taps[255], abs=1e-3)


@pytest.mark.parametrize("phase", [3.2, 3.9])
def test_released_divider_gives_its_first_edge_with_the_next_ring_edge(integer, phase):
    params, band, vctrl = integer
    model = loop.Loop(params, band, 32, vctrl=vctrl, p=19, nominal_ratio=19, divider_held=True)
    model.pfd_on = False
    model.phase = phase
    model.release_divider()
    period = 1 / model.frequency()[0]
    edges = model.advance(60e-9)
    assert edges[0] == pytest.approx((4 - phase) * period, rel=1e-3)
    assert edges[1] - edges[0] == pytest.approx(19 * period, rel=1e-3)


def closing_half(pfd_lead):
    """The analog half closed as the sequencer closes it, with pfd_en raised `pfd_lead` reference edges before the
    divider's release, and the net pump charge of its first comparison."""
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    band = params.best_band(960e6)
    analog = AnalogHalf(params, vctrl=params.vctrl_for(band, 960e6))
    period = 1 / params.f_ref
    running(analog, pre=0, band=band)
    analog.divider_inputs(19, 0, 0, 0)
    for edge in range(1, 4):
        analog.advance(edge * period)
        analog.reference_edge()
        pfd = edge >= 3 - pfd_lead
        running(analog, pre=0, band=band, pfd_en=int(pfd), div_rst=int(edge < 3))
    for stop in (4 * period, 4.5 * period):
        while analog.advance_to_divider(stop) is not None:
            analog.divider_inputs(19, 0, 0, 0)
        if stop == 4 * period:
            analog.reference_edge()
    first = analog.loop.pairs[0]
    return first.charge / (32 * params.icp_unit_up), first


def test_pfd_armed_before_the_release_pairs_the_releasing_edge():
    net, first = closing_half(1)
    assert first.reference_time < first.divider_time
    assert 0 < net < 1.5 / 960e6


def test_pfd_armed_with_the_release_gives_a_lone_divider_edge():
    net, first = closing_half(0)
    assert first.divider_time < first.reference_time
    assert net < -15e-9


@pytest.mark.parametrize("cycles", [38.4, -38.4])
def test_slip_moves_the_divider_count(integer, cycles):
    params, band, vctrl = integer
    ahead = loop.Loop(params, band, 32, vctrl=vctrl, p=19, nominal_ratio=19)
    still = loop.Loop(params, band, 32, vctrl=vctrl, p=19, nominal_ratio=19)
    for model in (ahead, still):
        model.pfd_on = False
        model.release_divider()
    for step in range(4):
        ahead.advance(step * 3.5e-9)
        ahead.phase += cycles / 4
    ahead.advance(400e-9)
    still.advance(400e-9)
    assert len(ahead.divider_edges) - len(still.divider_edges) == round(cycles / 19.2)


# SAMPLE CYCLES

def divider_edges(result):
    return result.time + result.phase_error


def test_marked_comparison_holds_the_filter_for_one_divider_cycle(integer):
    params, band, vctrl = integer
    period = 1 / params.ring_frequency(band, vctrl)
    plain = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False)
    before, own = divider_edges(plain)[4:6]
    start, end = before + 4 * period, own + 4 * period     # M_DAC = 2
    probes = [start - 0.3e-9, start + 0.3e-9, own - 1e-9, own + 0.5e-9, end - 0.3e-9, end + 2e-9, end + 20e-9]
    plain = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False, dense_times=probes)
    marked = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False, dense_times=probes,
                      samples={5})
    held, free = marked.dense_vctrl, plain.dense_vctrl
    assert held[0] == free[0]
    assert np.ptp(held[1:5]) < 1e-9
    assert np.ptp(free[1:5]) > 1e-4
    assert abs(held[6] - free[6]) > 1e-5
    # the pulse's charge stays on C2 alone, so the pair's charge is the same as without the mark
    assert marked.charge[5] == pytest.approx(plain.charge[5], rel=1e-3)


def test_unmarked_loop_is_unchanged_by_the_marks_rule(integer):
    params, band, vctrl = integer
    plain = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False)
    marked = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False, samples={40})
    assert np.array_equal(plain.vctrl, marked.vctrl)


@pytest.mark.parametrize("samples, held", [({5, 8}, True), ({5, 7}, False), ({8, 10}, False), ({8, 11}, True)])
def test_sample_starts_only_after_the_last_residue_was_read(integer, samples, held):
    # a residue is read at the second divider edge after its strobe, so marked comparisons sit three edges apart
    params, band, vctrl = integer
    if held:
        result = loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False, samples=samples)
        assert len(result.charge) == 12
    else:
        with pytest.raises(ValueError, match="residue was read"):
            loop.run(params, 12, band, 32, 19, vctrl=vctrl, late=300e-12, modulation=False, samples=samples)


def test_mark_not_given_in_time_fails(integer):
    params, band, vctrl = integer
    model = loop.Loop(params, band, 32, vctrl=vctrl, p=19, nominal_ratio=19, marks_given=True)
    model.pfd_on = False
    model.release_divider()
    edge = model.advance(1e-6, stop_at_divider=True)[0]
    with pytest.raises(ValueError, match="mark"):
        model.advance(edge + 10e-9)


@pytest.mark.parametrize("mark, pulse", [(1, 3e-9), (0, 3e-9), (1, 10e-9)])
def test_analog_half_reads_the_mark_before_iso_takes_it(mark, pulse):
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    analog = AnalogHalf(params, mark_read=pulse)
    running(analog, pre=0, div_rst=0, clr=0)
    analog.divider_inputs(16, 0, 0, 0)
    edge = analog.advance_to_divider(analog.next_wake() + 0.5e-12)
    period = 1 / analog.frequency
    read = analog.next_wake()
    # at the end of the divider pulse, or half a period before iso where the pulse ends later
    expected = 3e-9 if pulse < 3.5 * period else 3.5 * period
    assert read - edge == pytest.approx(expected, abs=0.02 * period)
    analog.advance(read)
    analog.divider_inputs(16, 0, 0, mark)
    analog.advance(edge + 4.5 * period)
    assert analog.loop.iso == bool(mark)

    # the next comparison unmarked: iso ends 4 periods after the marked one's edge
    edge = analog.advance_to_divider(analog.next_wake() + 0.5e-12)
    assert analog.loop.iso == bool(mark)
    analog.advance(analog.next_wake())
    analog.divider_inputs(16, 0, 0, 0)
    analog.advance(edge + 4.5 * period)
    assert not analog.loop.iso
    with pytest.raises(ValueError, match="mark"):
        analog.loop.advance(analog.next_wake() + 10 * period)


# FILTER NODE

def filter_netlist(text):
    from types import SimpleNamespace
    return SimpleNamespace(text=text)


def test_c1_node_is_found_behind_the_iso_switch():
    from model.blocks import c1_node
    text = (ROOT / "tests/cases/loopfilter_iso.spice").read_text()
    assert c1_node(filter_netlist(text)) == "n1"
    joined = text.replace("XR1 vcp r1b", "XR1 vcp n1").replace("XMNS1", "*XMNS1")
    assert c1_node(filter_netlist(joined)) == "n1"
    # a filter whose largest plate is on vcp has no R1-C1 node to give
    swapped = text.replace("m=39", "m=1").replace("XC2 vcp vss cap_cmim w=38.2e-6 l=38.2e-6 m=1",
                                                  "XC2 vcp vss cap_cmim w=38.2e-6 l=38.2e-6 m=40")
    with pytest.raises(BlockError, match="vcp"):
        c1_node(filter_netlist(swapped))


def test_c1_node_of_a_missing_filter_fails():
    from model.blocks import c1_node
    text = (ROOT / "tests/cases/loopfilter_iso.spice").read_text()
    with pytest.raises(BlockError):
        c1_node(filter_netlist(text.replace("loopfilter", "otherfilter")))
    with pytest.raises(BlockError):
        c1_node(filter_netlist(text.replace("cap_cmim", "cparasitic")))


def test_divider_held_and_released_before_the_mark_still_wakes():
    from model.analog import AnalogHalf
    params = CornerParams.plan()
    analog = AnalogHalf(params)
    running(analog, pre=0, div_rst=0, clr=0)
    analog.divider_inputs(16, 0, 0, 0)
    edge = analog.advance_to_divider(analog.next_wake() + 0.5e-12)
    analog.advance(edge + 3 / analog.frequency)
    running(analog, pre=0, div_rst=1, clr=0)
    running(analog, pre=0, div_rst=0, clr=0)
    assert analog.loop.sample is None
    assert analog.next_wake() < analog.loop.t + 20 / analog.frequency


# STANDBY HOLDER

def test_holder_takes_the_filter_to_its_tap_with_its_time_constant():
    params = CornerParams.plan()
    params.hold_ohm = 60e3
    params.hold_taps = params.taps + 1e-3
    params.leak_a = 2e-9
    model = loop.Loop(params, band=10, icp=32, vctrl=0.5, ring_on=False, pump_on=False, pfd_on=False, tap=200)
    model.hold = True
    target = params.hold_taps[200]
    tau = params.hold_ohm * (params.c1 + params.c2 + params.c3)
    model.advance(tau)
    assert (target - model.x[loop.NODE_1]) / (target - 0.5) == pytest.approx(np.exp(-1), abs=0.02)
    model.advance(40 * tau)
    # the held taps carry the leakage already, so the node ends on them and not a leakage drop away
    assert model.x[loop.NODE_1] == pytest.approx(target, abs=1e-6)
    assert model.x[loop.VCTRL] == pytest.approx(target, abs=1e-6)


def test_precharge_wins_over_the_holder():
    params = CornerParams.plan()
    params.hold_taps = params.taps + 10e-3
    model = loop.Loop(params, band=10, icp=32, vctrl=0.5, ring_on=False, pump_on=False, pfd_on=False, tap=64)
    model.hold = True
    model.precharge = True
    model.advance(2e-6)
    assert model.x[loop.NODE_1] == pytest.approx(params.taps[64], abs=1e-5)


def test_analog_half_holds_with_pre_and_pfd_en_low():
    from model.analog import AnalogHalf
    analog = AnalogHalf(CornerParams.plan(), vctrl=0.6)
    analog.apply({"bias_en": 1, "en": 0, "pfd_en": 0, "pre": 0, "tap": 100})
    assert analog.loop.hold and not analog.loop.precharge
    analog.apply({"pfd_en": 1})
    assert not analog.loop.hold
    analog.apply({"pfd_en": 0, "pre": 1})
    assert not analog.loop.hold
    analog.apply({"pre": 0, "bias_en": 0})
    assert not analog.loop.hold
