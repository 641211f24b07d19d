"""Noise budget tests"""

import math

import numpy as np
import pytest

from biar import noise

LOOP = noise.Loop(pump=32.5e-6, kv=700e6, resistance=12.3e3, c1=66e-12, c2=2.76e-12, pump_on=0.9e-9)


def synthetic_edges(period, shifts, kicks, drift=0.0, duty=0.0, count=400):
    """Half-period crossings with a step after each kick, a slow quadratic drift, and rising
    crossings late by duty against the falling ones."""
    index = np.arange(count)
    rising = index % 2 == 0
    edges = 5e-9 + index * period / 2 + drift * (index / count) ** 2 + duty * rising
    for kick, shift in zip(kicks, shifts):
        edges = np.where(edges > kick, edges + shift, edges)
    return edges, rising


# ISF from an edge list

def test_edge_shifts_recover_known_delays():
    print("edge shifts of known size and sign under drift and an uneven duty")
    period = 1 / 600e6
    kicks = 50e-9 + 0.3e-9 + np.arange(12) * 2.618 * period
    shifts = np.linspace(-3e-12, 2e-12, 12)
    edges, rising = synthetic_edges(period, shifts, kicks, drift=40e-12, duty=0.3e-12)
    found, residuals, fitted = noise.edge_shifts(edges, rising, kicks, period)
    assert np.allclose(found, shifts, atol=5e-15)
    assert np.max(residuals) < 5e-15
    assert fitted == pytest.approx(period, rel=1e-3)


def test_edge_shifts_keep_the_sign():
    print("a delay and an advance, in both orders")
    period = 1 / 600e6
    kicks = 50e-9 + 0.3e-9 + np.arange(2) * 3 * period
    for shifts in ([1e-12, -2e-12], [-2e-12, 1e-12]):
        edges, rising = synthetic_edges(period, shifts, kicks)
        found, _, _ = noise.edge_shifts(edges, rising, kicks, period)
        assert np.allclose(found, shifts, atol=1e-15)


def test_edge_shifts_refuse_too_few_edges():
    print("too few crossings around a kick")
    period = 1 / 600e6
    kicks = 50e-9 + np.arange(12) * 2.618 * period
    edges, rising = synthetic_edges(period, np.zeros(12), kicks, count=60)
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(edges, rising, kicks, period)


def test_kick_phases():
    print("phase of a kick after the rising crossing")
    period = 1e-9
    rising = np.arange(10) * period
    middle = noise.KICK_EDGE + 0.5 * noise.KICK_WIDTH
    kicks = np.array([2.25e-9, 5.75e-9]) - middle
    assert np.allclose(noise.kick_phases(kicks, rising, period), [0.25, 0.75])


def test_fourier_fit_gives_rms_and_mean():
    print("ISF fit of a known periodic function")
    phases = np.mod(np.arange(32) * 0.618, 1.0)
    values = 300 + 1000 * np.sin(2 * np.pi * phases)
    coefficients = noise.fourier_fit(phases, values)
    isf = noise.Sensitivity(coefficients, phases, values, 600e6, 0.0, 1.0)
    assert isf.mean == pytest.approx(300, rel=1e-6)
    assert isf.rms == pytest.approx(math.sqrt(300 ** 2 + 1000 ** 2 / 2), rel=1e-6)


def kicked_table(gamma, double_gain=2.0, step=2e-12):
    """Differential waveforms of stages 0 and 2 whose edges move by gamma(phase) times each kick's charge."""
    period = 1 / 600e6
    kicks = noise.kick_times(period)
    charges = [noise.KICK_CHARGE] * noise.KICKS + [noise.KICK_CHARGE * double_gain] * noise.DOUBLES
    time = np.arange(0, kicks[-1] + 5 * period, step)
    delay = np.zeros_like(time)
    middle = noise.KICK_EDGE + 0.5 * noise.KICK_WIDTH
    for kick, charge in zip(kicks, charges):
        before = np.interp(kick + middle, time, delay)
        phase = np.mod((kick + middle - before) / period, 1.0)
        delay += gamma(phase) * charge * 0.5 * (1 + np.tanh((time - kick - 0.5 * period) / (0.1 * period)))
    angle = 2 * np.pi * (time - delay) / period
    table = {"time": time, "v(r0p)": np.sin(angle), "v(r0n)": -np.sin(angle),
             "v(r2p)": np.sin(angle - np.pi / 2), "v(r2n)": -np.sin(angle - np.pi / 2)}
    return table, kicks, [noise.KICK_CHARGE] * noise.KICKS + [2 * noise.KICK_CHARGE] * noise.DOUBLES


def test_isf_from_a_kicked_waveform():
    print("ISF of a known shape and sign from kicked waveforms")
    for sign in (1.0, -1.0):
        def gamma(phase):
            return sign * (200 + 1000 * np.sin(2 * np.pi * phase))
        isf = noise.reduce_isf(*kicked_table(gamma))
        assert np.allclose(isf.values, gamma(isf.phases), atol=15)
        assert isf.mean == pytest.approx(sign * 200, abs=15)
        assert isf.rms == pytest.approx(math.sqrt(200 ** 2 + 1000 ** 2 / 2), rel=0.02)
        assert isf.frequency == pytest.approx(600e6, rel=1e-4)
        assert isf.linearity == pytest.approx(1.0, abs=0.03)


def test_isf_refuses_kicks_that_are_not_small():
    print("a double kick that moves the edges 1.2 times a single one stops the budget")
    with pytest.raises(noise.NoiseError):
        noise.reduce_isf(*kicked_table(lambda phase: 1000 * np.sin(2 * np.pi * phase), double_gain=1.2))


# white noise on a constant ISF

def test_white_current_on_a_constant_isf():
    print("white current on a constant ISF gives f0^2 Gamma^2 S_i / f^2")
    gamma, density, carrier = 2e3, 1e-22, 600e6
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = gamma
    isf = noise.Sensitivity(coefficients, np.zeros(1), np.zeros(1), carrier, 0.0, 1.0)
    frequency = np.logspace(3, 9, 31)
    phases = np.arange(4) / 4
    flat = [np.full(frequency.size, density)] * 4
    none = [np.zeros(frequency.size)] * 4
    offsets = np.array([1e5, 1e6])
    rate, _ = noise.device_rate(isf, phases, flat, none, flat, frequency, offsets, carrier, 1, 1)
    phase = noise.oscillator_phase(rate, offsets, carrier)
    assert np.allclose(phase, carrier ** 2 * gamma ** 2 * density / offsets ** 2, rtol=1e-6)


def test_both_nodes_add_with_their_sign():
    print("the same current at both nodes adds when the ISF halves agree and cancels when they oppose")
    frequency = np.logspace(3, 9, 31)
    phases = np.arange(4) / 4
    density = np.full(frequency.size, 1e-22)
    same = [density] * 4
    both = [4 * density] * 4
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = 1e3
    isf = noise.Sensitivity(coefficients, np.zeros(1), np.zeros(1), 600e6, 0.0, 1.0)
    offsets = np.array([1e6])
    together, _ = noise.device_rate(isf, phases, same, same, both, frequency, offsets, 600e6, 1, 1)
    apart, _ = noise.device_rate(isf, phases, same, same, [0 * density] * 4, frequency, offsets, 600e6, 1, 1)
    assert together[0] == pytest.approx(4 * 1e6 * 1e-22, rel=1e-6)
    assert apart[0] == pytest.approx(0.0, abs=1e-30)


def test_coherent_stages_count_four_times_in_amplitude():
    print("a shared source reaches four stages coherently, a local one four times independently")
    frequency = np.logspace(3, 9, 31)
    phases = np.arange(4) / 4
    flat = [np.full(frequency.size, 1e-22)] * 4
    none = [np.zeros(frequency.size)] * 4
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = 1e3
    isf = noise.Sensitivity(coefficients, np.zeros(1), np.zeros(1), 600e6, 0.0, 1.0)
    offsets = np.array([1e6])
    local, _ = noise.device_rate(isf, phases, flat, none, flat, frequency, offsets, 600e6, 4, 1)
    shared, _ = noise.device_rate(isf, phases, flat, none, flat, frequency, offsets, 600e6, 1, 4)
    assert shared[0] == pytest.approx(4 * local[0], rel=1e-6)


# integration

def test_integration_of_a_one_over_f_squared_line():
    print("integral of S_phi = A / f^2 against its closed form")
    offsets = np.logspace(4, math.log10(12.5e6), 2001)
    area = 1e-3
    phase = area / offsets ** 2
    exact = math.sqrt(area * (1 / 1e4 - 1 / 12.5e6)) / (2 * math.pi * 600e6)
    assert noise.integrated_jitter(offsets, phase) == pytest.approx(exact, rel=1e-3)


def test_integration_of_a_flat_floor():
    print("a flat L of -120 dBc/Hz over 12.49 MHz")
    offsets = np.linspace(1e4, 12.5e6, 101)
    phase = np.full(offsets.size, 2 * 1e-12)
    exact = math.sqrt(2 * 1e-12 * (12.5e6 - 1e4)) / (2 * math.pi * 600e6)
    assert noise.integrated_jitter(offsets, phase) == pytest.approx(exact, rel=1e-9)


def test_integration_refuses_garbled_input():
    print("negative, non-finite or unordered densities fail")
    offsets = np.array([1e4, 1e5, 1e6])
    for phase in ([1e-10, -1e-10, 1e-10], [1e-10, np.nan, 1e-10]):
        with pytest.raises(noise.NoiseError):
            noise.integrated_jitter(offsets, np.array(phase))
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets[::-1], np.ones(3))


# loop transfer

def test_oscillator_noise_is_high_passed():
    print("the loop removes the oscillator's noise inside its bandwidth and passes it outside")
    low, high = noise.oscillator_shaping(LOOP, np.array([1e3, 1e9]))
    assert low < 1e-3
    assert high == pytest.approx(1.0, rel=1e-2)


def test_reference_side_gains_n_squared_in_band():
    print("reference-side noise gains N^2 at low offset and falls away outside the band")
    low, high = noise.reference_shaping(LOOP, np.array([1e3, 1e9]))
    assert low == pytest.approx(LOOP.ndiv ** 2, rel=1e-3)
    assert high < 1e-3 * LOOP.ndiv ** 2


def test_pump_noise_referred_to_the_detector():
    print("pump current noise over the pump current, gated by the legs' on time")
    current, white = 1e-24, 1e-24
    duty = LOOP.pump_on * LOOP.reference
    expected = (duty ** 2 * current + duty * (1 - duty) * white) * (2 * math.pi / LOOP.pump) ** 2
    assert noise.detector_phase(current, white, LOOP) == pytest.approx(expected, rel=1e-12)


# ordering

def test_ranked_orders_unequal_values_both_ways():
    print("top sources in falling order, in either input order")
    assert noise.ranked({"pump": 1.0, "ring_stages": 3.0}) == ["ring_stages", "pump"]
    assert noise.ranked({"ring_stages": 3.0, "pump": 1.0}) == ["ring_stages", "pump"]
    assert noise.ranked({"a": 0.5, "b": 2.0, "c": 1.0}) == ["b", "c", "a"]


# device grouping

def test_ring_devices_by_their_nets():
    print("devices grouped by the nets of the extracted ring")
    assert noise.ring_group("sg13_lv_nmos", ["r0p", "r3n", "xs0_bot", "vss"]) == ("ring_stages", 4, 1)
    assert noise.ring_group("sg13_lv_pmos", ["xs0_top", "pbias", "vddr", "vddr"]) == ("ring_tail_bias", 4, 1)
    assert noise.ring_group("sg13_lv_nmos", ["r1p", "r0p", "xs1_bot", "vss"]) is None
    assert noise.ring_group("sg13_lv_nmos", ["da1", "vs", "sa1", "vss"]) == ("compensation", 1, 4)
    assert noise.ring_group("sg13_lv_pmos", ["vdd", "pdbuf", "vddr", "vdd"]) == ("ring_header", 1, 4)
    assert noise.ring_group("sg13_lv_pmos", ["pbias", "pbias", "vddr", "vddr"]) == ("ring_tail_bias", 1, 4)


# ngspice output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xring.x16.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xring.x16.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t1.0
\t3.0e-12
\t2.0e-12
\t3.0e-12
 1\t1.0e9
\t1.0
\t1.0e-12
\t0.0
\t1.0e-12
"""


def test_raw_file_gives_device_totals(tmp_path):
    print("device totals from an ASCII raw file, parts left out")
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    frequency, found = noise.device_spectra(noise.read_raw(path))
    assert list(frequency) == [1e3, 1e9]
    assert list(found) == ["xring.x16"]
    assert np.allclose(found["xring.x16"], [9e-24, 1e-24])


def test_missing_raw_file_fails(tmp_path):
    print("a missing noise output fails")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "noise.raw")


def test_garbled_raw_file_fails(tmp_path):
    print("a truncated or garbled noise output fails")
    path = tmp_path / "noise.raw"
    path.write_text(RAW[: RAW.index(" 1\t1.0e9")])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path.write_text(RAW.replace("\t2.0e-12", "\tabc"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    path.write_text(RAW.replace("onoise_spectrum", "other"))
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(noise.read_raw(path))
