"""Ring oscillator figures"""

import math

import numpy as np

from biar.measure import MeasureError, frequency


def _check_bands(rows):
    if len(rows) < 2:
        raise MeasureError("two bands or more are needed")
    for band, (low, high) in enumerate(rows):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
            raise MeasureError(f"band {band} has no valid frequency")
    return rows


def tuning_ends(rows):
    """Slowest band at the low control end and fastest band at the high end.

    rows holds (f at the low control end, f at the high end) in band order, band 0 the
    fastest. Each end is read from the band that sets it, not from a search, so a bank
    that is out of order shows up in the band steps instead of moving an end.
    """
    rows = _check_bands(rows)
    return rows[-1][0], rows[0][1]


def band_spans(rows):
    """Tuning of each band across the control window, f_high / f_low - 1, in percent."""
    return [100.0 * (high / low - 1.0) for low, high in _check_bands(rows)]


def band_steps(rows):
    """Step from each band to the next slower one, the larger of the two control ends, in percent.

    A band that is slower than the next one gives a negative step.
    """
    rows = _check_bands(rows)
    steps = []
    for faster, slower in zip(rows, rows[1:]):
        steps.append(max(100.0 * (faster[0] / slower[0] - 1.0), 100.0 * (faster[1] / slower[1] - 1.0)))
    return steps


def band_gains(rows, low, high):
    """Mean gain of each band over the control window, as a fraction of f per volt."""
    if not high > low:
        raise MeasureError("the control window must rise")
    return [math.log(f_high / f_low) / (high - low) for f_low, f_high in _check_bands(rows)]


def window_frequency(edges, begin, end, fraction=0.7):
    """Mean frequency over the last fraction of a window, and its two halves.

    The halves tell whether the window has settled: a frequency that still moves gives
    halves that disagree.
    """
    edges = np.asarray(edges, dtype=float)
    if not end > begin or not 0 < fraction <= 1:
        raise MeasureError("bad window")
    inside = edges[(edges > end - fraction * (end - begin)) & (edges < end)]
    if inside.size < 5:
        raise MeasureError(f"{inside.size} edges in the window from {begin:.4e} s, 5 needed")
    middle = inside.size // 2
    return frequency(inside), frequency(inside[:middle + 1]), frequency(inside[middle:])


def sensitivity(f_up, f_down, f_nominal, step):
    """Supply sensitivity (df/f)/(dV/V) from one run stepped to V (1 + step) and V (1 - step)."""
    if not step > 0:
        raise MeasureError("the supply step must be positive")
    if not (f_up > 0 and f_down > 0 and f_nominal > 0):
        raise MeasureError("frequencies must be positive")
    return (f_up - f_down) / f_nominal / (2.0 * step)


def header_sensitivity(f_nominal, f_stepped, ring_drop, supply):
    """Sensitivity that the header step shows, its vddr change taken against the supply."""
    if not (ring_drop > 0 and supply > 0):
        raise MeasureError("the header step must lower vddr")
    if not (f_nominal > 0 and f_stepped > 0):
        raise MeasureError("frequencies must be positive")
    return (f_nominal - f_stepped) / f_nominal / (ring_drop / supply)
