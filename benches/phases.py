#!/usr/bin/env python3
# Phase spacing and duty after the buffers
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from biar import decks, measure, phases, spice  # noqa: E402
from biar.spice import log  # noqa: E402

TARGETS = (600e6, 400e6)
TOLERANCE = 0.03
START = decks.RELEASE + 20e-9
SEARCH = [(0, 0.30), (0, 0.55), (0, 0.80), (15, 0.55)]
SEARCH_HOLDS = [7e-9, 7e-9, 7e-9, 10e-9]
HOLDS = (12e-9, 14e-9)
MEASURE = (8e-9, 10e-9)
LEVEL_RANGE = (0.30, 0.80)
PROBES = " ".join(f"v(ph{index})" for index in range(phases.PHASES))
RING_PROBES = "wrdata ring.txt v(ph0) v(vctrl) i(vdd)"


def with_probes(text):
    """The ring deck, writing every phase output in place of ph0 alone."""
    if RING_PROBES not in text:
        raise spice.SimulationError("the ring deck no longer writes its probes as expected")
    return text.replace(RING_PROBES, f"wrdata ring.txt {PROBES}")


def window_frequency(table, vdd, begin, end, share=0.7):
    edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * vdd)
    inside = edges[(edges > end - share * (end - begin)) & (edges < end)]
    return measure.frequency(inside)


def settings(header, cells, folder, vdd, corner):
    """(target, band, vctrl) for each target that the ring reaches, from one short search transient.

    The period is taken as P0(vctrl) (1 + kappa band), which holds for the binary
    band bank. P0 is a quadratic in vctrl through band 0's three levels, and kappa
    comes from band 15 at mid level.
    """
    text, windows = decks.ring_bench(header, cells, SEARCH, START, SEARCH_HOLDS,
                                     f"Biar phases search, {corner}")
    spice.run(with_probes(text), folder, "search")
    table = spice.read_table(folder / "ring.txt")
    found = [window_frequency(table, vdd, *window) for window in windows]
    for (band, level), freq in zip(SEARCH, found):
        log(f"search: band {band:2d} at {level:.2f} V gives {freq / 1e6:7.1f} MHz")
    levels = [level for band, level in SEARCH if band == 0]
    base = np.polyfit(levels, np.log([1 / freq for (band, _), freq in zip(SEARCH, found) if band == 0]), 2)
    kappa = (found[1] / found[3] - 1) / 15
    grid = np.linspace(*LEVEL_RANGE, 501)
    chosen = []
    for target in TARGETS:
        best = None
        for band in range(16):
            period = np.exp(np.polyval(base, grid)) * (1 + kappa * band)
            index = int(np.argmin(np.abs(np.log(period * target))))
            if abs(np.log(period[index] * target)) > 0.005:
                continue
            level = float(grid[index])
            if best is None or abs(level - 0.55) < abs(best[1] - 0.55):
                best = (band, level)
        if best is None:
            log(f"search: no band reaches {target / 1e6:.0f} MHz inside the control window")
            continue
        log(f"search: {target / 1e6:.0f} MHz in band {best[0]} at {best[1]:.3f} V")
        chosen.append((target, *best))
    return chosen


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = (f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C, "
              f"seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    log(f"phases bench, {corner}")

    # find band and vctrl for each target
    chosen = settings(header, cells, folder, vdd, corner)
    if not chosen:
        raise spice.SimulationError("the ring reaches neither target")
    targets = [target for target, _, _ in chosen]
    schedule = [(band, level) for _, band, level in chosen]
    holds = [HOLDS[TARGETS.index(target)] for target in targets]
    lengths = [MEASURE[TARGETS.index(target)] for target in targets]

    # hold the targets in turn in one transient
    text, windows = decks.ring_bench(header, cells, schedule, START, holds, f"Biar phases, {corner}")
    _, cpu = spice.run(with_probes(text), folder, "phases")
    table = spice.read_table(folder / "ring.txt")
    time = table["time"]

    # measure the end of each window
    worst = {"spacing_err_deg": 0.0, "slot_err_deg": 0.0, "adjacent_err_deg": 0.0,
             "duty_min_pct": 100.0, "duty_max_pct": 0.0}
    for target, (begin, end), length in zip(targets, windows, lengths):
        first = end - length
        edges = [measure.crossings(time, table[f"v(ph{index})"], 0.5 * vdd) for index in range(phases.PHASES)]
        edges = [item[(item >= first) & (item <= end)] for item in edges]
        freq = measure.frequency(edges[0])
        if abs(freq / target - 1) > TOLERANCE:
            raise measure.MeasureError(f"ran at {freq / 1e6:.1f} MHz in place of {target / 1e6:.0f} MHz")
        spacing = phases.spacing_summary(edges)
        duties = [phases.duty_cycle(time, table[f"v(ph{index})"], 0.5 * vdd, first, end)
                  for index in range(phases.PHASES)]
        name = f"{target / 1e6:.0f}"
        log(f"{name} MHz: ran at {freq / 1e6:.2f} MHz, duty " + " ".join(f"{duty:.2f}" for duty in duties))
        log(f"{name} MHz: slot {spacing['slot_err_deg']:.2f} deg, adjacent {spacing['adjacent_err_deg']:.2f} deg")
        print(f"freq_{name}_mhz = {freq / 1e6:.2f}")
        print(f"spacing_err_{name}_deg = {spacing['spacing_err_deg']:.3f}")
        print(f"duty_min_{name}_pct = {min(duties):.3f}")
        print(f"duty_max_{name}_pct = {max(duties):.3f}")
        for key, value in spacing.items():
            worst[key] = max(worst[key], value)
        worst["duty_min_pct"] = min(worst["duty_min_pct"], min(duties))
        worst["duty_max_pct"] = max(worst["duty_max_pct"], max(duties))

    # report the worst of both targets
    print(f"cpu_s = {cpu:.0f}")
    if len(targets) < len(TARGETS):
        raise spice.SimulationError("a target is out of the ring's reach, so no worst figure is given")
    for key, value in worst.items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
