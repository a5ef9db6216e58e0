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
        cycle = cpdac.sample_cycle(history)
        trim = cycle["trims"][1] if cycle["sign"] else cycle["trims"][0]
        c = cpdac.code_value(cycle["code"], cycle["sign"])
        return int(cycle["s"] - gain * (1 + (trim - 32) / 128) * c / 32 > 0), {"used": cycle["used"]}
    return decide


def test_logic_strengthens_a_weak_dac(tmp_path):
    history, samples = cpdac.trim_run(SimpleNamespace(folder=tmp_path), 12800, dac_of_gain(0.85))
    assert len(history) == 12800
    assert 380 <= len(samples) <= 420
    trim_up, trim_dn = cpdac.settled_trims(history)
    assert trim_up > 36 and trim_dn > 36


def test_logic_weakens_a_strong_dac(tmp_path):
    trim_up, trim_dn = cpdac.settled_trims(cpdac.trim_run(SimpleNamespace(folder=tmp_path), 12800,
                                                         dac_of_gain(1.15))[0])
    assert trim_up < 28 and trim_dn < 28


def test_logic_without_an_answer_fails(tmp_path):
    def silent(history, last):
        raise cpdac.BenchError("no comparator")

    with pytest.raises(cpdac.BenchError):
        cpdac.trim_run(SimpleNamespace(folder=tmp_path), 320, silent)


def test_logic_at_an_integer_ratio_holds_its_seeds(tmp_path):
    history, samples = cpdac.trim_run(SimpleNamespace(folder=tmp_path), 640, dac_of_gain(1.15), ratio=15,
                                      fraction=0, seeds=(29, 35))
    assert cpdac.held(history, (29, 35)) == 1
    assert cpdac.held(history, (29, 34)) == 0


def test_wander_over_the_second_half():
    history = [dict(trim_up=up, trim_dn=dn) for up, dn in [(40, 20), (33, 31), (31, 30), (32, 34), (33, 32)]]
    figures = cpdac.wander(history)
    assert figures["trim_up_mean"] == pytest.approx(32.0)
    assert (figures["trim_up_low"], figures["trim_up_high"]) == (31, 33)
    assert figures["trim_dn_mean"] == pytest.approx(32.0)
    assert (figures["trim_dn_low"], figures["trim_dn_high"]) == (30, 34)
    with pytest.raises(cpdac.BenchError):
        cpdac.wander([])


def test_held_trims_of_known_histories():
    history = [dict(trim_up=30, trim_dn=31), dict(trim_up=30, trim_dn=31)]
    assert cpdac.held(history, (30, 31)) == 1
    assert cpdac.held(history + [dict(trim_up=30, trim_dn=32)], (30, 31)) == 0
    assert cpdac.held(history + [dict(trim_up=29, trim_dn=31)], (30, 31)) == 0
    with pytest.raises(cpdac.BenchError):
        cpdac.held([], (30, 31))


# CHARGE MODEL

UP, DOWN = 50e-6, 48e-6
LSB = {"sink": UP * T / 32, "source": DOWN * T / 32}  # one LSB pulse of M_DAC periods against its pump current


def charge_model(sink_gain=1.0, source_gain=1.0, trim_share=0.01, fixed_up=-1.5e-15, fixed_dn=0.5e-15, cross=0.0):
    """Pump pulses with fixed edge charges, cells of the encoder's weights at the middle trim, each trim code
    moving its whole polarity by trim_share and the other polarity by cross. Sinks take charge out of vcp."""
    pump = {}
    for s in (0.25, 1.0):
        pump[s] = fixed_up + s * T * UP
        pump[-s] = fixed_dn - s * T * DOWN
    cells, shares, others = {}, {}, {}
    for polarity, gain, sign in (("sink", sink_gain, -1), ("source", source_gain, 1)):
        cells[polarity] = [sign * gain * LSB[polarity] * weight for weight in cpdac.CELL_LSB]
        whole = sign * 39 * gain * LSB[polarity]
        shares[polarity] = [whole * (1 - 32 * trim_share)] + [whole * trim_share * (1 << bit) for bit in range(6)]
        others[polarity] = {trim: whole * (1 + cross * (trim - 32)) for trim in (0, 32, 63)}
    return cpdac.ChargeModel(pump, cells, shares, others)


def test_pump_charge_from_two_widths():
    model = charge_model()
    assert model.slope[1] == pytest.approx(T * UP)
    assert model.slope[-1] == pytest.approx(T * DOWN)
    assert model.fixed[1] == pytest.approx(-1.5e-15)
    assert model.fixed[-1] == pytest.approx(0.5e-15)
    assert model.pump(0.5) == pytest.approx(-1.5e-15 + 0.5 * T * UP)
    assert model.pump(-0.5) == pytest.approx(0.5e-15 - 0.5 * T * DOWN)
    assert model.pump(0.0) == 0.0


def test_dac_charge_of_words_and_trims():
    model = charge_model(sink_gain=1.05)
    assert model.dac(cpdac.unary_word(32), 0, (32, 32)) == pytest.approx(-1.05 * 32 * LSB["sink"])
    assert model.dac(0b1110000, 1, (32, 32)) == pytest.approx(7 * LSB["source"])
    assert model.dac(cpdac.unary_word(8), 0, (48, 16)) == pytest.approx(-1.05 * 8 * LSB["sink"] * 1.16)
    assert model.dac(cpdac.unary_word(8), 1, (48, 16)) == pytest.approx(8 * LSB["source"] * 0.84)
    assert model.dac(0, 1, (48, 16)) == 0


def test_net_charge_takes_trim_up_for_sinks_and_trim_dn_for_sources():
    model = charge_model(fixed_up=0.0, fixed_dn=0.0)
    word = cpdac.unary_word(16)
    pump = 0.5 * T * UP
    assert model.net(0.5, word, 0, (48, 16)) == pytest.approx(-0.16 * pump)
    assert model.net(0.5, word, 0, (16, 48)) == pytest.approx(0.16 * pump)
    assert model.net(-0.5, word, 1, (48, 16)) == pytest.approx(-0.16 * 0.5 * T * DOWN)
    assert model.net(-0.5, word, 1, (16, 48)) == pytest.approx(0.16 * 0.5 * T * DOWN)


def test_other_trim_moves_a_polarity_linearly_from_the_middle():
    model = charge_model(cross=0.002, fixed_up=0.0, fixed_dn=0.0)
    word = cpdac.unary_word(8)
    assert model.dac(word, 0, (32, 22)) == pytest.approx(-8 * LSB["sink"] * 0.98)
    assert model.dac(word, 0, (32, 42)) == pytest.approx(-8 * LSB["sink"] * 1.02)
    assert model.dac(word, 1, (22, 32)) == pytest.approx(8 * LSB["source"] * 0.98)
    assert model.dac(word, 1, (42, 52)) == pytest.approx(8 * LSB["source"] * 1.02 * 1.2)


def test_charge_model_with_a_missing_or_swapped_part_fails():
    model = charge_model()
    pump = {s: model.pump(s) for s in (-1.0, -0.25, 0.25, 1.0)}
    parts = (model.cells, model.shares, model.cross)
    with pytest.raises(cpdac.BenchError):
        cpdac.ChargeModel({s: q for s, q in pump.items() if s != -0.25}, *parts)
    with pytest.raises(cpdac.BenchError):
        cpdac.ChargeModel({s: -q for s, q in pump.items()}, *parts)
    with pytest.raises(cpdac.BenchError):
        cpdac.ChargeModel(pump, model.cells | {"sink": [-q for q in model.cells["sink"]]}, model.shares, model.cross)
    with pytest.raises(cpdac.BenchError):
        cpdac.ChargeModel(pump, model.cells, model.shares | {"source": model.shares["source"][:6]}, model.cross)
    with pytest.raises(cpdac.BenchError):
        cpdac.ChargeModel(pump, model.cells, model.shares, model.cross | {"sink": {0: -1e-15, 32: -1e-15}})


def test_built_charges_give_the_model_gain():
    errors = cpdac.gain_errors(cpdac.built_charges(charge_model(sink_gain=1.04, source_gain=0.98), (32, 32)))
    assert errors["sink"] == pytest.approx(4.0)
    assert errors["source"] == pytest.approx(-2.0)


def test_superposition_error_of_a_known_direct_run():
    model = charge_model()
    direct = cpdac.built_charges(model, (30, 34))
    direct[("dac", 32)] *= 1.02
    direct[("dac", -8)] *= 0.97
    errors = cpdac.superposition_errors(direct, model, (30, 34))
    assert errors[32] == pytest.approx(2.0)
    assert errors[-8] == pytest.approx(-3.0)
    assert errors[8] == pytest.approx(0.0)
    assert cpdac.largest(errors) == pytest.approx(-3.0)
    del direct[("dac", -32)]
    with pytest.raises(cpdac.BenchError):
        cpdac.superposition_errors(direct, model, (30, 34))


def test_largest_keeps_the_sign_in_both_orders():
    assert cpdac.largest({8: 1.0, 32: -2.0}) == -2.0
    assert cpdac.largest({8: -2.0, 32: 1.0}) == -2.0
    assert cpdac.largest({8: 2.0, 32: -1.0}) == 2.0
    with pytest.raises(cpdac.BenchError):
        cpdac.largest({})


def test_plans_drive_sinks_for_positive_codes():
    plan = dict((key, (names, width)) for key, names, width in cpdac.gain_plan())
    assert plan[("dac", 32)] == (("snk0", "snk1", "snk2", "snk3"), pytest.approx(cpdac.M_DAC * T))
    assert plan[("dac", -8)] == (("src0",), pytest.approx(cpdac.M_DAC * T))
    assert plan[("pump", -0.25)] == (("dn",), pytest.approx(0.25 * T))
    assert plan[("pump", 1.0)] == (("up",), pytest.approx(T))
    model = dict((key, names) for key, names, _ in cpdac.model_plan())
    assert model[("sink", 6)] == ("snk6",)
    assert model[("source", 0)] == ("src0",)
    assert dict((key, names) for key, names, _ in cpdac.whole_plan("source"))[("source", "whole")] == tuple(
        f"src{bit}" for bit in range(7))


# DECISIONS

def lines(s_before, s, c, code, sign, used=1, trims=(30, 34)):
    line = dict(edge=2, s=0.0, c=0, p=19, code=code, sign=sign, sample=1, used=used, trim_up=trims[0],
                trim_dn=trims[1], cal_fail=0)
    return [dict(line, edge=0, s=s_before, sample=0), dict(line, edge=1, s=s, c=c, sample=0), line]


def test_sample_cycle_pairs_s_and_c_with_the_next_word():
    cycle = cpdac.sample_cycle(lines(-0.1, 0.3, 9, 0b1000001, 0))
    assert (cycle["s_before"], cycle["s"], cycle["c"], cycle["trims"]) == (-0.1, 0.3, 9, (30, 34))
    cycle = cpdac.sample_cycle(lines(0.1, -1.3, -42, 0b1111111, 1))
    assert cycle["c"] == -42 and cpdac.code_value(cycle["code"], cycle["sign"]) == -39


def test_sample_cycle_of_lines_that_do_not_pair_fails():
    with pytest.raises(cpdac.BenchError):
        cpdac.sample_cycle(lines(0.0, 0.3, 9, 0b1000001, 1))
    with pytest.raises(cpdac.BenchError):
        cpdac.sample_cycle(lines(0.0, 0.3, 9, 0b0000011, 0))
    with pytest.raises(cpdac.BenchError):
        cpdac.sample_cycle(lines(0.0, 0.6, 9, 0b1000001, 0))
    with pytest.raises(cpdac.BenchError):
        cpdac.sample_cycle(lines(0.0, 0.3, 9, 0b1000001, 0)[1:])


def test_charge_decision_follows_the_charge_and_the_offset():
    model = charge_model(sink_gain=1.1, source_gain=1.04, fixed_up=0.0, fixed_dn=0.0)
    middle = (32, 32)
    # 16 LSB of a sink 10 % strong against half a period of UP leaves -2.6 fC
    decide = cpdac.charge_decision(model, 0.0)
    residue, record = decide(lines(0.0, 0.5, 16, 0b0000011, 0, trims=middle), 1)
    assert residue == 0 and record["charge_fc"] == pytest.approx(-0.1 * 0.5 * T * UP * 1e15, abs=1e-4)
    assert cpdac.charge_decision(model, 3e-15)(lines(0.0, 0.5, 16, 0b0000011, 0, trims=middle), 0)[0] == 1
    # a source 4 % strong leaves +1.0 fC against half a period of DN, unless the offset is below it
    assert decide(lines(0.0, -0.5, -16, 0b0000011, 1, trims=middle), 0)[0] == 1
    assert cpdac.charge_decision(model, -1.5e-15)(lines(0.0, -0.5, -16, 0b0000011, 1, trims=middle), 1)[0] == 0


def test_charge_decision_answers_unused_samples_too():
    decide = cpdac.charge_decision(charge_model(fixed_up=0.0, fixed_dn=0.0), 0.0)
    residue, record = decide(lines(0.0, 0.45, 14, 0b0110001, 0, used=0), 0)
    assert residue == 1 and record["used"] == 0


def test_code_alignment_of_known_samples():
    samples = [dict(c=9, s=0.25), dict(c=-3, s=0.0)]
    assert cpdac.code_alignment(samples) == pytest.approx(math.sqrt(5))
    with pytest.raises(cpdac.BenchError):
        cpdac.code_alignment([])


# COMPARATOR THRESHOLD AND CHECKS

def test_threshold_lies_between_the_nearest_decisions():
    results = [(0.0, 0.0, 1), (-0.125, -2.5e-15, 0), (-0.0625, -1.25e-15, 1), (-0.09375, -1.9e-15, 0)]
    assert cpdac.threshold_charge(results) == pytest.approx(-1.575e-15)
    flipped = [(step, charge, 1 - residue) for step, charge, residue in results]
    assert cpdac.threshold_charge(flipped) == pytest.approx(-0.625e-15)


def test_threshold_outside_the_search_or_of_a_wrong_charge_fails():
    with pytest.raises(cpdac.BenchError):
        cpdac.threshold_charge([(0.0, 0.0, 1), (-0.125, -2.5e-15, 1)])
    with pytest.raises(cpdac.BenchError):
        cpdac.threshold_charge([(0.0, 0.0, 1), (-0.125, 2.5e-15, 0)])
    with pytest.raises(cpdac.BenchError):
        cpdac.threshold_charge([(0.0, 0.0, 1), (-0.125, -2.5e-15, None)])
    with pytest.raises(cpdac.BenchError):
        cpdac.threshold_charge([])


def test_agreements_count_the_residues_of_the_charge_sign():
    assert cpdac.agreements([(0, 3e-15, 1), (2, -3e-15, 0)]) == 2
    assert cpdac.agreements([(0, 3e-15, 0), (2, -3e-15, 0)]) == 1
    assert cpdac.agreements([(0, 3e-15, 0), (2, -3e-15, 1)]) == 0


def test_agreements_without_a_judgeable_check_fail():
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([])
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([(0, 0.0, 1)])
    with pytest.raises(cpdac.BenchError):
        cpdac.agreements([(0, 3e-15, None)])


def test_check_cycles_take_the_last_used_of_each_polarity():
    samples = [dict(edge=edge, used=used, sign=sign, code=code) for edge, used, sign, code in
               [(1, 1, 0, 3), (2, 1, 1, 3), (3, 0, 0, 3), (4, 1, 0, 1), (5, 1, 1, 0), (6, 0, 1, 2)]]
    assert [cycle["edge"] for cycle in cpdac.check_cycles(samples)] == [4, 2]
    with pytest.raises(cpdac.BenchError):
        cpdac.check_cycles([record for record in samples if record["sign"] == 0])


def test_step_trims_stay_in_range():
    assert cpdac.step_trims((30, 34), 2) == (32, 36)
    assert cpdac.step_trims((1, 62), -2) == (0, 60)
    assert cpdac.step_trims((1, 62), 2) == (3, 63)


# DC CROSS-CHECK

UP_DC, DOWN_DC = 50e-6, 48e-6


def test_dc_gains_of_a_known_dac_in_both_orders():
    sink = {code: 1.05 * code * UP_DC / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    source = {code: 0.97 * code * DOWN_DC / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    errors = cpdac.dc_gains(UP_DC, DOWN_DC, sink, source)
    assert errors["sink"] == pytest.approx(5.0, abs=1e-6)
    assert errors["source"] == pytest.approx(-3.0, abs=1e-6)
    assert cpdac.worse(errors) == ("sink", pytest.approx(5.0))
    sink = {code: 0.97 * code * UP_DC / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    source = {code: 1.05 * code * DOWN_DC / 32 / cpdac.M_DAC for code in cpdac.DAC_POINTS}
    assert cpdac.worse(cpdac.dc_gains(UP_DC, DOWN_DC, sink, source)) == ("source", pytest.approx(5.0))


def test_dc_gains_of_a_swapped_dac_fail():
    sink = {code: code * UP_DC / 64 for code in cpdac.DAC_POINTS}
    with pytest.raises(cpdac.BenchError):
        cpdac.dc_gains(UP_DC, DOWN_DC, sink, {code: -value for code, value in sink.items()})
    with pytest.raises(cpdac.BenchError):
        cpdac.dc_gains(UP_DC, DOWN_DC, sink, {8: sink[8]})


def test_missing_leaves_are_named():
    text = ".subckt vco a b\n.ends\n  .SUBCKT outbuf a\n.ends\n* .subckt div23 in a comment\n"
    assert cpdac.missing_leaves(text, cpdac.RING_LEAVES) == ["div23", "div23_first", "tspc_dff"]
    assert cpdac.missing_leaves(text, ("outbuf", "vco")) == []


# RING GAIN AT THE LOOP BENCH'S BAND

def linear_ring(runs, f_middle=950e6, gain=300e6, bend=0.0):
    """A ring whose frequency at every band is f_middle + gain x offset + bend x offset^2 around 0.6 V."""
    def frequency(setup, band, vctrl, expected=None):
        runs.append((band, round(vctrl, 3)))
        return f_middle + gain * (vctrl - 0.6) + bend * (vctrl - 0.6) ** 2
    return frequency


def test_ring_gain_of_the_known_band_takes_three_runs(monkeypatch):
    runs = []
    monkeypatch.setattr(cpdac.loop, "ring_frequency", linear_ring(runs, bend=2e8))
    monkeypatch.setattr(cpdac.loop, "ring_gain", lambda setup: pytest.fail("searched"))
    band, fit = cpdac.ring_gain(SimpleNamespace(corner="tt", vdd=1.2))
    assert band == cpdac.LOOP_BANDS["tt"]
    assert sorted(runs) == [(band, 0.5), (band, 0.6), (band, 0.7)]
    assert fit.k1 == pytest.approx(300e6)
    assert fit.k2 == pytest.approx(2e8)
    assert fit.gain(fit.vctrl_for(cpdac.F_TARGET)) == pytest.approx(300e6 + 2 * 2e8 * 0.0333, rel=1e-3)


def test_ring_gain_searches_where_the_band_misses_the_target(monkeypatch):
    for f_middle in (850e6, 1100e6):
        runs = []
        monkeypatch.setattr(cpdac.loop, "ring_frequency", linear_ring(runs, f_middle))
        monkeypatch.setattr(cpdac.loop, "ring_gain", lambda setup: ("searched", None))
        assert cpdac.ring_gain(SimpleNamespace(corner="tt", vdd=1.2)) == ("searched", None)
        assert len(runs) == 3


def test_ring_gain_searches_at_an_unknown_corner(monkeypatch):
    runs = []
    monkeypatch.setattr(cpdac.loop, "ring_frequency", linear_ring(runs))
    monkeypatch.setattr(cpdac.loop, "ring_gain", lambda setup: ("searched", None))
    assert cpdac.ring_gain(SimpleNamespace(corner="nocorner", vdd=1.2)) == ("searched", None)
    assert runs == []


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
