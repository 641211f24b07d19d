"""Ring bench at the top of the range, against the analog top and known waves"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from biar.measure import MeasureError
from biar.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_high_bench", ROOT / "benches" / "ring_high.py")
ring_high = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_high)

TOP = (ROOT / "spice/biar_core.spice").read_text()
VDD = 1.2
BEGIN, END = ring_high.OPEN, ring_high.OPEN + ring_high.WINDOW


def wave(freq, stop=END + 1e-9, step=10e-12, chirp=0.0, vctrl=0.80):
    """A sine about half vdd, its frequency rising by chirp over the window."""
    time_axis = np.arange(0.0, stop, step)
    rate = freq * (1 + chirp * (time_axis - BEGIN) / (END - BEGIN))
    phase = 2 * np.pi * np.cumsum(rate) * step
    return time_axis, 0.5 * VDD * (1 + np.sin(phase)), np.full_like(time_axis, vctrl)


def test_neighbours_are_the_analog_tops_blocks_on_the_ring():
    lines = ring_high.loop_neighbours(TOP).splitlines()
    names = [line.split()[0] for line in lines]
    print(f"{len(lines)} lines around the ring")
    assert {"xring", "xbias", "xlf", "xdiv"} <= set(names)
    assert sum(name.startswith("xdum") for name in names) == 7
    assert sum(name.startswith("xph") for name in names) == 4
    assert "xcp" not in names and "xpfd" not in names and "xcomp" not in names
    assert {f"cw_{node}" for node in ring_high.NODES} <= set(names)
    assert {"cw_vctrl", "cw_vddr", "cw_fb"} <= set(names)
    assert next(line for line in lines if line.startswith("xdiv ")).split()[4] == "r0p"
    assert all(" vss" not in f" {line} " for line in lines)


def test_a_ring_node_with_no_block_fails():
    text = TOP.replace("xdum3 vdd vss vddr r3n dum3 divider_buffer", "")
    text = text.replace("xph3 vdd vss vddr r3n r3p ref bypass ph3 ph7 phbuf", "")
    with pytest.raises(NetlistError, match="r3n"):
        ring_high.loop_neighbours(text)
    with pytest.raises(NetlistError, match="xlf"):
        ring_high.loop_neighbours(TOP.replace("xlf vctrl vss lf", ""))
    with pytest.raises(NetlistError):
        ring_high.loop_neighbours("* no top\n")


def test_known_frequency_is_read_back():
    for freq in (694e6, 347e6, 1.0e9):
        result, level, drift, first = ring_high.high_frequency(*wave(freq), VDD)
        print(f"{freq / 1e6:.0f} MHz read as {result / 1e6:.3f} MHz")
        assert result == pytest.approx(freq, rel=2e-4)
        assert level == pytest.approx(0.80, abs=1e-9)
        assert drift < 1e-3
        assert first < 2 / freq


def test_repeated_last_point_is_dropped_and_other_disorder_fails():
    time_axis, phase, vctrl = wave(700e6)
    repeated = [np.append(trace, trace[-1]) for trace in (time_axis, phase, vctrl)]
    assert ring_high.high_frequency(*repeated, VDD)[0] == pytest.approx(700e6, rel=2e-4)
    backwards = time_axis.copy()
    backwards[-1] = backwards[-3]
    with pytest.raises(MeasureError):
        ring_high.high_frequency(backwards, phase, vctrl, VDD)
    garbled = phase.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        ring_high.high_frequency(time_axis, garbled, vctrl, VDD)


def test_unsettled_window_fails_either_way():
    for chirp in (0.01, -0.01):
        with pytest.raises(MeasureError, match="halves"):
            ring_high.high_frequency(*wave(700e6, chirp=chirp), VDD)


def test_control_off_its_setting_fails_either_way():
    for level in (0.795, 0.805):
        with pytest.raises(MeasureError, match="vctrl"):
            ring_high.high_frequency(*wave(700e6, vctrl=level), VDD)


def test_dead_or_short_ring_fails():
    time_axis, _, vctrl = wave(700e6)
    with pytest.raises(MeasureError, match="never started"):
        ring_high.high_frequency(time_axis, np.zeros_like(time_axis), vctrl, VDD)
    short = time_axis < BEGIN + 3e-9
    with pytest.raises(MeasureError):
        ring_high.high_frequency(*(trace[short] for trace in wave(700e6)), VDD)


def test_deck_feeds_vctrl_through_a_resistor_and_loads_every_phase(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = ring_high.deck(header, cells)
    sources = [line.split() for line in text.splitlines() if line[:1].lower() == "v"]
    assert not any("vctrl" in words[1:3] for words in sources)
    assert "rvctrlsrc vctrl_src vctrl 1k" in text
    for index in range(8):
        assert f"xload{index} load{index} ph{index} vddl 0 sg13g2_buf_8" in text
    assert ".tran 10p" in text and "method=trap" in text
