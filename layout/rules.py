"""Latch-up reach and wide-metal spacing"""

# run as: python3 layout/rules.py build/gds/*.gds

import sys

import klayout.db as db

TIE_REACH = 20.0
REACH_STEP = 0.5

# layer, (number, datatype), wider than, space, run above (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", (8, 0), 10.0, 0.6, 10.0),
]
for level, number in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES.append((f"M{level}.e", (number, 0), 0.39, 0.24, 1.0))
    WIDE_RULES.append((f"M{level}.f", (number, 0), 10.0, 0.6, 10.0))
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (60, 0)


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, cell):
    """N+ Activ in the substrate that lies beyond 20 um of every substrate tie (LU.b)."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    digisub = flat(layout, cell, DIGISUB)

    # derive the kit's N+ FET Activ and ptap, as its deck does
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - nwell
    pwell -= digisub - digisub.sized(-1)
    nactive = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ptap = activ & psd & pwell

    # Grow the ties in 0.5 um octagon steps, as the kit does, to follow a circle. The kit's deck
    # flags only an area that no grown tie touches; every part is checked here.
    reach = ptap
    grown = 0.0
    while grown < TIE_REACH - 1e-9:
        reach = reach.sized(um(layout, REACH_STEP), 2)
        grown += REACH_STEP
    return nactive - reach


def wide_spacing(layout, cell):
    """Edge pairs closer than each wide-line rule allows, by rule."""
    found = []
    for rule, layer, width, space, run in WIDE_RULES:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, um(layout, space), False, db.Region.Euclidian, None,
                                       um(layout, run) + 1)
        found.extend((rule, pair) for pair in pairs.each())
    return found


def check(path):
    """Violations of one GDS as (cell, rule, x, y) tuples."""
    layout = db.Layout()
    layout.read(path)
    tops = list(layout.top_cells())
    if not tops:
        raise ValueError("no top cell")
    violations = []
    for cell in tops:
        for polygon in latchup(layout, cell).each():
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            violations.append((cell.name, "LU.b", centre.x, centre.y))
        for rule, pair in wide_spacing(layout, cell):
            centre = pair.bbox().center().to_dtype(layout.dbu)
            violations.append((cell.name, rule, centre.x, centre.y))
    return violations


def main(paths):
    if not paths:
        print("rules: no GDS given", file=sys.stderr)
        return 2
    latchup_count = spacing_count = 0
    failed = []
    for path in paths:
        print(f"rules: checking {path}", file=sys.stderr, flush=True)
        try:
            violations = check(path)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"rules: can't read {path}: {error}", file=sys.stderr)
            failed.append(path)
            continue
        for cell, rule, x, y in violations:
            print(f"rules: {cell} {rule} at ({x:.3f}, {y:.3f})", file=sys.stderr)
            if rule == "LU.b":
                latchup_count += 1
            else:
                spacing_count += 1

    # Print no figures after a missing GDS, so a partial count can never pass.
    if failed:
        print(f"rules: {len(failed)} of {len(paths)} GDS files missing or unreadable", file=sys.stderr)
        return 1
    print(f"lu_b_violations = {latchup_count}")
    print(f"wide_spacing_violations = {spacing_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
