#!/usr/bin/env python3
# Block benches at the crossings of the specification's ranges
import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each crossing is a corner that the lock lacks. The slow and fast corners' own passives go with
# their process, so the passive crossings swap them and keep the corner's supply and temperature.
# The last two put each process at the other end of the supply range with the other's passives.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "passives": "wcs", "at": "temp=-40"},
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "passives": "bcs", "at": "temp=125"},
    "ss_bcs": {"process": "ss", "vdd": 1.14, "temp": 125, "passives": "bcs", "at": None},
    "ff_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "passives": "wcs", "at": None},
    "ff_low_wcs": {"process": "ff", "vdd": 1.14, "temp": -40, "passives": "wcs", "at": None},
    "ss_high_bcs": {"process": "ss", "vdd": 1.26, "temp": 125, "passives": "bcs", "at": None},
}

# Benches and their configurations, longest first, and the phases bench at the fewest mismatch
# samples that signoff takes
SAMPLES = {"phases": "2"}
BENCHES = (("biar", "tuning"), ("biar", "pfd"), ("biar", "pump"), ("ring", "ring"), ("biar", "comparator"),
           ("biar", "comparator_noise"), ("biar", "bias"), ("biar", "phases"))

CORNER_BLOCK = re.compile(r"^\[\[corner\]\]\n(?:(?!\[).*\n)*", re.MULTILINE)


def log(message):
    print(message, flush=True)


def corner_text(name, crossing):
    passives = crossing["passives"]
    return (f'[[corner]]\nname = "{name}"\nprocess = "{crossing["process"]}"\nvdd = {crossing["vdd"]}\n'
            f'temp = {crossing["temp"]}\nres = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n\n')


def scratch_config(config, name, corner, crossing):
    """The configuration's own text and its limits' text in one file, with the crossing's corner
    added to the limits' corners, which rows that name a corner still need."""
    own = (ROOT / "signoff" / f"{config}.toml").read_text()
    include = re.search(r'^include\s*=\s*"([^"]+)"\s*$', own, re.MULTILINE)
    if not include:
        raise SystemExit(f"signoff/{config}.toml includes no limits file")
    limits = (ROOT / include.group(1)).read_text()
    blocks = list(CORNER_BLOCK.finditer(limits))
    if not blocks:
        raise SystemExit(f"{include.group(1)} holds no corner")
    last = blocks[-1].end()
    limits = limits[:last] + corner_text(corner, crossing) + limits[last:]
    own = own[:include.start()] + own[include.end():]
    return f'name = "{name}"\n' + limits + "\n" + own


def limits_of(path):
    """Bounds of every row of a configuration, by row name."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max"), bool(row.get("stretch"))) for row in rows}


def run_job(job, folder):
    """One bench at one crossing through signoff sim; its exit code, wall time and log."""
    command = ["signoff", "sim", str(job["config"]), job["bench"], "--corner", job["corner"], "-j", "1"]
    if job["at"]:
        command += ["--at", job["at"]]
    if job["bench"] in SAMPLES:
        command += ["--samples", SAMPLES[job["bench"]]]
    log_path = folder / "logs" / f"{job['corner']}_{job['bench']}.log"
    log("start: " + " ".join(command))
    started = time.time()
    with open(log_path, "w") as handle:
        code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.time() - started
    log(f"done: {job['corner']} {job['bench']}, exit {code}, {seconds:.0f} s")
    return code, seconds


def judge(value, bounds):
    low, high, stretch = bounds
    met = (low is None or value >= low) and (high is None or value <= high)
    word = "met" if met else "not met"
    return word + " (stretch)" if stretch else word


def collect(job, code, seconds, limits, commit=""):
    """Rows that the run judged, or one line saying that it gave none."""
    values = ROOT / "build/signoff" / f"{job['name']}.sim.{job['bench']}" / "spec/values.csv"
    rows = []
    if values.is_file():
        with open(values) as handle:
            for row in csv.DictReader(handle):
                bounds = limits.get(row["row"], (None, None, False))
                limit = " ".join(part for part in (f"min {bounds[0]}" if bounds[0] is not None else "",
                                                   f"max {bounds[1]}" if bounds[1] is not None else "") if part)
                try:
                    verdict = judge(float(row["value"]), bounds)
                except ValueError:
                    verdict = "no figure"
                rows.append({"crossing": job["corner"], "bench": job["bench"], "row": row["row"],
                             "where": row["where"], "value": row["value"], "unit": row["unit"],
                             "limit": limit, "verdict": verdict, "netlist": row["netlist"],
                             "exit": code, "seconds": f"{seconds:.0f}", "commit": commit})
    if not rows:
        rows.append({"crossing": job["corner"], "bench": job["bench"], "row": "", "where": "", "value": "",
                     "unit": "", "limit": "", "verdict": "no figure", "netlist": "", "exit": code,
                     "seconds": f"{seconds:.0f}", "commit": commit})
    return rows


def main():
    parser = argparse.ArgumentParser(description="Block benches at the crossings of the ranges")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("CROSSINGS_JOBS", "4")))
    parser.add_argument("--only", nargs="*", default=None, help="crossings and benches to run, all if none is named")
    arguments = parser.parse_args()
    folder = (ROOT / arguments.folder).resolve()
    (folder / "logs").mkdir(parents=True, exist_ok=True)

    # write the scratch configurations and check them
    jobs, limits = [], {}
    for corner, crossing in CROSSINGS.items():
        for config in sorted({config for config, _ in BENCHES}):
            name = f"crossing_{corner}" + ("" if config == "biar" else f"_{config}")
            path = folder / f"{name}.toml"
            path.write_text(scratch_config(config, name, corner, crossing))
            checked = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
            if checked.returncode != 0:
                raise SystemExit(f"signoff validate {path} failed:\n{checked.stdout}{checked.stderr}")
            limits[path] = limits_of(path)
        for config, bench in BENCHES:
            name = f"crossing_{corner}" + ("" if config == "biar" else f"_{config}")
            jobs.append({"config": folder / f"{name}.toml", "name": name, "bench": bench,
                         "corner": corner, "at": crossing["at"]})
    if arguments.only:
        corners = set(arguments.only) & set(CROSSINGS) or set(CROSSINGS)
        benches = set(arguments.only) & {bench for _, bench in BENCHES} or {bench for _, bench in BENCHES}
        jobs = [job for job in jobs if job["corner"] in corners and job["bench"] in benches]
    log(f"{len(jobs)} runs on {arguments.jobs} cores, configurations in {folder}")

    # name the commit that the runs start from
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    # run the longest benches first, so that the short ones fill the end
    order = {bench: index for index, (_, bench) in enumerate(BENCHES)}
    jobs.sort(key=lambda job: order[job["bench"]])
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_job(job, folder), jobs))

    # record every row, failures included
    results = []
    for job, (code, seconds) in zip(jobs, outcomes):
        results += collect(job, code, seconds, limits[job["config"]], commit)

    # keep the earlier runs' rows of the benches that were not run again
    fields = ["crossing", "bench", "row", "where", "value", "unit", "limit", "verdict", "netlist", "exit",
              "seconds", "commit"]
    rerun = {(job["corner"], job["bench"]) for job in jobs}
    if (folder / "results.csv").is_file():
        with open(folder / "results.csv") as handle:
            kept = [row for row in csv.DictReader(handle) if (row["crossing"], row["bench"]) not in rerun]
        results = kept + results
    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(results)
    for row in results:
        log(f"{row['crossing']:11s} {row['bench']:17s} {row['row']:30s} {row['where']:22s} "
            f"{row['value']:>10s} {row['unit']:4s} {row['limit']:14s} {row['verdict']}")
    log(f"results in {folder / 'results.csv'}")
    failed = [row for row in results if row["verdict"].startswith(("not met", "no figure"))
              and "stretch" not in row["verdict"]]
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
