# Velsel delay band layout
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CUT, LayoutError, box, cuts, device, fingers, label, layer, layout, place, tap_strip,  # noqa: E402
                     via_stack)

SLICES = 8
PITCH = 23.7
HEIGHT = 14.6
CONTACT = 0.16

# Band edges: devices stay inside, the rails and ibias reach the macro's strap columns
LEFT, RIGHT = -27.0, 193.0
RAIL_LEFT, RAIL_RIGHT = -30.0, 196.0

# Rows, top down: ptap row under the vss rail, mirror legs, vbn between two vss lines, nMOS, pMOS, ntap under vdd33
PTAP_ROW = (-1.4, -0.4)
VSS_RAIL = (-2.3, -0.3)
RAIL_VIA = -2.1
LEG_Y = -4.8
UPPER_VSS = (-5.6, -5.2)
VBN = (-6.2, -5.9)
LOWER_VSS = (-6.9, -6.5)
NECK_BOTTOM = -6.25
NMOS_Y = -8.3
GAP_Y = -9.0
PMOS_TOP = -9.7
NWELL = (-14.15, -9.0)
NTAP = (-13.5, -12.5)
VDD_RAIL = (-14.1, -12.1)
IBIAS = (-7.5, -7.2)

# Columns of a slice (PCell origins); en and end stubs at the contract's x
END_X, EN_X = 7.0, 16.0
OUTPUT_X = 6.02
SECOND_X = 8.6
FEEDBACK_P_X, FEEDBACK_N_X = 10.3, 11.0
SCHMITT_X = 12.5
INPUT_X = EN_X - 0.565
LEG_X = INPUT_X + 0.83
STRAP_X = 2.0

# MIM with its plate over the slice, the top plate led out on TopMetal1 to an island beside it
MIM_X, MIM_Y = 9.1, -5.7
PLATE = (MIM_X - 0.6, MIM_Y - 0.6, MIM_X + 5.1, MIM_Y + 5.1)
RISER_X = 14.9
ISLAND = (PLATE[2] + 0.24, -4.2, PLATE[2] + 1.16, -2.6)
TOP_VIA_Y, RISER_TOP = -3.0, -3.9

# Leg row outside the slices: bias diode with its dummy, and one dummy at each end of the row
LEG_STEP = 4.68 + 1.0
DIODE_X = -6.0
DIODE_DUMMY_X = DIODE_X - LEG_STEP
FIRST_DUMMY_X = LEG_X - LEG_STEP
LAST_DUMMY_X = (SLICES - 1) * PITCH + LEG_X + LEG_STEP

# Bias link and gate capacitor at the left end
LINK_X = -3.5
CAP_X, CAP_TOP = -25.7, -7.7
VBN_LEFT, VBN_RIGHT = -23.8, (SLICES - 1) * PITCH + LEG_X + 2.34 + 0.4

try:
    gds_path = Path(output)
except NameError:
    raise LayoutError("run with -rd output=FILE.gds") from None


def cut(cell, name, x, y, size=CUT):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def poly_contact(cell, x, y):
    cut(cell, "Cont", x, y, CONTACT)


def down_to_metal2(cell, x, y):
    """Contact on poly, Metal1 pad and Via1, stacked."""
    poly_contact(cell, x, y)
    box(cell, "Metal1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
    cut(cell, "Via1", x, y)


def strip(cell, x, y0, y1):
    box(cell, "Metal1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def gap_line(cell, x0, x1):
    box(cell, "Metal1", x0, GAP_Y - 0.145, x1, GAP_Y + 0.145)


def to_vss_line(cell, x, top):
    """An nMOS strip up to the vss line under vbn."""
    strip(cell, x, top, LOWER_VSS[1])
    tap_strip(cell, x, sum(LOWER_VSS) / 2)


def to_ntap(cell, x, bottom):
    strip(cell, x, bottom, NTAP[1] - 0.1)


def to_rail(cell, x):
    """A leg strip up to the vss rail."""
    strip(cell, x, LEG_Y + 2.0, RAIL_VIA)
    tap_strip(cell, x, RAIL_VIA)


def column(cell, x, pmos, nmos):
    """An nMOS above a pMOS with the same gates, joined by poly across the gap."""
    (p_w, ng), n_w = pmos, nmos
    place(cell, device("nmosHV", w=f"{n_w}u", l="0.45u", ng=ng), x, NMOS_Y)
    place(cell, device("pmosHV", w=f"{p_w}u", l="0.45u", ng=ng), x, PMOS_TOP - p_w / ng)
    strips, gates = fingers(x, 0.45, ng)
    for gate in gates:
        box(cell, "GatPoly", gate - 0.225, PMOS_TOP + 0.15, gate + 0.225, NMOS_Y - 0.15)
    return strips, gates, NMOS_Y + n_w / ng, PMOS_TOP - p_w / ng


def leg(cell, x, gate_y):
    """One 2u/4u mirror leg, its gate led down on poly to a contact at gate_y."""
    place(cell, device("nmosHV", w="2u", l="4u", ng=1), x, LEG_Y)
    (drain, source), (gate,) = fingers(x, 4.0, 1)
    box(cell, "GatPoly", gate - 0.25, NECK_BOTTOM, gate + 0.25, LEG_Y - 0.15)
    down_to_metal2(cell, gate, gate_y)
    return drain, source


def dummy(cell, x):
    drain, source = leg(cell, x, sum(UPPER_VSS) / 2)
    to_rail(cell, drain)
    to_rail(cell, source)


def vss_strap(cell, x):
    """Join the vss rail and both vss lines on Metal3, across vbn."""
    for y in (-1.3, sum(UPPER_VSS) / 2, sum(LOWER_VSS) / 2):
        via_stack(cell, x, y, 2, 3)
    box(cell, "Metal3", x - 0.15, LOWER_VSS[0], x + 0.15, -1.1)


def slice_cell():
    cell = layout.create_cell("velsel_delay_slice")

    # Give the pMOS row its well and tie
    box(cell, "NWell", 0, NWELL[0], PITCH, NWELL[1])
    place(cell, device("ntap1", w="21.7u", l="1u"), 1.0, NTAP[0])
    cuts(cell, "Via1", 1.2, NTAP[0] + 0.1, 22.5, NTAP[1] - 0.1)

    # Cover the whole pMOS row with pSD, since the gaps between the PCells' own pieces are under 0.31 um
    box(cell, "pSD", OUTPUT_X - 0.18, PMOS_TOP - 2.4, INPUT_X + 1.31, PMOS_TOP + 0.4)

    # Place the output inverter, two fingers each, end in the middle
    (left, middle, right), gates, n_top, p_bottom = column(cell, OUTPUT_X, (4.0, 2), 1.6)
    box(cell, "GatPoly", gates[0] - 0.225, GAP_Y - 0.15, gates[1] + 0.225, GAP_Y + 0.15)
    poly_contact(cell, gates[1], GAP_Y)
    strip(cell, middle, PMOS_TOP, NMOS_Y)
    for x in (left, right):
        to_vss_line(cell, x, n_top)
        to_ntap(cell, x, p_bottom)
    output_gate = gates[1]

    # Take end up to the array on Metal3
    via_stack(cell, END_X, NMOS_Y + 0.4, 1, 3)
    box(cell, "Metal3", END_X - 0.15, NMOS_Y + 0.2, END_X + 0.15, 0.5)

    # Place the second inverter
    (drain, source), (gate,), n_top, p_bottom = column(cell, SECOND_X, (2.0, 1), 0.8)
    strip(cell, drain, PMOS_TOP, NMOS_Y)
    poly_contact(cell, gate, GAP_Y)
    to_vss_line(cell, source, n_top)
    to_ntap(cell, source, p_bottom)
    gap_line(cell, output_gate - 0.145, drain + 0.08)
    second_gate = gate

    # Place the Schmitt stacks: s on the left strip, sp and sn in the middle
    (s_strip, stack_middle, stack_supply), stack_gates, n_top, p_bottom = column(cell, SCHMITT_X, (2.0, 2), 1.0)
    strip(cell, s_strip, PMOS_TOP, NMOS_Y)
    to_vss_line(cell, stack_supply, n_top)
    to_ntap(cell, stack_supply, p_bottom)
    for gate in stack_gates:
        poly_contact(cell, gate, GAP_Y)
    gap_line(cell, second_gate - 0.145, s_strip + 0.08)

    # Offset the feedback pair, so that its vss drain can rise and its vdd33 drain fall on Metal2 side by side
    place(cell, device("pmosHV", w="0.5u", l="0.45u", ng=1), FEEDBACK_P_X, PMOS_TOP - 0.5)
    place(cell, device("nmosHV", w="0.5u", l="0.45u", ng=1), FEEDBACK_N_X, NMOS_Y)
    (p_drain, p_source), (p_gate,) = fingers(FEEDBACK_P_X, 0.45, 1)
    (n_drain, n_source), (n_gate,) = fingers(FEEDBACK_N_X, 0.45, 1)
    box(cell, "GatPoly", p_gate - 0.225, PMOS_TOP + 0.15, p_gate + 0.225, GAP_Y + 0.15)
    box(cell, "GatPoly", n_gate - 0.225, GAP_Y - 0.15, n_gate + 0.225, NMOS_Y - 0.15)
    for gate in (second_gate, p_gate, n_gate):
        poly_contact(cell, gate, GAP_Y)

    # Tie the feedback drains: vss up to the vss line, vdd33 down to the rail
    tap_strip(cell, p_drain, PMOS_TOP - 0.25)
    box(cell, "Metal2", p_drain - 0.15, PMOS_TOP - 0.45, p_drain + 0.15, LOWER_VSS[1])
    tap_strip(cell, n_drain, NMOS_Y + 0.25)
    box(cell, "Metal2", n_drain - 0.15, VDD_RAIL[1] - 0.1, n_drain + 0.15, NMOS_Y + 0.45)

    # Join the stack middles to the feedback sources, around the actives
    sp_y = p_bottom - 0.4
    strip(cell, p_source, PMOS_TOP - 0.5, sp_y - 0.15)
    strip(cell, stack_middle, p_bottom, sp_y - 0.15)
    box(cell, "Metal1", p_source - 0.08, sp_y - 0.15, stack_middle + 0.08, sp_y + 0.15)
    sn_y = NMOS_Y + 0.5 + 0.35
    strip(cell, n_source, NMOS_Y + 0.5, sn_y + 0.15)
    strip(cell, stack_middle, n_top, sn_y + 0.15)
    box(cell, "Metal1", n_source - 0.08, sn_y - 0.15, stack_middle + 0.08, sn_y + 0.15)

    # Place the precharge and switch pair on en
    (x_strip, source), (en_gate,), n_top, p_bottom = column(cell, INPUT_X, (2.0, 1), 1.0)
    strip(cell, x_strip, PMOS_TOP, NMOS_Y)
    to_ntap(cell, source, p_bottom)
    gap_line(cell, stack_gates[0] - 0.145, x_strip + 0.08)

    # Bring en up from the band's bottom edge to the gate, on narrow pads beside the x strip
    poly_contact(cell, en_gate, GAP_Y)
    box(cell, "Metal1", EN_X - 0.105, GAP_Y - 0.225, EN_X + 0.105, GAP_Y + 0.225)
    cut(cell, "Via1", EN_X, GAP_Y)
    box(cell, "Metal2", EN_X - 0.15, GAP_Y - 0.25, EN_X + 0.15, GAP_Y + 0.25)
    cut(cell, "Via2", EN_X, GAP_Y)
    box(cell, "Metal3", EN_X - 0.15, -HEIGHT, EN_X + 0.15, GAP_Y + 0.25)

    # Place the mirror leg above the switch, tail straight up from the switch source
    tail = source
    drain, source = leg(cell, LEG_X, sum(VBN) / 2)
    if abs(drain - tail) > 1e-6:
        raise LayoutError("the leg's drain is not above the switch's source")
    strip(cell, tail, n_top, LEG_Y)
    to_rail(cell, source)

    # Place the MIM, plate to the vss rail, top plate out to the island and down to the x line
    place(cell, device("cmim", w="4.5u", l="4.5u"), MIM_X, MIM_Y)
    for x in (PLATE[0] + 0.7, PLATE[2] - 0.7):
        via_stack(cell, x, -1.3, 2, 5)
    box(cell, "Metal5", *ISLAND)
    cut(cell, "TopVia1", RISER_X, TOP_VIA_Y, 0.42)
    box(cell, "TopMetal1", MIM_X + 0.5, TOP_VIA_Y - 0.82, RISER_X + 0.63, TOP_VIA_Y + 0.82)
    via_stack(cell, RISER_X, RISER_TOP, 3, 5)
    box(cell, "Metal3", RISER_X - 0.15, GAP_Y, RISER_X + 0.15, RISER_TOP)
    via_stack(cell, RISER_X, GAP_Y, 1, 3)

    vss_strap(cell, STRAP_X)
    return cell


# Place the slices in one row
top = layout.create_cell("velsel_delays")
slice_ = slice_cell()
top.insert(pya.DCellInstArray(slice_.cell_index(), pya.DTrans(), pya.DVector(PITCH, 0), pya.DVector(0, 0), SLICES, 1))
print(f"velsel_delays.py: {SLICES} slices at {PITCH} um", flush=True)

# Cover the band with thick oxide and run the ptap row under the vss rail
box(top, "ThickGateOx", LEFT, -HEIGHT, RIGHT, 0)
place(top, device("ptap1", w=f"{RIGHT - LEFT - 0.8:.3f}u", l=f"{PTAP_ROW[1] - PTAP_ROW[0]:.3f}u"), LEFT + 0.4, PTAP_ROW[0])
cuts(top, "Via1", LEFT + 0.6, PTAP_ROW[0] + 0.14, RIGHT - 0.6, PTAP_ROW[1] - 0.16)

# Draw the rails, and vbn between two vss lines joined around its ends
box(top, "Metal2", RAIL_LEFT, VSS_RAIL[0], RAIL_RIGHT, VSS_RAIL[1])
box(top, "Metal2", RAIL_LEFT, VDD_RAIL[0], RAIL_RIGHT, VDD_RAIL[1])
box(top, "Metal2", LEFT, UPPER_VSS[0], RIGHT, UPPER_VSS[1])
box(top, "Metal2", LEFT, LOWER_VSS[0], RIGHT, LOWER_VSS[1])
box(top, "Metal2", LEFT, LOWER_VSS[0], LEFT + 0.4, UPPER_VSS[1])
box(top, "Metal2", RIGHT - 0.4, LOWER_VSS[0], RIGHT, UPPER_VSS[1])
box(top, "Metal2", VBN_LEFT, VBN[0], VBN_RIGHT, VBN[1])
if VBN_LEFT < LEFT + 0.7 or VBN_RIGHT > RIGHT - 0.7:
    raise LayoutError("vbn runs into the vss lines around its ends")

# Place the dummies at the ends of the leg row and beside the diode
for x in (DIODE_DUMMY_X, FIRST_DUMMY_X, LAST_DUMMY_X):
    dummy(top, x)
if LAST_DUMMY_X + 4.68 + 0.27 > RIGHT:
    raise LayoutError("the last dummy leg runs past the band's right edge")

# Place the bias diode like a leg, its drain down to vbn
drain, source = leg(top, DIODE_X, sum(VBN) / 2)
strip(top, drain, LEG_Y, sum(VBN) / 2)
tap_strip(top, drain, sum(VBN) / 2)
to_rail(top, source)
vss_strap(top, -0.6)

# Place the link from ibias onto vbn, its gate at vdd33
place(top, device("nmosHV", w="1u", l="0.45u", ng=1), LINK_X, NMOS_Y)
(drain, source), (gate,) = fingers(LINK_X, 0.45, 1)
tap_strip(top, drain, sum(IBIAS) / 2)
box(top, "Metal2", RAIL_LEFT, IBIAS[0], drain + 0.15, IBIAS[1])
strip(top, source, NMOS_Y + 1.0, sum(VBN) / 2)
tap_strip(top, source, sum(VBN) / 2)
box(top, "GatPoly", gate - 0.225, NMOS_Y - 0.85, gate + 0.225, NMOS_Y - 0.15)
down_to_metal2(top, gate, NMOS_Y - 0.6)
box(top, "Metal2", gate - 0.15, VDD_RAIL[1] - 0.1, gate + 0.15, NMOS_Y - 0.4)

# Place the gate capacitor at the head of vbn, 10u/10u in two fingers
place(top, device("nmosHV", w="10u", l="10u", ng=2), CAP_X, CAP_TOP - 5.0)
strips, gates = fingers(CAP_X, 10.0, 2)
for x in strips:
    to_vss_line(top, x, CAP_TOP)
for x in gates:
    box(top, "GatPoly", x - 3.25, CAP_TOP + 0.15, x - 2.75, VBN[1] + 0.05)
    down_to_metal2(top, x - 3.0, sum(VBN) / 2)

# Label the pins with the top level's net names
label(top, "Metal2", "vss", RAIL_LEFT, VSS_RAIL[0], RAIL_LEFT + 0.5, VSS_RAIL[1])
label(top, "Metal2", "vdd33", RAIL_LEFT, VDD_RAIL[0], RAIL_LEFT + 0.5, VDD_RAIL[1])
label(top, "Metal2", "ibias", RAIL_LEFT, IBIAS[0], RAIL_LEFT + 0.5, IBIAS[1])
label(top, "Metal2", "vbn", VBN_LEFT, VBN[0], VBN_LEFT + 0.5, VBN[1])
for k in range(SLICES):
    x = k * PITCH
    label(top, "Metal3", f"en{k}", x + EN_X - 0.15, -HEIGHT, x + EN_X + 0.15, -HEIGHT + 0.5)
    label(top, "Metal3", f"end{k}", x + END_X - 0.15, 0, x + END_X + 0.15, 0.5)

gds_path.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds_path))
print(f"velsel_delays.py: wrote {gds_path}, {RAIL_RIGHT - RAIL_LEFT:.2f} x {HEIGHT:.2f} um", flush=True)
