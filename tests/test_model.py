# balnest model and its block measurements

import math
import os
import sys
from dataclasses import replace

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
STAND_IN_FOUR_STEP = os.path.join(ROOT, "tests", "cases", "model_stand_in_four_step.sp")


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
    print("model: equation (13) with the paper's Table II ratios, common source held")
    paper = bm.from_paper_ratios(2, 3, 1, 3, 5)
    pair_units = 2 + 3 + 1 + 3 + 5 + 1
    assert bm.ncm_transconductance(1.0, paper, shared_tail=True) / pair_units == pytest.approx(125 / 15, rel=1e-9)
    assert bm.ncm_transconductance(1e-6, shared_tail=True) == pytest.approx(36e-6, rel=1e-9)


def test_own_tails_follow_the_currents():
    print("model: Gm with one tail per half, three-step 240/7, both four-step sets 2016/13")
    assert bm.ncm_transconductance(1e-6) == pytest.approx(240 / 7 * 1e-6, rel=1e-9)
    assert bm.ncm_transconductance(1.0, bm.FOUR_STEP_B) == pytest.approx(2016 / 13, rel=1e-9)
    assert bm.ncm_transconductance(1.0, bm.FOUR_STEP_A) == pytest.approx(2016 / 13, rel=1e-9)
    assert bm.ncm_transconductance(1.0, bm.FOUR_STEP_B, shared_tail=True) == pytest.approx(156, rel=1e-9)
    assert bm.ncm_transconductance(20e-6, bm.FOUR_STEP_B) == pytest.approx(3.1015e-3, rel=1e-4)


def test_set_b_diode_currents_by_hand():
    print("model: small-signal diode currents of set B, per unit gm and 13 V of input")
    signal = bm.unit_signal(bm.FOUR_STEP_B)
    assert signal["inp"] == pytest.approx(-7 / 13) and signal["inn"] == pytest.approx(6 / 13)
    currents = [units * signal[gate] for units, gate in zip(bm.FOUR_STEP_B.inputs, bm.FOUR_STEP_B.gates)]
    diodes, output = bm.mirror_chain(bm.FOUR_STEP_B, currents)
    assert [13 * value for value in diodes] == pytest.approx([-7, 25, -60, 84])
    assert 13 * output == pytest.approx(1008)


def test_swapped_input_or_lost_half_shows():
    print("model: a swapped input gives a negative Gm, a missing PMOS mirror half the Gm")
    swapped = replace(bm.FOUR_STEP_B, gates=("inn", "inp", "inn", "inp"))
    assert bm.ncm_transconductance(1.0, swapped) == pytest.approx(-2016 / 13, rel=1e-9)
    half = replace(bm.FOUR_STEP_B, source_ratio=1e-9)
    assert bm.ncm_transconductance(1.0, half) == pytest.approx(1008 / 13, rel=1e-6)


def test_switched_tail_current():
    print("model: steered output, three-step 16.8, set B 624/7 and set A 468/7 unit currents")
    assert bm.slew_current(1e-6) == pytest.approx(16.8e-6, rel=1e-9)
    assert bm.slew_current(1.0, bm.FOUR_STEP_B) == pytest.approx(624 / 7, rel=1e-9)
    assert bm.slew_current(1.0, bm.FOUR_STEP_A) == pytest.approx(468 / 7, rel=1e-9)
    assert bm.steered_output(bm.FOUR_STEP_B, "inp") == 0.0
    assert bm.steered_currents(1.0, bm.FOUR_STEP_B) == pytest.approx((624 / 7, 624 / 7))


def test_slew_takes_the_smaller_way():
    print("model: a PMOS mirror of 2 and of 0.5 doubles one way, and the slew takes the other")
    for ratio, into, out_of in ((2.0, 2 * 624 / 7, 624 / 7), (0.5, 312 / 7, 624 / 7)):
        topology = replace(bm.FOUR_STEP_B, source_ratio=ratio)
        assert bm.steered_currents(1.0, topology) == pytest.approx((into, out_of))
        assert bm.slew_current(1.0, topology) == pytest.approx(min(into, out_of))


def test_topology_refuses_a_garbled_core():
    cases = (dict(gates=("inp", "inn", "inp")), dict(mirrors=((1, 1), (2, 2))), dict(inputs=(1, 3, 0, 4)),
             dict(gates=("inp", "inn", "inp", "in")), dict(gates=("inn",) * 4), dict(last=0))
    for change in cases:
        with pytest.raises(ValueError):
            replace(bm.FOUR_STEP_B, **change)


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


def write_core(path, counts=(1, 3, 5, 4), right=None, gate="INP"):
    """A four-step core netlist of set B's shape, each unit on its own line."""
    right = right or counts
    lines = [".subckt ncm4_amplifier VDD VSS INP INN OUT VBT"]
    for side, sizes in (("l", counts), ("r", right)):
        lines += [f"xtail_{side}{unit} tail_{side} VBT VDD VDD sg13_lv_pmos w=3.6u l=2u" for unit in range(1, 14)]
        for index, units in enumerate(sizes, start=1):
            net = gate if index == 1 else ("INP" if index % 2 else "INN")
            lines += [f"xm{index}_{side}{unit} d{index} {net} tail_{side} VDD sg13_lv_pmos w=4u l=0.6u $ unit"
                      for unit in range(1, units + 1)]
        for step, (diode, copy) in zip(("first", "second", "third"), ((1, 1), (2, 2), (3, 3))):
            lines += [f"x{step}_diode_{side}{unit} a a VSS VSS sg13_lv_nmos w=4u l=4u" for unit in range(1, diode + 1)]
            lines += [f"x{step}_copy_{side}{unit} b a VSS VSS sg13_lv_nmos" for unit in range(1, copy + 1)]
        lines.append(f"xlast_diode_{side}1 c c VSS VSS sg13_lv_nmos")
        lines += [f"xout_{side}{unit} OUT c VSS VSS sg13_lv_nmos\n+ w=6u l=2u" for unit in range(1, 13)]
    lines += [f"xpdiode{unit} p p VDD VDD sg13_lv_pmos" for unit in range(1, 13)]
    lines += [f"xpout{unit} OUT p VDD VDD sg13_lv_pmos" for unit in range(1, 13)]
    lines += [".ends ncm4_amplifier", ".subckt other A", "xm1_l5 a INN b c sg13_lv_pmos", ".ends other"]
    with open(path, "w") as handle:
        handle.write("* core\n" + "\n".join(lines) + "\n")


def test_topology_from_the_netlists(tmp_path):
    print("model: unit counts of the three-step netlist and a set-B netlist")
    assert bp.core_topology(os.path.join(ROOT, "circuits", "ncm_amplifier.sp"), bp.THREE_STEP_NAMES) == bm.THREE_STEP
    path = str(tmp_path / "core.sp")
    write_core(path)
    assert bp.core_topology(path, bp.FOUR_STEP_NAMES) == bm.FOUR_STEP_B
    write_core(path, counts=(2, 4, 4, 3))
    assert bp.core_topology(path, bp.FOUR_STEP_NAMES).inputs == (2, 4, 4, 3)


def test_four_step_netlist_reads_with_alike_halves():
    found = bp.core_topology(os.path.join(ROOT, "circuits", "ncm4_amplifier.sp"), bp.FOUR_STEP_NAMES)
    print(f"model: circuits/ncm4_amplifier.sp holds {found}")
    assert len(found.inputs) == 4 and found.gates == bm.FOUR_STEP_GATES


def test_topology_refuses_a_broken_netlist(tmp_path):
    path = str(tmp_path / "core.sp")
    write_core(path, right=(1, 3, 5, 3))
    with pytest.raises(MeasureError, match="halves .* differ"):
        bp.core_topology(path, bp.FOUR_STEP_NAMES)
    write_core(path, gate="FB")
    with pytest.raises(MeasureError, match="not on INP or INN"):
        bp.core_topology(path, bp.FOUR_STEP_NAMES)
    write_core(path, gate="INN")
    assert bp.core_topology(path, bp.FOUR_STEP_NAMES).gates == ("inn", "inn", "inp", "inn")
    with open(os.path.join(ROOT, "circuits", "ncm_amplifier.sp")) as handle:
        kept = [line for line in handle if not line.startswith("xm9_l")]
    with open(path, "w") as handle:
        handle.writelines(kept)
    with pytest.raises(MeasureError, match="no unit xm9_l1"):
        bp.core_topology(path, bp.THREE_STEP_NAMES)
    with pytest.raises(MeasureError, match="no subcircuit ncm4_amplifier"):
        bp.core_topology(os.path.join(ROOT, "circuits", "ncm_amplifier.sp"), bp.FOUR_STEP_NAMES)
    with pytest.raises(MeasureError, match="no such netlist"):
        bp.core_topology(str(tmp_path / "none.sp"), bp.FOUR_STEP_NAMES)
    with open(path, "w") as handle:
        handle.write(".subckt ncm4_amplifier VDD VSS INP INN OUT VBT\nxtail_l1 a b c d sg13_lv_pmos\n")
    with pytest.raises(MeasureError, match="no .ends"):
        bp.core_topology(path, bp.FOUR_STEP_NAMES)


def test_unit_gm_weights_each_sub_device():
    print("model: unit gm of set B from sub-device gm of 10, 20, 30 and 40 uS")
    core = {f"gm_m{index}_fast_0.6_us": 10.0 * index for index in range(1, 5)}
    expected = (1 * 10 + 3 * 20 + 5 * 30 + 4 * 40) / 13 * 1e-6
    assert bp.unit_transconductance(core, bm.FOUR_STEP_B, "fast", "0.6", "case") == pytest.approx(expected, rel=1e-9)
    core["gm_m2_fast_0.6_us"] = -1.0
    with pytest.raises(MeasureError, match="gm of M2 is -1"):
        bp.unit_transconductance(core, bm.FOUR_STEP_B, "fast", "0.6", "case")
    del core["gm_m4_fast_0.6_us"]
    with pytest.raises(MeasureError, match="no figure gm_m4_fast_0.6_us"):
        bp.unit_transconductance(core, bm.FOUR_STEP_B, "fast", "0.6", "case")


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
    assert mb.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_variant_argument(capsys):
    print("model: --variant picks the decks, an unknown one fails")
    assert mb.variant_of([]) is mb.VARIANTS["balnest"]
    heavy = mb.variant_of(["--variant", "heavy"])
    assert heavy.top == "balnest_heavy" and heavy.settle_load == 10e-9
    assert heavy.names.cell == "ncm4_amplifier"
    for deck in heavy.decks.values():
        assert os.path.isfile(os.path.join(ROOT, deck))
    assert mb.main(["--variant", "giant"]) == 1
    assert "unknown variant 'giant'" in capsys.readouterr().err


def test_settle_error_takes_each_worst():
    print("model: settling error from the worse step of each, in both orders")
    for model, transistor in (({"up": 10e-6, "down": 12e-6}, {"up": 11e-6, "down": 10e-6}),
                              ({"up": 12e-6, "down": 10e-6}, {"up": 10e-6, "down": 11e-6})):
        figures = mb.figures_of({}, {}, model, transistor, bm.THREE_STEP)
        assert figures["settle_error_pct"] == pytest.approx(100 / 11, rel=1e-9)
        assert figures["settle_model_us"] == pytest.approx(12, rel=1e-9)
    figures = mb.figures_of({}, {}, {"up": 9e-6, "down": 8e-6}, {"up": 10e-6, "down": 10e-6}, bm.FOUR_STEP_B)
    assert figures["settle_error_pct"] == pytest.approx(10, rel=1e-9)
    assert figures["gm_equation_per_unit"] == pytest.approx(2016 / 13, rel=1e-9)
    assert figures["slew_switched_per_unit"] == pytest.approx(624 / 7, rel=1e-9)


def test_step_input_edges():
    assert mb.step_input(0.0) == 0.225
    assert mb.step_input(20.05e-6) == pytest.approx(0.3)
    assert mb.step_input(100e-6) == 0.375
    assert mb.step_input(220.05e-6) == pytest.approx(0.3)
    assert mb.step_input(300e-6) == 0.225
    heavy = mb.VARIANTS["heavy"].steps
    assert mb.step_input(300e-6, heavy) == 0.375
    assert mb.step_input(320.05e-6, heavy) == pytest.approx(0.3)
    assert mb.step_input(600e-6, heavy) == 0.225


# Block decks on stand-in cells of known values

def run_stand_in(folder, decks, cells):
    if not os.path.isdir(OSDI):
        pytest.fail(f"{OSDI}: the kit's compiled models are needed to run the block decks")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerRES.lib res_typ\n"
                      ".temp 27\n.param vdd=1.2\n")
    results = {}
    for name in ("bias", "core", "divider"):
        print(f"model: running {decks[name]} on the stand-in cells")
        deck = bp.write_deck(os.path.join(ROOT, decks[name]), str(folder / name), [str(header), *cells])
        text = bp.run_ngspice(deck, OSDI)
        results[name] = (bp.read_figures(text, name), str(folder / name))
    return results


@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    return run_stand_in(tmp_path_factory.mktemp("stand_in"), mb.VARIANTS["balnest"].decks, [STAND_IN])


@pytest.fixture(scope="module")
def four_step_runs(tmp_path_factory):
    return run_stand_in(tmp_path_factory.mktemp("stand_in_four_step"), mb.VARIANTS["heavy"].decks,
                        [STAND_IN, STAND_IN_FOUR_STEP])


def test_core_deck_reads_the_known_transconductor(stand_in_runs):
    core, folder = stand_in_runs["core"]
    bias, _ = stand_in_runs["bias"]
    for name in bp.RANGES:
        found = bp.amplifier_of(core, bias, folder, name, bm.THREE_STEP)
        assert found.gm == pytest.approx(1e-3, rel=0.01)
        assert found.output_resistance == pytest.approx(2e6, rel=0.01)
        assert found.zero_current == pytest.approx(0.0, abs=1e-9)
        assert found.input_capacitance == pytest.approx(50e-15, rel=0.01)
        assert found.source_current == pytest.approx(40e-6, rel=0.01)
        assert found.sink_current == pytest.approx(20e-6, rel=0.01)
        assert found.noise_white == pytest.approx(4 * bm.BOLTZMANN * 300.15 * 10e3, rel=0.02)
        assert found.unit_gm > 0
    economy = bp.amplifier_of(core, bias, folder, "economy", bm.THREE_STEP)
    fast = bp.amplifier_of(core, bias, folder, "fast", bm.THREE_STEP)
    assert economy.unit_current == pytest.approx(1e-6, rel=0.05)
    assert fast.unit_current == pytest.approx(10e-6, rel=0.05)


def test_four_step_decks_read_the_known_transconductor(four_step_runs):
    core, folder = four_step_runs["core"]
    bias, _ = four_step_runs["bias"]
    for name in bp.RANGES:
        found = bp.amplifier_of(core, bias, folder, name, bm.FOUR_STEP_B)
        assert found.gm == pytest.approx(3e-3, rel=0.01)
        assert found.output_resistance == pytest.approx(1e6, rel=0.01)
        assert found.input_capacitance == pytest.approx(100e-15, rel=0.01)
        assert found.source_current == pytest.approx(90e-6, rel=0.01)
        assert found.sink_current == pytest.approx(60e-6, rel=0.01)
        assert found.noise_white == pytest.approx(4 * bm.BOLTZMANN * 300.15 * 10e3, rel=0.02)
    assert bp.amplifier_of(core, bias, folder, "economy", bm.FOUR_STEP_B).unit_current == pytest.approx(1e-6, rel=0.05)
    assert bp.amplifier_of(core, bias, folder, "fast", bm.FOUR_STEP_B).unit_current == pytest.approx(10e-6, rel=0.05)


def test_divider_deck_reads_the_known_divider(stand_in_runs):
    divider, _ = stand_in_runs["divider"]
    for name, scale in (("economy", 1.0), ("fast", 0.1)):
        found = bp.divider_of(divider, name)
        assert found.ratio == pytest.approx(0.75, rel=1e-3)
        assert found.resistance == pytest.approx(4e6 * scale, rel=0.01)
        assert found.thevenin == pytest.approx(0.75e6 * scale, rel=0.01)
        assert found.capacitance == pytest.approx(50e-15, rel=0.02)


# Core current from its transfer curve

def test_the_curve_sets_the_core_current_between_and_beyond_its_points():
    print("model: core current read from a two-point curve")
    core = amplifier(transfer=((-0.1, -2e-6), (0.1, 4e-6)))
    assert bm.core_current(core, 0.05, core.gm) == pytest.approx(2.5e-6, rel=1e-9)
    assert bm.core_current(core, -0.05, core.gm) == pytest.approx(-0.5e-6, rel=1e-9)
    assert bm.core_current(core, 0.3, core.gm) == pytest.approx(4e-6, rel=1e-9)
    assert bm.core_current(core, -0.3, core.gm) == pytest.approx(-2e-6, rel=1e-9)


def write_sweep(folder, inn, current):
    path = os.path.join(folder, "core_transfer_fast.txt")
    with open(path, "w") as handle:
        handle.write("v-sweep i(vout_fast)\n")
        handle.writelines(f"{x:.6g} {y:.6g}\n" for x, y in zip(inn, current))
    return path


def test_the_curve_runs_from_negative_differences_with_the_zero_current_off(tmp_path):
    print("model: transfer curve from a sweep of INN")
    path = write_sweep(tmp_path, [0.2, 0.3, 0.4], [11e-6, 1e-6, -9e-6])
    curve = bp.transfer_curve(path, "i(vout_fast)", 0.3, 1e-6)
    assert [point[0] for point in curve] == pytest.approx([-0.1, 0.0, 0.1], abs=1e-9)
    assert [point[1] for point in curve] == pytest.approx([-10e-6, 0.0, 10e-6], abs=1e-12)


def test_a_curve_that_misses_the_input_or_repeats_a_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not pass INP"):
        bp.transfer_curve(write_sweep(tmp_path, [0.35, 0.4, 0.45], [1e-6, 0, -1e-6]), "i(vout_fast)", 0.3, 0.0)
    with pytest.raises(MeasureError, match="repeats an input value"):
        bp.transfer_curve(write_sweep(tmp_path, [0.2, 0.2, 0.4], [1e-6, 1e-6, -1e-6]), "i(vout_fast)", 0.3, 0.0)
    with pytest.raises(MeasureError, match="no such data file"):
        bp.transfer_curve(os.path.join(tmp_path, "none.txt"), "i(vout_fast)", 0.3, 0.0)


def test_the_stand_in_curve_limits_each_way(stand_in_runs):
    print("model: the stand-in core's 40 uA up and 20 uA down read from its curve")
    core, folder = stand_in_runs["core"]
    bias, _ = stand_in_runs["bias"]
    found = bp.amplifier_of(core, bias, folder, "fast", bm.THREE_STEP)
    assert bm.core_current(found, 0.2, found.gm) == pytest.approx(40e-6, rel=0.02)
    assert bm.core_current(found, -0.2, found.gm) == pytest.approx(-20e-6, rel=0.02)
    slope = (bm.core_current(found, 0.002, found.gm) - bm.core_current(found, -0.002, found.gm)) / 0.004
    assert slope == pytest.approx(1e-3, rel=0.05)
