import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import loop
import measure

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.params import ladder  # noqa: E402

# reference edges before the release that the run replays; the controls must stand open at the first of them
LOOKBACK = 3
# reference cycles after the release, enough for a first comparison that lasts until the next reference edge; the
# excursion is read over those whose end edge lies inside the run
CLOSURE_CYCLES = 2
# the ring's frequency before the first replayed edge, while the loop is still open
OPEN_WINDOW = 10e-9
PINS = ("pfd_en", "pre", "div_rst")
EDGE_LINE = re.compile(r"^edge (\d+) state (\d+) pfd_en ([01]) pre ([01]) div_rst ([01]) tap (\d+)$")
RESULT_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


# SCHEDULE FROM THE LOGIC
# The whole logic runs a cold start and a wake in Icarus around the testbenches' behavioural core, and prints its
# loop controls just after every reference edge.

def run_schedule(setup):
    out = setup.folder / "closure_schedule"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/closure_schedule.sv"]
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(out), "-s", "closure_schedule", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise loop.BenchError(f"iverilog failed on the closure schedule: {done.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, cwd=setup.folder)
    if done.returncode != 0:
        raise loop.BenchError(f"the closure schedule's simulation exited with {done.returncode}")
    return done.stdout


def closures(text):
    """Each closure of the logic's record (a release of div_rst): the levels of pfd_en, pre and div_rst at the
    LOOKBACK edges before it and at its own edge, and the tap over those edges.

    The record must end in a result line with no failure, and every other line must be an edge, a mark or the
    simulator's own finish line.
    """
    records, result = [], None
    for line in text.splitlines():
        line = line.strip()
        edge = EDGE_LINE.match(line)
        if edge:
            number, _, pfd_en, pre, div_rst, tap = (int(word) for word in edge.groups())
            records.append((number, {"pfd_en": pfd_en, "pre": pre, "div_rst": div_rst}, tap))
        elif RESULT_LINE.match(line):
            result = [int(word) for word in RESULT_LINE.match(line).groups()]
        elif line and not line.startswith("mark ") and "$finish called" not in line:
            raise loop.BenchError(f"the closure schedule printed a line not read here: {line[:80]}")
    if result is None:
        raise loop.BenchError("the closure schedule gave no result line")
    if result[1] or not result[0]:
        raise loop.BenchError(f"the closure schedule's own checks gave {result[0]} passed and {result[1]} failed")
    numbers = [number for number, _, _ in records]
    if not numbers:
        raise loop.BenchError("the closure schedule printed no edge")
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise loop.BenchError("the closure schedule's edges are missing or out of order")

    found = []
    for index in range(1, len(records)):
        if not (records[index - 1][1]["div_rst"] and not records[index][1]["div_rst"]):
            continue
        if index < LOOKBACK + 1:
            raise loop.BenchError(f"the closure at edge {records[index][0]} has fewer than {LOOKBACK} edges before it")
        window = records[index - LOOKBACK:index + 1]
        start = window[0][1]
        if start["pfd_en"] or not start["div_rst"]:
            raise loop.BenchError(f"the loop controls already move {LOOKBACK} edges before the closure at edge "
                                  f"{records[index][0]}, beyond what the closure run replays")
        taps = {tap for _, _, tap in window}
        if len(taps) != 1:
            raise loop.BenchError(f"the tap moves in the edges before the closure at edge {records[index][0]}")
        found.append({"edge": records[index][0], "levels": [levels for _, levels, _ in window], "tap": taps.pop()})
    if not found:
        raise loop.BenchError("the closure schedule holds no closure")
    return found


def pfd_lead(closure):
    """Reference edges by which pfd_en rises ahead of the divider's release (0 when both move on one edge)."""
    levels = closure["levels"]
    if not levels[-1]["pfd_en"]:
        raise loop.BenchError("the PFD is not running when the divider is released")
    rise = max(index for index in range(1, len(levels)) if levels[index]["pfd_en"] and not levels[index - 1]["pfd_en"])
    return len(levels) - 1 - rise


def replay(closure):
    """The levels before the first change, and each change from it on as (edge from the first change, levels);
    the release is the last."""
    levels = closure["levels"]
    first = next(index for index in range(1, len(levels)) if levels[index] != levels[0])
    return levels[0], [(index - first, levels[index]) for index in range(first, len(levels))]


# TRANSISTOR RUN
# The whole core as the sequencer leaves it in CLOSE: ring running in the searched band, pump biased, filter held at
# the tap by the strong ladder, divider reset. pfd_en, pre and rst then switch through kit buffers after the same
# reference edges as in the logic's record, and the divider-domain logic leaves reset with rst.

def pin_source(name, initial, changes):
    """A PWL source for one control, switching CHECK_DELAY after each reference edge where its level changes."""
    volts = {0: "0", 1: "{vdd}"}
    points = [f"0 {volts[initial]}"]
    level = initial
    for edge, value in changes:
        if value == level:
            continue
        moment = loop.T_START + edge / loop.F_REF + loop.CHECK_DELAY
        points += [f"{moment:.6g} {volts[level]}", f"{moment + 50e-12:.6g} {volts[value]}"]
        level = value
    return f"v{name} {name}raw vss pwl({' '.join(points)})\nx{name}buf {name} {name}raw vddd vss sg13g2_buf_2"


def release_time(changes):
    return loop.T_START + changes[-1][0] / loop.F_REF


def closure_stop(changes):
    return loop.deck_time(release_time(changes) + CLOSURE_CYCLES / loop.F_REF)


def closure_deck(setup, band, icp, closure):
    period = 1 / loop.F_TARGET
    initial, changes = replay(closure)
    sources = "\n".join(pin_source(name, initial[name], [(edge, levels[name]) for edge, levels in changes])
                        for name in PINS)
    # the divider-domain logic's reset follows div_rst, as in the logic
    release = release_time(changes) + loop.CHECK_DELAY
    tap = closure["tap"]
    return f"""
.option method=trap
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* STIMULI WITH REAL EDGES
{loop.REFERENCE}
ven enraw vss pwl(0 0 1n 0 1.1n {{vdd}})
xenbuf en enraw vddd vss sg13g2_buf_2
{sources}

{loop.core_with_logic("en pfd_en div_rst pre", tap, band, icp, release)}

{loop.core_start(float(ladder(setup.vdd)[tap]))}
.tran {period / 50:.4g} {closure_stop(changes):.6g} 0 {period / 50:.4g}
.control
run
wrdata closure.dat v(xcore.vco_out) v(ref) v(div) v(xcore.up) v(xcore.dn) v(vctrl)
.endc
"""


COLUMNS = ["vco", "ref", "div", "up", "dn", "vctrl"]


# FIGURES

def first_comparison(time, up, dn, level, start):
    """Net pump time of the first comparison from start, UP positive, in seconds.

    The comparison begins with the first rise of UP or DN at or after start and ends when both are low again. The
    time both spend high together is the PFD's reset and carries no net charge.
    """
    try:
        time, up, dn = (np.asarray(values, dtype=float) for values in (time, up, dn))
    except (TypeError, ValueError):
        raise loop.BenchError("the first comparison is read from numbers only") from None
    if time.ndim != 1 or len(time) < 2 or up.shape != time.shape or dn.shape != time.shape:
        raise loop.BenchError("UP and DN need one value at each time point")
    if not (np.isfinite(time).all() and np.isfinite(up).all() and np.isfinite(dn).all()):
        raise loop.BenchError("the first comparison's input holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise loop.BenchError("the run's time points do not increase")
    rises = [edge for signal in (up, dn) for edge in measure.crossings(time, signal, level) if edge >= start]
    if not rises:
        raise loop.BenchError("neither UP nor DN rises after the release")
    begin = min(rises)
    either = np.maximum(up, dn)
    ends = [edge for edge in measure.crossings(time, either, level, rising=False) if edge > begin]
    if not ends:
        raise loop.BenchError("the first comparison does not end within the run")
    end = ends[0]

    def high_time(signal):
        # the time between crossings, not between samples, so that a pulse is measured to its edges
        edges = sorted([begin, end, *(edge for rising in (True, False)
                                      for edge in measure.crossings(time, signal, level, rising) if begin < edge < end)])
        return sum(b - a for a, b in zip(edges[:-1], edges[1:]) if np.interp((a + b) / 2, time, signal) >= level)

    return high_time(up) - high_time(dn)


def cycle_frequencies(clock, moments):
    """The ring's mean frequency between consecutive moments, from its rising edges."""
    clock, moments = np.asarray(clock, dtype=float), np.asarray(moments, dtype=float)
    if len(moments) < 2 or np.any(np.diff(moments) <= 0):
        raise loop.BenchError("the cycles need two increasing moments or more")
    if len(clock) < 2 or moments[0] < clock[0] or moments[-1] > clock[-1]:
        raise loop.BenchError("the ring's edges do not cover the cycles")
    phase = np.interp(moments, clock, np.arange(len(clock), dtype=float))
    return np.diff(phase) / np.diff(moments)


def largest_error_pct(frequencies, target):
    """The frequency furthest from the target, as a signed error in percent."""
    errors = (np.asarray(frequencies, dtype=float) / target - 1) * 100
    if errors.size == 0:
        raise loop.BenchError("no frequency to judge")
    return float(errors[np.argmax(np.abs(errors))])


def closure_figures(data, vdd, closure):
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise loop.BenchError(f"the closure run gives no {', '.join(missing)}")
    _, changes = replay(closure)
    time, level = data["time"], vdd / 2
    clock = measure.crossings(time, data["vco"], level)
    reference = measure.crossings(time, data["ref"], level)
    release = release_time(changes)
    after = reference[reference >= release - 0.5 / loop.F_REF]
    if len(after) < 2:
        raise loop.BenchError(f"the closure run gives {len(after)} reference edges from the release on")
    # UP may rise on the releasing edge itself, which the kit buffer delays a little past its nominal time
    net = first_comparison(time, data["up"], data["dn"], level, after[0] - 0.1e-9)
    opened = cycle_frequencies(clock, [loop.T_START - OPEN_WINDOW, loop.T_START])
    return {
        "closure_pfd_lead_edges": pfd_lead(closure),
        "closure_first_net_ns": net * 1e9,
        "closure_first_error_periods": abs(net) * loop.F_TARGET,
        "closure_open_error_pct": largest_error_pct(opened, loop.F_TARGET),
        "closure_excursion_pct": largest_error_pct(cycle_frequencies(clock, after), loop.F_TARGET),
    }
