"""Parallel fingers merged in small netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_devices import merge  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_devices.py"

FINGERS = """\
.subckt top a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=3u w=1u l=0.13u
X2 a g b vss sg13_lv_nmos ad=0.3p pd=4u as=0.2p ps=1u w=1u l=0.13u
X3 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u
X4 b g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
X5 a b cap_cmim w=2u l=2u
Cw0 a b 1e-15
.ends top
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_merge_with_their_junctions_summed():
    print("merging three fingers drawn both ways round")
    merged = devices(merge(FINGERS.splitlines()))
    first = params(merged["X0"])
    assert first["m"] == "3"
    # drain a: 0.2 + 0.3 (X1's source) + 0.3, source b: 0.4 + 0.4 (X1's drain) + 0.2
    assert float(first["ad"]) == pytest.approx(0.8e-12 / 3)
    assert float(first["as"]) == pytest.approx(1.0e-12 / 3)
    assert float(first["pd"]) == pytest.approx(8e-6 / 3)
    assert float(first["ps"]) == pytest.approx(5e-6 / 3)


def test_other_sizes_nets_and_devices_stay_apart():
    print("keeping a wider finger, another net and the capacitors as they are")
    lines = merge(FINGERS.splitlines())
    merged = devices(lines)
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    assert "m" not in params(merged["X3"])
    assert "m" not in params(merged["X4"])
    assert "Cw0 a b 1e-15" in lines
    assert lines[0] == ".subckt top a b g vss" and lines[-1] == ".ends top"


def test_a_device_with_no_size_fails():
    print("refusing a finger with no width")
    with pytest.raises(ValueError, match="no w"):
        merge(["X0 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u l=0.13u"])


def test_a_garbled_number_fails():
    print("refusing an unreadable area")
    with pytest.raises(ValueError, match="unreadable"):
        merge(["X0 a g b vss sg13_lv_nmos ad=0.2q pd=1u as=0.4p ps=2u w=1u l=0.13u"])


def test_a_missing_netlist_fails(tmp_path):
    print("running the script on a missing netlist")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()
