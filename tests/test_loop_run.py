"""Measurements of the two-run loop bench"""

import numpy as np
import pytest

from biar import loop_run, netlist
from biar.measure import MeasureError

CELLS = """* two cells
.subckt pfd vdd vss ref fb pd vforce up upb
+ dn dnb
xa up ref vss vss sg13_lv_nmos w=1u l=0.13u
.ends pfd
.subckt top a b vss
cw_a a vss 2f
cw_b b vss 3f
.ends top
"""


# netlist helpers
def test_ports_follow_continuation_lines():
    assert loop_run.subckt_ports(CELLS, "pfd") == ["vdd", "vss", "ref", "fb", "pd", "vforce", "up",
                                                   "upb", "dn", "dnb"]
    with pytest.raises(netlist.NetlistError):
        loop_run.subckt_ports(CELLS, "ring")


def test_instance_wires_by_name_and_fails_on_an_unknown_port():
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "pd": "pd", "vforce": "vforce",
            "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}
    line = loop_run.instance("xpfd", "pfd", loop_run.subckt_ports(CELLS, "pfd"), nets)
    assert line == "xpfd vdd 0 ref fb pd vforce up upb dn dnb pfd"
    del nets["vforce"]
    with pytest.raises(netlist.NetlistError):
        loop_run.instance("xpfd", "pfd", loop_run.subckt_ports(CELLS, "pfd"), nets)


def test_wire_loads_are_copied_and_a_missing_one_fails():
    assert loop_run.wire_loads(CELLS, ("a", "b")) == "cw_a a 0 2f\ncw_b b 0 3f"
    with pytest.raises(netlist.NetlistError):
        loop_run.wire_loads(CELLS, ("a", "c"))


# ring fit
def test_fit_finds_the_lock_point_of_a_known_curve():
    levels = [0.50, 0.55, 0.60]
    curve = [lambda v: 600e6 + 480e6 * (v - 0.56) + 200e6 * (v - 0.56) ** 2]
    freqs = [curve[0](level) for level in levels]
    vlock, kv, curvature = loop_run.fit_lock(levels, freqs, 600e6)
    assert vlock == pytest.approx(0.56, abs=1e-6)
    assert kv == pytest.approx(480e6, rel=1e-6)
    assert curvature == pytest.approx(200e6, rel=1e-6)


@pytest.mark.parametrize("levels, freqs", [
    ([0.5, 0.55], [590e6, 610e6]),
    ([0.5, 0.55, 0.6], [610e6, 600e6, 590e6]),
    ([0.5, 0.55, 0.6], [400e6, 410e6, 420e6]),
    ([0.5, 0.55, 0.6], [590e6, float("nan"), 610e6]),
    ([0.6, 0.55, 0.5], [590e6, 600e6, 610e6]),
])
def test_fit_refuses_bad_points(levels, freqs):
    with pytest.raises(MeasureError):
        loop_run.fit_lock(levels, freqs, 600e6)


def test_frequencies_come_from_the_end_of_each_window():
    time = np.arange(0, 40e-9, 2e-12)
    frequency = np.where(time < 20e-9, 500e6, 600e6)
    phase = np.cumsum(frequency) * 2e-12
    node = 0.6 + 0.5 * np.sin(2 * np.pi * phase)
    found = loop_run.window_frequencies(time, node, 1.2, [(0, 20e-9), (20e-9, 40e-9)])
    assert found == pytest.approx([500e6, 600e6], rel=2e-3)


# settling
def test_settle_point_waits_for_the_earliest_time_and_the_spread():
    ref = np.arange(60) * 40e-9
    errors = -50e-12 * np.exp(-np.arange(60) / 8.0) - 30e-12
    index = loop_run.settle_point(ref, errors, 1e-6)
    assert ref[index] >= 1e-6
    assert np.ptp(errors[index - 9:index + 1]) < 2e-12
    assert np.ptp(errors[index - 10:index]) >= 2e-12 or ref[index - 1] < 1e-6


def test_settle_point_is_not_fooled_by_an_undershoot():
    # across the undershoot the error changes by under 2 ps over ten cycles, yet spreads within them
    cycles = np.arange(150)
    errors = -80e-12 - 100e-12 * np.cos(2 * np.pi * cycles / 30) * np.exp(-cycles / 15)
    ref = cycles * 40e-9
    change = np.abs(errors[10:] - errors[:-10])
    turning = int(np.argmax(change < 2e-12)) + 10
    index = loop_run.settle_point(ref, errors, 0.0)
    assert np.ptp(errors[turning - 9:turning + 1]) > 2e-12
    assert index > turning + 20
    assert np.ptp(errors[index - 9:index + 1]) < 2e-12


def test_settle_point_fails_when_never_settled():
    ref = np.arange(40) * 40e-9
    errors = 10e-12 * (-1.0) ** np.arange(40)
    with pytest.raises(MeasureError):
        loop_run.settle_point(ref, errors, 0.0)
    with pytest.raises(MeasureError):
        loop_run.settle_point(ref, errors[:-1], 0.0)


# ring cycles per fb period
def test_cycle_counts_per_fb_period():
    ring = np.arange(0, 200e-9, 1 / 600e6) + 0.3e-9
    fb = np.array([0.0, 40e-9, 80e-9, 120e-9])
    assert loop_run.cycle_counts(fb, ring) == [24, 24, 24]
    extra = np.sort(np.append(ring, 60.1e-9))
    assert loop_run.cycle_counts(fb, extra) == [24, 25, 24]
    with pytest.raises(MeasureError):
        loop_run.cycle_counts([0.0], ring)


# step response
def test_a_decaying_step_passes_in_both_signs():
    errors = -1e-9 * np.exp(-np.arange(11) / 3)
    loop_run.check_step(errors)
    loop_run.check_step(-errors)


@pytest.mark.parametrize("errors", [
    -1e-9 * np.exp(np.arange(11) / 10),
    -1e-9 * np.exp(-np.arange(11) / 30),
    np.array([-1e-9, 0.5e-9, 0.1e-9, 0.0]),
    np.array([0.0, 0.0, 0.0]),
    np.array([-1e-9, -0.5e-9]),
])
def test_a_step_that_grows_stalls_or_flips_fails(errors):
    with pytest.raises(MeasureError):
        loop_run.check_step(errors)


def test_step_error_in_percent_of_the_step_either_order():
    transistor = np.array([-1000, -600, -300, -100]) * 1e-12
    model = np.array([-1000, -650, -320, -60]) * 1e-12
    assert loop_run.step_error(model, transistor, -1e-9) == pytest.approx(5.0)
    assert loop_run.step_error(transistor, model, -1e-9) == pytest.approx(5.0)
    assert loop_run.step_error(model[::-1], transistor[::-1], 1e-9) == pytest.approx(5.0)


@pytest.mark.parametrize("model, step", [
    (np.array([1.0, 2.0]), 1.0),
    (np.array([1.0, np.nan, 3.0]), 1.0),
    (np.array([1.0, 2.0, 3.0]), 0.0),
])
def test_step_error_fails_on_garbled_responses(model, step):
    with pytest.raises(MeasureError):
        loop_run.step_error(model, np.array([1.0, 2.0, 3.0]), step)


def test_spice_values_with_suffixes():
    assert loop_run.spice_value("15f") == pytest.approx(15e-15)
    assert loop_run.spice_value("2.5p") == pytest.approx(2.5e-12)
    assert loop_run.spice_value("11k") == pytest.approx(11e3)
    assert loop_run.spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        loop_run.spice_value("fast")


# start presets
def test_start_presets_cancel_a_known_kick():
    values = (11e3, 60e-12, 2.7e-12)
    tau = 11e3 * 60e-12 * 2.7e-12 / 62.7e-12
    charge, elapsed = 110e-15, 40e-9

    def after_kick(vctrl, mid):
        common = (2.7e-12 * vctrl + 60e-12 * mid) / 62.7e-12 + charge / 62.7e-12
        difference = (vctrl - mid + charge / 2.7e-12) * np.exp(-elapsed / tau)
        return common + 60 / 62.7 * difference, common - 2.7 / 62.7 * difference

    target = (0.5376, 0.5375)
    preset = loop_run.start_presets(target, after_kick(*target), elapsed, values)
    assert after_kick(*preset) == pytest.approx(target, abs=1e-7)
    assert preset[0] < target[0] - 0.02
    assert loop_run.start_presets(target, target, elapsed, values) == pytest.approx(target, abs=1e-9)


def test_a_second_correction_reaches_a_kick_that_follows_the_preset():
    values = (11e3, 60e-12, 2.7e-12)
    tau = 11e3 * 60e-12 * 2.7e-12 / 62.7e-12

    def after_kick(pair, elapsed):
        charge = 110e-15 * (1 + 2 * (0.58 - pair[0]))
        common = (2.7e-12 * pair[0] + 60e-12 * pair[1]) / 62.7e-12 + charge / 62.7e-12
        difference = (pair[0] - pair[1] + charge / 2.7e-12) * np.exp(-elapsed / tau)
        return common + 60 / 62.7 * difference, common - 2.7 / 62.7 * difference

    target = (0.5812, 0.5811)
    first = loop_run.start_presets(target, after_kick(target, 50e-9), 50e-9, values)
    miss = abs(after_kick(first, 30e-9)[0] - target[0])
    assert miss > 1e-3
    second = loop_run.start_presets(target, after_kick(first, 30e-9), 30e-9, values, first)
    assert abs(after_kick(second, 30e-9)[0] - target[0]) < 0.2 * miss


# charge per pulse
def test_event_charges_integrate_round_each_edge():
    time = np.arange(0, 200e-9, 5e-12)
    edges = np.array([30e-9, 70e-9, 110e-9])
    current = np.zeros_like(time)
    for edge, amplitude in zip(edges, (1e-6, -2e-6, 3e-6)):
        current[(time >= edge) & (time < edge + 1e-9)] = amplitude
    charges = loop_run.event_charges(time, current, edges)
    assert charges == pytest.approx([1e-15, -2e-15, 3e-15], rel=0.02)
    with pytest.raises(MeasureError):
        loop_run.event_charges(time, current, [190e-9])
    with pytest.raises(MeasureError):
        loop_run.event_charges(time[::-1], current, edges)


def test_pulse_currents_take_each_side_from_its_own_event():
    lock_error, lock_charge = -100e-12, -2e-15
    errors = np.array([lock_error] * 6)
    charges = np.array([lock_charge] * 6)
    errors[2], charges[2] = lock_error - 1e-9, lock_charge - 47e-15
    errors[5], charges[5] = lock_error + 1e-9, lock_charge + 61e-15
    up, down = loop_run.pulse_currents(charges, errors)
    assert up == pytest.approx(61e-6)
    assert down == pytest.approx(47e-6)


@pytest.mark.parametrize("change", ["sign", "count", "nan", "error"])
def test_pulse_currents_refuse_bad_events(change):
    errors = np.array([0.0, 0.0, -1e-9, 0.0, 0.0, 1e-9])
    charges = np.array([0.0, 0.0, -50e-15, 0.0, 0.0, 60e-15])
    if change == "sign":
        charges[2] = 50e-15
    elif change == "count":
        errors, charges = errors[:-1], charges[:-1]
    elif change == "nan":
        charges[5] = np.nan
    else:
        errors[2] = 1e-9
    with pytest.raises(MeasureError):
        loop_run.pulse_currents(charges, errors)


def test_a_reference_with_no_edge_holds_low():
    assert loop_run.reference(None).splitlines()[0] == "vrefsrc refsrc 0 0"
    assert "pulse(" in loop_run.reference(10e-9).splitlines()[0]


def test_frequency_lag_of_a_known_first_order_response():
    tau, before, after, step = 1.2e-9, 560e6, 600e6, 20.3e-9
    time = np.arange(0, 40e-9, 1e-13)
    frequency = np.where(time < step, before, after - (after - before) * np.exp(-(time - step) / tau))
    phase = np.cumsum(frequency) * 1e-13
    edges = time[np.nonzero(np.diff(np.floor(phase)))[0] + 1]
    assert loop_run.frequency_lag(edges, step, 40e-9, before, after) == pytest.approx(tau, abs=0.05e-9)
    falling = np.where(time < step, after, before + (after - before) * np.exp(-(time - step) / tau))
    edges = time[np.nonzero(np.diff(np.floor(np.cumsum(falling) * 1e-13)))[0] + 1]
    assert loop_run.frequency_lag(edges, step, 40e-9, after, before) == pytest.approx(tau, abs=0.05e-9)
    with pytest.raises(MeasureError):
        loop_run.frequency_lag(edges, step, 40e-9, before, before)


# detector timing
def detector_edges(ref_edges, errors, delay, reset):
    up_rise = [edge + delay for edge in ref_edges]
    down_rise = [edge + error + delay for edge, error in zip(ref_edges, errors)]
    fall = [max(up, down) + reset for up, down in zip(up_rise, down_rise)]
    return (np.array(up_rise), np.array(fall)), (np.array(down_rise), np.array(fall))


@pytest.mark.parametrize("errors", [(-20e-12, -30e-12), (25e-12, 40e-12), (-20e-12, 35e-12)])
def test_detector_timing_of_known_edges_either_input_first(errors):
    ref_edges = np.array([60e-9, 180e-9])
    up, down = detector_edges(ref_edges, errors, 150e-12, 600e-12)
    delay, reset = loop_run.detector_timing(ref_edges, errors, up, down)
    assert delay == pytest.approx(150e-12, abs=0.01e-12)
    assert reset == pytest.approx(600e-12, abs=0.01e-12)


def test_detector_timing_of_unequal_events_is_their_mean():
    ref_edges = np.array([60e-9, 180e-9])
    errors = np.array([-10e-12, -10e-12])
    first = detector_edges(ref_edges[:1], errors[:1], 100e-12, 500e-12)
    second = detector_edges(ref_edges[1:], errors[1:], 200e-12, 700e-12)
    up = tuple(np.concatenate([a, b]) for a, b in zip(first[0], second[0]))
    down = tuple(np.concatenate([a, b]) for a, b in zip(first[1], second[1]))
    delay, reset = loop_run.detector_timing(ref_edges, errors, up, down)
    assert delay == pytest.approx(150e-12, abs=0.01e-12)
    assert reset == pytest.approx(600e-12, abs=0.01e-12)


@pytest.mark.parametrize("change", ["no_up", "no_fall", "late", "shape"])
def test_detector_timing_fails_on_missing_or_garbled_edges(change):
    ref_edges = np.array([60e-9, 180e-9])
    errors = np.array([-20e-12, -20e-12])
    up, down = detector_edges(ref_edges, errors, 150e-12, 600e-12)
    if change == "no_up":
        up = (up[0][:1], up[1])
    elif change == "no_fall":
        up = (up[0], up[1][:1])
    elif change == "late":
        up = (up[0] + 5e-9, up[1] + 5e-9)
    else:
        errors = errors[:1]
    with pytest.raises(MeasureError):
        loop_run.detector_timing(ref_edges, errors, up, down)


# settling run and probes
def test_settle_pieces_start_at_the_earliest_settle_point_and_end_by_the_longest_run():
    first_ref = 11e-9
    pieces = loop_run.settle_pieces(first_ref)
    assert pieces[0] == pytest.approx(first_ref + 2e-6 + 20e-9)
    assert np.diff(pieces) == pytest.approx(80e-9)
    assert pieces[-1] <= loop_run.SETTLE_LONGEST < pieces[-1] + 80e-9


def test_settle_errors_drop_a_last_ref_edge_without_its_fb_edge():
    time = np.arange(0, 135e-9, 10e-12)
    ref = np.where((time % 40e-9) >= 10e-9, 1.2, 0.0) * ((time % 40e-9) < 30e-9)
    fb = np.where(((time - 0.1e-9) % 40e-9) >= 10e-9, 1.2, 0.0) * (((time - 0.1e-9) % 40e-9) < 30e-9)
    fb[time > 125e-9] = 0.0
    table = {"time": time, "v(ref)": ref, "v(fb)": fb}
    edges, errors = loop_run.settle_errors(table, 1.2)
    assert edges == pytest.approx([10e-9, 50e-9, 90e-9], abs=20e-12)
    assert errors == pytest.approx([0.1e-9] * 3, abs=20e-12)


def test_the_first_fb_edge_is_predicted_on_the_line_through_two_probes():
    presets, edges = (0.550, 0.500), (22.26e-9, 22.65e-9)
    assert loop_run.predict_edge(presets, edges, 0.510) == pytest.approx(22.572e-9, abs=0.01e-12)
    assert loop_run.predict_edge(presets[::-1], edges[::-1], 0.510) == pytest.approx(22.572e-9, abs=0.01e-12)
    assert loop_run.predict_edge((0.5, 0.5), edges, 0.51) == edges[1]


def test_a_probe_deck_stops_at_its_node_and_the_run_deck_runs_on():
    probe = loop_run.core_deck("h.spice", "c.spice", 3, 0.51, 0.55, 24e-9, 60e-9, "typ", "probe", ("ref", 1.08))
    lines = probe.splitlines()
    assert lines[lines.index("run") - 1] == "stop when v(ref) > 1.08"
    assert "vrefsrc refsrc 0 pulse(0 {vdd} 2.4e-08 50p 50p" in probe
    assert ".ic v(xcore.vctrl)=0.510000 v(xcore.xlf.mid)=0.550000" in lines
    run = loop_run.core_deck("h.spice", "c.spice", 3, 0.51, 0.55, 24e-9, 430e-9, "typ", "step").splitlines()
    assert not any(line.startswith("stop when") for line in run)
    assert ".tran 10p 4.3e-07 0 3.333e-11" in run


def test_acquire_start_runs_the_fitted_ring_fast_by_the_share():
    ring = {"vlock": 0.55, "kv": 0.9 * loop_run.TARGET, "kv2": -0.4 * loop_run.TARGET}
    start = loop_run.acquire_start(ring, fast=0.06)
    offset = start - ring["vlock"]
    print(f"start {start:.5f} V")
    assert ring["kv"] * offset + ring["kv2"] * offset ** 2 == pytest.approx(0.06 * loop_run.TARGET, rel=1e-9)
    assert offset > 0.06 / 0.9


def test_acquire_start_of_a_straight_fit_and_refusals():
    ring = {"vlock": 0.5, "kv": 1.2 * loop_run.TARGET, "kv2": 0.0}
    assert loop_run.acquire_start(ring, fast=0.06) == pytest.approx(0.55, abs=1e-12)
    with pytest.raises(MeasureError):
        loop_run.acquire_start({**ring, "kv": 0.2 * loop_run.TARGET}, fast=0.06)
    with pytest.raises(MeasureError):
        loop_run.acquire_start({**ring, "kv": -1.2 * loop_run.TARGET}, fast=0.06)


def test_the_phase_domain_divider_holds_fb_for_one_ring_cycle():
    ring = {"vlock": 0.55, "kv": 0.9 * loop_run.TARGET, "kv2": 0.0}
    text = loop_run.oscillator_model(ring)
    duty = float(text.split("duty_cycle=")[1].split()[0])
    phase = float(text.split("init_phase=")[1].split()[0])
    assert duty == pytest.approx(1 / loop_run.NDIV)
    assert 360 * (1 - duty) - phase == pytest.approx(90)
