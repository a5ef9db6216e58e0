#!/usr/bin/env python3
"""Known-answer sweep of the sign-LMS: the bit-exact logic copy around the sampled loop model.

Every case starts from trims of 32 and runs a fixed number of reference cycles. It is judged on the mean trim over
the second half, which must lie within one step of the exact code by a margin of two standard errors of that mean.
"""

import argparse
import math
import multiprocessing
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.lms import DividerLogic  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import CornerParams  # noqa: E402

UNITY_CODE = 32
RESET_EDGES = 3
CYCLES = 700_000
SPAN = 1.0            # the mean must stay this many steps from the exact code, less its margin
MARGIN = 2.0          # standard errors of the mean taken off the span
RUN_TIME_CONSTANTS = 10
BATCHES = 8


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    ratio: float
    m_dac: int
    gain: float

    @property
    def name(self):
        return f"n{self.ratio:.2f}_m{self.m_dac}_g{self.gain:.2f}"

    def divide(self):
        """Integer part and signed 16-bit fraction, as the DIVIDE register takes them."""
        n_int = math.floor(self.ratio + 0.5)
        return n_int, round((self.ratio - n_int) * 65536)


def cases():
    ends = [10.01, 10.26, 10.49, 10.51, 18.26, 18.49, 18.51, 19.01, 19.2]
    exact = [Case(ratio, m_dac, 1.0) for ratio in ends for m_dac in (2, 4)]
    gains = [Case(ratio, m_dac, gain) for ratio, m_dac in ((19.2, 2), (10.26, 4)) for gain in (0.85, 0.95, 1.05, 1.15)]
    return exact + gains


def exact_code(gain, step=0.008):
    """The trim that makes the trimmed gain one."""
    return UNITY_CODE + (1 / gain - 1) / step


# CLOSED LOOP

def closed_loop(case, cycles, params=None, step_shift=4):
    """Trims in use at every reference edge of a run from lock, with the loop model's residue at every sample."""
    params = params or CornerParams.plan()
    params.dac_gain_up = params.dac_gain_dn = case.gain
    params.m_dac = case.m_dac
    n_int, fraction = case.divide()
    ratio = n_int + fraction / 65536
    target = ratio * params.f_ref
    band = params.best_band(target)
    loop = Loop(params, band, 32, UNITY_CODE, UNITY_CODE, params.vctrl_for(band, target), case.m_dac, p=n_int,
                code=0, sample=False, marks_given=True)
    loop.nominal_ratio = ratio
    logic = DividerLogic(n_int, fraction, step_shift=step_shift)
    for _ in range(RESET_EDGES):
        logic.clock(reset=True)

    period = 1 / params.f_ref
    loop.threshold = n_int
    loop.phase = loop.threshold - loop.frequency()[0] * period
    trims = np.empty((cycles, 2), dtype=np.int16)
    for index in range(cycles):
        reference = period * (index + 1)
        while loop.t < reference:
            if not loop.advance(reference, stop_at_divider=True):
                break
            loop.p, loop.code, loop.sample = logic.clock(loop.residue)
            loop.trim_up, loop.trim_dn = logic.trim.trim_up, logic.trim.trim_dn
        trims[index] = loop.trim_up, loop.trim_dn
        loop.reference_edge()
    return trims


# FIGURES

def time_constant(trace):
    """Time constant of a trim trace in cycles: the longer of the lag at which its autocorrelation first falls
    below 1/e and its integrated autocorrelation time (the sum up to the first zero), which a slow tail lengthens.
    inf if the autocorrelation never falls below 1/e within the trace."""
    values = np.asarray(trace, dtype=float)
    if values.ndim != 1 or len(values) < 16 or not np.all(np.isfinite(values)):
        raise SweepError("a time constant needs a finite trace of at least 16 cycles")
    values = values - values.mean()
    if not np.any(values):
        return 0.0
    size = 1 << (2 * len(values) - 1).bit_length()
    spectrum = np.fft.rfft(values, size)
    correlation = np.fft.irfft(spectrum * np.conj(spectrum), size)[:len(values)]
    correlation /= correlation[0]
    below = np.nonzero(correlation < math.exp(-1))[0]
    if not len(below):
        return math.inf
    zero = np.nonzero(correlation <= 0)[0]
    integrated = correlation[:zero[0]].sum() - 0.5 if len(zero) else math.inf
    return float(max(below[0], integrated))


def settle_figures(trace, exact, step=0.008, gain=1.0):
    """Mean, spread and time constant of the second half of a trim trace, the standard error of that mean, the
    gain error left at the mean trim in percent, and the verdict: within when the mean lies inside the span by the
    margin, passed when it does so in a run of at least ten time constants."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 1 or len(trace) < 32:
        raise SweepError("a settling judgement needs a trace of at least 32 cycles")
    half = trace[len(trace) // 2:]
    mean, spread = float(half.mean()), float(half.std())
    tau = time_constant(half)
    # batch means: the slow part of the wander, which a single time constant understates, shows in their spread
    batches = np.array([part.mean() for part in np.array_split(half, BATCHES)])
    standard_error = float(batches.std(ddof=1) / math.sqrt(BATCHES))
    long_enough = len(trace) >= RUN_TIME_CONSTANTS * tau
    offset = mean - exact
    within = abs(offset) + MARGIN * standard_error <= SPAN
    gain_error = (gain * (1 + step * (mean - UNITY_CODE)) - 1) * 100
    return {"mean": mean, "spread": spread, "tau": tau, "standard_error": standard_error, "offset": offset,
            "gain_error_pct": gain_error, "long_enough": long_enough, "within": within,
            "passed": within and long_enough}


def judge(case, trims):
    exact = exact_code(case.gain)
    return {polarity: settle_figures(trims[:, column], exact, gain=case.gain)
            for column, polarity in enumerate(("up", "dn"))}


def run_case(arguments):
    case, cycles, folder = arguments
    started = time.process_time()
    trims = closed_loop(case, cycles)
    if folder:
        np.save(Path(folder) / f"{case.name}.npy", trims)
    return case, judge(case, trims), time.process_time() - started


def stored_case(arguments):
    case, _, folder = arguments
    path = Path(folder) / f"{case.name}.npy"
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    return case, judge(case, np.load(path)), 0.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles a case")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--traces", help="folder that keeps each case's trims")
    parser.add_argument("--judge", action="store_true", help="judge the trims kept in --traces, without running")
    parser.add_argument("--only", nargs="*", help="case names to run")
    args = parser.parse_args()
    selected = [case for case in cases() if not args.only or case.name in args.only]
    if not selected or (args.judge and not args.traces):
        print("lms sweep failed: no case selected, or --judge without --traces", file=sys.stderr)
        sys.exit(1)
    if args.traces:
        Path(args.traces).mkdir(parents=True, exist_ok=True)

    print(f"{args.cycles} reference cycles a case, trims from 32, step shift 4")
    print("| case | trim | mean | exact | spread | standard error | time constant (cycles) | gain error % | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    misses, cpu = [], 0.0
    work = [(case, args.cycles, args.traces) for case in selected]
    try:
        with multiprocessing.Pool(args.jobs) as pool:
            for case, figures, seconds in pool.imap(stored_case if args.judge else run_case, work):
                cpu += seconds
                for polarity, item in figures.items():
                    verdict = "pass" if item["passed"] else ("miss" if item["long_enough"] else "miss, run too short")
                    if not item["passed"]:
                        misses.append(f"{case.name}_{polarity}")
                    print(f"| {case.name} | {polarity} | {item['mean']:.2f} | {exact_code(case.gain):.2f} | "
                          f"{item['spread']:.2f} | {item['standard_error']:.2f} | {item['tau']:.0f} | "
                          f"{item['gain_error_pct']:+.2f} | {verdict} |", flush=True)
    except SweepError as error:
        print(f"lms sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cases = {len(selected)}")
    print(f"misses = {len(misses)}")
    for name in misses:
        print(f"missed: {name}")
    print(f"cpu_s = {cpu:.0f}")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
