#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules of SG13G2."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers from the kit's layer table (sg13g2.lyp, layers_def.drc). The kit's deck
# derives N+ active as Activ not covered by pSD or nSD:block, and a substrate tie (ptap)
# as Activ under pSD in the p-well, where the p-well is everything outside NWell and
# PWell:block. A tie here must also carry a contact, which is stricter than the deck.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
SHORT_NAMES = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5",
               "TopMetal2": "TM2"}

LATCHUP_DISTANCE = 20.0

# (rule, layers, space, line wider than, parallel run above), all in um
SPACING_RULES = [
    ("e", ["Metal1"], 0.22, 0.30, 1.0),
    ("e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 0.60, 10.0, 10.0),
    ("bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]

# sides of the polygon that stands in for a circle in the latch-up reach
CIRCLE_SIDES = 256


class RuleError(Exception):
    """A layout that can't be checked."""


def load(path, top_name=None):
    """Read a layout and pick its top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs one top cell, has {names}")
    return layout, tops[0]


def region(layout, cell, layer):
    """Every polygon of one GDS layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    try:
        shapes = db.Region(cell.begin_shapes_rec(index))
    except RuntimeError as error:
        raise RuleError(f"cannot read layer {layer[0]}/{layer[1]}: {error}") from error
    return shapes.merged()


def circle(radius_dbu):
    """A polygon inscribed in a circle, so the reach it gives is never too long."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup_violations(layout, cell, distance=LATCHUP_DISTANCE):
    """Parts of N+ active in the substrate farther than distance from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    cont = region(layout, cell, CONT)
    psd = region(layout, cell, PSD)
    nsd_block = region(layout, cell, NSD_BLOCK)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)

    # split active into N+ and P+
    n_active = activ - (psd + nsd_block)
    p_active = activ & psd

    # keep what sits in the substrate
    outside_wells = (nwell + pwell_block).merged()
    n_substrate = n_active - outside_wells
    ties = (p_active - outside_wells).interacting(cont)

    # grow every tie by the distance
    reach = db.Region()
    radius = round(distance / layout.dbu)
    shape = circle(radius)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(shape, False))
    reach.merge()
    return [polygon.bbox() for polygon in (n_substrate - reach).each()]


def wide_part(metal, width_um, dbu):
    """Parts of a metal that are wider than width_um."""
    half = round(width_um / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def spacing_violations(layout, cell, layer, space, width, run):
    """Edge pairs closer than space between a metal and its wide lines over a run above run."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    wide = wide_part(metal, width, dbu)
    if wide.is_empty():
        return []

    # Check without shielding, because a wide line's own edges sit on the metal's edges and
    # would otherwise hide every space between two wide lines. The run counts strictly above
    # its value, as in the kit's deck.
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Projection, None,
        round(run / dbu) + 1, None, False)
    boxes = {pair.bbox() for pair in pairs.each()}
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def check(path, top_name=None, out=sys.stdout):
    """Print every violation and return how many there were."""
    layout, cell = load(path, top_name)
    dbu = layout.dbu
    print(f"checking {cell.name} in {path}", file=out)

    def place(box):
        return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")

    total = 0
    boxes = latchup_violations(layout, cell)
    print(f"LU.b: {len(boxes)} N+ areas farther than {LATCHUP_DISTANCE:g} um "
          "from a substrate tie", file=out)
    for box in boxes:
        print(f"  LU.b {place(box)}", file=out)
    total += len(boxes)

    for suffix, names, space, width, run in SPACING_RULES:
        for name in names:
            rule = f"{SHORT_NAMES[name]}.{suffix}"
            boxes = spacing_violations(layout, cell, METALS[name], space, width, run)
            print(f"{rule}: {len(boxes)} spaces on {name} under {space:g} um beside a line "
                  f"wider than {width:g} um over a run above {run:g} um", file=out)
            for box in boxes:
                print(f"  {rule} {place(box)}", file=out)
            total += len(boxes)

    print(f"violations = {total}", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    args = parser.parse_args(argv)
    try:
        total = check(args.gds, args.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
