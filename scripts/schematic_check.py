# balnest testbench schematic check

import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SCHEMATIC = "xschem/balnest_tb.sch"
RCFILE = "xschem/xschemrc"
OUTPUT = "build/xschem"
NETLIST = "balnest_tb.spice"
LOG = "balnest_tb.log"
CIRCUITS = ["balnest", "beta_multiplier", "bias_mirrors", "ncm_amplifier", "feedback_divider"]
FIGURES = ["in_mv", "out_mv", "error_mv"]
LIMIT_MV = 20.0


class CheckError(Exception):
    pass


# Netlist from xschem

def check_netlist(path):
    """Fail where xschem wrote no netlist, lost a symbol or left out a circuit."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: xschem wrote no netlist")
    with open(path) as handle:
        text = handle.read()

    # xschem exits 0 with a symbol it cannot find, and marks the instance instead
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise CheckError(f"{path}: xschem could not find a symbol ({missing[0]}); "
                         f"is the xschem folder on XSCHEM_LIBRARY_PATH?")
    if not re.search(r"^x\S*( \S+){6} balnest\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise CheckError(f"{path}: no instance of balnest")
    for circuit in CIRCUITS:
        if not re.search(rf"^\.include \S*circuits/{circuit}\.sp\s*$", text, re.MULTILINE):
            raise CheckError(f"{path}: no .include of circuits/{circuit}.sp; is BALNEST_ROOT set in the xschemrc?")


# Figures from the ngspice log

def read_figures(path):
    """Read the deck's 'name = number' lines for in_mv, out_mv and error_mv."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such log (did ngspice run?)")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # ngspice can exit 0 after an error, so its log is searched as well
    errors = [line.strip() for line in lines
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line.lower()]
    if errors:
        raise CheckError(f"{path}: ngspice reported an error ({errors[0]})")

    figures = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{path}: unreadable value of {name} ({value.strip()!r})") from None
        if not math.isfinite(number):
            raise CheckError(f"{path}: {name} is {number}")
        figures[name] = number

    for name in FIGURES:
        if name not in figures:
            raise CheckError(f"{path}: no {name} line (did the transient finish?)")
    return figures


def judge(figures, limit_mv=LIMIT_MV):
    """Return the error of OUT against twice IN in mV; fail beyond the limit."""
    error_mv = figures["out_mv"] - 2 * figures["in_mv"]
    if abs(error_mv - figures["error_mv"]) > 0.01:
        raise CheckError(f"the deck's error_mv {figures['error_mv']:g} disagrees with "
                         f"out_mv - 2 * in_mv = {error_mv:g}")
    if abs(error_mv) > limit_mv:
        raise CheckError(f"OUT is {figures['out_mv']:.1f} mV against twice IN "
                         f"{2 * figures['in_mv']:.1f} mV, {error_mv:+.1f} mV off, beyond {limit_mv:g} mV")
    return error_mv


# Netlisting and simulation

def run(command, log_path, what):
    print(f"schematic-check: {what}", flush=True)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CheckError(f"{command[0]} is not on PATH") from None
    if result.returncode != 0:
        raise CheckError(f"{command[0]} exited with {result.returncode}; see {log_path}")


def main():
    output = os.path.join(ROOT, OUTPUT)
    netlist = os.path.join(output, NETLIST)
    log = os.path.join(output, LOG)
    os.makedirs(output, exist_ok=True)

    # remove the last run so that a stale netlist or log never passes
    for path in (netlist, log):
        if os.path.exists(path):
            os.remove(path)

    run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE, "-o", OUTPUT, "-N", NETLIST, SCHEMATIC],
        os.path.join(output, "xschem.log"), f"netlisting {SCHEMATIC} into {OUTPUT}/{NETLIST}")
    check_netlist(netlist)
    run(["ngspice", "-b", os.path.join(OUTPUT, NETLIST)], log, f"running {OUTPUT}/{NETLIST} in ngspice")

    figures = read_figures(log)
    error_mv = judge(figures)
    print(f"schematic-check: IN {figures['in_mv']:.1f} mV, OUT {figures['out_mv']:.1f} mV, "
          f"error {error_mv:+.2f} mV against twice IN (limit {LIMIT_MV:g} mV)")
    print("schematic-check: pass")


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        print(f"schematic-check: FAIL: {error}", file=sys.stderr)
        sys.exit(1)
