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
SAVED = ("r0p", "r0n", "vddr", "vctrl", "vdd", "vdd_board")

# the package between the board's supply and the IP's vdd pin
PACKAGE = 1.0

# settling windows: shortest wait after the change, ring cycles, tolerance on the halves
COUNT = (2e-9, 4, 1e-3)
CONTROL = (3e-9, 6, 6e-5)
DECISION = (2e-9, 4, 2e-4)

# The ring follows a vdd step with a small slow tail that six-cycle halves cannot see,
# yet it moves S by 0.005 at a 10 ns wait, so every supply window waits at least 15 ns.
SUPPLY = (15e-9, 6, 6e-5)
# The edge jitter of a window can exceed the tolerance, and then the window slides until
# a lucky draw. Widen the tolerance to twice the halves' own standard error in that case,
# but never past three times the fixed one, because a window that spans a fast move also
# reads as noisy.
NOISE_MULTIPLE = 2.0
NOISE_CEILING = 3.0
LONGEST_SETTLE = 100e-9
NULL_HOLD = decks.NULL_SAMPLE
SETTLED = 0.02
VCTRL_TOLERANCE = 0.002
VCTRL_TRIES = 5
# first secant step of an acquisition, in f per volt, near the middle of the ring's 0.88 to 1.20
FIRST_GAIN = 1.0

TONE = 10e6
TONE_PP = 20e-3
TONE_SETTLE = 10e-9
TONE_CYCLES = 1
TONE_CHECK = "BIAR_SUPPLY_TONE_CYCLES"

# ngspice cuts a command at about 1020 characters without an error, so a longer alter
# would leave a source on a truncated wave.
COMMAND_LIMIT = 1000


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
        if len(text) > COMMAND_LIMIT:
            raise spice.SimulationError(f"a command of {len(text)} characters would be cut: {text[:60]}")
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

    def tone(self, amplitude, frequency, start):
        """Start the sine of the tone source, in series with the board supply, at start."""
        self.command(f"alter @vtone[sin] = [ 0 {amplitude:.6g} {frequency:.6g} {start:.9g} 0 0 ]")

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
    # KLU takes the same time points as Sparse 1.3 and factors in a fifth of the time at the fast
    # corner, where Sparse's pivot order fills in seven times more. This deck runs no .noise.
    controls = [f"v{name} {name} 0 pwl(0 {levels[name]} 1 {levels[name]})" for name in CONTROLS]
    vdd = levels["vdd"]
    phases = [f"ph{index}" for index in range(8)]
    saved = " ".join(f"v({node})" for node in SAVED)
    return f"""* {title}
{decks.includes(header, cells)}
vvdd vdd_set 0 pwl(0 {vdd} 1 {vdd})
vtone vdd_board vdd_set sin(0 0 {TONE:g} 0 0 0)
rpackage vdd_board vdd {PACKAGE:g}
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
.options method=trap rshunt=1e12 klu
.tran 10p 20u 0 {max_step:.4g}
.end
"""


class Window:
    def __init__(self, begin, end, frequency, first, second, waited):
        self.begin, self.end = begin, end
        self.time = 0.5 * (begin + end)
        self.frequency, self.first, self.second = frequency, first, second
        self.waited = waited


class Ledger:
    """Simulated time and CPU time of each step of the sequence"""

    def __init__(self, session):
        self.session = session
        self.rows = []
        self.name = None

    def step(self, name):
        self.close()
        self.name = name
        self.since = (self.session.now, os.times())

    def close(self):
        if self.name is None:
            return
        began, times = self.since
        now = os.times()
        cpu = now.user - times.user + now.system - times.system
        self.rows.append((self.name, (self.session.now - began) * 1e9, cpu))
        self.name = None

    def report(self, mhz):
        self.close()
        log(f"{mhz} MHz: cost by step")
        for name, simulated, cpu in self.rows:
            log(f"{mhz} MHz   {name:22s} {simulated:7.1f} ns {cpu:7.1f} s")
        simulated = sum(row[1] for row in self.rows)
        cpu = sum(row[2] for row in self.rows)
        log(f"{mhz} MHz   {'total':22s} {simulated:7.1f} ns {cpu:7.1f} s")


class Calibration:
    """The logic's start-up and calibration order, on the ring at one target frequency"""

    def __init__(self, session, target, vdd):
        self.session = session
        self.target = target
        self.mhz = f"{target / 1e6:.0f}"
        self.ndiv = round(target / 25e6)
        self.vdd = vdd
        self.cycle = 1 / target
        self.vctrl = VFORCE
        self.band = None
        self.last = None
        self.steps = []
        self.pin_steps = []
        self.waits = {}
        self.counted = {}

    def note(self, text):
        """Progress line under a step, with the frequency first, because two frequencies share the log."""
        log(f"{self.mhz} MHz   {text}")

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

    def window(self, kind, label):
        """Wait, then slide a window of the last few cycles on until its halves agree.

        The wait that this took is the ring's settling after the change, and it is kept
        for the log. A ring that has not settled after LONGEST_SETTLE fails the bench.
        """
        shortest, cycles, tolerance = kind
        session = self.session
        changed = session.now
        session.advance(shortest + cycles * self.cycle)
        while True:
            edges = session.edges()
            edges = edges[edges > changed]
            if edges.size > cycles:
                begin, end, frequency, first, second = calibration.last_cycles(edges, cycles)
                allowed = calibration.window_tolerance(edges, cycles, tolerance, NOISE_MULTIPLE,
                                                       NOISE_CEILING)
                if calibration.settled(first, second, allowed):
                    break
            if session.now - changed > LONGEST_SETTLE:
                raise measure.MeasureError(
                    f"{label}: the ring has not settled {LONGEST_SETTLE * 1e9:.0f} ns after the change")
            session.advance(0.5 * cycles * self.cycle)
        waited = begin - changed
        self.waits.setdefault(label, []).append(waited)
        self.last = Window(begin, end, frequency, first, second, waited)
        return self.last

    # band counts
    def count(self, band):
        self.set_band(band)
        found = self.window(COUNT, "band count")
        self.counted[band] = found.frequency
        value = calibration.band_count(found.frequency, self.ndiv)
        self.note(f"band {band:2d}: {found.frequency / 1e6:8.3f} MHz, count {value}")
        return value

    def choose_band(self, band):
        """Set the band that a search chose, and count it only if the search never did."""
        if band not in self.counted:
            self.count(band)
        elif self.band != band:
            self.set_band(band)

    def acquire(self, start=None):
        """Move vctrl until the ring runs at the target, as the loop would settle it.

        The first step starts from start, a settled window at the present vctrl, or else
        from the band's own count. Returns the last window, which is settled to the
        control tolerance.
        """
        points = [(self.vctrl, self.counted[self.band] if start is None else start.frequency)]
        for _ in range(VCTRL_TRIES):
            level, frequency = points[-1]
            if abs(frequency / self.target - 1) <= VCTRL_TOLERANCE:
                self.note(f"locked at vctrl {level:.4f} V, {frequency / 1e6:.3f} MHz")
                if len(points) > 1:
                    return self.last
                return self.window(CONTROL, "control") if start is None else start
            if len(points) == 1:
                slope = FIRST_GAIN * frequency
            else:
                (first, f_first), (second, f_second) = points[-2:]
                slope = (f_second - f_first) / (second - first)
            if not slope > 0:
                raise measure.MeasureError(f"the ring does not speed up with vctrl near {level:.3f} V")
            level = min(max(level + (self.target - frequency) / slope, 0.05), self.vdd - 0.05)
            self.set_vctrl(level)
            points.append((level, self.window(CONTROL, "control").frequency))
            self.note(f"vctrl {level:.4f} V: {points[-1][1] / 1e6:8.3f} MHz")
        raise measure.MeasureError(f"vctrl found no {self.target / 1e6:.0f} MHz in {VCTRL_TRIES} tries")

    # one decision
    def decide(self, code, trial):
        self.set_code(code, trial)
        return self.stepped(self.window(DECISION, "code"), code, trial)

    def stepped(self, base, code, trial):
        """Assert cal_step after a settled window at the trial code, and compare."""
        supply_base = self.session.mean("vddr", base.begin, base.end)
        pin_base = self.session.mean("vdd", base.begin, base.end)
        self.logic("cal_step", 1)
        stepped = self.window(DECISION, "cal_step")
        supply_step = self.session.mean("vddr", stepped.begin, stepped.end)
        self.pin_steps.append(pin_base - self.session.mean("vdd", stepped.begin, stepped.end))
        self.logic("cal_step", 0)
        self.steps.append(supply_base - supply_step)
        shift = stepped.frequency - base.frequency
        sensitivity = calibration.relative_sensitivity(base.frequency, stepped.frequency,
                                                       supply_base, supply_step)
        self.note(f"code {calibration.code_value(code):+3d}{' trial' if trial else '      '}: "
                  f"shift {shift / 1e3:+9.1f} kHz, S {sensitivity:+.3f}, step {self.steps[-1] * 1e3:.1f} mV, "
                  f"pin {self.pin_steps[-1] * 1e3:.1f} mV")
        return shift, sensitivity

    # supply steps within the run
    def supply_window(self, level):
        self.session.set("vdd", level, SUPPLY_EDGE)
        found = self.window(SUPPLY, "vdd step")
        return found, self.session.mean("vdd", found.begin, found.end)

    def sensitivity(self, base):
        """S from vdd steps between two nominal windows, and from the halves of each window

        base is a settled window at nominal vdd just before the steps. Returns the three
        values of S and the last nominal window.
        """
        found = [(base, self.session.mean("vdd", base.begin, base.end))]
        found += [self.supply_window(self.vdd * (1 + step)) for step in (SUPPLY_STEP, -SUPPLY_STEP, 0.0)]
        values = []
        for part in ("frequency", "first", "second"):
            windows = [(window.time, window.frequency, supply) for window, supply in found]
            for index in (1, 2):
                window, supply = found[index]
                windows[index] = (window.time, getattr(window, part), supply)
            values.append(calibration.step_sensitivity(*windows))
        waits = ", ".join(f"{window.waited * 1e9:.1f}" for window, _ in found[1:])
        self.note(f"S = {values[0]:+.4f} at {found[0][0].frequency / 1e6:.3f} MHz "
                  f"(halves {values[1]:+.4f}, {values[2]:+.4f}), settled after {waits} ns")
        if abs(values[1] - values[2]) > SETTLED:
            raise measure.MeasureError(f"the ring did not settle: S from the window halves is "
                                       f"{values[1]:+.4f} and {values[2]:+.4f}")
        return values, found[-1][0]

    def start_tone(self):
        """Start the 10 MHz sine on the board supply; return where its fit may begin.

        The fit starts TONE_SETTLE after the tone, or after the longest settling seen at the
        last three vdd steps (those at the final code) if that is longer, so that the start of
        the sine has died away.
        """
        start = self.session.now + SUPPLY_EDGE
        settle = max(TONE_SETTLE, max(self.waits["vdd step"][-3:]))
        self.session.tone(TONE_PP / 2, TONE, start)
        self.note(f"tone from {start * 1e9:.1f} ns, fitted from {settle * 1e9:.1f} ns after its start")
        return start + settle

    def fit_tone(self, begin, cycles):
        """Run on to the end of cycles tone cycles from begin, and fit them.

        The pin's vdd is averaged over each ring cycle first, because through the package it
        also carries the ring's own supply current at the ring's frequency.
        """
        session = self.session
        end = begin + cycles / TONE
        if session.now < end + 2 * self.cycle:
            session.advance(end + 2 * self.cycle - session.now)
        edges = session.edges()
        middles, supply = calibration.cycle_means(session.vector("time"), session.vector("vdd"), edges)
        found = calibration.tone_fit(edges, middles, supply, TONE, begin, end)
        if found.cycles != cycles:
            raise measure.MeasureError(f"the tone fit took {found.cycles} cycles, not {cycles}")
        self.note(f"S at {TONE / 1e6:.0f} MHz over {cycles} cycle{'s' if cycles > 1 else ''}: "
                  f"{found.sensitivity.real:+.4f} {found.sensitivity.imag:+.4f}j "
                  f"(|S| {abs(found.sensitivity):.4f}), TIE {found.tie_pp * 1e12:.1f} ps pp")
        return found


def tone_figures(found, mhz, suffix=""):
    """The printed figures of one tone fit."""
    if not isinstance(found, calibration.ToneFit) or not np.isfinite(found.sensitivity):
        raise measure.MeasureError(f"{mhz} MHz: no tone fit to report")
    return {f"s10_mag_{mhz}{suffix}": abs(found.sensitivity), f"s10_re_{mhz}{suffix}": found.sensitivity.real,
            f"s10_im_{mhz}{suffix}": found.sensitivity.imag, f"tie_pp_ps_{mhz}{suffix}": found.tie_pp * 1e12}


def run_target(target, header, cells, vdd, folder, corner, tone_cycles=TONE_CYCLES):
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
    ledger = Ledger(session)
    ledger.step("power-up")
    session.advance(decks.RELEASE + NULL_HOLD)
    bench.logic("null_sample", 0)

    # band search at the forced control voltage
    log(f"{mhz} MHz: band search at vctrl {VFORCE} V")
    ledger.step("band search")
    count = bench.count
    band, _ = calibration.band_search(count)
    bench.choose_band(band)

    # acquire at code 0
    log(f"{mhz} MHz: acquire in band {band}")
    ledger.step("acquire")
    base = bench.acquire()

    # search, its sign decision from the acquisition's last window
    log(f"{mhz} MHz: calibration")
    ledger.step("calibration")
    first = calibration.first_decision(*bench.stepped(base, 0, False))
    code, decisions, failed = calibration.search(bench.decide, first)
    for index, decision in enumerate(decisions, 1):
        figures[f"margin_{mhz}_{index}"] = decision.sensitivity

    # final band from the nearer of two bracketing bands
    log(f"{mhz} MHz: final band with code {calibration.code_value(code):+d}")
    ledger.step("final band")
    bench.set_code(code)
    bench.set_vctrl(VFORCE)
    band, _ = calibration.nearer_band(count, band)
    bench.choose_band(band)
    log(f"{mhz} MHz: re-acquire in band {band}")
    ledger.step("re-acquire")
    bench.acquire()

    # recalibrate by single steps, the null sampled again first
    log(f"{mhz} MHz: one-step recalibration")
    ledger.step("null sample")
    bench.logic("null_sample", 1)
    session.advance(NULL_HOLD)
    bench.logic("null_sample", 0)
    ledger.step("recalibration")
    code, steps, failed = calibration.track(bench.decide, code)
    for index, decision in enumerate(steps, 1):
        figures[f"recal_margin_{mhz}_{index}"] = decision.sensitivity

    # re-acquire at the final code, since the loop stays locked through the null sample
    log(f"{mhz} MHz: re-acquire at code {calibration.code_value(code):+d}")
    ledger.step("final acquire")
    bench.set_code(code)
    base = bench.acquire(bench.window(SUPPLY, "code"))

    # sensitivity at the final code, from the last window of the acquisition on
    log(f"{mhz} MHz: sensitivity at code {calibration.code_value(code):+d}, band {band}")
    ledger.step("final S")
    (value, first_half, second_half), last = bench.sensitivity(base)
    figures[f"sens_{mhz}"] = abs(value)
    figures[f"sens_{mhz}_signed"] = value
    figures[f"sens_{mhz}_first_half"] = first_half
    figures[f"sens_{mhz}_second_half"] = second_half
    figures[f"code_{mhz}"] = calibration.code_value(code)
    figures[f"band_{mhz}"] = band
    figures[f"cal_fail_{mhz}"] = int(failed)
    figures[f"vctrl_{mhz}"] = bench.vctrl
    figures[f"freq_error_pct_{mhz}"] = 100 * (last.frequency / target - 1)
    figures[f"header_step_mv_{mhz}"] = 1e3 * float(np.mean(bench.steps))
    figures[f"cal_step_vdd_mv_{mhz}"] = 1e3 * float(np.mean(bench.pin_steps))

    # tone on the board supply from the settled nominal window that closed the final S
    log(f"{mhz} MHz: {TONE / 1e6:.0f} MHz tone on vdd")
    ledger.step("tone")
    begin = bench.start_tone()
    figures.update(tone_figures(bench.fit_tone(begin, TONE_CYCLES), mhz))
    if tone_cycles > TONE_CYCLES:
        ledger.step("tone check")
        figures.update(tone_figures(bench.fit_tone(begin, tone_cycles), mhz, f"_cycles{tone_cycles}"))

    for label, waits in bench.waits.items():
        bench.note(f"settling after {label}: {1e9 * min(waits):.1f} to {1e9 * max(waits):.1f} ns")
    figures[f"settle_ns_{mhz}"] = 1e9 * max(max(waits) for waits in bench.waits.values())
    ledger.report(mhz)

    # keep the traces and ngspice's own counts
    session.command("rusage all")
    session.save(Path(folder) / name / "trace.npz")
    finished = os.times()
    figures[f"cpu_s_{mhz}"] = (finished.user - started.user + finished.system - started.system)
    log(f"{mhz} MHz: done, {figures[f'cpu_s_{mhz}']:.0f} s of CPU, {session.now * 1e9:.0f} ns simulated")
    return figures


def report(figures, failures):
    """Print the judged figures first and the CPU sum last, then fail if a frequency failed."""
    judged = {f"sens_{target / 1e6:.0f}" for target in figures}
    for target, found in sorted(figures.items()):
        name = f"sens_{target / 1e6:.0f}"
        print(f"{name} = {found[name]:.4f}")
    for found in figures.values():
        for name, value in found.items():
            if name not in judged:
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = sum(found[f"cpu_s_{target / 1e6:.0f}"] for target, found in figures.items())
    print(f"cpu_s = {cpu:.0f}")
    if failures:
        raise measure.MeasureError("; ".join(failures))


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C"
    targets = TARGETS
    if os.environ.get("BIAR_SUPPLY_TARGETS"):
        targets = tuple(float(each) * 1e6 for each in os.environ["BIAR_SUPPLY_TARGETS"].split(","))
    jobs_at_once = int(os.environ.get("BIAR_SUPPLY_JOBS", len(targets)))
    tone_cycles = int(os.environ.get(TONE_CHECK, TONE_CYCLES))
    if tone_cycles < TONE_CYCLES:
        raise measure.MeasureError(f"{TONE_CHECK} must be {TONE_CYCLES} or more")

    # one process for each frequency, because ngspice's shared library holds one circuit
    jobs = {}
    figures = {}
    failures = []
    with ProcessPoolExecutor(max_workers=jobs_at_once, mp_context=get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        for target in sorted(targets, reverse=True):
            jobs[target] = pool.submit(run_target, target, str(header), str(cells), vdd, str(folder),
                                       corner, tone_cycles)

        # a frequency that fails still lets the other print its own figures
        for target in targets:
            try:
                figures[target] = jobs[target].result()
            except Exception as error:
                failures.append(f"{target / 1e6:.0f} MHz: {type(error).__name__}: {error}")
    report(figures, failures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, BrokenProcessPool) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
