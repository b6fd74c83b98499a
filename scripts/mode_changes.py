"""Mode changes of both buffers"""

import argparse
import dataclasses
import os
import subprocess
import sys

import crossings
import results_table
from results_table import TableError

DOCUMENT = "doc/mode_changes.md"
CORNERS = ("tt", "slow")

BUFFERS = {
    "balnest": {"config": "signoff/balnest.toml", "decks": "benches/modes", "load": "1 nF",
                "wake_fast": 100, "wake_economy": 1000, "discharge": 1000},
    "balnest_heavy": {"config": "signoff/balnest_heavy.toml", "decks": "benches/heavy/modes", "load": "10 nF",
                      "wake_fast": 300, "wake_economy": 3000, "discharge": 10000},
}


@dataclasses.dataclass
class Case:
    bench: str
    title: str
    corner: str
    run: str
    expected: str
    rows: object
    may_fail: tuple = ()
    as_printed: tuple = ()


def row(name, bench, figure, about, unit, minimum=None, maximum=None):
    found = {"name": name, "figure": f"{bench}.{figure}", "unit": unit, "about": about}
    if minimum is not None:
        found["min"] = minimum
    if maximum is not None:
        found["max"] = maximum
    return found


def pulse_rows(buffer):
    limits = BUFFERS[buffer]
    rows = []
    for range_name in ("fast", "economy"):
        rows += [
            row(f"pulse_low_{range_name}", "en_pulse", f"pulse_low_{range_name}_v",
                f"OUT at the end of the pulse, {range_name} range, out of its 8 mV band and not yet under 10 mV", "V",
                minimum=0.01, maximum=0.792),
            row(f"pulse_restart_{range_name}", "en_pulse", f"pulse_restart_{range_name}_us",
                f"EN rising to the reference passing 0.1 uA again, {range_name} range, the start delay budget", "us",
                maximum=5),
            row(f"pulse_wake_{range_name}", "en_pulse", f"pulse_wake_{range_name}_us",
                f"EN rising to OUT within 8 mV of its final value into 1 nF, {range_name} range, "
                f"the wake_{range_name} limit", "us", maximum=limits[f"wake_{range_name}"]),
        ]
    return rows


def toggle_rows(buffer):
    return [row("toggle_supply", "range_toggle", "toggle_supply_na",
                "Supply current averaged over each 100 us after a RANGE edge, EN low and EN open, the off_supply limit",
                "nA", maximum=1000)]


def ramp_rows(buffer):
    limits = BUFFERS[buffer]
    return [
        row("ramp_wake", "supply_ramp", "ramp_wake_us",
            f"EN rising halfway up the ramp to OUT within 8 mV of its final value into {limits['load']}, fast range, "
            "the wake_fast limit", "us", maximum=limits["wake_fast"]),
        row("ramp_held_reference", "supply_ramp", "ramp_held_reference_na",
            "Largest reference current with EN held low, under the 0.1 uA that marks a start", "nA", maximum=100),
        row("ramp_held_out", "supply_ramp", "ramp_held_out_mv",
            "Highest OUT with EN held low, under the 10 mV of off_discharge", "mV", maximum=10),
        row("ramp_held_supply", "supply_ramp", "ramp_held_supply_na",
            "Supply current with EN held low, the off_supply limit", "nA", maximum=1000),
    ]


def step_rows(buffer):
    limits = BUFFERS[buffer]
    rows = []
    for direction in ("up", "down"):
        rows += [
            row(f"step_forward_{direction}", "en_fall_step", f"step_forward_{direction}_mv",
                f"Most forward junction at OUT and in the NMOS output stack, step {direction}; "
                "50 mV passes no diode current of note", "mV", maximum=50),
            row(f"step_discharge_{direction}", "en_fall_step", f"step_discharge_{direction}_us",
                f"EN falling to OUT under 10 mV, step {direction}, the off_discharge limit", "us",
                maximum=limits["discharge"]),
        ]
    return rows


def slow_off_rows(buffer):
    return [
        row("slow_off_supply", "slow_off", "slow_off_supply_na",
            "Supply current 10 ms after EN falls from run, worse of the two ranges, the off_supply limit",
            "nA", maximum=1000),
        row("slow_off_detect", "slow_off", "slow_off_detect_mv",
            "Highest detect node from 1 us after EN falls to 10 ms, under 0.1 V so the start device stays off",
            "mV", maximum=100),
    ]


CASES = [
    Case("en_pulse", "EN low for 2 us", "tt",
         "The buffer runs at OUT = 0.8 V (IN 0.4 V through 10 kOhm) into 1 nF in each range, EN falls for 2 us "
         "and rises again, and OUT is followed for 1.2 ms.",
         "OUT is partly discharged, the reference starts again, and OUT settles within the wake limit.",
         pulse_rows),
    Case("range_toggle", "RANGE toggled while off", "tt",
         "Two buffers power up off, one with EN driven low and one with EN open. RANGE rises and falls twice "
         "through 10 kOhm with 10 ns edges, 100 us apart.",
         "The supply current stays within off_supply.",
         toggle_rows, as_printed=("toggle_supply_na",)),
    Case("supply_ramp", "EN during a 1 us supply ramp", "tt",
         "The supply ramps from 0 V in 1 us. One buffer's EN rises halfway up the ramp and follows the supply, "
         "and the other's EN is held low. Both are in the fast range.",
         "The buffer starts once EN is high, and with EN low it stays off.",
         ramp_rows, ("start_time", "entry_time"),
         ("ramp_held_reference_na", "ramp_held_out_mv", "ramp_held_supply_na")),
    Case("en_fall_step", "EN falling during a 0.3 V step", "tt",
         "In the fast range, IN steps between 0.25 V and 0.4 V, up in one buffer and down in the other, "
         "and EN falls while OUT is still slewing.",
         "OUT discharges without any junction at OUT or in the output stack becoming forward-biased.",
         step_rows, as_printed=("step_forward_up_mv", "step_forward_down_mv")),
    Case("slow_off", "EN falling from run, read 10 ms later", "slow",
         "The buffer runs at OUT = 0.8 V in each range, EN falls, and the supply current is averaged over the "
         "100 us that end 10 ms later.",
         "The supply current is within off_supply, and the reference's detect node stays low.",
         slow_off_rows, as_printed=("slow_off_supply_na", "slow_off_detect_mv")),
]


def bench_text(buffer, case):
    lines = ["[[bench]]", f'name = "{case.bench}"', f'deck = "{BUFFERS[buffer]["decks"]}/{case.bench}.sp"']
    for key in ("may_fail", "as_printed"):
        if getattr(case, key):
            lines.append(f"{key} = [" + ", ".join(f'"{name}"' for name in getattr(case, key)) + "]")
    return "\n".join(lines)


def row_text(found, case):
    lines = ["[[spec]]"]
    for key in ("name", "figure", "min", "max", "unit", "about"):
        if key in found:
            value = found[key]
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    lines.append(f'corners = ["{case.corner}"]')
    lines.append(f'reason = "the mode change is run once, at the {case.corner} corner, outside CI"')
    return "\n".join(lines)


def configuration_text(buffer, cases=CASES):
    parts = [f'include = ["{BUFFERS[buffer]["config"]}"]']
    for case in cases:
        parts.append(bench_text(buffer, case))
        parts += [row_text(found, case) for found in case.rows(buffer)]
    return "\n\n".join(parts) + "\n"


def verdict(rows, values):
    """(passed, lines of a table) for one case's rows against the values that signoff left."""
    lines = ["| Row | Limit | Value | Seen |", "|---|---|---|---|"]
    passed = True
    for found in rows:
        numbers = [value[2] for value in values if value[0] == found["name"]]
        if not numbers:
            passed = False
            lines.append(f"| {found['name']} | {results_table.limit_text(found)} | — | no figure |")
            continue
        figure = results_table.worst(found, numbers)
        met = results_table.meets(found, figure)
        passed = passed and met
        unit = f" {found['unit']}" if found.get("unit") else ""
        lines.append(f"| {found['name']} | {results_table.limit_text(found)} | {figure:.4g}{unit} | "
                     f"{'met' if met else 'missed'} |")
    return passed, lines


def printed_lines(output, case, rows):
    """The lines of signoff's output that give the case's figures and the reasons for rows without one."""
    names = {found["name"] for found in rows}
    found = []
    for line in output.splitlines():
        if line.startswith(f"{case.bench} {case.corner}"):
            found.append(line)
        elif line.startswith("row ") and line[4:].split(",")[0] in names and "not measured" in line:
            found.append(line)
    return found


def case_section(buffer, case, values, output):
    rows = case.rows(buffer)
    passed, table = verdict(rows, values)
    printed = printed_lines(output, case, rows)
    deck = f"{BUFFERS[buffer]['decks']}/{case.bench}.sp"
    lines = [
        f"## {case.title}, {buffer}",
        "",
        f"Run: `{deck}` at the {case.corner} corner. {case.run}",
        "",
        f"Expected: {case.expected}",
        "",
        f"Seen: {'pass' if passed else 'failure'}.",
        "",
        *table,
        "",
    ]
    if printed:
        lines += ["Figures as signoff printed them:", "", "```", *printed, "```", ""]
    else:
        lines += ["signoff printed no figures for this case; its run log is under build/mode_changes.", ""]
    return passed, "\n".join(lines)


def document(sections, summary, revision):
    lines = [
        "# Mode changes",
        "",
        "<!-- generated by scripts/mode_changes.py (make mode-changes); do not edit -->",
        "",
        "These cases change EN, RANGE or the supply while a buffer is off or running. They are run once, "
        "outside CI, with `signoff sim` on a configuration that adds the decks under benches/modes/ and "
        "benches/heavy/modes/ to each buffer's own, with a row for each expectation. The amplifier core is "
        f"the extracted one, as in sign-off. They were written by `make mode-changes` at commit {revision}.",
        "",
        "| Case | Buffer | Corner | Seen |",
        "|---|---|---|---|",
        *summary,
        "",
    ]
    return "\n".join(lines + list(sections))


def run(buffer, folder, jobs):
    """signoff sim of every case of one buffer; its output and the values it left."""
    os.makedirs(folder, exist_ok=True)
    scratch = os.path.join(folder, f"{buffer}.toml")
    with open(scratch, "w") as handle:
        handle.write(configuration_text(buffer))
    benches = [case.bench for case in CASES]
    print(f"mode_changes.py: running {len(benches)} cases of {buffer}", flush=True)
    result = subprocess.run(["signoff", "sim", scratch, *benches, "--samples", "0", "-j", str(jobs),
                             "--out", os.path.join(folder, "runs")], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print(f"mode_changes.py: signoff sim of {buffer} exited {result.returncode}, because a row missed or a "
              "bench failed; the record shows which", file=sys.stderr)
    return result.stdout, read_values(os.path.join(folder, "runs"))


def read_values(runs):
    """The values that signoff sim left in a folder of runs."""
    path = os.path.join(runs, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no values, so signoff sim ran no case there")
    return results_table.read_values(path, CORNERS)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mode_changes")
    options = parser.parse_args(argv[1:])

    try:
        revision = crossings.commit()
        sections, summary, held = [], [], True
        for buffer in BUFFERS:
            output, values = run(buffer, os.path.join(options.out, buffer), options.jobs)
            for case in CASES:
                passed, text = case_section(buffer, case, values, output)
                held = held and passed
                sections.append(text)
                summary.append(f"| {case.title} | {buffer} | {case.corner} | {'pass' if passed else 'failure'} |")
                print(f"mode_changes.py: {buffer} {case.bench}: {'pass' if passed else 'failure'}", flush=True)
        text = document(sections, summary, revision)
    except TableError as error:
        print(f"mode_changes.py: {error}", file=sys.stderr)
        return 1
    with open(DOCUMENT, "w") as handle:
        handle.write(text)
    print(f"mode_changes.py: wrote {DOCUMENT}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
