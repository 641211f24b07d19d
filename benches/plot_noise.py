#!/usr/bin/env python3
# Phase noise plot
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

USAGE = "usage: plot_noise.py NOISE_FOLDER OUTPUT.png"


class RunMissing(LookupError):
    pass


def read_run(folder):
    folder = Path(folder)
    table_path, summary_path = folder / "noise_psd.csv", folder / "noise_summary.json"
    for path in (table_path, summary_path):
        if not path.is_file():
            raise RunMissing(f"missing {path}: run the model bench at the slow corner first")
    with open(table_path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][:2] != ["offset_hz", "total"]:
        raise RunMissing(f"{table_path} has no offset and total columns")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise RunMissing(f"{table_path}: {error}") from error
    if data.shape[1] != len(rows[0]) or np.any(data < 0):
        raise RunMissing(f"{table_path} is garbled")
    summary = json.loads(summary_path.read_text())
    return rows[0], data, summary


def title(summary):
    figures = summary["figures"]
    return (f"Biar phase noise estimate, bench model, {summary['corner']}, commit {summary['commit']}, "
            f"{summary['ring']}\n"
            f"{figures['rj_rms_ps']:.2f} ps rms from 10 kHz to 12.5 MHz, "
            f"{figures['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz (.noise and ISF)")


def main(folder, target):
    names, data, summary = read_run(folder)
    offsets = data[:, 0]

    # draw each source that reaches 1% of the total somewhere
    figure, axes = plt.subplots(figsize=(8, 5.5))
    total = data[:, 1]
    labels = summary.get("groups", {})
    for index, name in enumerate(names[2:], start=2):
        values = data[:, index]
        if np.max(values / total) < 0.01:
            continue
        axes.semilogx(offsets, 10 * np.log10(np.maximum(values, 1e-30)), label=labels.get(name, name))
    axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=2.2, label="total")
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title(summary), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    floor = 10 * np.log10(np.min(total)) - 30
    axes.set_ylim(floor, 10 * np.log10(np.max(total)) + 5)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    try:
        main(sys.argv[1], sys.argv[2])
    except (RunMissing, KeyError, ValueError) as error:
        sys.exit(f"plot_noise.py: {error}")
