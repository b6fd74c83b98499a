# balnest model parameters from block simulations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from measure import MeasureError, read_table  # noqa: E402

import balnest_model  # noqa: E402

RANGES = ("economy", "fast")
LEVELS = ("0.2", "0.6", "0.8")
MID = "0.6"
NOISE_FIT_HZ = (1.0, 1e5)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class CoreNames:
    """Instance names of one NCM core's units, each a prefix followed by the unit's number.

    {side} stands for l or r, the left and right halves.
    """
    cell: str
    tail: str
    inputs: tuple
    mirrors: tuple
    last: str
    output: str
    source_diode: str
    source_output: str


THREE_STEP_NAMES = CoreNames(
    cell="ncm_amplifier", tail="xtail_{side}", inputs=("xm1_{side}", "xm2_{side}", "xm3_{side}"),
    mirrors=(("xm4_{side}", "xm5_{side}"), ("xm6_{side}", "xm7_{side}")),
    last="xm8_{side}", output="xm9_{side}", source_diode="xm10_d", source_output="xm10_o")
FOUR_STEP_NAMES = CoreNames(
    cell="ncm4_amplifier", tail="xtail_{side}",
    inputs=("xm1_{side}", "xm2_{side}", "xm3_{side}", "xm4_{side}"),
    mirrors=(("xfirst_diode_{side}", "xfirst_copy_{side}"), ("xsecond_diode_{side}", "xsecond_copy_{side}"),
             ("xthird_diode_{side}", "xthird_copy_{side}")),
    last="xlast_diode_{side}", output="xout_{side}", source_diode="xpdiode", source_output="xpout")


# Running a block deck

def write_deck(template, folder, includes):
    """Copy a block deck into folder, with the header and netlists included after its title."""
    if not os.path.isfile(template):
        raise MeasureError(f"{template}: no such deck")
    with open(template) as handle:
        lines = handle.readlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{template}: the first line must be the deck's title")
    for path in includes:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file to include")

    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(lines[0])
        for path in includes:
            handle.write(f".include {os.path.abspath(path)}\n")
        handle.writelines(lines[1:])
    return deck


def run_ngspice(deck, osdi_folder):
    """Run a deck in batch mode in its own folder; return its log, or fail with the log's tail."""
    folder = os.path.dirname(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(osdi=osdi_folder))
    log = os.path.join(folder, "run.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log).read() if os.path.isfile(log) else ""
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}\n{tail}")
    return text


def read_figures(text, source):
    """Every 'name = number' line of a log; a garbled value under a figure's name fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{source}: figure {name} reads '{word}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: figure {name} is {word}")
        figures[name] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise MeasureError(f"{source}: no figure {name} (did the simulation stop early?)")
    return figures[name]


# Core topology

def subcircuit_lines(path, cell):
    """The instance lines of one subcircuit of a netlist, continuation lines joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    inside = False
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside = True
            elif keyword == ".ends" and inside:
                return lines
            elif inside and keyword == "+" and lines:
                lines[-1] += " " + " ".join(words[1:])
            elif inside:
                lines.append(line.strip())
    raise MeasureError(f"{path}: no subcircuit {cell}" if not inside else f"{path}: subcircuit {cell} has no .ends")


def units_of(lines, prefix):
    """The instances named prefix and a number, as lists of words."""
    pattern = re.compile(re.escape(prefix) + r"\d+$", re.IGNORECASE)
    return [line.split() for line in lines if pattern.match(line.split()[0])]


def core_topology(path, names):
    """The core's unit counts, read from the netlist that is simulated, with both halves alike.

    Each sub-device's input is the gate net of its first unit in the left half.
    """
    lines = subcircuit_lines(path, names.cell)

    def count(prefix, side):
        found = len(units_of(lines, prefix.format(side=side)))
        if found == 0:
            raise MeasureError(f"{path}: {names.cell} has no unit {prefix.format(side=side)}1")
        return found

    def half(side):
        return (count(names.tail, side), tuple(count(prefix, side) for prefix in names.inputs),
                tuple((count(diode, side), count(copy, side)) for diode, copy in names.mirrors),
                count(names.last, side), count(names.output, side))

    left, right = half("l"), half("r")
    if left != right:
        raise MeasureError(f"{path}: the halves of {names.cell} differ (left {left}, right {right})")

    gates = []
    for prefix in names.inputs:
        unit = units_of(lines, prefix.format(side="l"))[0]
        gate = unit[2].lower() if len(unit) > 2 else ""
        if gate not in balnest_model.INPUTS:
            raise MeasureError(f"{path}: {unit[0]} has its gate on '{gate}', not on INP or INN")
        gates.append(gate)

    tail, inputs, mirrors, last, output = left
    ratio = count(names.source_output, "") / count(names.source_diode, "")
    try:
        return balnest_model.NestedMirrors(tail, inputs, tuple(gates), mirrors, last, output, ratio)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


# Curves

def current_limits(path, column):
    """Largest current into OUT and out of it over an input sweep, with the sweep's slope sign checked.

    INN rises along the sweep, so the output current must fall from a positive
    limit to a negative one.
    """
    table = read_table(path, ["v-sweep", column])
    current = table[column]
    if not current[0] > 0 > current[-1]:
        raise MeasureError(f"{path}: the output current does not fall through zero as INN rises "
                           f"({current[0]:.3g} A to {current[-1]:.3g} A)")
    return float(current.max()), float(-current.min())


def transfer_curve(path, column, inp, at_zero):
    """The core's own current against IN - FB, from an input sweep of INN with INP held at inp.

    The current at zero input is taken off, as the model adds it apart. The
    points run from the most negative difference up.
    """
    table = read_table(path, ["v-sweep", column])
    differences = inp - table["v-sweep"]
    if not differences.min() < 0 < differences.max():
        raise MeasureError(f"{path}: the sweep of INN from {table['v-sweep'].min():.3g} V to "
                           f"{table['v-sweep'].max():.3g} V does not pass INP = {inp:.3g} V")
    order = np.argsort(differences)
    if np.any(np.diff(differences[order]) <= 0):
        raise MeasureError(f"{path}: the sweep repeats an input value")
    currents = table[column][order] - at_zero
    return tuple((float(difference), float(current)) for difference, current in zip(differences[order], currents))


def noise_parts(path, column="inoise_spectrum", span=NOISE_FIT_HZ):
    """White and flicker parts of an input-referred spectrum, S = white + flicker/f, by least squares.

    Each point is weighted by its own density, so both ends of the span count.
    """
    table = read_table(path, ["frequency", column])
    frequency = table["frequency"]
    window = (frequency >= span[0]) & (frequency <= span[1])
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"{path}: fewer than four points between {span[0]:g} Hz and {span[1]:g} Hz")
    density = table[column][window] ** 2
    basis = np.vstack([np.ones(np.count_nonzero(window)), 1 / frequency[window]]).T
    weights = 1 / density
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], density * weights, rcond=None)
    white, flicker = (float(value) for value in solution)

    # take a flicker part lost in rounding as none
    if -1e-6 * white * span[0] < flicker < 0:
        flicker = 0.0
    if white < 0 or flicker < 0:
        raise MeasureError(f"{path}: the spectrum does not fit white plus 1/f noise "
                           f"(white {white:.3g}, flicker {flicker:.3g})")
    return white, flicker


# Blocks

def unit_transconductance(core, topology, name, level, source):
    """Mean gm of the input units, from each sub-device's own, weighted by its units."""
    values = [need(core, f"gm_m{index}_{name}_{level}_us", source) for index in range(1, len(topology.inputs) + 1)]
    for index, value in enumerate(values, start=1):
        if not value > 0:
            raise MeasureError(f"{source}: gm of M{index} is {value:.3g} uS at OUT = {level} V, not positive")
    return 1e-6 * sum(units * value for units, value in zip(topology.inputs, values)) / sum(topology.inputs)


def amplifier_of(core, bias, folder, name, topology, level=MID):
    """One range's core parameters at an output level, from the core and bias logs and curves.

    The current limits and the noise come from mid-output at every level.
    """
    source = f"model_core {name}"
    unit_gm = unit_transconductance(core, topology, name, level, source)
    gm = 1e-6 * need(core, f"gm_core_{name}_{level}_us", source)
    r_out = 1e6 * need(core, f"rout_{name}_{level}_mohm", source)
    zero = 1e-6 * need(core, f"isys_{name}_{level}_ua", source) + float(level) / r_out
    input_capacitance = 1e-15 * need(core, f"cinn_{name}_{level}_ff", source)
    unit_current = 1e-6 * need(bias, f"unit_{name}_ua", f"model_bias {name}")
    for label, value in (("unit gm", unit_gm), ("core Gm", gm), ("output resistance", r_out),
                         ("input capacitance", input_capacitance), ("unit current", unit_current)):
        if value <= 0:
            raise MeasureError(f"{source}: {label} is {value:.3g}, not positive")
    # count the limits from the current at zero input, as the model adds that apart
    largest, smallest = current_limits(os.path.join(folder, f"core_transfer_{name}.txt"), f"i(vout_{name})")
    at_zero = 1e-6 * need(core, f"isys_{name}_{MID}_ua", source)
    source_current, sink_current = largest - at_zero, smallest + at_zero
    # the deck sweeps INN with INP at half of mid-output
    transfer = transfer_curve(os.path.join(folder, f"core_transfer_{name}.txt"), f"i(vout_{name})",
                              float(MID) / 2, at_zero)
    white, flicker = noise_parts(os.path.join(folder, f"core_noise_{name}.txt"))
    return balnest_model.Amplifier(
        unit_current=unit_current,
        unit_gm=unit_gm,
        gm=gm,
        output_resistance=r_out,
        source_current=source_current,
        sink_current=sink_current,
        zero_current=zero,
        input_capacitance=input_capacitance,
        noise_white=white,
        noise_flicker=flicker,
        transfer=transfer,
    )


def divider_of(divider, name, level=MID):
    source = f"model_divider {name}"
    ratio = need(divider, f"ratio_{name}_{level}", source)
    if not 0 < ratio < 1:
        raise MeasureError(f"{source}: ratio {ratio:.4g} is outside 0 to 1")
    return balnest_model.Divider(
        ratio=ratio,
        resistance=1e6 * need(divider, f"rdiv_{name}_{level}_mohm", source),
        thevenin=1e3 * need(divider, f"rth_{name}_{level}_kohm", source),
        capacitance=1e-15 * need(divider, f"cdiv_{name}_{level}_ff", source),
    )
