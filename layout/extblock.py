# ==============================================================================
# extblock.py    EXTBlock over the poly resistors of a Magic GDS
# ==============================================================================

# Magic writes rppd without EXTBlock (111/0), and KLayout's deck and the
# extraction then see no resistor. The block is drawn here over the whole
# resistor poly, heads included, grown by 0.18 um as the kit's PCell does.

import pya

layout = pya.Layout()
layout.read(gds)
poly     = layout.layer(5, 0)
polyres  = layout.layer(128, 0)
block    = layout.layer(111, 0)
grow     = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    marker = pya.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = pya.Region(cell.shapes(poly)).interacting(marker)
    cell.shapes(block).insert((body + marker).sized(grow).merged())

layout.write(gds)
