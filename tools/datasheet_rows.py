#!/usr/bin/env python3
"""Velsel datasheet rows"""

import argparse
import csv
import dataclasses
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

from crossings import rst_table

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
EXTRACTED = {"* velsel, extracted by Magic": "macro", "* velsel_array, extracted by Magic": "array"}
SOURCES = {"macro": "extracted macro", "array": "extracted array"}
LAYOUT_SOURCES = {"velsel_macro": "extracted macro", "velsel_array": "extracted array"}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout", "schematic", "configured"}
PREFIX_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "stock OpenROAD flow"}
SIZES = {"area_um2", "width_um", "height_um"}
NOT_MEASURED = "not measured"


class RowsError(Exception):
    pass


def fail(path, line, message):
    where = f"{path}:{line}" if line else str(path)
    raise RowsError(f"{where}: {message}")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RowsError(f"{shown(path)}: cannot read it: {error.strerror}") from None


# Configuration

@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    bench: dict | None

    @property
    def source(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def description(self):
        return self.about or self.name

    @property
    def signoff_limit(self):
        """The limit as signoff words it in table.md."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high)) if bar is not None]
        return ", ".join(words) or "no limit"

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"

    def margin(self, value):
        bounds = [sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None]
        return min(bounds, default=0.0)


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{shown(path)}: {error}") from None


def load_config(project, name):
    """Rows of one configuration, with the files that it includes, and its benches."""
    path = project / "signoff" / f"{name}.toml"
    top = load_toml(path)

    # Put included rows first, as signoff orders its table
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [(project / other, load_toml(project / other)) for other in included]
    tables.append((path, top))

    # Collect benches first, since a row may sit in a different file from its bench
    benches = {}
    for _, table in tables:
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench

    specs = []
    for origin, table in tables:
        for entry in table.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                fail(shown(origin), 0, f"a [[spec]] row lacks a name or figure: {entry}")
            bench = benches.get(entry["figure"].rpartition(".")[0])
            specs.append(Spec(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                              entry.get("min"), entry.get("max"), bench))
    if not specs:
        fail(shown(path), 0, "the configuration has no [[spec]] row")
    return specs


# Inputs

@dataclasses.dataclass
class TableRow:
    line: int
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str

    @property
    def measured(self):
        return bool(self.worst)


def split_cells(path, number, line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        fail(path, number, f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def check_number(path, number, text, name):
    try:
        value = float(text)
    except ValueError:
        fail(path, number, f"{name} {text!r} is not a number")
    if not math.isfinite(value):
        fail(path, number, f"{name} {text!r} is not finite")


def read_table(path):
    """Rows of a table.md that signoff wrote, in order."""
    lines = read_text(path).splitlines()
    if not lines:
        fail(path, 0, "the file is empty")
    if split_cells(path, 1, lines[0]) != TABLE_HEADER:
        fail(path, 1, f"the header is not {' | '.join(TABLE_HEADER)}")
    if len(lines) < 2 or split_cells(path, 2, lines[1]) != ["---"] * len(TABLE_HEADER):
        fail(path, 2, "the line under the header is not the separator")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = split_cells(path, number, line)
        if len(cells) != len(TABLE_HEADER):
            fail(path, number, f"{len(cells)} cells where the header has {len(TABLE_HEADER)}")
        row = TableRow(number, *cells)
        if not row.about:
            fail(path, number, "the row has no description")

        # Measured rows fill every figure, others none
        figures = {"worst": row.worst, "least": row.least, "greatest": row.greatest}
        if row.measured:
            for name, text in figures.items():
                check_number(path, number, text, name)
            if not row.where:
                fail(path, number, "a worst value without its corner")
        elif any(figures.values()) or row.where:
            fail(path, number, "figures without a worst value")
        elif not row.status.startswith(NOT_MEASURED):
            fail(path, number, f"no value, yet the status is {row.status!r}")
        rows.append(row)
    if not rows:
        fail(path, 0, "the table has no row")
    return rows


@dataclasses.dataclass
class Value:
    line: int
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """{row: [Value]} from a values.csv that signoff wrote."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        fail(path, 1, f"the header is not {','.join(VALUE_COLUMNS)}")

    values = {}
    for record in reader:
        number = reader.line_num
        if not record:
            continue
        if len(record) != len(VALUE_COLUMNS):
            fail(path, number, f"{len(record)} fields where the header has {len(VALUE_COLUMNS)}")
        name, where, value, unit, netlist = record
        if not name or not where:
            fail(path, number, "a value without its row or corner")
        check_number(path, number, value, "value")
        if netlist not in NETLISTS:
            fail(path, number, f"netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        values.setdefault(name, []).append(Value(number, where, float(value), unit, netlist))
    return values


# Figures of one row

@dataclasses.dataclass
class Entry:
    spec: Spec
    status: str
    source: str
    values: list = dataclasses.field(default_factory=list)
    worst_at: list = dataclasses.field(default_factory=list)

    @property
    def numbers(self):
        return [value.value for value in self.values]

    @property
    def typical(self):
        """The value at the typical corner outside mismatch, the one with the least margin where a bench
        printed several there, or None."""
        found = [value.value for value in self.values
                 if value.where.split()[0] == TYPICAL and "sample" not in value.where]
        return min(found, key=self.spec.margin) if found else None


def worst_values(spec, values):
    """Every value that shares the least margin; signoff names the first of them."""
    least = min(spec.margin(value.value) for value in values)
    return [value for value in values if spec.margin(value.value) == least]


def run_folders(spec_folder, bench, where):
    """Run folders of one value, named as signoff names them."""
    base, comma, _ = where.partition(",")
    name = re.sub(r"[^\w.+-]", "_", base.strip())
    folder = spec_folder / bench / name
    if not comma:
        return [folder]

    # A statistic over samples has one folder per sample
    found = sorted((spec_folder / bench).glob(f"{name}_sample_*"))
    if not found:
        fail(shown(spec_folder / bench), 0, f"no sample runs for {where!r}")
    return found


def drawn_part(cells):
    """Which drawn part a run simulated from its layout, as its cells.spice names it, or None."""
    found = {EXTRACTED[line] for line in read_text(cells).splitlines() if line in EXTRACTED}
    return "macro" if "macro" in found else found.pop() if found else None


def simulated_source(spec, values, spec_folder, path):
    """Source of a simulated row, from its netlist column and the cells of its runs."""
    netlists = {value.netlist for value in values}
    if len(netlists) != 1:
        fail(path, values[0].line, f"{spec.name} mixes the netlists {', '.join(sorted(netlists))}")

    # A configuration of kind analog simulates its own drawn cell
    if netlists == {"layout"}:
        configuration = spec_folder.parent.name
        if configuration not in LAYOUT_SOURCES:
            fail(path, values[0].line, f"{spec.name} ran on the layout of {configuration}, which draws no known part")
        return LAYOUT_SOURCES[configuration]

    # Only cells.spice tells whether a run held the drawn macro, the drawn array or neither
    parts = set()
    for value in values:
        for folder in run_folders(spec_folder, spec.source, value.where):
            parts.add(drawn_part(folder / "cells.spice"))
    if len(parts) != 1:
        fail(path, values[0].line, f"some runs of {spec.name} hold a drawn part and some do not, or other ones")
    part = parts.pop()
    if netlists == {"schematic"}:
        if part == "array":
            return "extracted array, other blocks schematic"
        return SOURCES.get(part, "schematic")

    # Layout and configured mean that every cell of the bench was taken from its layout
    if part is None:
        fail(path, values[0].line, f"{spec.name} ran on {netlists.pop()} netlists without a drawn part")
    return SOURCES[part]


def row_source(spec, values, spec_folder, path):
    prefix = spec.source
    if prefix in PREFIX_SOURCES:
        return PREFIX_SOURCES[prefix]
    if spec.quantity in SIZES and spec.bench is None:
        return "LVS"

    # Commands that no corner bears on measure the drawn GDS
    if spec.bench and "command" in spec.bench and spec.bench.get("no_corners"):
        return "drawn layout"
    if not values:
        return ""
    return simulated_source(spec, values, spec_folder, path)


def cross_check(spec, row, values, table_path):
    """Fail where table.md and values.csv disagree, or the configuration has moved since the run."""
    if row.limit != spec.signoff_limit:
        fail(table_path, row.line, f"limit {row.limit!r}, but the configuration now says {spec.signoff_limit!r}")
    if row.unit != spec.unit:
        fail(table_path, row.line, f"unit {row.unit!r}, but the configuration now says {spec.unit!r}")
    if not values:
        return
    numbers = [value.value for value in values]
    worst = worst_values(spec, values)
    for name, text, computed in (("worst", row.worst, worst[0].value), ("least", row.least, min(numbers)),
                                 ("greatest", row.greatest, max(numbers))):
        if text != f"{computed:.5g}":
            fail(table_path, row.line, f"{name} {text}, but values.csv gives {computed:.5g}")
    if row.where not in [value.where for value in worst]:
        fail(table_path, row.line, f"worst at {row.where!r}, but values.csv has it at {worst[0].where!r}")


def gather(name, spec_folder, project, partial=False):
    """Entries of one configuration, in the order of its rows.

    With partial, rows that the table lacks are written as not run, since signoff sim tables
    only the rows of the benches that it ran."""
    table_path, values_path = spec_folder / "table.md", spec_folder / "values.csv"
    specs = load_config(project, name)
    table = read_table(table_path)
    values = read_values(values_path)
    print(f"{name}: {len(table)} rows in {shown(table_path)}, "
          f"{sum(map(len, values.values()))} values in {shown(values_path)}", flush=True)

    # Match rows by description, the one column that table.md and the configuration share
    by_about = {}
    for spec in specs:
        if spec.description in by_about:
            fail(shown(project / "signoff" / f"{name}.toml"), 0,
                 f"rows {by_about[spec.description].name} and {spec.name} share the description {spec.description!r}")
        by_about[spec.description] = spec
    matched = {}
    for row in table:
        spec = by_about.get(row.about)
        if spec is None:
            fail(table_path, row.line, f"no row of {name} is described as {row.about!r}")
        if spec.name in matched:
            fail(table_path, row.line, f"{spec.name} appears twice")
        matched[spec.name] = (spec, row)
    for row_name, found in values.items():
        if row_name not in matched:
            fail(values_path, found[0].line, f"row {row_name} is not in {shown(table_path)}")
    absent = [spec for spec in specs if spec.name not in matched]
    if absent and not partial:
        fail(table_path, 0, f"lacks the rows {', '.join(spec.name for spec in absent)} of {name}")

    entries = []
    for spec in specs:
        if spec.name not in matched:
            entries.append(Entry(spec, "not run", row_source(spec, [], spec_folder, values_path)))
            continue
        row = matched[spec.name][1]
        found = values.get(spec.name, [])
        if row.measured and not found:
            fail(table_path, row.line, f"{spec.name} has a worst value but no line in {shown(values_path)}")
        if found and not row.measured:
            fail(values_path, found[0].line, f"{spec.name} has values, but {shown(table_path)} says {row.status!r}")
        for value in found:
            if value.unit != spec.unit:
                fail(values_path, value.line, f"unit {value.unit!r}, but the configuration says {spec.unit!r}")
        cross_check(spec, row, found, table_path)
        entry = Entry(spec, row.status, row_source(spec, found, spec_folder, values_path), found)
        if found:
            entry.worst_at = [value.where for value in worst_values(spec, found)]
        entries.append(entry)
    return entries


# Record

def number(value):
    return f"{value:.5g}"


def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def worst_text(entry):
    if not entry.values:
        return ""
    if len(entry.worst_at) == len(entry.values) > 1:
        return "all"
    return ", ".join(entry.worst_at)


def cells(entry):
    if not entry.values:
        figures = [NOT_MEASURED] * 3
    else:
        typical = entry.typical
        figures = [number(min(entry.numbers)), "" if typical is None else number(typical), number(max(entry.numbers))]
    return [entry.spec.description, entry.spec.limit, entry.spec.unit, *figures, worst_text(entry), entry.source, entry.status]


def record(target, command, run, sections, partial):
    text = [f".. Generated by ``{command}``; rerun it rather than editing this file.", "",
            "Every row of each sign-off configuration is listed below with the figures that signoff measured.",
            "Minimum and maximum are taken over every corner, condition and mismatch sample at which the row",
            "was measured, and typical is the value at tt outside mismatch, the worse one where a testbench",
            "prints two there. Worst at names the run with the least margin to the limit, or all runs where",
            "every value is the same. Rows that have not been measured yet are listed too, with their status.", "",
            "The status is worded by signoff. It adds \"on the schematic\" when some cell of a testbench has no",
            "layout, which holds for every whole-circuit testbench, because the kit's buffers that drive the address",
            "pins are simulated from their SPICE netlist.",
            "The source column says which parts were simulated from layout.", ""]
    if partial:
        text += ["Some tables come from signoff sim, which tables only the rows of the benches that it ran, at",
                 "the corners that it was given. The rows that it did not run are marked \"not run\".", ""]
    text += [f"Run: {escaped(run)}.", ""]
    header = ["Row", "Limit", "Unit", "Minimum", "Typical (tt)", "Maximum", "Worst at", "Source", "Status"]
    for name, folder, entries in sections:
        title = f"Configuration {name}"
        text += [title, "~" * len(title), "", f"Read from ``{shown(folder)}``.", ""]
        rows = [[escaped(str(cell)) for cell in cells(entry)] for entry in entries]
        text += rst_table([escaped(cell) for cell in header], rows) + [""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text))
    print(f"wrote {shown(target)}", flush=True)


def rooted(path):
    return path if path.is_absolute() else ROOT / path


def configuration_names(project):
    """Names of the configurations in signoff/, in their usual order: the whole circuit first."""
    names = sorted(path.name[:-len(".toml")] for path in (project / "signoff").glob("*.toml") if path.name.count(".") == 1)
    if not names:
        fail(shown(project / "signoff"), 0, "holds no configuration")
    return sorted(names, key=lambda name: (name != "velsel", name))


def main():
    parser = argparse.ArgumentParser(description="Velsel datasheet rows")
    parser.add_argument("build", type=Path, help="folder that holds NAME/spec for each configuration")
    parser.add_argument("--run", required=True, help="the run that the tables come from: command, commit and date")
    parser.add_argument("--record", required=True, type=Path, help="reStructuredText page to write")
    parser.add_argument("--folder", action="append", default=[], metavar="NAME=FOLDER",
                        help="read configuration NAME from FOLDER/spec instead, such as a signoff sim output")
    parser.add_argument("--partial", action="store_true",
                        help="list the rows that a table lacks as not run, as for a signoff sim output")
    parser.add_argument("--project", type=Path, default=ROOT, help="project whose signoff/*.toml describe the rows")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        raise RowsError("--run is empty")
    command = shlex.join(["python3", str(Path(__file__).resolve().relative_to(ROOT)), *sys.argv[1:]])

    # Place the spec folder of each configuration in the project's signoff/, leaving out included files
    configurations = configuration_names(rooted(arguments.project))
    folders = {name: rooted(arguments.build) / name for name in configurations}
    for pair in arguments.folder:
        name, equals, folder = pair.partition("=")
        if not equals or name not in configurations:
            raise RowsError(f"--folder {pair!r}: give NAME=FOLDER with NAME one of {', '.join(configurations)}")
        folders[name] = rooted(Path(folder))

    # Read and check every configuration before writing anything
    sections = []
    for name, folder in folders.items():
        entries = gather(name, folder / "spec", rooted(arguments.project), arguments.partial)
        measured = sum(bool(entry.values) for entry in entries)
        print(f"{name}: {measured} of {len(entries)} rows measured", flush=True)
        sections.append((name, folder / "spec", entries))
    record(rooted(arguments.record), command, arguments.run.strip(), sections, arguments.partial)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RowsError as error:
        print(f"datasheet-rows: {error}", file=sys.stderr)
        sys.exit(1)
