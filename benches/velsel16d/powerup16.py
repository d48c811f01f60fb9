#!/usr/bin/env python3
"""Velsel16d supply sequencing"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bbm  # noqa: E402
import gap16  # noqa: E402
import measure  # noqa: E402
import powerup  # noqa: E402

BUSES = gap16.BUSES
CHANNELS = range(16)
CODE = 13
SOURCE_OHM = 1e3

# inp takes velsel's levels and then the same in reverse, inn the level mirrored about 1.65 V
INPUTS = {"p": powerup.INPUTS + powerup.INPUTS[::-1]}
INPUTS["n"] = [round(3.3 - level, 2) for level in INPUTS["p"]]

# Power up and down in the allowed order, then bring vdd33 up last, as velsel's power-up rig does
SUPPLY = "pwl(0 0 10u {vdd} 33u {vdd} 43u 0 55u 0 65u {vdd} 80u {vdd})"
LOGIC = "pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})"


def address(logic):
    return [logic if CODE >> bit & 1 else "0" for bit in range(gap16.BITS)]


def probes(netlist, extra):
    found = gap16.Probes()
    found.add("vdd33", "v(vdd33)")
    for name, expression in extra:
        found.add(name, expression)
    for bus in BUSES:
        found.add_gates(netlist, bus, CHANNELS)
    return found


def transient_probes(netlist):
    extra = [((bus, kind, channel), f"v({kind}{bus}{channel})")
             for bus in BUSES for kind in ("src", "in") for channel in CHANNELS]
    return probes(netlist, extra)


def disabled_probes(netlist):
    return probes(netlist, [("en", "v(en)")])


def transient_deck(netlist):
    inputs = {(bus, channel): powerup.input_wave(INPUTS[bus][channel]) for bus in BUSES for channel in CHANNELS}
    columns = transient_probes(netlist).text()
    lines = [*gap16.rig(SUPPLY, LOGIC, address(LOGIC), inputs, LOGIC),
             f".save {columns}",
             ".control", "set wr_singlescale",
             "tran 5n 80u 0 20n",
             f"wrdata powerup.dat {columns}", ".endc"]
    return "\n".join(lines)


def disabled_deck(netlist):
    """Power-up with en low and a second 1 kOhm source on each bus, once for each level of those sources.

    vdd33 comes up first, then the inputs and the buses' sources, then vdd12 and the address, so
    that the sources are live while the enable shifter still has no vdd12."""
    logic = "pwl(0 0 16u 0 18u {vdd12})"
    inputs = {(bus, channel): f"pwl(0 0 11u 0 15u {INPUTS[bus][channel]})" for bus in BUSES for channel in CHANNELS}
    columns = disabled_probes(netlist).text()
    lines = [*gap16.rig("pwl(0 0 10u {vdd})", logic, address(logic), inputs, "0"),
             f".param outlevel = {powerup.OUT_LEVELS[0]}"]
    for bus in BUSES:
        lines += [f"vout{bus} srcout{bus} 0 pwl(0 0 11u 0 15u {{outlevel}})", f"rout{bus} srcout{bus} out{bus} 1k"]
    lines += [f".save {columns}", ".control", "set wr_singlescale"]
    for index, level in enumerate(powerup.OUT_LEVELS):
        if index:
            lines += [f"alterparam outlevel = {level}", "reset"]
        lines += ["tran 5n 25u 0 20n", f"wrdata disabled_{level}.dat {columns}"]
    return "\n".join(lines + [".endc"])


def gates(signals, bus):
    return [signals[bus, kind, channel] for channel in CHANNELS for kind in ("gn", "gp")]


def sequences(time, signals, vdd, tables):
    """Figures of the allowed order and of vdd33 last, each the worst of both buses.

    The allowed order is judged by channel conductance where vdd33 has settled, and vdd33 last by
    the input currents, as in velsel's power-up bench."""
    allowed, late = time < powerup.SPLIT, time >= powerup.SPLIT
    if np.count_nonzero(allowed) < 10 or np.count_nonzero(late) < 10:
        raise measure.MeasureError(f"the record holds too little on one side of {powerup.SPLIT * 1e6:g} us")
    found = {"channels_max": 0, "cross_ua": 0.0, "late_channels_max": 0, "late_cross_ua": 0.0}
    for bus in BUSES:
        sources = np.array([signals[bus, "src", channel] for channel in CHANNELS])
        pins = np.array([signals[bus, "in", channel] for channel in CHANNELS])
        gated = [gate[allowed] for gate in gates(signals, bus)]
        channels = powerup.allowed_channels(time[allowed], signals["vdd33"][allowed], vdd, gated, tables, INPUTS[bus])
        _, cross = measure.powerup_figures(time[allowed], sources[:, allowed], pins[:, allowed], SOURCE_OHM, 5e-6)
        late_channels, late_cross = measure.powerup_figures(time[late], sources[:, late], pins[:, late], SOURCE_OHM, 5e-6)
        print(f"out{bus}: allowed order, at most {channels} channel(s) conducting and {cross * 1e6:.3f} uA "
              f"into a source; vdd33 last, {late_channels} channel(s) and {late_cross * 1e6:.3f} uA")
        for name, value in zip(found, (channels, cross * 1e6, late_channels, late_cross * 1e6)):
            found[name] = max(found[name], value)
    return found


def disabled(time, signals, vdd, vdd12, tables, level):
    """Most channels conducting at once on either bus with en low and the buses' sources at level.

    The en pin floats a few tenths of a volt up while its buffer has no supply, so it is only
    required to stay below half of vdd12."""
    if np.max(signals["en"]) > 0.5 * vdd12:
        raise measure.MeasureError(f"en rises to {np.max(signals['en']):.2f} V with the buses at {level} V")
    most = 0
    for bus in BUSES:
        channels = powerup.allowed_channels(time, signals["vdd33"], vdd, gates(signals, bus), tables, INPUTS[bus])
        print(f"en low, out{bus} at {level} V: at most {channels} channel(s) conducting")
        most = max(most, channels)
    return most


def main():
    settings = bbm.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vdd12 = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDD12"])
    netlist = settings["SIGNOFF_NETLIST"]

    # Tabulate one switch's conductance at every input level
    levels = sorted(set(INPUTS["p"] + INPUTS["n"]))
    bbm.simulate(folder, "table", bbm.table_deck(vdd, levels), settings, "velsel16d powerup")
    tables = {level: bbm.read_table(folder, level) for level in levels}

    # Power up and down in the allowed order, then with vdd33 last
    bbm.simulate(folder, "transient", transient_deck(netlist), settings, "velsel16d powerup")
    time, signals = transient_probes(netlist).read(folder / "powerup.dat")
    for name, value in sequences(time, signals, vdd, tables).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ua") else f"{name} = {value}")

    # Power up with en low and a source on each bus
    bbm.simulate(folder, "disabled", disabled_deck(netlist), settings, "velsel16d powerup")
    most = 0
    for level in powerup.OUT_LEVELS:
        time, signals = disabled_probes(netlist).read(folder / f"disabled_{level}.dat")
        most = max(most, disabled(time, signals, vdd, vdd12, tables, level))
    print(f"disabled_channels_max = {most}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"powerup16: {error}", file=sys.stderr)
        sys.exit(1)
