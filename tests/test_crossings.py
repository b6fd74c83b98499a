"""Tests of the crossings run and its table."""

import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
TWO = [crossings.CROSSINGS[0], crossings.CROSSINGS[1]]
NAMES = tuple(corner["name"] for corner in TWO)


def write_values(folder, lines):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_configuration_adds_every_crossing_as_a_corner():
    data = tomllib.loads(crossings.configuration_text(crossings.CROSSINGS))
    assert data["include"] == ["signoff/balnest.toml"]
    assert [corner["name"] for corner in data["corner"]] == [corner["name"] for corner in crossings.CROSSINGS]
    fast_low = next(corner for corner in data["corner"] if corner["name"] == "fast_low")
    assert (fast_low["process"], fast_low["vdd"], fast_low["temp"], fast_low["res"]) == ("ff", 1.08, 85, "bcs")
    assert {bench["name"] for bench in data["bench"]} == {"divider", "core"}


def test_block_rows_have_limits(tmp_path):
    config = os.path.join(tmp_path, "crossings.toml")
    with open(config, "w") as handle:
        handle.write(crossings.configuration_text(crossings.CROSSINGS).replace(
            'include = ["signoff/balnest.toml"]', ""))
    rows = results_table.read_rows(config)
    assert {row["name"] for row in rows} == {"core_gain", "divider_error_fast", "divider_error_economy"}
    assert all("min" in row or "max" in row for row in rows)


def test_the_core_bench_counts_as_drawn_where_the_core_has_a_layout(tmp_path):
    config = os.path.join(tmp_path, "crossings.toml")
    with open(config, "w") as handle:
        handle.write(crossings.configuration_text(crossings.CROSSINGS))
    drawn = results_table.drawn_benches(config)
    # startup holds the whole buffer for its load, so its core is the extracted one too
    assert {"core", "loop", "startup"} <= drawn and "divider" not in drawn


@pytest.mark.parametrize("first, second", [(38.0, 44.0), (44.0, 38.0)])
def test_a_miss_is_marked_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [f"gain,slow_high vin=0.1,{first},dB,schematic",
                                   f"gain,slow_high vin=0.4,{second},dB,schematic",
                                   "gain,fast_low,45,dB,schematic"])
    rows = [{"name": "gain", "min": 40, "unit": "dB"}]
    text = crossings.document(rows, results_table.read_values(path, NAMES), TWO, "abc1234")
    line = next(line for line in text.splitlines() if line.startswith("| gain "))
    assert line == "| gain | ≥ 40 dB | **38** (miss) | 45 | schematic |"
    assert "abc1234" in text


def test_an_upper_limit_miss_is_marked(tmp_path):
    path = write_values(tmp_path, ["settle,slow_high,59,us,schematic", "settle,fast_low,61,us,schematic"])
    rows = [{"name": "settle", "max": 60, "unit": "us"}]
    text = crossings.document(rows, results_table.read_values(path, NAMES), TWO, "abc1234")
    assert "| settle | ≤ 60 us | 59 | **61** (miss) | schematic |" in text


def test_a_sign_off_corner_is_not_a_crossing(tmp_path):
    path = write_values(tmp_path, ["gain,tt,45,dB,schematic"])
    with pytest.raises(TableError, match="unknown corner"):
        results_table.read_values(path, NAMES)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(TableError, match="no values"):
        results_table.read_values(os.path.join(tmp_path, "none.csv"), NAMES)
    path = write_values(tmp_path, ["gain,fast_low,forty,dB,schematic"])
    with pytest.raises(TableError, match="unreadable value"):
        results_table.read_values(path, NAMES)


def test_command_fails_on_a_missing_values_file(tmp_path):
    assert crossings.main(["crossings.py", "--values", os.path.join(tmp_path, "none.csv"), "--out", str(tmp_path)]) == 1
