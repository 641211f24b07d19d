"""Loop model bench: characterise, fit, and run the model around the logic"""

import itertools
import math
import os
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from biar import calibration, characterise, noise, spice
from biar.spice import log

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/biar_model.sv"
TESTBENCH = ROOT / "model/model_tb.sv"
RTL = ROOT / "rtl"
REFERENCE = 25e6
NDIVS = range(16, 25)
WINDOW = (0.30, 0.80)
TONE_AMPLITUDE = 0.01
JITTER_NDIVS = (16, 24)
RAMPS = ((-40.0, 20.0), (20.0, 80.0), (65.0, 125.0), (125.0, 65.0), (80.0, 20.0), (20.0, -40.0))
SPREAD = 0.10
LOCK_TIMEOUT_US = 300.0
PASSIVE_SCALE = {"slow": 1.10, "fast": 0.90}
PFD_DELAY = 100e-12
PFD_RESET = 200e-12
# simulations run side by side within one corner's run
JOBS = int(os.environ.get("BIAR_MODEL_JOBS", "1"))
# the random jitter row holds at the slow corner alone
NOISE_CORNERS = ("slow",)


class ModelError(RuntimeError):
    pass


def side_by_side(tasks):
    """Run independent simulations from threads, JOBS at a time; their results by name.

    Each simulation is its own process, so the threads only wait. The first failure is raised
    once every task has ended.
    """
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}


# Python view of the model's tables, for choices made before a run
class Tables:
    def __init__(self, values):
        self.values = values
        self.temps = [values[f"temp_{index}"] for index in range(3)]
        self.bands = [values[f"band_{index}"] for index in range(3)]
        self.levels = [values[f"vctrl_{index}"] for index in range(3)]

    @staticmethod
    def lag3(x, xs, ys):
        x0, x1, x2 = xs
        y0, y1, y2 = ys
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))

    def point_log_freq(self, band, level, temp):
        per_temp = []
        for t in range(3):
            periods = [1 / self.values[f"freq_{t}_{b}_{level}"] for b in range(3)]
            per_temp.append(-math.log(self.lag3(band, self.bands, periods)))
        return self.lag3(temp, self.temps, per_temp)

    def frequency(self, band, vctrl, temp):
        points = [self.point_log_freq(band, k, temp) for k in range(3)]
        low, high = self.levels[0], self.levels[2]
        clamped = min(max(vctrl, low), high)
        coefficients = np.polyfit(self.levels, points, 2)
        slope = np.polyval(np.polyder(coefficients), clamped)
        return math.exp(np.polyval(coefficients, clamped) + slope * (vctrl - clamped))

    def gain(self, band, vctrl, temp):
        return (self.frequency(band, vctrl + 1e-4, temp) - self.frequency(band, vctrl - 1e-4, temp)) / 2e-4

    def lock_point(self, target, temp):
        """Band nearest the target at mid control, and the control voltage that reaches it."""
        middle = 0.5 * sum(WINDOW)
        band = min(range(16), key=lambda b: abs(math.log(self.frequency(b, middle, temp) / target)))
        return band, self.control_for(band, target, temp)

    def control_for(self, band, target, temp):
        vctrl = 0.55
        for _ in range(40):
            vctrl -= (self.frequency(band, vctrl, temp) - target) / self.gain(band, vctrl, temp)
        return vctrl


def phase_margin(pump, kv, ndiv, resistance, c1, c2, reference=REFERENCE):
    """Phase margin and crossover of the loop with the detector's half-period delay."""
    if min(pump, kv, ndiv, resistance, c1, c2) <= 0:
        raise ModelError("phase margin needs positive loop values")
    omega = np.logspace(4, 10, 6001)
    s = 1j * omega
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * series))
    loop = pump * kv * impedance / (ndiv * s) * np.exp(-s / (2 * reference))
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain never crosses unity")
    index = below[0]
    fraction = (math.log(magnitude[index - 1])) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossover = math.exp(math.log(omega[index - 1]) + fraction * (math.log(omega[index]) - math.log(omega[index - 1])))
    phase = np.unwrap(np.angle(loop))
    angle = np.interp(crossover, omega, phase)
    return 180.0 + math.degrees(angle), crossover / (2 * math.pi)


def worst_margin(pump, kv, ndiv, resistance, c1, c2, spread=SPREAD):
    """Lowest margin with R, C1 and C2 each moved by the spread either way."""
    worst = None
    for r_scale, c1_scale, c2_scale in itertools.product((1 - spread, 1 + spread), repeat=3):
        margin, _ = phase_margin(pump, kv, ndiv, resistance * r_scale, c1 * c1_scale, c2 * c2_scale)
        worst = margin if worst is None else min(worst, margin)
    return worst


def sources(with_logic):
    files = [MODEL, TESTBENCH]
    if with_logic:
        found = sorted(RTL.glob("*.sv"))
        if not any(path.name == "biar_logic.sv" for path in found):
            raise ModelError(f"no biar_logic.sv in {RTL}")
        files += found
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError("missing " + ", ".join(missing))
    return files


def compile_bench(folder, with_logic=True):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / ("model_logic.vvp" if with_logic else "model.vvp")
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)]
    if with_logic:
        command.append("-DWITH_LOGIC")
    command += [str(path) for path in sources(with_logic)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + (result.stderr or result.stdout).strip()[:2000])
    return image


def simulate(image, params, arguments, folder, name, timeout=900):
    """Run one scenario; returns its output lines."""
    command = ["vvp", "-n", str(image), f"+params={params}"] + [f"+{key}={value}" for key, value in arguments.items()]
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True)
        stopped = threading.Event()
        timer = threading.Timer(timeout, lambda: (stopped.set(), process.kill()))
        timer.start()
        cpu = spice.wait_child(process)
        timer.cancel()
    if stopped.is_set():
        raise ModelError(f"{name}: the model run timed out after {timeout} s")
    lines = log_path.read_text(errors="replace").splitlines()
    if process.returncode != 0 or "done" not in lines or any("FATAL" in line for line in lines):
        raise ModelError(f"{name}: the model run failed (see {folder / (name + '.log')})")
    return lines, cpu


def fields(line):
    """Name and value pairs after the first word of a result line."""
    words = line.split()
    values = {}
    index = 1
    while index < len(words):
        key = words[index]
        if index + 1 < len(words):
            try:
                values[key] = float(words[index + 1])
                index += 2
                continue
            except ValueError:
                pass
        values[key] = None
        index += 1
    return values


def result_lines(lines, word):
    found = [fields(line) for line in lines if line.split()[:1] == [word]]
    if not found:
        raise ModelError(f"the model printed no '{word}' line")
    return found


def step_params(path, *, ndiv, band, vlock, kv, pump_up, pump_down, vdd=1.2, corner="typ",
                filter_values=None, pfd_delay=PFD_DELAY, pfd_reset=PFD_RESET, pulse_gains=(1.0, 1.0)):
    """A parameter set for one lock point from a ring gain and pump currents measured elsewhere."""
    if not (kv > 0 and pump_up > 0 and pump_down > 0 and 0 < vlock < vdd):
        raise ModelError("the step needs a positive gain, pump currents and a control voltage in the supply")
    scale = PASSIVE_SCALE.get(corner, 1.0)
    resistance, c1, c2 = filter_values or (characterise.FILTER_R * scale, characterise.FILTER_C1 * scale,
                                           characterise.FILTER_C2 * scale)
    target = ndiv * REFERENCE
    levels = (vlock - 0.1, vlock, vlock + 0.1)
    values = []
    for index, temp in enumerate(characterise.TEMPERATURES):
        values.append((f"temp_{index}", temp))
    for index, offset in enumerate((-1, 0, 1)):
        values.append((f"band_{index}", band + offset))
    for index, level in enumerate(levels):
        values.append((f"vctrl_{index}", level))
    for t in range(3):
        for b in range(3):
            for k, level in enumerate(levels):
                values.append((f"freq_{t}_{b}_{k}", target + kv * (level - vlock)))
                values.append((f"sens_{t}_{b}_{k}", 0.0))
    for t in range(3):
        for name in ("comp_pos", "comp_neg", "code_pos", "code_neg", "step_zero", "step_pos", "step_neg"):
            values.append((f"{name}_{t}", 0.0))
        values.append((f"header_step_{t}", 0.05))
    for trim in range(4):
        values += [(f"pump_up_{trim}", pump_up), (f"pump_down_{trim}", pump_down)]
    for index in range(characterise.SHAPE_POINTS):
        values += [(f"shape_up_{index}", 1.0), (f"shape_down_{index}", 1.0)]
    values += characterise.tone_parameters(None)
    values += [("comp_vctrl", vlock), ("vdd_nominal", vdd), ("filter_r", resistance),
               ("filter_c1", c1), ("filter_c2", c2), ("pfd_delay_s", pfd_delay), ("pfd_reset_s", pfd_reset),
               ("divider_delay_s", characterise.DIVIDER_DELAY), ("ring_start_s", 10e-9),
               ("vforce_v", vlock), ("comparator_offset_v", 0.0),
               ("reference_period_s", 1 / REFERENCE),
               ("pulse_up_gain", pulse_gains[0]), ("pulse_down_gain", pulse_gains[1])]
    characterise.write_parameters(path, values, "phase-step parameters written by biar.model_bench.step_params")
    return path


def step_response(folder, *, ndiv, band, vlock, kv, pump_up, pump_down, first_error, cycles=10, temp=25.0,
                  vdd=1.2, corner="typ", params=None, filter_values=None, pfd_delay=PFD_DELAY,
                  pfd_reset=PFD_RESET, pulse_gains=(1.0, 1.0), **_):
    """Phase error, fb minus ref in seconds, at each reference edge after a phase step from lock.

    The model starts locked at vlock with the filter settled; the first reference edge comes
    first_error before or after fb (first_error = fb - ref, as the transistor run measures it).
    With params=None the model runs on the gain kv (Hz/V) and the pump currents given here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if params is None:
        params = step_params(folder / "step.params", ndiv=ndiv, band=band, vlock=vlock, kv=kv,
                             pump_up=pump_up, pump_down=pump_down, vdd=vdd, corner=corner,
                             filter_values=filter_values, pfd_delay=pfd_delay, pfd_reset=pfd_reset,
                             pulse_gains=pulse_gains)
    image = compile_bench(folder, with_logic=False)
    arguments = {"scenario": "step", "band": band, "vctrl": f"{vlock:.6f}", "ndiv": ndiv, "icp": 1,
                 "step_ps": f"{-first_error * 1e12:.4f}", "cycles": cycles, "temperature": temp,
                 "supply": vdd}
    lines, _ = simulate(image, params, arguments, folder, "step")
    errors = [float(line.split()[2]) for line in lines if line.startswith("error ")]
    if len(errors) != cycles:
        raise ModelError(f"the model gave {len(errors)} errors, {cycles} wanted")
    return np.array(errors)


def corner_values():
    names = ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"]


def characterise_corner(header, cells, folder, vdd, corner_temp, cpu):
    """Measure the blocks at the corner and fit the DC tables, in full at the temperature nearest the corner's."""
    header_text = header.read_text()
    nearest = min(characterise.TEMPERATURES, key=lambda temp: abs(temp - corner_temp))

    # the longest ring run first
    tasks = {f"ring_{label(temp)}": (lambda temp=temp: characterise.run_ring(
        header_text, cells, folder, temp, full=temp == nearest))
        for temp in sorted(characterise.TEMPERATURES, key=lambda temp: temp != nearest)}
    tasks["pump"] = lambda: characterise.run_pump(header, cells, folder / "pump", vdd)
    tasks["pfd"] = lambda: characterise.run_pfd(header, cells, folder / "pfd")
    done = side_by_side(tasks)
    pump, cpu["pump"] = done["pump"]
    pump.pfd_delay, pump.pfd_reset, cpu["pfd"] = done["pfd"]
    points = {}
    for temp in characterise.TEMPERATURES:
        points[temp], cpu[f"ring_{label(temp)}"] = done[f"ring_{label(temp)}"]
    characterise.complete_points(points)
    for temp, point in points.items():
        describe(temp, point)
    return points, pump


def write_model(path, points, pump, vdd, tones, note):
    values = characterise.model_parameters(points, pump, vdd, tones)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    characterise.write_parameters(path, values, f"model parameters at corner {corner}, written by biar/model_bench.py "
                                  f"under `signoff sim signoff/biar.toml model --corner {corner}`{note}")
    return path


def label(temp):
    """A temperature as it may stand in a figure's name (m40 for -40)."""
    return f"{temp:g}".replace("-", "m")


def describe(temp, point):
    bands = ", ".join(f"{band}: " + "/".join(f"{point.frequency[band, level] / 1e6:.1f}"
                                             for level in characterise.LEVELS)
                      for band in characterise.BANDS)
    log(f"ring at {temp:g} C, MHz at {'/'.join(str(level) for level in characterise.LEVELS)} V by band: {bands}")
    sens = ", ".join(f"{band}: {point.sensitivity[band, characterise.MIDDLE]:+.3f}" for band in characterise.BANDS)
    log(f"  S at code 0 and {characterise.MIDDLE} V by band: {sens}; per code step {point.comp['pos']:+.4f} "
        f"(code4 = 0), {point.comp['neg']:+.4f} (code4 = 1); frequency per code step "
        f"{point.code_term['pos'] * 100:+.3f}%, {point.code_term['neg'] * 100:+.3f}%")
    log(f"  header S minus vdd S {point.step_delta['zero']:+.3f} at code 0, header step "
        f"{point.header_step * 1e3:.1f} mV, ring start {point.start * 1e9:.1f} ns")


def jitter_runs(image, params, folder, vdd, temp, cpu, amplitude=TONE_AMPLITUDE, tag=""):
    """Lock, calibrate and apply the supply tone at each jitter N; the result line of each."""
    found, tasks = {}, {}
    for ndiv in JITTER_NDIVS:
        arguments = {"scenario": "jitter", "ndiv": ndiv, "supply": vdd, "temperature": temp,
                     "amplitude": amplitude}
        if amplitude == 0:
            arguments.update(tone_us=0.1, measure_us=0.05)
        name = f"jitter{tag}_{ndiv}"
        tasks[name] = lambda arguments=arguments, name=name: simulate(image, params, arguments, folder, name)
    done = side_by_side(tasks)
    for ndiv in JITTER_NDIVS:
        name = f"jitter{tag}_{ndiv}"
        lines, cpu[name] = done[name]
        entry = result_lines(lines, "jitter")[0]
        if entry.get("pp_ps") is None:
            raise ModelError(f"no lock before the tone at N = {ndiv}")
        entry["signed_code"] = calibration.code_value(int(entry["code"]))
        found[ndiv] = entry
    return found


def tone_case(ndiv, entry):
    """The transistor tone case at the model's lock point; code 0 is paired with the falling side."""
    code = entry["signed_code"] or -characterise.CODE_WEIGHT
    return characterise.ToneCase(ndiv * REFERENCE, int(entry["band"]), entry["vctrl_lock"], code)


def fit_supply(image, points, pump, header, cells, folder, vdd, temp, cpu, beside=None):
    """Tone runs on transistors at the codes that the model calibrates to, and the model that they give.

    The model first calibrates on its DC tables alone. Since the 10 MHz terms are zero at DC, the
    final model must reach the same codes; a code that moves gets its own tone run. beside(plain,
    chosen) may give more simulations, at the DC lock points, to run beside the first tone runs;
    their results come back by name.
    """
    run_folder = folder / "icarus"
    header_text = header.read_text()
    plain = write_model(folder / "model_dc.params", points, pump, vdd, None, ", DC terms alone")
    log("calibration on the DC tables, N = " + " and ".join(map(str, JITTER_NDIVS)))
    chosen = jitter_runs(image, plain, run_folder, vdd, temp, cpu, amplitude=0.0, tag="_dc")
    results, extra = {}, {}
    for attempt in range(3):
        tasks = {}
        if attempt == 0 and beside is not None:
            tasks.update(beside(plain, chosen))
        for ndiv in JITTER_NDIVS:
            case = tone_case(ndiv, chosen[ndiv])
            if (ndiv, case.code) not in results:
                log(f"N = {ndiv}: band {case.band}, vctrl {case.vctrl:.4f} V, code {case.code:+d} in the model")
                tasks[ndiv, case.code] = lambda case=case: characterise.run_tone(header_text, cells, folder, case, temp)
        for key, outcome in side_by_side(tasks).items():
            if isinstance(key, str):
                extra[key] = outcome
                continue
            (ndiv, code), (result, seconds) = key, outcome
            results[ndiv, code] = result
            cpu[f"tone_{ndiv}_{label(code)}"] = seconds
        tones = []
        for ndiv in JITTER_NDIVS:
            result = results[ndiv, tone_case(ndiv, chosen[ndiv]).code]
            tones.append((result.case.target, result.raw, result.branch))
        params = write_model(folder / "model.params", points, pump, vdd, tones,
                             ", 10 MHz terms from tone runs at " + ", ".join(
                                 f"N = {ndiv} code {tone_case(ndiv, chosen[ndiv]).code:+d}" for ndiv in JITTER_NDIVS))
        log("supply tone on the fitted model")
        jitter = jitter_runs(image, params, run_folder, vdd, temp, cpu, tag=f"_{attempt}" if attempt else "")
        moved = [ndiv for ndiv in JITTER_NDIVS if jitter[ndiv]["signed_code"] != chosen[ndiv]["signed_code"]]
        if not moved:
            return params, jitter, {ndiv: results[ndiv, tone_case(ndiv, chosen[ndiv]).code] for ndiv in JITTER_NDIVS}, extra
        log("the fitted model calibrated to other codes at N = " + ", ".join(map(str, moved)))
        chosen = jitter
    raise ModelError("the model's calibrated codes kept moving with its 10 MHz terms")


def supply_figures(jitter, tones):
    """Model and transistor figures of the supply tone at each N, and their disagreement."""
    figures, errors, transistor = {}, [], []
    for ndiv in JITTER_NDIVS:
        entry, result = jitter[ndiv], tones[ndiv]
        code = entry["signed_code"]
        at_code = result.coded if result.case.code == code else result.zero
        own = at_code.tie_pp * 1e12
        log(f"N = {ndiv}: model {entry['pp_ps']:.2f} ps pp at code {code:+d}, S {entry['sens']:+.3f} (header "
            f"step {entry['sens_header']:+.3f}); transistors {own:.2f} ps pp open loop")
        figures[f"dj_pp_ps_{ndiv}"] = entry["pp_ps"]
        figures[f"dj_transistor_pp_ps_{ndiv}"] = own
        figures[f"model_code_{ndiv}"] = code
        figures[f"model_sens_{ndiv}"] = entry["sens"]
        figures[f"tone_code_{ndiv}"] = result.case.code
        for name, value in (("code0", result.zero.sensitivity), ("cal", result.coded.sensitivity),
                            ("branch", result.branch)):
            figures[f"s10_{name}_mag_{ndiv}"] = abs(value)
            figures[f"s10_{name}_re_{ndiv}"] = value.real
            figures[f"s10_{name}_im_{ndiv}"] = value.imag
        errors.append(model_error(entry["pp_ps"], own))
        transistor.append(own)
    figures["dj_pp_ps"] = max(jitter[ndiv]["pp_ps"] for ndiv in JITTER_NDIVS)
    figures["dj_transistor_pp_ps"] = max(transistor)
    figures["dj_model_error_pct"] = max(errors)
    return figures


def model_error(model, transistor):
    """Disagreement of the model's jitter with the transistors', in percent of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistor) and transistor > 0):
        raise ModelError(f"no jitter to compare: model {model!r}, transistors {transistor!r}")
    return 100.0 * abs(model - transistor) / transistor


def run_scenarios(image, params, folder, vdd, temp, cpu):
    """Lock time and ramps around the logic."""
    tables = Tables(characterise.read_parameters(params))
    run_folder = folder / "icarus"
    figures = {}

    # lock from reset and the ramps, side by side
    log("lock from reset, N = 16 to 24, and the temperature ramps")
    tasks = {"lock": lambda: simulate(image, params, {"scenario": "lock", "first": 16, "last": 24,
                                                      "supply": vdd, "temperature": temp,
                                                      "timeout_us": LOCK_TIMEOUT_US}, run_folder, "lock")}
    for start, end in RAMPS:
        name = f"ramp_{label(start)}_{label(end)}"
        arguments = {"scenario": "ramp", "ndiv": worst_ramp_ndiv(tables, start, end), "supply": vdd,
                     "t_start": start, "t_end": end, "step_ns": 1000}
        tasks[name] = lambda arguments=arguments, name=name: simulate(image, params, arguments, run_folder, name)
    done = side_by_side(tasks)

    # lock time from reset at every N
    lines, cpu["lock"] = done["lock"]
    locks = result_lines(lines, "lock")
    for entry in locks:
        log(f"  N {entry['n']:.0f}: lock {entry['time_us']:.2f} us, band {entry['band']:.0f}, "
            f"code {entry['code']:.0f}, vctrl {entry['vctrl']:.3f} V")
    if len(locks) != len(NDIVS):
        raise ModelError(f"{len(locks)} lock results for {len(NDIVS)} values of N")

    # a loop that never locks is held to the time-out, which fails the row
    missed = [int(entry["n"]) for entry in locks if entry["time_us"] < 0]
    if missed:
        log(f"  no lock within {LOCK_TIMEOUT_US:g} us at N = {', '.join(map(str, missed))}")
    figures["lock_time_us"] = max(LOCK_TIMEOUT_US if entry["time_us"] < 0 else entry["time_us"] for entry in locks)

    # temperature ramps from the worst lock point
    slips, changes, recals, spans = [], [], [], []
    for start, end in RAMPS:
        log(f"ramp {start:g} to {end:g} C at N = {worst_ramp_ndiv(tables, start, end)}")
        name = f"ramp_{label(start)}_{label(end)}"
        lines, cpu[name] = done[name]
        entry = result_lines(lines, "ramp")[-1]
        if entry.get("slips") is None:
            raise ModelError(f"no lock before the ramp from {start:g} C")
        log(f"  slips {entry['slips']:.0f}, band changes {entry['band_changes']:.0f}, recalibrations "
            f"{entry['recals']:.0f}, lock lost {entry['lost']:.0f}, vctrl {entry['vctrl_min']:.3f} to "
            f"{entry['vctrl_max']:.3f} V")
        spans.append((entry["vctrl_min"], entry["vctrl_max"]))
        slips.append(entry["slips"])
        changes.append(entry["band_changes"])
        recals.append(entry["recals"])
    figures["ramp_slips"] = max(slips)
    figures["ramp_band_changes"] = max(changes)
    figures["ramp_recals_min"] = min(recals)
    figures["ramp_vctrl_min_v"] = min(low for low, _ in spans)
    figures["ramp_vctrl_max_v"] = max(high for _, high in spans)
    return figures


def worst_ramp_ndiv(tables, start, end):
    """The N whose lock point the ramp pushes furthest toward the edge of the control window."""
    def excursion(ndiv):
        target = ndiv * REFERENCE
        band, _ = tables.lock_point(target, start)
        moved = tables.control_for(band, target, end)
        return max(moved - WINDOW[1], WINDOW[0] - moved)
    return max(NDIVS, key=excursion)


def margins(params, temp):
    """Worst phase margin at each pump trim over the lock points of N = 16 to 24, and the bandwidths."""
    values = characterise.read_parameters(params)
    tables = Tables(values)
    filter_values = (values["filter_r"], values["filter_c1"], values["filter_c2"])
    found = {}
    for trim in range(4):
        pump = 0.5 * (values[f"pump_up_{trim}"] + values[f"pump_down_{trim}"])
        worst, bandwidths = None, []
        for ndiv in NDIVS:
            band, vctrl = tables.lock_point(ndiv * REFERENCE, temp)
            kv = tables.gain(band, vctrl, temp)
            margin = worst_margin(pump, kv, ndiv, *filter_values)
            worst = margin if worst is None else min(worst, margin)
            bandwidths.append(phase_margin(pump, kv, ndiv, *filter_values)[1])
            if trim == 1:
                log(f"  N {ndiv}: band {band}, vctrl {vctrl:.3f} V, gain {kv / (ndiv * REFERENCE):.3f} of f per volt, "
                    f"margin {margin:.1f} degrees with R and C spread")
        found[trim] = (worst, min(bandwidths), max(bandwidths))
    return found


def noise_runs(header, cells, folder, vdd, temp, pump):
    """The noise budget at the DC lock point of N = 24, as a task beside the tone runs."""
    def tasks(plain, chosen):
        entry = chosen[noise.NDIV]
        values = characterise.read_parameters(plain)
        lock = noise.LockPoint(int(entry["band"]), entry["vctrl_lock"], entry["signed_code"], temp, vdd)
        loop = noise.loop_from(values, lock)
        log(f"noise budget beside the tone runs: N = {noise.NDIV}, band {lock.band}, {lock.vctrl:.4f} V, "
            f"code {lock.code:+d}")
        return {"noise": lambda: noise.budget(header, cells, folder / "noise", lock, loop)}
    return tasks


def main():
    started = time.time()
    header, cells, folder = spice.signoff_inputs()
    vdd, temp, corner = corner_values()
    cpu = {}
    log(f"model bench at {corner}, {vdd} V, {temp:g} C")
    points, pump = characterise_corner(header, cells, folder, vdd, temp, cpu)
    image = compile_bench(folder / "icarus", with_logic=True)
    beside = noise_runs(header, cells, folder, vdd, temp, pump) if corner in NOISE_CORNERS else None
    params, jitter, tones, extra = fit_supply(image, points, pump, header, cells, folder, vdd, temp, cpu, beside)
    figures = supply_figures(jitter, tones)
    if beside is not None:
        found, cpu["noise"] = extra["noise"]
        figures.update(found)
    figures.update(run_scenarios(image, params, folder, vdd, temp, cpu))
    for trim, (margin, low, high) in margins(params, temp).items():
        figures[f"phase_margin_icp{trim}_deg"] = margin
        figures[f"bandwidth_icp{trim}_min_mhz"] = low / 1e6
        figures[f"bandwidth_icp{trim}_max_mhz"] = high / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    log(f"done in {time.time() - started:.0f} s")
