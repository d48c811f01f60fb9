#!/usr/bin/env python3
"""Velsel gap against temperature"""

import argparse
import shlex
import sys
import textwrap
from pathlib import Path

from records import (CONFIG, MeasureError, check_extracted, corners, header, load, plt, read_values, rooted, row_limit,
                     rst_table, save_png, section, simulate, value_at)

TEMPERATURES = [-40, 0, 27, 85, 125]
PROCESSES = {"ss_hot": "slow", "ff_hot": "fast"}


def gap_table(values, names, temperatures):
    """{corner: {temperature: gap}} from the bbm_gap rows."""
    return {name: {temp: value_at(values[name], "bbm_gap", name, temp=temp) for temp in temperatures} for name in names}


def smallest_gap(table):
    """(corner, temperature, gap) of the smallest gap; the first one found wins a tie."""
    found = [(name, temp, gap) for name, gaps in table.items() for temp, gap in gaps.items()]
    if not found:
        raise MeasureError("no gap to choose from")
    return min(found, key=lambda item: item[2])


def plot(table, limit, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (name, gaps), marker in zip(table.items(), "os"):
        axes.plot(list(gaps), list(gaps.values()), marker=marker, label=f"{PROCESSES[name]} ({name} supplies)")
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
    axes.annotate(f"limit {limit:g} ns", (TEMPERATURES[0], limit), xytext=(2, 3), textcoords="offset points",
                  color="C3", fontsize="small")
    axes.set_ylim(0, 1.15 * max(max(gaps.values()) for gaps in table.values()))
    axes.set_xticks(TEMPERATURES)
    axes.set(xlabel="temperature (C)", ylabel="gap (ns)")
    axes.set_title("Break-before-make gap\nextracted macro, signoff sim at " + " and ".join(table), fontsize="medium")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    save_png(figure, target)


def record(target, table, limit, runs, command, plot_name):
    locked = corners()
    described = [f"the {kind} process ({locked[name]['process']}) at the supplies of {name} "
                 f"(vdd33 {locked[name]['vdd']:g} V, vdd12 {locked[name]['params']['vdd12']:g} V)"
                 for name, kind in PROCESSES.items()]
    text = ("The gap is the time from the old switch opening to the new one closing when the address changes, "
            "as the bbm testbench measures it on the extracted macro. Each figure is the smallest of the eight "
            "transitions in one run, with mismatch left out. The table gives " + " and ".join(described)
            + f", with only the temperature moved. The limit is at least {limit:g} ns.")
    corner, worst_temp, worst = smallest_gap(table)
    summary = (f"The smallest gap is {worst:.3f} ns, for the {PROCESSES[corner]} process at {worst_temp:g} C, which "
               + ("meets" if worst >= limit else "misses") + " the limit.")
    lines = [header(command, runs[0].commit), "",
             *section("Break-before-make gap against temperature", "="),
             *textwrap.wrap(text, 110), "",
             *rst_table(["Temperature (C)", *(f"Gap, {kind} process (ns)" for kind in PROCESSES.values())],
                        [[f"{temp:g}", *(f"{table[name][temp]:.3f}" for name in PROCESSES)] for temp in TEMPERATURES]),
             "", summary, "",
             f".. image:: {plot_name}", "   :alt: Gap against temperature at the slow and fast process", "",
             "You can rerun the simulations and this page with ``make gap-temp``. The runs were::", "",
             *(f"   {shlex.join(run.command)}" for run in runs), ""]
    target.write_text("\n".join(lines))
    print(f"wrote {target}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Velsel gap against temperature")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    parser.add_argument("--plot", required=True, type=Path, help="PNG to write")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()
    out, picture = rooted(arguments.out), rooted(arguments.plot)
    command = shlex.join(["python3", "tools/gap_temperature.py", *sys.argv[1:]])

    # Run the gap bench at each process over temperature
    runs, values = [], {}
    for name in PROCESSES:
        temps = ",".join(f"{temp:g}" for temp in TEMPERATURES)
        words = [CONFIG, "bbm", "--corner", name, "--at", f"temp={temps}", "--samples", "0"]
        run = load(f"gap_{name}", out) if arguments.reuse else simulate(f"gap_{name}", out, words)
        check_extracted(run, "bbm")
        values[name] = read_values(run.values)
        runs.append(run)
    if len({run.commit for run in runs}) != 1:
        raise MeasureError("the runs come from different commits: " + ", ".join(run.commit for run in runs))

    # Tabulate, plot and record
    table = gap_table(values, PROCESSES, TEMPERATURES)
    for temp in TEMPERATURES:
        print("  " + ", ".join(f"{name} {temp:g} C: {table[name][temp]:.3f} ns" for name in PROCESSES), flush=True)
    limit = row_limit("bbm_gap").low
    plot(table, limit, picture)
    record(rooted(arguments.record), table, limit, runs, command, picture.name)
    name, temp, worst = smallest_gap(table)
    print(f"gap-temp: smallest gap {worst:.3f} ns at {name}, {temp:g} C", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"gap-temp: {error}", file=sys.stderr)
        sys.exit(1)
