#!/usr/bin/env python3
"""Velsel enable timing"""

import sys
from pathlib import Path

import bbm
import measure

LOW, HIGH = 0.2, 3.1
HELD = 5
EN_FALL_NS, EN_RISE_NS = 100, 200
GLITCH_NS = 10
WINDOW_NS = 120
MAX_STEP = "1n"

# Glitches away from the held code, with their start in ns: one bit, then all three
GLITCHES = [(320, 4), (440, 2)]
STOP_NS = GLITCHES[-1][0] + WINDOW_NS
CHANNELS = sorted({HELD, *[code for _, code in GLITCHES]})


def enable_wave(vdd12):
    points = [f"0 {vdd12}", f"{EN_FALL_NS}n {vdd12}", f"{EN_FALL_NS + 0.1:.1f}n 0",
              f"{EN_RISE_NS}n 0", f"{EN_RISE_NS + 0.1:.1f}n {vdd12}"]
    return "pwl(" + " ".join(points) + ")"


def bit_wave(bit, vdd12):
    held = HELD >> bit & 1
    level, other = (vdd12, 0) if held else (0, vdd12)
    points = [f"0 {level}"]
    for start, code in GLITCHES:
        if (code >> bit & 1) != held:
            points += [f"{start}n {level}", f"{start + 0.1:.1f}n {other}",
                       f"{start + GLITCH_NS}n {other}", f"{start + GLITCH_NS + 0.1:.1f}n {level}"]
    return "pwl(" + " ".join(points) + ")"


def levels(swapped):
    """The held channel at one end of the range, the glitched-to channels at the other."""
    held, others = (HIGH, LOW) if swapped else (LOW, HIGH)
    return {channel: held if channel == HELD else others for channel in CHANNELS}


def transient_deck(vdd, vdd12, netlist):
    waves = [bit_wave(bit, vdd12) for bit in range(3)]

    # Take longer steps than the gap bench: the delays and glitch peaks move by under 10 ps
    return bbm.two_runs(vdd, vdd12, netlist, waves, levels(False), levels(True), CHANNELS, STOP_NS,
                        ["v(en)"], enable_wave(vdd12), MAX_STEP)


def analyse(folder, tables, swapped):
    """Opening and closing delays from the enable pin, and the largest share reached by each glitch."""
    data = measure.read_columns(folder / ("run_b.dat" if swapped else "run_a.dat"), 5 + 2 * len(CHANNELS))
    time, bits, enable = data[:, 0], data[:, 1:4].T, data[:, -1]
    codes = measure.address_codes(bits, measure.logic_threshold(bits))
    inputs = levels(swapped)

    ratios = {}
    for index, channel in enumerate(CHANNELS):
        table = tables[inputs[channel]]
        gn, gp = data[:, 4 + 2 * index], data[:, 5 + 2 * index]
        ratios[channel] = measure.conductance(table, gn, gp) / bbm.on_conductance(table)

    run = "b" if swapped else "a"
    _, off = measure.switch_delay(time, enable, ratios[HELD], False, EN_FALL_NS / 2 * 1e-9)
    _, on = measure.switch_delay(time, enable, ratios[HELD], True, (EN_FALL_NS + EN_RISE_NS) / 2 * 1e-9)
    print(f"run {run}: channel {HELD} at {inputs[HELD]} V opens {off * 1e9:.2f} ns after en falls "
          f"and closes {on * 1e9:.2f} ns after it rises")

    peaks = []
    for start_ns, code in GLITCHES:
        start, stop = start_ns * 1e-9, (start_ns + WINDOW_NS) * 1e-9
        width = measure.code_duration(time, codes, code, start, stop)
        if abs(width - GLITCH_NS * 1e-9) > 1e-9:
            raise measure.MeasureError(f"the glitch to code {code} lasts {width * 1e9:.2f} ns, not {GLITCH_NS} ns")
        peak = measure.largest_share(time, ratios[code], start, stop)
        print(f"run {run}: glitch to code {code} for {width * 1e9:.2f} ns, channel {code} at {inputs[code]} V "
              f"reaches {peak * 100:.4f}% of its on-conductance")
        peaks.append((f"code {code}, run {run}", peak))
    return off, on, peaks


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])

    bbm.simulate(folder, "table", bbm.table_deck(vdd), settings, "velsel enable")
    tables = {level: bbm.read_table(folder, level) for level in (LOW, HIGH)}

    bbm.simulate(folder, "transient", transient_deck(vdd, vdd12, settings["SIGNOFF_NETLIST"]), settings,
                 "velsel enable")
    results = [analyse(folder, tables, swapped) for swapped in (False, True)]
    off = max(result[0] for result in results)
    on = min(result[1] for result in results)
    where, peak = measure.largest([pair for result in results for pair in result[2]])
    print(f"largest glitch at {where}")
    print(f"toff_ns = {off * 1e9:.3f}")
    print(f"ton_ns = {on * 1e9:.3f}")
    print(f"ton_less_toff_ns = {(on - off) * 1e9:.3f}")
    print(f"glitch_pct = {peak * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"enable: {error}", file=sys.stderr)
        sys.exit(1)
