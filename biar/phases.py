"""Phase spacing and duty cycle of the eight outputs"""

import numpy as np

from biar.measure import MeasureError, crossings

SLOT_DEG = 45.0
PHASES = 8


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times must rise strictly")
    return edges


def cycle_period(edges, count=2):
    """Mean period of a run of rising edges, with at least count periods."""
    edges = _edges(edges, "period")
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size - 1} periods, {count} needed")
    spans = np.diff(edges)
    if spans.max() > 1.2 * spans.min():
        raise MeasureError("the period moves by more than 20% inside the window")
    return float(np.mean(spans))


def phase_offsets(phase_edges):
    """Mean delay of each phase after phase 0, in degrees within [0, 360).

    phase_edges holds the rising edges of the eight phases in one window. Every
    edge of phase 0 except the last opens a cycle, and each phase is timed by its
    one edge in that cycle.
    """
    if len(phase_edges) != PHASES:
        raise MeasureError(f"{len(phase_edges)} phases given, {PHASES} needed")
    edges = [_edges(item, f"phase {index}") for index, item in enumerate(phase_edges)]

    # check for two steady cycles
    cycle_period(edges[0])

    # time each phase within every cycle
    offsets = np.zeros((edges[0].size - 1, PHASES))
    for cycle, (start, stop) in enumerate(zip(edges[0][:-1], edges[0][1:])):
        for index, item in enumerate(edges):
            inside = item[(item >= start) & (item < stop)]
            if inside.size != 1:
                raise MeasureError(f"phase {index} has {inside.size} edges in the cycle at {start:.4e} s")
            offsets[cycle, index] = (inside[0] - start) / (stop - start) * 360.0
    return offsets.mean(axis=0)


def spacing_errors(offsets):
    """Slot and adjacent errors of eight phase offsets, in degrees.

    Slot errors are taken against the 45-degree grid placed at the mean offset, and
    adjacent errors are each step from phase k to k + 1 (7 to 0 wraps) less 45.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (PHASES,) or not np.all(np.isfinite(offsets)):
        raise MeasureError(f"{PHASES} finite offsets are needed")
    ideal = SLOT_DEG * np.arange(PHASES)
    deviation = (offsets - ideal + 180.0) % 360.0 - 180.0
    slot = deviation - deviation.mean()
    steps = np.diff(np.append(offsets, offsets[0] + 360.0))
    adjacent = (steps - SLOT_DEG + 180.0) % 360.0 - 180.0
    return slot, adjacent


def spacing_summary(phase_edges):
    """Worst slot error, worst adjacent error and the larger of the two, in degrees."""
    slot, adjacent = spacing_errors(phase_offsets(phase_edges))
    slot_worst = float(np.max(np.abs(slot)))
    adjacent_worst = float(np.max(np.abs(adjacent)))
    return {"slot_err_deg": slot_worst, "adjacent_err_deg": adjacent_worst,
            "spacing_err_deg": max(slot_worst, adjacent_worst)}


def duty_cycle(time, value, level, start, stop):
    """High time over period in percent, over the whole cycles between start and stop."""
    rising = crossings(time, value, level, rising=True)
    falling = crossings(time, value, level, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    period = cycle_period(rising, count=1)
    highs = []
    for edge in rising[:-1]:
        after = falling[(falling > edge) & (falling < edge + period)]
        if after.size != 1:
            raise MeasureError(f"{after.size} falling edges in the cycle at {edge:.4e} s")
        highs.append(after[0] - edge)
    return 100.0 * float(np.mean(highs)) / period
