"""Two-run loop bench"""

import json
import os
import time
from pathlib import Path

import numpy as np

from biar import decks, measure, model_bench, netlist, spice
from biar.spice import log

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/biar_core.spice"
PHASE_MODEL = ROOT / "benches/loop_models.spice"

TARGET = 600e6
REFERENCE = 25e6
PERIOD = 1 / REFERENCE
NDIV = 24
STEP = 1e-9
CYCLES = 10
SETTLE_MIN = 2e-6
SETTLE_SPREAD = 2e-12
SETTLE_LONGEST = 6.4e-6
SETTLE_CHUNK = 2 * PERIOD
PROBE_LIMIT = 60e-9
PROBE_REFERENCE = 2e-9
PLACE_TOLERANCE = 10e-12
PARKED = 1.0
CHOOSE_HOLDS = (10e-9,) * 5
FIT_HOLDS = (20e-9,) * 3
WIRE_NETS = ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "vbuf")
PASSIVES = {"typ": 1.0, "slow": 1.1, "fast": 0.9}
PULSE_PLAN = (0.0, 0.0, -1.0, 0.0, 0.0, 1.0)
PULSE_LOCKS = (1, 4)
PULSE_WINDOW = (-5e-9, 25e-9)
FILTER = (11e3, 60e-12, 2.5e-12)
OSCILLATOR_SPAN = 0.15
# The band search keeps the slowest band that runs fast at the forced vctrl, so the loop can start a
# whole band step fast. Adjacent bands step by up to 6.08% at the slow corner's cold end.
ACQUIRE_FAST = 0.061
ACQUIRE_STOP = 4e-6


# netlist helpers

def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines included."""
    for line in netlist._logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise netlist.NetlistError(f"subcircuit {name} is not defined")


def instance(label, master, ports, nets):
    """An instance line with every port wired by name; a port with no net fails."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise netlist.NetlistError(f"{master}: no net for port " + ", ".join(missing))
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {master}"


def wire_loads(top_text, names):
    """The analog top's estimated wire capacitors on the named nets, ground renamed."""
    lines = []
    for line in netlist._logical_lines(top_text):
        words = line.split()
        if words[0].lower().startswith("cw_") and words[1] in names:
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if len(lines) != len(names):
        raise netlist.NetlistError("the analog top lacks a wire load on one of " + ", ".join(names))
    return "\n".join(lines)


def spice_value(text):
    """A SPICE number with its scale suffix, as in 15f or 2.5p."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scales[suffix]
    return float(text)


# measurements

def window_frequencies(time_axis, node, vdd, windows, share=0.5):
    """Mean frequency over the last share of each window."""
    edges = measure.crossings(time_axis, node, 0.5 * vdd)
    found = []
    for begin, end in windows:
        inside = edges[(edges > end - share * (end - begin)) & (edges < end)]
        found.append(measure.frequency(inside))
    return found


def frequency_lag(edges, step, end, before, after):
    """Time by which the frequency trails a step at step, from the cycles it has lost by end.

    A first-order lag tau loses tau times the frequency step in cycles, against a frequency that
    moves from before to after at the step itself.
    """
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= step]
    later = edges[(edges > step) & (edges <= end)]
    if earlier.size == 0 or later.size < 4 or after == before:
        raise measure.MeasureError("too few edges or no frequency step to time the lag")
    ideal = (step - earlier[-1]) * before + (later[-1] - step) * after
    return float((ideal - later.size) / (after - before))


def fit_lock(levels, freqs, target):
    """vctrl for target from a quadratic through the points, with df/dv and the curvature there."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.size < 3 or levels.shape != freqs.shape:
        raise measure.MeasureError("a fit needs three levels or more, one frequency each")
    if not (np.all(np.isfinite(freqs)) and np.all(np.diff(levels) > 0)):
        raise measure.MeasureError("levels must rise and frequencies must be finite")
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("frequency does not rise with vctrl")
    span = levels[-1] - levels[0]
    if not freqs[0] - 0.05 * target <= target <= freqs[-1] + 0.05 * target:
        raise measure.MeasureError(f"{target / 1e6:.1f} MHz lies far outside the fitted points")
    curve = np.polyfit(levels, freqs, 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, target]))
             if abs(root.imag) < 1e-12 and levels[0] - span <= root.real <= levels[-1] + span]
    if not roots:
        raise measure.MeasureError("the fit gives no vctrl for the target")
    vlock = min(roots, key=lambda root: abs(root - levels.mean()))
    kv = float(np.polyval(np.polyder(curve), vlock))
    if kv <= 0:
        raise measure.MeasureError("the fit falls at the lock point")
    return float(vlock), kv, float(curve[0])


def settle_point(ref_edges, errors, earliest, spread=SETTLE_SPREAD, cycles=CYCLES):
    """First ref edge at or after earliest whose last cycles errors lie within spread."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.shape != errors.shape:
        raise measure.MeasureError("one error is needed for each ref edge")
    for index in range(cycles - 1, errors.size):
        if ref_edges[index] < earliest:
            continue
        if np.ptp(errors[index - cycles + 1:index + 1]) < spread:
            return index
    raise measure.MeasureError("the error never held within its spread over ten cycles")


def cycle_counts(fb_edges, ring_edges):
    """Ring edges in each whole fb period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if fb_edges.size < 2:
        raise measure.MeasureError("fewer than two fb edges")
    return [int(np.count_nonzero((ring_edges >= begin) & (ring_edges < end)))
            for begin, end in zip(fb_edges[:-1], fb_edges[1:])]


def check_step(errors, ratio=0.5):
    """The step must be corrected in the right sense and fall to ratio of itself."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("too few errors to judge the step")
    first = errors[0]
    if first == 0:
        raise measure.MeasureError("the run started with no phase error")
    if abs(errors[1]) >= abs(first) or np.sign(errors[1]) != np.sign(first):
        raise measure.MeasureError(f"the first correction moves the error from {first * 1e12:.1f} "
                                   f"to {errors[1] * 1e12:.1f} ps")
    if abs(errors[-1]) > ratio * abs(first):
        raise measure.MeasureError(f"the error is still {errors[-1] * 1e12:.1f} ps of "
                                   f"{first * 1e12:.1f} ps after {errors.size - 1} cycles")


def step_error(model, transistor, step):
    """Largest difference of the two responses, in percent of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise measure.MeasureError("the responses differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a response holds a non-finite value")
    if not abs(step) > 0:
        raise measure.MeasureError("the step is zero")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))


def event_charges(time_axis, current, ref_edges, window=PULSE_WINDOW):
    """Charge of current around each ref edge, over window before and after it."""
    time_axis, current = measure._check_trace(time_axis, current)
    charges = []
    for edge in np.asarray(ref_edges, dtype=float):
        begin, end = edge + window[0], edge + window[1]
        if begin < time_axis[0] or end > time_axis[-1]:
            raise measure.MeasureError(f"the window round {edge * 1e9:.1f} ns leaves the trace")
        grid = np.linspace(begin, end, 6001)
        charges.append(float(np.trapezoid(np.interp(grid, time_axis, current), grid)))
    return np.array(charges)


def pulse_currents(charges, errors, plan=PULSE_PLAN, locks=PULSE_LOCKS):
    """Charge per second of phase error for a leading and a lagging fb, against the lock events.

    The charge into vctrl rises with fb - ref, so the down pulse of a leading fb gives
    (Q - Q_lock) / (e - e_lock) as well as the up pulse of a lagging one.
    """
    charges = np.asarray(charges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if charges.shape != errors.shape or charges.size != len(plan):
        raise measure.MeasureError(f"{len(plan)} events wanted, one charge and one error each")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors))):
        raise measure.MeasureError("an event has no finite charge or error")
    lock_charge = float(np.mean(charges[list(locks)]))
    lock_error = float(np.mean(errors[list(locks)]))
    found = {}
    for name, sign in (("down", -1.0), ("up", 1.0)):
        index = plan.index(sign)
        shift = errors[index] - lock_error
        if not sign * shift > 0:
            raise measure.MeasureError(f"the {name} event's error moved the wrong way")
        current = (charges[index] - lock_charge) / shift
        if not current > 0:
            raise measure.MeasureError(f"the {name} pulse moved charge the wrong way")
        found[name] = current
    return found["up"], found["down"]


def detector_timing(ref_edges, errors, up, down, window=2e-9):
    """Detector delay and reset width, averaged over events where ref and fb come together.

    up and down hold the (rising, falling) edges of each output. The delay is the mean of ref to up
    and fb to dn, and the reset width runs from the later of the two rising edges to up falling.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.size == 0 or ref_edges.shape != errors.shape:
        raise measure.MeasureError("one error is needed for each ref edge")

    def first_after(edges, moment):
        edges = np.asarray(edges, dtype=float)
        found = edges[(edges >= moment) & (edges < moment + window)]
        if found.size == 0:
            raise measure.MeasureError(f"no detector edge within {window * 1e9:.0f} ns "
                                       f"of {moment * 1e9:.2f} ns")
        return float(found[0])

    delays, resets = [], []
    for ref_edge, error in zip(ref_edges, errors):
        fb_edge = ref_edge + error
        up_rise = first_after(up[0], ref_edge)
        down_rise = first_after(down[0], fb_edge)
        up_fall = first_after(up[1], up_rise)
        delays.append(0.5 * ((up_rise - ref_edge) + (down_rise - fb_edge)))
        resets.append(up_fall - max(up_rise, down_rise))
    delay, reset = float(np.mean(delays)), float(np.mean(resets))
    if not (0 < delay < window and 0 < reset < window):
        raise measure.MeasureError(f"detector timing out of range: delay {delay:.3g} s, reset {reset:.3g} s")
    return delay, reset


# ring fit

def ring_deck(header, cells, schedule, holds, title):
    """The ring with its real loads through (band, vctrl) settings, the vctrl source's current kept."""
    windows = [(decks.RELEASE + 20e-9, decks.RELEASE + 20e-9 + holds[0])]
    for hold in holds[1:]:
        windows.append((windows[-1][1], windows[-1][1] + hold))
    vctrl_points = [(0.0, schedule[0][1])]
    band_points = {index: [(0.0, (schedule[0][0] >> index) & 1)] for index in range(4)}
    for (band, level), (begin, _) in zip(schedule[1:], windows[1:]):
        vctrl_points += [(begin, vctrl_points[-1][1]), (begin + 1e-9, level)]
        for index, points in band_points.items():
            points += [(begin, points[-1][1]), (begin + 50e-12, (band >> index) & 1)]
    sources = [f"vvctrl vctrl 0 {decks.pwl(vctrl_points)}"]
    for index, points in band_points.items():
        levels = " ".join(f"{moment:.6g} {{{value}*vdd}}" for moment, value in points)
        sources.append(f"vband{index} band{index} 0 pwl({levels})")
    controls = {**decks.bits("code", 0, 5), "trial": 0, "cal_step": 0}
    phases = [f"ph{index}" for index in range(8)]
    text = f"""* {title}
{decks.includes(header, cells)}
{decks.supplies()}
{decks.static_controls(controls)}
{chr(10).join(sources)}
{decks.power_up("pd", decks.RELEASE)}
{decks.null_sample(decks.RELEASE)}
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
{decks.bias_loads()}
{decks.ring_instance()}
{decks.ring_loads()}
{decks.output_loads(phases)}
.options {decks.OPTIONS}
.tran 10p {windows[-1][1]:.6g} 0 {1 / (50 * 700e6):.4g}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ring.txt v(ph0) v(vctrl) i(vvctrl)
.endc
.end
"""
    return text, windows


def ring_run(header, cells, folder, schedule, holds, name, share=0.5):
    """One ring transient over (band, vctrl) settings; frequencies, table and windows."""
    text, windows = ring_deck(header, cells, schedule, holds, f"Biar ring for the loop, {name}")
    _, cpu = spice.run(text, folder, name)
    table = spice.read_table(folder / "ring.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    freqs = window_frequencies(table["time"], table["v(ph0)"], vdd, windows, share)
    return freqs, table, windows, cpu


def vctrl_capacitance(table, windows, levels):
    """Charge drawn from the vctrl source over each level step, per volt."""
    values = []
    for (begin, _), low, high in zip(windows[1:], levels, levels[1:]):
        mask = (table["time"] > begin - 0.5e-9) & (table["time"] < begin + 4e-9)
        charge = np.trapezoid(table["i(vvctrl)"][mask], table["time"][mask])
        values.append(abs(charge / (high - low)))
    return float(np.median(values))


def choose_band(header, cells, folder, cpu):
    """Band nearest the target at the middle of the window, predicted from a run over five bands.

    1/f is close to linear in the band, since f is close to I over the node capacitance, so a
    quadratic in 1/f through five bands predicts the rest within a fraction of a band step.
    """
    bands = [1, 4, 7, 10, 13]
    schedule = [(band, 0.55) for band in bands]
    freqs, _, _, seconds = ring_run(header, cells, folder, schedule, CHOOSE_HOLDS, "ring_bands", share=0.6)
    cpu["ring"] += seconds
    log("at 0.55 V: " + ", ".join(f"band {band} {freq / 1e6:.1f} MHz" for band, freq in zip(bands, freqs)))
    curve = np.polyfit(bands, 1 / np.asarray(freqs), 2)
    predicted = {band: 1 / np.polyval(curve, band) for band in range(16)}
    band = min(predicted, key=lambda band: abs(np.log(predicted[band] / TARGET)))
    if abs(np.log(predicted[band] / TARGET)) > 0.1:
        raise spice.SimulationError(f"no band comes within 10% of {TARGET / 1e6:.0f} MHz at 0.55 V")
    log(f"band {band}: {predicted[band] / 1e6:.1f} MHz predicted at 0.55 V")
    return band, predicted[band]


def fit_ring(header, cells, folder, cpu):
    """Band, lock vctrl, gain, curvature and vctrl load of the ring at this corner."""
    band, middle = choose_band(header, cells, folder, cpu)
    vlock = float(np.clip(0.55 + np.log(TARGET / middle) / 0.75, 0.3, 0.8))
    spacing = 0.05
    for attempt in range(3):
        levels = [vlock - spacing, vlock, vlock + spacing]
        freqs, table, windows, seconds = ring_run(header, cells, folder,
                                                  [(band, level) for level in levels],
                                                  FIT_HOLDS, f"ring_fit{attempt}")
        cpu["ring"] += seconds
        log("fit: " + ", ".join(f"{level:.4f} V {freq / 1e6:.2f} MHz"
                                for level, freq in zip(levels, freqs)))
        found, kv, curvature = fit_lock(levels, freqs, TARGET)
        if abs(found - vlock) < 0.4 * spacing:
            vlock = found
            break
        vlock, spacing = found, 0.02
    else:
        raise spice.SimulationError("the lock vctrl fell outside the fitted points in every run")
    cin = vctrl_capacitance(table, windows, levels)

    # time the frequency against each 1 ns vctrl ramp, from its middle
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * vdd)
    lag = float(np.median([frequency_lag(edges, begin + 0.5e-9, end, before, after)
                           for (begin, end), before, after in zip(windows[1:], freqs, freqs[1:])]))
    log(f"ring: band {band}, vlock {vlock:.4f} V, {kv / TARGET:.3f} f per V, "
        f"vctrl load {cin * 1e15:.0f} fF, frequency lag {lag * 1e9:.2f} ns")
    return {"band": band, "vlock": vlock, "kv": kv, "kv2": curvature, "cin": cin, "lag": lag}


# deck pieces

def block_nets():
    """Nets of the settling and pump decks, by the port names of the cells."""
    nets = {name: name for name in ("vdd", "ref", "fb", "pd", "vforce", "up", "upb", "dn", "dnb",
                                    "vctrl", "vbuf", "icp0", "icp1", "ibias_cp", "ibias_ring",
                                    "ibias_comp", "az", "latch")}
    nets["vss"] = "0"
    return nets


def loop_blocks(cells_text, with_detector=True, pump_out="vctrl"):
    """Bias, pump, filter, comparator and detector, wired as in the analog top."""
    nets = block_nets()
    lines = [instance("xbias", "bias", subckt_ports(cells_text, "bias"), nets),
             instance("xcp", "cp", subckt_ports(cells_text, "cp"),
                      {**nets, "ibias": "ibias_cp", "vctrl": pump_out}),
             instance("xcomp", "comparator", subckt_ports(cells_text, "comparator"),
                      {**nets, "ibias": "ibias_comp", "out": "comp_out"})]
    if with_detector:
        lines.append(instance("xpfd", "pfd", subckt_ports(cells_text, "pfd"), nets))
        lines.append(instance("xlf", "lf", subckt_ports(cells_text, "lf"), nets))
    return "\n".join(lines)


def reference(first, stop=None, period=PERIOD):
    """25 MHz reference through a series resistor and a kit buffer, first edge at first (None holds it low)."""
    half = period / 2
    if first is None:
        wave = "0"
    elif stop is None:
        wave = f"pulse(0 {{vdd}} {first:.6g} 50p 50p {half - 50e-12:.6g} {period:.6g})"
    else:
        wave = f"pwl(0 0 {first:.6g} 0 {first + 50e-12:.6g} {{vdd}} {stop:.6g} {{vdd}} {stop + 50e-12:.6g} 0)"
    return (f"vrefsrc refsrc 0 {wave}\n"
            "rrefsrc refsrc refin 50\n"
            "xrefbuf ref refin vddl 0 sg13g2_buf_2")


def ic_line(values):
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())


# pump current

def pump_current(header, cells, folder, vlock, cpu, trim=1):
    """Up and down currents of the pump into vctrl held at the lock point."""
    cells_text = cells.read_text()
    currents = {}
    for name, (up, down) in {"up": (1, 0), "down": (0, 1)}.items():
        levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down, "vforce": 0,
                  **decks.bits("icp", trim, 2), "az": 0, "latch": 0}
        text = f"""* Biar pump current, {name}
{decks.includes(header, cells)}
.include {PHASE_MODEL}
{decks.supplies()}
{decks.static_controls(levels)}
{loop_blocks(cells_text, with_detector=False)}
xringbias vdd 0 ibias_ring ring_bias_load
vhold vctrl 0 {vlock:.6f}
.options gminsteps=0 rshunt=1e12
.control
op
print i(vhold)
.endc
.end
"""
        log_text, seconds = spice.run(text, folder, f"pump_{name}" if trim == 1 else f"pump_{name}_trim{trim}")
        cpu["pump"] += seconds
        currents[name] = spice.figure(log_text, "i(vhold)")

    # current that the pump pushes into vctrl enters vhold at its positive end
    up, down = currents["up"], -currents["down"]
    if not (up > 0 and down > 0):
        raise spice.SimulationError(f"pump currents of the wrong sign: up {up:.3e} A, down {down:.3e} A")
    log(f"pump at trim {trim}: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA at {vlock:.4f} V")
    return up, down


# charge per pulse

def pulse_deck(header, cells, ring, settled, corner):
    """Detector, pump and filter with the ring's vctrl load, fb pulses one ring cycle wide.

    The maximum step is 10 ps, because at 20 ps the run stopped on a time step too small at the
    fast corner with vctrl settled at 0.5565 V.
    """
    cells_text = cells.read_text()
    controls = {"vforce": 0, **decks.bits("icp", 1, 2), "az": 0, "latch": 0}
    first = 20e-9
    width = 1 / TARGET
    points = [(0.0, 0)]
    for index, shift in enumerate(PULSE_PLAN):
        edge = first + index * PERIOD + settled["offset"] + shift * STEP
        points += [(edge, 0), (edge + 50e-12, 1), (edge + width, 1), (edge + width + 50e-12, 0)]
    wave = " ".join(f"{moment:.6g} {{{level}*vdd}}" for moment, level in points)
    stop = first + (len(PULSE_PLAN) - 1) * PERIOD + PULSE_WINDOW[1] + 1e-9
    return f"""* Biar pump charge per pulse, {corner}
{decks.includes(header, cells)}
.include {PHASE_MODEL}
{decks.supplies()}
{decks.static_controls(controls)}
{decks.power_up("pd", decks.RELEASE)}
{reference(first)}
vfbsrc fbsrc 0 pwl({wave})
rfbsrc fbsrc fbin 50
xfbbuf fb fbin vddl 0 sg13g2_buf_2
{loop_blocks(cells_text, pump_out="pump")}
vsense pump vctrl 0
xringbias vdd 0 ibias_ring ring_bias_load
cring vctrl 0 {ring['cin']:.4g}
{wire_loads(TOP.read_text(), WIRE_NETS)}
{ic_line({"vctrl": settled["vctrl"], "xlf.mid": settled["mid"]})}
.options {decks.OPTIONS}
.tran 10p {stop:.6g} 0 10p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata pulse.txt v(ref) v(fb) v(up) v(dn) i(vsense)
.endc
.end
"""


def pulse_charge(header, cells, folder, ring, settled, corner, vdd, cpu):
    """Pump currents that give the charge of single pulses as the loop sees them, and the detector's timing.

    The pump output runs through a sense source into the filter, so vctrl moves as in the loop and
    the charge that the pump's switch nodes share with it is counted. The detector's delay and reset
    are taken at the lock events.
    """
    _, seconds = spice.run(pulse_deck(header, cells, ring, settled, corner), folder, "pulse")
    cpu["pulse"] += seconds
    table = spice.read_table(folder / "pulse.txt")

    # drop the repeated time points that ngspice writes after a breakpoint
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    table = {name: values[keep] for name, values in table.items()}
    ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    if ref_edges.size != len(PULSE_PLAN):
        raise spice.SimulationError(f"the pulse run has {ref_edges.size} ref edges, "
                                    f"{len(PULSE_PLAN)} wanted")
    errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    charges = event_charges(table["time"], table["i(vsense)"], ref_edges)
    up, down = pulse_currents(charges, errors)
    log("pulses: " + ", ".join(f"{error * 1e12:.0f} ps {charge * 1e15:+.1f} fC"
                               for error, charge in zip(errors, charges)))
    log(f"pulses: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA of charge per second of error")
    locks = list(PULSE_LOCKS)
    outputs = {name: (measure.crossings(table["time"], table[f"v({name})"], 0.5 * vdd),
                      measure.crossings(table["time"], table[f"v({name})"], 0.5 * vdd, rising=False))
               for name in ("up", "dn")}
    delay, reset = detector_timing(ref_edges[locks], errors[locks], outputs["up"], outputs["dn"])
    log(f"detector: ref to up {delay * 1e12:.0f} ps, reset width {reset * 1e12:.0f} ps at the lock events")
    return up, down, delay, reset


# settling run

def oscillator_model(ring, span=OSCILLATOR_SPAN, points=13):
    """d_osc table of the fitted ring frequency over N around the lock point."""
    offsets = np.linspace(-span, span, points)
    levels = ring["vlock"] + offsets
    freqs = (TARGET + ring["kv"] * offsets + ring["kv2"] * offsets ** 2) / NDIV
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the fitted frequency does not rise over the table")
    control = " ".join(f"{level:.6f}" for level in levels)
    frequency = " ".join(f"{freq:.9g}" for freq in freqs)
    # hold fb high for one ring cycle, as the divider does, with the first rise a quarter period in
    duty = 1 / NDIV
    return (f".model ring_phase_osc d_osc(cntl_array=[{control}] freq_array=[{frequency}]\n"
            f"+ duty_cycle={duty:.9g} init_phase={360 * (1 - duty) - 90:.6g} rise_delay=1e-12 fall_delay=1e-12)")


def settle_pieces(first_ref):
    """Times at which the settling run writes its results so far: from the earliest settle point on,
    every two reference cycles and half a cycle past a ref edge, up to the longest run."""
    begin = first_ref + SETTLE_MIN + 0.5 * PERIOD
    count = int(np.floor((SETTLE_LONGEST - begin) / SETTLE_CHUNK + 1e-9)) + 1
    return [begin + index * SETTLE_CHUNK for index in range(count)]


def locked_deck(header, cells, ring, corner, title, first_ref, moments, stop, name, vectors, start=None):
    """Detector, pump, filter and bias on transistors around the phase-domain ring, filter preset at
    start (the lock point by default), the table written at each of moments as NAME_000.txt and on."""
    start = ring["vlock"] if start is None else start
    cells_text = cells.read_text()
    controls = {"vforce": 0, **decks.bits("icp", 1, 2), "az": 0, "latch": 0}

    # write the table at each piece's end and rename it whole, so that a reader never sees half a file
    commands = []
    for index, moment in enumerate(moments):
        commands += ["delete all", f"stop when time > {moment:.9g}", "resume" if index else "run",
                     f"wrdata {name}_part.txt {vectors}",
                     f"shell mv {name}_part.txt {name}_{index:03d}.txt"]
    pieces = "\n".join(commands)
    return f"""* {title}, {corner}
{decks.includes(header, cells)}
.include {PHASE_MODEL}
{decks.supplies()}
{decks.static_controls(controls)}
{decks.power_up("pd", decks.RELEASE)}
{reference(first_ref)}
{loop_blocks(cells_text)}
{oscillator_model(ring)}
xosc vdd 0 vctrl ibias_ring fb ring_phase cin={ring['cin']:.4g}
{wire_loads(TOP.read_text(), WIRE_NETS)}
{ic_line({"vctrl": start, "xlf.mid": start})}
.options {decks.OPTIONS}
.tran 10p {stop:.6g} 0 200p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{pieces}
.endc
.end
"""


def acquire_start(ring, fast=ACQUIRE_FAST):
    """Control voltage at which the fitted ring runs fast by the share fast."""
    roots = np.roots([ring["kv2"], ring["kv"], -fast * TARGET]) if ring["kv2"] else [fast * TARGET / ring["kv"]]
    found = [float(np.real(root)) for root in np.atleast_1d(roots) if abs(np.imag(root)) < 1e-12 and root > 0]
    if not found or min(found) > OSCILLATOR_SPAN:
        raise measure.MeasureError(f"the fitted ring does not run {100 * fast:.0f}% fast within the table")
    return ring["vlock"] + min(found)


def settle_deck(header, cells, ring, corner):
    # the first fb edge comes a quarter period in
    first_ref = 0.25 * PERIOD + STEP
    return locked_deck(header, cells, ring, corner, "Biar settling run", first_ref, settle_pieces(first_ref),
                       SETTLE_LONGEST + 1e-9, "settle", "v(ref) v(fb) v(vctrl) v(xlf.mid)")


def settle_errors(table, vdd):
    """Ref edges and fb - ref errors of a settling table, up to the last ref edge with its fb edge."""
    ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    ref_edges = ref_edges[ref_edges < table["time"][-1] - 0.25 * PERIOD]
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    return ref_edges, measure.phase_errors(ref_edges, fb_edges, PERIOD)


def settle(header, cells, folder, ring, corner, vdd, cpu):
    """Run until the error settles; the settled voltages and the per-edge errors.

    ngspice writes the table every two reference cycles from the earliest settle point on, and the
    run is stopped at the first piece that holds the settle point.
    """
    folder = Path(folder)
    for old in folder.glob("settle_*.txt"):
        old.unlink()
    found = {"next": 0, "piece": None}

    def settled():
        while found["piece"] is None:
            path = folder / f"settle_{found['next']:03d}.txt"
            if not path.is_file():
                return False
            found["next"] += 1
            table = spice.read_table(path)
            ref_edges, errors = settle_errors(table, vdd)
            try:
                index = settle_point(ref_edges, errors, ref_edges[0] + SETTLE_MIN)
            except measure.MeasureError:
                continue
            found["piece"] = (path, table, ref_edges, errors, index)
        return True

    _, seconds, _ = spice.run_until(settle_deck(header, cells, ring, corner), folder, "settle", settled)
    cpu["settle"] += seconds
    if not settled():
        raise spice.SimulationError(f"the settling run did not settle in {SETTLE_LONGEST * 1e6:.1f} us")
    path, table, ref_edges, errors, index = found["piece"]
    path.replace(folder / "settle.txt")
    log(f"stopped at {table['time'][-1] * 1e6:.3f} us")

    # take the voltages 2 ns before the settled edge, with the pump idle
    when = ref_edges[index] - 2e-9
    held = {name: float(np.interp(when, table["time"], table[name])) for name in ("v(vctrl)", "v(xlf.mid)")}
    window = errors[index - CYCLES + 1:index + 1]
    result = {"ref_edges": ref_edges[:index + 1], "errors": errors[:index + 1],
              "cycles": index + 1, "spread": float(np.ptp(window)),
              "lock_error": float(np.max(np.abs(window))), "offset": float(np.mean(window)),
              "vctrl": held["v(vctrl)"], "mid": held["v(xlf.mid)"]}
    log(f"settled after {result['cycles']} cycles: spread {result['spread'] * 1e12:.2f} ps, "
        f"error {result['lock_error'] * 1e12:.2f} ps, vctrl {result['vctrl']:.5f} V, "
        f"filter {result['mid']:.5f} V")
    return result


# acquisition run

def acquire(header, cells, folder, ring, corner, vdd, cpu):
    """Errors of the loop started as the band search leaves it, a whole band step fast, over ACQUIRE_STOP.

    The reference comes 1 ns after the first fb edge, so fb leads from the start and gains on the
    reference each cycle until the pump has pulled the ring back.
    """
    start = acquire_start(ring)
    first_ref = 0.25 * PERIOD + STEP
    text = locked_deck(header, cells, ring, corner, "Biar acquisition run", first_ref, [ACQUIRE_STOP],
                       ACQUIRE_STOP + 1e-9, "acquire", "v(ref) v(fb) v(vctrl)", start=start)
    _, seconds = spice.run(text, folder, "acquire", paused=True)
    cpu["acquire"] += seconds
    table = spice.read_table(Path(folder) / "acquire_000.txt")
    ref_edges, errors = settle_errors(table, vdd)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    if errors.size < CYCLES:
        raise spice.SimulationError(f"the acquisition run has {errors.size} reference cycles, {CYCLES} wanted")
    result = {"start": start, "errors": errors, "ref_edges": ref_edges,
              "lock_error": float(np.max(np.abs(errors[-CYCLES:]))),
              "peak": float(np.max(np.abs(errors)))}
    lines = ["index,time_ns,error_ps"] + [f"{index},{edge * 1e9:.4f},{error * 1e12:.3f}"
                                          for index, (edge, error) in enumerate(zip(ref_edges, errors))]
    (Path(folder) / "acquire_edges.csv").write_text("\n".join(lines) + "\n")
    log(f"acquisition from {start:.4f} V: largest error {result['peak'] * 1e12:.0f} ps, "
        f"last ten within {result['lock_error'] * 1e12:.2f} ps, {ref_edges.size} ref and "
        f"{fb_edges.size} fb edges")
    return result


# transistor run

def core_deck(header, cells, band, vctrl, mid, ref_first, stop, corner, title, stop_when=None):
    """The analog top with every block on transistors, vctrl and the filter preset.

    stop_when, a node and a level, ends the run when the node first passes the level.
    """
    controls = {**decks.bits("band", band, 4), **decks.bits("code", 0, 5),
                **decks.bits("p", NDIV - 16, 4), **decks.bits("icp", 1, 2), "trial": 0,
                "cal_step": 0, "vforce": 0, "az": 0, "latch": 0, "bypass": 0}
    ports = subckt_ports(TOP.read_text(), "biar_core")
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    driven = set(controls) | {"pd", "null_sample", "ref", "vdd", "vss", "fb", "comp_out"}
    driven |= {f"ph{index}" for index in range(8)}
    loose = [port for port in ports if port not in driven]
    if loose:
        raise netlist.NetlistError("biar_core ports with no driver in the deck: " + ", ".join(loose))
    phases = [f"ph{index}" for index in range(8)]
    max_step = 1 / (50 * TARGET)
    return f"""* {title}, {corner}
{decks.includes(header, cells, TOP)}
{decks.supplies()}
{decks.static_controls(controls)}
{decks.power_up("pd", decks.RELEASE)}
{decks.null_sample(decks.RELEASE)}
{reference(ref_first)}
{instance("xcore", "biar_core", ports, nets)}
{decks.output_loads(phases)}
{ic_line({"xcore.vctrl": vctrl, "xcore.xlf.mid": mid})}
.options {decks.OPTIONS} trtol=20
.tran 10p {stop:.6g} 0 {max_step:.4g}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{"" if stop_when is None else f"stop when v({stop_when[0]}) > {stop_when[1]:.4g}"}
run
wrdata core.txt v(ref) v(fb) v(xcore.vctrl) v(xcore.xlf.mid) v(ph0) i(vdd)
.endc
.end
"""


def filter_values(corner, vctrl_load):
    """R, C1 and C2 of the filter at the corner's passives, C2 with what else loads vctrl."""
    scale = PASSIVES.get(corner, 1.0)
    wire = spice_value(wire_loads(TOP.read_text(), ("vctrl",)).split()[-1])
    return FILTER[0] * scale, FILTER[1] * scale, FILTER[2] * scale + vctrl_load + wire


def start_presets(target, probed, elapsed, values, preset=None):
    """vctrl and C1 presets that cancel the charge the ring's start couples onto vctrl.

    A probe started from preset (target if None) found probed (vctrl, C1 voltage) at its first fb
    edge, elapsed after the release. With the detector idle the filter is linear, so the coupled
    charge moves the common mode once and the difference decays with the filter's time constant.
    """
    resistance, c1, c2 = values
    preset = target if preset is None else preset
    decay = np.exp(-elapsed / (resistance * c1 * c2 / (c1 + c2)))

    def split(pair):
        return (c2 * pair[0] + c1 * pair[1]) / (c1 + c2), pair[0] - pair[1]

    (common, difference), (common_t, difference_t), (common_p, difference_p) = (
        split(preset), split(target), split(probed))
    common -= common_p - common_t
    difference -= (difference_p - difference_t) / decay
    return common + c1 / (c1 + c2) * difference, common - c2 / (c1 + c2) * difference


def probe(header, cells, folder, band, preset, corner, vdd, cpu, reference_at=None):
    """First fb edge and vctrl and C1 there, from a run that stops at that edge.

    Given reference_at, a reference edge placed after the fb edge ends the run instead, and its
    buffer's delay is returned too. Up to the first fb edge the probe is the same as the step run.
    """
    ref_first = PARKED if reference_at is None else reference_at
    stop_when = ("fb" if reference_at is None else "ref", 0.9 * vdd)
    text = core_deck(header, cells, band, preset[0], preset[1], ref_first, PROBE_LIMIT, corner,
                     "Biar loop probe", stop_when)
    _, seconds = spice.run(text, folder, "probe", paused=True)
    cpu["probe"] += seconds
    table = spice.read_table(folder / "core.txt")
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    if fb_edges.size == 0:
        raise spice.SimulationError(f"no fb edge within {PROBE_LIMIT * 1e9:.0f} ns of the start")
    state = tuple(float(np.interp(fb_edges[0], table["time"], table[name]))
                  for name in ("v(xcore.vctrl)", "v(xcore.xlf.mid)"))
    delay = None
    if reference_at is not None:
        ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
        if ref_edges.size != 1 or not fb_edges[0] < ref_edges[0]:
            raise spice.SimulationError("the probe's reference edge must come once, after the first fb edge")
        delay = float(ref_edges[0] - reference_at)
    return fb_edges[0], delay, state


def predict_edge(presets, edges, preset):
    """First fb edge for a vctrl preset, on the line through two probes' presets and edges."""
    (first, second), (early, late) = presets, edges
    if first == second:
        return late
    return late + (late - early) * (preset - second) / (second - first)


def step_run(header, cells, folder, band, held, corner, vdd, cpu, values, cycles=CYCLES,
             name="step", offset=0.0):
    """Reference cycles of the whole loop from lock, the reference STEP away from its lock offset."""
    target = (held["vctrl"], held["mid"])

    # probe the charge that the ring's start couples onto vctrl, and preset against it twice
    # The first fb edge comes earlier once the presets are lowered, so the second correction uses
    # the decay up to that earlier edge. The second probe also times the reference buffer.
    presets, edges = [target], []
    for attempt in range(2):
        reference_at = edges[0] + PROBE_REFERENCE if attempt else None
        first, found, state = probe(header, cells, folder, band, presets[-1], corner, vdd, cpu, reference_at)
        delay = found if attempt else None
        residual = (state[0] - target[0], state[1] - target[1])
        log(f"probe from {presets[-1][0]:.5f} V, {presets[-1][1]:.5f} V: first fb edge at {first * 1e9:.3f} ns, "
            f"{residual[0] * 1e3:+.2f} mV, {residual[1] * 1e3:+.2f} mV from the settled voltages")
        edges.append(first)
        presets.append(start_presets(target, state, first - decks.RELEASE, values, presets[-1]))
    preset = presets[-1]
    log(f"reference buffer {delay * 1e12:.1f} ps")

    # The run's own first fb edge is predicted from the probes' edges, and a run whose edge lands
    # more than PLACE_TOLERANCE away is repeated with the reference placed from that edge.
    first = predict_edge([level for level, _ in presets[:2]], edges, preset[0])
    for attempt in range(2):
        ref_first = first + STEP - offset - delay
        stop = ref_first + cycles * PERIOD + 2e-9
        text = core_deck(header, cells, band, preset[0], preset[1], ref_first, stop, corner, f"Biar loop {name}")
        log_text, seconds = spice.run(text, folder, name)
        cpu[name] += seconds
        table = spice.read_table(folder / "core.txt")
        fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
        if fb_edges.size == 0:
            raise spice.SimulationError("the run holds no fb edge")
        if abs(fb_edges[0] - first) <= PLACE_TOLERANCE:
            break
        log(f"the first fb edge came at {fb_edges[0] * 1e9:.3f} ns, {(fb_edges[0] - first) * 1e12:+.1f} ps "
            "from its prediction")
        first = fb_edges[0]
    else:
        raise spice.SimulationError("the first fb edge moved between two runs from the same presets")
    ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    ring_edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * vdd)
    fb_edges = fb_edges[fb_edges > ref_first - 0.5 * PERIOD]
    errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    counts = cycle_counts(fb_edges, ring_edges)
    residual = tuple(float(np.interp(fb_edges[0], table["time"], table[name])) - level
                     for name, level in zip(("v(xcore.vctrl)", "v(xcore.xlf.mid)"), target))
    log(f"first fb edge at {fb_edges[0] * 1e9:.3f} ns, {(fb_edges[0] - first) * 1e12:+.1f} ps from its "
        f"prediction, {residual[0] * 1e3:+.2f} mV, {residual[1] * 1e3:+.2f} mV from the settled voltages")
    power = measure.average_power(table["time"], -table["i(vdd)"], vdd, ref_edges[0], ref_edges[-1])
    return {"ref_edges": ref_edges, "errors": errors, "counts": counts, "power": power,
            "steps": spice.step_count(log_text), "stop": stop, "residual": residual}


# bench

def write_edges(path, settled, stepped, model_errors):
    lines = ["run,index,time_ns,error_ps,model_ps"]
    for index, (edge, error) in enumerate(zip(settled["ref_edges"], settled["errors"])):
        lines.append(f"settle,{index},{edge * 1e9:.4f},{error * 1e12:.3f},")
    for index, (edge, error) in enumerate(zip(stepped["ref_edges"], stepped["errors"])):
        model = "" if model_errors is None else f"{model_errors[index] * 1e12:.3f}"
        lines.append(f"step,{index},{edge * 1e9:.4f},{error * 1e12:.3f},{model}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    cpu = {"ring": 0.0, "pump": 0.0, "pulse": 0.0, "settle": 0.0, "acquire": 0.0, "probe": 0.0, "step": 0.0,
           "model": 0.0}
    started = time.time()
    log(f"{corner}, {temp} C, N = {NDIV}: two-run loop bench")

    # fit the ring and measure the pump
    log("ring runs")
    ring = fit_ring(header, cells, folder, cpu)
    log("pump currents")
    pump_up, pump_down = pump_current(header, cells, folder, ring["vlock"], cpu)

    # settle with the phase-domain ring
    log("settling run")
    settled = settle(header, cells, folder, ring, corner, vdd, cpu)

    # acquire from the band search's state
    log("acquisition run")
    acquired = acquire(header, cells, folder, ring, corner, vdd, cpu)

    # charge per pulse and detector timing, as the model takes them
    log("pulse and detector runs")
    pulse_up, pulse_down, pfd_delay, pfd_reset = pulse_charge(header, cells, folder, ring, settled, corner,
                                                              vdd, cpu)

    # step the whole transistor loop from lock
    log("transistor run")
    values = filter_values(corner, ring["cin"])
    stepped = step_run(header, cells, folder, ring["band"], settled, corner, vdd, cpu, values,
                       offset=settled["offset"])
    response = stepped["errors"] - settled["offset"]
    for index, (edge, error) in enumerate(zip(stepped["ref_edges"], stepped["errors"])):
        log(f"step ref edge {index:2d} at {edge * 1e9:8.2f} ns: fb - ref = {error * 1e12:8.1f} ps")
    log("ring cycles per fb period: " + " ".join(str(count) for count in stepped["counts"]))

    # keep the per-edge log and a summary for the plot
    write_edges(folder / "loop_edges.csv", settled, stepped, None)
    summary = {"corner": corner, "temp": temp, "ndiv": NDIV, "band": ring["band"],
               "vlock": ring["vlock"], "kv": ring["kv"], "settle_cycles": settled["cycles"],
               "settle_spread_ps": settled["spread"] * 1e12, "vctrl": settled["vctrl"]}
    (folder / "loop_run.json").write_text(json.dumps(summary, indent=1) + "\n")

    # check the counts and the sense of the correction
    wrong = [count for count in stepped["counts"] if count != NDIV]
    if wrong or len(stepped["counts"]) < CYCLES - 1:
        raise measure.MeasureError(f"fb periods must each hold {NDIV} ring cycles: {stepped['counts']}")
    check_step(response)

    # run the model on the same step
    log("model run")
    model_started = time.time()
    model_errors = model_bench.step_response(
        folder / "model", ndiv=NDIV, band=ring["band"], vlock=settled["vctrl"], kv=ring["kv"],
        pump_up=pump_up, pump_down=pump_down, first_error=response[0],
        cycles=len(stepped["errors"]), temp=temp, vdd=vdd, corner=corner,
        filter_values=values, pfd_delay=pfd_delay, pfd_reset=pfd_reset,
        pulse_gains=(pulse_up / pump_up, pulse_down / pump_down))
    cpu["model"] = time.time() - model_started
    write_edges(folder / "loop_edges.csv", settled, stepped, model_errors + settled["offset"])
    for index, (model, error) in enumerate(zip(model_errors, response)):
        log(f"cycle {index:2d} from lock: transistors {error * 1e12:8.1f} ps, model {model * 1e12:8.1f} ps")
    agreement = step_error(model_errors, response, response[0])

    # figures
    print(f"lock_error_ps = {settled['lock_error'] * 1e12:.2f}")
    print(f"power_mw = {stepped['power'] * 1e3:.3f}")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"acquire_error_ps = {acquired['lock_error'] * 1e12:.2f}")
    print(f"acquire_peak_ps = {acquired['peak'] * 1e12:.1f}")
    print(f"acquire_start_vctrl_v = {acquired['start']:.4f}")
    print(f"settle_cycles = {settled['cycles']}")
    print(f"settle_spread_ps = {settled['spread'] * 1e12:.3f}")
    print(f"lock_offset_ps = {settled['offset'] * 1e12:.2f}")
    print(f"start_vctrl_residual_mv = {stepped['residual'][0] * 1e3:.2f}")
    print(f"start_filter_residual_mv = {stepped['residual'][1] * 1e3:.2f}")
    print(f"step_first_ps = {response[0] * 1e12:.1f}")
    print(f"step_last_ps = {response[-1] * 1e12:.1f}")
    for index, count in enumerate(stepped["counts"]):
        print(f"fb_period_{index:02d}_ring_cycles = {count}")
    for index, (error, model) in enumerate(zip(response, model_errors)):
        print(f"step_{index:02d}_ps = {error * 1e12:.1f}")
        print(f"model_{index:02d}_ps = {model * 1e12:.1f}")
    print(f"lock_band = {ring['band']}")
    print(f"lock_vctrl_v = {settled['vctrl']:.4f}")
    print(f"kv_per_v = {ring['kv'] / TARGET:.3f}")
    print(f"ring_lag_ns = {ring['lag'] * 1e9:.2f}")
    print(f"pump_up_ua = {pump_up * 1e6:.2f}")
    print(f"pump_down_ua = {pump_down * 1e6:.2f}")
    print(f"pulse_up_ua = {pulse_up * 1e6:.2f}")
    print(f"pulse_down_ua = {pulse_down * 1e6:.2f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"pfd_reset_ps = {pfd_reset * 1e12:.1f}")
    print(f"steps_per_cycle = {stepped['steps'] / (stepped['stop'] * TARGET):.1f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    log(f"done in {time.time() - started:.0f} s")
