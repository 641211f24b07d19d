#!/usr/bin/env python3
# Closed loop on transistors
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from biar import decks, measure, netlist, spice  # noqa: E402
from biar.spice import log  # noqa: E402

TARGET = 600e6
REFERENCE = 25e6
NDIV = 24
DISPLACEMENT = 1e-9
SETTLED = 100e-12
TOP = ROOT / "spice/biar_core.spice"
MODELS = ROOT / "benches/loop_models.spice"
MODEL_PRESET = (7, 0.55)
LOAD_CELLS = {"sg13g2_buf_8": 8, "sg13g2_buf_2": 1, "sg13g2_buf_1": 1}


def ring_frequencies(header, cells, folder, band, levels, name):
    """Frequency of ph0 at each vctrl level, from one transient."""
    text, windows = decks.ring_bench(header, cells, [(band, level) for level in levels],
                                     decks.RELEASE + 20e-9, 14e-9,
                                     f"Biar ring preset, band {band}")
    spice.run(text, folder, name)
    table = spice.read_table(folder / "ring.txt")
    edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * float(os.environ["SIGNOFF_VDD"]))
    found = []
    for begin, end in windows:
        window = edges[(edges > end - 0.7 * (end - begin)) & (edges < end)]
        found.append(measure.frequency(window))
    return found


def find_preset(header, cells, folder, guess):
    """A band whose control window holds the target, found from a first guess, and vctrl for it."""
    levels = [0.30, 0.55, 0.80]
    band, tried = guess, {}
    for attempt in range(5):
        freqs = ring_frequencies(header, cells, folder, band, levels, f"preset{attempt}")
        tried[band] = freqs
        log(f"band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in freqs) + " MHz")
        if freqs[0] <= TARGET <= freqs[2]:
            break
        move = round(np.log(freqs[1] / TARGET) / np.log(1.06))
        move = int(np.clip(move if move else (1 if freqs[0] > TARGET else -1), -6, 6))
        band = int(np.clip(band + move, 0, 15))
        if band in tried:
            raise spice.SimulationError(f"no band holds {TARGET / 1e6:.0f} MHz in its window")
    else:
        raise spice.SimulationError("band search did not converge")
    logf = np.log(freqs)
    fit = np.polyfit(levels, logf, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, np.log(TARGET)]))
             if abs(r.imag) < 1e-9 and 0.25 <= r.real <= 0.85]
    if not roots:
        raise spice.SimulationError("no control voltage gives the target")
    vctrl = min(roots, key=lambda r: abs(r - 0.55))
    freq = ring_frequencies(header, cells, folder, band, [vctrl], "preset_check")[0]
    gain = np.polyval(np.polyder(fit), vctrl) * TARGET
    vctrl = float(vctrl + (TARGET - freq) / gain)
    log(f"preset: band {band}, vctrl {vctrl:.4f} V ({freq / 1e6:.2f} MHz before the last correction)")
    return band, vctrl, gain / TARGET


def edges_of(table, name, vdd):
    return measure.crossings(table["time"], table[name], 0.5 * vdd)


def swap_models(cells, folder, names):
    """A copy of the cell netlist with the named blocks behavioural."""
    models = netlist.split_blocks(MODELS.read_text())
    unknown = [name for name in names if name not in models]
    if unknown:
        raise netlist.NetlistError("no behavioural model for " + ", ".join(unknown))
    if "divider" in names:
        names = sorted(set(names) | {"divider_buffer"})
    text = netlist.swap(cells.read_text(), {name: models[name] for name in names})
    path = folder / "cells_swapped.spice"
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser(description="Closed loop on transistors")
    parser.add_argument("--stop", type=float, default=1.6e-6, help="closed-loop run time, s")
    parser.add_argument("--band", type=int, default=7, help="first band tried")
    parser.add_argument("--behavioural", default="",
                        help="development only: comma list of blocks run as behavioural models")
    args = parser.parse_args()

    header, cells, folder = spice.signoff_inputs()
    swapped = [name for name in args.behavioural.split(",") if name]
    if swapped:
        cells = swap_models(cells, folder, swapped)
        log("behavioural blocks: " + ", ".join(swapped) + "; the figures are no transistor figures")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cell_text = cells.read_text() + TOP.read_text()
    counts = netlist.count(cell_text, "biar_core", spice.stdcell_netlist().read_text())
    log(f"{corner}: biar_core holds {counts['mos']} transistors, {counts['res']} resistors, "
        f"{counts['cap']} capacitors")

    # preset band and control
    extra_ic = {}
    if "ring" in swapped:
        (band, vctrl), gain = MODEL_PRESET, 0.7
        extra_ic = {"xcore.xring.phase": 0.0}
    else:
        band, vctrl, gain = find_preset(header, cells, folder, args.band)
    max_step = 1 / (50 * TARGET)

    # first feedback edge and reference buffer delay
    probe_ref = 100e-9
    text = decks.loop_bench(header, cells, TOP, band, 0, NDIV, vctrl, probe_ref, probe_ref + 5e-9,
                            f"Biar loop start, {corner}", max_step, extra_ic=extra_ic)
    spice.run(text, folder, "loop_start")
    table = spice.read_table(folder / "loop.txt")
    fb_edges = edges_of(table, "v(fb)", vdd)
    ref_edges = edges_of(table, "v(ref)", vdd)
    if fb_edges.size == 0 or fb_edges[0] > probe_ref or ref_edges.size != 1:
        raise spice.SimulationError("no feedback edge before the probe reference edge")
    buffer_delay = ref_edges[0] - probe_ref
    ref_first = fb_edges[0] + DISPLACEMENT - buffer_delay
    log(f"first fb edge at {fb_edges[0] * 1e9:.3f} ns, reference buffer delay {buffer_delay * 1e12:.1f} ps")

    # closed loop
    text = decks.loop_bench(header, cells, TOP, band, 0, NDIV, vctrl, ref_first, args.stop,
                            f"Biar closed loop, {corner}", max_step, extra_ic=extra_ic)
    log_text, cpu = spice.run(text, folder, "loop")
    table = spice.read_table(folder / "loop.txt")
    steps = spice.step_count(log_text)
    ref_edges = edges_of(table, "v(ref)", vdd)
    fb_edges = edges_of(table, "v(fb)", vdd)
    period = 1 / REFERENCE
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    first_error = errors[0]
    lock = measure.lock_error(ref_edges, fb_edges, period, cycles=10)
    settle = measure.settling_time(ref_edges, errors, SETTLED) - ref_edges[0]
    window = (ref_edges[-11], ref_edges[-1])
    power = measure.average_power(table["time"], -table["i(vdd)"], vdd, *window)
    ph0 = edges_of(table, "v(ph0)", vdd)
    fvco = measure.frequency(ph0[(ph0 > window[0]) & (ph0 < window[1])])
    stdcells = spice.stdcell_netlist().read_text()
    devices = counts["instances"] + sum(netlist.count(stdcells, name)["instances"] * copies
                                        for name, copies in LOAD_CELLS.items())
    for index, (edge, error) in enumerate(zip(ref_edges, errors)):
        log(f"ref edge {index:3d} at {edge * 1e9:8.2f} ns: fb - ref = {error * 1e12:8.1f} ps")

    # a run with behavioural blocks prints its lock and power under other names
    prefix = "swap_" if swapped else ""
    print(f"{prefix}lock_error_ps = {lock * 1e12:.2f}")
    print(f"{prefix}power_mw = {power * 1e3:.3f}")
    print(f"initial_error_ps = {first_error * 1e12:.1f}")
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"fvco_mhz = {fvco / 1e6:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"kv_per_v = {gain:.3f}")
    print(f"transistors = {counts['mos']}")
    print(f"devices = {devices}")
    print(f"steps_per_cycle = {steps / (args.stop * TARGET):.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_us_per_device_step = {cpu / (devices * steps) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
