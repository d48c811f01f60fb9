#!/usr/bin/env python3
"""Velsel well hold record"""

import argparse
import json
import shlex
import sys
from pathlib import Path

from records import ROOT, MeasureError, commit, header, rst_table, section, shown


def read_record(path):
    """Corner, temperature, array view and openings of an opening.json that the hold or charge bench wrote."""
    try:
        record = json.loads(path.read_text())
        rows = [(float(row["hold_ns"]), float(row["level_v"]), float(row["well_v"]),
                 float(row["transistor_coulomb"]), float(row["model_coulomb"])) for row in record["rows"]]
        return record["corner"], float(record["celsius"]), record["array"], rows
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not JSON, or a field is missing or not a number ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel well hold record")
    parser.add_argument("run", type=Path, help="the hold bench's folder, holding one folder for each corner")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "hold-record.rst")
    parser.add_argument("--command", help="the command to name on the record's first line (default: this one)")
    arguments = parser.parse_args(argv)
    made = commit()
    command = arguments.command or shlex.join(["python3", "tools/hold_record.py", *sys.argv[1:]])

    # Read every corner's openings
    sources = sorted(arguments.run.glob("*/opening.json"))
    if not sources:
        raise MeasureError(f"{arguments.run} holds no corner folder with opening.json")
    table, views = [], set()
    for source in sources:
        corner, celsius, view, rows = read_record(source)
        views.add(view)
        print(f"{corner}: {len(rows)} openings from {source}", flush=True)
        for hold_ns, level, well, transistor, found in rows:
            table.append([corner, f"{celsius:g}", f"{level:g}", f"{hold_ns / 1e3:g}", f"{well:.3f}",
                          f"{transistor * 1e15:.1f}", f"{found * 1e15:.1f}"])
    if len(views) != 1:
        raise MeasureError(f"the corners were run on different arrays: {', '.join(sorted(views))}")

    # Write the page
    lines = [header(command, made), "",
             *section("Well hold record", "="),
             "Below about 1 V the well follower of a closed switch turns off, and the well of the pMOS switch "
             "keeps the level that the closing edge left, never below the input. The opening edge lifts the well "
             "back to vdd33 from that level, and its swing couples into the bus through the pMOS's bus-side drain "
             "junction, so the opening charge at a low input depends on how long the switch was held closed.",
             "",
             f"Each row below is one opening of channel 5 of the {views.pop()} array after it was held closed for "
             "the given time, with every input and the bus held at the input level by ideal sources. The charge is "
             "that pushed into the bus from the opening edge on. The model's charge is the switch model's "
             "(model/velsel_model.py) with the well's held level taken from the same transistor run. "
             "You can rewrite this page with ``make hold-record``.",
             "",
             *rst_table(["Corner", "Temperature (C)", "Input (V)", "Hold (us)", "Well held at (V)",
                         "Charge, transistors (fC)", "Charge, model (fC)"], table),
             ""]
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    arguments.record.write_text("\n".join(lines))
    print(f"wrote {shown(arguments.record.resolve())}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"hold_record: {error}", file=sys.stderr)
        sys.exit(1)
