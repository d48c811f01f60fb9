import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "velsel16d"))

import deck  # noqa: E402


SETTINGS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def test_prepare_puts_the_cells_ahead_of_the_rig(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Title line\n.include rig.spice\nvdd33 vdd33 0 {vdd}\n.end\n")
    lines = deck.prepare(source, SETTINGS).splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {(tmp_path / 'rig.spice').resolve()}"
    assert lines[4:] == ["vdd33 vdd33 0 {vdd}", ".end"]


def test_prepare_keeps_an_absolute_include(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Title\n.include /kit/models.lib\n")
    assert deck.prepare(source, SETTINGS).splitlines()[3] == ".include /kit/models.lib"


def test_figures_take_print_lines_only():
    log = "\n".join(["leak_na = 4.536827e+00", "iout                =  -4.5e-09 from=  1.5e-06 to=  2e-06",
                     "No. of Data Rows : 1001", "iq_ua = -2.0e-06", "error_mv = nan", "note: leak_na = 3"])
    assert deck.figures(log) == ["leak_na = 4.536827e+00", "iq_ua = -2.0e-06"]
