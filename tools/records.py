"""Record helpers"""

import csv
import dataclasses
import io
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "signoff/velsel.toml"
LIMITS = "signoff/velsel.limits.toml"
MACRO = "velsel, extracted by Magic"
CORES = 2
VALUE_HEADER = "row,where,value,unit,netlist"


def rooted(path):
    return path if path.is_absolute() else ROOT / path


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def commit():
    """Short commit of the checkout, marked when files are uncommitted."""
    words = []
    for command in (["rev-parse", "--short=12", "HEAD"], ["status", "--porcelain"]):
        done = subprocess.run(["git", *command], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"git {' '.join(command)} failed: {done.stderr.strip()}")
        words.append(done.stdout.strip())
    return words[0] + " with uncommitted changes" * bool(words[1])


def header(command, made):
    return f".. Made by ``{command}`` at commit {made}; rerun it rather than editing this file."


# Runs of signoff sim

@dataclasses.dataclass
class Run:
    folder: Path
    command: list
    commit: str
    output: str
    code: int = 0

    @property
    def values(self):
        return self.folder / "spec" / "values.csv"


def simulate(name, out, words, check=True):
    """Run signoff sim into out/name, echo what it prints, and keep that as sim.out."""
    folder = out / name
    command = ["signoff", "sim", *words, "--out", shown(folder), "-j", str(CORES)]
    made = commit()
    print(f"{name}: {shlex.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(f"    {line.rstrip()}", flush=True)
        lines.append(line)
    run = Run(folder, command, made, "".join(lines), process.wait())

    # Write the log afterwards, because signoff sim empties its folder when it starts
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(f"commit {made}: {shlex.join(command)}\n{run.output}")

    # Exit 1 only says that a row missed
    if check and run.code not in (0, 1):
        raise MeasureError(f"{name}: signoff sim exited with {run.code}")
    return run


def load(name, out):
    """A run made earlier by simulate, from its sim.out."""
    path = out / name / "sim.out"
    try:
        first, _, output = path.read_text().partition("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    match = re.fullmatch(r"commit (\w+(?: with uncommitted changes)?): (signoff sim .+)", first)
    if not match:
        raise MeasureError(f"{path} does not begin with the commit and command of its run")
    print(f"{name}: reusing {shown(path)}", flush=True)
    return Run(out / name, shlex.split(match[2]), match[1], output)


def check_extracted(run, bench):
    """Fail unless every run of the bench simulated the extracted macro."""
    decks = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    for path in decks:
        if f"* {MACRO}" not in path.read_text(errors="replace").splitlines():
            raise MeasureError(f"{shown(path)} does not hold the extracted macro velsel")
    if not decks:
        raise MeasureError(f"no run of {bench} in {shown(run.folder)}")


# Figures and limits

def read_values(path):
    """{(row, where): value} from the values.csv that signoff sim leaves."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != VALUE_HEADER:
        raise MeasureError(f"{path} does not begin with {VALUE_HEADER}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        try:
            name, where, value, _, _ = fields
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row, a place and a number") from None
        if not math.isfinite(value) or (name, where) in values:
            raise MeasureError(f"{path}:{number}: {name} at {where} is not finite or appears twice")
        values[name, where] = value
    if not values:
        raise MeasureError(f"{path} holds no figure")
    return values


def parse_where(where):
    """('ss_hot', {'temp': -40.0}) from 'ss_hot temp=-40.0'."""
    corner, *words = where.split()
    conditions = {}
    for word in words:
        key, _, value = word.partition("=")
        try:
            conditions[key] = float(value)
        except ValueError:
            raise MeasureError(f"cannot read the conditions of {where!r}") from None
    return corner, conditions


def value_at(values, row, corner, **conditions):
    wanted = (corner, {key: float(value) for key, value in conditions.items()})
    found = [value for (name, where), value in values.items() if name == row and parse_where(where) == wanted]
    if len(found) != 1:
        label = " ".join([corner, *(f"{key}={value:g}" for key, value in conditions.items())])
        raise MeasureError(f"{len(found) or 'no'} values of {row} at {label}")
    return found[0]


def corners():
    """{name: corner} of the locked corners."""
    try:
        found = tomllib.loads((ROOT / LIMITS).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the corners of {LIMITS}: {error}") from None
    if not found:
        raise MeasureError(f"{LIMITS} has no corners")
    return {corner["name"]: corner for corner in found}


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
    """Bounds of one row of the whole circuit's configuration, locked limits included."""
    rows = []
    for path in (ROOT / CONFIG, ROOT / LIMITS):
        try:
            rows += tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"cannot read the rows of {path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not {"min", "max"} & found[0].keys():
        raise MeasureError(f"no single row {name} with a bound")
    row = found[0]
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    if "min" in row and "max" in row:
        return Limit(f"{low:g} to {high:g}", low, high)
    return Limit(f"at least {low:g}" if "min" in row else f"at most {high:g}", low, high)


# Output

def section(title, mark="-"):
    return [title, mark * len(title), ""]


def rst_table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * -" if index == 0 else "     -") + (f" {cell}" if str(cell) else ""))
    return lines


def save_png(figure, target, colours=64, dpi=100):
    """Write a figure as a PNG of few colours, since anti-aliased curves make a 640 x 400 PNG of about 60 KB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    plt.close(figure)
    target.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=colours).save(target, optimize=True)
    print(f"wrote {shown(target)} ({target.stat().st_size // 1024} KB)", flush=True)
