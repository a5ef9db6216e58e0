import dataclasses
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 64
TAPS = 256
WINDOW_HALF = 0.225  # control window is VDD/2 -+ this


def ladder(vdd):
    k = np.arange(TAPS)
    return vdd * (0.3125 + 0.375 * k / TAPS)


@dataclass
class RingNoise:
    """Ring noise at one band: impulse sensitivity from charge kicks, weighted by the node's current noise at the
    bias point of each kick. Free-running phase noise, one-sided: stages * (white + flicker/f) / (2 pi f)^2."""

    band: int
    f_hz: float
    isf_rms: float          # phase per charge at a stage node, RMS over the cycle (rad/C)
    isf_dc: float           # its mean (rad/C), which turns flicker noise into 1/f^3 phase noise
    white: float            # mean of isf^2 times the node's white current noise (rad^2/s^2/Hz)
    flicker: float          # square of the mean of isf times the root of the flicker coefficient (rad^2/s^2)
    stages: int = 3
    measured: bool = False

    def phase_psd(self, f):
        f = np.asarray(f, dtype=float)
        return self.stages * (self.white + self.flicker / f) / (2 * np.pi * f) ** 2


@dataclass
class ControlNoise:
    """The ring's control path at one band: the starving lines' noise moves every stage together, so it is read as
    the whole ring's frequency noise, one-sided, and turns into phase noise as freq_psd / f^2."""

    band: int
    f_hz: float
    vctrl: float
    sensitivity: dict       # frequency per volt on each starving line (Hz/V)
    kvco: float             # the lines' sum per volt of vctrl at the lowest frequency (Hz/V)
    f: list
    freq_psd: list          # Hz^2/Hz
    vctrl_psd: list         # the same referred to vctrl (V^2/Hz)

    def phase_psd(self, f):
        f = np.asarray(f, dtype=float)
        density = np.exp(np.interp(np.log(f), np.log(self.f), np.log(self.freq_psd)))
        return density / f ** 2


@dataclass
class CornerParams:
    corner: str
    vdd: float
    temp: float
    f_ref: float = 50e6

    # ring
    vctrl_points: np.ndarray = None
    ring_hz: np.ndarray = None               # [BANDS, len(vctrl_points)]
    ring_measured_bands: list = field(default_factory=list)

    # pump and DAC
    icp_unit_up: float = 50e-6 / 32
    icp_unit_dn: float = 50e-6 / 32
    dac_gain_up: float = 1.0                  # sinks against UP, at trim 32
    dac_gain_dn: float = 1.0                  # sources against DN, at trim 32
    trim_step: float = 0.008
    m_dac: int = 2

    # filter
    r1: float = 10.8e3
    c1: float = 53e-12
    c2: float = 2.2e-12
    r3: float = 17e3
    c3: float = 0.55e-12
    taps: np.ndarray = None
    leak_a: float = 0.0                       # leakage into the R1-C1 node with pre low and the holder off
    hold_taps: np.ndarray = None              # R1-C1 node held by the weak holder in standby, leakage flowing
    hold_ohm: float = 60e3                    # the holder's Thevenin resistance at the R1-C1 node

    # noise
    ring_noise: list = field(default_factory=list)    # RingNoise by band
    control_noise: list = field(default_factory=list)  # ControlNoise by band
    noise_f: np.ndarray = None                # frequencies of the current noise spectra below
    pump_in2: np.ndarray = None               # UP and DN branches together, while on (A^2/Hz, one-sided)
    dac_in2: np.ndarray = None                # one unary cell of the DAC (8 LSB) while on (A^2/Hz)
    dac_cell_f: list = None                   # outputs whose ring period set the cell runs' pulses
    dac_cells: list = None                    # at each: [sinks, sources], each cell's charge in LSB, code-bit order
    pump_on_s: float = 300e-12                # reset pulse of the PFD, both branches on
    source: dict = field(default_factory=dict)   # what was measured and what was assumed

    def __post_init__(self):
        if self.vctrl_points is not None:
            self.vctrl_points = np.asarray(self.vctrl_points, dtype=float)
        for name in ("ring_hz", "noise_f", "pump_in2", "dac_in2"):
            if getattr(self, name) is not None:
                setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.taps = ladder(self.vdd) if self.taps is None else np.asarray(self.taps, dtype=float)
        self.hold_taps = self.taps.copy() if self.hold_taps is None else np.asarray(self.hold_taps, dtype=float)
        self.ring_noise = [item if isinstance(item, RingNoise) else RingNoise(**item) for item in self.ring_noise]
        self.control_noise = [item if isinstance(item, ControlNoise) else ControlNoise(**item)
                              for item in self.control_noise]

    # RING TABLE

    def ring_frequency(self, band, vctrl):
        return float(np.interp(vctrl, self.vctrl_points, self.ring_hz[band]))

    def kvco(self, band, vctrl):
        """Ring gain in Hz/V at vctrl, from the slope of the table."""
        points, table = self.vctrl_points, self.ring_hz[band]
        slopes = np.diff(table) / np.diff(points)
        index = int(np.clip(np.searchsorted(points, vctrl) - 1, 0, len(slopes) - 1))
        return float(slopes[index])

    def vctrl_for(self, band, f_hz):
        table = self.ring_hz[band]
        if not np.all(np.diff(table) > 0):
            raise ValueError(f"band {band} does not rise with vctrl")
        return float(np.interp(f_hz, table, self.vctrl_points))

    def best_band(self, f_hz):
        """The band that reaches f_hz nearest the middle of the control window."""
        middle = self.vdd / 2
        column = int(np.argmin(np.abs(self.vctrl_points - middle)))
        return int(np.argmin(np.abs(np.log(self.ring_hz[:, column] / f_hz))))

    # PUMP AND DAC

    def icp(self, code, up=True):
        return code * (self.icp_unit_up if up else self.icp_unit_dn)

    # PLAN

    @classmethod
    def plan(cls, corner="plan", vdd=1.2, temp=27.0):
        """The plan's values: filter, 50 uA at code 32, ring gain 0.31 f per volt, bands 3.5 % apart at most, ring
        noise of -95 dBc/Hz at 1 MHz with its 1/f^3 corner at 1 MHz, control path included, and exact DAC cells."""
        middle = vdd / 2
        points = np.array([middle - WINDOW_HALF, middle, middle + WINDOW_HALF])
        centre = 440e6 * (1060e6 / 440e6) ** (np.arange(BANDS) / (BANDS - 1))
        ring = centre[:, None] * (1 + 0.31 * (points[None, :] - middle))
        noise = [RingNoise(band=band, f_hz=float(centre[band]), isf_rms=1e13, isf_dc=1e12, white=4.16e3, flicker=4.16e9)
                 for band in (5, 58)]
        return cls(corner=corner, vdd=vdd, temp=temp, vctrl_points=points, ring_hz=ring, leak_a=-1e-9,
                   ring_noise=noise, noise_f=np.logspace(3, 10, 36), pump_in2=np.full(36, 2e-23),
                   dac_in2=np.full(36, 1.6e-24), dac_cell_f=[500e6, 960e6], dac_cells=[[[8, 8, 8, 8, 4, 2, 1]] * 2] * 2, source={"all": "plan"})

    # JSON

    def to_dict(self):
        data = dataclasses.asdict(self)
        for name, value in data.items():
            if isinstance(value, np.ndarray):
                data[name] = value.tolist()
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1))

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        return cls(**data)
