# balnest model against the transistors

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import balnest_model  # noqa: E402
import block_parameters  # noqa: E402
from block_parameters import MeasureError  # noqa: E402
from measure import read_table, settling_time  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# The input steps of the settle decks, 0.3 V at OUT
STEP_LOW, STEP_HIGH, EDGE = 0.225, 0.375, 0.1e-6
MODEL_STEP = 5e-9


@dataclass(frozen=True)
class Variant:
    """One buffer: its decks, its core's names, and the step and loads its figures use."""
    top: str
    names: block_parameters.CoreNames
    decks: dict
    steps: dict
    settle_load: float
    crossover_load: float
    crossover_label: str


VARIANTS = {
    "balnest": Variant(
        top="balnest", names=block_parameters.THREE_STEP_NAMES,
        decks={"bias": "benches/model_bias.sp", "core": "benches/model_core.sp",
               "divider": "benches/model_divider.sp", "settle": "benches/model_settle.sp"},
        steps={"up": (20e-6, 220e-6), "down": (220e-6, 420e-6)},
        settle_load=1e-9, crossover_load=100e-12, crossover_label="100p"),
    "heavy": Variant(
        top="balnest_heavy", names=block_parameters.FOUR_STEP_NAMES,
        decks={"bias": "benches/heavy/model_bias.sp", "core": "benches/heavy/model_core.sp",
               "divider": "benches/model_divider.sp", "settle": "benches/heavy/model_settle.sp"},
        steps={"up": (20e-6, 320e-6), "down": (320e-6, 620e-6)},
        settle_load=10e-9, crossover_load=1e-9, crossover_label="1n"),
}
STEPS = VARIANTS["balnest"].steps


def step_input(moment, steps=STEPS):
    """IN of a settle deck: up and down at the starts of its two windows, with 0.1 us edges."""
    (up, _), (down, _) = steps["up"], steps["down"]
    if moment <= up:
        return STEP_LOW
    if moment <= up + EDGE:
        return STEP_LOW + (STEP_HIGH - STEP_LOW) * (moment - up) / EDGE
    if moment <= down:
        return STEP_HIGH
    if moment <= down + EDGE:
        return STEP_HIGH - (STEP_HIGH - STEP_LOW) * (moment - down) / EDGE
    return STEP_LOW


def settle_times(times, values, steps=STEPS):
    """1% settling of each step, in s, as scripts/measure.py takes it for the settle bench."""
    return {name: settling_time(times, values, start, end) for name, (start, end) in steps.items()}


def variant_of(argv):
    """The variant named on the command line, balnest when none is."""
    parser = argparse.ArgumentParser(description="Simulate the blocks, build the model and compare its settling.")
    parser.add_argument("--variant", default="balnest", help=f"one of {', '.join(VARIANTS)}")
    arguments = parser.parse_args(argv)
    if arguments.variant not in VARIANTS:
        raise MeasureError(f"unknown variant '{arguments.variant}' (known: {', '.join(VARIANTS)})")
    return VARIANTS[arguments.variant]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this through signoff")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(osdi):
        raise MeasureError(f"{osdi}: no such folder of compiled device models")
    return {name: os.environ[name] for name in names} | {"osdi": osdi}


def simulate(settings, variant):
    """Run the four block decks; return their figures and folders."""
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    top = os.path.join(ROOT, "circuits", f"{variant.top}.sp")
    results = {}
    for name, template in variant.decks.items():
        folder = os.path.join(settings["SIGNOFF_DIR"], f"model_{name}")
        includes = [header, netlist] + ([top] if name == "settle" else [])
        print(f"model: simulating {template}", file=sys.stderr)
        deck = block_parameters.write_deck(os.path.join(ROOT, template), folder, includes)
        text = block_parameters.run_ngspice(deck, settings["osdi"])
        results[name] = (block_parameters.read_figures(text, template), folder)
    return results


def buffers_of(results, temperature, topology, level=block_parameters.MID):
    core, core_folder = results["core"]
    bias, _ = results["bias"]
    divider, _ = results["divider"]
    buffers = {}
    for name in block_parameters.RANGES:
        amplifier = block_parameters.amplifier_of(core, bias, core_folder, name, topology, level)
        buffers[name] = balnest_model.Buffer(amplifier, block_parameters.divider_of(divider, name, level), temperature)
    return buffers


def figures_of(buffers, ends, model, transistor, topology, variant=VARIANTS["balnest"]):
    worst_model, worst_transistor = max(model.values()), max(transistor.values())
    figures = {
        "settle_error_pct": 100 * abs(worst_model - worst_transistor) / worst_transistor,
        "settle_model_us": 1e6 * worst_model,
        "settle_transistor_us": 1e6 * worst_transistor,
    }
    for name in variant.steps:
        figures[f"settle_{name}_model_us"] = 1e6 * model[name]
        figures[f"settle_{name}_transistor_us"] = 1e6 * transistor[name]
    figures["gm_equation_per_unit"] = balnest_model.ncm_transconductance(1.0, topology)
    figures["slew_switched_per_unit"] = balnest_model.slew_current(1.0, topology)

    for name, buffer in buffers.items():
        amplifier = buffer.amplifier
        figures[f"unit_current_{name}_ua"] = 1e6 * amplifier.unit_current
        figures[f"gm_{name}_us"] = 1e6 * amplifier.gm
        figures[f"gm_equation_{name}_us"] = 1e6 * balnest_model.ncm_transconductance(amplifier.unit_gm, topology)
        figures[f"gain_{name}_db"] = 20 * math.log10(balnest_model.open_loop_gain(buffer))
        figures[f"slew_{name}_ua"] = 1e6 * min(amplifier.source_current, amplifier.sink_current)
        figures[f"slew_switched_{name}_ua"] = 1e6 * balnest_model.slew_current(amplifier.unit_current, topology)
        figures[f"fc_{variant.crossover_label}_{name}_khz"] = 1e-3 * balnest_model.crossover_hz(buffer, variant.crossover_load)
        figures[f"fd_{name}_khz"] = 1e-3 * balnest_model.divider_pole_hz(buffer)
        figures[f"noise_10k_{name}_nv"] = 1e9 * balnest_model.input_noise_density(buffer, 1e4)
        errors = [abs(sum(balnest_model.static_error(end[name], float(level)).values())) for level, end in ends.items()]
        figures[f"error_{name}_mv"] = 1e3 * max(errors)
    return figures


def main(argv=None):
    try:
        variant = variant_of(argv)
        settings = environment()
        temperature = float(settings["SIGNOFF_TEMP"])
        topology = block_parameters.core_topology(settings["SIGNOFF_NETLIST"], variant.names)
        print(f"model: {variant.names.cell} has {topology}", file=sys.stderr)
        results = simulate(settings, variant)
        buffers = buffers_of(results, temperature, topology)
        ends = {level: buffers_of(results, temperature, topology, level) for level in ("0.2", "0.8")}

        # transistors
        _, settle_folder = results["settle"]
        table = read_table(os.path.join(settle_folder, "settle_fast.txt"), ["time", "v(in)", "v(out_fast)"])
        transistor = settle_times(table["time"], table["v(out_fast)"], variant.steps)

        # model
        times, outputs = balnest_model.step_response(
            buffers["fast"], variant.settle_load, lambda moment: step_input(moment, variant.steps),
            variant.steps["down"][1], MODEL_STEP)
        model = settle_times(np.array(times), np.array(outputs), variant.steps)
        figures = figures_of(buffers, ends, model, transistor, topology, variant)
    except (MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # keep the parameters for the records outside CI
    with open(os.path.join(settings["SIGNOFF_DIR"], "model_parameters.json"), "w") as handle:
        json.dump({name: {"amplifier": vars(buffer.amplifier), "divider": vars(buffer.divider),
                          "temperature": buffer.temperature} for name, buffer in buffers.items()},
                  handle, indent=2)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
