import math

import numpy as np
import pytest

from biar import calibration, characterise, model_bench

KV = 420e6
PUMP = 50e-6
NDIV = 24


def first_correction(step, kv=KV, pump=PUMP):
    """fb moves after a charge step into the filter, the pump pulse taken as an impulse."""
    resistance, c1, c2 = characterise.FILTER_R, characterise.FILTER_C1, characterise.FILTER_C2
    total = c1 + c2
    tau = resistance * c1 * c2 / total
    period = 1 / model_bench.REFERENCE
    charge = pump * step
    area = charge / total * period + charge * (1 / c2 - 1 / total) * tau * (1 - math.exp(-period / tau))
    return kv * area / (NDIV * model_bench.REFERENCE)


def run_step(tmp_path, **changes):
    settings = dict(ndiv=NDIV, band=4, vlock=0.55, kv=KV, pump_up=PUMP, pump_down=PUMP,
                    first_error=-1e-9, cycles=12)
    settings.update(changes)
    return model_bench.step_response(tmp_path, **settings)


def test_step_starts_at_the_step(tmp_path):
    errors = run_step(tmp_path)
    assert errors[0] == pytest.approx(-1e-9, abs=1e-13)


def test_step_first_correction_known_answer(tmp_path):
    errors = run_step(tmp_path)
    assert errors[1] - errors[0] == pytest.approx(first_correction(1e-9), rel=0.05)


def test_step_correction_follows_pump_and_gain(tmp_path):
    errors = run_step(tmp_path, pump_up=2 * PUMP, pump_down=2 * PUMP)
    assert errors[1] - errors[0] == pytest.approx(first_correction(1e-9, pump=2 * PUMP), rel=0.05)


def test_step_of_either_sign_falls_toward_zero(tmp_path):
    late = run_step(tmp_path / "late")
    early = run_step(tmp_path / "early", first_error=0.5e-9)
    assert abs(late[4]) < 0.5 * abs(late[0]) and late[1] > late[0]
    assert abs(early[4]) < 0.5 * abs(early[0]) and early[1] < early[0]


@pytest.mark.parametrize("first", [-10e-9, -5e-9, 5e-9, 10e-9])
def test_step_beyond_the_fb_pulse_corrects_toward_zero(tmp_path, first):
    errors = run_step(tmp_path, first_error=first)
    correction = errors[1] - errors[0]
    print(f"first error {first * 1e9:+.0f} ns, correction {correction * 1e12:+.1f} ps")
    assert correction * first < 0

    # a pulse of 10 ns is long against the filter's second time constant, so the impulse reads 12% high
    assert abs(correction) == pytest.approx(first_correction(abs(first)), rel=0.2)


def edited_params(path, by_prefix, exact=None):
    """Step parameters at 600 MHz with every name under a prefix set to its value."""
    model_bench.step_params(path, ndiv=NDIV, band=4, vlock=0.55, kv=KV, pump_up=PUMP, pump_down=PUMP)
    values = characterise.read_parameters(path)
    for name in values:
        for prefix, value in by_prefix.items():
            if name.startswith(prefix):
                values[name] = value
    values.update(exact or {})
    characterise.write_parameters(path, list(values.items()), "test parameters")
    return path


def header_params(tmp_path, sens, delta):
    return edited_params(tmp_path / "header.params", {"sens_": sens, "step_zero_": delta})


@pytest.mark.parametrize("sens", [0.3, -0.2])
def test_header_step_moves_vctrl_by_the_sensitivity(tmp_path, sens):
    params = header_params(tmp_path, sens, 0.02)
    image = model_bench.compile_bench(tmp_path, with_logic=False)
    lines, _ = model_bench.simulate(image, params, {"scenario": "header", "band": 4, "vctrl": 0.55,
                                                    "ndiv": NDIV, "temperature": 42}, tmp_path, "header")
    found = model_bench.result_lines(lines, "header")[0]
    expected = (sens + 0.02) * 0.05 / 1.2 * NDIV * model_bench.REFERENCE / KV
    assert found["end"] - found["start"] == pytest.approx(expected, rel=0.05)
    assert found["comp_out"] == (1 if expected > 0 else 0)


def test_missing_params_fails(tmp_path):
    image = model_bench.compile_bench(tmp_path, with_logic=False)
    with pytest.raises(model_bench.ModelError):
        model_bench.simulate(image, tmp_path / "none.params", {"scenario": "step"}, tmp_path, "missing")


def test_unknown_or_short_params_fail(tmp_path):
    params = header_params(tmp_path, 0.1, 0.0)
    image = model_bench.compile_bench(tmp_path, with_logic=False)
    text = params.read_text()
    params.write_text(text + "mystery_value 1.0\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.simulate(image, params, {"scenario": "step"}, tmp_path, "unknown")
    params.write_text("\n".join(line for line in text.splitlines() if not line.startswith("filter_r")) + "\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.simulate(image, params, {"scenario": "step"}, tmp_path, "short")


def test_step_params_reject_bad_values(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.step_params(tmp_path / "bad.params", ndiv=NDIV, band=4, vlock=0.55, kv=-KV,
                                pump_up=PUMP, pump_down=PUMP)


def tone_params(tmp_path, raw, branch, s_raw=0.5, comp=0.09):
    """DC sensitivities and the 10 MHz terms at tone point 1, the point at 600 MHz."""
    # point 0 sits at 400 MHz with terms far off, so a wrong choice of point shows
    return edited_params(tmp_path / "tone.params", {"sens_": s_raw, "comp_pos_": comp, "comp_neg_": -comp}, dict(
        tone_freq_0=400e6, tone_raw_re_0=-1.0, tone_raw_im_0=1.0, tone_branch_re_0=0.5, tone_branch_im_0=0.5,
        tone_freq_1=600e6, tone_raw_re_1=raw.real, tone_raw_im_1=raw.imag, tone_branch_re_1=branch.real,
        tone_branch_im_1=branch.imag))


def model_tone(tmp_path, params, code, tone_hz, step_ns, cycles):
    """Complex S of the model's ring at a held vctrl under a supply tone, from its cycle count."""
    image = model_bench.compile_bench(tmp_path, with_logic=False)
    period_us = 1e6 / tone_hz
    lines, _ = model_bench.simulate(image, params, {
        "scenario": "tone", "band": 4, "code": calibration.code_of(code), "ndiv": NDIV, "temperature": 42,
        "supply": 1.2, "amplitude": 0.01, "tone_hz": tone_hz, "step_ns": step_ns,
        "tone_us": (cycles + 1) * period_us}, tmp_path, f"tone_{code}_{tone_hz:g}")
    samples = model_bench.result_lines(lines, "tone")
    times = np.array([entry["since_ns"] for entry in samples]) * 1e-9
    supply = np.array([entry["supply"] for entry in samples])
    cycles_seen = np.array([entry["cycles"] for entry in samples])
    edges = np.interp(np.arange(math.ceil(cycles_seen[0]), math.floor(cycles_seen[-1])), cycles_seen, times)
    # the first tone cycle lets the start of the sine die away
    return calibration.tone_fit(edges, times, supply, tone_hz, 1 / tone_hz, (cycles + 1) / tone_hz)


RAW = 0.6 + 0.12j
BRANCH = 0.1 - 0.01j


@pytest.mark.parametrize("code", [-5, 3])
def test_tone_follows_the_fitted_terms_at_10_mhz(tmp_path, code):
    params = tone_params(tmp_path, RAW, BRANCH)
    found = model_tone(tmp_path, params, code, 10e6, 0.1, 2).sensitivity
    expected = RAW + code * BRANCH
    print(f"code {code:+d}: S {found:.4f}, expected {expected:.4f}")
    assert abs(found - expected) < 0.03 * abs(expected)


def test_tone_between_dc_and_10_mhz_follows_the_two_high_pass_terms(tmp_path):
    code = -5
    params = tone_params(tmp_path, RAW, BRANCH)
    found = model_tone(tmp_path, params, code, 1e6, 1.0, 2).sensitivity
    dc = 0.5 + code * 0.09
    missing = RAW + code * BRANCH - dc
    k1, k2 = 2 * missing.real, 2 * (missing.imag - missing.real)
    h = 0.1j / (1 + 0.1j)
    expected = dc + k1 * h + k2 * h * h
    print(f"1 MHz: S {found:.4f}, expected {expected:.4f}, DC {dc:+.3f}")
    assert abs(found - expected) < 0.03 * abs(expected)
    assert abs(found - dc) > 0.1 * abs(dc)


def test_tone_without_tone_points_is_the_dc_sensitivity(tmp_path):
    path = edited_params(tmp_path / "plain.params", {"sens_": 0.3})
    found = model_tone(tmp_path, path, 0, 10e6, 0.1, 1).sensitivity
    assert abs(found - 0.3) < 0.01
