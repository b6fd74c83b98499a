#!/usr/bin/env python3
# Latch-up tie distance and wide-metal spacing

import os
import sys

import numpy as np
import klayout.db as db


class RuleError(Exception):
    pass


# GDS layers, numbered and named as in the kit's KLayout layer properties
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# Wide-line space rules, named and valued as in the kit's KLayout DRC deck (Metal1 5.16, Metaln 5.17,
# TopMetal2 5.25).
# Layer, rule, width above, parallel run above, required space and neighbour reach, in um.
WIDE_RULES = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22, 5.0),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6, 5.0),
] + [
    (f"Metal{n}", f"M{n}.{rule}", width, run, space, 5.0)
    for n in (2, 3, 4, 5)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0, 20.0),
]

# LU.b search, which stops once the largest distance is known to 1 nm
TOLERANCE_UM = 0.001
MAX_LEVELS = 100
MAX_PIECES = 500_000
CHUNK = 2_000_000

GDS_HEADER = b"\x00\x06\x00\x02"


def say(text):
    print(f"layout_rules: {text}", flush=True)


# Layout reading

def read_layout(path, top_name=None):
    """Read a GDS file and return its layout and the top cell to measure."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file (was the layout written?)")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file (no GDS header record at its start)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells ({' '.join(tops) or 'none'}); name the one to measure")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {top_name} (top cells: {' '.join(tops) or 'none'})")
    return layout, cell


def flat_region(layout, cell, name):
    """Every shape of one layer under the cell, flattened and merged."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def trapezoids(region, dbu):
    """Convex pieces of a region as corner arrays (bottom left, bottom right, top right, top left) in um."""
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            bottom = min(y for _, y in points)
            top = max(y for _, y in points)
            low = [x for x, y in points if y == bottom]
            high = [x for x, y in points if y == top]
            pieces.append([(min(low), bottom), (max(low), bottom), (max(high), top), (min(high), top)])
    return np.array(pieces, dtype=float).reshape(-1, 4, 2) * dbu


# LU.b

def substrate_layers(layout, cell):
    """N+ Activ and pSD ties outside NWell, derived as the kit's KLayout DRC deck does for LU.b (Latch-up, 7.2)."""
    activ = flat_region(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError(f"cell {cell.name}: no Activ ({LAYERS['Activ'][0]}/{LAYERS['Activ'][1]}) at all, so LU.b cannot be measured")
    psd = flat_region(layout, cell, "pSD")
    outside = flat_region(layout, cell, "NWell") + flat_region(layout, cell, "PWell.block")

    # The deck also cuts a 1 nm ring along DigiSub edges out of the PWell; it moves no distance
    # by more than 1 nm, so it is left out here.
    nplus = (activ - (psd + flat_region(layout, cell, "nSD.block"))) - outside
    ties = (activ & psd) - outside
    return nplus, ties


def tie_distances(points, ties):
    """Distance from each point to each convex tie piece (zero inside), as a points by pieces array."""
    edges = np.concatenate([ties, np.roll(ties, -1, axis=1)], axis=2).reshape(-1, 4)
    starts = np.arange(0, len(edges), 4)
    x1, y1, x2, y2 = (edges[:, k][None, :] for k in range(4))
    dx, dy = x2 - x1, y2 - y1
    length2 = np.maximum(dx * dx + dy * dy, 1e-30)

    result = np.empty((len(points), len(ties)))
    step = max(1, CHUNK // len(edges))
    for first in range(0, len(points), step):
        px = points[first:first + step, 0][:, None]
        py = points[first:first + step, 1][:, None]

        # nearest point on each edge
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
        nearest = np.minimum.reduceat(np.hypot(px - (x1 + t * dx), py - (y1 + t * dy)), starts, axis=1)

        # count crossings of a ray towards +x to find the points inside
        straddles = (y1 > py) != (y2 > py)
        crossing_x = x1 + (py - y1) * dx / np.where(dy == 0, 1.0, dy)
        crossings = np.add.reduceat((straddles & (px < crossing_x)).astype(int), starts, axis=1)

        result[first:first + step] = np.where(crossings % 2 == 1, 0.0, nearest)
    return result


def bounds(pieces, ties):
    """Bounds on the largest distance to the nearest tie over each convex piece.

    The distance to one convex tie peaks at a corner of a convex piece, and the distance to the
    nearest tie is at most that of any one tie or the mean of any two. The mean makes the bound
    exact between two parallel ties, where a long midline is equally far from both.
    """
    lower = np.empty(len(pieces))
    upper = np.empty(len(pieces))
    where = np.empty((len(pieces), 2))
    step = max(1, CHUNK // (4 * len(ties)))
    for first in range(0, len(pieces), step):
        corners = pieces[first:first + step]
        count = len(corners)
        distance = tie_distances(corners.reshape(-1, 2), ties).reshape(count, 4, len(ties))

        nearest = distance.min(axis=2)
        pick = nearest.argmax(axis=1)
        lower[first:first + count] = nearest[np.arange(count), pick]
        where[first:first + count] = corners[np.arange(count), pick]

        # single ties, then the pairs among the three closest
        peak = distance.max(axis=1)
        bound = peak.min(axis=1)
        close = np.argsort(peak, axis=1)[:, :3]
        chosen = np.take_along_axis(distance, close[:, None, :], axis=2)
        for j, k in ((0, 1), (0, 2), (1, 2)):
            if k < chosen.shape[2]:
                bound = np.minimum(bound, ((chosen[:, :, j] + chosen[:, :, k]) / 2).max(axis=1))
        upper[first:first + count] = bound
    return lower, upper, where


def split(pieces):
    """Halve each trapezoid across its longer extent."""
    bottom_left, bottom_right, top_right, top_left = (pieces[:, k] for k in range(4))
    height = top_left[:, 1] - bottom_left[:, 1]
    width = np.maximum(bottom_right[:, 0] - bottom_left[:, 0], top_right[:, 0] - top_left[:, 0])
    across = (height >= width)[:, None]

    # cut at half height, or through the middles of the bottom and top
    left_middle = (bottom_left + top_left) / 2
    right_middle = (bottom_right + top_right) / 2
    bottom_middle = (bottom_left + bottom_right) / 2
    top_middle = (top_left + top_right) / 2
    first = np.where(across[:, None], np.stack([bottom_left, bottom_right, right_middle, left_middle], axis=1),
                     np.stack([bottom_left, bottom_middle, top_middle, top_left], axis=1))
    second = np.where(across[:, None], np.stack([left_middle, right_middle, top_right, top_left], axis=1),
                      np.stack([bottom_middle, bottom_right, top_right, top_middle], axis=1))
    return np.concatenate([first, second])


def farthest_from_ties(nplus, ties, dbu):
    """Largest distance from any point of the N+ region to the nearest tie, and where it lies."""
    tie_pieces = trapezoids(ties, dbu)
    pieces = trapezoids(nplus, dbu)
    best = -1.0
    where = None

    for level in range(MAX_LEVELS):
        lower, upper, corner = bounds(pieces, tie_pieces)
        pick = int(lower.argmax())
        if lower[pick] > best:
            best = float(lower[pick])
            where = corner[pick]

        # keep the pieces that could still beat the bound
        pieces = pieces[upper > best + TOLERANCE_UM]
        if len(pieces) == 0:
            return best, where
        if 2 * len(pieces) > MAX_PIECES:
            high = max(float(upper.max()), best + TOLERANCE_UM)
            raise RuleError(f"LU.b search needs over {MAX_PIECES} pieces at level {level}; distance known only "
                            f"as {best:.3f} to {high:.3f} um")
        pieces = split(pieces)

    raise RuleError(f"LU.b search did not close within {MAX_LEVELS} levels; distance known only from "
                    f"{best:.3f} um")


def measure_lu_b(layout, cell):
    dbu = layout.dbu
    nplus, ties = substrate_layers(layout, cell)
    say(f"LU.b: {nplus.count()} N+ areas and {ties.count()} substrate ties outside NWell")
    if nplus.is_empty():
        raise RuleError(f"cell {cell.name}: no N+ Activ outside NWell, so LU.b cannot be measured")
    if ties.is_empty():
        raise RuleError(f"cell {cell.name}: N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell), "
                        "so every N+ area breaks LU.b")

    distance, where = farthest_from_ties(nplus, ties, dbu)
    say(f"LU.b: farthest N+ point at ({where[0]:.3f}, {where[1]:.3f}) um")
    print(f"lu_b_max_um = {distance:.3f}", flush=True)


# Wide-metal spacing

def figure_name(layer, rule):
    prefix = "wide10" if rule.endswith(".f") else "wide"
    return f"{prefix}_space_{layer.lower()}"


def smallest_wide_space(metal, wide, run_um, reach_um, dbu):
    """Smallest space between a wide part and any metal facing it over a run longer than run_um."""
    run = int(round(run_um / dbu)) + 1
    reach = int(round(reach_um / dbu))
    pairs = metal.separation_check(wide, reach, False, db.Region.Projection, None, run, None)
    spaces = [pair.distance() for pair in pairs.each()]
    return min(spaces) * dbu if spaces else None


def measure_wide_space(layout, cell):
    dbu = layout.dbu
    regions = {name: flat_region(layout, cell, name) for name in {rule[0] for rule in WIDE_RULES}}
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {cell.name}: no shapes on Metal1 to Metal5 or TopMetal2, so wide-metal spacing cannot be measured")
    inductor = flat_region(layout, cell, "IND")

    margins = []
    for layer, rule, width_um, run_um, space_um, reach_um in WIDE_RULES:
        label = f"{layer} {rule} (wider than {width_um:g} um, run above {run_um:g} um, {space_um:g} um required)"
        metal = regions[layer]
        if metal.is_empty():
            say(f"{label}: no shapes on {layer}")
            continue

        # open by half the width to keep the parts wider than it, as the deck does
        half = int(round(width_um / 2 / dbu))
        body = metal - inductor if layer == "TopMetal2" else metal
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            say(f"{label}: no line wider than {width_um:g} um")
            continue

        space = smallest_wide_space(metal, wide, run_um, reach_um, dbu)
        if space is None:
            say(f"{label}: no wide line has a neighbour within {reach_um:g} um over such a run")
            continue
        margin = space - space_um
        margins.append(margin)
        say(f"{label}: smallest space {space:.3f} um")
        name = figure_name(layer, rule)
        print(f"{name}_um = {space:.3f}", flush=True)
        print(f"{name}_margin_um = {margin:.3f}", flush=True)

    if margins:
        print(f"wide_space_margin_um = {min(margins):.3f}", flush=True)
    else:
        say("no wide line has a neighbour on any metal layer, so wide_space_margin_um is not printed")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = argv[1]
    top_name = argv[2] if len(argv) == 3 else None

    try:
        say(f"reading {path}")
        layout, cell = read_layout(path, top_name)
        say(f"cell {cell.name}, database unit {layout.dbu:g} um")
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1

    # measure both rules, then fail if either could not be measured
    failed = False
    for measure in (measure_lu_b, measure_wide_space):
        try:
            measure(layout, cell)
        except RuleError as error:
            print(f"layout_rules: error: {error}", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
