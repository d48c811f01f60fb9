#!/usr/bin/env python3
"""Velsel decoder logic benches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "velsel_decode.sv"
BENCHES = ROOT / "benches" / "logic"


class LogicError(Exception):
    pass


def read_counts(log, names):
    """Counts printed as "name = N", each exactly once and a whole number."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        if name not in names:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", text)
        if not match:
            raise LogicError(f"{name} is not a count: {text!r}")
        if name in found:
            raise LogicError(f"{name} is printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("not printed: " + " ".join(missing))
    return found


def run_errors(log):
    """Lines of an Icarus run that void it."""
    return [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL", "VVP error", "internal error"))]


def compile_and_run(folder, name, options):
    """Compile one bench with iverilog's options, run it in vvp and return its log."""
    program = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), *options]
    print(f"compiling {name}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise LogicError(f"iverilog failed on {name}: {(done.stderr.strip() or 'exit code %d' % done.returncode).splitlines()[0]}")

    print(f"running {name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = run_errors(log)
    if done.returncode != 0 or trouble:
        raise LogicError(f"vvp failed on {name}: {(trouble or ['exit code %d' % done.returncode])[0]}")
    return log


def simulate(folder, name, bench, parameters=None):
    """Compile one bench with the decoder, run it and return its log."""
    options = []
    for key, value in (parameters or {}).items():
        options += ["-P", f"{bench.stem}.{key}={value}"]
    return compile_and_run(folder, name, [*options, str(bench), str(RTL)])


def decode_checks(width):
    """Every code once, each code disabled, enabled and disabled again, then both codes of every ordered pair."""
    channels = 2 ** width
    return 4 * channels + 2 * channels * (channels - 1)


def reset_samples(width):
    """Samples of the reset test: at time zero, then each nanosecond of its 4 x 2**WIDTH steps of 7 ns."""
    return 7 * 4 * 2 ** width + 1


def plan(width):
    """Widths of the self-checking bench and of the reset test, for one --width or none."""
    if width is None:
        return (3, 4), 3
    return (width,), width


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decoder's logic benches in Icarus")
    parser.add_argument("--width", type=int, choices=(3, 4),
                        help="address width of one product (3 for velsel, 4 for velsel16d); without it, both")
    arguments = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("not set: SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    widths, reset_width = plan(arguments.width)

    # Self-checking bench at each width
    failures = 0
    for width in widths:
        log = simulate(folder, f"decode_w{width}", BENCHES / "velsel_decode_tb.sv", {"WIDTH": width})
        counts = read_counts(log, ["checks", "failures"])
        if counts["checks"] != decode_checks(width):
            raise LogicError(f"WIDTH {width} made {counts['checks']} checks, not {decode_checks(width)}")
        print(f"WIDTH {width}: {counts['checks']} checks, {counts['failures']} failures", flush=True)
        failures += counts["failures"]

    # Reset test
    log = simulate(folder, "reset", BENCHES / "velsel_decode_reset_tb.sv", {"WIDTH": reset_width})
    counts = read_counts(log, ["samples", "unknown_outputs"])
    if counts["samples"] != reset_samples(reset_width):
        raise LogicError(f"the reset test took {counts['samples']} samples, not {reset_samples(reset_width)}")
    print(f"reset: WIDTH {reset_width}, {counts['samples']} samples", flush=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
