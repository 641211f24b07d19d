"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from biar import measure
from biar.measure import MeasureError


def square(frequency, stop, delay=0.0, step=1e-12, high=1.2):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, high, 0.0)


# edges and frequency
def test_crossings_of_a_sine_fall_on_known_times():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 - 0.5 * np.cos(2 * np.pi * 500e6 * time)
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert rising[:2] == pytest.approx([0.5e-9, 2.5e-9], abs=1e-13)
    assert falling[:2] == pytest.approx([1.5e-9, 3.5e-9], abs=1e-13)


def test_frequency_of_a_600_mhz_square():
    time, value = square(600e6, 20e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(600e6, rel=1e-3)
    assert measure.frequency(edges, count=5) == pytest.approx(600e6, rel=1e-3)


def test_frequency_needs_enough_periods():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9], count=3)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_traces_fail(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


# phase error and lock
def test_phase_error_sign_follows_the_late_edge():
    ref = np.arange(10) * 40e-9
    late = measure.phase_errors(ref, ref + 50e-12, 40e-9)
    early = measure.phase_errors(ref, ref - 80e-12, 40e-9)
    assert late == pytest.approx(np.full(10, 50e-12))
    assert early == pytest.approx(np.full(10, -80e-12))


def test_lock_error_picks_the_largest_in_either_order():
    ref = np.arange(10) * 40e-9
    offsets = np.array([-70, 10, 0, 20, 0, 30, 0, 0, 40, 5]) * 1e-12
    assert measure.lock_error(ref, ref + offsets, 40e-9) == pytest.approx(70e-12)
    assert measure.lock_error(ref, ref + offsets[::-1], 40e-9) == pytest.approx(70e-12)
    assert measure.lock_error(ref, ref - offsets, 40e-9) == pytest.approx(70e-12)


def test_lock_error_looks_only_at_the_last_cycles():
    ref = np.arange(20) * 40e-9
    offsets = np.zeros(20)
    offsets[5] = 900e-12
    offsets[15] = 25e-12
    assert measure.lock_error(ref, ref + offsets, 40e-9) == pytest.approx(25e-12)


def test_missing_fb_edge_fails():
    ref = np.arange(12) * 40e-9
    fb = np.delete(ref + 1e-12, 8)
    with pytest.raises(MeasureError):
        measure.lock_error(ref, fb, 40e-9)


def test_no_edges_fail():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], 40e-9)
    with pytest.raises(MeasureError):
        measure.lock_error(np.arange(5) * 40e-9, np.arange(5) * 40e-9, 40e-9)


def test_settling_time_is_after_the_last_excursion():
    ref = np.arange(6) * 40e-9
    errors = np.array([900, -300, 120, 80, -60, 20]) * 1e-12
    assert measure.settling_time(ref, errors, 100e-12) == pytest.approx(120e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(ref, errors[::-1], 100e-12)


# power
def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time * 50e6) % 1.0 < 0.5, 20e-3, 0.0)
    assert measure.average_power(time, current, 1.2, 0, 100e-9) == pytest.approx(12e-3, rel=0.01)
    assert measure.average_power(time, np.full(1001, 5e-3), 1.2, 10e-9, 60e-9) == pytest.approx(6e-3)


def test_power_window_outside_the_trace_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.2, 50e-9, 200e-9)


# band overlap
def test_overlap_of_known_bands_in_either_order():
    bands = [(560e6, 700e6), (450e6, 588e6), (380e6, 459e6)]
    # pairs: 459/450 - 1 = 2%, 588/560 - 1 = 5%
    assert measure.overlap_min(bands, 400e6, 600e6) == pytest.approx(2.0)
    assert measure.overlap_min(bands[::-1], 400e6, 600e6) == pytest.approx(2.0)
    swapped = [(560e6, 711e6), (450e6, 571.2e6), (380e6, 472.5e6)]
    assert measure.overlap_min(swapped, 400e6, 600e6) == pytest.approx(2.0)


def test_gap_gives_negative_overlap():
    assert measure.overlap_min([(400e6, 490e6), (500e6, 650e6)], 400e6, 600e6) < 0


def test_bands_outside_the_target_are_not_paired():
    bands = [(700e6, 900e6), (590e6, 650e6), (380e6, 620e6)]
    assert measure.overlap_min(bands, 400e6, 600e6) == pytest.approx(100 * (620 / 590 - 1))


@pytest.mark.parametrize("bands", [[], [(400e6, 600e6)], [(500e6, 400e6), (300e6, 450e6)],
                                   [(float("nan"), 5e8), (3e8, 4.5e8)]])
def test_garbled_bands_fail(bands):
    with pytest.raises(MeasureError):
        measure.overlap_min(bands, 400e6, 600e6)


def test_band_spans():
    assert measure.band_spans([(400e6, 544e6)]) == pytest.approx([36.0])
