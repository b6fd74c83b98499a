# bench measurement tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_crossover(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    f_cross = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(f_cross / pole1) + math.atan(f_cross / pole2))
    return f_cross, margin


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def complex_columns(name, values):
    return {f"real({name})": values.real, f"imag({name})": values.imag}


# Loop gain

@pytest.mark.parametrize("pole2", [2e6, 8e6])
def test_crossover_two_pole(pole2):
    freq = np.logspace(-1, 9, 401)
    f_cross, margin = measure.crossover(freq, two_pole(freq, 300.0, 1e3, pole2))
    f_exact, margin_exact = exact_crossover(300.0, 1e3, pole2)
    assert f_cross == pytest.approx(f_exact, rel=0.01)
    assert margin == pytest.approx(margin_exact, abs=0.5)


def test_crossover_rejects_positive_feedback():
    freq = np.logspace(-1, 9, 401)
    with pytest.raises(MeasureError, match="sign"):
        measure.crossover(freq, -two_pole(freq, 300.0, 1e3, 2e6))


def test_crossover_needs_a_crossing():
    freq = np.logspace(-1, 3, 41)
    with pytest.raises(MeasureError, match="never falls"):
        measure.crossover(freq, two_pole(freq, 300.0, 1e3, 2e6))
    with pytest.raises(MeasureError, match="first frequency"):
        measure.crossover(freq, two_pole(freq, 0.5, 1e3, 2e6))


def test_corner_frequency_single_pole():
    freq = np.logspace(3, 9, 121)
    transfer = 0.5 / (1 + 1j * freq / 5e5)
    assert measure.corner_frequency(freq, transfer) == pytest.approx(5e5, rel=0.02)


def test_dc_gain_from_gate_injection():
    # T = 50 with a divider of one half reads as a gain of 100, 40 dB
    gate = 1.0 / 51
    divider = -50.0 / 51
    output = divider / 0.5
    assert measure.dc_gain_db(gate, divider, output) == pytest.approx(40.0, abs=0.01)
    with pytest.raises(MeasureError, match="sign"):
        measure.dc_gain_db(gate, -divider, -output)


# Steps

def first_order_step(time, start, before, after, tau):
    rising = np.clip(time - start, 0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-rising / tau))


@pytest.mark.parametrize("before, after", [(0.45, 0.75), (0.75, 0.45)])
def test_settling_time_first_order(before, after):
    time = np.linspace(0, 200e-6, 20001)
    value = first_order_step(time, 10e-6, before, after, 5e-6)
    settled = measure.settling_time(time, value, 10e-6, 200e-6)
    assert settled == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_settling_time_unsettled_fails():
    time = np.linspace(0, 20e-6, 2001)
    value = first_order_step(time, 0, 0.45, 0.75, 5e-6)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(time, value, 0, 20e-6)


def test_overshoot_of_a_ringing_step():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.02 * (1 - np.exp(-time / 5e-6) * np.cos(time / 2e-6))
    expected = 100 * (value.max() - 0.02) / 0.02
    assert measure.overshoot_percent(time, value, 0, 100e-6) == pytest.approx(expected, rel=0.01)
    assert expected > 10


def test_gain_error_takes_the_largest_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    source = np.array([0.2, 0.2, 0.3, 0.3])
    output = np.array([0.405, 0.405, 0.588, 0.588])
    assert measure.gain_error_mv(time, output, source, [0.5, 2.5]) == pytest.approx(12.0, rel=1e-6)
    assert measure.gain_error_mv(time, output, source, [2.5, 0.5]) == pytest.approx(12.0, rel=1e-6)


# Bench post scripts

SETTLE_STEPS = {"up": (20e-6, 720e-6), "down": (720e-6, 1420e-6)}
SMALL_STEPS = {"up": (20e-6, 120e-6), "down": (120e-6, 220e-6)}


def write_windows(path, windows):
    with open(path, "w") as handle:
        for name, (start, end) in windows.items():
            handle.write(f"{name} {start:g} {end:g}\n")


def write_settle_case(folder, up_tau, down_tau):
    time = np.linspace(0, 1420e-6, 28401)
    write_windows(os.path.join(folder, "settle_windows.txt"), SETTLE_STEPS)
    columns = {"time": time, "v(in)": np.full_like(time, 0.3)}
    for name in measure.RANGES:
        value = np.full_like(time, 0.45)
        (up_start, up_end), (down_start, down_end) = SETTLE_STEPS.values()
        value = np.where(time >= up_start, first_order_step(time, up_start, 0.45, 0.75, up_tau), value)
        value = np.where(time >= down_start, first_order_step(time, down_start, 0.75, 0.45, down_tau), value)
        columns[f"v(out_{name})"] = value
    write_table(os.path.join(folder, "settle.txt"), columns)


@pytest.mark.parametrize("up_tau, down_tau", [(10e-6, 4e-6), (4e-6, 10e-6)])
def test_settle_bench_takes_the_slower_step(tmp_path, up_tau, down_tau):
    write_settle_case(tmp_path, up_tau, down_tau)
    figures = measure.bench_settle(str(tmp_path))
    assert figures["settle_fast_us"] == pytest.approx(1e6 * 10e-6 * math.log(100), rel=0.01)
    assert figures["settle_economy_us"] == pytest.approx(1e6 * 10e-6 * math.log(100), rel=0.01)


def ringing_step(time, start, before, after, tau, period):
    rising = np.clip(time - start, 0, None)
    ring = np.exp(-rising / tau) * np.cos(2 * np.pi * rising / period)
    return np.where(time < start, before, after + (before - after) * ring)


def write_overshoot_case(folder, up_ring, down_ring):
    time = np.linspace(0, 220e-6, 44001)
    write_windows(os.path.join(folder, "overshoot_windows.txt"), SMALL_STEPS)
    columns = {"time": time, "v(in)": np.full_like(time, 0.25)}
    (up_start, _), (down_start, _) = SMALL_STEPS.values()
    for name in measure.RANGES:
        value = np.full_like(time, 0.5)
        value = np.where(time >= up_start, ringing_step(time, up_start, 0.5, 0.51, up_ring, 2e-6), value)
        value = np.where(time >= down_start, ringing_step(time, down_start, 0.51, 0.5, down_ring, 2e-6), value)
        columns[f"v(out_{name})"] = value
    write_table(os.path.join(folder, "overshoot.txt"), columns)


@pytest.mark.parametrize("up_ring, down_ring", [(0.4e-6, 1e-9), (1e-9, 0.4e-6)])
def test_overshoot_bench_takes_the_larger_peak(tmp_path, up_ring, down_ring):
    write_overshoot_case(tmp_path, up_ring, down_ring)
    figures = measure.bench_overshoot(str(tmp_path))
    # the ring -exp(-t/tau)cos(wt) peaks where tan(wt) = -1/(w tau)
    omega, tau = 2 * math.pi / 2e-6, 0.4e-6
    peak = (math.pi - math.atan(1 / (omega * tau))) / omega
    expected = -100 * math.exp(-peak / tau) * math.cos(omega * peak)
    assert expected == pytest.approx(10.97, abs=0.01)
    assert figures["overshoot_fast_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["overshoot_economy_pct"] == pytest.approx(expected, rel=0.02)


def test_overshoot_bench_ignores_an_undershoot(tmp_path):
    time = np.linspace(0, 220e-6, 44001)
    (up_start, _), (down_start, _) = SMALL_STEPS.values()
    # an output that falls below its start before rising is no overshoot
    dip = np.where((time > up_start) & (time < up_start + 1e-6), -0.002, 0.0)
    value = np.where(time > up_start, 0.51, 0.5) + dip
    value = np.where(time > down_start, 0.5, value)
    columns = {"time": time, "v(in)": np.full_like(time, 0.25), "v(out_economy)": value, "v(out_fast)": value}
    write_table(os.path.join(tmp_path, "overshoot.txt"), columns)
    write_windows(os.path.join(tmp_path, "overshoot_windows.txt"), SMALL_STEPS)
    figures = measure.bench_overshoot(str(tmp_path))
    assert figures["overshoot_fast_pct"] == pytest.approx(0.0, abs=1e-9)


def write_loop_case(folder, name, pole2):
    low = np.array([0.1, 0.2])
    # gate injection: v(inn) - v(fb) = 1 with T = 99 and a divider of one half
    columns = {"frequency": low}
    columns.update(complex_columns("inn", np.full(2, 0.01 + 0j)))
    columns.update(complex_columns("fb", np.full(2, -0.99 + 0j)))
    columns.update(complex_columns("outd", np.full(2, -1.98 + 0j)))
    write_table(os.path.join(folder, f"loop_dc_{name}.txt"), columns)

    freq = np.logspace(-1, 9, 401)
    loop = two_pole(freq, 99.0, 1e3, pole2)
    divider = 0.5 / (1 + 1j * freq / 2e6)
    columns = {"frequency": freq}
    columns.update(complex_columns("outd", np.ones_like(freq, dtype=complex)))
    columns.update(complex_columns("outa", -loop))
    columns.update(complex_columns("fb", divider))
    write_table(os.path.join(folder, f"loop_ac_{name}.txt"), columns)


def test_loop_bench_figures(tmp_path):
    write_loop_case(tmp_path, "economy", 1e6)
    write_loop_case(tmp_path, "fast", 8e6)
    figures = measure.bench_loop(str(tmp_path))
    assert figures["gain_economy_db"] == pytest.approx(20 * math.log10(198), abs=0.01)
    f_exact, margin_exact = exact_crossover(99.0, 1e3, 8e6)
    assert figures["pm_fast_deg"] == pytest.approx(margin_exact, abs=0.5)
    assert figures["pole_ratio_fast"] == pytest.approx(2e6 / f_exact, rel=0.02)
    assert figures["pm_economy_deg"] < figures["pm_fast_deg"]


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        measure.read_table(str(tmp_path / "absent.txt"), ["time"])


@pytest.mark.parametrize("bad, message", [("0.x2", "unreadable"), ("nan", "nan")])
def test_garbled_or_nan_number_fails(tmp_path, bad, message):
    path = tmp_path / "bad.txt"
    path.write_text(f"time v(out)\n0 0.1\n1e-6 {bad}\n2e-6 0.3\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_table(str(path), ["time", "v(out)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(out)\n0 0.1\n1e-6 0.2\n2e-6 0.3\n")
    with pytest.raises(MeasureError, match="no column v\\(in\\)"):
        measure.read_table(str(path), ["time", "v(in)"])


def test_command_fails_on_an_empty_folder(tmp_path):
    script = os.path.join(ROOT, "scripts", "measure.py")
    result = subprocess.run([sys.executable, script, "settle"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such data file" in result.stderr
    assert result.stdout == ""


# Loop probe on a known network

def run_case_deck(deck, folder):
    result = subprocess.run(["ngspice", "-b", os.path.abspath(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name, gm, rout, rleg, pole", [
    ("economy", 0.18e-3, 2e6, 1.5e6, 0.5e6),
    ("fast", 1.3e-3, 80e3, 150e3, 5e6),
])
def test_loop_probe_on_a_known_network(tmp_path, name, gm, rout, rleg, pole):
    run_case_deck(os.path.join(ROOT, "tests", "cases", "loop_probe.sp"), tmp_path)
    figures = measure.bench_loop(str(tmp_path))

    # the gain holds the divider load, which a single break at the output leaves out
    rdiv = 2 * rleg
    true_gain = 20 * math.log10(gm * rout * rdiv / (rout + rdiv))
    assert figures[f"gain_{name}_db"] == pytest.approx(true_gain, abs=0.05)
    assert abs(figures[f"gain_{name}_db"] - 20 * math.log10(gm * rout)) > 2

    # a voltage probe at the gate would hide this pole
    assert 1e3 * figures[f"fd_{name}_khz"] == pytest.approx(pole, rel=0.05)

    cload = 100e-12

    def loop(freq):
        s = 2j * math.pi * freq
        return gm * (rout / (1 + s * rout * cload)) * 0.5 / (1 + s / (2 * math.pi * pole))

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    f_cross = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(loop(f_cross)))
    assert 1e3 * figures[f"fc_{name}_khz"] == pytest.approx(f_cross, rel=0.01)
    assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5)


# Mirror yield

def write_yield_case(folder, economy_m8, fast_m8, gain_economy=120.0):
    with open(os.path.join(folder, "yield_ratios.txt"), "w") as handle:
        handle.write("\n")
        for level in (0.1, 0.4, 0.27):
            for name, m8 in (("economy", economy_m8), ("fast", fast_m8)):
                for half in ("l", "r"):
                    handle.write(f"{name} {half} {level} 1.0 0.95 {m8 if level == 0.4 and half == 'r' else 0.9}\n")
    for name, loop in (("economy", gain_economy / 2), ("fast", 60.0)):
        # a gate injection of 1 V with loop gain T and divider ratio one half
        gate = 1 / (1 + loop)
        columns = {"frequency": np.array([0.1, 0.3])}
        columns.update(complex_columns("inn", np.full(2, gate + 0j)))
        columns.update(complex_columns("fb", np.full(2, gate - 1 + 0j)))
        columns.update(complex_columns("outd", np.full(2, 2 * (gate - 1) + 0j)))
        write_table(os.path.join(folder, f"loop_dc_{name}.txt"), columns)


@pytest.mark.parametrize("economy_m8, fast_m8", [(0.15, 0.6), (0.6, 0.15)])
def test_yield_fails_on_either_starved_range(tmp_path, economy_m8, fast_m8):
    write_yield_case(tmp_path, economy_m8, fast_m8)
    figures = measure.bench_yield(str(tmp_path))
    assert figures["ok"] == 0
    assert figures["ratio_min"] == pytest.approx(0.15)
    assert figures["ratio_m8_economy"] == pytest.approx(economy_m8 if economy_m8 < 0.9 else 0.9)


@pytest.mark.parametrize("starved_half, other_half", [("l", "r"), ("r", "l")])
def test_yield_reads_each_half_apart(tmp_path, starved_half, other_half):
    write_yield_case(tmp_path, 0.5, 0.6)
    path = tmp_path / "yield_ratios.txt"
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            # the starved half of the fast range at 0.3, the other at 0.7
            if words[0] == "fast":
                words[5] = "0.3" if words[1] == starved_half else "0.7"
            line = " ".join(words)
        rows.append(line)
    path.write_text("\n".join(rows) + "\n")
    figures = measure.bench_yield(str(tmp_path))
    assert figures[f"ratio_m8_fast_{starved_half}"] == pytest.approx(0.3)
    assert figures[f"ratio_m8_fast_{other_half}"] == pytest.approx(0.7)
    assert figures["ratio_m8_fast"] == pytest.approx(0.3)


def test_yield_passes_and_reads_the_gain(tmp_path):
    write_yield_case(tmp_path, 0.5, 0.6)
    figures = measure.bench_yield(str(tmp_path))
    assert figures["ok"] == 1
    assert figures["gain_economy_db"] == pytest.approx(20 * math.log10(120), abs=0.01)
    assert figures["ratio_min_fast"] == pytest.approx(0.6)


def test_yield_fails_on_low_gain(tmp_path):
    write_yield_case(tmp_path, 0.5, 0.6, gain_economy=80.0)
    figures = measure.bench_yield(str(tmp_path))
    assert figures["gain_economy_db"] == pytest.approx(20 * math.log10(80), abs=0.01)
    assert figures["ok"] == 0


def test_yield_rejects_a_short_or_garbled_ratio_file(tmp_path):
    write_yield_case(tmp_path, 0.5, 0.6)
    path = tmp_path / "yield_ratios.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="not 6"):
        measure.bench_yield(str(tmp_path))
    path.write_text("\n".join(lines[:-1] + ["fast r 0.27 1.0 0.9x 0.9"]) + "\n")
    with pytest.raises(MeasureError, match="unreadable number"):
        measure.bench_yield(str(tmp_path))
    # six fast rows, but all of the left half: the right half has no figure
    fast_left = [line.replace("fast r ", "fast l ") for line in lines]
    path.write_text("\n".join(fast_left) + "\n")
    with pytest.raises(MeasureError, match="fast range, half [lr], not 3"):
        measure.bench_yield(str(tmp_path))


def test_settle_bench_reads_its_windows_from_the_deck(tmp_path):
    # with only the down step's window, the slower up step is not read
    write_settle_case(tmp_path, 10e-6, 4e-6)
    write_windows(os.path.join(tmp_path, "settle_windows.txt"), {"down": (720e-6, 1420e-6)})
    figures = measure.bench_settle(str(tmp_path))
    assert figures["settle_fast_us"] == pytest.approx(1e6 * 4e-6 * math.log(100), rel=0.01)


@pytest.mark.parametrize("text, message", [
    (None, "no list of step windows"),
    ("", "no step windows"),
    ("up 20e-6\n", "unreadable window"),
    ("up 20e-6 early\n", "unreadable time"),
    ("up 720e-6 20e-6\n", "ends before it starts"),
])
def test_windows_missing_or_garbled_fail(tmp_path, text, message):
    path = os.path.join(tmp_path, "settle_windows.txt")
    if text is not None:
        with open(path, "w") as handle:
            handle.write(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_windows(path)
