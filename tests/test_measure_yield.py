# four-step mirror yield tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = (0.1, 0.4, 0.3)


def write_gain(folder, gain_economy=200.0, gain_fast=150.0):
    """loop_dc files of a gate injection of 1 V with divider ratio one half."""
    for name, gain in (("economy", gain_economy), ("fast", gain_fast)):
        loop = gain / 2
        gate = 1 / (1 + loop)
        header = "frequency real(inn) imag(inn) real(fb) imag(fb) real(outd) imag(outd)"
        rows = [f"{frequency} {gate} 0 {gate - 1} 0 {2 * (gate - 1)} 0" for frequency in (0.1, 0.3)]
        with open(os.path.join(folder, f"loop_dc_{name}.txt"), "w") as handle:
            handle.write("\n".join([header] + rows) + "\n")


def write_ratios(folder, ratios):
    """ratios maps (range, half, level) to the four diode ratios; the rest read 1.0."""
    with open(os.path.join(folder, "yield_ratios.txt"), "w") as handle:
        handle.write("\n")
        for level in LEVELS:
            for name in ("economy", "fast"):
                for half in ("l", "r"):
                    values = ratios.get((name, half, level), (1.0, 1.0, 1.0, 1.0))
                    handle.write(f"{name} {half} {level} " + " ".join(str(value) for value in values) + "\n")


def test_reads_the_last_diode_per_half_and_range(tmp_path):
    print("four-step yield: last diode per half and range")
    write_gain(tmp_path)
    write_ratios(tmp_path, {
        ("economy", "l", 0.4): (0.9, 0.95, 1.1, 0.42),
        ("economy", "r", 0.1): (1.2, 0.8, 0.9, 0.61),
        ("fast", "r", 0.3): (1.0, 1.0, 1.0, 0.77),
    })
    figures = measure.bench_yield_heavy(str(tmp_path))
    assert figures["ratio_last_economy_l"] == pytest.approx(0.42)
    assert figures["ratio_last_economy_r"] == pytest.approx(0.61)
    assert figures["ratio_last_economy"] == pytest.approx(0.42)
    assert figures["ratio_last_fast_l"] == pytest.approx(1.0)
    assert figures["ratio_last_fast"] == pytest.approx(0.77)
    assert figures["ratio_min_economy"] == pytest.approx(0.42)
    assert figures["gain_economy_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert figures["ok"] == 1
    assert not any(name.startswith("ratio_m8") for name in figures)


@pytest.mark.parametrize("starved, other", [("l", "r"), ("r", "l")])
def test_each_half_is_read_apart(tmp_path, starved, other):
    print(f"four-step yield: starved last diode in half {starved}")
    write_gain(tmp_path)
    write_ratios(tmp_path, {("fast", starved, 0.1): (1.0, 1.0, 1.0, 0.3),
                            ("fast", other, 0.1): (1.0, 1.0, 1.0, 0.7)})
    figures = measure.bench_yield_heavy(str(tmp_path))
    assert figures[f"ratio_last_fast_{starved}"] == pytest.approx(0.3)
    assert figures[f"ratio_last_fast_{other}"] == pytest.approx(0.7)
    assert figures["ratio_last_fast"] == pytest.approx(0.3)


@pytest.mark.parametrize("position", [0, 1, 2, 3])
def test_any_starved_diode_fails(tmp_path, position):
    print(f"four-step yield: diode {position + 1} of 4 starved")
    ratios = [1.0, 1.0, 1.0, 1.0]
    ratios[position] = 0.19
    write_gain(tmp_path)
    write_ratios(tmp_path, {("economy", "r", 0.3): tuple(ratios)})
    figures = measure.bench_yield_heavy(str(tmp_path))
    assert figures["ok"] == 0
    assert figures["ratio_min"] == pytest.approx(0.19)


def test_the_fifth_passes_and_low_gain_fails(tmp_path):
    print("four-step yield: the one-fifth edge and the 40 dB edge")
    write_ratios(tmp_path, {("fast", "l", 0.4): (0.2, 1.0, 1.0, 1.0)})
    write_gain(tmp_path, gain_fast=101.0)
    assert measure.bench_yield_heavy(str(tmp_path))["ok"] == 1
    write_gain(tmp_path, gain_fast=99.0)
    figures = measure.bench_yield_heavy(str(tmp_path))
    assert figures["gain_fast_db"] == pytest.approx(20 * math.log10(99), abs=0.01)
    assert figures["ok"] == 0


def test_rows_of_the_other_amplifier_are_refused(tmp_path):
    print("yield: six-word rows to the four-step reader, seven-word rows to the three-step reader")
    write_gain(tmp_path)
    write_ratios(tmp_path, {})
    with pytest.raises(MeasureError, match="3 diode ratios"):
        measure.bench_yield(str(tmp_path))
    path = tmp_path / "yield_ratios.txt"
    path.write_text("\n".join(" ".join(line.split()[:6]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasureError, match="4 diode ratios"):
        measure.bench_yield_heavy(str(tmp_path))
    assert measure.bench_yield(str(tmp_path))["ok"] == 1


@pytest.mark.parametrize("text, message", [
    (None, "no diode ratios"),
    ("economy l 0.1 1.0 1.0 nan 1.0\n", "nan or inf"),
    ("economy l 0.1 1.0 1.0 l.0 1.0\n", "unreadable number"),
    ("middle l 0.1 1.0 1.0 1.0 1.0\n", "unreadable row"),
    ("economy l 0.1 1.0 1.0 1.0 1.0\n", "1 rows for the economy range, not 6"),
])
def test_missing_or_garbled_ratios_fail(tmp_path, text, message):
    print(f"four-step yield: ratio file fails with '{message}'")
    write_gain(tmp_path)
    if text is not None:
        (tmp_path / "yield_ratios.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.bench_yield_heavy(str(tmp_path))


def test_a_missing_gain_file_fails(tmp_path):
    print("four-step yield: no loop_dc file for the fast range")
    write_gain(tmp_path)
    write_ratios(tmp_path, {})
    os.remove(tmp_path / "loop_dc_fast.txt")
    with pytest.raises(MeasureError, match="loop_dc_fast.txt: no such data file"):
        measure.bench_yield_heavy(str(tmp_path))


def test_the_command_prints_the_heavy_figures(tmp_path, capsys, monkeypatch):
    print("four-step yield: measure.py yield_heavy prints ok beside the last-diode ratios")
    write_gain(tmp_path)
    write_ratios(tmp_path, {("economy", "l", 0.1): (1.0, 1.0, 1.0, 0.55)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "yield_heavy"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ok"]) == 1
    assert float(printed["ratio_last_economy_l"]) == pytest.approx(0.55)
    assert np.isfinite(float(printed["gain_fast_db"]))
