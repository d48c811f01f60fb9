#!/usr/bin/env python3
"""Velsel model records"""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

from hold_record import read_record
from records import ROOT, MeasureError, commit, header, plt, rst_table, save_png, section

sys.path.insert(0, str(ROOT / "model"))
import velsel_model as model  # noqa: E402

AMPLITUDES = np.round(np.arange(0.1, 1.401, 0.1), 2)
FREQUENCIES = np.array([1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6])
RON_CELSIUS = (-40.0, 27.0, 85.0, 125.0)
RON_VOLTAGES = (0.2, 0.65, 1.5, 2.0, 2.65, 3.1)
PNG_LIMIT = 80_000


def save(figure, axes, path, **labels):
    """Label, keep under PNG_LIMIT bytes, and write one record plot."""
    axes.set(**labels)
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    save_png(figure, path)
    if path.stat().st_size > PNG_LIMIT:
        raise MeasureError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel model records")
    parser.add_argument("run", type=Path, help="the model bench's run folder, holding model_parameters.json")
    parser.add_argument("--sweep", type=Path, required=True,
                        help="the charge sweep's run folder, holding opening.json")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--command", help="the command to name on the record's first line (default: this one)")
    arguments = parser.parse_args(argv)

    made = commit()
    command = arguments.command or shlex.join(["python3", "tools/model_records.py", *sys.argv[1:]])

    source = arguments.run / "model_parameters.json"
    parameters = model.Parameters.load(source)
    divider = parameters.divider()
    corner = parameters.corner
    print(f"model parameters of {corner} from {source}", flush=True)

    # Sweep THD against amplitude at 20 kHz and against frequency at 2 Vpp
    def harmonics(point, **condition):
        thd, amplitudes = divider.distortion(**condition)
        print(", ".join(f"{key} {value:g}" for key, value in condition.items()) + f": THD {thd:.2f} dBc", flush=True)
        return point, thd, model.harmonic_dbc(amplitudes, 2), model.harmonic_dbc(amplitudes, 3)

    by_amplitude = [harmonics(amplitude, amplitude=amplitude) for amplitude in AMPLITUDES]
    by_frequency = [harmonics(frequency, frequency=frequency) for frequency in FREQUENCIES]

    # Read the opening charge against input level
    sweep_source = arguments.sweep / "opening.json"
    sweep_corner, _, view, openings = read_record(sweep_source)
    if sweep_corner != corner:
        raise MeasureError(f"{sweep_source} is from {sweep_corner}, the model parameters from {corner}")
    openings = sorted(openings, key=lambda row: row[1])
    print(f"opening charge at {len(openings)} levels from {sweep_source}", flush=True)

    doc = arguments.doc
    size = (5.0, 3.2)

    # Plot THD against amplitude and frequency
    for rows, x, name, labels in [
            (np.array(by_amplitude), 2, "model_thd_amplitude.png",
             {"xlabel": "Source swing (Vpp, centred at 1.65 V)", "title": f"Model distortion at 20 kHz, {corner}"}),
            (np.array(by_frequency), 1, "model_thd_frequency.png",
             {"xlabel": "Frequency (Hz)", "xscale": "log", "title": f"Model distortion at 2 Vpp, {corner}"})]:
        figure, axes = plt.subplots(figsize=size)
        for column, label in ((1, "THD"), (2, "HD2"), (3, "HD3")):
            axes.plot(x * rows[:, 0], rows[:, column], marker="o", markersize=3, label=label)
        axes.axhline(-60, color="grey", linestyle="--", linewidth=1)
        save(figure, axes, doc / name, ylabel="dBc", **labels)

    # Plot Ron against voltage and temperature
    voltage = np.arange(0.2, 3.1001, 0.01)
    figure, axes = plt.subplots(figsize=size)
    axes.plot(voltage, parameters.ron(voltage), label="leaf cell, simulated")
    axes.plot(voltage, parameters.ron_equation(voltage), linestyle="--", label="fitted equation")
    save(figure, axes, doc / "model_ron_voltage.png", xlabel="Switch voltage (V)", ylabel="Ron (Ohm)",
         title=f"Ron at {parameters.celsius:g} C, {corner}")

    figure, axes = plt.subplots(figsize=size)
    for celsius in RON_CELSIUS:
        axes.plot(voltage, parameters.ron_equation(voltage, celsius), label=f"{celsius:g} C")
    save(figure, axes, doc / "model_ron_temperature.png", xlabel="Switch voltage (V)", ylabel="Ron (Ohm)",
         title=f"Ron from the fitted equation, {corner} process")

    # Plot the opening charge
    figure, axes = plt.subplots(figsize=size)
    rows = np.array(openings)
    axes.plot(rows[:, 1], rows[:, 3] * 1e15, marker="o", markersize=4, linestyle="none", label=f"transistors ({view})")
    axes.plot(rows[:, 1], rows[:, 4] * 1e15, marker=".", label="model")
    axes.axhline(0, color="grey", linewidth=1)
    save(figure, axes, doc / "model_charge_level.png", xlabel="Input level (V)", ylabel="Charge into the bus (fC)",
         title=f"Opening charge, bus held, {corner}")

    # Write the record
    found = dict(model.figures(parameters))
    lines = [header(command, made), "",
             *section("Model records", "="),
             f"These records come from the Python model of the switch (model/velsel_model.py), fitted at {corner} "
             f"({parameters.celsius:g} C) by one run of the model bench, whose array runs used the array's {view}. You "
             f"can rewrite them with ``make model-records CORNER={corner}``, which runs the bench and then this page's "
             "script.",
             "The divider is the THD bench's own: a 1 kOhm source, the switch, and 10 kOhm with 5 pF on the bus.",
             f"At 2 Vpp and 20 kHz the model gives {found['thd_model_dbc']:.2f} dBc, with the switch sitting at "
             f"{found['switch_dc_v']:.3f} V.",
             "",
             *section("Distortion against amplitude"),
             *rst_table(["Swing (Vpp)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                        [[f"{2 * a:.1f}", f"{t:.2f}", f"{h2:.2f}", f"{h3:.2f}"] for a, t, h2, h3 in by_amplitude]),
             "", ".. image:: model_thd_amplitude.png", "",
             *section("Distortion against frequency"),
             "Above a few hundred kHz the bus capacitance, which changes with voltage as the pMOS switch turns on, "
             "adds its own distortion. Note that the model is compared with the transistors at 20 kHz and 2 Vpp "
             "only (row model_agree), so the other points of both sweeps are the model's alone.",
             "",
             *rst_table(["Frequency (kHz)", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"],
                        [[f"{f / 1e3:g}", f"{t:.2f}", f"{h2:.2f}", f"{h3:.2f}"] for f, t, h2, h3 in by_frequency]),
             "", ".. image:: model_thd_frequency.png", "",
             *section("Ron against voltage and temperature"),
             "The model's THD uses the leaf cell's simulated Ron. The curves against temperature come from the "
             "fitted equation (parallel nMOS and pMOS triode conductances with their temperature terms), whose "
             f"largest error against the simulated Ron at {parameters.celsius:g} C is "
             f"{found['ron_fit_error_ohm']:.2f} Ohm.",
             "",
             *rst_table(["Voltage (V)", *[f"{c:g} C (Ohm)" for c in RON_CELSIUS]],
                        [[f"{v:g}", *[f"{float(parameters.ron_equation(v, c)):.2f}" for c in RON_CELSIUS]]
                         for v in RON_VOLTAGES]),
             "", ".. image:: model_ron_voltage.png", "", ".. image:: model_ron_temperature.png", "",
             *section("Opening charge against input level"),
             "The model's opening charge is the sum of four terms: each device's channel charge, W L Cox times its "
             "overdrive from the cutoff of its Ron fit, half of which leaves through the bus; the gate swings "
             "through the bus-side overlaps; and the well's rise to vdd33 through the pMOS's bus-side drain "
             f"junction. The transistor figures come from channel 5 of the {view} array, opened after a "
             f"{openings[0][0] / 1e3:g} us hold with every input and the bus held at the input level, by the "
             "charge_sweep bench of the same run. The model takes the well's held level from that run, which "
             "matters below about 1 V only.",
             "",
             *rst_table(["Input (V)", "Well held at (V)", "Transistors (fC)", "Model (fC)", "Difference (fC)"],
                        [[f"{level:g}", f"{well:.3f}", f"{measured * 1e15:.1f}", f"{found * 1e15:.1f}",
                          f"{(found - measured) * 1e15:.1f}"] for _, level, well, measured, found in openings]),
             "", ".. image:: model_charge_level.png", ""]
    record = doc / "model-records.rst"
    record.write_text("\n".join(lines))
    print(f"wrote {record}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
