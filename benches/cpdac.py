#!/usr/bin/env python3
import argparse
import ctypes
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

F_REF = loop.F_REF
F_TARGET = loop.F_TARGET
T_VCO = 1 / F_TARGET
N_INT, FRACTION = loop.N_INT, loop.FRACTION
M_DAC = 2
STEP_SHIFT = 4  # the register's default, a quarter of a trim code per update
SEED_TRIM = 32
TAP_MIDDLE = loop.TAP_MIDDLE

# Divider edges of the LMS run, 1250 sample cycles. The trims drift slowly, because the requantizer's error
# outweighs the gain term near the median of |s|: from mid-scale a sink 6 % strong stayed within three codes of
# 32 for 12000 edges and reached its mark after about 30000.
LMS_EDGES = 40000

# zero fraction: the integer ratio and the edges of the run in which both trims must hold
INTEGER_RATIO = 15
INTEGER_EDGES = 4000

# time a trim's mirrors get after the trim changes, before the next sample is zeroed
TRIM_SETTLE = 40e-9
EDGE = 50e-12  # ramp of the kit buffers' source waveforms
# The comparator's cycles stopped on a time step too small at the bias's node pb at tt with a 1 ns step
# limit, as the threshold circuit had at its start-up node, so both run at 0.2 ns.
MAX_STEP = 0.2e-9
# The filter starts on the middle of the window from initial conditions in place of its 300 ns precharge. The
# kit's MIM capacitor has a series resistor, so the node inside it gets its own condition, or its plate starts
# from zero whatever the condition on vcp says.
FILTER_START = ("vcp", "vctrl", "xfilter.n1", "xfilter.xc2.1", "xfilter.xc3.1")
START_TOLERANCE = 0.05
POWER_UP = 10e-9
POWER_SETTLE = 90e-9
# The comparator decides 1.8 to 5.4 ns after the strobe falls, so residue is read where the logic reads it, just
# before the divider edge that follows the sample comparison.
RESIDUE_READ = 0.2e-9

# gain points: pump pulses of s ring periods and DAC pulses of a code, each polarity at two points
PUMP_POINTS = (0.25, 1.0)
DAC_POINTS = (8, 32)

# locked reference cycles for the spur; the first is left out of the tone
SPUR_CYCLES = 4

# comparator agreement: trim offsets around the converged trims, each with the last sink and source sample
CHECK_STEPS = (-2, 0, 2)


class BenchError(Exception):
    pass


# NGSPICE IN THIS PROCESS

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                     r"singular matrix|circuit not parsed|Unable to find definition|Too (few|many) parameters")

RECOVERED = re.compile(r"^Note: (Dynamic gmin|Source) stepping completed")

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """libngspice, loaded once, so that a circuit and its mismatch draw stay in memory across many transients."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.fresh = []
        self.exited = None
        self.loaded = 0
        try:
            self.library = ctypes.CDLL("libngspice.so")
        except OSError as error:
            raise BenchError(f"libngspice is not installed: {error}") from None
        # the callbacks must outlive the library's use of them
        self.callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        for line in self.init_lines():
            self.command(line)

    @staticmethod
    def init_lines():
        """The shared library reads no .spiceinit, so its lines are given here: signoff's where it made one."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = Path(folder) / ".spiceinit" if folder else None
        if path and path.is_file():
            lines = [line.strip() for line in path.read_text().splitlines()]
            lines = [line for line in lines if line and not line.startswith("*")]
        else:
            lines = ["set ng_nomodcheck", *(f"osdi {path}" for path in sorted(OSDI.glob("*.osdi")))]
        return ["set num_threads=1", *lines]

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        self.fresh.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _check(self, what, status):
        bad = [line for line in self.fresh if FAILURE.search(line)]
        # A first Newton pass of an operating point can meet a singular matrix at the bias; ngspice then steps gmin
        # and its result stands once the stepping completes.
        if any(RECOVERED.search(line) for line in self.fresh):
            bad = [line for line in bad if "singular matrix" not in line]
        self.fresh = []
        if status != 0 or bad or self.exited is not None:
            self.log.flush()
            reason = bad[0] if bad else f"status {status}" if status else f"ngspice exited with {self.exited}"
            raise BenchError(f"ngspice failed on {what}: {reason.strip()}")

    def command(self, text):
        self.fresh = []
        self._check(text.split()[0] if text.split() else "an empty command", self.library.ngSpice_Command(text.encode()))

    def circuit(self, text):
        """Loads a circuit, which becomes the current one; gives its handle for select."""
        self.fresh = []
        lines = [line.encode() for line in text.splitlines()] + [None]
        self._check("the circuit", self.library.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines)))
        self.loaded += 1
        return self.loaded

    def select(self, handle):
        # ngspice numbers its circuits from the newest
        self.command(f"setcirc {self.loaded - handle + 1}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise BenchError(f"ngspice holds no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


# TESTBENCH
# Pump, DAC drive, filter, comparator, bias and PFD as transistors. Every timing input comes from a kit buffer,
# and the code and trim inputs are levels. vmeas is an ammeter between the pump's output and vcp.

STIMULI = ("ref", "div", "dac_pulse", "az", "iso", "strobe", "pre")
CODES = tuple(f"code{bit}" for bit in range(7)) + ("sign",)
TRIMS = tuple(f"tu{bit}" for bit in range(6)) + tuple(f"td{bit}" for bit in range(6))
SAVED = ["v(vcp)", "v(vctrl)", "i(vmeas)", "v(residue)", "v(up)", "v(dn)"]

# Codes and trims change this long after a stop, with the same ramp as the stimuli, because a source stepped
# at the time the transient stands on left ngspice with a time step too small at the bias nodes.
LEVEL_DELAY = 0.3e-9


def trim_levels(trim_up, trim_dn):
    return {**{f"tu{bit}": trim_up >> bit & 1 for bit in range(6)}, **{f"td{bit}": trim_dn >> bit & 1 for bit in range(6)}}


def code_levels(code, sign):
    return {**{f"code{bit}": code >> bit & 1 for bit in range(7)}, "sign": sign}


def source(name, node, level, vdd):
    """A PWL source at its first level; a high level rises with the supply."""
    return f"v{name} {node} vss pwl(0 0 {POWER_UP:.4g} {level * vdd})"


# A sample cycle's net charge is a few fC, so the charge tolerance must sit well below ngspice's default of 10 fC.
# The nominal run's checks leave several mV on C2 and its spur cycles a ripple of hundreds of uV, so they keep the
# default reltol, which costs about a quarter of the CPU time.
TIGHT = "method=gear reltol=1e-4 chgtol=1e-16"
CHECKED = "method=gear chgtol=1e-16"
# The comparator's checks near the converged trims leave well under a millivolt on C2.
CHECK_OPTIONS = TIGHT


def testbench(setup, icp, levels, options=TIGHT):
    bits = loop.bits
    vdd = setup.vdd
    stimuli = "\n".join(f"{source(name, name + '_raw', 0, vdd)}\nxb{name} {name} {name}_raw vdd vss sg13g2_buf_2"
                        for name in STIMULI)
    codes = "\n".join(f"{source(name, name + '_raw', levels[name], vdd)}\nxb{name} {name} {name}_raw vdd vss sg13g2_buf_1"
                      for name in CODES)
    trims = "\n".join(source(name, name, levels[name], vdd) for name in TRIMS)
    drive = " ".join(f"src{bit}" for bit in range(7)) + " " + " ".join(f"snk{bit}" for bit in range(7))
    middle = vdd / 2
    return f"""* runtilesynth cpdac trim bench at {setup.corner}
{setup.includes(levels=False)}
.option {options}
* the supply ramps up from zero, so no operating point of the latches has to be solved
vdd vdd 0 pwl(0 0 {POWER_UP:.4g} {vdd})
vss vss 0 0

* BIAS AND ITS RING LOAD
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4

* PFD, PUMP AND DAC
xpfd ref div vdd up upb dn dnb lead vdd vss pfd
{trims}
xpump pump_out vrep {bits(icp, 6)} {" ".join(TRIMS)} vss up upb dn dnb
+ {drive} iref_cp ib_amp vdd vss cpdac
vmeas pump_out vcp 0
xdacdrv {" ".join(CODES)} dac_pulse div {drive} vdd vss dacdrv

* FILTER AND COMPARATOR
xfilter vcp vctrl pre iso vdd vdd {bits(TAP_MIDDLE, 8)} vdd vss loopfilter
xcmp vcp az strobe residue ib_cmp vdd vdd vss chargesense

* LOGIC AND DIVIDER OUTPUTS FROM KIT CELLS
{codes}
{stimuli}

.ic {" ".join(f"v({node})={middle:.4f}" for node in FILTER_START)}
.end
"""


class Bench:
    """The testbench loaded once, run as one transient that stops after each stretch of stimuli."""

    def __init__(self, setup, spice, icp, trims=(SEED_TRIM, SEED_TRIM), options=TIGHT, kind="bench"):
        self.setup, self.spice, self.vdd = setup, spice, setup.vdd
        self.levels = {name: 0 for name in STIMULI} | code_levels(0, 0) | trim_levels(*trims)
        self.trims = trims
        self.now = 0.0
        self.injected = 0.0
        self.steps = []
        deck = setup.folder / f"cpdac_{kind}.sp"
        if kind == "bench":
            deck.write_text(testbench(setup, icp, self.levels, options))
            saved = SAVED
        else:
            deck.write_text(threshold_testbench(setup, icp, self.levels, options))
            saved = THRESHOLD_SAVED
        spice.circuit(deck.read_text())
        spice.command("save time " + " ".join(saved))
        spice.command(f"stop when time > {POWER_UP + POWER_SETTLE:.4g}")
        spice.command(f"tran 0.1n 1 0 {MAX_STEP if kind == 'bench' else THRESHOLD_MAX_STEP} uic")
        self.now = float(spice.vector("time")[-1])
        start = float(spice.vector("v(vcp)")[-1])
        if abs(start - self.vdd / 2) > START_TOLERANCE:
            raise BenchError(f"vcp stands at {start:.3g} V after the power-up, not near the window's middle; "
                             "the filter's initial conditions did not take")

    def set_levels(self, wanted):
        """Code or trim inputs, changed by a ramp shortly after now; gives whether any changed."""
        at = self.now + LEVEL_DELAY
        toggles = {name: [at] for name, level in wanted.items() if self.levels[name] != level}
        self.schedule(toggles)
        return bool(toggles)

    def set_trims(self, trim_up, trim_dn):
        self.trims = (trim_up, trim_dn)
        return self.set_levels(trim_levels(trim_up, trim_dn))

    def set_code(self, code, sign):
        return self.set_levels(code_levels(code, sign))

    def schedule(self, toggles):
        """Each named source toggles at the given times from its present level; before now its waveform is flat.
        A source is scheduled at most once between two stops."""
        for name, times in toggles.items():
            times = sorted(times)
            if times and times[0] - EDGE / 2 <= self.now:
                raise BenchError(f"{name} toggles at {times[0]:.4g} s, before the transient's time {self.now:.4g} s")
            level = self.levels[name]
            points = [0.0, level, self.now, level]
            for moment in times:
                points += [moment - EDGE / 2, level]
                level ^= 1
                points += [moment + EDGE / 2, level]
            self.levels[name] = level
            values = " ".join(f"{value * self.vdd:.6g}" if index % 2 else f"{value:.6g}"
                              for index, value in enumerate(points))
            self.spice.command(f"alter @v{name}[pwl] = [ {values} ]")

    def run_to(self, stop):
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {stop:.12g}")
        self.spice.command("resume")
        time = self.spice.vector("time")
        if time[-1] < stop:
            raise BenchError(f"the transient stopped at {time[-1]:.4g} s before {stop:.4g} s")
        self.now = float(time[-1])
        return time

    # SAMPLE CYCLE

    def sample(self, s_before, s_edge, code, sign, trims):
        """One sample comparison at the given trims: zeroing and iso from the edge before, the pump pulse of s_edge
        ring periods and the edge's DAC pulse, then the strobe. Gives the comparator's residue."""
        settle = TRIM_SETTLE if self.set_trims(*trims) else 1e-9
        self.set_code(code, sign)
        start = self.now + settle
        az = start + 0.2e-9
        edge_before = az - (M_DAC + 1) * T_VCO
        reference = edge_before - s_before * T_VCO + 1 / F_REF
        divider = reference + s_edge * T_VCO
        self.schedule({
            "az": [az, az + 2 * T_VCO],
            "iso": [az + T_VCO, divider + (M_DAC + 2) * T_VCO],
            "ref": [reference, reference + 3e-9],
            "div": [divider, divider + (M_DAC + 1) * T_VCO],
            "dac_pulse": [divider, divider + M_DAC * T_VCO],
            "strobe": [divider + (M_DAC + 1) * T_VCO, divider + (M_DAC + 2) * T_VCO],
        })
        self.run_to(divider + N_INT * T_VCO - RESIDUE_READ)
        return logic_level(self.spice.vector("v(residue)")[-1], self.vdd, "residue")

    def inject(self, step):
        """A sample comparison with no pump or DAC pulse, in which the injector steps by the given voltage just
        after the zeroing. Gives the charge it put on vcp up to the strobe, and the residue."""
        start = self.now + 1e-9
        az = start + 0.2e-9
        divider = az - (M_DAC + 1) * T_VCO + 1 / F_REF
        strobe = divider + (M_DAC + 1) * T_VCO
        inject = az + 2 * T_VCO + 0.5e-9
        # the last step comes back first, while iso is low and the filter takes its charge
        back = self.now + LEVEL_DELAY
        points = [0.0, self.injected, back, self.injected, back + INJECTOR_RAMP, 0.0, inject, 0.0,
                  inject + INJECTOR_RAMP, step]
        self.spice.command("alter @vinj[pwl] = [ " + " ".join(f"{value:.6g}" for value in points) + " ]")
        self.injected = step
        self.schedule({"az": [az, az + 2 * T_VCO], "iso": [az + T_VCO, divider + (M_DAC + 2) * T_VCO],
                       "strobe": [strobe, strobe + T_VCO]})
        time = self.run_to(strobe + T_VCO + DECISION_WAIT)
        # current out of the source's positive node reads negative
        charge = -window_charge(time, self.spice.vector("i(vinj)"), inject - EDGE, strobe)
        self.steps.append((step, charge, logic_level(self.spice.vector("v(residue)")[-1], self.vdd, "residue")))
        return self.steps[-1][1:]

    def idle(self, duration):
        self.run_to(self.now + duration)


# COMPARATOR THRESHOLD
# Bias, the idle pump and DAC, filter and comparator, with a known charge put on vcp through a kit capacitor from a
# source behind a resistor. The threshold is the charge at which the residue turns to 1, so the comparator's offset
# referred to C2 is minus that charge.

THRESHOLD_SAVED = ["v(vcp)", "v(residue)", "i(vinj)"]
THRESHOLD_STEPS = 5
THRESHOLD_RANGE = 0.6  # V on the injector, about 12 fC
# With the transient's default 1 ns step limit this circuit stopped on a time step too small at the bias's
# start-up node near a strobe, repeatably for one mismatch draw; a 0.2 ns limit ran through.
THRESHOLD_MAX_STEP = 0.2e-9
INJECTOR = "w=3.65u l=3.65u"  # 20 fF
# The injector's step ramps over a nanosecond, so that the transient's steps follow its current closely, and
# the charge is complete long before the strobe. The decision is read this long after the strobe falls, beyond
# the comparator's slowest decision at the three corners.
INJECTOR_RAMP = 1e-9
DECISION_WAIT = 7e-9


def threshold_testbench(setup, icp, levels, options=TIGHT):
    bits = loop.bits
    vdd = setup.vdd
    stimuli = "\n".join(f"{source(name, name + '_raw', 0, vdd)}\nxb{name} {name} {name}_raw vdd vss sg13g2_buf_2"
                        for name in ("az", "iso", "strobe", "pre"))
    trims = "\n".join(source(name, name, levels[name], vdd) for name in TRIMS)
    idle = " ".join(["vss", "vss vdd vss vdd"] + ["vss"] * 14)
    middle = vdd / 2
    return f"""* runtilesynth cpdac comparator threshold at {setup.corner}
{setup.includes(levels=False)}
.option {options}
vdd vdd 0 pwl(0 0 {POWER_UP:.4g} {vdd})
vss vss 0 0

* BIAS AND ITS RING LOAD
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4

* IDLE PUMP AND DAC
{trims}
xpump vcp vrep {bits(icp, 6)} {" ".join(TRIMS)} {idle} iref_cp ib_amp vdd vss cpdac

* FILTER AND COMPARATOR
xfilter vcp vctrl pre iso vdd vdd {bits(TAP_MIDDLE, 8)} vdd vss loopfilter
xcmp vcp az strobe residue ib_cmp vdd vdd vss chargesense

* INJECTOR
vinj inj vss pwl(0 0 1 0)
rinj inj injr 1k
xcinj vcp injr cap_cmim {INJECTOR}

* SAMPLE TIMING FROM KIT CELLS
{stimuli}

.ic {" ".join(f"v({node})={middle:.4f}" for node in FILTER_START)}
.end
"""


def comparator_offset(bench, steps=THRESHOLD_STEPS, span=THRESHOLD_RANGE):
    """Bisection of the injector's step; gives the offset charge (minus the threshold) and the comparisons."""
    low, high = -span, span
    for _ in range(steps):
        step = (low + high) / 2
        _, residue = bench.inject(step)
        if residue:
            high = step
        else:
            low = step
    return -threshold_charge(bench.steps), bench.steps


def threshold_charge(results):
    """Midway between the charges of the highest step read as 0 and the lowest read as 1. Every step's charge must
    follow its sign, and the search must have seen both decisions."""
    for step, charge, residue in results:
        if step and (charge > 0) != (step > 0):
            raise BenchError(f"a step of {step:.3g} V put {charge:.3g} C on vcp, not a charge of its sign")
        if residue not in (0, 1):
            raise BenchError(f"residue {residue!r} is not a decision")
    zeros = [(step, charge) for step, charge, residue in results if residue == 0]
    ones = [(step, charge) for step, charge, residue in results if residue == 1]
    if not zeros or not ones:
        raise BenchError("the comparator gave one decision over the whole search, so its threshold lies outside it")
    return (max(zeros)[1] + min(ones)[1]) / 2


def logic_level(value, vdd, name):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"{name} stands at {value:.3g} V, not a logic level")


# PUMP AND DAC ON A HELD VCP
# vcp is held by a source, whose current is the measurement, and every switch input comes from a kit buffer.
# Operating points give the currents of the DC cross-check, and transients from an operating point the charges.
# Current pushed into vcp reads positive.

SWITCHES = ("up", "upb", "dn", "dnb") + tuple(f"src{bit}" for bit in range(7)) + tuple(f"snk{bit}" for bit in range(7))
CELL_LSB = (8, 8, 8, 8, 4, 2, 1)  # cell k is driven by code bit k
TRIM_SCALE = 32
POLARITIES = ("sink", "source")


def switch_levels(up=0, dn=0, sink=0, source=0):
    """Switch inputs for the pump's UP or DN and a cell word of the sinks or sources."""
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
    levels |= {f"snk{bit}": sink >> bit & 1 for bit in range(7)}
    levels |= {f"src{bit}": source >> bit & 1 for bit in range(7)}
    return levels


def current_testbench(setup, icp, levels):
    vdd = setup.vdd
    trims = "\n".join(f"v{name} {name} vss pwl(0 {levels[name] * vdd} 1 {levels[name] * vdd})" for name in TRIMS)
    switches = "\n".join(f"v{name} {name}_raw vss pwl(0 {levels[name] * vdd} 1 {levels[name] * vdd})\n"
                         f"xb{name} {name} {name}_raw vdd vss sg13g2_buf_{2 if name[0] in 'ud' else 1}"
                         for name in SWITCHES)
    cells = " ".join(f"src{bit}" for bit in range(7)) + " " + " ".join(f"snk{bit}" for bit in range(7))
    return f"""* runtilesynth cpdac charge bench at {setup.corner}
{setup.includes(levels=False)}
* a sample cycle's net charge is a few fC
.option method=gear reltol=1e-4 chgtol=1e-16
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS AND ITS LOADS
xbias vdd vdd iref_cp ib_amp ib_vco ib_cmp vdd vss bias
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
xlcmp ib_cmp ib_cmp vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

* PUMP AND DAC ON A HELD VCP
{trims}
xpump vcp vrep {loop.bits(icp, 6)} {" ".join(TRIMS)} vss up upb dn dnb
+ {cells} iref_cp ib_amp vdd vss cpdac
vhold vcp vss {vdd / 2:.6g}

* SWITCH INPUTS FROM KIT CELLS
{switches}
.end
"""


# Pulses follow one another this far apart, each counted from half a nanosecond before its start, which takes in
# all but 0.2 % of a DAC pulse's tail.
PULSE_SLOT = 6e-9
PULSE_LEAD = 0.5e-9
PULSE_FIRST = 1.5e-9
PULSE_STEP, PULSE_MAX_STEP = 20e-12, 100e-12


class Currents:
    """The held-vcp circuit, loaded once: operating points after the level sources change, or pulse transients."""

    def __init__(self, setup, spice, icp):
        self.setup, self.spice, self.vdd = setup, spice, setup.vdd
        self.levels = switch_levels() | trim_levels(SEED_TRIM, SEED_TRIM)
        deck = setup.folder / "cpdac_charges.sp"
        deck.write_text(current_testbench(setup, icp, self.levels))
        spice.circuit(deck.read_text())
        self.count = 0
        self.pulses = 0
        self.idle = 0.0
        self.idle = self.read(switch_levels())

    def set(self, wanted, force=False):
        for name, level in wanted.items():
            if force or self.levels[name] != level:
                value = level * self.vdd
                self.spice.command(f"alter @v{name}[pwl] = [ 0 {value:.6g} 1 {value:.6g} ]")
                self.levels[name] = level

    def read(self, wanted):
        """Current into vcp, less the idle leakage, with the given switches on."""
        self.set(switch_levels() | {name: level for name, level in wanted.items()})
        self.spice.command("op")
        self.count += 1
        return float(self.spice.vector("vhold#branch")[0]) - self.idle

    def pump(self):
        up = self.read(switch_levels(up=1))
        down = -self.read(switch_levels(dn=1))
        if not (up > 0 and down > 0):
            raise BenchError(f"the pump gives {up * 1e6:.3g} uA with UP and {-down * 1e6:.3g} uA with DN, "
                             "not a source and a sink")
        return up, down

    def dac(self, trim_up, trim_dn, sink=0, source=0):
        """Sink current (positive) of a sink word, or source current of a source word, at the given trims."""
        current = self.read(switch_levels(sink=sink, source=source) | trim_levels(trim_up, trim_dn))
        return -current if sink else current

    def charges(self, plan, trims):
        """One transient from the operating point at the given trims with every switch off, then the plan's
        pulses one slot apart. Gives each pulse's charge into vcp, less the operating point's current."""
        self.set(switch_levels() | trim_levels(*trims))
        toggles, windows = {}, []
        for index, (key, names, width) in enumerate(plan):
            start = PULSE_FIRST + index * PULSE_SLOT
            for name in names:
                toggles.setdefault(name, []).append((start, start + width))
                complement = {"up": "upb", "dn": "dnb"}.get(name)
                if complement:
                    toggles.setdefault(complement, []).append((start, start + width))
            windows.append((key, start - PULSE_LEAD, start + PULSE_SLOT - PULSE_LEAD))
        for name, pulses in toggles.items():
            low = self.levels[name] * self.vdd
            high = self.vdd - low
            points = [0.0, low]
            for rise, fall in pulses:
                points += [rise - EDGE / 2, low, rise + EDGE / 2, high, fall - EDGE / 2, high, fall + EDGE / 2, low]
            self.spice.command("alter @v" + name + "[pwl] = [ " + " ".join(f"{value:.6g}" for value in points) + " ]")
        stop = PULSE_FIRST + len(plan) * PULSE_SLOT
        self.spice.command("delete all")
        self.spice.command(f"tran {PULSE_STEP:.3g} {stop:.6g} 0 {PULSE_MAX_STEP:.3g}")
        self.pulses += len(plan)
        self.set({name: self.levels[name] for name in toggles}, force=True)
        time, current = self.spice.vector("time"), self.spice.vector("vhold#branch")
        if len(time) < 2 or time[0] != 0:
            raise BenchError("the pulse transient gave no waveform from its operating point")
        return {key: window_charge(time, current - current[0], start, end) for key, start, end in windows}


def cell_names(polarity, word):
    prefix = "snk" if polarity == "sink" else "src"
    return tuple(f"{prefix}{bit}" for bit in range(7) if word >> bit & 1)


def pump_plan():
    return [(("pump", s), ("up" if s > 0 else "dn",), abs(s) * T_VCO)
            for s in (-PUMP_POINTS[1], -PUMP_POINTS[0], PUMP_POINTS[0], PUMP_POINTS[1])]


def model_plan():
    """The pump at two widths a polarity and every cell alone, at the middle trim."""
    plan = pump_plan()
    for polarity in POLARITIES:
        for bit in range(7):
            plan.append(((polarity, bit), cell_names(polarity, 1 << bit), M_DAC * T_VCO))
    return plan


def whole_plan(polarity):
    return [((polarity, "whole"), cell_names(polarity, 0x7F), M_DAC * T_VCO)]


def gain_plan():
    """The pump at its two widths and the DAC at two codes a polarity, a positive code sinking."""
    plan = pump_plan()
    for code in (-DAC_POINTS[1], -DAC_POINTS[0], DAC_POINTS[0], DAC_POINTS[1]):
        polarity = "sink" if code > 0 else "source"
        plan.append((("dac", code), cell_names(polarity, unary_word(abs(code))), M_DAC * T_VCO))
    return plan


def measure_model(currents):
    """The charge model from the pulses of one transient at the middle trim, one transient for each polarity at
    its trim 0 and at each single trim bit with the other trim in the middle, and one at each end of the other
    trim. Each whole polarity's pulse opens a transient of its own, so that all follow the same history."""
    middle = currents.charges(model_plan(), (TRIM_SCALE, TRIM_SCALE))
    pump = {s: middle[("pump", s)] for s in (-PUMP_POINTS[1], -PUMP_POINTS[0], PUMP_POINTS[0], PUMP_POINTS[1])}
    cells = {polarity: [middle[(polarity, bit)] for bit in range(7)] for polarity in POLARITIES}
    wholes = {polarity: {} for polarity in POLARITIES}
    cross = {polarity: {} for polarity in POLARITIES}
    for polarity in POLARITIES:
        for trim in (0, 1, 2, 4, 8, 16, 32):
            trims = (trim, TRIM_SCALE) if polarity == "sink" else (TRIM_SCALE, trim)
            wholes[polarity][trim] = currents.charges(whole_plan(polarity), trims)[(polarity, "whole")]
        cross[polarity][TRIM_SCALE] = wholes[polarity][TRIM_SCALE]
        for other in CROSS_POINTS:
            trims = (TRIM_SCALE, other) if polarity == "sink" else (other, TRIM_SCALE)
            cross[polarity][other] = currents.charges(whole_plan(polarity), trims)[(polarity, "whole")]
    shares = {polarity: [wholes[polarity][0]] + [wholes[polarity][1 << bit] - wholes[polarity][0] for bit in range(6)]
              for polarity in POLARITIES}
    return ChargeModel(pump, cells, shares, cross)


# The other polarity's trim moves a polarity's charge through the replica's offset, which follows the parked
# cells' current. It is taken as linear between the middle and each end.
CROSS_POINTS = (0, 63)


class ChargeModel:
    """Charge into vcp of a pump pulse of any width and a DAC pulse of any word and trims, built by superposition:
    the pump from its two widths, the word from its cells at the middle trims, the own trim from the whole
    polarity's charge at trim 0 and each bit's share of it, and the other trim from the whole polarity at its ends."""

    def __init__(self, pump, cells, shares, cross):
        for s in (-PUMP_POINTS[1], -PUMP_POINTS[0], PUMP_POINTS[0], PUMP_POINTS[1]):
            if s not in pump:
                raise BenchError(f"the model has no pump pulse of {s} periods")
        up = pump[PUMP_POINTS[1]] - pump[PUMP_POINTS[0]]
        down = pump[-PUMP_POINTS[0]] - pump[-PUMP_POINTS[1]]
        if not (up > 0 and down > 0):
            raise BenchError(f"the pump's charge grows by {up:.3g} C with UP and {down:.3g} C with DN, "
                             "not a source and a sink")
        span = PUMP_POINTS[1] - PUMP_POINTS[0]
        self.slope = {1: up / span, -1: down / span}  # charge a period of timing error
        self.fixed = {1: pump[PUMP_POINTS[0]] - PUMP_POINTS[0] * self.slope[1],
                      -1: pump[-PUMP_POINTS[0]] + PUMP_POINTS[0] * self.slope[-1]}
        for polarity, sign in (("sink", -1), ("source", 1)):
            if len(cells.get(polarity, ())) != 7 or len(shares.get(polarity, ())) != 7:
                raise BenchError(f"the {polarity} model needs seven cells and a base with six trim bits")
            if not all(sign * cell > 0 for cell in cells[polarity]):
                raise BenchError(f"a {polarity} cell gives no charge of its sign: {cells[polarity]}")
            points = cross.get(polarity, {})
            if sorted(points) != sorted((TRIM_SCALE, *CROSS_POINTS)) or not all(sign * point > 0 for point in points.values()):
                raise BenchError(f"the {polarity} model needs a charge of its sign at the other trim's ends and middle")
        self.cells, self.shares, self.cross = cells, shares, cross
        self.middle = {polarity: self.whole(polarity, TRIM_SCALE) for polarity in POLARITIES}

    def whole(self, polarity, trim):
        base, *shares = self.shares[polarity]
        value = base + sum(share for bit, share in enumerate(shares) if trim >> bit & 1)
        sign = -1 if polarity == "sink" else 1
        if not sign * value > 0:
            raise BenchError(f"the {polarity} DAC gives {value:.3g} C at trim {trim}")
        return value

    def other(self, polarity, trim):
        """Factor on a polarity's charge from the other polarity's trim."""
        points = self.cross[polarity]
        low, high = (CROSS_POINTS[0], TRIM_SCALE) if trim <= TRIM_SCALE else (TRIM_SCALE, CROSS_POINTS[1])
        value = points[low] + (points[high] - points[low]) * (trim - low) / (high - low)
        return value / points[TRIM_SCALE]

    def pump(self, s):
        """UP for s > 0, DN for s < 0, each the fixed edge charge of its switch plus the slope."""
        if s == 0:
            return 0.0
        direction = 1 if s > 0 else -1
        return self.fixed[direction] + s * self.slope[direction]

    def dac(self, word, sign, trims):
        """A word of the encoder; sign 1 sources with trim_dn, sign 0 sinks with trim_up."""
        polarity = "source" if sign else "sink"
        trim, other = (trims[1], trims[0]) if sign else (trims[0], trims[1])
        cells = sum(cell for bit, cell in enumerate(self.cells[polarity]) if word >> bit & 1)
        return cells * self.whole(polarity, trim) / self.middle[polarity] * self.other(polarity, other)

    def net(self, s, word, sign, trims):
        return self.pump(s) + self.dac(word, sign, trims)


def superposition_errors(direct, model, trims):
    """Direct minus built charge of the gain plan's DAC pulses, in percent of the built charge."""
    errors = {}
    for code in (-DAC_POINTS[1], -DAC_POINTS[0], DAC_POINTS[0], DAC_POINTS[1]):
        if ("dac", code) not in direct:
            raise BenchError(f"no direct charge for code {code}")
        built = model.dac(unary_word(abs(code)), int(code < 0), trims)
        errors[code] = 100 * (direct[("dac", code)] / built - 1)
    return errors


def largest(errors):
    """The value of largest magnitude, keeping its sign."""
    if not errors:
        raise BenchError("no error to judge")
    return max(errors.values(), key=abs)


def dc_gains(up, down, sink, source):
    """Gain errors by polarity from DC currents, as gain_errors takes them from charges: sink and source give the
    DAC's current at each of DAC_POINTS, keyed by code."""
    missing = [code for code in DAC_POINTS if code not in sink or code not in source]
    if missing:
        raise BenchError(f"no DAC current for code {missing[0]}")
    table = {}
    for s in PUMP_POINTS:
        table[("pump", s)] = s * T_VCO * up
        table[("pump", -s)] = -s * T_VCO * down
    for code in DAC_POINTS:
        table[("dac", code)] = -sink[code] * M_DAC * T_VCO
        table[("dac", -code)] = source[code] * M_DAC * T_VCO
    return gain_errors(table)


# DECISIONS

def sample_cycle(history):
    """The sample cycle of the last line, a sample line. The logic chose it at the edge before that line, from
    the s and c standing on the line before, and the DAC drive takes the sample line's word at the next edge,
    so the cycle's pump pulse is that s and its DAC pulse that word. The word must carry c."""
    if len(history) < 3:
        raise BenchError("a sample cycle came before the logic had run two edges")
    before, chosen, line = history[-3], history[-2], history[-1]
    value = code_value(line["code"], line["sign"])
    if value != max(-39, min(39, chosen["c"])):
        raise BenchError(f"the word of edge {line['edge']} gives {value} LSB, not the code {chosen['c']} of the edge "
                         "before, so the lines do not pair as the bench reads them")
    if abs(32 * chosen["s"] - chosen["c"]) > REQUANTIZATION_LIMIT:
        raise BenchError(f"code {chosen['c']} lies {chosen['c'] - 32 * chosen['s']:.3g} LSB from s = {chosen['s']:.4g} "
                         f"at edge {chosen['edge']}, beyond the requantizer's reach")
    return {"s_before": before["s"], "s": chosen["s"], "c": chosen["c"], "code": line["code"], "sign": line["sign"],
            "trims": (line["trim_up"], line["trim_dn"]), "used": line["used"], "edge": line["edge"]}


# A third-order MASH moves its code at most 4 LSB from 32 s.
REQUANTIZATION_LIMIT = 4


def charge_decision(model, offset):
    """Every sample cycle is answered with the sign of the net charge it leaves on C2: the pump's and the DAC's
    from the charge model at the trims standing on the sample line, plus the comparator's offset."""
    def decide(history, last):
        cycle = sample_cycle(history)
        charge = model.net(cycle["s"], cycle["code"], cycle["sign"], cycle["trims"]) + offset
        if charge == 0:
            raise BenchError(f"the sample cycle of edge {cycle['edge']} leaves no charge of either sign")
        residue = int(charge > 0)
        record = {key: cycle[key] for key in ("edge", "s_before", "s", "c", "code", "sign", "used")} | {
            "trim_up": cycle["trims"][0], "trim_dn": cycle["trims"][1], "charge_fc": round(charge * 1e15, 4),
            "residue": residue}
        return residue, record
    return decide


# MEASUREMENTS

def window_charge(time, current, start, stop):
    """Charge of a current over [start, stop], from the samples inside and the interpolated ends."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) != len(current) or len(time) < 2:
        raise BenchError("a charge needs a time and a current of the same length")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def gain_errors(charges):
    """DAC gain against the pump for each polarity, in percent, from the charges into vcp keyed by ("pump", s) and
    ("dac", signed code), or from anything in proportion to them. Both are increments between the two points, so
    charge that does not scale (switch injection) drops out, as it does from the LMS's median split. A positive code
    sinks and cancels UP charge."""
    low_s, high_s = PUMP_POINTS
    low_code, high_code = DAC_POINTS
    try:
        pump_up = charges[("pump", high_s)] - charges[("pump", low_s)]
        pump_dn = charges[("pump", -low_s)] - charges[("pump", -high_s)]
        sink = charges[("dac", low_code)] - charges[("dac", high_code)]
        source = charges[("dac", -high_code)] - charges[("dac", -low_code)]
    except KeyError as missing:
        raise BenchError(f"no charge for {missing}") from None
    scale = (high_code - low_code) / 32 / (high_s - low_s)
    for name, value in (("UP", pump_up), ("DN", pump_dn), ("sink", sink), ("source", source)):
        if not value > 0:
            raise BenchError(f"the {name} charge grows by {value:.3g} C between the two points, not a positive amount")
    span = (high_s - low_s) * T_VCO
    return {
        "sink": 100 * (sink / (scale * pump_up) - 1),
        "source": 100 * (source / (scale * pump_dn) - 1),
        "iup": pump_up / span,
        "idn": pump_dn / span,
    }


def worse(errors):
    """The polarity whose gain error is larger in magnitude, and that magnitude."""
    polarity = max(("sink", "source"), key=lambda name: abs(errors[name]))
    return polarity, abs(errors[polarity])


def mismatch_pct(iup, idn):
    if not (iup > 0 and idn > 0):
        raise BenchError(f"pump currents {iup:.3g} and {idn:.3g} A are not both positive")
    return 200 * (iup - idn) / (iup + idn)


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of one frequency over a whole number of its periods from start. The drift of the filter is taken
    as the line through the means of the first and the last period, which a periodic ripple leaves unchanged."""
    stop = start + periods / frequency
    time, value = np.asarray(time, float), np.asarray(value, float)
    if periods < 2 or not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise BenchError(f"tone window {start:.4g} to {stop:.4g} s lies outside the run")
    per_period = 64
    grid = start + np.arange(per_period * periods) / (per_period * frequency)
    sampled = np.interp(grid, time, value)
    first, last = sampled[:per_period].mean(), sampled[-per_period:].mean()
    sampled = sampled - (last - first) * frequency / (periods - 1) * (grid - start)
    return float(2 * abs(np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))))


def spur_dbc(kvco, amplitude, f_ref):
    """First sideband of narrowband FM by a tone of the given amplitude on vctrl."""
    if not (kvco > 0 and amplitude > 0):
        raise BenchError(f"no spur from Kvco {kvco:.3g} Hz/V and a tone of {amplitude:.3g} V")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


# LOGIC

LINE = re.compile(r"^edge (\d+) s (-?\d+) c (-?\d+) p (\d+) code (\d+) sign (\d) sample (\d) used (\d) "
                  r"trim_up (\d+) trim_dn (\d+) cal_fail (\d)$")
FIELDS = ("edge", "s", "c", "p", "code", "sign", "sample", "used", "trim_up", "trim_dn", "cal_fail")


def parse_edge(line):
    """One line of the logic wrapper as a dict; s in ring periods."""
    found = LINE.match(line.strip())
    if not found:
        raise BenchError(f"unreadable line from the logic: {line.strip()[:80]!r}")
    edge = dict(zip(FIELDS, map(int, found.groups())))
    edge["s"] = edge["s"] / 2 ** 18
    return edge


def code_value(code, sign):
    """Signed DAC code in LSB from the cell word: four unary cells of 8 and binary cells of 4, 2 and 1."""
    magnitude = 8 * bin(code & 0xF).count("1") + 4 * (code >> 4 & 1) + 2 * (code >> 5 & 1) + (code >> 6 & 1)
    return -magnitude if sign else magnitude


def unary_word(magnitude):
    """Cell word of a multiple of 8 from the first unary cells."""
    if magnitude % 8 or not 0 <= magnitude <= 32:
        raise BenchError(f"{magnitude} is not a whole number of unary cells")
    return (1 << magnitude // 8) - 1


def compile_logic(setup, edges, ratio=N_INT, fraction=FRACTION, seeds=(SEED_TRIM, SEED_TRIM)):
    out = setup.folder / f"cpdac_lms_{ratio}_{fraction}"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/cpdac_lms.sv"]
    values = {"N_INT": ratio, "FRACTION": fraction, "STEP_SHIFT": STEP_SHIFT, "SEED_UP": seeds[0],
              "SEED_DN": seeds[1], "EDGES": edges}
    command = ["iverilog", "-g2012", "-o", str(out), "-s", "cpdac_lms",
               *(f"-Pcpdac_lms.{name}={value}" for name, value in values.items()), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return out


def trim_run(setup, edges, decide, **logic):
    """Step the logic through its edges; on each sample line ask decide(history, last residue) for the residue.
    Gives every edge line, and the sample cycles with their records."""
    program = compile_logic(setup, edges, **logic)
    try:
        process = subprocess.Popen(["vvp", "-n", str(program)], cwd=setup.folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    history, samples, residue = [], [], 0
    try:
        for line in process.stdout:
            if line.startswith("done"):
                break
            if not line.startswith("edge"):
                raise BenchError(f"the logic says: {line.strip()[:120]}")
            edge = parse_edge(line)
            history.append(edge)
            if edge["sample"]:
                residue, record = decide(history, residue)
                samples.append(record)
                process.stdin.write(f"{residue}\n")
                process.stdin.flush()
    except BaseException:
        # the logic may be blocked on a full pipe, so it is stopped rather than waited for
        process.kill()
        process.wait()
        raise
    process.stdin.close()
    status = process.wait()
    if status != 0:
        raise BenchError(f"the logic ended with status {status}")
    if len(history) != edges:
        raise BenchError(f"the logic gave {len(history)} edges, not {edges}")
    return history, samples


def wander(history):
    """Mean, lowest and highest of each trim over the second half of the edges."""
    half = history[len(history) // 2:]
    if not half:
        raise BenchError("the logic gave no edge")
    figures = {}
    for name in ("trim_up", "trim_dn"):
        values = [edge[name] for edge in half]
        figures |= {f"{name}_mean": float(np.mean(values)), f"{name}_low": min(values), f"{name}_high": max(values)}
    return figures


def held(history, seeds):
    """1 when the trims stand at their seeds on every edge."""
    if not history:
        raise BenchError("the logic gave no edge")
    return int(all((edge["trim_up"], edge["trim_dn"]) == tuple(seeds) for edge in history))


def settled_trims(history):
    last = history[-1]
    return last["trim_up"], last["trim_dn"]


def trajectory(history):
    """Trim codes at each edge where either changed, as (edge, trim_up, trim_dn)."""
    points, previous = [], None
    for edge in history:
        now = (edge["trim_up"], edge["trim_dn"])
        if now != previous:
            points.append((edge["edge"], *now))
            previous = now
    return points


# REFERENCE SPUR

def measure_ripple(bench, history, cycles=SPUR_CYCLES):
    """Locked reference cycles with the logic's last ratios and codes; gives the 50 MHz amplitude on vctrl.

    Line k gives the s of divider edge k+2 and the code that the DAC drive takes at edge k+1.
    """
    last = len(history) - 1
    edges = [{"s": history[index - 2]["s"], "code": history[index - 1]["code"], "sign": history[index - 1]["sign"]}
             for index in range(last - cycles + 1, last + 1)]
    start = bench.now + 1e-9 + max(0.0, -min(edge["s"] for edge in edges)) * T_VCO
    toggles = {"ref": [], "div": [], "dac_pulse": []}
    for index, edge in enumerate(edges):
        reference = start + index / F_REF
        divider = reference + edge["s"] * T_VCO
        toggles["ref"] += [reference, reference + 0.5 / F_REF]
        toggles["div"] += [divider, divider + (M_DAC + 1) * T_VCO]
        toggles["dac_pulse"] += [divider, divider + M_DAC * T_VCO]
    # each edge's code is set half a reference period before it, after the last edge's drive has taken its own
    levels = {name: bench.levels[name] for name in CODES}
    for index, edge in enumerate(edges):
        moment = start + (index - 0.5) / F_REF if index else bench.now + LEVEL_DELAY
        for name, level in code_levels(edge["code"], edge["sign"]).items():
            if levels[name] != level:
                toggles.setdefault(name, []).append(moment)
                levels[name] = level
    bench.schedule(toggles)
    time = bench.run_to(start + cycles / F_REF)
    return tone_amplitude(time, bench.spice.vector("v(vctrl)"), F_REF, start + 1 / F_REF, cycles - 1)


# COMPARATOR AGREEMENT

def check_cycles(samples):
    """The last used sink sample and the last used source sample of the run."""
    cycles = []
    for sign in (0, 1):
        used = [record for record in samples if record["used"] and record["sign"] == sign and record["code"]]
        if not used:
            raise BenchError(f"the run used no {'source' if sign else 'sink'} sample to check")
        cycles.append(used[-1])
    return cycles


def step_trims(trims, step):
    return tuple(max(0, min(63, trim + step)) for trim in trims)


def comparator_decisions(bench, cycles, model, offset, trims):
    """The cycles through the comparator on transistors at the converged trims and steps either side; gives for
    each the charge that the decisions are built from and the residue."""
    results = []
    for step in CHECK_STEPS:
        checked = step_trims(trims, step)
        for cycle in cycles:
            charge = model.net(cycle["s"], cycle["code"], cycle["sign"], checked) + offset
            residue = bench.sample(cycle["s_before"], cycle["s"], cycle["code"], cycle["sign"], checked)
            results.append((step, charge, residue))
    return results


def agreements(results):
    """Comparisons whose residue has the sign of the charge; a charge of no sign is refused."""
    if not results:
        raise BenchError("no comparator check was run")
    for _, charge, residue in results:
        if charge == 0 or residue not in (0, 1):
            raise BenchError(f"a check with charge {charge:.3g} C and residue {residue!r} can't be judged")
    return sum(int(charge > 0) == residue for _, charge, residue in results)


# SET-UP

def mismatch_header(corner, seed):
    """The corner's header with the kit's mismatch libraries and a fixed seed, as signoff writes a sample's."""
    header = loop.own_header(corner)
    header = re.sub(r"(mos|res|cap|hbt)_(\w+)$", r"\1_\2_mismatch", header, flags=re.M)
    return header + f".option seed={seed}\n"


def make_setup(args):
    name = f"{args.corner}_seed{args.seed}" if args.seed is not None else args.corner
    args.dir = args.dir or str(ROOT / "build/cpdac_bench" / name)
    setup = loop.Setup(args)
    if not os.environ.get("SIGNOFF_DIR"):
        if args.seed is not None:
            setup.header.write_text(mismatch_header(loop.corner_from_limits(args.corner), args.seed))
        # by hand the drawn pump's extraction stands in for its schematic, as the configuration has it
        extracted = ROOT / "build/layout/cpdac_extracted.spice"
        if not extracted.is_file():
            raise BenchError(f"{extracted} is missing; run make build")
        leaves = [path for path in sorted((ROOT / "build/netlist").glob("*.spice")) if path.name != "cpdac.spice"]
        setup.netlist.write_text("".join(path.read_text() for path in [*leaves, extracted]))
    return setup


RING_LEAVES = ("vco", "outbuf", "div23", "div23_first", "tspc_dff")


def missing_leaves(text, names):
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}
    return [name for name in names if name.lower() not in defined]


def require_ring_leaves(setup):
    """The band search runs the ring under its divider and output buffer, so the run's netlist must hold them."""
    missing = missing_leaves(setup.netlist.read_text(), RING_LEAVES)
    if missing:
        raise BenchError(f"the band search needs {', '.join(missing)}, which the run's netlist lacks")


# RING GAIN
# Bands that the loop bench's search picks at the corners. The nominal run takes Kvco from the loop bench's three
# runs at that band alone, and searches only where the band does not reach the target within the fit's span.
LOOP_BANDS = loop.CORNER_BANDS
FIT_STEP = 0.1


def ring_gain(setup):
    """Band and ring fit as the loop bench's search gives them, from three ring runs where the corner's band is known."""
    band = LOOP_BANDS.get(setup.corner)
    if band is not None:
        middle = setup.vdd / 2
        f_middle = loop.ring_frequency(setup, band, middle, F_TARGET)
        f_up = loop.ring_frequency(setup, band, middle + FIT_STEP, f_middle)
        f_down = loop.ring_frequency(setup, band, middle - FIT_STEP, f_middle)
        if f_down <= F_TARGET <= f_up:
            return band, loop.RingFit(middle, FIT_STEP, f_down, f_middle, f_up)
        print(f"band {band} spans {f_down / 1e6:.5g} to {f_up / 1e6:.5g} MHz and misses the target, so the band "
              "is searched", flush=True)
    return loop.ring_gain(setup)


def nominal(args):
    """A run without mismatch: signoff sets no seed for it, and by hand none is given."""
    if os.environ.get("SIGNOFF_DIR"):
        return not os.environ.get("SIGNOFF_SEED")
    return args.seed is None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def write_model(setup, model):
    with open(setup.folder / "model.txt", "w") as stream:
        for direction, name in ((1, "up"), (-1, "dn")):
            stream.write(f"pump_{name} fixed_fc={model.fixed[direction] * 1e15:.5g} "
                         f"per_period_fc={model.slope[direction] * 1e15:.5g}\n")
        for polarity in POLARITIES:
            stream.write(f"{polarity} cells_fc=" + ",".join(f"{cell * 1e15:.5g}" for cell in model.cells[polarity])
                         + " trim0_and_shares_fc=" + ",".join(f"{share * 1e15:.5g}" for share in model.shares[polarity])
                         + " other_trim_fc=" + ",".join(f"{trim}:{model.cross[polarity][trim] * 1e15:.5g}"
                                                        for trim in sorted(model.cross[polarity])) + "\n")


def write_records(setup, history, samples):
    with open(setup.folder / "trajectory.txt", "w") as stream:
        for point in trajectory(history):
            stream.write(" ".join(map(str, point)) + "\n")
    with open(setup.folder / "samples.txt", "w") as stream:
        for record in samples:
            stream.write(" ".join(f"{key}={value}" for key, value in record.items()) + "\n")


def code_alignment(samples):
    """RMS of c - 32 s over the sample cycles, in LSB."""
    if not samples:
        raise BenchError("the logic chose no sample cycle")
    return float(np.sqrt(np.mean([(record["c"] - 32 * record["s"]) ** 2 for record in samples])))


def main():
    parser = argparse.ArgumentParser(description="DAC gain trim at one corner and mismatch sample.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample, by hand")
    parser.add_argument("--dir")
    parser.add_argument("--edges", type=int, default=LMS_EDGES, help="divider edges of the LMS run")
    parser.add_argument("--icp", type=int, help="pump code instead of the rule's, by hand")
    parser.add_argument("--kvco", type=float, help="ring gain in MHz/V instead of the band search, by hand")
    parser.add_argument("--reference-spur", action="store_true",
                        help="spur at the trim's tolerance and seven cycles, to judge the nominal run's")
    args = parser.parse_args()
    setup = make_setup(args)
    is_nominal = nominal(args)

    # PUMP CODE AND RING GAIN
    # Mismatch runs keep icp at 32, because the gain error is a ratio of charges from the same icp mirror and
    # the spur, which needs Kvco, is judged from the nominal run alone.
    kvco = args.kvco * 1e6 if args.kvco else None
    icp = args.icp
    if is_nominal:
        if kvco is None:
            require_ring_leaves(setup)
            band, fit = ring_gain(setup)
            kvco = fit.gain(fit.vctrl_for(F_TARGET))
            print(f"band = {band}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.4g}", flush=True)
        if icp is None:
            up, down = loop.pump_current(setup, setup.vdd / 2, loop.ICP_NOMINAL_CODE)
            unit = (up + down) / 2 / loop.ICP_NOMINAL_CODE
            icp = max(1, min(63, round(loop.ICP_NOMINAL_CODE * (loop.ICP_UNIT / unit) * (loop.KVCO_NOMINAL / kvco))))
    elif icp is None:
        icp = loop.ICP_NOMINAL_CODE
    print(f"icp_code = {icp}", flush=True)
    spice = Spice(setup.folder / "cpdac_bench.log")

    # CHARGE MODEL
    started = measure.cpu_seconds()
    currents = Currents(setup, spice, icp)
    held_circuit = spice.loaded
    model = measure_model(currents)
    write_model(setup, model)
    print_figures({"pump_up_fc_per_period": model.slope[1] * 1e15, "pump_dn_fc_per_period": model.slope[-1] * 1e15,
                   "pump_up_fixed_fc": model.fixed[1] * 1e15, "pump_dn_fixed_fc": model.fixed[-1] * 1e15,
                   "sink_lsb_fc": -model.middle["sink"] / 39 * 1e15, "source_lsb_fc": model.middle["source"] / 39 * 1e15,
                   "model_pulses": currents.pulses, "model_cpu_s": round(measure.cpu_seconds() - started)})

    # COMPARATOR OFFSET
    started = measure.cpu_seconds()
    threshold = Bench(setup, spice, icp, kind="threshold")
    try:
        offset, steps = comparator_offset(threshold)
    finally:
        with open(setup.folder / "threshold.txt", "w") as stream:
            for step, charge, residue in threshold.steps:
                stream.write(f"step_v={step:.6g} charge_fc={charge * 1e15:.5g} residue={residue}\n")
    print_figures({"offset_fc": offset * 1e15, "offset_cpu_s": round(measure.cpu_seconds() - started)})

    # LMS AGAINST THE CHARGE
    started = measure.cpu_seconds()
    print("trim decisions: the sign of each sample cycle's net charge, built from this sample's pump and DAC pulse "
          "charges on transistors and the comparator's offset")
    history, samples = trim_run(setup, args.edges, charge_decision(model, offset))
    trims = settled_trims(history)
    write_records(setup, history, samples)
    print_figures({"lms_edges": len(history), "sample_cycles": len(samples),
                   "sample_cycles_used": sum(record["used"] for record in samples),
                   "code_alignment_rms_lsb": code_alignment(samples),
                   "trim_up": trims[0], "trim_dn": trims[1], "last_trim_change_edge": trajectory(history)[-1][0],
                   **wander(history),
                   "cal_fail": history[-1]["cal_fail"], "lms_cpu_s": round(measure.cpu_seconds() - started)})

    # ZERO FRACTION
    # The converged trims seed a run at an integer ratio, in which neither may move.
    started = measure.cpu_seconds()
    integer, integer_samples = trim_run(setup, INTEGER_EDGES, charge_decision(model, offset), ratio=INTEGER_RATIO,
                                        fraction=0, seeds=trims)
    print_figures({"integer_trims_held": held(integer, trims), "integer_sample_cycles": len(integer_samples),
                   "integer_cpu_s": round(measure.cpu_seconds() - started)})

    # CHARGE GAIN AT THE CONVERGED TRIMS
    started = measure.cpu_seconds()
    spice.select(held_circuit)
    direct = currents.charges(gain_plan(), trims)
    errors = gain_errors(direct)
    built = gain_errors(built_charges(model, trims))
    superposition = superposition_errors(direct, model, trims)
    print_figures({"gain_error_up_pct": errors["sink"], "gain_error_dn_pct": errors["source"],
                   "gain_error_pct": worse(errors)[1],
                   "built_gain_error_up_pct": built["sink"], "built_gain_error_dn_pct": built["source"],
                   "superposition_error_pct": largest(superposition),
                   **{f"superposition_error_{'sink' if code > 0 else 'source'}{abs(code)}_pct": error
                      for code, error in superposition.items()},
                   "charge_updn_mismatch_pct": mismatch_pct(errors["iup"], errors["idn"]),
                   "gain_cpu_s": round(measure.cpu_seconds() - started)})

    # DC CROSS-CHECK
    started = measure.cpu_seconds()
    pump = currents.pump()
    sink = {code: currents.dac(*trims, sink=unary_word(code)) for code in DAC_POINTS}
    source = {code: currents.dac(*trims, source=unary_word(code)) for code in DAC_POINTS}
    dc = dc_gains(*pump, sink, source)
    print_figures({"iup_ua": pump[0] * 1e6, "idn_ua": pump[1] * 1e6, "updn_mismatch_pct": mismatch_pct(*pump),
                   "dc_gain_error_up_pct": dc["sink"], "dc_gain_error_dn_pct": dc["source"],
                   "dc_cpu_s": round(measure.cpu_seconds() - started)})

    if is_nominal:
        # COMPARATOR ON TRANSISTORS
        started = measure.cpu_seconds()
        options, cycles = (TIGHT, 7) if args.reference_spur else (CHECKED, SPUR_CYCLES)
        bench = Bench(setup, spice, icp, trims, CHECK_OPTIONS)
        results = comparator_decisions(bench, check_cycles(samples), model, offset, trims)
        with open(setup.folder / "checks.txt", "w") as stream:
            for step, charge, residue in results:
                stream.write(f"trim_step={step} charge_fc={charge * 1e15:.5g} residue={residue}\n")
        print_figures({"comparator_decisions": len(results), "comparator_agrees": agreements(results),
                       "comparator_cpu_s": round(measure.cpu_seconds() - started)})

        # REFERENCE SPUR
        started = measure.cpu_seconds()
        spur = Bench(setup, spice, icp, trims, options)
        spur.idle(20e-9)
        amplitude = measure_ripple(spur, history, cycles)
        print_figures({"vctrl_50mhz_uv": amplitude * 1e6, "ref_spur_dbc": spur_dbc(kvco, amplitude, F_REF),
                       "spur_cpu_s": round(measure.cpu_seconds() - started)})
    print(f"cpu_s = {measure.cpu_seconds():.0f}")


def built_charges(model, trims):
    """The gain plan's charges as the model builds them."""
    table = {("pump", s): model.pump(s) for s in (-PUMP_POINTS[1], -PUMP_POINTS[0], PUMP_POINTS[0], PUMP_POINTS[1])}
    for code in (-DAC_POINTS[1], -DAC_POINTS[0], DAC_POINTS[0], DAC_POINTS[1]):
        table[("dac", code)] = model.dac(unary_word(abs(code)), int(code < 0), trims)
    return table


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, measure.MeasureError) as error:
        print(f"cpdac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
