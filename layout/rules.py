# ------------------------------------------------------------------
# rules.py   Latch-up tie distance and wide-metal spacing on a GDS
# ------------------------------------------------------------------

# Usage: rules.py LAYOUT.gds [CELL]
#
# Prints one line for each violation with its place in um, then a
# summary line "rules: N violations in CELL". Exits 0 when there are
# none, 1 when there are some, and 2 when the layout cannot be read.

import sys

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0

# Layer, wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("Metal1",    METAL1,    0.30, 1.0,  0.22),
    ("Metal1",    METAL1,    10.0, 10.0, 0.60),
    ("Metal2",    METAL2,    0.39, 1.0,  0.24),
    ("Metal2",    METAL2,    10.0, 10.0, 0.60),
    ("Metal3",    METAL3,    0.39, 1.0,  0.24),
    ("Metal3",    METAL3,    10.0, 10.0, 0.60),
    ("Metal4",    METAL4,    0.39, 1.0,  0.24),
    ("Metal4",    METAL4,    10.0, 10.0, 0.60),
    ("Metal5",    METAL5,    0.39, 1.0,  0.24),
    ("Metal5",    METAL5,    10.0, 10.0, 0.60),
    ("TopMetal2", TOPMETAL2, 5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------

def tie_distance(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd   = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    cont  = flat(layout, cell, CONT)

    # N+ outside a well, and p+ ties with a contact outside a well
    nplus = (activ - psd) - nwell
    ties  = ((activ & psd) - nwell).interacting(cont)

    reach = ties.sized(um(layout, TIE_REACH_UM))
    found = []
    for polygon in (nplus - reach).each():
        found.append(f"LU.b N+ area outside a well beyond {TIE_REACH_UM:g} um of a substrate tie at "
                     f"{place(layout, polygon.bbox())}")
    return found


# ------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------

def wide_spacing(layout, cell):
    found = []
    for name, layer, width, run, space in WIDE_RULES:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue

        # Opening by half the width keeps the parts wider than it
        half = um(layout, width) // 2
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Pairs closer than the space whose facing run is above the limit
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection,
                                  None, um(layout, run) + 1, None)
        pairs += metal.notch_check(um(layout, space), False, db.Metrics.Projection,
                                   None, um(layout, run) + 1, None)
        for pair in pairs.each():
            touched = [db.Region(edge.bbox().enlarged(1)) & wide for edge in (pair.first, pair.second)]
            if any(not part.is_empty() for part in touched):
                found.append(f"{name} space {pair.distance() * layout.dbu:.3f} um beside a line wider "
                             f"than {width:g} um over a run above {run:g} um (least {space:g}) at "
                             f"{place(layout, pair.bbox())}")
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return cell.name, tie_distance(layout, cell) + wide_spacing(layout, cell)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        name, found = check(*arguments)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"rules: {len(found)} violations in {name}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
