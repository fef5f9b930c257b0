import sys

import klayout.db as db

# Magic's GDS leaves EXTBlock and nSD off rhigh resistors, so both are added
# here from the resistor's own poly and pSD in every cell that holds one.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
unit = layout.dbu

poly = layout.layer(5, 0)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
polyres = layout.layer(128, 0)

count = 0
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(marker)
    if heads.is_empty():
        sys.exit(f"rhigh_layers: {cell.name} has a resistor marker and no poly heads")
    body = (heads + marker).merged()
    cell.shapes(extblock).insert(body.sized(round(0.18 / unit)).merged())
    cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).interacting(marker).merged())
    count += 1

layout.write(path)
print(f"rhigh_layers: {count} resistor cells marked in {path}")
