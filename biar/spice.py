"""Running ngspice from the bench scripts"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR_PATTERN = re.compile(r"^(error|.*\berror\b.*:|.*simulation interrupted|.*timestep too small)",
                           re.IGNORECASE)
# what ngspice prints when a deck's own stop condition pauses the transient
PAUSE_LINES = ("simulation interrupted", "run simulation interrupted")


class SimulationError(RuntimeError):
    pass


def log(message):
    """Progress goes to stderr, so that signoff reads only figures from stdout."""
    print(message, file=sys.stderr, flush=True)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def stdcell_netlist():
    path = kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    return path


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SimulationError(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def signoff_inputs():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist, folder


def _prepare(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return folder, deck, folder / f"{name}.log"


def _failures(text, paused=False):
    """Error lines of an ngspice log; with paused, a stop that the deck asked for is no error."""
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines
            if ERROR_PATTERN.match(line) and not (paused and line.lower() in PAUSE_LINES)]


def wait_child(process, block=True):
    """Reap a child and return its own CPU seconds, or None while it still runs.

    The child's own resource use is read, so that runs made side by side from threads each get
    their own CPU time.
    """
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, limit_steps=None, paused=False):
    """Run one deck in folder; return (log text, CPU seconds)."""
    folder, deck, log_path = _prepare(deck_text, folder, name)
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        cpu = wait_child(process)
    text = log_path.read_text(errors="replace")
    bad = _failures(text, paused)
    if process.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail} (see {log_path})")
    return text, cpu


def run_until(deck_text, folder, name, done, poll=0.5):
    """Run one deck until done() holds or ngspice ends; return (log text, CPU seconds, ended early).

    The deck writes its results in pieces as it goes, and done() reads them, so that a run that has
    what it needs is stopped instead of running to its longest length.
    """
    folder, deck, log_path = _prepare(deck_text, folder, name)
    early = False
    cpu = None
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            while (cpu := wait_child(process, block=False)) is None:
                if done():
                    early = True
                    break
                time.sleep(poll)
        finally:
            if cpu is None:
                process.kill()
                cpu = wait_child(process)
    text = log_path.read_text(errors="replace")
    bad = _failures(text, paused=True)
    if bad or (not early and process.returncode != 0):
        detail = "; ".join(bad[:3]) or f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail} (see {log_path})")
    return text, cpu, early


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise SimulationError(f"{path} has no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, index] for index, name in enumerate(header)}


def figure(text, name):
    """A value that a deck printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise SimulationError(f"{name} = {found[-1]} is no number") from error


def step_count(text):
    found = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", text, re.MULTILINE)
    if not found:
        raise SimulationError("ngspice reported no data rows")
    return int(found[-1])
