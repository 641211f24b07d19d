import math

import pytest

from biar import characterise, model_bench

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


def header_params(tmp_path, sens, delta):
    path = model_bench.step_params(tmp_path / "header.params", ndiv=NDIV, band=4, vlock=0.55, kv=KV,
                                   pump_up=PUMP, pump_down=PUMP)
    values = characterise.read_parameters(path)
    for name in values:
        if name.startswith("sens_"):
            values[name] = sens
        if name.startswith("step_zero_"):
            values[name] = delta
    characterise.write_parameters(path, list(values.items()), "test parameters")
    return path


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
