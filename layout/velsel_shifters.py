# Velsel level shifters layout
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

# Rails and the rows above them
VDD33_RAIL = (0.0, 1.2)
VSS_RAIL = (1.6, 2.8)
VDD12_RAIL = (3.2, 4.4)
FIRST_ROW = 5.6
ROW_PITCH = 6.6
SPINE = (FIRST_ROW - 0.6, FIRST_ROW + (SHIFTERS - 1) * ROW_PITCH + INB_Y + 0.2)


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


def shifter_cell():
    cell = layout.create_cell("velsel_shifter")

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

    # Place the weak pMOS with their sources on the vdd33 tap
    load = device("pmosHV", w="0.5u", l="1u", ng=1)
    place(cell, load, HV_P_X, LOWER_LATCH_Y)
    place(cell, load, HV_P_X, UPPER_LATCH_TOP - 0.5)
    (load_drain, load_source), (load_gate,) = fingers(HV_P_X, 1.0, 1)
    for y in (OUTB_Y, OUT_Y):
        tap_strip(cell, load_drain, y)
        box(cell, "Metal1", load_source - 0.08, y - 0.15, HIGH_TAP_X + NTAP / 2, y + 0.15)

    # Gate the outb pair from out below, and the out pair from outb above
    gate_strap(cell, [keeper_gate], LOWER_LATCH_Y, 1.5)
    gate_strap(cell, [load_gate], LOWER_LATCH_Y, 0.5)
    box(cell, "Metal1", keeper_gate - 0.15, LOWER_LATCH_Y - 0.59, load_gate + 0.15, LOWER_LATCH_Y - 0.25)
    gate_strap_above(cell, [keeper_gate], UPPER_LATCH_TOP, 1.5)
    gate_strap_above(cell, [load_gate], UPPER_LATCH_TOP, 0.5)
    box(cell, "Metal1", keeper_gate - 0.15, UPPER_LATCH_TOP + 0.25, load_gate + 0.15, UPPER_LATCH_TOP + 0.59)
    jumper(cell, OUT_JUMPER_X, LOWER_LATCH_Y - 0.42, OUT_Y)
    jumper(cell, OUTB_JUMPER_X, UPPER_LATCH_TOP + 0.42, OUTB_Y)

    # Run the tracks: in from the left edge, out to the right edge
    box(cell, "Metal2", 0, IN_Y - 0.15, gates[-1] + 0.15, IN_Y + 0.15)
    track(cell, INB_Y, [middle, *gates])
    track(cell, OUTB_Y, [*drains, load_drain])
    box(cell, "Metal2", drains[0] - 0.15, OUT_Y - 0.15, WIDTH, OUT_Y + 0.15)
    return cell, drains


def tap_to_rail(cell, x0, x1, rail):
    """Bring a tap's Metal1 down to its Metal2 rail."""
    box(cell, "Metal1", x0, rail[0] + 0.1, x1, SPINE[0] + 0.5)
    cuts(cell, "Via1", x0 + 0.05, rail[0] + 0.2, x1 - 0.05, rail[1] - 0.2)


top = layout.create_cell("velsel_shifters")
shifter, drains = shifter_cell()
rows = [FIRST_ROW + j * ROW_PITCH for j in range(SHIFTERS)]
for y in rows:
    place(top, shifter, 0, y)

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
for j, y in enumerate(rows):
    label(top, "Metal2", f"a{j}", 0, y + IN_Y - 0.15, 0.5, y + IN_Y + 0.15)
    label(top, "Metal2", f"s{j}", WIDTH - 0.5, y + OUT_Y - 0.15, WIDTH, y + OUT_Y + 0.15)
    label(top, "Metal2", f"s{j}b", drains[0], y + OUTB_Y - 0.15, drains[1], y + OUTB_Y + 0.15)

gds_path.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds_path))
extent = top.dbbox()
print(f"velsel_shifters.py: wrote {gds_path}, {extent.width():.2f} x {extent.height():.2f} um, "
      f"origin at its bottom left corner")
