"""Tests of the datasheet's table and plot data."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
import results_table  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from measure import MeasureError  # noqa: E402
from results_table import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VALUES = os.path.join(CASES, "datasheet_values.csv")
CONFIG = os.path.join(CASES, "datasheet.toml")

EXPECTED = [
    "| gain | Open-loop gain | ≥ 40 | 41 | 42 | 45.5 | dB | schematic |",
    "| settle | 1% settling | ≤ 60 | 8 | 19 | 30 | us | schematic |",
    "| ratio | Tail current ratio | 9 to 11 | 9.2 | 10.8 | 10.8 |  | schematic |",
    "| share | Share of good samples | ≥ 0.98 | 1 | — | 1 |  | schematic |",
    "| model (stretch) | Model against transistors | ≤ 15 | — | — | — | % | no figure yet |",
]


def values_in_order(folder, reverse):
    with open(VALUES) as handle:
        header, *lines = handle.readlines()
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(header + "".join(reversed(lines) if reverse else lines))
    return path


def stub(folder):
    path = os.path.join(folder, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(f"# balnest datasheet\n\n{datasheet.BEGIN}\n\n{datasheet.END}\n")
    return path


# Table

@pytest.mark.parametrize("reverse", [False, True])
def test_the_table_picks_minimum_typical_and_maximum_in_either_order(tmp_path, reverse):
    rows = results_table.read_rows(CONFIG)
    values = results_table.read_values(values_in_order(tmp_path, reverse))
    lines = datasheet.characteristics(rows, values).splitlines()
    assert lines[2:] == EXPECTED


def test_the_table_goes_between_the_markers_and_names_its_run(tmp_path):
    document = stub(tmp_path)
    datasheet.write_table(VALUES, "1b47db8", document, CONFIG)
    with open(document) as handle:
        text = handle.read()
    assert text.startswith("# balnest datasheet\n")
    assert f"`{VALUES}`" in text and "commit 1b47db8" in text
    assert EXPECTED[0] in text
    assert text.index(datasheet.BEGIN) < text.index(EXPECTED[0]) < text.index(datasheet.END)

    # a second run replaces the table, not adds to it
    datasheet.write_table(VALUES, "1b47db8", document, CONFIG)
    with open(document) as handle:
        assert handle.read().count(EXPECTED[0]) == 1


def test_a_missing_values_file_fails_with_its_name(tmp_path):
    missing = os.path.join(tmp_path, "values.csv")
    with pytest.raises(TableError, match="values.csv: no values"):
        datasheet.write_table(missing, "1b47db8", stub(tmp_path), CONFIG)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngain,tt,44\n", "unexpected header"),
    ("row,where,value,unit,netlist\ngain,tt,forty,dB,schematic\n", "unreadable value 'forty'"),
    ("row,where,value,unit,netlist\ngain,typical,44,dB,schematic\n", "unknown corner"),
])
def test_a_garbled_values_file_fails_with_a_message(tmp_path, text, message):
    path = os.path.join(tmp_path, "values.csv")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(TableError, match=message):
        datasheet.write_table(path, "1b47db8", stub(tmp_path), CONFIG)


def test_a_document_without_markers_fails(tmp_path):
    document = os.path.join(tmp_path, "datasheet.md")
    with open(document, "w") as handle:
        handle.write("# balnest datasheet\n")
    with pytest.raises(DatasheetError, match="markers are missing"):
        datasheet.write_table(VALUES, "1b47db8", document, CONFIG)


def test_the_command_fails_without_a_commit(capsys):
    assert datasheet.main(["datasheet.py", "table", "--values", VALUES]) == 1
    assert "--commit" in capsys.readouterr().err


# Plot data

def run_folder(top, name, title, params, files):
    folder = os.path.join(top, name)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run at {title}\n.lib models.lib mos_tt\n.include pads.lib\n.temp 27\n")
        handle.write("".join(f".param {key}={value}\n" for key, value in params.items()))
        handle.write(".include cells.spice\n.param vin=0.9\n.param cload=1n\n")
        handle.write("".join(f".param {key}={value}\n" for key, value in params.items()))
    for file_name, text in files.items():
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(text)


PROCESSES = {"tt": "tt", "slow": "ss", "fast": "ff"}
ACCURACY = "v-sweep v(in) v(out_economy) v(out_fast)\n0.1 0.1 0.203 0.195\n0.4 0.4 0.806 0.790\n"


def accuracy_runs(tmp_path, corners):
    top = os.path.join(tmp_path, "accuracy", "spec", "accuracy")
    for corner in corners:
        run_folder(top, f"{corner}_vdd_1.08", f"{PROCESSES[corner]}, 1.08 V, 27 C", {"vdd": 1.08}, {"accuracy.txt": ACCURACY})
    return str(tmp_path)


def test_the_accuracy_error_is_out_minus_twice_in(tmp_path):
    found = datasheet.accuracy_data(accuracy_runs(tmp_path, datasheet.CORNERS))
    inputs, errors, supply, load = found["slow"]
    assert (supply, load) == ("1.08", "1n")
    assert np.allclose(inputs, [0.1, 0.4])
    assert np.allclose(errors["economy"], [0.003, 0.006])
    assert np.allclose(errors["fast"], [-0.005, -0.010])


def test_the_run_conditions_stop_at_the_deck(tmp_path):
    run_folder(tmp_path, "tt_cload_100p", "tt, 1.2 V, 27 C", {"vdd": 1.2, "cload": "100p"}, {})
    conditions = datasheet.run_conditions(os.path.join(tmp_path, "tt_cload_100p"))
    assert conditions == {"corner": "tt", "process": "tt", "temp": "27", "vdd": "1.2", "cload": "100p"}


def test_the_corner_comes_from_the_folder_name(tmp_path):
    run_folder(tmp_path, "slow_vdd_1.32", "ss, 1.32 V, -20 C, res wcs", {"vdd": 1.32}, {})
    conditions = datasheet.run_conditions(os.path.join(tmp_path, "slow_vdd_1.32"))
    assert (conditions["corner"], conditions["process"], conditions["vdd"]) == ("slow", "ss", "1.32")
    run_folder(tmp_path, "typical", "tt, 1.2 V, 27 C", {"vdd": 1.2}, {})
    with pytest.raises(DatasheetError, match="starts with none of the corners"):
        datasheet.run_conditions(os.path.join(tmp_path, "typical"))


def test_a_deck_without_its_cells_fails(tmp_path):
    folder = os.path.join(tmp_path, "tt")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("* run at tt, 1.2 V, 27 C\n.param vdd=1.2\n.param cload=1n\n")
    with pytest.raises(DatasheetError, match="no '.include cells.spice'"):
        datasheet.run_conditions(folder)


def test_a_missing_corner_fails_with_its_name(tmp_path):
    with pytest.raises(DatasheetError, match="no run at fast"):
        datasheet.accuracy_data(accuracy_runs(tmp_path, ["tt", "slow"]))


def test_missing_runs_fail_with_the_data_target(tmp_path):
    with pytest.raises(DatasheetError, match="make datasheet-data"):
        datasheet.noise_data(str(tmp_path))


def test_a_garbled_data_file_fails_with_its_name(tmp_path):
    top = os.path.join(tmp_path, "noise", "spec", "noise")
    for corner in datasheet.CORNERS:
        run_folder(top, corner, f"{PROCESSES[corner]}, 1.2 V, 27 C", {"vdd": 1.2},
                   {"noise.txt": "frequency inoise_spectrum\n10 1e-7\n100 nan-ish\n"})
    with pytest.raises(MeasureError, match="noise.txt: unreadable number"):
        datasheet.noise_data(str(tmp_path))


def supply_values(tmp_path, skip=None):
    folder = os.path.join(tmp_path, "supply", "spec")
    os.makedirs(folder)
    lines = ["row,where,value,unit,netlist"]
    for supply in datasheet.SUPPLIES:
        for temperature in datasheet.TEMPERATURES:
            if (supply, temperature) == skip:
                continue
            where = f"tt temp={temperature:.1f} vdd={supply}"
            lines.append(f"supply_economy,{where},{5 + supply + temperature / 100},uA,schematic")
            lines.append(f"supply_fast,{where},{50 + supply + temperature / 10},uA,schematic")
    with open(os.path.join(folder, "values.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return str(tmp_path)


def test_the_supply_current_is_read_by_supply_and_temperature(tmp_path):
    current = datasheet.supply_data(supply_values(tmp_path))
    assert current[("economy", 1.08, -20)] == pytest.approx(5.88)
    assert current[("fast", 1.32, 85)] == pytest.approx(59.82)


def test_a_missing_supply_point_fails_with_its_name(tmp_path):
    with pytest.raises(DatasheetError, match="fast 1.2 V 85 C"):
        datasheet.supply_data(supply_values(tmp_path, skip=(1.2, 85)))


def supply_corner_runs(tmp_path, logs):
    top = os.path.join(tmp_path, "supply_corners", "spec", "supply")
    for corner, log in logs.items():
        run_folder(top, corner, f"{PROCESSES[corner]}, 1.2 V, 27 C", {}, {"run.log": log})
    return str(tmp_path)


CORNER_LOGS = {
    "tt": "idd_economy_ua = 6.4\nidd_fast_ua = 55.1\n",
    "slow": "idd_economy_ua = 3.63\nidd_fast_ua = 31.6\n",
    "fast": "idd_economy_ua = 14.1\nidd_fast_ua = 110.0\n",
}


def test_the_supply_current_at_each_corner_is_read_from_its_log(tmp_path):
    current = datasheet.supply_corner_data(supply_corner_runs(tmp_path, CORNER_LOGS))
    assert current[("economy", "slow")] == pytest.approx(3.63)
    assert current[("fast", "fast")] == pytest.approx(110.0)
    assert current[("fast", "tt")] == pytest.approx(55.1)


@pytest.mark.parametrize("log, message", [
    ("idd_economy_ua = 3.63\n", "0 lines of idd_fast_ua"),
    ("idd_economy_ua = 3.63\nidd_fast_ua = lots\n", "reads 'lots'"),
])
def test_a_garbled_supply_log_fails_with_its_name(tmp_path, log, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.supply_corner_data(supply_corner_runs(tmp_path, CORNER_LOGS | {"slow": log}))


def test_a_missing_supply_corner_fails_with_its_name(tmp_path):
    logs = {corner: log for corner, log in CORNER_LOGS.items() if corner != "fast"}
    with pytest.raises(DatasheetError, match="no run at fast"):
        datasheet.supply_corner_data(supply_corner_runs(tmp_path, logs))


def test_the_supply_table_puts_each_figure_under_its_corner(tmp_path):
    at_corners = datasheet.supply_corner_data(supply_corner_runs(tmp_path, CORNER_LOGS))
    over_temperature = datasheet.supply_data(supply_values(tmp_path))
    text = datasheet.supply_table(at_corners, over_temperature, "abc1234")
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| economy") or line.startswith("| fast")}
    assert rows["economy"][:3] == ["6.4 µA", "3.63 µA", "14.1 µA"]
    assert rows["fast"][:3] == ["55.1 µA", "31.6 µA", "110 µA"]
    # tt at 1.2 V: 50 + 1.2 + temperature / 10
    assert rows["fast"][3:] == ["49.2 µA", "53.9 µA", "59.7 µA"]
    assert "at commit abc1234" in text


SETTLE = "time v(out_economy) v(out_fast)\n0 0.45 0.45\n5e-5 0.45 0.6\n1e-4 0.6 0.75\n"


def settle_runs(tmp_path, windows):
    top = os.path.join(tmp_path, "heavy_settle", "spec", "settle")
    for corner in datasheet.CORNERS:
        files = {"settle.txt": SETTLE}
        if windows is not None:
            files["settle_windows.txt"] = windows
        run_folder(top, corner, f"{PROCESSES[corner]}, 1.2 V, 27 C", {}, files)
    return str(tmp_path)


def test_the_step_starts_where_the_deck_says(tmp_path):
    found = datasheet.settle_data(settle_runs(tmp_path, "down 320e-6 620e-6\nup 20e-6 320e-6\n"), "heavy_settle")
    table, load, start = found["slow"]
    assert (load, start) == ("1n", pytest.approx(20e-6))
    assert list(table["v(out_fast)"]) == [0.45, 0.6, 0.75]


def test_a_step_without_its_windows_fails(tmp_path):
    with pytest.raises(MeasureError, match="no list of step windows"):
        datasheet.settle_data(settle_runs(tmp_path, None), "heavy_settle")


def wake_runs(tmp_path, files):
    top = os.path.join(tmp_path, "heavy_wake", "spec", "wake")
    for corner in datasheet.CORNERS:
        run_folder(top, corner, f"{PROCESSES[corner]}, 1.2 V, 27 C", {}, files)
    return str(tmp_path)


def test_the_wake_keeps_both_outputs_by_corner(tmp_path):
    found = datasheet.wake_data(wake_runs(tmp_path, {"wake.txt": SETTLE.replace("0.45 0.45", "0 0.01")}), "heavy_wake")
    table, load = found["fast"]
    assert load == "1n"
    assert list(table["v(out_economy)"]) == [0, 0.45, 0.6]
    assert list(table["v(out_fast)"]) == [0.01, 0.6, 0.75]


def test_a_wake_run_without_its_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        datasheet.wake_data(wake_runs(tmp_path, {}), "heavy_wake")
