import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# LOG OF THE RESET PROBE

def test_clean_reset_counts_zero():
    assert reset.parse((CASES / "reset_clean.log").read_text()) == 0


def test_bits_are_counted_once_over_both_cases():
    # code[2] in both cases and p[0] twice: three distinct bits
    assert reset.parse((CASES / "reset_unknown.log").read_text()) == 3


def test_garbled_line_fails():
    with pytest.raises(reset.BenchError):
        reset.parse((CASES / "reset_garbled.log").read_text())


def test_missing_case_fails():
    with pytest.raises(reset.BenchError):
        reset.parse((CASES / "reset_one_case.log").read_text())


def test_empty_log_fails():
    with pytest.raises(reset.BenchError):
        reset.parse("")


def test_unequal_bit_counts_fail_in_both_orders():
    clean = (CASES / "reset_clean.log").read_text()
    with pytest.raises(reset.BenchError):
        reset.parse(clean.replace("checked div_stopped 92", "checked div_stopped 91"))
    with pytest.raises(reset.BenchError):
        reset.parse(clean.replace("checked div_running 92", "checked div_running 91"))


# PORT LIST

def test_outputs_of_the_top_are_read_with_their_widths():
    ports = dict(reset.outputs(reset.TOP.read_text()))
    assert ports["prdata"] == 32
    assert ports["p"] == 5
    assert ports["code"] == 7
    assert ports["locked"] == 1
    assert "ref_clk" not in ports and "count" not in ports


def test_a_top_without_outputs_fails():
    with pytest.raises(reset.BenchError):
        reset.outputs("module synth_logic (input logic ref_clk);\nendmodule\n")
