# klayout -zz -r tests/cases/resistor_gds.py -rd output=FILE.gds [-rd bare=1]
# Two placements of an rhigh cell and one of an rppd cell, each drawn as Magic writes
# them (pSD and PolyRes, no EXTBlock); bare=1 adds a resistor cell under a name that
# the fix-up does not know.

import pya

layout = pya.Layout()
layout.dbu = 0.001
psd = layout.layer(14, 0)
polyres = layout.layer(128, 0)


def resistor(name):
    cell = layout.create_cell(name)
    cell.shapes(psd).insert(pya.Box(-430, -1010, 430, 1010))
    cell.shapes(polyres).insert(pya.Box(-250, -400, 250, 400))
    return cell


top = layout.create_cell("top")
rhigh = resistor("rhigh_TEST")
placements = [(rhigh, 0), (rhigh, 5000), (resistor("rppd_TEST"), 10000)]
if globals().get("bare") == "1":
    placements.append((resistor("res_TEST"), 15000))
for cell, x in placements:
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))

layout.write(output)
