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
BANDS = range(16)

# Longest ring period of band 15 at each level (slow corner, 125 C, with a margin), and the
# ratio of the periods of adjacent bands. The windows are sized from these bounds.
SLOWEST = {0.30: 4.4e-9, 0.80: 2.75e-9}
BAND_RATIO = 0.965

# After a band switch the ring settles within about a period, so each window waits one bound
# and then measures over 2.2 more, which hold one whole period at least. The ring follows the
# single vctrl ramp with a lag of up to 2 ns, so the first window after it waits 12 ns to come
# within 0.01%. The first window waits until 5 ns after null_sample falls.
SETTLE_PERIODS = 1.0
MEASURE_PERIODS = 2.2
RAMP_SETTLE = 12e-9
FIRST_SETTLE = decks.RELEASE + decks.NULL_SAMPLE + 5e-9 - START


def schedule():
    """Every band at the low control end, slowest first, then every band at the high end.

    The control moves once in the whole transient, and the band switches settle within a
    period where a control step would take several.
    """
    low, high = LEVELS
    return [(band, low) for band in reversed(BANDS)] + [(band, high) for band in BANDS]


def period_bound(band, level):
    return SLOWEST[level] * BAND_RATIO ** (BANDS[-1] - band)


def windows_plan(settings):
    """Settling wait and hold of each setting."""
    plan = []
    for index, (band, level) in enumerate(settings):
        bound = period_bound(band, level)
        wait = SETTLE_PERIODS * bound
        if index == 0:
            wait = max(wait, FIRST_SETTLE)
        elif level != settings[index - 1][1]:
            wait = RAMP_SETTLE
        plan.append((wait, wait + MEASURE_PERIODS * bound))
    return plan


def window_frequency(edges, begin, end, wait):
    """Mean frequency of the whole periods that follow the wait; one period at least."""
    inside = edges[(edges > begin + wait) & (edges < end)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} edges after the settling wait, two needed")
    return measure.frequency(inside)


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C"

    # one transient from power-up, no initial condition
    settings = schedule()
    plan = windows_plan(settings)
    holds = [hold for _, hold in plan]
    text, windows = decks.ring_bench(header, cells, settings, START, holds, f"Biar ring tuning, {corner}")
    _, cpu = spice.run(text, folder, "tuning")
    table = spice.read_table(folder / "ring.txt")
    edges = measure.crossings(table["time"], table["v(ph0)"], 0.5 * vdd)
    if edges.size == 0:
        raise spice.SimulationError("the ring never started")
    found = {}
    for (band, level), (begin, end), (wait, _) in zip(settings, windows, plan):
        try:
            found[band, level] = window_frequency(edges, begin, end, wait)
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
