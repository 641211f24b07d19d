"""Ring, pump and filter characterisation for the loop model, and its fit"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from biar import calibration, decks, measure, spice
from biar.spice import log

TEMPERATURES = (-40.0, 42.0, 125.0)
BANDS = (0, 8, 15)
LEVELS = (0.30, 0.55, 0.80)
MIDDLE = 0.55
MEASURE_SHARE = 0.6
CODE_BAND = 8
FULL_WEIGHT = 15
CODE_WEIGHT = 8
SUPPLY_STEP = 0.01
SHAPE_POINTS = 13
START = decks.RELEASE + 6e-9
CONTROL_HOLD = 12e-9
BAND_HOLD = 14e-9
# The slowest band near 0.3 V runs below 250 MHz at the slow corner and -40 C
LOW_HOLD = 16e-9
FIRST_HOLD = 20e-9
CODE_HOLD = 20e-9
# The falling legs settle with a tail of 30 ns and more after a code change
FALLING_HOLD = 36e-9
EDGE = 100e-12
TONE = 10e6
# 20 mV pp, as in the jitter row
TONE_AMPLITUDE = 10e-3
TONE_START = 60e-9
TONE_SETTLE = 10e-9
CODE_SETTLE = 30e-9
TONE_STEPS = 50
TONE_POINTS = 2
FILTER_R = 11e3
FILTER_C1 = 60e-12
FILTER_C2 = 2.5e-12
# Design values, not characterised here: the comparator's residual offset budget, the
# divider's delay estimate and the reference period
COMPARATOR_OFFSET = 1e-3
DIVIDER_DELAY = 0.5e-9
REFERENCE_PERIOD = 40e-9


class FitError(ValueError):
    pass


@dataclass
class Window:
    band: int
    vctrl: float
    high: bool = False
    code: int = 0
    cal_step: bool = False
    hold: float = CONTROL_HOLD
    name: str = ""


def code_of(weight, negative):
    if not 0 <= weight <= FULL_WEIGHT:
        raise FitError(f"weight {weight} outside 0 to {FULL_WEIGHT}")
    return weight | (16 if negative else 0)


def ring_schedule(full=False):
    """Settings of the one transient run at each temperature.

    Each supply step sits next to a window at the same band, control and code, so every
    sensitivity is taken within the run. The full schedule, run at the temperature nearest
    the corner's, adds the shape in vctrl, the code steps and the header steps.
    """
    plus = code_of(CODE_WEIGHT, False)
    minus = code_of(CODE_WEIGHT, True)
    low, mid, high = LEVELS
    slowest, middle, fastest = BANDS[2], CODE_BAND, BANDS[0]
    windows = [
        Window(slowest, low, hold=FIRST_HOLD, name=f"f_{slowest}_{low}"),
        Window(slowest, high, name=f"f_{slowest}_{high}"),
        Window(slowest, mid, name=f"f_{slowest}_{mid}"),
        Window(slowest, mid, high=True, name=f"s_{slowest}_{mid}"),
        Window(middle, mid, high=True, hold=BAND_HOLD, name=f"h_{middle}_{mid}"),
        Window(middle, mid, name=f"f_{middle}_{mid}"),
        Window(middle, low, hold=LOW_HOLD, name=f"f_{middle}_{low}"),
    ]
    if full:
        windows.append(Window(middle, low, high=True, name=f"s_{middle}_{low}"))
        windows.append(Window(middle, high, high=True, name=f"h_{middle}_{high}"))
    windows += [
        Window(middle, high, name=f"f_{middle}_{high}"),
        Window(fastest, high, hold=BAND_HOLD, name=f"f_{fastest}_{high}"),
        Window(fastest, low, hold=LOW_HOLD, name=f"f_{fastest}_{low}"),
        Window(fastest, mid, name=f"f_{fastest}_{mid}"),
        Window(fastest, mid, high=True, name=f"s_{fastest}_{mid}"),
    ]
    if full:
        windows += [
            Window(middle, mid, high=True, hold=BAND_HOLD, name="zero_high"),
            Window(middle, mid, high=True, cal_step=True, name="zero_high_step"),
            Window(middle, mid, high=True, code=plus, hold=CODE_HOLD, name="plus_high"),
            Window(middle, mid, code=plus, name="plus"),
            Window(middle, mid, high=True, code=plus, name="plus_high_again"),
            Window(middle, mid, code=minus, high=True, hold=FALLING_HOLD, name="minus_high"),
            Window(middle, mid, code=minus, name="minus"),
            Window(middle, mid, code=minus, high=True, name="minus_high_again"),
            Window(middle, mid, code=minus, high=True, cal_step=True, name="minus_high_step"),
            Window(middle, mid, code=minus, high=True, name="minus_high_last"),
        ]
    return windows


def _replace_line(text, pattern, replacement):
    found = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    if found[1] != 1:
        raise spice.SimulationError(f"the ring bench deck has no line matching {pattern!r}")
    return found[0]


def _level_source(name, node, times_levels):
    """A logic source stepped at the window starts, with 50 ps edges."""
    points = []
    level = None
    for time, wanted in times_levels:
        if level is None:
            points.append(f"0 {{{wanted}*vdd}}")
        elif wanted != level:
            points += [f"{time:.6g} {{{level}*vdd}}", f"{time + 50e-12:.6g} {{{wanted}*vdd}}"]
        level = wanted
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def _supply_source(windows, spans):
    points = ["0 {vdd}"]
    level = "{vdd}"
    for window, (begin, end) in zip(windows, spans):
        wanted = f"{{vdd*{1 + SUPPLY_STEP}}}" if window.high else "{vdd}"
        if wanted != level:
            points.append(f"{begin:.6g} {level}")
            points.append(f"{begin + EDGE:.6g} {wanted}")
            level = wanted
    return f"vdd vdd 0 pwl({' '.join(points)})"


def header_at(header_text, temperature):
    """The corner header with its temperature replaced."""
    return _replace_line(header_text, r"^\.temp\s+\S+\s*$", f".temp {temperature:g}")


def ring_deck(header, cells, windows, title):
    """The shared ring bench with supply, code and cal_step stepped per window."""
    schedule = [(window.band, window.vctrl) for window in windows]
    holds = [window.hold for window in windows]
    text, spans = decks.ring_bench(header, cells, schedule, START, holds, title)
    text = _replace_line(text, r"^vdd vdd 0 \{vdd\}$", _supply_source(windows, spans).replace("\\", "\\\\"))
    begins = [begin for begin, _ in spans]
    for bit in range(5):
        levels = [(begin, (window.code >> bit) & 1) for window, begin in zip(windows, begins)]
        text = _replace_line(text, rf"^vcode{bit} code{bit} \S+ 0$",
                             _level_source(f"code{bit}", f"code{bit}", levels))
    levels = [(begin, int(window.cal_step)) for window, begin in zip(windows, begins)]
    text = _replace_line(text, r"^vcal_step cal_step \S+ 0$", _level_source("cal_step", "cal_step", levels))
    text = _replace_line(text, r"^wrdata ring\.txt .*$", "wrdata ring.txt v(r0p) v(r0n) v(vddr) v(vdd)")
    return text, spans


def ring_crossings(table):
    """Both directions of the differential crossing of stage 0."""
    difference = table["v(r0p)"] - table["v(r0n)"]
    rising = measure.crossings(table["time"], difference, 0.0, rising=True)
    falling = measure.crossings(table["time"], difference, 0.0, rising=False)
    return np.sort(np.concatenate([rising, falling]))


def fit_frequency(crossings, begin, end):
    """Frequency from a straight line through the half-period crossings in a span."""
    crossings = np.asarray(crossings, dtype=float)
    if not end > begin:
        raise measure.MeasureError("the span closes before it opens")
    inside = crossings[(crossings >= begin) & (crossings <= end)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} crossings between {begin * 1e9:.2f} and "
                                   f"{end * 1e9:.2f} ns, 3 needed")
    index = np.arange(inside.size, dtype=float)
    slope = np.polyfit(index, inside, 1)[0]
    if not slope > 0:
        raise measure.MeasureError("crossings do not advance")
    return 1.0 / (2.0 * slope)


def window_measure(table, crossings, span, share):
    """Frequency over the last share of a window, and the ring supply's mean there."""
    begin, end = span
    start = end - share * (end - begin)
    frequency = fit_frequency(crossings, start, end)
    held = (table["time"] >= start) & (table["time"] <= end)
    if np.count_nonzero(held) < 2:
        raise measure.MeasureError("no samples in the window")
    return frequency, float(np.mean(table["v(vddr)"][held])), float(np.mean(table["v(vdd)"][held]))


@dataclass
class RingPoint:
    frequency: dict = field(default_factory=dict)
    sensitivity: dict = field(default_factory=dict)
    comp: dict = field(default_factory=dict)
    code_term: dict = field(default_factory=dict)
    step_delta: dict = field(default_factory=dict)
    header_step: float = 0.0
    start: float = 0.0
    shape: dict = None


def sensitivity(f_nominal, f_high, vdd_nominal, vdd_high):
    if not (f_nominal > 0 and f_high > 0 and vdd_high != vdd_nominal):
        raise FitError("sensitivity needs positive frequencies and a supply step")
    return (f_high / f_nominal - 1.0) / (vdd_high / vdd_nominal - 1.0)


def drift_free(before, middle, after):
    """The middle window's frequency against the mean of its neighbours, drift removed."""
    for window in (before, middle, after):
        if len(window) != 4 or not all(math.isfinite(value) for value in window):
            raise FitError(f"garbled window {window!r}")
    (t0, f0, _, v0), (t1, f1, _, v1), (t2, f2, _, v2) = before, middle, after
    if not t0 < t1 < t2:
        raise FitError("windows out of order")
    base = f0 + (f2 - f0) * (t1 - t0) / (t2 - t0)
    supply = v0 + (v2 - v0) * (t1 - t0) / (t2 - t0)
    return base, f1, supply, v1


def reduce_ring(table, windows, spans, release=decks.RELEASE):
    """Model terms at one temperature from its transient."""
    crossings = ring_crossings(table)
    if crossings.size == 0 or crossings[0] > spans[0][1]:
        raise measure.MeasureError("the ring never started")
    found = {}
    for window, span in zip(windows, spans):
        # a code change leaves a long tail, so its long window is measured over its end alone
        limit = FIRST_HOLD if window.hold == FIRST_HOLD else BAND_HOLD
        share = MEASURE_SHARE * min(1.0, limit / (span[1] - span[0]))
        frequency, vddr, vdd = window_measure(table, crossings, span, share)
        middle = span[1] - 0.5 * share * (span[1] - span[0])
        found[window.name] = (middle, frequency, vddr, vdd)
    point = RingPoint(start=float(crossings[0] - release))
    nominal = float(np.mean(table["v(vdd)"][table["time"] < spans[0][1]]))

    def pair(low, high):
        return sensitivity(found[low][1], found[high][1], found[low][3], found[high][3])

    def step(off, on):
        _, f_off, vddr_off, _ = found[off]
        _, f_on, vddr_on, _ = found[on]
        if not vddr_on < vddr_off:
            raise FitError("cal_step did not lower the ring supply")
        return (f_on / f_off - 1.0) / ((vddr_on - vddr_off) / nominal), vddr_off - vddr_on

    low, mid, high = LEVELS
    for band in BANDS:
        for level in LEVELS:
            name = f"f_{band}_{level}"
            if name not in found:
                raise FitError(f"no window for band {band} at {level} V")
            point.frequency[band, level] = found[name][1]
    for band, name in ((BANDS[2], f"s_{BANDS[2]}_{mid}"), (BANDS[0], f"s_{BANDS[0]}_{mid}")):
        point.sensitivity[band, mid] = pair(f"f_{band}_{mid}", name)
    point.sensitivity[CODE_BAND, mid] = pair(f"f_{CODE_BAND}_{mid}", f"h_{CODE_BAND}_{mid}")
    if f"s_{CODE_BAND}_{low}" in found:
        point.sensitivity[CODE_BAND, low] = pair(f"f_{CODE_BAND}_{low}", f"s_{CODE_BAND}_{low}")
        point.sensitivity[CODE_BAND, high] = pair(f"f_{CODE_BAND}_{high}", f"h_{CODE_BAND}_{high}")
        point.shape = {level: point.sensitivity[CODE_BAND, level] - point.sensitivity[CODE_BAND, mid]
                       for level in (low, high)}
    else:
        point.shape = None

    if "plus" not in found:
        return point

    # code terms against code 0 at the same band and control
    s_zero = point.sensitivity[CODE_BAND, mid]
    f_zero = point.frequency[CODE_BAND, mid]
    s_plus = _flip(found, "plus_high", "plus", "plus_high_again")
    s_minus = _flip(found, "minus_high", "minus", "minus_high_again")
    point.comp["pos"] = (s_plus - s_zero) / CODE_WEIGHT
    point.comp["neg"] = (s_minus - s_zero) / CODE_WEIGHT
    point.code_term["pos"] = (found["plus"][1] / f_zero - 1.0) / CODE_WEIGHT
    point.code_term["neg"] = (found["minus"][1] / f_zero - 1.0) / CODE_WEIGHT

    if "zero_high_step" in found:
        h_zero, drop_zero = step("zero_high", "zero_high_step")
        base, moved, vddr_base, vddr_moved = drift_free(
            *(found[name][:2] + found[name][2:3] + found[name][2:3]
              for name in ("minus_high_again", "minus_high_step", "minus_high_last")))
        h_minus = (moved / base - 1.0) / ((vddr_moved - vddr_base) / nominal)
        drop_minus = vddr_base - vddr_moved
        point.step_delta["zero"] = h_zero - s_zero
        point.step_delta["neg"] = ((h_minus - s_minus) - point.step_delta["zero"]) / CODE_WEIGHT
        point.header_step = 0.5 * (drop_zero + drop_minus)

    return point


def _flip(found, high_first, low, high_last):
    """S from a window at nominal supply between two at the raised supply."""
    base, moved, supply, supply_moved = drift_free(found[high_first], found[low], found[high_last])
    return sensitivity(moved, base, supply_moved, supply)


def complete_points(points):
    """Fill the terms measured at one temperature alone into the others."""
    full = [point for point in points.values() if point.shape is not None]
    if len(full) != 1:
        raise FitError("exactly one temperature must carry the full schedule")
    source = full[0]
    low, mid, high = LEVELS
    for point in points.values():
        for band in BANDS:
            for level in (low, high):
                if point is not source or band != CODE_BAND:
                    point.sensitivity[band, level] = point.sensitivity[band, mid] + source.shape[level]
        if point is not source:
            point.comp = dict(source.comp)
            point.code_term = dict(source.code_term)
            point.step_delta = dict(source.step_delta)
            point.header_step = source.header_step
        # the header step is taken on the falling side only, where raw S > 0 puts the code
        point.step_delta.setdefault("pos", 0.0)
    return points


def run_ring(header_text, cells, folder, temperature, full=False):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{temperature:g}.spice"
    header.write_text(header_at(header_text, temperature))
    windows = ring_schedule(full)
    text, spans = ring_deck(header, cells, windows, f"Biar ring characterisation at {temperature:g} C")
    run_folder = folder / f"ring_{temperature:g}"
    _, cpu = spice.run(text, run_folder, "ring")
    table = spice.read_table(run_folder / "ring.txt")
    point = reduce_ring(table, windows, spans)
    log(f"ring at {temperature:g} C: {cpu:.0f} s of CPU, {spans[-1][1] * 1e9:.0f} ns")
    return point, cpu


@dataclass
class ToneCase:
    target: float
    band: int
    vctrl: float
    code: int


@dataclass
class ToneResult:
    case: ToneCase
    zero: calibration.ToneFit
    coded: calibration.ToneFit
    frequency_zero: float
    frequency_coded: float

    @property
    def raw(self):
        return self.zero.sensitivity

    @property
    def branch(self):
        return supply_terms(self.zero.sensitivity, self.coded.sensitivity, self.case.code)[1]


def tone_windows():
    """Fit spans of the tone run: first at the case's code, then at code 0 after the switch."""
    coded = (TONE_START + TONE_SETTLE, TONE_START + TONE_SETTLE + 1 / TONE)
    zero = (coded[1] + CODE_SETTLE, coded[1] + CODE_SETTLE + 1 / TONE)
    return coded, zero


def tone_deck(header, cells, case, title):
    """The shared ring bench at one band, control and code, with the tone on vdd from a settled supply.

    The code is set from power-up, so the null is sampled at it as after the recalibration, and
    turned to 0 at the end of the first fit span.
    """
    coded, zero = tone_windows()
    text, _ = decks.ring_bench(header, cells, [(case.band, case.vctrl)], START, zero[1] - START, title,
                               code=calibration.code_of(case.code), max_step=1 / (TONE_STEPS * case.target))
    tone = f"vdd vdd 0 sin({{vdd}} {TONE_AMPLITUDE:g} {TONE:g} {TONE_START:.6g} 0 0)"
    text = _replace_line(text, r"^vdd vdd 0 \{vdd\}$", tone)
    code = calibration.code_of(case.code)
    for bit in range(5):
        levels = [(0.0, (code >> bit) & 1), (coded[1], 0)]
        text = _replace_line(text, rf"^vcode{bit} code{bit} \S+ 0$", _level_source(f"code{bit}", f"code{bit}", levels))
    return _replace_line(text, r"^wrdata ring\.txt .*$", "wrdata ring.txt v(r0p) v(r0n) v(vdd)")


def supply_terms(s_zero, s_coded, code):
    """Raw response at the tone from the code-0 run, and the branch's response per signed code step."""
    values = (s_zero.real, s_zero.imag, s_coded.real, s_coded.imag)
    if not all(math.isfinite(value) for value in values):
        raise FitError("non-finite tone sensitivity")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 < abs(code) <= FULL_WEIGHT:
        raise FitError(f"the second tone run needs a code of 1 to {FULL_WEIGHT} steps, not {code!r}")
    return complex(s_zero), complex(s_coded - s_zero) / int(code)


def reduce_tone(table, case):
    """Complex S and time interval error at the case's code and at code 0."""
    time = table["time"]
    edges = measure.crossings(time, table["v(r0p)"] - table["v(r0n)"], 0.0)
    fits, frequencies = [], []
    for begin, end in tone_windows():
        fits.append(calibration.tone_fit(edges, time, table["v(vdd)"], TONE, begin, end))
        inside = edges[(edges >= begin) & (edges <= end)]
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return ToneResult(case, fits[1], fits[0], frequencies[1], frequencies[0])


def run_tone(header_text, cells, folder, case, temperature):
    name = f"tone_{case.target / 1e6:.0f}_{case.code:+d}".replace("+", "p").replace("-", "m")
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    header = run_folder / "header.spice"
    header.write_text(header_at(header_text, temperature))
    title = (f"Biar ring under a {TONE / 1e6:g} MHz supply tone, band {case.band}, {case.vctrl:.4f} V, "
             f"code {case.code:+d} then 0, {temperature:g} C")
    _, cpu = spice.run(tone_deck(header, cells, case, title), run_folder, "ring")
    result = reduce_tone(spice.read_table(run_folder / "ring.txt"), case)
    log(f"tone at {case.target / 1e6:.0f} MHz, band {case.band}, {case.vctrl:.4f} V: code {case.code:+d} "
        f"S {result.coded.sensitivity:.3f}, {result.coded.tie_pp * 1e12:.1f} ps pp at "
        f"{result.frequency_coded / 1e6:.1f} MHz; code 0 S {result.zero.sensitivity:.3f}, "
        f"{result.zero.tie_pp * 1e12:.1f} ps pp at {result.frequency_zero / 1e6:.1f} MHz; {cpu:.0f} s of CPU")
    return result, cpu


PUMP_DECK = """* Biar pump and filter characterisation
.include {header}
.include {cells}
.include {stdcells}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
vhold hold 0 {middle}
.subckt held_pump vdd hold up upb dn dnb icp0 icp1 forced
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
xringdiode ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeter hold vctrl 0
xcp vdd 0 up upb dn dnb vctrl vbuf forced icp0 icp1 ibias_cp cp
cvbuf vbuf 0 10f
.ends held_pump
{pumps}
xbias2 vdd 0 ibias_cp2 ibias_ring2 ibias_comp2 bias
xringdiode2 ibias_ring2 ibias_ring2 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompdiode2 ibias_comp2 ibias_comp2 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xforce vdd 0 low high low high forced vbuf2 high low high ibias_cp2 cp
xlf forced 0 lf
cvbuf2 vbuf2 0 10f
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vhold 0 {supply} {step}
wrdata pump.txt v(forced) {meters}
.endc
.end
"""

FILTER_DECK = """* Biar loop filter impedance
.include {header}
.include {cells}
iac 0 zin dc 0 ac 1
xlf zin 0 lf
rleak zin 0 1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 5 1e3 1e10
wrdata filter.txt real(v(zin)) imag(v(zin))
.endc
.end
"""


def pump_text(header, cells, vdd):
    """One held pump for each trim and direction, swept together against vctrl."""
    pumps, meters = [], []
    for trim in range(4):
        levels = ["high" if trim & 1 else "low", "high" if trim & 2 else "low"]
        for direction in ("up", "dn"):
            drive = "high low low high" if direction == "up" else "low high high low"
            pumps.append(f"x{direction}{trim} vdd hold {drive} {' '.join(levels)} low held_pump")
            meters.append(f"i(v.x{direction}{trim}.vmeter)")
    return PUMP_DECK.format(header=header, cells=cells, stdcells=spice.stdcell_netlist(), middle=MIDDLE,
                            pumps="\n".join(pumps), meters=" ".join(meters), supply=f"{vdd:.6g}",
                            step=f"{vdd / (SHAPE_POINTS - 1):.6g}")

def filter_values(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 3 or impedance.shape != frequency.shape or np.any(impedance == 0):
        raise FitError("the filter sweep is missing or garbled")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    high = np.argmax(omega)
    c2 = admittance[high].imag / omega[high]
    target = 1 / (2 * np.pi * FILTER_R * FILTER_C1 * 10)
    middle = int(np.argmin(np.abs(frequency - 10 * target)))
    for _ in range(3):
        rest = 1 / (admittance[middle] - 1j * omega[middle] * c2)
        r = rest.real
        c1 = -1 / (omega[middle] * rest.imag)
        c2 = (admittance[high] - 1j * omega[high] * c1 / (1 + 1j * omega[high] * r * c1)).imag / omega[high]
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"filter fit gave R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return float(r), float(c1), float(c2)


@dataclass
class PumpResult:
    up: list
    down: list
    shape_up: list
    shape_down: list
    vforce: float
    filter: tuple


def run_pump(header, cells, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    text = pump_text(header, cells, vdd)
    _, cpu = spice.run(text, folder, "pump")
    _, filter_cpu = spice.run(FILTER_DECK.format(header=header, cells=cells), folder, "filter")
    cpu += filter_cpu
    sweep = spice.read_table(folder / "pump.txt")
    vforce = float(np.mean(sweep["v(forced)"]))
    levels = sweep.get("v-sweep")
    if levels is None or levels.size != SHAPE_POINTS:
        raise spice.SimulationError("the pump sweep is missing or has the wrong number of points")
    currents = {}
    for trim in range(4):
        for direction in ("up", "dn"):
            name = f"i(v.x{direction}{trim}.vmeter)"
            if name not in sweep:
                raise spice.SimulationError(f"the pump sweep has no {name}")
            currents[direction, trim] = np.abs(sweep[name])
    up = [float(np.interp(MIDDLE, levels, currents["up", trim])) for trim in range(4)]
    down = [float(np.interp(MIDDLE, levels, currents["dn", trim])) for trim in range(4)]
    shape_up = list(currents["up", 1] / up[1])
    shape_down = list(currents["dn", 1] / down[1])
    table = spice.read_table(folder / "filter.txt")
    frequency = next(iter(table.values()))
    real = next(value for name, value in table.items() if name.startswith("real"))
    imag = next(value for name, value in table.items() if name.startswith("imag"))
    filt = filter_values(frequency, real + 1j * imag)
    log(f"pump: {', '.join(f'{u * 1e6:.1f}/{d * 1e6:.1f}' for u, d in zip(up, down))} uA up/down by trim, "
        f"vforce {vforce:.3f} V, filter R {filt[0] / 1e3:.2f} kohm C1 {filt[1] * 1e12:.2f} pF "
        f"C2 {filt[2] * 1e12:.3f} pF, {cpu:.0f} s of CPU")
    return PumpResult(up, down, shape_up, shape_down, vforce, filt), cpu


def tone_parameters(tones):
    """The 10 MHz supply terms at each tone point, or empty points (0 Hz) for none."""
    values = []
    for index in range(TONE_POINTS):
        if tones is None:
            target, raw, branch = 0.0, 0j, 0j
        else:
            target, raw, branch = tones[index]
        values += [(f"tone_freq_{index}", target), (f"tone_raw_re_{index}", raw.real),
                   (f"tone_raw_im_{index}", raw.imag), (f"tone_branch_re_{index}", branch.real),
                   (f"tone_branch_im_{index}", branch.imag)]
    return values


def model_parameters(points, pump, vdd, tones):
    """Name and value pairs for the model's parameter file."""
    if sorted(points) != sorted(TEMPERATURES):
        raise FitError("a ring point is needed at each characterisation temperature")
    values = []
    for index, temperature in enumerate(TEMPERATURES):
        values.append((f"temp_{index}", temperature))
    for index, band in enumerate(BANDS):
        values.append((f"band_{index}", band))
    for index, level in enumerate(LEVELS):
        values.append((f"vctrl_{index}", level))
    for t, temperature in enumerate(TEMPERATURES):
        point = points[temperature]
        for b, band in enumerate(BANDS):
            for k, level in enumerate(LEVELS):
                frequency = point.frequency.get((band, level))
                if frequency is None or not frequency > 0:
                    raise FitError(f"no frequency at band {band}, {level} V, {temperature:g} C")
                values.append((f"freq_{t}_{b}_{k}", frequency))
                values.append((f"sens_{t}_{b}_{k}", point.sensitivity[band, level]))
    for t, temperature in enumerate(TEMPERATURES):
        point = points[temperature]
        values += [(f"comp_pos_{t}", point.comp["pos"]), (f"comp_neg_{t}", point.comp["neg"]),
                   (f"code_pos_{t}", point.code_term["pos"]), (f"code_neg_{t}", point.code_term["neg"]),
                   (f"step_zero_{t}", point.step_delta["zero"]), (f"step_pos_{t}", point.step_delta["pos"]),
                   (f"step_neg_{t}", point.step_delta["neg"]), (f"header_step_{t}", point.header_step)]
    for trim in range(4):
        values += [(f"pump_up_{trim}", pump.up[trim]), (f"pump_down_{trim}", pump.down[trim])]
    for index in range(SHAPE_POINTS):
        values += [(f"shape_up_{index}", pump.shape_up[index]), (f"shape_down_{index}", pump.shape_down[index])]
    start = float(np.mean([points[temperature].start for temperature in TEMPERATURES]))
    values += tone_parameters(tones)
    values += [("comp_vctrl", MIDDLE), ("vdd_nominal", vdd),
               ("filter_r", pump.filter[0]), ("filter_c1", pump.filter[1]), ("filter_c2", pump.filter[2]),
               ("pfd_delay_s", pump.pfd_delay), ("pfd_reset_s", pump.pfd_reset),
               ("divider_delay_s", DIVIDER_DELAY), ("ring_start_s", start), ("vforce_v", pump.vforce),
               ("comparator_offset_v", COMPARATOR_OFFSET), ("reference_period_s", REFERENCE_PERIOD)]
    for name, value in values:
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    return values


def write_parameters(path, values, first_line):
    lines = [f"# {first_line}"] + [f"{name} {value:.9g}" for name, value in values]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2:
            raise FitError(f"{path}:{number}: expected 'name value'")
        try:
            values[parts[0]] = float(parts[1])
        except ValueError as error:
            raise FitError(f"{path}:{number}: {parts[1]} is no number") from error
    return values


PFD_DECK = """* Biar detector timing
.include {header}
.include {cells}
.include {stdcells}
vdd vdd 0 {{vdd}}
vpdsrc pdsrc 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xpdbuf pd pdsrc vdd 0 sg13g2_buf_1
vhold vforce 0 0
vlow low 0 0
vhigh high 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} 4n 50p 50p 9.95n 20n)
rrefsrc refsrc refin 50
xbref ref refin vdd 0 sg13g2_buf_1
vfbsrc fbsrc 0 pulse(0 {{vdd}} 4n 50p 50p 9.95n 20n)
rfbsrc fbsrc fbin 50
xbfb fb fbin vdd 0 sg13g2_buf_1
xpfd vdd 0 ref fb pd vforce up upb dn dnb pfd
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
xringdiode ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp vdd 0 up upb dn dnb vctrl vbuf low high low ibias_cp cp
xlf vctrl 0 lf
cvbuf vbuf 0 10f
.ic v(vctrl)=0.55 v(xlf.mid)=0.55
.options method=trap
.tran 5p 27n
.control
run
let half = v(vdd)[0] / 2
meas tran ref_rise when v(ref)=$&half rise=2
meas tran up_rise when v(up)=$&half rise=2
meas tran up_fall when v(up)=$&half fall=2
meas tran dn_rise when v(dn)=$&half rise=2
let pfd_delay = 0.5 * (up_rise + dn_rise) - ref_rise
let pfd_reset = up_fall - up_rise
echo "pfd_delay = $&pfd_delay"
echo "pfd_reset = $&pfd_reset"
.endc
.end
"""


def run_pfd(header, cells, folder):
    text = PFD_DECK.format(header=header, cells=cells, stdcells=spice.stdcell_netlist())
    log_text, cpu = spice.run(text, folder, "pfd")
    delay = spice.figure(log_text, "pfd_delay")
    reset = spice.figure(log_text, "pfd_reset")
    if not (0 < delay < 2e-9 and 0 < reset < 2e-9):
        raise FitError(f"detector timing out of range: delay {delay:.3g} s, reset {reset:.3g} s")
    log(f"detector: ref to up {delay * 1e12:.0f} ps, reset width {reset * 1e12:.0f} ps, {cpu:.0f} s of CPU")
    return delay, reset, cpu
