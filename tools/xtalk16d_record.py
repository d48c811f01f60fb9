#!/usr/bin/env python3
"""Velsel16d crosstalk record"""

import argparse
import re
import shlex
import sys
from pathlib import Path

from records import MeasureError, commit, header, load, rooted, row_limit, rst_table, section, shown, simulate

CONFIG = "signoff/velsel16d.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
FIGURES = ["worst_selected", "worst_aggressor", "xtalk_diff_db", "xtalk_p_db", "xtalk_n_db"]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)


def read_figures(path):
    """The figures that the bench printed into one corner's command.log, or the reason there are none."""
    try:
        text = path.read_text()
    except OSError as error:
        return None, f"no log ({error.strerror})"
    found = {}
    for match in map(FIGURE.match, text.splitlines()):
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return None, f"no {', '.join(missing)} in the log"
    return found, ""


def pair_name(value):
    if value != int(value) or not 0 <= value <= 15:
        raise MeasureError(f"{value:g} is not a pair number")
    return str(int(value))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run velsel16d's crosstalk bench at every corner and record it")
    parser.add_argument("--out", type=Path, default=Path("build/xtalk16d"), help="folder for the run")
    parser.add_argument("--record", type=Path, default=Path("doc/velsel16d-xtalk.rst"))
    parser.add_argument("--reuse", action="store_true", help="record the last run in --out without simulating")
    parser.add_argument("--command", help="the command to name on the record's first line (default: this one)")
    arguments = parser.parse_args(argv)
    out, target = rooted(arguments.out), rooted(arguments.record)
    command = arguments.command or shlex.join(["python3", "tools/xtalk16d_record.py", *(argv or sys.argv[1:])])
    limit = row_limit("xtalk")

    # Run the bench at every corner, two at a time
    if arguments.reuse:
        run = load("xtalk", out)
    else:
        run = simulate("xtalk", out, [CONFIG, "xtalk", "--corner", ",".join(CORNERS)], check=False)
    made = run.commit

    # Read each corner's worst pair
    table, failures = [], []
    for corner in CORNERS:
        found, reason = read_figures(run.folder / "spec" / "xtalk" / corner / "command.log")
        if found is None:
            print(f"{corner}: could not run, {reason}", flush=True)
            table.append([corner, "", "", "", "", "", f"could not run ({reason})"])
            failures.append(corner)
            continue
        result = "met" if limit.holds([found["xtalk_diff_db"]]) else "missed"
        print(f"{corner}: {found['xtalk_diff_db']:.2f} dB, {result}", flush=True)
        table.append([corner, pair_name(found["worst_selected"]), pair_name(found["worst_aggressor"]),
                      f"{found['xtalk_diff_db']:.2f}", f"{found['xtalk_p_db']:.2f}", f"{found['xtalk_n_db']:.2f}",
                      result])

    # Write the page
    lines = [header(command, made), "",
             *section("Velsel16d crosstalk", "="),
             "The differential crosstalk of velsel16d is taken at 1 MHz on the extracted arrays with the "
             "schematic top level, as an AC analysis for every selected pair against every other pair. "
             "The aggressor pair is driven with 1 V on its inp source and the same in antiphase on its inn source, "
             "every input sits at 1.65 V, and the two buses carry their 10 kOhm and 5 pF loads. "
             "The figure is (outp - outn) / 2 over the aggressor's 1 V, in dB, so it compares directly with "
             "the single-ended crosstalk of velsel. Each side's own coupling at the worst pair is listed "
             f"for information. The limit is {limit.text} dB, every corner.",
             "",
             f"The run was ``{shlex.join(run.command)}``. You can repeat it and rewrite this page with "
             "``make xtalk16d``.",
             "",
             *rst_table(["Corner", "Selected pair", "Aggressor pair", "Differential (dB)", "outp (dB)",
                         "outn (dB)", "Result"], table),
             ""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    print(f"wrote {shown(target)}", flush=True)
    if failures:
        print(f"xtalk16d: {len(failures)} of {len(CORNERS)} corners could not run: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"xtalk16d_record: {error}", file=sys.stderr)
        sys.exit(2)
