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

# Rails end here; the pins of each block are read from its own labels
ARRAY_LEFT, ARRAY_RIGHT = -4.0, SLICES * PITCH
RAIL_LEFT, RAIL_RIGHT = -30.0, 196.0

# Supply straps on Metal3, one column each side for vss and one for vdd33; the left ones also reach the shifters
STRAPS = {"vss": ((-30.0, -29.0), (193.5, 194.5)), "vdd33": ((-28.5, -27.5), (195.0, 196.0))}

# Left edge pins, and the columns that carry the shifter outputs down to the decoder's inputs
LEFT_EDGE = -36.0
S_COLUMNS = {"sen": -34.4, "s0": -33.6, "s1": -32.8, "s2": -32.0}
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


def pins(cell):
    """{name: pin box} of a block's labelled pins on Metal2 and Metal3, in the block's own coordinates."""
    found = {}
    for number in (10, 30):
        texts = [shape for shape in cell.shapes(layout.layer(number, 25)).each() if shape.is_text()]
        for shape in cell.shapes(layout.layer(number, 2)).each():
            names = {text.text_string for text in texts if shape.dbbox().contains(text.text_dpos)}
            for name in names:
                found.setdefault(name, shape.dbbox())
    return found


def span(block, name):
    """(bottom, top) of one pin of a block, which must be labelled."""
    if name not in block:
        raise LayoutError(f"no pin {name} is labelled in a block of the macro")
    return block[name].bottom, block[name].top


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

# Take the rails, pins and bus from the blocks' labels
array_pins, delay_pins, decoder_pins, shifter_pins = (pins(cell) for cell in (array, delays, decoder, shifters))
ARRAY_RAILS = (span(array_pins, "vdd33"), span(array_pins, "vss"))
DELAY_RAILS = (span(delay_pins, "vdd33"), span(delay_pins, "vss"))
DECODER_RAILS = (span(decoder_pins, "vdd33"), span(decoder_pins, "vss"))
SHIFTER_RAILS = (span(shifter_pins, "vdd33"), span(shifter_pins, "vss"))
SHIFTER_VDD12 = span(shifter_pins, "vdd12")
SHIFTER_WIDTH = shifters.dbbox().width()
SHIFTER_INPUTS = {name: span(shifter_pins, name) for name in ("a0", "a1", "a2", "en")}
SHIFTER_OUTPUTS = {name: span(shifter_pins, name) for name in S_COLUMNS}
DECODER_INPUTS = {name: span(decoder_pins, name) for name in S_COLUMNS}
IBIAS = span(delay_pins, "ibias")
BUS = span(array_pins, "out")
STRAP_TOPS = (SHIFTER_ORIGIN[1] + SHIFTER_RAILS[1][1], ARRAY_RAILS[1][1])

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

# Lead the address, the enable, vdd12 and ibias out to the left edge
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
for name, (low, high) in SHIFTER_OUTPUTS.items():
    column = S_COLUMNS[name]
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
