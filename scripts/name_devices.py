"""Schematic device names for an extracted netlist"""

import sys
from collections import defaultdict

PARAMETERS_SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NamingError(Exception):
    pass


def logical_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except FileNotFoundError:
        raise NamingError(f"{path}: no such netlist") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(path, lines):
    """The .subckt line and the lines of the first subcircuit in a netlist."""
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise NamingError(f"{path}: no .subckt line")
    start = starts[0]
    ends = [index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends")]
    if not ends:
        raise NamingError(f"{path}: the subcircuit has no .ends line")
    return start, ends[0]


def transistor(path, line):
    """(name, [d, g, s, b], model, {parameter: value}) of a kit transistor line, or None."""
    words = line.split("$")[0].split()
    if len(words) < 6 or words[0][0] not in "xXmM" or "mos" not in words[5].lower():
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NamingError(f"{path}: unreadable parameter '{word}' in '{line}'")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NamingError(f"{path}: no {key}= in '{line}'")
    return words[0], words[1:5], words[5].lower(), parameters


def size(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = value.lower()
    try:
        if text[-1] in scale:
            return round(float(text[:-1]) * scale[text[-1]], 15)
        return round(float(text), 15)
    except (ValueError, IndexError):
        raise NamingError(f"unreadable size '{value}'") from None


def key(nets, model, parameters):
    drain, gate, source, bulk = nets
    return model, gate, bulk, tuple(sorted((drain, source))), size(parameters["w"]), size(parameters["l"])


def schematic_groups(path):
    lines = logical_lines(path)
    start, end = subcircuit(path, lines)
    groups = defaultdict(list)
    for line in lines[start + 1:end]:
        found = transistor(path, line)
        if found:
            name, nets, model, parameters = found
            groups[key(nets, model, parameters)].append((name, nets))
    if not groups:
        raise NamingError(f"{path}: the subcircuit holds no transistor")
    return groups


def renamed(path, line, name, nets, wanted_nets):
    words = line.split("$")[0].split()
    parameters = words[6:]
    if nets[0] != wanted_nets[0]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        turned = []
        for word in parameters:
            parameter, _, value = word.partition("=")
            turned.append(f"{PARAMETERS_SWAPPED.get(parameter.lower(), parameter)}={value}")
        parameters = turned
    if nets != wanted_nets:
        raise NamingError(f"{path}: {words[0]} cannot be turned to the nets of {name}")
    return " ".join([name, *nets, words[5], *parameters])


def name_devices(extracted, schematic):
    # Parallel units are interchangeable, so each takes the next name of its group.
    groups = schematic_groups(schematic)
    lines = logical_lines(extracted)
    start, end = subcircuit(extracted, lines)
    output, dummies = [], 0
    for index, line in enumerate(lines):
        found = transistor(extracted, line) if start < index < end else None
        if not found:
            output.append(line)
            continue
        name, nets, model, parameters = found
        group = groups.get(key(nets, model, parameters))
        if group:
            twin, twin_nets = group.pop(0)
            output.append(renamed(extracted, line, twin, nets, twin_nets))
        # A transistor with every terminal on one net is a dummy.
        elif len(set(nets)) == 1:
            dummies += 1
            output.append(" ".join([f"xdummy{dummies}", *line.split()[1:]]))
        else:
            raise NamingError(f"{extracted}: {name} ({model} on {' '.join(nets)}) has no twin in {schematic}")
    left = [name for group in groups.values() for name, _ in group]
    if left:
        raise NamingError(f"{extracted}: no extracted device for {', '.join(left[:6])}" + " and more" * (len(left) > 6))
    header = f"* {lines[start].split()[1]}, Magic's extraction with the schematic's device names (scripts/name_devices.py)"
    return [header] + output[start:], dummies


def main(argv):
    if len(argv) != 4:
        print("usage: name_devices.py EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    try:
        lines, dummies = name_devices(argv[1], argv[2])
    except NamingError as error:
        print(f"name_devices.py: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"name_devices.py: named the devices of {argv[1]} after {argv[2]} ({dummies} dummies) into {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
