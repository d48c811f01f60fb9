import pytest

import bbm
from measure import MeasureError

SCHEMATIC = """
.subckt velsel in0 out a0 vdd33 vss
xdec a0 en0 vdd33 vss velsel_dec
xarray end0 in0 out vdd33 vss velsel_array
.ends velsel
.subckt velsel_array end0 in0 out vdd33 vss
xdrv0 end0 gn0 gp0 vdd33 vss velsel_drv
xtg0 in0 out gn0 gp0 vdd33 vss velsel_tg
.ends velsel_array
.subckt velsel_tg a y gn gp vdd33 vss
XM2 y gp a nw sg13_hv_pmos w=400u l=0.40u ng=8 m=1
.ends
"""

EXTRACTED_ARRAY = """
.subckt velsel in0 out a0 vdd33 vss
xarray end0 in0 out vdd33 vss velsel_array
.ends velsel
.subckt velsel_array end0 in0 out vdd33 vss
X0 out gp0 in0 xtg0_nw sg13_hv_pmos ad=9.5p w=50u l=0.4u
X1 gn0 xdrv0_gn_stage1 vss vss sg13_hv_nmos w=4u l=0.45u
.ends
"""

FLAT_MACRO = """
.subckt velsel in0 out a0 vdd33 vss
X0 out xarray_gp0 in0 xarray_xtg0_nw sg13_hv_pmos ad=9.5p w=50u l=0.4u
X1 xarray_gn0 xarray_xdrv0_gn_stage1 vss vss sg13_hv_nmos w=4u l=0.45u
.ends
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_probe_follows_the_schematic_hierarchy(tmp_path):
    path = netlist(tmp_path, SCHEMATIC)
    assert bbm.inner(path, "xarray.xtg0.nw") == "xdut.xarray.xtg0.nw"
    assert bbm.inner(path, "xarray.gn0") == "xdut.xarray.gn0"


def test_probe_flattens_below_an_extracted_array(tmp_path):
    path = netlist(tmp_path, EXTRACTED_ARRAY)
    assert bbm.inner(path, "xarray.xtg0.nw") == "xdut.xarray.xtg0_nw"
    assert bbm.inner(path, "xarray.gn0") == "xdut.xarray.gn0"


def test_probe_flattens_an_extracted_macro(tmp_path):
    path = netlist(tmp_path, FLAT_MACRO)
    assert bbm.inner(path, "xarray.xtg0.nw") == "xdut.xarray_xtg0_nw"
    assert bbm.inner(path, "xarray.gn0") == "xdut.xarray_gn0"


def test_probe_of_an_array_instance_of_its_own(tmp_path):
    path = netlist(tmp_path, EXTRACTED_ARRAY)
    assert bbm.inner(path, "xtg0.nw", "xarr", "velsel_array") == "xarr.xtg0_nw"


def test_missing_probe_fails(tmp_path):
    with pytest.raises(MeasureError):
        bbm.inner(netlist(tmp_path, FLAT_MACRO), "xarray.xtg5.nw")
    with pytest.raises(MeasureError):
        bbm.inner(netlist(tmp_path, FLAT_MACRO), "xarray.gn0", cell="velsel_array")
    with pytest.raises(MeasureError):
        bbm.inner(netlist(tmp_path, EXTRACTED_ARRAY.replace("xtg0_nw", "xtg0_well")), "xarray.xtg0.nw")
