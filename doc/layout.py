# klayout -zz -r doc/layout.py -rd gds=build/layout/lattice45.gds -rd png=doc/lattice45_layout.png

import os

import pya

width = 1000

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# device generator port names would bury the pin names
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            for shape in list(cell.shapes(layer).each(pya.Shapes.STexts)):
                cell.shapes(layer).erase(shape)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_box(top.dbbox().enlarged(2, 2))
box = top.dbbox()
view.save_image(png, width, round(width * (box.height() + 4) / (box.width() + 4)))
