"""Block measurements at one corner that fill CornerParams: ring table, pump, DAC, filter, ladder, leakage, noise."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .params import BANDS, TAPS, WINDOW_HALF, ControlNoise, CornerParams, RingNoise

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop as loop_bench  # noqa: E402

PDK_ROOT = loop_bench.PDK_ROOT
STDCELLS = loop_bench.STDCELLS
WORKERS = 2
BOLTZMANN = 1.380649e-23

VCTRL_OFFSETS = [-WINDOW_HALF, 0.0, WINDOW_HALF]
START = 25e-9            # the ring's starving lines settle after en
SWEPT_BANDS = [0, 16, 32, 48, 63]
LOAD_RATIO = 19          # the divider runs under the ring at this ratio

DAC_CODE = 8             # one unary cell
TRIM_PROBE = 40          # trim code of the second DAC run, for the step
HOLD_PUSH_A = 100e-9     # into vcp, a few mV across the holder
KICKS = 20
KICK_CHARGE = 1e-15
KICK_SPACING = 8         # ring periods between kicks
KICK_LEAD = 24           # ring periods before the first
GOLDEN = (math.sqrt(5) - 1) / 2
MAX_GAP = 0.2            # of a cycle, between the phases of neighbouring kicks
NOISE_POINTS = 5         # bias points of the pinned-node .noise over the swing
CONTROL_STEP = 2e-3      # V on a starving line, for the ring's frequency per volt on it
CONTROL_SETTLE = 20      # ring periods after START before the frequency is read
CONTROL_PERIODS = 40     # ring periods read
KVCO_AGREEMENT = 0.25    # the starving lines' gain from vctrl against the ring table's
CELL_OUTPUTS = (500e6, 960e6)  # outputs whose ring period sets the cell run's pulse


class BlockError(Exception):
    pass


# RUNS

class Bench:
    """Folder, header and leaf netlists of one corner, as the loop bench sets them up (from $SIGNOFF_* under signoff)."""

    def __init__(self, corner=None, folder=None):
        try:
            self.setup = loop_bench.Setup(SimpleNamespace(corner=corner, dir=folder or ROOT / "build/model" / str(corner)))
        except loop_bench.BenchError as error:
            raise BlockError(str(error)) from None
        setup = self.setup
        self.folder, self.header, self.netlist = setup.folder, setup.header, setup.netlist
        self.corner, self.vdd = setup.corner, setup.vdd
        if os.environ.get("SIGNOFF_DIR"):
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            spiceinit = self.folder / ".spiceinit"
            if not spiceinit.is_file():
                setup.environment = loop_bench.own_spiceinit(self.folder)
            elif "num_threads=1" not in spiceinit.read_text():
                with open(spiceinit, "a") as stream:
                    stream.write("set num_threads=1\n")
        else:
            self.temp = float(loop_bench.corner_from_limits(corner)["temp"])
        self.environment = setup.environment
        self.divider = ROOT / "netlist/divider.spice"
        self.text = self.netlist.read_text() + self.divider.read_text()
        self.cpu_s = 0.0
        self.deck_cpu = {}

    def includes(self):
        return "\n".join(f'.include "{path}"' for path in [self.header, self.netlist, self.divider, STDCELLS])

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* runtilesynth model block {name} at {self.corner}\n{self.includes()}\n"
                        f"vdd vdd 0 {{vdd}}\nvss vss 0 0\n{body}\n.end\n")
        # ngspice's warnings go to stderr unbuffered and can land inside a printed line of stdout, so the two
        # streams are kept in files of their own and read one after the other
        errors = self.folder / f"{name}.err"
        with open(log, "w") as stream, open(errors, "w") as error_stream:
            done = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, env=os.environ | self.environment,
                                    stdout=stream, stderr=error_stream, stdin=subprocess.DEVNULL)
            # wait4 gives this run's own CPU time, which the shared children's total cannot while two decks run
            _, status, usage = os.wait4(done.pid, 0)
            done.returncode = os.waitstatus_to_exitcode(status)
        self.deck_cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open"
                            r"|no such vector|failed", line)]
        if done.returncode != 0 or bad:
            raise BlockError(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
        return text

    def parallel(self, jobs):
        """Run (name, body) decks two at a time; every one must succeed."""
        started = time.process_time()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: self.run(*job), jobs))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += after.ru_utime + after.ru_stime - usage.ru_utime - usage.ru_stime
        self.cpu_s += time.process_time() - started
        return results

    def table(self, name):
        """wrdata output: the first time column and every vector's value column."""
        path = self.folder / f"{name}.dat"
        if not path.is_file():
            raise BlockError(f"{path} is missing")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        try:
            data = np.array([[float(words[0]), *map(float, words[1::2])] for words in rows])
        except ValueError as error:
            raise BlockError(f"{path}: {error}") from None
        if data.ndim != 2 or len(data) < 2:
            raise BlockError(f"{path} holds no table")
        return data

    # PORTS

    def ports(self, cell):
        found = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n)(?:\+.*\n)*)", self.text)
        if not found:
            raise BlockError(f"no .subckt {cell} in the netlists")
        return found.group(1).replace("\n+", " ").split()

    def width(self, cell, prefix):
        return sum(1 for port in self.ports(cell) if re.fullmatch(rf"{prefix}\d+", port))

    def instance(self, name, cell, **nets):
        """An instance wired by port name; a port left unnamed stops the run."""
        buses = {key: value for key, value in nets.items() if isinstance(value, tuple)}
        wiring = []
        for port in self.ports(cell):
            bus = re.fullmatch(r"([a-z_]+?)(\d+)", port)
            if port in nets and not isinstance(nets[port], tuple):
                wiring.append(nets[port])
            elif bus and bus.group(1) in buses:
                value, high = buses[bus.group(1)]
                wiring.append(high if value >> int(bus.group(2)) & 1 else "vss")
            elif port in ("vdd", "vss"):
                wiring.append(port)
            else:
                raise BlockError(f"port {port} of {cell} is not wired by the model's decks")
        return f"{name} {' '.join(wiring)} {cell}"


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise BlockError(f"the log gives no {name}")
    return float(found[-1])


def crossings(time_s, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


# RING TABLE

def ring_table(bench):
    """Frequency of every band at the ends and the middle of the window, from the vco bench's stepped-band sweep.

    Only SWEPT_BANDS are run. The bank's capacitance is linear in the code, so 1/f is too, and the sweep
    interpolates the other bands in 1/f.
    """
    try:
        import vco as vco_bench
    except ImportError as error:
        raise BlockError(f"the vco bench's band sweep is missing: {error}") from None
    middle = bench.vdd / 2
    points = np.array([middle + offset for offset in VCTRL_OFFSETS])
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        table = vco_bench.band_sweep(bench.setup, points, codes=SWEPT_BANDS, jobs=WORKERS)
    except (loop_bench.BenchError, loop_bench.measure.MeasureError) as error:
        raise BlockError(f"ring sweep: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu_s += after.ru_utime + after.ru_stime - started.ru_utime - started.ru_stime
    bench.deck_cpu["ring_table"] = after.ru_utime + after.ru_stime - started.ru_utime - started.ru_stime
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, len(points)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BlockError(f"the ring sweep gives a table of shape {table.shape} with missing frequencies")
    return points, table


# PUMP

def pump_code(bench):
    """The middle code of the pump's icp bus, which the plan sets to 50 uA."""
    width = bench.width("cpdac", "icp")
    if width < 5:
        raise BlockError(f"the cpdac has {width} icp bits")
    return 1 << (width - 1)


def pump_deck(bench, vcp, code, up):
    on, off = ("vdd", "vss")
    return f"""
vcp vcp vss {vcp:.5f}
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='iref_cp', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
{bench.instance('xpump', 'cpdac', vcp='vcp', vrep='vrep', icp=(code, 'vdd'), trim_up=(32, 'vdd'), trim_dn=(32, 'vdd'),
                mdac4='vss', up=on if up else off, upb=off if up else on, dn=off if up else on, dnb=on if up else off,
                src=(0, 'vdd'), snk=(0, 'vdd'), iref_cp='iref_cp', ib_amp='ib_amp')}
.control
op
let pump_a = i(vcp)
print pump_a
.endc
"""


# DAC

def dac_deck(bench, vcp, code, period, probe=True):
    """One unary cell, latched at the divider edges at 5, 25, 45, 65 and 85 ns: a positive code (sign low, sinks),
    a negative one (sign high, sources) and zero at trim 32, then the same two at trim TRIM_PROBE. Code and sign
    change 250 ps after the edge that latched the previous ones; the trim changes between the zero and the next.
    Without the probe the run ends after the zero code."""
    width = 2 * period
    trim = {f"trim_up{bit}": ("vdd" if 32 >> bit & 1 else "vss") for bit in range(6)}
    changed = [bit for bit in range(6) if (32 ^ TRIM_PROBE) >> bit & 1]
    for bit in changed:
        trim[f"trim_up{bit}"] = f"tr{bit}"
    trim |= {name.replace("up", "dn"): net for name, net in trim.items()}
    trims = "\n".join(f"vtr{bit} tr{bit}_in vss pwl(0 {{vdd*{32 >> bit & 1}}} 50n {{vdd*{32 >> bit & 1}}} "
                      f"50.05n {{vdd*{TRIM_PROBE >> bit & 1}}})\nxbt{bit} tr{bit} tr{bit}_in vdd vss sg13g2_buf_1"
                      for bit in changed)
    probes = ("meas tran q_positive_probe integ i(vcp) from=65n to=73n\n"
              "meas tran q_negative_probe integ i(vcp) from=85n to=93n\n") if probe else ""
    return f"""
.option method=trap
vcp vcp vss {vcp:.5f}
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='iref_cp', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
{bench.instance('xpump', 'cpdac', vcp='vcp', vrep='vrep', icp=(code, 'vdd'), **trim, mdac4='vss', up='vss',
                upb='vdd', dn='vss', dnb='vdd', **{f'src{bit}': f'src{bit}' for bit in range(7)},
                **{f'snk{bit}': f'snk{bit}' for bit in range(7)}, iref_cp='iref_cp', ib_amp='ib_amp')}
{bench.instance('xdrv', 'dacdrv', **{f'code{bit}': (f'c{bit}' if bit == 0 else 'vss') for bit in range(7)},
                sign='sg', dac_pulse='pulse', div='div', **{f'src{bit}': f'src{bit}' for bit in range(7)},
                **{f'snk{bit}': f'snk{bit}' for bit in range(7)})}
{trims}
vc0 c0_in vss pwl(0 0 1n 0 1.05n {{vdd}} 25.2n {{vdd}} 25.25n 0 45.2n 0 45.25n {{vdd}})
vsg sg_in vss pwl(0 0 5.2n 0 5.25n {{vdd}} 25.2n {{vdd}} 25.25n 0 65.2n 0 65.25n {{vdd}})
vdiv div_in vss pulse(0 {{vdd}} 5n 30p 30p 10n 20n)
vpul pulse_in vss pulse(0 {{vdd}} 5.02n 30p 30p {width - 30e-12:.5g} 20n)
xb0 c0 c0_in vdd vss sg13g2_buf_1
xbs sg sg_in vdd vss sg13g2_buf_1
xbd div div_in vdd vss sg13g2_buf_2
xbp pulse pulse_in vdd vss sg13g2_buf_2
.tran 10p {95e-9 if probe else 55e-9:.3g} 0 10p
.control
run
meas tran q_positive integ i(vcp) from=5n to=13n
meas tran q_negative integ i(vcp) from=25n to=33n
meas tran q_idle integ i(vcp) from=45n to=53n
{probes}meas tran t_on when v(pulse)={{vdd/2}} rise=1
meas tran t_off when v(pulse)={{vdd/2}} fall=1
let width_s = t_off - t_on
print q_positive q_negative q_idle {"q_positive_probe q_negative_probe " if probe else ""}width_s
.endc
"""


def dac_gains(bench, vcp, up, down, code, probe=True):
    """Charge of a positive and a negative code's pulse against the pump's charge over the same pulse width, and
    the trim step from the probe pulses (nan without them).

    A positive code must sink (take charge out of vcp, which cancels UP), a negative one source; both gains read
    +1 for a right DAC. i(vcp) is the current the holding source takes from vcp, so a sink reads negative.
    """
    text = bench.parallel([("dac", dac_deck(bench, vcp, code, 1 / 960e6, probe))])[0]
    width = printed(text, "width_s")
    idle = printed(text, "q_idle")
    ideal_up = DAC_CODE * up * width / (32 * 2)
    ideal_dn = DAC_CODE * down * width / (32 * 2)
    gain_up = -(printed(text, "q_positive") - idle) / ideal_up
    gain_dn = (printed(text, "q_negative") - idle) / ideal_dn
    if not probe:
        return gain_up, gain_dn, math.nan
    probe_up = -(printed(text, "q_positive_probe") - idle) / ideal_up
    probe_dn = (printed(text, "q_negative_probe") - idle) / ideal_dn
    step = ((probe_up / gain_up - 1) + (probe_dn / gain_dn - 1)) / (2 * (TRIM_PROBE - 32))
    return gain_up, gain_dn, step


CELL_SPACING = 10e-9      # between the divider edges of the cell run
CELL_LSB = [8, 8, 8, 8, 4, 2, 1]   # nominal LSB of each code bit of dacdrv


def dac_cells_deck(bench, vcp, code, period):
    """Each cell of the DAC alone at trim 32, sinking and then sourcing, one 2-period pulse at a divider edge every
    CELL_SPACING; each code and sign is set 250 ps after the edge before the one that latches it, as the logic
    sets them. A last edge latches code 0."""
    width = 2 * period
    edges = [5e-9 + index * CELL_SPACING for index in range(2 * len(CELL_LSB) + 1)]
    levels = {bit: [] for bit in range(len(CELL_LSB))}
    signs = []
    for index in range(len(edges)):
        cell, sourcing = divmod(index, 2)
        for bit in levels:
            levels[bit].append(1 if bit == cell else 0)
        signs.append(sourcing)
    sources = []
    for name, values in [*((f"c{bit}", values) for bit, values in levels.items()), ("sg", signs)]:
        points, level = ["0 0"], 0
        for edge, value in zip(edges, values):
            moment = edge - CELL_SPACING + 0.25e-9 if edge > edges[0] else 1e-9
            if value != level:
                points += [f"{moment:.6g} {{vdd*{level}}}", f"{moment + 50e-12:.6g} {{vdd*{value}}}"]
                level = value
        sources.append(f"v{name} {name}_in vss pwl({' '.join(points)})\nxb{name} {name} {name}_in vdd vss sg13g2_buf_1")
    measures = []
    for index, edge in enumerate(edges[:-1]):
        measures.append(f"meas tran q_cell{index} integ i(vcp) from={edge:.6g} to={edge + 8e-9:.6g}")
    measures.append(f"meas tran q_idle integ i(vcp) from={edges[-1]:.6g} to={edges[-1] + 8e-9:.6g}")
    return f"""
.option method=trap
vcp vcp vss {vcp:.5f}
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='iref_cp', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
{bench.instance('xpump', 'cpdac', vcp='vcp', vrep='vrep', icp=(code, 'vdd'), trim_up=(32, 'vdd'), trim_dn=(32, 'vdd'),
                mdac4='vss', up='vss', upb='vdd', dn='vss', dnb='vdd', **{f'src{bit}': f'src{bit}' for bit in range(7)},
                **{f'snk{bit}': f'snk{bit}' for bit in range(7)}, iref_cp='iref_cp', ib_amp='ib_amp')}
{bench.instance('xdrv', 'dacdrv', **{f'code{bit}': f'c{bit}' for bit in range(7)},
                sign='sg', dac_pulse='pulse', div='div', **{f'src{bit}': f'src{bit}' for bit in range(7)},
                **{f'snk{bit}': f'snk{bit}' for bit in range(7)})}
{chr(10).join(sources)}
vdiv div_in vss pulse(0 {{vdd}} {edges[0]:.6g} 30p 30p {CELL_SPACING / 2:.6g} {CELL_SPACING:.6g})
vpul pulse_in vss pulse(0 {{vdd}} {edges[0] + 20e-12:.6g} 30p 30p {width - 30e-12:.5g} {CELL_SPACING:.6g})
xbd div div_in vdd vss sg13g2_buf_2
xbp pulse pulse_in vdd vss sg13g2_buf_2
.tran 10p {edges[-1] + 9e-9:.4g} 0 10p
.control
run
{chr(10).join(measures)}
meas tran t_on when v(pulse)={{vdd/2}} rise=1
meas tran t_off when v(pulse)={{vdd/2}} fall=1
let width_s = t_off - t_on
print {' '.join(f'q_cell{index}' for index in range(len(edges) - 1))} q_idle width_s
.endc
"""


def dac_cells(bench, vcp, up, down, code):
    """Charge of each cell's pulse in LSB of its polarity, [sinks, sources] in code-bit order, with the pulses of
    each of CELL_OUTPUTS.

    An LSB is the pump's charge over the pulse width (the other branch's current for sources) over 32 M_DAC with
    M_DAC = 2; a sink takes charge out of vcp, so both polarities of a right cell read its nominal LSB. A cell's
    switching charge does not grow with the pulse, so its error in LSB falls with the period."""
    names = [f"dac_cells_{f_out / 1e6:.0f}" for f_out in CELL_OUTPUTS]
    texts = bench.parallel([(name, dac_cells_deck(bench, vcp, code, 1 / f_out))
                            for name, f_out in zip(names, CELL_OUTPUTS)])
    return [cell_charges(text, up, down) for text in texts]


def cell_charges(text, up, down):
    width, idle = printed(text, "width_s"), printed(text, "q_idle")
    if not width > 0:
        raise BlockError(f"the DAC pulse is {width * 1e9:.3g} ns wide")
    sinks, sources = [], []
    for bit in range(len(CELL_LSB)):
        sinks.append(-(printed(text, f"q_cell{2 * bit}") - idle) / (up * width / (32 * 2)))
        sources.append((printed(text, f"q_cell{2 * bit + 1}") - idle) / (down * width / (32 * 2)))
    # a polarity of the wrong sign is a DAC the model must judge (its residue grows), so only cells that disagree
    # in sign within a polarity, or stray beyond twice their LSB, stop the bench
    for side in (sinks, sources):
        signs = {math.copysign(1, value) for value in side}
        if len(signs) != 1 or not all(0 < abs(value) < 2 * lsb for value, lsb in zip(side, CELL_LSB)):
            raise BlockError(f"a DAC cell delivers {side} LSB against {CELL_LSB}")
    return [sinks, sources]


# FILTER

def filter_deck(bench, ring=True, name="filter_ac"):
    """The filter driven at vcp, loaded on vctrl by the ring's input (biased from the bias block) or by nothing."""
    taps = bench.width("loopfilter", "tap")
    tap = {"tap": (0, "vdd")} if taps else {"tap": "vss"}
    node = c1_node(bench)
    load = (f"{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='vdd', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}\n"
            f"{bench.instance('xvco', 'vco', vctrl='vctrl', en='vdd', band=(32, 'vdd'), ib_vco='ib_vco', vco_out='vco_out')}"
            if ring else "* vctrl unloaded")
    return f"""
vcp vcp vss dc {{vdd/2}} ac 1
{bench.instance('xfilter', 'loopfilter', vcp='vcp', vctrl='vctrl', pre='vss', iso='vss', pfd_en='vdd', bias_en='vdd', **tap)}
{load}
.control
ac lin 20 1e5 2e6
let y = -i(vcp)
wrdata {name}.dat real(y) imag(y) real(v(vctrl)) imag(v(vctrl)) real(v(xfilter.{node})) imag(v(xfilter.{node}))
.endc
"""


def c1_node(bench):
    """The R1-C1 node: the top plate of the filter's largest capacitor.

    The plate is taken rather than R1's far end, because an iso switch between R1 and C1 belongs to the zero's
    resistance, and the fit then counts it in R1.
    """
    body = re.search(r"(?ims)^\.subckt\s+loopfilter\b(.*?)^\.ends", bench.text)
    if not body:
        raise BlockError("no loopfilter in the netlists")
    plates = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("XC") and "cap_cmim" in words:
            size = {key: float(value) for key, value in re.findall(r"\b(w|l|m)=([0-9.eE+-]+)", line)}
            if {"w", "l"} <= set(size):
                plates.append((size["w"] * size["l"] * size.get("m", 1), words[1] if words[2] == "vss" else words[2]))
    if not plates:
        raise BlockError("the loopfilter has no cap_cmim capacitor")
    node = max(plates)[1]
    if node in ("vcp", "vctrl", "vss"):
        raise BlockError(f"the loopfilter's largest capacitor is on {node}, not on an R1-C1 node")
    return node


def filter_values(bench):
    """R1, C1, C2, R3, C3 from the AC admittance at vcp and the transfer to the R1-C1 node and vctrl.

    With vcp driven by 1 V, I = s C2 + (1 - V1)/R1 + (1 - V3)/R3 is linear in C2, 1/R1 and 1/R3, and each
    far node gives its RC product; C3 carries the ring's input.
    """
    bench.parallel([("filter_ac", filter_deck(bench))])
    return table_fit(bench.table("filter_ac"))


def table_fit(data):
    """filter_fit of an AC table as filter_deck writes it."""
    return filter_fit(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
                      data[:, 5] + 1j * data[:, 6])


def ring_input(bench):
    """The ring's input capacitance on vctrl: the filter's C3 with the ring's input less its C3 alone."""
    bench.parallel([("filter_ac", filter_deck(bench)), ("filter_bare", filter_deck(bench, False, "filter_bare"))])
    return added_c3(bench.table("filter_ac"), bench.table("filter_bare"))


def added_c3(loaded, bare):
    """C3 of the filter's AC table with the ring's input less that of the table without it (columns as filter_deck
    writes them)."""
    capacitance = table_fit(loaded)["c3"] - table_fit(bare)["c3"]
    if not capacitance > 0:
        raise BlockError(f"the ring's input adds {capacitance * 1e15:.3g} fF to C3")
    return capacitance


def filter_fit(f, current, vctrl, node):
    """R1, C1, C2, R3, C3 from the current into vcp at 1 V and the voltages of vctrl and the R1-C1 node."""
    if not all(np.all(np.isfinite(values)) for values in (f, current, vctrl, node)):
        raise BlockError("the filter's AC table holds a value that is not finite")
    s = 2j * np.pi * f
    columns = np.stack([s, 1 - node, 1 - vctrl], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([current.real, current.imag])
    (c2, g1, g3), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    tau1 = np.median(((1 / node) - 1).imag / (2 * np.pi * f))
    tau3 = np.median(((1 / vctrl) - 1).imag / (2 * np.pi * f))
    r1, r3 = 1 / g1, 1 / g3
    values = dict(r1=r1, c1=tau1 / r1, c2=c2, r3=r3, c3=tau3 / r3)
    if not all(value > 0 and math.isfinite(value) for value in values.values()):
        raise BlockError(f"the filter's values do not come out positive: {values}")
    return {name: float(value) for name, value in values.items()}


def ladder_deck(bench, codes):
    lines = []
    for code in codes:
        lines += [f"alter vt{bit} dc={bench.vdd if code >> bit & 1 else 0}" for bit in range(8)]
        lines += ["op", f"let tap{code} = v(vcp)", f"print tap{code}"]
    sources = "\n".join(f"vt{bit} t{bit} vss 0" for bit in range(8))
    return f"""
{sources}
{bench.instance('xfilter', 'loopfilter', vcp='vcp', vctrl='vctrl', pre='vdd', iso='vss', pfd_en='vss', bias_en='vdd',
                 **{f'tap{bit}': f't{bit}' for bit in range(8)})}
.control
{chr(10).join(lines)}
.endc
"""


def hold_deck(bench, codes, push_code, push_a):
    """The R1-C1 node held by the weak holder (pre and pfd_en low) at the corner's leakage, and once more with
    push_a into vcp for the holder's resistance."""
    lines = []
    for code in codes:
        lines += [f"alter vt{bit} dc={bench.vdd if code >> bit & 1 else 0}" for bit in range(8)]
        lines += ["op", f"let held{code} = v(xfilter.{c1_node(bench)})", f"print held{code}"]
    lines += [f"alter vt{bit} dc={bench.vdd if push_code >> bit & 1 else 0}" for bit in range(8)]
    lines += [f"alter ipush dc={push_a}", "op", f"let pushed = v(xfilter.{c1_node(bench)})", "print pushed"]
    sources = "\n".join(f"vt{bit} t{bit} vss 0" for bit in range(8))
    return f"""
{sources}
ipush vss vcp 0
cvcp vcp vss 50f
{bench.instance('xfilter', 'loopfilter', vcp='vcp', vctrl='vctrl', pre='vss', iso='vss', pfd_en='vss', bias_en='vdd',
                 **{f'tap{bit}': f't{bit}' for bit in range(8)})}
.control
{chr(10).join(lines)}
.endc
"""


def ladder(bench):
    """Ladder voltage at every 16th code and the top one; the ladder is resistive, so the codes between are
    interpolated linearly."""
    if bench.width("loopfilter", "tap") != 8:
        raise BlockError("the loopfilter has no 8-bit tap ladder (tap0..tap7)")
    codes = [*range(0, TAPS, 16), TAPS - 1]
    text = bench.parallel([("ladder", ladder_deck(bench, codes))])[0]
    return np.interp(np.arange(TAPS), codes, [printed(text, f"tap{code}") for code in codes])


def holder(bench):
    """The weak holder's voltage on the R1-C1 node at the ladder's codes, interpolated as the ladder is, and its
    Thevenin resistance from HOLD_PUSH_A into vcp at the middle code."""
    codes = [*range(0, TAPS, 16), TAPS - 1]
    text = bench.parallel([("holder", hold_deck(bench, codes, TAPS // 2, HOLD_PUSH_A))])[0]
    held = [printed(text, f"held{code}") for code in codes]
    resistance = (printed(text, "pushed") - held[codes.index(TAPS // 2)]) / HOLD_PUSH_A
    if not 0 < resistance < math.inf:
        raise BlockError(f"the holder reads {resistance:.4g} Ohm")
    return np.interp(np.arange(TAPS), codes, held), resistance


def leak_deck(bench, vcp):
    """Pump idle, pre low and the holder off, as in the closed loop between pulses: what the R1-C1 node loses."""
    taps = bench.width("loopfilter", "tap")
    tap = {"tap": (0, "vdd")} if taps else {"tap": "vss"}
    return f"""
vcp vcp vss {vcp:.5f}
{bench.instance('xfilter', 'loopfilter', vcp='vcp', vctrl='vctrl', pre='vss', iso='vss', pfd_en='vdd', bias_en='vdd', **tap)}
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='iref_cp', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
{bench.instance('xvco', 'vco', vctrl='vctrl', en='vss', band=(32, 'vdd'), ib_vco='ib_vco', vco_out='vco_out')}
{bench.instance('xpump', 'cpdac', vcp='vcp', vrep='vrep', icp=(pump_code(bench), 'vdd'), trim_up=(32, 'vdd'), trim_dn=(32, 'vdd'),
                mdac4='vss', up='vss', upb='vdd', dn='vss', dnb='vdd', src=(0, 'vdd'), snk=(0, 'vdd'),
                iref_cp='iref_cp', ib_amp='ib_amp')}
.control
op
let leak_a = i(vcp)
print leak_a
.endc
"""


# RING NOISE

def ring_body(bench):
    body = re.search(r"(?ims)^\.subckt\s+vco\b.*?^\.ends", bench.text)
    if not body or not all(re.search(rf"\s{node}\s", body.group(0)) for node in ("n1", "n2", "n3")):
        raise BlockError("the vco has no stage nodes n1, n2, n3")
    return body.group(0)


def kick_times(period):
    """Kicks a golden fraction of a period apart beyond whole periods, so that their phases cover the cycle
    evenly even where the ring's period differs from the one assumed here."""
    first = START + KICK_LEAD * period
    spacing = (KICK_SPACING + GOLDEN) * period
    return [first + index * spacing for index in range(KICKS)], first + KICKS * spacing


def kick_deck(bench, band, vctrl, period, name):
    """Charge kicks into stage node n1, one every KICK_SPACING ring periods at a phase stepped by 1/KICKS."""
    kicks, stop = kick_times(period)
    width = 10e-12
    points = " ".join(f"{t0:.10g} 0 {t0 + 1e-12:.10g} {{amp}} {t0 + 1e-12 + width:.10g} {{amp}} "
                      f"{t0 + 2e-12 + width:.10g} 0" for t0 in kicks)
    step = period / 100
    return f"""
.param amp={KICK_CHARGE / (width + 1e-12):.6g}
.option method=trap
vctl vctrl vss {vctrl:.5f}
ven enraw vss pwl(0 0 1n 0 1.1n {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='vdd', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
{bench.instance('xvco', 'vco', vctrl='vctrl', en='en', band=(band, 'vdd'), ib_vco='ib_vco', vco_out='vco_out')}
{bench.instance('xoutbuf', 'outbuf', **{'in': 'vco_out'}, en='en', out='clk_out')}
cload clk_out vss 200f
ikick vss xvco.n1 pwl(0 0 {points})
.save v(xvco.n1) v(xvco.n3)
.tran {step:.4g} {stop + 6 * period:.4g} 0 {step:.4g}
.control
run
wrdata {name}.dat v(xvco.n1) v(xvco.n3)
.endc
"""


def kick_response(bench, name, period, vdd):
    """Phase shift per charge of each kick (rad/C), the kick's phase in the cycle of n1 (0 at its rising
    crossing), and the stage's output and input voltages at the kick.

    Each shift is read from the settled edges before the kick and those from three periods after it.
    """
    data = bench.table(name)
    edges = crossings(data[:, 0], data[:, 1], vdd / 2)
    kicks, _ = kick_times(period)
    steps, phase, measured = kick_steps(edges, kicks, period, name)
    output = np.interp(kicks, data[:, 0], data[:, 1])
    stage_input = np.interp(kicks, data[:, 0], data[:, 2])
    return -2 * np.pi * steps * measured / KICK_CHARGE, phase, output, stage_input, measured


def kick_steps(edges, kicks, period, name="kicks"):
    """Time step of the edges at each kick (positive when they come later), the kick's phase after the last
    edge before it, and the ring's frequency.

    The period still drifts after start-up, so the edges on both sides share one slope and one curvature, and
    the kick only moves their offset.
    """
    steps, phase = [], []
    for index, t0 in enumerate(kicks):
        after_end = kicks[index + 1] if index + 1 < len(kicks) else t0 + KICK_SPACING * period
        previous = edges[edges <= t0]
        before = np.nonzero((edges > t0 - (KICK_SPACING - 3) * period) & (edges < t0 - 0.2 * period))[0]
        after = np.nonzero((edges > t0 + 3 * period) & (edges < after_end - 0.2 * period))[0]
        if len(previous) == 0 or len(before) < 2 or len(after) < 2:
            raise BlockError(f"{name}: too few ring edges around the kick at {t0:.4g} s")
        rows = np.concatenate([before, after])
        cycles = (rows - before[-1]).astype(float)
        columns = np.stack([cycles, cycles ** 2, (rows >= after[0]).astype(float), np.ones(len(rows))], axis=1)
        (slope, curve, step, _), *_ = np.linalg.lstsq(columns, edges[rows], rcond=None)
        steps.append(step)
        phase.append(((t0 - previous[-1]) / slope) % 1.0)
    return np.array(steps), np.array(phase), 1 / slope


def cycle_mean(phase, values):
    """Mean over one cycle of values known at scattered phases, trapezoidal and periodic."""
    order = np.argsort(phase)
    phase, values = np.asarray(phase)[order], np.asarray(values)[order]
    phase = np.concatenate([phase, [phase[0] + 1.0]])
    values = np.concatenate([values, [values[0]]])
    widths = np.diff(phase)
    if np.any(widths > MAX_GAP):
        raise BlockError(f"the kicks leave a gap of {widths.max():.2f} of a cycle")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * widths))


def opened_ring(bench, quiet=False):
    """The vco with the gates of the stage that drives n1 brought out as g1 and n1 as a port, which breaks the
    ring, so that .noise can read n1's short-circuit current at a bias point of the cycle.

    quiet holds each starving line on a 1 F capacitor of the deck, which leaves the bias point and takes the
    control path's noise out of the stage's; that noise moves every stage together and is counted on its own."""
    text = ring_body(bench)
    lines, opened = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("XM") and words[1] == "n1" and words[2] == "n3":
            words[2] = "g1"
            opened += 1
            line = " ".join(words)
        lines.append(line)
    if opened < 2:
        raise BlockError("no stage of the vco drives n1 from n3")
    header = re.match(r"(?i)\.subckt\s+vco\b", lines[0])
    lines[0] = ".subckt vco_opened g1 n1" + lines[0][header.end():]
    if quiet:
        lines[-1:-1] = [f"cquiet_{net} {net} vss 1" for net in sorted(starving_lines(text))]
    return "\n".join(lines)


def opened_wiring(bench, band):
    """The nets of the opened ring's vco ports, running, in the band, as the bench wires an instance."""
    return bench.instance("xvco", "vco", vctrl="vctrl", en="vdd", band=(band, "vdd"), ib_vco="ib_vco",
                          vco_out="vco_out").split()[1:-1]


def node_noise_deck(bench, band, vctrl, points, name, quiet=False):
    """n1 held through a sense source at each bias point, with g1 at that point's stage input; a noiseless
    CCVS turns the sense current into the output voltage."""
    wiring = opened_wiring(bench, band)
    runs = []
    for index, (output, stage_input) in enumerate(points):
        runs += [f"alter vg dc={stage_input:.5f}", f"alter vpin dc={output:.5f}",
                 "noise v(sense) vg dec 5 1e3 1e10", "setplot noise1",
                 f"wrdata {name}_{index}.dat onoise_spectrum", "destroy all"]
    return f"""
{opened_ring(bench, quiet)}
vctl vctrl vss {vctrl:.5f}
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='vdd', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xvco g1 n1 {' '.join(wiring)} vco_opened
vg g1 vss 0 ac 1
vpin hold vss 0
vsense hold n1 0
hsense sense vss vsense 1
.control
{chr(10).join(runs)}
.endc
"""


def spectrum(bench, name):
    """Frequency and one-sided density (unit^2/Hz) of an onoise_spectrum written by wrdata."""
    data = bench.table(name)
    return data[:, 0], data[:, 1] ** 2


def white_and_flicker(f, density, f_ring):
    """White density at the ring's frequency, where it is turned into phase noise, and the 1/f coefficient from
    the excess over it at 1 to 10 kHz."""
    white = float(np.interp(math.log(f_ring), np.log(f), density))
    low = (f >= 1e3) & (f <= 1e4)
    if not np.isfinite(white) or white <= 0 or not low.any():
        raise BlockError(f"the node noise spectrum has no white density at {f_ring:.3g} Hz")
    return white, float(max(0.0, np.median((density[low] - white) * f[low])))


def largest_gap(phase):
    ordered = np.sort(np.asarray(phase))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def ring_noise(bench, targets):
    """The kicks are timed from the table's frequency. Where the ring runs off it far enough that the kicks
    bunch in one part of the cycle, the transient is run again timed from the frequency it measured."""
    names = [f"kick_b{band}" for band, _, _ in targets]
    bench.parallel([(name, kick_deck(bench, band, vctrl, 1 / f_hz, name))
                    for name, (band, vctrl, f_hz) in zip(names, targets)])
    responses = [kick_response(bench, name, 1 / f_hz, bench.vdd) for name, (_, _, f_hz) in zip(names, targets)]
    again = [index for index, response in enumerate(responses) if largest_gap(response[1]) > MAX_GAP]
    if again:
        jobs = []
        for index in again:
            band, vctrl, _ = targets[index]
            targets[index] = (band, vctrl, responses[index][4])
            names[index] = f"kick_b{band}_again"
            jobs.append((names[index], kick_deck(bench, band, vctrl, 1 / targets[index][2], names[index])))
        bench.parallel(jobs)
        for index in again:
            responses[index] = kick_response(bench, names[index], 1 / targets[index][2], bench.vdd)

    # the white density at the ring frequency from the whole deck; the flicker from the deck with the starving
    # lines quiet, since the control path's flicker moves the three stages together and is counted on its own
    jobs = []
    for (band, vctrl, f_hz), (sensitivity, _, output, stage_input, _) in zip(targets, responses):
        for quiet, tag in ((False, ""), (True, "_quiet")):
            name = f"node_noise_b{band}{tag}"
            jobs.append((name, node_noise_deck(bench, band, vctrl, list(zip(output, stage_input)), name, quiet)))
    bench.parallel(jobs)

    noise = []
    for (band, vctrl, f_hz), (sensitivity, phase, output, stage_input, measured) in zip(targets, responses):
        white = np.array([white_and_flicker(*spectrum(bench, f"node_noise_b{band}_{index}"), measured)[0]
                          for index in range(len(sensitivity))])
        flicker = np.array([white_and_flicker(*spectrum(bench, f"node_noise_b{band}_quiet_{index}"), measured)[1]
                            for index in range(len(sensitivity))])
        noise.append(RingNoise(band=band, f_hz=float(measured),
                               isf_rms=math.sqrt(cycle_mean(phase, sensitivity ** 2)),
                               isf_dc=cycle_mean(phase, sensitivity),
                               white=cycle_mean(phase, sensitivity ** 2 * white),
                               flicker=cycle_mean(phase, sensitivity * np.sqrt(flicker)) ** 2, measured=True))
    return noise


# RING CONTROL PATH

def starving_lines(body):
    """Gate nets of the devices that starve the stages, each with the devices it drives and its polarity.

    An inverter device has its drain on a stage node and its gate on another; a starving device has its drain on
    an inverter device's source and its source on a rail.
    """
    devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("XM"):
            devices.append((words[0], words[1], words[2], words[3], words[5]))
    stages = {"n1", "n2", "n3", "g1"}
    sources = {source for _, drain, gate, source, _ in devices if drain in stages and gate in stages}
    lines = {}
    for name, drain, gate, source, model in devices:
        if drain in sources and source in ("vdd", "vss"):
            polarity = "p" if "pmos" in model else "n"
            kind, names = lines.setdefault(gate, (polarity, []))
            if kind != polarity:
                raise BlockError(f"the starving line {gate} drives both polarities")
            names.append(name)
    if not any(kind == "n" for kind, _ in lines.values()) or not any(kind == "p" for kind, _ in lines.values()):
        raise BlockError(f"the vco's stages are not starved from both rails: lines {sorted(lines)}")
    return {gate: (kind, sorted(names)) for gate, (kind, names) in lines.items()}


def shifted_ring(bench, shifts):
    """The vco as vco_shifted, each starving line's gates moved by shifts[line] volts through a source of its own."""
    body = ring_body(bench)
    lines = starving_lines(body)
    unknown = set(shifts) - set(lines)
    if unknown:
        raise BlockError(f"no starving line {sorted(unknown)} in the vco")
    out = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and any(words[0] in lines[net][1] and words[2] == net for net in shifts):
            words[2] += "_shift"
            line = " ".join(words)
        out.append(line)
    sources = [f"vshift_{net} {net}_shift {net} dc {value:.6g}" for net, value in shifts.items()]
    out = out[:-1] + sources + out[-1:]
    out[0] = re.sub(r"(?i)^\.subckt\s+vco\b", ".subckt vco_shifted", out[0])
    return "\n".join(out)


def ring_rate_deck(bench, band, vctrl, period, shifts, name):
    """The ring free-running under its load, its starving lines shifted, and n1 written after it settles."""
    stop = START + CONTROL_SETTLE * period + CONTROL_PERIODS * period
    step = period / 100
    return f"""
.option method=trap
{shifted_ring(bench, shifts)}
vctl vctrl vss {vctrl:.5f}
ven enraw vss pwl(0 0 1n 0 1.1n {{vdd}})
xen en enraw vdd vss sg13g2_buf_2
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='vdd', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
{bench.instance('xvco', 'vco', vctrl='vctrl', en='en', band=(band, 'vdd'), ib_vco='ib_vco', vco_out='vco_out').rsplit(' ', 1)[0]} vco_shifted
{bench.instance('xoutbuf', 'outbuf', **{'in': 'vco_out'}, en='en', out='clk_out')}
cload clk_out vss 200f
.save v(xvco.n1)
.tran {step:.4g} {stop:.4g} {START + CONTROL_SETTLE * period:.4g} {step:.4g}
.control
run
wrdata {name}.dat v(xvco.n1)
.endc
"""


def rate(bench, name):
    """The ring's frequency over the whole periods of a written run."""
    data = bench.table(name)
    edges = crossings(data[:, 0], data[:, 1], bench.vdd / 2)
    if len(edges) < CONTROL_PERIODS // 2:
        raise BlockError(f"{name}: {len(edges)} ring edges, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def line_sensitivities(bench, band, vctrl, f_hz):
    """The ring's frequency and its change per volt on each starving line (Hz/V), each line raised by CONTROL_STEP
    in a run of its own."""
    lines = sorted(starving_lines(ring_body(bench)))
    names = [f"rate_b{band}", *(f"rate_b{band}_{net}" for net in lines)]
    shifts = [{}, *({net: CONTROL_STEP} for net in lines)]
    bench.parallel([(name, ring_rate_deck(bench, band, vctrl, 1 / f_hz, shift, name))
                    for name, shift in zip(names, shifts)])
    nominal = rate(bench, names[0])
    return nominal, {net: (rate(bench, name) - nominal) / CONTROL_STEP for net, name in zip(lines, names[1:])}


def control_noise_deck(bench, band, vctrl, sensitivities, name):
    """The opened ring held still, its starving lines summed by their frequency sensitivities in noiseless
    controlled sources, so that the output is the ring's frequency noise (Hz/rtHz) from the control path, and the
    input noise is that referred to vctrl."""
    wiring = opened_wiring(bench, band)
    sums, previous = [], "vss"
    for index, (net, gain) in enumerate(sorted(sensitivities.items())):
        sums.append(f"esum{index} sum{index} {previous} xvco.{net} vss {gain:.6g}")
        previous = f"sum{index}"
    return f"""
{opened_ring(bench)}
vctl vctrl vss dc {vctrl:.5f} ac 1
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='vdd', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xvco g1 n1 {' '.join(wiring)} vco_opened
vg g1 vss 0
{chr(10).join(sums)}
.control
noise v({previous}) vctl dec 10 1e3 1e9
setplot noise1
wrdata {name}.dat onoise_spectrum inoise_spectrum
.endc
"""


def control_noise(bench, targets, kvco):
    """The control path's frequency noise at each target (band, vctrl, f_hz). kvco(band, vctrl) is the ring table's
    gain, which the lines' sum per volt of vctrl must come near, or the sensitivities are not the ring's."""
    found = []
    for band, vctrl, f_hz in targets:
        measured, gains = line_sensitivities(bench, band, vctrl, f_hz)
        name = f"control_noise_b{band}"
        bench.parallel([(name, control_noise_deck(bench, band, vctrl, gains, name))])
        data = bench.table(name)
        f, out, referred = data[:, 0], data[:, 1], data[:, 2]
        if np.any(out <= 0) or np.any(referred <= 0):
            raise BlockError(f"{name}: the control path gives no noise")
        gain, table = float(out[0] / referred[0]), kvco(band, vctrl)
        if not abs(gain / table - 1) < KVCO_AGREEMENT:
            raise BlockError(f"{name}: the starving lines give {gain / 1e6:.4g} MHz/V from vctrl against the ring "
                             f"table's {table / 1e6:.4g}")
        found.append(ControlNoise(band=band, f_hz=float(measured), vctrl=float(vctrl), sensitivity=gains,
                                  kvco=gain, f=f.tolist(), freq_psd=(out ** 2).tolist(),
                                  vctrl_psd=(referred ** 2).tolist()))
    return found


# PUMP AND DAC NOISE

def current_noise_deck(bench, vcp, side, name):
    """One pump branch on, or one unary DAC cell; vcp held through a sense source, read by a noiseless CCVS."""
    up, down, sink = side == "up", side == "dn", 1 if side == "dac" else 0
    return f"""
vcp hold vss {vcp:.5f} ac 1
vsense hold vcp 0
hsense sense vss vsense 1
{bench.instance('xbias', 'bias', en='vdd', out_en='vdd', iref_cp='iref_cp', ib_amp='ib_amp', ib_vco='ib_vco', ib_cmp='ib_cmp')}
xlvco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4
{bench.instance('xpump', 'cpdac', vcp='vcp', vrep='vrep', icp=(pump_code(bench), 'vdd'), trim_up=(32, 'vdd'), trim_dn=(32, 'vdd'),
                mdac4='vss', up='vdd' if up else 'vss', upb='vss' if up else 'vdd', dn='vdd' if down else 'vss',
                dnb='vss' if down else 'vdd', src=(0, 'vdd'), snk=(sink, 'vdd'), iref_cp='iref_cp', ib_amp='ib_amp')}
.control
noise v(sense) vcp dec 5 1e3 1e10
setplot noise1
wrdata {name}.dat onoise_spectrum
.endc
"""


def output_noise(bench, vcp):
    """Spectra of the pump's two branches and of one DAC LSB, each while on."""
    names = {"up": "pump_up_noise", "dn": "pump_dn_noise", "dac": "dac_noise"}
    bench.parallel([(name, current_noise_deck(bench, vcp, side, name)) for side, name in names.items()])
    return {side: spectrum(bench, name) for side, name in names.items()}


# ALL

def loop_blocks(bench, params, progress):
    """The blocks that set the loop's gain and poles, into params: the ring table, the pump at its middle code, the
    filter with the ring's input and the tap ladder (for the gain measurement's code). Gives the code and the UP and
    DN currents."""
    params.vctrl_points, params.ring_hz = ring_table(bench)
    params.ring_measured_bands = list(SWEPT_BANDS)
    progress(f"ring table: bands {SWEPT_BANDS} at {len(params.vctrl_points)} vctrl points, "
             f"{params.ring_hz.min() / 1e6:.0f} to {params.ring_hz.max() / 1e6:.0f} MHz")
    code = pump_code(bench)
    texts = bench.parallel([("pump_up", pump_deck(bench, bench.vdd / 2, code, True)),
                            ("pump_dn", pump_deck(bench, bench.vdd / 2, code, False))])
    up, down = printed(texts[0], "pump_a"), -printed(texts[1], "pump_a")
    if up <= 0 or down <= 0:
        raise BlockError(f"the pump gives {up * 1e6:.3g} uA with UP and {-down * 1e6:.3g} uA with DN")
    params.icp_unit_up, params.icp_unit_dn = up / code, down / code
    for name, value in filter_values(bench).items():
        setattr(params, name, float(value))
    params.taps = ladder(bench)
    progress(f"pump {up * 1e6:.2f} and {down * 1e6:.2f} uA at code {code}; filter R1 {params.r1:.4g} C1 "
             f"{params.c1:.4g} C2 {params.c2:.4g} R3 {params.r3:.4g} C3 {params.c3:.4g}")
    return code, up, down


def measure_loop(corner=None, folder=None, progress=print):
    """The loop's blocks alone (loop_blocks) at the corner."""
    bench = Bench(corner, folder)
    started = time.process_time()
    params = CornerParams(corner=bench.corner, vdd=bench.vdd, temp=bench.temp)
    loop_blocks(bench, params, progress)
    bench.cpu_s += time.process_time() - started
    return params, bench


def measure(corner=None, folder=None, progress=print):
    bench = Bench(corner, folder)
    started = time.process_time()
    params = CornerParams(corner=bench.corner, vdd=bench.vdd, temp=bench.temp)
    middle = bench.vdd / 2

    code, up, down = loop_blocks(bench, params, progress)

    params.dac_gain_up, params.dac_gain_dn, params.trim_step = dac_gains(bench, middle, up, down, code)
    params.dac_cell_f = list(CELL_OUTPUTS)
    params.dac_cells = dac_cells(bench, middle, up, down, code)
    progress("DAC cells in LSB, sinks and sources, at " + "; ".join(
        f"{f_out / 1e6:.0f} MHz: {' '.join(f'{value:.3g}' for value in cells[0])} / "
        f"{' '.join(f'{value:.3g}' for value in cells[1])}" for f_out, cells in zip(CELL_OUTPUTS, params.dac_cells)))
    progress(f"pump {up * 1e6:.2f} and {down * 1e6:.2f} uA at code {code}, DAC gain {params.dac_gain_up:.4f} "
             f"sinks and {params.dac_gain_dn:.4f} sources, trim step {params.trim_step:.5f}")

    params.leak_a = printed(bench.parallel([("leak", leak_deck(bench, middle))])[0], "leak_a")
    params.hold_taps, params.hold_ohm = holder(bench)
    progress(f"filter R1 {params.r1:.4g} C1 {params.c1:.4g} C2 {params.c2:.4g} R3 {params.r3:.4g} C3 {params.c3:.4g}, "
             f"taps {params.taps[0]:.4f} to {params.taps[-1]:.4f} V, leakage {params.leak_a:.3g} A, holder "
             f"{params.hold_ohm / 1e3:.4g} kOhm, {np.max(np.abs(params.hold_taps - params.taps)) * 1e3:.3g} mV "
             f"from the ladder at most")

    ring_body(bench)
    targets = []
    for f_out in (960e6, 500e6):
        band = params.best_band(f_out)
        targets.append((band, params.vctrl_for(band, f_out) if np.all(np.diff(params.ring_hz[band]) > 0) else middle,
                        f_out))
    params.ring_noise = ring_noise(bench, targets)
    params.control_noise = control_noise(bench, targets, params.kvco)
    for item in params.control_noise:
        progress(f"ring control path at band {item.band}, {item.f_hz / 1e6:.1f} MHz: lines "
                 + ", ".join(f"{net} {gain / 1e6:.4g} MHz/V" for net, gain in item.sensitivity.items())
                 + f", {np.sqrt(np.interp(1e6, item.f, item.vctrl_psd)) * 1e9:.4g} nV/rtHz at vctrl and "
                   f"{np.sqrt(np.interp(1e6, item.f, item.freq_psd)):.4g} Hz/rtHz at 1 MHz")
    currents = output_noise(bench, middle)
    params.noise_f = currents["up"][0]
    params.pump_in2 = currents["up"][1] + currents["dn"][1]
    params.dac_in2 = currents["dac"][1]
    at_1mhz = np.interp(1e6, params.noise_f, params.pump_in2)
    progress(f"ring noise at bands {[item.band for item in params.ring_noise]}, pump {at_1mhz:.3g} A^2/Hz at 1 MHz "
             f"both branches")
    params.source = {
        "measured": "ring table, pump currents, DAC gains and trim step, DAC cell charges, filter values with the "
                    "ring's input, tap ladder, leakage, standby holder, ring impulse sensitivity, node noise, the "
                    "ring's control path, pump and DAC current noise",
        "assumed": "ideal reference; three equal ring stages; PFD reset width",
    }
    bench.cpu_s += time.process_time() - started
    progress("ngspice CPU s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in bench.deck_cpu.items()))
    return params, bench
