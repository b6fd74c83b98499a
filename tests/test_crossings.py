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
    assert {"core", "loop", "startup"} <= drawn.keys()
    assert drawn["core"] == "extracted ncm_amplifier"


@pytest.mark.parametrize("drawn, words", [
    ({}, "with every block from its schematic"),
    ({"loop": "extracted ncm_amplifier"}, "with the drawn blocks extracted from their layouts"),
    ({"core": "extracted ncm_amplifier", "loop": "every block extracted"}, "with every drawn block extracted"),
])
def test_a_section_says_which_blocks_are_extracted(drawn, words):
    assert crossings.netlist_words(drawn).startswith(words)


def one_section_document(rows, values):
    return crossings.document([crossings.section("balnest", "signoff/balnest.toml", rows, values, TWO)], TWO, "abc1234")


@pytest.mark.parametrize("first, second", [(38.0, 44.0), (44.0, 38.0)])
def test_a_miss_is_marked_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [f"gain,slow_high vin=0.1,{first},dB,schematic",
                                   f"gain,slow_high vin=0.4,{second},dB,schematic",
                                   "gain,fast_low,45,dB,schematic"])
    rows = [{"name": "gain", "min": 40, "unit": "dB"}]
    text = one_section_document(rows, results_table.read_values(path, NAMES))
    line = next(line for line in text.splitlines() if line.startswith("| gain "))
    assert line == "| gain | ≥ 40 dB | **38** (miss) | 45 | schematic |"
    assert "abc1234" in text


def test_an_upper_limit_miss_is_marked(tmp_path):
    path = write_values(tmp_path, ["settle,slow_high,59,us,schematic", "settle,fast_low,61,us,schematic"])
    rows = [{"name": "settle", "max": 60, "unit": "us"}]
    text = one_section_document(rows, results_table.read_values(path, NAMES))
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


def test_the_heavy_configuration_adds_the_crossings_without_block_benches():
    data = tomllib.loads(crossings.configuration_text(crossings.CROSSINGS, crossings.HEAVY_CONFIG, ""))
    assert data["include"] == ["signoff/balnest_heavy.toml"]
    assert len(data["corner"]) == len(crossings.CROSSINGS) and "bench" not in data


SWITCHING = ["function_typical,slow cload=1n,5.6,mV,schematic", "function_typical,fast cload=1n,6.5,mV,schematic",
             "function_typical,slow cload=100n,3.1,mV,schematic", "function_long_other,fast cload=1n,99,mV,schematic"]


def test_the_switching_figures_go_by_buffer_load_and_corner(tmp_path):
    figures = crossings.read_switching(write_values(tmp_path, SWITCHING), "signoff/balnest_heavy.toml")
    assert figures == {("balnest_heavy", "1n"): {"slow": 5.6, "fast": 6.5}, ("balnest_heavy", "100n"): {"slow": 3.1}}
    text = crossings.switching_section(figures)
    assert "| balnest_heavy | 1n | 5.6 mV | 6.5 mV |" in text
    assert "| balnest_heavy | 100n | 3.1 mV | failed |" in text


@pytest.mark.parametrize("slow, fast", [(27.0, 6.5), (6.5, 27.0)])
def test_a_switching_miss_is_marked_at_either_corner(slow, fast):
    text = crossings.switching_section({("balnest", "10n"): {"slow": slow, "fast": fast}})
    line = next(line for line in text.splitlines() if line.startswith("| balnest | 10n "))
    assert line.count("**27 mV** (miss)") == 1 and line.count("6.5 mV") == 1
    assert line.index("27") < line.index("6.5") if slow > fast else line.index("6.5") < line.index("27")


def test_switching_values_without_a_load_or_a_figure_fail(tmp_path):
    with pytest.raises(TableError, match="no load"):
        crossings.read_switching(write_values(tmp_path, ["function_typical,slow,5.6,mV,schematic"]), "x.toml")
    with pytest.raises(TableError, match="no function_typical figures"):
        crossings.read_switching(write_values(tmp_path, ["gain,slow,45,dB,schematic"]), "x.toml")


def test_a_reused_run_names_the_commit_it_was_made_at(tmp_path):
    with pytest.raises(TableError, match="no record of the runs' commit"):
        crossings.run_commit(str(tmp_path), reuse=True)
    with open(os.path.join(tmp_path, "commit.txt"), "w") as handle:
        handle.write("83a38f3\n")
    assert crossings.run_commit(str(tmp_path), reuse=True) == "83a38f3"
    with open(os.path.join(tmp_path, "commit.txt"), "w") as handle:
        handle.write("\n")
    with pytest.raises(TableError, match="empty"):
        crossings.run_commit(str(tmp_path), reuse=True)


def write_status(folder, text):
    with open(os.path.join(folder, crossings.STATUS), "w") as handle:
        handle.write(text)


def test_a_reused_run_keeps_its_exit_status(tmp_path):
    write_status(tmp_path, "0\n")
    assert crossings.run("x.toml", ["loop"], NAMES, str(tmp_path), 1, reuse=True)[1] is True
    write_status(tmp_path, "1\n")
    assert crossings.run("x.toml", ["loop"], NAMES, str(tmp_path), 1, reuse=True)[1] is False


def test_a_reused_run_without_a_readable_status_fails(tmp_path):
    with pytest.raises(TableError, match="no record of the run's exit status"):
        crossings.run("x.toml", ["loop"], NAMES, str(tmp_path), 1, reuse=True)
    write_status(tmp_path, "passed\n")
    with pytest.raises(TableError, match="unreadable exit status"):
        crossings.run("x.toml", ["loop"], NAMES, str(tmp_path), 1, reuse=True)


def test_a_failed_reused_run_makes_the_script_fail(tmp_path, monkeypatch):
    out = str(tmp_path / "runs")
    os.makedirs(out)
    with open(os.path.join(out, "commit.txt"), "w") as handle:
        handle.write("abc1234\n")
    calls = []

    def reused(config, benches, corners, folder, jobs, reuse=False):
        calls.append(folder)
        return os.path.join(folder, "values.csv"), not folder.endswith("balnest_heavy")

    monkeypatch.setattr(crossings, "run", reused)
    monkeypatch.setattr(crossings, "DOCUMENT", str(tmp_path / "crossings.md"))
    monkeypatch.setattr(crossings.results_table, "read_values", lambda path, names: [])
    monkeypatch.setattr(crossings, "read_switching", lambda path, config: {("b", "1n"): {"slow": 1.0, "fast": 1.0}})
    assert crossings.main(["crossings.py", "--reuse", "--out", out]) == 1
    assert len(calls) == 4 and os.path.isfile(tmp_path / "crossings.md")
