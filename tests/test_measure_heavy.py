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


def write_poles(path, poles):
    with open(path, "w") as handle:
        handle.write("\n")
        for (name, node), pole in poles.items():
            handle.write(f"{name} {node} {pole:.6g}\n")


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


# Bad input

def test_missing_pole_file_fails(tmp_path):
    print("checking a missing pole file")
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "loop_poles.txt"))
    with pytest.raises(MeasureError, match="no mirror poles"):
        measure.bench_loop_poles(str(tmp_path))


@pytest.mark.parametrize("row, message", [
    ("fast last_l 4.5e3x", "unreadable number"),
    ("fast last_l", "unreadable row"),
    ("slow last_l 4500", "unreadable row"),
    ("fast fourth_l 4500", "unreadable row"),
    ("fast last_l nan", "not a positive frequency"),
    ("fast last_l -4500", "not a positive frequency"),
    ("fast first_l 4500", "second pole for first_l"),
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
