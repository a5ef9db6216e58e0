"""Waveform measurements of the closed-loop runs."""

import math
import resource
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale, as arrays keyed by name (time first)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names) + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(["time", *names])}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges, start, stop):
    """Cycles over time between the first and the last edge inside [start, stop]."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} edges between {start:.3g} s and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def ppm(measured, target):
    return (measured - target) / target * 1e6


def phase_errors(reference_edges, divider_edges):
    """Divider edge time less the nearest reference edge, one value for each divider edge."""
    reference_edges, divider_edges = np.asarray(reference_edges), np.asarray(divider_edges)
    if len(reference_edges) < 2 or len(divider_edges) < 1:
        raise MeasureError("too few edges to pair the divider with the reference")
    index = np.clip(np.searchsorted(reference_edges, divider_edges), 1, len(reference_edges) - 1)
    before, after = reference_edges[index - 1], reference_edges[index]
    nearest = np.where(divider_edges - before < after - divider_edges, before, after)
    return divider_edges - nearest


def average_power(time, current, volts, start, stop):
    """Power drawn from a supply over [start, stop]; ngspice gives a source's current into its + node, so it is negated."""
    time, current = np.asarray(time), np.asarray(current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run, {time[0]:.3g} to {time[-1]:.3g} s")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current)
    return volts * float(np.trapezoid(drawn, grid) if hasattr(np, "trapezoid") else np.trapz(drawn, grid)) / (stop - start)


def average_current(time, current, start, stop):
    """Mean current drawn from a supply over [start, stop], positive when drawn; ngspice gives a source's current
    into its + node."""
    return average_power(time, current, 1.0, start, stop)


def peak_to_peak(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("no samples in the window")
    return float(value[window].max() - value[window].min())


def settled_time(time_points, errors, tolerance):
    """First time after which every error stays within the tolerance; math.inf where it never does."""
    outside = np.nonzero(np.abs(np.asarray(errors)) > tolerance)[0]
    if len(outside) == 0:
        return float(time_points[0])
    if outside[-1] == len(errors) - 1:
        return math.inf
    return float(time_points[outside[-1] + 1])


def charge_per_cycle(time, current, edges, before, after):
    """Charge of a current in the window [edge - before, edge + after) around each edge."""
    time, current = np.asarray(time), np.asarray(current)
    charges = []
    for edge in edges:
        window = (time >= edge - before) & (time < edge + after)
        if window.sum() < 2:
            raise MeasureError(f"no samples around the edge at {edge:.4g} s")
        charges.append(float(np.trapezoid(current[window], time[window])))
    return np.array(charges)


def phase_frequency(time, cycles, start, stop):
    """Mean frequency from a phase given in cycles, over [start, stop]."""
    time, cycles = np.asarray(time), np.asarray(cycles)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run, {time[0]:.3g} to {time[-1]:.3g} s")
    return float((np.interp(stop, time, cycles) - np.interp(start, time, cycles)) / (stop - start))


def period_counts(clock_edges, divider_edges):
    """Clock edges in (divider edge k, divider edge k+1], one count for each divider period."""
    clock_edges, divider_edges = np.asarray(clock_edges), np.asarray(divider_edges)
    if len(divider_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    counts = np.searchsorted(clock_edges, divider_edges[1:], side="right") - np.searchsorted(clock_edges, divider_edges[:-1], side="right")
    return counts.astype(int)


def levels_at(time, values, moments, threshold):
    """Logic levels of several waveforms at given moments, as integers with the first waveform as bit 0."""
    words = np.zeros(len(moments), dtype=int)
    for bit, value in enumerate(values):
        words |= (np.interp(moments, time, value) > threshold).astype(int) << bit
    return words


def ring_time_error(time, cycles, moments, frequency):
    """How far the ring's phase is ahead of an ideal clock at the target frequency, in seconds, at each moment."""
    return np.interp(moments, time, cycles) / frequency - np.asarray(moments)


def detrended_rms(x, y, order=2):
    """RMS of y about a polynomial fit in x, which takes out a slow settling tail."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < order + 3:
        raise MeasureError(f"{len(x)} points are too few for a fit of order {order}")
    scale = x - x.mean()
    return float(np.std(y - np.polyval(np.polyfit(scale, y, order), scale)))
