# Velsel macro layout
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LayoutError, box, cuts, label, layout  # noqa: E402

SLICES = 8
PITCH = 23.7
END_X, EN_X = 7.0, 16.0

# Band origins: the delay band sits 0.9 um below the array, so its vss rail keeps the wide-metal space
# to the array's vdd33 rail, and the decoder band abuts the delay band
ARRAY_ORIGIN = (0.0, 0.0)
DELAY_ORIGIN = (0.0, -0.9)
DELAY_HEIGHT = 14.6
DECODER_ORIGIN = (0.0, DELAY_ORIGIN[1] - DELAY_HEIGHT)
DECODER_HEIGHT = 12.4
SHIFTER_ORIGIN = (-27.0, 5.0)
BOTTOM = DECODER_ORIGIN[1] - DECODER_HEIGHT

# Rails as drawn in each cell: (vdd33, vss) in cell coordinates, and where each cell's rails end
ARRAY_RAILS = ((0.0, 2.0), (2.5, 4.5))
DELAY_RAILS = ((-14.1, -12.1), (-2.3, -0.3))
DECODER_RAILS = ((-11.5, -10.3), (-1.8, -0.6))
SHIFTER_RAILS = ((0.0, 1.2), (1.6, 2.8))
SHIFTER_VDD12 = (3.2, 4.4)
SHIFTER_WIDTH = 20.12
ARRAY_LEFT, ARRAY_RIGHT = -4.0, SLICES * PITCH
RAIL_LEFT, RAIL_RIGHT = -30.0, 196.0

# Supply straps on Metal3, one column each side for vss and one for vdd33; the left ones also reach the shifters
STRAPS = {"vss": ((-30.0, -29.0), (193.5, 194.5)), "vdd33": ((-28.5, -27.5), (195.0, 196.0))}
STRAP_TOPS = (SHIFTER_ORIGIN[1] + SHIFTER_RAILS[1][1], ARRAY_RAILS[1][1])

# Left edge pins, and the columns that carry the shifter outputs down to the decoder's inputs
LEFT_EDGE = -36.0
S_COLUMNS = [-33.6, -32.8, -32.0]
SHIFTER_INPUTS = {"a0": (5.03, 5.33), "a1": (11.63, 11.93), "a2": (18.23, 18.53)}
SHIFTER_OUTPUTS = {"s0": (9.25, 9.55), "s1": (15.85, 16.15), "s2": (22.45, 22.75)}
DECODER_INPUTS = {"s0": (-4.85, -4.55), "s1": (-6.05, -5.75), "s2": (-7.25, -6.95)}
IBIAS = (-7.5, -7.2)

# Bus on Metal3 and Metal4, led out to the right edge
BUS = (65.9, 73.9)
RIGHT_EDGE = 198.0


def cell_from(gds, name):
    """Read one block's GDS into the macro's layout, renaming any PCell variant whose name is taken."""
    if not Path(gds).is_file():
        raise LayoutError(f"{gds} is missing; run make gds")
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(gds), options)
    found = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name.startswith(name)]
    tops = [cell for cell in found if cell.is_top()]
    if len(tops) != 1:
        raise LayoutError(f"{gds}: expected one top cell named {name}, found {[cell.name for cell in tops]}")
    return tops[0]


def place(top, cell, origin):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(*origin)))


def via2(cell, x0, y0, x1, y1):
    cuts(cell, "Via2", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


try:
    gds_folder = Path(output).parent
except NameError:
    raise LayoutError("run with -rd output=FILE.gds") from None

# Read the blocks, each drawn by its own script
array = cell_from(gds_folder / "velsel_array.gds", "velsel_array")
delays = cell_from(gds_folder / "velsel_delays.gds", "velsel_delays")
decoder = cell_from(gds_folder / "velsel_decoder.gds", "velsel_decoder")
shifters = cell_from(gds_folder / "velsel_shifters.gds", "velsel_shifters")

top = layout.create_cell("velsel")
place(top, array, ARRAY_ORIGIN)
place(top, delays, DELAY_ORIGIN)
place(top, decoder, DECODER_ORIGIN)
place(top, shifters, SHIFTER_ORIGIN)

# Join each delayed enable to its driver column across the 0.9 um gap
for k in range(SLICES):
    x = k * PITCH + END_X
    box(top, "Metal3", x - 0.15, DELAY_ORIGIN[1], x + 0.15, ARRAY_ORIGIN[1] + 0.5)

# Carry the array's rails out to both strap columns
for (low, high) in ARRAY_RAILS:
    box(top, "Metal2", RAIL_LEFT, low, ARRAY_LEFT, high)
    box(top, "Metal2", ARRAY_RIGHT, low, RAIL_RIGHT, high)

# Carry the shifters' supply rails to the left straps
shifter_rails = [(SHIFTER_ORIGIN[1] + low, SHIFTER_ORIGIN[1] + high) for low, high in SHIFTER_RAILS]
for low, high in shifter_rails:
    box(top, "Metal2", RAIL_LEFT, low, SHIFTER_ORIGIN[0], high)

# Strap every band's rails together on each side
rails = {"vdd33": [], "vss": []}
for origin, (vdd, vss) in ((ARRAY_ORIGIN, ARRAY_RAILS), (DELAY_ORIGIN, DELAY_RAILS), (DECODER_ORIGIN, DECODER_RAILS)):
    rails["vdd33"].append((origin[1] + vdd[0], origin[1] + vdd[1]))
    rails["vss"].append((origin[1] + vss[0], origin[1] + vss[1]))
for net, columns in STRAPS.items():
    for (x0, x1), strap_top in zip(columns, STRAP_TOPS):
        box(top, "Metal3", x0, BOTTOM, x1, strap_top)
        for low, high in rails[net]:
            via2(top, x0, low, x1, high)
for net, (low, high) in zip(("vdd33", "vss"), shifter_rails):
    x0, x1 = STRAPS[net][0]
    via2(top, x0, low, x1, high)

# Lead the address, vdd12 and ibias out to the left edge
for name, (low, high) in SHIFTER_INPUTS.items():
    y0, y1 = SHIFTER_ORIGIN[1] + low, SHIFTER_ORIGIN[1] + high
    box(top, "Metal2", LEFT_EDGE, y0, SHIFTER_ORIGIN[0], y1)
    label(top, "Metal2", name, LEFT_EDGE, y0, LEFT_EDGE + 0.5, y1)
vdd12 = (SHIFTER_ORIGIN[1] + SHIFTER_VDD12[0], SHIFTER_ORIGIN[1] + SHIFTER_VDD12[1])
box(top, "Metal2", LEFT_EDGE, vdd12[0], SHIFTER_ORIGIN[0], vdd12[1])
label(top, "Metal2", "vdd12", LEFT_EDGE, vdd12[0], LEFT_EDGE + 0.5, vdd12[1])
ibias = (DELAY_ORIGIN[1] + IBIAS[0], DELAY_ORIGIN[1] + IBIAS[1])
box(top, "Metal2", LEFT_EDGE, ibias[0], RAIL_LEFT, ibias[1])
label(top, "Metal2", "ibias", LEFT_EDGE, ibias[0], LEFT_EDGE + 0.5, ibias[1])

# Take each shifter output up to Metal4 over the shifters, down the left columns, and into the decoder
for (name, (low, high)), column in zip(SHIFTER_OUTPUTS.items(), S_COLUMNS):
    y_out = SHIFTER_ORIGIN[1] + (low + high) / 2
    y_in = DECODER_ORIGIN[1] + sum(DECODER_INPUTS[name]) / 2
    exit_x = SHIFTER_ORIGIN[0] + SHIFTER_WIDTH + 0.5
    box(top, "Metal2", SHIFTER_ORIGIN[0] + SHIFTER_WIDTH - 0.3, y_out - 0.15, exit_x + 0.25, y_out + 0.15)
    for level, via in ((2, "Via2"), (3, "Via3")):
        box(top, f"Metal{level + 1}", exit_x - 0.25, y_out - 0.25, exit_x + 0.25, y_out + 0.25)
        box(top, via, exit_x - 0.095, y_out - 0.095, exit_x + 0.095, y_out + 0.095)
    box(top, "Metal4", column - 0.25, y_out - 0.25, exit_x + 0.25, y_out + 0.25)
    box(top, "Via3", column - 0.095, y_out - 0.095, column + 0.095, y_out + 0.095)
    box(top, "Metal3", column - 0.15, y_in - 0.25, column + 0.15, y_out + 0.25)
    box(top, "Metal3", column - 0.25, y_out - 0.25, column + 0.25, y_out + 0.25)
    box(top, "Metal3", column - 0.25, y_in - 0.25, column + 0.25, y_in + 0.25)
    box(top, "Metal2", column - 0.25, y_in - 0.15, RAIL_LEFT + 0.5, y_in + 0.15)
    box(top, "Via2", column - 0.095, y_in - 0.095, column + 0.095, y_in + 0.095)

# Lead the bus out to the right edge
box(top, "Metal3", ARRAY_RIGHT, BUS[0], RIGHT_EDGE, BUS[1])
box(top, "Metal4", ARRAY_RIGHT, BUS[0], RIGHT_EDGE, BUS[1])
cuts(top, "Via3", ARRAY_RIGHT + 0.3, BUS[0] + 0.1, RIGHT_EDGE - 0.1, BUS[1] - 0.1)

# Label the ports in the top cell
label(top, "Metal3", "out", RIGHT_EDGE - 0.5, BUS[0], RIGHT_EDGE, BUS[1])
for net, columns in STRAPS.items():
    x0, x1 = columns[1]
    label(top, "Metal3", net, x0, BOTTOM, x1, BOTTOM + 0.5)
inputs = [f"in{k}" for k in range(SLICES)]
for shape in array.shapes(layout.layer(10, 25)).each():
    if shape.is_text() and shape.text_string in inputs:
        x, y = shape.text_dpos.x + ARRAY_ORIGIN[0], shape.text_dpos.y + ARRAY_ORIGIN[1]
        label(top, "Metal2", shape.text_string, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

# Carry the array's names of the probed nets up as the macro's flat names, without pins
probes = {f"{net}{k}" for k in range(SLICES) for net in ("gn", "gp")} | {f"xtg{k}_nw" for k in range(SLICES)}
for number in (8, 30):
    for shape in array.shapes(layout.layer(number, 25)).each():
        if shape.is_text() and shape.text_string in probes:
            position = shape.text_dpos + pya.DVector(*ARRAY_ORIGIN)
            top.shapes(layout.layer(number, 25)).insert(pya.DText(f"xarray_{shape.text_string}", position.x, position.y))

output_path = Path(output)
layout.write(str(output_path))
box_um = top.dbbox()
print(f"velsel_macro.py: wrote {output_path}, {box_um.width():.2f} x {box_um.height():.2f} um")
