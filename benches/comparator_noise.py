#!/usr/bin/env python3
# Comparator input noise at its decision
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from biar import spice  # noqa: E402
from biar.spice import log  # noqa: E402

WINDOW = 40e-9
SIGNAL_DELAY = 5e-9
STEP = 10e-6
STEP_TIME = 1e-9
VBUF = 0.55
HOLD_OHMS = 1e8
HOLD_LIMIT = 0.03
FREQUENCIES = (1e4, 1e10)
POINTS_PER_DECADE = 50
BOLTZMANN = 1.380649e-23


def hold_netlist(text):
    """The cell netlist with noiseless holds from each sampled gate to its stage output.

    ngspice cannot find the operating point of a floating gate, so the holds stand in
    for the charge that the auto-zero leaves. They carry no noise, and the loops that
    they close end below 300 kHz, where the auto-zero removes the noise anyway.
    """
    match = re.search(r"^\.subckt\s+comparator\b.*?^\.ends\s+comparator\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError("the netlist holds no comparator subcircuit")
    body = match.group(0)
    for stage in (1, 2, 3):
        if not re.search(rf"^\S+\s+g{stage}\s", body, re.MULTILINE | re.IGNORECASE):
            raise spice.SimulationError(f"the comparator has no sampled gate g{stage}")
    holds = "".join(f"rhold{stage} g{stage} o{stage} {HOLD_OHMS:g} noisy=0\n" for stage in (1, 2, 3))
    end = re.search(r"^\.ends\s+comparator\b", body, re.IGNORECASE | re.MULTILINE)
    changed = body[:end.start()] + holds + body[end.start():]
    return text[:match.start()] + changed + text[match.end():]


def common(header, netlist, title):
    return f"""* {title}
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xcpgates vddl ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=39
xcpcap ibias_cp 0 cap_cmim w=18u l=18u
xringdiode ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xringcap ibias_ring 0 cap_cmim w=10u l=10u
"""


def decision_deck(header, netlist):
    """The open preamp: noise and gain to o3, and the first stages' step responses."""
    step = f"pwl(0 {VBUF} {STEP_TIME} {VBUF} {STEP_TIME + 0.1e-9} {VBUF + STEP})"
    start, stop = FREQUENCIES
    return common(header, netlist, "Comparator noise, auto-zero open") + f"""
vvbuf vbuf 0 dc {VBUF} ac 1 {step}
vaz az 0 0
vlatch latch 0 0
xdut vdd 0 vbuf az latch ibias_comp out comparator
cout out 0 5f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(xdut.g1) v(xdut.o1) v(xdut.o3)
noise v(xdut.o3) vvbuf dec {POINTS_PER_DECADE} {start:g} {stop:g}
setplot noise1
wrdata open_noise.txt onoise_spectrum
ac dec {POINTS_PER_DECADE} {start:g} {stop:g}
let gain = mag(v(xdut.o3))
wrdata open_gain.txt gain
tran 0.02n {STEP_TIME + WINDOW + 2e-9:.4g}
wrdata open_step.txt v(xdut.o1) v(xdut.o2) v(xdut.o3)
.endc
.end
"""


def sample_deck(header, netlist):
    """The auto-zero closed: the noise that each sampling capacitor holds when it opens."""
    start, stop = FREQUENCIES
    runs = []
    for stage in (1, 2, 3):
        runs.append(f"noise v(xdut.g{stage}) vvbuf dec {POINTS_PER_DECADE} {start:g} {stop:g}\n"
                    f"setplot noise{2 * stage - 1}\n"
                    f"wrdata sample_g{stage}.txt onoise_spectrum")
    joined = "\n".join(runs)
    return common(header, netlist, "Comparator noise, auto-zero closed") + f"""
vvbuf vbuf 0 dc {VBUF} ac 1
vaz az 0 {{vdd}}
vlatch latch 0 0
xdut vdd 0 vbuf az latch ibias_comp out comparator
cout out 0 5f
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(xdut.g1) v(xdut.o1)
{joined}
.endc
.end
"""


def integrate(frequency, density, low=0.0):
    """Integral of a power spectral density over frequency, from low upward (trapezoids)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("a spectrum needs two or more points with one density each")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the spectrum holds a negative or missing density")
    keep = frequency >= low
    if keep.sum() < 2:
        raise ValueError(f"fewer than two points above {low:g} Hz")
    return float(np.trapezoid(density[keep], frequency[keep]))


def gain_at(time, step, amplitude, start, delay):
    """Step gain of one output, delay after the input step."""
    before = np.asarray(step)[np.asarray(time) <= start]
    if before.size == 0:
        raise ValueError("the step response has no point before the step")
    return (float(np.interp(start + delay, time, step)) - before[-1]) / amplitude


def window_ratio(time, step, amplitude, start, window, frequency, transfer):
    """|G(f) / H(f)|^2, at most 1, where G is the response to noise inside one window.

    time and step are one output's transient after an input step of amplitude at
    start, and transfer is |H(f)| of the same output in steady state. Noise before the
    window is held by the auto-zero, so only noise inside it reaches the decision.
    """
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if time[-1] < start + window:
        raise ValueError(f"the step response ends at {time[-1]:.3g} s, before the window's end")
    before = step[time <= start]
    if before.size == 0:
        raise ValueError("the step response has no point before the step")
    if np.any(transfer <= 0) or transfer.shape != np.shape(frequency):
        raise ValueError("the steady-state transfer has a zero or a missing point")
    grid = np.linspace(0.0, window, 4001)
    response = (np.interp(start + grid, time, step) - before[-1]) / amplitude
    impulse = np.gradient(response, grid)
    phase = np.exp(-2j * np.pi * np.outer(frequency, grid))
    inside = np.trapezoid(impulse * phase, grid, axis=1)
    return np.minimum(1.0, np.abs(inside) ** 2 / transfer ** 2)


def decision_noise(frequency, output_density, ratio, window):
    """Noise power at an output at the decision, from its steady-state spectrum.

    The auto-zero takes away what stays constant between its release and the latch
    edge, which is the weight 4 sin^2(pi f T). The weight is held at 1 above f = 1/(6 T),
    because the sample of the faster noise is counted with the held noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    weight = np.minimum(1.0, 4.0 * np.sin(np.pi * np.minimum(frequency * window, 0.5)) ** 2)
    return integrate(frequency, np.asarray(output_density, dtype=float) * np.asarray(ratio, dtype=float) * weight)


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise spice.SimulationError(f"no column {name} among {', '.join(table)}")


def main():
    header, netlist, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    log(f"comparator noise: {corner} at {temperature:g} C, vdd {vdd:g} V")

    held = folder / "comparator_held.spice"
    held.write_text(hold_netlist(netlist.read_text()))

    log("open preamp: operating point, noise to o3, step response")
    text, _ = spice.run(decision_deck(header, held), folder, "open")
    offset = spice.figure(text, "v(xdut.g1)") - spice.figure(text, "v(xdut.o1)")
    log(f"  the holds leave g1 {offset * 1e3:.2f} mV from o1")

    # check that the preamp sits at its auto-zeroed point
    if abs(offset) > HOLD_LIMIT:
        raise spice.SimulationError(f"the holds leave g1 {offset * 1e3:.1f} mV from o1, more than "
                                    f"{HOLD_LIMIT * 1e3:.0f} mV, so the operating point is not the auto-zeroed one")

    noise = spice.read_table(folder / "open_noise.txt")
    steps = spice.read_table(folder / "open_step.txt")
    time = column(steps, "time")
    signal_gain = gain_at(time, column(steps, "v(xdut.o3)"), STEP, STEP_TIME, WINDOW - SIGNAL_DELAY)
    first_gain = gain_at(time, column(steps, "v(xdut.o1)"), STEP, STEP_TIME, WINDOW)
    second_gain = gain_at(time, column(steps, "v(xdut.o2)"), STEP, STEP_TIME, WINDOW)
    transfer = spice.read_table(folder / "open_gain.txt")
    frequency = column(noise, "frequency")
    if not np.allclose(frequency, column(transfer, "frequency")):
        raise spice.SimulationError("the noise and transfer runs used different frequencies")

    # check the gains, inverted by each stage
    if signal_gain > -10 or first_gain > -1 or second_gain < 1:
        raise spice.SimulationError(f"the step gains are {first_gain:.3g}, {second_gain:.3g} and {signal_gain:.3g} "
                                    "at o1, o2 and o3, where three inverting stages should give -, + and -")

    ratio = window_ratio(time, column(steps, "v(xdut.o3)"), STEP, STEP_TIME, WINDOW, frequency,
                         column(transfer, "gain"))
    output_power = decision_noise(frequency, column(noise, "onoise_spectrum") ** 2, ratio, WINDOW)
    decision_uv = np.sqrt(output_power) / abs(signal_gain) * 1e6
    log(f"  step gain {signal_gain:.0f} at o3 {(WINDOW - SIGNAL_DELAY) * 1e9:.0f} ns after the step, "
        f"{first_gain:.1f} at o1 and {second_gain:.0f} at o2 after {WINDOW * 1e9:.0f} ns")
    log(f"  decision noise {decision_uv:.1f} uV rms")

    log("auto-zero closed: noise held on g1, g2 and g3")
    spice.run(sample_deck(header, netlist), folder, "sample")
    cutoff = 1.0 / (2.0 * np.pi * WINDOW)
    held_power = []
    for stage in (1, 2, 3):
        table = spice.read_table(folder / f"sample_g{stage}.txt")
        held_power.append(integrate(column(table, "frequency"), column(table, "onoise_spectrum") ** 2, cutoff))
    sample_power = held_power[0] + held_power[1] / first_gain ** 2 + held_power[2] / second_gain ** 2
    sample_uv = np.sqrt(sample_power) * 1e6
    log(f"  held noise {sample_uv:.1f} uV rms above {cutoff / 1e6:.1f} MHz "
        f"(g1 {np.sqrt(held_power[0]) * 1e6:.1f} uV)")

    total_uv = np.sqrt(decision_uv ** 2 + sample_uv ** 2)
    print(f"decision_noise_uv = {decision_uv:.2f}")
    print(f"sample_noise_uv = {sample_uv:.2f}")
    print(f"noise_uv = {total_uv:.2f}")
    print(f"step_gain = {signal_gain:.1f}")
    print(f"hold_offset_mv = {offset * 1e3:.3f}")
    print(f"ktc_uv = {np.sqrt(BOLTZMANN * (temperature + 273.15) / 0.6e-12) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        log(f"comparator noise failed: {error}")
        sys.exit(1)
