"""The model against the transistor loop: vctrl of each run against the model started from that run's own preset."""

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop as time_loop  # noqa: E402

PRESET_KEYS = ("band", "icp", "trim_up", "trim_dn", "vctrl", "n_int", "fraction", "first_reference_s", "late_s")


class AgreementError(Exception):
    pass


@dataclass
class Trajectory:
    """vctrl of one transistor run against time, and the preset it started from.

    The preset holds band, icp, trim_up, trim_dn, vctrl (V), n_int, fraction (16-bit code), first_reference_s
    (the run's first reference edge on its own time axis) and late_s (how late the first divider edge came), and
    may hold reset_edges (divider edges the run's logic takes in reset before its first ratio) and samples (the
    divider edges, numbered from the run's first, whose comparisons were sample cycles with iso).
    """

    name: str
    time_s: np.ndarray
    vctrl: np.ndarray
    preset: dict = field(default_factory=dict)

    def __post_init__(self):
        self.time_s = np.asarray(self.time_s, dtype=float)
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        missing = [key for key in PRESET_KEYS if key not in self.preset]
        if missing:
            raise AgreementError(f"{self.name}: the preset gives no {', '.join(missing)}")
        if self.time_s.ndim != 1 or self.time_s.shape != self.vctrl.shape or len(self.time_s) < 10:
            raise AgreementError(f"{self.name}: time and vctrl must be equal rows of ten or more points")
        if not (np.all(np.isfinite(self.time_s)) and np.all(np.isfinite(self.vctrl))):
            raise AgreementError(f"{self.name}: time or vctrl holds a value that is not finite")
        if not np.all(np.diff(self.time_s) > 0):
            raise AgreementError(f"{self.name}: time does not rise")


def load(path):
    """A trajectory written as JSON with name, time_s, vctrl and preset."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        return Trajectory(data["name"], data["time_s"], data["vctrl"], data["preset"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AgreementError(f"{path}: {error}") from None


def model_vctrl(params, trajectory):
    """vctrl of the model at the run's own times, started from its preset and first phase error."""
    preset = trajectory.preset
    period = 1 / params.f_ref
    first = float(preset["first_reference_s"])
    span = trajectory.time_s[-1] - first
    cycles = max(1, int(math.ceil(span / period)) + 1)
    run = time_loop.run(params, cycles, int(preset["band"]), int(preset["icp"]), int(preset["n_int"]),
                        fraction=int(preset["fraction"]), trim_up=int(preset["trim_up"]),
                        trim_dn=int(preset["trim_dn"]), vctrl=float(preset["vctrl"]), late=float(preset["late_s"]),
                        first_edge=first, dense_times=trajectory.time_s,
                        reset_edges=int(preset.get("reset_edges", 0)),
                        samples=[int(edge) for edge in preset.get("samples", ())])
    if run.dense_vctrl is None or len(run.dense_vctrl) != len(trajectory.time_s):
        raise AgreementError(f"{trajectory.name}: the model gave no vctrl at the run's times")
    return np.asarray(run.dense_vctrl, dtype=float)


def difference_pct(trajectory, model):
    """RMS of run less model over the run, in percent of the run's peak vctrl excursion from its preset."""
    model = np.asarray(model, dtype=float)
    if model.shape != trajectory.vctrl.shape or not np.all(np.isfinite(model)):
        raise AgreementError(f"{trajectory.name}: the model's vctrl does not match the run's points")
    excursion = np.max(np.abs(trajectory.vctrl - float(trajectory.preset["vctrl"])))
    if excursion <= 0:
        raise AgreementError(f"{trajectory.name}: vctrl never leaves its preset")
    # time-weighted, because the runs store points at uneven steps
    weights = np.gradient(trajectory.time_s)
    rms = math.sqrt(np.sum(weights * (trajectory.vctrl - model) ** 2) / np.sum(weights))
    return 100 * rms / excursion


def step_error_pct(params, trajectories, model=model_vctrl):
    """The larger of the runs' differences, with each run's own figure."""
    if not trajectories:
        raise AgreementError("no run to compare")
    figures = {item.name: difference_pct(item, model(params, item)) for item in trajectories}
    return max(figures.values()), figures
