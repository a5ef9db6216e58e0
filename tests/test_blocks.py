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


def ac_table(r3, c3):
    f = np.linspace(1e5, 2e6, 20)
    current, vctrl, node = filter_response(10.8e3, 53e-12, 2.2e-12, r3, c3, f)
    return np.stack([f, current.real, current.imag, vctrl.real, vctrl.imag, node.real, node.imag], axis=1)


def test_added_c3_is_the_ring_input():
    assert blocks.added_c3(ac_table(17e3, 0.43e-12), ac_table(17e3, 0.19e-12)) == pytest.approx(0.24e-12, rel=1e-6)


def test_added_c3_in_the_wrong_order_fails():
    with pytest.raises(blocks.BlockError):
        blocks.added_c3(ac_table(17e3, 0.19e-12), ac_table(17e3, 0.43e-12))


def test_added_c3_of_a_garbled_table_fails():
    garbled = ac_table(17e3, 0.43e-12)
    garbled[:, 3:5] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.added_c3(garbled, ac_table(17e3, 0.19e-12))


def test_filter_fit_of_a_dead_node_fails():
    f = np.linspace(1e5, 2e6, 20)
    current, vctrl, node = filter_response(10.8e3, 53e-12, 2.2e-12, 17e3, 0.55e-12, f)
    with pytest.raises(blocks.BlockError):
        blocks.filter_fit(f, -current, vctrl, node)


# RING CONTROL PATH

RING = """.subckt vco vctrl vdd vss
XMSP1 tp1 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u m=9
XMIP1 n1 n3 tp1 vdd sg13_lv_pmos w=6u l=0.13u m=1
XMIN1 n1 n3 tn1 vss sg13_lv_nmos w=3u l=0.13u m=1
XMSN1 tn1 vbn vss vss sg13_lv_nmos w=2u l=0.5u m=9
XMSP2 tp2 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u m=9
XMIP2 n2 n1 tp2 vdd sg13_lv_pmos w=6u l=0.13u m=1
XMIN2 n2 n1 tn2 vss sg13_lv_nmos w=3u l=0.13u m=1
XMSN2 tn2 vbn vss vss sg13_lv_nmos w=2u l=0.5u m=9
XMND vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u m=4
.ends"""


class RingText:
    def __init__(self, text):
        self.text = text


def test_starving_lines_of_a_known_ring():
    lines = blocks.starving_lines(RING)
    assert lines == {"vbn": ("n", ["XMSN1", "XMSN2"]), "vbp": ("p", ["XMSP1", "XMSP2"])}


def test_starving_lines_need_both_rails():
    one_sided = "\n".join(line for line in RING.splitlines() if "XMSP" not in line)
    with pytest.raises(blocks.BlockError):
        blocks.starving_lines(one_sided)


def test_shifted_ring_moves_only_the_starving_gates():
    text = blocks.shifted_ring(RingText(RING), {"vbn": 2e-3})
    assert text.splitlines()[0].startswith(".subckt vco_shifted")
    assert "vshift_vbn vbn_shift vbn dc 0.002" in text
    assert "XMSN1 tn1 vbn_shift vss" in text and "XMSN2 tn2 vbn_shift vss" in text
    # the diode keeps its own gate, so the shift moves the stages and not the line
    assert "XMND vbn vbn vss" in text
    with pytest.raises(blocks.BlockError):
        blocks.shifted_ring(RingText(RING), {"nothere": 1e-3})


class Table:
    def __init__(self, data, vdd=1.2):
        self.data, self.vdd = data, vdd

    def table(self, name):
        return self.data


def test_rate_of_a_known_wave():
    t = np.linspace(0, 200e-9, 200001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 497e6 * t)
    assert blocks.rate(Table(np.stack([t, wave], axis=1)), "x") == pytest.approx(497e6, rel=1e-5)


def test_rate_fails_without_edges():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(blocks.BlockError):
        blocks.rate(Table(np.stack([t, np.full_like(t, 0.1)], axis=1)), "x")


def cell_text(sinks, sources, up=50e-6, down=50e-6, width=2e-9, idle=1e-16):
    lines = [f"q_idle = {idle}", f"width_s = {width}"]
    for bit, (sink, source) in enumerate(zip(sinks, sources)):
        lines.append(f"q_cell{2 * bit} = {idle - sink * up * width / 64}")
        lines.append(f"q_cell{2 * bit + 1} = {idle + source * down * width / 64}")
    return "\n".join(lines)


def test_cell_charges_read_known_cells_of_both_polarities():
    sinks, sources = [8, 8, 8, 8, 4, 2, 1.3], [8.2, 8, 8, 8, 4, 2, 0.55]
    found = blocks.cell_charges(cell_text(sinks, sources), 50e-6, 50e-6)
    assert found[0] == pytest.approx(sinks) and found[1] == pytest.approx(sources)


def test_cell_charges_keep_a_polarity_of_the_wrong_sign():
    found = blocks.cell_charges(cell_text([-8, -8, -8, -8, -4, -2, -1], [8, 8, 8, 8, 4, 2, 1]), 50e-6, 50e-6)
    assert found[0] == pytest.approx([-8, -8, -8, -8, -4, -2, -1]) and found[1] == pytest.approx([8, 8, 8, 8, 4, 2, 1])


def test_cell_charges_fail_on_a_cell_against_its_polarity():
    with pytest.raises(blocks.BlockError):
        blocks.cell_charges(cell_text([8, 8, 8, 8, 4, 2, -1], [8, 8, 8, 8, 4, 2, 1]), 50e-6, 50e-6)
    with pytest.raises(blocks.BlockError):
        blocks.cell_charges(cell_text([8, 8, 8, 8, 4, 2, 2.5], [8, 8, 8, 8, 4, 2, 1]), 50e-6, 50e-6)
    with pytest.raises(blocks.BlockError):
        blocks.cell_charges("q_idle = 0\nwidth_s = 2e-9", 50e-6, 50e-6)
