#!/usr/bin/env python3
"""Velsel16d break-before-make gap"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bbm  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
LOW, MID, HIGH = 0.2, 1.65, 3.1
BITS = 4
BUSES = ("p", "n")
STEP_NS = 150
HOLD = 100e-9

# 7 to 8 and 15 to 0 change all four bits and cross from one array of each bus to the other.
# 8 to 15 and 0 to 7 change three bits within one array, with edges of the other polarity.
SEQUENCE = [7, 8, 15, 0, 7]
CHANNELS = sorted(set(SEQUENCE))


# The whole circuit in its rig

def array(bus, channel):
    """Instance of the array that holds one side of a channel."""
    return f"xarr{bus}{channel // 8}"


def gate_probes(netlist, bus, channels):
    return [f"v({bbm.inner(netlist, f'{array(bus, channel)}.g{kind}{channel % 8}', cell='velsel16d')})"
            for channel in channels for kind in "np"]


def well_probes(netlist, bus, channels):
    return [f"v({bbm.inner(netlist, f'{array(bus, channel)}.xtg{channel % 8}.nw', cell='velsel16d')})"
            for channel in channels]


def rig(vdd, vdd12, waves, inputs, enable=None):
    """Supplies, address and enable waves, and each side's source, at the level in inputs[bus, channel] or 1.65 V."""
    return [f".include {ROOT}/benches/velsel16d/rig.spice",
            f"vdd33 vdd33 0 {vdd}", f"vdd12 vdd12 0 {vdd12}", f"vlogic logic 0 {vdd12}",
            *[f"vad{bit} ad{bit} 0 {wave}" for bit, wave in enumerate(waves)],
            f"vaden aden 0 {enable or vdd12}",
            *[f"vsrc{bus}{channel} src{bus}{channel} 0 {inputs.get((bus, channel), MID)}"
              for bus in BUSES for channel in range(16)]]


class Probes:
    """Named columns of a wrdata record, in the order that they were saved."""

    def __init__(self):
        self.names, self.expressions = [], []

    def add(self, name, expression):
        self.names.append(name)
        self.expressions.append(expression)

    def add_gates(self, netlist, bus, channels):
        """Both gates of each channel's switch on one bus."""
        gates = iter(gate_probes(netlist, bus, channels))
        for channel in channels:
            self.add((bus, "gn", channel), next(gates))
            self.add((bus, "gp", channel), next(gates))

    def text(self):
        return " ".join(self.expressions)

    def read(self, path):
        data = measure.read_columns(path, 1 + len(self.names))
        return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(self.names)}


def probes(netlist):
    found = Probes()
    for bit in range(BITS):
        found.add(f"a{bit}", f"v(a{bit})")
    for bus in BUSES:
        found.add_gates(netlist, bus, CHANNELS)
        for channel, well in zip(CHANNELS, well_probes(netlist, bus, CHANNELS)):
            found.add((bus, "nw", channel), well)
            found.add((bus, "in", channel), f"v(in{bus}{channel})")
        found.add((bus, "out"), f"v(out{bus})")
    found.add("vdd33", "v(vdd33)")
    return found


def levels():
    """inp of the sequenced channels alternates between the ends of the range, and inn sits at the other end.

    Both halves are the same cells on the same end lines, so outn sees every transition with the
    inputs of outp swapped, and one run stands for the swapped run of velsel's bench."""
    found = {}
    for index, channel in enumerate(CHANNELS):
        found["p", channel] = (LOW, HIGH)[index % 2]
        found["n", channel] = (HIGH, LOW)[index % 2]
    return found


def one_run(vdd, vdd12, waves, inputs, enable, columns, stop_ns, step, name):
    """One transient of the whole circuit in its rig, with the columns written to name."""
    lines = [*rig(vdd, vdd12, waves, inputs, enable),
             f".save {columns}",
             ".control", "set wr_singlescale",
             f"tran 0.1n {stop_ns}n 0 {step}",
             f"wrdata {name} {columns}", ".endc"]
    return "\n".join(lines)


def transient_deck(vdd, vdd12, netlist):
    waves = [bbm.bit_wave(bit, vdd12, SEQUENCE, STEP_NS) for bit in range(BITS)]
    return one_run(vdd, vdd12, waves, levels(), None, probes(netlist).text(), len(SEQUENCE) * STEP_NS, "0.5n", "gap.dat")


# Gaps and wells of one run

def held_steps(time, signals, expected):
    bits = [signals[f"a{bit}"] for bit in range(BITS)]
    codes = measure.address_codes(bits, measure.logic_threshold(bits))
    steps = measure.stable_steps(time, codes, HOLD)
    found = [code for code, _, _, _ in steps]
    if found != list(expected):
        raise measure.MeasureError(f"the address holds {found}, not {list(expected)}")
    return steps


def run_gaps(time, signals, tables, inputs):
    """Gap of every transition on each bus, as (label, seconds)."""
    steps = held_steps(time, signals, SEQUENCE)
    gaps = []
    for bus in BUSES:
        def switch(channel):
            table = tables[inputs[bus, channel]]
            gates = signals[bus, "gn", channel], signals[bus, "gp", channel]
            return measure.conductance(table, *gates), bbm.on_conductance(table)

        def describe(old, new):
            return f"{old} to {new} on out{bus}, {inputs[bus, old]} V to {inputs[bus, new]} V"

        gaps += [(bus, label, value) for label, value in bbm.transition_gaps(time, steps, switch, describe)]
    return gaps


def well_forward(signals):
    """Largest forward bias of a junction on any sequenced switch's well, on either bus."""
    return bbm.junction_forward([(f"out{bus} channel {channel}", signals[bus, "nw", channel],
                                  signals[bus, "in", channel], signals[bus, "out"], signals["vdd33"])
                                 for bus in BUSES for channel in CHANNELS])


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])
    netlist = settings["SIGNOFF_NETLIST"]

    # Tabulate one switch's conductance
    bbm.simulate(folder, "table", bbm.table_deck(vdd), settings, "velsel16d gap")
    tables = {level: bbm.read_table(folder, level) for level in (LOW, HIGH)}
    for level, table in tables.items():
        print(f"on-conductance at {level} V: {bbm.on_conductance(table) * 1e3:.3f} mS")

    # Step the address
    bbm.simulate(folder, "transient", transient_deck(vdd, vdd12, netlist), settings, "velsel16d gap")
    time, signals = probes(netlist).read(folder / "gap.dat")
    gaps = run_gaps(time, signals, tables, levels())

    # Report each bus, then the worst of both
    for bus in BUSES:
        label, worst = measure.smallest([(label, value) for side, label, value in gaps if side == bus])
        print(f"smallest gap on out{bus} at {label}")
        print(f"gap_{bus}_ns = {worst * 1e9:.3f}")
    _, worst = measure.smallest([(label, value) for _, label, value in gaps])
    print(f"gap_ns = {worst * 1e9:.3f}")
    where, forward = well_forward(signals)
    print(f"largest well forward bias at {where}")
    print(f"well_forward_v = {forward:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"gap16: {error}", file=sys.stderr)
        sys.exit(1)
