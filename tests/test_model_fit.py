import cmath
import math

import numpy as np
import pytest

from biar import characterise, measure, model_bench
from biar.characterise import FitError


def crossings_at(frequency, start=0.0, count=40):
    return start + np.arange(count) / (2 * frequency)


def test_fit_frequency_known_answer():
    edges = crossings_at(523e6, start=3e-9)
    assert characterise.fit_frequency(edges, 2e-9, 40e-9) == pytest.approx(523e6, rel=1e-9)


def test_fit_frequency_uses_only_the_span():
    edges = np.concatenate([crossings_at(400e6, count=20), 50e-9 + crossings_at(600e6, count=40)])
    assert characterise.fit_frequency(edges, 51e-9, 80e-9) == pytest.approx(600e6, rel=1e-9)


def test_fit_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        characterise.fit_frequency(crossings_at(500e6, count=2), 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        characterise.fit_frequency(crossings_at(500e6), 5e-9, 5e-9)


def test_sensitivity_sign_and_size():
    assert characterise.sensitivity(500e6, 500e6 * 1.002, 1.2, 1.212) == pytest.approx(0.2)
    assert characterise.sensitivity(500e6, 500e6 * 0.999, 1.2, 1.212) == pytest.approx(-0.1)
    assert characterise.sensitivity(500e6 * 1.002, 500e6, 1.212, 1.2) == pytest.approx(0.2, rel=1e-2)


def test_sensitivity_needs_a_step():
    with pytest.raises(FitError):
        characterise.sensitivity(500e6, 501e6, 1.2, 1.2)
    with pytest.raises(FitError):
        characterise.sensitivity(0.0, 501e6, 1.2, 1.212)


def filter_impedance(frequency, resistance, c1, c2):
    s = 2j * np.pi * frequency
    return (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))


def test_filter_values_known_answer():
    frequency = np.logspace(3, 10, 36)
    found = characterise.filter_values(frequency, filter_impedance(frequency, 12.1e3, 66e-12, 2.75e-12))
    assert found == pytest.approx((12.1e3, 66e-12, 2.75e-12), rel=1e-3)


def test_filter_values_rejects_garbage():
    with pytest.raises(FitError):
        characterise.filter_values([1e3, 1e6], [1 + 0j, 2 + 0j])
    with pytest.raises(FitError):
        characterise.filter_values(np.logspace(3, 10, 36), np.zeros(36, dtype=complex))


def tone_case(s_tone, amplitude=0.01, nominal=1.2, frequency=600e6, span=120e-9):
    """Crossings of a ring whose frequency follows a supply tone with complex gain s_tone."""
    omega = 2 * np.pi * characterise.TONE
    times = np.linspace(0, span, 200001)
    supply = nominal * (1 + amplitude * np.sin(omega * times))
    rate = frequency * (1 + amplitude * abs(s_tone) * np.sin(omega * times + cmath.phase(s_tone)))
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(times))])
    half = np.arange(1, int(cycles[-1] * 2)) / 2
    return np.interp(half, cycles, times), times, supply


def test_tone_sensitivity_recovers_gain_and_lag():
    wanted = 0.3 * cmath.exp(-0.4j)
    crossings, times, supply = tone_case(wanted)
    found = characterise.tone_sensitivity(crossings, times, supply, 10e-9, 110e-9, 1.2)
    assert abs(found - wanted) < 0.01


def test_tone_sensitivity_keeps_the_sign():
    crossings, times, supply = tone_case(-0.25 + 0j)
    found = characterise.tone_sensitivity(crossings, times, supply, 10e-9, 110e-9, 1.2)
    assert found.real == pytest.approx(-0.25, abs=0.01)


def test_tone_sensitivity_needs_a_tone():
    crossings, times, supply = tone_case(0.3)
    with pytest.raises(measure.MeasureError):
        characterise.tone_sensitivity(crossings, times, np.full_like(times, 1.2), 10e-9, 110e-9, 1.2)
    with pytest.raises(measure.MeasureError):
        characterise.tone_sensitivity(crossings[:10], times, supply, 10e-9, 110e-9, 1.2)


@pytest.mark.parametrize("s_comp", [-0.5, 0.8])
def test_lag_from_tone_known_answer(s_comp):
    lag = 9e-9
    s_raw = 0.42
    s_tone = s_raw + s_comp / (1 + 2j * math.pi * characterise.TONE * lag)
    assert characterise.lag_from_tone(s_tone, s_raw) == pytest.approx(lag, rel=1e-6)


def test_lag_from_tone_needs_a_compensation_term():
    with pytest.raises(FitError):
        characterise.lag_from_tone(0.3 + 0.01j, 0.3)
    with pytest.raises(FitError):
        characterise.lag_from_tone(0.1 - 0.1j, 0.4)


def test_settled_share_known_answer():
    assert characterise.settled_share(0.0) == 1.0
    begin, hold = 0.4 * characterise.CONTROL_HOLD, characterise.CONTROL_HOLD
    lag = 10e-9
    seen = lag / (hold - begin) * (math.exp(-begin / lag) - math.exp(-hold / lag))
    assert characterise.settled_share(lag) == pytest.approx(1 - seen)
    assert 0.5 < characterise.settled_share(10e-9) < 0.6
    assert characterise.settled_share(1e-9) > 0.97


def test_code_of_sign_bit():
    assert characterise.code_of(15, False) == 15
    assert characterise.code_of(15, True) == 31
    with pytest.raises(FitError):
        characterise.code_of(16, False)


def test_schedule_steps_the_supply_against_a_neighbour():
    windows = characterise.ring_schedule()
    for before, after in zip(windows, windows[1:]):
        if before.high != after.high:
            assert (before.band, before.vctrl, before.code, before.cal_step) == \
                   (after.band, after.vctrl, after.code, after.cal_step)


def test_header_at_replaces_the_temperature():
    text = "* corner\n.temp 25\n.param vdd=1.2\n"
    assert ".temp 125" in characterise.header_at(text, 125.0)
    with pytest.raises(Exception):
        characterise.header_at("* corner\n.param vdd=1.2\n", 125.0)


def test_read_parameters_rejects_garbled_lines(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("# header\nfilter_r 11000\nfilter_c1\n")
    with pytest.raises(FitError):
        characterise.read_parameters(path)
    path.write_text("filter_r eleven\n")
    with pytest.raises(FitError):
        characterise.read_parameters(path)


def test_model_parameters_need_every_temperature():
    with pytest.raises(FitError):
        characterise.model_parameters({-40.0: None}, None, 1.2, 0.0)


def synthetic_tables(tc=-0.001):
    values = {}
    for index, temp in enumerate(characterise.TEMPERATURES):
        values[f"temp_{index}"] = temp
    for index, band in enumerate(characterise.BANDS):
        values[f"band_{index}"] = band
    for index, level in enumerate(characterise.LEVELS):
        values[f"vctrl_{index}"] = level
    for t, temp in enumerate(characterise.TEMPERATURES):
        for b, band in enumerate(characterise.BANDS):
            for k, level in enumerate(characterise.LEVELS):
                period = (1 + 0.05 * band) / (600e6 * (1 + 0.8 * (level - 0.55)))
                values[f"freq_{t}_{b}_{k}"] = (1 + tc * (temp - 42)) / period
    return model_bench.Tables(values)


def test_tables_follow_the_bank_capacitance():
    tables = synthetic_tables()
    expected = 600e6 / (1 + 0.05 * 5) * (1 + 0.8 * 0.1) * (1 - 0.001 * (70 - 42))
    assert tables.frequency(5, 0.65, 70.0) == pytest.approx(expected, rel=2e-3)


def test_tables_control_for_a_target():
    tables = synthetic_tables()
    vctrl = tables.control_for(4, 500e6, 42.0)
    assert tables.frequency(4, vctrl, 42.0) == pytest.approx(500e6, rel=1e-9)


def test_worst_ramp_picks_the_edge_it_is_pushed_to():
    # the ring slows when hot, so an up ramp raises vctrl and a down ramp lowers it
    tables = synthetic_tables(tc=-0.0015)
    up = model_bench.worst_ramp_ndiv(tables, 25.0, 85.0)
    down = model_bench.worst_ramp_ndiv(tables, 85.0, 25.0)
    moved_up = tables.control_for(tables.lock_point(up * 25e6, 25.0)[0], up * 25e6, 85.0)
    moved_down = tables.control_for(tables.lock_point(down * 25e6, 85.0)[0], down * 25e6, 25.0)
    assert moved_up > 0.55 > moved_down


def test_phase_margin_known_answer():
    # without C2 and delay the margin is atan(wc R C1) at the crossover
    resistance, c1 = 11e3, 60e-12
    margin, crossover = model_bench.phase_margin(50e-6, 420e6, 24, resistance, c1, 1e-18, reference=1e15)
    omega = 2 * math.pi * crossover
    assert margin == pytest.approx(math.degrees(math.atan(omega * resistance * c1)), abs=0.1)
    s = 1j * omega
    gain = 50e-6 * 420e6 * (1 + s * resistance * c1) / (s * c1) / (24 * s)
    assert abs(gain) == pytest.approx(1.0, rel=1e-2)


def test_phase_margin_loses_the_half_period_delay():
    base, crossover = model_bench.phase_margin(50e-6, 420e6, 24, 11e3, 60e-12, 2.5e-12, reference=1e15)
    delayed, _ = model_bench.phase_margin(50e-6, 420e6, 24, 11e3, 60e-12, 2.5e-12)
    loss = math.degrees(2 * math.pi * crossover / (2 * 25e6))
    assert base - delayed == pytest.approx(loss, rel=0.05)


def test_worst_margin_is_the_lowest_in_either_order():
    nominal, _ = model_bench.phase_margin(50e-6, 420e6, 24, 11e3, 60e-12, 2.5e-12)
    assert model_bench.worst_margin(50e-6, 420e6, 24, 11e3, 60e-12, 2.5e-12, spread=0.0) == \
        pytest.approx(nominal)
    assert model_bench.worst_margin(50e-6, 420e6, 24, 11e3, 60e-12, 2.5e-12) < nominal
    assert model_bench.worst_margin(50e-6, 420e6, 24, 11e3 * 1.1, 60e-12 * 0.9, 2.5e-12 * 1.1,
                                    spread=0.0) >= model_bench.worst_margin(50e-6, 420e6, 24, 11e3,
                                                                            60e-12, 2.5e-12)


def test_phase_margin_rejects_bad_values():
    with pytest.raises(model_bench.ModelError):
        model_bench.phase_margin(0.0, 420e6, 24, 11e3, 60e-12, 2.5e-12)


def test_fields_reads_result_lines():
    found = model_bench.fields("ramp n 24 from -40.0 slips 0 band_changes 2 no_lock")
    assert found["n"] == 24 and found["from"] == -40.0 and found["band_changes"] == 2
    assert found["no_lock"] is None


def test_result_lines_missing_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.result_lines(["done"], "lock")


def synthetic_ring(sens, comp_neg, step_s=0.0, full=True):
    """A ring table for the characterisation schedule with known frequencies and sensitivities."""
    windows = characterise.ring_schedule(full)
    _, spans = characterise.ring_deck("h", "c", windows, "test")
    time = np.arange(0, spans[-1][1], 2e-12)
    rate = np.zeros_like(time)
    vdd = np.full_like(time, 1.2)
    vddr = np.full_like(time, 1.19)
    for window, (begin, end) in zip(windows, spans):
        held = (time >= (0 if begin == spans[0][0] else begin)) & (time < end)
        base = 500e6 * (1 + 0.03 * (8 - window.band)) * (1 + 0.8 * (window.vctrl - 0.55))
        weight = window.code & 15
        s_total = sens + (comp_neg * weight if window.code & 16 else 0.0)
        supply = 1.212 if window.high else 1.2
        ring = supply - 0.01 - (0.058 if window.cal_step else 0.0)
        deviation = (supply / 1.2 - 1) * s_total + (ring - supply + 0.01) / 1.2 * (s_total + step_s)
        rate[held] = base * (1 + deviation)
        vdd[held] = supply
        vddr[held] = ring
        if window.tone:
            tone = held & (time >= begin + characterise.TONE_SETTLE)
            wave = 0.01 * np.sin(2 * np.pi * characterise.TONE * time[tone])
            rate[tone] = base * (1 + s_total * wave)
            vdd[tone] = 1.2 * (1 + wave)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    table = {"time": time, "v(r0p)": 0.6 + 0.5 * np.sin(2 * np.pi * phase),
             "v(r0n)": 0.6 - 0.5 * np.sin(2 * np.pi * phase), "v(vddr)": vddr, "v(vdd)": vdd}
    return table, windows, spans


def test_reduce_ring_known_answers():
    table, windows, spans = synthetic_ring(0.4, -0.06, step_s=-0.05)
    point = characterise.reduce_ring(table, windows, spans, release=0.0)
    assert point.frequency[8, 0.55] == pytest.approx(500e6, rel=1e-4)
    assert point.frequency[0, 0.80] == pytest.approx(500e6 * 1.24 * 1.2, rel=1e-4)
    assert point.sensitivity[8, 0.55] == pytest.approx(0.4, abs=0.01)
    assert point.sensitivity[15, 0.55] == pytest.approx(0.4, abs=0.01)
    assert point.comp["neg"] == pytest.approx(-0.06, abs=0.002)
    assert point.comp["pos"] == pytest.approx(0.0, abs=0.002)
    assert point.step_delta["zero"] == pytest.approx(-0.05, abs=0.01)
    assert point.header_step == pytest.approx(0.058, abs=1e-4)
    assert point.tone.real == pytest.approx(0.4 - 0.06 * 8, abs=0.01)
    assert abs(point.tone.imag) < 0.01


def test_reduce_ring_needs_a_running_ring():
    table, windows, spans = synthetic_ring(0.4, -0.06)
    table["v(r0p)"] = np.full_like(table["time"], 0.6)
    table["v(r0n)"] = np.full_like(table["time"], 0.5)
    with pytest.raises(measure.MeasureError):
        characterise.reduce_ring(table, windows, spans, release=0.0)
