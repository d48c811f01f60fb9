# Velsel decoder band layout
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LayoutError, box, cuts, device, fingers, label, layout, place, tap_strip, via_stack  # noqa: E402

SLICES = 8
PITCH = 23.7
RAIL_LEFT, RAIL_RIGHT = -30.0, 196.0
LEFT_END = -27.0
WELL_RIGHT = SLICES * PITCH + 0.4
HEIGHT = 12.4

# Rows, from the top edge down. The enable's complement runs on Metal2 over the nand3 strap row, 0.25 um from the
# last address track, and its gate contacts keep 0.17 um from the pMOS active, so it needs no row of its own.
VSS_RAIL = (-1.8, -0.6)
PTAP_Y = -1.98
N_BOTTOM = -3.7
TRACKS = ["a0b", "a0t", "a1b", "a1t", "a2b", "a2t"]
TRACK_Y = {name: -4.1 - 0.6 * k for k, name in enumerate(TRACKS)}
STRAP_Y = -7.6
ENB_Y = -7.65
P_TOP = -7.9
NTAP_Y = -11.4
VDD_RAIL = (-11.5, -10.3)
NWELL = (-12.1, -7.2)

# Stop the oxide 0.9 um below the top edge, so that the band above can draw its own up to its edge (TGO.e)
OXIDE = (-11.7, -0.9)

# Keep the taps 2 um apart between slices, because the nBuLay that ntap1 draws around itself needs 1.5 um (NBL.b)
TAP_MARGIN = 1.0

# Columns of a slice
NAND_X = 10.0
EN_X = 16.0
NOR_X = EN_X - 0.15
TAB_X = EN_X - 0.5
EN_VIA_Y = N_BOTTOM + 0.4

# Enable's inverter at the left end, and where its rail starts
ENABLE_X = -3.0
ENB_START = -1.2

# Address inverters at the left end
GROUP_X = [-25.0, -17.0, -9.0]
INVERTER_STEP = 2.0

# Code decoded by each slice, in slice order
CODES = [0, 1, 2, 3, 4, 5, 6, 7]

try:
    gds_path = Path(output)
except NameError:
    raise LayoutError("run with -rd output=FILE.gds") from None


def poly_column(cell, x):
    """Join a pMOS gate to the nMOS gate above it across the address tracks."""
    box(cell, "GatPoly", x - 0.225, P_TOP, x + 0.225, N_BOTTOM)


def poly_contact(cell, x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def gate_tap(cell, x, y):
    """A gate column tapped onto the Metal2 track at y."""
    poly_contact(cell, x, y)
    tap_strip(cell, x, y)


def to_ptap(cell, x, top):
    box(cell, "Metal1", x - 0.08, top - 0.2, x + 0.08, PTAP_Y + 0.3)


def to_ntap(cell, x, bottom):
    box(cell, "Metal1", x - 0.08, NTAP_Y + 0.7, x + 0.08, bottom + 0.2)


def inverter(cell, x, drain_left=False):
    """A velsel_inv with its gate column. Returns the x of its gate and of its drain."""
    place(cell, device("nmosHV", w="0.8u", l="0.45u", ng=1), x, N_BOTTOM)
    place(cell, device("pmosHV", w="2u", l="0.45u", ng=1), x, P_TOP - 2.0)
    (left, right), (gate,) = fingers(x, 0.45, 1)
    source, drain = (right, left) if drain_left else (left, right)
    poly_column(cell, gate)
    to_ptap(cell, source, N_BOTTOM + 0.8)
    to_ntap(cell, source, P_TOP - 2.0)

    # Drain line across the tracks
    box(cell, "Metal1", drain - 0.08, P_TOP - 0.5, drain + 0.08, N_BOTTOM + 0.5)
    return gate, drain


def taps(cell, x0, x1):
    """Substrate tie under the vss rail and well tie under the vdd33 rail, each joined to its rail."""
    place(cell, device("ptap1", w=f"{x1 - x0:.3f}u", l="0.78u"), x0, PTAP_Y)
    place(cell, device("ntap1", w=f"{x1 - x0:.3f}u", l="1u"), x0, NTAP_Y)
    cuts(cell, "Via1", x0 + 0.2, PTAP_Y + 0.3, x1 - 0.2, VSS_RAIL[0] + 0.45, pitch_x=0.6)
    cuts(cell, "Via1", x0 + 0.2, NTAP_Y + 0.2, x1 - 0.2, NTAP_Y + 0.8, pitch_x=0.6)


def slice_cell():
    """One nand3 and the nor2 that gates it by the enable. The taps onto the address tracks are drawn in the top
    cell, by code."""
    cell = layout.create_cell("velsel_decoder_slice")
    taps(cell, TAP_MARGIN, PITCH - TAP_MARGIN)

    # Place the nand3 with its nMOS stack running vss, c, b, a, y from the left
    place(cell, device("nmosHV", w="3.6u", l="0.45u", ng=3), NAND_X, N_BOTTOM)
    place(cell, device("pmosHV", w="3u", l="0.45u", ng=3), NAND_X, P_TOP - 1.0)
    strips, gates = fingers(NAND_X, 0.45, 3)
    for x in gates:
        poly_column(cell, x)
    to_ptap(cell, strips[0], N_BOTTOM + 1.2)
    for x in strips[0::2]:
        to_ntap(cell, x, P_TOP - 1.0)

    # Join the nand3 output onto the strap above the pMOS
    for x in strips[1::2]:
        box(cell, "Metal1", x - 0.08, P_TOP - 0.2, x + 0.08, STRAP_Y)
    box(cell, "Metal1", strips[-1] - 0.08, STRAP_Y - 0.1, strips[-1] + 0.14, N_BOTTOM + 0.5)

    # Place the nor2: nMOS strips y, vss, y and pMOS strips y, n1, vdd33, with gate a beside y in both
    place(cell, device("nmosHV", w="1.6u", l="0.45u", ng=2), NOR_X, N_BOTTOM)
    place(cell, device("pmosHV", w="4u", l="0.45u", ng=2), NOR_X, P_TOP - 2.0)
    (drain, middle, outer), (gate_a, gate_b) = fingers(NOR_X, 0.45, 2)
    if abs(drain - EN_X) > 1e-6:
        raise LayoutError(f"nor2 drain at {drain:.3f}, not at the enable stub {EN_X}")
    poly_column(cell, gate_a)
    poly_column(cell, gate_b)
    to_ptap(cell, middle, N_BOTTOM + 0.8)
    to_ntap(cell, outer, P_TOP - 2.0)

    # Drain line across the tracks, and the outer nMOS drain brought back to it on Metal2
    box(cell, "Metal1", drain - 0.08, P_TOP - 0.5, drain + 0.08, N_BOTTOM + 0.5)
    tap_strip(cell, outer, EN_VIA_Y)
    box(cell, "Metal2", drain - 0.2, EN_VIA_Y - 0.15, outer + 0.2, EN_VIA_Y + 0.15)

    # Reach gate a from the nand3 strap by a poly tab under the drain line
    box(cell, "GatPoly", TAB_X - 0.15, STRAP_Y - 0.15, gate_a, STRAP_Y + 0.15)
    box(cell, "Cont", TAB_X - 0.08, STRAP_Y - 0.08, TAB_X + 0.08, STRAP_Y + 0.08)
    box(cell, "Metal1", strips[1] - 0.08, STRAP_Y - 0.1, TAB_X + 0.13, STRAP_Y + 0.1)

    # Tap gate b onto the enable's complement
    gate_tap(cell, gate_b, ENB_Y)

    # Run the enable stub past the top edge
    via_stack(cell, EN_X, EN_VIA_Y, 1, 3)
    box(cell, "Metal3", EN_X - 0.15, EN_VIA_Y - 0.2, EN_X + 0.15, 0.5)
    return cell, gates, gate_b


def address_inverters(cell):
    """Bar, mid and true inverters of each bit. Returns the x where each rail starts."""
    starts = {}
    for bit, x in enumerate(GROUP_X):
        true_y, bar_y = TRACK_Y[f"a{bit}t"], TRACK_Y[f"a{bit}b"]
        bar_gate, bar_drain = inverter(cell, x, drain_left=True)
        mid_gate, mid_drain = inverter(cell, x + INVERTER_STEP)
        true_gate, true_drain = inverter(cell, x + 2 * INVERTER_STEP)

        # Bring the shifter output in on the true track, which is free left of the true rail
        gate_tap(cell, bar_gate, true_y)
        poly_contact(cell, mid_gate, true_y)
        box(cell, "Metal1", bar_gate - 0.13, true_y - 0.2, mid_gate + 0.13, true_y + 0.2)
        box(cell, "Metal2", RAIL_LEFT, true_y - 0.15, bar_gate + 0.15, true_y + 0.15)
        label(cell, "Metal2", f"s{bit}", RAIL_LEFT, true_y - 0.15, RAIL_LEFT + 0.5, true_y + 0.15)

        # Drive the true gate from the mid output
        poly_contact(cell, true_gate, STRAP_Y)
        box(cell, "Metal1", mid_drain - 0.08, STRAP_Y - 0.1, true_gate + 0.13, STRAP_Y + 0.1)

        # Drive the two rails
        tap_strip(cell, bar_drain, bar_y)
        tap_strip(cell, true_drain, true_y)
        starts[f"a{bit}b"] = bar_drain - 0.15
        starts[f"a{bit}t"] = true_drain - 0.15
    return starts


def enable_inverter(cell):
    """The enable's inverter, fed from the sen pin. Returns the x where the enb rail starts."""
    gate, drain = inverter(cell, ENABLE_X)

    # Bring the shifter output in on the enb track, which is free left of the enb rail
    gate_tap(cell, gate, ENB_Y)
    box(cell, "Metal2", RAIL_LEFT, ENB_Y - 0.15, gate + 0.15, ENB_Y + 0.15)
    label(cell, "Metal2", "sen", RAIL_LEFT, ENB_Y - 0.15, RAIL_LEFT + 0.5, ENB_Y + 0.15)

    # Step the drain over on Metal1 to start the rail clear of the input line
    box(cell, "Metal1", drain - 0.08, ENB_Y - 0.2, ENB_START + 0.13, ENB_Y + 0.2)
    tap_strip(cell, ENB_START, ENB_Y)
    return ENB_START - 0.2


top = layout.create_cell("velsel_decoder")

# Wells, oxide and left-end ties
box(top, "NWell", LEFT_END, NWELL[0], WELL_RIGHT, NWELL[1])
box(top, "ThickGateOx", LEFT_END, OXIDE[0], WELL_RIGHT, OXIDE[1])
taps(top, LEFT_END + TAP_MARGIN, -TAP_MARGIN)

# Place the slices
slice_, gates, enable_gate = slice_cell()
top.insert(pya.DCellInstArray(slice_.cell_index(), pya.DTrans(), pya.DVector(PITCH, 0), pya.DVector(0, 0), SLICES, 1))

# Address inverters and the six rails
starts = address_inverters(top)
rail_end = (SLICES - 1) * PITCH + gates[-1] + 0.5
for name, y in TRACK_Y.items():
    box(top, "Metal2", starts[name], y - 0.15, rail_end, y + 0.15)

# Enable's inverter and its rail, tapped by every slice's nor2
enb_start = enable_inverter(top)
box(top, "Metal2", enb_start, ENB_Y - 0.15, (SLICES - 1) * PITCH + enable_gate + 0.5, ENB_Y + 0.15)

# Tap each nand3 onto the rails of its code. Column j takes bit j, which puts bit 0 on port c beside vss, as in
# velsel_dec, and LVS tells the stack positions apart.
for k, code in enumerate(CODES):
    rails = [f"a{bit}{'t' if code >> bit & 1 else 'b'}" for bit in range(3)]
    for x, rail in zip(gates, rails):
        gate_tap(top, k * PITCH + x, TRACK_Y[rail])
    print(f"velsel_decoder.py: slice {k} taps {' '.join(reversed(rails))} (code {code})")

# Supply rails across the full width
box(top, "Metal2", RAIL_LEFT, VSS_RAIL[0], RAIL_RIGHT, VSS_RAIL[1])
box(top, "Metal2", RAIL_LEFT, VDD_RAIL[0], RAIL_RIGHT, VDD_RAIL[1])

# Label the rails and the enable stubs
label(top, "Metal2", "vss", RAIL_LEFT, VSS_RAIL[0], RAIL_LEFT + 2.0, VSS_RAIL[1])
label(top, "Metal2", "vdd33", RAIL_LEFT, VDD_RAIL[0], RAIL_LEFT + 2.0, VDD_RAIL[1])
for k in range(SLICES):
    x = k * PITCH + EN_X
    label(top, "Metal3", f"en{k}", x - 0.15, 0.0, x + 0.15, 0.5)

# Check the band's height
if top.dbbox().bottom < -HEIGHT - 1e-6:
    raise LayoutError(f"the band reaches y = {top.dbbox().bottom:.3f}, below its bottom edge at {-HEIGHT}")

gds_path.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds_path))
print(f"velsel_decoder.py: wrote {gds_path}, {RAIL_RIGHT - RAIL_LEFT:.2f} x {HEIGHT:.2f} um")
