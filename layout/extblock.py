# ------------------------------------------------------------------
# extblock.py   Add EXTBlock over rppd bodies in a Magic GDS
# ------------------------------------------------------------------

# Magic writes the rppd body as layer 128/0 alone. The kit's LVS and
# DRC decks see a resistor only under EXTBlock (111/0), so each cell
# gets 111/0 over its body and the poly heads that touch it, merged and
# grown by 0.18 um.

import sys

import klayout.db as db

BODY     = (128, 0)
POLY     = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    body     = layout.layer(*BODY)
    poly     = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    grow     = int(round(GROW_UM / layout.dbu))

    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (bodies + heads).merged().sized(grow)
        cell.shapes(extblock).insert(cover)
        marked += 1

    layout.write(target)
    return marked


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    count = add_extblock(sys.argv[1], sys.argv[2])
    print(f"extblock: {count} cells marked")
