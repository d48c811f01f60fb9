#!/usr/bin/env python3
"""Velsel datasheet curves"""

import argparse
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from crossings import CrossingError, row_limit, rst_table
from gap_temperature import (FIGURE_SIZE, LIMITS, ROOT, SheetError, check_extracted, load, provenance, read_values,
                             rooted, save_png, simulate, value_at)

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CHANNELS = 8
LOW, HIGH = 0.2, 3.1
SOURCE_OHM = 1e3
BAND = 1e-4
HOLD = 100e-9
TAIL = 0.05


def locked_corners():
    try:
        corners = tomllib.loads((ROOT / LIMITS).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"cannot read the corners of {LIMITS}: {error}") from None
    if not corners:
        raise SheetError(f"{LIMITS} has no corners")
    return [corner["name"] for corner in corners]


def columns(path, count):
    try:
        return measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise SheetError(str(error)) from None


# On-resistance

def ron_curves(path):
    """{channel: (pin, ron, peak, flatness)} from the sweep that the ron bench wrote."""
    data = columns(path, 4 + CHANNELS)
    curves = {}
    for channel in range(CHANNELS):
        rows = data[np.isclose(data[:, 1], channel)]
        if len(rows) < 3:
            raise SheetError(f"{path}: the sweep of channel {channel} is missing")
        source, pin, out = rows[:, 2], rows[:, 3 + channel], rows[:, 3 + CHANNELS]
        try:
            peak, flatness = measure.on_resistance(source, pin, out, SOURCE_OHM, LOW, HIGH)
        except measure.MeasureError as error:
            raise SheetError(f"{path}, channel {channel}: {error}") from None
        order = np.argsort(pin)
        ron = (pin - out) / ((source - pin) / SOURCE_OHM)
        curves[channel] = (pin[order], ron[order], peak, flatness)
    return curves


def worst_channel(curves):
    """Channel with the highest Ron; the lowest channel wins a tie, as in the bench."""
    if not curves:
        raise SheetError("no channel to choose from")
    return max(sorted(curves), key=lambda channel: curves[channel][2])


def agree(name, computed, printed, tolerance):
    """Fail when a figure taken from the sweep differs from the one that the bench printed."""
    if abs(computed - printed) > tolerance:
        raise SheetError(f"{name} is {computed:.4f} from the sweep but {printed:.4f} as printed")


# Settling

def rising_step(path):
    """The 0.2 to 3.1 V step of the settle bench, with its final value and settling time."""
    data = columns(path, 5)
    time, out, bits = data[:, 0], data[:, 1], data[:, 2:5].T
    try:
        times = measure.settling_times(time, out, bits, BAND, TAIL, HOLD)
        steps = measure.stable_steps(time, measure.address_codes(bits, measure.logic_threshold(bits)), HOLD)
    except measure.MeasureError as error:
        raise SheetError(f"{path}: {error}") from None

    # Take the final value over the end of the step, as the bench does
    for (_, _, start, before), (code, edge, _, last), (_, settle) in zip(steps, steps[1:], times):
        span = time[last] - edge
        tail = (time >= time[last] - TAIL * span) & (np.arange(len(time)) <= last)
        final = float(np.mean(out[tail]))
        if final > out[before]:
            window = slice(start, last + 1)
            return {"code": code, "edge": edge, "time": time[window] - edge, "out": out[window], "final": final,
                    "step": final - float(out[before]), "settle": settle, "worst": max(value for _, value in times)}
    raise SheetError(f"{path} holds no rising step")


# Plots

def plot_ron(curves, target):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (channel, (pin, ron, _, _)) in curves.items():
        inside = (pin >= LOW - 0.05) & (pin <= HIGH + 0.05)
        axes.plot(pin[inside], ron[inside], label=f"{corner} (in{channel})")
    axes.set_xlim(LOW, HIGH)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("Ron (Ohm)")
    axes.set_title("On-resistance, highest channel of each corner\nextracted macro, signoff sim at "
                   + ", ".join(curves), fontsize="medium")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save_png(figure, target)


def plot_settle(step, corner, target):
    time, out, final = step["time"] * 1e9, step["out"], step["final"]
    band = BAND * abs(step["step"])
    settle = step["settle"] * 1e9
    shown = (time >= -20) & (time <= 3 * settle)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, height_ratios=[1, 1.4])

    # Draw the whole step
    top.plot(time[shown], out[shown])
    top.set_ylabel("out (V)")
    top.set_title(f"Settling of a 0.2 to 3.1 V step to 0.01%\nextracted macro, signoff sim at {corner}", fontsize="medium")

    # Zoom into the tail around the final value
    bottom.plot(time[shown], (out[shown] - final) * 1e3)
    bottom.axhspan(-band * 1e3, band * 1e3, color="C2", alpha=0.25, label=f"0.01% band (+/-{band * 1e3:.2f} mV)")
    bottom.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    bottom.set_ylabel("out - final (mV)")
    bottom.set_xlabel("time from the address edge (ns)")
    for axes in (top, bottom):
        axes.axvline(settle, color="C3", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    bottom.annotate(f"settled at {settle:.1f} ns", (settle, -6 * band * 1e3), xytext=(4, 0), textcoords="offset points",
                    color="C3", fontsize="small")
    bottom.legend(loc="upper right", fontsize="small")
    bottom.set_xlim(-20, 3 * settle)
    save_png(figure, target)


# Record

def record(target, command, runs, plots, ron, settle):
    made, changed = provenance(runs.values())
    lines = [f".. Generated by ``{command}`` from runs of {made}; rerun it rather than editing this file.", "",
             "Datasheet curves", "================", "",
             "Both plots come from the sign-off testbenches, run by signoff sim on the extracted macro",
             "with mismatch left out. You can rerun them and this page with ``make curves``.", ""]

    # Tabulate Ron
    ron_max, ron_flat = row_limit("ron_max"), row_limit("ron_flat")
    lines += ["On-resistance", "-------------", "",
              "The ron testbench sweeps every input together while one channel is addressed, and Ron is the drop",
              "across the selected switch over its current. Flatness is the spread of Ron over 0.2 to 3.1 V.",
              f"Ron must be {ron_max.text} Ohm and its flatness {ron_flat.text} Ohm. The plot shows, for each corner,",
              "the channel with the highest Ron.", ""]
    lines += rst_table(["Corner", "Ron max (Ohm)", "Channel of Ron max", "Flatness (Ohm)"],
                       [[corner, f"{peak:.4f}", f"in{channel}", f"{flatness:.4f}"]
                        for corner, (peak, channel, flatness) in ron.items()])
    lines += ["", f".. image:: {plots['ron'].name}", "   :alt: Ron against input voltage at the locked corners", ""]

    # Describe the settling
    settle_limit = row_limit("settle")
    text = ("The settle testbench steps the address from 3 to 4 and back, with input 3 at 0.2 V and input 4 at 3.1 V, "
            "and times each step from the address edge until out stays within 0.01% of the step around its final "
            f"value. At {settle['corner']} the slower step settles in {settle['worst'] * 1e9:.3f} ns "
            f"(the limit is {settle_limit.text} ns). The plot shows the rising step, which settles in "
            f"{settle['settle'] * 1e9:.3f} ns.")
    lines += ["Settling", "--------", "", *textwrap.wrap(text, 110), "",
              f".. image:: {plots['settle'].name}", f"   :alt: Settling waveform at {settle['corner']}", ""]

    # List the runs
    lines += ["Runs", "----", ""]
    lines += rst_table(["Plot", "Command", "Commit", "Started (UTC)", "Time (s)"],
                       [[plots[key].name, f"``{shlex.join(run.command)}``", run.commit[:12], run.started, f"{run.seconds:.0f}"]
                        for key, run in runs.items()])
    if changed:
        lines += ["", "These paths were uncommitted when the runs started: " + ", ".join(changed) + "."]
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Velsel datasheet curves")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    parser.add_argument("--ron-plot", required=True, type=Path)
    parser.add_argument("--settle-plot", required=True, type=Path)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()
    out = rooted(arguments.out)
    plots = {"ron": rooted(arguments.ron_plot), "settle": rooted(arguments.settle_plot)}
    command = shlex.join(["python3", str(Path(__file__).resolve().relative_to(ROOT)), *sys.argv[1:]])
    corners = locked_corners()

    # Run the ron bench at every corner and the settle bench at tt
    jobs = {"ron": ("ron_corners", ["ron"], corners), "settle": ("settle_tt", ["settle"], ["tt"])}
    runs = {}
    for key, (name, benches, chosen) in jobs.items():
        runs[key] = load(name, out) if arguments.reuse else simulate(name, out, benches, chosen)
        check_extracted(runs[key], benches[0])

    # Read Ron and check it against what the bench printed
    values = read_values(runs["ron"].values)
    ron, shown = {}, {}
    for corner in corners:
        curves = ron_curves(runs["ron"].folder / "spec" / "ron" / corner / "ron.dat")
        channel = worst_channel(curves)
        flatness = max(curve[3] for curve in curves.values())
        agree(f"ron_max at {corner}", curves[channel][2], value_at(values, "ron_max", corner), 1e-3)
        agree(f"ron_flat at {corner}", flatness, value_at(values, "ron_flat", corner), 1e-3)
        ron[corner] = (value_at(values, "ron_max", corner), channel, value_at(values, "ron_flat", corner))
        shown[corner] = (channel, curves[channel])
        print(f"  {corner}: Ron max {ron[corner][0]:.4f} Ohm (in{channel}), flatness {ron[corner][2]:.4f} Ohm", flush=True)

    # Read the settling step
    step = rising_step(runs["settle"].folder / "spec" / "settle" / "tt" / "settle.dat")
    agree("settle_ns at tt", step["worst"] * 1e9, value_at(read_values(runs["settle"].values), "settle", "tt"), 0.01)
    step["corner"] = "tt"
    print(f"  tt: settle {step['worst'] * 1e9:.3f} ns, rising step {step['settle'] * 1e9:.3f} ns", flush=True)

    # Write the plots and the page
    plot_ron(shown, plots["ron"])
    plot_settle(step, "tt", plots["settle"])
    record(rooted(arguments.record), command, runs, plots, ron, step)
    print("curves: done", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SheetError, CrossingError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
