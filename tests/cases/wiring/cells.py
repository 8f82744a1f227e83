# ----------------------------------------------------------------------------
# cells.py
# Small GDS cells with known resistance for the wiring mesh
# ----------------------------------------------------------------------------
#
# Usage: cells.py FOLDER
#
# strip:   Metal3, 10 um by 1 um
# via:     Metal1 and Metal2 strips overlapping at one end under four Via1
# channel: Activ crossed by GatPoly, with Metal1 on Cont at each end

import sys
from pathlib import Path

import klayout.db as db


def box(cell, layout, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def main(folder):
    layout = db.Layout()
    layout.dbu = 0.001

    strip = layout.create_cell("strip")
    box(strip, layout, (30, 0), 0, 0, 10, 1)

    via = layout.create_cell("via")
    box(via, layout, (8, 0), 0, 0, 2, 1)
    box(via, layout, (10, 0), 1, 0, 3, 1)
    for x in (1.1, 1.5):
        for y in (0.1, 0.6):
            box(via, layout, (19, 0), x, y, x + 0.19, y + 0.19)

    channel = layout.create_cell("channel")
    box(channel, layout, (1, 0), 0, 0, 3, 1)
    box(channel, layout, (5, 0), 1.3, -0.2, 1.7, 1.2)
    for x in (0.2, 2.6):
        box(channel, layout, (6, 0), x, 0.4, x + 0.16, 0.56)
        box(channel, layout, (8, 0), x - 0.1, 0.3, x + 0.26, 0.66)

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "cells.gds"))


if __name__ == "__main__":
    main(Path(sys.argv[1]))
