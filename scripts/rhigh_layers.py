#!/usr/bin/env python3
# rhigh implant layers for Magic's GDS

import os
import sys

from layout_rules import LAYERS, RuleError, flat_region, read_layout

NSD = LAYERS["nSD"]
EXTBLOCK = LAYERS["EXTBlock"]


class LayerError(Exception):
    pass


def say(text):
    print(f"rhigh_layers: {text}", flush=True)


def add_layers(layout, cell):
    """Copy the pSD over each rhigh body onto nSD and EXTBlock; return the number of bodies."""
    for name in ("nSD", "EXTBlock"):
        if not flat_region(layout, cell, name).is_empty():
            raise LayerError(f"layer {name} ({LAYERS[name][0]}/{LAYERS[name][1]}) is drawn already; "
                             "run this on the GDS that Magic wrote")
    bodies = flat_region(layout, cell, "PolyRes")
    if bodies.is_empty():
        return 0
    implant = flat_region(layout, cell, "pSD").interacting(bodies)
    if (bodies - implant).count():
        raise LayerError("a PolyRes shape lies outside pSD, so it is no rhigh from the kit's generator")

    # Refuse an implant that a transistor or a tie shares, since nSD would cover it too
    shared = implant.interacting(flat_region(layout, cell, "Activ"))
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
