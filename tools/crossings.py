#!/usr/bin/env python3
"""Velsel crossings run"""

import argparse
import dataclasses
import datetime
import hashlib
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = "signoff/velsel.toml"
PASSIVE = "benches/crossings.toml"
SAMPLES = 20
SEED = 0
CORES = 2

FIGURES = {
    "ls": ["tpd_rise_ns", "tpd_fall_ns", "out_high_v", "out_low_v"],
    "lsen": ["hold_out_rel", "hold_out_max_v", "release_vdd12_v", "tpd_rise_ns", "tpd_fall_ns"],
    "dec": ["errors", "tpd_ns", "overlap_ns", "pu_enabled", "pu_code"],
    "bbmcell": ["t_close_ns", "t_open_ns", "t_reclose_ns", "glitch_v", "iq_ua"],
    "drv": ["t_open_ns", "t_close_ns", "skew_ns"],
    "tg": ["ron_max_ohm", "ron_flat_ohm", "ron_mid_ohm", "ron_end_ohm", "hd2_slope_ohm_per_v",
           "c_off_ff", "c_drain_ff", "thd_dbc", "hd2_dbc", "hd3_dbc"],
    "bbm": ["gap_ns"],
    "leak": ["leak_na", "off_leak_na", "error_mv"],
}

BLOCKS = {
    "ls": "level shifter",
    "lsen": "enable shifter",
    "dec": "shifters and decoder",
    "bbmcell": "delay cell",
    "drv": "gate driver",
    "tg": "switch",
    "bbm": "whole circuit, gap",
    "leak": "whole circuit, leakage at 125 C",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\w+)=(?:(none)|({NUMBER})|({NUMBER})\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?)$")


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Crossing:
    key: str
    title: str
    process: str
    vdd33: float
    vdd12: float
    temp: int
    reach: str


@dataclasses.dataclass
class Case:
    crossing: Crossing
    bench: str
    corner: str
    config: str
    samples: int = 0
    at: tuple = ()

    @property
    def name(self):
        return f"{self.crossing.key}-{self.corner}-{self.bench}" + f"-{self.samples}samples" * bool(self.samples)

    def command(self, out):
        folder = out / self.name
        folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value:g}"]
        words += ["--samples", str(self.samples)]
        if self.samples:
            words += ["--seed", str(SEED)]
        return words + ["--out", str(folder), "-j", str(CORES)]


@dataclasses.dataclass
class Figure:
    name: str
    numbers: list
    text: str
    sigma: str = ""


@dataclasses.dataclass
class Group:
    label: str
    mismatch: bool
    figures: dict = dataclasses.field(default_factory=dict)
    fault: str = ""


@dataclasses.dataclass
class Outcome:
    case: Case
    command: list
    groups: list = dataclasses.field(default_factory=list)
    source: str = ""
    layouts: list = dataclasses.field(default_factory=list)
    fault: str = ""
    overall: str = ""
    seconds: float = 0.0


SLOW_COLD = Crossing("slow-cold", "Slow, cold, shifter worst", "ss, res and cap wcs", 3.465, 1.08, -40,
                     "ss_cold with vdd33 moved to 3.465 V; its vdd12 is already 1.08 V")
FAST_HOT = Crossing("fast-hot", "Fast, hot, low supply", "ff, res and cap bcs", 3.135, 1.08, 125,
                    "ff_hot with vdd33 moved to 3.135 V; vdd12 is moved to 1.08 V only for the gap and leakage benches, "
                    "the decks of this crossing with a 1.2 V domain (signoff refuses a condition that a deck does not use)")
PASSIVES = Crossing("passives", "Passives against transistors",
                    "ss with res and cap bcs, ff with res and cap wcs", 3.3, 1.2, 27,
                    "two corners of the configuration that only signoff sim reads, ss_passive_fast and ff_passive_slow; "
                    "the bipolar models follow the MOS process")

CASES = [
    Case(SLOW_COLD, "ls", "ss_cold", LOCKED, at=(("vdd", 3.465),)),
    Case(SLOW_COLD, "lsen", "ss_cold", LOCKED, at=(("vdd", 3.465),)),
    Case(SLOW_COLD, "dec", "ss_cold", LOCKED, at=(("vdd", 3.465),)),
    Case(SLOW_COLD, "bbmcell", "ss_cold", LOCKED, at=(("vdd", 3.465),)),
    Case(SLOW_COLD, "dec", "ss_cold", LOCKED, SAMPLES, at=(("vdd", 3.465),)),
    Case(FAST_HOT, "bbmcell", "ff_hot", LOCKED, SAMPLES, at=(("vdd", 3.135),)),
    Case(FAST_HOT, "bbm", "ff_hot", LOCKED, SAMPLES, at=(("vdd", 3.135), ("vdd12", 1.08))),
    Case(FAST_HOT, "drv", "ff_hot", LOCKED, at=(("vdd", 3.135),)),
    Case(FAST_HOT, "tg", "ff_hot", LOCKED, at=(("vdd", 3.135),)),
    Case(FAST_HOT, "leak", "ff_hot", LOCKED, at=(("vdd", 3.135), ("vdd12", 1.08), ("temp", 125))),
    Case(PASSIVES, "bbmcell", "ss_passive_fast", PASSIVE),
    Case(PASSIVES, "bbmcell", "ff_passive_slow", PASSIVE),
    Case(PASSIVES, "tg", "ss_passive_fast", PASSIVE),
    Case(PASSIVES, "tg", "ff_passive_slow", PASSIVE),
]


# Limits

@dataclasses.dataclass
class Limit:
    text: str
    low: float = -math.inf
    high: float = math.inf
    below_high: bool = False

    def holds(self, numbers):
        if self.below_high:
            return all(self.low <= number < self.high for number in numbers)
        return all(self.low <= number <= self.high for number in numbers)


def row_limit(name):
    """The bounds of one [[spec]] row of the whole circuit's configuration or the limits that it includes."""
    rows = []
    for path in (ROOT / LOCKED, ROOT / "signoff" / "velsel.limits.toml"):
        try:
            rows += tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read the rows of {path}: {error}") from error
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not {"min", "max"} & found[0].keys():
        raise CrossingError(f"no single row {name} with a bound")
    low, high = found[0].get("min", -math.inf), found[0].get("max", math.inf)
    if "min" in found[0] and "max" in found[0]:
        text = f"{low:g} to {high:g}"
    else:
        text = f"at least {low:g}" if "min" in found[0] else f"at most {high:g}"
    return Limit(text, low, high)


def limits(case, figures):
    vdd33 = case.crossing.vdd33
    band = 0.1 * vdd33
    found = {
        "ls": {
            "out_high_v": Limit(f"within 10% of vdd33 ({vdd33 - band:.3f} to {vdd33 + band:.3f})", vdd33 - band, vdd33 + band),
            "out_low_v": Limit(f"0 V within 10% of vdd33 ({-band:.3f} to {band:.3f})", -band, band),
        },
        "lsen": {
            "hold_out_rel": row_limit("lsen_hold"),
            "hold_out_max_v": row_limit("lsen_hold_level"),
            "release_vdd12_v": row_limit("lsen_release"),
            "tpd_rise_ns": row_limit("lsen_rise"),
            "tpd_fall_ns": row_limit("lsen_fall"),
        },
        "dec": {"errors": Limit("0", 0, 0), "pu_enabled": Limit("at most 1", high=1)},
        "bbmcell": {
            "t_close_ns": row_limit("bbm_close_window"),
            "glitch_v": Limit("below 0.3", high=0.3, below_high=True),
        },
        "drv": {"t_close_ns": Limit("at most 5", high=5)},
        "tg": {
            "ron_max_ohm": row_limit("ron_max"),
            "ron_flat_ohm": row_limit("ron_flat"),
            "thd_dbc": row_limit("thd"),
        },
        "bbm": {"gap_ns": row_limit("bbm_gap")},
        "leak": {
            "leak_na": row_limit("leak_hot"),
            "off_leak_na": row_limit("enable_off_leak"),
            "error_mv": row_limit("leak_error"),
        },
    }[case.bench]

    # Hold the opening edge ahead of the closing one
    if case.bench == "drv":
        close = figures.get("t_close_ns")
        bound = min(close.numbers) if close and close.numbers else -math.inf
        found["t_open_ns"] = Limit("below t_close_ns, and at most 5", high=min(bound, 5), below_high=bound <= 5)
    return found


# Running

def parse_summary(text):
    """Figures of one signoff sim summary, or None where the summary reports a failure."""
    text = re.sub(r" and \d+ more$", "", text.strip())
    figures = {}
    for word in text.split(", "):
        match = VALUE.match(word)
        if not match:
            return None
        name, none, single, lowest, highest, sigma = match.groups()
        if none:
            figures[name] = Figure(name, [], "none")
        elif single is not None:
            figures[name] = Figure(name, [float(single)], single)
        else:
            figures[name] = Figure(name, [float(lowest), float(highest)], f"{lowest} to {highest}", sigma or "")
    return figures


def read_output(outcome, text):
    """Figures of each group that signoff sim printed, and the netlists it names."""
    case = outcome.case
    for line in text.splitlines():
        if line.startswith("Not a sign-off. "):
            outcome.source = line.removeprefix("Not a sign-off. ").split("; runs in ")[0]
            continue
        if not line.startswith(f"{case.bench} {case.corner}") or ": " not in line:
            continue
        label, summary = line.split(": ", 1)
        group = Group(label, label.endswith(" mismatch"))
        figures = parse_summary(summary)
        if figures is None:
            group.fault = summary
        else:
            group.figures = figures

        # Mark a figure that every sample gave alike
        for figure in group.figures.values():
            if group.mismatch and len(figure.numbers) == 1:
                figure.sigma = "0"
        outcome.groups.append(group)


def case_fault(outcome, returncode, text):
    """Why the case as a whole could not run, or ''."""
    case = outcome.case
    if returncode not in (0, 1):
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        return f"signoff sim exited with {returncode}: {tail[0]}"
    if not outcome.groups:
        return "signoff sim printed no figures for this bench"
    if case.samples and not any(group.mismatch for group in outcome.groups):
        return f"no mismatch run, though {case.samples} samples were asked for"
    if not outcome.source:
        return "signoff sim did not say which netlists it simulated"
    return ""


def group_faults(outcome):
    """Runs that failed, and figures that have no value."""
    problems = []
    for group in outcome.groups:
        if group.fault:
            problems.append(f"{group.label}: {group.fault}")
            continue
        missing = [name for name in FIGURES[outcome.case.bench]
                   if not group.figures.get(name) or not group.figures[name].numbers]
        if missing:
            problems.append(f"{group.label}: no value for {', '.join(missing)}")
    return problems


def layout_netlists(folder):
    """Netlists of the run that are not schematics, with their first line."""
    found = []
    for path in sorted((folder / "netlists").glob("*.spice")):
        if ".schematic." not in path.name:
            first = next(iter(path.read_text(errors="replace").splitlines()), "").lstrip("* ").strip()
            found.append(first if first.startswith(path.stem) else f"{path.stem} ({first})" if first else path.stem)
    return found


def run_case(case, out):
    outcome = Outcome(case, case.command(out))
    started = time.monotonic()
    done = subprocess.run(outcome.command, cwd=ROOT, capture_output=True, text=True)
    outcome.seconds = time.monotonic() - started
    text = done.stdout + done.stderr
    read_output(outcome, done.stdout)
    outcome.layouts = layout_netlists(out / case.name)
    outcome.overall = case_fault(outcome, done.returncode, text)
    outcome.fault = "; ".join(filter(None, [outcome.overall, *group_faults(outcome)]))

    # Keep what signoff printed beside its runs, since it empties the folder first
    folder = out / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(shlex.join(outcome.command) + "\n" + text)
    return outcome


# State of the tree

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def blob(path):
    full = ROOT / path
    if not full.is_file():
        return "deleted"
    return hashlib.sha1(b"blob %d\0" % full.stat().st_size + full.read_bytes()).hexdigest()


def tree_state(record):
    """Commit, the uncommitted paths with their blob ids, and the netlists' blob ids."""
    changed = {}
    for line in git("status", "--porcelain=v1", "--untracked-files=all").splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        if path != record:
            changed[path] = (line[:2].strip(), blob(path))
    built = sorted((ROOT / "build").glob("*.spice")) + sorted((ROOT / "build" / "gds").glob("*.gds"))
    netlists = {str(path.relative_to(ROOT)): blob(path.relative_to(ROOT)) for path in built}
    return git("rev-parse", "HEAD").strip(), changed, netlists


# Record

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * -" if index == 0 else "     -") + (f" {cell}" if str(cell) else ""))
    return lines


def judge(case, group):
    """Rows of figure, value, sigma, limit and result for one group, and its missed figures."""
    rows, missed = [], []
    bounds = limits(case, group.figures)
    for name in FIGURES[case.bench]:
        figure = group.figures.get(name)
        limit = bounds.get(name)
        if not figure or not figure.numbers:
            rows.append([name, figure.text if figure else "not printed", "", limit.text if limit else "none", "failed"])
            missed.append(name)
            continue
        if not limit:
            result = "recorded"
        elif limit.holds(figure.numbers):
            result = "met"
        else:
            result = "missed"
            missed.append(name)
        rows.append([name, figure.text, figure.sigma, limit.text if limit else "none", result])
    return rows, missed


def run_label(case, group):
    return f"{case.corner}, {case.samples} samples" if group.mismatch else f"{case.corner}, nominal"


def record(path, outcomes, command, started, finished, before, after):
    head, changed, netlists = before
    lines = [
        ".. Generated by tools/crossings.py; rerun it rather than editing this file.",
        f".. Command: {command}",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners of Velsel hold both supplies at the same end of their range. Three combinations",
        "that none of them reaches are run here outside CI, each with the shortest block bench of every",
        "block that it bears on. Every figure is shown, failures too, with the limit that it is held to.",
        "You can rerun the whole record with ``make crossings``, which writes each run to its own folder",
        "under build/crossings/ and then rewrites this page.",
        "",
        "Run",
        "---",
        "",
    ]
    sources = [outcome.source for outcome in outcomes if outcome.source]
    extracted = [outcome.case.name for outcome in outcomes if outcome.layouts]
    if not sources:
        source = "unknown: no case said which netlists it simulated"
    elif all(source.startswith("Schematic of ") for source in sources):
        source = "schematic netlists of the cells that signoff sim names for each case (listed below)"
        if extracted:
            source += f", and in {', '.join(extracted)} also the netlists extracted from layout that the case lists"
    else:
        source = "mixed, as listed below for each case"
    tree = "clean" if not changed else "uncommitted changes, listed below"
    if after != before:
        tree += ", and it changed while the cases ran"
    rows = [
        ["Command", f"``{command}``"],
        ["Commit", head],
        ["Working tree", tree],
        ["Started (UTC)", started],
        ["Finished (UTC)", finished],
        ["Source of the figures", source],
        ["Mismatch", f"{SAMPLES} samples with ``--seed {SEED}``, the draw that the sampled rows of signoff run use"],
        ["Cores", f"{CORES} (``-j {CORES}``), one case at a time"],
    ]
    lines += rst_table(["Item", "Value"], rows, [20, 80])

    # List the netlists of each case
    lines += ["", "Each case ends with a line from signoff sim that names the schematic netlists it simulated.",
              "A cell drawn and extracted from layout is not named there, so its netlist is listed from the run folder:", ""]
    lines += rst_table(["Case", "As signoff sim printed it", "From layout"],
                       [[outcome.case.name, outcome.source or "not printed", ", ".join(outcome.layouts) or "none"]
                        for outcome in outcomes])

    # List the uncommitted paths
    if changed:
        lines += ["", "The tree held these uncommitted paths when the run started (blob ids as ``git hash-object`` gives them):", ""]
        lines += rst_table(["Path", "Git status", "Blob"], [[path, state, sha[:12]] for path, (state, sha) in sorted(changed.items())])
    lines += ["", "The netlists and layout in build/ before the run:", ""]
    lines += rst_table(["File", "Blob"], [[path, sha[:12]] for path, sha in netlists.items()])
    if after != before:
        moved = sorted({path for path in set(before[1]) | set(after[1]) if before[1].get(path) != after[1].get(path)}
                       | {path for path in set(before[2]) | set(after[2]) if before[2].get(path) != after[2].get(path)})
        words = []
        if after[0] != head:
            words.append(f"The commit moved to {after[0]} while the cases ran.")
        if moved:
            words.append("These paths changed while the cases ran, so a case may have read either version: "
                         + ", ".join(moved) + ".")
        lines += ["", " ".join(words)]

    # Describe the crossings
    lines += ["", "Conditions", "----------", ""]
    crossings = list(dict.fromkeys(outcome.case.crossing.key for outcome in outcomes))
    table = []
    for key in crossings:
        crossing = next(outcome.case.crossing for outcome in outcomes if outcome.case.crossing.key == key)
        table.append([crossing.title, crossing.process, f"{crossing.vdd33:g} V", f"{crossing.vdd12:g} V",
                      f"{crossing.temp} C", crossing.reach])
    lines += rst_table(["Crossing", "Process", "vdd33", "vdd12", "Temperature", "Reached as"], table)
    lines += ["", "vdd12 feeds only the shifters' input inverters and the address buffers, so the delay cell,",
              "driver and switch benches have no 1.2 V domain and run at the corner's own vdd12."]

    # Tabulate each crossing
    missed_all = []
    for key in crossings:
        chosen = [outcome for outcome in outcomes if outcome.case.crossing.key == key]
        crossing = chosen[0].case.crossing
        title = crossing.title
        lines += ["", title, "-" * len(title), "", "Commands, each from the project's root::", ""]
        lines += [f"   {shlex.join(outcome.command)}" for outcome in chosen]
        lines += [""]
        rows = []
        for outcome in chosen:
            case = outcome.case
            block = f"{case.bench} ({BLOCKS[case.bench]})"
            for group in outcome.groups:
                if group.fault:
                    rows.append([block, run_label(case, group), "", group.fault, "", "", "failed"])
                    missed_all.append((title, block, run_label(case, group), "could not run"))
                    continue
                judged, missed = judge(case, group)
                rows += [[block, run_label(case, group), *row] for row in judged]
                missed_all += [(title, block, run_label(case, group), name) for name in missed]
            if outcome.overall:
                rows.append([block, case.corner, "", outcome.overall, "", "", "failed"])
                missed_all.append((title, block, case.corner, "could not run"))
        lines += rst_table(["Block", "Run", "Figure", "Value, or lowest to highest", "Sigma", "Limit", "Result"], rows)

    # Close with the misses
    lines += ["", "Misses", "------", ""]
    if missed_all:
        lines += ["These figures missed their limit or gave no value:", ""]
        lines += rst_table(["Crossing", "Block", "Run", "Figure"], [list(miss) for miss in missed_all])
    else:
        lines += ["Every figure with a limit met it."]
    path.write_text("\n".join(lines) + "\n")
    return missed_all


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs, one folder a case")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    arguments = parser.parse_args()

    if not shutil.which("signoff"):
        raise CrossingError("signoff is not on the PATH")
    for config in (LOCKED, PASSIVE):
        if not (ROOT / config).is_file():
            raise CrossingError(f"{config} is missing")
    out = arguments.out if arguments.out.is_absolute() else ROOT / arguments.out
    target = arguments.record if arguments.record.is_absolute() else ROOT / arguments.record
    out.mkdir(parents=True, exist_ok=True)
    record_path = str(target.relative_to(ROOT)) if target.is_relative_to(ROOT) else str(target)
    command = shlex.join([Path(sys.executable).name, str(Path(__file__).resolve().relative_to(ROOT)), *sys.argv[1:]])

    # Note the tree before the first case
    before = tree_state(record_path)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    print(f"crossings: commit {before[0][:12]}, {len(before[1])} uncommitted paths, {len(CASES)} cases", flush=True)

    outcomes = []
    for number, case in enumerate(CASES, 1):
        print(f"[{number}/{len(CASES)}] {case.name}: {shlex.join(case.command(out))}", flush=True)
        outcome = run_case(case, out)
        for group in outcome.groups:
            words = group.fault or ", ".join(f"{figure.name}={figure.text}" + f" (sigma {figure.sigma})" * bool(figure.sigma)
                                             for figure in group.figures.values() if figure.name in FIGURES[case.bench])
            print(f"    {group.label}: {words}", flush=True)
        if outcome.layouts:
            print(f"    from layout: {', '.join(outcome.layouts)}", flush=True)
        print(f"    {'could not run: ' + outcome.fault if outcome.fault else 'ran'} ({outcome.seconds:.0f} s)", flush=True)
        outcomes.append(outcome)

    # Write the record, then say what missed
    after = tree_state(record_path)
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    missed = record(target, outcomes, command, started, finished, before, after)
    print(f"crossings: wrote {record_path}", flush=True)
    for crossing, block, run, name in missed:
        print(f"missed: {crossing}, {block}, {run}: {name}", flush=True)
    broken = [outcome.case.name for outcome in outcomes if outcome.fault]
    if broken:
        print(f"crossings: {len(broken)} of {len(outcomes)} cases could not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    print(f"crossings: {len(outcomes)} cases ran, {len(missed)} figures missed a limit", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
