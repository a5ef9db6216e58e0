"""The model's output spectra against the closed forms of Pamarti and Galton, and the largest fractional spur."""

import dataclasses
import math

import numpy as np

from . import loop as time_loop
from .linear import Loop, icp_code
from .modulators import CancelPath
from .noise import requant_density, residue_density

SEGMENT = 4096           # reference cycles a Welch segment
CYCLES = 131072          # reference cycles of a spectrum run
SHORT_CYCLES = 65536     # requantization and spur runs, whose spread and level hold at half the length
SETTLE = 1024            # reference cycles dropped at the start of a run
BETA = 0.05              # cancellation gain error of the mismatch comparison
BAND = (500e3, 20e6)     # comparison band, see the note on the mismatch band
FRACTIONS = (13107, 12452, 11796, 11141)   # 0.20, 0.19, 0.18, 0.17 below the top ratio of 19.2
MISMATCH_FRACTIONS = FRACTIONS[:3]          # spread of the mean 0.2 to 0.5 dB over three
SPUR_FRACTION = 1024     # 1/64: spurs at multiples of 781 kHz, inside the loop's bandwidth
SPUR_INTEGER = 19
EXCESS_LSB = 2.0 ** -18


# SPECTRA

def welch(sequence, rate, segment=SEGMENT):
    """Two-sided density of a real sequence (unit^2/Hz) on 0 .. rate/2, Hann windows with half overlap."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 2 * segment or not np.all(np.isfinite(sequence)):
        raise ValueError(f"a spectrum needs a finite sequence of at least {2 * segment} samples")
    window = np.hanning(segment)
    starts = range(0, len(sequence) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = sequence[start:start + segment]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    density = power / len(starts) / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(segment, 1 / rate), density


def bands(f, density, low, high, per_decade=10):
    """Mean density in log-spaced bands between low and high: centre frequencies and values."""
    edges = np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)
    centres, values = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (f >= start) & (f < stop)
        if inside.sum() < 2:
            raise ValueError(f"fewer than two spectrum bins between {start:.4g} and {stop:.4g} Hz")
        centres.append(math.sqrt(start * stop))
        values.append(density[inside].mean())
    return np.array(centres), np.array(values)


def largest_error_db(f, model, closed, low=BAND[0], high=BAND[1]):
    """Largest |10 log10(model/closed)| over the band, each averaged over tenth-decade bands."""
    centres, model_bands = bands(f, model, low, high)
    _, closed_bands = bands(f, closed, low, high)
    if np.any(model_bands <= 0) or np.any(closed_bands <= 0):
        raise ValueError("a spectrum is zero inside the comparison band")
    errors = 10 * np.log10(model_bands / closed_bands)
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(centres[worst])


# MODEL RUNS

class Operating:
    """Band, pump code and locked vctrl of the model at a ratio, as the logic would set them."""

    def __init__(self, params, n_int, fraction):
        self.ratio = n_int + fraction / 65536
        f_out = params.f_ref * self.ratio
        self.n_int, self.fraction = n_int, fraction
        self.band = params.best_band(f_out)
        self.icp = icp_code(params, self.band, self.ratio)
        self.vctrl = params.vctrl_for(self.band, f_out)
        current = 0.5 * (params.icp(self.icp, True) + params.icp(self.icp, False))
        # the time-domain runs mark no sample cycles, so neither does their closed form
        self.loop = Loop(params, current, params.kvco(self.band, self.vctrl), self.ratio, sample_share=0)


def output_phase(params, operating, cycles=CYCLES, **options):
    """Ring phase at each reference edge less its nominal, in rad, after the start has settled."""
    run = time_loop.run(params, cycles + SETTLE, operating.band, operating.icp, operating.n_int,
                        fraction=operating.fraction, vctrl=operating.vctrl, **options)
    phase = np.asarray(run.ring_phase, dtype=float)
    if len(phase) < cycles:
        raise ValueError(f"the model ran {len(phase)} of {cycles + SETTLE} reference cycles")
    index = np.arange(len(phase))
    deviation = phase - operating.ratio * index
    return 2 * np.pi * (deviation[SETTLE:] - deviation[SETTLE:].mean())


def with_gains(params, up, down):
    changed = dataclasses.replace(params)
    changed.dac_gain_up, changed.dac_gain_dn = up, down
    return changed


def mismatch_spectra(params, n_int=19, fractions=MISMATCH_FRACTIONS, beta=BETA, cycles=CYCLES // 4):
    """Output phase of the time-domain model with a DAC gain of 1 - beta, less that with a gain of 1.

    Both runs see the same modulator sequence, so the difference is the gain error's part alone, which equation
    (3) gives. Each fraction gives an independent sequence, and the densities are averaged over them.
    """
    models, closed_forms = [], []
    for fraction in fractions:
        operating = Operating(params, n_int, fraction)
        exact = output_phase(with_gains(params, 1.0, 1.0), operating, cycles)
        short = output_phase(with_gains(params, 1 - beta, 1 - beta), operating, cycles)
        f, model = welch(short - exact, params.f_ref)
        f_safe = np.maximum(f, 1.0)
        models.append(model)
        closed_forms.append(0.5 * residue_density(f_safe, params.f_ref, operating.loop.closed_loop(f_safe), beta))
    return f, np.array(models), np.array(closed_forms)


def ensemble_error_db(f, models, closed_forms, low=BAND[0], high=BAND[1]):
    """Largest error of the ensemble's mean density, its frequency, and the spread of that mean: the standard
    deviation of the members' band errors over the root of their number, largest over the bands."""
    error, where = largest_error_db(f, models.mean(axis=0), closed_forms.mean(axis=0), low, high)
    members = []
    for model, closed in zip(models, closed_forms):
        centres, model_bands = bands(f, model, low, high)
        members.append(10 * np.log10(model_bands / bands(f, closed, low, high)[1]))
    spread = np.std(np.array(members), axis=0, ddof=1) / math.sqrt(len(members))
    return error, where, float(spread.max())


def requant_sequence(n_int, fraction, cycles=CYCLES):
    """Requantization error s - c/32 in ring periods at each edge, from the bit-exact logic."""
    path = CancelPath(n_int, fraction)
    for _ in range(3):
        path.clock(reset=True)
    error = []
    for _ in range(cycles + SETTLE):
        excess = path.requantizer.s * EXCESS_LSB
        code = path.requantizer.code()[0]
        path.clock()
        error.append(excess - code / 32)
    return np.array(error[SETTLE:])


def requant_spectra(params, n_int=19, fractions=FRACTIONS, cycles=SHORT_CYCLES):
    """The requantization error of the bit-exact sequences as output phase through the loop's transfer.

    The error charge (s - c/32) I_CP T_VCO enters where the pump's does, so the output phase is
    2 pi (s - c/32) A_phi; equation (6) with the exponent 2*3 gives the same.
    """
    models, closed_forms = [], []
    for fraction in fractions:
        operating = Operating(params, n_int, fraction)
        f, density = welch(2 * np.pi * requant_sequence(n_int, fraction, cycles), params.f_ref)
        f_safe = np.maximum(f, 1.0)
        transfer = np.abs(operating.loop.closed_loop(f_safe)) ** 2
        models.append(density * transfer)
        closed_forms.append(0.5 * requant_density(f_safe, params.f_ref, 1.0) * transfer)
    return f, np.array(models), np.array(closed_forms)


# FRACTIONAL SPUR

def spur_dbc(phase, rate, offsets):
    """Largest tone of a phase sequence (rad) at the given offsets, as single-sideband dBc.

    A tone of A rad peak gives sidebands of A/2 each; its amplitude is read from a flat-top window, whose
    scalloping loss is below 0.01 dB.
    """
    phase = np.asarray(phase, dtype=float)
    if len(phase) < 4096 or not np.all(np.isfinite(phase)):
        raise ValueError("a spur needs at least 4096 finite phase samples")
    n = len(phase)
    k = np.arange(n)
    window = (0.21557895 - 0.41663158 * np.cos(2 * np.pi * k / (n - 1)) + 0.277263158 * np.cos(4 * np.pi * k / (n - 1))
              - 0.083578947 * np.cos(6 * np.pi * k / (n - 1)) + 0.006947368 * np.cos(8 * np.pi * k / (n - 1)))
    spectrum = np.abs(np.fft.rfft((phase - phase.mean()) * window)) * 2 / window.sum()
    f = np.fft.rfftfreq(n, 1 / rate)
    levels = []
    for offset in offsets:
        if not 0 < offset < rate / 2:
            raise ValueError(f"a spur offset of {offset:.4g} Hz lies outside 0 .. {rate / 2:.4g} Hz")
        index = int(round(offset / (rate / n)))
        amplitude = spectrum[max(index - 2, 1):index + 3].max()
        levels.append(20 * math.log10(max(amplitude / 2, 1e-30)))
    return max(levels)


def spur_offsets(fraction, rate, count=8):
    """The first harmonics of alpha*f_ref folded into 0 .. f_ref/2."""
    alpha = fraction / 65536
    offsets = []
    for harmonic in range(1, count + 1):
        offset = (harmonic * alpha % 1.0) * rate
        offset = min(offset, rate - offset)
        if offset > 0:
            offsets.append(offset)
    return offsets


def frac_spur(params, n_int=SPUR_INTEGER, fraction=SPUR_FRACTION, cycles=SHORT_CYCLES):
    """Largest fractional spur of the model's output with the measured pump and DAC, trims where the LMS puts them."""
    operating = Operating(params, n_int, fraction)
    trims = [int(np.argmin(np.abs(1 - gain * (1 + params.trim_step * (np.arange(64) - 32)))))
             for gain in (params.dac_gain_up, params.dac_gain_dn)]
    phase = output_phase(params, operating, cycles, trim_up=trims[0], trim_dn=trims[1])
    return spur_dbc(phase, params.f_ref, spur_offsets(fraction, params.f_ref))
