import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from model.modulators import CancelPath, code_value

PUMP_HEADROOM = 0.3     # the pump and DAC output stage need this much at each rail
PRECHARGE_TAU = 50e-9   # tap ladder switches against C1, when the parameters give no switch resistance
VCP, NODE_1, VCTRL = 0, 1, 2


# FILTER

class FilterMode:
    """x' = A x + B u for x = (vcp, R1-C1 node, vctrl) and u = (current into vcp, leakage into C1, tap voltage).

    The tap voltage is the strong ladder's with precharge and the weak holder's Thevenin voltage with hold.

    With iso, R1 and R3 are parted from vcp, so C2 alone takes the current and C1 and C3 hold their charge.
    A is diagonalised once, so a step of any length with constant inputs costs a few vector operations.
    """

    def __init__(self, params, precharge, iso=False, hold=False):
        r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
        g1, g3 = (0.0, 0.0) if iso else (1 / r1, 1 / r3)
        switch = getattr(params, "pre_switch_ohm", None) or PRECHARGE_TAU / c1
        gs = 1 / switch if precharge else 0.0
        # the weak holder drives the R1-C1 node alone, and only with the strong ladder off
        gh = 1 / params.hold_ohm if hold and not precharge else 0.0
        a = np.array([[-(g1 + g3 + gs) / c2, g1 / c2, g3 / c2],
                      [g1 / c1, -(g1 + gs + gh) / c1, 0.0],
                      [g3 / c3, 0.0, -g3 / c3]])
        b = np.array([[1 / c2, 0.0, gs / c2],
                      [0.0, 1 / c1, (gs + gh) / c1],
                      [0.0, 0.0, 0.0]])
        self.c2 = c2
        self.lam, self.v = np.linalg.eig(a)
        if np.abs(self.lam.imag).max() > 0:
            raise ValueError("an RC filter must have real poles")
        self.lam, self.v = self.lam.real, self.v.real
        self.v_inv = np.linalg.inv(self.v)
        self.b = self.v_inv @ b

        self._v = self.v.tolist()
        self._v_inv = self.v_inv.tolist()
        self._b = self.b.tolist()
        self._lam = self.lam.tolist()

    @staticmethod
    def _phi(lam, t):
        """(e^(lam t) - 1)/lam and (e^(lam t) - 1 - lam t)/lam^2, with their limits at lam t -> 0."""
        z = lam * t
        if abs(z) < 1e-5:
            return t * (1 + z / 2 + z * z / 6), t * t * (0.5 + z / 6 + z * z / 24)
        grown = math.expm1(z)
        return grown / lam, (grown - z) / (lam * lam)

    def step(self, x, u, t):
        """State after t, and the integral of the state over [0, t]."""
        v, v_inv, b = self._v, self._v_inv, self._b
        z, area = [], []
        for row, lam, b_row in zip(v_inv, self._lam, b):
            z0 = row[0] * x[0] + row[1] * x[1] + row[2] * x[2]
            drive = b_row[0] * u[0] + b_row[1] * u[1] + b_row[2] * u[2]
            phi1, phi2 = self._phi(lam, t)
            z.append(math.exp(lam * t) * z0 + phi1 * drive)
            area.append(phi1 * z0 + phi2 * drive)
        return ([row[0] * z[0] + row[1] * z[1] + row[2] * z[2] for row in v],
                [row[0] * area[0] + row[1] * area[1] + row[2] * area[2] for row in v])


# RING

class Ring:
    """Frequency of a band against vctrl from the corner's table, flat beyond the measured points."""

    def __init__(self, params):
        points = np.asarray(params.vctrl_points, dtype=float)
        table = np.asarray(params.ring_hz, dtype=float)
        if table.ndim != 2 or table.shape[1] != len(points) or not np.all(np.diff(points) > 0):
            raise ValueError("the ring table does not match its control voltages")
        self.points = points.tolist()
        self.table = table.tolist()
        self.slopes = (np.diff(table, axis=1) / np.diff(points)).tolist()
        self.scale = 1.0
        self.offset_hz = 0.0
        self.cap_hz = math.inf

    def frequency(self, band, vctrl):
        """Frequency and its slope in vctrl."""
        points = self.points
        if vctrl <= points[0] or vctrl >= points[-1]:
            frequency, slope = self.table[band][0 if vctrl <= points[0] else -1], 0.0
        else:
            index = bisect.bisect_left(points, vctrl) - 1
            slope = self.slopes[band][index]
            frequency = self.table[band][index] + slope * (vctrl - points[index])
        frequency, slope = frequency * self.scale, slope * self.scale
        if frequency >= self.cap_hz:
            frequency, slope = self.cap_hz, 0.0
        return max(frequency + self.offset_hz, 0.0), slope


# LOOP

@dataclass
class Pair:
    """One PFD comparison: the pump pulse between a reference edge and its divider edge, and that edge's DAC pulse."""

    reference_time: float = math.nan
    divider_time: float = math.nan
    sample: bool = False
    s: float = math.nan
    code: int = 0
    charge: float = 0.0
    pulse_done: bool = False
    dac_done: bool = False


@dataclass
class Loop:
    """The analog half of the loop between events. Inputs are attributes that the caller sets between events."""

    params: object
    band: int
    icp: int
    trim_up: int = 32
    trim_dn: int = 32
    vctrl: float = None
    m_dac: int = None

    # inputs from the logic
    ring_on: bool = True
    pump_on: bool = True
    pfd_on: bool = True
    precharge: bool = False
    hold: bool = False      # bias_en high, pre and pfd_en low: the weak holder keeps the R1-C1 node at its tap
    tap: int = 128
    divider_held: bool = False
    p: int = 16
    code: int = 0
    sample: bool = False    # the coming divider edge's comparison is a sample cycle
    marks_given: bool = False   # the caller gives each mark between edges, and a mark not given in time fails

    # state
    t: float = 0.0
    phase: float = 0.0
    threshold: float = math.inf
    pfd_state: int = 0
    dac_current: float = 0.0
    dac_end: float = math.inf
    s: float = 0.0
    nominal_ratio: float = 16.0  # N with its fraction, for s

    divider_edges: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    residue: int = 0
    residue_time: float = -math.inf
    read_edge: int = -1         # divider edge, counted from 0, at which the logic reads the held residue
    iso: bool = False
    iso_due: float = math.inf   # phase at which iso takes the mark of the coming comparison

    def __post_init__(self):
        params = self.params
        self.m_dac = self.m_dac or params.m_dac
        if self.vctrl is None:
            self.vctrl = params.vdd / 2
        self.x = [float(self.vctrl)] * 3
        self.modes = {(precharge, iso, hold): FilterMode(params, precharge, iso, hold)
                      for precharge in (False, True) for iso in (False, True) for hold in (False, True)}
        self.ring = Ring(params)
        self.pair = None
        self.dac_pair = None
        self.window_start = None
        self.window_cycles = 0

    # CURRENTS

    def pump_current(self):
        if not (self.pump_on and self.pfd_on) or self.pfd_state == 0:
            return 0.0
        if self.pfd_state > 0:
            return self.icp * self.params.icp_unit_up
        return -self.icp * self.params.icp_unit_dn

    def dac_lsb(self, code):
        """Current of one LSB of the cells that a code uses, with their polarity's gain and trim, into vcp."""
        params = self.params
        if code > 0:
            gain = params.dac_gain_up * (1 + params.trim_step * (self.trim_up - 32))
            return -self.icp * params.icp_unit_up * gain / (32 * self.m_dac)
        gain = params.dac_gain_dn * (1 + params.trim_step * (self.trim_dn - 32))
        return -self.icp * params.icp_unit_dn * gain / (32 * self.m_dac)

    def inputs(self):
        current = self.pump_current() + (self.dac_current if self.pump_on else 0.0)
        vcp = self.x[VCP]
        if (current > 0 and vcp >= self.params.vdd - PUMP_HEADROOM) or (current < 0 and vcp <= PUMP_HEADROOM):
            current = 0.0
        if self.precharge:
            return current, self.params.leak_a, float(self.params.taps[self.tap])
        # The held taps were read with the leakage of standby flowing, so its drop across the holder comes off.
        params = self.params
        return current, params.leak_a, float(params.hold_taps[self.tap]) - params.leak_a * params.hold_ohm

    def mode(self):
        return self.modes[self.precharge, self.iso, self.hold]

    # TIME AND PHASE

    def frequency(self, vctrl=None):
        if not self.ring_on:
            return 0.0, 0.0
        return self.ring.frequency(self.band, self.x[VCTRL] if vctrl is None else vctrl)

    def _span(self, t):
        """Filter state, phase advance and charge into vcp after t with the present inputs."""
        mode = self.mode()
        u = self.inputs()
        x, area = mode.step(self.x, u, t)
        f0, slope = self.frequency()
        return x, f0 * t + slope * (area[VCTRL] - self.x[VCTRL] * t), u[0] * t

    def _time_to(self, target, horizon):
        """Time until the phase reaches target, or None if not within horizon.

        Newton steps on the exact filter solution; a target that the present frequency would need more than
        twice the horizon for is taken as out of reach, because the ring cannot double its speed within a step.
        """
        f0, _ = self.frequency()
        remaining = target - self.phase
        if f0 <= 0:
            return None
        if remaining <= 0:
            return 0.0
        t = remaining / f0
        if t > 2 * horizon:
            return None
        for _ in range(30):
            x, advance, _ = self._span(t)
            f, _ = self.frequency(x[VCTRL])
            step = (advance - remaining) / max(f, 1e3)
            t = max(t - step, 0.0)
            if abs(step) < 1e-14:
                break
        return None if t > horizon else t

    def _move(self, t):
        """Advance by t with constant inputs."""
        if t <= 0:
            return
        x, advance, charge = self._span(t)
        if self.pair is not None and self.pfd_state != 0:
            self.pair.charge += self.pump_current() * t
        if self.dac_pair is not None and self.dac_current != 0:
            self.dac_pair.charge += self.dac_current * t
        self.x, self.phase, self.t = x, self.phase + advance, self.t + t
        if self.phase >= self.iso_due and not (self.sample or self.iso):
            self._take_mark()

    # EVENTS

    def next_event(self):
        """Phase and kind of the next internal event."""
        events = []
        if not self.divider_held and self.threshold < math.inf:
            events.append((self.threshold, "divider"))
        if self.dac_end < math.inf:
            events.append((self.dac_end, "dac_end"))
        if self.iso_due < math.inf and (self.sample or self.iso):
            events.append((self.iso_due, "iso"))
        return min(events) if events else (math.inf, None)

    def next_divider_time(self, horizon=1e-6):
        """Time of the next divider edge with the present inputs held, or inf."""
        saved = (self.t, self.x, self.phase, self.dac_current, self.dac_end, self.pair, self.dac_pair, self.iso,
                 self.iso_due, self.sample)
        try:
            self.pair = self.dac_pair = None
            end = self.t + horizon
            while True:
                target, kind = self.next_event()
                step = None if kind is None else self._time_to(target, end - self.t)
                if step is None:
                    return math.inf
                if kind == "divider":
                    return self.t + step
                self._move(step)
                if step > 0:
                    self.phase = target
                if kind == "iso":
                    self._take_mark()
                else:
                    self.dac_current, self.dac_end = 0.0, math.inf
        finally:
            (self.t, self.x, self.phase, self.dac_current, self.dac_end, self.pair, self.dac_pair, self.iso,
             self.iso_due, self.sample) = saved

    def advance(self, t_end, stop_at_divider=False):
        """Run to t_end, taking the divider edges and DAC pulse ends on the way; returns the divider edge times.

        With stop_at_divider the run stops just after the first divider edge, so that the caller can change the
        ratio and code before the next one.
        """
        edges = []
        while self.t < t_end:
            target, kind = self.next_event()
            step = None if kind is None else self._time_to(target, t_end - self.t)
            if step is None:
                self._move(t_end - self.t)
                self.t = t_end
                break
            self._move(step)
            if step > 0:
                self.phase = target
            if kind == "divider":
                self._divider_edge()
                edges.append(self.t)
                if stop_at_divider:
                    break
            elif kind == "iso":
                self._take_mark()
            else:
                self._dac_end()
        return edges

    def _divider_edge(self):
        self.divider_edges.append(self.t)
        if self.dac_end < math.inf:
            self._dac_end()
        pair = None
        if self.pfd_on:
            if self.pfd_state == 0:
                self._open_pair()
            pair = self.pair
            if math.isnan(pair.divider_time):
                pair.divider_time, pair.s, pair.code, pair.sample = self.t, self.s, self.code, bool(self.sample)
                if pair.sample:
                    self.read_edge = len(self.divider_edges) + 1
            else:
                pair = None
        self.dac_pair = pair
        # the divider and the pulse counter count ring cycles from the threshold, even after a phase jump
        edge = self.threshold
        self.iso_due = edge + self.m_dac + 2
        if self.marks_given:
            self.sample = None
        if self.code != 0:
            self.dac_current = self.code * self.dac_lsb(self.code)
            self.dac_end = edge + self.m_dac
        elif pair is not None:
            pair.dac_done = True
        if self.pfd_on:
            self._pfd(-1)
        self.s += self.p - self.nominal_ratio
        self.threshold = edge + self.p

    def _dac_end(self):
        self.dac_current, self.dac_end = 0.0, math.inf
        if self.dac_pair is not None:
            self.dac_pair.dac_done = True
            self._close(self.dac_pair)
            self.dac_pair = None

    def reference_edge(self):
        if not self.pfd_on:
            return
        if self.pfd_state == 0:
            self._open_pair()
        if math.isnan(self.pair.reference_time):
            self.pair.reference_time = self.t
        self._pfd(+1)

    def _open_pair(self):
        self.pair = Pair()
        self.pairs.append(self.pair)
        return self.pair

    def _pfd(self, direction):
        before = self.pfd_state
        self.pfd_state = max(-1, min(1, before + direction))
        if before != 0 and self.pfd_state == 0:
            self._reset_pulse()
            self.pair.pulse_done = True
            self._close(self.pair)
            self.pair = None

    def _reset_pulse(self):
        """Both currents on for the PFD's reset time; only their difference reaches vcp."""
        params = self.params
        charge = self.icp * (params.icp_unit_up - params.icp_unit_dn) * getattr(params, "pump_on_s", 0.0)
        if charge and self.pump_on:
            self.x = [self.x[VCP] + charge / self.mode().c2, self.x[NODE_1], self.x[VCTRL]]
            self.pair.charge += charge

    def _take_mark(self):
        """iso follows the mark of the coming comparison, (M+2) ring periods after a divider edge.

        A marked comparison so holds iso from (M+2) periods after the edge before it to (M+2) periods after its
        own edge, and C2 alone keeps its net charge until the strobe.
        """
        if self.sample is None:
            raise ValueError(f"the mark of the comparison after the divider edge at {self.divider_edges[-1]:.4e} s "
                             "was not given before iso had to take it")
        # The comparator holds its decision until the second divider edge after its strobe, and a new sample's
        # iso must not start before that edge.
        if self.sample and len(self.divider_edges) - 1 < self.read_edge:
            raise ValueError(f"a sample comparison marked at the divider edge at {self.divider_edges[-1]:.4e} s "
                             "would start before the last residue was read")
        self.iso, self.iso_due = bool(self.sample), math.inf

    def _close(self, pair):
        if pair.pulse_done and pair.dac_done and pair.sample:
            self.residue = int(pair.charge > 0)
            self.residue_time = self.t

    # CONTROLS

    def release_divider(self):
        """Divider leaves reset: its first edge comes with the ring's next edge, as the transistor divider's does."""
        self.divider_held = False
        self.threshold = math.floor(self.phase) + 1

    def hold_divider(self):
        self.divider_held = True
        self.threshold = math.inf
        self.iso, self.iso_due = False, math.inf
        self.dac_current, self.dac_end = 0.0, math.inf
        self.pfd_state = 0
        self.pair = self.dac_pair = None

    def open_window(self):
        self.window_start = self.phase

    def close_window(self):
        if self.window_start is not None:
            self.window_cycles += math.floor(self.phase) - math.floor(self.window_start)
            self.window_start = None
        return self.window_cycles % 4096

    def clear_count(self):
        self.window_cycles = 0


# RUN FROM A PRESET

@dataclass
class Run:
    """Per reference cycle: edge time, vctrl, PFD phase error, ring frequency and ring phase at the edge,
    and of the comparison that the edge starts or ends: s, code and net charge into vcp."""

    time: np.ndarray
    vctrl: np.ndarray
    phase_error: np.ndarray
    ring_hz: np.ndarray
    ring_phase: np.ndarray
    s: np.ndarray
    code: np.ndarray
    charge: np.ndarray
    dense_time: np.ndarray = None
    dense_vctrl: np.ndarray = None


def run(params, cycles, band, icp, n_int, fraction=0, trim_up=32, trim_dn=32, vctrl=None, late=0.0,
        cancel=True, m_dac=None, dense_times=None, first_edge=None, modulation=True, reset_edges=0, samples=()):
    """Run `cycles` reference cycles from a preset, with the first divider edge `late` after the first reference edge.

    The filter starts at vctrl on every node; the ring's phase is set so that the first divider edge comes `late`
    after the first reference edge (at one reference period) at the starting frequency. Without modulation the
    divider counts n_int every period and the DAC stays at zero. The logic takes its first `reset_edges` divider
    edges in reset, as logic that leaves reset on the divider's own edges does. The comparisons whose divider
    edges are numbered in `samples` (from 0) are sample cycles, marked at the edge before as the logic marks them.
    """
    if cycles < 1:
        raise ValueError("a run needs at least one reference cycle")
    period = 1 / params.f_ref
    logic = CancelPath(n_int, fraction, cancel) if modulation else None
    for _ in range(3 if modulation else 0):
        logic.clock(reset=True)
    if logic is not None and reset_edges:
        logic = _HeldLogic(logic, reset_edges)
    samples = frozenset(samples)
    loop = Loop(params, band, icp, trim_up, trim_dn, vctrl, m_dac, p=n_int, code=0, sample=0 in samples,
                marks_given=True)
    loop.nominal_ratio = n_int + (fraction / 65536 if modulation else 0)
    first = first_edge if first_edge is not None else period
    f0, _ = loop.frequency()
    loop.threshold = n_int
    loop.phase = loop.threshold - f0 * (first + late)

    probes = np.sort(np.asarray(dense_times, dtype=float)) if dense_times is not None else np.array([])
    probed = []
    references = []
    for k in range(cycles):
        t_ref = first + k * period
        for t_probe in probes[len(probed):]:
            if t_probe > t_ref:
                break
            _follow(loop, logic, t_probe, samples)
            probed.append(loop.x[VCTRL])
        _follow(loop, logic, t_ref, samples)
        f, _ = loop.frequency()
        references.append((loop.t, loop.x[VCTRL], f, loop.phase))
        loop.reference_edge()
    _follow(loop, logic, first + cycles * period - period / 2, samples)
    for t_probe in probes[len(probed):]:
        _follow(loop, logic, t_probe, samples)
        probed.append(loop.x[VCTRL])

    pairs = [pair for pair in loop.pairs if not math.isnan(pair.reference_time) and not math.isnan(pair.divider_time)]
    pairs = pairs[:len(references)]
    count = len(pairs)
    references = np.array(references[:count])
    return Run(time=references[:, 0], vctrl=references[:, 1], ring_hz=references[:, 2], ring_phase=references[:, 3],
               phase_error=np.array([pair.divider_time - pair.reference_time for pair in pairs]),
               s=np.array([pair.s for pair in pairs]), code=np.array([pair.code for pair in pairs]),
               charge=np.array([pair.charge for pair in pairs]),
               dense_time=probes if len(probes) else None, dense_vctrl=np.array(probed) if len(probes) else None)


class _HeldLogic:
    """The logic copy, taking its first `edges` clocks in reset."""

    def __init__(self, logic, edges):
        self.logic, self.edges = logic, edges

    def clock(self):
        held = self.edges > 0
        self.edges -= held
        return self.logic.clock(reset=held)


def _follow(loop, logic, t_end, samples):
    """Advance the loop, clocking the logic copy and marking the coming comparison at each divider edge."""
    while loop.t < t_end:
        if not loop.advance(t_end, stop_at_divider=True):
            break
        loop.sample = len(loop.divider_edges) in samples
        if logic is None:
            continue
        p, code, sign = logic.clock()
        loop.p, loop.code = p, code_value(code, sign)
