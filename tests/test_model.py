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


# Opening charge against input level

FEMTO = 1e-15


def approx_fc(expected, rel=1e-6):
    """Approximate comparison in coulomb with no absolute tolerance, which would hide femtocoulombs."""
    return pytest.approx(expected, rel=rel, abs=0)


def test_channel_charge_of_each_device():
    nmos = model.channel_charge(300 * FEMTO, 2.1, 0.2, 1, slope=1.2)
    pmos = model.channel_charge(600 * FEMTO, 0.7, 3.1, -1)
    assert nmos == approx_fc(-300 * FEMTO * 1.2 * 1.9)
    assert pmos == approx_fc(600 * FEMTO * 2.4)


def test_channel_charge_is_zero_beyond_cutoff():
    assert model.channel_charge(300 * FEMTO, 2.1, 2.5, 1) == 0
    assert model.channel_charge(600 * FEMTO, 0.7, 0.5, -1) == 0


def test_gate_charge_of_flat_overlaps():
    nmos = lambda level: np.full(np.shape(level), 45 * FEMTO)  # noqa: E731
    pmos = lambda level: np.full(np.shape(level), 68 * FEMTO)  # noqa: E731
    for level in (0.2, 1.65, 3.1):
        assert model.gate_charge(nmos, pmos, level, 3.3) == approx_fc((68 - 45) * 3.3 * FEMTO)


def test_gate_charge_follows_each_overlap_over_its_own_swing():
    nmos = lambda level: (40 + 10 * np.asarray(level)) * FEMTO  # noqa: E731
    pmos = lambda level: np.full(np.shape(level), 68 * FEMTO)  # noqa: E731

    # The nMOS gate falls from 2.3 V above its drain to 1 V below it: 40 + 5 over the lower volt, 40 above
    expected = (68 * 3.3 - (40 + 5 + 2.3 * 40)) * FEMTO
    assert model.gate_charge(nmos, pmos, 1.0, 3.3) == approx_fc(expected, rel=1e-4)
    assert abs(model.gate_charge(pmos, nmos, 1.0, 3.3) + expected) > 0.05 * expected


def test_well_charge_of_a_flat_junction():
    junction = lambda level: np.full(np.shape(level), 50 * FEMTO)  # noqa: E731
    assert model.well_charge(junction, 0.2, 0.6, 3.3) == approx_fc(50 * 2.7 * FEMTO)
    assert model.well_charge(junction, 3.1, 3.1, 3.3) == approx_fc(50 * 0.2 * FEMTO)
    assert model.well_charge(junction, 3.3, 3.3, 3.3) == 0


def test_well_charge_takes_the_junction_at_its_bias():
    junction = lambda level: (40 + 10 * np.asarray(level)) * FEMTO  # noqa: E731

    # The bus at 0.2 V sees the well from 0.4 to 3.1 V of bias, which the table holds from 0.2 to 2.9 V
    expected = (40 * 2.7 + 5 * (2.9 ** 2 - 0.2 ** 2)) * FEMTO
    found = model.well_charge(junction, 0.2, 0.6, 3.3)
    assert found == approx_fc(expected, rel=1e-4)
    assert abs(found - (40 * 2.7 + 5 * (3.3 ** 2 - 0.6 ** 2)) * FEMTO) > 0.05 * expected


def test_well_cannot_start_below_the_input():
    junction = lambda level: np.full(np.shape(level), 50 * FEMTO)  # noqa: E731
    with pytest.raises(MeasureError):
        model.well_charge(junction, 1.0, 0.5, 3.3)


def opening_fields():
    levels = np.round(np.append(np.arange(0.0, 3.25, 0.2), 3.3), 4)
    return dict(supply_v=3.3, level_v=levels.tolist(),
                nmos_overlap_farad=[45 * FEMTO] * len(levels), pmos_overlap_farad=[68 * FEMTO] * len(levels),
                junction_farad=[50 * FEMTO] * len(levels),
                nmos_channel_farad=270 * FEMTO, pmos_channel_farad=650 * FEMTO, nmos_slope=1.2)


def test_opening_charge_sums_its_terms():
    fields = good_parameters()
    fields["opening"] = opening_fields()
    parameters = model.Parameters(**fields)
    nmos_cutoff, pmos_cutoff = parameters.cutoffs()
    assert (nmos_cutoff, pmos_cutoff) == pytest.approx((2.1, 1.29))
    gates = (68 - 45) * 3.3

    # At 0.2 V the nMOS alone carries charge, and the well starts from the pMOS's cutoff unless told
    low = -0.5 * 270 * 1.2 * (nmos_cutoff - 0.2) + gates + 50 * (3.3 - pmos_cutoff)
    assert parameters.opening_charge(0.2) == approx_fc(low * FEMTO, rel=1e-6)
    held = -0.5 * 270 * 1.2 * (nmos_cutoff - 0.2) + gates + 50 * (3.3 - 0.45)
    assert parameters.opening_charge(0.2, held=0.45) == approx_fc(held * FEMTO, rel=1e-6)

    # At 3.1 V the pMOS alone carries charge, and a held level below the input changes nothing
    high = 0.5 * 650 * (3.1 - pmos_cutoff) + gates + 50 * 0.2
    assert parameters.opening_charge(3.1) == approx_fc(high * FEMTO, rel=1e-6)
    assert parameters.opening_charge(3.1, held=1.0) == approx_fc(high * FEMTO, rel=1e-6)
    assert sum(parameters.opening_parts(3.1).values()) == approx_fc(high * FEMTO, rel=1e-6)


def test_opening_terms_survive_the_parameter_file(tmp_path):
    fields = good_parameters()
    fields["opening"] = opening_fields()
    model.Parameters(**fields).save(tmp_path / "model.json")
    loaded = model.Parameters.load(tmp_path / "model.json")
    assert loaded.opening_charge(1.65) == approx_fc(model.Parameters(**fields).opening_charge(1.65))
    found = dict(model.figures(loaded))
    assert found["charge_model_mv"] == pytest.approx(loaded.opening_charge(1.65) / 7.1e-12 * 1e3)


def test_opening_charge_needs_its_terms():
    with pytest.raises(MeasureError):
        model.Parameters(**good_parameters()).opening_charge(0.2)


@pytest.mark.parametrize("change", [
    {"nmos_channel_farad": 0.0},
    {"pmos_channel_farad": float("nan")},
    {"pmos_channel_farad": "650f"},
    {"bus_share": 1.0},
    {"nmos_slope": 0.8},
    {"junction_farad": "short"},
    {"nmos_overlap_farad": "nan"},
    {"pmos_overlap_farad": "negative"},
    {"level_v": "from 0.2"},
    {"supply_v": 3.465},
    {"junction_farad": None},
])
def test_garbled_opening_terms_fail(change):
    fields = good_parameters()
    opening = opening_fields()
    for key, value in change.items():
        if value == "short":
            value = opening[key][:-1]
        elif value == "nan":
            value = [*opening[key][:-1], float("nan")]
        elif value == "negative":
            value = [-x for x in opening[key]]
        elif value == "from 0.2":
            value = [x + 0.2 for x in opening[key]]
        if value is None:
            del opening[key]
        else:
            opening[key] = value
    fields["opening"] = opening
    with pytest.raises(MeasureError):
        model.Parameters(**fields)


def test_opening_outside_the_tables_fails():
    fields = good_parameters()
    fields["opening"] = opening_fields()
    parameters = model.Parameters(**fields)
    with pytest.raises(MeasureError):
        parameters.opening_charge(3.4)
    with pytest.raises(MeasureError):
        parameters.opening_charge(float("nan"))


# Opening edge of the transistors

def edge_bench():
    import importlib
    return importlib.import_module("model")


def write_edge(path, charge, leak, held, hold_ns):
    """A run of the edge deck: a steady leak, then a triangular pulse of the given charge at the opening."""
    bench = edge_bench()
    opens = (bench.CLOSE_NS + hold_ns) * 1e-9
    time = np.concatenate((np.linspace(0, opens, 400), opens + np.linspace(0, bench.AFTER_NS, 401)[1:] * 1e-9))
    width = 2e-9
    pulse = np.clip(1 - np.abs(time - opens - width) / width, 0, None) * charge / width
    well = np.where(time < opens + 0.5e-9, held, 3.3)
    np.savetxt(path, np.column_stack((time, leak + pulse, well)))
    return path


def test_edge_charge_takes_out_the_leak(tmp_path):
    bench = edge_bench()
    path = write_edge(tmp_path / "edge_0.dat", -90 * FEMTO, 2e-9, 0.49, bench.HOLD_NS)
    charge, held = bench.edge_charge(path)
    assert charge == approx_fc(-90 * FEMTO, rel=1e-3)
    assert held == pytest.approx(0.49)


@pytest.mark.parametrize("text", ["", "0 1e-9 0.5\n1e-9 garbled 0.5\n", "0 1e-9\n1e-9 1e-9\n"])
def test_garbled_edge_record_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        edge_bench().edge_charge(write(tmp_path / "edge_0.dat", text))


def test_missing_or_short_edge_record_fails(tmp_path):
    bench = edge_bench()
    with pytest.raises(MeasureError):
        bench.edge_charge(tmp_path / "absent.dat")
    short = write_edge(tmp_path / "edge_0.dat", -90 * FEMTO, 2e-9, 0.49, bench.HOLD_NS)
    data = np.loadtxt(short)
    np.savetxt(short, data[data[:, 0] < (bench.CLOSE_NS + bench.HOLD_NS + 5) * 1e-9])
    with pytest.raises(MeasureError):
        bench.edge_charge(short)
