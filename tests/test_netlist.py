"""Device counts of a small hierarchy"""

import pytest

from biar import netlist

TEXT = """* two levels
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
.ends
.subckt top a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
xr b vss vss rppd w=1u l=4u
xc y vss cap_cmim w=5u l=5u
cw b vss 2f
.ends
"""


def test_count_walks_the_hierarchy_with_multipliers():
    assert netlist.count(TEXT, "top") == {"mos": 6, "res": 1, "cap": 2, "instances": 7}
    assert netlist.count(TEXT, "inv") == {"mos": 3, "res": 0, "cap": 0, "instances": 2}


def test_undefined_master_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.count(TEXT.replace("x2 b y vdd vss inv", "x2 b y vdd vss nand"), "top")
    with pytest.raises(netlist.NetlistError):
        netlist.count(TEXT, "absent")


def test_swap_replaces_one_block_and_keeps_the_rest():
    model = ".subckt inv a y vdd vss\nb1 y vss v={1.2-v(a)}\n.ends inv"
    swapped = netlist.swap(TEXT, {"inv": model})
    blocks = netlist.split_blocks(swapped)
    assert blocks["inv"] == model
    assert "xr b vss vss rppd" in blocks["top"]
    with pytest.raises(netlist.NetlistError):
        netlist.swap(TEXT, {"nand": model})
