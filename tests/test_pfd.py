"""Measurements of the detector charge bench"""

import numpy as np
import pytest

from biar import pfd
from biar.measure import MeasureError

PERIOD = 40e-9
UP = 25e-6
DOWN = 10e-6


def uneven_axis(cycles, points=4000, seed=5):
    """A rising time axis with uneven steps, as ngspice writes one."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, cycles * points)
    axis = np.concatenate([[0.0], np.cumsum(steps)])
    return axis * (cycles * PERIOD / axis[-1])


def pump_trace(axis, up_width=20e-9, down_width=2e-9, ramp=50e-12):
    """Up for up_width from 10 ns into each period and down for down_width from 2 ns, with real edges."""
    phase = np.mod(axis, PERIOD)

    def pulse(start, width):
        rise = np.clip((phase - start) / ramp, 0, 1)
        fall = np.clip((phase - start - width) / ramp, 0, 1)
        return rise - fall

    return UP * pulse(10e-9, up_width) - DOWN * pulse(2e-9, down_width)


def table(cycles=4):
    axis = uneven_axis(cycles)
    current = pump_trace(axis)
    return {"time": axis, "v(ref)": np.zeros_like(axis), "v(fb)": np.zeros_like(axis),
            "v(up)": np.zeros_like(axis), "v(dn)": np.zeros_like(axis), "i(vsense)": current}


# charge per period
def test_a_pump_trace_gives_its_charge_in_every_period():
    print("25 uA for 20 ns and -10 uA for 2 ns each period: +480 fC")
    axis = uneven_axis(4)
    starts = (np.arange(3) + 0.37) * PERIOD
    charges = pfd.period_charges(axis, pump_trace(axis), starts, PERIOD)
    assert charges == pytest.approx([UP * 20e-9 - DOWN * 2e-9] * 3, rel=1e-3)


def test_the_charge_follows_the_current_in_size_and_sign():
    print("doubled and reversed currents")
    axis = uneven_axis(3)
    once = pfd.period_charges(axis, pump_trace(axis), [0.5 * PERIOD])[0]
    twice = pfd.period_charges(axis, 2 * pump_trace(axis), [0.5 * PERIOD])[0]
    reversed_ = pfd.period_charges(axis, -pump_trace(axis), [0.5 * PERIOD])[0]
    assert once == pytest.approx(480e-15, rel=1e-3)
    assert twice == pytest.approx(2 * once, rel=1e-9)
    assert reversed_ == pytest.approx(-once, rel=1e-9)


def test_the_charge_is_exact_between_samples():
    print("a triangle cut inside its segments")
    axis = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert pfd.charge_at(axis, current, [0.5, 2.0, 4.0]) == pytest.approx([0.25, 3.0, 6.0])


def test_a_period_beyond_the_trace_fails():
    axis = uneven_axis(2)
    with pytest.raises(MeasureError):
        pfd.period_charges(axis, pump_trace(axis), [1.5 * PERIOD])


# sign
def test_wrong_signs_are_counted_in_either_order():
    print("two of four cases pump the wrong way")
    cases = [(1e-9, [24.5e-15, 24.1e-15]), (-1e-9, [-24.7e-15, -25.0e-15]), (-19e-9, [469e-15, 480e-15]),
             (19e-9, [120e-15, -3.1e-15])]
    assert pfd.wrong_sign(cases) == 2
    assert pfd.wrong_sign(reversed(cases)) == 2
    assert pfd.wrong_sign([(-0.5e-9, [-13.6e-15]), (5e-9, [120e-15, 80e-15])]) == 0
    assert pfd.wrong_sign([(5e-9, [120e-15, 80e-15]), (-0.5e-9, [-13.6e-15, 13.6e-15])]) == 1


def test_one_wrong_period_makes_the_case_wrong_in_either_place():
    print("a ringing pump that reads right in one period and wrong in the other")
    assert pfd.wrong_sign([(-5e-9, [-13e-15, 1.8e-15])]) == 1
    assert pfd.wrong_sign([(-5e-9, [1.8e-15, -13e-15])]) == 1


def test_zero_charge_counts_as_wrong():
    assert pfd.wrong_sign([(2e-9, [0.0]), (-2e-9, [-0.0])]) == 2


@pytest.mark.parametrize("cases", [[(0.0, [1e-15])], [(1e-9, [np.nan])], [(np.inf, [1e-15])],
                                   [(1e-9, [])]])
def test_an_aligned_empty_or_garbled_case_fails(cases):
    with pytest.raises(MeasureError):
        pfd.wrong_sign(cases)


# reset width
def test_the_pulse_width_is_taken_at_the_level():
    print("a 200 ps pulse with 40 ps edges after 1 ns")
    axis = np.linspace(0, 3e-9, 3001)
    value = np.interp(axis, [0, 1.1e-9, 1.14e-9, 1.3e-9, 1.34e-9, 3e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert pfd.pulse_width(axis, value, 0.6, 1e-9) == pytest.approx(200e-12, abs=1e-15)


def test_a_missing_or_endless_pulse_fails():
    axis = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasureError):
        pfd.pulse_width(axis, np.zeros_like(axis), 0.6, 1e-9)
    with pytest.raises(MeasureError):
        pfd.pulse_width(axis, np.where(axis > 2e-9, 1.2, 0.0), 0.6, 1e-9)


# tables
def test_a_complete_table_passes_with_repeated_points_dropped():
    columns = table()
    columns = {name: np.insert(values, 10, values[10]) for name, values in columns.items()}
    checked = pfd.check_table(columns)
    assert np.all(np.diff(checked["time"]) > 0)


@pytest.mark.parametrize("case", ["empty", "nan", "length", "column", "falling"])
def test_a_garbled_table_fails(case):
    columns = table()
    if case == "empty":
        columns = {name: np.array([]) for name in columns}
    elif case == "nan":
        columns["i(vsense)"][100] = np.nan
    elif case == "length":
        columns["i(vsense)"] = columns["i(vsense)"][:-1]
    elif case == "column":
        del columns["i(vsense)"]
    else:
        columns["time"][50], columns["time"][51] = columns["time"][51], columns["time"][50]
    with pytest.raises(MeasureError):
        checked = pfd.check_table(columns)
        pfd.period_charges(checked["time"], checked["i(vsense)"], [0.5 * PERIOD])


# names
def test_cases_are_named_by_ring_frequency_side_and_offset():
    assert pfd.case_name(600e6, -10e-9) == "q_600_lead_10ns_fc"
    assert pfd.case_name(400e6, 0.5e-9) == "q_400_lag_0p5ns_fc"
    with pytest.raises(MeasureError):
        pfd.case_name(400e6, 0.0)
