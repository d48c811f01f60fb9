#!/usr/bin/env python3
"""Velsel supply sequencing"""

import sys
from pathlib import Path

import numpy as np

import bbm
import measure

ROOT = Path(__file__).resolve().parent.parent
INPUTS = [0.2, 3.1, 0.6, 2.7, 1.2, 2.1, 0.3, 1.65]
SOURCE_OHM = 1e3
SPLIT = 44e-6
SETTLED = 0.01


def input_wave(level):
    """Up after vdd33 and down before it, then up again with vdd33 off."""
    return f"pwl(0 0 11u 0 15u {level} 27u {level} 31u 0 47u 0 51u {level} 80u {level})"


def transient_deck(netlist):
    gates = bbm.gate_probes(netlist, range(8))
    sources = [f"v(src{channel})" for channel in range(8)]
    pins = [f"v(in{channel})" for channel in range(8)]
    probes = " ".join(["v(vdd33)", *sources, *pins, *gates])
    lines = [f".include {ROOT}/benches/powerup.spice",
             *[f"vsrc{channel} src{channel} 0 {input_wave(level)}" for channel, level in enumerate(INPUTS)],
             f".save {probes}",
             ".control", "set wr_singlescale",
             "tran 5n 80u 0 20n",
             f"wrdata powerup.dat {probes}", ".endc"]
    return "\n".join(lines)


def allowed_channels(time, supply, vdd, gates, tables):
    """Most channels above 1% of their on-conductance at once, judged where vdd33 has reached its level.

    The conductance table holds at the corner's vdd33 alone. While vdd33 ramps in the allowed order,
    every input is held at 0 V, so no current can pass between two sources then."""
    settled = np.abs(supply - vdd) <= SETTLED * vdd
    if np.count_nonzero(settled) < 10:
        raise measure.MeasureError(f"vdd33 never settles within {SETTLED:.0%} of {vdd} V")
    ratios = []
    for channel, level in enumerate(INPUTS):
        table = tables[level]
        conductance = measure.conductance(table, gates[2 * channel][settled], gates[2 * channel + 1][settled])
        ratios.append(conductance / bbm.on_conductance(table))
    return measure.most_conducting(ratios)


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])

    bbm.simulate(folder, "table", bbm.table_deck(vdd, sorted(set(INPUTS))), settings)
    tables = {level: bbm.read_table(folder, level) for level in set(INPUTS)}

    bbm.simulate(folder, "transient", transient_deck(settings["SIGNOFF_NETLIST"]), settings)
    data = measure.read_columns(folder / "powerup.dat", 2 + 32)
    time, supply = data[:, 0], data[:, 1]
    sources, pins, gates = data[:, 2:10].T, data[:, 10:18].T, data[:, 18:34].T

    # Judge the allowed order by channel conductance, and report the source currents of both orders
    allowed, late = time < SPLIT, time >= SPLIT
    if np.count_nonzero(allowed) < 10 or np.count_nonzero(late) < 10:
        raise measure.MeasureError(f"the record holds too little on one side of {SPLIT * 1e6:g} us")
    channels = allowed_channels(time[allowed], supply[allowed], vdd, gates[:, allowed], tables)
    _, cross = measure.powerup_figures(time[allowed], sources[:, allowed], pins[:, allowed], SOURCE_OHM, 5e-6)
    late_channels, late_cross = measure.powerup_figures(time[late], sources[:, late], pins[:, late], SOURCE_OHM, 5e-6)
    print(f"channels_max = {channels}")
    print(f"cross_ua = {cross * 1e6:.4f}")
    print(f"late_channels_max = {late_channels}")
    print(f"late_cross_ua = {late_cross * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
