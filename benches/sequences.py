import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb/cocotb"))
import run as cocotb_run  # noqa: E402

TOLERANCE_PPM = 100
WINDOW_CYCLES = 10      # reference cycles in each frequency average
HOLD = 1e-6             # a settled record must go on for this long


class SequenceError(Exception):
    pass


def settle_time(time, phase, target_hz, start, tolerance_ppm=TOLERANCE_PPM, window=WINDOW_CYCLES, hold=HOLD):
    """Time from start until the ring's frequency stays within tolerance_ppm of target_hz.

    time and phase are the ring's phase in cycles after each reference edge. The frequency is the mean over
    `window` records, placed at the middle of its span. A record that leaves the band at its end, or that does
    not stay inside it for `hold` after settling, never settles, and the result is inf.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape:
        raise ValueError("time and phase must be one-dimensional and of equal length")
    if len(time) < window + 2:
        raise ValueError(f"{len(time)} records are too few for a {window}-record average")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise ValueError("time or phase holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not rise")
    if not target_hz > 0:
        raise ValueError("the target frequency must be positive")

    frequency = (phase[window:] - phase[:-window]) / (time[window:] - time[:-window])
    middle = (time[window:] + time[:-window]) / 2
    error_ppm = (frequency / target_hz - 1) * 1e6
    outside = np.flatnonzero(np.abs(error_ppm) > tolerance_ppm)
    if len(outside) == 0:
        return 0.0 if middle[-1] - middle[0] >= hold else math.inf
    first = outside[-1] + 1
    if first >= len(middle) or middle[-1] - middle[first] < hold:
        return math.inf
    return max(middle[first] - start, 0.0)


def _record(path):
    if not path.is_file():
        raise SequenceError(f"{path} is missing")
    data = json.loads(path.read_text())
    target = data["ratio"] * data["f_ref"]
    return settle_time(data["time_s"], data["phase"], target, data["event_s"])


def run_sequences(params, build, relock_ratio=19.2, step_from=19.2 / 1.1, step_to=19.2):
    """Both sequences in one simulator run; returns relock_us and step_settle_us (inf if never settled)."""
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    params_file = build / "params.json"
    params.save(params_file)
    out = build / "records"
    for stale in out.glob("*.json"):
        stale.unlink()
    environment = {"SEQUENCE_OUT": str(out), "SEQUENCE_RELOCK_RATIO": repr(relock_ratio),
                   "SEQUENCE_STEP_FROM": repr(step_from), "SEQUENCE_STEP_TO": repr(step_to)}
    try:
        verdicts = cocotb_run.run(build / "sim", params=params_file, module="test_sequences",
                                  environment=environment)
    except cocotb_run.RunError as error:
        raise SequenceError(str(error)) from None
    failed = [name for name, passed in verdicts.items() if not passed]
    if failed:
        raise SequenceError(f"sequence {', '.join(failed)} failed; see {build / 'sim/test.log'}")
    return {"relock_us": float(_record(out / "relock.json")) * 1e6,
            "step_settle_us": float(_record(out / "frequency_step.json")) * 1e6}


def relock_us(params, build, ratio=19.2):
    return run_sequences(params, build, relock_ratio=ratio)["relock_us"]


def step_settle_us(params, build, start=19.2 / 1.1, ratio=19.2):
    return run_sequences(params, build, step_from=start, step_to=ratio)["step_settle_us"]


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    from model.params import CornerParams

    figures = run_sequences(CornerParams.plan(), ROOT / "build/logicbench/sequences")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if math.isfinite(value) else f"{name}_never = 1")
