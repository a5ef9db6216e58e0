import sys
from pathlib import Path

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


# CODES

def test_bits_are_lsb_first():
    assert loop.bits(6, 4) == "vss vdd vdd vss"
    assert loop.bits(1, 3, "vdda") == "vdda vss vss"
