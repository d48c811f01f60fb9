#!/usr/bin/env python3
"""Velsel break-before-make gap"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.2, 3.1
STEP_NS = 200
HOLD = 100e-9
SEQUENCE = [3, 4, 5, 4, 3]
CHANNELS = sorted(set(SEQUENCE))
GATE_POINTS = 64
PROBE = 0.01


def environment(*extra):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD12", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError("not set: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def run_deck(folder, deck, name):
    """Run one deck in ngspice, keep its log as name.log, fail on any ngspice error and return its output."""
    print(f"running {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or trouble:
        raise measure.MeasureError(f"ngspice failed on {deck}: {(trouble or ['exit code %d' % done.returncode])[0]}")
    return done.stdout


def simulate(folder, name, body, settings, title="velsel bbm"):
    """Run one deck with the corner's header and the cells."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title} {name}\n.include {settings['SIGNOFF_HEADER']}\n"
                    f".include {settings['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    return run_deck(folder, deck.name, name)


# Conductance table of one switch

def table_deck(vdd, levels=(LOW, HIGH)):
    lines = ["xtg a y gn gp vdd33 0 velsel_tg",
             f"vdd33 vdd33 0 {vdd}",
             "vgn gn 0 0", "vgp gp 0 0",
             "va a 0 0", "vy y 0 0",
             ".control", "set wr_singlescale"]
    for level in levels:
        lines += [f"alter va dc = {level + PROBE / 2}",
                  f"alter vy dc = {level - PROBE / 2}",
                  f"dc vgn 0 {vdd} {vdd / GATE_POINTS} vgp 0 {vdd} {vdd / GATE_POINTS}",
                  f"wrdata table_{level}.dat v(gn) v(gp) i(va)"]
    lines += [".endc"]
    return "\n".join(lines)


def read_table(folder, level):
    data = measure.read_columns(folder / f"table_{level}.dat", 4)
    return measure.grid_table(data[:, 1], data[:, 2], -data[:, 3] / PROBE)


def on_conductance(table):
    """Conductance with gn at vdd33 and gp at vss."""
    return float(table[2][-1, 0])


# Transient of the whole circuit

def bit_wave(bit, vdd12, sequence=SEQUENCE, step_ns=STEP_NS):
    points = []
    for index, code in enumerate(sequence):
        level = vdd12 if code >> bit & 1 else 0
        start = index * step_ns
        points += [f"{start + 0.1 if index else 0}n {level}", f"{(index + 1) * step_ns}n {level}"]
    return "pwl(" + " ".join(points) + ")"


def levels(swapped):
    """Input of each channel in a run: the channels of the sequence alternate between the ends."""
    ends = (HIGH, LOW) if swapped else (LOW, HIGH)
    return {channel: ends[index % 2] for index, channel in enumerate(CHANNELS)}


def rig(vdd, vdd12, waves, inputs, enable=None):
    """The whole circuit in its rig: supplies, address and enable waves, inputs (1.65 V unless given) and load."""
    return [f".include {ROOT}/benches/rig.spice",
            f"vdd33 vdd33 0 {vdd}", f"vdd12 vdd12 0 {vdd12}", f"vlogic logic 0 {vdd12}",
            *[f"vad{bit} ad{bit} 0 {wave}" for bit, wave in enumerate(waves)],
            f"vaden aden 0 {enable or vdd12}",
            *[f"vsrc{channel} src{channel} 0 {inputs.get(channel, 1.65)}" for channel in range(8)],
            "rload out 0 10k", "cload out 0 5p"]


def two_runs(vdd, vdd12, netlist, waves, first, second, channels, stop_ns, extra=(), enable=None, step="0.5n"):
    """Two transients of the whole circuit with the same address, the inputs at first and then at second.

    enable is the wave on the enable pin, high unless given, and step the largest time step."""
    probes = " ".join(["v(a0) v(a1) v(a2)", *gate_probes(netlist, channels), *extra])
    lines = [*rig(vdd, vdd12, waves, first, enable),
             f".save {probes}",
             ".control", "set wr_singlescale",
             f"tran 0.1n {stop_ns}n 0 {step}",
             f"wrdata run_a.dat {probes}"]
    lines += [f"alter vsrc{channel} dc = {level}" for channel, level in second.items()]
    lines += [f"tran 0.1n {stop_ns}n 0 {step}", f"wrdata run_b.dat {probes}", ".endc"]
    return "\n".join(lines)


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S)
    if not match:
        raise measure.MeasureError(f"the netlist does not define {cell}")
    return match.group(0)


def inner(netlist, path, instance="xdut", cell="velsel"):
    """Node name of a net below an instance, hierarchical where the netlist keeps a level, flat where it was extracted.

    path names the net as in the schematic (xarray.xtg3.nw). A net that the netlist lacks fails the bench."""
    text = Path(netlist).read_text().lower()
    name, parts = instance, path.lower().split(".")
    while True:
        body = subcircuit(text, cell)
        line = re.search(rf"^{re.escape(parts[0])}\s+(.*)$", body, re.M) if len(parts) > 1 else None
        if not line:
            break
        name, cell, parts = f"{name}.{parts[0]}", [word for word in line.group(1).split() if "=" not in word][-1], parts[1:]
    net = "_".join(parts)
    if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body):
        raise measure.MeasureError(f"{cell} in {netlist} has no net {net}")
    return f"{name}.{net}"


def gate_probes(netlist, channels):
    return [f"v({inner(netlist, f'xarray.g{kind}{channel}')})" for channel in channels for kind in "np"]


def well_probes(netlist):
    """Each sequenced channel's well and input, then the bus and vdd33."""
    wells = [f"v({inner(netlist, f'xarray.xtg{channel}.nw')})" for channel in CHANNELS]
    return wells + [f"v(in{channel})" for channel in CHANNELS] + ["v(out)", "v(vdd33)"]


def transient_deck(vdd, vdd12, netlist):
    waves = [bit_wave(bit, vdd12) for bit in range(3)]
    return two_runs(vdd, vdd12, netlist, waves, levels(False), levels(True), CHANNELS, len(SEQUENCE) * STEP_NS,
                    well_probes(netlist))


def read_run(folder, swapped):
    return measure.read_columns(folder / ("run_b.dat" if swapped else "run_a.dat"), 6 + 4 * len(CHANNELS))


def well_forward(data):
    """Largest forward bias of any junction on a sequenced switch's well.

    The switch's P+ terminals (its input and the bus) sit in the well, and the well tie's P+ drain,
    joined to the well, sits in a vdd33 well, so the well above vdd33 forward-biases that drain."""
    first = 4 + 2 * len(CHANNELS)
    wells = data[:, first:first + len(CHANNELS)].T
    inputs = data[:, first + len(CHANNELS):first + 2 * len(CHANNELS)].T
    out, supply = data[:, -2], data[:, -1]
    return junction_forward([(f"channel {channel}", wells[index], inputs[index], out, supply)
                             for index, channel in enumerate(CHANNELS)])


def junction_forward(switches):
    """Largest forward bias over (label, well, input, bus, vdd33) of each switch, and where it occurs."""
    found = []
    for label, well, level, bus, supply in switches:
        found.append((f"{label}, its terminals above the well", measure.forward_bias(well, [level, bus])))
        found.append((f"{label}, the well above vdd33", measure.forward_bias(supply, [well])))
    return measure.largest(found)


def run_gaps(folder, tables, swapped):
    data = read_run(folder, swapped)
    time, bits = data[:, 0], data[:, 1:4].T
    codes = measure.address_codes(bits, measure.logic_threshold(bits))
    steps = measure.stable_steps(time, codes, HOLD)
    found = [code for code, _, _, _ in steps]
    if found != SEQUENCE:
        raise measure.MeasureError(f"the address steps through {found}, not {SEQUENCE}")
    inputs = levels(swapped)

    def switch(channel):
        column = 4 + 2 * CHANNELS.index(channel)
        table = tables[inputs[channel]]
        return measure.conductance(table, data[:, column], data[:, column + 1]), on_conductance(table)

    return transition_gaps(time, steps, switch, lambda old, new: f"{old} to {new}, {inputs[old]} V to {inputs[new]} V")


def transition_gaps(time, steps, switch, describe, prefix="transition"):
    """Gap of each change between held codes, where switch(channel) gives its conductance and on-conductance."""
    gaps = []
    for (old, _, _, _), (new, edge, _, _) in zip(steps, steps[1:]):
        old_g, old_on = switch(old)
        new_g, new_on = switch(new)
        value = measure.gap(time, old_g, new_g, old_on, new_on, edge)
        label = describe(old, new)
        print(f"{prefix} {label}: gap {value * 1e9:.2f} ns")
        gaps.append((label, value))
    return gaps


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])

    simulate(folder, "table", table_deck(vdd), settings)
    tables = {level: read_table(folder, level) for level in (LOW, HIGH)}
    for level, table in tables.items():
        print(f"on-conductance at {level} V: {on_conductance(table) * 1e3:.3f} mS")

    simulate(folder, "transient", transient_deck(vdd, vdd12, settings["SIGNOFF_NETLIST"]), settings)
    gaps = run_gaps(folder, tables, False) + run_gaps(folder, tables, True)
    label, worst = measure.smallest(gaps)
    print(f"smallest gap at {label}")
    print(f"gap_ns = {worst * 1e9:.3f}")

    # Forward bias of the wells over both runs
    where, forward = measure.largest([well_forward(read_run(folder, swapped)) for swapped in (False, True)])
    print(f"largest well forward bias at {where}")
    print(f"well_forward_v = {forward:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"bbm: {error}", file=sys.stderr)
        sys.exit(1)
