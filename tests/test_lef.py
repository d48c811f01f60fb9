"""Tests of the macro's LEF abstract"""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "velsel.lef"
GDS = ROOT / "build" / "gds" / "velsel.gds"
PLACE = ROOT / "flow" / "velsel_place.tcl"
WRITE = ROOT / "layout" / "velsel_lef.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

PORTS = [f"in{k}" for k in range(8)] + ["out", "a0", "a1", "a2", "en", "ibias", "vdd33", "vdd12", "vss"]
SUPPLIES = {"vdd33": "POWER", "vdd12": "POWER", "vss": "GROUND"}
METALS = {10: "Metal2", 30: "Metal3"}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25
NUMBER = r"(-?[\d.]+)"
PIN_LINE = re.compile(rf"^velsel_place\.tcl: pin (\S+) +(\S+) +(\S+) +{NUMBER} +{NUMBER} +{NUMBER} +{NUMBER} (\S+)$", re.M)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make lef, which make check runs before the tests")
    return path


def place(lef):
    """Place the macro of one LEF with OpenROAD: its pins, its instance origin and its size in um"""
    print(f"placing {lef}")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(PLACE)], cwd=ROOT,
                            env={**os.environ, "VELSEL_LEF": str(lef)}, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, f"OpenROAD exited with {result.returncode}"
    assert "[ERROR" not in output and "Error:" not in output, "OpenROAD reported an error"
    pins = {}
    for name, layer, use, *corners, sides in PIN_LINE.findall(output):
        pins.setdefault(name, []).append((layer, use, tuple(map(float, corners)), sides))
    missing = [name for name in PORTS if name not in pins]
    assert not missing, f"no pin {', '.join(missing)}"
    origin = re.search(rf"origin \({NUMBER}, {NUMBER}\)", output)
    size = re.search(rf"macro {NUMBER} x {NUMBER} um", output)
    return pins, tuple(map(float, origin.groups())), tuple(map(float, size.groups()))


def labelled_pins(gds):
    """{port: (metal, pin box in um)} from the texts and pin shapes of the top cell"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for number, metal in METALS.items():
        boxes = [shape.dbbox() for shape in top.shapes(layout.layer(number, PIN_PURPOSE)).each()]
        for shape in top.shapes(layout.layer(number, TEXT_PURPOSE)).each():
            if shape.is_text() and shape.text_string in PORTS:
                under = [box for box in boxes if box.contains(shape.dtext.position())]
                assert under, f"{shape.text_string} has no pin shape under its text"
                found[shape.text_string] = (metal, under[0])
    return found, top.dbbox()


def without_pin(text, name):
    return re.sub(rf"\n *PIN {name}\n.*?\n *END {name}\n", "\n", text, flags=re.S)


def test_every_port_is_a_pin_on_its_labelled_metal():
    pins, origin, _ = place(built(LEF))
    labels, _ = labelled_pins(built(GDS))
    assert sorted(labels) == sorted(PORTS)
    for name, (metal, box) in labels.items():
        shapes = pins[name]
        print(f"{name}: labelled on {metal} at {box}, LEF {shapes}")
        assert [layer for layer, *_ in shapes] == [metal]
        x0, y0, x1, y1 = (value - offset for value, offset in zip(shapes[0][2], origin * 2))
        assert x0 <= box.left + 1e-6 and y0 <= box.bottom + 1e-6 and x1 >= box.right - 1e-6 and y1 >= box.top - 1e-6
        assert shapes[0][3] != "inside", f"{name} reaches no side of the macro"


def test_supplies_are_power_and_ground():
    pins, _, _ = place(built(LEF))
    for name in PORTS:
        use = pins[name][0][1]
        print(f"{name}: USE {use}")
        assert use in ([SUPPLIES[name]] if name in SUPPLIES else ["SIGNAL", "ANALOG"])


def test_size_is_the_drawn_box():
    _, _, (width, height) = place(built(LEF))
    _, box = labelled_pins(built(GDS))
    print(f"LEF {width} x {height} um, GDS {box.width()} x {box.height()} um")
    assert (width, height) == pytest.approx((box.width(), box.height()), abs=0.001)
    assert "CLASS BLOCK ;" in LEF.read_text()


@pytest.mark.parametrize("name", ["ibias", "vss"])
def test_a_lef_without_one_pin_fails(tmp_path, name):
    lef = tmp_path / "velsel.lef"
    lef.write_text(without_pin(built(LEF).read_text(), name))
    assert f"PIN {name}\n" not in lef.read_text()
    with pytest.raises(AssertionError, match=rf"OpenROAD exited|no pin {name}"):
        place(lef)


def test_a_cut_lef_fails(tmp_path):
    text = built(LEF).read_text()
    lef = tmp_path / "velsel.lef"
    lef.write_text(text[: len(text) // 2])
    with pytest.raises(AssertionError, match="OpenROAD"):
        place(lef)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(AssertionError, match="OpenROAD exited"):
        place(tmp_path / "velsel.lef")


def test_magic_stops_on_a_gds_without_a_port_label(tmp_path):
    layout = db.Layout()
    layout.read(str(built(GDS)))
    top = layout.top_cell()
    texts = top.shapes(layout.layer(10, TEXT_PURPOSE))
    texts.erase(next(shape for shape in texts.each() if shape.is_text() and shape.text_string == "en"))
    gds = tmp_path / "velsel.gds"
    layout.write(str(gds))
    print(f"writing the abstract of {gds}, which has no en label")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(WRITE), str(gds), str(tmp_path / "velsel.lef")],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert "en is not a port label" in result.stderr
    assert not (tmp_path / "velsel.lef").exists()
