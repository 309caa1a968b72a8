#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules.py  latch-up tie reach and wide-metal spacing
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

# ---- layers (sg13g2.lyp, layers_def.drc) -------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# A layout with no shapes on any of these cannot be judged.
CHECKED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# ---- rule values (sg13g2_tech_default.json) ----------------------------------

LU_B_REACH = 20.0    # um, LU_b
LU_B_STEP  = 0.5     # um, sizing step of the kit deck
GRID       = 0.001   # um, added to a run limit so that the run must exceed it

# A line wider than "width" needs "space" to any shape of its layer that faces
# it over a run longer than "run". Lines over the excluded layer are not wide.
#   rule      layer        width   run   space  excluded
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22, None),
    ("M1.f",   "Metal1",    10.00,  10.0,  0.60, None),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24, None),
    ("M2.f",   "Metal2",    10.00,  10.0,  0.60, None),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24, None),
    ("M3.f",   "Metal3",    10.00,  10.0,  0.60, None),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24, None),
    ("M4.f",   "Metal4",    10.00,  10.0,  0.60, None),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24, None),
    ("M5.f",   "Metal5",    10.00,  10.0,  0.60, None),
    ("TM2.bR", "TopMetal2",  5.00,  50.0,  5.00, "IND"),
]

RULES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]

OCTAGON = 1          # Region.sized mode of the deck's octagon_limit


class RuleError(Exception):
    pass


# ---- layout ------------------------------------------------------------------

def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({str(error).strip()})") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: layout holds no cells")
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no cell named {top}")
    return layout, cell


def flat_layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return shapes


# ---- LU.b --------------------------------------------------------------------

def latchup_b(shapes, extent, dbu):
    """N+ active in p-well with any part beyond the reach of a contacted p-well tie."""
    grid = max(1, round(GRID / dbu))
    digisub = shapes["DigiSub"]
    digisub_edge = digisub - digisub.sized(-grid)
    pwell = db.Region(extent) - shapes["PWell.block"] - shapes["NWell"] - digisub_edge

    activ = shapes["Activ"]
    nactiv = activ - (shapes["pSD"] + shapes["nSD.block"])
    pactiv = activ & shapes["pSD"]
    ptap = pactiv & pwell
    nact_fet = nactiv & pwell

    # Only a tap with a contact under Metal1 is a tie. The deck takes any p+
    # active in the p-well, which lets a floating tap pass.
    contacts = ptap & shapes["Cont"] & shapes["Metal1"]
    ties = ptap.interacting(contacts)

    # Grow in the deck's 0.5 um steps rather than at once. The corner rounding
    # of each octagon step adds up, and the reach should match the deck's.
    reach = ties
    grown = 0.0
    while grown < LU_B_REACH:
        reach = reach.sized(round(LU_B_STEP / dbu), OCTAGON)
        grown += LU_B_STEP

    # Every part of an N+ area must be in reach. The deck flags only an area
    # that the reach does not touch at all.
    stray = nact_fet - reach
    return nact_fet.overlapping(stray).count(), stray


# ---- wide-line spacing -------------------------------------------------------

def wide_space(metal, excluded, width, run, space, dbu):
    """Gaps below the space rule between a wide line and any shape beside it."""
    half = round(width / 2 / dbu)
    wide = metal - excluded if excluded is not None else metal
    wide = wide.sized(-half).sized(half)

    # Shielding is off because a wide line's own edge would otherwise hide
    # the gap to a second wide line, which the kit's deck misses as written.
    pairs = metal.separation_check(
        wide, round(space / dbu),
        False, db.Region.Euclidian, None,
        round((run + GRID) / dbu), None,
        False, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.IncludeZeroDistanceWhenTouching,
    )

    # A gap between two wide lines is found from both sides, so the pairs are
    # merged as areas and each gap is counted once.
    gaps = pairs.polygons().merged()
    return gaps.count(), gaps


# ---- rule run ----------------------------------------------------------------

def check(path, top):
    layout, cell = load(path, top)
    dbu = layout.dbu
    shapes = flat_layers(layout, cell)
    if all(shapes[name].is_empty() for name in CHECKED):
        raise RuleError(f"{path}: no shapes in {top} on {', '.join(CHECKED)}")

    results = []
    count, markers = latchup_b(shapes, cell.bbox(), dbu)
    results.append(("LU.b", count, markers))
    for rule, layer, width, run, space, excluded in WIDE_RULES:
        count, markers = wide_space(shapes[layer], shapes.get(excluded), width, run, space, dbu)
        results.append((rule, count, markers))
    return layout, cell, results


def write_markers(path, layout, cell, results):
    database = rdb.ReportDatabase("kit_rules")
    database.top_cell_name = cell.name
    marker_cell = database.create_cell(cell.name)
    to_um = db.CplxTrans(layout.dbu)
    for rule, count, markers in results:
        category = database.create_category(rule)
        category.description = f"{rule}: {count}"
        database.create_items(marker_cell.rdb_id(), category.rdb_id(), to_um, markers)
    database.save(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit latch-up and wide-metal spacing rules")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--rdb", metavar="FILE", help="write the markers to a .lyrdb")
    args = parser.parse_args(argv)

    try:
        layout, cell, results = check(args.layout, args.top)
    except RuleError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        print("kit_rules: FAIL")
        return 2

    for rule, count, _ in results:
        print(f"{rule} = {count}")
    if args.rdb:
        write_markers(args.rdb, layout, cell, results)

    passed = all(count == 0 for _, count, _ in results)
    print(f"kit_rules: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
