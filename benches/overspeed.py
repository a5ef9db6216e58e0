#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import filter as ladder  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

DESCRIPTION = ("Bias, ring, filter, divider and cycle counter on transistors with the sequencer and the divider-clock "
               "logic in cosimulation, started with the loop closed and the ring at its top band, through the overspeed "
               "count, the opening of the loop and the precharge to tap 128.")

# PRESETS
BAND = 63
OVERSPEED = 800  # LOCK.overspeed at reset
N_INT = 19
FRACTION = round((loop.RATIO - N_INT) * 65536)

# RUNS
# The count run starts in ARM. Counting reference edges from T_START, the first closes the loop, the
# second starts the count, whose 32-cycle window opens on the third and closes on the 35th. The count is read on the
# 36th and the loop opens on the 37th. The precharge run starts in CLOSED with a count above the limit just read, so
# its first edge opens the loop, and the band search starts after the precharge hold, PRECHARGE_CYCLES + 1 edges later.
# Without the pump vctrl holds its preset until the loop opens, so the two runs meet there and run side by side.
COUNT_CYCLES = 36.5
READ_COUNT = OVERSPEED + 1  # any count above the limit opens the loop alike
STEPS = 20  # the count needs the ring's edges, not its period to 0.1 %
FASTEST = 2.6e9  # above the top band of every corner
TAP_VOLTS = 0.5  # tap 128, times vdd
TAP_STEP = 0.375 / 256  # ladder step, times vdd
COUNT_BITS = 12

OUTPUTS = ([f"p{bit}" for bit in range(5)] + loop.DAC_OUTPUTS + ["sample", "bias_en", "en", "pfd_en", "pre", "rst", "win", "clr"]
           + [f"tap{bit}" for bit in range(8)] + [f"band{bit}" for bit in range(6)])
INVERTED = ["bias_en", "rst", "clr"]
COLUMNS = ["vco", "ref", "div", "vctrl", "win", "pre", *(f"band{bit}" for bit in range(6)),
           *(f"cnt{bit}" for bit in range(COUNT_BITS))]


# MEASUREMENT

def window(time, win, level):
    """The first count window, from the first rising edge of win to the falling edge after it."""
    rises = measure.crossings(time, win, level)
    falls = measure.crossings(time, win, level, rising=False)
    if len(rises) < 1 or len(falls) < 1 or falls[-1] < rises[0]:
        raise measure.MeasureError("the run holds no whole count window")
    falls = falls[falls > rises[0]]
    return float(rises[0]), float(falls[0])


def ring_cycles(edges, start, stop):
    """Rising ring edges inside a window, which a counter gated by it must count."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def counter_value(time, bits, moment, level):
    return int(measure.levels_at(time, bits, [moment], level)[0])


def opening(time, pre, after, level):
    """First rise of pre after a moment: the loop opens and the ladder takes the filter."""
    rises = measure.crossings(time, pre, level)
    rises = rises[rises > after]
    if len(rises) == 0:
        raise measure.MeasureError("the loop never opens")
    return float(rises[0])


def tap_settling(time, vctrl, start, target, tolerance):
    """Time from start until vctrl stays within tolerance of target to the end of the run; inf if it never does."""
    time, vctrl = np.asarray(time), np.asarray(vctrl)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("the run ends at the opening")
    settled = measure.settled_time(time[after], vctrl[after] - target, tolerance)
    return settled - start


def check_columns(data):
    missing = [name for name in ["time", *COLUMNS] if name not in data]
    if missing:
        raise measure.MeasureError(f"the run lacks {', '.join(missing)}")


def band_change(time, bands, after, band, level):
    """First moment after a given one at which the band word leaves band; inf if it never does."""
    words = measure.levels_at(time, bands, time, level)
    changed = np.nonzero((time > after) & (words != band))[0]
    return float(time[changed[0]]) if len(changed) else math.inf


def count_figures(data, vdd, reference_edges):
    check_columns(data)
    level = vdd / 2
    time = data["time"]
    ring = measure.crossings(time, data["vco"], level)
    start, stop = window(time, data["win"], level)
    read = reference_edges[reference_edges > stop]
    if len(read) < 1:
        raise measure.MeasureError("the run ends before the count is read")
    opened = opening(time, data["pre"], stop, level)
    return {
        "ring_start_mhz": measure.mean_frequency(ring, start, start + 20e-9) / 1e6,
        "ring_window_mhz": measure.mean_frequency(ring, start, stop) / 1e6,
        "window_ring_cycles": ring_cycles(ring, start, stop),
        "window_count": counter_value(time, [data[f"cnt{bit}"] for bit in range(COUNT_BITS)], read[0], level),
        "open_ns": opened * 1e9,
        "vctrl_at_open_v": float(np.interp(opened, time, data["vctrl"])),
    }


def precharge_figures(data, vdd):
    check_columns(data)
    level = vdd / 2
    time = data["time"]
    opened = opening(time, data["pre"], time[0], level)
    target = TAP_VOLTS * vdd
    bands = [data[f"band{bit}"] for bit in range(6)]
    searched = band_change(time, bands, opened, BAND, level)
    return {
        "open_ns": opened * 1e9,
        "vctrl_at_open_v": float(np.interp(opened, time, data["vctrl"])),
        "vctrl_end_v": float(data["vctrl"][-1]),
        "tap_v": target,
        "tap_settle_ns": tap_settling(time, data["vctrl"], opened, target, TAP_STEP * vdd) * 1e9,
        "hold_ns": (searched - opened) * 1e9,
        "windows_after_open": int(np.count_nonzero(measure.crossings(time, data["win"], level) > opened)),
        "band_end": int(measure.levels_at(time, bands, [time[-1]], level)[0]),
    }


def read_run(path):
    return measure.read_wrdata(path, COLUMNS)


# DECK

def compile_logic(setup, read_count):
    out = setup.folder / "overspeed_cosim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/loop_cosim.sv",
                                                     ROOT / "benches/cosim/overspeed_cosim.sv"]
    values = {"N_INT": N_INT, "FRACTION": FRACTION, "OVERSPEED": OVERSPEED, "BAND": BAND, "READ_COUNT": read_count}
    command = ["iverilog", "-g2012", "-o", str(out), "-s", "overspeed_cosim",
               *(f"-Poverspeed_cosim.{name}={value}" for name, value in values.items()), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise loop.BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def deck(setup, vctrl, stop):
    step = 1 / (FASTEST * STEPS)
    raw, bridged, buffers = loop.logic_interface(OUTPUTS)
    # the logic sends these inverted, so that they are high at the operating point
    for name in INVERTED:
        buffers = buffers.replace(f" {name} d_{name} vddd vss sg13g2_buf_1", f" {name} d_{name} vddd vss sg13g2_inv_1")
    counts = " ".join(f"cnt{bit}" for bit in range(COUNT_BITS))
    count_inputs = "\n".join(f"xcountin{bit} cnt_in{bit} cnt{bit} vddd vss sg13g2_buf_1" for bit in range(COUNT_BITS))
    inputs = " ".join(["ref", "div", "residue_in", *(f"cnt_in{bit}" for bit in range(COUNT_BITS))])
    filter_nodes = " ".join(f"v({node})={vctrl:.5f}" for node in ("vcp", "vctrl", "xfilter.n1"))
    return f"""
.option method=trap
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* STIMULI WITH REAL EDGES
{loop.REFERENCE}

* RING, FILTER, DIVIDER AND COUNTER
* as in the core, with the pump's reference leg replaced by the supply, which bias sinks from directly
xbias bias_en bias_en vdda ib_amp ib_vco ib_cmp vdda vss bias
xfilter vcp vctrl pre iso pfd_en bias_en {" ".join(f"tap{bit}" for bit in range(8))} vdda vss loopfilter
xvco vctrl en {" ".join(f"band{bit}" for bit in range(6))} ib_vco vco_out vdda vss vco
xoutbuf vco_out en clk_out vdda vss outbuf
cpad clk_out vss {vco.CLOCK_PAD}
* held in reset, since without the pump its edges reach nothing, which saves its switching at the top band
xdivhold div_hold vdda vss sg13g2_tiehi
xrail en vsw vdda vss railswitch
{vco.instance(setup, "xdivider", "divider", {"vdd": "vsw", "mdac4": "vss", "rst": "div_hold"})}
xcount vco_out win clr {counts} vsw vss vcocount

* LOADS OF THE BLOCKS LEFT OUT
* the PFD's input on div, the DAC drive's on dac_pulse and the comparator's wires
xpfd_in pfd_div div vdda vss sg13g2_buf_1
xdrv_in drv_pulse dac_pulse vdda vss sg13g2_inv_2
caz az vss 6f
cstrobe strobe vss 6f

* LOGIC INPUT CELLS
xresiduein residue_in vss vddd vss sg13g2_buf_1
{count_inputs}

* LOGIC IN COSIMULATION
abridge_in [{inputs}] [{" ".join("d_" + name for name in inputs.split())}] to_logic
alogic [{" ".join("d_" + name for name in inputs.split())}] [{raw}] logic
.model logic d_cosim simulation="ivlng" sim_args=["overspeed_cosim"] delay=1p
abridge_out [{raw}] [{bridged}] from_logic
{loop.BRIDGES}
{buffers}

.ic {filter_nodes}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
run
wrdata overspeed.dat v(vco_out) v(ref) v(div) v(vctrl) v(win) v(pre) {" ".join(f"v(band{bit})" for bit in range(6))} {" ".join(f"v(cnt{bit})" for bit in range(COUNT_BITS))}
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--run", choices=["count", "precharge"], required=True)
    parser.add_argument("--dir")
    args = parser.parse_args()
    args.dir = args.dir or str(ROOT / "build/overspeed" / f"{args.corner}_{args.run}")
    setup = loop.Setup(args)

    counting = args.run == "count"
    vctrl = setup.vdd - divider.COMPLIANCE
    precharge_cycles = ladder.precharge_cycles((ROOT / "rtl/sequencer.sv").read_text()) + 2.5
    stop = loop.deck_time(loop.T_START + (COUNT_CYCLES if counting else precharge_cycles) / loop.F_REF)
    compile_logic(setup, 0 if counting else READ_COUNT)
    text, cpu = loop.run_timed(setup, "overspeed", deck(setup, vctrl, stop))
    data = loop.read_table(setup, "overspeed", COLUMNS)
    reference = measure.crossings(data["time"], data["ref"], setup.vdd / 2)
    inputs = [*reference, *measure.crossings(data["time"], data["div"], setup.vdd / 2)]
    print(f"band = {BAND}\nvctrl_preset = {vctrl:.4f}\noverspeed_limit = {OVERSPEED}")
    if not counting:
        print(f"read_count = {READ_COUNT}")
    print(f"time_reversals = {loop.reversals(text, inputs)}")
    results = count_figures(data, setup.vdd, reference) if counting else precharge_figures(data, setup.vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"overspeed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
