#!/usr/bin/env python3
"""Closed loop at 960 MHz at one corner, in the two-run form: a settling run and ten reference cycles on transistors,
the loop closed on transistors as the sequencer closes it, and the core on transistors in standby.

Under signoff the corner, models and leaf netlists come from $SIGNOFF_*; by hand, `--corner NAME` builds them here.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import step_agreement  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["divider", "vcocount", "synth_core"]

F_REF = 50e6
RATIO = 19.2
F_TARGET = F_REF * RATIO
N_INT, FRACTION = 19, round(0.2 * 65536)
RATIO_RANGE = (10.0, 19.2)  # the DIVIDE register refuses any other

# nominal loop gain of the plan: 50 uA into 300 MHz/V
ICP_UNIT = 50e-6 / 32
ICP_NOMINAL_CODE = 32
KVCO_GAIN = 0.31  # of f_out per volt
KVCO_NOMINAL = KVCO_GAIN * F_TARGET

# the filter's ladder code while pre is low; any code serves, the ladder is idle then
TAP_MIDDLE = 128


# the first reference edge of the runs; the transistor run's core is awake from its operating point
T_START = 25e-9
PHASE_ERROR = 2e-9
SETTLE = 1.5e-6
WINDOW = 1.0e-6
M_DAC = 2

# settled: the ring's time error stays within this of its mean over the last microsecond
SETTLED = 50e-12

# the transistor run starts in lock; the divider's first edge comes with the first ring edge after rst falls,
# so it is 0.3 ns plus up to one ring period late
CHECK_CYCLES = 10
# the cosimulated logic arms on the divider's first edge and takes it in reset, so its first ratio comes one
# edge later
LOGIC_RESET_EDGES = 1
CHECK_DELAY = 0.3e-9


# ngspice processes at a time, for the settling, transistor, standby and wake runs side by side
JOBS = 4


class BenchError(Exception):
    pass


def ratio_words(ratio):
    """The modulator's integer and signed 16-bit fraction for a ratio, the fraction in [-0.5, 0.5)."""
    if not (isinstance(ratio, (int, float)) and RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]):
        raise BenchError(f"ratio {ratio} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    whole = math.floor(ratio + 0.5)
    return whole, round((ratio - whole) * 65536)


def set_ratio(ratio):
    """Run the bench at another ratio: the target, the logic's words and the nominal gain follow it.

    Every function here reads these names when it runs, so the decks, the band search and the figures all take the
    new ratio; benches that copied the names at import keep 19.2.
    """
    global RATIO, F_TARGET, N_INT, FRACTION, KVCO_NOMINAL
    N_INT, FRACTION = ratio_words(ratio)
    RATIO = ratio
    F_TARGET = F_REF * RATIO
    KVCO_NOMINAL = KVCO_GAIN * F_TARGET


def deck_time(seconds):
    """A time as the decks write it, to six digits, so that a window ending at a run's stop lies inside the run."""
    return float(f"{seconds:.6g}")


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
        # the other benches that share this set-up run their ring decks one at a time
        self.jobs = getattr(args, "jobs", None) or 1
        self.levels = [ROOT / "netlist" / f"{name}.spice" for name in LEVELS]
        for path in [self.header, self.netlist, *self.levels, STDCELLS]:
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def includes(self, levels=True):
        paths = [self.header, self.netlist, *(self.levels if levels else []), STDCELLS]
        return "\n".join(f'.include "{path}"' for path in paths)


def run_spice(setup, name, body):
    """Run a deck in the bench folder; any error in its log stops the bench."""
    return run_timed(setup, name, body)[0]


def run_timed(setup, name, body):
    """run_spice, with the CPU seconds of this ngspice process alone, so that two runs may share the bench."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(f"* runtilesynth {name} at {setup.corner}\n{setup.includes()}\n{body}\n.end\n")
    environment = os.environ | setup.environment
    # ngspice's warnings go to stderr unbuffered and can land inside a printed line of stdout, so the two streams
    # are kept in files of their own and read one after the other
    errors = setup.folder / f"{name}.err"
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=setup.folder, env=environment, stdout=stream,
                                   stderr=error_stream, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)
           and not REVERSAL.search(line)]
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % process.returncode])[0]}")
    return text, usage.ru_utime + usage.ru_stime


# When ngspice rejects a time step just after the logic scheduled an output, Icarus can't go back and says so.
# This is harmless only while no input edge of the logic falls in the interval given back; reversals() checks that.
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")


def reversals(text, input_edges):
    """Count the cosimulation's time reversals, and fail on any that gave back an input edge of the logic."""
    found = [(float(later), float(earlier)) for later, earlier in REVERSAL.findall(text)]
    for later, earlier in found:
        inside = [edge for edge in input_edges if earlier <= edge <= later]
        if inside:
            raise BenchError(f"the logic lost an input edge at {inside[0]:.6g} s to a time reversal of the cosimulation")
    return len(found)


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise BenchError(f"the log gives no {name}")
    return float(found[-1])


def bits(value, width, high="vdd"):
    """A code as ties to the rails, LSB first."""
    return " ".join((high if value >> bit & 1 else "vss") for bit in range(width))


# RING GAIN AT THE CORNER
# ten periods after the start-up, which holds the ring within 0.03 % from 20 ns at tt with vctrl held; band 0 runs
# below 250 MHz at the slow corner, so it gets longer
RING_START = 20e-9
RING_PERIODS = 10
RING_STOP = 55e-9
RING_STOP_SLOWEST = 100e-9
BAND_32_LOWEST = 380e6  # band 32 in the middle of the window, slowest corner and temperature


def ring_deck(setup, band, vctrl, stop=RING_STOP):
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
xbias vdd vdd vdd ib_amp ib_vco ib_cmp vdd vss bias
xvco vctrl en {bits(band, 6)} ib_vco vco_out vdd vss vco
xoutbuf vco_out en clk_out vdd vss outbuf
cload clk_out vss 200f
* the divider is held until the ring runs, so that no TSPC node floats at the operating point
vrst rstraw vss pwl(0 {{vdd}} 3n {{vdd}} 3.1n 0)
xrst rst rstraw vdd vss sg13g2_buf_2
xdivider vco_out rst {bits(N_INT, 5)} vss vss div dac_pulse az iso strobe vsw vss divider
xrail en vsw vdd vss railswitch
.tran {period / 50:.4g} {stop:.4g} 0 {period / 50:.4g}
.control
run
* the ring's starving lines settle after en
meas tran t1 when v(clk_out)={{vdd/2}} rise=1 td={RING_START:.4g}
meas tran t2 when v(clk_out)={{vdd/2}} rise={RING_PERIODS + 1} td={RING_START:.4g}
let ring_hz = {RING_PERIODS}/(t2-t1)
print ring_hz
.endc
"""


def ring_stop(expected):
    """Start-up, then the measured periods and two more at 80 % of the expected frequency."""
    return RING_START + (RING_PERIODS + 2) / (0.8 * expected)


def ring_frequency(setup, band, vctrl, expected=None):
    """The ring's frequency, from a run just long enough for the expected frequency where one is known; a run
    that ends before its last measured edge is made again at the full length."""
    name = f"ring_b{band}_{vctrl * 1000:.0f}mv"
    full = RING_STOP_SLOWEST if band == 0 else RING_STOP
    if expected is not None and ring_stop(expected) < full:
        try:
            return printed(run_spice(setup, name, ring_deck(setup, band, vctrl, ring_stop(expected))), "ring_hz")
        except BenchError:
            pass
    return printed(run_spice(setup, name, ring_deck(setup, band, vctrl, full)), "ring_hz")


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


def toward_target(measured, band):
    """The neighbour of band on the target's side, from the direction in which the measured bands move."""
    low, high = min(measured), max(measured)
    rising = measured[high] > measured[low]
    return band + (1 if (measured[band] < F_TARGET) == rising else -1)


# The bands that the search found at the corners of the specification's table. A run starts from its corner's band
# and its neighbours, and searches from 32 and 63 only where those three do not bracket the target.
CORNER_BANDS = {"tt": 51, "ss_hot": 60, "ff_cold": 41}


def ring_frequencies(setup, points):
    """ring_frequency of each (band, vctrl, expected), run side by side."""
    with ThreadPoolExecutor(min(setup.jobs, len(points))) as pool:
        return list(pool.map(lambda point: ring_frequency(setup, *point), points))


def brackets(measured, band):
    """Whether the target lies between band's measured neighbours, so that no other band can lie nearer it."""
    if band - 1 not in measured or band + 1 not in measured:
        return False
    return min(measured[band - 1], measured[band + 1]) <= F_TARGET <= max(measured[band - 1], measured[band + 1])


def ring_gain(setup):
    """Band whose middle of the control window lies nearest the target, then the gain there from two more points.

    Every band of the search runs near the target, and the range rows hold band 63 above it, so those runs are
    timed for the target's frequency.
    """
    middle = setup.vdd / 2
    measured = {}
    start = CORNER_BANDS.get(setup.corner)
    if start is not None:
        bands = [band for band in (start - 1, start, start + 1) if 0 <= band <= 63]
        measured = dict(zip(bands, ring_frequencies(setup, [(band, middle, F_TARGET) for band in bands])))
    if start is None or not brackets(measured, start):
        # 960 MHz lies in the upper half of the bank at every corner, so the search starts from bands 32 and 63
        points = [(band, middle, F_TARGET if band == 63 else BAND_32_LOWEST) for band in (32, 63) if band not in measured]
        measured.update(zip([point[0] for point in points], ring_frequencies(setup, points)))
        for _ in range(6):
            band = next_band(measured)
            if band in measured:
                break
            measured[band] = ring_frequency(setup, band, middle, F_TARGET)
        neighbour = toward_target(measured, band)
        if 0 <= neighbour <= 63 and neighbour not in measured:
            measured[neighbour] = ring_frequency(setup, neighbour, middle, F_TARGET)
    band = min(measured, key=lambda code: abs(measured[code] - F_TARGET))
    step = 0.1
    f_up, f_down = ring_frequencies(setup, [(band, middle + step, measured[band]), (band, middle - step, measured[band])])
    return band, RingFit(middle, step, f_down, measured[band], f_up)


class RingFit:
    """The ring's frequency against vctrl at one band: a parabola through three measured points."""

    def __init__(self, middle, step, f_down, f_middle, f_up):
        self.middle, self.f0 = middle, f_middle
        self.k1 = (f_up - f_down) / (2 * step)
        self.k2 = (f_up - 2 * f_middle + f_down) / (2 * step ** 2)
        if self.k1 <= 0:
            raise BenchError(f"the ring's gain is {self.k1:.3g} Hz/V, not positive")

    def frequency(self, vctrl):
        offset = vctrl - self.middle
        return self.f0 + self.k1 * offset + self.k2 * offset ** 2

    def gain(self, vctrl):
        return self.k1 + 2 * self.k2 * (vctrl - self.middle)

    def vctrl_for(self, frequency):
        vctrl = self.middle + (frequency - self.f0) / self.k1
        for _ in range(20):
            vctrl -= (self.frequency(vctrl) - frequency) / self.gain(vctrl)
        return vctrl

    def expression(self, node):
        """The fit as an ngspice expression of a node voltage."""
        offset = f"(v({node}) - {self.middle:.6g})"
        return f"{self.f0:.9g} + {self.k1:.9g}*{offset} + {self.k2:.9g}*{offset}*{offset}"


# PUMP CURRENT AT THE CORNER

def pump_deck(setup, vcp, code, up):
    switched = "vdd vss vss vdd" if up else "vss vdd vdd vss"
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vcp vcp vss {vcp}
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xpump vcp vrep {bits(code, 6)} {bits(32, 6)} {bits(32, 6)} vss {switched}
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss iref_cp ib_amp vdd vss cpdac
.control
op
let pump_a = i(vcp)
print pump_a
.endc
"""


def pump_current(setup, vcp, code):
    """UP current into vcp and DN current out of it, with vcp held at the control voltage.

    ngspice gives a source's current from its + node through the source, so current pushed into vcp reads positive.
    """
    up = printed(run_spice(setup, f"pump_up_{code}", pump_deck(setup, vcp, code, True)), "pump_a")
    down = printed(run_spice(setup, f"pump_dn_{code}", pump_deck(setup, vcp, code, False)), "pump_a")
    if up <= 0 or down >= 0:
        raise BenchError(f"the pump gives {up * 1e6:.3g} uA with UP and {down * 1e6:.3g} uA with DN, not a source and a sink")
    return up, -down


# LOGIC

def compile_logic(setup, top, cancel, **parameters):
    """The loop logic and its cosimulation wrapper, compiled into the run folder under the name d_cosim loads."""
    out = setup.folder / top
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/loop_cosim.sv", ROOT / "benches/cosim/settle_cosim.sv"]
    values = {"N_INT": N_INT, "FRACTION": FRACTION, "CANCEL_EN": int(cancel), **parameters}
    command = ["iverilog", "-g2012", "-o", str(out), "-s", top, *(f"-P{top}.{name}={value}" for name, value in values.items()),
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return out


def logic_interface(names, supply="vddd"):
    """Bridges from the cosimulated logic, each output through a kit buffer as the synthesised logic would drive it."""
    raw = " ".join(f"o_{name}" for name in names)
    bridged = " ".join(f"d_{name}" for name in names)
    buffers = "\n".join(f"xlb{index} {name} d_{name} {supply} vss sg13g2_buf_1" for index, name in enumerate(names))
    return raw, bridged, buffers


DAC_OUTPUTS = [f"code{bit}" for bit in range(7)] + ["sign"]
LOGIC_OUTPUTS = [f"p{bit}" for bit in range(5)] + DAC_OUTPUTS + ["sample"]  # in the order of the wrapper's ports
REFERENCE = f"""vref refraw vss pulse(0 {{vdd}} {T_START - 50e-12:.6g} 100p 100p {0.5 / F_REF - 100e-12:.6g} {1 / F_REF:.6g})
xrefbuf ref refraw vddd vss sg13g2_buf_2"""
BRIDGES = """.model to_logic adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"""


# SETTLING RUN
# Ring and divider are behavioural in the phase domain, fitted to the ring at this corner; the divider counts exactly.
# Bias, PFD, pump with DAC, DAC drive and filter are transistors.

def settle_deck(setup, fit, icp, vctrl, stop, ring_c):
    first = math.ceil(fit.frequency(vctrl) * (T_START + PHASE_ERROR))
    raw = logic_interface(LOGIC_OUTPUTS[:-1])[0]
    # the divider here takes its threshold from the logic, so only the DAC's code and sign reach transistors
    dac_raw, dac_bridged, buffers = logic_interface(DAC_OUTPUTS)
    threshold_bits = [f"k{bit}" for bit in range(14)]
    threshold = " + ".join(f"{2 ** bit}*v({name})" for bit, name in enumerate(threshold_bits))
    filter_nodes = " ".join(f"v({node})={vctrl:.5f}" for node in ("vcp", "vctrl", "xfilter.n1"))
    return first, f"""
* gear takes half the Newton iterations of trap here; the ring's phase is a straight ramp to either method
.option method=gear
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* STIMULI WITH REAL EDGES
{REFERENCE}

* RING AND DIVIDER IN THE PHASE DOMAIN
* v(ph) counts ring cycles; the divider edge comes where it reaches the threshold that the logic accumulates
cph ph vss 1
bph vss ph i = {fit.expression("vctrl")}
* the ring's input capacitance on vctrl, measured at the corner
cvco_in vctrl vss {ring_c:.4g}
bthreshold threshold vss v = {threshold}
* both are held low for the first nanosecond, until the threshold from the logic is valid
bready ready vss v = 0.5*(1 + tanh((time - 1n)/50p))
bdiv divraw vss v = {{vdd}}*v(ready)*0.5*(1 + tanh(40*(v(ph) - v(threshold))))
bpulse pulseraw vss v = {{vdd}}*v(ready)*0.5*(tanh(40*(v(ph) - v(threshold))) - tanh(40*(v(ph) - v(threshold) - {M_DAC})))
* iso_tick rises M_DAC + 2 ring periods after each divider edge, where the divider clocks iso
btick iso_tick vss v = {{vdd}}*v(ready)*0.5*(1 + tanh(40*(v(ph) - v(threshold) - {M_DAC + 2})))
xdivbuf div divraw vddd vss sg13g2_buf_2
xpulsebuf dac_pulse pulseraw vddd vss sg13g2_buf_2

* TRANSISTOR BLOCKS
xbias vdda vdda iref_cp ib_amp ib_vco ib_cmp vdda vss bias
xpfd ref div vdda up upb dn dnb lead vdda vss pfd
xpump vcp vrep {bits(icp, 6, 'vdda')} {bits(32, 6, 'vdda')} {bits(32, 6, 'vdda')} vss up upb dn dnb
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 iref_cp ib_amp vdda vss cpdac
xdacdrv code0 code1 code2 code3 code4 code5 code6 sign dac_pulse div
+ src0 src1 src2 src3 src4 src5 src6 snk0 snk1 snk2 snk3 snk4 snk5 snk6 vsw vss dacdrv
xrail vdda vsw vdda vss railswitch
xfilter vcp vctrl vss iso vdda vdda {bits(TAP_MIDDLE, 8, 'vdda')} vdda vss loopfilter

* LOGIC IN COSIMULATION
vrstn rstn vss {{vdd}}
abridge_in [div rstn iso_tick] [d_div d_rstn d_iso_tick] to_logic
alogic [d_div d_rstn d_iso_tick] [{raw} {" ".join("o_" + name for name in threshold_bits)} o_sample o_iso] logic
.model logic d_cosim simulation="ivlng" sim_args=["settle_cosim"] delay=1p
abridge_out [{dac_raw} o_iso o_sample] [{dac_bridged} d_iso sample] from_logic
xisobuf iso d_iso vddd vss sg13g2_buf_2
abridge_threshold [{" ".join("o_" + name for name in threshold_bits)}] [{" ".join(threshold_bits)}] threshold_levels
.model threshold_levels dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
{BRIDGES}
{buffers}

.ic {filter_nodes} v(ph)=0
.tran 20p {stop:.6g} 0 200p
.control
run
wrdata settle.dat v(ph) v(ref) v(div) v(vctrl) v(iso_tick) v(iso) v(sample)
.endc
"""


SETTLE_COLUMNS = ["cycles", "ref", "div", "vctrl", "iso_tick", "iso", "sample"]


def settle_figures(data, vdd, stop):
    """Lock from the ring's mean frequency; cancellation from the ring's time error at the reference edges."""
    start = stop - WINDOW
    f_vco = measure.phase_frequency(data["time"], data["cycles"], start, stop)
    reference = measure.crossings(data["time"], data["ref"], vdd / 2)
    divider = measure.crossings(data["time"], data["div"], vdd / 2)
    if (divider >= start).sum() < 10:
        raise BenchError("fewer than ten divider edges in the last microsecond of the settling run")
    errors = measure.ring_time_error(data["time"], data["cycles"], reference, F_TARGET)
    late = reference >= start
    final = errors[late].mean()
    window = (data["time"] >= start) & (data["time"] <= stop)
    return {
        "lock_ppm": abs(measure.ppm(f_vco, F_TARGET)),
        "settle_f_vco_mhz": f_vco / 1e6,
        "settle_phase_error_start_ns": float(measure.phase_errors(reference, divider)[0] * 1e9),
        "settle_us": (measure.settled_time(reference, errors - final, SETTLED) - T_START) * 1e6,
        "settle_wander_ps": measure.detrended_rms(reference[late], errors[late]) * 1e12,
        "settle_cycle_wander_ps": float(np.diff(errors[late]).std() * 1e12),
        "settle_vctrl_ripple_mv": measure.peak_to_peak(data["time"], data["vctrl"], start, stop) * 1e3,
        "settle_vctrl_v": float(data["vctrl"][window].mean()),
    }


def settle_samples(data, vdd):
    """The settling run's iso against the sample marks, on the ring edges of its phase: sentences for the edges out
    of place, and the divider edges (from 0) whose comparisons are sample cycles."""
    level = vdd / 2
    divider = measure.crossings(data["time"], data["div"], level)
    marks = sample_marks(data["time"], data["sample"], divider, level)
    if not marks:
        raise BenchError("the settling run holds no sample cycle")
    clock = ring_edges(data["time"], data["cycles"])
    errors, complete, _ = sample_cycle_errors(data["time"], {"iso": data["iso"]}, clock, divider, marks, level)
    return errors, [mark + 1 for mark in complete]


# SAMPLE CYCLES
# A marked divider edge E announces a sample comparison at E+1. Each output edge is given as the divider edge it
# follows (0 for E, 1 for E+1) and the ring periods after that edge's own ring edge.

def sample_edges(m_dac=M_DAC):
    return {"az": ((0, m_dac + 1), (0, m_dac + 3)),
            "iso": ((0, m_dac + 2), (1, m_dac + 2)),
            "strobe": ((1, m_dac + 1), (1, m_dac + 2))}


def sample_marks(time, sample, divider, level):
    """Divider edges E after which the logic marks the coming comparison: sample high just before E+1."""
    if len(divider) < 2:
        return []
    high = np.interp(np.asarray(divider[1:]) - 20e-12, time, sample) > level
    return [int(index) for index in np.nonzero(high)[0]]


def launching_edge(clock, moment):
    """The ring edge that launched an event: the last one at or before it."""
    return int(np.searchsorted(clock, moment, side="right")) - 1


def sample_cycle_errors(time, signals, clock, divider, marks, level, m_dac=M_DAC):
    """az, iso and strobe edges (those of `signals`) that are missing, extra, or launched by another ring edge than
    the sample-cycle timing gives, each as a sentence, and the strobe's rising edge of each complete mark.

    A mark whose last edge would fall after the last ring edge is left out, and so is every edge from its start on.
    """
    clock, divider = np.asarray(clock, float), np.asarray(divider, float)
    if len(clock) < 2:
        raise BenchError("fewer than two ring edges to time the sample cycles by")
    period = float(np.median(np.diff(clock)))
    complete, horizon = [], time[-1]
    for mark in marks:
        if mark + 1 >= len(divider):
            raise BenchError(f"divider edge {mark} is marked but no edge follows it")
        last = launching_edge(clock, divider[mark + 1]) + m_dac + 3
        if last >= len(clock):
            horizon = min(horizon, divider[mark])
        else:
            complete.append(mark)
    errors, strobes = [], {}
    for name, (rise, fall) in sample_edges(m_dac).items():
        if name not in signals:
            continue
        for rising, (edge, periods) in ((True, rise), (False, fall)):
            direction = "rise" if rising else "fall"
            found = [moment for moment in measure.crossings(time, signals[name], level, rising) if moment < horizon]
            for mark in complete:
                expected = launching_edge(clock, divider[mark + edge]) + periods
                hits = [moment for moment in found if clock[expected] <= moment < clock[expected] + period]
                if hits:
                    found.remove(hits[0])
                    if name == "strobe" and rising:
                        strobes[mark] = hits[0]
                else:
                    errors.append(f"{name} does not {direction} {periods} ring periods after divider edge {mark + edge}")
            errors += [f"{name} makes a {direction} at {moment:.6g} s outside its place in a sample cycle" for moment in found]
    return errors, complete, strobes


def ring_edges(time, cycles):
    """Times at which the ring's phase in cycles reaches each whole cycle."""
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


# TRANSISTOR RUN
# Every analog block as transistors, started in lock with the divider's first edge a little late, for ten reference cycles.
# In lock the core has been awake since the wake state's 400 ns, so en is high at the operating point and the ring
# starts from n1 held low there. Started from en, M1's gate charge, less CKV's step, left vctrl 4 mV low at the first
# reference edge at ff_cold, and the ring takes 29 to 46 ns to come within 0.02 %; a locked loop holds neither.

def release_time():
    return T_START + CHECK_DELAY


def core_start(vctrl):
    """Operating-point lines of the decks that hold the whole core: the filter at vctrl and MP2's drain at vdd."""
    filter_nodes = " ".join(f"v({node})={vctrl:.5f}" for node in ("xcore.vcp", "vctrl", "xcore.xfilter.n1"))
    return f"""* With en low at the operating point, the ring's MSW leaves MP2's drain without a DC path, where Newton's steps
* fail at ff_cold; the node sits at vdd in standby.
.nodeset v(xcore.xvco.p2d)={{vdd}}
.ic {filter_nodes}"""


def locked_core(text, name="synth_core"):
    """The core as it runs in lock, as a subcircuit NAME_locked: the bias's output enable on bias_en, where the core
    has en.

    In lock the pump has been biased since the wake. Its mirrors take far longer than the transistor run's first
    24 ns to come back from standby (the wake run times them).
    """
    pattern = re.compile(rf"(?im)^(\.subckt\s+){re.escape(name)}(\s)")
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the netlist holds {len(pattern.findall(text))} definitions of {name}, expected one")
    bias = re.compile(r"(?im)^(xbias\s+bias_en\s+)en(\s)")
    if len(bias.findall(text)) != 1:
        raise BenchError("the core's bias does not take its output enable from en")
    text = pattern.sub(rf"\g<1>{name}_locked\g<2>", text)
    text = re.sub(rf"(?im)^(\.ends)\s+{re.escape(name)}\s*$", rf"\1 {name}_locked", text)
    return bias.sub(r"\g<1>bias_en\g<2>", text)


def core_with_logic(controls, tap, band, icp, release):
    """The core as it runs in lock with its controls on the nets named (en, pfd_en, rst, pre), loaded as in the IP,
    and the divider-domain logic in d_cosim, which leaves reset at release."""
    raw, bridged, buffers = logic_interface(LOGIC_OUTPUTS)
    return f"""* CORE
{locked_core((ROOT / "netlist/synth_core.spice").read_text())}
xcore ref vdda {controls} {bits(tap, 8, 'vdda')} {bits(band, 6, 'vdda')} {bits(icp, 6, 'vdda')}
+ {bits(32, 6, 'vdda')} {bits(32, 6, 'vdda')} vss
+ p0 p1 p2 p3 p4 code0 code1 code2 code3 code4 code5 code6 sign sample vss vdda
+ clk_out div lead residue vctrl {" ".join(f"cnt{bit}" for bit in range(12))} vdda vss synth_core_locked
cload clk_out vss 200f
* the logic's input cell on residue
xresiduein residue_in residue vddd vss sg13g2_buf_1

* LOGIC IN COSIMULATION
vrstn rstnraw vss pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})
abridge_in [div rstnraw residue_in] [d_div d_rstn d_residue] to_logic
alogic [d_div d_rstn d_residue] [{raw}] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim"] delay=1p
abridge_out [{raw}] [{bridged}] from_logic
{BRIDGES}
{buffers}"""


def transistor_deck(setup, band, icp, vctrl, stop):
    period = 1 / F_TARGET
    release = release_time()
    return f"""
.option method=trap
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* STIMULI WITH REAL EDGES
{REFERENCE}
ven enraw vss {{vdd}}
xenbuf en enraw vddd vss sg13g2_buf_2
vrst rstraw vss pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xrstbuf rst rstraw vddd vss sg13g2_buf_2

{core_with_logic("en en rst vss", TAP_MIDDLE, band, icp, release)}

{core_start(vctrl)}
.ic v(xcore.xvco.n1)=0
.tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
.control
run
wrdata transistors.dat v(xcore.vco_out) v(ref) v(div) v(vctrl) i(vdda) v(p0) v(p1) v(p2) v(p3) v(p4) v(sample) v(xcore.az) v(xcore.iso) v(xcore.strobe) v(residue) v(xcore.xfilter.n1) v(xcore.xfilter.cb)
.endc
"""


TRANSISTOR_COLUMNS = ["vco", "ref", "div", "vctrl", "supply", "p0", "p1", "p2", "p3", "p4", "sample", "az", "iso", "strobe",
                      "residue", "n1", "c1_bottom"]


# CORRECTION
# The R1-C1 node integrates the pump's net charge, which has the sign of the ring's lag on every cycle, so a loop that
# corrects raises it while the ring lags and lowers it while the ring leads, whether or not the lag is already
# shrinking. vctrl carries the pump and DAC pulses and a proportional part R1*i that falls with the lag, so neither
# two samples of it nor the trend of its cycle means give the sign of the correction. C1's bottom plate floats on
# sample cycles, so its voltage is read across both plates.

CORRECTION_FLOOR = 0.2e-3  # V on C1; a sample cycle's switch charge leaves under 0.05 mV
LAG_TREND_TOLERANCE = 2e-12  # s a cycle, the resolution of the edges at 50 steps a ring period


def cycle_means(time, value, edges):
    """Mean of a waveform over each interval between consecutive edges."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


def slope(values):
    """Least-squares slope of values against their index."""
    index = np.arange(len(values), dtype=float)
    return float(np.polyfit(index, values, 1)[0])


def correction(time, vctrl, integrator, edges, lag):
    """The loop's correction over the divider cycles between edges: the change of the integrating node's cycle means
    from the first cycle to the last, the slope of vctrl's cycle means, and the ring's mean lag and its trend (seconds
    at each edge, positive when the ring is late).

    A loop corrects when the node moves with the sign of the mean lag by at least CORRECTION_FLOOR and the lag's
    trend does not carry it away from zero by more than LAG_TREND_TOLERANCE a cycle.
    """
    try:
        time, vctrl, integrator, edges, lag = (np.asarray(values, dtype=float) for values in (time, vctrl, integrator, edges, lag))
    except (TypeError, ValueError):
        raise BenchError("the correction is read from numbers only") from None
    if time.ndim != 1 or len(time) < 2 or vctrl.shape != time.shape or integrator.shape != time.shape:
        raise BenchError("vctrl and the integrating node need one value at each time point")
    if edges.ndim != 1 or len(edges) < 3 or lag.shape != edges.shape:
        raise BenchError(f"the correction needs a lag at each of three divider edges or more, not {lag.size} at {edges.size}")
    if not all(np.isfinite(values).all() for values in (time, vctrl, integrator, edges, lag)):
        raise BenchError("the correction's input holds a value that is not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise BenchError("the run's time points or its divider edges do not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise BenchError("a divider edge lies outside the run")

    node = cycle_means(time, integrator, edges)
    change = float(node[-1] - node[0])
    trend = slope(lag)
    direction = np.sign(lag.mean())
    right = direction != 0 and change * direction >= CORRECTION_FLOOR and trend * direction <= LAG_TREND_TOLERANCE
    return {
        "check_ring_lag_mean_ps": float(lag.mean() * 1e12),
        "check_lag_trend_ps_per_cycle": trend * 1e12,
        "check_integrator_change_mv": change * 1e3,
        "check_vctrl_mean_slope_mv_per_cycle": slope(cycle_means(time, vctrl, edges)) * 1e3,
        "check_correction_right": int(right),
    }


def transistor_figures(data, vdd, stop):
    missing = [name for name in TRANSISTOR_COLUMNS if name not in data]
    if missing:
        raise BenchError(f"the transistor run gives no {', '.join(missing)}")
    time = data["time"]
    clock = measure.crossings(time, data["vco"], vdd / 2)
    reference = measure.crossings(time, data["ref"], vdd / 2)
    divider = measure.crossings(time, data["div"], vdd / 2)
    if len(reference) < 2:
        raise BenchError(f"the transistor run gave {len(reference)} reference edges")
    # The modulator can bring the last divider edge up to two ring periods ahead of a reference edge that falls at
    # the run's stop, where it would pair with the reference edge before.
    divider = divider[(divider >= T_START - 1e-9) & (divider < reference[-1] + 0.5 / F_REF)]
    if len(divider) < CHECK_CYCLES - 1:
        raise BenchError(f"the transistor run gave {len(divider)} divider edges for {CHECK_CYCLES} reference cycles")
    counts = measure.period_counts(clock, divider)
    ratios = measure.levels_at(time, [data[f"p{bit}"] for bit in range(5)], divider[:-1] - 20e-12, vdd / 2)
    errors = measure.phase_errors(reference, divider)

    # The modulator moves each divider edge by s[k] ring periods, which the DAC cancels at the pump, so the ring's
    # own error is what the loop corrects.
    modulation = np.concatenate([[0.0], np.cumsum(counts - RATIO)]) / F_TARGET
    lag = errors - modulation
    # The logic takes the first edge in reset, and that edge comes about 250 ps later after its ring edge than the
    # others do, so the reading starts at the next one.
    reading = correction(time, data["vctrl"], data["n1"] - data["c1_bottom"], divider[LOGIC_RESET_EDGES:],
                         lag[LOGIC_RESET_EDGES:])
    first, last = np.interp(divider[0], time, data["vctrl"]), np.interp(divider[-1], time, data["vctrl"])
    level = vdd / 2
    marks = sample_marks(time, data["sample"], divider, level)
    if not marks:
        raise BenchError("the transistor run holds no sample cycle")
    signals = {name: data[name] for name in ("az", "iso", "strobe")}
    timing, complete, strobes = sample_cycle_errors(time, signals, clock, divider, marks, level)
    for sentence in timing:
        print(f"check_sample_timing: {sentence}")
    for mark in complete:
        # the logic takes residue at the second divider edge after the strobe, E+3 for a mark at E
        if mark not in strobes or mark + 3 >= len(divider):
            continue
        held = np.interp(divider[mark + 3] - 20e-12, time, data["residue"]) > level
        print(f"check_sample_residue_edge{mark + 1} = {int(held)}")
    return {
        "check_sample_cycles": len(complete),
        "check_sample_timing_errors": len(timing),
        "check_periods": len(counts),
        "check_count_errors": int(np.sum(counts != ratios)),
        "check_phase_error_start_ps": float(errors[0] * 1e12),
        "check_vctrl_change_mv": float((last - first) * 1e3),
        **reading,
        "power_mw": measure.average_power(time, data["supply"], vdd, T_START, stop) * 1e3,
        "samples": [mark + 1 for mark in complete],
    }


# STANDBY RUN
# The whole core on transistors as the logic holds it in standby: bias on, ring and output buffer off, pump held,
# divider reset with the reset word on p, DAC code and sample low, counter cleared, each block on a supply of its
# own. The reference keeps running, since it clocks the logic.

STANDBY_SKIPPED = 1
STANDBY_CYCLES = 4
STANDBY_STEP = 50e-12
# the ring is stopped, so only the reference's edges need short steps, and the truncation error control finds them
STANDBY_MAX_STEP = 200e-12


def standby_window():
    start = T_START + STANDBY_SKIPPED / F_REF
    return start, deck_time(start + STANDBY_CYCLES / F_REF)


def standby_deck(setup, band, icp, vctrl):
    # imported here because power imports this bench
    import power

    core, instances = power.split_supplies((ROOT / "netlist/synth_core.spice").read_text())
    stop = standby_window()[1]
    supplies = " ".join(f"vdd_{instance}" for instance in instances)
    sources = "\n".join(f"v_{instance} vdd_{instance} 0 {{vdd}}" for instance in instances)
    currents = " ".join(f"i(v_{instance})" for instance in instances)
    return instances, f"""
.option method=trap
vddd vddd 0 {{vdd}}
vss vss 0 0
{core}
* BLOCK SUPPLIES
{sources}

* STIMULI WITH REAL EDGES
{REFERENCE}

* CORE
* bias_en high, en, pfd_en and pre low, rst high, p at the reset word N_INT, code, sign and sample low, win low, clr high
xcore ref vddd vss vss vddd vss {bits(TAP_MIDDLE, 8, 'vddd')} {bits(band, 6, 'vddd')} {bits(icp, 6, 'vddd')}
+ {bits(32, 6, 'vddd')} {bits(32, 6, 'vddd')} vss
+ {bits(N_INT, 5, 'vddd')} {bits(0, 7, 'vddd')} vss vss vss vddd
+ clk_out div lead residue vctrl {" ".join(f"cnt{bit}" for bit in range(12))} {supplies} vss {power.CORE}_split
cload clk_out vss 200f
xresiduein residue_in residue vddd vss sg13g2_buf_1

{core_start(vctrl)}
.tran {STANDBY_STEP:.4g} {stop:.6g} 0 {STANDBY_MAX_STEP:.4g}
.control
run
wrdata standby.dat {currents}
.endc
"""


def standby_figures(data, instances, locked_power, vdd, start, stop):
    """Each block's standby current and their sum in amperes, and the sum over the locked current."""
    missing = [instance for instance in instances if instance not in data]
    if missing:
        raise BenchError(f"the standby run gives no current of {', '.join(missing)}")
    if not locked_power > 0:
        raise BenchError(f"a locked power of {locked_power:.3g} W gives no standby fraction")
    blocks = {instance: measure.average_current(data["time"], data[instance], start, stop) for instance in instances}
    total = sum(blocks.values())
    return blocks, total, total / (locked_power / vdd)


# WAKE RUN
# The pump's UP and DN currents and the comparator's bias current after en rises, each pump from a bias of its own,
# with vcp held at the control voltage. The sequencer starts the PFD WAKE_CYCLES + 1 reference cycles after en.

WAKE_EN = 20e-9
WAKE_RUN = 400e-9
WAKE_FINAL = 50e-9  # the last stretch of the run, whose mean is the settled current
WAKE_TOLERANCE = 0.01
WAKE_COLUMNS = ["up", "down", "comparator"]
WAKE_MAX_STEP = 200e-12  # the currents settle over tens of nanoseconds


def wake_cycles(text):
    """WAKE_CYCLES of the sequencer's source."""
    found = re.findall(r"localparam\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*WAKE_CYCLES\s*=\s*(\d+)'d(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"the sequencer gives WAKE_CYCLES {len(found)} times in a form read here")
    high, width, value = (int(word) for word in found[0])
    if width != high + 1 or value >= 1 << width:
        raise BenchError(f"WAKE_CYCLES does not fit its {high + 1} bits")
    return value


def wake_window(cycles):
    """The WAKE state counts its timer down from cycles to zero and ARM starts the PFD on the next edge, so the PFD's
    first pump pulse comes on the reference edge cycles + 2 edges after en."""
    return (cycles + 2) / F_REF


def wake_deck(setup, icp, vctrl):
    stop = WAKE_EN + WAKE_RUN
    copies = []
    for name, switched in (("up", "vddd vss vss vddd"), ("down", "vss vddd vddd vss")):
        copies.append(f"""vcp_{name} vcp_{name} vss {vctrl:.5f}
xbias_{name} vddd en iref_{name} amp_{name} vco_{name} cmp_{name} vddd vss bias
xpump_{name} vcp_{name} vrep_{name} {bits(icp, 6, 'vddd')} {bits(32, 6, 'vddd')} {bits(32, 6, 'vddd')} vss {switched}
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss iref_{name} amp_{name} vddd vss cpdac""")
    return f"""
* gear, because trap rings from step to step in the current through an ammeter into a diode
.option method=gear
vddd vddd 0 {{vdd}}
vss vss 0 0
ven enraw vss pwl(0 0 {WAKE_EN - 50e-12:.6g} 0 {WAKE_EN + 50e-12:.6g} {{vdd}})
xenbuf en enraw vddd vss sg13g2_buf_2

* PUMP
{chr(10).join(copies)}

* COMPARATOR ON THE UP COPY'S BIAS
* its stages take their levels at the first sample cycle's zeroing, after lock, so the wake is that of ib_cmp
v_cmp cmp_up cmp_in 0
xsense vcp_up vss vss residue cmp_in en vddd vss chargesense
xresiduein residue_in residue vddd vss sg13g2_buf_1

.tran 50p {stop:.6g} 0 {WAKE_MAX_STEP:.4g}
.control
run
wrdata wake.dat i(vcp_up) i(vcp_down) i(v_cmp) v(en)
.endc
"""


def wake_figures(data, vdd):
    """Time from en crossing VDD/2 to the last moment each current lies more than WAKE_TOLERANCE of its settled value
    away from it, in seconds by column, and the settled values."""
    missing = [name for name in (*WAKE_COLUMNS, "en") if name not in data]
    if missing:
        raise BenchError(f"the wake run gives no {', '.join(missing)}")
    time = data["time"]
    rising = measure.crossings(time, data["en"], vdd / 2)
    if len(rising) != 1:
        raise BenchError(f"en crosses VDD/2 {len(rising)} times in the wake run, not once")
    times, settled = {}, {}
    for name in WAKE_COLUMNS:
        tail = time >= time[-1] - WAKE_FINAL
        final = float(data[name][tail].mean())
        if not abs(final) > 0:
            raise BenchError(f"{name} settles at no current")
        drift = float(np.ptp(data[name][tail])) / abs(final)
        if drift > WAKE_TOLERANCE:
            raise BenchError(f"{name} still moves by {drift * 100:.3g} % over the last {WAKE_FINAL * 1e9:.0f} ns")
        after = time >= rising[0]
        moment = measure.settled_time(time[after], data[name][after] / final - 1, WAKE_TOLERANCE)
        times[name], settled[name] = moment - rising[0], final
    return times, settled


def read_table(setup, name, columns):
    """ngspice's wrdata repeats time before each vector; keep the first time column and the values."""
    raw = setup.folder / f"{name}.dat"
    if not raw.is_file():
        raise BenchError(f"{raw} is missing")
    clean = setup.folder / f"{name}.table"
    with open(raw) as source, open(clean, "w") as target:
        for line in source:
            words = line.split()
            if words:
                target.write(" ".join([words[0], *words[1::2]]) + "\n")
    return measure.read_wrdata(clean, columns)


# MODEL AGAINST THE TRANSISTORS
# The model takes the ring and pump that this bench measured, and the filter and the DAC from the model's own block
# decks at the same corner, and starts from each run's own preset and first phase error.

COMPARE_STEP = 1e-9


def model_params(setup, fit, up, down):
    # imported here because model.blocks imports this bench
    from model import blocks
    from model.params import BANDS, CornerParams

    middle = setup.vdd / 2
    try:
        bench = blocks.Bench(setup.corner, setup.folder / "blocks")
        gains = blocks.dac_gains(bench, middle, up, down, ICP_NOMINAL_CODE, probe=False)
        values = blocks.filter_values(bench)
    except blocks.BlockError as error:
        raise BenchError(f"model comparison: {error}") from None

    points = middle + np.linspace(-0.2, 0.2, 9)
    row = np.array([fit.frequency(point) for point in points])
    params = CornerParams(corner=setup.corner, vdd=setup.vdd, temp=bench.temp, vctrl_points=points,
                          ring_hz=np.tile(row, (BANDS, 1)))
    params.icp_unit_up, params.icp_unit_dn = up / ICP_NOMINAL_CODE, down / ICP_NOMINAL_CODE
    # both runs hold the trims at mid-scale, where the trim step has no part
    params.dac_gain_up, params.dac_gain_dn, params.trim_step = gains[0], gains[1], 0.0
    for name, value in values.items():
        setattr(params, name, float(value))
    params.source = {"measured": "ring fit and pump of the loop bench, DAC gains and filter values at the corner",
                     "assumed": "every band takes the preset band's fit; PFD reset width"}
    return params


def trajectory(name, data, band, icp, vctrl, late, samples):
    """vctrl from the first reference edge on, on an even grid, with the run's preset and its sample comparisons
    (numbered from the run's first divider edge)."""
    time = np.arange(T_START, data["time"][-1], COMPARE_STEP)
    preset = {"band": band, "icp": icp, "trim_up": 32, "trim_dn": 32, "vctrl": vctrl, "n_int": N_INT,
              "fraction": FRACTION, "first_reference_s": T_START, "late_s": late, "reset_edges": LOGIC_RESET_EDGES,
              "samples": list(samples)}
    return step_agreement.Trajectory(name, time, np.interp(time, data["time"], data["vctrl"]), preset)


def standby_runs(setup, band, icp, vctrl, pool):
    """The standby and wake runs, submitted to pool: the standby run's block names and both runs' futures."""
    instances, standby = standby_deck(setup, band, icp, vctrl)
    standby_job = pool.submit(run_timed, setup, "standby", standby)
    wake_job = pool.submit(run_timed, setup, "wake", wake_deck(setup, icp, vctrl))
    return instances, standby_job, wake_job


def standby_part(setup, instances, standby_cpu, wake_cpu, locked_power):
    """The standby and wake runs' figures; the fraction only against a locked power."""
    data = read_table(setup, "standby", instances)
    print(f"standby_cpu_s = {standby_cpu:.0f}")
    start, stop = standby_window()
    if locked_power is None:
        blocks = {instance: measure.average_current(data["time"], data[instance], start, stop) for instance in instances}
    else:
        blocks, total, fraction = standby_figures(data, instances, locked_power, setup.vdd, start, stop)
    for instance, current in blocks.items():
        print(f"standby_{instance.removeprefix('x')}_ua = {current * 1e6:.4g}")
    print(f"standby_current_ua = {sum(blocks.values()) * 1e6:.4g}")
    if locked_power is not None:
        print(f"standby_fraction = {fraction:.4g}")

    data = read_table(setup, "wake", [*WAKE_COLUMNS, "en"])
    print(f"wake_cpu_s = {wake_cpu:.0f}")
    times, settled = wake_figures(data, setup.vdd)
    for name in WAKE_COLUMNS:
        print(f"wake_{name}_ns = {times[name] * 1e9:.4g}\nwake_{name}_ua = {abs(settled[name]) * 1e6:.4g}")
    window = wake_window(wake_cycles((ROOT / "rtl/sequencer.sv").read_text()))
    print(f"wake_window_ns = {window * 1e9:.4g}\nwake_margin_ns = {(window - max(times.values())) * 1e9:.4g}")


def closure_schedule(setup):
    """The logic's start-up closure, with the PFD's lead on the divider's release at the wake printed."""
    # imported here because closure imports this bench
    import closure

    found = closure.closures(closure.run_schedule(setup))
    if len(found) != 2:
        raise BenchError(f"the closure schedule holds {len(found)} closures, not a start-up and a wake")
    print(f"closure_wake_pfd_lead_edges = {closure.pfd_lead(found[1])}")
    return found[0]


def closure_run(setup, band, icp, startup):
    import closure

    return run_timed(setup, "closure", closure.closure_deck(setup, band, icp, startup))


def closure_part(setup, startup, text, cpu):
    """The closure run's figures, with the start-up closure replayed."""
    import closure

    data = read_table(setup, "closure", closure.COLUMNS)
    print(f"closure_cpu_s = {cpu:.0f}")
    _, changes = closure.replay(startup)
    inputs = [*measure.crossings(data["time"], data["div"], setup.vdd / 2), closure.release_time(changes) + CHECK_DELAY]
    print(f"closure_time_reversals = {reversals(text, inputs)}")
    for name, value in closure.closure_figures(data, setup.vdd, startup).items():
        print(f"{name} = {value:.6g}")


def use_extracted_cpdac(setup):
    """The drawn pump's extraction in place of its schematic, as the configuration has it."""
    extracted = ROOT / "build/layout/cpdac_extracted.spice"
    if not extracted.is_file():
        raise BenchError(f"{extracted} is missing; run make extract")
    leaves = [path for path in sorted((ROOT / "build/netlist").glob("*.spice")) if path.name != "cpdac.spice"]
    setup.netlist.write_text("".join(path.read_text() for path in [*leaves, extracted]))


def check_part(setup, band, icp, vctrl, args):
    """The transistor run alone and its figures."""
    stop = deck_time(T_START + args.cycles / F_REF)
    compile_logic(setup, "loop_cosim", not args.no_cancel)
    text, cpu = run_timed(setup, "transistors", transistor_deck(setup, band, icp, vctrl, stop))
    data = read_table(setup, "transistors", TRANSISTOR_COLUMNS)
    print(f"ratio = {RATIO:.6g}\nn_int = {N_INT}\nfraction = {FRACTION}\ncheck_cpu_s = {cpu:.0f}")
    inputs = [*measure.crossings(data["time"], data["div"], setup.vdd / 2), release_time(),
              *measure.crossings(data["time"], data["residue"], setup.vdd / 2),
              *measure.crossings(data["time"], data["residue"], setup.vdd / 2, rising=False)]
    print(f"check_time_reversals = {reversals(text, inputs)}")
    figures = transistor_figures(data, setup.vdd, stop)
    figures.pop("samples")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--no-cancel", action="store_true", help="hold the DAC at zero")
    parser.add_argument("--cycles", type=int, default=CHECK_CYCLES, help="reference cycles of the transistor run")
    parser.add_argument("--standby-only", action="store_true", help="the standby and wake runs alone, without a fraction")
    parser.add_argument("--ratio", type=float, default=RATIO, help="divide ratio, 10.0 to 19.2")
    parser.add_argument("--check-only", action="store_true",
                        help="the presets and the transistor run alone; by hand on the drawn pump's extraction")
    parser.add_argument("--closure-only", action="store_true",
                        help="the presets and the closure run alone, with the logic's own closure schedule")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at a time")
    args = parser.parse_args()
    set_ratio(args.ratio)
    setup = Setup(args)
    if (args.check_only or args.closure_only) and not os.environ.get("SIGNOFF_DIR"):
        use_extracted_cpdac(setup)

    # PRESETS MEASURED AT THIS CORNER
    band, fit = ring_gain(setup)
    vctrl = fit.vctrl_for(F_TARGET)
    kvco = fit.gain(vctrl)
    up, down = pump_current(setup, vctrl, ICP_NOMINAL_CODE)
    unit = (up + down) / 2 / ICP_NOMINAL_CODE
    icp = max(1, min(63, round(ICP_NOMINAL_CODE * (ICP_UNIT / unit) * (KVCO_NOMINAL / kvco))))
    print(f"band = {band}\nkvco_mhz_per_v = {kvco / 1e6:.4g}\nvctrl_preset = {vctrl:.4f}")
    print(f"icp_up_ua = {up * 1e6:.4g}\nicp_dn_ua = {down * 1e6:.4g}\nicp_code = {icp}")
    if args.standby_only:
        with ThreadPoolExecutor(min(setup.jobs, 2)) as pool:
            instances, standby_job, wake_job = standby_runs(setup, band, icp, vctrl, pool)
        standby_part(setup, instances, standby_job.result()[1], wake_job.result()[1], None)
        return
    if args.check_only:
        check_part(setup, band, icp, vctrl, args)
        return
    startup = closure_schedule(setup)
    if args.closure_only:
        compile_logic(setup, "loop_cosim", not args.no_cancel)
        closure_part(setup, startup, *closure_run(setup, band, icp, startup))
        print(f"cpu_s = {measure.cpu_seconds():.0f}")
        return

    # SETTLING, TRANSISTOR, STANDBY AND WAKE RUNS, SIDE BY SIDE
    # The model's block decks take the first place to come free, so the chain is as long as the settling run.
    settle_stop = deck_time(T_START + SETTLE + WINDOW)
    # imported here because model.blocks imports this bench
    from model import blocks
    try:
        ring_c = blocks.ring_input(blocks.Bench(setup.corner, setup.folder / "blocks"))
    except blocks.BlockError as error:
        raise BenchError(f"ring input: {error}") from None
    print(f"ring_input_ff = {ring_c * 1e15:.4g}")
    first, settle = settle_deck(setup, fit, icp, vctrl, settle_stop, ring_c)
    compile_logic(setup, "settle_cosim", not args.no_cancel, FIRST_THRESHOLD=first)
    check_stop = deck_time(T_START + args.cycles / F_REF)
    compile_logic(setup, "loop_cosim", not args.no_cancel)
    with ThreadPoolExecutor(setup.jobs) as pool:
        settle_job = pool.submit(run_timed, setup, "settle", settle)
        check_job = pool.submit(run_timed, setup, "transistors", transistor_deck(setup, band, icp, vctrl, check_stop))
        instances, standby_job, wake_job = standby_runs(setup, band, icp, vctrl, pool)
        params_job = pool.submit(model_params, setup, fit, up, down)
        closure_job = pool.submit(closure_run, setup, band, icp, startup)
        settle_text, settle_cpu = settle_job.result()
        check_text, check_cpu = check_job.result()

    data = read_table(setup, "settle", SETTLE_COLUMNS)
    timing, samples = settle_samples(data, setup.vdd)
    for sentence in timing:
        print(f"settle_sample_timing: {sentence}")
    print(f"settle_sample_cycles = {len(samples)}\nsettle_sample_timing_errors = {len(timing)}")
    runs = [trajectory("settle", data, band, icp, vctrl, first / fit.frequency(vctrl) - T_START, samples)]
    print(f"settle_cpu_s = {settle_cpu:.0f}")
    inputs = [*measure.crossings(data["time"], data["div"], setup.vdd / 2),
              *measure.crossings(data["time"], data["iso_tick"], setup.vdd / 2)]
    print(f"settle_time_reversals = {reversals(settle_text, inputs)}")
    for name, value in settle_figures(data, setup.vdd, settle_stop).items():
        # a run that never settles gives no settling time, and says so
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name}_never = 1")

    data = read_table(setup, "transistors", TRANSISTOR_COLUMNS)
    print(f"check_cpu_s = {check_cpu:.0f}")
    inputs = [*measure.crossings(data["time"], data["div"], setup.vdd / 2), release_time(),
              *measure.crossings(data["time"], data["residue"], setup.vdd / 2),
              *measure.crossings(data["time"], data["residue"], setup.vdd / 2, rising=False)]
    print(f"check_time_reversals = {reversals(check_text, inputs)}")
    figures = transistor_figures(data, setup.vdd, check_stop)
    samples = figures.pop("samples")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    runs.append(trajectory("check", data, band, icp, vctrl, figures["check_phase_error_start_ps"] * 1e-12, samples))

    closure_part(setup, startup, *closure_job.result())

    # STANDBY AGAINST LOCK
    standby_part(setup, instances, standby_job.result()[1], wake_job.result()[1], figures["power_mw"] * 1e-3)

    # MODEL AGAINST THE TRANSISTORS
    params = params_job.result()
    worst, each = step_agreement.step_error_pct(params, runs)
    for name, value in each.items():
        print(f"step_error_{name}_pct = {value:.4g}")
    print(f"step_error_pct = {worst:.4g}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")


if __name__ == "__main__":
    # The closure run's module imports this bench as loop, a second copy with a BenchError of its own.
    import closure
    try:
        main()
    except (BenchError, closure.loop.BenchError, measure.MeasureError, step_agreement.AgreementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
