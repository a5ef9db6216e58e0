#!/usr/bin/env python3
"""Lock transient of a loop run: VCO frequency by reference cycle, phase error and control voltage."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import COLUMNS, F_REF, F_TARGET  # noqa: E402


def main(folder, target, title=None):
    folder = Path(folder)
    data = measure.read_wrdata(folder / "loop.table", COLUMNS)
    vdd = float(np.max(data["ref"]))
    clock = measure.crossings(data["time"], data["clk_out"], vdd / 2)
    reference = measure.crossings(data["time"], data["ref"], vdd / 2)
    divider = measure.crossings(data["time"], data["div"], vdd / 2)

    # frequency averaged over each reference period
    starts = reference[:-1]
    frequency = [measure.mean_frequency(clock, start, start + 1 / F_REF) for start in starts]
    errors = measure.phase_errors(reference, divider)

    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(starts * 1e6, (np.array(frequency) / F_TARGET - 1) * 1e6, ".-", markersize=3)
    axes[0].set_ylabel("VCO error (ppm)")
    axes[0].axhspan(-100, 100, color="0.9")
    axes[1].plot(divider * 1e6, errors * 1e12, ".", markersize=3)
    axes[1].set_ylabel("div - ref (ps)")
    axes[2].plot(data["time"] * 1e6, data["vctrl"], linewidth=0.6)
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title or f"Closed loop on transistors, {folder.name} (schematic)", fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
