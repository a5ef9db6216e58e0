#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

DESCRIPTION = ("The divider through every ratio from 8 to 22 and across the 15/16 crossing at 1.10 times the ring's "
               "top band, with the top band measured by a short run of the ring at this corner and temperature.")

# RATIO SEQUENCE
# A run of one and a run of two bypassed periods of 15, each followed by a 16. The first run starts from reset,
# the second from the end of a full period. A fourth cell left free while bypassed turns the 16 after the run
# of two into 8 periods at tt. The remaining ratios follow, the long ones first, so that each of 17 to 22 comes
# after another long period and 8 comes after the longest.
CROSSINGS = [15, 16, 15, 15, 16]
SEQUENCE = CROSSINGS + list(range(17, 23)) + list(range(8, 15))
BITS = 5

# TOP BAND
# band 63 at the pump's upper compliance, under the core's load on vco_out
TOP_BAND = 63
COMPLIANCE = 0.3  # below vdd
RING_RATIO = 19
# the ring holds its frequency to 0.1 % from about 25 ns after en, ample against the 10 % margin; a ring still
# settling fails
RING_START = 30e-9
RING_PERIODS = 8
RING_SLOWEST = 1.0e9  # band 63 at the compliance, below any corner's
RING_STEPS = vco.STEPS
RING_DRIFT = 0.01  # largest change between the window's halves
# The ring run is stepped for the top band expected at its corner, at either temperature end with 4 % to spare,
# and for the fastest ring of any corner elsewhere. A ring that comes out faster runs again at a finer step.
TOP_BOUNDS = {"tt": 1.72e9, "ss_hot": 1.22e9}
RERUN_MARGIN = 1.05

# DIVIDER RUN
MARGIN = 1.10
CLOCK_SOURCE = "200"  # ohms into the first kit buffer
CLOCK_START = 2e-9
RELEASE = 3e-9
STEPS = vco.STEPS
TAIL_PERIODS = 4
# The logic changes p after its clock-to-output delay from the divider edge that it counts.
LOGIC_DELAY = 100e-12
# a ratio is read this long before the divider edge that latches it
READ_BEFORE = 20e-12
COLUMNS = ["clk", "div", *(f"p{bit}" for bit in range(BITS))]


# MEASUREMENT

def crossing_errors(data, sequence, level, start):
    """Divider periods that do not last the ratio issued for them, and the periods checked.

    Period k runs from the k-th rising divider edge after start to the next one and must hold as many rising clock
    edges as the word on p read just before its first edge. Those words must follow sequence. A planned period that
    never ends is counted wrong.
    """
    missing = [name for name in ["time", *COLUMNS] if name not in data]
    if missing:
        raise measure.MeasureError(f"the run lacks {', '.join(missing)}")
    sequence = np.asarray(sequence, int)
    if len(sequence) < 1:
        raise measure.MeasureError("no ratio to check")
    time = data["time"]
    clock = measure.crossings(time, data["clk"], level)
    divider = measure.crossings(time, data["div"], level)
    divider = divider[divider > start]
    if len(clock) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    if len(divider) < 1:
        raise measure.MeasureError("no divider edge after the release")
    if divider[-1] > clock[-1]:
        raise measure.MeasureError("the run ends before the clock edge that launched the last divider edge")

    ended = min(len(divider) - 1, len(sequence))
    issued = measure.levels_at(time, [data[f"p{bit}"] for bit in range(BITS)], divider[:ended] - READ_BEFORE, level)
    off = np.nonzero(issued != sequence[:ended])[0]
    if len(off):
        raise measure.MeasureError(f"divider edge {off[0]} latches ratio {issued[off[0]]}, the sequence gives "
                                   f"{sequence[off[0]]}")
    counts = measure.period_counts(clock, divider[:ended + 1]) if ended else np.zeros(0, int)
    return int(np.count_nonzero(counts != sequence[:ended])) + len(sequence) - ended, len(sequence)


def read_run(path):
    return measure.read_wrdata(path, COLUMNS)


# DECKS

def core_load(setup, ratio):
    """The other blocks on vco_out as in the core: output buffer into the pad, the divider at ratio and the counter's gate."""
    return f"""xoutbuf vco_out en clk_out vdd vss outbuf
cpad clk_out vss {vco.CLOCK_PAD}
* the divider is held until the ring runs, so that no TSPC node floats at the operating point
vrst rstraw vss pwl(0 {{vdd}} 3n {{vdd}} 3.05n 0)
xrst rst rstraw vdd vss sg13g2_buf_2
{vco.instance(setup, "xdivider", "divider", {**ratio_nets(ratio), "mdac4": "vss", "sample": "vss", "vdd": "vsw"})}
xrail en vsw vdd vss railswitch
cdiv div vss 10f
* the counter meets vco_out only at its clock gate, which is shut between counts
xcountgate gclk vco_out vss vdd vss sg13g2_lgcp_1"""


def ratio_nets(ratio):
    return {f"p{bit}": ("vdd" if ratio >> bit & 1 else "vss") for bit in range(BITS)}


def ring_stop():
    return RING_START + (RING_PERIODS + 2) / RING_SLOWEST


def ring_deck(setup, vctrl, fastest=vco.F_CEILING):
    step = 1 / (fastest * RING_STEPS)
    return f"""
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0
vsrc vcsrc vss {vctrl:.6g}
rr3 vcsrc vctrl {vco.VCTRL_R}
cc3 vctrl vss {vco.VCTRL_C}
ven enraw vss pwl(0 0 {vco.ENABLE:.6g} 0 {vco.ENABLE + vco.EDGE:.6g} {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
* the pump's reference leg is replaced by the supply, which bias sinks from directly
xbias vdd vdd vdd ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en {loop.bits(TOP_BAND, 6)} ib_vco vco_out vdd vss vco
{core_load(setup, RING_RATIO)}
* optran's pseudo-transient ends before C3 has charged through R3 (0.73 V of 0.84 V at ss, -40 C), so C3 starts
* at its source's level
.ic v(vctrl)={vctrl:.6g}
.save v(vco_out)
.tran {step:.4g} {ring_stop():.6g} 0 {step:.4g}
.control
* as in the vco bench's ring decks: where Newton's steps fail (ss at -40 C) the pseudo-transient must outlast the
* bias's start-up, or it ends with the bias still dead. Its 10 ns steps read the same top band there as 1 ns steps
* (1153.87 MHz) with a third of the iterations.
optran 1 1 1 10n 5u 0
run
wrdata ring.dat v(vco_out)
.endc
"""


def ring_bound(corner):
    return TOP_BOUNDS.get(corner, vco.F_CEILING)


def window_frequency(edges):
    """Mean frequency over the ring's window; a ring whose halves differ by more than RING_DRIFT fails."""
    middle = (RING_START + ring_stop()) / 2
    early, late = measure.mean_frequency(edges, RING_START, middle), measure.mean_frequency(edges, middle, ring_stop())
    if abs(late / early - 1) > RING_DRIFT:
        raise measure.MeasureError(f"the ring moves from {early / 1e6:.5g} to {late / 1e6:.5g} MHz over its window")
    return measure.mean_frequency(edges, RING_START, ring_stop())


def next_bound(top, fastest):
    """None when the run was stepped for a ring at least as fast as top, else the bound to run again with."""
    return None if top <= fastest else RERUN_MARGIN * top


def top_frequency(setup):
    fastest = ring_bound(setup.corner)
    for _ in range(2):
        loop.run_spice(setup, "ring", ring_deck(setup, setup.vdd - COMPLIANCE, fastest))
        data = loop.read_table(setup, "ring", ["vco_out"])
        top = window_frequency(measure.crossings(data["time"], data["vco_out"], setup.vdd / 2))
        bound = next_bound(top, fastest)
        if bound is None:
            return top
        fastest = bound
    raise loop.BenchError(f"the top band ran at {top / 1e6:.5g} MHz, faster than the {fastest / 1e6:.5g} MHz "
                          "that its second run was stepped for")


def logic_states(sequence):
    """d_state table that steps through the sequence on each divider edge and then holds the last ratio."""
    lines = []
    for state, ratio in enumerate(sequence):
        following = min(state + 1, len(sequence) - 1)
        outputs = " ".join("1s" if ratio >> bit & 1 else "0s" for bit in range(BITS))
        lines += [f"{state} {outputs} 0 -> {following}", f"1 -> {following}"]
    return "\n".join(lines) + "\n"


def divider_deck(setup, frequency, stop, states):
    period = 1 / frequency
    step = period / STEPS
    edge = period / 5
    raw = " ".join(f"o_p{bit}" for bit in range(BITS))
    bridged = " ".join(f"d_p{bit}" for bit in range(BITS))
    buffers = "\n".join(f"xlb{bit} p{bit} d_p{bit} vdd vss sg13g2_buf_1" for bit in range(BITS))
    return f"""
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0

* CLOCK
vclock clksrc vss pulse(0 {{vdd}} {CLOCK_START:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.6g})
rclock clksrc clkr {CLOCK_SOURCE}
xclock1 clkb clkr vdd vss sg13g2_buf_2
xclock2 clk clkb vdd vss sg13g2_buf_8

* RESET
vrst rstraw vss pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + vco.EDGE:.6g} 0)
xrst rst rstraw vdd vss sg13g2_buf_2

* LOGIC
* steps the ratio on each divider edge, from reset on, and drives p through the kit's buffers
abridge_in [div rst] [d_div d_rst] to_logic
alogic [d_rst] d_div d_rst [{raw}] sequence
.model sequence d_state(clk_delay={LOGIC_DELAY:.4g} reset_delay={LOGIC_DELAY:.4g} state_file="{states}" reset_state=0)
abridge_out [{raw}] [{bridged}] from_logic
{loop.BRIDGES}
{buffers}

* DIVIDER AND ITS LOADS
* on the core's switched rail, whose header's drop costs speed at the top band
xrail vdd vsw vdd vss railswitch
{vco.instance(setup, "xdivider", "divider", {"vco_out": "clk", "mdac4": "vss", "sample": "vss", "vdd": "vsw"})}
xpfd_in pfd_div div vdd vss sg13g2_buf_1
cdiv div vss 10f
xdrv_in drv_pulse dac_pulse vdd vss sg13g2_inv_2
cpulse dac_pulse vss 10f
caz az vss 6f
ciso iso vss 12f
cstrobe strobe vss 6f

.save {" ".join(f"v({name})" for name in COLUMNS)}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
optran 1 1 1 10p 20n 0
run
wrdata divider.dat {" ".join(f"v({name})" for name in COLUMNS)}
.endc
"""


def divider_stop(frequency, sequence):
    """Reset, the sequence and a few more periods, at the clock's frequency."""
    return RELEASE + (sum(sequence) + TAIL_PERIODS) / frequency


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature by hand, default the corner's own")
    parser.add_argument("--vdd", type=float, help="supply by hand")
    parser.add_argument("--dir")
    args = parser.parse_args()
    args.passives = None
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build/divider" / f"{args.corner}_{args.temp if args.temp is not None else 'own'}")
    setup = vco.Setup(args)
    started = measure.cpu_seconds()

    top = top_frequency(setup)
    frequency = MARGIN * top
    states = setup.folder / "sequence.states"
    states.write_text(logic_states(SEQUENCE))
    loop.run_spice(setup, "divider", divider_deck(setup, frequency, divider_stop(frequency, SEQUENCE), states))
    data = loop.read_table(setup, "divider", COLUMNS)
    errors, periods = crossing_errors(data, SEQUENCE, setup.vdd / 2, RELEASE)
    clock = measure.crossings(data["time"], data["clk"], setup.vdd / 2)

    print(f"ring_top_mhz = {top / 1e6:.5g}")
    print(f"clock_mhz = {measure.mean_frequency(clock, RELEASE, data['time'][-1]) / 1e6:.5g}")
    print(f"periods_checked = {periods}")
    print(f"crossing_errors = {errors}")
    print(f"cpu_s = {measure.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
