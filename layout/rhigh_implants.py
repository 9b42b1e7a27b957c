# ==============================================================================
# rhigh_implants.py  -  adds nSD and EXTBlock to Magic's rhigh cells
# ==============================================================================
# Magic writes rhigh with pSD over the body but without nSD (7/0) and
# EXTBlock (111/0), which the kit's rhigh carries on the same outline.
# Run as: klayout -b -r layout/rhigh_implants.py -rd gds=FILE

import pya

PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]

layout = pya.Layout()
layout.read(gds)
source = layout.find_layer(*PSD)
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
if source is None or not resistors:
    raise SystemExit(f"rhigh_implants.py: no rhigh cell with pSD in {gds}")
for layer, datatype in ADDED:
    target = layout.layer(layer, datatype)
    for cell in resistors:
        cell.shapes(target).clear()
        cell.shapes(target).insert(cell.shapes(source))
layout.write(gds)
