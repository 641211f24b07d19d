"""Comparator decision bench's reading of decisions and offset, on stand-in comparators"""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator.sp"
LEVELS = {"low": 0.3, "mid": 0.55, "high": 0.8}
GAIN = 12.0
VDD = 1.2


def logical_lines(text):
    """Deck lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def stand_in_deck(fall, rise, drop=None):
    """The bench's stimulus and reading around comparators of gain -GAIN and a known offset.

    The offset is fall while the sink is on and rise while it is off, and it appears only
    after az falls, as a real comparator's does.
    """
    text = DECK.read_text()
    lines = logical_lines(text)
    keep = [line for line in lines
            if line.startswith(".param") or re.match(r"^v(azin|sinkin|low|mid|high)\s", line)]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    offset = f"(1 - v(azin) / {VDD}) * ({rise} + ({fall} - {rise}) * v(sinkin) / {VDD})"
    parts = ["* stand-in comparators", f".param vdd = {VDD}", "vsupply vdd 0 {vdd}", *keep,
             "bkick xmid.g1 0 v = 0.5"]
    for level, base in LEVELS.items():
        seen = f"(v(src{level}) - {base} + {offset})"
        if level != drop:
            parts.append(f"bo1{level} x{level}.o1 0 v = 0.4 - {GAIN} * {seen}")
        parts.append(f"bout{level} out_{level} 0 v = {seen} > 0 ? {VDD} : 0")
    return "\n".join(parts) + "\n" + control + "\n.end\n"


def run(tmp_path, deck):
    path = tmp_path / "stand_in.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def figures(text):
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def test_offsets_of_each_supply_direction(tmp_path):
    values = figures(run(tmp_path, stand_in_deck(0.3e-3, -0.2e-3)))
    assert values["errors"] == 0
    assert values["offset_fall_mid"] == pytest.approx(0.3, abs=0.01)
    assert values["offset_rise_low"] == pytest.approx(-0.2, abs=0.01)
    assert values["offset_mv"] == pytest.approx(0.3, abs=0.01)
    assert values["first_gain_high"] == pytest.approx(-GAIN, rel=0.01)


def test_worst_offset_in_both_orders(tmp_path):
    values = figures(run(tmp_path, stand_in_deck(0.1e-3, -0.4e-3)))
    assert values["offset_mv"] == pytest.approx(0.4, abs=0.01)
    values = figures(run(tmp_path, stand_in_deck(0.4e-3, -0.1e-3)))
    assert values["offset_mv"] == pytest.approx(0.4, abs=0.01)


def test_falling_supply_offset_fails_the_minus_cases(tmp_path):
    # -0.5 mV reads a rise at each of the three levels, and -2 mV too once the offset passes it
    values = figures(run(tmp_path, stand_in_deck(0.7e-3, 0.0)))
    assert values["errors"] == 3
    assert values["offset_mv"] == pytest.approx(0.7, abs=0.02)
    values = figures(run(tmp_path, stand_in_deck(2.5e-3, 0.0)))
    assert values["errors"] == 6


def test_rising_supply_offset_fails_the_plus_cases(tmp_path):
    values = figures(run(tmp_path, stand_in_deck(0.0, -0.7e-3)))
    assert values["errors"] == 3
    assert values["offset_rise_high"] == pytest.approx(-0.7, abs=0.02)


def test_missing_stage_output_is_an_error(tmp_path):
    text = run(tmp_path, stand_in_deck(0.3e-3, -0.2e-3, drop="high"))
    assert re.search(r"^Error: no such vector as v\(xhigh\.o1\)", text, re.MULTILINE)
