#!/usr/bin/env python3
"""LU.b of the SG13G2 Layout Rules, section 7.2 (Latch-up): max. space from any portion of N+Activ
inside PWell to a pSD-PWell tie is 20.00 um."""
import math
import sys

import klayout.db as db

from kit_layers import RuleInputError, arguments, default_layer_table, layer_numbers, open_top, place, region

LIMIT_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


def disk(radius):
    # 720 vertices on the circle keep the polygon within 0.4 nm of it, below the 1 nm grid
    points = [db.Point(round(radius * math.cos(math.pi * k / 360)), round(radius * math.sin(math.pi * k / 360)))
              for k in range(720)]
    return db.Polygon(points)


def check(gds, top_name, layer_table):
    numbers = layer_numbers(layer_table, LAYERS)
    layout, top = open_top(gds, top_name)
    shapes = {name: region(layout, top, numbers[name]) for name in LAYERS}
    if shapes["Activ.drawing"].is_empty():
        raise RuleInputError(f"cell {top_name} has no Activ, so LU.b has nothing to measure")

    # derived as in the kit's deck, p-well being wherever no n-well or p-well block is drawn
    no_pwell = shapes["NWell.drawing"] + shapes["PWell.block"]
    nactiv = shapes["Activ.drawing"] - (shapes["pSD.drawing"] + shapes["nSD.block"])
    nplus = nactiv - no_pwell
    ties = (shapes["Activ.drawing"] & shapes["pSD.drawing"]) - no_pwell

    reach = ties.minkowski_sum(disk(LIMIT_UM / layout.dbu))
    reach.merge()
    far = nplus - reach

    messages = [f"LU.b: N+Activ at {place(layout, polygon.bbox())} is more than {LIMIT_UM:g} um "
                f"from a pSD-PWell tie" for polygon in far.each()]
    summary = (f"LU.b: N+Activ areas in p-well {nplus.count()}, substrate ties {ties.count()}, "
               f"violations {len(messages)}")
    return messages, summary


def main():
    options = arguments("LU.b substrate-tie distance check")
    try:
        messages, summary = check(options.gds, options.top, options.layers or default_layer_table())
    except RuleInputError as error:
        print(f"error: {error}")
        return 2
    for message in messages:
        print(message)
    print(summary)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
