# balnest model records outside CI

import json
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import balnest_model  # noqa: E402
from model_bench import STEP_HIGH, STEP_LOW  # noqa: E402
from measure import MeasureError, read_table, read_windows, settling_time  # noqa: E402

CONFIG = "signoff/balnest.toml"
CORNER = "tt"
FOLDER = "build/records"
RECORD = "doc/model_records.md"
LOADS = (100e-12, 220e-12, 470e-12, 1e-9, 2.2e-9, 4.7e-9, 10e-9)
# The settle bench holds each step for 700 us, which the economy range outlasts
# at 10 nF (about 780 us by the model), so the largest transistor point is 4.7 nF.
TRANSISTOR_LOADS = ("100p", "1n", "4.7n")
NOISE_HZ = tuple(10.0 ** exponent for exponent in np.arange(0, 6.01, 0.25))


# Model

def read_parameters(path):
    """The per-range buffers that the model bench kept, from its JSON file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no model parameters (did the model bench run?)")
    try:
        with open(path) as handle:
            data = json.load(handle)
        return {name: balnest_model.Buffer(balnest_model.Amplifier(**entry["amplifier"]),
                                           balnest_model.Divider(**entry["divider"]), entry["temperature"])
                for name, entry in data.items()}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable model parameters ({error})") from None


def model_settling(buffer, load):
    """Worse 1% settling of the 0.3 V output steps up and down, with windows sized to the load."""
    amplifier = buffer.amplifier
    ratio = buffer.divider.ratio
    tau = load / (ratio * amplifier.gm)
    slewing = 2 * (STEP_HIGH - STEP_LOW) * load / min(amplifier.source_current, amplifier.sink_current)
    window = max(20e-6, 3 * (slewing + 10 * tau))
    step = min(5e-9, 0.02 * tau)
    start = 10e-6

    def wave(moment):
        return STEP_HIGH if start <= moment < start + window else STEP_LOW

    times, outputs = balnest_model.step_response(buffer, load, wave, start + 2 * window, step)
    times, outputs = np.array(times), np.array(outputs)
    up = settling_time(times, outputs, start, start + window)
    down = settling_time(times, outputs, start + window, start + 2 * window)
    return max(up, down)


# Transistor points

def signoff_sim(bench, out, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", out]
    if at:
        command += ["--at", at]
    print(f"model_records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def transistor_settling(out):
    """Each range's worse settling from the settle bench's data at each load, or why there is none."""
    code, text = signoff_sim("settle", out, "cload=" + ",".join(TRANSISTOR_LOADS))
    points = {}
    for load in TRANSISTOR_LOADS:
        path = os.path.join(out, "spec", "settle", f"{CORNER}_cload_{load}", "settle.txt")
        for name in ("economy", "fast"):
            try:
                table = read_table(path, ["time", f"v(out_{name})"])
                windows = read_windows(os.path.join(os.path.dirname(path), "settle_windows.txt"))
                times = [settling_time(table["time"], table[f"v(out_{name})"], start, end)
                         for start, end in windows.values()]
                points[(name, load)] = 1e6 * max(times)
            except MeasureError as error:
                points[(name, load)] = f"none: {error}".replace(ROOT + os.sep, "")
    return code, points


def transistor_noise(out):
    """The fast-range input noise spectrum of the noise bench, in V/rtHz."""
    code, text = signoff_sim("noise", out)
    if code != 0:
        raise MeasureError(f"the noise bench failed:\n{text}")
    path = os.path.join(ROOT, out, "spec", "noise", CORNER, "noise.txt")
    table = read_table(path, ["frequency", "inoise_spectrum"])
    return table["frequency"], table["inoise_spectrum"]


# Plots

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(figure, axes, title, path):
    import matplotlib.pyplot as plt

    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_settling(settling, transistor, path):
    figure, axes = new_axes()
    for name, colour in (("economy", "tab:blue"), ("fast", "tab:red")):
        axes.loglog([1e9 * load for load in LOADS], [1e6 * settling[(name, load)] for load in LOADS],
                    color=colour, label=f"{name}, model")
        points = [(load_value(load), transistor[(name, load)]) for load in TRANSISTOR_LOADS
                  if isinstance(transistor.get((name, load)), float)]
        if points:
            axes.loglog([1e9 * x for x, _ in points], [y for _, y in points], "o", color=colour,
                        label=f"{name}, transistors")
    axes.axhline(60, color="tab:red", linestyle=":", linewidth=1, label="fast limit, at 1 nF")
    axes.axhline(600, color="tab:blue", linestyle=":", linewidth=1, label="economy limit, at 1 nF")
    axes.set_xlabel("load (nF)")
    axes.set_ylabel("1% settling of 0.3 V (us)")
    save(figure, axes, f"Settling against load, {CORNER}", path)


def plot_noise(noise, spectrum, path):
    figure, axes = new_axes()
    axes.loglog(NOISE_HZ, [1e9 * value for value in noise["fast"]], color="tab:red", label="fast, model")
    axes.loglog(NOISE_HZ, [1e9 * value for value in noise["economy"]], color="tab:blue", label="economy, model")
    if spectrum is not None:
        frequency, density = spectrum
        keep = (frequency >= NOISE_HZ[0]) & (frequency <= NOISE_HZ[-1])
        axes.loglog(frequency[keep][::5], 1e9 * density[keep][::5], "o", color="tab:red", label="fast, transistors")
    axes.axhline(150, color="grey", linestyle=":", linewidth=1, label="fast stretch limit, at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    save(figure, axes, f"Input-referred noise, divider included, {CORNER}", path)


# Record

def load_value(text):
    scale = {"p": 1e-12, "n": 1e-9}
    try:
        return float(text[:-1]) * scale[text[-1]]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"load '{text}' is not a number of pF or nF such as 100p or 10n") from None


def load_text(load):
    return f"{load * 1e9:g} nF"


def main():
    os.chdir(ROOT)
    model_out = os.path.join(FOLDER, "model")
    code, text = signoff_sim("model", model_out)
    if code != 0:
        print(text, file=sys.stderr)
        print("model_records: the model bench failed", file=sys.stderr)
        return 1
    try:
        buffers = read_parameters(os.path.join(model_out, "spec", "model", CORNER, "model_parameters.json"))
        settling = {(name, load): model_settling(buffer, load) for name, buffer in buffers.items() for load in LOADS}
    except (MeasureError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    _, transistor = transistor_settling(os.path.join(FOLDER, "settle"))
    noise = {name: [balnest_model.input_noise_density(buffer, f) for f in NOISE_HZ] for name, buffer in buffers.items()}
    try:
        spectrum = transistor_noise(os.path.join(FOLDER, "noise"))
    except MeasureError as error:
        print(f"model_records: no transistor noise points ({error})", file=sys.stderr)
        spectrum = None

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# Model records",
        "",
        f"Written by scripts/model_records.py (`make model-records`) at commit {commit}, from the model's",
        f"parameters of `signoff sim {CONFIG} model --corner {CORNER}` and the transistor points of the settle",
        "bench at the same corner. Do not edit.",
        "",
        "## Settling against load",
        "",
        "1% settling of a 0.3 V output step, the worse of up and down.",
        "",
        "| Load | Economy, model (us) | Economy, transistors (us) | Fast, model (us) | Fast, transistors (us) |",
        "|---|---|---|---|---|",
    ]
    for load in LOADS:
        cells = []
        for name in ("economy", "fast"):
            cells.append(f"{1e6 * settling[(name, load)]:.4g}")
            label = next((key for key in TRANSISTOR_LOADS if math.isclose(load_value(key), load)), None)
            point = transistor.get((name, label)) if label else None
            cells.append("" if point is None else (f"{point:.4g}" if isinstance(point, float) else point))
        lines.append(f"| {load_text(load)} | " + " | ".join(cells) + " |")
    lines += ["", "## Input noise", "",
              "Input-referred density, divider included; the transistor column is the fast-range noise bench.", "",
              "| Frequency (Hz) | Economy, model (nV/rtHz) | Fast, model (nV/rtHz) | Fast, transistors (nV/rtHz) |",
              "|---|---|---|---|"]
    for index, frequency in enumerate(NOISE_HZ):
        if abs(math.log10(frequency) - round(math.log10(frequency))) > 1e-9:
            continue
        point = ""
        if spectrum is not None and spectrum[0][0] <= frequency <= spectrum[0][-1]:
            point = f"{1e9 * np.interp(math.log10(frequency), np.log10(spectrum[0]), spectrum[1]):.4g}"
        elif spectrum is None:
            point = "no run"
        lines.append(f"| {frequency:g} | {1e9 * noise['economy'][index]:.4g} | {1e9 * noise['fast'][index]:.4g} | {point} |")
    lines += ["", "Plots: doc/model_settling.png and doc/model_noise.png, from the same runs."]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(FOLDER, "model_curves.json"), "w") as handle:
        json.dump({"loads": LOADS, "settling": {f"{name}@{load}": value for (name, load), value in settling.items()},
                   "noise_hz": NOISE_HZ, "noise": noise}, handle, indent=2)
    plot_settling(settling, transistor, "doc/model_settling.png")
    plot_noise(noise, spectrum, "doc/model_noise.png")
    print(f"model_records: wrote {RECORD}, doc/model_settling.png and doc/model_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
