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
from biar.netlist import ring_source  # noqa: E402


class RunMissing(LookupError):
    pass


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


def corner_folder(bench_folder, corner):
    bench_folder = Path(bench_folder)
    folder = bench_folder / corner
    if not (folder / "loop_edges.csv").is_file():
        present = sorted(path.parent.name for path in bench_folder.glob("*/loop_edges.csv"))
        raise RunMissing(f"{bench_folder} holds no loop run of the {corner} corner "
                         f"(runs there: {', '.join(present) or 'none'})")
    return folder


def read_summary(folder, corner):
    summary = json.loads((folder / "loop_run.json").read_text())
    if summary.get("corner") != corner:
        raise ValueError(f"{folder}: the run's summary names the {summary.get('corner')} corner, "
                         f"not {corner}")
    return summary


def draw(folder, corner):
    summary = read_summary(folder, corner)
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

    figure.suptitle(f"Biar loop at 600 MHz, {corner} corner, {summary['temp']:g} C, "
                    f"N = {summary['ndiv']}, band {summary['band']} ({ring_source(folder)})\n"
                    f"run in {folder}", fontsize=10)
    figure.tight_layout()
    return figure


def main(bench_folder, corner, target):
    try:
        folder = corner_folder(bench_folder, corner)
        figure = draw(folder, corner)
    except (RunMissing, spice.SimulationError, OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_lock.py: {error}")
    print(f"{corner} from {folder}", file=sys.stderr)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py BENCH_FOLDER CORNER out.png (BENCH_FOLDER holds CORNER/loop_edges.csv)")
    main(*sys.argv[1:])
