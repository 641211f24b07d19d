#!/usr/bin/env python3
# Parallel fingers of an extracted netlist as multiplied devices
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """Read a SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Merge transistors with the same nets, model and size into one line with m = their count.

    Drain and source are exchangeable, so fingers drawn either way round are merged, with their
    junction areas and perimeters taken over to the merged device's orientation. Each merged device
    carries the mean junction of its fingers, so m times it is their sum, and the circuit is the same.
    """
    groups = OrderedDict()
    out = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, body, model = fields[:6]
        params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise ValueError(f"line {number}: parameter without a value: {field!r}")
            key, text = field.split("=", 1)
            params[key.lower()] = text
        if "m" in params:
            raise ValueError(f"line {number}: {name} is already multiplied")
        for key in ("w", "l") + JUNCTION:
            if key not in params:
                raise ValueError(f"line {number}: {name} has no {key}")
            value(params[key])
        ends = (drain, source)
        if source < drain:
            ends = (source, drain)
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model, ends, gate, body, size)
        if key not in groups:
            groups[key] = {"name": name, "junction": {k: 0.0 for k in JUNCTION}, "count": 0,
                           "params": params}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group["junction"][k] += value(params[k])
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, (drain, source), gate, body, _ = item
        group = groups[item]
        count = group["count"]
        params = dict(group["params"])
        for k in JUNCTION:
            params[k] = f"{group['junction'][k] / count:.9g}"
        fields = [group["name"], drain, gate, source, body, model]
        fields += [f"{k}={v}" for k, v in params.items()]
        if count > 1:
            fields.append(f"m={count}")
        text.append(" ".join(fields))
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_devices.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge_devices.py: missing {source}", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"merge_devices.py: {source}: continuation lines are not read", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except ValueError as error:
        print(f"merge_devices.py: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.split()[:1] and line.split()[0][0] in "xX")
    after = sum(1 for line in merged if line.split()[:1] and line.split()[0][0] in "xX")
    Path(argv[2]).write_text("* Parallel fingers merged by layout/merge_devices.py\n" + "\n".join(merged) + "\n")
    print(f"merge_devices.py: {before} device lines into {after}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
