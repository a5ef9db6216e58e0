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
CELL_EDGES = 1 << 15     # divider edges of the cell-error sequence
CELL_SEGMENT = 4096      # edges a periodogram segment, Hann-windowed and half-overlapped
NOMINAL_CELLS = [8, 8, 8, 8, 4, 2, 1]  # LSB of each code bit of the DAC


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


def cell_errors(n_int, fraction, cells, edges=CELL_EDGES):
    """Charge each edge's cells deliver less the code, in ring periods, from the bit-exact copy of the logic.

    cells holds [sinks, sources], each cell's charge in LSB in code-bit order. Each polarity is first scaled by
    its own least-squares gain, which the trim takes out, so what is left is the cells' error against one another.
    """
    sinks, sources = (np.asarray(side, dtype=float) for side in cells)
    if sinks.shape != (7,) or sources.shape != (7,) or not np.all(np.isfinite([sinks, sources])):
        raise ValueError("cell charges need seven finite values a polarity")
    path = CancelPath(n_int, fraction)
    for _ in range(3):
        path.clock(reset=True)
    bits = []
    for _ in range(edges):
        _, word, sign = path.clock()
        bits.append([word >> bit & 1 for bit in range(7)] + [sign])
    bits = np.array(bits)
    on, negative = bits[:, :7].astype(float), bits[:, 7].astype(bool)
    code = on @ np.array(NOMINAL_CELLS, dtype=float)
    charge = np.where(negative, on @ sources, on @ sinks)
    error = np.zeros(edges)
    for side in (negative, ~negative & (code > 0)):
        if np.any(side):
            gain = np.sum(charge[side] * code[side]) / np.sum(code[side] ** 2)
            error[side] = charge[side] / gain - code[side]
    return np.where(negative, -error, error) / 32


def sequence_density(f, f_ref, errors, segment=CELL_SEGMENT):
    """Two-sided density (unit^2/Hz) of a sequence at f_ref, by Hann-windowed periodograms averaged over
    half-overlapped segments, at the frequencies f."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 * segment:
        raise ValueError(f"a density needs at least {2 * segment} samples, not {len(errors)}")
    window = np.hanning(segment)
    starts = range(0, len(errors) - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.rfft((errors[i:i + segment] - np.mean(errors[i:i + segment])) * window)) ** 2
                     for i in starts], axis=0) / (np.sum(window ** 2) * f_ref)
    grid = np.fft.rfftfreq(segment, 1 / f_ref)
    return np.interp(f, grid[1:], power[1:])


def cells_at(params, f_out):
    """Cell charges at f_out, linear in f_out between the runs' outputs (a switching charge's error in LSB goes
    as 1/period) and held beyond them."""
    if params.dac_cells is None or params.dac_cell_f is None or len(params.dac_cells) != len(params.dac_cell_f):
        raise ValueError("no cell charges of the DAC in the parameters")
    order = np.argsort(params.dac_cell_f)
    outputs = np.asarray(params.dac_cell_f, dtype=float)[order]
    cells = np.asarray(params.dac_cells, dtype=float)[order]
    if cells.shape[1:] != (2, 7):
        raise ValueError(f"cell charges of shape {cells.shape[1:]}, not two polarities of seven cells")
    if len(outputs) == 1:
        return cells[0]
    weight = np.clip((f_out - outputs[0]) / (outputs[-1] - outputs[0]), 0.0, 1.0)
    return (1 - weight) * cells[0] + weight * cells[-1]


def cell_density(f, f_ref, transfer, n_int, fraction, cells):
    """The cells' error is a timing error at the divider, which reaches the output as the residue does."""
    return 2 * (2 * np.pi) ** 2 * sequence_density(f, f_ref, cell_errors(n_int, fraction, cells)) * np.abs(transfer) ** 2


# SOURCES

def ring_density(params, f_out, f):
    """Free-running ring noise from the measured band nearest in frequency, scaled as f_out^2."""
    if not params.ring_noise:
        raise ValueError("no ring noise in the parameters")
    nearest = min(params.ring_noise, key=lambda item: abs(math.log(item.f_hz / f_out)))
    return nearest.phase_psd(f) * (f_out / nearest.f_hz) ** 2


def control_density(params, f_out, f):
    """The ring's control path from the measured band nearest in frequency; its relative frequency noise holds
    with the band, so the frequency noise scales as f_out^2."""
    measured = any(item.measured for item in params.ring_noise)
    if not params.control_noise:
        if measured:
            raise ValueError("ring noise measured without the ring's control path")
        return np.zeros_like(np.asarray(f, dtype=float))
    nearest = min(params.control_noise, key=lambda item: abs(math.log(item.f_hz / f_out)))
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
    cells = cells_at(params, f_out)

    f = GRID
    transfer = loop.closed_loop(f)
    period_ref, period_out = 1 / params.f_ref, 1 / f_out
    to_output = (2 * math.pi * ratio / loop.icp) ** 2 * np.abs(transfer) ** 2
    beta = max(GAIN_ERROR, trimmed_gain_error(params)) if cancel_gain_error is None else cancel_gain_error

    pump_duty = (params.pump_on_s + mean_s * period_out) * params.f_ref
    dac_duty = params.m_dac * period_out * params.f_ref
    densities = {
        "ring": ring_density(params, f_out, f) * np.abs(1 - transfer) ** 2,
        "ring_control": control_density(params, f_out, f) * np.abs(1 - transfer) ** 2,
        "pump": pulsed_current(f, params.noise_f, params.pump_in2, pump_duty) * to_output,
        "dac": dac_current(f, params.noise_f, params.dac_in2, dac_duty, mean_c) * to_output,
        "residue": residue_density(f, params.f_ref, transfer, beta),
        "requantization": requant_density(f, params.f_ref, transfer),
        "pulse_width": width_density(f, params.f_ref, transfer, params.m_dac * period_out),
        "dac_cells": cell_density(f, params.f_ref, transfer, n_int, round(alpha * 65536), cells),
    }
    info = dict(band=band, icp=code, beta=beta, mean_s=mean_s, mean_c=mean_c, loop=loop)
    return f, densities, info


def jitter_by_source(params, f_out, **options):
    f, densities, info = budget(params, f_out, **options)
    parts = {name: jitter_s(f, density, f_out) for name, density in densities.items()}
    parts["total"] = jitter_s(f, sum(densities.values()), f_out)
    return parts, info
