# Magic writes rppd without EXTBlock, and the kit's extraction only sees a
# resistor where PolyRes, EXTBlock, SalBlock and pSD overlap, so the block is
# added here over each body and the poly heads that touch it.
# usage: klayout -zz -r layout/extblock.py -rd gds=FILE
import pya

GROW = 0.18
SPACE = 0.31

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = round(GROW / layout.dbu)

bodies_done = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres)).merged()
    if bodies.is_empty():
        continue
    poly = pya.Region(cell.shapes(gatpoly)).merged()
    blocks = pya.Region()
    for body in bodies.each():
        box = body.bbox()
        for head in poly.interacting(pya.Region(body)).each():
            box += head.bbox()
        blocks.insert(box.enlarged(grow, grow))
    # blocks of neighbouring segments closer than EXT.b merge into one
    close = round(SPACE / 2 / layout.dbu)
    cell.shapes(extblock).insert(blocks.sized(close).sized(-close))
    bodies_done += bodies.count()

if bodies_done == 0:
    raise RuntimeError(f"extblock: no PolyRes in {gds}")
layout.write(gds)
print(f"extblock: {bodies_done} resistor bodies in {gds}")
