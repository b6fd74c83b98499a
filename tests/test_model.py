# balnest model and its block measurements

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))

import balnest_model as bm  # noqa: E402
import block_parameters as bp  # noqa: E402
import model_bench as mb  # noqa: E402
from block_parameters import MeasureError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
STAND_IN = os.path.join(ROOT, "tests", "cases", "model_stand_in.sp")


def amplifier(**changes):
    values = dict(unit_current=2e-6, unit_gm=30e-6, gm=1e-3, output_resistance=1e6,
                  source_current=1.0, sink_current=1.0, zero_current=0.0, input_capacitance=50e-15,
                  noise_white=0.0, noise_flicker=0.0)
    values.update(changes)
    return bm.Amplifier(**values)


def buffer(divider_changes=None, temperature=27.0, **changes):
    divider = dict(ratio=0.5, resistance=1e12, thevenin=1e3, capacitance=1e-15)
    divider.update(divider_changes or {})
    return bm.Buffer(amplifier(**changes), bm.Divider(**divider), temperature)


def two_steps(level_low, level_high, up, down):
    def wave(moment):
        return level_high if up <= moment < down else level_low
    return wave


def settle(buffer_under_test, load, wave, stop, window, step=5e-9):
    times, outputs = bm.step_response(buffer_under_test, load, wave, stop, step)
    return mb.settling_time(np.array(times), np.array(outputs), *window)


# Equations

def test_equation_13_gives_the_papers_gain_over_a_pair():
    print("model: equation (13) with the paper's Table II ratios")
    paper = (2, 3, 1, 3, 5)
    pair_units = sum(paper) + 1
    assert bm.ncm_transconductance(1.0, paper) / pair_units == pytest.approx(125 / 15, rel=1e-6)
    assert bm.ncm_transconductance(1e-6) == pytest.approx(36e-6, rel=1e-9)


def test_switched_tail_current():
    assert bm.slew_current(1e-6) == pytest.approx(16.8e-6, rel=1e-9)


def test_gain_and_poles():
    case = buffer(divider_changes=dict(resistance=1e6, thevenin=75e3, capacitance=50e-15),
                  output_resistance=1e6, input_capacitance=50e-15)
    assert bm.open_loop_gain(case) == pytest.approx(500, rel=1e-9)
    assert bm.loop_gain(case) == pytest.approx(250, rel=1e-9)
    assert bm.crossover_hz(case, 1e-9) == pytest.approx(0.5e-3 / (2 * math.pi * 1e-9), rel=1e-9)
    assert bm.divider_pole_hz(case) == pytest.approx(1 / (2 * math.pi * 75e3 * 100e-15), rel=1e-9)


def test_static_error_parts_and_signs():
    case = buffer(divider_changes=dict(ratio=0.501, resistance=1e6), output_resistance=1e6, zero_current=1e-9)
    parts = bm.static_error(case, 0.8)
    assert parts["divider"] == pytest.approx(0.4 / 0.501 - 0.8, rel=1e-9)
    assert parts["finite_gain"] == pytest.approx(-0.8 / (0.501 * 500), rel=1e-9)
    assert parts["systematic"] == pytest.approx(1e-9 / (1e-3 * 0.501), rel=1e-9)


def test_static_output_meets_the_linear_answer():
    case = buffer(divider_changes=dict(resistance=1e6), output_resistance=1e6)
    loop = bm.loop_gain(case)
    assert bm.static_output(case, 0.3) == pytest.approx(0.6 * loop / (1 + loop), rel=1e-6)


def test_linear_settling_is_tau_ln_100():
    print("model: linear step, tau = C/(beta Gm) = 2 us")
    case = buffer()
    wave = two_steps(0.3, 0.301, 10e-6, 1.0)
    measured = settle(case, 1e-9, wave, 80e-6, (10e-6, 80e-6))
    assert measured == pytest.approx(2e-6 * math.log(100), rel=0.02)


def test_slewing_follows_each_way_current():
    print("model: slewing at 10 uA up and 20 uA down, then swapped")
    wave = two_steps(0.225, 0.375, 10e-6, 60e-6)
    for up_current, down_current in ((10e-6, 20e-6), (20e-6, 10e-6)):
        case = buffer(gm=10e-3, output_resistance=1e12, source_current=up_current, sink_current=down_current)
        up = settle(case, 1e-9, wave, 110e-6, (10e-6, 60e-6))
        down = settle(case, 1e-9, wave, 110e-6, (60e-6, 110e-6))
        assert up == pytest.approx(0.297e-9 / up_current, rel=0.02)
        assert down == pytest.approx(0.297e-9 / down_current, rel=0.02)
    with pytest.raises(ValueError, match="too long"):
        bm.step_response(buffer(gm=1.0), 1e-9, wave, 1e-6, 5e-9)


def test_noise_adds_the_divider():
    case = buffer(divider_changes=dict(thevenin=75e3), noise_white=1e-16, noise_flicker=1e-13)
    divider = 4 * bm.BOLTZMANN * 300.15 * 75e3
    assert bm.input_noise_density(case, 1e3) == pytest.approx(math.sqrt(2e-16 + divider), rel=1e-9)


# Measurements

def test_figures_read_and_garbled(tmp_path):
    text = "Doing analysis\nrth_fast_0.6_kohm = 75.2\ngm = -1.5e-3\n"
    figures = bp.read_figures(text, "case")
    assert figures == {"rth_fast_0.6_kohm": 75.2, "gm": -1.5e-3}
    with pytest.raises(MeasureError, match="not a number"):
        bp.read_figures("gm = 1.2.3\n", "case")
    with pytest.raises(MeasureError, match="no figure rout"):
        bp.need(figures, "rout", "case")


def write_transfer(path, source, sink, rising=False):
    vinn = np.linspace(0.1, 0.5, 201)
    difference = 0.3 - vinn
    current = np.where(difference > 0, source * np.tanh(1e-3 * difference / source),
                       sink * np.tanh(1e-3 * difference / sink))
    if rising:
        current = -current
    with open(path, "w") as handle:
        handle.write("v-sweep i(vout_fast)\n")
        for x, y in zip(vinn, current):
            handle.write(f"{x:.6e} {y:.6e}\n")


def test_current_limits_each_way(tmp_path):
    path = str(tmp_path / "transfer.txt")
    for source, sink in ((40e-6, 20e-6), (20e-6, 40e-6)):
        write_transfer(path, source, sink)
        found = bp.current_limits(path, "i(vout_fast)")
        assert found == pytest.approx((source, sink), rel=0.01)
    write_transfer(path, 40e-6, 20e-6, rising=True)
    with pytest.raises(MeasureError, match="does not fall"):
        bp.current_limits(path, "i(vout_fast)")
    with pytest.raises(MeasureError, match="no such data file"):
        bp.current_limits(str(tmp_path / "missing.txt"), "i(vout_fast)")
    with open(path, "w") as handle:
        handle.write("v-sweep i(vout_fast)\n0.1 4e-5\n0.2 x\n0.3 -2e-5\n")
    with pytest.raises(MeasureError, match="unreadable"):
        bp.current_limits(path, "i(vout_fast)")


def test_noise_parts_recover_white_and_flicker(tmp_path):
    path = str(tmp_path / "noise.txt")
    frequency = np.logspace(0, 6, 61)
    density = np.sqrt(1e-16 + 1e-12 / frequency)
    with open(path, "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for f, d in zip(frequency, density):
            handle.write(f"{f:.6e} {d:.6e}\n")
    white, flicker = bp.noise_parts(path)
    assert white == pytest.approx(1e-16, rel=0.01)
    assert flicker == pytest.approx(1e-12, rel=0.01)


def test_deck_gets_its_includes_after_the_title(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nr1 a 0 1k\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = bp.write_deck(str(template), str(tmp_path / "run"), [str(header)])
    lines = open(deck).read().splitlines()
    assert lines[0] == "* title" and lines[1] == f".include {header}" and lines[2] == "r1 a 0 1k"
    with pytest.raises(MeasureError, match="no such file to include"):
        bp.write_deck(str(template), str(tmp_path / "run"), [str(tmp_path / "none.spice")])
    template.write_text("r1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="title"):
        bp.write_deck(str(template), str(tmp_path / "run"), [])


def test_failed_simulation_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* failing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n")
    deck = bp.write_deck(str(template), str(tmp_path / "run"), [])
    with pytest.raises(MeasureError, match="ngspice exited"):
        bp.run_ngspice(deck, OSDI)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main() == 1
    assert "not set" in capsys.readouterr().err


def test_step_input_edges():
    assert mb.step_input(0.0) == 0.225
    assert mb.step_input(20.05e-6) == pytest.approx(0.3)
    assert mb.step_input(100e-6) == 0.375
    assert mb.step_input(220.05e-6) == pytest.approx(0.3)
    assert mb.step_input(300e-6) == 0.225


# Block decks on stand-in cells of known values

@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    if not os.path.isdir(OSDI):
        pytest.fail(f"{OSDI}: the kit's compiled models are needed to run the block decks")
    folder = tmp_path_factory.mktemp("stand_in")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    results = {}
    for name in ("bias", "core", "divider"):
        print(f"model: running the {name} deck on the stand-in cells")
        deck = bp.write_deck(os.path.join(ROOT, mb.DECKS[name]), str(folder / name), [str(header), STAND_IN])
        text = bp.run_ngspice(deck, OSDI)
        results[name] = (bp.read_figures(text, name), str(folder / name))
    return results


def test_core_deck_reads_the_known_transconductor(stand_in_runs):
    core, folder = stand_in_runs["core"]
    bias, _ = stand_in_runs["bias"]
    for name in bp.RANGES:
        found = bp.amplifier_of(core, bias, folder, name)
        assert found.gm == pytest.approx(1e-3, rel=0.01)
        assert found.output_resistance == pytest.approx(2e6, rel=0.01)
        assert found.zero_current == pytest.approx(0.0, abs=1e-9)
        assert found.input_capacitance == pytest.approx(50e-15, rel=0.01)
        assert found.source_current == pytest.approx(40e-6, rel=0.01)
        assert found.sink_current == pytest.approx(20e-6, rel=0.01)
        assert found.noise_white == pytest.approx(4 * bm.BOLTZMANN * 300.15 * 10e3, rel=0.02)
        assert found.unit_gm > 0
    economy = bp.amplifier_of(core, bias, folder, "economy")
    fast = bp.amplifier_of(core, bias, folder, "fast")
    assert economy.unit_current == pytest.approx(1e-6, rel=0.05)
    assert fast.unit_current == pytest.approx(10e-6, rel=0.05)


def test_divider_deck_reads_the_known_divider(stand_in_runs):
    divider, _ = stand_in_runs["divider"]
    for name, scale in (("economy", 1.0), ("fast", 0.1)):
        found = bp.divider_of(divider, name)
        assert found.ratio == pytest.approx(0.75, rel=1e-3)
        assert found.resistance == pytest.approx(4e6 * scale, rel=0.01)
        assert found.thevenin == pytest.approx(0.75e6 * scale, rel=0.01)
        assert found.capacitance == pytest.approx(50e-15, rel=0.02)
