import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import velsel_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402

BAND_DB = 0.3


def parabola(centre, r1=0.0, r2=22.0, r0=100.0):
    def ron(voltage):
        x = np.asarray(voltage, dtype=float) - centre
        return r0 + r1 * x + r2 * x * x
    return ron


def hd2(ron, **divider):
    _, amplitudes = model.Divider(ron, **divider).distortion()
    return model.harmonic_dbc(amplitudes, 2)


def switch_dc(r0=100.0):
    return model.Divider(parabola(0.0, 0.0, 0.0, r0)).operating_point()[1]


def second_order_hd2(r1, r2, r0=100.0, amplitude=1.0):
    """HD2 of the divider to second order in Ron's variation, x taken from the DC point."""
    series = model.SOURCE_OHM + model.LOAD_OHM + r0
    swing = amplitude * (model.LOAD_OHM + r0 / 2) / series
    return 20 * math.log10(abs(model.CENTRE_V * r2 * swing ** 2 + amplitude * r1 * swing) / (2 * series))


# Operating point

def test_switch_sits_below_the_source_centre():
    out, switch = model.Divider(parabola(0.0, 0.0, 0.0, 100.0)).operating_point()
    assert out == pytest.approx(1.65 * 10e3 / 11.1e3, rel=1e-9)
    assert switch == pytest.approx(out + out / 10e3 * 50, rel=1e-9)
    assert 1.48 < switch < 1.51


# Known answers for the divider's distortion

def test_hd2_with_x_from_the_switch_dc_point():
    assert hd2(parabola(switch_dc())) == pytest.approx(-57.6, abs=BAND_DB)


def test_hd2_with_x_from_the_source_centre():
    assert hd2(parabola(1.65)) == pytest.approx(-59.5, abs=BAND_DB)


def test_known_answer_catches_a_doubled_r2():
    assert abs(hd2(parabola(switch_dc(), r2=44.0)) - (-57.6)) > 2 * BAND_DB
    assert abs(hd2(parabola(switch_dc(), r2=11.0)) - (-57.6)) > 2 * BAND_DB


@pytest.mark.parametrize("r1", [10.0, -10.0])
def test_hd2_follows_the_sign_of_r1(r1):
    centre = switch_dc()
    found = hd2(parabola(centre, r1=r1))
    assert found == pytest.approx(second_order_hd2(r1, 22.0), abs=BAND_DB)
    assert abs(found - second_order_hd2(-r1, 22.0)) > 2 * BAND_DB


def test_flat_ron_gives_no_harmonic():
    for load_farad in (0.0, 5e-12):
        thd, amplitudes = model.Divider(parabola(0.0, 0.0, 0.0, 100.0), load_farad=load_farad).distortion()
        assert thd < -200
        assert amplitudes[0] == pytest.approx(10e3 / 11.1e3, rel=1e-3)


def test_bus_pole_sets_the_fundamental_at_high_frequency():
    frequency = 5e6
    divider = model.Divider(parabola(0.0, 0.0, 0.0, 100.0))
    tau = divider.time_constant(1.65)
    _, amplitudes = divider.distortion(frequency=frequency)
    expected = 10e3 / 11.1e3 / math.hypot(1, 2 * math.pi * frequency * tau)
    assert amplitudes[0] == pytest.approx(expected, rel=1e-4)


def test_linear_bus_capacitance_adds_no_harmonic():
    thd, _ = model.Divider(parabola(0.0, 0.0, 0.0, 100.0), bus_charge=lambda v: 3e-12 * v).distortion()
    assert thd < -200


# Settling

def test_single_pole_settles_in_9_2_time_constants():
    divider = model.Divider(parabola(0.0, 0.0, 0.0, 100.0))
    tau = divider.time_constant(3.1)
    assert tau == pytest.approx(1100 * 10e3 / 11.1e3 * 5e-12, rel=1e-9)
    assert model.settling_time(tau) == pytest.approx(9.2103 * tau, rel=1e-4)
    assert divider.step_settling(0.2, 3.1) == pytest.approx(math.log(1e4) * tau, rel=1e-4)
    assert divider.step_settling(3.1, 0.2) == pytest.approx(math.log(1e4) * tau, rel=1e-4)


def test_settling_scales_with_the_bus_capacitance():
    plain = model.Divider(parabola(0.0, 0.0, 0.0, 100.0))
    loaded = model.Divider(parabola(0.0, 0.0, 0.0, 100.0), bus_charge=lambda v: 5e-12 * v)
    assert loaded.step_settling(0.2, 3.1) == pytest.approx(2 * plain.step_settling(0.2, 3.1), rel=1e-4)


# Crosstalk and charge injection

def test_crosstalk_of_a_small_coupling_into_a_resistive_bus():
    found = model.crosstalk_db(1e6, 917.0, 1e-21, 63.5e-15, 1e-21)
    assert found == pytest.approx(20 * math.log10(2 * math.pi * 1e6 * 63.5e-15 * 917.0), abs=0.01)


def test_pedestal_is_charge_over_capacitance():
    assert model.pedestal(34e-15, 7.1e-12) == pytest.approx(34e-15 / 7.1e-12)
    with pytest.raises(MeasureError):
        model.pedestal(34e-15, 0.0)


# Ron against voltage and temperature

def test_device_fit_recovers_its_own_curves():
    nmos = model.Device(1, 0.13, 1.05, 2.1, -2e-5, 0.45, 0.11)
    pmos = model.Device(-1, 0.085, 0.58, 1.29, -4e-4, 0.19, 0.056)
    voltage = np.tile(np.arange(0.1, 3.2001, 0.02), 3)
    celsius = np.repeat([-40.0, 27.0, 125.0], len(voltage) // 3)
    fitted_n = model.fit_device(1, voltage, celsius, nmos.conductance(voltage, celsius))
    fitted_p = model.fit_device(-1, voltage, celsius, pmos.conductance(voltage, celsius))
    for degrees in (-40.0, 27.0, 85.0, 125.0):
        axis = np.arange(0.2, 3.1, 0.05)
        truth = model.ron_equation(nmos, pmos, axis, degrees)
        assert model.ron_equation(fitted_n, fitted_p, axis, degrees) == pytest.approx(truth, rel=1e-3)


def test_ron_rises_with_temperature():
    nmos = model.Device(1, 0.13, 1.05, 2.1, -2e-5, 0.45, 0.11)
    pmos = model.Device(-1, 0.085, 0.58, 1.29, -4e-4, 0.19, 0.056)
    assert model.ron_equation(nmos, pmos, 1.5, 125.0) > model.ron_equation(nmos, pmos, 1.5, -40.0)


# Missing or garbled inputs

def write(path, text):
    path.write_text(text)
    return path


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_sweep(tmp_path / "absent.dat", "absent")


@pytest.mark.parametrize("text", [
    "0.1 -1e-3\n0.2 garbled\n",
    "0.1 -1e-3\n0.2 nan\n",
    "0.1 -1e-3\n0.2\n",
    "0.1 -1e-3 5\n0.2 -1e-3 5\n",
    "0.1 -1e-3\n0.3 -1e-3\n0.2 -1e-3\n",
    "0.1 -1e-3\n0.1 -1e-3\n",
    "\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        model.ron_from_probe(write(tmp_path / "sweep.dat", text), 0.01)


def test_sweep_where_the_switch_does_not_conduct_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.ron_from_probe(write(tmp_path / "sweep.dat", "0.1 -1e-3\n0.2 0\n"), 0.01)


def test_lookup_outside_the_table_fails():
    table = model.sweep([0.1, 0.2, 0.3], [10.0, 11.0, 12.0], "Ron")
    assert model.lookup(table, 0.25, "Ron") == pytest.approx(11.5)
    with pytest.raises(MeasureError):
        model.lookup(table, 0.35, "Ron")
    with pytest.raises(MeasureError):
        model.lookup(table, float("nan"), "Ron")


def good_parameters():
    voltage = np.round(np.arange(0.1, 3.2001, 0.01), 3)
    return dict(
        corner="tt", celsius=27.0,
        ron_voltage=voltage.tolist(), ron_ohm=parabola(1.5, 0.0, 4.0, 12.0)(voltage).tolist(),
        bus_voltage=[0.0, 1.6, 3.2], bus_farad=[2.7e-12, 3.0e-12, 3.4e-12],
        nmos=asdict(model.Device(1, 0.13, 1.05, 2.1, -2e-5, 0.45, 0.11)),
        pmos=asdict(model.Device(-1, 0.085, 0.58, 1.29, -4e-4, 0.19, 0.056)),
        off_bus_farad=2.1e-12, coupling_farad=63.5e-15, input_farad=286e-15, injected_coulomb=34e-15)


def test_parameters_give_every_figure(tmp_path):
    model.Parameters(**good_parameters()).save(tmp_path / "model.json")
    found = dict(model.figures(model.Parameters.load(tmp_path / "model.json")))
    assert found["thd_model_dbc"] < -60
    assert 1.48 < found["switch_dc_v"] < 1.51
    assert found["charge_model_mv"] == pytest.approx(34e-15 / 7.1e-12 * 1e3)


@pytest.mark.parametrize("change", [
    {"ron_ohm": "short"},
    {"ron_voltage": "reversed"},
    {"bus_farad": [2.7e-12, float("nan"), 3.4e-12]},
    {"coupling_farad": 0.0},
    {"injected_coulomb": float("inf")},
])
def test_garbled_parameters_fail(tmp_path, change):
    fields = good_parameters()
    for key, value in change.items():
        if value == "short":
            value = fields[key][:-1]
        elif value == "reversed":
            value = fields[key][::-1]
        fields[key] = value
    with pytest.raises(MeasureError):
        model.Parameters(**fields)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.Parameters.load(tmp_path / "absent.json")
    with pytest.raises(MeasureError):
        model.Parameters.load(write(tmp_path / "bad.json", "{not json"))
    fields = good_parameters()
    del fields["coupling_farad"]
    with pytest.raises(MeasureError):
        model.Parameters.load(write(tmp_path / "short.json", json.dumps(fields)))


def test_swing_beyond_the_table_fails():
    fields = good_parameters()
    fields["ron_voltage"] = fields["ron_voltage"][50:250]
    fields["ron_ohm"] = fields["ron_ohm"][50:250]
    with pytest.raises(MeasureError):
        model.Parameters(**fields).divider().distortion()
