"""Tests of the drawn metal resistance script"""

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import resistance  # noqa: E402
import rules  # noqa: E402

LAYERS = rules.kit_layers()
RSHEET = resistance.SHEET_OHM


def draw(folder, boxes, name="top"):
    """Write a GDS with one cell holding (layer, x0, y0, x1, y1) boxes in um, and return its shapes"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*LAYERS[f"{layer}.drawing"])).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def shapes_of(path):
    layout = rules.read_layout(path)
    return rules.Shapes(layout, rules.find_cell(layout))


def path_ohm(tmp_path, boxes, steps):
    total, parts = resistance.path_resistance(shapes_of(draw(tmp_path, boxes)), steps)
    print(f"{total:.4f} Ohm {parts}")
    return total


def run(gds, paths):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "resistance.py"), str(gds), str(paths)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


# Squares along a run

def test_straight_run(tmp_path):
    metal = shapes_of(draw(tmp_path, [("Metal2", 0, 0, 10, 1)])).region("Metal2.drawing")
    count = resistance.squares(metal, (0, 0.5), (10, 0.5), 0.001)
    print(f"10 um x 1 um Metal2: {count:.4f} squares")
    assert count == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("start, end", [((0, 0.5), (10, 0.5)), ((10, 0.5), (0, 0.5))])
def test_run_over_two_widths(tmp_path, start, end):
    metal = shapes_of(draw(tmp_path, [("Metal2", 0, 0, 5, 1), ("Metal2", 5, -0.5, 10, 1.5)])).region("Metal2.drawing")
    count = resistance.squares(metal, start, end, 0.001)
    print(f"5 um at 1 um then 5 um at 2 um, from {start} to {end}: {count:.4f} squares")
    assert count == pytest.approx(7.5, rel=1e-6)


def test_run_on_odd_coordinates(tmp_path):
    metal = shapes_of(draw(tmp_path, [("Metal2", 0.3, 0.3, 10.7, 0.5)])).region("Metal2.drawing")
    count = resistance.squares(metal, (0.3, 0.4), (10.7, 0.4), 0.001)
    print(f"10.4 um x 0.2 um Metal2 from x = 0.3 um: {count:.4f} squares")
    assert count == pytest.approx(52.0, rel=1e-6)


def test_width_is_taken_across_the_run(tmp_path):
    metal = shapes_of(draw(tmp_path, [("Metal3", 0, 0, 4, 10), ("Metal3", 20, 0, 30, 4)])).region("Metal3.drawing")
    upward = resistance.squares(metal, (2, 0), (2, 10), 0.001)
    across = resistance.squares(metal, (20, 2), (30, 2), 0.001)
    print(f"10 um up a 4 um strip: {upward:.4f} squares, 10 um along a 4 um strip: {across:.4f}")
    assert upward == pytest.approx(2.5, rel=1e-6)
    assert across == pytest.approx(2.5, rel=1e-6)


def test_run_over_a_gap_fails(tmp_path):
    metal = shapes_of(draw(tmp_path, [("Metal2", 0, 0, 4, 1), ("Metal2", 5, 0, 10, 1)])).region("Metal2.drawing")
    with pytest.raises(resistance.PathError) as error:
        resistance.squares(metal, (0, 0.5), (10, 0.5), 0.001)
    print(f"gap from 4 to 5 um: {error.value}")


def test_run_beside_the_metal_fails(tmp_path):
    metal = shapes_of(draw(tmp_path, [("Metal2", 0, 0, 10, 1)])).region("Metal2.drawing")
    with pytest.raises(resistance.PathError) as error:
        resistance.squares(metal, (0, 1.5), (10, 1.5), 0.001)
    print(f"centre line 0.5 um off the wire: {error.value}")


# Strapping, copies and vias

def test_strapped_layers_add_conductance(tmp_path):
    boxes = [("Metal1", 0, 0, 10, 1), ("Metal2", 0, 0, 10, 1)]
    total = path_ohm(tmp_path, boxes, [{"layers": ["Metal1", "Metal2"], "from": [0, 0.5], "to": [10, 0.5]}])
    expected = 1 / (1 / (10 * RSHEET["Metal1"]) + 1 / (10 * RSHEET["Metal2"]))
    print(f"Metal1 and Metal2 strapped over 10 squares: {total:.4f} Ohm, expected {expected:.4f}")
    assert total == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("options, divisor", [({"parallel": 4}, 4), ({"distributed": True}, 3),
                                              ({"parallel": 4, "distributed": True}, 12)])
def test_copies_and_distributed_current(tmp_path, options, divisor):
    total = path_ohm(tmp_path, [("Metal2", 0, 0, 10, 1)], [{"layers": ["Metal2"], "from": [0, 0.5], "to": [10, 0.5], **options}])
    print(f"{options}: {total:.4f} Ohm, expected {10 * RSHEET['Metal2'] / divisor:.4f}")
    assert total == pytest.approx(10 * RSHEET["Metal2"] / divisor, rel=1e-6)


def test_via_cuts_in_parallel(tmp_path):
    cuts = [("Via1", x, y, x + 0.19, y + 0.19) for x in (0, 0.5) for y in (0, 0.5)]
    # One more cut outside the box
    cuts.append(("Via1", 3, 0, 3.19, 0.19))
    total = path_ohm(tmp_path, cuts, [{"via": "Via1", "box": [-0.1, -0.1, 1, 1]}])
    print(f"4 Via1 cuts in the box: {total:.4f} Ohm, expected {resistance.CUT_OHM['Via1'] / 4:.4f}")
    assert total == pytest.approx(resistance.CUT_OHM["Via1"] / 4, rel=1e-9)


def test_via_box_with_copies(tmp_path):
    cuts = [("Via1", x, 0, x + 0.19, 0.19) for x in (0, 0.5)]
    total = path_ohm(tmp_path, cuts, [{"via": "Via1", "box": [-0.1, -0.1, 1, 1], "parallel": 3}])
    print(f"2 Via1 cuts, 3 copies: {total:.4f} Ohm, expected {resistance.CUT_OHM['Via1'] / 6:.4f}")
    assert total == pytest.approx(resistance.CUT_OHM["Via1"] / 6, rel=1e-9)


def test_empty_via_box_fails(tmp_path):
    with pytest.raises(resistance.PathError) as error:
        path_ohm(tmp_path, [("Via1", 3, 0, 3.19, 0.19)], [{"via": "Via1", "box": [0, 0, 1, 1]}])
    print(f"no cut in the box: {error.value}")


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(resistance.PathError) as error:
        path_ohm(tmp_path, [("Metal2", 0, 0, 10, 1)], [{"layers": ["Metal9"], "from": [0, 0.5], "to": [10, 0.5]}])
    print(f"unknown layer: {error.value}")


# Whole files

def two_paths(tmp_path, order):
    """in_short is 5 squares of Metal2 and four Via1 cuts, in_long 40 squares; listed in the given order"""
    boxes = [("Metal2", 0, 0, 5, 1), ("Metal2", 0, 10, 20, 10.5)]
    boxes += [("Via1", x, y, x + 0.19, y + 0.19) for x in (4.1, 4.6) for y in (0.1, 0.6)]
    steps = {
        "in_short": [{"layers": ["Metal2"], "from": [0, 0.5], "to": [5, 0.5]}, {"via": "Via1", "box": [4, 0, 5, 1]}],
        "in_long": [{"layers": ["Metal2"], "from": [0, 10.25], "to": [20, 10.25]}],
    }
    gds = draw(tmp_path, boxes, "velsel_array")
    paths = tmp_path / "paths.json"
    paths.write_text(json.dumps({"cell": "velsel_array", "paths": {name: steps[name] for name in order}}))
    return gds, paths


@pytest.mark.parametrize("order", [("in_short", "in_long"), ("in_long", "in_short")])
def test_largest_path(tmp_path, order):
    result = run(*two_paths(tmp_path, order))
    assert result.returncode == 0
    worst = float(re.search(r"^path_ohm = (\S+)$", result.stdout, re.M)[1])
    short = float(re.search(r"^in_short: (\S+) Ohm", result.stdout, re.M)[1])
    print(f"paths in the order {order}: path_ohm = {worst}")
    assert worst == pytest.approx(40 * RSHEET["Metal2"], rel=1e-3)
    assert short == pytest.approx(5 * RSHEET["Metal2"] + resistance.CUT_OHM["Via1"] / 4, rel=1e-3)


def test_bad_files_fail(tmp_path):
    gds, paths = two_paths(tmp_path, ("in_short", "in_long"))
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(b"\x00\x06\x00\x02garbled stream")
    garbled_json = tmp_path / "garbled.json"
    garbled_json.write_text('{"cell": "velsel_array", "paths": {"in0": [')
    other_cell = tmp_path / "other.json"
    other_cell.write_text(json.dumps({"cell": "nocell", "paths": json.loads(paths.read_text())["paths"]}))
    open_run = tmp_path / "open.json"
    open_run.write_text(json.dumps({"cell": "velsel_array", "paths": {"in0": [
        {"layers": ["Metal2"], "from": [0, 0.5], "to": [8, 0.5]}]}}))
    cases = [(tmp_path / "missing.gds", paths), (garbled_gds, paths), (gds, tmp_path / "missing.json"),
             (gds, garbled_json), (gds, other_cell), (gds, open_run)]
    for case in cases:
        result = run(*case)
        print(f"{case[0].name} with {case[1].name}: exit {result.returncode}")
        assert result.returncode != 0
        assert "path_ohm" not in result.stdout
