# klayout -b -r layout/extblock.py -rd gds=build/layout/core.gds
# Magic writes no EXTBlock (111/0) for rppd, which the kit's decks need to see the
# resistor. It is drawn here over the pSD of each resistor, as the kit's PCell draws it.

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
if polyres.is_empty():
    raise RuntimeError(f"{gds}: no resistor body on PolyRes (128/0)")
extblock = psd.interacting(polyres).merged()
bare = polyres - extblock
if not bare.is_empty():
    raise RuntimeError(f"{gds}: the resistor at {bare.bbox().center()} has no pSD around it")
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(gds)
print(f"extblock: {extblock.count()} shapes over {polyres.count()} resistors")
