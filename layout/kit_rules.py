#!/usr/bin/env python3
# ==========================================================================
# kit_rules.py : latch-up reach and wide-metal spacing on a GDS
# ==========================================================================
"""Measure LU.b and the wide-line spacing rules of SG13G2 on one cell.

Usage: kit_rules.py GDS [TOPCELL]

Prints one figure a line as `name = value`, then `kit_rules = pass` or
`kit_rules = fail`. Exits 0 on pass, 1 on a violation, 2 when the layout
cannot be measured.
"""
import math
import sys

import klayout.db as db

# --------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# --------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

MEASURED = (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)

# --------------------------------------------------------------------------
# Rule values (um)
# --------------------------------------------------------------------------
LU_B_REACH_UM = 20.0
LU_B_STEP_UM  = 0.01
DISC_SIDES    = 64

# name, layers, width above, parallel run above, minimum space
WIDE_SPACE_RULES = (
    ("m1_wide",   (METAL1,),                         0.30,  1.0, 0.22),
    ("mx_wide",   (METAL2, METAL3, METAL4, METAL5),  0.39,  1.0, 0.24),
    ("mx_wide10", (METAL2, METAL3, METAL4, METAL5), 10.0,  10.0, 0.60),
    ("tm2_wide",  (TOPMETAL2,),                      5.0,  50.0, 5.0),
)


class KitRulesError(Exception):
    pass


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------
def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRulesError(f"cannot read {path}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise KitRulesError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise KitRulesError(f"{path} needs a top cell name (top cells: {names})")
        cell = tops[0]

    if not any(not layer(layout, cell, spec).is_empty() for spec in MEASURED):
        raise KitRulesError(f"cell {cell.name} has no shape on Activ or any metal")
    return layout, cell


def layer(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# --------------------------------------------------------------------------
# LU.b: N+ Activ in the substrate against pSD substrate ties
# --------------------------------------------------------------------------
def substrate_layers(layout, cell):
    """N+ Activ outside a well and the substrate ties, derived as the kit does."""
    def get(spec):
        return layer(layout, cell, spec)

    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap

    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - (psd + get(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged()


def disc(radius):
    # Vertices sit on the circle, so the reach is at most 0.12 % short.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])


def beyond_reach(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius))


def lu_b(layout, cell):
    """Return (worst distance in um, number of N+ pieces beyond 20 um, N+ areas)."""
    nplus, ties = substrate_layers(layout, cell)
    areas = nplus.count()
    if nplus.is_empty():
        return 0.0, 0, 0
    if ties.is_empty():
        return math.inf, areas, areas

    violations = beyond_reach(nplus, ties, to_dbu(layout, LU_B_REACH_UM)).count()

    # bisect the smallest reach that covers every N+ point
    box = (nplus + ties).bbox()
    low, high = 0, box.width() + box.height()
    step = max(1, to_dbu(layout, LU_B_STEP_UM))
    if beyond_reach(nplus, ties, low).is_empty():
        return 0.0, violations, areas
    while high - low > step:
        middle = (low + high) // 2
        if beyond_reach(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, violations, areas


# --------------------------------------------------------------------------
# Spacing beside wide lines
# --------------------------------------------------------------------------
def wide_space_violations(layout, metal, width_um, run_um, space_um):
    """Count merged markers where metal comes closer than space_um to a wide part."""
    half = to_dbu(layout, width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # Shielding stays off. The wide part's own edges lie on the metal's edges and
    # would otherwise hide every pair of two wide lines.
    pairs = metal.separation_check(wide, to_dbu(layout, space_um),
                                   min_projection=to_dbu(layout, run_um) + 1,
                                   shielded=False)
    return pairs.polygons().merged().count()


def wide_space(layout, cell):
    counts = {}
    for name, specs, width_um, run_um, space_um in WIDE_SPACE_RULES:
        total = 0
        for spec in specs:
            metal = layer(layout, cell, spec)
            if spec == TOPMETAL2:
                metal = metal - layer(layout, cell, IND)
            total += wide_space_violations(layout, metal, width_um, run_um, space_um)
        counts[name] = total
    return counts


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------
def measure(path, top_name=None):
    layout, cell = load(path, top_name)
    worst, lu_b_count, areas = lu_b(layout, cell)
    figures = {
        "cell": cell.name,
        "lu_b_nplus_areas": areas,
        "lu_b_worst_um": "inf" if math.isinf(worst) else f"{worst:.2f}",
        "lu_b_violations": lu_b_count,
    }
    for name, count in wide_space(layout, cell).items():
        figures[f"{name}_space_violations"] = count
    return figures


def passed(figures):
    return all(value == 0 for name, value in figures.items() if name.endswith("_violations"))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except KitRulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        print("kit_rules = error")
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}")
    verdict = passed(figures)
    print(f"kit_rules = {'pass' if verdict else 'fail'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
