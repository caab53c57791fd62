# klayout -b -r layout/rfmark.py -rd gds=build/layout/core.gds -rd devices=build/layout/core_rf.txt
# The kit's LVS deck reads a MOS as its rf device only inside a ring of substrate or well ties
# that carries the text rfnmos or rfpmos (TEXT, 63/0). Magic's rf generators draw the ring and
# layout/core.tcl lists each device's centre; the text goes there, once the point is found inside
# a ring's hole that holds a gate of that kind.

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def drawn(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


activ = drawn(1, 0)
psd = drawn(14, 0)
nwell = drawn(31, 0)
gates = drawn(5, 0) & activ
rings = {
    "rfnmos": ((activ & psd) - nwell).holes(),
    "rfpmos": ((activ - psd) & nwell).holes(),
}
kinds = {
    "rfnmos": gates - psd - nwell,
    "rfpmos": gates & psd & nwell,
}

with open(devices) as listing:
    entries = [line.split() for line in listing if line.strip()]
if not entries:
    raise RuntimeError(f"{devices}: no rf devices listed")

texts = layout.layer(63, 0)
counts = {}
for entry in entries:
    if len(entry) != 3 or entry[0] not in rings:
        raise RuntimeError(f"{devices}: unreadable line {' '.join(entry)}")
    kind, x, y = entry[0], float(entry[1]), float(entry[2])
    point = db.Point(round(x / dbu), round(y / dbu))
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    hole = rings[kind].interacting(probe)
    if hole.count() != 1:
        raise RuntimeError(f"{kind} at {x} {y}: not inside one tie ring")
    if kinds[kind].inside(hole).is_empty():
        raise RuntimeError(f"{kind} at {x} {y}: its ring holds no gate of that kind")
    top.shapes(texts).insert(db.Text(kind, db.Trans(point)))
    counts[kind] = counts.get(kind, 0) + 1

layout.write(gds)
print("rfmark: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
