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
OUT_LEVELS = [0.2, 3.1]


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


def disabled_deck(netlist):
    """Power-up with en low and a second source on out, once for each level of that source.

    vdd33 comes up first, then the inputs and out, then vdd12 and the address, so that the
    sources are live while the enable shifter still has no vdd12."""
    gates = bbm.gate_probes(netlist, range(8))
    probes = " ".join(["v(vdd33)", "v(en)", *gates])
    logic = "pwl(0 0 16u 0 18u {vdd12})"
    lines = [f".include {ROOT}/benches/rig.spice",
             f".param outlevel = {OUT_LEVELS[0]}",
             "vdd33 vdd33 0 pwl(0 0 10u {vdd})",
             f"vdd12 vdd12 0 {logic}", f"vlogic logic 0 {logic}",
             f"vad0 ad0 0 {logic}", "vad1 ad1 0 0", f"vad2 ad2 0 {logic}", "vaden aden 0 0",
             *[f"vsrc{channel} src{channel} 0 pwl(0 0 11u 0 15u {level})" for channel, level in enumerate(INPUTS)],
             "vout srcout 0 pwl(0 0 11u 0 15u {outlevel})", "rout srcout out 1k",
             "rload out 0 10k", "cload out 0 5p",
             f".save {probes}",
             ".control", "set wr_singlescale"]
    for index, level in enumerate(OUT_LEVELS):
        if index:
            lines += [f"alterparam outlevel = {level}", "reset"]
        lines += ["tran 5n 25u 0 20n", f"wrdata disabled_{level}.dat {probes}"]
    return "\n".join(lines + [".endc"])


def allowed_channels(time, supply, vdd, gates, tables, inputs=INPUTS):
    """Most channels above 1% of their on-conductance at once, judged where vdd33 has reached its level.

    The conductance table holds at the corner's vdd33 alone, so the vdd33 ramp is not judged. While
    vdd33 ramps, every channel conducts for a moment until the delay cells' capacitors have charged,
    and this bench holds every input at 0 V then."""
    settled = np.abs(supply - vdd) <= SETTLED * vdd
    if np.count_nonzero(settled) < 10:
        raise measure.MeasureError(f"vdd33 never settles within {SETTLED:.0%} of {vdd} V")
    ratios = []
    for channel, level in enumerate(inputs):
        table = tables[level]
        conductance = measure.conductance(table, gates[2 * channel][settled], gates[2 * channel + 1][settled])
        ratios.append(conductance / bbm.on_conductance(table))
    return measure.most_conducting(ratios)


def disabled_channels(folder, level, vdd, vdd12, tables):
    """Most channels conducting at once in the disabled power-up with out at level.

    The en pin floats a few tenths of a volt up while its buffer has no supply, so it is only
    required to stay below half of vdd12."""
    data = measure.read_columns(folder / f"disabled_{level}.dat", 3 + 16)
    time, supply, enable, gates = data[:, 0], data[:, 1], data[:, 2], data[:, 3:19].T
    if np.max(enable) > 0.5 * vdd12:
        raise measure.MeasureError(f"en rises to {np.max(enable):.2f} V with out at {level} V")
    channels = allowed_channels(time, supply, vdd, gates, tables)
    print(f"en low, out at {level} V: at most {channels} channel(s) conducting")
    return channels


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])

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

    # Power up with en low and a source on out
    bbm.simulate(folder, "disabled", disabled_deck(settings["SIGNOFF_NETLIST"]), settings)
    disabled = [disabled_channels(folder, level, vdd, vdd12, tables) for level in OUT_LEVELS]
    print(f"disabled_channels_max = {max(disabled)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
