#!/usr/bin/env python3
"""Velsel16d deck runner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from bbm import environment, run_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)


def prepare(deck, settings):
    """The deck with the corner's header and the listed cells ahead of its own includes.

    ngspice keeps the first definition of a subcircuit, so the extracted velsel_array in the
    cells comes before the rig's schematic copy and is the one simulated."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {settings['SIGNOFF_HEADER']}",
                      f".include {settings['SIGNOFF_NETLIST']}", *body]) + "\n"


def figures(log):
    """Lines that ngspice prints as "name = number", from print and echo."""
    return [f"{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, log.splitlines()) if match]


def main():
    parser = argparse.ArgumentParser(description="Run one velsel16d deck on the listed cells")
    parser.add_argument("deck")
    parser.add_argument("--post", nargs=argparse.REMAINDER, default=[], help="measure.py command and its arguments")
    arguments = parser.parse_args()
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    deck = (HERE.parent.parent / arguments.deck).resolve()
    if not deck.is_file():
        raise measure.MeasureError(f"no deck {arguments.deck}")

    # Run the deck
    run = folder / deck.name
    run.write_text(prepare(deck, settings))
    output = run_deck(folder, run.name, deck.stem)
    for line in figures(output):
        print(line, flush=True)

    # Measure its record
    if arguments.post:
        sys.exit(measure.main(arguments.post))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"deck: {error}", file=sys.stderr)
        sys.exit(1)
