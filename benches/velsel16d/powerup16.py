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
OUT_LEVELS = {"p": 0.2, "n": 3.1}

# inp takes velsel's levels and then the same in reverse, inn the level mirrored about 1.65 V
INPUTS = {"p": powerup.INPUTS + powerup.INPUTS[::-1]}
INPUTS["n"] = [round(3.3 - level, 2) for level in INPUTS["p"]]

# Up and down in the allowed order: vdd33, then the inputs, then vdd12 and the address
SUPPLY = "pwl(0 0 10u {vdd} 33u {vdd} 43u 0 44u 0)"
LOGIC = "pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 44u 0)"
STOP = "44u"


def input_wave(level):
    return f"pwl(0 0 11u 0 15u {level} 27u {level} 31u 0 44u 0)"


def address(logic):
    return [logic if CODE >> bit & 1 else "0" for bit in range(gap16.BITS)]


def probes(netlist, extra):
    found = gap16.Probes()
    found.add("vdd33", "v(vdd33)")
    for name, expression in extra:
        found.add(name, expression)
    for bus in BUSES:
        gates = iter(gap16.gate_probes(netlist, bus, CHANNELS))
        for channel in CHANNELS:
            found.add((bus, "gn", channel), next(gates))
            found.add((bus, "gp", channel), next(gates))
    return found


def transient_probes(netlist):
    extra = [((bus, kind, channel), f"v({kind}{bus}{channel})")
             for bus in BUSES for kind in ("src", "in") for channel in CHANNELS]
    return probes(netlist, extra)


def disabled_probes(netlist):
    return probes(netlist, [("en", "v(en)")])


def deck(setup, columns, stop, name):
    lines = [*setup,
             f".save {columns}",
             ".control", "set wr_singlescale",
             f"tran 5n {stop} 0 20n",
             f"wrdata {name} {columns}", ".endc"]
    return "\n".join(lines)


def transient_deck(netlist):
    inputs = {(bus, channel): input_wave(INPUTS[bus][channel]) for bus in BUSES for channel in CHANNELS}
    setup = gap16.rig(SUPPLY, LOGIC, address(LOGIC), inputs, LOGIC)
    return deck(setup, transient_probes(netlist).text(), STOP, "powerup.dat")


def disabled_deck(netlist):
    """Power-up with en low and a second 1 kOhm source on each bus, outp at 0.2 V and outn at 3.1 V.

    vdd33 comes up first, then the inputs and the buses' sources, then vdd12 and the address, so
    that the sources are live while the enable shifter still has no vdd12. inn mirrors inp and
    outn mirrors outp, so outn stands for outp's run with its source at 3.1 V."""
    logic = "pwl(0 0 16u 0 18u {vdd12})"
    inputs = {(bus, channel): f"pwl(0 0 11u 0 15u {INPUTS[bus][channel]})" for bus in BUSES for channel in CHANNELS}
    setup = gap16.rig("pwl(0 0 10u {vdd})", logic, address(logic), inputs, "0")
    for bus, level in OUT_LEVELS.items():
        setup += [f"vout{bus} srcout{bus} 0 pwl(0 0 11u 0 15u {level})", f"rout{bus} srcout{bus} out{bus} 1k"]
    return deck(setup, disabled_probes(netlist).text(), "25u", "disabled.dat")


def gates(signals, bus):
    return [signals[bus, kind, channel] for channel in CHANNELS for kind in ("gn", "gp")]


def allowed(time, signals, vdd, tables):
    """Most channels conducting at once on either bus, and the largest current that an input source sinks."""
    most, cross = 0, 0.0
    for bus in BUSES:
        channels = powerup.allowed_channels(time, signals["vdd33"], vdd, gates(signals, bus), tables, INPUTS[bus])
        sources = [signals[bus, "src", channel] for channel in CHANNELS]
        pins = [signals[bus, "in", channel] for channel in CHANNELS]
        _, current = measure.powerup_figures(time, sources, pins, SOURCE_OHM, 5e-6)
        print(f"allowed order, out{bus}: at most {channels} channel(s) conducting, "
              f"largest source current {current * 1e6:.3f} uA")
        most, cross = max(most, channels), max(cross, current)
    return most, cross


def disabled(time, signals, vdd, vdd12, tables):
    """Most channels conducting at once on either bus with en low.

    The en pin floats a few tenths of a volt up while its buffer has no supply, so it is only
    required to stay below half of vdd12."""
    if np.max(signals["en"]) > 0.5 * vdd12:
        raise measure.MeasureError(f"en rises to {np.max(signals['en']):.2f} V")
    most = 0
    for bus in BUSES:
        channels = powerup.allowed_channels(time, signals["vdd33"], vdd, gates(signals, bus), tables, INPUTS[bus])
        print(f"en low, out{bus} at {OUT_LEVELS[bus]} V: at most {channels} channel(s) conducting")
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

    # Power up and down in the allowed order
    bbm.simulate(folder, "transient", transient_deck(netlist), settings, "velsel16d powerup")
    time, signals = transient_probes(netlist).read(folder / "powerup.dat")
    channels, cross = allowed(time, signals, vdd, tables)
    print(f"channels_max = {channels}")
    print(f"cross_ua = {cross * 1e6:.4f}")

    # Power up with en low and a source on each bus
    bbm.simulate(folder, "disabled", disabled_deck(netlist), settings, "velsel16d powerup")
    time, signals = disabled_probes(netlist).read(folder / "disabled.dat")
    print(f"disabled_channels_max = {disabled(time, signals, vdd, vdd12, tables)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"powerup16: {error}", file=sys.stderr)
        sys.exit(1)
