# balnest bench measurements

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Data files

def read_table(path, columns):
    """Read a wrdata table with a header of vector names; return the named columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names in the header but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data holds nan or inf")

    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (header: {' '.join(header)})")
        table[name] = rows[:, header.index(name)]
    return table


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


# Loop gain

def crossover(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain T(f) that starts above 1."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the first frequency, no crossover above it")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1 in the sweep")

    # interpolate on log-log between the last point above and the first below
    index = below[0]
    f1, f2 = freq[index - 1], freq[index]
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = m1 / (m1 - m2)
    f_cross = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))

    phase = np.unwrap(np.angle(loop))
    # a loop gain that starts near -180 degrees is positive feedback, not a margin
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"loop phase starts at {math.degrees(phase[0]):.1f} degrees, feedback sign is wrong")
    phase_cross = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = 180.0 + math.degrees(phase_cross)
    return f_cross, margin


def corner_frequency(freq, transfer):
    """Frequency where |H| first falls 3 dB below its value at the first point."""
    magnitude = np.abs(transfer)
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("transfer never falls 3 dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("transfer already 3 dB down at the first point")
    f1, f2 = freq[index - 1], freq[index]
    m1, m2 = magnitude[index - 1], magnitude[index]
    share = (m1 - level) / (m1 - m2)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def dc_gain_db(gate_side, divider_side, output):
    """Open-loop gain from a series injection at the feedback gate, at low frequency.

    The gate draws no current, so T = -v(divider side)/v(gate side) is exact,
    and the amplifier gain is T over the divider ratio v(divider side)/v(out).
    """
    loop = -divider_side / gate_side
    if loop.real <= 0:
        raise MeasureError(f"low-frequency loop gain {loop:.3g} is not positive, feedback sign is wrong")
    ratio = abs(divider_side / output)
    if not 0 < ratio < 1:
        raise MeasureError(f"divider ratio {ratio:.3g} is outside 0 to 1")
    return 20 * math.log10(abs(loop) / ratio)


# Steps

def settling_time(time, value, start, end, band=0.01):
    """Time from start until the signal stays within band times the step of its final value.

    The final value is the one at end, the step is from the value at start.
    """
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} s and {end:g} s")
    t = time[window]
    v = value[window]
    step = v[-1] - v[0]
    if abs(step) < 1e-6:
        raise MeasureError(f"no step between {start:g} s and {end:g} s")

    # refuse a window whose end still drifts, since its last value is taken as final
    tail = t >= end - 0.1 * (end - start)
    if abs(v[-1] - v[tail][0]) > 0.25 * band * abs(step):
        raise MeasureError(f"the signal is still outside the {band:.0%} band at {end:g} s (drifting)")

    outside = np.nonzero(np.abs(v - v[-1]) > band * abs(step))[0]
    if len(outside) == 0:
        return 0.0
    return t[outside[-1] + 1] - start


def overshoot_percent(time, value, start, end):
    """Peak excursion beyond the final value, as a share of the step."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} s and {end:g} s")
    v = value[window]
    step = v[-1] - v[0]
    if abs(step) < 1e-6:
        raise MeasureError(f"no step between {start:g} s and {end:g} s")
    beyond = (v - v[-1]) * math.copysign(1.0, step)
    return 100.0 * max(0.0, beyond.max()) / abs(step)


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the simulated {time[0]:g} s to {time[-1]:g} s")
    return float(np.interp(moment, time, value))


def gain_error_mv(time, output, source, moments, gain=2.0):
    """Largest |output - gain*source| at the given moments, in mV."""
    if not moments:
        raise MeasureError("no moments to check")
    errors = [value_at(time, output, m) - gain * value_at(time, source, m) for m in moments]
    return 1e3 * max(abs(e) for e in errors)


# Benches

RANGES = ("economy", "fast")


def bench_loop(folder):
    figures = {}
    for name in RANGES:
        low = read_table(os.path.join(folder, f"loop_dc_{name}.txt"),
                         ["frequency", "real(inn)", "imag(inn)", "real(fb)", "imag(fb)", "real(outd)", "imag(outd)"])
        sweep = read_table(os.path.join(folder, f"loop_ac_{name}.txt"),
                           ["frequency", "real(outa)", "imag(outa)", "real(outd)", "imag(outd)", "real(fb)", "imag(fb)"])

        gate = complex_column(low, "inn")[0]
        divider = complex_column(low, "fb")[0]
        output = complex_column(low, "outd")[0]
        figures[f"gain_{name}_db"] = dc_gain_db(gate, divider, output)

        freq = sweep["frequency"]
        outd = complex_column(sweep, "outd")
        loop = -complex_column(sweep, "outa") / outd
        f_cross, margin = crossover(freq, loop)
        f_divider = corner_frequency(freq, complex_column(sweep, "fb") / outd)
        figures[f"fc_{name}_khz"] = f_cross / 1e3
        figures[f"pm_{name}_deg"] = margin
        figures[f"fd_{name}_khz"] = f_divider / 1e3
        figures[f"pole_ratio_{name}"] = f_divider / f_cross
    return figures


MIRROR_NODES = ("first_l", "first_r", "second_l", "second_r", "third_l", "third_r", "last_l", "last_r", "output")
MIRROR_NETS = {node: node for node in MIRROR_NODES} | {"output": "pgate"}
CORE_CELL = "ncm4_amplifier"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_mirror_nodes(path):
    """Rows of range, mirror node, the diodes' gm in uS and the devices' capacitance in fF, as the four-step loop deck writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no mirror poles (did the simulation run?)")
    nodes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4 or words[0] not in RANGES or words[1] not in MIRROR_NODES:
                raise MeasureError(f"{path}:{number}: unreadable row '{line.strip()}'")
            try:
                gm_us, cap_ff = float(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
            if not (math.isfinite(gm_us) and gm_us > 0 and math.isfinite(cap_ff) and cap_ff > 0):
                raise MeasureError(f"{path}:{number}: gm {words[2]} uS and capacitance {words[3]} fF are not both positive")
            if (words[0], words[1]) in nodes:
                raise MeasureError(f"{path}:{number}: second row for {words[1]} in the {words[0]} range")
            nodes[(words[0], words[1])] = (gm_us, cap_ff)
    for name in RANGES:
        missing = [node for node in MIRROR_NODES if (name, node) not in nodes]
        if missing:
            raise MeasureError(f"{path}: no pole for {', '.join(missing)} in the {name} range")
    return nodes


def spice_number(text):
    """A SPICE value such as 1.5e-15, 2.3f or 4fF."""
    value = text.lower()
    if value.endswith("ff"):
        value = value[:-1]
    scale = 1.0
    if value and value[-1] in SPICE_SCALE:
        value, scale = value[:-1], SPICE_SCALE[value[-1]]
    return float(value) * scale


def wiring_ff(path, cell=CORE_CELL):
    """Capacitance of the wiring on each net of a cell, in fF, from the capacitors of its netlist.

    A capacitor between two nets counts on both. A schematic without capacitors gives none.
    """
    if not path:
        raise MeasureError("SIGNOFF_NETLIST is not set, so the mirror nodes' wiring is unknown")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    inside, found, wiring = False, False, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise MeasureError(f"{path}: unreadable capacitor '{line}'")
            try:
                farads = spice_number(words[3])
            except ValueError:
                raise MeasureError(f"{path}: unreadable capacitance in '{line}'") from None
            first, second = words[1], words[2]
            if first != second:
                for net in (first, second):
                    wiring[net] = wiring.get(net, 0.0) + farads * 1e15
    if not found:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return wiring


def read_poles(path, netlist):
    """Each mirror pole in kHz, the diodes' gm over the devices' and the wiring's capacitance."""
    wiring = wiring_ff(netlist)
    poles = {}
    for (name, node), (gm_us, cap_ff) in read_mirror_nodes(path).items():
        total_ff = cap_ff + wiring.get(MIRROR_NETS[node], 0.0)
        poles[(name, node)] = 1e-3 * (gm_us * 1e-6) / (2 * math.pi * total_ff * 1e-15)
    return poles


def bench_loop_poles(folder, netlist=None):
    """The loop figures, with each mirror pole over the crossover beside the phase margin.

    A nested or last mirror is judged by the lower of its two halves. The wiring
    comes from the netlist that was simulated, $SIGNOFF_NETLIST unless named.
    """
    loop = bench_loop(folder)
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    poles = read_poles(os.path.join(folder, "loop_poles.txt"), netlist)
    figures = {}
    for (name, node), pole in poles.items():
        figures[f"pole_{node}_{name}_khz"] = pole
    for name in RANGES:
        f_cross = loop[f"fc_{name}_khz"]
        for figure in (f"gain_{name}_db", f"fc_{name}_khz", f"pm_{name}_deg"):
            figures[figure] = loop[figure]
        for mirror in ("first", "second", "third", "last"):
            worst = min(poles[(name, f"{mirror}_l")], poles[(name, f"{mirror}_r")])
            figures[f"{mirror}_pole_ratio_{name}"] = worst / f_cross
        figures[f"output_pole_ratio_{name}"] = poles[(name, "output")] / f_cross
        figures[f"nested_pole_ratio_{name}"] = min(figures[f"{mirror}_pole_ratio_{name}"]
                                                   for mirror in ("first", "second", "third"))
        for figure in (f"fd_{name}_khz", f"pole_ratio_{name}"):
            figures[figure] = loop[figure]
    return figures


def read_windows(path):
    """Rows of a step name and the start and end of its window, in s, as a deck writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no list of step windows")
    windows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise MeasureError(f"{path}:{number}: unreadable window '{line.strip()}'")
            try:
                start, end = float(words[1]), float(words[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable time in '{line.strip()}'") from None
            if not 0 <= start < end:
                raise MeasureError(f"{path}:{number}: the window ends before it starts")
            windows[words[0]] = (start, end)
    if not windows:
        raise MeasureError(f"{path}: no step windows")
    return windows


def bench_settle(folder):
    table = read_table(os.path.join(folder, "settle.txt"), ["time", "v(in)", "v(out_economy)", "v(out_fast)"])
    windows = read_windows(os.path.join(folder, "settle_windows.txt"))
    figures = {}
    for name in RANGES:
        out = table[f"v(out_{name})"]
        times = [settling_time(table["time"], out, start, end) for start, end in windows.values()]
        figures[f"settle_{name}_us"] = 1e6 * max(times)
    return figures


def bench_overshoot(folder):
    table = read_table(os.path.join(folder, "overshoot.txt"), ["time", "v(in)", "v(out_economy)", "v(out_fast)"])
    windows = read_windows(os.path.join(folder, "overshoot_windows.txt"))
    figures = {}
    for name in RANGES:
        out = table[f"v(out_{name})"]
        peaks = [overshoot_percent(table["time"], out, start, end) for start, end in windows.values()]
        figures[f"overshoot_{name}_pct"] = max(peaks)
    return figures


def bench_function(folder):
    table = read_table(os.path.join(folder, "function.txt"), ["time", "v(in)", "v(out)"])
    moments = read_moments(os.path.join(folder, "function_checks.txt"))
    return {"error_mv": gain_error_mv(table["time"], table["v(out)"], table["v(in)"], moments)}


def read_moments(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no list of check times")
    with open(path) as handle:
        words = handle.read().split()
    try:
        moments = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable time ({error})") from None
    if not moments:
        raise MeasureError(f"{path}: no check times")
    return moments


BIASED_SHARE = 0.2
MIN_GAIN_DB = 40.0


def read_ratios(path, diodes=3):
    """Rows of range, half, level and one ratio for each diode, first mirror to last.

    The three-step writes M4, M6 and M8, the four-step its first, second, third and last diodes.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no diode ratios (did the simulation run?)")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3 + diodes or words[0] not in RANGES or words[1] not in ("l", "r"):
                raise MeasureError(f"{path}:{number}: unreadable row '{line.strip()}' "
                                   f"(range, half, level and {diodes} diode ratios)")
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf in '{line.strip()}'")
            rows.append((words[0], words[1], values[0], values[1:]))
    for name in RANGES:
        count = sum(1 for row in rows if row[0] == name)
        if count != 6:
            raise MeasureError(f"{path}: {count} rows for the {name} range, not 6 (two halves at three levels)")
        for half in ("l", "r"):
            count = sum(1 for row in rows if row[0] == name and row[1] == half)
            if count != 3:
                raise MeasureError(f"{path}: {count} rows for the {name} range, half {half}, not 3 (three levels)")
    return rows


def bench_yield(folder, diodes=3, last="m8"):
    rows = read_ratios(os.path.join(folder, "yield_ratios.txt"), diodes)
    figures = {}
    passed = True
    for name in RANGES:
        low = read_table(os.path.join(folder, f"loop_dc_{name}.txt"),
                         ["frequency", "real(inn)", "imag(inn)", "real(fb)", "imag(fb)", "real(outd)", "imag(outd)"])
        gain = dc_gain_db(complex_column(low, "inn")[0], complex_column(low, "fb")[0],
                          complex_column(low, "outd")[0])
        smallest = min(min(ratios) for row_range, _, _, ratios in rows if row_range == name)
        figures[f"gain_{name}_db"] = gain
        figures[f"ratio_min_{name}"] = smallest
        for half in ("l", "r"):
            figures[f"ratio_{last}_{name}_{half}"] = min(
                ratios[-1] for row_range, row_half, _, ratios in rows if row_range == name and row_half == half)
        figures[f"ratio_{last}_{name}"] = min(figures[f"ratio_{last}_{name}_l"], figures[f"ratio_{last}_{name}_r"])
        passed = passed and smallest >= BIASED_SHARE and gain >= MIN_GAIN_DB
    figures["ratio_min"] = min(figures[f"ratio_min_{name}"] for name in RANGES)
    figures["ok"] = 1 if passed else 0
    return figures


def bench_yield_heavy(folder):
    """The four-step's yield, with its last diode printed as ratio_last."""
    return bench_yield(folder, diodes=4, last="last")


BENCHES = {"loop": bench_loop, "settle": bench_settle, "overshoot": bench_overshoot, "yield": bench_yield, "function": bench_function,
           "function_long": bench_function, "yield_heavy": bench_yield_heavy, "loop_poles": bench_loop_poles}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
