"""Device counts of a flattened SPICE hierarchy"""

import re
from pathlib import Path

PRIMITIVE_MODELS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "res", "cap_cmim": "cap"}


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of subcircuit name to its instance lines."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xrcm":
            found[current].append(words)
    return found


def _instance_master(words):
    for word in reversed(words[1:]):
        if "=" not in word:
            return word.lower()
    raise NetlistError("instance with no master: " + " ".join(words))


def count(text, top, extra=None):
    """Transistors, resistors and capacitors under top, by kind.

    A plain c element counts as a capacitor, and m multiplies. "instances" counts
    the simulator's device instances, where m does not multiply. Masters missing
    from the text fail.
    """
    table = subcircuits(text)
    if extra:
        table.update(subcircuits(extra))
    totals = {"mos": 0, "res": 0, "cap": 0, "instances": 0}
    memo = {}

    def walk(name, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy too deep at {name}")
        if name in memo:
            return memo[name]
        if name not in table:
            raise NetlistError(f"subcircuit {name} is not defined")
        sums = {"mos": 0, "res": 0, "cap": 0, "instances": 0}
        for words in table[name]:
            kind = words[0][0].lower()
            if kind in "cr":
                sums["cap" if kind == "c" else "res"] += 1
                sums["instances"] += 1
                continue
            master = _instance_master(words)
            multiplier = 1
            for word in words:
                match = re.fullmatch(r"m=(\d+)", word.lower())
                if match:
                    multiplier = int(match.group(1))
            if master in PRIMITIVE_MODELS:
                sums[PRIMITIVE_MODELS[master]] += multiplier
                sums["instances"] += 1
            else:
                below = walk(master, depth + 1)
                for key in sums:
                    sums[key] += (1 if key == "instances" else multiplier) * below[key]
        memo[name] = sums
        return sums

    for key, value in walk(top.lower(), 0).items():
        totals[key] += value
    return totals


def split_blocks(text):
    """Subcircuit blocks of a file, by name, as their original text."""
    blocks, current, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, lines = words[1].lower(), [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[current] = "\n".join(lines)
                current = None
    return blocks


def swap(text, replacements):
    """text with each subcircuit named in replacements given that block instead."""
    kept, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in replacements:
            current = words[1].lower()
            continue
        if current is not None:
            if words and words[0].lower() == ".ends":
                current = None
            continue
        kept.append(line)
    missing = set(replacements) - set(split_blocks(text))
    if missing:
        raise NetlistError("nothing to swap for " + ", ".join(sorted(missing)))
    return "\n".join(kept + list(replacements.values())) + "\n"


def ring_source(folder):
    """Say whether a run simulated the ring's extracted layout or its schematic, from its cells."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"no {cells}, so the ring's netlist is unknown")
    for line in cells.read_text().splitlines():
        if line.startswith("* ring, extracted"):
            return "extracted ring"
        if line.startswith(".subckt ring "):
            return "ring schematic"
    raise ValueError(f"{cells} holds no ring")
