"""Reading the loop bench's per-edge log"""

import importlib.util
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
