"""Tests of the latch-up, wide-metal spacing and well spacing script"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = rules.kit_layers()


def draw(folder, boxes, name="top"):
    """Write a GDS with one cell holding (layer, x0, y0, x1, y1) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), *options],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(path):
    result = run(path)
    assert result.returncode == 0
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def nplus(x0, y0, x1, y1):
    return ("Activ.drawing", x0, y0, x1, y1)


def tie(x0, y0, x1, y1):
    return [("Activ.drawing", x0, y0, x1, y1), ("pSD.drawing", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


# Tie distance

@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_tie_distance_from_the_far_edge(tmp_path, gap):
    path = draw(tmp_path, [nplus(0, 0, 10, 2), *tie(gap, 0, gap + 2, 2)])
    distance = figures(path)["tie_distance_um"]
    print(f"tie {gap} um from the far edge of the N+ area: {distance:.3f} um")
    assert distance == pytest.approx(gap, abs=0.05)


def test_tie_distance_is_euclidean(tmp_path):
    path = draw(tmp_path, [nplus(0, 0, 1, 1), *tie(13, 17, 14, 18)])
    distance = figures(path)["tie_distance_um"]
    print(f"corner to corner over (13, 17) um: {distance:.3f} um, expected {(13**2 + 17**2) ** 0.5:.3f}")
    assert distance == pytest.approx((13**2 + 17**2) ** 0.5, abs=0.05)


@pytest.mark.parametrize("order", [(5.0, 15.0), (15.0, 5.0)])
def test_worst_of_two_areas(tmp_path, order):
    boxes = tie(20, 0, 22, 30)
    for row, distance in enumerate(order):
        boxes.append(nplus(20 - distance, 10 * row, 21 - distance, 10 * row + 2))
    distance = figures(draw(tmp_path, boxes))["tie_distance_um"]
    print(f"N+ areas at {order[0]} and {order[1]} um, in that order: {distance:.3f} um")
    assert distance == pytest.approx(15.0, abs=0.05)


def test_wells_are_ignored(tmp_path):
    boxes = [nplus(0, 0, 1, 1), *tie(11, 0, 12, 1)]
    # An N+ area in NWell far away, and a P+ area in NWell nearer than the tie
    boxes += [nplus(100, 0, 101, 1), ("NWell.drawing", 99, -1, 102, 2)]
    boxes += [*tie(3, 0, 4, 1), ("NWell.drawing", 2.5, -1, 5, 2)]
    distance = figures(draw(tmp_path, boxes))["tie_distance_um"]
    print(f"N+ in NWell and P+ in NWell ignored: {distance:.3f} um, expected 11")
    assert distance == pytest.approx(11.0, abs=0.05)


def test_nsd_block_is_not_nplus(tmp_path):
    boxes = [nplus(0, 0, 1, 1), *tie(5, 0, 6, 1), nplus(-40, 0, -39, 1), ("nSD.block", -41, -1, -38, 2)]
    distance = figures(draw(tmp_path, boxes))["tie_distance_um"]
    print(f"Activ under nSD:block ignored: {distance:.3f} um, expected 5")
    assert distance == pytest.approx(5.0, abs=0.05)


def test_no_nplus_prints_zero(tmp_path):
    path = draw(tmp_path, [nplus(0, 0, 1, 1), ("NWell.drawing", -1, -1, 2, 2)])
    result = run(path)
    assert result.returncode == 0
    assert re.search(r"^tie_distance_um = 0\.0+$", result.stdout, re.M)
    assert "no N+ diffusion outside NWell" in result.stdout


def test_no_tie_fails(tmp_path):
    result = run(draw(tmp_path, [nplus(0, 0, 10, 2)]))
    print(f"N+ without a tie: exit {result.returncode}")
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# Wide-metal spacing

def spacing(tmp_path, boxes):
    return figures(draw(tmp_path, [*tie(0, -5, 1, -4), *boxes]))


def pair(layer, wide, narrow, space, run):
    """A line of width wide and one of width narrow beside it, over run um"""
    return [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]


@pytest.mark.parametrize("space, count", [(0.23, 0), (0.21, 1)])
def test_metal1_beside_a_wide_line(tmp_path, space, count):
    found = spacing(tmp_path, pair("Metal1.drawing", 0.5, 0.16, space, 2.0))
    print(f"Metal1 at {space} um beside a 0.5 um line over 2 um: M1.e {found['spacing_M1_e']:.0f}")
    assert found["spacing_M1_e"] == count
    assert found["spacing_violations"] == count


def test_short_run_is_no_violation(tmp_path):
    found = spacing(tmp_path, pair("Metal1.drawing", 0.5, 0.16, 0.21, 0.9))
    print(f"run of 0.9 um at 0.21 um: {found['spacing_violations']:.0f} violations")
    assert found["spacing_violations"] == 0


def test_narrow_pair_is_no_violation(tmp_path):
    found = spacing(tmp_path, pair("Metal1.drawing", 0.2, 0.2, 0.21, 5.0) + pair("Metal3.drawing", 0.3, 0.3, 0.22, 5.0))
    print(f"narrow pairs at 0.21 um (Metal1) and 0.22 um (Metal3): {found['spacing_violations']:.0f} violations")
    assert found["spacing_violations"] == 0


def test_width_threshold_differs_by_layer(tmp_path):
    # A 0.35 um line is wide on Metal1 (over 0.3 um) and not on Metal2 (over 0.39 um)
    found = spacing(tmp_path, pair("Metal1.drawing", 0.35, 0.2, 0.21, 2.0) + pair("Metal2.drawing", 0.35, 0.2, 0.22, 2.0))
    print(f"0.35 um lines: M1.e {found['spacing_M1_e']:.0f}, M2.e {found['spacing_M2_e']:.0f}")
    assert (found["spacing_M1_e"], found["spacing_M2_e"]) == (1, 0)


@pytest.mark.parametrize("layer", [2, 3, 4, 5])
def test_metaln_beside_a_wide_line(tmp_path, layer):
    lines = pair(f"Metal{layer}.drawing", 0.5, 0.2, 0.23, 2.0)
    lines += [(name, x0, y0 + 20, x1, y1 + 20) for name, x0, y0, x1, y1 in pair(f"Metal{layer}.drawing", 0.5, 0.2, 0.25, 2.0)]
    found = spacing(tmp_path, lines)
    print(f"Metal{layer} at 0.23 and 0.25 um beside a 0.5 um line: M{layer}.e {found[f'spacing_M{layer}_e']:.0f}")
    assert found[f"spacing_M{layer}_e"] == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("space, count", [(0.5, 1), (0.61, 0)])
def test_two_wide_lines(tmp_path, layer, space, count):
    found = spacing(tmp_path, pair(f"{layer}.drawing", 12.0, 12.0, space, 12.0))
    rule = f"spacing_M{layer[-1]}_f"
    print(f"two 12 um {layer} lines at {space} um over 12 um: {found[rule]:.0f}, total {found['spacing_violations']:.0f}")
    assert found[rule] == count
    assert found["spacing_violations"] == count


@pytest.mark.parametrize("space, run, count", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 45.0, 0)])
def test_topmetal2(tmp_path, space, run, count):
    found = spacing(tmp_path, pair("TopMetal2.drawing", 6.0, 2.0, space, run))
    print(f"TopMetal2 at {space} um beside a 6 um line over {run} um: {found['spacing_TM2_bR']:.0f}")
    assert found["spacing_TM2_bR"] == count


def test_notch_in_one_polygon_is_not_counted(tmp_path):
    # Rules M1.e and Mn.e name the space of lines, and M1.b alone covers a notch
    boxes = [("Metal2.drawing", 0, 0, 5, 0.5), ("Metal2.drawing", 0, 0.6, 5, 1.1), ("Metal2.drawing", 5, 0, 6, 1.1)]
    found = spacing(tmp_path, boxes)
    print(f"0.1 um notch between two arms of one Metal2 shape: {found['spacing_M2_e']:.0f}")
    assert found["spacing_M2_e"] == 0


# Well spacing

def well(x0, width, buried=None):
    """An NWell 2 um high from x0, with an nBuLay box (left, right) inside it if given"""
    boxes = [("NWell.drawing", x0, 0, x0 + width, 2)]
    if buried:
        boxes.append(("nBuLay.drawing", x0 + buried[0], 0.5, x0 + buried[1], 1.5))
    return boxes


@pytest.mark.parametrize("gap, count", [(1.7, 1), (1.9, 0)])
def test_two_wells(tmp_path, gap, count):
    found = figures(draw(tmp_path, [*well(0, 2), *well(2 + gap, 2)]))
    print(f"two 2 um NWells {gap} um apart: NW.b1 {found['well_NW_b1']:.0f}, total {found['well_violations']:.0f}")
    assert found["well_NW_b1"] == count
    assert found["well_violations"] == count


@pytest.mark.parametrize("gap, count", [(2.1, 1), (2.3, 0)])
def test_buried_layers_of_two_wells(tmp_path, gap, count):
    # Each nBuLay box sits 0.5 um inside its well, so the boxes are gap + 1 um apart
    found = figures(draw(tmp_path, [*well(0, 2, (0.5, 1.5)), *well(2 + gap, 2, (0.5, 1.5))]))
    print(f"nBuLay {gap + 1:.1f} um apart: NBL.c {found['well_NBL_c']:.0f}, total {found['well_violations']:.0f}")
    assert found["well_NBL_c"] == count
    assert found["well_violations"] == count


def test_buried_layer_near_another_well(tmp_path):
    found = figures(draw(tmp_path, [*well(0, 2, (1.7, 1.9)), *well(4.0, 2)]))
    print(f"nBuLay 2.1 um from the next NWell: NBL.d {found['well_NBL_d']:.0f}, total {found['well_violations']:.0f}")
    assert (found["well_NBL_d"], found["well_violations"]) == (1, 1)


@pytest.mark.parametrize("gap, count", [(1.1, 1), (1.3, 0)])
def test_derived_buried_layer(tmp_path, gap, count):
    # The deck derives nBuLay 1 um inside every NWell wider than about 3 um
    found = figures(draw(tmp_path, [("NWell.drawing", 0, 0, 10, 10), *well(10 + gap, 2)]))
    print(f"10 um NWell {gap} um from a narrow one: NBL.d {found['well_NBL_d']:.0f}")
    assert found["well_NBL_d"] == count


def test_one_well_is_not_counted(tmp_path):
    # Two arms 1 um apart of one U-shaped NWell, and an nBuLay box in each arm
    boxes = [("NWell.drawing", 0, 0, 2, 10), ("NWell.drawing", 3, 0, 5, 10), ("NWell.drawing", 0, 10, 5, 12),
             ("nBuLay.drawing", 0.5, 1, 1.5, 9), ("nBuLay.drawing", 3.5, 1, 4.5, 9)]
    found = figures(draw(tmp_path, boxes))
    print(f"one U-shaped NWell with 1 um between its arms: {found['well_violations']:.0f} violations")
    assert found["well_violations"] == 0


# Inputs that must fail

def test_bad_inputs_fail(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled stream")
    good = draw(tmp_path, [nplus(0, 0, 1, 1), *tie(2, 0, 3, 1)])
    cases = [(tmp_path / "missing.gds",), (tmp_path / "empty.gds",), (tmp_path / "garbled.gds",), (good, "--cell", "nocell")]
    for case in cases:
        result = run(*case)
        print(f"{' '.join(map(str, case))}: exit {result.returncode}")
        assert result.returncode != 0
        assert "tie_distance_um" not in result.stdout
    with pytest.raises(rules.RuleError):
        rules.read_layout(tmp_path / "garbled.gds")


# Netlist of the measured cell

def labelled(folder, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for index, name in enumerate(names):
        cell.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(db.DText(name, index, 0))
    for layer, *corners in [nplus(0, 0, 1, 1), *tie(2, 0, 3, 1)]:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    path = folder / "labelled.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("subckt, passes", [(".subckt top a b vss", True), (".subckt top a b c vss", False),
                                            (".subckt other a b vss", False)])
def test_netlist_ports_must_be_labelled(tmp_path, subckt, passes):
    gds = labelled(tmp_path, ["a", "b", "vss"])
    netlist = tmp_path / "top.spice"
    netlist.write_text(f"* extracted\n{subckt}\nX0 a b vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    result = run(gds, "--netlist", str(netlist))
    print(f"{subckt}: exit {result.returncode}")
    assert (result.returncode == 0) == passes


def test_missing_netlist_fails(tmp_path):
    gds = labelled(tmp_path, ["a"])
    result = run(gds, "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0
