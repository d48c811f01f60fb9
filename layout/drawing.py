# Velsel layout drawing helpers
import pya

CUT = 0.19
STRIP = 0.15
DIFFUSION = 0.38
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0)}


# KLayout ignores sys.exit in a batch script and returns 0, so failures raise instead
class LayoutError(Exception):
    pass


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
devices = {}


def device(name, **params):
    """One PCell variant, made once; parameters go in as strings."""
    key = (name, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if devices[key] is None:
            raise LayoutError(f"no PCell {name} in library SG13_dev; is KLAYOUT_PATH the kit's klayout folder?")
    return devices[key]


def place(cell, child, x, y):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(x0, y0, x1, y1))


def fingers(x, length, count):
    """Centres of the source/drain strips and of the gates of a PCell placed at x."""
    pitch = length + DIFFUSION
    return [x + STRIP + pitch * k for k in range(count + 1)], [x + STRIP + (DIFFUSION + length) / 2 + pitch * k for k in range(count)]


def cuts(cell, name, x0, y0, x1, y1, pitch_x=0.48, pitch_y=0.41):
    """Fill a box with centred via cuts. Arrays wider than three cuts need the wider pitch one way (V1.b1)."""
    columns = max(1, int((x1 - x0 - CUT) / pitch_x + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - CUT) / pitch_y + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch_x - CUT) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch_y - CUT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch_x, bottom + row * pitch_y
            box(cell, name, x, y, x + CUT, y + CUT)


def via_stack(cell, x, y, low, high):
    """Square pads and one cut per level, from Metal<low> to Metal<high>."""
    for level in range(low, high + 1):
        box(cell, f"Metal{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if level < high:
            box(cell, f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def ring(cell, tap, width, x0, y0, x1, y1, metal_inset):
    """A closed tie ring from four tap PCells that abut, with a Metal1 frame over their contacts."""
    side = device(tap, w=f"{width:.3f}u", l=f"{y1 - y0:.3f}u")
    end = device(tap, w=f"{x1 - x0 - 2 * width:.3f}u", l=f"{width:.3f}u")
    place(cell, side, x0, y0)
    place(cell, side, x1 - width, y0)
    place(cell, end, x0 + width, y0)
    place(cell, end, x0 + width, y1 - width)

    # Join the pieces on Metal1, since their own Metal1 stops short of the corners
    inner = (x0 + width - metal_inset, y0 + width - metal_inset, x1 - width + metal_inset, y1 - width + metal_inset)
    outer = pya.DBox(x0 + metal_inset, y0 + metal_inset, x1 - metal_inset, y1 - metal_inset)
    frame = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(pya.DBox(*inner).to_itype(layout.dbu))
    cell.shapes(layer["Metal1"]).insert(frame)
    return inner


def gate_strap(cell, gates, y, half_length, strap=(0.59, 0.25)):
    """Join the gates below the active area with poly, a contact under each gate and a Metal1 strap."""
    box(cell, "GatPoly", gates[0] - half_length, y - 0.57, gates[-1] + half_length, y - 0.18)
    for x in gates:
        box(cell, "Cont", x - 0.08, y - 0.50, x + 0.08, y - 0.34)
    box(cell, "Metal1", gates[0] - 0.15, y - strap[0], gates[-1] + 0.15, y - strap[1])


def tap_strip(cell, x, y):
    """Widen a source/drain strip around one Via1."""
    box(cell, "Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    box(cell, "Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def track(cell, y, xs):
    box(cell, "Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def label(cell, metal, text, x0, y0, x1, y1):
    """Pin shape and text on the kit's pin and text purposes of one metal."""
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))
