"""Reference spur bench"""

import math
import os
import time
from pathlib import Path

import numpy as np

from biar import loop_run, measure, spice
from biar.spice import log

REFERENCE = loop_run.REFERENCE
PERIOD = loop_run.PERIOD
HARMONICS = 2
TREND_ORDER = 2
GRID_PER_CYCLE = 4000
WINDOW_CYCLES = 8
PIECE_CYCLES = 4
FIRST_CYCLES = 12
LONGEST_CYCLES = 40
AGREEMENT = 0.05
RIPPLE_FLOOR = 10e-6
TRIMS = range(4)


# measurements

def tone_fit(time_axis, value, frequency, start, cycles, harmonics=HARMONICS, order=TREND_ORDER):
    """Peak amplitude of each harmonic of frequency over whole cycles from start, with a trend.

    The trace is sampled on a uniform grid over the window, and a polynomial of the given order is
    fitted together with the harmonics, so that a slow drift left in the window does not leak into
    the tones. Returns the amplitudes, the mean over the window and the trend's slope per second.
    """
    time_axis, value = measure._check_trace(time_axis, value)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise measure.MeasureError("the tone frequency must be positive")
    if int(cycles) != cycles or cycles < 2:
        raise measure.MeasureError("the window needs two whole cycles or more")
    span = cycles / frequency
    if start < time_axis[0] or start + span > time_axis[-1]:
        raise measure.MeasureError(f"the window of {cycles} cycles from {start:.4g} s leaves the trace")

    # sample the window uniformly
    count = int(cycles) * GRID_PER_CYCLE
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time_axis, value)

    # fit trend and harmonics together
    phase = 2 * np.pi * frequency * (grid - start)
    centred = (grid - start) / span - 0.5
    columns = [centred ** power for power in range(order + 1)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    tones = solution[order + 1:]
    amplitudes = [float(np.hypot(tones[2 * index], tones[2 * index + 1])) for index in range(harmonics)]
    slope = float(solution[1] / span) if order >= 1 else 0.0
    return amplitudes, float(solution[0]), slope


def spur_dbc(kv, amplitude, offset):
    """Sideband of narrow-band FM, 20 log10(Kv V / (2 f_m)), for a peak amplitude V at offset f_m."""
    for name, number in (("gain", kv), ("amplitude", amplitude), ("offset", offset)):
        if not (number > 0 and math.isfinite(number)):
            raise measure.MeasureError(f"the spur needs a positive, finite {name}, not {number}")
    return 20 * math.log10(kv * amplitude / (2 * offset))


def mismatch_pct(up, down):
    """Up minus down in percent of their mean, signed."""
    for name, current in (("up", up), ("down", down)):
        if not (current > 0 and math.isfinite(current)):
            raise measure.MeasureError(f"the {name} current must be positive and finite, not {current}")
    return 200 * (up - down) / (up + down)


def worst(values):
    """Key and value of the largest magnitude, sign kept."""
    if not values:
        raise measure.MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values.values()):
        raise measure.MeasureError("a value is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def tail_ripple(slope, values, frequency=REFERENCE):
    """Peak at frequency of the sawtooth that the slow tail's net charge leaves on vctrl.

    While the filter still drifts at slope, each reference edge leaves a net charge (C1 + C2) slope / f
    on it. A train of charges Q a period T has a component 2 Q / T at f, which the filter's impedance
    turns into a voltage.
    """
    resistance, c1, c2 = values
    if not (math.isfinite(slope) and all(value > 0 for value in values) and frequency > 0):
        raise measure.MeasureError("the tail needs a finite slope and positive R, C1, C2 and frequency")
    omega = 2 * math.pi * frequency
    impedance = 1 / (1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)))
    return 2 * (c1 + c2) * abs(slope) * abs(impedance)


def halves_agree(first, second, share=AGREEMENT, floor=RIPPLE_FLOOR):
    """Two halves' amplitudes agree within share of the larger, or both lie under floor."""
    if not (math.isfinite(first) and math.isfinite(second)) or first < 0 or second < 0:
        raise measure.MeasureError("amplitudes must be finite and not negative")
    return abs(first - second) <= share * max(first, second) or max(first, second) < floor


# ripple run

def ripple_pieces(first_ref):
    """Times at which the ripple run writes its table, half a cycle past every fourth ref edge."""
    begin = first_ref + (FIRST_CYCLES + 0.5) * PERIOD
    count = (LONGEST_CYCLES - FIRST_CYCLES) // PIECE_CYCLES + 1
    return [begin + index * PIECE_CYCLES * PERIOD for index in range(count)]


def window_tones(table, end):
    """Tones of vctrl over the last WINDOW_CYCLES cycles before end, and over each half."""
    start = end - WINDOW_CYCLES * PERIOD
    whole = tone_fit(table["time"], table["v(vctrl)"], REFERENCE, start, WINDOW_CYCLES)
    half = WINDOW_CYCLES // 2
    early = tone_fit(table["time"], table["v(vctrl)"], REFERENCE, start, half, order=1)
    late = tone_fit(table["time"], table["v(vctrl)"], REFERENCE, start + half * PERIOD, half, order=1)
    return whole, early[0][0], late[0][0]


def ripple(header, cells, folder, ring, corner, cpu):
    """vctrl in lock around the phase-domain ring, run until the 25 MHz ripple repeats."""
    folder = Path(folder)
    for old in folder.glob("ripple_*.txt"):
        old.unlink()

    # the first fb edge comes a quarter period in, so ref is placed there
    first_ref = 0.25 * PERIOD
    moments = ripple_pieces(first_ref)
    found = {"next": 0, "result": None}

    def repeated():
        while found["result"] is None:
            path = folder / f"ripple_{found['next']:03d}.txt"
            if not path.is_file():
                return False
            found["next"] += 1
            table = spice.read_table(path)
            end = moments[found["next"] - 1] - 0.5 * PERIOD
            (amplitudes, mean, slope), early, late = window_tones(table, end)
            cycles = round((end - first_ref) / PERIOD)
            log(f"ripple after {cycles} cycles: {amplitudes[0] * 1e3:.4f} mV at 25 MHz "
                f"(halves {early * 1e3:.4f} and {late * 1e3:.4f} mV), {amplitudes[1] * 1e3:.4f} mV at 50 MHz, "
                f"vctrl {mean:.5f} V, drift {slope * 1e-3:+.3f} mV/us")
            if halves_agree(early, late):
                found["result"] = {"amplitudes": amplitudes, "vctrl": mean, "slope": slope,
                                   "cycles": cycles, "halves": (early, late), "table": table, "end": end}
        return True

    text = loop_run.locked_deck(header, cells, ring, corner, "Biar pump ripple in lock", first_ref, moments,
                                moments[-1] + 1e-9, "ripple", "v(ref) v(fb) v(vctrl) v(xlf.mid) v(vbuf)")
    _, seconds, _ = spice.run_until(text, folder, "ripple", repeated)
    cpu["ripple"] += seconds
    if not repeated():
        raise spice.SimulationError(f"the 25 MHz ripple did not repeat within {AGREEMENT:.0%} "
                                    f"in {LONGEST_CYCLES} reference cycles")
    return found["result"]


def lock_offset(table, vdd, end):
    """Mean of fb minus ref over the last window's ref edges."""
    ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    ref_edges = ref_edges[(ref_edges > end - WINDOW_CYCLES * PERIOD) & (ref_edges < end)]
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    return float(np.mean(measure.phase_errors(ref_edges, fb_edges, PERIOD)))


# bench

def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    cpu = {"ring": 0.0, "pump": 0.0, "ripple": 0.0}
    started = time.time()
    log(f"{corner}, {temp} C, {vdd} V, N = {loop_run.NDIV}: reference spur bench")

    # fit the ring as the loop bench does
    log("ring runs")
    ring = loop_run.fit_ring(header, cells, folder, cpu)

    # ripple in lock
    log("ripple run")
    locked = ripple(header, cells, folder, ring, corner, cpu)
    first, second = locked["amplitudes"]
    offset = lock_offset(locked["table"], vdd, locked["end"])

    # estimate what the tail adds at 25 MHz, from the drift of C1
    table, end = locked["table"], locked["end"]
    _, _, drift = tone_fit(table["time"], table["v(xlf.mid)"], REFERENCE, end - WINDOW_CYCLES * PERIOD,
                           WINDOW_CYCLES, harmonics=0, order=1)
    values = loop_run.filter_values(corner, ring["cin"])
    tail = tail_ripple(drift, values)

    # pump currents at the lock point, every trim
    log("pump currents")
    mismatches, currents = {}, {}
    for trim in TRIMS:
        currents[trim] = loop_run.pump_current(header, cells, folder, locked["vctrl"], cpu, trim)
        mismatches[trim] = mismatch_pct(*currents[trim])
    worst_trim, worst_mismatch = worst(mismatches)
    up, down = currents[1]

    # figures
    print(f"ref_spur_dbc = {spur_dbc(ring['kv'], first, REFERENCE):.2f}")
    print(f"ref_spur_50_dbc = {spur_dbc(ring['kv'], second, 2 * REFERENCE):.2f}")
    print(f"ripple_mv = {first * 1e3:.5f}")
    print(f"ripple_50_mv = {second * 1e3:.5f}")
    print(f"ripple_early_mv = {locked['halves'][0] * 1e3:.5f}")
    print(f"ripple_late_mv = {locked['halves'][1] * 1e3:.5f}")
    print(f"vctrl_v = {locked['vctrl']:.5f}")
    print(f"vctrl_drift_mv_per_us = {locked['slope'] * 1e-3:.4f}")
    print(f"filter_drift_mv_per_us = {drift * 1e-3:.4f}")
    print(f"tail_ripple_mv = {tail * 1e3:.5f}")
    print(f"lock_offset_ps = {offset * 1e12:.2f}")
    print(f"ripple_cycles = {locked['cycles']}")
    print(f"lock_band = {ring['band']}")
    print(f"fit_vctrl_v = {ring['vlock']:.5f}")
    print(f"kv_mhz_per_v = {ring['kv'] / 1e6:.2f}")
    print(f"pump_up_ua = {up * 1e6:.3f}")
    print(f"pump_down_ua = {down * 1e6:.3f}")
    print(f"mismatch_pct = {mismatches[1]:.3f}")
    for trim in TRIMS:
        print(f"mismatch_trim{trim}_pct = {mismatches[trim]:.3f}")
    print(f"mismatch_worst_pct = {worst_mismatch:.3f}")
    print(f"mismatch_worst_trim = {worst_trim}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    log(f"done in {time.time() - started:.0f} s")
