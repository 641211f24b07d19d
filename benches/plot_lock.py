#!/usr/bin/env python3
# Lock transient plot
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from biar import measure, spice  # noqa: E402


def main(source, target, vdd=1.2):
    table = spice.read_table(source)
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2)
    fb = measure.crossings(time, table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref, fb, 40e-9)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, table["v(xcore.vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(ref * 1e6, errors * 1e12, "o-", markersize=3)
    bottom.axhspan(-100, 100, color="green", alpha=0.15, label="lock window, 100 ps")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)
    figure.suptitle("Biar lock transient, transistor loop (schematic), typical corner, N = 24")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py loop.txt out.png")
    main(sys.argv[1], sys.argv[2])
