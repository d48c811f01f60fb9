#!/usr/bin/env python3
"""Velsel address skew"""

import sys
from pathlib import Path

import numpy as np

import bbm
import measure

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

# The enable and the address together: each step gives the code held after it, the enable after
# it, and the arrival of the enable edge after the address edge in ns (negative: the enable first).
# The address moves a fixed lead into each step, so that an early enable still falls inside it.
ENABLE_FIRST = (3, False)
ENABLE_STEPS = [
    (4, True, -15), (3, False, -15),
    (4, True, -5), (3, False, -5),
    (4, True, 5), (3, False, 5),
    (4, True, 15), (3, False, 15),
]
ENABLE_STEP_NS = 150
ENABLE_LEAD_NS = 20
ENABLE_MAX_STEP = "1n"


def bit_wave(bit, vdd12, first=FIRST, steps=STEPS, step_ns=STEP_NS):
    level = vdd12 if first >> bit & 1 else 0
    points = [f"0 {level}"]
    for index, (code, arrivals) in enumerate(steps):
        new = vdd12 if code >> bit & 1 else 0
        if new != level:
            edge = (index + 1) * step_ns + arrivals[bit]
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


def enable_waves(vdd12, first=ENABLE_FIRST, steps=ENABLE_STEPS, bits=3):
    """PWL of each address bit and of the enable for the enable steps."""
    def wave(start, changes):
        level, points = start, [f"0 {start}"]
        for edge, new in changes:
            if new != level:
                points += [f"{edge:.1f}n {level}", f"{edge + 0.1:.1f}n {new}"]
                level = new
        return "pwl(" + " ".join(points) + ")"

    edges = [(index + 1) * ENABLE_STEP_NS + ENABLE_LEAD_NS for index in range(len(steps))]
    code, enabled = first
    waves = [wave(vdd12 if code >> bit & 1 else 0,
                  [(edge, vdd12 if new >> bit & 1 else 0) for edge, (new, _, _) in zip(edges, steps)])
             for bit in range(bits)]
    enable = wave(vdd12 if enabled else 0,
                  [(edge + delay, vdd12 if on else 0) for edge, (_, on, delay) in zip(edges, steps)])
    return waves, enable


def enable_deck(vdd, vdd12, netlist):
    """One transient of the enable steps, the inputs as in the first run of the address steps."""
    bits, enable = enable_waves(vdd12)
    stop = (len(ENABLE_STEPS) + 1) * ENABLE_STEP_NS
    probes = " ".join(["v(a0) v(a1) v(a2) v(en)", *bbm.gate_probes(netlist, range(8))])
    lines = [*bbm.rig(vdd, vdd12, bits, levels(False), enable),
             f".save {probes}",
             ".control", "set wr_singlescale",
             f"tran 0.1n {stop}n 0 {ENABLE_MAX_STEP}",
             f"wrdata enable.dat {probes}", ".endc"]
    return "\n".join(lines)


def enable_channels(folder, tables):
    """Most channels conducting at once while the enable and the address change together.

    Each channel's gates are mapped through the table of every input level and the largest
    share is kept, so one run stands for the inputs at either end of the range."""
    data = measure.read_columns(folder / "enable.dat", 5 + 16)
    time, bits, enable = data[:, 0], data[:, 1:4].T, data[:, 4]
    ratios = [largest_share(tables, data[:, 5 + 2 * channel], data[:, 6 + 2 * channel]) for channel in range(8)]
    return enable_verdict(time, bits, enable, np.array(ratios))


def largest_share(tables, gn, gp):
    """A channel's conductance over its on-conductance, the largest through the table of any input level."""
    return np.max([measure.conductance(table, gn, gp) / bbm.on_conductance(table) for table in tables.values()], axis=0)


def enable_verdict(time, bits, enable, ratios, first=ENABLE_FIRST, steps=ENABLE_STEPS, prefix=""):
    """Most channels conducting at once over the enable steps, one row of ratios for each channel by its code.

    The address must hold the listed codes, the enable must end each step at its listed level, and
    the addressed channel must be closed at the end of each enabled step."""
    codes = measure.address_codes(bits, measure.logic_threshold(bits))
    held = measure.stable_steps(time, codes, HOLD)
    expected = [first[0]] + [code for code, _, _ in steps]
    found = [code for code, _, _, _ in held]
    if found != expected:
        raise measure.MeasureError(f"the address holds {found}, not {expected}")

    threshold = measure.logic_threshold(enable)
    for index, (code, on, delay) in enumerate(steps):
        window = (time >= (index + 1) * ENABLE_STEP_NS * 1e-9) & (time < (index + 2) * ENABLE_STEP_NS * 1e-9)
        last = np.flatnonzero(window)[-1]
        if (enable[last] > threshold) != on:
            raise measure.MeasureError(f"the enable is not {'high' if on else 'low'} at {time[last] * 1e9:.0f} ns")
        if on and ratios[code, last] < 0.5:
            raise measure.MeasureError(f"channel {code} is not closed at {time[last] * 1e9:.0f} ns")
        order = "enable first" if delay < 0 else "address first"
        print(f"{prefix}enable {'rising' if on else 'falling'} {abs(delay)} ns from the address edge, {order}: "
              f"at most {measure.most_conducting(ratios[:, window])} channel(s) conducting")
    return measure.most_conducting(ratios)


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

    # The enable and the address together
    bbm.simulate(folder, "enable", enable_deck(vdd, vdd12, settings["SIGNOFF_NETLIST"]), settings)
    print(f"enable_channels_max = {enable_channels(folder, tables)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"skew: {error}", file=sys.stderr)
        sys.exit(1)
