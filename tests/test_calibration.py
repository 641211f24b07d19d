"""Calibration search and sensitivity measurement against known answers"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from biar import calibration
from biar.measure import MeasureError

STEP = 0.045 / 1.19


def ring(null, gain=0.1, f0=600e6):
    """A decide() for a ring whose S is gain per code step, zero at the null (in steps)."""
    calls = []

    def decide(code, trial):
        value = calibration.code_value(code)
        if trial:
            value -= 0.5 * calibration.side(code)
        sensitivity = gain * (value - null)
        calls.append(code)
        # cal_step lowers vddr, so a positive S lowers the frequency
        return -sensitivity * STEP * f0, sensitivity

    return decide, calls


def edges_of(frequency, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(frequency(time)) * step
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


# codes
@pytest.mark.parametrize("code, value", [(0, 0), (5, 5), (15, 15), (16, 0), (21, -5), (31, -15)])
def test_code_values(code, value):
    assert calibration.code_value(code) == value
    if code != 16:
        assert calibration.code_of(value) == code


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "3", None])
def test_garbled_codes_fail(code):
    with pytest.raises(MeasureError):
        calibration.code_value(code)


def test_code_outside_the_range_fails():
    with pytest.raises(MeasureError):
        calibration.code_of(-16)


def test_a_falling_frequency_reads_as_a_rise():
    assert calibration.rose(-1e3)
    assert not calibration.rose(+1e3)
    with pytest.raises(MeasureError):
        calibration.rose(float("nan"))


@pytest.mark.parametrize("value, above, code, trial", [
    (0, True, 1, True), (0, False, 17, True), (3, True, 4, True), (3, False, 3, True),
    (-3, True, 19, True), (-3, False, 20, True), (15, True, 15, False), (-15, False, 31, False)])
def test_test_points_sit_half_a_step_away(value, above, code, trial):
    assert calibration.test_point(value, above) == (code, trial)
    tested = calibration.code_value(code) - (0.5 * calibration.side(code) if trial else 0)
    assert tested == (value + 0.5 if above else value - 0.5) or not trial


# SAR search
@pytest.mark.parametrize("null, code", [(-3.3, -3), (-3.7, -4), (6.6, 7), (0.3, 0), (-0.3, 0),
                                        (0.7, 1), (-0.7, -1), (-14.8, -15), (11.2, 11)])
def test_search_ends_on_the_nearest_code(null, code):
    decide, calls = ring(null)
    found, decisions, failed = calibration.search(decide)
    assert calibration.code_value(found) == code
    assert not failed
    assert calls[:2] == [0, 24 if null < 0 else 8]
    assert len(decisions) in (5, 6)


def test_search_tries_the_sign_first_and_then_the_msb():
    decide, calls = ring(-5.2)
    _, decisions, _ = calibration.search(decide)
    assert calls == [0, 24, 20, 22, 21]
    assert [decision.trial for decision in decisions] == [False, True, True, True, True]


def test_ring_that_follows_its_supply_gets_a_falling_code():
    decide, _ = ring(-3.4)
    code, decisions, _ = calibration.search(decide)
    assert calibration.code_value(code) == -3
    assert decisions[0].sensitivity == pytest.approx(0.34)
    assert decisions[0].rose


def test_search_from_a_sign_decision_already_taken():
    decide, calls = ring(-5.2)
    first = calibration.first_decision(*decide(0, False))
    calls.clear()
    code, decisions, _ = calibration.search(decide, first)
    assert calls == [24, 20, 22, 21]
    assert decisions[0] is first
    assert calibration.code_value(code) == -5


def test_search_refuses_a_first_decision_away_from_code_0():
    decide, _ = ring(-5.2)
    first = calibration.Decision(24, True, -1e3, 0.1, True)
    with pytest.raises(MeasureError):
        calibration.search(decide, first)


@pytest.mark.parametrize("null", [-16.2, 16.2, -15.2])
def test_search_beyond_the_end_code_fails(null):
    decide, _ = ring(null)
    code, decisions, failed = calibration.search(decide)
    assert abs(calibration.code_value(code)) == 15
    assert failed
    assert decisions[-1].code == code and not decisions[-1].trial


def test_search_with_the_sign_swapped_goes_the_wrong_way():
    decide, _ = ring(-3.3)
    flipped = lambda code, trial: tuple(-value for value in decide(code, trial))
    code, _, _ = calibration.search(flipped)
    assert calibration.code_value(code) > 0


# one-step recalibration
@pytest.mark.parametrize("start, null, code, count", [
    (-3, -4.2, -4, 3), (-3, -3.1, -3, 2), (-3, -2.2, -2, 2), (0, 0.7, 1, 2), (0, -0.7, -1, 3),
    (0, 0.2, 0, 2), (-3, -6.1, -6, 5), (2, 4.6, 5, 4)])
def test_track_moves_one_step_a_decision_toward_the_null(start, null, code, count):
    decide, _ = ring(null)
    found, decisions, failed = calibration.track(decide, calibration.code_of(start))
    assert calibration.code_value(found) == code
    assert len(decisions) == count
    assert not failed


def test_track_from_negative_zero_crosses_the_sign():
    decide, _ = ring(0.8)
    found, _, _ = calibration.track(decide, 16)
    assert calibration.code_value(found) == 1


@pytest.mark.parametrize("start, null", [(15, 16.0), (-15, -16.0)])
def test_track_fails_at_an_end_code(start, null):
    decide, _ = ring(null)
    found, _, failed = calibration.track(decide, calibration.code_of(start))
    assert calibration.code_value(found) == start
    assert failed


# band search
def band_counts(counts):
    return lambda band: counts[band]


def test_band_count_of_the_target():
    assert calibration.band_count(601e6, 24) == 64
    assert calibration.band_count(598e6, 24) == 63
    assert calibration.band_count(1202e6, 24) == 128
    assert calibration.band_count(401e6, 16) == 64
    with pytest.raises(MeasureError):
        calibration.band_count(float("nan"), 24)
    with pytest.raises(MeasureError):
        calibration.band_count(0.0, 24)


def test_band_search_ends_on_the_slowest_band_above_the_target():
    counts = [101 - 4 * band for band in range(16)]  # band 9 counts 65, band 10 counts 61
    band, trials = calibration.band_search(band_counts(counts))
    assert band == 9
    assert [trial for trial, _ in trials] == [8, 12, 10, 9]


def test_band_search_drops_a_band_that_counts_the_target_exactly():
    counts = [100 - 4 * band for band in range(16)]  # band 9 counts 64
    assert calibration.band_search(band_counts(counts))[0] == 8


@pytest.mark.parametrize("offset, band", [(-200, 0), (200, 15)])
def test_band_search_at_the_ends(offset, band):
    counts = [100 - 4 * each + offset for each in range(16)]
    assert calibration.band_search(band_counts(counts))[0] == band


@pytest.mark.parametrize("start", [5, 6])
def test_nearer_band_in_either_order(start):
    counts = {4: 69, 5: 66, 6: 63, 7: 60}
    band, seen = calibration.nearer_band(band_counts(counts), start)
    assert band == 6
    assert set(seen) == {5, 6}
    counts = {4: 69, 5: 65, 6: 61, 7: 58}
    assert calibration.nearer_band(band_counts(counts), start)[0] == 5


def test_nearer_band_walks_until_two_bracket():
    counts = {3: 75, 4: 70, 5: 67, 6: 65, 7: 63}
    band, seen = calibration.nearer_band(band_counts(counts), 3)
    assert set(seen) == {3, 4, 5, 6, 7}
    assert band == 6


@pytest.mark.parametrize("start, band", [(6, 6), (5, 5)])
def test_nearer_band_tie_keeps_the_band_counted_first(start, band):
    assert calibration.nearer_band(band_counts({5: 66, 6: 62}), start)[0] == band


def test_nearer_band_stays_on_an_exact_count():
    band, seen = calibration.nearer_band(band_counts({5: 64, 6: 61}), 5)
    assert band == 5 and set(seen) == {5}


@pytest.mark.parametrize("start, counts, band", [(15, {15: 70}, 15), (0, {0: 50}, 0),
                                                 (14, {14: 70, 15: 68}, 15)])
def test_nearer_band_stops_at_the_end_of_the_bank(start, counts, band):
    assert calibration.nearer_band(band_counts(counts), start)[0] == band


# frequency windows
def test_window_frequency_and_its_halves():
    edges = np.arange(0, 40e-9, 1 / 600e6)
    whole, first, second = calibration.window_frequency(edges, 5e-9, 35e-9)
    assert whole == pytest.approx(600e6, rel=1e-9)
    assert first == pytest.approx(600e6, rel=1e-9) and second == pytest.approx(600e6, rel=1e-9)


def test_window_halves_show_a_frequency_still_moving():
    edges = edges_of(lambda time: 600e6 * (1 + 0.01 * time / 40e-9), 40e-9)
    _, first, second = calibration.window_frequency(edges, 0.0, 40e-9)
    assert second > first
    assert second / first - 1 == pytest.approx(0.005, rel=0.1)


def test_window_halves_split_the_periods():
    edges = np.concatenate([np.arange(6) * 1e-9, 5e-9 + np.arange(1, 5) * 0.5e-9])
    whole, first, second = calibration.window_frequency(edges, 0.0, 7e-9)
    assert whole == pytest.approx(9 / 7e-9)
    assert first == pytest.approx(1e9)
    assert second == pytest.approx(5 / 3e-9)


@pytest.mark.parametrize("edges, begin, end", [(np.arange(0, 4e-9, 1e-9), 0.0, 4e-9),
                                               (np.arange(0, 40e-9, 1e-9), 10e-9, 5e-9),
                                               (np.array([]), 0.0, 1e-9)])
def test_window_with_too_few_edges_fails(edges, begin, end):
    with pytest.raises(MeasureError):
        calibration.window_frequency(edges, begin, end)


# settling windows
def test_last_cycles_after_a_step():
    edges = np.concatenate([np.arange(10) / 600e6, 9 / 600e6 + np.arange(1, 9) / 610e6])
    begin, end, whole, first, second = calibration.last_cycles(edges, 6)
    assert begin == pytest.approx(edges[-7]) and end == pytest.approx(edges[-1])
    assert whole == pytest.approx(610e6, rel=1e-9)
    assert first == pytest.approx(610e6, rel=1e-9) and second == pytest.approx(610e6, rel=1e-9)
    _, _, whole, first, second = calibration.last_cycles(edges, 10)
    assert first < whole < second
    assert second == pytest.approx(610e6, rel=1e-9)


def test_last_cycles_of_a_ramp():
    edges = edges_of(lambda time: 600e6 * (1 + 0.002 * time / 20e-9), 20e-9)
    _, _, whole, first, second = calibration.last_cycles(edges, 8)
    assert second / first - 1 == pytest.approx(0.002 * 4 / 600e6 / 20e-9, rel=0.1)


@pytest.mark.parametrize("edges, cycles", [(np.arange(5) * 1e-9, 4), (np.arange(10) * 1e-9, 3),
                                           (np.arange(10) * 1e-9, 4.0),
                                           (np.array([0, 1, 2, 3, 5, 4, 6]) * 1e-9, 4),
                                           (np.array([0, 1, 2, np.nan, 4, 5, 6]) * 1e-9, 4)])
def test_last_cycles_with_too_few_or_garbled_edges_fails(edges, cycles):
    if edges.size == 5:
        calibration.last_cycles(edges, cycles)
        edges = edges[1:]
    with pytest.raises(MeasureError):
        calibration.last_cycles(edges, cycles)


def jittered_windows(jitter, count=4000, cycles=6, frequency=600e6):
    random = np.random.default_rng(7)
    clean = np.arange(cycles + 1) / frequency
    return clean + random.normal(0.0, jitter, (count, cycles + 1))


def test_halves_noise_matches_the_scatter_of_the_halves():
    windows = jittered_windows(0.2e-12)
    noise = np.array([calibration.halves_noise(edges, 6) for edges in windows])
    ratios = np.array([calibration.last_cycles(edges, 6)[4] / calibration.last_cycles(edges, 6)[3] - 1
                       for edges in windows])
    expected = math.sqrt(6) * 0.2e-12 / (3 / 600e6)
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(expected, rel=0.1)
    assert np.std(ratios) == pytest.approx(expected, rel=0.1)


def test_halves_noise_ignores_a_steady_ramp():
    edges = edges_of(lambda time: 600e6 * (1 + 0.002 * time / 20e-9), 20e-9)
    _, _, _, first, second = calibration.last_cycles(edges, 6)
    assert abs(second / first - 1) > 4e-4
    assert calibration.halves_noise(edges, 6) < 1e-5


@pytest.mark.parametrize("edges, cycles", [(np.arange(6) * 1e-9, 6), (np.arange(10) * 1e-9, 3),
                                           (np.array([0, 1, 2, 3, 5, 4, 6]) * 1e-9, 6),
                                           (np.array([0, 1, 2, np.nan, 4, 5, 6]) * 1e-9, 6)])
def test_halves_noise_with_too_few_or_garbled_edges_fails(edges, cycles):
    with pytest.raises(MeasureError):
        calibration.halves_noise(edges, cycles)


@pytest.mark.parametrize("jitter, tolerance", [(0.0, 6e-5), (0.01e-12, 6e-5), (0.3e-12, None),
                                               (1e-12, 1.8e-4)])
def test_window_tolerance_between_its_floor_and_ceiling(jitter, tolerance):
    edges = jittered_windows(jitter, count=1)[0]
    noise = calibration.halves_noise(edges, 6)
    found = calibration.window_tolerance(edges, 6, 6e-5, 2.0, 3.0)
    assert found == pytest.approx(tolerance if tolerance else 2 * noise)
    if tolerance is None:
        assert 6e-5 < found < 1.8e-4


@pytest.mark.parametrize("tolerance, multiple, ceiling", [(0.0, 2.0, 3.0), (6e-5, 0.0, 3.0),
                                                          (6e-5, 2.0, 0.5)])
def test_window_tolerance_with_garbled_settings_fails(tolerance, multiple, ceiling):
    with pytest.raises(MeasureError):
        calibration.window_tolerance(np.arange(7) / 600e6, 6, tolerance, multiple, ceiling)


@pytest.mark.parametrize("first, second", [(600e6, 600.03e6), (600.03e6, 600e6)])
def test_settled_in_either_order(first, second):
    assert calibration.settled(first, second, 6e-5)
    assert not calibration.settled(first, second, 4e-5)


@pytest.mark.parametrize("first, second, tolerance", [(float("nan"), 600e6, 1e-4), (600e6, 0.0, 1e-4),
                                                      (600e6, 600e6, 0.0)])
def test_settled_with_garbled_input_fails(first, second, tolerance):
    with pytest.raises(MeasureError):
        calibration.settled(first, second, tolerance)


# sensitivity
def test_relative_sensitivity_known_answer_and_sign():
    assert calibration.relative_sensitivity(600e6, 603e6, 1.2, 1.212) == pytest.approx(0.5)
    assert calibration.relative_sensitivity(600e6, 597e6, 1.2, 1.212) == pytest.approx(-0.5)
    assert calibration.relative_sensitivity(600e6, 597e6, 1.2, 1.188) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        calibration.relative_sensitivity(600e6, 603e6, 1.2, 1.2)
    with pytest.raises(MeasureError):
        calibration.relative_sensitivity(float("nan"), 603e6, 1.2, 1.212)


@pytest.mark.parametrize("sensitivity", [0.12, -0.07, 0.3])
def test_step_sensitivity_removes_a_linear_drift(sensitivity):
    def window(time, level):
        frequency = (600e6 + 2e13 * time) * (1 + sensitivity * (level / 1.2 - 1))
        return (time, frequency, level)

    found = calibration.step_sensitivity(window(50e-9, 1.2), window(90e-9, 1.212),
                                         window(130e-9, 1.188), window(170e-9, 1.2))
    assert found == pytest.approx(sensitivity, abs=1e-3)


@pytest.mark.parametrize("windows", [
    [(50e-9, 600e6, 1.2), (90e-9, 601e6, 1.212), (130e-9, 599e6, 1.188), (40e-9, 600e6, 1.2)],
    [(50e-9, 600e6, 1.2), (90e-9, 601e6, 1.188), (130e-9, 599e6, 1.212), (170e-9, 600e6, 1.2)],
    [(50e-9, 600e6, 1.2), (90e-9, float("nan"), 1.212), (130e-9, 599e6, 1.188), (170e-9, 600e6, 1.2)],
    [(50e-9, 600e6), (90e-9, 601e6, 1.212), (130e-9, 599e6, 1.188), (170e-9, 600e6, 1.2)],
])
def test_garbled_step_windows_fail(windows):
    with pytest.raises(MeasureError):
        calibration.step_sensitivity(*windows)


# supply tone
def tone_case(sensitivity, lag_deg, f0=600e6, tone=10e6, amplitude=0.01, mean=1.2, stop=130e-9):
    omega = 2 * np.pi * tone
    lag = math.radians(lag_deg)
    frequency = lambda time: f0 * (1 + sensitivity * amplitude / mean * np.sin(omega * time - lag))
    edges = edges_of(frequency, stop, step=0.5e-12)
    times = np.linspace(0, stop, 5001)
    return edges, times, mean + amplitude * np.sin(omega * times)


@pytest.mark.parametrize("sensitivity, lag", [(0.2, 20.0), (0.05, -10.0), (-0.15, 30.0), (0.1, 0.0)])
def test_tone_response_known_answer(sensitivity, lag):
    edges, times, supply = tone_case(sensitivity, lag)
    size, found_lag = calibration.tone_response(edges, times, supply, 10e6, 20e-9, 120e-9)
    assert size == pytest.approx(sensitivity, rel=0.03, abs=2e-3)
    assert found_lag == pytest.approx(lag, abs=2.0)


def test_tone_response_needs_a_whole_cycle_and_a_supply():
    edges, times, supply = tone_case(0.2, 20.0)
    with pytest.raises(MeasureError):
        calibration.tone_response(edges, times, supply, 10e6, 20e-9, 70e-9)
    with pytest.raises(MeasureError):
        calibration.tone_response(edges, times[:5], supply[:5], 10e6, 20e-9, 120e-9)
    with pytest.raises(MeasureError):
        calibration.tone_response(edges, times, np.full_like(times, 1.2), 10e6, 20e-9, 120e-9)
    with pytest.raises(MeasureError):
        calibration.tone_response(edges[:10], times, supply, 10e6, 20e-9, 120e-9)


def test_tone_response_rejects_a_supply_that_stops_following_the_tone():
    edges, times, supply = tone_case(0.2, 20.0)
    held = times > 65e-9
    supply[held] = np.interp(65e-9, times, supply)
    with pytest.raises(MeasureError):
        calibration.tone_response(edges, times, supply, 10e6, 20e-9, 120e-9)


def test_tone_response_takes_a_sine_on_a_slow_drift():
    edges, times, supply = tone_case(0.2, 20.0)
    supply = supply + 2e-3 * (times / times[-1])
    size, _ = calibration.tone_response(edges, times, supply, 10e6, 20e-9, 120e-9)
    assert size == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("sensitivity, lag", [(0.2, 20.0), (-0.15, 30.0), (0.08, -40.0)])
def test_tone_fit_gives_complex_s_and_the_time_interval_error(sensitivity, lag):
    edges, times, supply = tone_case(sensitivity, lag, stop=330e-9)
    found = calibration.tone_fit(edges, times, supply, 10e6, 20e-9, 320e-9)
    expected = sensitivity * np.exp(-1j * math.radians(lag))
    assert found.cycles == 3
    assert found.sensitivity.real == pytest.approx(expected.real, abs=3e-3)
    assert found.sensitivity.imag == pytest.approx(expected.imag, abs=3e-3)
    pp = 2 * abs(sensitivity) * (0.01 / 1.2) / (2 * np.pi * 10e6)
    assert found.tie_pp == pytest.approx(pp, rel=0.03)


def test_tone_fit_puts_a_lagging_term_on_the_negative_imaginary_side():
    edges, times, supply = tone_case(0.2, 45.0)
    found = calibration.tone_fit(edges, times, supply, 10e6, 20e-9, 120e-9)
    assert found.sensitivity.imag < -0.1
    assert found.sensitivity.real > 0.1


def test_tone_fit_takes_whole_cycles_and_a_drift():
    edges, times, supply = tone_case(0.1, 0.0, stop=260e-9)
    drifted = edges + 40e-12 * ((edges - 20e-9) / 100e-9)
    found = calibration.tone_fit(drifted, times, supply, 10e6, 20e-9, 250e-9)
    assert found.cycles == 2
    assert found.tie_pp == pytest.approx(2 * 0.1 * (0.01 / 1.2) / (2 * np.pi * 10e6), rel=0.03)


def test_tone_fit_refuses_garbled_edges():
    edges, times, supply = tone_case(0.2, 20.0)
    with pytest.raises(MeasureError):
        calibration.tone_fit(edges[::-1], times, supply, 10e6, 20e-9, 120e-9)
    with pytest.raises(MeasureError):
        calibration.tone_fit(np.array([np.nan] * 30), times, supply, 10e6, 20e-9, 120e-9)


# bench steps, on a stand-in ring
SUPPLY_SPEC = importlib.util.spec_from_file_location(
    "supply_bench", Path(__file__).resolve().parent.parent / "benches" / "supply.py")
supply_bench = importlib.util.module_from_spec(SUPPLY_SPEC)
SUPPLY_SPEC.loader.exec_module(supply_bench)


class LinearRing:
    """A bench whose ring runs at f0 + slope (vctrl - 0.55), each window one call later."""

    def __init__(self, f0, slope):
        self.bench = supply_bench.Calibration.__new__(supply_bench.Calibration)
        self.bench.target, self.bench.mhz, self.bench.vdd = 600e6, "600", 1.2
        self.bench.vctrl, self.bench.last = 0.55, None
        self.windows = 0
        self.bench.set_vctrl = lambda level: setattr(self.bench, "vctrl", level)
        self.bench.window = self.window
        self.f0, self.slope = f0, slope

    def window(self, kind, label):
        self.windows += 1
        frequency = self.f0 + self.slope * (self.bench.vctrl - 0.55)
        self.bench.last = supply_bench.Window(0.0, 1e-8, frequency, frequency, frequency, 0.0)
        return self.bench.last


def test_acquire_keeps_a_start_window_that_is_on_target():
    ring = LinearRing(600.3e6, 600e6)
    start = ring.window(supply_bench.SUPPLY, "code")
    assert ring.bench.acquire(start) is start
    assert ring.windows == 1


@pytest.mark.parametrize("f0", [594e6, 606e6])
def test_acquire_moves_vctrl_to_the_target_from_either_side(f0):
    ring = LinearRing(f0, 400e6)
    found = ring.bench.acquire(ring.window(supply_bench.SUPPLY, "code"))
    assert abs(found.frequency / 600e6 - 1) <= supply_bench.VCTRL_TOLERANCE
    assert (ring.bench.vctrl > 0.55) == (f0 < 600e6)
    assert ring.bench.vctrl == pytest.approx(0.55 + (600e6 - f0) / 400e6, abs=3.6e-3)


def test_acquire_fails_on_a_ring_that_ignores_vctrl():
    ring = LinearRing(590e6, 0.0)
    with pytest.raises(MeasureError):
        ring.bench.acquire(ring.window(supply_bench.SUPPLY, "code"))


def test_the_deck_runs_trap_with_klu_at_fifty_steps_a_cycle():
    print("checking the supply deck's options and time step")
    levels = {name: 0.0 for name in supply_bench.CONTROLS}
    levels.update(vdd=1.2, vctrl=0.55)
    text = supply_bench.deck("header.spice", "cells.spice", levels, "title", 1 / (50 * 400e6))
    options = [line.split()[1:] for line in text.splitlines() if line.startswith(".options")]
    assert options == [["method=trap", "rshunt=1e12", "klu"]]
    assert [line.split()[-1] for line in text.splitlines() if line.startswith(".tran")] == ["5e-11"]


def test_an_overlong_command_fails_before_it_reaches_ngspice():
    session = supply_bench.Session.__new__(supply_bench.Session)
    with pytest.raises(supply_bench.spice.SimulationError):
        session.command("alter @vvdd[pwl] = [ " + "1e-09 1.2 " * 120 + "]")


# cycle means of the pin's supply
def test_cycle_means_drop_the_ring_ripple_and_keep_the_tone():
    edges = np.arange(1, 121) / 600e6
    times = np.linspace(0, 0.201e-6, 40001)
    tone = 0.01 * np.sin(2 * np.pi * 10e6 * times)
    ripple = 3e-3 * np.sin(2 * np.pi * 1.2e9 * times + 0.3)
    middles, means = calibration.cycle_means(times, 1.2 + tone + ripple, edges)
    assert middles.size == edges.size - 1
    expected = 1.2 + 0.01 * np.sin(2 * np.pi * 10e6 * middles)
    assert np.max(np.abs(means - expected)) < 5e-5


@pytest.mark.parametrize("case", ["short", "backwards", "nan", "outside", "one edge"])
def test_cycle_means_with_garbled_input_fail(case):
    edges = np.arange(1, 21) / 600e6
    times = np.linspace(0, 40e-9, 401)
    values = np.full_like(times, 1.2)
    if case == "short":
        values = values[:-3]
    elif case == "backwards":
        times = times[::-1]
    elif case == "nan":
        values[100] = np.nan
    elif case == "outside":
        edges = edges + 20e-9
    else:
        edges = edges[:1]
    with pytest.raises(MeasureError):
        calibration.cycle_means(times, values, edges)


# tone step of the bench, on a stand-in session
class ToneSession:
    """A session whose ring follows a supply tone with a known S, the pin carrying ring ripple."""

    def __init__(self, sensitivity, lag, tone=True):
        self.sensitivity, self.lag, self.with_tone = sensitivity, lag, tone
        self.now, self.started = 150e-9, None

    def tone(self, amplitude, frequency, start):
        self.started = start

    def advance(self, duration):
        self.now += duration

    def _case(self):
        edges, times, supply = tone_case(self.sensitivity, self.lag, stop=self.now - self.started)
        supply = supply + 2e-3 * np.sin(2 * np.pi * 1.2e9 * times)
        if not self.with_tone:
            supply = np.full_like(supply, 1.2)
        return edges + self.started, times + self.started, supply

    def edges(self):
        return self._case()[0]

    def vector(self, name):
        edges, times, supply = self._case()
        return {"time": times, "vdd": supply}[name]


def tone_bench(session):
    bench = supply_bench.Calibration.__new__(supply_bench.Calibration)
    bench.session, bench.mhz, bench.cycle = session, "600", 1 / 600e6
    bench.waits = {"vdd step": [12e-9, 18e-9, 14e-9]}
    return bench


def test_bench_tone_fit_gives_the_printed_figures():
    session = ToneSession(-0.15, 80.0)
    bench = tone_bench(session)
    begin = bench.start_tone()
    assert begin == pytest.approx(session.started + 18e-9)
    found = bench.fit_tone(begin, 1)
    expected = -0.15 * np.exp(-1j * math.radians(80.0))
    figures = supply_bench.tone_figures(found, "600")
    print("tone figures", figures)
    assert set(figures) == {"s10_mag_600", "s10_re_600", "s10_im_600", "tie_pp_ps_600"}
    assert figures["s10_re_600"] == pytest.approx(expected.real, abs=4e-3)
    assert figures["s10_im_600"] == pytest.approx(expected.imag, abs=4e-3)
    assert figures["s10_mag_600"] == pytest.approx(0.15, abs=4e-3)
    pp = 2 * 0.15 * (0.01 / 1.2) / (2 * np.pi * 10e6) * 1e12
    assert figures["tie_pp_ps_600"] == pytest.approx(pp, rel=0.05)


def test_bench_tone_check_over_two_cycles_has_its_own_names():
    session = ToneSession(0.1, 30.0)
    bench = tone_bench(session)
    begin = bench.start_tone()
    one = bench.fit_tone(begin, 1)
    two = bench.fit_tone(begin, 2)
    assert two.cycles == 2
    assert abs(two.sensitivity - one.sensitivity) < 4e-3
    assert set(supply_bench.tone_figures(two, "400", "_cycles2")) == {
        "s10_mag_400_cycles2", "s10_re_400_cycles2", "s10_im_400_cycles2", "tie_pp_ps_400_cycles2"}


def test_a_failed_tone_fit_fails_the_bench():
    bench = tone_bench(ToneSession(0.1, 30.0, tone=False))
    with pytest.raises(MeasureError):
        bench.fit_tone(bench.start_tone(), 1)
    with pytest.raises(MeasureError):
        supply_bench.tone_figures(None, "600")


def test_report_prints_the_other_frequency_and_then_fails(capsys):
    found = {"sens_600": 0.05, "code_600": -6, "s10_mag_600": 0.149, "cpu_s_600": 300.0}
    with pytest.raises(MeasureError):
        supply_bench.report({600e6: found}, ["400 MHz: MeasureError: the supply carries no tone"])
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "sens_600 = 0.0500"
    assert "s10_mag_600 = 0.149" in printed
    assert printed[-1] == "cpu_s = 300"


def test_report_puts_both_judged_rows_first():
    import contextlib
    import io
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        supply_bench.report({600e6: {"sens_600": 0.1, "cpu_s_600": 2.0},
                             400e6: {"sens_400": 0.2, "cpu_s_400": 1.0}}, [])
    assert text.getvalue().splitlines()[:2] == ["sens_400 = 0.2000", "sens_600 = 0.1000"]
    assert text.getvalue().splitlines()[-1] == "cpu_s = 3"
