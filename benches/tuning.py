#!/usr/bin/env python3
# Ring tuning over every band
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from biar import decks, measure, oscillator, spice  # noqa: E402
from biar.spice import log  # noqa: E402

LEVELS = (0.30, 0.80)
START = decks.RELEASE + 20e-9
HOLD = 11e-9
SLOW_HOLD = 18e-9
BANDS = range(16)


def schedule():
    """Every band at both ends of the window, slowest band first, snaking the control."""
    order = []
    for step, band in enumerate(reversed(BANDS)):
        levels = LEVELS if step % 2 == 0 else LEVELS[::-1]
        order += [(band, level) for level in levels]
    return order


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C"

    # one transient from power-up, no initial condition
    # the slower half of the bank gets longer windows, to hold two periods at 150 MHz
    settings = schedule()
    holds = [SLOW_HOLD if band >= 8 else HOLD for band, _ in settings]
    text, windows = decks.ring_bench(header, cells, settings, START, holds, f"Biar ring tuning, {corner}")
    _, cpu = spice.run(text, folder, "tuning")
    table = spice.read_table(folder / "ring.txt")
    edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * vdd)
    if edges.size == 0:
        raise spice.SimulationError("the ring never started")
    found = {}
    for (band, level), (begin, end) in zip(settings, windows):
        inside = edges[(edges > end - 0.7 * (end - begin)) & (edges < end)]
        try:
            found[band, level] = measure.frequency(inside)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band} at {level} V: {error}") from error
    rows = [tuple(found[band, level] for level in LEVELS) for band in BANDS]
    for band, freqs in zip(BANDS, rows):
        log(f"band {band:2d}: " + "  ".join(f"{f / 1e6:7.1f}" for f in freqs) + " MHz")

    with open(folder / "tuning.csv", "w") as handle:
        handle.write("band," + ",".join(f"f_{level:.2f}_hz" for level in LEVELS) + "\n")
        for band, freqs in zip(BANDS, rows):
            handle.write(f"{band}," + ",".join(f"{f:.6e}" for f in freqs) + "\n")

    # print the ends, then each band's span, step and gain
    f_low, f_high = oscillator.tuning_ends(rows)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_min_pct = {measure.overlap_min(rows, 400e6, 600e6):.2f}")
    spans = oscillator.band_spans(rows)
    for band, span in zip(BANDS, spans):
        print(f"span_band{band:02d}_pct = {span:.2f}")
    print(f"span_min_pct = {min(spans):.2f}")
    steps = oscillator.band_steps(rows)
    for band, step in zip(BANDS, steps):
        print(f"step_band{band:02d}_pct = {step:.2f}")
    print(f"band_step_max_pct = {max(steps):.2f}")
    print(f"band_step_min_pct = {min(steps):.2f}")
    gains = oscillator.band_gains(rows, *LEVELS)
    print(f"gain_min_per_v = {min(gains):.3f}")
    print(f"gain_max_per_v = {max(gains):.3f}")
    print(f"start_ns = {(edges[0] - decks.RELEASE) * 1e9:.2f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
