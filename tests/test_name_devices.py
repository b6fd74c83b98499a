"""Tests of the device naming of an extracted netlist."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import name_devices  # noqa: E402
from name_devices import NamingError  # noqa: E402

SCHEMATIC = """* pair
.subckt pair VDD VSS IN OUT
xtail1 tail bias VDD VDD sg13_lv_pmos w=8u l=2u $ tail unit
xtail2 tail bias VDD VDD sg13_lv_pmos w=8u l=2u $ tail unit
xin OUT IN tail VDD sg13_lv_pmos w=4u l=0.6u
xload OUT OUT VSS VSS sg13_lv_nmos w=4u l=4u
.ends pair
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair VDD VSS IN OUT
X0 VSS OUT OUT VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=4u
X1 VDD bias tail VDD sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=8u l=2u
X2 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=2u as=0 ps=0 w=8u l=2u
X3 tail IN OUT VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.6u
X4 tail bias VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u
+ w=8u l=2u
Cw0 IN OUT 1.5e-15
.ends pair
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def named(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    lines, dummies = name_devices.name_devices(write(tmp_path, "extracted.spice", extracted),
                                               write(tmp_path, "schematic.sp", schematic))
    return lines, dummies


def test_each_device_takes_its_twin_name_and_orientation(tmp_path):
    lines, dummies = named(tmp_path)
    assert "xload OUT OUT VSS VSS sg13_lv_nmos as=1p ps=2u ad=3p pd=4u w=4u l=4u" in lines
    assert "xin OUT IN tail VDD sg13_lv_pmos as=1p ps=2u ad=1p pd=2u w=4u l=0.6u" in lines
    assert dummies == 1
    assert any(line.startswith("xdummy1 VDD VDD VDD VDD") for line in lines)


def test_turning_a_device_swaps_its_junctions(tmp_path):
    lines, _ = named(tmp_path)
    tail = next(line for line in lines if line.startswith("xtail1 "))
    # X1 had its drain on VDD, so its drain junction (ad, pd) is the tail's source junction
    assert tail == "xtail1 tail bias VDD VDD sg13_lv_pmos as=5p ps=6u ad=7p pd=8u w=8u l=2u"


def test_parallel_units_share_their_group_names_once_each(tmp_path):
    lines, _ = named(tmp_path)
    names = [line.split()[0] for line in lines if line.startswith("xtail")]
    assert sorted(names) == ["xtail1", "xtail2"]


def test_capacitors_and_subcircuit_lines_are_kept(tmp_path):
    lines, _ = named(tmp_path)
    assert lines[0].startswith("* pair, Magic's extraction")
    assert ".subckt pair VDD VSS IN OUT" in lines and ".ends pair" in lines
    assert "Cw0 IN OUT 1.5e-15" in lines


def test_a_device_of_another_size_fails(tmp_path):
    with pytest.raises(NamingError, match="X3 .* has no twin"):
        named(tmp_path, EXTRACTED.replace("w=4u l=0.6u", "w=4u l=0.8u"))


def test_a_device_missing_from_the_extraction_fails(tmp_path):
    with pytest.raises(NamingError, match="no extracted device for xload"):
        named(tmp_path, EXTRACTED.replace("X0 VSS OUT OUT VSS", "X0 VSS VSS VSS VSS"))


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(NamingError, match="no such netlist"):
        name_devices.name_devices(os.path.join(tmp_path, "none.spice"), write(tmp_path, "s.sp", SCHEMATIC))
    with pytest.raises(NamingError, match="unreadable parameter"):
        named(tmp_path, EXTRACTED.replace("ad=1p pd=2u as=3p", "ad=1p pd 2u as=3p"))
    with pytest.raises(NamingError, match="no .subckt"):
        named(tmp_path, "X0 a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(NamingError, match="unreadable size"):
        named(tmp_path, EXTRACTED.replace("w=4u l=4u", "w=4u l=fouru"))
