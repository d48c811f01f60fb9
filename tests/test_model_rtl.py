import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

import model_rtl
from logic import LogicError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import velsel_model as model  # noqa: E402
import velsel_model_params as params  # noqa: E402
from velsel_model import MeasureError  # noqa: E402

BENCH = """velsel_model_tb: open 4.6 ns, close 44.4 ns, tOFF(EN) 3.4 ns, tON(EN) 44.4 ns
codes and break-before-make
glitches
enable
two muxes on one resolver
checks = 462
failures = 0
benches/logic/velsel_model_tb.sv:323: $finish called at 14890000 (1ps)
"""

RESET = """samples = 1117
unknown_outputs = 0
failures = 0
benches/logic/velsel_model_reset_tb.sv:94: $finish called at 1116000 (1ps)
"""


# Logs of the two benches

def test_reads_clean_logs():
    assert model_rtl.results(BENCH, RESET) == (0, 0)


def test_adds_failures_of_both_benches():
    bench = BENCH.replace("failures = 0", "FAIL at 52.300 ns: change 0 to 1, inside the gap\nfailures = 3")
    reset = RESET.replace("failures = 0", "failures = 2")
    assert model_rtl.results(bench, reset) == (5, 0)


def test_reads_unknown_outputs():
    reset = RESET.replace("unknown_outputs = 0", "UNKNOWN at 0 ns: mux 3, active = x\nunknown_outputs = 4")
    assert model_rtl.results(BENCH, reset) == (0, 4)


@pytest.mark.parametrize("line", ["checks = 462\n", "failures = 0\n"])
def test_rejects_missing_bench_line(line):
    with pytest.raises(LogicError, match="not printed"):
        model_rtl.results(BENCH.replace(line, ""), RESET)


@pytest.mark.parametrize("line", ["samples = 1117\n", "unknown_outputs = 0\n", "failures = 0\n"])
def test_rejects_missing_reset_line(line):
    with pytest.raises(LogicError, match="not printed"):
        model_rtl.results(BENCH, RESET.replace(line, ""))


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = -1", "unknown_outputs = 0.5",
                                  "unknown_outputs=0"])
def test_rejects_garbled_count(line):
    with pytest.raises(LogicError, match="not a count"):
        model_rtl.results(BENCH, RESET.replace("unknown_outputs = 0", line))


def test_rejects_empty_logs():
    with pytest.raises(LogicError, match="not printed"):
        model_rtl.results("", "")


def test_rejects_short_bench():
    with pytest.raises(LogicError, match="231 checks"):
        model_rtl.results(BENCH.replace("checks = 462", "checks = 231"), RESET)


def test_rejects_reset_without_samples():
    with pytest.raises(LogicError, match="no samples"):
        model_rtl.results(BENCH, RESET.replace("samples = 1117", "samples = 0"))


def test_check_count():
    assert model_rtl.model_checks() == 462


def test_fails_on_refused_delays(tmp_path):
    bench = tmp_path / "refused_tb.sv"
    bench.write_text("module refused_tb;\n"
                     "  real out;\n  logic active;\n"
                     "  velsel_model #(.CLOSE_DELAY_NS(1.0)) dut (.in0(0.0), .in1(0.0), .in2(0.0), .in3(0.0),\n"
                     "    .in4(0.0), .in5(0.0), .in6(0.0), .in7(0.0), .a0(1'b0), .a1(1'b0), .a2(1'b0), .en(1'b1),\n"
                     "    .out(out), .active(active));\n"
                     "endmodule\n")
    with pytest.raises(LogicError, match="vvp failed on refused: FATAL"):
        model_rtl.simulate(tmp_path, "refused", bench)


# Parameters from the fit

def fit(corner="tt", celsius=27.0):
    nmos = model.Device(1, 0.1, 1.0, 2.1, 0.0, 0.45, 0.12)
    pmos = model.Device(-1, 0.06, 0.6, 0.68, -6e-4, 0.38, 0.09)
    axis = [0.1, 1.65, 3.2]
    return model.Parameters(corner=corner, celsius=celsius, ron_voltage=axis, ron_ohm=[10.0, 11.0, 12.0],
                            bus_voltage=axis, bus_farad=[1e-12] * 3, nmos=asdict(nmos), pmos=asdict(pmos),
                            off_bus_farad=1e-12, coupling_farad=1e-15, input_farad=1e-13, injected_coulomb=1e-13)


def test_tabulates_the_fitted_equation():
    parameters = fit()
    voltage, ron = params.ron_table(parameters)
    assert len(voltage) == params.RON_POINTS
    assert voltage[0] == pytest.approx(0.1) and voltage[-1] == pytest.approx(3.2)
    for index in (0, 15, 31):
        nmos = parameters.nmos_device.conductance(voltage[index], 27.0)
        pmos = parameters.pmos_device.conductance(voltage[index], 27.0)
        assert ron[index] == pytest.approx(1 / (nmos + pmos), rel=1e-12)


@pytest.mark.parametrize("corner, celsius", [("ss_hot", 125.0), ("tt", 125.0)])
def test_refuses_another_corner(corner, celsius):
    with pytest.raises(MeasureError, match="not at tt, 27 C"):
        params.ron_table(fit(corner, celsius))


def test_delays():
    assert params.CLOSE_NS == pytest.approx(44.4)
    assert params.OPEN_NS == pytest.approx(4.6)
    assert params.CLOSE_NS - params.OPEN_NS == pytest.approx(params.GAP_NS)


def test_fails_on_missing_fit(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        params.main([str(tmp_path / "none.json"), str(tmp_path / "out.svh"), "--run", "test"])


def test_fails_on_garbled_fit(tmp_path):
    (tmp_path / "fit.json").write_text('{"corner": "tt", "celsius": ')
    with pytest.raises(MeasureError, match="not JSON"):
        params.main([str(tmp_path / "fit.json"), str(tmp_path / "out.svh"), "--run", "test"])


def test_written_file_interpolates(tmp_path):
    # A table of 10 Ohm + 1 Ohm/V gives known values between and beyond its points
    voltage = params.RON_FIRST_V + params.RON_STEP_V * np.arange(params.RON_POINTS)
    (tmp_path / "velsel_model_params.svh").write_text(params.render(voltage, 10.0 + voltage, "test"))
    (tmp_path / "probe.sv").write_text(
        '`include "velsel_model_params.svh"\n'
        "module probe;\n  import velsel_model_params::*;\n"
        '  initial $display("%.6f %.6f %.6f %.6f", ron_ohm(0.25), ron_ohm(2.0), ron_ohm(-1.0), ron_ohm(9.0));\n'
        "endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", "probe.vvp", "probe.sv"], cwd=tmp_path,
                   check=True)
    done = subprocess.run(["vvp", "-n", "probe.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert [float(word) for word in done.stdout.split()[:4]] == pytest.approx([10.25, 12.0, 10.1, 13.2])


def test_writes_the_file(tmp_path):
    fit().save(tmp_path / "fit.json")
    params.main([str(tmp_path / "fit.json"), str(tmp_path / "out.svh"), "--run", "a test run"])
    text = (tmp_path / "out.svh").read_text()
    assert "Generated by model/velsel_model_params.py" in text and "a test run" in text
    assert "localparam real CLOSE_NS = 44.4;" in text and "localparam real OPEN_NS = 4.6;" in text
    assert len(re.findall(r"^ +\d+: return", text, re.M)) == params.RON_POINTS
