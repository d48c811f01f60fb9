#!/usr/bin/env python3
"""Velsel address skew"""

import sys
from pathlib import Path

import numpy as np

import bbm
import measure

ROOT = Path(__file__).resolve().parent.parent
LOW, MID, HIGH = 0.2, 1.65, 3.1
STEP_NS = 200
HOLD = 100e-9
FIRST = 3

# Each step gives the code held after it and the arrival of bits 0, 1 and 2 after its edge, in ns.
# Each order passes through code 0 or code 7, the codes farthest from both 3 and 4.
STEPS = [
    (4, (7.5, 15, 0)),  # 3, 7, 6, 4
    (3, (7.5, 15, 0)),  # 4, 0, 1, 3
    (4, (0, 7.5, 15)),  # 3, 2, 0, 4
    (3, (0, 7.5, 15)),  # 4, 5, 7, 3
    (4, (15, 15, 0)),   # 3, 7 for 15 ns, 4
    (3, (15, 15, 0)),   # 4, 0 for 15 ns, 3
    (4, (0, 0, 15)),    # 3, 0 for 15 ns, 4
    (3, (0, 0, 15)),    # 4, 7 for 15 ns, 3
]


def bit_wave(bit, vdd12):
    level = vdd12 if FIRST >> bit & 1 else 0
    points = [f"0 {level}"]
    for index, (code, arrivals) in enumerate(STEPS):
        new = vdd12 if code >> bit & 1 else 0
        if new != level:
            edge = (index + 1) * STEP_NS + arrivals[bit]
            points += [f"{edge}n {level}", f"{edge + 0.1:.1f}n {new}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def levels(swapped):
    """Input of each channel: 3 and 4 at opposite ends of the range, the others at mid-rail."""
    ends = (HIGH, LOW) if swapped else (LOW, HIGH)
    return {channel: {3: ends[0], 4: ends[1]}.get(channel, MID) for channel in range(8)}


def transient_deck(vdd, vdd12, netlist):
    waves = [bit_wave(bit, vdd12) for bit in range(3)]
    return bbm.two_runs(vdd, vdd12, netlist, waves, levels(False), levels(True), range(8), (len(STEPS) + 1) * STEP_NS)


def analyse(folder, tables, swapped):
    """Most channels conducting at once, and the gap of every step, in one run."""
    data = measure.read_columns(folder / ("run_b.dat" if swapped else "run_a.dat"), 4 + 16)
    time, bits = data[:, 0], data[:, 1:4].T
    codes = measure.address_codes(bits, measure.logic_threshold(bits))
    steps = measure.stable_steps(time, codes, HOLD)
    expected = [FIRST] + [code for code, _ in STEPS]
    found = [code for code, _, _, _ in steps]
    if found != expected:
        raise measure.MeasureError(f"the address holds {found}, not {expected}")

    inputs = levels(swapped)
    conductances, on = [], []
    for channel in range(8):
        table = tables[inputs[channel]]
        gn, gp = data[:, 4 + 2 * channel], data[:, 5 + 2 * channel]
        conductances.append(measure.conductance(table, gn, gp))
        on.append(bbm.on_conductance(table))
    ratios = np.array(conductances) / np.array(on)[:, None]
    channels = measure.most_conducting(ratios)
    print(f"run {'b' if swapped else 'a'}: at most {channels} channel(s) conducting at once")

    gaps = []
    for index, ((old, _, _, _), (new, edge, _, _)) in enumerate(zip(steps, steps[1:])):
        value = measure.gap(time, conductances[old], conductances[new], on[old], on[new], edge)
        arrivals = ", ".join(f"{delay:g}" for delay in STEPS[index][1])
        label = f"{old} to {new} with bits at {arrivals} ns, {inputs[old]} V to {inputs[new]} V"
        print(f"step {label}: gap {value * 1e9:.2f} ns")
        gaps.append((label, value))
    return channels, gaps


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])

    bbm.simulate(folder, "table", bbm.table_deck(vdd, (LOW, MID, HIGH)), settings)
    tables = {level: bbm.read_table(folder, level) for level in (LOW, MID, HIGH)}

    bbm.simulate(folder, "transient", transient_deck(vdd, vdd12, settings["SIGNOFF_NETLIST"]), settings)
    channels_a, gaps_a = analyse(folder, tables, False)
    channels_b, gaps_b = analyse(folder, tables, True)
    label, worst = measure.smallest(gaps_a + gaps_b)
    print(f"smallest gap at {label}")
    print(f"channels_max = {max(channels_a, channels_b)}")
    print(f"gap_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"skew: {error}", file=sys.stderr)
        sys.exit(1)
