"""Small-signal loop: the filter's exact impedance, the sampled open-loop gain, bandwidth and phase margin."""

import math

import numpy as np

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


def filter_poles(params):
    """Numerator and denominator of Zt(s) in powers of s, highest first."""
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    # Zt = (1 + s r1 c1) / (s * [ (c1 + c2 + c3) + s (...) + s^2 (...) ])
    numerator = np.array([r1 * c1, 1.0])
    denominator = np.polymul([1.0, 0.0], np.array([
        r1 * c1 * c2 * r3 * c3,
        r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2),
        c1 + c2 + c3]))
    return numerator, denominator


# LOOP

class Loop:
    """Phase loop at one band and ratio: the pump samples the phase error once a reference cycle."""

    def __init__(self, params: CornerParams, icp, kvco, ratio):
        self.params, self.icp, self.kvco, self.ratio = params, icp, kvco, ratio
        self.period = 1 / params.f_ref
        self.gain = icp * kvco / ratio

    def continuous(self, f):
        """Open-loop gain with the sampler taken as its average, Icp Zt Kvco / (N s), phase in cycles."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.gain * transimpedance(self.params, s) / s

    def sampled(self, f):
        """Open-loop gain of the sampled loop: a charge Icp*T*e at each edge, the divider's phase read at the next.

        Zt(s)/s is split into partial fractions, and each pole p maps to r z/(z - exp(pT)). The double pole at
        zero (filter's charge and the ring's phase) maps to T z/(z-1)^2 and the next term to z/(z-1).
        """
        numerator, denominator = filter_poles(self.params)
        denominator = np.polymul(denominator, [1.0, 0.0])
        poles = np.roots(np.polydiv(denominator, [1.0, 0.0, 0.0])[0])
        leading = denominator[0]
        z = np.exp(2j * math.pi * np.asarray(f, dtype=float) * self.period)
        total = np.zeros_like(z)

        # double pole at zero: A/s^2 + B/s
        rest = np.poly(poles) * leading
        a = np.polyval(numerator, 0) / np.polyval(rest, 0)
        derivative = (np.polyval(np.polyder(numerator), 0) * np.polyval(rest, 0)
                      - np.polyval(numerator, 0) * np.polyval(np.polyder(rest), 0)) / np.polyval(rest, 0) ** 2
        total += a * self.period * z / (z - 1) ** 2 + derivative * z / (z - 1)

        for index, pole in enumerate(poles):
            others = np.polymul(np.poly(np.delete(poles, index)) * leading, [1.0, 0.0, 0.0])
            residue = np.polyval(numerator, pole) / np.polyval(others, pole)
            total += residue * z / (z - np.exp(pole * self.period))

        # a charge of Icp*T*e moves the divider's phase by Kvco/N times the response to a unit charge
        return self.icp * self.period * self.kvco / self.ratio * total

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
