import math

import numpy as np
import pytest

from biar import oscillator
from biar.measure import MeasureError

# three bands, band 0 the fastest
ROWS = [(400e6, 600e6), (380e6, 570e6), (360e6, 540e6)]


def test_ends_come_from_the_end_bands():
    assert oscillator.tuning_ends(ROWS) == (360e6, 600e6)


def test_ends_do_not_search():
    # a bank out of order keeps its ends in the end bands
    rows = [(380e6, 570e6), (400e6, 600e6), (360e6, 540e6)]
    assert oscillator.tuning_ends(rows) == (360e6, 570e6)


def test_spans():
    assert oscillator.band_spans(ROWS) == pytest.approx([50.0, 50.0, 50.0])


def test_steps_take_the_larger_end():
    rows = [(400e6, 612e6), (380e6, 570e6)]
    low_end = 100 * (400 / 380 - 1)
    high_end = 100 * (612 / 570 - 1)
    assert high_end > low_end
    assert oscillator.band_steps(rows) == pytest.approx([high_end])
    swapped = [(412e6, 600e6), (380e6, 570e6)]
    assert oscillator.band_steps(swapped) == pytest.approx([100 * (412 / 380 - 1)])


def test_step_is_negative_for_a_band_out_of_order():
    rows = [(380e6, 570e6), (400e6, 600e6)]
    assert oscillator.band_steps(rows)[0] < 0


def test_gain():
    gains = oscillator.band_gains([(400e6, 400e6 * math.e), (300e6, 300e6 * math.e ** 0.5)], 0.3, 0.8)
    assert gains == pytest.approx([2.0, 1.0])
    with pytest.raises(MeasureError):
        oscillator.band_gains(ROWS, 0.8, 0.3)


def test_bands_need_valid_frequencies():
    with pytest.raises(MeasureError):
        oscillator.band_spans([(400e6, 600e6)])
    with pytest.raises(MeasureError):
        oscillator.band_spans([(400e6, 600e6), (float("nan"), 500e6)])
    with pytest.raises(MeasureError):
        oscillator.band_steps([(400e6, 600e6), (0.0, 500e6)])


def test_window_frequency_and_halves():
    edges = np.arange(0, 40e-9, 2.5e-9)
    f, first, second = oscillator.window_frequency(edges, 0.0, 40e-9)
    assert f == pytest.approx(400e6)
    assert first == pytest.approx(second)

    # a frequency still settling shows in the halves
    periods = np.linspace(2.6e-9, 2.4e-9, 30)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    _, first, second = oscillator.window_frequency(edges, 0.0, edges[-1] + 1e-12, fraction=1.0)
    assert second > first


def test_window_needs_edges():
    with pytest.raises(MeasureError):
        oscillator.window_frequency(np.array([1e-9, 2e-9]), 0.0, 3e-9)
    with pytest.raises(MeasureError):
        oscillator.window_frequency(np.arange(10) * 1e-9, 5e-9, 1e-9)


def test_sensitivity_sign_and_size():
    # f rises by 0.5% for +1% of supply: S = 0.5
    assert oscillator.sensitivity(1.005, 0.995, 1.0, 0.01) == pytest.approx(0.5)
    assert oscillator.sensitivity(0.995, 1.005, 1.0, 0.01) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        oscillator.sensitivity(1.0, 1.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        oscillator.sensitivity(1.0, -1.0, 1.0, 0.01)


def test_header_sensitivity():
    # a 60 mV step on 1.2 V that lowers f by 2% is S = 0.4
    assert oscillator.header_sensitivity(1.0, 0.98, 0.06, 1.2) == pytest.approx(0.4)
    assert oscillator.header_sensitivity(1.0, 1.02, 0.06, 1.2) == pytest.approx(-0.4)
    with pytest.raises(MeasureError):
        oscillator.header_sensitivity(1.0, 0.98, -0.06, 1.2)
