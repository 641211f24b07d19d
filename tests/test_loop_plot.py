"""Reading the loop bench's per-edge log, and choosing its run by corner"""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches/plot_lock.py"
spec = importlib.util.spec_from_file_location("plot_lock", SCRIPT)
plot_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_lock)

GOOD = """run,index,time_ns,error_ps,model_ps
settle,0,11.0,-1000.0,
settle,1,51.0,-700.5,
step,0,45.0,-1000.0,-1000.0
step,1,85.0,-880.0,-613.0
"""


def test_edges_split_by_run_with_the_model_beside_the_step(tmp_path):
    path = tmp_path / "loop_edges.csv"
    path.write_text(GOOD)
    runs = plot_lock.read_edges(path)
    assert runs["settle"] == [(11.0, -1000.0, None), (51.0, -700.5, None)]
    assert runs["step"][1] == (85.0, -880.0, -613.0)


@pytest.mark.parametrize("text", [
    GOOD.replace("step,", "other,"),
    GOOD.replace("-700.5", "late"),
    "run,index,time_ns,error_ps,model_ps\nsettle,0,11.0,-1000.0,\n",
])
def test_garbled_logs_fail(tmp_path, text):
    path = tmp_path / "loop_edges.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_lock.read_edges(path)


def write_loop_run(bench_folder, corner, temp, first_error):
    folder = bench_folder / corner
    folder.mkdir(parents=True)
    (folder / "loop_edges.csv").write_text(GOOD.replace("-1000.0", f"{first_error:.1f}"))
    (folder / "cells.spice").write_text("* ring, extracted by the project\n.subckt ring vdd vss\n.ends ring\n")
    (folder / "loop_run.json").write_text(json.dumps(
        {"corner": corner, "temp": temp, "ndiv": 24, "band": 3}))
    (folder / "settle.txt").write_text(
        "time v(vctrl) v(xlf.mid)\n0 0.55 0.55\n1e-6 0.60 0.58\n2e-6 0.61 0.61\n")
    return folder


def both_corners(bench_folder):
    write_loop_run(bench_folder, "slow", 125, -900.0)
    write_loop_run(bench_folder, "typ", 42, -1000.0)
    return bench_folder


def test_typical_run_chosen_by_name_ahead_of_slow(tmp_path):
    folder = plot_lock.corner_folder(both_corners(tmp_path), "typ")
    assert folder == tmp_path / "typ"
    figure = plot_lock.draw(folder, "typ")
    title = figure.get_suptitle()
    assert "typ corner, 42 C" in title and "slow" not in title and str(folder) in title
    assert "(extracted ring)" in title

    # the step run's first error is the typical run's own
    step = figure.axes[2].lines[0].get_ydata()
    assert step[0] == -1000.0
    print("typ drawn from", folder)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(plot_lock.RunMissing, match="no loop run of the fast corner.*slow, typ"):
        plot_lock.corner_folder(both_corners(tmp_path), "fast")


def test_summary_of_another_corner_fails(tmp_path):
    folder = both_corners(tmp_path) / "typ"
    (folder / "loop_run.json").write_text(json.dumps({"corner": "slow", "temp": 125}))
    with pytest.raises(ValueError, match="slow corner, not typ"):
        plot_lock.draw(folder, "typ")


def test_script_exits_non_zero_and_writes_nothing_on_a_missing_corner(tmp_path):
    bench_folder = tmp_path / "runs"
    write_loop_run(bench_folder, "slow", 125, -900.0)
    target = tmp_path / "lock.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(bench_folder), "typ", str(target)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no loop run of the typ corner" in done.stderr
    assert not target.exists()


def test_a_run_without_its_cells_fails(tmp_path):
    folder = plot_lock.corner_folder(both_corners(tmp_path), "typ")
    (folder / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice"):
        plot_lock.draw(folder, "typ")
    print("missing cells refused")
