#!/usr/bin/env python3
"""Velsel model records"""

import argparse
import datetime
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import velsel_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402
from crossings import rst_table  # noqa: E402
from gap_temperature import SheetError, save_png, tree  # noqa: E402
from hold_record import read_record  # noqa: E402

AMPLITUDES = np.round(np.arange(0.1, 1.401, 0.1), 2)
FREQUENCIES = np.array([1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6])
RON_CELSIUS = (-40.0, 27.0, 85.0, 125.0)
RON_VOLTAGES = (0.2, 0.65, 1.5, 2.0, 2.65, 3.1)
FIGURE_SIZE = (5.0, 3.2)
PNG_LIMIT = 80_000


def save(figure, path):
    save_png(figure, path)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise MeasureError(f"{path} is {size} bytes, over {PNG_LIMIT}")


def checkout():
    """Short commit of the checkout, and how many paths were uncommitted."""
    head, changed = tree()
    return head[:12] + (f" with {len(changed)} uncommitted paths" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel model records")
    parser.add_argument("run", type=Path, help="the model bench's run folder, holding model_parameters.json")
    parser.add_argument("--sweep", type=Path, required=True,
                        help="the charge sweep's run folder, holding opening.json")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--command", help="the command to name on the record's first line (default: this one)")
    arguments = parser.parse_args(argv)

    # Name the checkout before this script writes its own files into it
    state = checkout()
    command = arguments.command or "python3 " + " ".join(shlex.quote(word) for word in sys.argv)

    source = arguments.run / "model_parameters.json"
    parameters = model.Parameters.load(source)
    divider = parameters.divider()
    corner = parameters.corner
    print(f"model parameters of {corner} from {source}", flush=True)

    # Sweep THD against amplitude at 20 kHz
    by_amplitude = []
    for amplitude in AMPLITUDES:
        thd, amplitudes = divider.distortion(amplitude=amplitude)
        by_amplitude.append((amplitude, thd, model.harmonic_dbc(amplitudes, 2), model.harmonic_dbc(amplitudes, 3)))
        print(f"amplitude {amplitude:.1f} V: THD {thd:.2f} dBc", flush=True)

    # Sweep THD against frequency at 2 Vpp
    by_frequency = []
    for frequency in FREQUENCIES:
        thd, amplitudes = divider.distortion(frequency=frequency)
        by_frequency.append((frequency, thd, model.harmonic_dbc(amplitudes, 2), model.harmonic_dbc(amplitudes, 3)))
        print(f"frequency {frequency / 1e3:g} kHz: THD {thd:.2f} dBc", flush=True)

    # Read the opening charge against input level
    sweep_source = arguments.sweep / "opening.json"
    sweep_corner, _, view, openings = read_record(sweep_source)
    if sweep_corner != corner:
        raise MeasureError(f"{sweep_source} is from {sweep_corner}, the model parameters from {corner}")
    openings = sorted(openings, key=lambda row: row[1])
    print(f"opening charge at {len(openings)} levels from {sweep_source}", flush=True)

    doc = arguments.doc
    doc.mkdir(parents=True, exist_ok=True)

    # Plot the four records
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    rows = np.array(by_amplitude)
    for column, label in ((1, "THD"), (2, "HD2"), (3, "HD3")):
        axes.plot(2 * rows[:, 0], rows[:, column], marker="o", markersize=3, label=label)
    axes.axhline(-60, color="grey", linestyle="--", linewidth=1)
    axes.set(xlabel="Source swing (Vpp, centred at 1.65 V)", ylabel="dBc", title=f"Model distortion at 20 kHz, {corner}")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, doc / "model_thd_amplitude.png")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    rows = np.array(by_frequency)
    for column, label in ((1, "THD"), (2, "HD2"), (3, "HD3")):
        axes.semilogx(rows[:, 0], rows[:, column], marker="o", markersize=3, label=label)
    axes.axhline(-60, color="grey", linestyle="--", linewidth=1)
    axes.set(xlabel="Frequency (Hz)", ylabel="dBc", title=f"Model distortion at 2 Vpp, {corner}")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    save(figure, doc / "model_thd_frequency.png")

    voltage = np.arange(0.2, 3.1001, 0.01)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(voltage, parameters.ron(voltage), label="leaf cell, simulated")
    axes.plot(voltage, parameters.ron_equation(voltage), linestyle="--", label="fitted equation")
    axes.set(xlabel="Switch voltage (V)", ylabel="Ron (Ohm)", title=f"Ron at {parameters.celsius:g} C, {corner}")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, doc / "model_ron_voltage.png")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for celsius in RON_CELSIUS:
        axes.plot(voltage, parameters.ron_equation(voltage, celsius), label=f"{celsius:g} C")
    axes.set(xlabel="Switch voltage (V)", ylabel="Ron (Ohm)", title=f"Ron from the fitted equation, {corner} process")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, doc / "model_ron_temperature.png")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    rows = np.array(openings)
    axes.plot(rows[:, 1], rows[:, 3] * 1e15, marker="o", markersize=4, linestyle="none", label=f"transistors ({view})")
    axes.plot(rows[:, 1], rows[:, 4] * 1e15, marker=".", label="model")
    axes.axhline(0, color="grey", linewidth=1)
    axes.set(xlabel="Input level (V)", ylabel="Charge into the bus (fC)", title=f"Opening charge, bus held, {corner}")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, doc / "model_charge_level.png")

    # Write the record
    found = dict(model.figures(parameters))
    lines = [f".. Generated by {command} from {source} at commit {state}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; "
             "rerun it rather than editing this file.",
             "",
             "Model records",
             "=============",
             "",
             f"These records come from the Python model of the switch (model/velsel_model.py), fitted at {corner} "
             f"({parameters.celsius:g} C) by one run of the model bench, whose array runs used the array's {view}. "
             "You can rewrite them with "
             f"``make model-records CORNER={corner}``, which runs the bench and then this page's script.",
             "The divider is the THD bench's own: a 1 kOhm source, the switch, and 10 kOhm with 5 pF on the bus.",
             f"At 2 Vpp and 20 kHz the model gives {found['thd_model_dbc']:.2f} dBc, with the switch sitting at "
             f"{found['switch_dc_v']:.3f} V.",
             "",
             "Distortion against amplitude",
             "----------------------------",
             "",
             *rst_table(["Swing (Vpp)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                        [[f"{2 * a:.1f}", f"{t:.2f}", f"{h2:.2f}", f"{h3:.2f}"] for a, t, h2, h3 in by_amplitude]),
             "",
             ".. image:: model_thd_amplitude.png",
             "",
             "Distortion against frequency",
             "----------------------------",
             "",
             "Above a few hundred kHz the bus capacitance, which changes with voltage as the pMOS switch turns on, "
             "adds its own distortion. Note that the model is compared with the transistors at 20 kHz and 2 Vpp "
             "only (row model_agree), so the other points of both sweeps are the model's alone.",
             "",
             *rst_table(["Frequency (kHz)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                        [[f"{f / 1e3:g}", f"{t:.2f}", f"{h2:.2f}", f"{h3:.2f}"] for f, t, h2, h3 in by_frequency]),
             "",
             ".. image:: model_thd_frequency.png",
             "",
             "Ron against voltage and temperature",
             "-----------------------------------",
             "",
             "The model's THD uses the leaf cell's simulated Ron. The curves against temperature come from the "
             "fitted equation (parallel nMOS and pMOS triode conductances with their temperature terms), whose "
             f"largest error against the simulated Ron at {parameters.celsius:g} C is "
             f"{found['ron_fit_error_ohm']:.2f} Ohm.",
             "",
             *rst_table(["Voltage (V)", *[f"{c:g} C (Ohm)" for c in RON_CELSIUS]],
                        [[f"{v:g}", *[f"{float(parameters.ron_equation(v, c)):.2f}" for c in RON_CELSIUS]]
                         for v in RON_VOLTAGES]),
             "",
             ".. image:: model_ron_voltage.png",
             "",
             ".. image:: model_ron_temperature.png",
             "",
             "Opening charge against input level",
             "----------------------------------",
             "",
             "The model's opening charge is the sum of four terms: each device's channel charge, W L Cox times its "
             "overdrive from the cutoff of its Ron fit, half of which leaves through the bus; the gate swings "
             "through the bus-side overlaps; and the well's rise to vdd33 through the pMOS's bus-side drain "
             "junction. The transistor figures come from channel 5 of the "
             f"{view} array, opened after a {openings[0][0] / 1e3:g} us hold with every input and the bus held at the "
             "input level, by the "
             "charge_sweep bench of the same run. The model takes the well's held level from that run, which "
             "matters below about 1 V only.",
             "",
             *rst_table(["Input (V)", "Well held at (V)", "Transistors (fC)", "Model (fC)", "Difference (fC)"],
                        [[f"{level:g}", f"{well:.3f}", f"{measured * 1e15:.1f}", f"{found * 1e15:.1f}",
                          f"{(found - measured) * 1e15:.1f}"] for _, level, well, measured, found in openings]),
             "",
             ".. image:: model_charge_level.png",
             ""]
    record = doc / "model-records.rst"
    record.write_text("\n".join(lines))
    print(f"wrote {record}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SheetError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
