# Velsel level shifters layout: three address shifters in rows, and the enable shifter with its vdd12 hold on top
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CUT, LayoutError, box, cuts, device, fingers, gate_strap, label, layout, place, tap_strip,  # noqa: E402
                     track, via_stack)

SHIFTERS = 3
NTAP = 1.0
PTAP = 0.78

# Columns, left to right: vdd12 well, input nMOS, ptap, pull-downs, keepers, vdd33 well.
# ntap1 draws nBuLay 0.24 um around itself, which must clear unrelated N+ by 1 um and P+ by 0.5 um
# (NBL.e, NBL.f), so each tap sits at the outer side of its well and 0.82 um from the pMOS.
LOW_WELL = (0.4, 3.7)
LOW_TAP_X = 0.7
LV_P_X = 2.5
LV_N_X = 4.1
PTAP_X = 5.2
OXIDE_LEFT = 6.3
PULL_DOWN_X = 6.6
KEEPER_X = 10.72
HV_P_X = 15.7
HIGH_TAP_X = 18.2
HIGH_WELL = (15.05, HIGH_TAP_X + NTAP + 0.62)
WIDTH = HIGH_WELL[1] + 0.3

# Rows of one shifter, from the bottom of its lower pull-down
UPPER_Y = 2.8
IN_Y = -0.42
OUTB_Y = 1.0
VSS_BAR = (2.25, 2.55)
OUT_Y = UPPER_Y + 1.0
INB_Y = UPPER_Y + 2.0 + 0.42
LOWER_LATCH_Y = 0.85
UPPER_LATCH_TOP = 3.95
OUT_JUMPER_X = 13.3
OUTB_JUMPER_X = 12.5

# The enable shifter's hold, above its latch: nMOS in two columns on the substrate, pMOS in the vdd33
# well, which reaches left over the hold alone. Heights are from the bottom of the enable row.
HOLD_Y = 7.3
HOLD_TOP = 12.55
VDD12_TRACK = HOLD_Y - 0.42
H_TRACK = 8.65
OUT_COLUMN = 9.9
HOLD_N_X = 10.4
HOLD_P_X = 12.8
HOLD_WELL_LEFT = HOLD_P_X - 0.62
HB_BAR = (HOLD_Y + 2.15, HOLD_Y + 2.49)
H_STRAP = HOLD_Y + 4.25
M11_Y, M15_Y, M13_Y, M14_Y, M16_Y = HOLD_Y, HOLD_Y + 1.7, HOLD_Y + 0.9, HOLD_Y + 2.9, HOLD_Y + 3.0

# Rails and the rows above them; the enable row is the top one
VDD33_RAIL = (0.0, 1.2)
VSS_RAIL = (1.6, 2.8)
VDD12_RAIL = (3.2, 4.4)
FIRST_ROW = 5.6
ROW_PITCH = 6.6
ENABLE_ROW = FIRST_ROW + SHIFTERS * ROW_PITCH
SPINE = (FIRST_ROW - 0.6, ENABLE_ROW + HOLD_TOP + 0.1)


try:
    gds_path = Path(output)
except NameError:
    raise LayoutError("run with -rd output=FILE.gds") from None


def gate_strap_above(cell, gates, top, half_length):
    """Mirror of gate_strap: poly, contacts and a Metal1 strap above the active area."""
    box(cell, "GatPoly", gates[0] - half_length, top + 0.18, gates[-1] + half_length, top + 0.57)
    for x in gates:
        box(cell, "Cont", x - 0.08, top + 0.34, x + 0.08, top + 0.50)
    box(cell, "Metal1", gates[0] - 0.15, top + 0.25, gates[-1] + 0.15, top + 0.59)


def via1(cell, x, y):
    box(cell, "Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def jumper(cell, x, low, high):
    """A Metal3 hop from a Metal1 gate strap to a Metal2 track, across the other track."""
    via_stack(cell, x, low, 1, 3)
    via_stack(cell, x, high, 2, 3)
    box(cell, "Metal3", x - 0.15, min(low, high), x + 0.15, max(low, high))


def shifter_cell(enable=False):
    cell = layout.create_cell("velsel_shifter_en" if enable else "velsel_shifter")

    # Place the input inverter
    place(cell, device("pmos", w="1u", l="0.13u", ng=1), LV_P_X, 0)
    place(cell, device("nmos", w="0.5u", l="0.13u", ng=1), LV_N_X, 0)
    (p_source, p_drain), (p_gate,) = fingers(LV_P_X, 0.13, 1)
    (n_drain, n_source), (n_gate,) = fingers(LV_N_X, 0.13, 1)
    middle = (LV_P_X + 0.81 + LV_N_X) / 2

    # Join both gates below with poly and contact them between the devices. gate_strap does not fit here,
    # because its contact under a 0.13 um gate is wider than the poly.
    box(cell, "GatPoly", p_gate - 0.065, -0.57, n_gate + 0.065, -0.18)
    box(cell, "Cont", middle - 0.08, -0.50, middle + 0.08, -0.34)
    box(cell, "Metal1", middle - 0.15, -0.59, middle + 0.15, -0.25)
    via1(cell, middle, IN_Y)

    # Take inb up to its track, and the sources to the taps
    box(cell, "Metal1", p_drain - 0.08, 0.1, n_drain + 0.08, 0.4)
    box(cell, "Metal1", middle - 0.15, 0.1, middle + 0.15, INB_Y + 0.2)
    via1(cell, middle, INB_Y)
    box(cell, "Metal1", LOW_TAP_X + NTAP / 2, 0.6, p_source + 0.08, 0.9)
    box(cell, "Metal1", n_source - 0.08, 0.1, PTAP_X + PTAP / 2, 0.4)

    # Place the pull-downs, in below and inb above, their sources meeting on the vss bar between them
    pull_down = device("nmosHV", w="8u", l="0.45u", ng=4)
    place(cell, pull_down, PULL_DOWN_X, 0)
    place(cell, pull_down, PULL_DOWN_X, UPPER_Y)
    strips, gates = fingers(PULL_DOWN_X, 0.45, 4)
    sources, drains = strips[0::2], strips[1::2]
    gate_strap(cell, gates, 0, 0.45 / 2)
    gate_strap_above(cell, gates, UPPER_Y + 2.0, 0.45 / 2)
    for x in gates:
        via1(cell, x, IN_Y)
        via1(cell, x, INB_Y)
    for x in sources:
        box(cell, "Metal1", x - 0.08, 1.99, x + 0.08, UPPER_Y + 0.01)
    for x in drains:
        tap_strip(cell, x, OUTB_Y)
        tap_strip(cell, x, OUT_Y)

    # Place the keepers, each centred on the track of its drain
    keeper = device("nmosHV", w="0.3u", l="3u", ng=1)
    place(cell, keeper, KEEPER_X, LOWER_LATCH_Y)
    place(cell, keeper, KEEPER_X, UPPER_LATCH_TOP - 0.3)
    (keeper_source, keeper_drain), (keeper_gate,) = fingers(KEEPER_X, 3.0, 1)
    box(cell, "Metal1", keeper_source - 0.08, LOWER_LATCH_Y, keeper_source + 0.08, UPPER_LATCH_TOP)
    box(cell, "Metal1", PTAP_X + PTAP / 2, VSS_BAR[0], keeper_source + 0.08, VSS_BAR[1])
    tap_strip(cell, keeper_drain, OUTB_Y)
    tap_strip(cell, keeper_drain, OUT_Y)

    # Place the weak pMOS with their sources on the vdd33 tap. The enable's out pMOS (M6) is 1u/0.6u, and its
    # source goes up to M12 in the hold instead.
    load = device("pmosHV", w="0.5u", l="1u", ng=1)
    place(cell, load, HV_P_X, LOWER_LATCH_Y)
    (load_drain, load_source), (load_gate,) = fingers(HV_P_X, 1.0, 1)
    if enable:
        place(cell, device("pmosHV", w="1u", l="0.6u", ng=1), HV_P_X, UPPER_LATCH_TOP - 1.0)
        (out_drain, out_source), (out_gate,) = fingers(HV_P_X, 0.6, 1)
    else:
        place(cell, load, HV_P_X, UPPER_LATCH_TOP - 0.5)
        out_drain, out_source, out_gate = load_drain, load_source, load_gate
    tap_strip(cell, load_drain, OUTB_Y)
    box(cell, "Metal1", load_source - 0.08, OUTB_Y - 0.15, HIGH_TAP_X + NTAP / 2, OUTB_Y + 0.15)
    tap_strip(cell, out_drain, OUT_Y)
    if not enable:
        box(cell, "Metal1", out_source - 0.08, OUT_Y - 0.15, HIGH_TAP_X + NTAP / 2, OUT_Y + 0.15)

    # Gate the outb pair from out below, and the out pair from outb above
    gate_strap(cell, [keeper_gate], LOWER_LATCH_Y, 1.5)
    gate_strap(cell, [load_gate], LOWER_LATCH_Y, 0.5)
    box(cell, "Metal1", keeper_gate - 0.15, LOWER_LATCH_Y - 0.59, load_gate + 0.15, LOWER_LATCH_Y - 0.25)
    gate_strap_above(cell, [keeper_gate], UPPER_LATCH_TOP, 1.5)
    gate_strap_above(cell, [out_gate], UPPER_LATCH_TOP, 0.3 if enable else 0.5)
    box(cell, "Metal1", keeper_gate - 0.15, UPPER_LATCH_TOP + 0.25, out_gate + 0.15, UPPER_LATCH_TOP + 0.59)
    jumper(cell, OUT_JUMPER_X, LOWER_LATCH_Y - 0.42, OUT_Y)
    jumper(cell, OUTB_JUMPER_X, UPPER_LATCH_TOP + 0.42, OUTB_Y)

    # Run the tracks: in from the left edge, out to the right edge
    box(cell, "Metal2", 0, IN_Y - 0.15, gates[-1] + 0.15, IN_Y + 0.15)
    track(cell, INB_Y, [middle, *gates])
    track(cell, OUTB_Y, [*drains, load_drain])
    box(cell, "Metal2", drains[0] - 0.15, OUT_Y - 0.15, WIDTH, OUT_Y + 0.15)
    if enable:
        hold(cell, out_source)
    return cell, drains


def strap_pad(cell, x, y):
    """A poly contact with its Metal1 pad, where two gates meet."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.19, x + 0.13, y + 0.19)


def hold(cell, m6_source):
    """The enable's vdd12 hold above its latch: h follows vdd33 while vdd12 is low and holds out low.

    nMOS: M10 (h from vdd12) and M16 (out's capacitor) in the pull-down column, M11 (out) and M15 (hb) in a
    column of their own, sharing the gate h. pMOS in the hold's well: M9 (vdd12) with M13 (hb) above it on
    n9, M14 (h) above them, and M12 (h) in the load column, in series with M6 through p6."""
    n_small = device("nmosHV", w="1u", l="0.45u", ng=1)
    (n_left, n_right), (n_gate,) = fingers(HOLD_N_X, 0.45, 1)

    # M10: h down from vdd12, source to the substrate tap
    place(cell, device("nmosHV", w="2u", l="0.45u", ng=1), PULL_DOWN_X, HOLD_Y)
    (m10_source, m10_drain), (m10_gate,) = fingers(PULL_DOWN_X, 0.45, 1)
    gate_strap(cell, [m10_gate], HOLD_Y, 0.45 / 2)
    via1(cell, m10_gate, VDD12_TRACK)
    box(cell, "Metal1", PTAP_X + PTAP / 2, HOLD_Y + 0.8, m10_source + 0.08, HOLD_Y + 1.2)
    tap_strip(cell, m10_drain, H_TRACK)

    # M11 (out) below and M15 (hb) above, sources on the left, gates joined by poly and taken to h between them
    place(cell, n_small, HOLD_N_X, M11_Y)
    place(cell, n_small, HOLD_N_X, M15_Y)
    box(cell, "GatPoly", n_gate - 0.225, M11_Y + 1.0, n_gate + 0.225, M15_Y)
    strap_pad(cell, n_gate, H_TRACK)
    via1(cell, n_gate, H_TRACK)
    box(cell, "Metal1", n_left - 0.08, M11_Y, n_left + 0.08, HOLD_TOP)
    tap_strip(cell, n_right, M11_Y + 0.5)

    # M16: a capacitor from out to vss above M10, both ends on vss
    place(cell, device("nmosHV", w="2u", l="2u", ng=1), PULL_DOWN_X, M16_Y)
    (cap_left, cap_right), (cap_gate,) = fingers(PULL_DOWN_X, 2.0, 1)
    gate_strap(cell, [cap_gate], M16_Y, 1.0)
    box(cell, "Metal1", PTAP_X + PTAP / 2, M16_Y + 0.8, cap_left + 0.08, M16_Y + 1.2)
    box(cell, "Metal1", cap_left - 0.08, M16_Y + 2.0 - 0.1, n_left + 0.08, HOLD_TOP)

    # out: up from its track on Metal3, to M11's drain on Metal2 and to M16's gate on Metal1
    via_stack(cell, OUT_COLUMN, OUT_Y, 2, 3)
    via_stack(cell, OUT_COLUMN, M11_Y + 0.5, 2, 3)
    via_stack(cell, OUT_COLUMN, M16_Y - 0.42, 1, 3)
    box(cell, "Metal3", OUT_COLUMN - 0.15, OUT_Y, OUT_COLUMN + 0.15, M16_Y - 0.42)
    box(cell, "Metal2", OUT_COLUMN, M11_Y + 0.35, n_right + 0.15, M11_Y + 0.65)
    box(cell, "Metal1", cap_gate - 0.15, M16_Y - 0.59, OUT_COLUMN, M16_Y - 0.25)

    # pMOS: M9 (vdd12) at the bottom, M13 (hb) on its n9 end, M14 (h) above, M12 (h) in the load column
    place(cell, device("pmosHV", w="0.3u", l="2u", ng=1), HOLD_P_X, HOLD_Y)
    (m9_n9, m9_source), (m9_gate,) = fingers(HOLD_P_X, 2.0, 1)
    gate_strap(cell, [m9_gate], HOLD_Y, 1.0)
    via1(cell, m9_gate, VDD12_TRACK)
    place(cell, device("pmosHV", w="1u", l="0.45u", ng=1), HOLD_P_X, M13_Y)
    (m13_n9, m13_drain), (m13_gate,) = fingers(HOLD_P_X, 0.45, 1)
    box(cell, "Metal1", m9_n9 - 0.08, HOLD_Y, m13_n9 + 0.08, M13_Y + 0.5)
    gate_strap_above(cell, [m13_gate], M13_Y + 1.0, 0.45 / 2)
    tap_strip(cell, m13_drain, H_TRACK)
    place(cell, device("pmosHV", w="0.3u", l="2u", ng=1), HOLD_P_X, M14_Y)
    (m14_hb, m14_source), (m14_gate,) = fingers(HOLD_P_X, 2.0, 1)
    gate_strap_above(cell, [m14_gate], M14_Y + 0.3, 1.0)
    box(cell, "pSD", HOLD_P_X - 0.18, M13_Y + 1.0, HOLD_P_X + 1.31, M14_Y)
    place(cell, device("pmosHV", w="4u", l="1u", ng=1), HV_P_X, HOLD_Y)
    (m12_source, m12_drain), (m12_gate,) = fingers(HV_P_X, 1.0, 1)
    gate_strap_above(cell, [m12_gate], HOLD_Y + 4.0, 0.5)

    # hb: M15's drain along the bar to M13's gate, and up to M14's drain
    box(cell, "Metal1", n_right - 0.08, HB_BAR[0], m13_gate + 0.15, HB_BAR[1])
    box(cell, "Metal1", n_right - 0.08, M15_Y, n_right + 0.08, HB_BAR[1])
    box(cell, "Metal1", m14_hb - 0.08, HB_BAR[0], m14_hb + 0.08, M14_Y + 0.3)

    # h: a Metal2 track from M10's drain through the nMOS gates to M13's drain, up to M14's gate strap, and
    # on Metal1 over to M12's gate strap
    box(cell, "Metal2", m10_drain - 0.15, H_TRACK - 0.15, m13_drain + 0.15, H_TRACK + 0.15)
    h_up = HOLD_WELL_LEFT + 0.32
    box(cell, "Metal2", h_up - 0.15, H_TRACK - 0.15, h_up + 0.15, M14_Y + 0.97)
    box(cell, "Metal1", h_up - 0.15, M14_Y + 0.55, m14_gate + 1.15, M14_Y + 0.89)
    via1(cell, h_up, M14_Y + 0.72)
    box(cell, "Metal1", m14_gate + 0.96, M14_Y + 0.55, m14_gate + 1.15, H_STRAP + 0.34)
    box(cell, "Metal1", m14_gate + 0.96, H_STRAP, m12_gate + 0.15, H_STRAP + 0.34)

    # vdd33: M9's and M14's sources over to M12's, and M12's on Metal2 to the tap
    for y in (HOLD_Y, M14_Y):
        box(cell, "Metal1", m9_source - 0.08, y, m12_source + 0.08, y + 0.3)
    tap_strip(cell, m12_source, HOLD_Y + 1.7)
    tap_strip(cell, HIGH_TAP_X + NTAP / 2, HOLD_Y + 1.7)
    box(cell, "Metal2", m12_source - 0.15, HOLD_Y + 1.55, HIGH_TAP_X + NTAP / 2 + 0.15, HOLD_Y + 1.85)

    # p6: from M6's source up to M12's drain
    box(cell, "Metal1", m6_source - 0.08, UPPER_LATCH_TOP - 0.35, m12_drain + 0.08, UPPER_LATCH_TOP)
    box(cell, "Metal1", m12_drain - 0.08, UPPER_LATCH_TOP - 0.35, m12_drain + 0.08, HOLD_Y + 0.5)

    # The hold's pMOS sit in the vdd33 well, which reaches left over them; vdd12 comes in from its tap
    box(cell, "NWell", HOLD_WELL_LEFT, HOLD_Y - 0.62, HIGH_WELL[1], H_STRAP + 0.62)
    box(cell, "Metal2", LOW_TAP_X, VDD12_TRACK - 0.15, m9_gate + 0.15, VDD12_TRACK + 0.15)
    via1(cell, LOW_TAP_X + NTAP / 2, VDD12_TRACK)


def tap_to_rail(cell, x0, x1, rail):
    """Bring a tap's Metal1 down to its Metal2 rail."""
    box(cell, "Metal1", x0, rail[0] + 0.1, x1, SPINE[0] + 0.5)
    cuts(cell, "Via1", x0 + 0.05, rail[0] + 0.2, x1 - 0.05, rail[1] - 0.2)


top = layout.create_cell("velsel_shifters")
shifter, drains = shifter_cell()
rows = [FIRST_ROW + j * ROW_PITCH for j in range(SHIFTERS)]
for y in rows:
    place(top, shifter, 0, y)
enable_shifter, _ = shifter_cell(enable=True)
place(top, enable_shifter, 0, ENABLE_ROW)

# Give the input inverters a vdd12 well of their own, outside the thick oxide
length = f"{SPINE[1] - SPINE[0]:.3f}u"
box(top, "NWell", LOW_WELL[0], SPINE[0] - 0.3, LOW_WELL[1], SPINE[1] + 0.3)
place(top, device("ntap1", w=f"{NTAP}u", l=length), LOW_TAP_X, SPINE[0])
tap_to_rail(top, LOW_TAP_X + 0.08, LOW_TAP_X + NTAP - 0.08, VDD12_RAIL)

# Tie the substrate along the column between the two oxides
place(top, device("ptap1", w=f"{PTAP}u", l=length), PTAP_X, SPINE[0])
tap_to_rail(top, PTAP_X + 0.14, PTAP_X + PTAP - 0.14, VSS_RAIL)

# Cover the latches with one thick-oxide box and give their pMOS the vdd33 well. The well encloses
# its tap by 0.62 um, since the tap lies under the thick oxide (NW.e1).
box(top, "ThickGateOx", OXIDE_LEFT, SPINE[0] - 0.62, WIDTH, SPINE[1] + 0.62)
box(top, "NWell", HIGH_WELL[0], SPINE[0] - 0.62, HIGH_WELL[1], SPINE[1] + 0.62)
place(top, device("ntap1", w=f"{NTAP}u", l=length), HIGH_TAP_X, SPINE[0])
tap_to_rail(top, HIGH_TAP_X + 0.08, HIGH_TAP_X + NTAP - 0.08, VDD33_RAIL)

# Draw the rails along the bottom edge
for name, rail in (("vdd33", VDD33_RAIL), ("vss", VSS_RAIL), ("vdd12", VDD12_RAIL)):
    box(top, "Metal2", 0, rail[0], WIDTH, rail[1])
    label(top, "Metal2", name, 0, rail[0], 1.0, rail[1])

# Label the pins at the edges and the complements on their tracks
for (name, out, outb), y in zip([(f"a{j}", f"s{j}", f"s{j}b") for j in range(SHIFTERS)] + [("en", "sen", "senb")],
                                [*rows, ENABLE_ROW]):
    label(top, "Metal2", name, 0, y + IN_Y - 0.15, 0.5, y + IN_Y + 0.15)
    label(top, "Metal2", out, WIDTH - 0.5, y + OUT_Y - 0.15, WIDTH, y + OUT_Y + 0.15)
    label(top, "Metal2", outb, drains[0], y + OUTB_Y - 0.15, drains[1], y + OUTB_Y + 0.15)

gds_path.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds_path))
extent = top.dbbox()
print(f"velsel_shifters.py: wrote {gds_path}, {extent.width():.2f} x {extent.height():.2f} um, "
      f"origin at its bottom left corner")
