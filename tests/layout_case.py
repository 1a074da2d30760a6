# ------------------------------------------------------------------
# layout_case.py   Small layouts for the rule measurement tests
# ------------------------------------------------------------------

# Usage: layout_case.py CASE OUT.gds. Each case is a list of
# (layer, x1, y1, x2, y2) boxes in um in one top cell named CASE.

import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def wide_and_neighbour(layer, width, gap, run, neighbour_first=False, below=False):
    line = (layer, 0, 0, 5, width)
    if below:
        neighbour = (layer, 1, -gap - 0.3, 1 + run, -gap)
    else:
        neighbour = (layer, 1, width + gap, 1 + run, width + gap + 0.3)
    return [neighbour, line] if neighbour_first else [line, neighbour]


CASES = {
    # Substrate tie 19 um and 21 um from a 1 um N+ area, on either side
    "tie_19":         nplus(0, 0) + tie(20, 0),
    "tie_21":         nplus(0, 0) + tie(22, 0),
    "tie_19_left":    tie(-20, 0) + nplus(0, 0),
    "tie_21_left":    tie(-22, 0) + nplus(0, 0),
    "tie_in_well":    nplus(0, 0) + tie(5, 0) + [(NWELL, 4, -1, 7, 2)],
    "nplus_in_well":  nplus(0, 0) + [(NWELL, -1, -1, 2, 2)],

    # Neighbour beside a 1 um Metal2 line over a 2 um run, above and below
    "m2_023":         wide_and_neighbour(METAL2, 1.0, 0.23, 2.0),
    "m2_025":         wide_and_neighbour(METAL2, 1.0, 0.25, 2.0),
    "m2_023_swapped": wide_and_neighbour(METAL2, 1.0, 0.23, 2.0, neighbour_first=True, below=True),
    "m2_025_swapped": wide_and_neighbour(METAL2, 1.0, 0.25, 2.0, neighbour_first=True, below=True),
    "m2_short_run":   wide_and_neighbour(METAL2, 1.0, 0.23, 0.8),
    "m2_narrow":      wide_and_neighbour(METAL2, 0.38, 0.23, 2.0),

    # Metal1 at 0.21 and 0.23 um, and the 10 um rule at 0.5 um
    "m1_021":         wide_and_neighbour(METAL1, 0.5, 0.21, 2.0),
    "m1_023":         wide_and_neighbour(METAL1, 0.5, 0.23, 2.0),
    "m2_wide_050":    [(METAL2, 0, 0, 20, 11), (METAL2, 2, 11.5, 14, 11.8)],
    "m2_wide_065":    [(METAL2, 0, 0, 20, 11), (METAL2, 2, 11.65, 14, 11.95)],

    # TopMetal2 line of 6 um over a 60 um run at 4 and 6 um
    "tm2_4":          [(TOPMETAL2, 0, 0, 70, 6), (TOPMETAL2, 5, 10, 65, 12)],
    "tm2_6":          [(TOPMETAL2, 0, 0, 70, 6), (TOPMETAL2, 5, 12, 65, 14)],
}


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in CASES[name]:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: layout_case.py CASE OUT.gds, CASE one of {' '.join(CASES)}")
    write(sys.argv[1], sys.argv[2])
