#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's layer table
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TOP = "core"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(TOP)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def latchup(path, distance, where="left", nwell=False):
    """An N+ area of 2 um by 2 um whose farthest point lies the given distance from a 1 um by 2 um tie
    (left or right of it, or diagonally below), or an N+ strip whose far end lies that distance from a
    tie at its near end."""
    layout, cell = new_layout()
    if where == "strip":
        draw(layout, cell, ACTIV, 0, 0, distance - 1, 2)
        tie = (-2, 0, -1, 2)
    elif where == "diagonal":
        offset = round(distance / math.sqrt(2), 3)
        draw(layout, cell, ACTIV, 0, 0, 2, 2)
        tie = (2 - offset - 1, 2 - offset - 2, 2 - offset, 2 - offset)
    elif where == "left":
        draw(layout, cell, ACTIV, 0, 0, 2, 2)
        tie = (2 - distance - 1, 0, 2 - distance, 2)
    else:
        draw(layout, cell, ACTIV, 0, 0, 2, 2)
        tie = (distance, 0, distance + 1, 2)
    draw(layout, cell, ACTIV, *tie)
    draw(layout, cell, PSD, tie[0] - 0.2, tie[1] - 0.2, tie[2] + 0.2, tie[3] + 0.2)
    if nwell:
        draw(layout, cell, NWELL, -0.5, -0.5, 2.5, 2.5)
    layout.write(str(path))


def spacing(path, layer, narrow, wide, space, run, wide_first=True):
    """A wide line and a narrow line side by side, the narrow one as long as the parallel run and the
    wide one longer at both ends, so that the run is set by the narrow line alone."""
    layout, cell = new_layout()
    margin = max(1.0, run / 10)
    left_width, right_width = (wide, narrow) if wide_first else (narrow, wide)
    left_length, right_length = (run + 2 * margin, run) if wide_first else (run, run + 2 * margin)
    left_bottom, right_bottom = (0, margin) if wide_first else (margin, 0)
    draw(layout, cell, METALS[layer], 0, left_bottom, left_width, left_bottom + left_length)
    right = left_width + space
    draw(layout, cell, METALS[layer], right, right_bottom, right + right_width, right_bottom + right_length)
    layout.write(str(path))


def empty(path):
    layout, _ = new_layout()
    layout.write(str(path))


def garbled(path):
    path.write_bytes(bytes(range(256)) * 8)


def truncated(path):
    spacing(path, "Metal1", 0.2, 0.31, 0.21, 1.1)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    latchup(folder / "latchup_pass.gds", 19.9)
    latchup(folder / "latchup_fail.gds", 20.1)
    spacing(folder / "metal1_pass.gds", "Metal1", 0.2, 0.31, 0.23, 1.1)
    spacing(folder / "metal1_fail.gds", "Metal1", 0.2, 0.31, 0.21, 1.1)
