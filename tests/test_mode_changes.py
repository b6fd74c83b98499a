"""Tests of the mode-change runner and its record."""

import os
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mode_changes  # noqa: E402
from results_table import TableError  # noqa: E402

ROWS = [{"name": "wake", "max": 100, "unit": "us"}, {"name": "low", "min": 0.01, "max": 0.792, "unit": "V"}]


def values(*pairs):
    return [(name, "tt", value, "", "schematic") for name, value in pairs]


@pytest.mark.parametrize("buffer", sorted(mode_changes.BUFFERS))
def test_each_buffer_runs_every_case_deck_with_its_rows(buffer):
    data = tomllib.loads(mode_changes.configuration_text(buffer))
    assert data["include"] == [mode_changes.BUFFERS[buffer]["config"]]
    benches = {bench["name"]: bench for bench in data["bench"]}
    assert set(benches) == {case.bench for case in mode_changes.CASES}
    for bench in benches.values():
        assert os.path.isfile(os.path.join(ROOT, bench["deck"])), bench["deck"]
    for row in data["spec"]:
        assert row["figure"].split(".")[0] in benches
        assert "min" in row or "max" in row
        assert row["corners"] == ["slow" if row["figure"].startswith("slow_off.") else "tt"]


def test_the_variant_takes_its_own_limits():
    assert {row["name"]: row["max"] for row in mode_changes.ramp_rows("balnest")}["ramp_wake"] == 100
    assert {row["name"]: row["max"] for row in mode_changes.ramp_rows("balnest_heavy")}["ramp_wake"] == 300
    assert {row["name"]: row["max"] for row in mode_changes.step_rows("balnest_heavy")}["step_discharge_up"] == 10000


@pytest.mark.parametrize("first, second", [(40.0, 120.0), (120.0, 40.0)])
def test_a_case_fails_on_its_worst_value_in_either_order(first, second):
    passed, lines = mode_changes.verdict(ROWS, values(("wake", first), ("wake", second), ("low", 0.7)))
    assert not passed
    assert "| wake | ≤ 100 us | 120 us | missed |" in lines


def test_a_case_passes_when_every_row_is_met():
    passed, lines = mode_changes.verdict(ROWS, values(("wake", 40.0), ("low", 0.7)))
    assert passed
    assert "| low | 0.01 to 0.792 V | 0.7 V | met |" in lines


def test_a_value_under_a_lower_limit_is_missed():
    passed, lines = mode_changes.verdict(ROWS, values(("wake", 40.0), ("low", 0.005)))
    assert not passed
    assert "| low | 0.01 to 0.792 V | 0.005 V | missed |" in lines


def test_a_missing_figure_is_a_failure():
    passed, lines = mode_changes.verdict(ROWS, values(("wake", 40.0)))
    assert not passed
    assert "| low | 0.01 to 0.792 V | — | no figure |" in lines


def test_the_printed_lines_are_the_case_figures_and_the_reasons_for_missing_ones():
    case = mode_changes.CASES[0]
    output = "\n".join(["en_pulse tt: pulse_wake_fast_us=3.5", "wake tt: wake_fast_us=20",
                        "row pulse_wake_fast, not measured: no line", "row toggle_supply, not measured: no line",
                        "row pulse_low_fast, met on the schematic: 0.73 V"])
    assert mode_changes.printed_lines(output, case, case.rows("balnest")) == [
        "en_pulse tt: pulse_wake_fast_us=3.5", "row pulse_wake_fast, not measured: no line"]


def test_the_record_names_its_commit_and_each_failure():
    case = next(case for case in mode_changes.CASES if case.bench == "range_toggle")
    passed, text = mode_changes.case_section("balnest", case, values(("toggle_supply", 2000.0)), "")
    assert not passed
    assert "Seen: failure." in text and "benches/modes/range_toggle.sp" in text
    record = mode_changes.document([text], ["| RANGE toggled while off | balnest | tt | failure |"], "abc1234")
    assert "commit abc1234" in record and "| RANGE toggled while off | balnest | tt | failure |" in record


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(TableError, match="no values"):
        mode_changes.read_values(str(tmp_path))


def test_a_garbled_values_file_fails(tmp_path):
    os.makedirs(tmp_path / "spec")
    with open(tmp_path / "spec" / "values.csv", "w") as handle:
        handle.write("row,where,value,unit,netlist\ntoggle_supply,tt,lots,nA,schematic\n")
    with pytest.raises(TableError, match="unreadable value"):
        mode_changes.read_values(str(tmp_path))
