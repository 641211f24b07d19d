#!/usr/bin/env python3
# Tuning curve plot
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, target):
    folder = Path(folder)
    sources = sorted(folder.glob("*/tuning.csv"))
    if not sources:
        sys.exit(f"no tuning.csv under {folder}")
    source = sources[0]
    with open(source) as handle:
        header = handle.readline().strip().split(",")
        levels = [float(name.split("_")[1]) for name in header[1:]]
        rows = np.loadtxt(handle, delimiter=",", ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 5))
    for row in rows:
        axes.plot(levels, row[1:] / 1e6, "o-", markersize=3, linewidth=0.8)
    axes.axhline(400, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(600, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Biar tuning, 16 bands, transistor ring (schematic), {source.parent.name}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER out.png")
    main(sys.argv[1], sys.argv[2])
