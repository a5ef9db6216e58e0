#!/usr/bin/env python3
"""Tuning curves of the ring under its real load at one corner: frequency against vctrl for a few bands."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

BANDS = [0, 16, 32, 48, 63]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--plot", required=True)
    args = parser.parse_args()
    setup = loop.Setup(args)
    window = 0.225 * setup.vdd / 1.2
    points = np.linspace(setup.vdd / 2 - window, setup.vdd / 2 + window, 5)
    table = {band: [loop.ring_frequency(setup, band, vctrl) for vctrl in points] for band in BANDS}

    with open(setup.folder / "tuning.csv", "w") as out:
        out.write("band," + ",".join(f"{vctrl:.4f}" for vctrl in points) + "\n")
        for band, frequencies in table.items():
            out.write(f"{band}," + ",".join(f"{f / 1e6:.2f}" for f in frequencies) + "\n")

    figure, axis = plt.subplots(figsize=(5, 3.5))
    for band, frequencies in table.items():
        axis.plot(points, np.array(frequencies) / 1e6, "o-", markersize=3, label=f"band {band}")
    axis.axhspan(500, 960, color="0.92")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title(f"Ring tuning at {args.corner}, schematic, make tuning", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=80)


if __name__ == "__main__":
    main()
