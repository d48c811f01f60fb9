# Picture of a drawn layout for the docs
from pathlib import Path

import pya

WIDTH = 720
HIDDEN = {(63, 0), (51, 0), (40, 0), (31, 2), (8, 2), (5, 2)}


# KLayout ignores sys.exit in a batch script and returns 0, so failures raise instead
class PlotError(Exception):
    pass


try:
    gds_path, png_path = Path(gds), Path(png)
except NameError:
    raise PlotError("run with -rd gds=FILE.gds -rd png=FILE.png") from None
if not gds_path.is_file():
    raise PlotError(f"no layout at {gds_path}")
technology = pya.Technology.technology_by_name("sg13g2")
if technology is None or not Path(technology.eff_layer_properties_file()).is_file():
    raise PlotError("the sg13g2 technology is not on KLAYOUT_PATH")

# Open the layout with the kit's layer colours on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds_path), True)
if view.active_cellview().cell is None or view.active_cellview().cell.bbox().empty():
    raise PlotError(f"{gds_path} has no top cell with shapes")
view.load_layer_props(technology.eff_layer_properties_file())
view.max_hier()

# Hide markers, pins and texts that only clutter the picture
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

# Fit the top cell and write the picture
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box)
png_path.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png_path), WIDTH, height, 0, 0, 0, box, False)
print(f"plot_layout.py: wrote {png_path}, {WIDTH} x {height} px, {png_path.stat().st_size // 1024} kB")
