#!/usr/bin/env python3
"""Velsel crossings run"""

import argparse
import collections
import dataclasses
import math
import re
import shlex
import shutil
import sys
from pathlib import Path

from records import Limit, MeasureError, commit, header, rooted, row_limit, rst_table, shown, simulate

LOCKED = "signoff/velsel.toml"
PASSIVE = "benches/crossings.toml"
SAMPLES = 20
SEED = 0

BENCHES = {
    "ls": ("level shifter", ["tpd_rise_ns", "tpd_fall_ns", "out_high_v", "out_low_v"]),
    "lsen": ("enable shifter", ["hold_out_rel", "hold_out_max_v", "release_vdd12_v", "tpd_rise_ns", "tpd_fall_ns"]),
    "dec": ("shifters and decoder", ["errors", "tpd_ns", "overlap_ns", "pu_enabled", "pu_code"]),
    "bbmcell": ("delay cell", ["t_close_ns", "t_open_ns", "t_reclose_ns", "glitch_v", "iq_ua"]),
    "drv": ("gate driver", ["t_open_ns", "t_close_ns", "skew_ns"]),
    "tg": ("switch", ["ron_max_ohm", "ron_flat_ohm", "ron_mid_ohm", "ron_end_ohm", "hd2_slope_ohm_per_v",
                      "c_off_ff", "c_drain_ff", "thd_dbc", "hd2_dbc", "hd3_dbc"]),
    "bbm": ("whole circuit, gap", ["gap_ns"]),
    "leak": ("whole circuit, leakage at 125 C", ["leak_na", "off_leak_na", "error_mv"]),
}

ROWS = {
    "lsen": {"hold_out_rel": "lsen_hold", "hold_out_max_v": "lsen_hold_level", "release_vdd12_v": "lsen_release",
             "tpd_rise_ns": "lsen_rise", "tpd_fall_ns": "lsen_fall"},
    "bbmcell": {"t_close_ns": "bbm_close_window"},
    "tg": {"ron_max_ohm": "ron_max", "ron_flat_ohm": "ron_flat", "thd_dbc": "thd"},
    "bbm": {"gap_ns": "bbm_gap"},
    "leak": {"leak_na": "leak_hot", "off_leak_na": "enable_off_leak", "error_mv": "leak_error"},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\w+)=(?:(none)|({NUMBER})|({NUMBER})\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?)$")

Figure = collections.namedtuple("Figure", "numbers text sigma")
Group = collections.namedtuple("Group", "label mismatch figures fault", defaults=[""])
Crossing = collections.namedtuple("Crossing", "key title process vdd33 vdd12 temp reach")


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

    def words(self):
        words = [self.config, self.bench, "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value:g}"]
        return words + ["--samples", str(self.samples)] + ["--seed", str(SEED)] * bool(self.samples)


@dataclasses.dataclass
class Result:
    case: Case
    command: list
    groups: list
    fault: str

    def problems(self):
        """Why the case or one of its runs gave no judgement."""
        found = [self.fault] if self.fault else []
        for group in self.groups:
            missing = [name for name in BENCHES[self.case.bench][1]
                       if not group.figures.get(name) or not group.figures[name].numbers]
            if group.fault or missing:
                found.append(f"{group.label}: {group.fault or 'no value for ' + ', '.join(missing)}")
        return found


SLOW_COLD = Crossing("slow-cold", "Slow, cold, shifter worst", "ss, res and cap wcs", 3.465, 1.08, -40,
                     "ss_cold with vdd33 moved to 3.465 V (its vdd12 is already 1.08 V)")
FAST_HOT = Crossing("fast-hot", "Fast, hot, low supply", "ff, res and cap bcs", 3.135, 1.08, 125,
                    "ff_hot with vdd33 moved to 3.135 V, and vdd12 to 1.08 V in the gap and leakage benches only, "
                    "because signoff refuses a condition that a deck does not use")
PASSIVES = Crossing("passives", "Passives against transistors", "ss with res and cap bcs, ff with res and cap wcs", 3.3,
                    1.2, 27, "ss_passive_fast and ff_passive_slow, which only signoff sim reads "
                    "(the bipolar models follow the MOS process)")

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


def limits(case, figures):
    """Limits of a bench's figures: the rows that hold them, and a few of the project's own."""
    found = {name: row_limit(row) for name, row in ROWS.get(case.bench, {}).items()}
    vdd33, band = case.crossing.vdd33, 0.1 * case.crossing.vdd33
    if case.bench == "ls":
        found["out_high_v"] = Limit(f"within 10% of vdd33 ({vdd33 - band:.3f} to {vdd33 + band:.3f})",
                                    vdd33 - band, vdd33 + band)
        found["out_low_v"] = Limit(f"0 V within 10% of vdd33 ({-band:.3f} to {band:.3f})", -band, band)
    elif case.bench == "dec":
        found.update(errors=Limit("0", 0, 0), pu_enabled=Limit("at most 1", high=1))
    elif case.bench == "bbmcell":
        found["glitch_v"] = Limit("below 0.3", high=0.3, below_high=True)
    elif case.bench == "drv":
        # The opening edge must lead the closing one
        close = figures.get("t_close_ns")
        bound = min(close.numbers) if close and close.numbers else -math.inf
        found["t_close_ns"] = Limit("at most 5", high=5)
        found["t_open_ns"] = Limit("below t_close_ns, and at most 5", high=min(bound, 5), below_high=bound <= 5)
    return found


# Reading signoff sim

def parse_summary(text, mismatch=False):
    """Figures of one signoff sim summary, or None where the summary reports a failure."""
    text = re.sub(r" and \d+ more$", "", text.strip())
    figures = {}
    for word in text.split(", "):
        match = VALUE.match(word)
        if not match:
            return None
        name, none, single, lowest, highest, sigma = match.groups()
        if none:
            figures[name] = Figure([], "none", "")
        elif single is not None:
            figures[name] = Figure([float(single)], single, "0" if mismatch else "")
        else:
            figures[name] = Figure([float(lowest), float(highest)], f"{lowest} to {highest}", sigma or "")
    return figures


def read_groups(case, output):
    """One group for each run that signoff sim summarised: nominal, or its mismatch samples."""
    groups = []
    for line in output.splitlines():
        if line.startswith(f"{case.bench} {case.corner}") and ": " in line:
            label, summary = line.split(": ", 1)
            figures = parse_summary(summary, label.endswith(" mismatch"))
            groups.append(Group(label, label.endswith(" mismatch"), figures or {}, summary if figures is None else ""))
    return groups


def case_fault(case, code, output, groups):
    """Why a case could not run as a whole, or ''."""
    if code not in (0, 1):
        tail = [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
        return f"signoff sim exited with {code}: {tail[0]}"
    if not groups:
        return "signoff sim printed no figures for this bench"
    if case.samples and not any(group.mismatch for group in groups):
        return f"no mismatch run, though {case.samples} samples were asked for"
    return ""


def judge(case, group):
    """Rows of figure, value, sigma, limit and result for one group, and its missed figures."""
    rows, missed = [], []
    bounds = limits(case, group.figures)
    for name in BENCHES[case.bench][1]:
        figure, limit = group.figures.get(name), bounds.get(name)
        text = limit.text if limit else "none"
        if not figure or not figure.numbers:
            rows.append([name, figure.text if figure else "not printed", "", text, "failed"])
            missed.append(name)
            continue
        result = "recorded" if not limit else "met" if limit.holds(figure.numbers) else "missed"
        if result == "missed":
            missed.append(name)
        rows.append([name, figure.text, figure.sigma, text, result])
    return rows, missed


# Record

def record(path, command, made, results):
    lines = [
        header(command, made), "",
        "Crossings", "=========", "",
        "The locked corners hold both supplies at the same end of their range, so no locked corner reaches",
        "the three combinations below. Each is run here outside CI with the shortest bench of every block that",
        f"it bears on. Mismatch cases draw {SAMPLES} samples with seed {SEED}, as the sampled rows of signoff run do.",
        "Every figure is shown with the limit that it is held to, failures too. You can rerun the cases and",
        "this page with ``make crossings``, which keeps each case in its own folder under build/crossings/.", "",
    ]

    # Describe the crossings
    crossings = list(dict.fromkeys(result.case.crossing for result in results))
    table = [[crossing.title, crossing.process, f"{crossing.vdd33:g} V", f"{crossing.vdd12:g} V",
              f"{crossing.temp} C", crossing.reach] for crossing in crossings]
    lines += rst_table(["Crossing", "Process", "vdd33", "vdd12", "Temperature", "Reached as"], table)
    lines += ["", "vdd12 feeds only the shifters' input inverters and the address buffers, so the delay cell,",
              "driver and switch benches have no 1.2 V domain and run at the corner's own vdd12."]

    # Tabulate each crossing
    missed_all = []
    for crossing in crossings:
        chosen = [result for result in results if result.case.crossing == crossing]
        title = crossing.title
        lines += ["", title, "-" * len(title), "", "Commands, each from the project's root::", ""]
        lines += [f"   {shlex.join(result.command)}" for result in chosen]
        lines += [""]
        rows = []
        for result in chosen:
            case = result.case
            block = f"{case.bench} ({BENCHES[case.bench][0]})"
            for group in result.groups:
                run = f"{case.corner}, {case.samples} samples" if group.mismatch else f"{case.corner}, nominal"
                if group.fault:
                    rows.append([block, run, "", group.fault, "", "", "failed"])
                    missed_all.append([title, block, run, "could not run"])
                    continue
                judged, missed = judge(case, group)
                rows += [[block, run, *row] for row in judged]
                missed_all += [[title, block, run, name] for name in missed]
            if result.fault:
                rows.append([block, case.corner, "", result.fault, "", "", "failed"])
                missed_all.append([title, block, case.corner, "could not run"])
        lines += rst_table(["Block", "Run", "Figure", "Value, or lowest to highest", "Sigma", "Limit", "Result"], rows)

    # Close with the misses
    lines += ["", "Misses", "------", ""]
    if missed_all:
        lines += ["These figures missed their limit or gave no value:", ""]
        lines += rst_table(["Crossing", "Block", "Run", "Figure"], missed_all)
    else:
        lines += ["Every figure with a limit met it."]
    path.write_text("\n".join(lines) + "\n")
    return missed_all


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings and record it")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs, one folder a case")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    parser.add_argument("--dry-run", action="store_true", help="print the commands and stop")
    arguments = parser.parse_args()
    out, target = rooted(arguments.out), rooted(arguments.record)

    # List the cases
    if arguments.dry_run:
        for case in CASES:
            print(f"{case.name}: signoff sim {shlex.join(case.words())} --out {shown(out / case.name)}")
        return 0

    # Name the checkout before anything is written
    if not shutil.which("signoff"):
        raise MeasureError("signoff is not on the PATH")
    made = commit()
    command = shlex.join(["python3", "tools/crossings.py", *sys.argv[1:]])
    print(f"crossings: commit {made}, {len(CASES)} cases", flush=True)

    # Run every case, one at a time
    results = []
    for number, case in enumerate(CASES, 1):
        print(f"[{number}/{len(CASES)}] {case.name}", flush=True)
        run = simulate(case.name, out, case.words(), check=False)
        groups = read_groups(case, run.output)
        result = Result(case, run.command, groups, case_fault(case, run.code, run.output, groups))
        problems = result.problems()
        print(f"    {'could not run: ' + '; '.join(problems) if problems else 'ran'}", flush=True)
        results.append(result)

    # Write the record, then say what missed
    missed = record(target, command, made, results)
    print(f"crossings: wrote {shown(target)}", flush=True)
    for miss in missed:
        print(f"missed: {', '.join(miss)}", flush=True)
    broken = [result.case.name for result in results if result.problems()]
    if broken:
        print(f"crossings: {len(broken)} of {len(results)} cases could not run: {', '.join(broken)}", file=sys.stderr)
        return 1
    print(f"crossings: {len(results)} cases ran, {len(missed)} figures missed a limit", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
