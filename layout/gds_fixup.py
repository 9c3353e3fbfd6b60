# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; both are drawn
# here over each resistor's pSD, as the kit's own resistor cells have them. DRC cannot
# tell the two resistors apart, so the output is written only when every PolyRes shape
# lies under EXTBlock and the layout places as many rhigh cells as the schematic has
# rhigh devices, a count that layout.mk takes from the schematic netlist.
# klayout -zz -r layout/gds_fixup.py -rd input=RAW.gds -rd output=FIXED.gds -rd rhigh=N

import sys

import pya


def fail(message):
    # klayout exits 0 after sys.exit with a message, so the code is given as a number
    sys.stderr.write(f"gds_fixup: {message}\n")
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not isinstance(value, str) or not value:
        fail(f"missing -rd {name}=...")
    return value


source = argument("input")
target = argument("output")
expected = argument("rhigh")
if not expected.isdigit():
    fail(f"rhigh={expected} is not a count")

layout = pya.Layout()
try:
    layout.read(source)
except RuntimeError as error:
    fail(f"cannot read {source}: {error}")
if len(layout.top_cells()) != 1:
    fail(f"{source} has {len(layout.top_cells())} top cells, not one")
top = layout.top_cell()

psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
polyres = layout.layer(128, 0)

for cell in layout.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        implant = pya.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(implant)
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(implant)

# placements of each resistor kind, through the whole hierarchy
placed = {"rppd": 0, "rhigh": 0}
for item in top.begin_instances_rec():
    kind = item.inst_cell().name.split("_")[0]
    if kind in placed:
        placed[kind] += 1

bare = pya.Region(top.begin_shapes_rec(polyres)) - pya.Region(top.begin_shapes_rec(extblock))
if not bare.is_empty():
    where = bare.bbox().to_dtype(layout.dbu)
    fail(f"{bare.count()} PolyRes shapes lie outside EXTBlock, within {where}")
if placed["rhigh"] != int(expected):
    fail(f"{placed['rhigh']} rhigh cells placed, the schematic has {expected}")

layout.write(target)
print(f"gds_fixup: EXTBlock over {placed['rppd']} rppd and {placed['rhigh']} rhigh, nSD over the rhigh")
