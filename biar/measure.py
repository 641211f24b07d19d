"""Biar waveform measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated."""
    time, value = _check_trace(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(edges, count=None):
    """Mean frequency over the last count periods (all if None)."""
    spans = periods(edges)
    if count is not None:
        if spans.size < count:
            raise MeasureError(f"{spans.size} periods, {count} needed")
        spans = spans[-count:]
    return 1.0 / float(np.mean(spans))


def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref, for each ref edge, to the fb edge within half a period.

    A ref edge with no fb edge that near is a slip or a dead divider, so it fails.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    if not period > 0:
        raise MeasureError("period must be positive")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= 0.5 * period:
            raise MeasureError(f"no fb edge within half a period of ref at {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(ref_edges, fb_edges, period, cycles=10):
    """Largest magnitude of fb minus ref over the last cycles ref edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasureError(f"{ref_edges.size} ref edges, {cycles} needed")
    errors = phase_errors(ref_edges[-cycles:], fb_edges, period)
    return float(np.max(np.abs(errors)))


def settling_time(ref_edges, errors, bound):
    """Time of the first ref edge after which every error stays within bound."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.shape != errors.shape or ref_edges.size == 0:
        raise MeasureError("one error is needed for each ref edge")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return float(ref_edges[0])
    if outside[-1] == errors.size - 1:
        raise MeasureError("the error is still outside its bound at the last edge")
    return float(ref_edges[outside[-1] + 1])


def average_power(time, current, supply, start, stop):
    """Mean of supply times the current drawn from it, between start and stop."""
    time, current = _check_trace(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the trace")
    grid = np.linspace(start, stop, 4001)
    drawn = np.interp(grid, time, current)
    return float(supply * np.trapezoid(drawn, grid) / (stop - start))


def band_spans(bands):
    """Span of each band, f_high over f_low, in percent."""
    return [100.0 * (high / low - 1.0) for low, high in bands]


def overlap_min(bands, target_low, target_high):
    """Smallest overlap in percent of adjacent bands that reach the target range.

    bands holds (f_low, f_high) pairs in band order. Adjacent bands are paired in
    frequency order; a gap gives a negative overlap. Overlap is taken relative to
    the lower edge of the faster band of the pair.
    """
    if len(bands) < 2:
        raise MeasureError("overlap needs two bands or more")
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
            raise MeasureError(f"band ({low}, {high}) is not a rising range")
    ordered = sorted(bands)
    used = [band for band in ordered if band[1] >= target_low and band[0] <= target_high]
    if len(used) < 2:
        raise MeasureError("fewer than two bands reach the target range")
    worst = math.inf
    for slower, faster in zip(used, used[1:]):
        worst = min(worst, 100.0 * (slower[1] / faster[0] - 1.0))
    return worst
