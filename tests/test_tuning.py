"""Tuning bench windows against edges with known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from biar.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "tuning_bench", Path(__file__).resolve().parent.parent / "benches" / "tuning.py")
tuning = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tuning)


def test_every_band_at_the_low_end_slowest_first_then_at_the_high_end():
    settings = tuning.schedule()
    assert settings[:16] == [(band, 0.30) for band in range(15, -1, -1)]
    assert settings[16:] == [(band, 0.80) for band in range(16)]
    moves = sum(1 for before, after in zip(settings, settings[1:]) if before[1] != after[1])
    assert moves == 1


def test_windows_wait_a_period_bound_and_longer_after_the_start_and_the_control_step():
    settings = tuning.schedule()
    plan = tuning.windows_plan(settings)
    assert plan[0][0] == pytest.approx(25e-9)
    assert plan[16][0] == pytest.approx(tuning.RAMP_SETTLE)
    assert plan[1][0] == pytest.approx(4.4e-9 * 0.965)
    assert plan[17][0] == pytest.approx(2.75e-9 * 0.965 ** 14)
    for (wait, hold), (band, level) in zip(plan, settings):
        assert hold - wait == pytest.approx(2.2 * tuning.period_bound(band, level))
    assert tuning.period_bound(0, 0.30) < tuning.period_bound(15, 0.30)


def test_window_frequency_skips_the_settling_wait():
    period, begin = 2.5e-9, 100e-9
    edges = begin + 0.3e-9 + period * np.arange(6)
    edges[0] -= 0.2e-9
    freq = tuning.window_frequency(edges, begin, begin + 14e-9, 1e-9)
    assert freq == pytest.approx(1 / period, rel=1e-9)
    with pytest.raises(MeasureError):
        tuning.window_frequency(edges, begin, begin + 14e-9, 11e-9)
    with pytest.raises(MeasureError):
        tuning.window_frequency(edges, begin, begin + 3e-9, 1e-9)
