# Velsel switch array layout
import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CUT, DIFFUSION, STRIP, LayoutError, box, cuts, device, fingers, gate_strap, label, layout,  # noqa: E402
                     place, ring, tap_strip, track, via_stack)

SLICES = 8
PITCH = 23.7

# Columns of a slice: ptap ring with the nMOS, then the two NWells with their ntap rings and the pMOS
PTAP = 0.78
NTAP = 1.0
PTAP_LEFT = 0.4
N_X = PTAP_LEFT + PTAP + 0.9
PTAP_RIGHT = N_X + 3.62 + 0.9
NWELL_LEFT = PTAP_RIGHT + PTAP + 0.8
NTAP_LEFT = NWELL_LEFT + 0.7
P_X = NTAP_LEFT + NTAP + 1.0
P_RIGHT = P_X + 9.66
NTAP_RIGHT = P_RIGHT + 1.0
NWELL_RIGHT = NTAP_RIGHT + NTAP + 0.7

# Rows: supply rails, driver well with the drivers and the well tie, switch well, source strap, input
VDD_RAIL = (0.0, 2.0)
VSS_RAIL = (2.5, 4.5)
RING_BOTTOM = 5.2
TIE_Y = 34.7
DRIVER_RING_TOP = TIE_Y + 2.0 + 1.0 + NTAP
WELL_GAP = 2.3
SWITCH_RING_BOTTOM = DRIVER_RING_TOP + 0.7 + WELL_GAP + 0.7
SWITCH_Y = SWITCH_RING_BOTTOM + NTAP + 1.5
SWITCH_W = 50.0
RING_TOP = SWITCH_Y + SWITCH_W + 1.0
STRAP = (SWITCH_Y + SWITCH_W - 2.0, SWITCH_Y + SWITCH_W + 3.5)
TOP = STRAP[1] + 1.0
BUS = (SWITCH_Y + SWITCH_W / 2 - 4.0, SWITCH_Y + SWITCH_W / 2 + 4.0)
PIN_PAD = (-4.0, -0.5)


# Driver bands, bottom up: (pMOS w, ng), nMOS w, gate net, output net; sizes as in the driver schematic
BANDS = [((2.5, 1), 1.0, "end", "gp_stage1"),
         ((2.5, 1), 1.0, "end", "gn_stage1"),
         ((6.0, 1), 2.5, "gp_stage1", "gp_stage2"),
         ((8.0, 2), 4.0, "gn_stage1", "gn"),
         ((4.0, 2), 5.0, "gp_stage2", "gp")]
# Metal3 risers between bands, one x each
RISERS = {"end": 7.0, "gp_stage1": 7.7, "gn_stage1": 8.4, "gp_stage2": 9.1, "gn": 3.9, "gp": 12.0}


try:
    gds_path = Path(output)
except NameError:
    raise LayoutError("run with -rd output=FILE.gds") from None


def driver_band(cell, y, pmos, nmos_w, inner_left, inner_right):
    """One inverter, nMOS against the ptap ring and pMOS against the ntap ring: its gate and output tracks, and its top."""
    (p_w, p_ng), finger = pmos, pmos[0] / pmos[1]
    p_left = P_RIGHT - 2 * STRIP - (0.45 + DIFFUSION) * p_ng
    place(cell, device("nmosHV", w=f"{nmos_w}u", l="0.45u", ng=1), N_X, y)
    place(cell, device("pmosHV", w=f"{p_w}u", l="0.45u", ng=p_ng), p_left, y)
    (n_source, n_drain), (n_gate,) = fingers(N_X, 0.45, 1)
    p_strips, p_gates = fingers(p_left, 0.45, p_ng)
    p_drains, p_sources = p_strips[-2::-2], p_strips[-1::-2]

    # Gates onto one Metal2 track below the devices
    gate_y = y - 0.42
    gate_strap(cell, [n_gate], y, 0.45 / 2)
    gate_strap(cell, p_gates, y, 0.45 / 2)
    for x in [n_gate, *p_gates]:
        box(cell, "Via1", x - CUT / 2, gate_y - CUT / 2, x + CUT / 2, gate_y + CUT / 2)

    # Drains onto one Metal2 track across both columns
    out_y = y + min(nmos_w, finger) / 2
    for x in [n_drain, *p_drains]:
        tap_strip(cell, x, out_y)

    # Sources to the rings: a side jog, or a bar over the fingers for a multi-finger pMOS
    box(cell, "Metal1", inner_left, y + nmos_w / 2 - 0.15, n_source + 0.08, y + nmos_w / 2 + 0.15)
    if p_ng == 1:
        box(cell, "Metal1", p_sources[0] - 0.08, y + finger / 2 - 0.15, inner_right, y + finger / 2 + 0.15)
    else:
        for x in p_sources:
            box(cell, "Metal1", x - 0.08, y + finger - 0.01, x + 0.08, y + finger + 0.55)
        box(cell, "Metal1", min(p_sources) - 0.08, y + finger + 0.25, inner_right, y + finger + 0.55)
    return (gate_y, [n_gate, *p_gates]), (out_y, [n_drain, *p_drains]), y + max(nmos_w, finger)


def well_tie(cell):
    """The tie in the driver's well: sources up to the ring, the middle drain up to the switch's well, and its gate track."""
    x = P_RIGHT - 2 * STRIP - 2 * (0.40 + DIFFUSION)
    place(cell, device("pmosHV", w="4u", l="0.40u", ng=2), x, TIE_Y)
    (left, drain, right), gates = fingers(x, 0.40, 2)
    middle = TIE_Y + 1.0
    for source in (left, right):
        box(cell, "Metal1", source - 0.08, TIE_Y + 1.8, source + 0.08, DRIVER_RING_TOP - NTAP + 0.3)
    tap_strip(cell, drain, middle)

    # Cross the driver ring on Metal2 and land on the switch ring's bottom side
    well_y = SWITCH_RING_BOTTOM + NTAP / 2
    box(cell, "Metal2", drain - 0.15, middle - 0.2, drain + 0.15, well_y + 0.2)
    box(cell, "Via1", drain - CUT / 2, well_y - CUT / 2, drain + CUT / 2, well_y + CUT / 2)

    gate_y = TIE_Y - 0.42
    gate_strap(cell, gates, TIE_Y, 0.40 / 2)
    for gate in gates:
        box(cell, "Via1", gate - CUT / 2, gate_y - CUT / 2, gate + CUT / 2, gate_y + CUT / 2)
    return gate_y, gates


def switch(cell, inner_right):
    """The transmission gate, with its drains tapped into the bus and its sources fed from the strap above."""
    place(cell, device("nmosHV", w="150u", l="0.45u", ng=3), N_X, SWITCH_Y)
    place(cell, device("pmosHV", w="400u", l="0.40u", ng=8), P_X, SWITCH_Y)
    top = SWITCH_Y + SWITCH_W
    n_strips, n_gates = fingers(N_X, 0.45, 3)
    p_strips, p_gates = fingers(P_X, 0.40, 8)

    # Put the drains on the odd strips: all inner for the even pMOS count, which carries the junction that leaks at 125 C
    drains = n_strips[1::2] + p_strips[1::2]
    sources = n_strips[0::2] + p_strips[0::2]

    # Strap the drains with Metal1 and Metal2, and keep the sources on Metal1 up to the strap that overlaps
    # the top of the fingers. Metal2 beside Metal2 along every strip pair tripled the coupling from an open
    # switch's input to the bus.
    for x in drains + sources:
        box(cell, "Metal1", x - 0.15, SWITCH_Y, x + 0.15, top)
    for x in drains:
        box(cell, "Metal2", x - 0.2, SWITCH_Y, x + 0.2, STRAP[0] - 0.5)
        cuts(cell, "Via1", x, SWITCH_Y + 0.01, x, STRAP[0] - 0.6)
    for x in sources:
        cuts(cell, "Via1", x, STRAP[0] + 0.05, x, top - 0.05)
    for x in drains:
        cuts(cell, "Via2", x, BUS[0] + 0.01, x, BUS[1] - 0.01)

    # Source strap and the input above it
    box(cell, "Metal2", sources[0] - 0.2, STRAP[0], sources[-1] + 0.2, STRAP[1])
    input_x = (p_strips[0] + p_strips[-1]) / 2
    box(cell, "Metal2", input_x - 1.5, STRAP[1] - 0.01, input_x + 1.5, TOP)

    # Place the well follower beside the outer source strip, its drain jogging to the well's ring
    follower_x = P_RIGHT - 2 * STRIP - (0.40 + DIFFUSION)
    place(cell, device("pmosHV", w="1u", l="0.40u", ng=1), follower_x, SWITCH_Y)
    (follower_source, follower_drain), (follower_gate,) = fingers(follower_x, 0.40, 1)
    middle = SWITCH_Y + 0.5
    box(cell, "Metal1", p_strips[-1], middle - 0.15, follower_source + 0.08, middle + 0.15)
    box(cell, "Metal1", follower_drain - 0.08, middle - 0.15, inner_right, middle + 0.15)

    # Gates from the drivers below, through a via stack at each riser; the follower shares the pMOS strap
    gate_strap(cell, n_gates, SWITCH_Y, 0.45 / 2, strap=(0.79, 0.25))
    gate_strap(cell, p_gates + [follower_gate], SWITCH_Y, 0.40 / 2, strap=(0.79, 0.25))
    return input_x, sources, drains


def slice_cell():
    cell = layout.create_cell("velsel_slice")

    # Cover the whole slice with thick oxide, so the PCells' own pieces leave no gaps under TGO.e
    box(cell, "ThickGateOx", 0, VSS_RAIL[1] - 0.1, PITCH, RING_TOP + 2.0)
    p_inner = ring(cell, "ptap1", PTAP, PTAP_LEFT, RING_BOTTOM, PTAP_RIGHT + PTAP, RING_TOP + PTAP, 0.14)

    # Give the drivers and the well tie a vdd33 well, and the pMOS switch with its follower a well of its own.
    # The wells sit at different potentials and must be 1.8 um apart (NW.b1), but the gap is set by the
    # nBuLay that ntap1 draws 0.24 um around each ring, which must be 3.2 um from the other ring's (NBL.c).
    # The kit's deck sees both wells as one net through the tie's Activ, so layout/rules.py checks both rules.
    box(cell, "NWell", NWELL_LEFT, RING_BOTTOM - 0.7, NWELL_RIGHT, DRIVER_RING_TOP + 0.7)
    box(cell, "NWell", NWELL_LEFT, SWITCH_RING_BOTTOM - 0.7, NWELL_RIGHT, RING_TOP + NTAP + 0.7)
    n_inner = ring(cell, "ntap1", NTAP, NTAP_LEFT, RING_BOTTOM, NTAP_RIGHT + NTAP, DRIVER_RING_TOP, 0.08)
    well_inner = ring(cell, "ntap1", NTAP, NTAP_LEFT, SWITCH_RING_BOTTOM, NTAP_RIGHT + NTAP, RING_TOP + NTAP, 0.08)

    # Tie the ptap ring and the driver ring down to the rails
    box(cell, "Metal1", p_inner[0] + 0.2, VSS_RAIL[0] + 0.1, p_inner[2] - 0.2, RING_BOTTOM + 0.3)
    cuts(cell, "Via1", p_inner[0] + 0.3, VSS_RAIL[0] + 0.2, p_inner[2] - 0.3, VSS_RAIL[1] - 0.2)
    box(cell, "Metal1", n_inner[0] + 0.2, VDD_RAIL[0] + 0.1, n_inner[2] - 0.2, RING_BOTTOM + 0.3)
    cuts(cell, "Via1", n_inner[0] + 0.3, VDD_RAIL[0] + 0.2, n_inner[2] - 0.3, VDD_RAIL[1] - 0.2)

    # Stack the five inverters above the bottom ring
    taps = {}
    y = RING_BOTTOM + NTAP + 1.0
    for pmos, nmos_w, gate_net, out_net in BANDS:
        gate, out, band_top = driver_band(cell, y, pmos, nmos_w, p_inner[0], n_inner[2])
        taps.setdefault(gate_net, []).append(gate)
        taps.setdefault(out_net, []).append(out)
        y = band_top + 1.5
    if y > TIE_Y + 1e-6:
        raise LayoutError("the driver bands run into the well tie")
    taps["gn"].append(well_tie(cell))

    # Join the bands with Metal2 tracks and Metal3 risers
    gate_y = SWITCH_Y - 0.55
    taps["gn"].append((gate_y, []))
    taps["gp"].append((gate_y, []))
    for net, stops in taps.items():
        x = RISERS[net]
        for track_y, xs in stops:
            if xs:
                track(cell, track_y, xs + [x])
                via_stack(cell, x, track_y, 2, 3)
            else:
                via_stack(cell, x, track_y, 1, 3)
        low = VDD_RAIL[0] if net == "end" else min(stop[0] for stop in stops) - 0.2
        box(cell, "Metal3", x - 0.15, low, x + 0.15, max(stop[0] for stop in stops) + 0.2)

    input_x, sources, drains = switch(cell, well_inner[2])
    return cell, input_x, sources, drains


# Place the slices in one row
top = layout.create_cell("velsel_array")
slice_, input_x, sources, drains = slice_cell()
top.insert(pya.DCellInstArray(slice_.cell_index(), pya.DTrans(), pya.DVector(PITCH, 0), pya.DVector(0, 0), SLICES, 1))
right = SLICES * PITCH

# Run the bus on Metal3 and Metal4, because Metal2 carries the finger straps under it. Metal2 joins it at the pin.
box(top, "Metal3", PIN_PAD[0], BUS[0], right, BUS[1])
box(top, "Metal4", PIN_PAD[0], BUS[0], right, BUS[1])
for k in range(SLICES):
    cuts(top, "Via3", k * PITCH + 0.3, BUS[0] + 0.1, (k + 1) * PITCH - 0.3, BUS[1] - 0.1)
box(top, "Metal2", PIN_PAD[0], BUS[0], PIN_PAD[1], BUS[1])
cuts(top, "Via2", PIN_PAD[0] + 0.1, BUS[0] + 0.1, PIN_PAD[1] - 0.1, BUS[1] - 0.1)
cuts(top, "Via3", PIN_PAD[0] + 0.1, BUS[0] + 0.1, PIN_PAD[1] - 0.1, BUS[1] - 0.1)

# Supply rails along the bottom edge
box(top, "Metal2", PIN_PAD[0], VDD_RAIL[0], right, VDD_RAIL[1])
box(top, "Metal2", PIN_PAD[0], VSS_RAIL[0], right, VSS_RAIL[1])

# Label every port in the top cell
out_pin = ((PIN_PAD[0] + PIN_PAD[1]) / 2, (BUS[0] + BUS[1]) / 2)
label(top, "Metal3", "out", PIN_PAD[0], BUS[0], PIN_PAD[1], BUS[1])
label(top, "Metal2", "vdd33", PIN_PAD[0], VDD_RAIL[0], PIN_PAD[1], VDD_RAIL[1])
label(top, "Metal2", "vss", PIN_PAD[0], VSS_RAIL[0], PIN_PAD[1], VSS_RAIL[1])
for k in range(SLICES):
    x = k * PITCH
    label(top, "Metal2", f"in{k}", x + input_x - 1.5, TOP - 0.5, x + input_x + 1.5, TOP)
    label(top, "Metal3", f"end{k}", x + RISERS["end"] - 0.15, VDD_RAIL[0], x + RISERS["end"] + 0.15, VDD_RAIL[0] + 0.5)

# Name the nets that the benches probe, without pins, so that an extraction that LVS cannot match still names them
for k in range(SLICES):
    x = k * PITCH
    for net in ("gn", "gp"):
        top.shapes(layout.layer(30, 25)).insert(pya.DText(f"{net}{k}", x + RISERS[net], SWITCH_Y - 0.55))
    top.shapes(layout.layer(8, 25)).insert(pya.DText(f"xtg{k}_nw", x + NTAP_LEFT + 3.0, SWITCH_RING_BOTTOM + NTAP / 2))

gds_path.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds_path))

# Write each channel's metal path from its input pin to the out pin for the resistance report. It follows the
# pMOS half of the switch, since the nMOS fingers in parallel only lower the figure. Each drain strip is tapped at
# the bus in its middle, so its two halves are counted as parallel strips. The Metal1 end of each half and the
# Via1 cuts along a drain strip are counted in series with the whole current, which overstates them.
p_sources = [x for x in sources if x > P_X]
p_drains = [x for x in drains if x > P_X]
strap_y, bus_y, active_top = sum(STRAP) / 2, sum(BUS) / 2, SWITCH_Y + SWITCH_W
paths = {}
for k in range(SLICES):
    x = k * PITCH
    entry, source_x, drain_x = x + input_x, x + p_sources[-1], x + p_drains[0]
    tap_box = [x + P_X, BUS[0], x + P_RIGHT, BUS[1]]
    source_strip = [source_x - 0.15, SWITCH_Y, source_x + 0.15, active_top]
    drain_strip = [drain_x - 0.15, SWITCH_Y, drain_x + 0.15, active_top]
    paths[f"in{k}"] = [
        {"layers": ["Metal2"], "from": [entry, TOP], "to": [entry, strap_y]},
        {"layers": ["Metal2"], "from": [entry, strap_y], "to": [source_x, strap_y], "parallel": 2, "distributed": True},
        {"via": "Via1", "box": [source_x - 0.15, STRAP[0], source_x + 0.15, active_top], "parallel": len(p_sources)},
        {"layers": ["Metal1"], "from": [source_x, STRAP[0]], "to": [source_x, SWITCH_Y],
         "parallel": len(p_sources), "distributed": True},
        {"via": "Cont", "box": source_strip, "parallel": len(p_sources)},
        {"via": "Cont", "box": drain_strip, "parallel": len(p_drains)},
        {"via": "Via1", "box": drain_strip, "parallel": len(p_drains)},
        {"layers": ["Metal1"], "from": [drain_x, active_top], "to": [drain_x, STRAP[0] - 0.5],
         "parallel": 2 * len(p_drains)},
        {"layers": ["Metal1", "Metal2"], "from": [drain_x, STRAP[0] - 0.5], "to": [drain_x, bus_y],
         "parallel": 2 * len(p_drains), "distributed": True},
        {"via": "Via2", "box": tap_box},
        {"via": "Via3", "box": tap_box},
        {"layers": ["Metal3", "Metal4"], "from": [entry, bus_y], "to": list(out_pin)},
    ]


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return round(value, 4) if isinstance(value, float) else value


paths_file = gds_path.with_suffix(".paths.json")
channels = [f' "{name}": [\n' + ",\n".join("  " + json.dumps({key: rounded(value) for key, value in step.items()}) for step in steps) + "]"
            for name, steps in paths.items()]
paths_file.write_text('{"cell": "velsel_array", "paths": {\n' + ",\n".join(channels) + "\n}}\n")
print(f"velsel_array.py: wrote {gds_path} and {paths_file}, {right - PIN_PAD[0]:.2f} x {TOP:.2f} um")
