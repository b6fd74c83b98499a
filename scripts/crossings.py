"""Every row at the crossings of the specification's ranges"""

import argparse
import os
import subprocess
import sys

import results_table
from results_table import TableError

CONFIG = "signoff/balnest.toml"
HEAVY_CONFIG = "signoff/balnest_heavy.toml"
DOCUMENT = "doc/crossings.md"
STATUS = "exit_status.txt"
SWITCHING_LIMIT_MV = 20

# Corners that the three sign-off corners do not reach
CROSSINGS = [
    {"name": "slow_high", "process": "ss", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "why": "slow and cold at the high supply end"},
    {"name": "fast_low", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "why": "fast and hot at the low supply end"},
    {"name": "sf_cold", "process": "sf", "vdd": 1.08, "temp": -20,
     "why": "slow NMOS, fast PMOS, cold, low supply"},
    {"name": "sf_hot", "process": "sf", "vdd": 1.08, "temp": 85,
     "why": "slow NMOS, fast PMOS, hot, low supply"},
    {"name": "fs_cold", "process": "fs", "vdd": 1.08, "temp": -20,
     "why": "fast NMOS, slow PMOS, cold, low supply"},
    {"name": "fs_hot", "process": "fs", "vdd": 1.08, "temp": 85,
     "why": "fast NMOS, slow PMOS, hot, low supply"},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "why": "fast transistors against high resistors"},
    {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "why": "slow and hot at the low supply end, where the output stacks have the least headroom"},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "why": "slow transistors against low resistors"},
]

# Each block's shortest bench, and the whole buffer's benches that need no mismatch
BENCHES = ["startup", "startup_release", "bias_mirrors", "divider", "core", "loop", "overshoot", "accuracy", "settle", "function",
           "noise"]

# The heavy variant's shortest benches; its blocks other than the amplifier are balnest's
HEAVY_BENCHES = ["startup", "loop", "overshoot", "accuracy"]

# The long range-switching sequence, which sign-off runs at tt alone
SWITCHING_BENCH = "function_long"
SWITCHING_CORNERS = ("slow", "fast")

# Block benches outside the sign-off configuration, with rows from the architecture's budgets
BLOCK_BENCHES = """
[[bench]]
name = "divider"
deck = "benches/feedback_divider.sp"

[[bench]]
name = "core"
deck = "benches/ncm_amplifier.sp"

[[spec]]
name = "core_gain"
figure = "core.gain_db"
min = 40
unit = "dB"
about = "Amplifier core alone, gain at mid-supply, both ranges"
at = {fast = [0, 1]}

[[spec]]
name = "divider_error_fast"
figure = "divider.error_fast_mv"
max = 0.75
unit = "mV"
about = "Divider tap against half of OUT, fast range, the budget's 1.5 mV at OUT"

[[spec]]
name = "divider_error_economy"
figure = "divider.error_economy_mv"
max = 0.75
unit = "mV"
about = "Divider tap against half of OUT, economy range, the budget's 1.5 mV at OUT"
"""


def corner_text(corner):
    lines = ["[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"):
        if key in corner:
            value = corner[key]
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines)


def configuration_text(crossings, config=CONFIG, block_benches=BLOCK_BENCHES):
    parts = [f'include = ["{config}"]'] + [corner_text(corner) for corner in crossings]
    if block_benches:
        parts.append(block_benches.strip())
    return "\n\n".join(parts) + "\n"


def commit():
    """HEAD, marked where a tracked file that a simulation can read differs from it; doc/ holds only outputs."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError("git rev-parse failed, so the table cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                           capture_output=True, text=True)
    if dirty.returncode != 0:
        raise TableError("git status failed, so the table cannot tell whether its commit is clean")
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def crossing_table(crossings):
    lines = ["| Crossing | Process | VDD | Temperature | Resistors | Why |", "|---|---|---|---|---|---|"]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{corner.get('res', 'typical')} | {corner['why']} |")
    return "\n".join(lines)


def netlist_words(drawn):
    """How a section's benches hold the blocks, from results_table.drawn_benches."""
    if not drawn:
        return "with every block from its schematic"
    if results_table.EVERY_BLOCK in drawn.values():
        return "with every drawn block extracted from its layout as in sign-off"
    return "with the drawn blocks extracted from their layouts as in sign-off and the others from their schematics"


def section(title, config, rows, values, crossings, drawn=None):
    names = [corner["name"] for corner in crossings]
    netlists = netlist_words(drawn)
    return "\n".join([
        f"## {title}",
        "",
        f"The rows of `{config}` that need no mismatch and run at more than the typical corner, {netlists}.",
        "",
        results_table.table(rows, values, names, mark_misses=True, drawn=drawn),
        "",
    ])


def switching_section(figures):
    """The long range-switching sequence at the slow and fast corners, figures by corner and load."""
    lines = [
        "## Range switching at the slow and fast corners",
        "",
        f"Sign-off runs the `{SWITCHING_BENCH}` sequence, with its range changes from economy to fast and back, "
        "at the typical corner only. It was run once more at the slow and fast corners, without mismatch. "
        "The figure is the largest output error after a settled step, against the 20 mV of the main-function rows.",
        "",
        "| Buffer | Load | " + " | ".join(SWITCHING_CORNERS) + " |",
        "|---|---|" + "---|" * len(SWITCHING_CORNERS),
    ]
    for (buffer, load), by_corner in figures.items():
        cells = []
        for corner in SWITCHING_CORNERS:
            if corner not in by_corner:
                cells.append("failed")
            elif by_corner[corner] > SWITCHING_LIMIT_MV:
                cells.append(f"**{by_corner[corner]:.3g} mV** (miss)")
            else:
                cells.append(f"{by_corner[corner]:.3g} mV")
        lines.append(f"| {buffer} | {load} | " + " | ".join(cells) + " |")
    lines.append("")
    return "\n".join(lines)


def document(sections, crossings, revision):
    lines = [
        "# Crossings",
        "",
        "<!-- generated by scripts/crossings.py (make crossings); do not edit -->",
        "",
        "These are the worst figures of the rows at the crossings of the specification's ranges that the "
        "sign-off corners do not reach, without mismatch. Each row's \"From\" column says which blocks its "
        f"bench simulates from their layouts. They were written by `make crossings` at commit {revision}. "
        "A bold figure misses its row's limit. A cell reads failed where the row's bench ran at that crossing "
        "and gave no figure (its run log under build/crossings names why), and a dash only where the row does "
        "not run there. The mismatch rows "
        "(offset and yield), the rows that run at the typical corner alone and the rows of benches that do "
        "not run at the crossings are left out.",
        "",
        crossing_table(crossings),
        "",
    ]
    return "\n".join(lines + list(sections))


def read_switching(values_path, config, corners=SWITCHING_CORNERS):
    """Error figures of the switching bench by (buffer, load) and corner, from a values.csv of signoff sim."""
    buffer = os.path.splitext(os.path.basename(config))[0]
    figures = {}
    for name, corner, where, value, _, _ in results_table.read_records(values_path, corners):
        if name != "function_typical":
            continue
        load = dict(word.split("=", 1) for word in where.replace(",", " ").split()[1:] if "=" in word).get("cload")
        if load is None:
            raise TableError(f"{values_path}: no load in '{where}'")
        figures.setdefault((buffer, load), {})[corner] = value
    if not figures:
        raise TableError(f"{values_path}: no function_typical figures")
    return figures


def read_status(out):
    """The exit status that signoff sim left in out, recorded by run."""
    path = os.path.join(out, STATUS)
    if not os.path.isfile(path):
        raise TableError(f"{path}: no record of the run's exit status (has `make crossings` run?)")
    with open(path) as handle:
        text = handle.read().strip()
    try:
        return int(text)
    except ValueError:
        raise TableError(f"{path}: unreadable exit status {text!r}") from None


def run(config, benches, corners, out, jobs, reuse=False):
    """signoff sim of some benches at some corners; the values it leaves, and whether every row held."""
    values_path = os.path.join(out, "spec", "values.csv")
    if reuse:
        status = read_status(out)
    else:
        print(f"crossings.py: running {len(benches)} benches of {config} at {len(corners)} corners", flush=True)
        os.makedirs(out, exist_ok=True)
        status = subprocess.run(["signoff", "sim", config, *benches, "--corner", ",".join(corners),
                                 "--samples", "0", "-j", str(jobs), "--out", out]).returncode
        with open(os.path.join(out, STATUS), "w") as handle:
            handle.write(f"{status}\n")
    if status != 0:
        print(f"crossings.py: signoff sim of {config} exited {status}, because a row missed or a bench "
              "failed; the table shows which", file=sys.stderr)
    return values_path, status == 0


def run_commit(out, reuse):
    """The commit that the runs in out were made at: recorded now, or read back with reuse."""
    path = os.path.join(out, "commit.txt")
    if reuse:
        if not os.path.isfile(path):
            raise TableError(f"{path}: no record of the runs' commit (has `make crossings` run?)")
        with open(path) as handle:
            revision = handle.read().strip()
        if not revision:
            raise TableError(f"{path}: empty")
        return revision
    revision = commit()
    with open(path, "w") as handle:
        handle.write(revision + "\n")
    return revision


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--reuse", action="store_true", help="write the table from the runs already in --out")
    options = parser.parse_args(argv[1:])
    names = tuple(corner["name"] for corner in CROSSINGS)
    held = True

    try:
        os.makedirs(options.out, exist_ok=True)
        revision = run_commit(options.out, options.reuse)
        sections = []
        for title, config, benches, block_benches in (("balnest", CONFIG, BENCHES, BLOCK_BENCHES),
                                                      ("balnest_heavy", HEAVY_CONFIG, HEAVY_BENCHES, "")):
            scratch = os.path.join(options.out, f"{title}.toml")
            with open(scratch, "w") as handle:
                handle.write(configuration_text(CROSSINGS, config, block_benches))
            values_path, ok = run(scratch, benches, names, os.path.join(options.out, title), options.jobs, options.reuse)
            held = held and ok
            rows = [row for row in results_table.read_rows(scratch)
                    if "samples" not in row and row.get("corners") != ["tt"] and row["figure"].split(".")[0] in benches]
            values = [value for value in results_table.read_values(values_path, names)
                      if any(value[0] == row["name"] for row in rows)]
            sections.append(section(title, config, rows, values, CROSSINGS, results_table.drawn_benches(scratch)))

        switching = {}
        for config in (CONFIG, HEAVY_CONFIG):
            title = os.path.splitext(os.path.basename(config))[0]
            values_path, ok = run(config, [SWITCHING_BENCH], SWITCHING_CORNERS,
                                  os.path.join(options.out, f"{title}_switching"), options.jobs, options.reuse)
            held = held and ok
            switching.update(read_switching(values_path, config))
        sections.append(switching_section(switching))
        text = document(sections, CROSSINGS, revision)
    except TableError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    with open(DOCUMENT, "w") as handle:
        handle.write(text)
    print(f"crossings.py: wrote {DOCUMENT}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
