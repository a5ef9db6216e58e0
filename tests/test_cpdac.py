import io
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
    history, samples = cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 12800, dac_of_gain(0.85))
    assert len(history) == 12800
    assert 380 <= len(samples) <= 420
    trim_up, trim_dn = cpdac.settled_trims(history)
    assert trim_up > 36 and trim_dn > 36


def test_logic_weakens_a_strong_dac(tmp_path):
    trim_up, trim_dn = cpdac.settled_trims(cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 12800,
                                                         dac_of_gain(1.15))[0])
    assert trim_up < 28 and trim_dn < 28


def test_logic_without_an_answer_fails(tmp_path):
    def silent(history, last):
        raise cpdac.BenchError("no comparator")

    with pytest.raises(cpdac.BenchError):
        cpdac.trim_run(SimpleNamespace(folder=tmp_path), None, 320, silent)


# CURRENTS AT DC

UP, DOWN = 50e-6, 48e-6
LSB = UP / 32 / cpdac.M_DAC


def dac_model(sink_gain=1.0, source_gain=1.0, trim_share=0.01):
    """Cells of the encoder's weights at the middle trim; each trim code moves the whole polarity by trim_share."""
    cells, full = {}, {}
    for polarity, gain in (("sink", sink_gain), ("source", source_gain)):
        cells[polarity] = [gain * LSB * weight for weight in cpdac.CELL_LSB]
        whole = 39 * gain * LSB
        base = whole * (1 - 32 * trim_share)
        full[polarity] = [base] + [whole * trim_share * (1 << bit) for bit in range(6)]
    return cpdac.DacModel(cells, full)


def test_switch_levels_keep_the_complements():
    levels = cpdac.switch_levels(up=1, sink=0b1000001)
    assert (levels["up"], levels["upb"], levels["dn"], levels["dnb"]) == (1, 0, 0, 1)
    assert [levels[f"snk{bit}"] for bit in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    assert not any(levels[f"src{bit}"] for bit in range(7))


def test_dac_model_of_known_cells_and_trim():
    model = dac_model(sink_gain=1.05)
    assert model.current("sink", cpdac.unary_word(32), 32) == pytest.approx(1.05 * 32 * LSB)
    assert model.current("source", 0b1110000, 32) == pytest.approx(7 * LSB)
    assert model.current("sink", cpdac.unary_word(8), 48) == pytest.approx(1.05 * 8 * LSB * 1.16)
    assert model.current("source", cpdac.unary_word(8), 16) == pytest.approx(8 * LSB * 0.84)


def test_dac_model_with_a_dead_cell_or_a_missing_bit_fails():
    model = dac_model()
    cells, full = dict(model.cells), dict(model.full)
    with pytest.raises(cpdac.BenchError):
        cpdac.DacModel(cells | {"sink": [0.0] + cells["sink"][1:]}, full)
    with pytest.raises(cpdac.BenchError):
        cpdac.DacModel(cells, full | {"source": full["source"][:6]})


def test_net_charge_of_pump_and_each_polarity():
    model = dac_model(sink_gain=1.1, source_gain=0.9)
    pump = (UP, DOWN)
    assert cpdac.net_charge(0.5, 0, 0, (32, 32), pump, model) == pytest.approx(0.5 * T * UP)
    assert cpdac.net_charge(-0.5, 0, 1, (32, 32), pump, model) == pytest.approx(-0.5 * T * DOWN)
    # a sink of 16 LSB against half a period of UP leaves the sink's excess as negative charge
    word = 0b0000011
    sink = cpdac.net_charge(0.5, word, 0, (32, 32), pump, model)
    assert sink == pytest.approx(-0.1 * 0.5 * T * UP)
    source = cpdac.net_charge(-0.5, word, 1, (32, 32), pump, model)
    assert source == pytest.approx(0.9 * 0.5 * T * UP - 0.5 * T * DOWN)


def test_net_charge_takes_trim_up_for_sinks_and_trim_dn_for_sources():
    model = dac_model()
    word = cpdac.unary_word(16)
    assert cpdac.net_charge(0.5, word, 0, (48, 16), (UP, UP), model) == pytest.approx(-0.16 * 0.5 * T * UP)
    assert cpdac.net_charge(0.5, word, 0, (16, 48), (UP, UP), model) == pytest.approx(0.16 * 0.5 * T * UP)
    assert cpdac.net_charge(-0.5, word, 1, (48, 16), (UP, UP), model) == pytest.approx(-0.16 * 0.5 * T * UP)
    assert cpdac.net_charge(-0.5, word, 1, (16, 48), (UP, UP), model) == pytest.approx(0.16 * 0.5 * T * UP)


def sample_history(s, code, sign, used=1, trims=(32, 32)):
    line = dict(edge=2, s=0.0, c=0, p=19, code=code, sign=sign, sample=1, used=used, trim_up=trims[0],
                trim_dn=trims[1], cal_fail=0)
    return [dict(line, edge=0), dict(line, edge=1, s=s), line]


def test_current_decision_follows_the_charge():
    decide = cpdac.current_decision((UP, DOWN), dac_model(sink_gain=1.1))
    word = cpdac.unary_word(16)
    assert decide(sample_history(0.5, word, 0), 1)[0] == 0
    assert decide(sample_history(0.45, 0b0000001, 0), 0)[0] == 1
    # the source of 16 LSB outweighs half a period of the weaker DN current
    assert decide(sample_history(-0.5, word, 1), 0)[0] == 1
    assert decide(sample_history(-0.55, word, 1), 1)[0] == 0


def test_current_decision_keeps_the_last_residue_when_unused():
    decide = cpdac.current_decision((UP, DOWN), dac_model())
    residue, record = decide(sample_history(0.5, 0b0000011, 0, used=0), 1)
    assert residue == 1 and record["residue"] is None
    with pytest.raises(cpdac.BenchError):
        decide(sample_history(0.5, 3, 0)[1:], 0)


def test_dc_gains_of_a_known_dac_in_both_orders():
    sink = {code: 1.05 * code * UP / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    source = {code: 0.97 * code * DOWN / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    errors = cpdac.dc_gains(UP, DOWN, sink, source)
    assert errors["sink"] == pytest.approx(5.0, abs=1e-6)
    assert errors["source"] == pytest.approx(-3.0, abs=1e-6)
    assert cpdac.worse(errors) == ("sink", pytest.approx(5.0))
    sink = {code: 0.97 * code * UP / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    source = {code: 1.05 * code * DOWN / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    assert cpdac.worse(cpdac.dc_gains(UP, DOWN, sink, source)) == ("source", pytest.approx(5.0))


def test_dc_gains_of_a_swapped_dac_fail():
    sink = {code: code * UP / 64 for code in cpdac.DAC_POINTS}
    with pytest.raises(cpdac.BenchError):
        cpdac.dc_gains(UP, DOWN, sink, {code: -value for code, value in sink.items()})
    with pytest.raises(cpdac.BenchError):
        cpdac.dc_gains(UP, DOWN, sink, {8: sink[8]})


def test_pulse_plan_drives_sinks_for_positive_codes():
    plan = dict((key, (names, width)) for key, names, width in cpdac.pulse_plan())
    assert plan[("dac", 32)] == (("snk0", "snk1", "snk2", "snk3"), pytest.approx(cpdac.M_DAC * T))
    assert plan[("dac", -8)] == (("src0",), pytest.approx(cpdac.M_DAC * T))
    assert plan[("pump", -0.25)] == (("dn",), pytest.approx(0.25 * T))
    assert plan[("pump", 1.0)] == (("up",), pytest.approx(T))


# COMPARATOR CHECKS

def test_agreements_count_the_residues_of_the_charge_sign():
    assert cpdac.agreements([(3e-15, 1), (-3e-15, 0)]) == 2
    assert cpdac.agreements([(3e-15, 0), (-3e-15, 0)]) == 1
    assert cpdac.agreements([(3e-15, 0), (-3e-15, 1)]) == 0


def test_agreements_without_a_judgeable_check_fail():
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([])
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([(0.0, 1)])
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([(3e-15, None)])


def test_checks_leave_charge_of_both_signs():
    model = dac_model()
    charges = [cpdac.net_charge(s, cpdac.unary_word(magnitude), sign, (32, 32), (UP, UP), model)
               for s, magnitude, sign in cpdac.CHECKS]
    assert charges[0] == pytest.approx(0.25 * T * UP)
    assert charges[1] == pytest.approx(-0.25 * T * UP)


def test_missing_leaves_are_named():
    text = ".subckt vco a b\n.ends\n  .SUBCKT outbuf a\n.ends\n* .subckt div23 in a comment\n"
    assert cpdac.missing_leaves(text, cpdac.RING_LEAVES) == ["div23", "div23_first", "tspc_dff"]
    assert cpdac.missing_leaves(text, ("outbuf", "vco")) == []


# NGSPICE MESSAGES

def spice_with(lines):
    spice = cpdac.Spice.__new__(cpdac.Spice)
    spice.log, spice.exited, spice.fresh = io.StringIO(), None, list(lines)
    return spice


def test_singular_matrix_recovered_by_gmin_stepping_passes():
    spice_with(["Warning: singular matrix:  check node xbias.rr1", "Note: Starting dynamic gmin stepping",
                "Note: Dynamic gmin stepping completed"])._check("op", 0)


def test_singular_matrix_without_recovery_fails():
    with pytest.raises(cpdac.BenchError):
        spice_with(["Warning: singular matrix:  check node xbias.rr1", "Note: Starting dynamic gmin stepping"])._check("op", 0)
    with pytest.raises(cpdac.BenchError):
        spice_with(["Note: Dynamic gmin stepping completed", "Error: unknown subckt: xoutbuf"])._check("op", 0)
    with pytest.raises(cpdac.BenchError):
        spice_with([])._check("op", 1)
