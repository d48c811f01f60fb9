#!/usr/bin/env python3
"""Latch-up, wide-metal spacing and well spacing rules"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Rules M1.e and M1.f (section 5.16), Mn.e and Mn.f (section 5.17) and TM2.bR (section 5.25)
# of the SG13G2 Layout Rules, Rev. 0.4. The LU.b limit of 20 um (section 7.2.2) is judged by signoff.
SPACING_RULES = [
    # name, layer, space, wider than, parallel run more than (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Rule NW.b1 (section 5.1) and rules NBL.c and NBL.d (section 5.3). The kit's deck forms nets through whole
# Activ shapes, so a transistor that bridges two wells makes them one net there and these rules go unchecked.
# Here every separate NWell is taken as a net of its own, with the nBuLay that lies in it.
WELL_RULES = [
    # name, layer, other layer, space (um)
    ("NW.b1", "NWell", "NWell", 1.8),
    ("NBL.c", "nBuLay", "nBuLay", 3.2),
    ("NBL.d", "nBuLay", "NWell", 2.2),
]

# The kit's deck derives nBuLay under every NWell: sized down by this, then up by NBULAY_GROW (um)
NBULAY_SHRINK = 1.495
NBULAY_GROW = 0.495

# Bisection on the tie distance stops below this step (um)
DISTANCE_STEP_UM = 0.005


class RuleError(Exception):
    pass


def kit_layers(path=LAYER_PROPERTIES):
    if not path.is_file():
        raise RuleError(f"no layer properties file at {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")
    return layout


def find_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell {name} in the GDS")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"the GDS has {len(tops)} top cells ({', '.join(c.name for c in tops)}): name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} has no shapes")
    return cell


def port_labels(layout, cell):
    """Texts placed in the cell itself, on any layer"""
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text.string)
    return names


def match_netlist(layout, cell, netlist):
    """Fail unless the netlist holds .subckt CELL and every one of its ports is labelled in the cell.

    This ties the GDS that is measured to the circuit that is simulated from it."""
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"no netlist at {path}")
    ports = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.name.lower():
            ports = [word for word in words[2:] if "=" not in word]
    if ports is None:
        raise RuleError(f"{path} has no .subckt {cell.name}")
    missing = [port for port in ports if port not in port_labels(layout, cell)]
    if missing:
        raise RuleError(f"ports of {cell.name} in {path} with no label in the GDS: {' '.join(missing)}")
    print(f"netlist {path.name}: .subckt {cell.name} with {len(ports)} ports, each labelled in the GDS", flush=True)
    return ports


class Shapes:
    """Flattened layers of one cell, by the kit's layer names"""

    def __init__(self, layout, cell, layers=None):
        self.layout = layout
        self.cell = cell
        self.layers = layers or kit_layers()
        self.dbu = layout.dbu

    def region(self, name):
        if name not in self.layers:
            raise RuleError(f"the kit has no layer {name}")
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.remove_properties()
        return region.merged()

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))


# Latch-up rule LU.b

def well_layers(shapes):
    """N+ diffusion and substrate ties in PWell, as section 4.2 of the layout rules derives them"""
    chip = db.Region(shapes.cell.bbox().enlarged(shapes.to_dbu(1.0), shapes.to_dbu(1.0)))
    activ = shapes.region("Activ.drawing")
    psd = shapes.region("pSD.drawing")

    # Derive PWell: NOT (NWell OR PWell:block) OR PWell:drawing
    pwell = (chip - (shapes.region("NWell.drawing") + shapes.region("PWell.block"))) + shapes.region("PWell.drawing")

    # Derive nSD: NOT (pSD OR nSD:block) OR nSD:drawing
    nsd = (chip - (psd + shapes.region("nSD.block"))) + shapes.region("nSD.drawing")

    nplus = (activ & nsd & pwell).merged()
    ties = (activ & psd & pwell).merged()
    return nplus, ties


def polygon_around(radius, corners):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                                round(radius * math.sin(2 * math.pi * k / corners)))
                       for k in range(corners)])


def covered(nplus, ties, radius, corners):
    if radius <= 0:
        return (nplus - ties).is_empty()
    return (nplus - ties.minkowski_sum(polygon_around(radius, corners))).is_empty()


def bisect(nplus, ties, low, high, step, corners, outside):
    """Smallest distance in (low, high] at which the ties sized by a regular polygon cover nplus"""
    def reached(distance):
        radius = distance / math.cos(math.pi / corners) + 1 if outside else distance
        return covered(nplus, ties, radius, corners)

    if not reached(high):
        raise RuleError(f"ties sized by {high} dbu do not cover the N+ diffusion")
    while high - low > step:
        middle = (low + high) // 2
        if reached(middle):
            high = middle
        else:
            low = middle
    return low, high


def tie_distance(nplus, ties, dbu):
    """Largest distance from a point of nplus to the nearest tie, in um (None when there is no N+)"""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("N+ diffusion outside NWell but no substrate tie at all")
    if covered(nplus, ties, 0, 0):
        return 0.0

    # Bracket the distance with a coarse 16-gon drawn around the circle, which reaches too far
    far = int(math.ceil((nplus.bbox() + ties.bbox()).enlarged(1, 1).perimeter() / 2))
    coarse = bisect(nplus, ties, 0, far, 2, 16, outside=True)[0]

    # Refine with a 128-gon drawn inside the circle, which never reaches too far
    step = max(1, int(DISTANCE_STEP_UM / dbu))
    high = int(math.ceil(coarse / math.cos(math.pi / 16) / math.cos(math.pi / 128))) + 2
    return bisect(nplus, ties, coarse, high, step, 128, outside=False)[1] * dbu


# Wide-metal spacing rules

def tagged(region):
    """Merged polygons, each with its own id, so a check can skip pairs within one polygon"""
    result = db.Region()
    for number, polygon in enumerate(region.merged().each()):
        result.insert(db.PolygonWithProperties(polygon, {1: number}))
    return result


def wide_spacing(metal, space, width, run, dbu, exclude=None):
    """Markers where a line wider than width lies closer than space to another shape over a run above run"""
    lines = tagged(metal)
    half = int(round(width / 2 / dbu))
    wide = lines if exclude is None else lines.not_(exclude, db.Region.NoPropertyConstraint)
    wide = wide.sized(-half).sized(half)
    pairs = wide.separation_check(
        lines, int(round(space / dbu)), False, db.Metrics.Euclidian, 90,
        int(round(run / dbu)) + 1, None, True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.DifferentPropertiesConstraint)

    # Merge the markers, so two wide lines flagged from both sides count once
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(1))
    markers.remove_properties()
    return markers.merged()


# Well spacing rules

def tagged_wells(shapes):
    """NWell and nBuLay (drawn and derived), each polygon tagged with the NWell that holds it"""
    wells = shapes.region("NWell.drawing")
    derived = wells.sized(-shapes.to_dbu(NBULAY_SHRINK)).sized(shapes.to_dbu(NBULAY_GROW))
    buried = derived + shapes.region("nBuLay.drawing")
    tagged_layers = {"NWell": db.Region(), "nBuLay": db.Region()}
    for number, well in enumerate(wells.each()):
        tagged_layers["NWell"].insert(db.PolygonWithProperties(well, {1: number}))
        for piece in (buried & db.Region(well)).merged().each():
            tagged_layers["nBuLay"].insert(db.PolygonWithProperties(piece, {1: number}))
    return tagged_layers


def well_spacing(layers, first, second, space, dbu):
    """Markers where shapes of two different wells lie closer than space"""
    pairs = layers[first].separation_check(
        layers[second], int(round(space / dbu)), False, db.Metrics.Euclidian, 90, None, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False, db.Region.DifferentPropertiesConstraint)
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(1))
    markers.remove_properties()
    return markers.merged()


def report(figures, prefix, name, what, markers, dbu):
    """Print the first few markers of one rule and its count, and keep the count as a figure."""
    for marker in list(markers.each())[:5]:
        box = marker.bbox()
        print(f"{name}: {what} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, "
              f"{box.top * dbu:.3f})")
    key = prefix + name.replace(".", "_")
    figures[key] = markers.count()
    print(f"{key} = {markers.count()}", flush=True)
    return markers.count()


def check(shapes):
    figures = {}

    # Measure LU.b
    nplus, ties = well_layers(shapes)
    print(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties", flush=True)
    distance = tie_distance(nplus, ties, shapes.dbu)
    if distance is None:
        print("LU.b: no N+ diffusion outside NWell, so no tie distance to measure")
        distance = 0.0
    figures["tie_distance_um"] = distance
    print(f"tie_distance_um = {distance:.3f}", flush=True)

    # Count each wide-metal spacing rule
    inductors = shapes.region("IND.drawing")
    total = 0
    for name, layer, space, width, run in SPACING_RULES:
        metal = shapes.region(f"{layer}.drawing")
        # TM2.bR is not checked within IND regions (Note 1 of section 5.25)
        exclude = inductors if name == "TM2.bR" else None
        markers = wide_spacing(metal, space, width, run, shapes.dbu, exclude)
        total += report(figures, "spacing_", name, f"space under {space} um", markers, shapes.dbu)
    figures["spacing_violations"] = total
    print(f"spacing_violations = {total}", flush=True)

    # Count each well spacing rule
    layers = tagged_wells(shapes)
    print(f"wells: {layers['NWell'].count()} NWells, {layers['nBuLay'].count()} nBuLay areas in them", flush=True)
    total = 0
    for name, layer, other, space in WELL_RULES:
        markers = well_spacing(layers, layer, other, space, shapes.dbu)
        total += report(figures, "well_", name, f"{layer} under {space} um from {other} of another well", markers,
                        shapes.dbu)
    figures["well_violations"] = total
    print(f"well_violations = {total}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, the wide-metal spacing and the well spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="extracted netlist whose .subckt must match the cell's labelled ports")
    arguments = parser.parse_args(argv)
    try:
        layout = read_layout(arguments.gds)
        cell = find_cell(layout, arguments.cell)
        print(f"reading {arguments.gds}, cell {cell.name}", flush=True)
        if arguments.netlist:
            match_netlist(layout, cell, arguments.netlist)
        check(Shapes(layout, cell))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
