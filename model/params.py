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
    """Noise inputs of the ring at one band, from the kick transient and .noise."""

    band: int
    f_hz: float
    q_max: float            # charge swing of a stage output, C
    isf_rms: float          # impulse sensitivity function, RMS over a cycle
    isf_dc: float           # its mean, which up-converts flicker noise
    in2_white: float        # stage current noise, white part (A^2/Hz)
    in2_flicker: float      # stage current noise at 1 Hz, falling as 1/f (A^2/Hz)
    stages: int = 3
    measured: bool = False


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
    leak_a: float = 0.0                       # standby leakage into the R1-C1 node, positive raises vctrl

    # noise
    ring_noise: list = field(default_factory=list)    # RingNoise by band
    pump_in2: float = 0.0                     # pump output noise current while on (A^2/Hz), white part
    pump_in2_flicker: float = 0.0             # the same at 1 Hz, 1/f part
    dac_in2: float = 0.0                      # DAC output noise current of one LSB while on (A^2/Hz)
    pump_on_s: float = 0.0                    # reset pulse width of the PFD, both currents on
    bias_in2_rel: float = 0.0                 # relative noise of the pump reference current (1/Hz), white
    source: dict = field(default_factory=dict)   # what was measured and what was assumed

    def __post_init__(self):
        if self.vctrl_points is not None:
            self.vctrl_points = np.asarray(self.vctrl_points, dtype=float)
        if self.ring_hz is not None:
            self.ring_hz = np.asarray(self.ring_hz, dtype=float)
        self.taps = ladder(self.vdd) if self.taps is None else np.asarray(self.taps, dtype=float)
        self.ring_noise = [item if isinstance(item, RingNoise) else RingNoise(**item) for item in self.ring_noise]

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
        """The plan's values: filter, 50 uA at code 32, ring gain 0.31 f per volt, bands 3.5 % apart at most."""
        middle = vdd / 2
        points = np.array([middle - WINDOW_HALF, middle, middle + WINDOW_HALF])
        centre = 440e6 * (1060e6 / 440e6) ** (np.arange(BANDS) / (BANDS - 1))
        ring = centre[:, None] * (1 + 0.31 * (points[None, :] - middle))
        noise = [RingNoise(band=band, f_hz=float(centre[band]), q_max=vdd * 15e-15, isf_rms=0.4, isf_dc=0.05,
                           in2_white=1e-23, in2_flicker=1e-17) for band in (5, 58)]
        return cls(corner=corner, vdd=vdd, temp=temp, vctrl_points=points, ring_hz=ring, leak_a=-1e-9,
                   ring_noise=noise, pump_in2=1e-24, dac_in2=1e-26, pump_on_s=300e-12, bias_in2_rel=1e-16,
                   source={"all": "plan"})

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
