"""Output phase noise by source through the loop's transfers, and the jitter integrated over 10 kHz to 25 MHz.

Every density here is one-sided, in rad^2/Hz at the ring's output. The closed forms of Pamarti and Galton are
two-sided and are doubled.
"""

import math

import numpy as np

from .linear import loop_at
from .modulators import CancelPath

F_LOW = 10e3
F_HIGH = 25e6
GRID = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 600)

ORDER = 2                # fractional modulator
REQUANT_ORDER = 3        # the requantizer shapes the accumulated error, so its charge goes as (1 - z^-1)^3
REQUANT_LSB = 1 / 32     # of a ring period
GAIN_ERROR = 0.05        # cancellation gain error left after the trim
EXCESS_LSB = 2.0 ** -18  # the modulator's excess in ring periods
SEQUENCE = 4096
UNARY_LSB = 8


# INTEGRATION

def integrate(f, density):
    """Integral of a density over its grid, trapezoidal in log f, which is exact for a power law to second order."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or len(f) < 2 or f.shape != density.shape or np.any(np.diff(f) <= 0):
        raise ValueError("a density needs an increasing frequency grid of its own length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a density must be finite and not negative")
    log_f = np.log(f)
    y = f * density
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(log_f)))


def jitter_s(f, density, f_out):
    """RMS jitter of a one-sided phase density in rad^2/Hz at an output of f_out."""
    return math.sqrt(integrate(f, density)) / (2 * math.pi * f_out)


# CANCELLATION CLOSED FORMS

def shaped(f, f_ref, order):
    """The modulator's shaping of a white error of variance 1/12 ring periods, two-sided, as phase in rad^2/Hz."""
    return (2 * math.pi) ** 2 / (12 * f_ref) * np.abs(2 * np.sin(np.pi * np.asarray(f) / f_ref)) ** (2 * order)


def residue_density(f, f_ref, transfer, beta):
    """Pamarti and Galton, equation (3): the modulator's error left by a cancellation gain error beta."""
    return 2 * beta ** 2 * shaped(f, f_ref, ORDER - 1) * np.abs(transfer) ** 2


def width_density(f, f_ref, transfer, t_dac):
    """The pulse-width term of equation (5)."""
    return 2 * (np.pi * np.asarray(f) * t_dac) ** 2 * shaped(f, f_ref, ORDER - 1) * np.abs(transfer) ** 2


def requant_density(f, f_ref, transfer, lsb=REQUANT_LSB):
    """Equation (6) with the exponent 2*3, because the accumulated error itself is requantized in third order."""
    return 2 * lsb ** 2 * shaped(f, f_ref, REQUANT_ORDER) * np.abs(transfer) ** 2


def trimmed_gain_error(params):
    """Cancellation gain error of the worse polarity at the trim code that the LMS would settle on."""
    codes = np.arange(64)
    errors = []
    for gain in (params.dac_gain_up, params.dac_gain_dn):
        trimmed = gain * (1 + params.trim_step * (codes - 32))
        errors.append(np.min(np.abs(1 - trimmed)))
    return float(max(errors))


# MODULATOR STATISTICS

def sequence_statistics(n_int, fraction, edges=SEQUENCE):
    """Mean |s| in ring periods and mean |c| in DAC LSB, from the bit-exact copy of the logic."""
    path = CancelPath(n_int, fraction)
    for _ in range(3):
        path.clock(reset=True)
    excess, codes = [], []
    for _ in range(edges):
        path.clock()
        excess.append(path.requantizer.s * EXCESS_LSB)
        codes.append(path.requantizer.code()[0])
    return float(np.mean(np.abs(excess))), float(np.mean(np.abs(codes)))


# SOURCES

def ring_density(params, f_out, f):
    """Free-running ring noise from the measured band nearest in frequency, scaled as f_out^2."""
    if not params.ring_noise:
        raise ValueError("no ring noise in the parameters")
    nearest = min(params.ring_noise, key=lambda item: abs(math.log(item.f_hz / f_out)))
    return nearest.phase_psd(f) * (f_out / nearest.f_hz) ** 2


def pulsed_current(f, grid, density, duty):
    """Average current noise of a source that is on for a fraction duty of each reference period.

    Noise slower than the pulse is held over it (duty^2), the fast floor (the spectrum's top) adds as duty times
    itself.
    """
    slow = np.exp(np.interp(np.log(f), np.log(grid), np.log(density)))
    return duty ** 2 * slow + duty * density[-1]


def dac_current(f, grid, cell_density, duty, mean_code):
    """The DAC's cells share their bias, so their slow noise adds in amplitude; their fast floor adds in power.
    cell_density is that of one unary cell of UNARY_LSB."""
    cells = mean_code / UNARY_LSB
    slow = np.exp(np.interp(np.log(f), np.log(grid), np.log(cell_density)))
    return (duty * cells) ** 2 * slow + duty * cells * cell_density[-1]


def budget(params, f_out, fraction=0.2, cancel_gain_error=None):
    """Densities by source at f_out (band and icp as the logic picks them), and the loop they went through."""
    loop, band, code = loop_at(params, f_out)
    ratio = f_out / params.f_ref
    n_int = int(math.floor(ratio + 0.5 - 1e-9))
    alpha = ratio - n_int if abs(ratio - round(ratio)) > 1e-9 else fraction
    mean_s, mean_c = sequence_statistics(n_int, round(alpha * 65536))

    f = GRID
    transfer = loop.closed_loop(f)
    period_ref, period_out = 1 / params.f_ref, 1 / f_out
    to_output = (2 * math.pi * ratio / loop.icp) ** 2 * np.abs(transfer) ** 2
    beta = max(GAIN_ERROR, trimmed_gain_error(params)) if cancel_gain_error is None else cancel_gain_error

    pump_duty = (params.pump_on_s + mean_s * period_out) * params.f_ref
    dac_duty = params.m_dac * period_out * params.f_ref
    densities = {
        "ring": ring_density(params, f_out, f) * np.abs(1 - transfer) ** 2,
        "pump": pulsed_current(f, params.noise_f, params.pump_in2, pump_duty) * to_output,
        "dac": dac_current(f, params.noise_f, params.dac_in2, dac_duty, mean_c) * to_output,
        "residue": residue_density(f, params.f_ref, transfer, beta),
        "requantization": requant_density(f, params.f_ref, transfer),
        "pulse_width": width_density(f, params.f_ref, transfer, params.m_dac * period_out),
    }
    info = dict(band=band, icp=code, beta=beta, mean_s=mean_s, mean_c=mean_c, loop=loop)
    return f, densities, info


def jitter_by_source(params, f_out, **options):
    f, densities, info = budget(params, f_out, **options)
    parts = {name: jitter_s(f, density, f_out) for name, density in densities.items()}
    parts["total"] = jitter_s(f, sum(densities.values()), f_out)
    return parts, info
