#!/usr/bin/env python3
# Ring alone at the top of its range
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from biar import decks, loop_run, measure, netlist, oscillator, spice  # noqa: E402
from biar.spice import log  # noqa: E402

TOP = ROOT / "spice/biar_core.spice"
BLOCKS = [ROOT / f"spice/{name}.spice" for name in ("bias", "phbuf", "divider", "lf")]
NODES = ("r0p", "r0n", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n")

BAND = 0
VCTRL = 0.80

# The loop filter holds vctrl against the ring's switching as in the loop. The source's 1 kohm
# takes back the kick of the ring's start within a few ns, so the window sees vctrl at its setting.
VCTRL_SOURCE = "1k"
VCTRL_TOLERANCE = 2e-3

# The null is sampled until 40 ns after the pd release, as at the loop's start, and the held vn
# takes a few ns to stop moving, so the window opens 10 ns after the sample ends.
OPEN = decks.RELEASE + decks.NULL_SAMPLE + 10e-9
WINDOW = 20e-9
SETTLED = 2e-3

# 50 steps a cycle at 1.05 GHz, above the fast corner's top on the schematic
MAX_STEP = 1 / (50 * 1.05e9)


def loop_neighbours(top_text):
    """The analog top's lines around the ring: every block on a ring node, the bias and the filter.

    Ground is renamed 0, and the estimated wire loads on the nets of these blocks and of the
    ring come along.
    """
    core = netlist.subcircuits(top_text).get("biar_core")
    if core is None:
        raise netlist.NetlistError("the analog top has no biar_core")
    names = [words[0].lower() for words in core]
    for needed in ("xring", "xbias", "xlf"):
        if needed not in names:
            raise netlist.NetlistError(f"the analog top has no {needed}")

    # pick the ring, the blocks on its nodes, the bias and the filter
    kept = []
    for words in core:
        name = words[0].lower()
        if name in ("xring", "xbias", "xlf") or (name[0] == "x" and set(words[1:-1]) & set(NODES)):
            kept.append(words)
    loads = {net for words in kept if words[0].lower() != "xring" for net in words[1:-1]}
    bare = [node for node in NODES if node not in loads]
    if bare:
        raise netlist.NetlistError("ring nodes with no block on them: " + ", ".join(bare))
    nets = {net for words in kept for net in words[1:-1]}

    # add the wire loads of the nets they touch
    for words in core:
        if words[0].lower().startswith("c") and words[1] in nets:
            kept.append(words)
    return "\n".join(" ".join("0" if word == "vss" else word for word in words) for words in kept)


def deck(header, cells):
    """The ring from power-down at the fastest band, its neighbours as in the analog top."""
    neighbours = loop_neighbours(TOP.read_text())
    controls = {**decks.bits("band", BAND, 4), **decks.bits("code", 0, 5),
                **decks.bits("p", loop_run.NDIV - 16, 4), "trial": 0, "cal_step": 0, "bypass": 0}
    driven = set(controls) | {"vdd", "0", "pd", "null_sample", "ref", "vctrl"}
    outputs = {f"ph{index}" for index in range(8)}
    ports = set(loop_run.subckt_ports(TOP.read_text(), "biar_core"))
    used = {word for line in neighbours.splitlines() for word in line.split()[1:-1]}
    loose = sorted((used & ports) - driven - outputs - {"fb", "vss"})
    if loose:
        raise netlist.NetlistError("analog top ports with no driver in the deck: " + ", ".join(loose))
    blocks = "\n".join(f".include {path}" for path in BLOCKS)
    stop = OPEN + WINDOW + 1e-9
    return f"""* Biar ring alone, band {BAND}, vctrl {VCTRL:.2f} V
{decks.includes(header, cells)}
{blocks}
{decks.supplies()}
{decks.static_controls(controls)}
{decks.power_up("pd", decks.RELEASE)}
{decks.null_sample(decks.RELEASE)}
{loop_run.reference(decks.RELEASE)}
vvctrlsrc vctrl_src 0 {VCTRL:.4f}
rvctrlsrc vctrl_src vctrl {VCTRL_SOURCE}
{neighbours}
{decks.bias_loads()}
{decks.output_loads(sorted(outputs))}
.options {decks.OPTIONS}
.tran 10p {stop:.6g} 0 {MAX_STEP:.4g}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ring.txt v(ph0) v(vctrl)
.endc
.end
"""


def high_frequency(time_axis, phase, vctrl, vdd, begin=OPEN, end=OPEN + WINDOW):
    """Mean frequency of ph0 over the window, and vctrl's mean there.

    The window must have settled (its halves agree within SETTLED), and vctrl must sit at its
    setting within VCTRL_TOLERANCE.
    """
    time_axis, phase, vctrl = (np.asarray(trace, dtype=float) for trace in (time_axis, phase, vctrl))

    # drop the repeated last point that ngspice writes at the end of a run
    fresh = np.concatenate(([True], np.diff(time_axis) != 0))
    time_axis, phase, vctrl = time_axis[fresh], phase[fresh], vctrl[fresh]

    edges = measure.crossings(time_axis, phase, 0.5 * vdd)
    if edges.size == 0:
        raise measure.MeasureError("the ring never started")
    freq, first, second = oscillator.window_frequency(edges, begin, end, fraction=1.0)
    drift = abs(second - first) / freq
    if drift > SETTLED:
        raise measure.MeasureError(f"the halves of the window differ by {100 * drift:.3f}%")
    inside = (time_axis >= begin) & (time_axis <= end)
    level = float(np.trapezoid(vctrl[inside], time_axis[inside]) / np.ptp(time_axis[inside]))
    if abs(level - VCTRL) > VCTRL_TOLERANCE:
        raise measure.MeasureError(f"vctrl sits at {level:.4f} V in the window, not {VCTRL:.2f} V")
    return freq, level, drift, edges[0]


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C"
    log(f"ring alone, band {BAND}, vctrl {VCTRL:.2f} V, {corner}")
    _, cpu = spice.run(deck(header, cells), folder, "ring")
    table = spice.read_table(folder / "ring.txt")
    freq, level, drift, first = high_frequency(table["time"], table["v(ph0)"], table["v(vctrl)"], vdd)
    log(f"{freq / 1e6:.2f} MHz, halves {100 * drift:.3f}% apart, vctrl {level:.4f} V")
    print(f"f_high_mhz = {freq / 1e6:.2f}")
    print(f"start_ns = {(first - decks.RELEASE) * 1e9:.2f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
