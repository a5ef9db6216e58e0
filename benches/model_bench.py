#!/usr/bin/env python3
"""Bench model: the blocks measured at the corner, then the model's loop, noise, spectra and sequences.

Under signoff the corner, models and leaf netlists come from $SIGNOFF_*; by hand, `--corner NAME` builds them here.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import blocks, noise, spectra  # noqa: E402
from model.linear import loop_at  # noqa: E402

OUTPUTS = (500e6, 730e6, 960e6)


def report(name, value, digits=4):
    if not math.isfinite(value):
        raise blocks.BlockError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.{digits}g}", flush=True)


def plot_phase_noise(params, f_out, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, densities, info = noise.budget(params, f_out)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source, density in densities.items():
        axes.semilogx(f, 10 * np.log10(density / 2), label=source.replace("_", " "))
    axes.semilogx(f, 10 * np.log10(sum(densities.values()) / 2), "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"{f_out / 1e6:.0f} MHz at {params.corner}, band {info['band']}, icp {info['icp']}: {run}\n"
                   "model, estimate from simulated sensitivities and device noise", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def loop_figures(params, f_out):
    """The loop at an output: its band, pump code, bandwidth (MHz) and phase margin, printed and given back."""
    tag = f"{f_out / 1e6:.0f}"
    loop, band, code = loop_at(params, f_out)
    bandwidth, margin = loop.bandwidth() / 1e6, loop.phase_margin()
    print(f"band_{tag} = {band}\nicp_{tag} = {code}")
    report(f"bw_mhz_{tag}", bandwidth)
    report(f"pm_deg_{tag}", margin)
    return loop, bandwidth, margin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--no-sequences", action="store_true", help="leave out relock and frequency step")
    parser.add_argument("--loop-only", action="store_true",
                        help="measure only the ring, pump, filter and ladder, and give bandwidth and phase margin")
    args = parser.parse_args()

    if args.loop_only:
        params, bench = blocks.measure_loop(args.corner, args.dir, progress=lambda text: print(text, file=sys.stderr))
        params.save(bench.folder / "params.json")
        report("block_cpu_s", bench.cpu_s, 3)
        bandwidths, margins = [], []
        for f_out in OUTPUTS:
            tag = f"{f_out / 1e6:.0f}"
            loop, bandwidth, margin = loop_figures(params, f_out)
            bandwidths.append(bandwidth)
            margins.append(margin)
            report(f"kvco_mhz_v_{tag}", loop.kvco / 1e6)
            report(f"icp_ua_{tag}", loop.icp * 1e6)
        report("bw_mhz", min(bandwidths))
        report("bw_mhz", max(bandwidths))
        report("pm_deg", min(margins))
        report("cpu_s", measure.cpu_seconds(), 4)
        return

    # BLOCKS AT THE CORNER
    params, bench = blocks.measure(args.corner, args.dir, progress=lambda text: print(text, file=sys.stderr))
    params.save(bench.folder / "params.json")
    report("block_cpu_s", bench.cpu_s, 3)

    # LOOP AND JITTER AT EACH OUTPUT
    bandwidths, margins, jitters, rings = [], [], [], []
    for f_out in OUTPUTS:
        tag = f"{f_out / 1e6:.0f}"
        _, bandwidth, margin = loop_figures(params, f_out)
        parts, info = noise.jitter_by_source(params, f_out)
        bandwidths.append(bandwidth)
        margins.append(margin)
        jitters.append(parts["total"] * 1e12)
        # the stages' own noise and the control path's, which moves them together
        rings.append(math.hypot(parts["ring"], parts["ring_control"]) * 1e12)
        report(f"jitter_ps_{tag}", jitters[-1])
        for source, value in parts.items():
            if source != "total":
                report(f"jitter_{source}_ps_{tag}", value * 1e12, 3)
    report("cancel_gain_error_pct", 100 * info["beta"], 3)
    for item in params.control_noise:
        report(f"control_vctrl_nv_1mhz_b{item.band}", math.sqrt(np.interp(1e6, item.f, item.vctrl_psd)) * 1e9, 4)
        report(f"control_hz_1mhz_b{item.band}", math.sqrt(np.interp(1e6, item.f, item.freq_psd)), 4)
    run = "signoff sim model" if os.environ.get("SIGNOFF_DIR") else f"benches/model_bench.py --corner {args.corner}"
    for f_out in (500e6, 960e6):
        plot_phase_noise(params, f_out, bench.folder / f"phase_noise_{f_out / 1e6:.0f}_{params.corner}.png", run)

    # the bandwidth row has both limits, so the lowest and the highest are both judged
    report("bw_mhz", min(bandwidths))
    report("bw_mhz", max(bandwidths))
    report("pm_deg", min(margins))
    report("jitter_ps", max(jitters))
    report("ring_jitter_ps", max(rings))

    report("loop_cpu_s", measure.cpu_seconds() - bench.cpu_s, 3)

    # SPECTRA AGAINST THE CLOSED FORMS
    started = measure.cpu_seconds()
    for name, spectrum in (("mismatch", spectra.mismatch_spectra), ("requant", spectra.requant_spectra)):
        error, where, spread = spectra.ensemble_error_db(*spectrum(params))
        report(f"{name}_psd_error_db", abs(error), 3)
        report(f"{name}_psd_error_at_mhz", where / 1e6, 3)
        report(f"{name}_psd_spread_db", spread, 3)
    report("frac_spur_dbc", spectra.frac_spur(params), 4)
    report("spectra_cpu_s", measure.cpu_seconds() - started, 3)

    # SEQUENCES IN THE RTL
    if not args.no_sequences:
        started = measure.cpu_seconds()
        import sequences
        try:
            figures = sequences.run_sequences(params, bench.folder / "sequences")
        except sequences.SequenceError as error:
            raise blocks.BlockError(f"sequences: {error}") from None
        for name, value in figures.items():
            # a sequence that never settles gives no time, and says so
            print(f"{name} = {value:.4g}" if math.isfinite(value) else f"{name}_never = 1", flush=True)
        report("sequences_cpu_s", measure.cpu_seconds() - started, 3)

    report("cpu_s", measure.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
