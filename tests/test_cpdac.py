import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpdac  # noqa: E402

T = cpdac.T_VCO


# CHARGE IN A WINDOW

def test_window_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    assert cpdac.window_charge(time, np.full(101, 1e-3), 2e-9, 4e-9) == pytest.approx(2e-12)


def test_window_charge_keeps_the_sign_of_a_sink():
    time = np.linspace(0, 10e-9, 101)
    current = np.where((time > 3e-9) & (time < 5e-9), -50e-6, 0.0)
    assert cpdac.window_charge(time, current, 1e-9, 8e-9) == pytest.approx(-100e-15, rel=0.06)


def test_window_charge_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(cpdac.BenchError):
        cpdac.window_charge(time, np.zeros(101), 5e-9, 12e-9)


def test_window_charge_of_unequal_lengths_fails():
    with pytest.raises(cpdac.BenchError):
        cpdac.window_charge(np.linspace(0, 1e-9, 10), np.zeros(9), 0.1e-9, 0.5e-9)


# GAIN BY POLARITY

def charges(gain_sink, gain_source, iup=50e-6, idn=48e-6, offset=3e-15):
    """Charges into vcp as the bench takes them: UP for s > 0, DN for s < 0, sinks for positive codes."""
    table = {}
    for s in (-1.0, -0.25, 0.25, 1.0):
        table[("pump", s)] = offset + (iup if s > 0 else idn) * s * T
    for code in (-32, -8, 8, 32):
        pump = iup if code > 0 else idn
        gain = gain_sink if code > 0 else gain_source
        table[("dac", code)] = offset - gain * code / 32 * pump * T
    return table


def test_gain_errors_of_a_known_dac():
    errors = cpdac.gain_errors(charges(1.05, 0.97))
    assert errors["sink"] == pytest.approx(5.0, abs=1e-6)
    assert errors["source"] == pytest.approx(-3.0, abs=1e-6)
    assert errors["iup"] == pytest.approx(50e-6)
    assert errors["idn"] == pytest.approx(48e-6)


def test_gain_errors_of_an_exact_dac_are_zero_whatever_the_offset():
    errors = cpdac.gain_errors(charges(1.0, 1.0, offset=-20e-15))
    assert errors["sink"] == pytest.approx(0, abs=1e-9)
    assert errors["source"] == pytest.approx(0, abs=1e-9)


def test_gain_errors_of_voltage_steps_on_a_filter_match_those_of_charges():
    table = charges(1.05, 0.97)
    steps = {key: value / 56e-12 for key, value in table.items()}
    settled, direct = cpdac.gain_errors(steps), cpdac.gain_errors(table)
    assert settled["sink"] == pytest.approx(direct["sink"])
    assert settled["source"] == pytest.approx(direct["source"])
    assert cpdac.mismatch_pct(settled["iup"], settled["idn"]) == pytest.approx(
        cpdac.mismatch_pct(direct["iup"], direct["idn"]))


def test_dac_of_the_wrong_sign_fails():
    table = charges(1.0, 1.0)
    for code in (8, 32):
        table[("dac", code)] = -table[("dac", code)]
    with pytest.raises(cpdac.BenchError):
        cpdac.gain_errors(table)


def test_missing_charge_fails():
    table = charges(1.0, 1.0)
    del table[("pump", -0.25)]
    with pytest.raises(cpdac.BenchError):
        cpdac.gain_errors(table)


def test_worse_polarity_in_both_orders():
    assert cpdac.worse({"sink": 3.0, "source": -4.0}) == ("source", 4.0)
    assert cpdac.worse({"sink": -4.0, "source": 3.0}) == ("sink", 4.0)


def test_mismatch_in_both_orders_and_bad_currents():
    assert cpdac.mismatch_pct(51e-6, 49e-6) == pytest.approx(4.0)
    assert cpdac.mismatch_pct(49e-6, 51e-6) == pytest.approx(-4.0)
    with pytest.raises(cpdac.BenchError):
        cpdac.mismatch_pct(50e-6, -50e-6)


# REFERENCE SPUR

def test_tone_amplitude_of_a_known_sine_on_a_drift():
    time = np.linspace(0, 200e-9, 4001)
    value = 0.6 + 2e-3 * np.sin(2 * np.pi * 50e6 * time + 0.4) + 5e3 * time
    assert cpdac.tone_amplitude(time, value, 50e6, 20e-9, 8) == pytest.approx(2e-3, rel=0.01)


def test_tone_amplitude_ignores_the_second_harmonic():
    time = np.linspace(0, 200e-9, 4001)
    value = 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert cpdac.tone_amplitude(time, value, 50e6, 20e-9, 8) < 1e-6


def test_tone_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(cpdac.BenchError):
        cpdac.tone_amplitude(time, np.zeros(1001), 50e6, 20e-9, 8)


def test_spur_of_the_plan_ripple():
    # 2 mV at 50 MHz on a 298 MHz/V ring: beta = 0.0119, sideband beta/2
    assert cpdac.spur_dbc(298e6, 2e-3, 50e6) == pytest.approx(20 * math.log10(0.00596), abs=0.01)
    assert cpdac.spur_dbc(298e6, 4e-3, 50e6) - cpdac.spur_dbc(298e6, 2e-3, 50e6) == pytest.approx(6.02, abs=0.01)


def test_spur_without_a_tone_fails():
    with pytest.raises(cpdac.BenchError):
        cpdac.spur_dbc(298e6, 0.0, 50e6)


# LOGIC READ-BACK

LINE = "edge 12 s -78643 c -9 p 19 code 65 sign 1 sample 1 used 1 trim_up 33 trim_dn 31 cal_fail 0"


def test_edge_line_is_read():
    edge = cpdac.parse_edge(LINE)
    assert edge["edge"] == 12
    assert edge["s"] == pytest.approx(-0.3, abs=1e-5)
    assert cpdac.code_value(edge["code"], edge["sign"]) == -9
    assert (edge["sample"], edge["used"], edge["trim_up"], edge["trim_dn"]) == (1, 1, 33, 31)


def test_garbled_edge_line_fails():
    with pytest.raises(cpdac.BenchError):
        cpdac.parse_edge(LINE.replace("trim_dn 31", "trim_dn x"))
    with pytest.raises(cpdac.BenchError):
        cpdac.parse_edge("")


def test_code_words():
    assert cpdac.code_value(0b1000001, 0) == 9
    assert cpdac.code_value(0b0111111, 1) == -38
    assert cpdac.unary_word(8) == 0b0001
    assert cpdac.unary_word(32) == 0b1111
    with pytest.raises(cpdac.BenchError):
        cpdac.unary_word(12)


def test_trajectory_keeps_the_changes_only():
    history = [dict(edge=index, trim_up=up, trim_dn=dn) for index, (up, dn) in
               enumerate([(32, 32), (32, 32), (31, 32), (31, 33), (31, 33)])]
    assert cpdac.trajectory(history) == [(0, 32, 32), (2, 31, 32), (3, 31, 33)]


def test_logic_level_between_the_rails_fails():
    assert cpdac.logic_level(1.15, 1.2, "residue") == 1
    assert cpdac.logic_level(0.02, 1.2, "residue") == 0
    with pytest.raises(cpdac.BenchError):
        cpdac.logic_level(0.4, 1.2, "residue")


def test_mismatch_header_draws_a_sample():
    header = cpdac.mismatch_header({"process": "tt", "vdd": 1.2, "temp": 27}, 3)
    assert "mos_tt_mismatch" in header and "res_typ_mismatch" in header
    assert header.strip().endswith(".option seed=3")


# THE LOGIC AGAINST A KNOWN RESIDUE

def dac_of_gain(gain):
    """A DAC of the given gain in both polarities, each trim step 1/128 of it, judged without noise."""
    def decide(history, last):
        chosen = history[-1]
        if not chosen["used"]:
            return last, dict(chosen, simulated=0)
        s = history[-2]["s"]
        c = cpdac.code_value(chosen["code"], chosen["sign"])
        trim = chosen["trim_up"] if c > 0 else chosen["trim_dn"]
        return int(s - gain * (1 + (trim - 32) / 128) * c / 32 > 0), dict(chosen, simulated=1)
    return decide


def test_logic_strengthens_a_weak_dac(tmp_path):
    history, samples = cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 1600, dac_of_gain(0.9))
    assert len(history) == 1600
    assert 40 <= len(samples) <= 60
    trim_up, trim_dn = cpdac.settled_trims(history)
    assert trim_up > 36 and trim_dn > 36


def test_logic_weakens_a_strong_dac(tmp_path):
    trim_up, trim_dn = cpdac.settled_trims(cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 1600,
                                                         dac_of_gain(1.15))[0])
    assert trim_up < 30 and trim_dn < 30


def test_logic_without_an_answer_fails(tmp_path):
    def silent(history, last):
        raise cpdac.BenchError("no comparator")

    with pytest.raises(cpdac.BenchError):
        cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 320, silent)
