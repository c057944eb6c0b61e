import math
import os
import sys

import klayout.db as db

# LAYERS
# GDS numbers from the SG13G2 Layout Rules (Rev. 0.4), section 2 (Layer Table)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn core has these, so an empty one means a wrong file or layer map
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

# RULES
# LU.b from section 7.2.2 (Additional Rules for Substrate and NWell Ties), with
# N+Activ and the substrate tie derived as in section 4.2 (Special Layer Configuration).
# PWell:block is not read, so PWell is everything outside NWell.
TIE_DISTANCE = 20.0  # um

# Wide-line spaces from sections 5.16 (Metal1), 5.17 (Metal(n=2-5)) and 5.25 (TopMetal2).
# Rule, layer, line width above, parallel run above, minimum space, all in um.
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_LINE_RULES += [
        ("Mn.e", name, 0.39, 1.0, 0.24),
        ("Mn.f", name, 10.0, 10.0, 0.6),
    ]
# TM2.bR is only a recommended rule in the kit, which also skips it inside IND. We apply
# it everywhere and hold the core to it all the same.
WIDE_LINE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

DISK_POINTS = 256


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


# INPUT

def read_cell(path, cell_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{path}: no cell {cell_name}")
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# LU.B

def disk(radius):
    # The polygon encloses the circle and touches it on the axes and diagonals, so no N+
    # within the radius is flagged and the error elsewhere stays below 0.01 percent.
    outer = radius / math.cos(math.pi / DISK_POINTS)
    angles = [2 * math.pi * (k + 0.5) / DISK_POINTS for k in range(DISK_POINTS)]
    return db.Polygon([db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle)))
                       for angle in angles])


def beyond(nplus, ties, radius):
    # Grow the tie edges one by one because Region.minkowski_sum takes minutes on a tie
    # with many holes. N+ never overlaps a tie, so the grown edges alone cover it.
    shape = disk(radius)
    grown = db.Region()
    for edge in ties.edges().interacting(nplus.sized(radius)).each():
        grown.insert(shape.minkowski_sum(edge, False))
    return nplus - grown


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    nwell = shapes(layout, cell, NWELL)
    psd = shapes(layout, cell, PSD)
    nplus = activ - (psd | shapes(layout, cell, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell

    # The kit deck only flags N+ shapes that reach no sized tie at all. We flag any
    # part of N+ beyond the limit, so a long N+ strip can fail here and pass there.
    limit = round(TIE_DISTANCE / dbu)
    far = beyond(nplus, ties, limit)
    count = nplus.interacting(far).count()

    if nplus.is_empty():
        return count, "no N+ outside NWell"
    if ties.is_empty():
        return count, "no substrate tie"

    # Bisect for the largest distance of N+ from a tie, to 1 nm. Only the N+ left bare
    # at the lower bound can set the result, so every step works on that part alone.
    box = nplus.bbox() + ties.bbox()
    step = max(1, round(0.001 / dbu))
    if far.is_empty():
        low, high, last = 0, limit, nplus
    else:
        low, high, last = limit, math.ceil(math.hypot(box.width(), box.height())) + 1, far
    while high - low > step:
        middle = (low + high) // 2
        rest = beyond(last, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, last = middle, rest
    center = next(last.each()).bbox().center()
    return count, (f"worst {high * dbu:.3f} um from a substrate tie "
                   f"(limit {TIE_DISTANCE:g} um) at ({center.x * dbu:.3f}, {center.y * dbu:.3f})")


# WIDE-LINE SPACING

def check_wide_lines(layout, cell):
    dbu = layout.dbu
    count = 0
    worst = None
    for rule, name, width, run, space in WIDE_LINE_RULES:
        metal = shapes(layout, cell, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding is off because the wide part lies on its own line and would hide
        # every gap between two wide lines. The kit deck misses those gaps.
        pairs = metal.separation_check(
            wide, round(space / dbu), metrics=db.Metrics.Projection,
            min_projection=round(run / dbu) + 1, shielded=False)

        # Two wide lines give a mirrored pair per gap, so gaps are counted as merged areas
        count += pairs.polygons().merged().count()
        for pair in pairs.each():
            shortfall = space - pair.distance() * dbu
            if worst is None or shortfall > worst[0]:
                worst = (shortfall, rule, name, pair.distance() * dbu, space, pair.bbox().center())

    if worst is None:
        return count, "no wide line too close"
    _, rule, name, found, space, center = worst
    return count, (f"worst {name} ({rule}) {found:.3f} um, needs {space:g} um, "
                   f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f})")


# MAIN

def main(argv):
    if len(argv) != 3:
        fail("usage: rules.py GDS CELL")
    layout, cell = read_cell(argv[1], argv[2])

    for name, layer in REQUIRED.items():
        if shapes(layout, cell, layer).is_empty():
            fail(f"{argv[1]}: cell {argv[2]} has nothing on {name} {layer[0]}/{layer[1]}")

    violations = 0
    for title, check in (("LU.b", check_latchup), ("wide-line spacing", check_wide_lines)):
        count, worst = check(layout, cell)
        print(f"{title}: {count} violation{'' if count == 1 else 's'}, {worst}")
        violations += count
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
