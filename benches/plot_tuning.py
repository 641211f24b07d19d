#!/usr/bin/env python3
# Tuning curve plot
import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from biar.netlist import ring_source  # noqa: E402

# The range rows run at both temperature ends of every corner.
TEMPERATURE_ENDS = (-40, 125)


class RunMissing(LookupError):
    pass


def corner_runs(folder, corner, temperatures=TEMPERATURE_ENDS):
    folder = Path(folder)
    if not folder.is_dir():
        raise RunMissing(f"no tuning bench folder {folder}")
    present = sorted(path.parent.name for path in folder.glob("*/tuning.csv"))

    # signoff names a run given --at temp=-40 "-40.0", and one from the limits' own list "-40"
    found = {}
    for name in present:
        prefix, _, temp = name.partition("_temp_")
        if prefix != corner:
            continue
        try:
            found.setdefault(float(temp), []).append(name)
        except ValueError:
            raise RunMissing(f"{folder}/{name}: unreadable temperature {temp}") from None
    if not found:
        raise RunMissing(f"{folder} holds no tuning run of the {corner} corner "
                         f"(runs there: {', '.join(present) or 'none'})")
    runs = []
    for temp in temperatures:
        names = found.get(float(temp), [])
        if not names:
            raise RunMissing(f"{folder} holds no tuning run of the {corner} corner at {temp} C "
                             f"(runs there: {', '.join(present)})")
        if len(names) > 1:
            raise RunMissing(f"{folder} holds {len(names)} tuning runs of the {corner} corner at "
                             f"{temp} C: {', '.join(names)}")
        runs.append((temp, folder / names[0] / "tuning.csv"))
    return runs


def read_curves(source):
    with open(source) as handle:
        header = handle.readline().strip().split(",")
        if header[0] != "band" or len(header) < 3:
            raise ValueError(f"{source}: unexpected header {','.join(header)}")
        try:
            levels = [float(name.split("_")[1]) for name in header[1:]]
        except (IndexError, ValueError) as error:
            raise ValueError(f"{source}: unexpected column in {','.join(header)}") from error
        body = handle.read()
    if not body.strip():
        raise ValueError(f"{source}: no band rows")
    rows = np.loadtxt(io.StringIO(body), delimiter=",", ndmin=2)
    if rows.shape[1] != len(header):
        raise ValueError(f"{source}: {rows.shape[0]} rows of {rows.shape[1]} columns "
                         f"under a header of {len(header)}")
    return levels, rows


def draw(runs, corner, folder):
    figure, axes = plt.subplots(figsize=(6, 5))
    for (temp, source), style in zip(runs, ["-", "--"]):
        levels, rows = read_curves(source)
        for index, row in enumerate(rows):
            axes.plot(levels, row[1:] / 1e6, style, marker="o", markersize=3, linewidth=0.8,
                      color=plt.cm.viridis(index / 15), label=f"{temp} C" if index == 0 else None)
    axes.axhline(400, color="k", linestyle=":", linewidth=0.8)
    axes.axhline(600, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    temperatures = " and ".join(f"{temp} C" for temp, _ in runs)
    sources = sorted({ring_source(source.parent) for _, source in runs})
    axes.set_title(f"Biar tuning, 16 bands, {' and '.join(sources)}\n"
                   f"{corner} corner, {temperatures}, runs in {folder}", fontsize=8)
    axes.legend(title="band 0 top, band 15 bottom")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def main(folder, corner, target):
    try:
        runs = corner_runs(folder, corner)
        figure = draw(runs, corner, folder)
    except (RunMissing, ValueError) as error:
        sys.exit(f"plot_tuning.py: {error}")
    for temp, source in runs:
        print(f"{corner} at {temp} C from {source}", file=sys.stderr)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py BENCH_FOLDER CORNER out.png "
                 "(BENCH_FOLDER holds CORNER_temp_-40 and CORNER_temp_125)")
    main(*sys.argv[1:])
