"""Measurements of the reference spur bench"""

import math

import numpy as np
import pytest

from biar import pump
from biar.measure import MeasureError

FREF = 25e6
PERIOD = 1 / FREF


def uneven_axis(cycles, points=3000, seed=3):
    """A rising time axis with uneven steps, as ngspice writes one."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, cycles * points)
    axis = np.concatenate([[0.0], np.cumsum(steps)])
    return axis * (cycles * PERIOD / axis[-1])


# tone fit
def test_tones_come_back_as_peak_amplitudes_with_the_drift_removed():
    print("fitting two tones on a drifting vctrl")
    axis = uneven_axis(10)
    value = (0.55 + 2e-3 * np.cos(2 * np.pi * FREF * axis + 0.3)
             + 0.5e-3 * np.sin(2 * np.pi * 2 * FREF * axis) + 4e3 * axis)
    amplitudes, mean, slope = pump.tone_fit(axis, value, FREF, 2 * PERIOD, 8)
    assert amplitudes[0] == pytest.approx(2e-3, rel=2e-3)
    assert amplitudes[1] == pytest.approx(0.5e-3, rel=5e-3)
    assert mean == pytest.approx(0.55 + 4e3 * 6 * PERIOD, abs=2e-6)
    assert slope == pytest.approx(4e3, rel=1e-2)


def test_a_pulse_train_gives_its_fourier_amplitude():
    print("fitting the fundamental of 2 ns pulses, 10 mV high, every 40 ns")
    axis = np.linspace(0, 12 * PERIOD, 12 * 4000 + 1)
    width = 2e-9
    value = np.where(np.mod(axis - 5e-9, PERIOD) < width, 10e-3, 0.0)
    amplitudes, _, _ = pump.tone_fit(axis, value, FREF, 2 * PERIOD, 8)
    expected = [2 * 10e-3 / (math.pi * harmonic) * math.sin(math.pi * harmonic * width / PERIOD)
                for harmonic in (1, 2)]
    assert amplitudes[0] == pytest.approx(expected[0], rel=1e-2)
    assert amplitudes[1] == pytest.approx(expected[1], rel=1e-2)


def test_a_falling_ramp_leaves_no_tone():
    axis = uneven_axis(9)
    amplitudes, _, slope = pump.tone_fit(axis, 0.6 - 2e4 * axis, FREF, PERIOD, 8)
    assert max(amplitudes) < 1e-9
    assert slope == pytest.approx(-2e4, rel=1e-6)


@pytest.mark.parametrize("case", ["late window", "early window", "half cycles", "one cycle", "nan",
                                  "falling time", "lengths", "frequency"])
def test_a_garbled_trace_or_window_fails(case):
    axis = uneven_axis(9)
    value = 0.55 + 1e-3 * np.sin(2 * np.pi * FREF * axis)
    frequency, start, cycles = FREF, PERIOD, 8
    if case == "late window":
        start = 2 * PERIOD
    elif case == "early window":
        start = -PERIOD
    elif case == "half cycles":
        cycles = 7.5
    elif case == "one cycle":
        cycles = 1
    elif case == "nan":
        value[100] = np.nan
    elif case == "falling time":
        axis[50], axis[51] = axis[51], axis[50]
    elif case == "lengths":
        value = value[:-1]
    else:
        frequency = 0.0
    with pytest.raises(MeasureError):
        pump.tone_fit(axis, value, frequency, start, cycles)


def test_a_table_without_vctrl_fails():
    axis = uneven_axis(9)
    with pytest.raises(KeyError):
        pump.window_tones({"time": axis, "v(vbuf)": np.zeros_like(axis)}, 9 * PERIOD)


# spur
def test_the_spur_is_the_fm_sideband_in_decibels():
    print("spur of 1 mV at 25 MHz with 500 MHz/V: -40 dBc")
    assert pump.spur_dbc(500e6, 1e-3, 25e6) == pytest.approx(-40.0, abs=1e-9)
    assert pump.spur_dbc(500e6, 2e-3, 25e6) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)
    assert pump.spur_dbc(500e6, 1e-3, 50e6) == pytest.approx(-40.0 - 20 * math.log10(2), abs=1e-9)


def test_the_spur_matches_the_spectrum_of_a_modulated_carrier():
    print("sideband of a carrier at 1000 Hz, 50 Hz away, index 0.1, against the formula")
    rate, carrier, offset, deviation = 8000, 1000, 50, 5.0
    axis = np.arange(rate) / rate
    signal = np.cos(2 * np.pi * carrier * axis + deviation / offset * np.sin(2 * np.pi * offset * axis))
    spectrum = np.abs(np.fft.rfft(signal))
    measured = 20 * math.log10(spectrum[carrier + offset] / spectrum[carrier])
    assert pump.spur_dbc(deviation, 1.0, offset) == pytest.approx(measured, abs=0.05)


@pytest.mark.parametrize("kv, amplitude, offset", [(0, 1e-3, 25e6), (-5e8, 1e-3, 25e6), (5e8, 0, 25e6),
                                                    (5e8, float("nan"), 25e6), (5e8, 1e-3, 0),
                                                    (float("inf"), 1e-3, 25e6)])
def test_a_spur_without_a_positive_input_fails(kv, amplitude, offset):
    with pytest.raises(MeasureError):
        pump.spur_dbc(kv, amplitude, offset)


# mismatch
def test_mismatch_is_signed_against_the_mean():
    print("up 26 uA, down 24 uA: +8%")
    assert pump.mismatch_pct(26e-6, 24e-6) == pytest.approx(8.0, abs=1e-9)
    assert pump.mismatch_pct(24e-6, 26e-6) == pytest.approx(-8.0, abs=1e-9)
    assert pump.mismatch_pct(25e-6, 25e-6) == 0


@pytest.mark.parametrize("up, down", [(0, 25e-6), (25e-6, -1e-6), (float("nan"), 25e-6), (25e-6, None)])
def test_mismatch_without_two_currents_fails(up, down):
    with pytest.raises((MeasureError, TypeError)):
        pump.mismatch_pct(up, down)


@pytest.mark.parametrize("values, expected", [({0: 1.0, 1: -3.0, 2: 2.0}, (1, -3.0)),
                                              ({0: -3.0, 1: 1.0, 2: 2.0}, (0, -3.0)),
                                              ({0: 2.0, 1: 1.0, 2: -3.0}, (2, -3.0)),
                                              ({0: 2.5, 1: -2.0}, (0, 2.5)),
                                              ({0: -2.0, 1: 2.5}, (1, 2.5))])
def test_the_worst_trim_keeps_its_sign_in_any_order(values, expected):
    assert pump.worst(values) == expected


def test_no_trim_or_a_nan_fails():
    with pytest.raises(MeasureError):
        pump.worst({})
    with pytest.raises(MeasureError):
        pump.worst({0: 1.0, 1: float("nan")})


# steady state
@pytest.mark.parametrize("first, second, agree", [(1.00e-3, 1.04e-3, True), (1.04e-3, 1.00e-3, True),
                                                  (1.00e-3, 1.20e-3, False), (1.20e-3, 1.00e-3, False),
                                                  (4e-6, 8e-6, True), (8e-6, 40e-6, False)])
def test_halves_agree_within_five_percent_in_either_order(first, second, agree):
    assert pump.halves_agree(first, second) is agree


def test_a_negative_or_missing_half_fails():
    with pytest.raises(MeasureError):
        pump.halves_agree(-1e-3, 1e-3)
    with pytest.raises(MeasureError):
        pump.halves_agree(float("nan"), 1e-3)


def test_pieces_end_half_a_cycle_past_every_fourth_edge():
    pieces = pump.ripple_pieces(10e-9)
    assert pieces[0] == pytest.approx(10e-9 + 12.5 * PERIOD)
    assert np.allclose(np.diff(pieces), 4 * PERIOD)
    assert pieces[-1] == pytest.approx(10e-9 + 40.5 * PERIOD)


def test_the_lock_offset_is_fb_minus_ref():
    print("fb 30 ps after ref: +30 ps")
    axis = np.linspace(0, 12 * PERIOD, 12 * 2000 + 1)

    def square(delay):
        knots, levels = [0.0], [0.0]
        for edge in 5e-9 + delay + PERIOD * np.arange(12):
            knots += [edge, edge + 50e-12, edge + 0.5 * PERIOD, edge + 0.5 * PERIOD + 50e-12]
            levels += [0.0, 1.2, 1.2, 0.0]
        return np.interp(axis, knots, levels)

    table = {"time": axis, "v(ref)": square(0.0), "v(fb)": square(30e-12)}
    assert pump.lock_offset(table, 1.2, 11 * PERIOD) == pytest.approx(30e-12, abs=2e-12)
    table["v(fb)"] = square(-30e-12)
    assert pump.lock_offset(table, 1.2, 11 * PERIOD) == pytest.approx(-30e-12, abs=2e-12)


# tail of the static phase offset
def filter_response(charge, values, cycles, points=2000):
    """vctrl and C1 of the filter under a charge at the start of every reference period, exactly."""
    resistance, c1, c2 = values
    matrix = np.array([[-1 / (resistance * c2), 1 / (resistance * c2)],
                       [1 / (resistance * c1), -1 / (resistance * c1)]])
    roots, vectors = np.linalg.eig(matrix)
    step = PERIOD / points
    propagate = (vectors @ np.diag(np.exp(roots * step)) @ np.linalg.inv(vectors)).real
    state = np.zeros(2)
    trace = []
    for _ in range(cycles):
        state = state + np.array([charge / c2, 0.0])
        for _ in range(points):
            trace.append(state.copy())
            state = propagate @ state
    trace = np.array(trace)
    return np.arange(len(trace)) * step, trace[:, 0], trace[:, 1]


def test_the_tail_estimate_matches_a_charge_train_through_the_filter():
    print("charge of 0.1 fC every reference edge into R = 11 kohm, C1 = 60 pF, C2 = 2.5 pF")
    values = (11e3, 60e-12, 2.5e-12)
    charge = 0.1e-15
    axis, vctrl, middle = filter_response(charge, values, 24)
    start = 12 * PERIOD + 1e-12
    amplitudes, _, _ = pump.tone_fit(axis, vctrl, FREF, start, 10)
    _, _, slope = pump.tone_fit(axis, middle, FREF, start, 10, harmonics=0, order=1)
    assert slope == pytest.approx(charge * FREF / (values[1] + values[2]), rel=0.05)
    assert pump.tail_ripple(charge * FREF / (values[1] + values[2]), values) == pytest.approx(amplitudes[0],
                                                                                              rel=0.03)
    assert pump.tail_ripple(-25.0, values) == pytest.approx(pump.tail_ripple(25.0, values))


def test_the_tail_needs_real_filter_values():
    with pytest.raises(MeasureError):
        pump.tail_ripple(25.0, (11e3, 0.0, 2.5e-12))
    with pytest.raises(MeasureError):
        pump.tail_ripple(float("nan"), (11e3, 60e-12, 2.5e-12))
