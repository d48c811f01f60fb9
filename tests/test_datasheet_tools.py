import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gap_temperature  # noqa: E402
import plot_curves  # noqa: E402
from gap_temperature import SheetError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


# Figures from values.csv

def test_values_known_answer(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "bbm_gap,ss_hot temp=-40.0,43.563,ns,schematic\n"
                                                   "bbm_gap,ss_hot temp=125.0,42.123,ns,schematic\n"
                                                   "ron_max,tt,13.9741,Ohm,schematic\n")
    values = gap_temperature.read_values(path)
    assert gap_temperature.value_at(values, "bbm_gap", "ss_hot", temp=125) == 42.123
    assert gap_temperature.value_at(values, "ron_max", "tt") == 13.9741
    table = gap_temperature.gap_table({"ss_hot": values}, ["ss_hot"], [-40, 125])
    print(f"gap table: {table}")
    assert table == {"ss_hot": {-40: 43.563, 125: 42.123}}


@pytest.mark.parametrize("text", [
    "",
    "row,where\nbbm_gap,tt\n",
    HEADER,
    HEADER + "bbm_gap,tt temp=27.0,none,ns,schematic\n",
    HEADER + "bbm_gap,tt temp=27.0,nan,ns,schematic\n",
    HEADER + "bbm_gap,tt temp=27.0,40.1,ns,schematic\nbbm_gap,tt temp=27.0,40.2,ns,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(SheetError):
        gap_temperature.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SheetError):
        gap_temperature.read_values(tmp_path / "absent.csv")


def test_missing_temperature_fails(tmp_path):
    values = gap_temperature.read_values(write(tmp_path / "values.csv", HEADER + "bbm_gap,ff_hot temp=0.0,40,ns,schematic\n"))
    with pytest.raises(SheetError):
        gap_temperature.gap_table({"ff_hot": values}, ["ff_hot"], [0, 85])
    with pytest.raises(SheetError):
        gap_temperature.value_at(values, "bbm_gap", "ss_hot", temp=0)


def test_unreadable_where_fails():
    with pytest.raises(SheetError):
        gap_temperature.parse_where("tt sample 3")


def test_smallest_gap_in_either_order():
    for first, second in [(41.2, 38.5), (38.5, 41.2)]:
        table = {"ss_hot": {-40: first, 125: 45.0}, "ff_hot": {-40: 50.0, 125: second}}
        corner, temp, gap = gap_temperature.smallest_gap(table)
        print(f"{first}, {second}: smallest {gap} at {corner} {temp}")
        assert gap == 38.5
        assert (corner, temp) == (("ff_hot", 125) if second < first else ("ss_hot", -40))
    with pytest.raises(SheetError):
        gap_temperature.smallest_gap({})


def test_garbled_run_log_fails(tmp_path):
    (tmp_path / "gap_tt").mkdir()
    write(tmp_path / "gap_tt" / "sim.out", "command: signoff sim x\nseconds: soon\n\n")
    with pytest.raises(SheetError):
        gap_temperature.load("gap_tt", tmp_path)
    with pytest.raises(SheetError):
        gap_temperature.load("absent", tmp_path)


# On-resistance sweep

def ron_sweep(resistances, skip=None):
    """Rows of the ron bench for switches of constant resistance, one per channel."""
    rows = []
    for channel, ron in enumerate(resistances):
        if channel == skip:
            continue
        for sweep in np.arange(0.15, 3.5001, 0.025):
            current = sweep / (1e3 + ron + 10e3)
            pin = sweep - current * 1e3
            pins = [sweep] * 8
            pins[channel] = pin
            rows.append([sweep, channel, sweep, *pins, pin - current * ron])
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def test_ron_known_answer(tmp_path):
    curves = plot_curves.ron_curves(write(tmp_path / "ron.dat", ron_sweep([10, 11, 12, 13, 14, 15, 16, 17])))
    for channel, (pin, ron, peak, flatness) in curves.items():
        assert np.allclose(ron, 10 + channel) and peak == pytest.approx(10 + channel) and flatness == pytest.approx(0, abs=1e-6)
    print(f"highest channel: {plot_curves.worst_channel(curves)}")
    assert plot_curves.worst_channel(curves) == 7


def test_worst_channel_in_either_order():
    for values, expected in [([20, 12], 0), ([12, 20], 1), ([15, 15], 0)]:
        curves = {channel: (None, None, value, 0) for channel, value in enumerate(values)}
        assert plot_curves.worst_channel(curves) == expected
        assert plot_curves.worst_channel(dict(reversed(curves.items()))) == expected
    with pytest.raises(SheetError):
        plot_curves.worst_channel({})


def test_ron_sweep_with_a_missing_channel_fails(tmp_path):
    with pytest.raises(SheetError):
        plot_curves.ron_curves(write(tmp_path / "ron.dat", ron_sweep([10] * 8, skip=5)))


def test_garbled_ron_sweep_fails(tmp_path):
    text = ron_sweep([10] * 8).replace("e+00", "e+0x", 1)
    with pytest.raises(SheetError):
        plot_curves.ron_curves(write(tmp_path / "ron.dat", text))
    with pytest.raises(SheetError):
        plot_curves.ron_curves(tmp_path / "absent.dat")


def test_disagreeing_figure_fails():
    plot_curves.agree("ron_max", 21.1126, 21.113, 1e-3)
    with pytest.raises(SheetError):
        plot_curves.agree("ron_max", 21.1126, 21.2, 1e-3)


# Settling record

def settle_record(rise_tau, fall_tau, vdd12=1.2):
    """Address 3, 4, 3 with out following each step exponentially, as the settle bench writes it."""
    time = np.arange(0, 3e-6, 0.5e-9)
    codes = np.where((time > 1e-6) & (time <= 2e-6), 4, 3)
    low, high = 0.18, 2.8
    out = np.full_like(time, low)
    rising = time > 1e-6
    out[rising] = high - (high - low) * np.exp(-(time[rising] - 1e-6) / rise_tau)
    falling = time > 2e-6
    out[falling] = low + (high - low) * np.exp(-(time[falling] - 2e-6) / fall_tau)
    bits = [vdd12 * (codes >> bit & 1) for bit in range(3)]
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, out, *bits)) + "\n"


def test_settling_known_answer_in_either_order(tmp_path):
    for rise_tau, fall_tau in [(10e-9, 5e-9), (5e-9, 10e-9)]:
        step = plot_curves.rising_step(write(tmp_path / "settle.dat", settle_record(rise_tau, fall_tau)))
        print(f"rise {rise_tau * 1e9:g} ns, fall {fall_tau * 1e9:g} ns: rising step {step['settle'] * 1e9:.2f} ns, "
              f"slower {step['worst'] * 1e9:.2f} ns")
        assert step["code"] == 4 and step["final"] == pytest.approx(2.8, abs=1e-6)
        assert step["settle"] == pytest.approx(rise_tau * np.log(1e4), abs=1e-9)
        assert step["worst"] == pytest.approx(max(rise_tau, fall_tau) * np.log(1e4), abs=1e-9)


def test_settling_record_without_a_step_fails(tmp_path):
    with pytest.raises(SheetError):
        plot_curves.rising_step(write(tmp_path / "settle.dat", settle_record(10e-9, 5e-9, vdd12=0.1)))
    with pytest.raises(SheetError):
        plot_curves.rising_step(write(tmp_path / "settle.dat", "0 0.2 1.2 1.2 0\n1e-9 oops 1.2 1.2 0\n"))
