#!/usr/bin/env python3
"""Velsel model against the transistors"""

import argparse
import json
import sys
import time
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
CHARGE_LEVELS = tuple(model.CHARGE_LEVELS.values())
SELECTED = 5
AGGRESSOR = 4
STEP_NS = 200
EDGE_NS = 20
OPEN_NS = 5
CLOSE_NS = 2
HOLD_NS = 1000
AFTER_NS = 40
OMEGA = "(2 * pi * 1e6)"
IDLE_FARAD = 1e-24


# Ron sweeps of the leaf switch

def blocks_deck(vdd):
    start, stop, step = RON_SWEEP
    sweep = f"dc vcm {start} {stop} {step}"
    lines = ["xtg a y gn gp vdd33 0 velsel_tg",
             f"vdd33 vdd33 0 {vdd}",
             f"vgn gn 0 {vdd}", "vgp gp 0 0",
             "vcm cm 0 1.65", f"va a cm {PROBE / 2}", f"vy y cm {-PROBE / 2}",
             ".control", "set wr_singlescale",
             sweep, "wrdata ron_both.dat i(va)"]

    # Keep gn at vdd33 throughout: with gn and gp both low, the well tie and the follower join vdd33 to a
    for index, degrees in enumerate(FIT_CELSIUS):
        lines += [f"option temp = {degrees}",
                  "alter vgp dc = 0", sweep, f"wrdata ron_both_{index}.dat i(va)",
                  f"alter vgp dc = {vdd}", sweep, f"wrdata ron_nmos_{index}.dat i(va)"]
    lines += [".endc"]
    return "\n".join(lines)


def device_rows(folder, kind):
    """Conductance rows of one device at each fit temperature; the pMOS's is the pair's less the nMOS's."""
    voltage, celsius, conductance = [], [], []
    for index, degrees in enumerate(FIT_CELSIUS):
        axis, current = model.read_sweep(folder / f"ron_nmos_{index}.dat", f"ron_nmos_{index}.dat")
        if kind == "pmos":
            both_axis, both_current = model.read_sweep(folder / f"ron_both_{index}.dat", f"ron_both_{index}.dat")
            if both_axis.shape != axis.shape or np.any(np.abs(both_axis - axis) > 1e-9):
                raise measure.MeasureError(f"ron_both_{index}.dat and ron_nmos_{index}.dat sweep different voltages")
            current = both_current - current
        voltage.append(axis)
        celsius.append(np.full(len(axis), float(degrees)))
        conductance.append(-current / PROBE)
    return np.concatenate(voltage), np.concatenate(celsius), np.concatenate(conductance)


# Capacitances and opening charge of the extracted array

def opening(vdd):
    return f"pwl(0 {vdd} {OPEN_NS}n {vdd} {OPEN_NS + 1}n 0)"


def hold_then_opening(vdd, hold_ns):
    opens = CLOSE_NS + hold_ns
    return f"pwl(0 0 {CLOSE_NS}n 0 {CLOSE_NS + 1}n {vdd} {opens}n {vdd} {opens + 1}n 0)"


def array_lines(vdd, on=None, opens=None, wave=None):
    """The extracted array with channel on held closed, or channel opens driven by wave (closed until OPEN_NS).

    vss is reached through vsub, so that a run can read the array's capacitance to the substrate."""
    lines = ["xarr " + " ".join(f"e{k}" for k in range(8)) + " " + " ".join(f"in{k}" for k in range(8))
             + " out vdd33 sub velsel_array", f"vdd33 vdd33 0 {vdd}", "vsub sub 0 0"]
    for k in range(8):
        if k == opens:
            lines.append(f"ve{k} e{k} 0 dc 0 {wave or opening(vdd)}")
        else:
            lines.append(f"ve{k} e{k} 0 {vdd if k == on else 0}")
    return lines


def open_levels(vdd):
    """Input levels of the opening terms, from 0 V up to the supply, where the well's junction has no bias."""
    return np.round(np.append(np.arange(0.0, vdd - 0.05, 0.2), vdd), 4)


def inner_nets(netlist):
    well = bbm.inner(netlist, f"xtg{SELECTED}.nw", "xarr", "velsel_array")
    return {"ngate": f"xarr.gn{SELECTED}", "pgate": f"xarr.gp{SELECTED}", "well": well}


def injection(name, state):
    """One AC run with 1 V on one inner net, writing its capacitance to out and to the selected input."""
    return [f"alter v{name} acmag = 1", "ac lin 1 1meg 1meg",
            f"let bus = imag(i(vo)) / {OMEGA}", f"let source = imag(i(vi{SELECTED})) / {OMEGA}",
            f"wrdata {name}_{state}.dat bus source", f"alter v{name} acmag = 0"]


def bulk_run(state):
    """One AC run with 1 V on the selected input and the bus together, writing the capacitance to vss."""
    return [f"alter vi{SELECTED} acmag = 1", "alter vo acmag = 1", "ac lin 1 1meg 1meg",
            f"let bulk = imag(i(vsub)) / {OMEGA}", f"wrdata bulk_{state}.dat bulk",
            f"alter vi{SELECTED} acmag = 0", "alter vo acmag = 0"]


def capacitance_deck(vdd, netlist):
    lines = array_lines(vdd)
    lines += [f"vi{k} in{k} 0 1.65 ac 0" for k in range(8)] + ["vo out 0 1.65 ac 1"]

    # Reach the selected switch's gates and well through capacitors, which leave every DC level alone.
    # Each is 1 F while its net is held or driven and IDLE_FARAD while the net must float.
    for name, net in inner_nets(netlist).items():
        lines += [f"v{name} {name}_ac 0 0 ac 0", f"c{name} {name}_ac {net} {IDLE_FARAD}"]
    lines += [".control", "set wr_singlescale",
              "ac lin 1 1meg 1meg",
              f"let bus = -imag(i(vo)) / {OMEGA}",
              f"let coupling = imag(i(vi{AGGRESSOR})) / {OMEGA}",
              "wrdata cap_bus.dat bus coupling",
              "alter vo acmag = 0", f"alter vi{AGGRESSOR} acmag = 1",
              "ac lin 1 1meg 1meg",
              f"let input = -imag(i(vi{AGGRESSOR})) / {OMEGA}",
              "wrdata cap_input.dat input",
              f"alter vi{AGGRESSOR} acmag = 0",
              "set appendwrite"]

    # Hold the inner nets at AC ground, so that each run sees one of them move
    lines += [f"alter c{name} = 1" for name in inner_nets(netlist)]

    # Overlaps and well junction of the open switch, the input and the bus held together
    for level in open_levels(vdd):
        lines += [f"alter vi{SELECTED} dc = {level}", f"alter vo dc = {level}"]
        for name in ("well", "ngate", "pgate"):
            lines += injection(name, "open")
    low, high = CHARGE_LEVELS[0], CHARGE_LEVELS[-1]
    lines += [f"alter vi{SELECTED} dc = {low}", f"alter vo dc = {low}", *bulk_run("open")]

    # Channels of the closed switch at the ends of the range
    lines += [f"alter ve{SELECTED} dc = {vdd}", *injection("ngate", "closed"), *bulk_run("closed"),
              f"alter vi{SELECTED} dc = {high}", f"alter vo dc = {high}", *injection("pgate", "closed")]

    # Closed node against level, with the inner nets free again
    lines += [f"alter c{name} = {IDLE_FARAD}" for name in inner_nets(netlist)]
    lines += [f"alter vi{SELECTED} acmag = 1", "alter vo acmag = 1"]
    for level in CAP_LEVELS:
        lines += [f"alter vi{SELECTED} dc = {level}", f"alter vo dc = {level}",
                  "ac lin 1 1meg 1meg",
                  f"let node = -imag(i(vi{SELECTED}) + i(vo)) / {OMEGA}",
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


def read_single(path, columns):
    rows = measure.read_columns(path, columns)
    if len(rows) != 1:
        raise measure.MeasureError(f"{path} must hold one row")
    return rows[0]


def opening_terms(folder, vdd):
    """The model's opening terms from the small-signal runs."""
    levels = open_levels(vdd)
    found = {}
    for name in ("well", "ngate", "pgate"):
        rows = measure.read_columns(folder / f"{name}_open.dat", 3)
        if len(rows) != len(levels):
            raise measure.MeasureError(f"{name}_open.dat holds {len(rows)} rows, {len(levels)} expected")
        found[name] = rows[:, 1:]

    # W L Cox of each device, where it is most strongly on
    channel = {}
    for name, level in (("ngate", CHARGE_LEVELS[0]), ("pgate", CHARGE_LEVELS[-1])):
        closed = read_single(folder / f"{name}_closed.dat", 3)
        channel[name] = float(closed[1] + closed[2]) - float(np.interp(level, levels, found[name].sum(axis=1)))
        if channel[name] <= 0:
            raise measure.MeasureError(f"{name}: the closed switch shows no channel capacitance")

    # Body effect of the nMOS from its channel's capacitance to vss; the pMOS's well follows its input
    bulk = float(read_single(folder / "bulk_closed.dat", 2)[1] - read_single(folder / "bulk_open.dat", 2)[1])
    return model.Opening(supply_v=vdd, level_v=levels.tolist(),
                         nmos_overlap_farad=found["ngate"][:, 0].tolist(),
                         pmos_overlap_farad=found["pgate"][:, 0].tolist(),
                         junction_farad=found["well"][:, 0].tolist(),
                         nmos_channel_farad=channel["ngate"], pmos_channel_farad=channel["pgate"],
                         nmos_slope=1 + bulk / channel["ngate"], pmos_slope=1.0)


# Opening edge after a hold, with the bus held

def edge_deck(vdd, netlist, levels, hold_ns=HOLD_NS, name="edge"):
    """The selected switch closes, holds, and opens, with every input and the bus held at each level in turn."""
    step_ns = max(5, hold_ns / 200)
    lines = array_lines(vdd, opens=SELECTED, wave=hold_then_opening(vdd, hold_ns))
    stop = CLOSE_NS + hold_ns + AFTER_NS
    lines += [f"vi{k} in{k} 0 1.65" for k in range(8)] + ["vo out 0 1.65"]
    well = bbm.inner(netlist, f"xtg{SELECTED}.nw", "xarr", "velsel_array")
    lines += [".control", "set wr_singlescale"]
    for index, level in enumerate(levels):
        lines += [f"alter vi{k} dc = {level}" for k in range(8)]
        lines += [f"alter vo dc = {level}", f"tran {step_ns}n {stop}n",
                  f"wrdata {name}_{index}.dat i(vo) v({well})"]
    lines += [".endc"]
    return "\n".join(lines)


def edge_charge(path, hold_ns=HOLD_NS):
    """(charge into the bus from the opening edge on, the well's level as the edge starts) of one run."""
    data = measure.read_columns(path, 3)
    time, current, well = data[:, 0], data[:, 1], data[:, 2]
    opens = (CLOSE_NS + hold_ns) * 1e-9
    before = (time >= opens - max(50, hold_ns / 50) * 1e-9) & (time <= opens)
    after = time >= opens - 0.5e-9
    if before.sum() < 2 or after.sum() < 10 or time[-1] < opens + 0.8 * AFTER_NS * 1e-9:
        raise measure.MeasureError(f"{path}: too few samples around the opening edge")

    # Take out the steady leakage of the hold, so that it does not count as charge
    steady = float(np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0]))
    charge = float(np.trapezoid(current[after] - steady, time[after]))
    return charge, float(np.interp(opens, time, well))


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


def fit_switch(folder, settings):
    """Ron fit of each device from the leaf, and the opening terms of the array."""
    vdd = float(settings["SIGNOFF_VDD"])
    bbm.simulate(folder, "blocks", blocks_deck(vdd), settings, title="velsel model")
    nmos = model.fit_device(1, *device_rows(folder, "nmos"))
    pmos = model.fit_device(-1, *device_rows(folder, "pmos"))

    # Start the appended records afresh
    for path in folder.glob("*.dat"):
        if path.name.startswith(("cap_on", "well_", "ngate_", "pgate_", "bulk_")):
            path.unlink()
    bbm.simulate(folder, "capacitance", capacitance_deck(vdd, settings["SIGNOFF_NETLIST"]), settings,
                 title="velsel model")
    opening = opening_terms(folder, vdd)
    print(f"W L Cox {opening.nmos_channel_farad * 1e15:.1f} fF (nMOS), {opening.pmos_channel_farad * 1e15:.1f} fF "
          f"(pMOS), nMOS slope {opening.nmos_slope:.3f}", flush=True)
    return nmos, pmos, opening


def open_after_hold(folder, settings, levels, hold_ns=HOLD_NS, name="edge"):
    """[(charge into the held bus, the well's level before the edge)] at each level."""
    started = time.monotonic()
    deck = edge_deck(float(settings["SIGNOFF_VDD"]), settings["SIGNOFF_NETLIST"], levels, hold_ns, name)
    bbm.simulate(folder, name, deck, settings, title="velsel model")
    edges = [edge_charge(folder / f"{name}_{index}.dat", hold_ns) for index in range(len(levels))]
    print(f"opening after {hold_ns:g} ns at {len(levels)} levels took {time.monotonic() - started:.1f} s", flush=True)
    return edges


def record_openings(folder, settings, levels, holds):
    """Opening charge of the transistors and the model at each level and hold, into opening.json."""
    nmos, pmos, opening = fit_switch(folder, settings)
    celsius = float(settings["SIGNOFF_TEMP"])
    cutoffs = float(nmos.cutoff_at(celsius)), float(pmos.cutoff_at(celsius))
    rows = []
    for hold_ns in holds:
        for level, (measured, held) in zip(levels, open_after_hold(folder, settings, levels, hold_ns,
                                                                 f"edge_{hold_ns:g}")):
            found = opening.charge(level, *cutoffs, held)
            rows.append({"hold_ns": hold_ns, "level_v": level, "well_v": held,
                         "transistor_coulomb": measured, "model_coulomb": found})
            print(f"hold {hold_ns:g} ns, {level} V: well held at {held:.3f} V, transistors "
                  f"{measured * 1e15:.1f} fC, model {found * 1e15:.1f} fC", flush=True)
    record = {"corner": settings["SIGNOFF_CORNER"], "celsius": celsius, "supply_v": float(settings["SIGNOFF_VDD"]),
              "array": array_view(settings["SIGNOFF_NETLIST"]), "rows": rows}
    (folder / "opening.json").write_text(json.dumps(record, indent=1) + "\n")


def array_view(netlist):
    """Whether the array that signoff handed over is its schematic or its extracted layout."""
    return "schematic" if bbm.inner(netlist, f"xtg{SELECTED}.nw", "xarr", "velsel_array").endswith(".nw") else "extracted layout"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel model against the transistors")
    parser.add_argument("--thd-reltol", type=float, default=1e-5, help="reltol of the whole-circuit THD run")
    parser.add_argument("--levels", type=float, nargs="+",
                        help="only record the opening charge at these input levels, into opening.json")
    parser.add_argument("--holds", type=float, nargs="+", default=[HOLD_NS], help="holds before the opening, ns")
    arguments = parser.parse_args(argv)
    settings = bbm.environment("SIGNOFF_TEMP", "SIGNOFF_CORNER")
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, celsius = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"])
    if arguments.levels:
        record_openings(folder, settings, arguments.levels, arguments.holds)
        return

    # Fit the switch from its leaf cell and the array's small-signal runs
    nmos, pmos, opening = fit_switch(folder, settings)
    ron_voltage, ron_ohm = model.ron_from_probe(folder / "ron_both.dat", PROBE)
    off_bus, coupling, single, on_node = read_capacitances(folder)

    # Open the switch after the hold at each level, with the bus held
    edges = open_after_hold(folder, settings, CHARGE_LEVELS)

    parameters = model.Parameters(
        corner=settings["SIGNOFF_CORNER"], celsius=celsius,
        ron_voltage=ron_voltage.tolist(), ron_ohm=ron_ohm.tolist(),
        bus_voltage=CAP_LEVELS.tolist(), bus_farad=on_node.tolist(),
        nmos=asdict(nmos), pmos=asdict(pmos),
        off_bus_farad=off_bus, coupling_farad=coupling, input_farad=single,
        injected_coulomb=edges[CHARGE_LEVELS.index(model.CENTRE_V)][0], opening=asdict(opening))
    parameters.save(folder / "model_parameters.json")
    print(f"bus {off_bus * 1e15:.1f} fF with every switch open, {on_node.min() * 1e15:.1f} to "
          f"{on_node.max() * 1e15:.1f} fF on channel {SELECTED}'s node", flush=True)
    print(f"off channel {AGGRESSOR}: {coupling * 1e15:.2f} fF to out, {single * 1e15:.1f} fF in all", flush=True)
    print("cutoffs {:.3f} V (nMOS) and {:.3f} V (pMOS)".format(*parameters.cutoffs()), flush=True)

    # Compare the opening charge, model and transistors, from the well's level at the end of the hold
    errors = {}
    for (name, level), (measured, held) in zip(model.CHARGE_LEVELS.items(), edges):
        parts = parameters.opening_parts(level, held)
        found = sum(parts.values())
        errors[name] = (found - measured, measured)
        print(f"opening at {level} V, well held at {held:.3f} V: transistors {measured * 1e15:.1f} fC, "
              f"model {found * 1e15:.1f} fC (" + ", ".join(f"{part} {value * 1e15:.1f}" for part, value in parts.items())
              + f"), or {parameters.opening_charge(level) * 1e15:.1f} fC with the well at the pMOS cutoff", flush=True)
        print(f"charge_{name}_model_fc = {found * 1e15:.4f}")
        print(f"charge_{name}_transistor_fc = {measured * 1e15:.4f}")
        print(f"well_{name}_v = {held:.4f}")
    ends = max(abs(error / measured) for name, (error, measured) in errors.items() if name != "mid")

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
    print(f"charge_ends_error_pct = {ends * 100:.4f}")
    print(f"charge_mid_error_fc = {abs(errors['mid'][0]) * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
