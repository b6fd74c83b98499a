"""Records of the output-stage attempts on the fast-range gain at the output ends"""

import os
import re
import shutil
import subprocess
import sys

RECORDS = "signoff/attempts"

# M8/M9 unit and M10 unit, width and length in um
ATTEMPTS = {
    "wider": ((8, 2.2), (8, 2)),
    "longer": ((8, 4), (8, 3)),
    "design": ((8, 3), (8, 3)),
}

def resized(text, last, output):
    """The amplifier netlist with new M8/M9 and M10 units; every other line kept."""
    lines, changed = [], 0
    for line in text.splitlines():
        device = line.split()[0] if line.strip() else ""
        size = last if re.fullmatch(r"xm[89]_[lr]\d", device) else output if re.fullmatch(r"xm10_[do]\d", device) else None
        if size:
            line, count = re.subn(r"w=\S+ l=\S+", f"w={size[0]}u l={size[1]}u", line, count=1)
            changed += count
        lines.append(line)
    if changed != 18:
        raise RuntimeError(f"resized {changed} devices, not the 18 units of M8, M9 and M10")
    return "\n".join(lines) + "\n"


SCRATCH = """include = ["signoff/balnest.toml"]

[[bench]]
name = "core"
deck = "benches/ncm_amplifier.sp"
"""


def run(name, last, output, out):
    copy = os.path.join(out, name)
    shutil.rmtree(copy, ignore_errors=True)
    for folder in ("circuits", "benches", "scripts", "signoff"):
        shutil.copytree(folder, os.path.join(copy, folder))
    path = os.path.join(copy, "circuits", "ncm_amplifier.sp")
    with open(path) as handle:
        text = resized(handle.read(), last, output)
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(copy, "attempt.toml"), "w") as handle:
        handle.write(SCRATCH)

    # Run the loop at the output ends with VDD at 1.08 V, and the core's own bench for the last mirror pole
    print(f"gain_attempts: {name}: M8/M9 {last[0]}/{last[1]} um, M10 {output[0]}/{output[1]} um", flush=True)
    result = subprocess.run(["signoff", "sim", "attempt.toml", "loop", "--corner", "fast", "--schematic",
                             "--at", "vdd=1.08", "--at", "vin=0.1,0.4", "-j", "2", "--out", "build/loop"],
                            cwd=copy, capture_output=True, text=True)
    core = subprocess.run(["signoff", "sim", "attempt.toml", "core", "--corner", "fast", "--schematic",
                           "--at", "vdd=1.08", "--at", "fast=1", "-j", "1", "--out", "build/run"],
                          cwd=copy, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("row gain_fast_ends")]
    if not lines:
        raise RuntimeError(f"{name}: the loop run gave no gain_fast_ends row\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    runs = os.path.join(copy, "build", "run", "spec", "core")
    if not os.path.isdir(runs):
        raise RuntimeError(f"{name}: the core bench did not run\n{core.stdout[-2000:]}{core.stderr[-2000:]}")
    for folder in sorted(os.listdir(runs)):
        with open(os.path.join(runs, folder, "run.log")) as handle:
            found = dict(re.findall(r"^(pole_m8_mhz|fc_khz|margin_m9_mv) = (\S+)", handle.read(), re.M))
        if len(found) != 3:
            raise RuntimeError(f"{name}: the core bench in {folder} printed {sorted(found)}, not the pole, crossover and margin")
        lines.append(f"core {folder}: " + ", ".join(f"{key} = {value}" for key, value in sorted(found.items())))
    return lines


def main(argv):
    out = "build/attempts"
    os.makedirs(out, exist_ok=True)
    os.makedirs(RECORDS, exist_ok=True)
    for name, (last, output) in ATTEMPTS.items():
        try:
            lines = run(name, last, output, out)
        except RuntimeError as error:
            print(f"gain_attempts: {error}", file=sys.stderr)
            return 1
        record = os.path.join(RECORDS, f"gain_fast_ends_{name}.txt")
        with open(record, "w") as handle:
            handle.write(f"* gain_fast_ends, attempt '{name}': written by scripts/gain_attempts.py\n")
            handle.write(f"* M8/M9 units {last[0]} um by {last[1]} um, M10 units {output[0]} um by {output[1]} um, "
                         "schematic core, fast corner with VDD at 1.08 V\n")
            handle.write("\n".join(lines) + "\n")
        print(f"gain_attempts: wrote {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
