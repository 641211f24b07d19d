"""Random jitter and phase-noise budget"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biar import calibration, characterise, decks, measure, spice
from biar.netlist import ring_source
from biar.spice import log

TARGET = 600e6
NDIV = 24
REFERENCE = 25e6
BAND = (10e3, 12.5e6)
OFFSETS = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)
BOLTZMANN = 1.380649e-23

# Charge kicks into r0p: 32 single kicks, then three at twice the charge for the linearity check
KICKS = 32
DOUBLES = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
# A spacing of 2.618 periods walks the kicks through the cycle without repeating a phase
KICK_SPACING = 2.618
# The ring's frequency still moves by a few tenths of a percent until about 50 ns
FIRST_KICK = 50e-9
# Crossings within one period after a kick still carry its amplitude transient
KICK_SETTLE = 1.0
STEPS_PER_CYCLE = 200
HARMONICS = 8
LINEARITY_TOLERANCE = 0.25
MAX_RESIDUAL = 20e-15

PHASES = 12
SWEEP = "dec 5 1e3 1e9"
FINE_PHASES = 360

# Assumptions where the IP has no block of its own to simulate
REFERENCE_FLOOR_DBC = -150.0
GATE_NODE_CAPACITANCE = 10e-15
GATE_EDGE_TIME = 50e-12
GATE_EDGES = 12

GROUPS = {
    "ring_stages": "ring stages",
    "ring_tail_bias": "ring bias and tail",
    "compensation": "compensation branch",
    "ring_header": "ring header",
    "ring_loads": "ring loads",
    "bias": "bias block",
    "pump": "pump",
    "filter_resistor": "filter resistor",
    "divider_pfd": "divider and PFD",
    "reference": "reference",
}
OSCILLATOR_GROUPS = ("ring_stages", "ring_tail_bias", "compensation", "ring_header", "ring_loads", "bias")

COMPENSATION_NETS = {"vs", "vn", "ca", "cb", "mir", "dump", "nsb", "trials", "trialb"}
COMPENSATION_PATTERN = re.compile(r"^((sa|sb|da|db)(\d|t)|code\d[sb])$")
HEADER_NETS = {"pdb", "pdbuf", "stepon", "stepg", "nor1", "sink"}
TAIL_GATES = {"pbias", "nbias"}
STAGE_PATTERN = re.compile(r"^(r(\d)[pn]|xs(\d)_.*|xbr(\d)[pn]_.*)$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NET_MODELS = MOS_MODELS + ("rppd", "rsil", "rhigh", "cap_cmim")


class NoiseError(RuntimeError):
    pass


@dataclass
class LockPoint:
    band: int
    vctrl: float
    code: int
    temp: float
    vdd: float


@dataclass
class Loop:
    pump: float
    kv: float
    resistance: float
    c1: float
    c2: float
    pump_on: float
    ndiv: int = NDIV
    reference: float = REFERENCE


# ISF deck and its reduction

def kick_times(period):
    """Start of each kick, the last DOUBLES of them at twice the charge."""
    return FIRST_KICK + np.arange(KICKS + DOUBLES) * KICK_SPACING * period


def kick_source(times, charges):
    amplitude = [charge / (KICK_WIDTH + KICK_EDGE) for charge in charges]
    points = ["0 0"]
    for start, current in zip(times, amplitude):
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return f"ikick 0 r0p pwl({' '.join(points)})"


def isf_deck(header, cells, lock, title):
    period = 1 / TARGET
    times = kick_times(period)
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * DOUBLES
    stop = times[-1] + 4 * period
    text, _ = decks.ring_bench(header, cells, [(lock.band, lock.vctrl)], characterise.START,
                               stop - characterise.START, title, code=calibration.code_of(lock.code),
                               max_step=1 / (STEPS_PER_CYCLE * TARGET))
    nodes = " ".join(f"v({node})" for node in decks.RING_NODES)
    text = characterise._replace_line(text, r"^wrdata ring\.txt .*$", f"wrdata ring.txt {nodes}")
    text = characterise._replace_line(text, r"^\.options ", kick_source(times, charges) + "\n.options ")
    return text, times, charges


def fourier_fit(phases, values, order=HARMONICS):
    """Coefficients of a periodic fit in the phase (cycles), constant first."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * order + 2:
        raise NoiseError(f"{phases.size} ISF points for a fit of order {order}")
    return np.linalg.lstsq(fourier_matrix(phases, order), values, rcond=None)[0]


def fourier_matrix(phases, order):
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(2 * np.pi * harmonic * phases), np.sin(2 * np.pi * harmonic * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(phases, dtype=float), order) @ coefficients


def edge_shifts(edges, rising, kicks, period, settle=KICK_SETTLE):
    """Delay of the crossings after each kick, and the rms residual of each kick's fit.

    Each kick gets its own fit through the crossings between it and its neighbours: one slope, an
    offset between rising and falling crossings, and a step at the kick. The crossings from just
    before a kick to settle periods after it are left out, and so is the ring's slow drift, which
    a single fit over the whole run cannot follow. A positive shift means later edges.
    """
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if edges.shape != rising.shape or kicks.size == 0:
        raise NoiseError("each crossing needs its direction, and there must be a kick")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings or kicks out of order")
    index = np.arange(edges.size, dtype=float)
    spacing = np.diff(kicks, prepend=kicks[0] - (kicks[1] - kicks[0] if kicks.size > 1 else 3 * period))
    shifts, residuals, slopes = [], [], []
    for number, kick in enumerate(kicks):
        low = kick - spacing[number] + settle * period
        high = kicks[number + 1] if number + 1 < kicks.size else kick + spacing[number]
        before = (edges > low) & (edges < kick - 0.05 * period)
        after = (edges > kick + settle * period) & (edges < high - 0.05 * period)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise NoiseError(f"the kick at {kick * 1e9:.2f} ns has too few crossings on a side")
        used = before | after
        matrix = np.column_stack([np.ones(np.count_nonzero(used)), index[used], rising[used], after[used]])
        solution = np.linalg.lstsq(matrix, edges[used], rcond=None)[0]
        shifts.append(solution[3])
        residuals.append(float(np.sqrt(np.mean((edges[used] - matrix @ solution) ** 2))))
        slopes.append(solution[1])
    return np.array(shifts), np.array(residuals), 2 * float(np.median(slopes))


def kick_phases(kicks, rising, period):
    """Phase of each kick's middle after the last rising crossing, in cycles."""
    rising = np.sort(np.asarray(rising, dtype=float))
    middles = np.asarray(kicks, dtype=float) + KICK_EDGE + 0.5 * KICK_WIDTH
    before = np.searchsorted(rising, middles) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    return np.mod((middles - rising[before]) / period, 1.0)


@dataclass
class Sensitivity:
    coefficients: np.ndarray
    phases: np.ndarray
    values: np.ndarray
    frequency: float
    residual: float
    linearity: float

    def at(self, phases):
        return fourier_value(self.coefficients, phases)

    @property
    def rms(self):
        grid = np.arange(FINE_PHASES) / FINE_PHASES
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    @property
    def mean(self):
        return float(self.coefficients[0])


def reduce_isf(table, kicks, charges):
    """ISF of r0p in seconds of delay per coulomb from the kicked transient."""
    time_axis = table["time"]
    stage0 = table["v(r0p)"] - table["v(r0n)"]
    far = table["v(r2p)"] - table["v(r2n)"]
    up = measure.crossings(time_axis, far, 0.0, rising=True)
    down = measure.crossings(time_axis, far, 0.0, rising=False)
    edges = np.concatenate([up, down])
    order = np.argsort(edges)
    directions = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]
    period = 2 * float(np.median(np.diff(edges[order][edges[order] > kicks[0]])))
    shifts, residuals, period = edge_shifts(edges[order], directions, kicks, period)
    if np.max(residuals) > MAX_RESIDUAL:
        raise NoiseError(f"a kick's edge fit leaves {np.max(residuals) * 1e15:.0f} fs, so the ring was not "
                         "settled around it")
    rising = measure.crossings(time_axis, stage0, 0.0, rising=True)
    phases = kick_phases(kicks, rising, period)
    gammas = shifts / np.asarray(charges)
    single = np.asarray(charges) == min(charges)
    coefficients = fourier_fit(phases[single], gammas[single])
    expected = fourier_value(coefficients, phases[~single])
    if expected.size == 0:
        raise NoiseError("no kick of twice the charge")
    strongest = int(np.argmax(np.abs(expected)))
    linearity = gammas[~single][strongest] / expected[strongest]
    if not abs(linearity - 1) <= LINEARITY_TOLERANCE:
        raise NoiseError(f"a kick of twice the charge gave {linearity:.2f} times the single kicks' ISF "
                         "at its phase, so the kicks are not small")
    return Sensitivity(coefficients, phases[single], gammas[single], 1 / period, float(np.max(residuals)),
                       float(linearity))


def run_isf(header, cells, folder, lock):
    folder.mkdir(parents=True, exist_ok=True)
    title = (f"Biar ring impulse sensitivity, band {lock.band}, {lock.vctrl:.4f} V, code {lock.code:+d}, "
             f"{KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into r0p")
    text, kicks, charges = isf_deck(header, cells, lock, title)
    _, cpu = spice.run(text, folder, "ring")
    table = spice.read_table(folder / "ring.txt")
    isf = reduce_isf(table, kicks, charges)
    log(f"ISF: ring at {isf.frequency / 1e6:.1f} MHz, rms {isf.rms:.4g} s/C, mean {isf.mean:+.4g} s/C, "
        f"worst fit residual {isf.residual * 1e15:.1f} fs, double kick {isf.linearity:.3f} of the single kicks' ISF, {cpu:.0f} s of CPU")
    return isf, table, cpu


# noise decks

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path} is not an ngspice ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 3:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(parts[2])
    numbers = []
    for line in lines[values_at:]:
        parts = line.split()
        if not parts:
            continue
        try:
            numbers.append(float(parts[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: {parts[-1]!r} is no number") from error
    if count == 0 or points == 0 or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Power density of each noisy device at the output, by instance path, and the frequency."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise output has no frequency or onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(names)
    totals = [name for name in names
              if not any(name[:index] in listed for index, letter in enumerate(name) if letter == "_")]
    if not totals:
        raise NoiseError("the noise output lists no device")
    found = {}
    for name in totals:
        path = instance_path(name[len("onoise_"):])
        found[path] = found.get(path, 0.0) + vectors[name] ** 2
    return vectors["frequency"], found


def instance_path(device):
    """The netlist's instance of a noise source: xring.x16 from n.xring.x16.nsg13_lv_nmos, xring.x107
    from r.xring.x107.r1 (the kit capacitor's series resistor), xring.rfloat0 from r.xring.rfloat0"""
    kind, _, body = device.partition(".")
    parts = body.split(".")
    if not body or len(parts) == 1:
        return body or device
    return ".".join(parts[:-1]) if kind == "n" or len(parts) >= 3 else body


def ring_nets(cells):
    """Nets of each device line of the ring subcircuit, by lower-case name."""
    found, inside = {}, False
    for line in Path(cells).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "ring"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0].startswith("x"):
            model = next((index for index, word in enumerate(words) if word in NET_MODELS), None)
            if model is not None:
                found[words[0]] = (words[model], words[1:model])
        elif inside and words[0].startswith("r") and len(words) >= 4:
            found[words[0]] = ("resistor", words[1:3] + [words[3]])
    if not found:
        raise NoiseError(f"no ring devices in {cells}")
    return found


def stage_of(net):
    match = STAGE_PATTERN.match(net)
    if not match:
        return None
    return int(next(group for group in match.groups()[1:] if group is not None))


def ring_group(model, nets):
    """Group, independent copies and coherent stages of one ring device, or None for another stage's."""
    if model == "resistor":
        # Ties of 1e12 ohm and more hold nets that the extraction left floating
        if spice_value(nets[2]) >= 1e12:
            return None
        conducting, gate = nets[:2], None
    elif model in MOS_MODELS:
        conducting, gate = [nets[0], nets[2]], nets[1]
    else:
        conducting, gate = nets[:2], None
    stages = {stage_of(net) for net in conducting} - {None}
    if stages:
        if 0 not in stages:
            return None
        return ("ring_tail_bias" if gate in TAIL_GATES else "ring_stages"), 4, 1
    if any(net in COMPENSATION_NETS or COMPENSATION_PATTERN.match(net) for net in conducting + [gate or ""]):
        return "compensation", 1, 4
    if any(net in HEADER_NETS for net in conducting + [gate or ""]) or set(conducting) == {"vdd", "vddr"}:
        return "ring_header", 1, 4
    return "ring_tail_bias", 1, 4


def spice_value(text):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NoiseError(f"{text!r} is no SPICE value")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def classify(path, nets):
    """Group of a device in the ring noise deck, as (group, copies, coherent stages) or None."""
    top, _, inner = path.partition(".")
    if top == "xring":
        if inner in nets:
            return ring_group(*nets[inner])
        stage = re.match(r"x(s|br)(\d)", inner)
        if stage:
            if stage.group(2) != "0":
                return None
            return ("ring_tail_bias" if re.search(r"\.xm[pn]t$", inner) else "ring_stages"), 4, 1
        raise NoiseError(f"ring device {inner} is not in the netlist")
    if top == "xbias":
        return "bias", 1, 4
    if top in ("xph0", "xdb0", "xdb4"):
        return "ring_loads", 4, 1
    return None


def terminals(path, nets):
    top, _, inner = path.partition(".")
    return " ".join(nets[inner][1]) if top == "xring" and inner in nets else path


def held_levels(table, rising, period, phases):
    """Voltage of each ring node at each phase of one cycle before the first kick."""
    before = rising[rising < FIRST_KICK - period]
    if before.size == 0:
        raise NoiseError("no settled cycle before the first kick")
    start = before[-1]
    times = start + np.asarray(phases) * period
    return [{node: float(np.interp(moment, table["time"], table[f"v({node})"])) for node in decks.RING_NODES}
            for moment in times]


def ring_noise_deck(header, cells, lock, levels, title):
    held = "\n".join(f"vhold_{node} {node} 0 dc {value:.6f}" for node, value in levels.items())
    controls = {**decks.bits("band", lock.band, 4), **decks.bits("code", calibration.code_of(lock.code), 5),
                "trial": 0, "cal_step": 0}
    phases = [f"ph{index}" for index in range(8)]
    return f"""* {title}
{decks.includes(header, cells)}
{decks.supplies()}
{decks.static_controls(controls)}
vvctrl vctrl 0 dc {lock.vctrl:.6f} ac 1
vpdsrc pd_src 0 0
xpdbuf pd pd_src vddl 0 sg13g2_buf_1
vnssrc null_sample_src 0 {{vdd}}
xnsbuf null_sample null_sample_src vddl 0 sg13g2_buf_1
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
{decks.bias_loads()}
{decks.ring_instance()}
{decks.ring_loads()}
{decks.output_loads(phases)}
{held}
hpos outp 0 vhold_r0p 1
hneg outn 0 vhold_r0n 1
hsuma sum_a 0 vhold_r0p 1
hsumb outs sum_a vhold_r0n 1
.options {decks.OPTIONS}
.control
set filetype=ascii
noise v(outp) vvctrl {SWEEP} 1
noise v(outn) vvctrl {SWEEP} 1
noise v(outs) vvctrl {SWEEP} 1
setplot noise1
write noise_p.raw
setplot noise3
write noise_n.raw
setplot noise5
write noise_s.raw
.endc
.end
"""


@dataclass
class PhasePoint:
    phase: float
    frequency: np.ndarray
    positive: dict
    negative: dict
    both: dict


def run_ring_noise(header, cells, folder, lock, levels, phase):
    run_folder = folder / f"phase_{round(phase * 1000):03d}"
    title = f"Biar ring noise with its nodes held at phase {phase:.3f} of the cycle"
    _, cpu = spice.run(ring_noise_deck(header, cells, lock, levels, title), run_folder, "noise")
    spectra = []
    for name in ("noise_p", "noise_n", "noise_s"):
        frequency, found = device_spectra(read_raw(run_folder / f"{name}.raw"))
        spectra.append(found)
    return PhasePoint(phase, frequency, *spectra), cpu


def loglog(frequency, values, at):
    """Log-log interpolation of a positive density."""
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, floor))))


def periodic(phases, values, grid):
    """Linear interpolation around the cycle of each column of values (one row a phase)."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.array([np.interp(grid, wrapped, np.concatenate([column] * 3)) for column in values.T]).T


def device_rate(isf, phases, positive, negative, both, frequency, offsets, carrier, copies, coherent):
    """Power density of the delay rate (1/Hz) of one device at each offset, and its flicker part.

    positive, negative and both are the device's densities (A^2/Hz) at r0p, r0n and their sum at each
    phase. The white term folds through the ISF's rms, the low-frequency term through its mean, with
    the sign between the two nodes taken from the low-frequency cross term.
    """
    grid = np.arange(FINE_PHASES) / FINE_PHASES
    gamma_p, gamma_n = isf.at(grid), isf.at(np.mod(grid + 0.5, 1.0))
    points = np.concatenate([offsets, [carrier, 0.2 * carrier]])

    def spread(values):
        table = np.array([loglog(frequency, value, points) for value in values])
        return periodic(phases, table, grid)

    a, b, s = spread(positive), spread(negative), spread(both)
    cross = 0.5 * (s - a - b)
    sign = 1.0 if np.sum(cross[:, 0]) >= 0 else -1.0
    weighted = gamma_p[:, None] ** 2 * a + gamma_n[:, None] ** 2 * b + 2 * (gamma_p * gamma_n)[:, None] * cross
    amplitude = gamma_p[:, None] * np.sqrt(a) + sign * gamma_n[:, None] * np.sqrt(b)
    mean = np.mean(amplitude, axis=0)
    square = np.mean(np.maximum(weighted, 0.0), axis=0)
    white = max(square[-2] - mean[-2] ** 2, 0.0)
    low = mean[:-2] ** 2
    rate = copies * (coherent ** 2 * low + coherent * white)
    flicker = copies * coherent ** 2 * np.maximum(low - mean[-1] ** 2, 0.0)
    return rate, flicker


# reference-side decks

def pump_noise_deck(header, cells, lock):
    return f"""* Biar pump noise in lock, both legs on at {lock.vctrl:.4f} V
{decks.includes(header, cells)}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
vhold vctrl 0 dc {lock.vctrl:.6f} ac 1
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
xringdiode ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp vdd 0 high low high low vctrl vbuf low high low ibias_cp cp
cvbuf vbuf 0 10f
hout out 0 vhold 1
{noise_control("v(out)", "vhold")}
"""


FILTER_NOISE_DECK = """* Biar loop filter noise at vctrl
{includes}
iin 0 vctrl dc 0 ac 1
rtie vctrl vbias 1e12 noisy=0
vbias vbias 0 dc {vctrl:.6f}
xlf vctrl 0 lf
{control}
"""


def noise_control(output, source):
    """One noise sweep, its densities written to noise.raw."""
    return f""".options {decks.OPTIONS}
.control
set filetype=ascii
noise {output} {source} {SWEEP} 1
setplot noise1
write noise.raw
.endc
.end"""


def run_pump_noise(header, cells, folder, lock):
    _, cpu = spice.run(pump_noise_deck(header, cells, lock), folder / "pump", "noise")
    frequency, found = device_spectra(read_raw(folder / "pump" / "noise.raw"))
    groups = {"pump": 0.0, "bias": 0.0}
    for path, density in found.items():
        if path.startswith("xcp."):
            groups["pump"] = groups["pump"] + density
        elif path.startswith("xbias."):
            groups["bias"] = groups["bias"] + density
    if np.isscalar(groups["pump"]):
        raise NoiseError("the pump deck reported no pump device")
    return frequency, groups, cpu


def run_filter_noise(header, cells, folder, lock):
    text = FILTER_NOISE_DECK.format(includes=decks.includes(header, cells), vctrl=lock.vctrl,
                                    control=noise_control("v(vctrl)", "iin"))
    _, cpu = spice.run(text, folder / "filter", "noise")
    frequency, found = device_spectra(read_raw(folder / "filter" / "noise.raw"))
    resistors = [density for path, density in found.items() if path.startswith("xlf.")]
    if not resistors:
        raise NoiseError("the filter deck reported no filter device")
    return frequency, sum(resistors), cpu


# loop

def open_loop(loop, offsets):
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    impedance = (1 + s * loop.resistance * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.resistance * series))
    return loop.pump * loop.kv * impedance / (loop.ndiv * s) * np.exp(-s / (2 * loop.reference))


def oscillator_shaping(loop, offsets):
    """|1 / (1 + G)|^2, which high-passes the oscillator's own phase noise."""
    return np.abs(1 / (1 + open_loop(loop, offsets))) ** 2


def reference_shaping(loop, offsets):
    """|N G / (1 + G)|^2 from phase at the detector to the output."""
    gain = open_loop(loop, offsets)
    return np.abs(loop.ndiv * gain / (1 + gain)) ** 2


def oscillator_phase(rate, offsets, carrier=TARGET):
    """Phase PSD (rad^2/Hz) from a delay-rate PSD."""
    return carrier ** 2 * np.asarray(rate) / np.asarray(offsets) ** 2


def integrated_jitter(offsets, phase_psd, carrier=TARGET):
    """rms jitter in seconds, sqrt(2 * integral of L) / (2 pi f0) with L = S_phi / 2."""
    offsets = np.asarray(offsets, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if offsets.size < 2 or offsets.shape != phase_psd.shape or np.any(np.diff(offsets) <= 0):
        raise NoiseError("the phase noise needs rising offsets, one density each")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise NoiseError("the phase noise holds a negative or non-finite density")
    single_sideband = phase_psd / 2
    area = np.sum(0.5 * (single_sideband[1:] + single_sideband[:-1]) * np.diff(offsets))
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def detector_phase(current_psd, white_psd, loop):
    """Phase PSD at the detector from the pump's noise, gated to the legs' on time in each period."""
    duty = loop.pump_on * loop.reference
    gated = duty ** 2 * current_psd + duty * (1 - duty) * white_psd
    return gated * (2 * math.pi / loop.pump) ** 2


def digital_phase(temp, vdd, offsets):
    """White phase PSD at the detector from the divider's and detector's gate edges (assumed values)."""
    voltage = math.sqrt(BOLTZMANN * (temp + 273.15) / GATE_NODE_CAPACITANCE)
    slew = 0.8 * vdd / GATE_EDGE_TIME
    sigma = math.sqrt(GATE_EDGES) * voltage / slew
    level = 2 * (2 * math.pi * REFERENCE * sigma) ** 2 / REFERENCE
    return np.full(np.shape(offsets), level)


def reference_phase(offsets):
    """The reference source's assumed floor, as phase PSD."""
    return np.full(np.shape(offsets), 2 * 10 ** (REFERENCE_FLOOR_DBC / 10))


def ranked(contributions):
    """Names by falling value, ties by name."""
    return sorted(contributions, key=lambda name: (-contributions[name], name))


# the budget

def budget(header, cells, folder, lock, loop):
    """Figures of the budget, the PSD table, and the CPU seconds of its runs."""
    started = time.time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nets = ring_nets(cells)
    run_header = folder / "header.spice"
    run_header.write_text(characterise.header_at(Path(header).read_text(), lock.temp))
    log(f"noise budget at band {lock.band}, {lock.vctrl:.4f} V, code {lock.code:+d}, {lock.temp:g} C; loop "
        f"{loop.pump * 1e6:.1f} uA, {loop.kv / 1e6:.0f} MHz/V, N {loop.ndiv}")

    # measure the impulse sensitivity with charge kicks
    isf, table, cpu = run_isf(run_header, cells, folder / "isf", lock)
    period = 1 / isf.frequency
    rising = measure.crossings(table["time"], table["v(r0p)"] - table["v(r0n)"], 0.0)
    phases = np.arange(PHASES) / PHASES
    levels = held_levels(table, rising, period, phases)

    # weigh each ring device's noise by the ISF at each phase
    points = []
    for phase, held in zip(phases, levels):
        point, seconds = run_ring_noise(run_header, cells, folder, lock, held, phase)
        cpu += seconds
        points.append(point)
        log(f"  ring noise at phase {phase:.3f}: {seconds:.0f} s of CPU")
    frequency = points[0].frequency
    rates, flickers = {}, {}
    devices = sorted(set().union(*(point.positive for point in points)))
    group_rate = {group: np.zeros(OFFSETS.size) for group in OSCILLATOR_GROUPS}
    for path in devices:
        where = classify(path, nets)
        if where is None:
            continue
        group, copies, coherent = where
        rate, flicker = device_rate(
            isf, phases,
            [point.positive.get(path, np.zeros(frequency.size)) for point in points],
            [point.negative.get(path, np.zeros(frequency.size)) for point in points],
            [point.both.get(path, np.zeros(frequency.size)) for point in points],
            frequency, OFFSETS, TARGET, copies, coherent)
        group_rate[group] += rate
        rates[path] = integrated_jitter(OFFSETS, oscillator_phase(rate, OFFSETS) * oscillator_shaping(loop, OFFSETS))
        flickers[path] = (group, integrated_jitter(OFFSETS, oscillator_phase(flicker, OFFSETS)
                                                   * oscillator_shaping(loop, OFFSETS)))

    # refer the pump, filter and reference sources to the output
    pump_frequency, pump_groups, seconds = run_pump_noise(run_header, cells, folder, lock)
    cpu += seconds
    filter_frequency, filter_density, seconds = run_filter_noise(run_header, cells, folder, lock)
    cpu += seconds
    psd = {}
    oscillator = oscillator_shaping(loop, OFFSETS)
    reference = reference_shaping(loop, OFFSETS)
    for group in OSCILLATOR_GROUPS:
        psd[group] = oscillator_phase(group_rate[group], OFFSETS) * oscillator
    for group, density in pump_groups.items():
        current = loglog(pump_frequency, density, OFFSETS)
        white = float(loglog(pump_frequency, density, [0.2 * TARGET])[0])
        psd[group] = psd.get(group, 0.0) + detector_phase(current, white, loop) * reference
    voltage = loglog(filter_frequency, filter_density, OFFSETS)
    psd["filter_resistor"] = loop.kv ** 2 * voltage / OFFSETS ** 2 * oscillator
    psd["divider_pfd"] = digital_phase(lock.temp, lock.vdd, OFFSETS) * reference
    psd["reference"] = reference_phase(OFFSETS) * reference
    total = sum(psd.values())

    # integrate and report
    figures = {"rj_rms_ps": integrated_jitter(OFFSETS, total) * 1e12,
               "pn_1mhz_dbc": 10 * math.log10(float(np.interp(6.0, np.log10(OFFSETS), total)) / 2),
               "isf_rms_s_per_c": isf.rms, "isf_mean_s_per_c": isf.mean, "isf_linearity": isf.linearity,
               "isf_frequency_mhz": isf.frequency / 1e6}
    jitter = {group: integrated_jitter(OFFSETS, psd[group]) * 1e12 for group in GROUPS}
    for group in GROUPS:
        figures[f"rj_{group}_ps"] = jitter[group]
        figures[f"rj_{group}_share_pct"] = 100 * jitter[group] ** 2 / figures["rj_rms_ps"] ** 2
    order = ranked(jitter)
    log(f"random jitter estimate from .noise and the impulse sensitivity: {figures['rj_rms_ps']:.3f} ps rms, "
        f"{BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz at {TARGET / 1e6:g} MHz; phase noise "
        f"{figures['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz")
    for group in order:
        log(f"  {GROUPS[group]:20s} {jitter[group]:8.3f} ps  {figures[f'rj_{group}_share_pct']:5.1f}%")
    flicker_order = sorted(flickers, key=lambda path: (-flickers[path][1], path))
    log("devices carrying most of the upconverted flicker, ps rms closed loop, flicker and all:")
    for path in flicker_order[:6]:
        log(f"  {path:14s} {flickers[path][1] * 1e12:6.3f} {rates[path] * 1e12:6.3f}  {GROUPS[flickers[path][0]]}, "
            f"{terminals(path, nets)}")
    log("largest ring devices, ps rms closed loop:")
    for path in ranked(rates)[:6]:
        log(f"  {path:14s} {rates[path] * 1e12:6.3f}  {terminals(path, nets)}")
    write_table(folder / "noise_psd.csv", psd, total)
    summary = {"figures": figures, "groups": GROUPS, "lock": lock.__dict__, "loop": loop.__dict__,
               "flicker_devices": [[path, flickers[path][0], flickers[path][1] * 1e12] for path in flicker_order[:10]],
               "commit": os.environ.get("BIAR_COMMIT") or commit_of(Path(__file__).resolve().parent.parent),
               "ring": ring_source(Path(cells).parent), "corner": os.environ.get("SIGNOFF_CORNER", "?")}
    (folder / "noise_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    log(f"noise budget done in {time.time() - started:.0f} s, {cpu:.0f} s of CPU")
    return figures, cpu


def write_table(path, psd, total):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "total"] + list(GROUPS))
        for index, offset in enumerate(OFFSETS):
            writer.writerow([f"{offset:.6g}", f"{total[index] / 2:.6e}"]
                            + [f"{psd[group][index] / 2:.6e}" for group in GROUPS])


def commit_of(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def loop_from(values, lock, trim=1):
    from biar import model_bench
    tables = model_bench.Tables(values)
    return Loop(pump=0.5 * (values[f"pump_up_{trim}"] + values[f"pump_down_{trim}"]),
                kv=tables.gain(lock.band, lock.vctrl, lock.temp), resistance=values["filter_r"],
                c1=values["filter_c1"], c2=values["filter_c2"], pump_on=values["pfd_reset_s"])


def main(argv=None):
    from biar import model_bench
    parser = argparse.ArgumentParser(prog="python3 -m biar.noise")
    parser.add_argument("params", type=Path, help="model parameters of the corner (model.params)")
    parser.add_argument("--code", type=int, default=0, help="signed compensation code")
    parser.add_argument("--band", type=int, help="band, with --vctrl in place of the tables' lock point")
    parser.add_argument("--vctrl", type=float)
    arguments = parser.parse_args(argv)
    header, cells, folder = spice.signoff_inputs()
    vdd, temp, _ = model_bench.corner_values()
    values = characterise.read_parameters(arguments.params)
    band, vctrl = model_bench.Tables(values).lock_point(TARGET, temp)
    if arguments.band is not None and arguments.vctrl is not None:
        band, vctrl = arguments.band, arguments.vctrl
    lock = LockPoint(band, vctrl, arguments.code, temp, vdd)
    figures, cpu = budget(header, cells, folder / "noise", lock, loop_from(values, lock))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_noise_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"biar.noise failed: {error}", file=sys.stderr)
        sys.exit(1)
