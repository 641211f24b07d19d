"""Detector charge bench"""

import math
import os
import time

import numpy as np

from biar import decks, loop_run, measure, spice
from biar.spice import log

PERIOD = loop_run.PERIOD
# fb - ref of each case at each ring frequency; leads longer and shorter than fb's pulse at both
# A lag ends at fb's rising edge whatever fb's width, so the long lags run at 400 MHz alone.
OFFSETS = {400e6: (-19e-9, -5e-9, -2e-9, -1e-9, -0.5e-9, 0.5e-9, 5e-9, 19e-9),
           600e6: (-19e-9, -5e-9, -2e-9, -1e-9, 1e-9)}
CYCLES = 3
FIRST_REF = 25e-9
LEVEL = 0.55
COLUMNS = ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vsense)")

# The loop bench's ring fit measures 185 fF on the ring's vctrl input at every corner (Loop bring-up,
# Settling run), so that value stands in for the ring here.
RING_VCTRL_LOAD = 185e-15


# measurements

def charge_at(time_axis, current, moments):
    """Integral of current from the trace's start to each moment, the trace taken as piecewise linear."""
    time_axis, current = measure._check_trace(time_axis, current)
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if not np.all(np.isfinite(moments)):
        raise measure.MeasureError("a moment is not finite")
    if np.any(moments < time_axis[0]) or np.any(moments > time_axis[-1]):
        raise measure.MeasureError("a moment lies outside the trace")
    steps = np.diff(time_axis) * 0.5 * (current[1:] + current[:-1])
    total = np.concatenate([[0.0], np.cumsum(steps)])

    # add the part of the segment up to each moment
    index = np.clip(np.searchsorted(time_axis, moments, side="right") - 1, 0, time_axis.size - 2)
    start = time_axis[index]
    there = np.interp(moments, time_axis, current)
    return total[index] + (moments - start) * 0.5 * (current[index] + there)


def period_charges(time_axis, current, starts, period=PERIOD):
    """Charge of current over each whole period from the given starts."""
    if not (period > 0 and math.isfinite(period)):
        raise measure.MeasureError("the period must be positive and finite")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.size == 0:
        raise measure.MeasureError("no period to integrate")
    return charge_at(time_axis, current, starts + period) - charge_at(time_axis, current, starts)


def wrong_sign(cases):
    """Number of (fb - ref, charges) cases with a period whose charge does not have the sign of fb - ref.

    Every period is judged, because the pump's replica loop rings for several reference cycles after a
    long pulse, so the charge never settles to one figure. Zero counts as wrong.
    """
    count = 0
    for offset, charges in cases:
        charges = np.atleast_1d(np.asarray(charges, dtype=float))
        if charges.ndim != 1 or charges.size == 0:
            raise measure.MeasureError("a case has no period to judge")
        if not (math.isfinite(offset) and np.all(np.isfinite(charges))):
            raise measure.MeasureError("an offset or a charge is not finite")
        if offset == 0:
            raise measure.MeasureError("an aligned case has no sign to judge")
        if not np.all(charges * offset > 0):
            count += 1
    return count


def pulse_width(time_axis, value, level, after):
    """Width at level of the first pulse that rises after a moment."""
    rising = measure.crossings(time_axis, value, level)
    falling = measure.crossings(time_axis, value, level, rising=False)
    rising = rising[rising > after]
    if rising.size == 0:
        raise measure.MeasureError(f"no pulse rises after {after * 1e9:.2f} ns")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise measure.MeasureError(f"the pulse from {rising[0] * 1e9:.2f} ns never falls")
    return float(falling[0] - rising[0])


def check_table(table):
    """The run's columns, with the repeated points that ngspice writes at a breakpoint dropped."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise measure.MeasureError("the table lacks " + ", ".join(missing))
    axis = np.asarray(table["time"], dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise measure.MeasureError("the table holds fewer than two points")
    if any(np.shape(table[name]) != axis.shape for name in COLUMNS):
        raise measure.MeasureError("the table's columns differ in length")
    keep = np.concatenate([[True], np.diff(axis) != 0])
    return {name: np.asarray(table[name], dtype=float)[keep] for name in COLUMNS}


def case_name(frequency, offset):
    """Figure name of a case, as q_600_lead_10ns_fc or q_400_lag_0p5ns_fc."""
    if offset == 0:
        raise measure.MeasureError("an aligned case has no lead or lag")
    side = "lead" if offset < 0 else "lag"
    size = f"{abs(offset) * 1e9:g}".replace(".", "p")
    return f"q_{frequency / 1e6:.0f}_{side}_{size}ns_fc"


# deck

def case_deck(header, cells, frequency, offset, corner):
    """Detector, pump and filter as at the top level, ref and the divider's fb pulse repeating at 25 MHz."""
    cells_text = cells.read_text()
    controls = {"vforce": 0, **decks.bits("icp", 1, 2), "az": 0, "latch": 0}
    width = 1 / frequency
    stop = FIRST_REF + (CYCLES - 0.5) * PERIOD + 1e-9

    # The maximum step stays at 10 ps, as in the loop bench's pulse run, because 20 ps stopped on a
    # time step too small at the fast corner.
    return f"""* Biar detector charge, {corner}, fb {offset * 1e9:+g} ns, {frequency / 1e6:.0f} MHz pulse
{decks.includes(header, cells)}
.include {loop_run.PHASE_MODEL}
{decks.supplies()}
{decks.static_controls(controls)}
{decks.power_up("pd", decks.RELEASE)}
{loop_run.reference(FIRST_REF)}
vfbsrc fbsrc 0 pulse(0 {{vdd}} {FIRST_REF + offset:.6g} 50p 50p {width - 50e-12:.6g} {PERIOD:.6g})
rfbsrc fbsrc fbin 50
xfbbuf fb fbin vddl 0 sg13g2_buf_2
{loop_run.loop_blocks(cells_text, pump_out="pump")}
vsense pump vctrl 0
xringbias vdd 0 ibias_ring ring_bias_load
cring vctrl 0 {RING_VCTRL_LOAD:.4g}
{loop_run.wire_loads(loop_run.TOP.read_text(), loop_run.WIRE_NETS)}
{loop_run.ic_line({"vctrl": LEVEL, "xlf.mid": LEVEL})}
.options {decks.OPTIONS}
.tran 10p {stop:.6g} 0 10p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata case.txt {" ".join(COLUMNS[1:])}
.endc
.end
"""


def run_case(header, cells, folder, frequency, offset, corner, vdd):
    """Charge of each reference period, the measured fb - ref in the last one, the table and the CPU."""
    name = case_name(frequency, offset)[2:-3] if offset else f"{frequency / 1e6:.0f}_aligned"
    case_folder = folder / name
    _, seconds = spice.run(case_deck(header, cells, frequency, offset, corner), case_folder, name)
    table = check_table(spice.read_table(case_folder / "case.txt"))

    # integrate each period between the midpoints of ref edges
    starts = period_starts()
    charges = period_charges(table["time"], table["i(vsense)"], starts)
    log(f"{name}: " + ", ".join(f"{charge * 1e15:+.2f}" for charge in charges) + f" fC, {seconds:.1f} s")

    # time fb against ref at the detector's inputs in the last period
    ref_edges = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    ref_last = ref_edges[ref_edges > starts[-1]]
    if ref_last.size != 1:
        raise measure.MeasureError(f"{name}: {ref_last.size} ref edges in the last period")
    measured = float(measure.phase_errors(ref_last, fb_edges, PERIOD)[0])
    return charges, measured, table, seconds


def period_starts():
    return FIRST_REF + (np.arange(CYCLES) - 0.5) * PERIOD


# bench

def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = time.time()
    cpu = 0.0
    log(f"{corner}, {temp} C, {vdd} V: detector charge bench, {CYCLES} reference cycles a case")

    # charge per cycle with fb leading and lagging, the first period left out as the start
    results = {}
    for frequency, offsets in OFFSETS.items():
        for offset in offsets:
            name = case_name(frequency, offset)
            charges, measured, _, seconds = run_case(header, cells, folder, frequency, offset, corner, vdd)
            cpu += seconds
            if measured * offset <= 0:
                raise measure.MeasureError(f"fb set {offset * 1e9:+g} ns from ref arrived "
                                           f"{measured * 1e9:+.3f} ns from it")
            results[name] = (measured, charges[1:])

    # reset width with ref and fb aligned
    charges, _, table, seconds = run_case(header, cells, folder, max(OFFSETS), 0.0, corner, vdd)
    cpu += seconds
    last = period_starts()[-1]
    widths = [pulse_width(table["time"], table[name], 0.5 * vdd, last) for name in ("v(up)", "v(dn)")]
    reset = min(widths)
    log(f"aligned: up {widths[0] * 1e12:.1f} ps, dn {widths[1] * 1e12:.1f} ps, "
        f"{charges[-1] * 1e15:+.2f} fC in the last period")
    log(f"{cpu:.0f} s of CPU in {time.time() - started:.0f} s")

    # figures, each case's charge as its mean over the judged periods
    print(f"wrong_sign = {wrong_sign(results.values())}")
    for name, (measured, charges) in results.items():
        print(f"{name} = {np.mean(charges) * 1e15:.2f}")
    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"cpu_total_s = {cpu:.1f}")
