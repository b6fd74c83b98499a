# balnest buffer model

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
INPUTS = ("inp", "inn")


@dataclass(frozen=True)
class NestedMirrors:
    """Unit counts of one half of an NCM core, the half whose output the PMOS mirror turns round.

    The sub-devices M1 to MN of the half's tail carry inputs units each and take the
    input named in gates. Nested mirror k has mirrors[k] = (diode, copy) units, its
    diode fed by Mk and its copy sinking from the drain of Mk+1. The last diode has
    last units and output copies, and the PMOS mirror passes source_ratio times the
    left output into OUT. The other half is the complement.
    """
    tail: int
    inputs: tuple
    gates: tuple
    mirrors: tuple
    last: int
    output: int
    source_ratio: float = 1.0

    def __post_init__(self):
        steps = len(self.inputs)
        if steps < 1 or len(self.gates) != steps or len(self.mirrors) != steps - 1:
            raise ValueError(f"{steps} sub-devices need as many gates and one mirror fewer "
                             f"(gates {self.gates}, mirrors {self.mirrors})")
        if any(gate not in INPUTS for gate in self.gates):
            raise ValueError(f"gates {self.gates} must each be one of {INPUTS}")
        counts = [self.tail, *self.inputs, self.last, self.output, self.source_ratio]
        counts += [units for mirror in self.mirrors for units in mirror]
        if any(not count > 0 for count in counts):
            raise ValueError(f"every unit count must be positive ({self})")
        if len(set(self.gates)) != 2:
            raise ValueError(f"gates {self.gates} leave one input unconnected")


def from_paper_ratios(k1, k2, k3, k4, k5):
    """The three-step core in the K1 to K5 of the NCM paper (Section III, Fig. 5).

    M1 has K1 units, M2 K2 + K3 and M3 K4 + 1. The mirrors are K1:K2, K3:K4 and 1:K5.
    """
    return NestedMirrors(tail=k1 + k2 + k3 + k4 + 1, inputs=(k1, k2 + k3, k4 + 1),
                         gates=("inn", "inp", "inn"), mirrors=((k1, k2), (k3, k4)), last=1, output=k5)


# Cores of circuits/ncm_amplifier.sp and the ratio sets of the four-step variant
THREE_STEP = from_paper_ratios(2, 1, 1, 2, 4)
FOUR_STEP_GATES = ("inp", "inn", "inp", "inn")
FOUR_STEP_A = NestedMirrors(13, (2, 4, 4, 3), FOUR_STEP_GATES, ((2, 2), (2, 2), (2, 2)), 1, 12)
FOUR_STEP_B = NestedMirrors(13, (1, 3, 5, 4), FOUR_STEP_GATES, ((1, 1), (2, 2), (3, 3)), 1, 12)


@dataclass
class Amplifier:
    """The NCM core of one range, from the core and bias simulations."""
    unit_current: float      # A, one tail unit, from the bias
    unit_gm: float           # S, mean of the input units
    gm: float                # S, the core's own, against equation (13) from unit_gm
    output_resistance: float  # ohm, the output stage at mid-output
    source_current: float    # A, largest current into OUT
    sink_current: float      # A, largest current out of OUT
    zero_current: float      # A, output current at zero input, extrapolated to OUT = 0 V
    input_capacitance: float  # F, gates on INN
    noise_white: float       # V^2/Hz, input-referred
    noise_flicker: float     # V^2, input-referred density times frequency
    transfer: tuple = ()     # (IN - FB in V, A) points of the core's own current from its DC sweep, less the current at zero input


@dataclass
class Divider:
    """The feedback divider of one range, from the divider simulation."""
    ratio: float             # FB over OUT
    resistance: float        # ohm, OUT to VSS
    thevenin: float          # ohm, seen from FB
    capacitance: float       # F, own capacitance at FB


@dataclass
class Buffer:
    amplifier: Amplifier
    divider: Divider
    temperature: float       # C


# Small signal

def mirror_chain(topology, currents, starve=False):
    """Currents into the diodes along the nested mirrors, and the last mirror's output.

    j1 = i1, jk = ik − (copy/diode)·j(k−1), and the output is (Kout/L)·jN. With starve,
    a diode that would need a negative current carries none, as in large-signal steering.
    """
    diodes = []
    copy = 0.0
    for index, current in enumerate(currents):
        diode = current - copy
        if starve:
            diode = max(diode, 0.0)
        diodes.append(diode)
        if index < len(topology.mirrors):
            diode_units, copy_units = topology.mirrors[index]
            copy = diode * copy_units / diode_units
    return diodes, topology.output / topology.last * diodes[-1]


def unit_signal(topology, shared_tail=False):
    """Small-signal current of one input unit on INP and on INN, per unit gm, for INP − INN = 1 V.

    Each half has its own tail, which holds the sum of the half's currents, so its
    common source follows the inputs, v_s = Σ n_k·v_k / Σ n_k, and a unit carries
    g·(v_s − v_gate). With shared_tail the common source is an AC ground instead.
    """
    levels = {"inp": 0.5, "inn": -0.5}
    source = 0.0
    if not shared_tail:
        source = sum(units * levels[gate] for units, gate in zip(topology.inputs, topology.gates)) / sum(topology.inputs)
    return {gate: source - level for gate, level in levels.items()}


def ncm_transconductance(unit_gm, topology=THREE_STEP, shared_tail=False):
    """Equation (13) of the NCM paper, generalised to N nested mirrors (Section III, Section IV-B).

    The small-signal currents of M1 to MN are followed through the nested mirrors,
    and both halves add at OUT: Gm = (1 + P)·(Kout/L)·jN/v_id, with P the PMOS mirror's
    ratio. With shared_tail each unit sees half the input, as (13) assumes, and the
    three-step gives (13) with g_mp as the sum of its K1 + ... + K5 + 1 units,
    K5·(2·K4·(K3 + K2)/K3 + 1)·g_mu. The project's cores have one tail per half.
    """
    signal = unit_signal(topology, shared_tail)
    currents = [units * signal[gate] for units, gate in zip(topology.inputs, topology.gates)]
    _, output = mirror_chain(topology, currents)
    return (1 + topology.source_ratio) * output * unit_gm


def steered_output(topology, side):
    """Output of one half, in unit currents, with its tail fully steered into the sub-devices on side.

    The tail's units split over the conducting sub-devices by their units, and the
    mirrors fed by the others starve.
    """
    conducting = sum(units for units, gate in zip(topology.inputs, topology.gates) if gate == side)
    currents = [topology.tail * units / conducting if gate == side else 0.0
                for units, gate in zip(topology.inputs, topology.gates)]
    _, output = mirror_chain(topology, currents, starve=True)
    return output


def steered_currents(unit_current, topology=THREE_STEP):
    """Current into OUT and out of OUT with one input fully steered.

    This is equation (15) of the NCM paper worked again for one tail per half and N
    mirrors, since the conducting units share their half's tail. INP far above INN
    turns on the INN devices of both halves, which in the right half sit where the
    left has its INP devices. The left output reaches OUT through the PMOS mirror,
    and the right output sinks from OUT.
    """
    ratio = topology.source_ratio
    into = ratio * steered_output(topology, "inn") - steered_output(topology, "inp")
    out_of = steered_output(topology, "inn") - ratio * steered_output(topology, "inp")
    return into * unit_current, out_of * unit_current


def slew_current(unit_current, topology=THREE_STEP):
    """The smaller of the two steered output currents, so the slower way of a step."""
    return min(steered_currents(unit_current, topology))


def load_resistance(buffer):
    """The core's output resistance, equation (14) of the NCM paper, in parallel with the divider."""
    r_out = buffer.amplifier.output_resistance
    r_div = buffer.divider.resistance
    return r_out * r_div / (r_out + r_div)


def open_loop_gain(buffer):
    return buffer.amplifier.gm * load_resistance(buffer)


def loop_gain(buffer):
    return buffer.divider.ratio * open_loop_gain(buffer)


def fb_capacitance(buffer):
    return buffer.divider.capacitance + buffer.amplifier.input_capacitance


def crossover_hz(buffer, load):
    """Unity loop gain with the load as the dominant pole, f_c = β·Gm/(2π·C_L)."""
    return buffer.divider.ratio * buffer.amplifier.gm / (2 * math.pi * load)


def divider_pole_hz(buffer):
    return 1 / (2 * math.pi * buffer.divider.thevenin * fb_capacitance(buffer))


# Static error

def static_error(buffer, output, target_gain=2.0):
    """Output error against target_gain·IN at an output level, split into its causes.

    OUT = (IN − v_id)/β, with v_id = OUT/A0 − I0/Gm from the core's output
    current I0 − OUT/r_out and the divider's load OUT/R_div.
    """
    gm = buffer.amplifier.gm
    ratio = buffer.divider.ratio
    target_in = output / target_gain
    return {
        "divider": target_in / ratio - output,
        "finite_gain": -output / (ratio * open_loop_gain(buffer)),
        "systematic": buffer.amplifier.zero_current / (gm * ratio),
    }


# Large signal

def core_current(amplifier, difference, gm):
    """Output current of the core, read from its simulated transfer curve.

    Beyond the curve's ends the current stays at the end values. An amplifier
    without a curve is linear at Gm and limited by each way's largest current.
    """
    if amplifier.transfer:
        differences, currents = zip(*amplifier.transfer)
        return float(np.interp(difference, differences, currents))
    if difference >= 0:
        return amplifier.source_current * math.tanh(gm * difference / amplifier.source_current)
    return amplifier.sink_current * math.tanh(gm * difference / amplifier.sink_current)


def static_output(buffer, level):
    """OUT where the core's current meets its own and the divider's load, by bisection."""
    amplifier = buffer.amplifier
    gm = amplifier.gm
    ratio = buffer.divider.ratio
    conductance = 1 / amplifier.output_resistance + 1 / buffer.divider.resistance

    low, high = -1.0, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        current = core_current(amplifier, level - ratio * middle, gm) + amplifier.zero_current
        if current > middle * conductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_response(buffer, load, input_wave, stop, step):
    """Integrate OUT on the load and FB behind the divider's Thevenin resistance.

    C_L·dOUT/dt = I(IN − FB) + I0 − OUT/r_out − OUT/R_div
    R_th·C_FB·dFB/dt = β·OUT − FB, stepped exactly since its pole is fast
    The first moment starts from the static solution at the first input.
    """
    amplifier = buffer.amplifier
    gm = amplifier.gm
    ratio = buffer.divider.ratio
    conductance = 1 / amplifier.output_resistance + 1 / buffer.divider.resistance
    decay = math.exp(-step / (buffer.divider.thevenin * fb_capacitance(buffer)))
    if step * (ratio * gm + conductance) / load > 0.1:
        raise ValueError(f"a step of {step:g} s is too long for a loop pole of {(ratio * gm + conductance) / load:.3g} 1/s")

    output = static_output(buffer, input_wave(0.0))
    fb = ratio * output

    count = int(round(stop / step))
    times = [0.0]
    outputs = [output]
    for index in range(1, count + 1):
        moment = index * step
        current = core_current(amplifier, input_wave(moment) - fb, gm) + amplifier.zero_current
        output += step * (current - output * conductance) / load
        fb = ratio * output + (fb - ratio * output) * decay
        times.append(moment)
        outputs.append(output)
    return times, outputs


# Noise

def input_noise_density(buffer, frequency):
    """Input-referred density in V/rtHz: the core's white and flicker parts and the divider's 4kT·R_th."""
    amplifier = buffer.amplifier
    kelvin = buffer.temperature + 273.15
    divider = 4 * BOLTZMANN * kelvin * buffer.divider.thevenin
    core = amplifier.noise_white + amplifier.noise_flicker / frequency
    return math.sqrt(core + divider)
