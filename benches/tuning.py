#!/usr/bin/env python3
"""Tuning curves of the ring under its real load: frequency against vctrl for a few bands, at corners and temperatures."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco  # noqa: E402

BANDS = [0, 21, 42, 63]


def sweep(corner, temp, folder, points):
    args = argparse.Namespace(corner=corner, temp=temp, dir=str(folder))
    setup = vco.Setup(args)
    volts = vco.window_points(setup.vdd, points)
    return volts, vco.measured_sweep(setup, volts, BANDS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corners, comma-separated")
    parser.add_argument("--temps", help="temperatures, comma-separated, default each corner's own")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--points", type=int, default=3)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--title", default="make tuning")
    args = parser.parse_args()
    corners = args.corner.split(",")
    temps = [float(word) for word in args.temps.split(",")] if args.temps else [None]
    cases = [(corner, temp) for corner in corners for temp in temps]

    def one(case):
        corner, temp = case
        name = corner if temp is None else f"{corner}_{temp:g}"
        return sweep(corner, temp, Path(args.dir) / name, args.points)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, cases))

    with open(Path(args.dir) / "tuning.csv", "w") as out:
        out.write("corner,temp,band,vctrl,mhz\n")
        for (corner, temp), (volts, table) in zip(cases, results):
            for band, frequencies in zip(BANDS, table):
                for vctrl, frequency in zip(volts, frequencies):
                    out.write(f"{corner},{'' if temp is None else f'{temp:g}'},{band},{vctrl:.4f},{frequency / 1e6:.2f}\n")

    figure, axes = plt.subplots(1, len(cases), figsize=(max(5.0, 2.2 * len(cases) + 1), 3.4), sharey=True, squeeze=False)
    for axis, (corner, temp), (volts, table) in zip(axes[0], cases, results):
        for band, frequencies in zip(BANDS, table):
            axis.plot(volts, frequencies / 1e6, "o-", markersize=3, label=f"band {band}")
        axis.axhspan(500, 960, color="0.92")
        axis.set_title(corner if temp is None else f"{corner}, {temp:g} C", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency at clk_out (MHz)", fontsize=8)
    axes[0][-1].legend(fontsize=6)
    figure.suptitle(f"Ring tuning under its real load, schematic, {args.title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (vco.loop.BenchError, vco.measure.MeasureError) as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
