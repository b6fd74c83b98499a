#!/usr/bin/env python3
# rhigh implant layers for Magic's GDS

import os
import sys

import klayout.db as db

from layout_rules import RuleError, read_layout

# GDS layers, numbered and named as in the kit's KLayout layer properties
ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


class LayerError(Exception):
    pass


def say(text):
    print(f"rhigh_layers: {text}", flush=True)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def add_layers(layout, cell):
    """Copy the pSD over each rhigh body onto nSD and EXTBlock; return the number of bodies."""
    for layer in (NSD, EXTBLOCK):
        if not region(layout, cell, layer).is_empty():
            raise LayerError(f"layer {layer[0]}/{layer[1]} is drawn already; run this on the GDS that Magic wrote")
    bodies = region(layout, cell, POLYRES)
    if bodies.is_empty():
        return 0
    implant = region(layout, cell, PSD).interacting(bodies)
    if (bodies - implant).count():
        raise LayerError("a PolyRes shape lies outside pSD, so it is no rhigh from the kit's generator")

    # Refuse an implant that a transistor or a tie shares, since nSD would cover it too
    shared = implant.interacting(region(layout, cell, ACTIV))
    if shared.count():
        centre = shared.bbox().center()
        raise LayerError(f"the pSD of a resistor also covers active area near ({centre.x * layout.dbu:.2f}, "
                         f"{centre.y * layout.dbu:.2f}) um; move the resistor away from it")
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(implant)
    return bodies.count()


def main(argv):
    if len(argv) != 2:
        print("usage: rhigh_layers.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        layout, cell = read_layout(path)
        count = add_layers(layout, cell)
    except (LayerError, RuleError) as error:
        print(f"rhigh_layers: {error}", file=sys.stderr)
        return 1

    # Write beside the file, then replace it
    if count:
        partial = path + ".partial.gds"
        layout.write(partial)
        os.replace(partial, path)
    say(f"{path}: nSD and EXTBlock over {count} rhigh bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
