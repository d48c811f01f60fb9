#!/usr/bin/env python3
"""Velsel16d address and enable skew"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bbm  # noqa: E402
import gap16  # noqa: E402
import measure  # noqa: E402
import skew  # noqa: E402

LOW, MID, HIGH = gap16.LOW, gap16.MID, gap16.HIGH
BITS = gap16.BITS
BUSES = gap16.BUSES
CHANNELS = range(16)
STEP_NS = 200
FIRST = 7

# Each step gives the code held after it and the arrival of bits 0 to 3 after its edge, in ns.
# 7 and 8 differ in all four bits and sit in different arrays, so the orders pass through
# the far codes of both arrays and through codes that one predecoder reaches alone.
STEPS = [
    (8, (5, 10, 15, 0)),   # 7, 15, 14, 12, 8
    (7, (5, 10, 15, 0)),   # 8, 0, 1, 3, 7
    (8, (0, 5, 10, 15)),   # 7, 6, 4, 0, 8
    (7, (0, 5, 10, 15)),   # 8, 9, 11, 15, 7
    (8, (15, 15, 15, 0)),  # 7, 15 for 15 ns, 8
    (7, (15, 15, 15, 0)),  # 8, 0 for 15 ns, 7
    (8, (0, 0, 0, 15)),    # 7, 0 for 15 ns, 8
    (7, (0, 0, 0, 15)),    # 8, 15 for 15 ns, 7
    (8, (0, 0, 15, 15)),   # 7, 4 for 15 ns, 8
    (7, (0, 0, 15, 15)),   # 8, 11 for 15 ns, 7
]

# The enable and the address together, as velsel's skew bench steps them, between 7 and 8
ENABLE_FIRST = (7, False)
ENABLE_STEPS = [(8 if code == 4 else 7, on, delay) for code, on, delay in skew.ENABLE_STEPS]


def levels():
    """7 and 8 at opposite ends of the range, each inn opposite its inp, the other channels at mid-rail.

    outn then sees every step with the inputs of outp swapped, as in the gap bench."""
    found = {}
    for channel in CHANNELS:
        found["p", channel] = {7: LOW, 8: HIGH}.get(channel, MID)
        found["n", channel] = {7: HIGH, 8: LOW}.get(channel, MID)
    return found


def probes(netlist, extra=()):
    found = gap16.Probes()
    for bit in range(BITS):
        found.add(f"a{bit}", f"v(a{bit})")
    for name, expression in extra:
        found.add(name, expression)
    for bus in BUSES:
        found.add_gates(netlist, bus, CHANNELS)
    return found


def transient_deck(vdd, vdd12, netlist):
    waves = [skew.bit_wave(bit, vdd12, FIRST, STEPS, STEP_NS) for bit in range(BITS)]
    return gap16.one_run(vdd, vdd12, waves, levels(), None, probes(netlist).text(), (len(STEPS) + 1) * STEP_NS, "0.5n", "skew.dat")


def enable_deck(vdd, vdd12, netlist):
    bits, enable = skew.enable_waves(vdd12, ENABLE_FIRST, ENABLE_STEPS, BITS)
    return gap16.one_run(vdd, vdd12, bits, levels(), enable, probes(netlist, [("en", "v(en)")]).text(),
                         (len(ENABLE_STEPS) + 1) * skew.ENABLE_STEP_NS, skew.ENABLE_MAX_STEP, "enable.dat")


def analyse(time, signals, tables, inputs):
    """Most channels conducting at once on either bus, and the gap of every step on each bus."""
    expected = [FIRST] + [code for code, _ in STEPS]
    steps = gap16.held_steps(time, signals, expected)
    most, gaps = 0, []
    for bus in BUSES:
        conductances, on = [], []
        for channel in CHANNELS:
            table = tables[inputs[bus, channel]]
            conductances.append(measure.conductance(table, signals[bus, "gn", channel], signals[bus, "gp", channel]))
            on.append(bbm.on_conductance(table))
        channels = measure.most_conducting(np.array(conductances) / np.array(on)[:, None])
        print(f"out{bus}: at most {channels} channel(s) conducting at once")
        most = max(most, channels)

        for index, ((old, _, _, _), (new, edge, _, _)) in enumerate(zip(steps, steps[1:])):
            value = measure.gap(time, conductances[old], conductances[new], on[old], on[new], edge)
            arrivals = ", ".join(f"{delay:g}" for delay in STEPS[index][1])
            label = (f"{old} to {new} on out{bus} with bits at {arrivals} ns, "
                     f"{inputs[bus, old]} V to {inputs[bus, new]} V")
            print(f"step {label}: gap {value * 1e9:.2f} ns")
            gaps.append((label, value))
    return most, gaps


def enable_channels(time, signals, tables):
    """Most channels conducting at once on either bus while the enable and the address change together."""
    bits = [signals[f"a{bit}"] for bit in range(BITS)]
    most = 0
    for bus in BUSES:
        ratios = np.array([skew.largest_share(tables, signals[bus, "gn", channel], signals[bus, "gp", channel])
                           for channel in CHANNELS])
        most = max(most, skew.enable_verdict(time, bits, signals["en"], ratios, ENABLE_FIRST, ENABLE_STEPS,
                                             f"out{bus}: "))
    return most


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])
    netlist = settings["SIGNOFF_NETLIST"]

    # Tabulate one switch's conductance
    bbm.simulate(folder, "table", bbm.table_deck(vdd, (LOW, MID, HIGH)), settings, "velsel16d skew")
    tables = {level: bbm.read_table(folder, level) for level in (LOW, MID, HIGH)}

    # Address bits apart
    bbm.simulate(folder, "transient", transient_deck(vdd, vdd12, netlist), settings, "velsel16d skew")
    time, signals = probes(netlist).read(folder / "skew.dat")
    most, gaps = analyse(time, signals, tables, levels())
    label, worst = measure.smallest(gaps)
    print(f"smallest gap at {label}")
    print(f"channels_max = {most}")
    print(f"gap_ns = {worst * 1e9:.3f}")

    # The enable and the address together
    bbm.simulate(folder, "enable", enable_deck(vdd, vdd12, netlist), settings, "velsel16d skew")
    time, signals = probes(netlist, [("en", "v(en)")]).read(folder / "enable.dat")
    print(f"enable_channels_max = {enable_channels(time, signals, tables)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"skew16: {error}", file=sys.stderr)
        sys.exit(1)
