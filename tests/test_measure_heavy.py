# four-step loop measurement tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import complex_columns, write_table  # noqa: E402

GAIN = 99.0
POLE1 = 1e3
POLE2 = {"economy": 2e6, "fast": 8e6}
NESTED = ("first", "second", "third")


def loop_gain(freq, name):
    s = 1j * freq
    return GAIN / ((1 + s / POLE1) * (1 + s / POLE2[name]))


def exact_crossover(name):
    low, high = POLE1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, name)) > 1 else (low, middle)
    return math.sqrt(low * high)


def write_loop_case(folder, name):
    # gate injection with T = 99 and a divider of one half
    low = np.array([0.1, 0.2])
    columns = {"frequency": low}
    columns.update(complex_columns("inn", np.full(2, 0.01 + 0j)))
    columns.update(complex_columns("fb", np.full(2, -0.99 + 0j)))
    columns.update(complex_columns("outd", np.full(2, -1.98 + 0j)))
    write_table(os.path.join(folder, f"loop_dc_{name}.txt"), columns)

    freq = np.logspace(-1, 9, 401)
    columns = {"frequency": freq}
    columns.update(complex_columns("outd", np.ones_like(freq, dtype=complex)))
    columns.update(complex_columns("outa", -loop_gain(freq, name)))
    columns.update(complex_columns("fb", 0.5 / (1 + 1j * freq / 5e6)))
    write_table(os.path.join(folder, f"loop_ac_{name}.txt"), columns)


def known_poles(name):
    """Mirror poles in kHz, different for every node and range."""
    scale = {"economy": 1.0, "fast": 3.0}[name]
    return {"first_l": 900 * scale, "first_r": 950 * scale, "second_l": 800 * scale, "second_r": 850 * scale,
            "third_l": 700 * scale, "third_r": 750 * scale, "last_l": 400 * scale, "last_r": 450 * scale,
            "output": 600 * scale}


DEVICE_FF = 100.0


def gm_us_for(pole_khz, cap_ff=DEVICE_FF):
    """The diode gm that puts a pole at pole_khz over cap_ff."""
    return 2 * math.pi * pole_khz * 1e3 * cap_ff * 1e-15 * 1e6


def write_poles(path, poles):
    # each pole as a gm over 100 fF of devices
    with open(path, "w") as handle:
        handle.write("\n")
        for (name, node), pole in poles.items():
            handle.write(f"{name} {node} {gm_us_for(pole):.9g} {DEVICE_FF:g}\n")


def write_netlist(folder, lines=(), cell="ncm4_amplifier"):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write("* cells of the bench\n")
        handle.write(f".subckt {cell} VDD VSS INP INN OUT VBT\n")
        handle.write("xtail_l1 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")
    return path


@pytest.fixture(autouse=True)
def schematic_netlist(tmp_path, monkeypatch):
    """A netlist without wiring, as a schematic run simulates, named as signoff names it."""
    monkeypatch.setenv("SIGNOFF_NETLIST", write_netlist(tmp_path))


def write_case(folder, swap=()):
    poles = {}
    for name in measure.RANGES:
        write_loop_case(folder, name)
        nodes = known_poles(name)
        for mirror in swap:
            nodes[f"{mirror}_l"], nodes[f"{mirror}_r"] = nodes[f"{mirror}_r"], nodes[f"{mirror}_l"]
        poles.update({(name, node): pole for node, pole in nodes.items()})
    write_poles(os.path.join(folder, "loop_poles.txt"), poles)
    return poles


# Known answer

def test_pole_ratios_are_each_pole_over_the_crossover(tmp_path):
    print("checking the mirror pole ratios against a two-pole loop")
    write_case(tmp_path)
    figures = measure.bench_loop_poles(str(tmp_path))
    for name in measure.RANGES:
        crossing_khz = exact_crossover(name) / 1e3
        assert figures[f"fc_{name}_khz"] == pytest.approx(crossing_khz, rel=0.01)
        nodes = known_poles(name)
        assert figures[f"first_pole_ratio_{name}"] == pytest.approx(nodes["first_l"] / crossing_khz, rel=0.01)
        assert figures[f"last_pole_ratio_{name}"] == pytest.approx(nodes["last_l"] / crossing_khz, rel=0.01)
        assert figures[f"output_pole_ratio_{name}"] == pytest.approx(nodes["output"] / crossing_khz, rel=0.01)
        assert figures[f"nested_pole_ratio_{name}"] == pytest.approx(nodes["third_l"] / crossing_khz, rel=0.01)
        # the loop's own figures ride along
        assert figures[f"gain_{name}_db"] == pytest.approx(20 * math.log10(198), abs=0.01)
        assert figures[f"pole_ratio_{name}"] == pytest.approx(5e6 / (crossing_khz * 1e3), rel=0.02)


def test_pole_ratios_follow_each_range(tmp_path):
    print("checking that each range reads its own poles")
    write_case(tmp_path)
    figures = measure.bench_loop_poles(str(tmp_path))
    economy = figures["last_pole_ratio_economy"] * figures["fc_economy_khz"]
    fast = figures["last_pole_ratio_fast"] * figures["fc_fast_khz"]
    assert fast / economy == pytest.approx(3.0, rel=1e-3)


# Worst half

@pytest.mark.parametrize("swap", [(), NESTED + ("last",)])
def test_each_mirror_takes_its_lower_half_in_either_order(tmp_path, swap):
    print(f"checking the worst half with {'swapped' if swap else 'unswapped'} halves")
    write_case(tmp_path, swap)
    figures = measure.bench_loop_poles(str(tmp_path))
    for name in measure.RANGES:
        crossing_khz = figures[f"fc_{name}_khz"]
        nodes = known_poles(name)
        for mirror in NESTED + ("last",):
            lower = min(nodes[f"{mirror}_l"], nodes[f"{mirror}_r"])
            assert figures[f"{mirror}_pole_ratio_{name}"] == pytest.approx(lower / crossing_khz, rel=1e-6)


@pytest.mark.parametrize("lowest", NESTED)
def test_nested_ratio_takes_the_lowest_mirror(tmp_path, lowest):
    print(f"checking the nested ratio with the {lowest} mirror lowest")
    poles = write_case(tmp_path)
    for name in measure.RANGES:
        poles[(name, f"{lowest}_r")] = 100.0
    write_poles(os.path.join(tmp_path, "loop_poles.txt"), poles)
    figures = measure.bench_loop_poles(str(tmp_path))
    for name in measure.RANGES:
        assert figures[f"nested_pole_ratio_{name}"] == pytest.approx(100.0 / figures[f"fc_{name}_khz"], rel=1e-6)
        assert figures[f"{lowest}_pole_ratio_{name}"] == figures[f"nested_pole_ratio_{name}"]


# Wiring from the simulated netlist

def test_wiring_adds_to_the_devices_of_its_node(tmp_path, monkeypatch):
    print("checking that each node's wires lower its pole by the share they add")
    write_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", write_netlist(tmp_path, [
        "Cw0 first_l VSS 60e-15",
        "Cw1 first_l second_l 40f",
        "Cw2 VSS pgate 0.3p",
        "Cw3 last_l VDD 1.0E-13",
    ]))
    figures = measure.bench_loop_poles(str(tmp_path))
    for name in measure.RANGES:
        nodes = known_poles(name)
        assert figures[f"pole_first_l_{name}_khz"] == pytest.approx(nodes["first_l"] * 100 / 200, rel=1e-6)
        assert figures[f"pole_second_l_{name}_khz"] == pytest.approx(nodes["second_l"] * 100 / 140, rel=1e-6)
        assert figures[f"pole_output_{name}_khz"] == pytest.approx(nodes["output"] * 100 / 400, rel=1e-6)
        assert figures[f"pole_last_l_{name}_khz"] == pytest.approx(nodes["last_l"] * 100 / 200, rel=1e-6)
        assert figures[f"pole_first_r_{name}_khz"] == pytest.approx(nodes["first_r"], rel=1e-6)


def test_wiring_of_another_cell_is_left_out(tmp_path, monkeypatch):
    print("checking that only the core's own capacitors count")
    write_case(tmp_path)
    path = write_netlist(tmp_path)
    with open(path, "a") as handle:
        handle.write(".subckt feedback_divider OUT FB VDD VSS RANGE\ncw_t1 first_l VSS 1p\n.ends feedback_divider\n")
    figures = measure.bench_loop_poles(str(tmp_path), path)
    assert figures["pole_first_l_fast_khz"] == pytest.approx(known_poles("fast")["first_l"], rel=1e-6)


def test_schematic_run_has_no_wiring(tmp_path):
    print("checking that a netlist without capacitors leaves the devices' poles")
    write_case(tmp_path)
    figures = measure.bench_loop_poles(str(tmp_path))
    assert figures["pole_last_r_economy_khz"] == pytest.approx(known_poles("economy")["last_r"], rel=1e-6)


@pytest.mark.parametrize("setup, message", [
    ("unset", "SIGNOFF_NETLIST is not set"),
    ("missing", "no such netlist"),
    ("other cell", "no subcircuit ncm4_amplifier"),
    ("garbled value", "unreadable capacitance"),
    ("short line", "unreadable capacitor"),
])
def test_bad_netlist_fails(tmp_path, monkeypatch, setup, message):
    print(f"checking a netlist that is {setup}")
    write_case(tmp_path)
    if setup == "unset":
        monkeypatch.delenv("SIGNOFF_NETLIST")
    elif setup == "missing":
        monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(tmp_path, "nowhere.spice"))
    elif setup == "other cell":
        monkeypatch.setenv("SIGNOFF_NETLIST", write_netlist(tmp_path, cell="ncm_amplifier"))
    elif setup == "garbled value":
        monkeypatch.setenv("SIGNOFF_NETLIST", write_netlist(tmp_path, ["Cw0 first_l VSS 4.5ef"]))
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", write_netlist(tmp_path, ["Cw0 first_l VSS"]))
    with pytest.raises(MeasureError, match=message):
        measure.bench_loop_poles(str(tmp_path))


# Bad input

def test_missing_pole_file_fails(tmp_path):
    print("checking a missing pole file")
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "loop_poles.txt"))
    with pytest.raises(MeasureError, match="no mirror poles"):
        measure.bench_loop_poles(str(tmp_path))


@pytest.mark.parametrize("row, message", [
    ("fast last_l 4.5e3x 100", "unreadable number"),
    ("fast last_l 4500", "unreadable row"),
    ("fast last_l 4500 100 7", "unreadable row"),
    ("slow last_l 4500 100", "unreadable row"),
    ("fast fourth_l 4500 100", "unreadable row"),
    ("fast last_l nan 100", "not both positive"),
    ("fast last_l -4500 100", "not both positive"),
    ("fast last_l 4500 0", "not both positive"),
    ("fast first_l 4500 100", "second row for first_l"),
])
def test_garbled_pole_row_fails(tmp_path, row, message):
    print(f"checking the row '{row}'")
    poles = write_case(tmp_path)
    del poles[("fast", "last_l")]
    write_poles(os.path.join(tmp_path, "loop_poles.txt"), poles)
    with open(os.path.join(tmp_path, "loop_poles.txt"), "a") as handle:
        handle.write(row + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.bench_loop_poles(str(tmp_path))


def test_missing_node_fails(tmp_path):
    print("checking a pole file without the output mirror of one range")
    poles = write_case(tmp_path)
    del poles[("economy", "output")]
    write_poles(os.path.join(tmp_path, "loop_poles.txt"), poles)
    with pytest.raises(MeasureError, match="no pole for output in the economy range"):
        measure.bench_loop_poles(str(tmp_path))


def test_missing_loop_data_fails(tmp_path):
    print("checking a pole file without the loop sweep")
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "loop_ac_fast.txt"))
    with pytest.raises(MeasureError, match="no such data file"):
        measure.bench_loop_poles(str(tmp_path))
