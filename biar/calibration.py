"""Supply calibration search and sensitivity measurement"""

import math
from dataclasses import dataclass

import numpy as np

from biar import measure
from biar.measure import MeasureError

SIGN = 16
WEIGHT_BITS = (8, 4, 2, 1)
FULL_SCALE = 15
BAND_BITS = (8, 4, 2, 1)
BANDS = 16
COUNT_CYCLES = 64
REF_PERIOD = 40e-9


@dataclass
class Decision:
    code: int
    shift: float
    sensitivity: float
    kept: bool


def code_value(code):
    """Signed step count of a 5-bit code. code[4] set selects the falling side."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 32:
        raise MeasureError(f"{code!r} is no 5-bit code")
    weight = int(code) & FULL_SCALE
    return -weight if code & SIGN else weight


def code_of(value):
    if not -FULL_SCALE <= value <= FULL_SCALE:
        raise MeasureError(f"{value} is outside the code range")
    return SIGN | -value if value < 0 else value


def side(code):
    return -1 if code & SIGN else 1


def kept(code, shift):
    """Whether a trial code stays, from the frequency shift that cal_step gave.

    cal_step lowers vddr, so a falling frequency means the ring still follows its supply
    and the code must move further to the falling side. With the trial leg on, a kept
    trial means that the null lies beyond the code minus half a step.
    """
    if not math.isfinite(shift):
        raise MeasureError("the frequency shift is not a number")
    return side(code) * shift > 0


def search(decide):
    """SAR over code[4], then code[3:0] from the MSB.

    decide(code, trial) returns (shift, sensitivity) of one decision.
    Returns the code, the decisions, and whether calibration failed.
    """
    decisions = []
    code = 0
    for bit in (SIGN,) + WEIGHT_BITS:
        trial = code | bit
        shift, sensitivity = decide(trial, True)
        keep = kept(trial, shift)
        decisions.append(Decision(trial, shift, sensitivity, keep))
        if keep:
            code = trial
    failed = False

    # check the end code without the trial leg
    if code & FULL_SCALE == FULL_SCALE:
        shift, sensitivity = decide(code, False)
        failed = kept(code, shift)
        decisions.append(Decision(code, shift, sensitivity, failed))
    return code, decisions, failed


def track(decide, code, steps):
    """One-step recalibration: test the boundary beyond the code, then the one inside it.

    Each pass moves the code by one step at most and the search stops at a pass that
    leaves it unchanged.
    """
    decisions = []
    for _ in range(steps):
        value = code_value(code)
        weight = abs(value)
        moved = None
        if weight < FULL_SCALE:
            outward = (code & SIGN) | (weight + 1)
            shift, sensitivity = decide(outward, True)
            keep = kept(outward, shift)
            decisions.append(Decision(outward, shift, sensitivity, keep))
            if keep:
                moved = outward
        if moved is None:
            shift, sensitivity = decide(code, True)
            keep = kept(code, shift)
            decisions.append(Decision(code, shift, sensitivity, keep))
            if not keep:
                moved = (code & SIGN) | (weight - 1) if weight else (code ^ SIGN) | 1
        if moved is None:
            break
        code = moved
    return code, decisions


def band_count(frequency, ndiv, cycles=COUNT_CYCLES, ref_period=REF_PERIOD):
    """fb edges in a window of cycles reference periods, as the logic counts them."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"no count from a frequency of {frequency}")
    return int(math.floor(frequency / ndiv * cycles * ref_period))


def band_search(count, target=COUNT_CYCLES):
    """SAR on band[3:0]: keep a trial band while it still counts at least the target.

    Band 0 is the fastest, so the search ends on the slowest band that reaches the
    target at the forced control voltage.
    """
    band = 0
    trials = []
    for bit in BAND_BITS:
        trial = band | bit
        found = count(trial)
        trials.append((trial, found))
        if found >= target:
            band = trial
    return band, trials


def nearer_band(count, band, target=COUNT_CYCLES, first=None):
    """Count adjacent bands until two bracket the target, and take the nearer.

    A tie goes to the faster band. At an end of the bank the end band is taken.
    """
    counts = {band: count(band) if first is None else first}
    step = 1 if counts[band] >= target else -1
    current = band
    while 0 <= current + step < BANDS:
        following = current + step
        counts[following] = count(following)
        if (counts[following] >= target) != (counts[current] >= target):
            pair = sorted((current, following))
            return min(pair, key=lambda each: abs(counts[each] - target)), counts
        current = following
    return current, counts


def window_frequency(edges, begin, end, halves=True):
    """Mean frequency of the edges inside a window, and of its first and second half."""
    edges = np.asarray(edges, dtype=float)
    if not end > begin:
        raise MeasureError("the window closes before it opens")
    middle = 0.5 * (begin + end)
    spans = ((begin, end), (begin, middle), (middle, end)) if halves else ((begin, end),)
    parts = []
    for low, high in spans:
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} edges between {low * 1e9:.2f} and {high * 1e9:.2f} ns")
        parts.append(measure.frequency(inside))
    return tuple(parts) if halves else parts[0]


def relative_sensitivity(base, moved, supply_base, supply_moved):
    """(df/f)/(dV/V) between two settings."""
    values = (base, moved, supply_base, supply_moved)
    if not all(math.isfinite(value) for value in values) or base <= 0 or supply_base <= 0:
        raise MeasureError("sensitivity needs finite, positive base values")
    if supply_moved == supply_base:
        raise MeasureError("the supply did not move")
    return ((moved - base) / base) / ((supply_moved - supply_base) / supply_base)


def step_sensitivity(before, up, down, after):
    """S from four windows in one run: base, supply up, supply down, base.

    Each window is (time, frequency, supply). The drift between the two base windows
    is taken as linear and removed from the stepped ones.
    """
    for window in (before, up, down, after):
        if len(window) != 3 or not all(math.isfinite(value) for value in window):
            raise MeasureError(f"garbled window {window!r}")
    if not before[0] < up[0] < after[0] or not before[0] < down[0] < after[0]:
        raise MeasureError("the stepped windows must lie between the base windows")
    drift = (after[1] - before[1]) / (after[0] - before[0])
    f_up = up[1] - drift * (up[0] - before[0])
    f_down = down[1] - drift * (down[0] - before[0])
    base = 0.5 * (before[1] + after[1])
    supply = 0.5 * (before[2] + after[2])
    if up[2] <= down[2]:
        raise MeasureError("the supply up window is not above the down window")
    return relative_sensitivity(base, base + f_up - f_down, supply, supply + up[2] - down[2])


def tone_response(edges, times, supply, tone, begin, end):
    """Complex S at a supply tone, from the edges' deviation from an even clock.

    The edge times are fitted with an even clock, a slow drift and the tone; the supply
    trace is fitted with its mean and the tone. Returns (S, lag in degrees), where S
    carries the sign of the in-phase response and the lag lies within 90 degrees.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if times.shape != supply.shape or times.size < 10:
        raise MeasureError("the supply trace is missing or garbled")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(edges))):
        raise MeasureError("non-finite value in the tone case")
    if (end - begin) * tone < 0.999:
        raise MeasureError("the tone window holds less than one cycle")
    omega = 2 * np.pi * tone
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 20:
        raise MeasureError(f"{inside.size} edges in the tone window")
    index = np.arange(inside.size, dtype=float) / (inside.size - 1)
    basis = np.column_stack([np.ones_like(index), index, index ** 2, index ** 3,
                             np.cos(omega * inside), np.sin(omega * inside)])
    edge_fit, *_ = np.linalg.lstsq(basis, inside, rcond=None)
    cosine, sine = edge_fit[4], edge_fit[5]
    deviation = -omega * (sine + 1j * cosine)

    # fit the supply on a fine grid of its own samples
    held = (times >= begin) & (times <= end)
    if np.count_nonzero(held) < 10:
        raise MeasureError("no supply samples in the tone window")
    grid = np.linspace(begin, end, 2001)
    level = np.interp(grid, times[held], supply[held])
    supply_basis = np.column_stack([np.ones_like(grid), grid - begin, np.cos(omega * grid),
                                    np.sin(omega * grid)])
    supply_fit, *_ = np.linalg.lstsq(supply_basis, level, rcond=None)
    mean = supply_fit[0]
    drive = (supply_fit[2] - 1j * supply_fit[3]) / mean
    if abs(drive) < 1e-5:
        raise MeasureError("the supply carries no tone")
    response = deviation / drive
    lag = -math.degrees(np.angle(response))
    size = abs(response)
    if lag > 90:
        return -size, lag - 180
    if lag < -90:
        return -size, lag + 180
    return size, lag
