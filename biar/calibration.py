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
TONE_RESIDUAL = 0.05


@dataclass
class Decision:
    code: int
    trial: bool
    shift: float
    sensitivity: float
    rose: bool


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


def rose(shift):
    """What the comparator reads from a decision's frequency shift under cal_step.

    cal_step lowers vddr. Where the frequency falls, the locked loop raises vctrl to hold
    it, so the comparator sees vctrl rise.
    """
    if not math.isfinite(shift):
        raise MeasureError("the frequency shift is not a number")
    return shift < 0


def test_point(value, above):
    """Code and trial leg that test half a step above or below a signed code.

    The trial leg acts against code[4], so it tests half a step toward zero from the
    trial code. At an end code the code itself is tested without the trial leg.
    """
    if above:
        if value == FULL_SCALE:
            return code_of(value), False
        return code_of(value + 1) if value >= 0 else code_of(value), True
    if value == -FULL_SCALE:
        return code_of(value), False
    return code_of(value) if value > 0 else code_of(value - 1), True


def _decision(decide, code, trial):
    shift, sensitivity = decide(code, trial)
    return Decision(code, trial, shift, sensitivity, rose(shift))


def first_decision(shift, sensitivity):
    """The sign decision at code 0, when the caller has measured it already."""
    return Decision(0, False, shift, sensitivity, rose(shift))


def search(decide, first=None):
    """SAR as the logic runs it: the sign at code 0, then code[3:0] from the MSB.

    decide(code, trial) returns (shift, sensitivity) of one decision. A weight bit
    stays while the comparator still reads the sign found first. A search that ends on
    weight 15 tests that code without the trial leg and fails if the sign still holds.
    first, when given, is the sign decision already taken at code 0.
    Returns the code, the decisions, and whether calibration failed.
    """
    if first is not None and (first.code, first.trial) != (0, False):
        raise MeasureError("the sign decision must be taken at code 0 without the trial leg")
    decisions = [first if first is not None else _decision(decide, 0, False)]
    sign = decisions[0].rose
    weight = 0
    for bit in WEIGHT_BITS:
        decisions.append(_decision(decide, (SIGN if sign else 0) | weight | bit, True))
        if decisions[-1].rose == sign:
            weight |= bit
    value = -weight if sign else weight
    failed = False
    if weight == FULL_SCALE:
        decisions.append(_decision(decide, code_of(value), False))
        failed = decisions[-1].rose == sign
    return code_of(value), decisions, failed


def track(decide, code):
    """One-step recalibration as the logic runs it.

    Half a step above the code is tested first, and the code moves up one step per
    decision while the comparator reads a fall. Otherwise the half step below is tested
    and the code moves down while it reads a rise. The code never moves back.
    Returns the code, the decisions, and whether an end code still needed to move.
    """
    value = code_value(code)
    decisions = []
    up, moved = True, False
    while True:
        decisions.append(_decision(decide, *test_point(value, up)))
        reading = decisions[-1].rose
        if up and not reading:
            if value == FULL_SCALE:
                return code_of(value), decisions, True
            value, moved = value + 1, True
        elif up and not moved:
            up = False
        elif not up and reading:
            if value == -FULL_SCALE:
                return code_of(value), decisions, True
            value -= 1
        else:
            return code_of(value), decisions, False


def band_count(frequency, ndiv, cycles=COUNT_CYCLES, ref_period=REF_PERIOD):
    """fb edges in a window of cycles reference periods, as the logic counts them."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"no count from a frequency of {frequency}")
    return int(math.floor(frequency / ndiv * cycles * ref_period))


def band_search(count, target=COUNT_CYCLES):
    """SAR on band[3:0]: a trial bit stays while the ring counts more than the target.

    Band 0 is the fastest, so the search ends near the slowest band that is still fast
    enough at the forced control voltage.
    """
    band = 0
    trials = []
    for bit in BAND_BITS:
        trial = band | bit
        found = count(trial)
        trials.append((trial, found))
        if found > target:
            band = trial
    return band, trials


def nearer_band(count, band, target=COUNT_CYCLES):
    """Step the band until two adjacent counts bracket the target, and keep the nearer.

    A tie keeps the band counted before the last step. At an end of the bank the end
    band is kept.
    """
    counts = {band: count(band)}
    if counts[band] == target:
        return band, counts
    slower = counts[band] > target
    step = 1 if slower else -1
    current = band
    while 0 <= current + step < BANDS:
        previous = counts[current]
        current += step
        counts[current] = count(current)
        if (counts[current] <= target) if slower else (counts[current] >= target):
            if abs(counts[current] - target) >= abs(previous - target):
                return current - step, counts
            return current, counts
    return current, counts


def window_frequency(edges, begin, end, halves=True):
    """Mean frequency of the edges inside a window, and of the first and second half of its periods.

    The halves share the middle edge. Each half needs two periods or more.
    """
    edges = np.asarray(edges, dtype=float)
    if not end > begin:
        raise MeasureError("the window closes before it opens")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edge times are garbled")
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < (5 if halves else 3):
        raise MeasureError(f"{inside.size} edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    whole = measure.frequency(inside)
    if not halves:
        return whole
    middle = (inside.size - 1) // 2
    return whole, measure.frequency(inside[:middle + 1]), measure.frequency(inside[middle:])


def _last_edges(edges, cycles):
    """The last cycles + 1 edge times."""
    edges = np.asarray(edges, dtype=float)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 4:
        raise MeasureError(f"a settling window needs four cycles or more, not {cycles!r}")
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges, {cycles + 1} needed")
    return edges[-cycles - 1:]


def last_cycles(edges, cycles):
    """Window over the last cycles periods: (first edge, last edge, frequency, first half, second half)."""
    window = _last_edges(edges, cycles)
    whole, first, second = window_frequency(window, window[0], window[-1])
    return float(window[0]), float(window[-1]), whole, first, second


def halves_noise(edges, cycles):
    """Standard error of the halves' frequency ratio over the last cycles periods.

    The jitter is the scatter of the edge times about a quadratic in the edge index, so a
    frequency that moves linearly across the window does not count as noise.
    """
    window = _last_edges(edges, cycles)
    if not np.all(np.isfinite(window)) or np.any(np.diff(window) <= 0):
        raise MeasureError("the edge times are garbled")

    # edge jitter about a quadratic
    index = np.arange(window.size, dtype=float)
    offset = window - window[0]
    fit = np.polyval(np.polyfit(index, offset, 2), index)
    jitter = math.sqrt(float(np.sum((offset - fit) ** 2)) / (window.size - 3))

    # propagate to second/first, the halves sharing the middle edge
    middle = cycles // 2
    first = window[middle] - window[0]
    second = window[-1] - window[middle]
    ratio = (cycles - middle) * first / (middle * second)
    gradient = (ratio / first, ratio / first + ratio / second, ratio / second)
    return jitter * math.sqrt(sum(value * value for value in gradient))


def window_tolerance(edges, cycles, tolerance, multiple, ceiling):
    """The settling tolerance, widened to multiple standard errors of a noisy window.

    The widened tolerance is held under ceiling times the fixed one.
    """
    if not tolerance > 0 or not multiple > 0 or not ceiling >= 1:
        raise MeasureError("the tolerance and its multiple must be positive, the ceiling 1 or more")
    noise = multiple * halves_noise(edges, cycles)
    return max(tolerance, min(noise, ceiling * tolerance))


def settled(first, second, tolerance):
    """True when the second half of a window runs within tolerance of the first."""
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise MeasureError("a half window has no frequency")
    if not tolerance > 0:
        raise MeasureError("the settling tolerance must be positive")
    return abs(second / first - 1) <= tolerance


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


def cycle_means(times, values, edges):
    """Mean of a trace over each period between successive edges, at the periods' middles."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or times.size < 2:
        raise MeasureError("the trace is missing or garbled")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and np.all(np.isfinite(edges))):
        raise MeasureError("non-finite value in the trace or the edges")
    if np.any(np.diff(times) < 0):
        raise MeasureError("the trace's time runs backwards")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are too few or not in time order")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasureError("the edges run outside the trace")

    # integral of the trace, read at the edges
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))])
    at_edges = np.interp(edges, times, area)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / np.diff(edges)


@dataclass
class ToneFit:
    """Response of the ring to a supply tone.

    sensitivity is the complex S at the tone, the phasor of df/f over that of dV/V with
    both taken as Re(X exp(j w t)), so a term that lags the supply has a negative
    imaginary part. tie_pp is the peak-to-peak time interval error of the edges against
    the even clock and trend fitted with the tone, in seconds, over cycles whole tone cycles.
    """
    sensitivity: complex
    tie_pp: float
    cycles: int

    def signed(self):
        """S as a signed size and a lag in degrees within 90 degrees."""
        lag = -math.degrees(np.angle(self.sensitivity))
        size = abs(self.sensitivity)
        if lag > 90:
            return -size, lag - 180
        if lag < -90:
            return -size, lag + 180
        return size, lag


def tone_fit(edges, times, supply, tone, begin, end):
    """Complex S and time interval error at a supply tone, over the whole tone cycles from begin.

    The edge times are fitted with an even clock and a linear drift together with the tone
    and its second harmonic, because a trend fitted alone soaks up part of the sine. The
    supply trace is fitted with its mean, a drift and the tone.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if times.shape != supply.shape or times.size < 10:
        raise MeasureError("the supply trace is missing or garbled")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(edges)) and np.all(np.isfinite(times))):
        raise MeasureError("non-finite value in the tone case")
    cycles = int(math.floor((end - begin) * tone + 1e-3))
    if cycles < 1:
        raise MeasureError("the tone window holds less than one cycle")
    end = begin + cycles / tone
    omega = 2 * np.pi * tone

    # even clock, drift, tone and second harmonic together
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 20:
        raise MeasureError(f"{inside.size} edges in the tone window")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("the edges are not in time order")
    index = np.arange(inside.size, dtype=float)
    trend = np.column_stack([np.ones_like(index), index, index ** 2])
    basis = np.column_stack([trend, np.cos(omega * inside), np.sin(omega * inside),
                             np.cos(2 * omega * inside), np.sin(2 * omega * inside)])
    edge_fit, *_ = np.linalg.lstsq(basis, inside, rcond=None)
    cosine, sine = edge_fit[3], edge_fit[4]
    deviation = -omega * (sine + 1j * cosine)
    error = inside - trend @ edge_fit[:3]

    # supply on a fine grid of its own samples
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

    # a supply that leaves the sine within the window would give a wrong ratio
    residual = float(np.sqrt(np.mean((level - supply_basis @ supply_fit) ** 2)))
    if residual > TONE_RESIDUAL * abs(drive) * mean:
        raise MeasureError(f"the supply departs from the tone by {residual * 1e3:.2f} mV rms in the window")
    return ToneFit(complex(deviation / drive), float(np.ptp(error)), cycles)


def tone_response(edges, times, supply, tone, begin, end):
    """Signed size of S at a supply tone and its lag in degrees (see tone_fit)."""
    return tone_fit(edges, times, supply, tone, begin, end).signed()
