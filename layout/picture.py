# Bandgap core picture
# Run by KLayout: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH = 1600

print(f"drawing {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# keep the cell's own aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(100, int(WIDTH * box.height() / box.width()) + 20)
view.save_image(png, WIDTH, height)
print(f"wrote {png}: {WIDTH} x {height} px")
