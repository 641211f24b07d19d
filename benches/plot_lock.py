#!/usr/bin/env python3
# Lock plot of the two-run loop bench
import csv
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from biar import spice  # noqa: E402


def read_edges(path):
    runs = {"settle": [], "step": []}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["run"] not in runs:
                raise ValueError(f"{path}: unknown run {row['run']}")
            model = float(row["model_ps"]) if row["model_ps"] else None
            runs[row["run"]].append((float(row["time_ns"]), float(row["error_ps"]), model))
    if not runs["settle"] or not runs["step"]:
        raise ValueError(f"{path} lacks one of the two runs")
    return runs


def main(folder, target):
    folder = Path(folder)
    summary = json.loads((folder / "loop_run.json").read_text())
    runs = read_edges(folder / "loop_edges.csv")
    table = spice.read_table(folder / "settle.txt")

    # draw the settling run
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7.5))
    top.plot(table["time"] * 1e6, table["v(vctrl)"], linewidth=0.6, label="vctrl")
    top.plot(table["time"] * 1e6, table["v(xlf.mid)"], linewidth=0.8, label="filter C1")
    top.set_ylabel("V")
    top.set_title("settling run, phase-domain ring", fontsize=9)
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    times = [edge[0] / 1e3 for edge in runs["settle"]]
    errors = [edge[1] for edge in runs["settle"]]
    middle.sharex(top)
    middle.plot(times, errors, "o-", markersize=2, linewidth=0.7)
    middle.axhspan(-100, 100, color="green", alpha=0.12, label="lock limit, 100 ps")
    middle.set_xlabel("time (us)")
    middle.set_ylabel("fb - ref (ps)")
    middle.set_ylim(min(errors) - 50, max(max(errors), 0) + 50)
    middle.legend(loc="lower right", fontsize=8)
    middle.grid(alpha=0.3)

    # draw the transistor step against the model
    cycles = range(len(runs["step"]))
    bottom.plot(cycles, [edge[1] for edge in runs["step"]], "o-", label="transistors")
    if all(edge[2] is not None for edge in runs["step"]):
        bottom.plot(cycles, [edge[2] for edge in runs["step"]], "s--", label="model")
    bottom.axhline(0, color="k", linewidth=0.6)
    bottom.set_title("whole transistor loop from lock, 1 ns phase step", fontsize=9)
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)

    figure.suptitle(f"Biar loop at 600 MHz, {summary['corner']} corner, {summary['temp']:g} C, "
                    f"N = {summary['ndiv']}, band {summary['band']} (schematic)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER out.png")
    main(sys.argv[1], sys.argv[2])
