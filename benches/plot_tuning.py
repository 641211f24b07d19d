#!/usr/bin/env python3
# Tuning curve plot
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, target):
    sources = sorted(Path(folder).glob("*/tuning.csv"))
    if not sources:
        sys.exit(f"no tuning.csv under {folder}")
    figure, axes = plt.subplots(figsize=(6, 5))
    for source, style in zip(sources, ["-", "--"]):
        with open(source) as handle:
            header = handle.readline().strip().split(",")
            levels = [float(name.split("_")[1]) for name in header[1:]]
            rows = np.loadtxt(handle, delimiter=",", ndmin=2)
        corner, _, temp = source.parent.name.partition("_temp_")
        for index, row in enumerate(rows):
            axes.plot(levels, row[1:] / 1e6, style, marker="o", markersize=3, linewidth=0.8,
                      color=plt.cm.viridis(index / 15), label=f"{temp} C" if index == 0 else None)
    axes.axhline(400, color="k", linestyle=":", linewidth=0.8)
    axes.axhline(600, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Biar tuning, 16 bands, ring on transistors (schematic), {corner}")
    axes.legend(title="band 0 top, band 15 bottom")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER out.png")
    main(sys.argv[1], sys.argv[2])
