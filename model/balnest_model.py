# balnest buffer model

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23

# Mirror ratios of circuits/ncm_amplifier.sp, in the notation of the NCM paper
# ("Nested-Current-Mirror Rail-to-Rail-Output Single-Stage Amplifier With
# Enhancements of DC Gain, GBW and Slew Rate", Section III, Fig. 6)
RATIOS = (2, 1, 1, 2, 4)


@dataclass
class Amplifier:
    """The NCM core of one range, from the core and bias simulations."""
    unit_current: float      # A, one tail unit, from the bias
    unit_gm: float           # S, mean of the input units
    gm: float                # S, the core's own, against equation (13) from unit_gm
    output_resistance: float  # ohm, M9 against M10 at mid-output
    source_current: float    # A, largest current into OUT
    sink_current: float      # A, largest current out of OUT
    zero_current: float      # A, output current at zero input, extrapolated to OUT = 0 V
    input_capacitance: float  # F, gates on INN
    noise_white: float       # V^2/Hz, input-referred
    noise_flicker: float     # V^2, input-referred density times frequency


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

def ncm_transconductance(unit_gm, ratios=RATIOS):
    """Equation (13), with g_mp written as the sum of K plus one units of an equal-power pair.

    Each input unit turns g_mu·v into mirror currents, so Gm = K5·(2·K4·(K3 + K2)/K3 + 1)·g_mu.
    """
    k1, k2, k3, k4, k5 = ratios
    return k5 * (2 * k4 * (k3 + k2) / k3 + 1) * unit_gm


def slew_current(unit_current, ratios=RATIOS):
    """Largest output current once one half's tail is fully switched.

    The tail's K1 + K2 + K3 + K4 + 1 units flow through M1 and M3 alone, M3 takes
    K4 + 1 of their K1 + K4 + 1 units, and M9 copies it K5 times.
    """
    k1, k2, k3, k4, k5 = ratios
    tail_units = k1 + k2 + k3 + k4 + 1
    return k5 * (k4 + 1) / (k1 + k4 + 1) * tail_units * unit_current


def load_resistance(buffer):
    """The output resistance of equation (14) in parallel with the divider."""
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
    """Output current of the core, linear at Gm and limited by each way's largest current."""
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
