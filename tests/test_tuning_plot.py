"""Choosing the tuning bench's runs by corner"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches/plot_tuning.py"
spec = importlib.util.spec_from_file_location("plot_tuning", SCRIPT)
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)

LEVELS = (0.30, 0.55, 0.80)
# Slow and typical runs of unequal frequencies, so that a swapped corner or end shows
BASE_MHZ = {("slow", -40): 300, ("slow", 125): 250, ("typ", -40): 420, ("typ", 125): 380}


EXTRACTED = "* The cells of bench tuning\n* ring, extracted by the project\n.subckt ring vdd vss\n.ends ring\n"
SCHEMATIC = "* The cells of bench tuning\n.subckt ring vdd vss\n.ends ring\n"


def write_run(folder, corner, temp, bands=16):
    run = folder / f"{corner}_temp_{temp}"
    run.mkdir(parents=True)
    base = BASE_MHZ[corner, temp]
    lines = ["band," + ",".join(f"f_{level:.2f}_hz" for level in LEVELS)]
    for band in range(bands):
        freqs = [(base + 10 * index - 5 * band) * 1e6 for index in range(len(LEVELS))]
        lines.append(f"{band}," + ",".join(f"{f:.6e}" for f in freqs))
    (run / "tuning.csv").write_text("\n".join(lines) + "\n")
    (run / "cells.spice").write_text(EXTRACTED)


def both_corners(folder, skip=()):
    for corner, temp in BASE_MHZ:
        if (corner, temp) not in skip:
            write_run(folder, corner, temp)
    return folder


def test_typical_runs_chosen_by_name_ahead_of_slow(tmp_path):
    runs = plot_tuning.corner_runs(both_corners(tmp_path), "typ")
    assert runs == [(-40, tmp_path / "typ_temp_-40/tuning.csv"),
                    (125, tmp_path / "typ_temp_125/tuning.csv")]
    print("typ chosen over slow")


def test_drawn_curves_and_title_are_the_typical_corner(tmp_path):
    folder = both_corners(tmp_path)
    figure = plot_tuning.draw(plot_tuning.corner_runs(folder, "typ"), "typ", folder)
    axes = figure.axes[0]
    title = axes.get_title()
    assert "typ corner" in title and "slow" not in title
    assert "-40 C and 125 C" in title and str(folder) in title
    assert "extracted ring" in title and "schematic" not in title

    # band 0 of each end, cold drawn first
    curves = [line.get_ydata() for line in axes.lines if len(line.get_ydata()) == len(LEVELS)]
    assert len(curves) == 32
    np.testing.assert_allclose(curves[0], [420, 430, 440])
    np.testing.assert_allclose(curves[16], [380, 390, 400])
    print("typ curves drawn, both ends")


@pytest.mark.parametrize("skip, corner, words", [
    ((), "fast", "no tuning run of the fast corner"),
    ((("typ", 125),), "typ", "typ corner at 125 C"),
    ((("typ", -40),), "typ", "typ corner at -40 C"),
])
def test_missing_corner_or_end_fails(tmp_path, skip, corner, words):
    folder = both_corners(tmp_path, skip)
    with pytest.raises(plot_tuning.RunMissing, match=words):
        plot_tuning.corner_runs(folder, corner)
    print(f"{corner} without {skip or 'its runs'} refused")


def test_script_exits_non_zero_and_writes_nothing_on_a_missing_end(tmp_path):
    folder = both_corners(tmp_path / "runs", skip=(("typ", 125),))
    target = tmp_path / "tuning.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "typ", str(target)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "typ corner at 125 C" in done.stderr
    assert not target.exists()


def test_script_draws_the_named_corner(tmp_path):
    folder = both_corners(tmp_path / "runs")
    target = tmp_path / "tuning.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "typ", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "typ at -40 C from" in done.stderr and "slow" not in done.stderr
    assert target.stat().st_size > 0


@pytest.mark.parametrize("text", [
    "corner,f_0.30_hz\n0,1e8\n",
    "band,f_0.30_hz,f_0.55_hz\n0,4e8,late\n",
    "band,f_0.30_hz,f_0.55_hz\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_tuning.read_curves(path)


def test_a_run_named_by_signoff_sim_at_is_found(tmp_path):
    both_corners(tmp_path)
    (tmp_path / "typ_temp_125").rename(tmp_path / "typ_temp_125.0")
    runs = plot_tuning.corner_runs(tmp_path, "typ")
    assert runs[1] == (125, tmp_path / "typ_temp_125.0/tuning.csv")


def test_two_runs_at_one_end_fail(tmp_path):
    both_corners(tmp_path)
    (tmp_path / "typ_temp_125").rename(tmp_path / "typ_temp_125.0")
    write_run(tmp_path, "typ", 125)
    with pytest.raises(plot_tuning.RunMissing, match="2 tuning runs of the typ corner at 125 C"):
        plot_tuning.corner_runs(tmp_path, "typ")


def test_title_names_the_ring_schematic_and_a_run_without_cells_fails(tmp_path):
    folder = both_corners(tmp_path)
    for temp in (-40, 125):
        (folder / f"typ_temp_{temp}" / "cells.spice").write_text(SCHEMATIC)
    title = plot_tuning.draw(plot_tuning.corner_runs(folder, "typ"), "typ", folder).axes[0].get_title()
    assert "ring schematic" in title and "extracted" not in title
    (folder / "typ_temp_125" / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice"):
        plot_tuning.draw(plot_tuning.corner_runs(folder, "typ"), "typ", folder)
    print("schematic named, missing cells refused")
