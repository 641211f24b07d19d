"""Comparator noise measurement against spectra and responses with known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from biar.spice import SimulationError

SPEC = importlib.util.spec_from_file_location(
    "comparator_noise", Path(__file__).resolve().parent.parent / "benches" / "comparator_noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

WINDOW = 40e-9
FREQUENCY = np.logspace(3, 10, 3501)

NETLIST = """* cells
.subckt comparator vdd vss vbuf az latch ibias out
xcs vbuf g1 cap_cmim w=20u l=20u
xs1n g1 az o1 vss sg13_lv_nmos w=1u l=0.13u
xs2n g2 az o2 vss sg13_lv_nmos w=0.3u l=0.13u
xs3n g3 az o3 vss sg13_lv_nmos w=0.3u l=0.13u
.ends comparator
.subckt bias vdd vss ibias_cp ibias_ring ibias_comp
.ends bias
"""


def first_order(gain, tau, start=1e-9, stop=45e-9, step=10e-12):
    """Step response and steady-state transfer of a single pole."""
    time = np.arange(0.0, stop, step)
    response = np.where(time > start, gain * (1.0 - np.exp(-(time - start) / tau)), 0.0)
    transfer = np.abs(gain / (1.0 + 2j * np.pi * FREQUENCY * tau))
    return time, response, transfer


def test_integral_of_a_flat_band():
    frequency = np.linspace(0.0, 1e6, 101)
    assert noise.integrate(frequency, np.full(101, 1e-16)) == pytest.approx(1e-10, rel=1e-9)
    assert noise.integrate(frequency, np.full(101, 1e-16), low=5e5) == pytest.approx(5e-11, rel=1e-9)


def test_integral_refuses_garbled_spectra():
    with pytest.raises(ValueError):
        noise.integrate([1.0, 2.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        noise.integrate([1.0, 2.0, 3.0], [1.0, np.nan, 1.0])
    with pytest.raises(ValueError):
        noise.integrate([1.0, 2.0, 3.0], [1.0, -1.0, 1.0])
    with pytest.raises(ValueError):
        noise.integrate([1.0, 2.0, 3.0], [1.0, 1.0])


def test_fast_noise_passes_once():
    fast = FREQUENCY >= 1.0 / (6.0 * WINDOW)
    density = np.where(fast, 1e-14, 0.0)
    plain = noise.integrate(FREQUENCY, density)
    assert noise.decision_noise(FREQUENCY, density, np.ones_like(FREQUENCY), WINDOW) == pytest.approx(plain, rel=1e-6)


def test_slow_noise_is_removed_by_the_auto_zero():
    # below 1/(100 T) the weight is (2 pi f T)^2, whose integral from 0 to F is (2 pi T)^2 F^3 / 3
    frequency = np.linspace(0.0, 1.0 / (100.0 * WINDOW), 2001)
    density = np.full_like(frequency, 1e-14)
    expected = 1e-14 * (2.0 * np.pi * WINDOW) ** 2 * frequency[-1] ** 3 / 3.0
    found = noise.decision_noise(frequency, density, np.ones_like(frequency), WINDOW)
    assert found == pytest.approx(expected, rel=0.01)
    assert found < noise.integrate(frequency, density) / 500


def test_window_of_a_slow_pole():
    # a pole far slower than the window passes slow noise with the gain reached at the window's end
    tau = 1e-6
    time, response, transfer = first_order(1e4, tau)
    ratio = noise.window_ratio(time, response, 1.0, 1e-9, WINDOW, FREQUENCY, transfer)
    expected = (1.0 - np.exp(-WINDOW / tau)) ** 2
    assert ratio[0] == pytest.approx(expected, rel=0.01)
    assert np.all(ratio <= 1.0)


def test_window_matches_the_exact_transform():
    tau = 20e-9
    time, response, transfer = first_order(-300.0, tau)
    ratio = noise.window_ratio(time, response, 1.0, 1e-9, WINDOW, FREQUENCY, transfer)
    pole = 1.0 / tau + 2j * np.pi * FREQUENCY
    inside = (1.0 / tau) * (1.0 - np.exp(-WINDOW * pole)) / pole * 300.0
    exact = np.minimum(1.0, np.abs(inside) ** 2 / transfer ** 2)
    chosen = FREQUENCY < 2e9
    assert np.allclose(ratio[chosen], exact[chosen], rtol=0.02, atol=1e-4)


def test_window_refuses_a_short_response():
    time, response, transfer = first_order(1e3, 1e-6, stop=30e-9)
    with pytest.raises(ValueError):
        noise.window_ratio(time, response, 1.0, 1e-9, WINDOW, FREQUENCY, transfer)


def test_gain_keeps_its_sign():
    time = np.linspace(0.0, 50e-9, 5001)
    rising = np.where(time > 1e-9, 2e3 * (time - 1e-9) / WINDOW, 0.0)
    assert noise.gain_at(time, rising, 1.0, 1e-9, 35e-9) == pytest.approx(1750.0, rel=1e-3)
    assert noise.gain_at(time, -rising, 1.0, 1e-9, 35e-9) == pytest.approx(-1750.0, rel=1e-3)
    assert noise.gain_at(time, rising, 2.0, 1e-9, 35e-9) == pytest.approx(875.0, rel=1e-3)


def test_holds_go_inside_the_comparator():
    text = noise.hold_netlist(NETLIST)
    body = text[text.index(".subckt comparator"):text.index(".ends comparator")]
    for stage in (1, 2, 3):
        assert f"rhold{stage} g{stage} o{stage} 1e+08 noisy=0" in body
    assert "rhold" not in text[text.index(".subckt bias"):]


def test_holds_refuse_a_changed_comparator():
    with pytest.raises(SimulationError):
        noise.hold_netlist(NETLIST.replace("comparator", "latch"))
    with pytest.raises(SimulationError):
        noise.hold_netlist(NETLIST.replace("xs3n g3", "xs3n g4"))


def test_missing_column_fails():
    with pytest.raises(SimulationError):
        noise.column({"frequency": np.ones(3)}, "onoise_spectrum")
