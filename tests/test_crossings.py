"""Scratch configurations and verdicts of the crossings run"""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.mark.parametrize("config", ["biar", "ring"])
def test_the_scratch_configuration_adds_the_crossing_to_the_locked_corners(config):
    print(f"writing the {config} configuration at fast process, 125 C and 1.14 V")
    text = crossings.scratch_config(config, "crossing_test", "ff_hot_low", crossings.CROSSINGS["ff_hot_low"])
    found = tomllib.loads(text)
    assert found["name"] == "crossing_test"
    assert "include" not in found
    corners = {corner["name"]: corner for corner in found["corner"]}
    assert set(corners) == {"typ", "slow", "fast", "ff_hot_low"}
    assert corners["ff_hot_low"] == {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 125,
                                     "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert corners["slow"]["res"] == "wcs"
    assert found["bench"] and found["spec"]


@pytest.mark.parametrize("value, bounds, verdict", [(399.0, (None, 400, False), "met"),
                                                    (401.0, (None, 400, False), "not met"),
                                                    (601.0, (600, None, False), "met"),
                                                    (599.0, (600, None, False), "not met"),
                                                    (-6.0, (-5, 5, False), "not met"),
                                                    (6.0, (-5, 5, False), "not met"),
                                                    (-4.0, (-5, 5, False), "met"),
                                                    (-30.0, (None, -38, True), "not met (stretch)")])
def test_each_bound_is_judged_on_its_own_side(value, bounds, verdict):
    assert crossings.judge(value, bounds) == verdict


def test_a_run_that_wrote_no_values_is_recorded_as_no_figure(tmp_path):
    job = {"name": "crossing_nowhere", "bench": "nothing", "corner": "ss_cold"}
    rows = crossings.collect(job, 1, 12.0, {})
    assert len(rows) == 1
    assert rows[0]["verdict"] == "no figure"
    assert rows[0]["exit"] == 1
