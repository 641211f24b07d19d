"""Phase noise plot from the budget's run folder"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches/plot_noise.py"
spec = importlib.util.spec_from_file_location("plot_noise", SCRIPT)
plot_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_noise)

SUMMARY = {"figures": {"rj_rms_ps": 6.61, "pn_1mhz_dbc": -99.6}, "groups": {"ring_stages": "ring stages",
                                                                          "pump": "pump"},
           "corner": "slow", "commit": "abc1234", "ring": "extracted ring"}


def write_run(folder, table):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_psd.csv").write_text(table)
    (folder / "noise_summary.json").write_text(json.dumps(SUMMARY))
    return folder


TABLE = "offset_hz,total,ring_stages,pump\n1e4,1e-10,8e-11,2e-11\n1e6,1e-10,9e-11,1e-11\n1e7,1e-12,9e-13,1e-13\n"


def test_plot_is_drawn(tmp_path):
    print("a run folder with its table and summary gives a picture")
    folder = write_run(tmp_path / "noise", TABLE)
    plot_noise.main(folder, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_title_names_the_run():
    print("the title names bench, corner, commit, ring and the estimate")
    title = plot_noise.title(SUMMARY)
    for word in ("bench model", "slow", "abc1234", "extracted ring", "estimate", "6.61 ps"):
        assert word in title


def test_missing_run_fails(tmp_path):
    print("a folder without the budget's table fails")
    with pytest.raises(plot_noise.RunMissing):
        plot_noise.read_run(tmp_path / "noise")


def test_garbled_table_fails(tmp_path):
    print("a table without its columns or with text in it fails")
    with pytest.raises(plot_noise.RunMissing):
        plot_noise.read_run(write_run(tmp_path / "a", TABLE.replace("offset_hz", "hz")))
    with pytest.raises(plot_noise.RunMissing):
        plot_noise.read_run(write_run(tmp_path / "b", TABLE.replace("9e-11", "nine")))
