#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rule_measure.py  Latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------
"""Measure LU.b and the wide-line spacing rules on a GDS.

Usage: rule_measure.py GDS [CELL]

Prints one figure a line as ``name = value`` and exits 1 when a figure
breaks its rule, or 2 when the layout cannot be read or measured.
"""
import math
import pathlib
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
ACTIV        = (1, 0)
PSD          = (14, 0)
NSD_BLOCK    = (7, 21)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
METAL        = {
    "m1":  (8, 0),
    "m2":  (10, 0),
    "m3":  (30, 0),
    "m4":  (50, 0),
    "m5":  (67, 0),
    "tm2": (134, 0),
}

# ---------------------------------------------------------------- rules
LU_B_MAX_UM = 20.0

# layer, rule, wider than, run above, least space (um)
WIDE_LINE_RULES = [
    ("m1",  "e",  0.30,  1.0, 0.22),
    ("m1",  "f", 10.0,  10.0, 0.60),
    ("m2",  "e",  0.39,  1.0, 0.24),
    ("m2",  "f", 10.0,  10.0, 0.60),
    ("m3",  "e",  0.39,  1.0, 0.24),
    ("m3",  "f", 10.0,  10.0, 0.60),
    ("m4",  "e",  0.39,  1.0, 0.24),
    ("m4",  "f", 10.0,  10.0, 0.60),
    ("m5",  "e",  0.39,  1.0, 0.24),
    ("m5",  "f", 10.0,  10.0, 0.60),
    ("tm2", "bR", 5.0,  50.0, 5.00),
]

# A space up to this many times the rule is searched, and a larger one is
# reported as clear of it.
SEARCH_FACTOR = 10.0

# Sides of the polygon that stands in for a circle of the tie distance. Its
# corners lie on the circle, so the distance reads at most 0.2% high.
CIRCLE_SIDES = 64


class MeasureError(Exception):
    pass


def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasureError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise MeasureError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- LU.b
def circle(radius):
    points = [
        db.Point(round(radius*math.cos(2*math.pi*k/CIRCLE_SIDES)),
                 round(radius*math.sin(2*math.pi*k/CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Largest distance in um from N+ in the p-well to a p-well tie."""
    chip = db.Region(cell.bbox())
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise MeasureError("N+ lies in the p-well and there is no p-well tie")

    # bisection on the covering radius, in database units
    low = 0
    box = (nplus + ties).bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 2:
        middle = (low + high) // 2
        covered = ties.minkowski_sum(circle(middle))
        if (nplus - covered).is_empty():
            high = middle
        else:
            low = middle
    return high*layout.dbu


# ---------------------------------------------------------------- wide lines
def wide_line_space(layout, cell, layer, wider_um, run_um, search_um):
    """Smallest space in um beside a line wider than wider_um over a run
    above run_um. None where no line is that wide, infinity where nothing
    lies within search_um of one."""
    dbu = layout.dbu
    metal = region(layout, cell, METAL[layer])
    half = round(wider_um/2/dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # The separation check skips a wide line facing another wide line, so
    # the wide lines are also checked against each other.
    reach, run = round(search_um/dbu), round(run_um/dbu) + 1
    pairs = [*metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None).each(),
             *wide.space_check(reach, False, db.Metrics.Euclidian, None, run, None).each()]
    distances = [pair.distance() for pair in pairs]
    if not distances:
        return math.inf
    return min(distances)*dbu


# ---------------------------------------------------------------- report
def measure(path, cell_name=None):
    """Figures as (name, value or None, limit, passes)."""
    layout, cell = load(path, cell_name)
    figures = []

    distance = tie_distance(layout, cell)
    figures.append(("lu_b_tie_distance_um", distance, LU_B_MAX_UM,
                    distance is None or distance <= LU_B_MAX_UM))

    for layer, rule, wider, run, least in WIDE_LINE_RULES:
        space = wide_line_space(layout, cell, layer, wider, run, SEARCH_FACTOR*least)
        figures.append((f"{layer}_{rule}_space_um", space, least,
                        space is None or space >= least))
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        figures = measure(*argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for name, value, limit, passes in figures:
        if value is None:
            text = "absent"
        elif math.isinf(value):
            text = "clear"
        else:
            text = f"{value:.3f}"
        verdict = "ok" if passes else "FAIL"
        print(f"{name:<24} = {text:<12} ; limit {limit:g} um, {verdict}")
        failed |= not passes
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
