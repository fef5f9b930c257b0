import sys

import klayout.db as db

# Magic's GDS leaves EXTBlock off rppd and rhigh resistors and nSD off rhigh, so they are
# added here from the resistor's own poly and pSD in every cell that holds one. The two
# kinds are told apart by the name that the kit's generator gives the cell, because their
# layers are the same until nSD is added.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
unit = layout.dbu

poly = layout.layer(5, 0)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
polyres = layout.layer(128, 0)

counts = {"rhigh": 0, "rppd": 0}
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    kind = cell.name.split("_")[0]
    if kind not in counts:
        sys.exit(f"rhigh_layers: {cell.name} has a resistor marker and is neither rhigh nor rppd")
    heads = db.Region(cell.shapes(poly)).interacting(marker)
    if heads.is_empty():
        sys.exit(f"rhigh_layers: {cell.name} has a resistor marker and no poly heads")
    body = (heads + marker).merged()
    cell.shapes(extblock).insert(body.sized(round(0.18 / unit)).merged())
    if kind == "rhigh":
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).interacting(marker).merged())
    counts[kind] += 1

layout.write(path)
print(f"rhigh_layers: {counts['rhigh']} rhigh and {counts['rppd']} rppd cells marked in {path}")
