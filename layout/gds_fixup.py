# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; both are drawn
# here over each resistor's pSD, as the kit's own resistor cells have them.
# klayout -zz -r layout/gds_fixup.py -rd input=RAW.gds -rd output=FIXED.gds

import pya

layout = pya.Layout()
layout.read(input)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        implant = pya.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(implant)
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(implant)

layout.write(output)
