"""Single long run of the transistor loop"""

import os
import time
from pathlib import Path

import numpy as np

from biar import loop_run, measure, spice
from biar.spice import log

CYCLES = 40
SETTLED = 100e-12


def main():
    header, cells, folder = spice.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cpu = {"ring": 0.0, "probe": 0.0, "long": 0.0}
    started = time.time()
    log(f"{corner}: whole transistor loop for {CYCLES} reference cycles from a "
        f"{loop_run.STEP * 1e9:.0f} ns displacement")

    # fit the ring for the preset band and vctrl
    ring = loop_run.fit_ring(header, cells, folder, cpu)
    preset = {"vctrl": ring["vlock"], "mid": ring["vlock"]}

    # run the whole loop
    values = loop_run.filter_values(corner, ring["cin"])
    run = loop_run.step_run(header, cells, folder, ring["band"], preset, corner, vdd, cpu, values,
                            cycles=CYCLES, name="long")
    errors, edges = run["errors"], run["ref_edges"]
    lines = ["index,time_ns,error_ps"]
    for index, (edge, error) in enumerate(zip(edges, errors)):
        log(f"ref edge {index:3d} at {edge * 1e9:8.2f} ns: fb - ref = {error * 1e12:8.1f} ps")
        lines.append(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f}")
    Path(folder / "long_edges.csv").write_text("\n".join(lines) + "\n")
    last = errors[-loop_run.CYCLES:]
    settle = measure.settling_time(edges, errors, SETTLED) - edges[0]

    # figures under their own names, never judged as the two-run figures
    print(f"long_lock_error_ps = {np.max(np.abs(last)) * 1e12:.2f}")
    print(f"long_drift_ps = {(last[-1] - last[0]) * 1e12:.2f}")
    print(f"long_spread_ps = {np.ptp(last) * 1e12:.2f}")
    print(f"long_settling_ns = {settle * 1e9:.1f}")
    print(f"long_power_mw = {run['power'] * 1e3:.3f}")
    print(f"long_ring_cycles_min = {min(run['counts'])}")
    print(f"long_ring_cycles_max = {max(run['counts'])}")
    print(f"long_steps_per_cycle = {run['steps'] / (run['stop'] * loop_run.TARGET):.1f}")
    for name, seconds in cpu.items():
        print(f"long_cpu_{name}_s = {seconds:.1f}")
    log(f"done in {time.time() - started:.0f} s")
