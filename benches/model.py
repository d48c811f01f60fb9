#!/usr/bin/env python3
"""Velsel model against the transistors"""

import argparse
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

import bbm
import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import velsel_model as model  # noqa: E402

PROBE = 0.01
RON_SWEEP = (0.1, 3.2, 0.01)
FIT_CELSIUS = (-40, 27, 125)
CAP_LEVELS = np.round(np.arange(0.0, 3.2001, 0.1), 3)
SELECTED = 5
AGGRESSOR = 4
STEP_NS = 200
EDGE_NS = 20
OPEN_NS = 5


# Ron sweeps of the leaf switch

def blocks_deck(vdd):
    start, stop, step = RON_SWEEP
    sweep = f"dc vcm {start} {stop} {step}"
    lines = ["xtg a y gn gp vdd33 0 velsel_tg",
             f"vdd33 vdd33 0 {vdd}",
             f"vgn gn 0 {vdd}", "vgp gp 0 0",
             "vcm cm 0 1.65", f"va a cm {PROBE / 2}", f"vy y cm {-PROBE / 2}",
             ".control", "set wr_singlescale",
             sweep, "wrdata ron_both.dat i(va)",
             f"alter vgp dc = {vdd}"]
    for index, degrees in enumerate(FIT_CELSIUS):
        lines += [f"option temp = {degrees}", sweep, f"wrdata ron_nmos_{index}.dat i(va)"]
    lines += ["alter vgp dc = 0", "alter vgn dc = 0"]
    for index, degrees in enumerate(FIT_CELSIUS):
        lines += [f"option temp = {degrees}", sweep, f"wrdata ron_pmos_{index}.dat i(va)"]
    lines += [".endc"]
    return "\n".join(lines)


def device_rows(folder, kind):
    voltage, celsius, conductance = [], [], []
    for index, degrees in enumerate(FIT_CELSIUS):
        axis, current = model.read_sweep(folder / f"ron_{kind}_{index}.dat", f"ron_{kind}_{index}.dat")
        voltage.append(axis)
        celsius.append(np.full(len(axis), float(degrees)))
        conductance.append(-current / PROBE)
    return np.concatenate(voltage), np.concatenate(celsius), np.concatenate(conductance)


# Capacitances and opening charge of the extracted array

def opening(vdd):
    return f"pwl(0 {vdd} {OPEN_NS}n {vdd} {OPEN_NS + 1}n 0)"


def array_lines(vdd, on=None, opens=None):
    """The extracted array with channel on held closed, or channel opens closed until OPEN_NS."""
    lines = ["xarr " + " ".join(f"e{k}" for k in range(8)) + " " + " ".join(f"in{k}" for k in range(8))
             + " out vdd33 0 velsel_array", f"vdd33 vdd33 0 {vdd}"]
    for k in range(8):
        if k == opens:
            lines.append(f"ve{k} e{k} 0 dc 0 {opening(vdd)}")
        else:
            lines.append(f"ve{k} e{k} 0 {vdd if k == on else 0}")
    return lines


def capacitance_deck(vdd):
    omega = "(2 * pi * 1e6)"
    lines = array_lines(vdd, opens=SELECTED)
    lines += [f"vi{k} in{k} 0 1.65 ac 0" for k in range(8)] + ["vo out 0 1.65 ac 1"]
    lines += [".control", "set wr_singlescale",
              "ac lin 1 1meg 1meg",
              f"let bus = -imag(i(vo)) / {omega}",
              f"let coupling = imag(i(vi{AGGRESSOR})) / {omega}",
              "wrdata cap_bus.dat bus coupling",
              "alter vo acmag = 0", f"alter vi{AGGRESSOR} acmag = 1",
              "ac lin 1 1meg 1meg",
              f"let input = -imag(i(vi{AGGRESSOR})) / {omega}",
              "wrdata cap_input.dat input",
              "tran 20p 30n 0 50p", "wrdata charge.dat i(vo)",
              f"alter vi{AGGRESSOR} acmag = 0",
              f"alter ve{SELECTED} dc = {vdd}",
              f"alter vi{SELECTED} acmag = 1", "alter vo acmag = 1",
              "set appendwrite"]
    for level in CAP_LEVELS:
        lines += [f"alter vi{SELECTED} dc = {level}", f"alter vo dc = {level}",
                  "ac lin 1 1meg 1meg",
                  f"let node = -imag(i(vi{SELECTED}) + i(vo)) / {omega}",
                  "wrdata cap_on.dat node"]
    lines += [".endc"]
    return "\n".join(lines)


def read_capacitances(folder):
    bus = measure.read_columns(folder / "cap_bus.dat", 3)
    single = measure.read_columns(folder / "cap_input.dat", 2)
    on = measure.read_columns(folder / "cap_on.dat", 2)
    if len(bus) != 1 or len(single) != 1:
        raise measure.MeasureError("the capacitance records must hold one row each")
    if len(on) != len(CAP_LEVELS):
        raise measure.MeasureError(f"cap_on.dat holds {len(on)} rows, {len(CAP_LEVELS)} expected")
    return float(bus[0, 1]), float(bus[0, 2]), float(single[0, 1]), on[:, 1]


def injected_charge(folder):
    """Charge pushed into the held bus while the switch opens, less the steady current."""
    data = measure.read_columns(folder / "charge.dat", 2)
    time, current = data[:, 0], data[:, 1]
    before = time < OPEN_NS * 1e-9
    if before.sum() < 2:
        raise measure.MeasureError("charge.dat: no samples before the switch opens")
    steady = float(np.mean(current[before]))
    return float(np.trapezoid(current - steady, time))


# Transistor figures beside the model's, on the extracted array

def signal_deck(vdd):
    lines = array_lines(vdd, on=SELECTED)
    for k in range(8):
        lines.append(f"rs{k} src{k} in{k} 1k")
        if k == SELECTED:
            low, high = f"{EDGE_NS}n", f"{EDGE_NS + 0.1}n"
            back, down = f"{EDGE_NS + STEP_NS}n", f"{EDGE_NS + STEP_NS + 0.1}n"
            lines.append(f"vsrc{k} src{k} 0 dc 1.65 pwl(0 0.2 {low} 0.2 {high} 3.1 {back} 3.1 {down} 0.2)")
        else:
            lines.append(f"vsrc{k} src{k} 0 dc 1.65 ac {1 if k == AGGRESSOR else 0}")
    lines += ["rload out 0 10k", "cload out 0 5p",
              ".options reltol=1e-5",
              ".control", "set wr_singlescale",
              "ac lin 1 1meg 1meg",
              "let gain = db(v(out))",
              "wrdata xtalk.dat gain",
              f"tran 0.1n {EDGE_NS + 2 * STEP_NS}n 0 0.5n",
              "wrdata settle.dat v(out)", ".endc"]
    return "\n".join(lines)


def opening_deck(vdd):
    lines = array_lines(vdd, opens=SELECTED)
    lines += [f"rs{k} src{k} in{k} 1k" for k in range(8)]
    lines += [f"vsrc{k} src{k} 0 1.65" for k in range(8)]

    # Leave out the 10 kOhm load, so the bus keeps the step that the opening leaves
    lines += ["cload out 0 5p",
              ".options reltol=1e-5",
              ".control", "set wr_singlescale",
              "tran 20p 30n 0 50p", "wrdata opening.dat v(out)", ".endc"]
    return "\n".join(lines)


def settle_after(time, out, edge, end, fraction=model.SETTLE_FRACTION):
    """Time from a source edge until out stays within fraction of the step of its value at end."""
    window = (time >= edge) & (time <= end)
    if window.sum() < 10:
        raise measure.MeasureError(f"no samples after the edge at {edge * 1e9:.1f} ns")
    before = float(np.interp(edge, time, out))
    final = float(out[window][-1])
    band = fraction * abs(final - before)
    outside = np.flatnonzero(window & (np.abs(out - final) > band))
    if outside.size == 0:
        raise measure.MeasureError(f"out never leaves the band after {edge * 1e9:.1f} ns")
    last = outside[-1]
    if time[last] > edge + 0.8 * (end - edge):
        raise measure.MeasureError(f"out has not settled by {end * 1e9:.1f} ns")

    # Interpolate the moment the error enters the band
    error = np.abs(out - final)
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def transistor_signals(folder):
    xtalk = measure.read_columns(folder / "xtalk.dat", 2)
    settle = measure.read_columns(folder / "settle.dat", 2)
    time, out = settle[:, 0], settle[:, 1]
    rise_edge = (EDGE_NS + 0.05) * 1e-9
    fall_edge = (EDGE_NS + STEP_NS + 0.05) * 1e-9
    rise = settle_after(time, out, rise_edge, fall_edge - 0.1e-9)
    fall = settle_after(time, out, fall_edge, time[-1])
    opening = measure.read_columns(folder / "opening.dat", 2)
    before = float(np.interp(OPEN_NS * 1e-9, opening[:, 0], opening[:, 1]))
    return float(xtalk[0, 1]), max(rise, fall), float(opening[-1, 1]) - before


# THD of the whole circuit

def thd_deck(reltol):
    return "\n".join([f".include {ROOT}/benches/thd_rig.spice",
                      "* Settle for 1 us, then record one whole period",
                      f".options reltol={reltol}",
                      ".tran 10n 51u 0 10n",
                      ".control", "set wr_singlescale", "run", "wrdata thd.dat v(out)", ".endc"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel model against the transistors")
    parser.add_argument("--thd-reltol", type=float, default=1e-5, help="reltol of the whole-circuit THD run")
    arguments = parser.parse_args(argv)
    settings = bbm.environment("SIGNOFF_TEMP", "SIGNOFF_CORNER")
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, celsius = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"])

    # Fit the switch from its leaf cell
    bbm.simulate(folder, "blocks", blocks_deck(vdd), settings, title="velsel model")
    ron_voltage, ron_ohm = model.ron_from_probe(folder / "ron_both.dat", PROBE)
    nmos = model.fit_device(1, *device_rows(folder, "nmos"))
    pmos = model.fit_device(-1, *device_rows(folder, "pmos"))

    # Take the capacitances and the charge from the extracted array
    bbm.simulate(folder, "capacitance", capacitance_deck(vdd), settings, title="velsel model")
    off_bus, coupling, single, on_node = read_capacitances(folder)
    charge = injected_charge(folder)

    parameters = model.Parameters(
        corner=settings["SIGNOFF_CORNER"], celsius=celsius,
        ron_voltage=ron_voltage.tolist(), ron_ohm=ron_ohm.tolist(),
        bus_voltage=CAP_LEVELS.tolist(), bus_farad=on_node.tolist(),
        nmos=asdict(nmos), pmos=asdict(pmos),
        off_bus_farad=off_bus, coupling_farad=coupling, input_farad=single,
        injected_coulomb=charge)
    parameters.save(folder / "model_parameters.json")
    print(f"bus {off_bus * 1e15:.1f} fF with every switch open, {on_node.min() * 1e15:.1f} to "
          f"{on_node.max() * 1e15:.1f} fF on channel {SELECTED}'s node", flush=True)
    print(f"off channel {AGGRESSOR}: {coupling * 1e15:.2f} fF to out, {single * 1e15:.1f} fF in all", flush=True)
    print(f"charge into the bus on opening: {charge * 1e15:.2f} fC", flush=True)

    # Measure the cheap transistor figures
    bbm.simulate(folder, "signal", signal_deck(vdd), settings, title="velsel model")
    bbm.simulate(folder, "opening", opening_deck(vdd), settings, title="velsel model")
    xtalk, settle, step = transistor_signals(folder)

    # Measure THD of the whole circuit
    bbm.simulate(folder, "thd", thd_deck(arguments.thd_reltol), settings, title="velsel model")
    record = measure.read_columns(folder / "thd.dat", 2)
    thd, amplitudes = measure.thd_dbc(record[:, 0], record[:, 1], model.SIGNAL_HZ, periods=1)

    found = dict(model.figures(parameters))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"thd_transistor_dbc = {thd:.4f}")
    print(f"hd2_transistor_dbc = {model.harmonic_dbc(amplitudes, 2):.4f}")
    print(f"hd3_transistor_dbc = {model.harmonic_dbc(amplitudes, 3):.4f}")
    print(f"thd_agree_db = {abs(found['thd_model_dbc'] - thd):.4f}")
    print(f"settle_transistor_ns = {settle * 1e9:.4f}")
    print(f"xtalk_transistor_db = {xtalk:.4f}")
    print(f"charge_transistor_mv = {step * 1e3:.4f}")
    print(f"charge_fc = {charge * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
