#!/usr/bin/env python3
"""Drawn metal resistance of the switch paths"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import RuleError, Shapes, find_cell, match_netlist, read_layout  # noqa: E402

# Typical sheet resistance in Ohm per square, from the SG13G2 Process Specification (Rev. 1.2),
# section 2.13 Resistances, Line Width Deltas, Temperature Coefficients (RSMET1 to RSMET5, RSTM1, RSTM2)
SHEET_OHM = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# Typical resistance of one cut in Ohm, from the same specification, section 2.14 Contact & Via Resistances.
# Cont is taken on source and drain Activ (RCM1NSD and RCM1PSD), since a switch path never contacts poly.
CUT_OHM = {
    "Cont": 17.0,
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}

# Non-Manhattan stretches of a run are sampled this many times
SLANT_SAMPLES = 32


class PathError(Exception):
    pass


def crossings(edges, position, along_x):
    """Perpendicular coordinates where a line across the run at position cuts the metal outline"""
    cuts = []
    for edge in edges:
        a, b = (edge.p1.x, edge.p2.x) if along_x else (edge.p1.y, edge.p2.y)
        if a == b or not min(a, b) < position < max(a, b):
            continue
        u, v = (edge.p1.y, edge.p2.y) if along_x else (edge.p1.x, edge.p2.x)
        cuts.append(u + (v - u) * (position - a) / (b - a))
    return sorted(cuts)


def chord(edges, position, centre, along_x):
    """Width of the metal across the run at one point, or None where there is no metal"""
    cuts = crossings(edges, position, along_x)
    for lower, upper in zip(cuts[0::2], cuts[1::2]):
        if lower <= centre <= upper:
            return upper - lower
    return None


def squares(metal, start, end, dbu):
    """Squares of merged metal along a straight run from start to end (um), centre line given"""
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise PathError(f"run from {start} to {end} is neither horizontal nor vertical")
    along_x = y0 == y1
    # Round away the float noise of um / dbu, which would leave slivers at the ends of the run
    first, last = sorted(round(value / dbu, 6) for value in ((x0, x1) if along_x else (y0, y1)))
    centre = round((y0 if along_x else x0) / dbu, 6)

    # Clip the metal to a slab across the run, as wide as the layout
    extent = metal.bbox()
    if along_x:
        slab = db.Box(math.floor(first) - 1, extent.bottom - 1, math.ceil(last) + 1, extent.top + 1)
    else:
        slab = db.Box(extent.left - 1, math.floor(first) - 1, extent.right + 1, math.ceil(last) + 1)
    near = metal & db.Region(slab)
    edges = list(near.edges().each())

    # Split the run where the outline has a corner, so the width is linear in between
    corners = {first, last}
    slanted = False
    for edge in edges:
        for point in (edge.p1, edge.p2):
            coordinate = point.x if along_x else point.y
            if first < coordinate < last:
                corners.add(coordinate)
        slanted |= edge.dx() != 0 and edge.dy() != 0
    corners = sorted(corners)

    if last == first:
        if chord(edges, first + 0.5, centre, along_x) is None and chord(edges, first - 0.5, centre, along_x) is None:
            raise PathError(f"no metal at {start}")
        return 0.0

    # Integrate dl / w with the midpoint rule
    total = 0.0
    for low, high in zip(corners, corners[1:]):
        count = SLANT_SAMPLES if slanted else 1
        step = (high - low) / count
        for k in range(count):
            position = low + (k + 0.5) * step
            width = chord(edges, position, centre, along_x)
            if width is None or width <= 0:
                where = (position * dbu, centre * dbu) if along_x else (centre * dbu, position * dbu)
                raise PathError(f"run from {start} to {end} has no metal at ({where[0]:.3f}, {where[1]:.3f})")
            total += step / width
    return total


def cut_count(cuts, box, dbu):
    """Cuts whose centre lies in the box (um)"""
    x0, y0, x1, y1 = box
    window = db.Box(round(min(x0, x1) / dbu), round(min(y0, y1) / dbu), round(max(x0, x1) / dbu), round(max(y0, y1) / dbu))
    return sum(1 for cut in (cuts & db.Region(window.enlarged(1, 1))).each() if window.contains(cut.bbox().center()))


def numbers(value, size):
    return isinstance(value, list) and len(value) == size and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)


def point(value, what):
    if not numbers(value, 2):
        raise PathError(f"{what} must be [x, y] in um, not {value!r}")
    return float(value[0]), float(value[1])


def copies_of(step):
    """Identical copies of a step in parallel, the one given being a representative"""
    copies = step.get("parallel", 1)
    if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
        raise PathError(f"parallel must be a whole number of copies, not {copies!r}")
    return copies


def step_resistance(shapes, step, metals):
    """Resistance of one step of a path, with its label for the breakdown"""
    if "via" in step:
        name = step["via"]
        if name not in CUT_OHM:
            raise PathError(f"unknown via layer {name!r}")
        box = step.get("box")
        if not numbers(box, 4):
            raise PathError(f"via {name} needs a box [x0, y0, x1, y1], not {box!r}")
        count = cut_count(metals(name), box, shapes.dbu)
        if count == 0:
            raise PathError(f"no {name} cut in the box {box}")
        return name, CUT_OHM[name] / count / copies_of(step)

    layers = step.get("layers")
    if not isinstance(layers, list) or not layers:
        raise PathError(f"step {step!r} is neither a run with layers nor a via")
    unknown = [layer for layer in layers if layer not in SHEET_OHM]
    if unknown:
        raise PathError(f"unknown metal layer {unknown[0]!r}")
    start, end = point(step.get("from"), "from"), point(step.get("to"), "to")
    copies = copies_of(step)
    distributed = step.get("distributed", False)
    if not isinstance(distributed, bool):
        raise PathError(f"distributed must be true or false, not {distributed!r}")

    # Add the conductance of the strapped layers
    counts = {layer: squares(metals(layer), start, end, shapes.dbu) for layer in layers}
    label = "+".join(layers)
    if min(counts.values()) == 0:
        return label, 0.0
    conductance = sum(1 / (SHEET_OHM[layer] * count) for layer, count in counts.items())

    # Divide by the copies in parallel, and by 3 where current enters along the run
    return label, 1 / conductance / copies / (3 if distributed else 1)


def path_resistance(shapes, steps, metals=None):
    """Series sum over the steps of a path, with a breakdown by layer"""
    if metals is None:
        metals = layer_cache(shapes)
    if not isinstance(steps, list) or not steps:
        raise PathError("a path needs a list of steps")
    parts = {}
    for step in steps:
        if not isinstance(step, dict):
            raise PathError(f"step {step!r} is not an object")
        label, ohm = step_resistance(shapes, step, metals)
        parts[label] = parts.get(label, 0.0) + ohm
    return sum(parts.values()), parts


def layer_cache(shapes):
    cache = {}

    def metals(name):
        if name not in cache:
            cache[name] = shapes.region(f"{name}.drawing")
        return cache[name]
    return metals


def read_paths(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no path file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PathError(f"cannot parse {path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("paths"), dict):
        raise PathError(f"{path} needs a cell name and a paths object")
    if not data["paths"]:
        raise PathError(f"{path} lists no path")
    return data


def measure(gds, paths_file, netlist=None):
    data = read_paths(paths_file)
    layout = read_layout(gds)
    cell = find_cell(layout, data["cell"])
    if netlist:
        ports = match_netlist(layout, cell, netlist)
        strangers = [name for name in data["paths"] if name not in ports]
        if strangers:
            raise PathError(f"paths from {' '.join(strangers)}, which are no ports of {cell.name}")
    shapes = Shapes(layout, cell)
    metals = layer_cache(shapes)
    print(f"reading {gds}, cell {cell.name}, {len(data['paths'])} paths", flush=True)

    # Print each path with its breakdown, then the worst
    results = {}
    for name, steps in data["paths"].items():
        try:
            total, parts = path_resistance(shapes, steps, metals)
        except PathError as error:
            raise PathError(f"{name}: {error}") from error
        breakdown = ", ".join(f"{label} {ohm:.3f}" for label, ohm in parts.items())
        print(f"{name}: {total:.3f} Ohm ({breakdown})", flush=True)
        results[name] = total
    worst = max(results, key=results.get)
    print(f"path_ohm = {results[worst]:.4f}")
    print(f"worst path: {worst}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn metal resistance from each input pin to the out pin")
    parser.add_argument("gds")
    parser.add_argument("paths")
    parser.add_argument("--netlist", help="extracted netlist whose .subckt must match the cell's labelled ports")
    arguments = parser.parse_args(argv)
    try:
        measure(arguments.gds, arguments.paths, arguments.netlist)
    except (PathError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
