#!/usr/bin/env python3
# Supply sensitivity after calibration
import ctypes
import ctypes.util
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from multiprocessing import get_context
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from biar import calibration, decks, measure, spice  # noqa: E402
from biar.spice import log  # noqa: E402

TARGETS = (400e6, 600e6)
VFORCE = 0.55
VCTRL_SOURCE = 200
LOGIC_EDGE = 50e-12
SUPPLY_EDGE = 1e-9
SUPPLY_STEP = 0.01
CONTROLS = ("band0", "band1", "band2", "band3", "code0", "code1", "code2", "code3", "code4",
            "trial", "cal_step", "null_sample")
SAVED = ("r0p", "r0n", "vddr", "vctrl", "vdd")

# settling times and windows, the windows in ring cycles
START = 45e-9
BAND_SETTLE = 5e-9
VCTRL_SETTLE = 10e-9
CODE_SETTLE = 20e-9
STEP_SETTLE = 16e-9
SUPPLY_SETTLE = 30e-9
NULL_HOLD = decks.NULL_SAMPLE
COUNT_CYCLES = 4
DECISION_CYCLES = 4
SUPPLY_CYCLES = 12
SUPPLY_REPEATS = 1
SETTLED = 0.02
VCTRL_TOLERANCE = 0.002
VCTRL_TRIES = 5

TONE = 10e6
TONE_PP = 20e-3
TONE_SETTLE_CYCLES = 0.25
TONE_CYCLES = 1


class Session:
    """One ngspice transient, paused and resumed through the shared library"""

    PRINTER = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                            ctypes.c_void_p)
    RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    class Vector(ctypes.Structure):
        _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                    ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                    ("length", ctypes.c_int)]

    def __init__(self, folder, name, deck, levels):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.lines = []
        self.exited = None
        self.now = 0.0
        self.started = False
        self.waves = {source: [(0.0, level)] for source, level in levels.items()}

        # load ngspice in this process, from the run folder so that it reads .spiceinit
        os.chdir(self.folder)
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(self.Vector)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.callbacks = [self.PRINTER(self._print), self.PRINTER(self._print),
                          self.EXIT(self._exit), self.RUNNING(lambda *_: 0)]
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None,
                                  None, self.callbacks[3], None)
        self.command(f"source {name}.sp")
        self._check("loading the deck")

    def _print(self, text, *_):
        line = text.decode(errors="replace")
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _exit(self, status, *_):
        self.exited = status
        return 0

    def _check(self, stage):
        with open(self.log_path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        bad = [line for line in self.lines
               if (spice.ERROR_PATTERN.match(line.strip()) and "simulation interrupted" not in line)
               or "no such command" in line or "can't find" in line.lower()]
        if self.exited is not None:
            bad.append(f"ngspice quit with status {self.exited}")
        if bad:
            raise spice.SimulationError(f"{stage}: {'; '.join(bad[:3])} (see {self.log_path})")

    def command(self, text):
        self.library.ngSpice_Command(text.encode())

    def set(self, source, level, edge=LOGIC_EDGE):
        """Move a bench source to level from now, over one edge."""
        points = self.waves[source]
        old = points[-1][1]
        if old == level:
            return
        # keep only the segment that holds now, so the command stays short
        while len(points) > 1 and points[1][0] <= self.now:
            points.pop(0)
        points += [(self.now, old), (self.now + edge, level)]
        self._load(source)

    def tone(self, source, amplitude, frequency, start, stop, mean, per_cycle=100):
        points = self.waves[source]
        while len(points) > 1 and points[1][0] <= self.now:
            points.pop(0)
        times = np.arange(start, stop, 1 / (per_cycle * frequency))
        points += [(time, mean + amplitude * np.sin(2 * np.pi * frequency * (time - start)))
                   for time in times]
        self._load(source)

    def _load(self, source):
        points = self.waves[source] + [(1.0, self.waves[source][-1][1])]
        values = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
        self.command(f"alter @v{source}[pwl] = [ {values} ]")

    def advance(self, duration):
        """Run on for duration; return the (begin, end) of that span."""
        begin, end = self.now, self.now + duration
        self.command("delete all")
        self.command(f"stop when time > {end:.9g}")
        self.command("resume" if self.started else "run")
        self.started = True
        self._check(f"transient to {end * 1e9:.1f} ns")
        reached = self.vector("time")[-1]
        if reached < end:
            raise spice.SimulationError(f"the transient stopped at {reached * 1e9:.2f} ns, "
                                        f"short of {end * 1e9:.2f} ns (see {self.log_path})")
        self.now = reached
        return begin, reached

    def vector(self, name):
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.realdata or found.contents.length < 2:
            raise spice.SimulationError(f"ngspice holds no vector {name}")
        info = found.contents
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()

    def save(self, path):
        self._check("the last step")
        np.savez_compressed(path, **{name: self.vector(name) for name in ("time",) + SAVED})

    def edges(self):
        time = self.vector("time")
        return measure.crossings(time, self.vector("r0p") - self.vector("r0n"), 0.0)

    def mean(self, name, begin, end):
        time, value = self.vector("time"), self.vector(name)
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples of {name} in the window")
        return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def deck(header, cells, levels, title, max_step):
    """Ring with its real loads, every control driven by a source that can be altered mid-run"""
    controls = [f"v{name} {name} 0 pwl(0 {levels[name]} 1 {levels[name]})" for name in CONTROLS]
    vdd = levels["vdd"]
    phases = [f"ph{index}" for index in range(8)]
    saved = " ".join(f"v({node})" for node in SAVED)
    return f"""* {title}
{decks.includes(header, cells)}
vvdd vdd 0 pwl(0 {vdd} 1 {vdd})
vvddl vddl 0 {vdd}
{chr(10).join(controls)}
{decks.power_up("pd", decks.RELEASE)}
vvctrl vctrl_src 0 pwl(0 {levels["vctrl"]} 1 {levels["vctrl"]})
rvctrl vctrl_src vctrl {VCTRL_SOURCE}
xlf vctrl 0 lf
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
{decks.bias_loads()}
{decks.ring_instance()}
{decks.ring_loads()}
{decks.output_loads(phases)}
.ic v(vctrl)={VFORCE} v(xlf.mid)={VFORCE}
.save {saved}
.options method=trap rshunt=1e12
.tran 10p 20u 0 {max_step:.4g}
.end
"""


class Window:
    def __init__(self, session, begin, end, halves):
        self.begin, self.end = begin, end
        self.time = 0.5 * (begin + end)
        edges = session.edges()
        if halves:
            self.frequency, self.first, self.second = calibration.window_frequency(edges, begin, end)
        else:
            self.frequency = calibration.window_frequency(edges, begin, end, halves=False)
            self.first = self.second = self.frequency


class Calibration:
    """The logic's start-up and calibration order, on the ring at one target frequency"""

    def __init__(self, session, target, vdd):
        self.session = session
        self.target = target
        self.ndiv = round(target / 25e6)
        self.vdd = vdd
        self.cycle = 1 / target
        self.vctrl = VFORCE
        self.band = None
        self.last = None
        self.steps = []

    def logic(self, name, level):
        self.session.set(name, self.vdd if level else 0.0)

    def set_band(self, band):
        self.band = band
        for index in range(4):
            self.logic(f"band{index}", (band >> index) & 1)

    def set_code(self, code, trial=False):
        for index in range(5):
            self.logic(f"code{index}", (code >> index) & 1)
        self.logic("trial", trial)

    def set_vctrl(self, level):
        self.vctrl = level
        self.session.set("vctrl", level, SUPPLY_EDGE)

    def window(self, settle, cycles, halves=False):
        """Settle, then measure over cycles of the target, longer while a slow ring gives fewer edges"""
        if settle:
            self.session.advance(settle)
        begin, end = self.session.advance(cycles * self.cycle)
        for _ in range(2 * cycles):
            edges = self.session.edges()
            if np.count_nonzero((edges >= begin) & (edges <= end)) > cycles:
                break
            end = self.session.advance(self.cycle)[1]
        self.last = Window(self.session, begin, end, halves)
        return self.last

    # band counts
    def count(self, band):
        self.set_band(band)
        found = self.window(BAND_SETTLE, COUNT_CYCLES)
        value = calibration.band_count(found.frequency, self.ndiv)
        log(f"  band {band:2d}: {found.frequency / 1e6:8.3f} MHz, count {value}")
        return value

    def acquire(self):
        """Move vctrl until the ring runs at the target, as the loop would settle it."""
        points = [(self.vctrl, self.last.frequency)]
        for _ in range(VCTRL_TRIES):
            level, frequency = points[-1]
            if abs(frequency / self.target - 1) <= VCTRL_TOLERANCE:
                log(f"  locked at vctrl {level:.4f} V, {frequency / 1e6:.3f} MHz")
                return
            if len(points) == 1:
                slope = 0.8 * frequency
            else:
                (first, f_first), (second, f_second) = points[-2:]
                slope = (f_second - f_first) / (second - first)
            if not slope > 0:
                raise measure.MeasureError(f"the ring does not speed up with vctrl near {level:.3f} V")
            level = min(max(level + (self.target - frequency) / slope, 0.05), self.vdd - 0.05)
            self.set_vctrl(level)
            points.append((level, self.window(VCTRL_SETTLE, COUNT_CYCLES).frequency))
            log(f"  vctrl {level:.4f} V: {points[-1][1] / 1e6:8.3f} MHz")
        raise measure.MeasureError(f"vctrl found no {self.target / 1e6:.0f} MHz in {VCTRL_TRIES} tries")

    # one decision
    def decide(self, code, trial):
        self.set_code(code, trial)
        base = self.window(CODE_SETTLE, DECISION_CYCLES)
        supply_base = self.session.mean("vddr", base.begin, base.end)
        self.logic("cal_step", 1)
        stepped = self.window(STEP_SETTLE, DECISION_CYCLES)
        supply_step = self.session.mean("vddr", stepped.begin, stepped.end)
        self.logic("cal_step", 0)
        self.steps.append(supply_base - supply_step)
        shift = stepped.frequency - base.frequency
        sensitivity = calibration.relative_sensitivity(base.frequency, stepped.frequency,
                                                       supply_base, supply_step)
        log(f"  code {calibration.code_value(code):+3d}{' trial' if trial else '      '}: "
            f"shift {shift / 1e3:+9.1f} kHz, S {sensitivity:+.3f}, step {self.steps[-1] * 1e3:.1f} mV")
        return shift, sensitivity

    # supply steps within the run
    def supply_window(self, level, settle, cycles):
        self.session.set("vdd", level, SUPPLY_EDGE)
        found = self.window(settle, cycles, halves=True)
        return found, self.session.mean("vdd", found.begin, found.end)

    def sensitivity(self):
        """S from vdd steps, and from the first and the second half of each stepped window

        A ring whose halves disagree by more than SETTLED is stepped again with windows and
        waits twice as long.
        """
        for repeat in range(SUPPLY_REPEATS + 1):
            scale = 2 ** repeat
            settle, cycles = SUPPLY_SETTLE * scale, SUPPLY_CYCLES * scale
            found = [self.supply_window(self.vdd, 0.0 if repeat == 0 else settle, cycles)]
            found += [self.supply_window(self.vdd * (1 + step), settle, cycles)
                      for step in (SUPPLY_STEP, -SUPPLY_STEP, 0.0)]
            values = []
            for part in ("frequency", "first", "second"):
                windows = [(window.time, window.frequency, supply) for window, supply in found]
                for index in (1, 2):
                    window, supply = found[index]
                    windows[index] = (window.time, getattr(window, part), supply)
                values.append(calibration.step_sensitivity(*windows))
            log(f"  S = {values[0]:+.4f} at {found[0][0].frequency / 1e6:.3f} MHz "
                f"(halves {values[1]:+.4f}, {values[2]:+.4f}), {cycles} cycle windows")
            if abs(values[1] - values[2]) <= SETTLED:
                return values, found[-1][0].frequency
        raise measure.MeasureError(f"the ring did not settle: S from the window halves is "
                                   f"{values[1]:+.4f} and {values[2]:+.4f}")

    def tone(self):
        session = self.session
        start = session.now + SUPPLY_EDGE
        length = (TONE_SETTLE_CYCLES + TONE_CYCLES) / TONE
        session.tone("vdd", TONE_PP / 2, TONE, start, start + length, self.vdd)
        session.advance(length + SUPPLY_EDGE)
        begin = start + TONE_SETTLE_CYCLES / TONE
        return calibration.tone_response(session.edges(), session.vector("time"), session.vector("vdd"),
                                         TONE, begin, begin + TONE_CYCLES / TONE)


def run_target(target, header, cells, vdd, folder, corner, with_tone):
    started = os.times()
    name = f"supply_{target / 1e6:.0f}"
    title = f"Biar supply sensitivity at {target / 1e6:.0f} MHz, {corner}"
    levels = {control: 0.0 for control in CONTROLS}
    levels.update(null_sample=vdd, band3=vdd, vdd=vdd, vctrl=VFORCE)
    session = Session(Path(folder) / name, name, deck(header, cells, levels, title, 1 / (50 * target)),
                      levels)
    bench = Calibration(session, target, vdd)
    figures = {}
    mhz = f"{target / 1e6:.0f}"

    # power up with the null sampled
    log(f"{mhz} MHz: power-up")
    session.advance(decks.RELEASE + NULL_HOLD)
    bench.logic("null_sample", 0)
    session.advance(START - session.now)

    # band search at the forced control voltage
    log(f"{mhz} MHz: band search at vctrl {VFORCE} V")
    count = bench.count
    band, _ = calibration.band_search(count)
    if bench.band != band:
        count(band)

    # acquire, then the raw figures at code 0
    log(f"{mhz} MHz: acquire in band {band}")
    bench.acquire()
    log(f"{mhz} MHz: raw sensitivity at code 0")
    (raw, *_), base = bench.sensitivity()
    figures[f"sens_raw_{mhz}"] = raw
    for name_part, code in (("up", 15), ("down", 31)):
        bench.set_code(code)
        moved = bench.window(CODE_SETTLE, DECISION_CYCLES).frequency
        figures[f"fullscale_{name_part}_pct_{mhz}"] = 100 * (moved / base - 1)
        log(f"  code {calibration.code_value(code):+d}: {100 * (moved / base - 1):+.2f} %")

    # calibrate
    log(f"{mhz} MHz: calibration")
    code, decisions, failed = calibration.search(bench.decide)
    for index, decision in enumerate(decisions, 1):
        figures[f"margin_{mhz}_{index}"] = decision.sensitivity

    # final band from the nearer of two bracketing bands
    log(f"{mhz} MHz: final band with code {calibration.code_value(code):+d}")
    bench.set_code(code)
    bench.set_vctrl(VFORCE)
    session.advance(CODE_SETTLE)
    band, _ = calibration.nearer_band(count, band)
    if bench.band != band:
        count(band)
    log(f"{mhz} MHz: re-acquire in band {band}")
    bench.acquire()

    # recalibrate by single steps, the null sampled again first
    log(f"{mhz} MHz: one-step recalibration")
    bench.logic("null_sample", 1)
    session.advance(NULL_HOLD)
    bench.logic("null_sample", 0)
    code, steps, failed = calibration.track(bench.decide, code)
    for index, decision in enumerate(steps, 1):
        figures[f"recal_margin_{mhz}_{index}"] = decision.sensitivity

    # sensitivity at the final code
    log(f"{mhz} MHz: sensitivity at code {calibration.code_value(code):+d}, band {band}")
    bench.set_code(code)
    session.advance(CODE_SETTLE)
    (value, first, second), frequency = bench.sensitivity()
    figures[f"sens_{mhz}"] = abs(value)
    figures[f"sens_{mhz}_signed"] = value
    figures[f"sens_{mhz}_first_half"] = first
    figures[f"sens_{mhz}_second_half"] = second
    figures[f"code_{mhz}"] = calibration.code_value(code)
    figures[f"band_{mhz}"] = band
    figures[f"cal_fail_{mhz}"] = int(failed)
    figures[f"vctrl_{mhz}"] = bench.vctrl
    figures[f"freq_error_pct_{mhz}"] = 100 * (frequency / target - 1)
    figures[f"header_step_mv_{mhz}"] = 1e3 * float(np.mean(bench.steps))

    if with_tone:
        log(f"{mhz} MHz: {TONE / 1e6:.0f} MHz tone on vdd")
        size, lag = bench.tone()
        figures[f"sens_10mhz_{mhz}"] = size
        figures[f"lag_10mhz_deg_{mhz}"] = lag
        figures[f"lag_10mhz_ns_{mhz}"] = lag / 360 / TONE * 1e9
    # keep the traces and ngspice's own counts
    session.command("rusage all")
    session.save(Path(folder) / name / "trace.npz")
    finished = os.times()
    figures[f"cpu_s_{mhz}"] = (finished.user - started.user + finished.system - started.system)
    log(f"{mhz} MHz: done, {figures[f'cpu_s_{mhz}']:.0f} s of CPU, {session.now * 1e9:.0f} ns simulated")
    return figures


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C"
    jobs = {}
    figures = {}
    failures = []
    targets = TARGETS
    if os.environ.get("BIAR_SUPPLY_TARGETS"):
        targets = tuple(float(each) * 1e6 for each in os.environ["BIAR_SUPPLY_TARGETS"].split(","))
    jobs_at_once = int(os.environ.get("BIAR_SUPPLY_JOBS", len(targets)))

    # one process for each frequency, because ngspice's shared library holds one circuit
    with ProcessPoolExecutor(max_workers=jobs_at_once, mp_context=get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        for target in sorted(targets, reverse=True):
            jobs[target] = pool.submit(run_target, target, str(header), str(cells), vdd, str(folder),
                                       corner, target == max(TARGETS))

        # a frequency that fails still lets the other print its own figures
        for target in targets:
            try:
                figures[target] = jobs[target].result()
            except (spice.SimulationError, measure.MeasureError, BrokenProcessPool) as error:
                failures.append(f"{target / 1e6:.0f} MHz: {error}")

    # judged figures first
    cpu = sum(found.pop(f"cpu_s_{target / 1e6:.0f}") for target, found in figures.items())
    for target, found in figures.items():
        name = f"sens_{target / 1e6:.0f}"
        print(f"{name} = {found.pop(name):.4f}")
    for found in figures.values():
        for name, value in found.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.0f}")
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, BrokenProcessPool) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
