import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb/cocotb"))
import sequences  # noqa: E402
import run as cocotb_run  # noqa: E402

F_REF = 50e6
TARGET = 960e6
CASES = ROOT / "tests/cases"


def exponential_record(offset, tau, cycles=1000, start=0.0):
    """Phase after each reference edge of a ring at TARGET (1 + offset e^(-t/tau)) from start."""
    time = start + np.arange(cycles) / F_REF
    elapsed = time - start
    phase = TARGET * (elapsed + offset * tau * (1 - np.exp(-elapsed / tau)))
    return time, phase


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_exponential_settles_when_expected(offset):
    tau = 1e-6
    time, phase = exponential_record(offset, tau)
    expected = tau * math.log(abs(offset) / 100e-6)
    assert sequences.settle_time(time, phase, TARGET, 0.0) == pytest.approx(expected, rel=0.03)


def test_larger_offset_takes_longer():
    tau = 0.5e-6
    small = sequences.settle_time(*exponential_record(0.002, tau), TARGET, 0.0)
    large = sequences.settle_time(*exponential_record(0.02, tau), TARGET, 0.0)
    assert large - small == pytest.approx(tau * math.log(10), rel=0.05)


def test_time_counts_from_the_event():
    time, phase = exponential_record(0.01, 1e-6, start=3e-6)
    assert sequences.settle_time(time, phase, TARGET, 3e-6) == pytest.approx(1e-6 * math.log(100), rel=0.03)


def test_a_run_that_never_settles_says_so():
    time = np.arange(1000) / F_REF
    assert math.isinf(sequences.settle_time(time, TARGET * (1 + 200e-6) * time, TARGET, 0.0))
    # settled only in its last few hundred nanoseconds: not shown to stay
    late, phase = exponential_record(0.01, 4.2e-6, cycles=1000)
    assert math.isinf(sequences.settle_time(late, phase, TARGET, 0.0))


def test_settled_from_the_start_is_zero():
    time = np.arange(200) / F_REF
    assert sequences.settle_time(time, TARGET * (1 + 20e-6) * time, TARGET, 0.0) == 0.0


@pytest.mark.parametrize("time, phase", [([], []), ([0, 1e-8], [0, 9.6]),
                                         (np.arange(100) / F_REF, np.arange(99)),
                                         (np.arange(100)[::-1] / F_REF, np.arange(100) * 19.2),
                                         (np.arange(100) / F_REF, np.full(100, np.nan))])
def test_missing_or_garbled_record_fails(time, phase):
    with pytest.raises(ValueError):
        sequences.settle_time(time, phase, TARGET, 0.0)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(sequences.SequenceError):
        sequences._record(tmp_path / "relock.json")


def test_record_file_is_read(tmp_path):
    time, phase = exponential_record(-0.01, 1e-6, start=2e-6)
    path = tmp_path / "relock.json"
    path.write_text(json.dumps({"event_s": 2e-6, "ratio": 19.2, "f_ref": F_REF,
                                "time_s": time.tolist(), "phase": phase.tolist()}))
    assert sequences._record(path) == pytest.approx(1e-6 * math.log(100), rel=0.03)


# VERDICTS OF THE COCOTB RUN

def test_verdicts_of_a_results_file():
    verdicts = cocotb_run.verdicts(CASES / "cocotb_results.xml", ["cold_start_500", "slip_ahead"])
    assert verdicts == {"cold_start_500": 1, "slip_ahead": 0}


def test_a_case_without_verdict_fails():
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.verdicts(CASES / "cocotb_results.xml", ["cold_start_500", "overspeed"])
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.verdicts(CASES / "cocotb_results.xml", ["skipped_case"])


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.verdicts(tmp_path / "results.xml", ["cold_start_500"])
    broken = tmp_path / "results.xml"
    broken.write_text("<testsuites><testsuite><testcase name=")
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.verdicts(broken, ["cold_start_500"])


def test_known_misses_need_a_reason(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\nslip_ahead the model's slip is too fast\n")
    assert cocotb_run.known_misses(listed) == {"slip_ahead": "the model's slip is too fast"}
    listed.write_text("slip_ahead\n")
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.known_misses(listed)


def test_the_cases_are_found():
    names = cocotb_run.case_names()
    assert "cold_start_960" in names and "refused_writes" in names and len(names) == len(set(names))
