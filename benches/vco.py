#!/usr/bin/env python3
"""Ring range, band overlap and tuning gain at one corner and temperature, with the ring under its real load.

Under signoff the corner, models and leaf netlists come from $SIGNOFF_*; by hand, `--corner NAME --temp T` builds them here.
"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

BANDS = 64
WINDOW = 0.225  # control window VDD/2 -+ 0.225 V
POINTS = 3

# Bands measured: both ends, both sides of the carries into bits 4 and 5, and the fast end, where a binary bank's
# steps are largest. The others are interpolated in 1/f, which the bank makes nearly linear in the code.
MEASURED = [0, 1, 31, 32, 47, 48, 61, 62, 63]

# Band stepping. A band switch moves the frequency by up to 6 % in its first period, and a window that opens three
# periods after it reads the band as closely as one long after. The loads repeat every three periods, so each band
# waits SETTLE_PERIODS of its own periods after the switch edge and its frequency is taken over whole multiples of
# PATTERN periods. The ring is enabled at ENABLE. The first band of each run is measured from START (band 47) or
# START_SLOW (band 0), when its start-up has settled to 0.02 % at every corner: on wake the ring's vctrl dips by
# about 10 mV and comes back through R3, which takes the ring to 0.02 % 29 to 46 ns after en.
ENABLE = 1e-9
START = 50e-9
START_SLOW = 50e-9
SWITCH = 0.3e-9  # band edge through the kit buffer into the bank
SETTLE_PERIODS = 3
PATTERN = 3
EDGE = 50e-12

# Before any frequency is known, a band's period is bounded by that of a ring slower than any corner's.
T_TOP = 1 / 650e6  # period of band 63 at its slowest
BANK_STEP = 0.034  # period added by one band code, relative to band 63

# The slow and the fast bands run as separate transients, each stepped for its own fastest band. At the lowest
# control voltage the fast bands' periods are extrapolated from the slow ones, linearly in the code, which
# undershoots them by about 10 %, so they get MARGIN more. Each later control voltage takes its periods from the
# one below, since the frequency rises with vctrl, and its fastest band from TUNING above it.
SPLIT = 40  # first code of the fast transient
SLOW_CEILING = 0.8e9  # band 32 at the lowest control voltage, fastest corner
F_CEILING = 2.4e9
MARGIN = 1.3
TUNING = 1.2
STEPS = 50  # steps per period of the fastest band in a transient
ATTEMPTS = 3

# loads of the ring as in the core: output buffer into the pad, the divider and counter cells on vco_out
CLOCK_PAD = "200f"
VCTRL_R = "17k"  # R3 of the filter
VCTRL_C = "0.55p"  # C3 of the filter

# speed check: divider, counter and output buffer on a clock above the top band; the pump's upper compliance
# (VDD - 0.3 V) adds about 2 % to the top band, and acquisition overshoot 10 %
SPEED_MARGIN = 1.12
RATIO = 11
CHECK_START = 2e-9
# A divider too slow for its clock miscounts from its first periods on, so a short run decides it. The run
# holds three divider periods at tt and -40 C and four at ff_cold, and fewer than two divider edges fail the bench.
CHECK_STOP = 28e-9
COUNT_WINDOW = (8e-9, 24e-9)

# wake: the ring stopped from the operating point, en through a kit buffer at WAKE_ENABLE, and the ring's
# frequency over each PATTERN periods against its mean over the last third of the run
WAKE_BANDS = (0, 63)
WAKE_ENABLE = 10e-9
WAKE_STOP = {0: 110e-9, 63: 110e-9}
WAKE_TOLERANCES = (1e-3, 2e-4)
STANDBY_WINDOW = (2e-9, 9.5e-9)


class Setup(loop.Setup):
    """loop's set-up, with the temperature of the run given by hand as well, and without the core."""

    def __init__(self, args):
        super().__init__(args)
        self.levels = [level for level in self.levels if level.stem in ("divider", "vcocount")]
        if not os.environ.get("SIGNOFF_DIR"):
            corner = dict(loop.corner_from_limits(args.corner))
            if args.temp is not None:
                corner["temp"] = args.temp
            if getattr(args, "vdd", None) is not None:
                corner["vdd"] = self.vdd = args.vdd
            if getattr(args, "passives", None):
                corner.update(res=args.passives, cap=args.passives, hbt=args.passives)
            self.header.write_text(loop.own_header(corner))


# MEASUREMENTS

def slowest_periods(codes):
    return [T_TOP * (1 + BANK_STEP * (BANDS - 1 - code)) for code in codes]


def schedule(codes, periods, start=START):
    """Switch moment of each band of a stepped sweep and the window (from, to) in which its frequency is taken.

    periods bounds each band's period from above. The window opens SETTLE_PERIODS after the switch edge and holds
    PATTERN + 1 periods, so that it spans PATTERN periods from whichever phase the ring has. The first band runs
    from the ring's start-up on, has no switch moment, and its window opens at start.
    """
    moments, windows = [], []
    for index, period in enumerate(periods):
        settled = start + SWITCH + SETTLE_PERIODS * period if index else start
        moments.append(start if index else None)
        windows.append((settled, settled + (PATTERN + 1) * period))
        start = windows[-1][1]
    return moments, windows


def band_frequencies(time, value, level, windows, moments):
    """Frequency in each window over the most whole multiples of PATTERN periods between its last rising crossings.

    Each band must have run SETTLE_PERIODS of its own periods from its switch moment to the start of its window.
    A band without a switch moment is the first of its run, settled by the start-up.
    """
    edges = measure.crossings(time, value, level)
    if len(moments) != len(windows):
        raise measure.MeasureError("a switch moment is needed for each window")
    frequencies = []
    for moment, (start, stop) in zip(moments, windows):
        inside = edges[(edges >= start) & (edges <= stop)]
        cycles = (len(inside) - 1) // PATTERN * PATTERN
        if cycles < PATTERN:
            raise measure.MeasureError(f"{len(inside)} rising edges between {start * 1e9:.4g} and {stop * 1e9:.4g} ns, "
                                       f"too few for {PATTERN} periods")
        used = inside[-cycles - 1:]
        period = (used[-1] - used[0]) / cycles
        if moment is not None and start - moment < SETTLE_PERIODS * period:
            raise measure.MeasureError(f"band switched at {moment * 1e9:.4g} ns is measured after "
                                       f"{(start - moment) / period:.3g} of its periods, fewer than {SETTLE_PERIODS}")
        frequencies.append(1 / period)
    return np.array(frequencies)


def overlap_pct(low, high, codes=None):
    """Smallest overlap of adjacent bands, in per cent.

    low and high hold each band's frequency at the bottom and at the top of the control window, band code order,
    band 0 the slowest. Bands b and b+1 overlap by high[b]/low[b+1] - 1: the span that both reach, as a fraction
    of the frequency where band b+1 begins. A gap between them gives a negative overlap. With codes, the lists
    hold only those bands, and only pairs of adjacent codes count.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape or len(low) < 2:
        raise measure.MeasureError("overlap needs two equal lists of at least two bands")
    adjacent = np.ones(len(low) - 1, bool) if codes is None else np.diff(np.asarray(codes)) == 1
    if len(adjacent) != len(low) - 1 or not adjacent.any():
        raise measure.MeasureError("overlap needs a code for each band and at least two adjacent codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0) and np.all(high > 0)):
        raise measure.MeasureError("overlap needs positive finite frequencies")
    return float(np.min((high[:-1] / low[1:] - 1)[adjacent]) * 100)


def kvco_spread_pct(points, table):
    """Largest deviation of the tuning gain over the window from its mean, in per cent, over all bands.

    table[band][k] is the frequency at control voltage points[k]. The gain of each interval is set against the
    band's mean gain over the whole window, (f_last - f_first) / (v_last - v_first).
    """
    points, table = np.asarray(points, float), np.atleast_2d(np.asarray(table, float))
    if points.ndim != 1 or len(points) < 3 or table.shape[1] != len(points):
        raise measure.MeasureError("Kvco spread needs three or more control voltages and a frequency at each")
    if np.any(np.diff(points) <= 0) or not np.all(np.isfinite(table)):
        raise measure.MeasureError("control voltages must rise and frequencies be finite")
    gains = np.diff(table, axis=1) / np.diff(points)
    mean = (table[:, -1] - table[:, 0]) / (points[-1] - points[0])
    if np.any(mean <= 0):
        raise measure.MeasureError("a band whose frequency does not rise with vctrl has no Kvco spread")
    return float(np.max(np.abs(gains / mean[:, None] - 1)) * 100)


def step_pct(middle, codes):
    """Largest frequency step between adjacent codes, in per cent of the slower band."""
    middle, adjacent = np.asarray(middle, float), np.diff(np.asarray(codes)) == 1
    if len(adjacent) != len(middle) - 1 or not adjacent.any():
        raise measure.MeasureError("a step needs a code for each band and at least two adjacent codes")
    return float(np.max(np.abs(middle[1:] / middle[:-1] - 1)[adjacent]) * 100)


def tuning_pct(low, high):
    """Smallest tuning of a band over the window, in per cent of its bottom frequency."""
    return float(np.min(np.asarray(high, float) / np.asarray(low, float) - 1) * 100)


# DECKS

def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise loop.BenchError(f"{path} has no .subckt {name}")


def instance(setup, name, subckt, nets):
    """An instance of a level above the leaves, its ports taken from its own netlist and named as the nets they meet."""
    path = next(level for level in setup.levels if level.stem == subckt)
    return f"{name} {' '.join(nets.get(port, port) for port in subckt_ports(path, subckt))} {subckt}"


def band_pwl(bit, codes, moments):
    """Source of one band bit for a sequence of codes, each from its moment on, through a kit buffer."""
    points = [(0.0, codes[0] >> bit & 1)]
    for code, moment in zip(codes[1:], moments[1:]):
        level = code >> bit & 1
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    text = " ".join(f"{moment:.6g} {{vdd*{level}}}" for moment, level in points)
    return f"vband{bit} braw{bit} vss pwl({text})\nxbandbuf{bit} band{bit} braw{bit} vdd vss sg13g2_buf_1"


LIGHT_LOAD = """* the divider's and counter's cells on vco_out, running, with their other inputs held, on the core's switched rail
* they are reset until the ring runs, so that no TSPC node floats at the operating point
vrst rstraw vss pwl(0 {vdd} 3n {vdd} 3.05n 0)
xrst rst rstraw vdd vss sg13g2_buf_2
xrail en vsw vdd vss railswitch
xload1 vco_out vss vss rst f1 f1_n e1 e1_n vsw vss div23_first
xload2 vco_out e1 rst s1 vsw vss tspc_dff
xload3 vco_out s1 rst s2 vsw vss tspc_dff
xload4 vco_out s2 rst s3 vsw vss tspc_dff
xload5 gclk vco_out vss vsw vss sg13g2_lgcp_1"""


def ring_deck(setup, vctrl, codes, moments, stop, top, save=("clk_out",)):
    """The ring with the bias, the output buffer into the pad and the divider's and counter's load, vctrl through R3
    and C3, stepped STEPS times a period at top, the fastest frequency expected."""
    step = 1 / (top * STEPS)
    return f"""
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0
vsrc vcsrc vss {vctrl:.6g}
rr3 vcsrc vctrl {VCTRL_R}
cc3 vctrl vss {VCTRL_C}
ven enraw vss pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
{chr(10).join(band_pwl(bit, codes, moments) for bit in range(6))}
* the pump's reference leg is replaced by the supply, which bias sinks from directly
xbias vdd vdd vdd ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en band0 band1 band2 band3 band4 band5 ib_vco vco_out vdd vss vco
xoutbuf vco_out en clk_out vdd vss outbuf
cpad clk_out vss {CLOCK_PAD}
{LIGHT_LOAD}
* C3 starts at its source's level, which a short pseudo-transient would not reach through R3
.ic v(vctrl)={vctrl:.6g}
.save {" ".join(f"v({node})" for node in save)}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
* Where Newton's steps fail (ss at -40 C) a pseudo-transient finds the operating point. It runs 5 us, because
* the bias's start-up takes longer than 20 ns, and a shorter one can end with the bias still dead.
optran 1 1 1 1n 5u 0
run
wrdata {{name}}.dat {" ".join(f"v({node})" for node in save)}
.endc
"""


def run_ring(setup, name, deck, columns):
    text = loop.run_spice(setup, name, deck.replace("{name}", name))
    del text
    return loop.read_table(setup, name, columns)


# SWEEPS

def window_points(vdd, count=POINTS):
    return np.linspace(vdd / 2 - WINDOW, vdd / 2 + WINDOW, count)


def measure_bands(setup, name, vctrl, codes, periods, top, start=START):
    """Frequency of each band of codes at one control voltage, from one transient that steps through them.

    periods and top bound the bands' periods and the fastest frequency. A band without its periods in its window
    is run again on the slowest ring's periods, and a band faster than top again with a finer step.
    """
    for attempt in range(ATTEMPTS):
        moments, windows = schedule(codes, periods, start)
        deck = ring_deck(setup, vctrl, codes, moments, windows[-1][1], top)
        data = run_ring(setup, f"{name}_{attempt}" if attempt else name, deck, ["clk_out"])
        try:
            frequencies = band_frequencies(data["time"], data["clk_out"], setup.vdd / 2, windows, moments)
        except measure.MeasureError:
            if attempt == ATTEMPTS - 1:
                raise
            periods = [max(bound, slow) for bound, slow in zip(periods, slowest_periods(codes))]
            continue
        if frequencies.max() <= top:
            return frequencies
        top = 1.05 * frequencies.max()
    raise loop.BenchError(f"{name}: no schedule gave every band its periods at {STEPS} steps each "
                          f"in {ATTEMPTS} transients")


def extrapolated_periods(codes, known, frequencies):
    """Periods of the bands of codes, linear against the code through those measured at the codes of known, with
    MARGIN, and the fastest frequency they imply; the slowest ring's periods and F_CEILING where the measured
    ones give no falling line."""
    if len(known) >= 2:
        slope, offset = np.polyfit(known, 1 / np.asarray(frequencies, float), 1)
        periods = slope * np.asarray(codes, float) + offset
        if slope < 0 and np.all(periods > 0):
            return list(MARGIN * periods), 1 / periods.min()
    return slowest_periods(codes), F_CEILING


def sweep_point(setup, index, vctrl, codes, below, jobs):
    """Frequencies of codes at one control voltage, from a slow and a fast transient.

    below holds the frequencies of codes at the control voltage below, or None at the first one.
    """
    slow = [code for code in codes if code < SPLIT]
    fast = [code for code in codes if code >= SPLIT]
    found = {}

    if below is None:
        if slow:
            found.update(zip(slow, measure_bands(setup, f"bands_{index}_slow", vctrl, slow, slowest_periods(slow),
                                                 SLOW_CEILING, START_SLOW)))
        if fast:
            periods, top = extrapolated_periods(fast, slow, [found[code] for code in slow])
            found.update(zip(fast, measure_bands(setup, f"bands_{index}_fast", vctrl, fast, periods, top)))
        return np.array([found[code] for code in codes])

    previous = dict(zip(codes, below))

    def one(group):
        name, start = ("slow", START_SLOW) if group[0] < SPLIT else ("fast", START)
        periods = [1 / previous[code] for code in group]
        top = TUNING * max(previous[code] for code in group)
        return dict(zip(group, measure_bands(setup, f"bands_{index}_{name}", vctrl, group, periods, top, start)))

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        for result in pool.map(one, [group for group in (slow, fast) if group]):
            found.update(result)
    return np.array([found[code] for code in codes])


def fill_bands(codes, frequencies):
    """All 64 bands from the measured ones, interpolated linearly in 1/f against the code."""
    codes = np.asarray(codes)
    if len(codes) < 2 or np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != BANDS - 1:
        raise measure.MeasureError("interpolation needs rising codes from band 0 to band 63")
    return 1 / np.interp(np.arange(BANDS), codes, 1 / np.asarray(frequencies, float))


def measured_sweep(setup, points, codes=MEASURED, jobs=1):
    """Frequency of each band of codes at each control voltage, as an array [len(codes), len(points)] in Hz.

    The control voltages run from the lowest up, each bounding the next, so only the two transients of one
    voltage run at once.
    """
    points, codes = np.asarray(points, float), list(codes)
    if np.any(np.diff(points) <= 0) or np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("control voltages and band codes must rise")
    columns, below = [], None
    for index, vctrl in enumerate(points):
        below = sweep_point(setup, index, vctrl, codes, below, jobs)
        columns.append(below)
    return np.array(columns).T


def band_sweep(setup, points, codes=MEASURED, jobs=1):
    """Frequency of every band at each control voltage, as an array [64, len(points)] in Hz.

    Two transients for each control voltage step through the slow and the fast bands of codes; bands not in codes
    are interpolated linearly in 1/f against the code.
    """
    measured = measured_sweep(setup, points, codes, jobs)
    return np.array([fill_bands(codes, column) for column in measured.T]).T


def speed_deck(setup, frequency):
    """Divider at its ratio, counter over its window and output buffer into the pad, all on one clock from a kit buffer."""
    ratio = {f"p{bit}": ("vdd" if RATIO >> bit & 1 else "vss") for bit in range(5)}
    period = 1 / frequency
    step = period / STEPS
    save = ["clk", "div", "clk_out", *(f"cnt{bit}" for bit in range(counter_bits(setup)))]
    return save, f"""
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0
vclock clkraw vss pulse(0 {{vdd}} {CHECK_START:.6g} {period / 5:.4g} {period / 5:.4g} {0.3 * period:.4g} {period:.6g})
xclock clk clkraw vdd vss sg13g2_buf_4
ven en vss {{vdd}}
xoutbuf clk en clk_out vdd vss outbuf
cpad clk_out vss {CLOCK_PAD}
* the divider is held until the clock runs, so that no TSPC node floats at the operating point
vrst rstraw vss pwl(0 {{vdd}} {CHECK_START:.6g} {{vdd}} {CHECK_START + EDGE:.6g} 0)
xrst rst rstraw vdd vss sg13g2_buf_2
{instance(setup, "xdivider", "divider", {**ratio, "mdac4": "vss", "sample": "vss", "vco_out": "clk"})}
vwin winraw vss pwl(0 0 {COUNT_WINDOW[0]:.6g} 0 {COUNT_WINDOW[0] + EDGE:.6g} {{vdd}} {COUNT_WINDOW[1]:.6g} {{vdd}} {COUNT_WINDOW[1] + EDGE:.6g} 0)
xwin win winraw vdd vss sg13g2_buf_1
vclr clrraw vss pwl(0 {{vdd}} {CHECK_START:.6g} {{vdd}} {CHECK_START + EDGE:.6g} 0)
xclr clr clrraw vdd vss sg13g2_buf_1
{instance(setup, "xcount", "vcocount", {"vco_out": "clk"})}
.save {" ".join(f"v({node})" for node in save)}
.tran {step:.4g} {CHECK_STOP:.6g} 0 {step:.4g}
.control
optran 1 1 1 10p 20n 0
run
wrdata {{name}}.dat {" ".join(f"v({node})" for node in save)}
.endc
"""


def speed_check(setup, fmax):
    """Divider, counter and output buffer on a clock SPEED_MARGIN above the top band: divider periods that miss the
    ratio, the counter's error and the output buffer's missed edges."""
    frequency = SPEED_MARGIN * fmax
    save, deck = speed_deck(setup, frequency)
    data = run_ring(setup, "speed", deck, save)
    level = setup.vdd / 2
    clock = measure.crossings(data["time"], data["clk"], level)
    divider = measure.crossings(data["time"], data["div"], level)
    divider = divider[divider > CHECK_START + 2 / frequency]
    counts = measure.period_counts(clock, divider)
    bits = [data[f"cnt{bit}"][-1] > level for bit in range(counter_bits(setup))]
    counted = sum(int(bit) << index for index, bit in enumerate(bits))
    # the counter's gate opens on a low clock, so an edge within a step of the window's ends may go either way
    expected = np.count_nonzero((clock > COUNT_WINDOW[0]) & (clock < COUNT_WINDOW[1]))
    buffered = measure.crossings(data["time"], data["clk_out"], level)
    return {"check_mhz": measure.mean_frequency(clock, CHECK_START, CHECK_STOP) / 1e6,
            "divider_errors": int(np.count_nonzero(counts != RATIO)), "divider_periods": len(counts),
            "counter_error": abs(counted - expected) if abs(counted - expected) > 1 else 0,
            "outbuf_missed": missed_edges(clock, buffered, CHECK_START + 1e-9, CHECK_STOP - 2e-9)}


def wake_deck(setup, band, vctrl, stop):
    """The ring on a supply of its own, stopped until en rises at WAKE_ENABLE, under the load of ring_deck."""
    step = 1 / ((SLOW_CEILING if band < SPLIT else F_CEILING) * STEPS)
    save = ["en", "vco_out"]
    return save, f"""
.option method=trap
vdd vdd 0 {{vdd}}
vring vddring 0 {{vdd}}
vss vss 0 0
vsrc vcsrc vss {vctrl:.6g}
rr3 vcsrc vctrl {VCTRL_R}
cc3 vctrl vss {VCTRL_C}
ven enraw vss pwl(0 0 {WAKE_ENABLE:.6g} 0 {WAKE_ENABLE + EDGE:.6g} {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
{chr(10).join(f"xbandbuf{bit} band{bit} {'vdd' if band >> bit & 1 else 'vss'} vdd vss sg13g2_buf_1" for bit in range(6))}
* the pump's reference leg is replaced by the supply, which bias sinks from directly
xbias vdd vdd vdd ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en band0 band1 band2 band3 band4 band5 ib_vco vco_out vddring vss vco
xoutbuf vco_out en clk_out vdd vss outbuf
cpad clk_out vss {CLOCK_PAD}
{LIGHT_LOAD}
.ic v(vctrl)={vctrl:.6g}
.save {" ".join(f"v({node})" for node in save)} i(vring)
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
optran 1 1 1 1n 5u 0
run
wrdata {{name}}.dat {" ".join(f"v({node})" for node in save)} i(vring)
.endc
"""


def wake_times(edges, enable, tolerances=WAKE_TOLERANCES):
    """Time from enable until the ring stays within each tolerance of its settled frequency, in seconds.

    The frequency is taken over each run of PATTERN periods from every rising edge, and the settled frequency over
    the whole multiples of PATTERN periods in the last third of the edges. A tolerance is met from the first edge
    after which every run of periods stays inside it; the last third must itself stay inside the tightest one.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges > enable]
    if len(edges) < 6 * PATTERN + 1 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{len(edges)} rising edges after enable, too few to find the ring's wake")
    last = edges[len(edges) - (len(edges) // 3) // PATTERN * PATTERN - 1:]
    settled = (len(last) - 1) / (last[-1] - last[0])
    runs = PATTERN / (edges[PATTERN:] - edges[:-PATTERN]) / settled - 1
    tail = runs[len(edges) - len(last):]
    if np.any(np.abs(tail) > min(tolerances)):
        raise measure.MeasureError(f"the ring still moves by {np.abs(tail).max() * 100:.3g} % in the last third "
                                   "of the run, so it has not settled")
    times = []
    for tolerance in tolerances:
        outside = np.nonzero(np.abs(runs) > tolerance)[0]
        first = outside[-1] + 1 if len(outside) else 0
        times.append(float(edges[first] - enable))
    return times, settled


def wake_check(setup, vctrl, jobs=1):
    """Wake time of each WAKE_BANDS at each tolerance, and the ring's own supply current while stopped."""
    def one(band):
        save, deck = wake_deck(setup, band, vctrl, WAKE_STOP[band])
        return run_ring(setup, f"wake_b{band}", deck, [*save, "supply"])

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        runs = list(pool.map(one, WAKE_BANDS))
    level = setup.vdd / 2
    results = {}
    for band, data in zip(WAKE_BANDS, runs):
        enable = measure.crossings(data["time"], data["en"], level)
        if len(enable) != 1:
            raise measure.MeasureError(f"en crosses {len(enable)} times in the wake run of band {band}")
        times, settled = wake_times(measure.crossings(data["time"], data["vco_out"], level), enable[0])
        current = measure.average_current(data["time"], data["supply"], *STANDBY_WINDOW)
        results[band] = (times, settled, current)
    return wake_figures(results)


def wake_figures(results):
    """Figures of the wake runs, from each band's wake times at WAKE_TOLERANCES, settled frequency and stopped
    current; wake_ns is the slowest band's time to the tightest tolerance."""
    figures = {}
    for band, (times, settled, current) in results.items():
        if len(times) != len(WAKE_TOLERANCES):
            raise measure.MeasureError(f"band {band} has {len(times)} wake times for {len(WAKE_TOLERANCES)} tolerances")
        for tolerance, moment in zip(WAKE_TOLERANCES, times):
            figures[f"wake_b{band}_{tolerance * 100:g}pct_ns".replace(".", "p")] = moment * 1e9
        figures[f"wake_b{band}_mhz"] = settled / 1e6
        figures[f"ring_standby_b{band}_ua"] = current * 1e6
    if not results:
        raise measure.MeasureError("no wake run")
    tightest = int(np.argmin(WAKE_TOLERANCES))
    figures["wake_ns"] = max(times[tightest] for times, _, _ in results.values()) * 1e9
    return figures


def missed_edges(clock, buffered, start, stop):
    """Clock edges in [start, stop] that the buffered copy lacks. The buffer's delay is the median time from a clock
    edge to the next buffered edge, and each copy is looked for within half a period of that delay."""
    clock, buffered = np.asarray(clock, float), np.asarray(buffered, float)
    inside = clock[(clock >= start) & (clock <= stop)]
    if len(inside) < 2:
        raise measure.MeasureError(f"only {len(inside)} clock edges between {start:.3g} and {stop:.3g} s")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    following = np.searchsorted(buffered, inside)
    if np.all(following >= len(buffered)):
        return len(inside)
    delay = float(np.median(buffered[following[following < len(buffered)]] - inside[following < len(buffered)]))
    copied = np.count_nonzero((buffered >= inside[0] + delay - period / 2) & (buffered < inside[-1] + delay + period / 2))
    return max(0, len(inside) - copied)


def counter_bits(setup):
    path = next(level for level in setup.levels if level.stem == "vcocount")
    return sum(1 for port in subckt_ports(path, "vcocount") if port.startswith("cnt"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature by hand, default the corner's own")
    parser.add_argument("--vdd", type=float, help="supply by hand, for crossings of the corners")
    parser.add_argument("--passives", choices=["typ", "bcs", "wcs"], help="resistor, capacitor and HBT corner by hand")
    parser.add_argument("--dir")
    parser.add_argument("--points", type=int, default=POINTS, help="control voltages across the window")
    parser.add_argument("--bands", help="band codes to measure, comma-separated, default MEASURED")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--no-speed", action="store_true", help="leave out the divider and counter check")
    parser.add_argument("--no-wake", action="store_true", help="leave out the wake runs")
    parser.add_argument("--wake-only", action="store_true", help="the wake runs alone")
    args = parser.parse_args()
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build/vco" / f"{args.corner}_{args.temp if args.temp is not None else 'own'}")
    setup = Setup(args)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    if args.wake_only:
        for name, value in wake_check(setup, setup.vdd / 2, args.jobs).items():
            print(f"{name} = {value:.5g}")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f}")
        return

    points = window_points(setup.vdd, args.points)
    codes = sorted(set(int(word) for word in args.bands.split(","))) if args.bands else MEASURED
    measured = measured_sweep(setup, points, codes, args.jobs)
    np.savetxt(setup.folder / "bands.csv", np.column_stack([codes, measured / 1e6]), fmt="%.3f", delimiter=",",
               header="band," + ",".join(f"{vctrl:.4f}" for vctrl in points))
    low, middle, high = measured[:, 0], measured[:, len(points) // 2], measured[:, -1]
    print(f"fmin_mhz = {measured.min() / 1e6:.5g}")
    print(f"fmax_mhz = {measured.max() / 1e6:.5g}")
    print(f"overlap_pct = {overlap_pct(low, high, codes):.4g}")
    print(f"kvco_spread_pct = {kvco_spread_pct(points, measured):.4g}")
    print(f"step_max_pct = {step_pct(middle, codes):.4g}")
    print(f"tuning_min_pct = {tuning_pct(low, high):.4g}")
    print(f"band0_low_mhz = {low[0] / 1e6:.5g}")
    print(f"band63_high_mhz = {high[-1] / 1e6:.5g}")
    top = np.argmin(np.abs(middle - 960e6))
    print(f"kvco_960_mhz_per_v = {(high[top] - low[top]) / (points[-1] - points[0]) / 1e6:.4g}")
    if not args.no_speed:
        for name, value in speed_check(setup, measured.max()).items():
            print(f"{name} = {value:.5g}")
    if not args.no_wake:
        for name, value in wake_check(setup, setup.vdd / 2, args.jobs).items():
            print(f"{name} = {value:.5g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
