#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

DESCRIPTION = ("The charge comparator on the filter's vcp in sample cycles at M_DAC = 4: its decision time after the "
               "strobe falls against the window until the logic reads residue at the second divider edge after the "
               "strobe, and whether residue holds from the decision to that edge.")

# CASES
# A ratio of 9 near 500 MHz is the tightest window in lock. The top band runs at the ring's top frequency, measured
# as the divider bench measures it, with 17, the least ratio that the modulator issues at the top of the range
# (19.2 less 2).
M_DAC = 4
LOW_FREQUENCY = 500e6
LOW_RATIO = 9
TOP_RATIO = 17
# A divider edge that comes late by s periods starts the pump at the reference edge, s periods early. In lock |s|
# stays within the requantizer's 36 LSB of 1/32 period.
PUMP_LEAD = 36 / 32

# SAMPLE CYCLES
# Marks every third divider edge, the closest the logic allows, so the next az follows the read at once. The known
# charge alternates in sign, so residue changes at every decision. The first sample only sets residue.
SAMPLES = 4
SPACING = 3
SIGNAL = 2e-3  # nominal step on C2
LEAD = 1  # divider cycles before the first mark
STEP_VOLTS_PER_VOLT = 0.21517 / 1e-3  # source step through 10.6 fF for 1 V on vcp

# KIT EDGES AND READS
EDGE = 30e-12
READ_BEFORE = 20e-12  # the logic's read, before the divider edge
SETTLE = 0.5e-9  # after the decision crossing, residue must be within HOLD_LIMIT of its rail
HOLD_LIMIT = 0.1  # of the supply
MAX_STEP = 20e-12


# TIMING

def window(ratio, period, m_dac=M_DAC):
    """Time from the strobe's fall to the second divider edge after it, at one ratio."""
    return (2 * ratio - m_dac - 2) * period


def next_pulse(ratio, period, m_dac=M_DAC, lead=PUMP_LEAD):
    """Time from the strobe's fall to the earliest pump pulse of the next divider edge."""
    return (ratio - m_dac - 2 - lead) * period


def schedule(ratio, period, samples=SAMPLES, m_dac=M_DAC):
    """Divider edges and, for each sample cycle, its mark E and the edges of its controls."""
    cycles = LEAD + SPACING * samples + 1
    edges = 5e-9 + np.arange(cycles + 1) * ratio * period
    marks = [LEAD + SPACING * index for index in range(samples)]
    cycle = ratio * period
    sample = []
    for mark in marks:
        start = edges[mark]
        sample.append({
            "mark": mark,
            "az": (start + (m_dac + 1) * period, start + (m_dac + 3) * period),
            "iso": (start + (m_dac + 2) * period, start + cycle + (m_dac + 2) * period),
            "strobe": (start + cycle + (m_dac + 1) * period, start + cycle + (m_dac + 2) * period),
            "charge": (start + cycle + period, edges[mark + 2] + period),
            "read": edges[mark + 3] - READ_BEFORE,
        })
    return edges, sample


def signs(samples=SAMPLES):
    return [1 if index % 2 else -1 for index in range(samples)]


def bump_polarity(cycles, samples=SAMPLES):
    """Direction of the pump-sized bump at each divider edge. The compared edge E+1 and the edge E+2 before the read
    push against the sample's charge, and the other edges alternate."""
    polarity = [1 if index % 2 else -1 for index in range(cycles)]
    for index, sign in enumerate(signs(samples)):
        mark = LEAD + SPACING * index
        for edge in (mark + 1, mark + 2):
            if edge < cycles:
                polarity[edge] = -sign
    return polarity


def pulses_pwl(intervals, high, low=0.0, edge=EDGE):
    """PWL text of a source at low with a step to high for each (start, stop)."""
    points = [(0.0, low)]
    for start, stop in intervals:
        points += [(start, low), (start + edge, high), (stop, high), (stop + edge, low)]
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


# DECK

def deck(setup, ratio, period, name):
    edges, sample = schedule(ratio, period)
    vdd = setup.vdd
    # a pump pulse from PUMP_LEAD before the edge and the DAC pulse after it, which the pump outlasts
    early, late = PUMP_LEAD * period, M_DAC * period + 0.3e-9
    polarity = bump_polarity(len(edges) - 1)
    up = [(edge - early, edge + late) for edge, sign in zip(edges, polarity) if sign > 0]
    down = [(edge - early, edge + late) for edge, sign in zip(edges, polarity) if sign < 0]
    charge = [(cycle["charge"], sign * SIGNAL * STEP_VOLTS_PER_VOLT) for cycle, sign in zip(sample, signs())]
    step_points = [(0.0, 0.0)]
    for (start, stop), level in charge:
        step_points += [(start, 0.0), (start + EDGE, level), (stop, level), (stop + EDGE, 0.0)]
    step_text = " ".join(f"{moment:.6g} {level:.6g}" for moment, level in step_points)
    stop = edges[-1]
    step = min(period / 50, MAX_STEP)
    return f"""
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
vdd vdd 0 {{vdd}}
vss vss 0 0
* the comparator's supply and bias current each pass through a 0 V source
vcmp vdd vddc 0
vib ib_cmp ib_c 0

* BIAS NEIGHBOUR
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xpref iref_cp iref_cp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=16
xnamp ib_amp ib_amp vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
xnvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4

* CONTROLS FROM KIT BUFFERS
vaz azsrc vss pwl({pulses_pwl([cycle["az"] for cycle in sample], vdd)})
viso isosrc vss pwl({pulses_pwl([cycle["iso"] for cycle in sample], vdd)})
vstb stbsrc vss pwl({pulses_pwl([cycle["strobe"] for cycle in sample], vdd)})
vlow lowsrc vss 0
xbaz az azsrc vdd vss sg13g2_buf_1
xbiso iso isosrc vdd vss sg13g2_buf_4
xbstb strobe stbsrc vdd vss sg13g2_buf_1
xbpre pre lowsrc vdd vss sg13g2_buf_1
xbtap tap lowsrc vdd vss sg13g2_buf_1

* FILTER AND COMPARATOR
* vcp carries the pump's output (50 fF) and vctrl the VCO input (50 fF)
cpump vcp vss 50f
cvco vctrl vss 50f
xlf vcp vctrl pre iso vdd vdd tap tap tap tap tap tap tap tap vdd vss loopfilter
xdut vcp az strobe residue ib_c vddc vddc vss chargesense
* the logic's input cell on residue
xresiduein residue_in residue vdd vss sg13g2_buf_1
vwin win vss {{vdd / 2}}
ranc win vcp 1g
* The holder's switch leaks into the R1-C1 node at 125 C, which alone would set the filter's operating point
* through 1 GOhm, so the filter starts at mid-window as in lock.
.ic v(vcp)={vdd / 2:.5f} v(xlf.n1)={vdd / 2:.5f} v(vctrl)={vdd / 2:.5f}

* PUMP AND DAC PULSES AROUND EVERY DIVIDER EDGE
* A kit buffer drives 37.5 fF onto vcp, about 20 mV on C2, against the sample's charge at the compared edge and at
* the edge before the read, from the earliest start of the pump. Each returns the charge it gave.
vbmpa bmpasrc vss pwl({pulses_pwl(up, vdd)})
vbmpb bmpbsrc vss pwl({pulses_pwl(down, 0.0, vdd)})
xbbmpa bmpa bmpasrc vdd vss sg13g2_buf_1
xbbmpb bmpb bmpbsrc vdd vss sg13g2_buf_1
xcbmpa vcp bmpa cap_cmim w=5u l=5u m=1
xcbmpb vcp bmpb cap_cmim w=5u l=5u m=1

* KNOWN CHARGE
* from one period after the compared edge until one period after the next edge, through 1 kOhm and 10.6 fF
vstep stepsrc vss pwl({step_text})
rstep stepsrc stepr 1k
xcstep vcp stepr cap_cmim w=2.6u l=2.6u m=1

.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
run
wrdata {name}.dat v(strobe) v(residue) v(vcp) v(az) i(vcmp) i(vib)
.endc
"""


COLUMNS = ["strobe", "residue", "vcp", "az", "supply", "bias"]


# MEASUREMENT

def sample_figures(data, sample, expected, vdd):
    """Per sample: the signal on vcp, the decision time after the strobe falls (None where residue did not change),
    whether residue read at E+3 follows the charge, and the largest departure of residue from its rail between the
    decision and the read, in parts of the supply."""
    missing = [name for name in ["time", "strobe", "residue", "vcp"] if name not in data]
    if missing:
        raise measure.MeasureError(f"the run lacks {', '.join(missing)}")
    if len(expected) != len(sample):
        raise measure.MeasureError(f"{len(expected)} signs for {len(sample)} sample cycles")
    time, residue = data["time"], data["residue"]
    level = vdd / 2
    if time[-1] < sample[-1]["read"]:
        raise measure.MeasureError("the run ends before the last read")
    falls = measure.crossings(time, data["strobe"], level, rising=False)
    changes = np.sort(np.concatenate([measure.crossings(time, residue, level),
                                      measure.crossings(time, residue, level, rising=False)]))
    figures = []
    for index, (cycle, sign) in enumerate(zip(sample, expected)):
        rise, nominal_fall = cycle["strobe"]
        near = falls[(falls > rise) & (falls < cycle["read"])]
        if len(near) != 1:
            raise measure.MeasureError(f"sample {index}: {len(near)} strobe falls, expected one")
        fall = near[0]
        # C2 alone holds the charge until iso falls with the strobe
        signal = np.interp(fall - 20e-12, time, data["vcp"]) - np.interp(cycle["az"][1] + 0.1e-9, time, data["vcp"])
        inside = changes[(changes > rise) & (changes <= cycle["read"])]
        read = np.interp(cycle["read"], time, residue) > level
        right = bool(read) == (sign > 0)
        decision = float(inside[0] - fall) if len(inside) and right else None
        start = (inside[-1] if len(inside) else rise) + SETTLE
        span = (time >= start) & (time <= cycle["read"])
        rail = vdd if read else 0.0
        departure = float(np.max(np.abs(residue[span] - rail)) / vdd) if np.any(span) else 1.0
        figures.append({"signal": float(signal), "decision": decision, "right": right,
                        "changes": len(inside), "departure": departure})
    return figures


def case_figures(figures, first=1):
    """Decision time (the latest), wrong decisions and hold errors of one case. The first samples, which only set
    residue, count for the decision's sign and hold but not for its time."""
    timed = [figure["decision"] for figure in figures[first:]]
    wrong = sum(not figure["right"] for figure in figures)
    hold = sum(figure["changes"] > 1 or figure["departure"] > HOLD_LIMIT for figure in figures)
    if any(value is None for value in timed):
        return None, wrong, hold
    return max(timed), wrong, hold


def margin(cases):
    """The latest decision, the shortest window and the margin between them over the cases, each given as
    (decision, window) in seconds."""
    if not cases:
        raise measure.MeasureError("no case to judge")
    if any(decision is None for decision, _ in cases):
        raise measure.MeasureError("a case has no decision time")
    decision = max(decision for decision, _ in cases)
    shortest = min(window for _, window in cases)
    return decision, shortest, shortest - decision


def idle_power(data, sample, vdd):
    """Supply and bias power of the comparator between the last two samples, from the read to the next az. Both
    currents flow into the comparator through 0 V sources, so they read positive."""
    time = data["time"]
    start, stop = sample[-2]["read"], sample[-1]["az"][0]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the run holds no idle span between two samples")
    grid = np.linspace(start, stop, 4001)
    return tuple(vdd * float(np.mean(np.interp(grid, time, data[name]))) for name in ("supply", "bias"))


def run_case(setup, name, ratio, period):
    loop.run_spice(setup, name, deck(setup, ratio, period, name))
    data = loop.read_table(setup, name, COLUMNS)
    _, sample = schedule(ratio, period)
    return data, sample


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--top-mhz", type=float, help="the ring's top frequency by hand, in place of its run")
    args = parser.parse_args()
    args.temp = None
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build/chargesense" / args.corner)
    setup = vco.Setup(args)
    started = measure.cpu_seconds()

    top = args.top_mhz * 1e6 if args.top_mhz else divider.top_frequency(setup)
    print(f"ring_top_mhz = {top / 1e6:.5g}")
    cases = {"low": (LOW_RATIO, 1 / LOW_FREQUENCY), "top": (TOP_RATIO, 1 / top)}
    judged, exposed, wrong_all, hold_all = [], [], 0, 0
    for name, (ratio, period) in cases.items():
        data, sample = run_case(setup, name, ratio, period)
        figures = sample_figures(data, sample, signs(), setup.vdd)
        for index, figure in enumerate(figures):
            timing = f"{figure['decision'] * 1e9:.4g} ns" if figure["decision"] is not None else "none"
            print(f"{name}_sample{index}: signal {figure['signal'] * 1e3:.4g} mV, decision {timing}, "
                  f"{'right' if figure['right'] else 'wrong'}, {figure['changes']} changes, "
                  f"{figure['departure'] * 100:.3g} % off its rail")
        decision, wrong, hold = case_figures(figures)
        span, pulse = window(ratio, period), next_pulse(ratio, period)
        print(f"{name}_window_ns = {span * 1e9:.4g}\n{name}_next_pulse_ns = {pulse * 1e9:.4g}")
        if decision is not None:
            print(f"{name}_decision_ns = {decision * 1e9:.4g}")
        print(f"{name}_decisions_wrong = {wrong}\n{name}_hold_errors = {hold}")
        judged.append((decision, span))
        exposed.append((decision, pulse))
        if name == "low":
            supply, bias = idle_power(data, sample, setup.vdd)
            print(f"supply_uw_idle = {supply * 1e6:.4g}\nib_cmp_uw = {bias * 1e6:.4g}")
            print(f"power_uw_idle = {(supply + bias) * 1e6:.4g}")
        wrong_all += wrong
        hold_all += hold

    print(f"decisions_wrong = {wrong_all}\nhold_errors = {hold_all}")
    decision, shortest, spare = margin(judged)
    print(f"decision_ns = {decision * 1e9:.4g}\nwindow_ns = {shortest * 1e9:.4g}\nmargin_ns = {spare * 1e9:.4g}")
    # the input stays on vcp until the decision, so the next edge's pulses must come after it
    _, soonest, ahead = margin(exposed)
    print(f"next_pulse_ns = {soonest * 1e9:.4g}\npulse_margin_ns = {ahead * 1e9:.4g}")
    print(f"cpu_s = {measure.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"chargesense bench failed: {error}", file=sys.stderr)
        sys.exit(1)
