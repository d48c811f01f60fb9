#!/usr/bin/env python3
"""Velsel SystemVerilog model benches"""

import os
import sys
from pathlib import Path

from logic import LogicError, compile_and_run, read_counts

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / "velsel_model.sv", RTL / "velsel_resolver.sv"]
BENCHES = ROOT / "benches" / "logic"

CODES = 8
HELD_CODE_GLITCHES = CODES - 1


def model_checks():
    """Checks of the self-checking bench.

    Seven for each ordered pair of codes and four for each glitch away from the held code; three as
    en falls and two for each code while it is low; seven for en rising, a short en pulse and en
    changing with the address; thirteen for the two muxes handing the net over both ways, and three
    with both enabled."""
    return 7 * CODES * (CODES - 1) + 4 * HELD_CODE_GLITCHES + 3 + 2 * CODES + 7 + 13 + 3


def simulate(folder, name, bench):
    """Compile one bench with the model and the resolver, run it and return its log."""
    return compile_and_run(folder, name, ["-I", str(RTL), *map(str, SOURCES), str(bench)])


def results(bench_log, reset_log):
    """(failures, unknown outputs) from the logs of the self-checking bench and the reset test."""
    bench = read_counts(bench_log, ["checks", "failures"])
    if bench["checks"] != model_checks():
        raise LogicError(f"the model bench made {bench['checks']} checks, not {model_checks()}")
    reset = read_counts(reset_log, ["samples", "unknown_outputs", "failures"])
    if reset["samples"] == 0:
        raise LogicError("the reset test took no samples")
    return bench["failures"] + reset["failures"], reset["unknown_outputs"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("not set: SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the self-checking bench, then the reset test
    bench_log = simulate(folder, "model", BENCHES / "velsel_model_tb.sv")
    reset_log = simulate(folder, "model_reset", BENCHES / "velsel_model_reset_tb.sv")
    failures, unknown = results(bench_log, reset_log)
    print(f"model: {read_counts(bench_log, ['checks'])['checks']} checks; "
          f"reset: {read_counts(reset_log, ['samples'])['samples']} samples", flush=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"model_rtl: {error}", file=sys.stderr)
        sys.exit(1)
