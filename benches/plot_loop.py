#!/usr/bin/env python3
"""Lock transient of a loop bench run: ring frequency and time error by reference cycle, and the control voltage."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import F_REF, F_TARGET, SETTLE_COLUMNS, TRANSISTOR_COLUMNS  # noqa: E402


def main(folder, target, title):
    folder = Path(folder)
    settle = measure.read_wrdata(folder / "settle.table", SETTLE_COLUMNS)
    check = measure.read_wrdata(folder / "transistors.table", TRANSISTOR_COLUMNS)
    vdd = float(np.max(settle["ref"]))
    reference = measure.crossings(settle["time"], settle["ref"], vdd / 2)
    starts = reference[reference < settle["time"][-1] - 1 / F_REF]
    frequency = [measure.phase_frequency(settle["time"], settle["cycles"], start, start + 1 / F_REF) for start in starts]
    errors = measure.ring_time_error(settle["time"], settle["cycles"], reference, F_TARGET)
    errors = errors - errors[reference >= reference[-1] - 1e-6].mean()

    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(starts * 1e6, (np.array(frequency) / F_TARGET - 1) * 1e6, ".-", markersize=3)
    axes[0].axhspan(-100, 100, color="0.9")
    axes[0].set_ylabel("ring error (ppm)")
    axes[1].plot(reference * 1e6, errors * 1e12, ".", markersize=3)
    axes[1].set_ylabel("ring time error (ps)")
    axes[1].set_ylim(-150, 350)
    axes[2].plot(settle["time"] * 1e6, settle["vctrl"], linewidth=0.6, label="settling run")
    axes[2].plot(check["time"] * 1e6, check["vctrl"], linewidth=0.6, label="transistor run")
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=7)
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
