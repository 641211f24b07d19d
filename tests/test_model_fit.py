import math

import numpy as np
import pytest

from biar import characterise, decks, measure, model_bench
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


def tone_table(case, s_coded, s_zero, nominal=1.2, step=2e-12):
    """A tone run's waveforms for a ring whose S is s_coded before the code switch and s_zero after it."""
    coded, zero = characterise.tone_windows()
    omega = 2 * np.pi * characterise.TONE
    time = np.arange(0, zero[1] + 5e-9, step)
    wave = np.where(time >= characterise.TONE_START, np.sin(omega * (time - characterise.TONE_START)), 0.0)
    relative = characterise.TONE_AMPLITUDE / nominal
    gain = np.where(time < coded[1], s_coded, s_zero)
    # Re(S exp(j w t)) against a supply of Re(-j exp(j w t)), so S multiplies the phasor -j
    shifted = np.where(time >= characterise.TONE_START,
                       np.real(gain * -1j * np.exp(1j * omega * (time - characterise.TONE_START))), 0.0)
    rate = case.target * (1 + relative * shifted)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    return {"time": time, "v(r0p)": 0.6 + 0.5 * np.sin(2 * np.pi * phase),
            "v(r0n)": 0.6 - 0.5 * np.sin(2 * np.pi * phase), "v(vdd)": nominal * (1 + relative * wave)}


CASE = characterise.ToneCase(600e6, 0, 0.6, -15)


def test_reduce_tone_known_answers():
    s_coded, s_zero = -0.004 + 0.164j, 0.737 + 0.114j
    result = characterise.reduce_tone(tone_table(CASE, s_coded, s_zero), CASE)
    assert abs(result.coded.sensitivity - s_coded) < 0.005
    assert abs(result.zero.sensitivity - s_zero) < 0.005
    assert result.frequency_zero == pytest.approx(600e6, rel=1e-3)
    pp = 2 * abs(s_coded) * (characterise.TONE_AMPLITUDE / 1.2) / (2 * np.pi * characterise.TONE)
    assert result.coded.tie_pp == pytest.approx(pp, rel=0.03)
    assert result.raw == result.zero.sensitivity
    assert abs(result.branch - (s_coded - s_zero) / -15) < 0.0005


def test_reduce_tone_keeps_the_windows_apart():
    # swapped responses must come out swapped
    result = characterise.reduce_tone(tone_table(CASE, 0.737 + 0.114j, -0.004 + 0.164j), CASE)
    assert result.coded.sensitivity.real > 0.7 and abs(result.zero.sensitivity.real) < 0.01


def test_reduce_tone_needs_a_running_ring():
    table = tone_table(CASE, 0.1, 0.5)
    table["v(r0n)"] = table["v(r0p)"].copy()
    with pytest.raises(measure.MeasureError):
        characterise.reduce_tone(table, CASE)


def test_supply_terms_known_answer():
    raw, branch = characterise.supply_terms(0.737 + 0.114j, -0.004 + 0.164j, -15)
    assert raw == 0.737 + 0.114j
    assert branch.real == pytest.approx(0.741 / 15, rel=1e-9)
    assert branch.imag == pytest.approx(-0.050 / 15, rel=1e-9)
    raw, branch = characterise.supply_terms(0.2 + 0.1j, 0.5 + 0.16j, 3)
    assert branch == pytest.approx(0.1 + 0.02j)


def test_supply_terms_rejects_bad_input():
    with pytest.raises(FitError):
        characterise.supply_terms(0.7 + 0.1j, 0.1 + 0.1j, 0)
    with pytest.raises(FitError):
        characterise.supply_terms(0.7 + 0.1j, 0.1 + 0.1j, 16)
    with pytest.raises(FitError):
        characterise.supply_terms(complex(math.nan, 0), 0.1 + 0.1j, -5)
    with pytest.raises(FitError):
        characterise.supply_terms(0.7 + 0.1j, 0.1 + 0.1j, -5.0)


def test_tone_deck_starts_the_tone_on_a_settled_supply_and_switches_the_code():
    text = characterise.tone_deck("h", "c", characterise.ToneCase(400e6, 9, 0.512, -12), "t")
    coded, _ = characterise.tone_windows()
    assert f"vdd vdd 0 sin({{vdd}} 0.01 1e+07 {characterise.TONE_START:.6g} 0 0)" in text
    assert characterise.TONE_START > decks.RELEASE + decks.NULL_SAMPLE
    assert coded[0] >= characterise.TONE_START + characterise.TONE_SETTLE
    # -12 is 28: bits 2, 3 and 4 set until the switch, then 0
    assert "vcode0 code0 0 pwl(0 {0*vdd})" in text
    assert f"vcode2 code2 0 pwl(0 {{1*vdd}} {coded[1]:.6g} {{1*vdd}}" in text
    assert f"vcode4 code4 0 pwl(0 {{1*vdd}} {coded[1]:.6g} {{1*vdd}}" in text
    assert f" 0 {1 / (50 * 400e6):.4g}\n" in text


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


def test_reduce_ring_needs_a_running_ring():
    table, windows, spans = synthetic_ring(0.4, -0.06)
    table["v(r0p)"] = np.full_like(table["time"], 0.6)
    table["v(r0n)"] = np.full_like(table["time"], 0.5)
    with pytest.raises(measure.MeasureError):
        characterise.reduce_ring(table, windows, spans, release=0.0)


def test_tone_case_follows_the_model_and_pairs_code_0_with_the_falling_side():
    entry = {"band": 9.0, "vctrl_lock": 0.5123, "signed_code": -12}
    case = model_bench.tone_case(16, entry)
    assert (case.target, case.band, case.vctrl, case.code) == (400e6, 9, 0.5123, -12)
    assert model_bench.tone_case(24, dict(entry, signed_code=0)).code == -characterise.CODE_WEIGHT


def test_model_error_known_answer():
    assert model_bench.model_error(55.0, 44.0) == pytest.approx(25.0)
    assert model_bench.model_error(33.0, 44.0) == pytest.approx(25.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.model_error(30.0, 0.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.model_error(math.nan, 40.0)


def tone_result(target, code, zero_pp, coded_pp):
    from biar.calibration import ToneFit
    return characterise.ToneResult(characterise.ToneCase(target, 0, 0.6, code),
                                   ToneFit(0.7 + 0.1j, zero_pp * 1e-12, 1),
                                   ToneFit(0.02 + 0.15j, coded_pp * 1e-12, 1), target, target)


@pytest.mark.parametrize("first, second", [((30.0, 40.0), (50.0, 45.0)), ((50.0, 45.0), (30.0, 40.0))])
def test_supply_figures_take_the_worst_in_either_order(first, second):
    jitter = {16: {"pp_ps": first[0], "signed_code": -12, "sens": 0.01, "sens_header": 0.0},
              24: {"pp_ps": second[0], "signed_code": -15, "sens": -0.02, "sens_header": 0.0}}
    tones = {16: tone_result(400e6, -12, 200.0, first[1]), 24: tone_result(600e6, -15, 210.0, second[1])}
    figures = model_bench.supply_figures(jitter, tones)
    assert figures["dj_pp_ps"] == 50.0
    assert figures["dj_transistor_pp_ps"] == 45.0
    assert figures["dj_model_error_pct"] == pytest.approx(25.0)
    assert figures["dj_transistor_pp_ps_16"] == first[1]
    assert figures["model_code_24"] == -15
    assert figures["s10_cal_im_16"] == pytest.approx(0.15)
    assert figures["s10_code0_re_24"] == pytest.approx(0.7)


def test_supply_figures_use_the_code_0_run_when_the_model_keeps_code_0():
    jitter = {ndiv: {"pp_ps": 150.0, "signed_code": 0, "sens": 0.7, "sens_header": 0.0} for ndiv in (16, 24)}
    tones = {16: tone_result(400e6, -8, 200.0, 40.0), 24: tone_result(600e6, -8, 180.0, 40.0)}
    figures = model_bench.supply_figures(jitter, tones)
    assert figures["dj_transistor_pp_ps"] == 200.0
    assert figures["dj_transistor_pp_ps_24"] == 180.0


def test_complete_points_takes_the_code_terms_from_the_full_temperature():
    table, windows, spans = synthetic_ring(0.4, -0.06, step_s=-0.05)
    full = characterise.reduce_ring(table, windows, spans, release=0.0)
    table, windows, spans = synthetic_ring(0.3, -0.02, full=False)
    short = characterise.reduce_ring(table, windows, spans, release=0.0)
    assert short.comp == {} and short.shape is None
    characterise.complete_points({-40.0: short, 42.0: full})
    assert short.comp["neg"] == pytest.approx(-0.06, abs=0.002)
    assert short.sensitivity[8, 0.55] == pytest.approx(0.3, abs=0.01)
    with pytest.raises(FitError):
        characterise.complete_points({-40.0: short, 42.0: short})
