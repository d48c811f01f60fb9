#!/usr/bin/env python3
"""Velsel gap against temperature"""

import argparse
import dataclasses
import datetime
import io
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

import datasheet_rows
from crossings import CrossingError, row_limit, rst_table
from datasheet_rows import RowsError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/velsel.toml"
LIMITS = "signoff/velsel.limits.toml"
CORES = 2
TEMPERATURES = [-40, 0, 27, 85, 125]
PROCESSES = {"ss_hot": "slow", "ff_hot": "fast"}
EXTRACTED = "* velsel, extracted by Magic"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
COLOURS = 64


class SheetError(Exception):
    pass


# Runs of signoff sim

@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    command: list
    commit: str = ""
    changed: list = dataclasses.field(default_factory=list)
    started: str = ""
    seconds: float = 0.0
    returncode: int = 0
    output: str = ""

    @property
    def values(self):
        return self.folder / "spec" / "values.csv"


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SheetError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def tree():
    """Commit and uncommitted paths of the checkout."""
    changed = [line[3:].split(" -> ")[-1].strip('"') for line in git("status", "--porcelain=v1").splitlines()]
    return git("rev-parse", "HEAD").strip(), changed


def sim_command(name, out, benches, corners, at=()):
    folder = out / name
    folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    words = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners)]
    for key, values in at:
        words += ["--at", f"{key}=" + ",".join(f"{value:g}" for value in values)]
    return words + ["--samples", "0", "--out", str(folder), "-j", str(CORES)]


def simulate(name, out, benches, corners, at=()):
    """Run signoff sim into out/name, echo what it prints, and keep that beside the runs."""
    run = Run(name, out / name, sim_command(name, out, benches, corners, at))
    run.commit, run.changed = tree()
    run.started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    print(f"{name}: {shlex.join(run.command)}", flush=True)
    begin = time.monotonic()
    process = subprocess.Popen(run.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(f"    {line.rstrip()}", flush=True)
        lines.append(line)
    run.returncode = process.wait()
    run.seconds = time.monotonic() - begin
    run.output = "".join(lines)
    print(f"{name}: exit {run.returncode} after {run.seconds:.0f} s", flush=True)

    # Write the log after the run, since signoff sim empties the folder when it starts
    run.folder.mkdir(parents=True, exist_ok=True)
    header = [f"command: {shlex.join(run.command)}", f"commit: {run.commit}",
              f"changed: {' '.join(run.changed)}", f"started: {run.started}",
              f"seconds: {run.seconds:.1f}", f"exit: {run.returncode}"]
    (run.folder / "sim.out").write_text("\n".join(header) + "\n\n" + run.output)

    # Exit 1 only says that a row missed, so the figures are still read
    if run.returncode not in (0, 1):
        raise SheetError(f"{name}: signoff sim exited with {run.returncode}")
    return run


def load(name, out):
    """A run made earlier, from the log that simulate left beside it."""
    path = out / name / "sim.out"
    try:
        text = path.read_text()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    head, _, output = text.partition("\n\n")
    fields = dict(line.split(": ", 1) if ": " in line else (line.rstrip(":"), "") for line in head.splitlines())
    missing = {"command", "commit", "changed", "started", "seconds", "exit"} - fields.keys()
    if missing:
        raise SheetError(f"{path} lacks {', '.join(sorted(missing))}")
    try:
        run = Run(name, out / name, shlex.split(fields["command"]), fields["commit"], fields["changed"].split(),
                  fields["started"], float(fields["seconds"]), int(fields["exit"]), output)
    except ValueError:
        raise SheetError(f"{path} has a garbled header") from None
    print(f"{name}: reusing the run of {run.started} UTC: {shlex.join(run.command)}", flush=True)
    return run


def provenance(runs):
    """Commit and date of the runs, in words."""
    commits = {run.commit for run in runs}
    if len(commits) != 1:
        raise SheetError("the runs come from different commits: " + ", ".join(sorted(commits)))
    changed = sorted({path for run in runs for path in run.changed})
    state = f"with {len(changed)} uncommitted path{'s' * (len(changed) != 1)}" if changed else "clean"
    dates = sorted(run.started for run in runs)
    return f"commit {commits.pop()[:12]} ({state}), {dates[0]} UTC", changed


# Figures

def read_values(path):
    """{(row, where): value} from a values.csv that signoff sim wrote."""
    try:
        rows = datasheet_rows.read_values(Path(path))
    except RowsError as error:
        raise SheetError(str(error)) from None
    values = {}
    for name, entries in rows.items():
        for entry in entries:
            if (name, entry.where) in values:
                raise SheetError(f"{path}:{entry.line}: {name} at {entry.where} appears twice")
            values[name, entry.where] = entry.value
    if not values:
        raise SheetError(f"{path} holds no figure")
    return values


def parse_where(where):
    """('ss_hot', {'temp': -40.0}) from 'ss_hot temp=-40.0'."""
    corner, *words = where.split()
    conditions = {}
    for word in words:
        key, equals, value = word.partition("=")
        try:
            conditions[key] = float(value)
        except ValueError:
            equals = ""
        if not equals:
            raise SheetError(f"cannot read the conditions of {where!r}")
    return corner, conditions


def value_at(values, row, corner, **conditions):
    """The one value of a row at a corner and conditions."""
    found = [value for (name, where), value in values.items()
             if name == row and parse_where(where) == (corner, {key: float(value) for key, value in conditions.items()})]
    label = " ".join([corner, *(f"{key}={value:g}" for key, value in conditions.items())])
    if len(found) != 1:
        raise SheetError(f"{'no' if not found else len(found)} values of {row} at {label}")
    return found[0]


def check_extracted(run, bench):
    """Fail unless every run of the bench simulated the macro extracted from layout."""
    decks = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        raise SheetError(f"{run.name}: no runs of {bench} in {run.folder}")
    for path in decks:
        if EXTRACTED not in path.read_text(errors="replace").splitlines():
            raise SheetError(f"{path} does not hold the extracted macro velsel")
    return len(decks)


def corner_conditions(name):
    """Process, vdd33 and vdd12 of a locked corner."""
    try:
        corners = tomllib.loads((ROOT / LIMITS).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"cannot read the corners of {LIMITS}: {error}") from None
    for corner in corners:
        if corner.get("name") == name:
            return corner["process"], corner["vdd"], corner.get("params", {})["vdd12"]
    raise SheetError(f"{LIMITS} has no corner {name}")


def gap_table(values, corners, temperatures):
    """{corner: {temperature: gap}} from the bbm_gap rows."""
    return {corner: {temp: value_at(values[corner], "bbm_gap", corner, temp=temp) for temp in temperatures}
            for corner in corners}


def smallest_gap(table):
    """(corner, temperature, gap) of the smallest gap; the first one found wins a tie."""
    found = [(corner, temp, gap) for corner, gaps in table.items() for temp, gap in gaps.items()]
    if not found:
        raise SheetError("no gap to choose from")
    return min(found, key=lambda item: item[2])


# Record and plot

def save_png(figure, target):
    """Write a figure as a PNG of few colours.

    The plots are reduced to a small palette, since anti-aliased curves otherwise make a
    640 x 400 PNG of about 60 KB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    target.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(target, optimize=True)
    print(f"wrote {target} ({target.stat().st_size // 1024} KB)", flush=True)


def plot(table, limit, target):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for (corner, gaps), marker in zip(table.items(), "os"):
        axes.plot(list(gaps), list(gaps.values()), marker=marker, label=f"{PROCESSES[corner]} ({corner} supplies)")
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
    axes.annotate(f"limit {limit:g} ns", (TEMPERATURES[0], limit), xytext=(2, 3), textcoords="offset points",
                  color="C3", fontsize="small")
    axes.set_ylim(0, 1.15 * max(max(gaps.values()) for gaps in table.values()))
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gap (ns)")
    axes.set_title("Break-before-make gap\nextracted macro, signoff sim at " + " and ".join(table), fontsize="medium")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    save_png(figure, target)


def record(target, table, limit, runs, command, plot_name):
    made, changed = provenance(runs.values())
    corner, temp, worst = smallest_gap(table)
    lines = [f".. Generated by ``{command}`` from runs of {made}; rerun it rather than editing this file.", "",
             "Break-before-make gap against temperature", "=========================================", ""]

    # Describe the conditions
    described = []
    for name, kind in PROCESSES.items():
        process, vdd33, vdd12 = corner_conditions(name)
        described.append(f"the {kind} process ({process}) at the supplies of {name} (vdd33 {vdd33:g} V, vdd12 {vdd12:g} V)")
    text = ("The gap is the time from the old switch opening to the new one closing when the address changes, "
            "as the bbm testbench measures it on the extracted macro. Each figure is the smallest of the eight "
            "transitions in one run, with mismatch left out. The table gives " + " and ".join(described)
            + f", with only the temperature moved. The limit is at least {limit:g} ns.")
    lines += textwrap.wrap(text, 110) + [""]

    # Tabulate the gaps
    rows = [[f"{temp:g}", *(f"{table[name][temp]:.3f}" for name in PROCESSES)] for temp in TEMPERATURES]
    lines += rst_table(["Temperature (C)", *(f"Gap, {kind} process (ns)" for kind in PROCESSES.values())], rows)
    verdict = "which meets the limit" if worst >= limit else "which misses the limit"
    lines += ["", f"The smallest gap is {worst:.3f} ns, for the {PROCESSES[corner]} process at {temp:g} C, {verdict}.", "",
              f".. image:: {plot_name}", "   :alt: Gap against temperature at the slow and fast process", ""]

    # List the runs
    lines += ["Runs", "----", "", "You can rerun every simulation and this page with ``make gap-temp``.", ""]
    lines += rst_table(["Process", "Command", "Started (UTC)", "Time (s)"],
                       [[PROCESSES[name], f"``{shlex.join(run.command)}``", run.started, f"{run.seconds:.0f}"]
                        for name, run in runs.items()])
    if changed:
        lines += ["", "These paths were uncommitted when the runs started: " + ", ".join(changed) + "."]
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", flush=True)


def rooted(path):
    return path if path.is_absolute() else ROOT / path


def main():
    parser = argparse.ArgumentParser(description="Velsel gap against temperature")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    parser.add_argument("--plot", required=True, type=Path, help="PNG to write")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()
    out, target, picture = rooted(arguments.out), rooted(arguments.record), rooted(arguments.plot)
    command = shlex.join(["python3", str(Path(__file__).resolve().relative_to(ROOT)), *sys.argv[1:]])

    # Run the gap bench at each process over temperature
    runs = {}
    for corner in PROCESSES:
        name = f"gap_{corner}"
        if arguments.reuse:
            runs[corner] = load(name, out)
        else:
            runs[corner] = simulate(name, out, ["bbm"], [corner], [("temp", TEMPERATURES)])

    # Read the figures
    values = {}
    for corner, run in runs.items():
        count = check_extracted(run, "bbm")
        values[corner] = read_values(run.values)
        print(f"{run.name}: {count} runs on the extracted macro", flush=True)
    table = gap_table(values, PROCESSES, TEMPERATURES)
    for temp in TEMPERATURES:
        print("  " + ", ".join(f"{corner} {temp:g} C: {table[corner][temp]:.3f} ns" for corner in PROCESSES), flush=True)
    limit = row_limit("bbm_gap").low

    # Write the page and the plot
    picture.parent.mkdir(parents=True, exist_ok=True)
    plot(table, limit, picture)
    record(target, table, limit, runs, command, picture.name)
    corner, temp, worst = smallest_gap(table)
    print(f"gap-temp: smallest gap {worst:.3f} ns at {corner}, {temp:g} C", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SheetError, CrossingError) as error:
        print(f"gap-temp: {error}", file=sys.stderr)
        sys.exit(1)
