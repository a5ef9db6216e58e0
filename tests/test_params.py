import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import CornerParams, ladder  # noqa: E402


def test_ladder_ends_and_middle():
    taps = ladder(1.2)
    assert taps[128] == pytest.approx(0.6)
    assert taps[0] == pytest.approx(0.375)
    assert taps[255] == pytest.approx(0.375 + 0.45 * 255 / 256)
    assert taps[1] - taps[0] == pytest.approx(1.758e-3, rel=1e-3)


def test_plan_gain_at_960():
    plan = CornerParams.plan()
    band = plan.best_band(960e6)
    assert plan.kvco(band, 0.6) == pytest.approx(0.31 * plan.ring_frequency(band, 0.6), rel=0.01)
    assert plan.icp(32) == pytest.approx(50e-6)


def test_vctrl_inverts_frequency():
    plan = CornerParams.plan()
    f = plan.ring_frequency(20, 0.5)
    assert plan.vctrl_for(20, f) == pytest.approx(0.5)


def test_json_round_trip(tmp_path):
    plan = CornerParams.plan(corner="tt")
    plan.save(tmp_path / "params.json")
    back = CornerParams.load(tmp_path / "params.json")
    assert np.array_equal(back.ring_hz, plan.ring_hz)
    assert back.ring_noise[1].band == plan.ring_noise[1].band
    assert back.r1 == plan.r1


def test_unknown_field_fails(tmp_path):
    data = CornerParams.plan().to_dict()
    data["gain"] = 1
    path = tmp_path / "params.json"
    import json
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        CornerParams.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        CornerParams.load(tmp_path / "none.json")
