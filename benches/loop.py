#!/usr/bin/env python3
"""Closed transistor loop at one corner: the ring's gain and the pump current first, then the whole loop at 960 MHz.

Under signoff the corner, models and leaf netlists come from $SIGNOFF_*; by hand, `--corner NAME` builds them here.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["divider", "vcocount", "synth_core"]

F_REF = 50e6
RATIO = 19.2
F_TARGET = F_REF * RATIO
N_INT, FRACTION = 19, round(0.2 * 65536)

# nominal loop gain of the plan: 50 uA into 300 MHz/V
ICP_UNIT = 3.125e-6
ICP_NOMINAL_CODE = 16
KVCO_NOMINAL = 0.31 * F_TARGET

# the divider's first edge comes with the first VCO edge after rst falls
DIVIDER_FIRST_EDGE = 1

T_START = 100e-9
PHASE_ERROR = 2e-9
SETTLE = 1.5e-6
WINDOW = 1.0e-6


class BenchError(Exception):
    pass


# SET-UP

def corner_from_limits(name):
    limits = tomllib.loads((ROOT / "signoff/runtilesynth.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise BenchError(f"corner {name} is not in the specification's table")


def own_header(corner):
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def own_spiceinit(folder):
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


class Setup:
    """Where a run works and what it includes."""

    def __init__(self, args):
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.environment = {}
        else:
            corner = corner_from_limits(args.corner)
            self.folder = Path(args.dir or ROOT / "build/loop" / args.corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(own_header(corner))
            self.netlist = self.folder / "cells.spice"
            leaves = sorted((ROOT / "build/netlist").glob("*.spice"))
            if not leaves:
                raise BenchError("build/netlist holds no leaf netlist; run make netlist")
            self.netlist.write_text("".join(path.read_text() for path in leaves))
            self.corner, self.vdd = args.corner, float(corner["vdd"])
            self.environment = own_spiceinit(self.folder)
        self.levels = [ROOT / "netlist" / f"{name}.spice" for name in LEVELS]
        for path in [self.header, self.netlist, *self.levels, STDCELLS]:
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def includes(self, levels=True):
        paths = [self.header, self.netlist, *(self.levels if levels else []), STDCELLS]
        return "\n".join(f'.include "{path}"' for path in paths)


def run_spice(setup, name, body):
    """Run a deck in the bench folder; any error in its log stops the bench."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(f"* runtilesynth {name} at {setup.corner}\n{setup.includes()}\n{body}\n.end\n")
    environment = os.environ | setup.environment
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=setup.folder, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise BenchError(f"the log gives no {name}")
    return float(found[-1])


def bits(value, width, high="vdd"):
    """A code as ties to the rails, LSB first."""
    return " ".join((high if value >> bit & 1 else "vss") for bit in range(width))


# RING GAIN AT THE CORNER

def ring_deck(setup, band, vctrl):
    """The ring under its real load: the divider running at the ratio, the output buffer into 200 fF, and the bias."""
    period = 1 / F_TARGET
    return f"""
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0
vctl vctrl vss {vctrl}
ven enraw vss pwl(0 0 1n 0 1.1n {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
* the pump's reference leg is replaced by the supply, which bias sinks from directly
xbias en vdd ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en {bits(band, 6)} ib_vco vco_out vdd vss vco
xoutbuf vco_out en clk_out vdd vss outbuf
cload clk_out vss 200f
xdivider vco_out vss {bits(N_INT, 5)} vss div dac_pulse vdd vss divider
.tran {period / 50:.4g} 45n 0 {period / 50:.4g}
.control
run
meas tran t1 when v(clk_out)={{vdd/2}} rise=15
meas tran t2 when v(clk_out)={{vdd/2}} rise=35
let ring_hz = 20/(t2-t1)
print ring_hz
.endc
"""


def ring_frequency(setup, band, vctrl):
    text = run_spice(setup, f"ring_b{band}_{vctrl * 1000:.0f}mv", ring_deck(setup, band, vctrl))
    return printed(text, "ring_hz")


def next_band(measured):
    """Band estimated for the target by interpolating 1/f, which a binary capacitor bank makes nearly linear in the code."""
    ordered = sorted(measured.items())
    pairs = list(zip(ordered, ordered[1:]))
    for (band_a, f_a), (band_b, f_b) in pairs:
        if min(f_a, f_b) <= F_TARGET <= max(f_a, f_b):
            break
    else:
        (band_a, f_a), (band_b, f_b) = min(pairs, key=lambda pair: min(abs(pair[0][1] - F_TARGET), abs(pair[1][1] - F_TARGET)))
    estimate = band_a + (band_b - band_a) * (1 / F_TARGET - 1 / f_a) / (1 / f_b - 1 / f_a)
    return int(min(63, max(0, round(estimate))))


def ring_gain(setup):
    """Band whose middle of the control window lies nearest the target, then the gain there from two more points."""
    middle = setup.vdd / 2
    measured = {band: ring_frequency(setup, band, middle) for band in (0, 63)}
    for _ in range(6):
        band = next_band(measured)
        if band in measured:
            break
        measured[band] = ring_frequency(setup, band, middle)
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 63 and neighbour not in measured:
            measured[neighbour] = ring_frequency(setup, neighbour, middle)
    band = min(measured, key=lambda code: abs(measured[code] - F_TARGET))
    step = 0.1
    f_up = ring_frequency(setup, band, middle + step)
    f_down = ring_frequency(setup, band, middle - step)
    kvco = (f_up - f_down) / (2 * step)
    if kvco <= 0:
        raise BenchError(f"the ring's gain at band {band} is {kvco:.3g} Hz/V, not positive")
    vctrl = middle + (F_TARGET - measured[band]) / kvco
    return band, kvco, vctrl, measured[band]


# PUMP CURRENT AT THE CORNER

def pump_deck(setup, vcp, code, up):
    switched = "vdd vss vss vdd" if up else "vss vdd vdd vss"
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vcp vcp vss {vcp}
xbias vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xpump vcp vrep {bits(code, 5)} {bits(32, 6)} {bits(32, 6)} vss {switched}
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss iref_cp ib_amp vdd vss cpdac
.control
op
let pump_a = i(vcp)
print pump_a
.endc
"""


def pump_current(setup, vcp, code):
    """UP and DN currents into and out of vcp, held at the control voltage."""
    up = printed(run_spice(setup, f"pump_up_{code}", pump_deck(setup, vcp, code, True)), "pump_a")
    down = printed(run_spice(setup, f"pump_dn_{code}", pump_deck(setup, vcp, code, False)), "pump_a")
    return -up, down


# CLOSED LOOP

def compile_logic(setup, cancel):
    out = setup.folder / "loop_cosim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/loop_cosim.sv"]
    command = ["iverilog", "-g2012", "-o", str(out), "-s", "loop_cosim",
               f"-Ploop_cosim.N_INT={N_INT}", f"-Ploop_cosim.FRACTION={FRACTION}", f"-Ploop_cosim.CANCEL_EN={int(cancel)}",
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return out


def loop_deck(setup, band, icp, vctrl, stop):
    """Preset codes and control voltage, and the divider released so that its first edge lands 2 ns after the reference's."""
    period = 1 / F_TARGET
    release = T_START + PHASE_ERROR - DIVIDER_FIRST_EDGE * period
    logic_outputs = [f"p{bit}" for bit in range(5)] + [f"code{bit}" for bit in range(7)] + ["sign"]
    buffers = "\n".join(f"xlb{index} {name} d_{name} vddd vss sg13g2_buf_1" for index, name in enumerate(logic_outputs))
    digital = " ".join(f"d_{name}" for name in logic_outputs)
    raw = " ".join(f"o_{name}" for name in logic_outputs)
    filter_nodes = " ".join(f"v(xcore.{node})={vctrl:.5f}" for node in ("vcp", "vctrl", "xfilter.n1"))
    return f"""
.option method=trap
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* STIMULI WITH REAL EDGES
vref refraw vss pulse(0 {{vdd}} {T_START - 50e-12:.6g} 100p 100p {0.5 / F_REF - 100e-12:.6g} {1 / F_REF:.6g})
xrefbuf ref refraw vddd vss sg13g2_buf_2
ven enraw vss pwl(0 0 1n 0 1.1n {{vdd}})
xenbuf en enraw vddd vss sg13g2_buf_2
vrst rstraw vss pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xrstbuf rst rstraw vddd vss sg13g2_buf_2

* CORE
xcore ref en rst vss vss {bits(band, 6, 'vdda')} {bits(icp, 5, 'vdda')} {bits(32, 6, 'vdda')} {bits(32, 6, 'vdda')} vss
+ p0 p1 p2 p3 p4 code0 code1 code2 code3 code4 code5 code6 sign vss vss
+ clk_out div lead vctrl cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vdda vss synth_core
cload clk_out vss 200f

* LOGIC IN COSIMULATION
abridge_in [div rstnraw] [d_div d_rstn] to_logic
.model to_logic adc_bridge(in_low={{vdd*0.4}} in_high={{vdd*0.6}} rise_delay=1p fall_delay=1p)
vrstn rstnraw vss pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})
alogic [d_div d_rstn] [{raw}] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim"] delay=1p
abridge_out [{raw}] [{digital}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
{buffers}

.ic {filter_nodes}
.tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
.control
run
wrdata loop.dat v(clk_out) v(ref) v(div) v(vctrl) i(vdda)
.endc
"""


COLUMNS = ["clk_out", "ref", "div", "vctrl", "supply"]


def read_loop(setup):
    """ngspice's wrdata repeats time before each vector; keep the first time column and the values."""
    raw = setup.folder / "loop.dat"
    if not raw.is_file():
        raise BenchError(f"{raw} is missing")
    clean = setup.folder / "loop.table"
    with open(raw) as source, open(clean, "w") as target:
        for line in source:
            words = line.split()
            if words:
                target.write(" ".join([words[0], *words[1::2]]) + "\n")
    return measure.read_wrdata(clean, COLUMNS)


def loop_figures(data, vdd, stop):
    start = stop - WINDOW
    clock = measure.crossings(data["time"], data["clk_out"], vdd / 2)
    f_vco = measure.mean_frequency(clock, start, stop)
    reference = measure.crossings(data["time"], data["ref"], vdd / 2)
    divider = measure.crossings(data["time"], data["div"], vdd / 2)
    errors = measure.phase_errors(reference, divider)
    late = divider >= start
    if late.sum() < 10:
        raise BenchError("fewer than ten divider edges in the last microsecond")
    return {
        "lock_ppm": abs(measure.ppm(f_vco, F_TARGET)),
        "f_vco_mhz": f_vco / 1e6,
        "power_mw": measure.average_power(data["time"], data["supply"], vdd, start, stop) * 1e3,
        "phase_error_start_ns": float(errors[0] * 1e9),
        "phase_error_mean_ps": float(errors[late].mean() * 1e12),
        "phase_error_rms_ps": float(errors[late].std() * 1e12),
        "vctrl_ripple_mv": measure.peak_to_peak(data["time"], data["vctrl"], start, stop) * 1e3,
        "settle_us": (measure.settled_time(divider, errors - errors[late].mean(), 100e-12) - T_START) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--stop", type=float, default=T_START + SETTLE + WINDOW, help="end of the loop run, s")
    parser.add_argument("--no-cancel", action="store_true", help="hold the DAC at zero")
    args = parser.parse_args()
    setup = Setup(args)

    band, kvco, vctrl, f_band = ring_gain(setup)
    up, down = pump_current(setup, vctrl, ICP_NOMINAL_CODE)
    unit = (up + down) / 2 / ICP_NOMINAL_CODE
    icp = max(1, min(31, round(ICP_NOMINAL_CODE * (ICP_UNIT / unit) * (KVCO_NOMINAL / kvco))))
    print(f"band = {band}\nkvco_mhz_per_v = {kvco / 1e6:.4g}\nvctrl_preset = {vctrl:.4f}")
    print(f"icp_up_ua = {up * 1e6:.4g}\nicp_dn_ua = {down * 1e6:.4g}\nicp_code = {icp}")

    compile_logic(setup, cancel=not args.no_cancel)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()
    run_spice(setup, "loop", loop_deck(setup, band, icp, vctrl, args.stop))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"loop_cpu_s = {cpu:.0f}\nloop_wall_s = {time.monotonic() - wall:.0f}")

    if args.stop < T_START + 2 * WINDOW:
        print(f"slice_stop_ns = {args.stop * 1e9:.0f}")
        return
    for name, value in loop_figures(read_loop(setup), setup.vdd, args.stop).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
