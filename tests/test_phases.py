"""Phase spacing and duty against signals with known answers"""

import numpy as np
import pytest

from biar import measure, phases
from biar.measure import MeasureError

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY


def square(delay_deg=0.0, duty=0.5, stop=12e-9, step=1e-12, high=1.2, edge=50e-12):
    """A clock with linear edges, rising at delay_deg and high for duty of the period."""
    time = np.arange(0.0, stop, step)
    low = (1.0 - duty) / 2
    cycle = (time * FREQUENCY - delay_deg / 360.0 + low) % 1.0 - low
    ramp = edge * FREQUENCY
    return time, high * np.clip(np.minimum(cycle, duty - cycle) / ramp + 0.5, 0.0, 1.0)


def phase_edges(errors_deg, start=3e-9, stop=10e-9):
    """Rising edges of the eight phases, each late on its slot by its error."""
    edges = []
    for index, error in enumerate(errors_deg):
        time, value = square(45.0 * index + error)
        found = measure.crossings(time, value, 0.6)
        edges.append(found[(found >= start) & (found <= stop)])
    return edges


# spacing
def test_even_phases_have_no_error():
    result = phases.spacing_summary(phase_edges([0.0] * 8))
    assert result["spacing_err_deg"] == pytest.approx(0.0, abs=0.01)


def test_one_late_phase_gives_known_slot_and_adjacent_errors():
    errors = [0.0, 0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0]
    slot, adjacent = phases.spacing_errors(phases.phase_offsets(phase_edges(errors)))
    assert slot[3] == pytest.approx(1.75, abs=0.01)
    assert slot[0] == pytest.approx(-0.25, abs=0.01)
    assert adjacent[2] == pytest.approx(2.0, abs=0.01)
    assert adjacent[3] == pytest.approx(-2.0, abs=0.01)
    result = phases.spacing_summary(phase_edges(errors))
    assert result["slot_err_deg"] == pytest.approx(1.75, abs=0.01)
    assert result["adjacent_err_deg"] == pytest.approx(2.0, abs=0.01)
    assert result["spacing_err_deg"] == pytest.approx(2.0, abs=0.01)


def test_a_uniform_offset_is_no_error():
    result = phases.spacing_summary(phase_edges([7.0] * 8))
    assert result["spacing_err_deg"] == pytest.approx(0.0, abs=0.01)


def test_swapped_phases_show_up():
    edges = phase_edges([0.0] * 8)
    edges[1], edges[2] = edges[2], edges[1]
    assert phases.spacing_summary(edges)["adjacent_err_deg"] == pytest.approx(90.0, abs=0.1)


def test_offsets_are_in_degrees_of_the_period():
    offsets = phases.phase_offsets(phase_edges([0.0, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0, -1.5]))
    assert offsets[1] == pytest.approx(48.0, abs=0.01)
    assert offsets[7] == pytest.approx(313.5, abs=0.01)


@pytest.mark.parametrize("errors", [
    [0.0, 3.0, 0.0, 0.0, 0.0, -1.0, 0.0, 0.0],
    [0.0, -1.0, 0.0, 0.0, 0.0, 3.0, 0.0, 0.0],
])
def test_the_worst_slot_is_found_in_either_order(errors):
    result = phases.spacing_summary(phase_edges(errors))
    assert result["slot_err_deg"] == pytest.approx(2.75, abs=0.01)
    assert result["adjacent_err_deg"] == pytest.approx(3.0, abs=0.01)


# duty
@pytest.mark.parametrize("duty", [0.3, 0.475, 0.5, 0.53])
def test_duty_of_known_squares(duty):
    time, value = square(duty=duty)
    assert phases.duty_cycle(time, value, 0.6, 2e-9, 11e-9) == pytest.approx(100 * duty, abs=0.01)


def test_duty_is_not_its_complement():
    time, value = square(duty=0.3)
    assert phases.duty_cycle(time, value, 0.6, 2e-9, 11e-9) < 50


# missing or garbled input
def test_seven_phases_fail():
    with pytest.raises(MeasureError):
        phases.phase_offsets(phase_edges([0.0] * 8)[:7])


def test_a_phase_without_edges_fails():
    edges = phase_edges([0.0] * 8)
    edges[4] = np.array([])
    with pytest.raises(MeasureError):
        phases.phase_offsets(edges)


def test_a_missing_edge_in_a_cycle_fails():
    edges = phase_edges([0.0] * 8)
    edges[6] = np.delete(edges[6], 2)
    with pytest.raises(MeasureError):
        phases.phase_offsets(edges)


@pytest.mark.parametrize("bad", [np.array([1e-9, np.nan, 3e-9]), np.array([3e-9, 2e-9, 1e-9])])
def test_garbled_edges_fail(bad):
    edges = phase_edges([0.0] * 8)
    edges[0] = bad
    with pytest.raises(MeasureError):
        phases.phase_offsets(edges)


def test_a_moving_period_fails():
    with pytest.raises(MeasureError):
        phases.cycle_period([0.0, 1e-9, 2e-9, 3.5e-9])


def test_offsets_of_the_wrong_shape_fail():
    with pytest.raises(MeasureError):
        phases.spacing_errors([0.0, 45.0, 90.0])


def test_duty_with_one_edge_fails():
    time, value = square(stop=1.2e-9)
    with pytest.raises(MeasureError):
        phases.duty_cycle(time, value, 0.6, 0.0, 1.2e-9)


def test_duty_of_a_flat_trace_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        phases.duty_cycle(time, np.full(time.size, 1.2), 0.6, 0.0, 10e-9)
