import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import step_agreement  # noqa: E402
from model.params import CornerParams  # noqa: E402

CASES = ROOT / "tests/cases"


def trajectory(name, excursion=0.01, count=200):
    time = np.linspace(0, 1e-6, count)
    preset = {"band": 40, "icp": 32, "trim_up": 32, "trim_dn": 32, "vctrl": 0.6, "n_int": 19, "fraction": 13107,
              "first_reference_s": 2e-8, "late_s": 2e-9}
    return step_agreement.Trajectory(name, time, 0.6 + excursion * np.sin(np.pi * time / 1e-6), preset)


def offset_model(offsets):
    return lambda params, item: item.vctrl + offsets[item.name]


def test_identical_trajectories_give_zero():
    worst, figures = step_agreement.step_error_pct(None, [trajectory("a")], model=offset_model({"a": 0.0}))
    assert worst == 0.0


def test_known_offset_gives_its_share_of_the_excursion():
    # 1 mV everywhere against a 10 mV peak excursion
    worst, _ = step_agreement.step_error_pct(None, [trajectory("a")], model=offset_model({"a": 1e-3}))
    assert worst == pytest.approx(10.0, rel=1e-3)


def test_larger_of_two_runs_in_both_orders():
    runs = [trajectory("settling"), trajectory("transistor", excursion=0.002)]
    model = offset_model({"settling": 1e-3, "transistor": 1e-4})
    worst, figures = step_agreement.step_error_pct(None, runs, model=model)
    assert worst == pytest.approx(10.0, rel=1e-3)
    worst, figures = step_agreement.step_error_pct(None, runs[::-1], model=model)
    assert worst == pytest.approx(10.0, rel=1e-3)
    model = offset_model({"settling": 1e-4, "transistor": 1e-4})
    worst, figures = step_agreement.step_error_pct(None, runs, model=model)
    assert worst == pytest.approx(5.0, rel=1e-3) and figures["settling"] == pytest.approx(1.0, rel=1e-3)


def test_run_file_loads():
    item = step_agreement.load(CASES / "step_run.json")
    assert item.preset["late_s"] == 2e-9 and len(item.time_s) == 11


def test_missing_or_garbled_input_fails():
    with pytest.raises(step_agreement.AgreementError):
        step_agreement.load(CASES / "no_such_run.json")
    with pytest.raises(step_agreement.AgreementError):
        step_agreement.load(CASES / "step_run_no_preset.json")
    with pytest.raises(step_agreement.AgreementError):
        step_agreement.step_error_pct(None, [])
    flat = trajectory("flat", excursion=0.0)
    with pytest.raises(step_agreement.AgreementError):
        step_agreement.difference_pct(flat, flat.vctrl)


def plan_run():
    """The plan's parameters and a run preset at its band and control voltage for 960 MHz."""
    plan = CornerParams.plan()
    item = trajectory("a")
    item.preset["band"] = plan.best_band(960e6)
    item.preset["vctrl"] = plan.vctrl_for(item.preset["band"], 960e6)
    return plan, item


def test_model_from_the_plan_runs_at_the_runs_times():
    plan, item = plan_run()
    model = step_agreement.model_vctrl(plan, item)
    assert model.shape == item.time_s.shape
    assert model[0] == pytest.approx(item.preset["vctrl"], abs=1e-6)
    # a late first divider edge pulls vctrl up
    assert model.max() > item.preset["vctrl"] + 1e-4


def test_sample_cycles_reach_the_model():
    plan, item = plan_run()
    plain = step_agreement.model_vctrl(plan, item)
    item.preset["samples"] = [3]
    held = step_agreement.model_vctrl(plan, item)
    # iso holds the third comparison's charge on C2 alone, so vctrl differs from then on only
    first = item.preset["first_reference_s"]
    early = item.time_s < first + 2 / plan.f_ref
    assert np.allclose(held[early], plain[early])
    assert np.max(np.abs(held - plain)) > 1e-4
