#!/usr/bin/env python3
# Control logic through the stock OpenROAD flow
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
RESULT = Path("ihp-sg13g2") / "biar_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:inf|nan)"


class BenchError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text()


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise BenchError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return number(str(value), f"{path}: {key}")


def parse_corner_slack(text, where="corner slack report"):
    """Worst slack of each corner and check from a report of 'CORNER CHECK' headings over slack_only tables."""
    tables = {}
    current = None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) <= {"-"}:
            continue
        if len(words) == 2 and words[0] in CORNERS and words[1] in CHECKS:
            current = (words[0], words[1])
            if current in tables:
                raise BenchError(f"{where}, line {line_number}: {line.strip()!r} appears twice")
            tables[current] = []
            continue
        if current is None:
            raise BenchError(f"{where}, line {line_number}: {line.strip()!r} comes before any corner heading")
        if words == ["Group", "Slack"]:
            continue
        if len(words) >= 2 and re.fullmatch(SLACK, words[-1], re.IGNORECASE):
            tables[current].append(number(words[-1], f"{where}, line {line_number}"))
            continue
        raise BenchError(f"{where}, line {line_number}: can't read {line.strip()!r}")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = tables.get((corner, check))
            if slacks is None:
                raise BenchError(f"{where}: no {corner} {check} table")
            if not slacks:
                raise BenchError(f"{where}: the {corner} {check} table has no paths")
            worst[(corner, check)] = min(slacks)
    return worst


def read_results(folder):
    """The bench's figures from the flow's own reports in a run folder."""
    logs = folder / "logs" / RESULT
    reports = folder / "reports" / RESULT
    figures = {}

    # router and timing
    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise BenchError(f"{logs / '5_2_route.json'}: violation count {violations} is not a count")
    figures["route_violations"] = int(violations)
    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"), str(reports / "6_corner_slack.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]

    # cells, fillers left out
    final = logs / "6_report.json"
    figures["cell_count"] = int(read_metric(final, "finish__design__instance__count__stdcell"))
    figures["area_um2"] = read_metric(final, "finish__design__instance__area__stdcell")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)

    # run the flow
    print(f"running {SCRIPT.relative_to(ROOT)} into {folder}", flush=True)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "flow.log"
    with log.open("w") as stream:
        finished = subprocess.run(["bash", str(SCRIPT), str(folder)], stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - started
    print(f"flow finished with exit code {finished.returncode} after {wall:.0f} s", flush=True)
    if finished.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"error: the flow failed, see {log}", file=sys.stderr)
        return 1

    # read the reports
    try:
        figures = read_results(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
