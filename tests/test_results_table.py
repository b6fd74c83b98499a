"""Tests of the README's results-table writer."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "gain", "min": 40, "unit": "dB"},
    {"name": "settle", "max": 60, "unit": "us"},
    {"name": "ratio", "min": 9, "max": 11},
]


def write_values(folder, lines):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("first, second", [(41.0, 55.0), (55.0, 41.0)])
def test_a_lower_limit_takes_the_smallest_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [f"gain,tt cload=100p,{first},dB,schematic",
                                   f"gain,tt cload=10n,{second},dB,schematic"])
    text = results_table.table(ROWS[:1], results_table.read_values(path))
    assert "| gain | ≥ 40 dB | 41 | failed | failed | schematic |" in text


@pytest.mark.parametrize("first, second", [(8.0, 20.0), (20.0, 8.0)])
def test_an_upper_limit_takes_the_largest_in_either_order(tmp_path, first, second):
    path = write_values(tmp_path, [f"settle,slow,{first},us,schematic",
                                   f"settle,slow,{second},us,schematic"])
    text = results_table.table(ROWS[1:2], results_table.read_values(path))
    assert "| settle | ≤ 60 us | failed | 20 | failed | schematic |" in text


def test_a_dash_only_where_the_row_does_not_run(tmp_path):
    path = write_values(tmp_path, ["gain,tt,45,dB,schematic", "settle,tt,20,us,schematic"])
    rows = [{"name": "gain", "min": 40, "unit": "dB", "corners": ["tt"]},
            {"name": "settle", "max": 60, "unit": "us", "corners": ["tt", "fast"]}]
    text = results_table.table(rows, results_table.read_values(path))
    assert "| gain | ≥ 40 dB | 45 | — | — | schematic |" in text
    assert "| settle | ≤ 60 us | 20 | — | failed | schematic |" in text


def test_a_row_over_samples_has_no_figure_to_miss(tmp_path):
    path = write_values(tmp_path, ["gain,tt,45,dB,schematic"])
    rows = [{"name": "ratio", "min": 9, "max": 11, "samples": 30, "corners": ["tt", "slow", "fast"]},
            {"name": "offset", "max": 4, "samples": 50, "statistic": "sigma", "corners": ["tt", "slow"]}]
    text = results_table.table(rows, results_table.read_values(path))
    assert "| ratio | 9 to 11 | — | — | — | no figure yet |" in text
    assert "| offset | ≤ 4 | failed | failed | — | no figure yet |" in text


@pytest.mark.parametrize("first, second", [(9.4, 10.3), (10.3, 9.4)])
def test_a_band_takes_the_value_furthest_from_its_middle(first, second):
    assert results_table.worst(ROWS[2], [first, second]) == 9.4


def test_each_corner_gets_its_own_column(tmp_path):
    path = write_values(tmp_path, ["gain,tt,43,dB,schematic", "gain,slow,44,dB,schematic",
                                   '"gain","fast, sigma of 50 samples",42,dB,schematic'])
    text = results_table.table(ROWS[:1], results_table.read_values(path))
    assert "| gain | ≥ 40 dB | 43 | 44 | 42 | schematic |" in text


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(TableError, match="no values"):
        results_table.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("line, message", [
    ("gain,tt,4x3,dB,schematic", "unreadable value"),
    ("gain,nowhere,43,dB,schematic", "unknown corner"),
    ("gain,tt,43,dB", "not 5"),
])
def test_a_garbled_values_file_fails(tmp_path, line, message):
    path = write_values(tmp_path, [line])
    with pytest.raises(TableError, match=message):
        results_table.read_values(path)


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ngain,43\n")
    with pytest.raises(TableError, match="unexpected header"):
        results_table.read_values(str(path))


def test_the_readme_needs_both_markers():
    with pytest.raises(TableError, match="markers"):
        results_table.replace_between_markers("no markers here", "table")
    text = f"a\n{results_table.BEGIN}\nold\n{results_table.END}\nb\n"
    new = results_table.replace_between_markers(text, "table")
    assert "old" not in new and "table" in new and new.startswith("a\n") and new.endswith("b\n")


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[spec]\nname = 'x'\n")
    with pytest.raises(TableError, match="unreadable TOML"):
        results_table.read_rows(str(path))
    with pytest.raises(TableError, match="no such configuration"):
        results_table.read_rows(str(tmp_path / "absent.toml"))


def write_project(folder, with_layout):
    os.makedirs(os.path.join(folder, "benches"))
    with open(os.path.join(folder, "benches", "whole.sp"), "w") as handle:
        handle.write("* whole\n.include ../circuits/balnest.sp\n")
    with open(os.path.join(folder, "benches", "reference.sp"), "w") as handle:
        handle.write("* reference\nx1 vdd 0 vbn beta_multiplier\n")
    cell = '[[cell]]\nname = "ncm_amplifier"\nlayout = "build/gds/ncm_amplifier.gds"\n' if with_layout else ""
    with open(os.path.join(folder, "config.toml"), "w") as handle:
        handle.write(cell + '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
                     '[[bench]]\nname = "reference"\ndeck = "benches/reference.sp"\n')


@pytest.mark.parametrize("with_layout, expected", [(True, {"whole": "extracted ncm_amplifier"}), (False, {})])
def test_drawn_benches_need_the_core_and_its_layout(tmp_path, monkeypatch, with_layout, expected):
    write_project(tmp_path, with_layout)
    monkeypatch.chdir(tmp_path)
    assert results_table.drawn_benches("config.toml") == expected


def write_heavy_project(folder, *drawn_cells):
    os.makedirs(os.path.join(folder, "benches"))
    decks = {
        "whole": "* whole\nx1 vdd 0 in out range balnest_heavy\n",
        "core": "* core\nx1 vdd 0 inp inn out vbt ncm4_amplifier\n",
        "reference": "* reference of balnest_heavy\nx1 vdd 0 vbn beta_multiplier\n",
    }
    text = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n' for cell in drawn_cells)
    for name, body in decks.items():
        with open(os.path.join(folder, "benches", f"{name}.sp"), "w") as handle:
            handle.write(body)
        text += f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
    with open(os.path.join(folder, "config.toml"), "w") as handle:
        handle.write(text)


@pytest.mark.parametrize("drawn_cell, expected", [
    ("ncm4_amplifier", {"whole": "extracted ncm4_amplifier", "core": "extracted ncm4_amplifier"}),
    ("ncm_amplifier", {}),
    ("feedback_divider", {"whole": "extracted feedback_divider"}),
    ("beta_multiplier", {"whole": "extracted beta_multiplier", "reference": "extracted beta_multiplier"}),
])
def test_the_heavy_top_level_holds_the_four_step_core(tmp_path, monkeypatch, drawn_cell, expected):
    write_heavy_project(tmp_path, drawn_cell)
    monkeypatch.chdir(tmp_path)
    assert results_table.drawn_benches("config.toml") == expected


def test_every_block_drawn_reads_so_only_for_the_whole_buffer(tmp_path, monkeypatch):
    write_heavy_project(tmp_path, "beta_multiplier", "bias_mirrors", "ncm4_amplifier", "feedback_divider")
    monkeypatch.chdir(tmp_path)
    assert results_table.drawn_benches("config.toml") == {
        "whole": "every block extracted", "core": "extracted ncm4_amplifier", "reference": "extracted beta_multiplier"}


def test_the_other_core_drawn_is_not_every_block(tmp_path, monkeypatch):
    write_heavy_project(tmp_path, "beta_multiplier", "bias_mirrors", "ncm_amplifier", "feedback_divider")
    monkeypatch.chdir(tmp_path)
    assert results_table.drawn_benches("config.toml")["whole"] == "extracted beta_multiplier, bias_mirrors, feedback_divider"


def test_a_row_on_the_drawn_core_says_so(tmp_path):
    path = write_values(tmp_path, ["gain,tt,45,dB,schematic", "settle,tt,20,us,schematic"])
    rows = [{"name": "gain", "min": 40, "unit": "dB", "figure": "whole.gain_db"},
            {"name": "settle", "max": 60, "unit": "us", "figure": "reference.settle_us"}]
    text = results_table.table(rows, results_table.read_values(path), drawn={"whole": "extracted ncm_amplifier"})
    assert "| gain | ≥ 40 dB | 45 | failed | failed | extracted ncm_amplifier |" in text
    assert "| settle | ≤ 60 us | 20 | failed | failed | schematic |" in text


def test_a_bench_with_a_missing_deck_fails(tmp_path, monkeypatch):
    write_project(tmp_path, True)
    os.remove(os.path.join(tmp_path, "benches", "whole.sp"))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(TableError, match="missing deck"):
        results_table.drawn_benches("config.toml")


def test_a_row_from_the_model_says_so(tmp_path, monkeypatch):
    write_project(tmp_path, True)
    with open(os.path.join(tmp_path, "config.toml"), "a") as handle:
        handle.write('[[bench]]\nname = "model"\ncommand = "python3 model/model_bench.py"\n')
    monkeypatch.chdir(tmp_path)
    modelled = results_table.model_benches("config.toml")
    assert modelled == {"model"}
    path = write_values(tmp_path, ["model_settling,tt,3.2,%,schematic", "gain,tt,45,dB,schematic"])
    rows = [{"name": "model_settling", "max": 15, "unit": "%", "figure": "model.settle_error_pct"},
            {"name": "gain", "min": 40, "unit": "dB", "figure": "whole.gain_db"}]
    text = results_table.table(rows, results_table.read_values(path), drawn={"whole": "every block extracted"},
                               modelled=modelled)
    assert "| model_settling | ≤ 15 % | 3.2 | failed | failed | model |" in text
    assert "| gain | ≥ 40 dB | 45 | failed | failed | every block extracted |" in text


def test_each_table_goes_between_its_own_markers():
    text = (f"a\n{results_table.BEGIN}\nold\n{results_table.END}\n"
            f"b\n{results_table.HEAVY_BEGIN}\nolder\n{results_table.HEAVY_END}\nc\n")
    text = results_table.replace_between_markers(text, "heavy table", results_table.HEAVY_BEGIN, results_table.HEAVY_END)
    assert "heavy table" in text.split(results_table.HEAVY_BEGIN)[1]
    assert "\nold\n" in text and "older" not in text
    with pytest.raises(TableError, match="markers are missing"):
        results_table.replace_between_markers("only\n" + results_table.BEGIN + "\n" + results_table.END, "t",
                                              results_table.HEAVY_BEGIN, results_table.HEAVY_END)
