#!/usr/bin/env python3
"""Wide-line spacing of the SG13G2 Layout Rules: M1.e and M1.f (section 5.16, Metal1), Mn.e and Mn.f
(section 5.17, Metaln) and TM2.bR (section 5.25, TopMetal2). Each is the min. space of lines if at
least one line is wider than a width and the parallel run is more than a length."""
import sys

import klayout.db as db

from kit_layers import RuleInputError, arguments, default_layer_table, layer_numbers, open_top, region

# rule, layer, space, width, parallel run, all in um
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for metal in range(2, 6):
    RULES += [(f"M{metal}.e", f"Metal{metal}", 0.24, 0.39, 1.0), (f"M{metal}.f", f"Metal{metal}", 0.6, 10.0, 10.0)]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


def violations(metal, space, width, run, dbu):
    # an opening by half the width keeps exactly the parts wider than the width, as the kit's deck does
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # shielding is off because both inputs hold the wide lines' edges, and a shielded check then misses
    # two wide lines side by side. The check then also looks through a line lying between two others,
    # which needs three shapes within one space and is rare at these rules.
    pairs = metal.separation_check(wide, round(space / dbu), shielded=False, min_projection=round(run / dbu) + 1)
    return {pair.bbox(): pair.distance() for pair in pairs.each()}


def check(gds, top_name, layer_table):
    names = sorted({f"{layer}.drawing" for _, layer, *_ in RULES})
    numbers = layer_numbers(layer_table, names)
    layout, top = open_top(gds, top_name)
    metals = {name: region(layout, top, numbers[name]) for name in names}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleInputError(f"cell {top_name} has no Metal1 to Metal5 or TopMetal2")

    dbu = layout.dbu
    messages = []
    for rule, layer, space, width, run in RULES:
        found = violations(metals[f"{layer}.drawing"], space, width, run, dbu)
        for box, distance in sorted(found.items(), key=lambda item: (item[0].left, item[0].bottom)):
            centre = box.center()
            messages.append(f"{rule}: {layer} space {distance * dbu:.3f} um at ({centre.x * dbu:.3f}, "
                            f"{centre.y * dbu:.3f}) um beside a line wider than {width:g} um over a run above "
                            f"{run:g} um, {space:g} um needed")
    counts = ", ".join(f"{name.split('.')[0]} {metal.count()}" for name, metal in metals.items() if metal.count())
    return messages, f"wide-line spacing: lines on {counts}, violations {len(messages)}"


def main():
    options = arguments("wide-line spacing check")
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
