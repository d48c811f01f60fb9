#!/usr/bin/env python3
"""Velsel datasheet curves"""

import argparse
import shlex
import sys
import textwrap
from pathlib import Path

import numpy as np

from records import (CONFIG, MeasureError, check_extracted, corners, header, load, measure, plt, read_values, rooted,
                     row_limit, rst_table, save_png, section, simulate, value_at)

CHANNELS = 8
LOW, HIGH = 0.2, 3.1
SOURCE_OHM = 1e3
BAND = 1e-4
HOLD = 100e-9
TAIL = 0.05


# On-resistance

def ron_curves(path):
    """{channel: (pin, ron, peak, flatness)} from the sweep that the ron bench wrote."""
    data = measure.read_columns(path, 4 + CHANNELS)
    curves = {}
    for channel in range(CHANNELS):
        rows = data[np.isclose(data[:, 1], channel)]
        if len(rows) < 3:
            raise MeasureError(f"{path}: the sweep of channel {channel} is missing")
        source, pin, out = rows[:, 2], rows[:, 3 + channel], rows[:, 3 + CHANNELS]
        try:
            peak, flatness = measure.on_resistance(source, pin, out, SOURCE_OHM, LOW, HIGH)
        except MeasureError as error:
            raise MeasureError(f"{path}, channel {channel}: {error}") from None
        order = np.argsort(pin)
        ron = (pin - out) / ((source - pin) / SOURCE_OHM)
        curves[channel] = (pin[order], ron[order], peak, flatness)
    return curves


def worst_channel(curves):
    """Channel with the highest Ron; the lowest channel wins a tie, as in the bench."""
    if not curves:
        raise MeasureError("no channel to choose from")
    return max(sorted(curves), key=lambda channel: curves[channel][2])


def agree(name, computed, printed, tolerance):
    """Fail when a figure taken from the sweep differs from the one that the bench printed."""
    if abs(computed - printed) > tolerance:
        raise MeasureError(f"{name} is {computed:.4f} from the sweep but {printed:.4f} as printed")


# Settling

def rising_step(path):
    """The 0.2 to 3.1 V step of the settle bench, with its final value and settling time."""
    data = measure.read_columns(path, 5)
    time, out, bits = data[:, 0], data[:, 1], data[:, 2:5].T
    times = measure.settling_times(time, out, bits, BAND, TAIL, HOLD)
    steps = measure.stable_steps(time, measure.address_codes(bits, measure.logic_threshold(bits)), HOLD)

    # Take the final value over the end of the step, as the bench does
    for (_, _, start, before), (code, edge, _, last), (_, settle) in zip(steps, steps[1:], times):
        span = time[last] - edge
        tail = (time >= time[last] - TAIL * span) & (np.arange(len(time)) <= last)
        final = float(np.mean(out[tail]))
        if final > out[before]:
            window = slice(start, last + 1)
            return {"code": code, "edge": edge, "time": time[window] - edge, "out": out[window], "final": final,
                    "step": final - float(out[before]), "settle": settle, "worst": max(value for _, value in times)}
    raise MeasureError(f"{path} holds no rising step")


# Plots

def plot_ron(curves, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, (channel, (pin, ron, _, _)) in curves.items():
        inside = (pin >= LOW - 0.05) & (pin <= HIGH + 0.05)
        axes.plot(pin[inside], ron[inside], label=f"{name} (in{channel})")
    axes.set_xlim(LOW, HIGH)
    axes.set_ylim(bottom=0)
    axes.set(xlabel="input voltage (V)", ylabel="Ron (Ohm)")
    axes.set_title("On-resistance, highest channel of each corner\nextracted macro, signoff sim at "
                   + ", ".join(curves), fontsize="medium")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save_png(figure, target)


def plot_settle(step, target):
    time, out, final = step["time"] * 1e9, step["out"], step["final"]
    band = BAND * abs(step["step"]) * 1e3
    settle = step["settle"] * 1e9
    shown = (time >= -20) & (time <= 3 * settle)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), height_ratios=[1, 1.4])

    # Draw the whole step
    top.plot(time[shown], out[shown])
    top.set_ylabel("out (V)")
    top.set_title("Settling of a 0.2 to 3.1 V step to 0.01%\nextracted macro, signoff sim at tt", fontsize="medium")

    # Zoom into the tail around the final value
    bottom.plot(time[shown], (out[shown] - final) * 1e3)
    bottom.axhspan(-band, band, color="C2", alpha=0.25, label=f"0.01% band (+/-{band:.2f} mV)")
    bottom.set_ylim(-8 * band, 8 * band)
    bottom.set(ylabel="out - final (mV)", xlabel="time from the address edge (ns)")
    for axes in (top, bottom):
        axes.axvline(settle, color="C3", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    bottom.annotate(f"settled at {settle:.1f} ns", (settle, -6 * band), xytext=(4, 0), textcoords="offset points",
                    color="C3", fontsize="small")
    bottom.legend(loc="upper right", fontsize="small")
    bottom.set_xlim(-20, 3 * settle)
    save_png(figure, target)


def record(target, command, runs, plots, ron, step):
    ron_max, ron_flat, settle_limit = row_limit("ron_max"), row_limit("ron_flat"), row_limit("settle")
    text = ("The settle testbench steps the address from 3 to 4 and back, with input 3 at 0.2 V and input 4 at 3.1 V, "
            "and times each step from the address edge until out stays within 0.01% of the step around its final "
            f"value. At tt the slower step settles in {step['worst'] * 1e9:.3f} ns (the limit is {settle_limit.text} "
            f"ns). The plot shows the rising step, which settles in {step['settle'] * 1e9:.3f} ns.")
    lines = [header(command, runs[0].commit), "",
             *section("Datasheet curves", "="),
             "Both plots come from the sign-off testbenches, run by signoff sim on the extracted macro",
             "with mismatch left out. You can rerun them and this page with ``make curves``.", "",
             *section("On-resistance"),
             "The ron testbench sweeps every input together while one channel is addressed, and Ron is the drop",
             "across the selected switch over its current. Flatness is the spread of Ron over 0.2 to 3.1 V.",
             f"Ron must be {ron_max.text} Ohm and its flatness {ron_flat.text} Ohm. The plot shows, for each corner,",
             "the channel with the highest Ron.", "",
             *rst_table(["Corner", "Ron max (Ohm)", "Channel of Ron max", "Flatness (Ohm)"],
                        [[name, f"{peak:.4f}", f"in{channel}", f"{flatness:.4f}"]
                         for name, (peak, channel, flatness) in ron.items()]),
             "", f".. image:: {plots['ron'].name}", "   :alt: Ron against input voltage at the locked corners", "",
             *section("Settling"), *textwrap.wrap(text, 110), "",
             f".. image:: {plots['settle'].name}", "   :alt: Settling waveform at tt", "",
             "The runs were::", "", *(f"   {shlex.join(run.command)}" for run in runs), ""]
    target.write_text("\n".join(lines))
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
    command = shlex.join(["python3", "tools/plot_curves.py", *sys.argv[1:]])
    names = list(corners())

    # Run the ron bench at every corner and the settle bench at tt
    runs = []
    for name, bench, chosen in [("ron_corners", "ron", names), ("settle_tt", "settle", ["tt"])]:
        words = [CONFIG, bench, "--corner", ",".join(chosen), "--samples", "0"]
        runs.append(load(name, out) if arguments.reuse else simulate(name, out, words))
        check_extracted(runs[-1], bench)
    if len({run.commit for run in runs}) != 1:
        raise MeasureError("the runs come from different commits: " + ", ".join(run.commit for run in runs))

    # Read Ron and check it against what the bench printed
    values = read_values(runs[0].values)
    ron, shown = {}, {}
    for name in names:
        curves = ron_curves(runs[0].folder / "spec" / "ron" / name / "ron.dat")
        channel = worst_channel(curves)
        peak, flatness = value_at(values, "ron_max", name), value_at(values, "ron_flat", name)
        agree(f"ron_max at {name}", curves[channel][2], peak, 1e-3)
        agree(f"ron_flat at {name}", max(curve[3] for curve in curves.values()), flatness, 1e-3)
        ron[name], shown[name] = (peak, channel, flatness), (channel, curves[channel])
        print(f"  {name}: Ron max {peak:.4f} Ohm (in{channel}), flatness {flatness:.4f} Ohm", flush=True)

    # Read the settling step
    step = rising_step(runs[1].folder / "spec" / "settle" / "tt" / "settle.dat")
    agree("settle_ns at tt", step["worst"] * 1e9, value_at(read_values(runs[1].values), "settle", "tt"), 0.01)
    print(f"  tt: settle {step['worst'] * 1e9:.3f} ns, rising step {step['settle'] * 1e9:.3f} ns", flush=True)

    # Write the plots and the page
    plot_ron(shown, plots["ron"])
    plot_settle(step, plots["settle"])
    record(rooted(arguments.record), command, runs, plots, ron, step)
    print("curves: done", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
