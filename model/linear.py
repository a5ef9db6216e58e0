"""Small-signal loop: the filter's exact impedance, the sampled open-loop gain, bandwidth and phase margin."""

import math

import numpy as np
from scipy.linalg import expm

from .params import CornerParams


# GAIN MEASUREMENT
# The logic counts the ring over N_COUNT reference cycles at taps 0 and 255, and writes
# icp = clamp(round(G*N/delta_count), 1, 63). The plan's loop gain is Icp*Kvco/N = 50 uA * 300 MHz/V / 19.2 at
# code 32 of the plan's pump. There Kvco*0.375*VDD = delta_count*f_ref/N_COUNT, so delta_count = 300e6 * 0.45 *
# N_COUNT / 50e6 = 2.7*N_COUNT at 1.2 V, and icp = 32 gives G = 32 * delta_count / 19.2 = 4.5*N_COUNT.
# With a pump unit of 50 uA/32 at the corner this code gives the plan's gain exactly. VDD cancels because the
# pump unit follows VDD/R.
N_COUNT = 64
PLAN_ICP = 50e-6
PLAN_KVCO = 300e6
PLAN_RATIO = 19.2
PLAN_CODE = 32
SAMPLE_SHARE = 1 / 32   # comparisons that the logic marks as sample cycles


def gain_target(vdd=1.2, f_ref=50e6, counts=N_COUNT):
    delta_count = PLAN_KVCO * 0.375 * vdd * counts / f_ref
    return PLAN_CODE * delta_count / PLAN_RATIO


def delta_count(params, band, counts=N_COUNT):
    """Counts of the ring at taps 255 and 0, as the counter sees them (whole cycles)."""
    cycles = [math.floor(params.ring_frequency(band, params.taps[tap]) * counts / params.f_ref) for tap in (0, 255)]
    return cycles[1] - cycles[0]


def gain_code(target, ratio, count):
    """The logic's division, bit for bit: N in units of 2^-16, rounding half up, seven quotient bits, then the clamp."""
    if count <= 0:
        return 63
    quotient = (target * round(ratio * 65536) + count * 32768) // (count * 65536)
    if quotient >= 128:
        return 63
    return int(min(63, max(1, quotient)))


def icp_code(params, band, ratio, counts=N_COUNT):
    count = delta_count(params, band, counts)
    if count <= 0:
        raise ValueError(f"band {band} does not rise over the window ({count} counts)")
    return gain_code(round(gain_target(1.2, params.f_ref, counts)), ratio, count)


# FILTER

def transimpedance(params, s):
    """vctrl over pump current: C2 at vcp, R1-C1 and R3-C3 from vcp, C3 carries the ring's input."""
    s = np.asarray(s, dtype=complex)
    y_vcp = s * params.c2 + 1 / (params.r1 + 1 / (s * params.c1)) + 1 / (params.r3 + 1 / (s * params.c3))
    return (1 / y_vcp) / (1 + s * params.r3 * params.c3)


def filter_matrix(params, iso, period):
    """x' = A x for x = (vcp, R1-C1 node, vctrl, integral of vctrl over the period), without inputs."""
    g1, g3 = (0.0, 0.0) if iso else (1 / params.r1, 1 / params.r3)
    c1, c2, c3 = params.c1, params.c2, params.c3
    return np.array([[-(g1 + g3) / c2, g1 / c2, g3 / c2, 0.0],
                     [g1 / c1, -g1 / c1, 0.0, 0.0],
                     [g3 / c3, 0.0, -g3 / c3, 0.0],
                     [0.0, 0.0, 1 / period, 0.0]])


# LOOP

class Loop:
    """Phase loop at one band and ratio: the pump samples the phase error once a reference cycle."""

    def __init__(self, params: CornerParams, icp, kvco, ratio, sample_share=SAMPLE_SHARE, hold=None):
        self.params, self.icp, self.kvco, self.ratio = params, icp, kvco, ratio
        self.period = 1 / params.f_ref
        self.gain = icp * kvco / ratio
        if not 0 <= sample_share < 1:
            raise ValueError(f"a share of {sample_share} sample cycles leaves the loop open")
        if hold is not None and not 0 <= hold < self.period:
            raise ValueError(f"iso cannot hold for {hold} s of a {self.period} s reference period")
        self.sample_share, self.hold = sample_share, hold
        self._maps = None

    def continuous(self, f):
        """Open-loop gain with the sampler taken as its average, Icp Zt Kvco / (N s), phase in cycles."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.gain * transimpedance(self.params, s) / s

    def sampled(self, f):
        """Open-loop gain of the sampled loop: a charge Icp*T*e at each edge, the divider's phase read at the next.

        The filter and the ring's phase are stepped exactly over one reference period. A marked comparison holds
        iso for the whole period from (M+2) ring periods after the edge before it to (M+2) periods after its own
        edge, and the marks are independent of the loop's state, so the mean response to a charge takes each
        part of the period as the mix of the isolated and the joined filter. With `hold` set, iso instead holds
        for that long after every pulse (the plan's picture of iso on every cycle).
        """
        z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float)) * self.period)
        if self._maps is None:
            self._maps = self._period_maps()
        after, before, period = self._maps
        start = after @ np.array([1 / self.params.c2, 0.0, 0.0, 0.0])
        resolvent = z[:, None, None] * np.eye(4) - period
        solved = np.linalg.solve(resolvent, np.broadcast_to(start, (len(z), 4))[..., None])[..., 0]
        total = self.period * (solved @ before[3])
        # a charge of Icp*T*e moves the divider's phase by Kvco/N times the response to a unit charge
        gain = self.icp * self.period * self.kvco / self.ratio * total
        return gain if np.ndim(f) else gain[0]

    def _period_maps(self):
        """State maps from the pulse to the iso boundary, from there to the next pulse, and over a whole period.

        The state is (vcp, R1-C1 node, vctrl, integral of vctrl in units of the reference period).
        """
        joined, isolated = (filter_matrix(self.params, iso, self.period) for iso in (False, True))
        if self.hold is not None:
            after, before = expm(isolated * self.hold), expm(joined * (self.period - self.hold))
            return after, before, before @ after
        share = self.sample_share
        boundary = (self.params.m_dac + 2) / (self.ratio * self.params.f_ref)

        def mean(duration):
            return (1 - share) * expm(joined * duration) + share * expm(isolated * duration)

        return mean(boundary), mean(self.period - boundary), mean(self.period)

    def open_loop(self, f, sampled=True):
        return self.sampled(f) if sampled else self.continuous(f)

    def closed_loop(self, f, sampled=True):
        """Output over reference phase, normalized to 1 at DC (the divider-referred transfer A_phi)."""
        gain = self.open_loop(f, sampled)
        return gain / (1 + gain)

    # FIGURES

    def crossover(self, sampled=True):
        f = np.logspace(3, math.log10(self.params.f_ref / 2), 4000)
        magnitude = np.abs(self.open_loop(f, sampled))
        below = np.nonzero(magnitude < 1)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError("the open-loop gain does not cross 1 between 1 kHz and f_ref/2")
        return bisect(lambda x: abs(self.open_loop(x, sampled)) - 1, f[below[0] - 1], f[below[0]])

    def phase_margin(self, sampled=True):
        fc = self.crossover(sampled)
        return 180 + math.degrees(np.angle(self.open_loop(fc, sampled)))

    def bandwidth(self, sampled=True):
        """Highest frequency below f_ref/2 at which the closed loop falls through -3 dB."""
        f = np.logspace(3, math.log10(self.params.f_ref / 2 * 0.999), 4000)
        magnitude = np.abs(self.closed_loop(f, sampled))
        below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError("the closed loop does not fall through -3 dB below f_ref/2")
        return bisect(lambda x: abs(self.closed_loop(x, sampled)) - 1 / math.sqrt(2), f[below[0] - 1], f[below[0]])


def bisect(function, low, high, steps=60):
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def loop_at(params, f_out, icp_code_value=None):
    """The loop at an output frequency: band nearest the window's middle, the code the gain measurement picks,
    Kvco from the table at the locked vctrl, pump current the mean of UP and DN."""
    ratio = f_out / params.f_ref
    band = params.best_band(f_out)
    code = icp_code(params, band, ratio) if icp_code_value is None else icp_code_value
    vctrl = params.vctrl_for(band, f_out)
    icp = 0.5 * (params.icp(code, True) + params.icp(code, False))
    return Loop(params, icp, params.kvco(band, vctrl), ratio), band, code
