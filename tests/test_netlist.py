# ------------------------------------------------------------------
# test_netlist.py  MOSFET count of a flattened hierarchy
# ------------------------------------------------------------------

import pytest

from linco import MeasurementError
from linco.netlist import block_counts, mosfet_count

INVERTER = """\
.subckt inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.3u
+ l=0.13u
.ends inv
"""

BUFFER = """\
* two inverters and a capacitor
.subckt buf A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y VDD VSS inv
xc m VSS cap_cmim w=2u l=2u
.ends buf
.subckt top A Y VDD VSS
xb A y1 VDD VSS buf
xi y1 Y VDD VSS inv
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2
.ends top
"""


def test_count_of_a_hierarchy():
    assert mosfet_count([INVERTER, BUFFER], "top") == 2 * 2 + 2 + 2


def test_blocks_and_top_in_both_file_orders(tmp_path):
    first, second = tmp_path / "a.sp", tmp_path / "b.sp"
    first.write_text(INVERTER)
    second.write_text(BUFFER)
    for paths in ([first, second], [second, first]):
        assert block_counts(paths, "top", ["buf", "inv"]) == {"buf": 4, "inv": 2, "top": 8}


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasurementError, match="unknown inv"):
        mosfet_count([BUFFER], "top")


def test_missing_top_fails():
    with pytest.raises(MeasurementError, match="no subcircuit core"):
        mosfet_count([INVERTER], "core")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError, match="has no .ends"):
        mosfet_count([INVERTER.replace(".ends inv", "")], "inv")


def test_self_instance_fails():
    loop = ".subckt a X\nx1 X a\n.ends a\n"
    with pytest.raises(MeasurementError, match="instantiates itself"):
        mosfet_count([loop], "a")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        block_counts([tmp_path / "none.sp"], "top", [])
