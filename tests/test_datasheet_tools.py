import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gap_temperature  # noqa: E402
import hold_record  # noqa: E402
import plot_curves  # noqa: E402
import records  # noqa: E402
from records import MeasureError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


# Figures from values.csv

def test_values_known_answer(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "bbm_gap,ss_hot temp=-40.0,43.563,ns,schematic\n"
                                                   "bbm_gap,ss_hot temp=125.0,42.123,ns,schematic\n"
                                                   "ron_max,tt,13.9741,Ohm,schematic\n")
    values = records.read_values(path)
    assert records.value_at(values, "bbm_gap", "ss_hot", temp=125) == 42.123
    assert records.value_at(values, "ron_max", "tt") == 13.9741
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
    with pytest.raises(MeasureError):
        records.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.read_values(tmp_path / "absent.csv")


def test_missing_temperature_fails(tmp_path):
    values = records.read_values(write(tmp_path / "values.csv", HEADER + "bbm_gap,ff_hot temp=0.0,40,ns,schematic\n"))
    with pytest.raises(MeasureError):
        gap_temperature.gap_table({"ff_hot": values}, ["ff_hot"], [0, 85])
    with pytest.raises(MeasureError):
        records.value_at(values, "bbm_gap", "ss_hot", temp=0)


def test_unreadable_where_fails():
    with pytest.raises(MeasureError):
        records.parse_where("tt sample 3")


def test_smallest_gap_in_either_order():
    for first, second in [(41.2, 38.5), (38.5, 41.2)]:
        table = {"ss_hot": {-40: first, 125: 45.0}, "ff_hot": {-40: 50.0, 125: second}}
        corner, temp, gap = gap_temperature.smallest_gap(table)
        print(f"{first}, {second}: smallest {gap} at {corner} {temp}")
        assert gap == 38.5
        assert (corner, temp) == (("ff_hot", 125) if second < first else ("ss_hot", -40))
    with pytest.raises(MeasureError):
        gap_temperature.smallest_gap({})


def test_run_log_known_answer(tmp_path):
    (tmp_path / "gap_tt").mkdir()
    write(tmp_path / "gap_tt" / "sim.out", "commit 36a2ee8c1f00 with uncommitted changes: signoff sim signoff/velsel.toml "
                                           "bbm --corner tt --out 'build/a b'\nbbm tt: gap_ns=40\n")
    run = records.load("gap_tt", tmp_path)
    assert run.commit == "36a2ee8c1f00 with uncommitted changes"
    assert run.command[-2:] == ["--out", "build/a b"] and run.output == "bbm tt: gap_ns=40\n"
    assert run.values == tmp_path / "gap_tt" / "spec" / "values.csv"


def test_garbled_run_log_fails(tmp_path):
    (tmp_path / "gap_tt").mkdir()
    write(tmp_path / "gap_tt" / "sim.out", "command: signoff sim x\nseconds: soon\n\n")
    with pytest.raises(MeasureError):
        records.load("gap_tt", tmp_path)
    with pytest.raises(MeasureError):
        records.load("absent", tmp_path)


def test_extracted_macro_is_required(tmp_path):
    run = records.Run(tmp_path, [], "abc", "")
    with pytest.raises(MeasureError):
        records.check_extracted(run, "bbm")
    (tmp_path / "spec" / "bbm" / "tt").mkdir(parents=True)
    deck = tmp_path / "spec" / "bbm" / "tt" / "cells.spice"
    write(deck, "* The cells of bench bbm\n* velsel_array, extracted by Magic\n.subckt velsel_array a\n* velsel\n")
    with pytest.raises(MeasureError):
        records.check_extracted(run, "bbm")
    write(deck, "* The cells of bench bbm\n* velsel, extracted by Magic\n.subckt velsel a\n")
    records.check_extracted(run, "bbm")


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
    with pytest.raises(MeasureError):
        plot_curves.worst_channel({})


def test_ron_sweep_with_a_missing_channel_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_curves.ron_curves(write(tmp_path / "ron.dat", ron_sweep([10] * 8, skip=5)))


def test_garbled_ron_sweep_fails(tmp_path):
    text = ron_sweep([10] * 8).replace("e+00", "e+0x", 1)
    with pytest.raises(MeasureError):
        plot_curves.ron_curves(write(tmp_path / "ron.dat", text))
    with pytest.raises(MeasureError):
        plot_curves.ron_curves(tmp_path / "absent.dat")


def test_disagreeing_figure_fails():
    plot_curves.agree("ron_max", 21.1126, 21.113, 1e-3)
    with pytest.raises(MeasureError):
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
    with pytest.raises(MeasureError):
        plot_curves.rising_step(write(tmp_path / "settle.dat", settle_record(10e-9, 5e-9, vdd12=0.1)))
    with pytest.raises(MeasureError):
        plot_curves.rising_step(write(tmp_path / "settle.dat", "0 0.2 1.2 1.2 0\n1e-9 oops 1.2 1.2 0\n"))


# Whole records from runs made earlier

def fake_run(folder, command, bench, where, values):
    """A run folder as simulate leaves it, with the extracted macro in every deck."""
    (folder / "spec").mkdir(parents=True)
    write(folder / "sim.out", f"commit 0123456789ab: signoff sim signoff/velsel.toml {command}\n")
    write(folder / "spec" / "values.csv", HEADER + "".join(f"{row},{place},{value},x,layout\n" for row, place, value in values))
    for name in where:
        (folder / "spec" / bench / name).mkdir(parents=True)
        write(folder / "spec" / bench / name / "cells.spice", "* The cells of bench x\n* velsel, extracted by Magic\n")


def test_gap_record_from_runs(tmp_path, monkeypatch):
    for corner, offset in [("ss_hot", 2.0), ("ff_hot", 0.0)]:
        temps = gap_temperature.TEMPERATURES
        fake_run(tmp_path / f"gap_{corner}", f"bbm --corner {corner}", "bbm", [f"{corner}_temp_{temp}" for temp in temps],
                 [("bbm_gap", f"{corner} temp={temp:.1f}", 40 + offset - temp / 100) for temp in temps])
    monkeypatch.setattr(sys, "argv", ["gap_temperature.py", "--out", str(tmp_path), "--record", str(tmp_path / "gap.rst"),
                                      "--plot", str(tmp_path / "gap.png"), "--reuse"])
    assert gap_temperature.main() == 0
    text = (tmp_path / "gap.rst").read_text()
    print(text.splitlines()[0])
    assert text.startswith(".. Made by ``python3 tools/gap_temperature.py --out ") and "commit 0123456789ab;" in text
    assert "The smallest gap is 38.750 ns, for the fast process at 125 C, which meets the limit." in text
    assert (tmp_path / "gap.png").stat().st_size > 1000


def test_curves_record_from_runs(tmp_path, monkeypatch):
    names = list(records.corners())
    sweep = ron_sweep([10, 11, 12, 13, 14, 15, 16, 17])
    fake_run(tmp_path / "ron_corners", "ron --corner " + ",".join(names), "ron", names,
             [(row, name, value) for name in names for row, value in [("ron_max", 17.0), ("ron_flat", 0.0)]])
    for name in names:
        write(tmp_path / "ron_corners" / "spec" / "ron" / name / "ron.dat", sweep)
    step = plot_curves.rising_step(write(tmp_path / "settle.dat", settle_record(10e-9, 5e-9)))
    fake_run(tmp_path / "settle_tt", "settle --corner tt", "settle", ["tt"], [("settle", "tt", step["worst"] * 1e9)])
    write(tmp_path / "settle_tt" / "spec" / "settle" / "tt" / "settle.dat", settle_record(10e-9, 5e-9))
    monkeypatch.setattr(sys, "argv", ["plot_curves.py", "--out", str(tmp_path), "--record", str(tmp_path / "curves.rst"),
                                      "--ron-plot", str(tmp_path / "ron.png"), "--settle-plot", str(tmp_path / "settle.png"),
                                      "--reuse"])
    assert plot_curves.main() == 0
    text = (tmp_path / "curves.rst").read_text()
    print(f"settle {step['worst'] * 1e9:.3f} ns")
    assert text.count("     - in7") == len(names) and f"settles in {step['worst'] * 1e9:.3f} ns" in text

    # A printed figure that disagrees with the sweep fails
    write(tmp_path / "ron_corners" / "spec" / "values.csv", HEADER + "".join(
        f"ron_max,{name},{17.0 + (name == 'ff_hot')},x,layout\nron_flat,{name},0,x,layout\n" for name in names))
    with pytest.raises(MeasureError):
        plot_curves.main()


# Well hold record

def test_hold_record_known_answer(tmp_path):
    for corner, celsius in [("ss_hot", 125), ("ff_hot", 125)]:
        (tmp_path / corner).mkdir()
        rows = [{"hold_ns": 1000, "level_v": 0.2, "well_v": 0.278, "transistor_coulomb": -199.6e-15,
                 "model_coulomb": -197.9e-15}]
        write(tmp_path / corner / "opening.json", json.dumps({"corner": corner, "celsius": celsius,
                                                              "array": "extracted layout", "rows": rows}))
    hold_record.main([str(tmp_path), "--record", str(tmp_path / "hold.rst"), "--command", "make hold-record"])
    text = (tmp_path / "hold.rst").read_text()
    assert text.startswith(".. Made by ``make hold-record`` at commit ")
    assert text.count("     - -199.6") == 2 and "channel 5 of the extracted layout array" in text


def test_garbled_hold_record_fails(tmp_path):
    (tmp_path / "ss_hot").mkdir()
    for text in ["{", '{"corner": "ss_hot", "celsius": 125, "array": "x", "rows": [{"hold_ns": 1000}]}']:
        write(tmp_path / "ss_hot" / "opening.json", text)
        with pytest.raises(MeasureError):
            hold_record.main([str(tmp_path), "--record", str(tmp_path / "hold.rst")])
    with pytest.raises(MeasureError):
        hold_record.main([str(tmp_path / "absent"), "--record", str(tmp_path / "hold.rst")])
