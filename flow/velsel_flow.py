#!/usr/bin/env python3
"""Velsel decoder through the stock OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORNERS = ["slow", "fast"]
WIDTH = 3
CORES = 2

# Rules that the KLayout deck can only judge on a whole chip
CHIP_LEVEL = re.compile(r"global .* density|chip area", re.IGNORECASE)

DRV_METRICS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]

SLACK_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
foreach port [get_ports [all_outputs]] {{
  puts "slack [get_full_name $port] [get_property $port slack_max] [get_property $port slack_min]"
}}
report_checks -path_delay min_max -digits 3
"""


class FlowError(Exception):
    pass


def make_command(work, width, *targets):
    """The stock flow's make command for this design; a width other than velsel's goes to the configuration."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    if width != WIDTH:
        command.append(f"VELSEL_WIDTH={width}")
    return [*command, *targets]


def make(work, width, *targets):
    """Run the stock flow's Makefile in the work folder."""
    environment = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(make_command(work, width, *targets), cwd=work, env=environment, capture_output=True, text=True)


def flow_variables(work, width, names):
    done = make(work, width, "-s", *[f"print-{name}" for name in names])
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if done.returncode != 0 or missing:
        raise FlowError("the flow does not define " + " ".join(missing or names))
    return {name: values[name].strip() for name in names}


def run_stages(work, width):
    with open(work / "flow.log", "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            done = make(work, width, stage)
            log.write(done.stdout + done.stderr)
            if done.returncode != 0:
                tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
                raise FlowError(f"stage {stage} failed: " + " | ".join(tail))


def need(path):
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name} is not a count: {value!r}")
    return value


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable {path.name}: {error}")


def routing_violations(reports, logs):
    """Final detailed-route DRC, from the report and the route metrics, which must agree."""
    listed = need(reports / "5_route_drc.rpt").read_text().count("violation type:")
    metric = count(read_json(logs / "5_2_route.json").get("detailedroute__route__drc_errors"), "route DRC errors")
    if listed != metric:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics {metric}")
    return metric


def finish_violations(logs):
    """Antenna and electrical rule violations from the final report."""
    metrics = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")
    found = {name: count(metrics.get(name), name) for name in DRV_METRICS}
    found["antenna nets"] = count(route.get("detailedroute__antenna__violating__nets"), "antenna nets")
    return found


def layout_violations(reports):
    """KLayout DRC items per rule, with the chip-level density rules set apart."""
    try:
        database = ElementTree.parse(need(reports / "6_drc.lyrdb")).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable 6_drc.lyrdb: {error}")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in database.iter("category")}
    block, chip = {}, {}
    items = database.find("items")
    if items is None:
        raise FlowError("6_drc.lyrdb has no item list")
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"6_drc.lyrdb names an unknown rule {rule!r}")
        target = chip if CHIP_LEVEL.search(descriptions[rule]) else block
        target[rule] = target.get(rule, 0) + 1
    total = need(reports / "6_drc_count.rpt").read_text().strip()
    if not total.isdigit() or int(total) != sum(block.values()) + sum(chip.values()):
        raise FlowError(f"6_drc_count.rpt says {total!r}, the database holds {sum(block.values()) + sum(chip.values())}")
    return block, chip


def corner_slack(work, corner, liberty, results, sdc, outputs):
    """Setup and hold slack of every output with one corner's Liberty loaded."""
    script = work / f"slack_{corner}.tcl"
    script.write_text(SLACK_TCL.format(odb=need(results / "6_final.odb"), liberty=need(Path(liberty)),
                                       sdc=need(Path(sdc)), spef=need(results / "6_final.spef")))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"slack_{corner}.log").write_text(log)
    errors = [line for line in log.splitlines() if "[ERROR" in line or line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise FlowError(f"timing at {corner} failed: {(errors or ['exit code %d' % done.returncode])[0]}")
    return read_slack(log, corner, outputs)


def read_slack(log, corner, outputs=2 ** WIDTH):
    ports = {}
    for line in log.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        try:
            setup, hold = float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise FlowError(f"unreadable slack at {corner}: {line!r}")
        if len(fields) != 4 or not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
            raise FlowError(f"unconstrained or unreadable output at {corner}: {line!r}")
        ports[fields[1]] = (setup, hold)
    if len(ports) != outputs:
        raise FlowError(f"{len(ports)} outputs timed at {corner}, not {outputs}")
    return min(setup for setup, _ in ports.values()), min(hold for _, hold in ports.values())


def work_folder(given):
    if given:
        work = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"the work folder {work} lies among the sources")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the decoder through the stock OpenROAD flow")
    parser.add_argument("work", nargs="?", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--width", type=int, choices=(3, 4), default=WIDTH,
                        help="address width, 3 for velsel and 4 for velsel16d")
    arguments = parser.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("not set: FLOW_HOME")
    work = work_folder(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    width = arguments.width

    # Start from an empty flow tree
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    variables = flow_variables(work, width, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
                                             *[f"{corner.upper()}_LIB_FILES" for corner in CORNERS]])
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Run the flow
    print(f"flow: WIDTH {width}, {2 ** width} outputs", flush=True)
    start = time.monotonic()
    run_stages(work, width)
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)

    # Count violations
    routing = routing_violations(reports, logs)
    electrical = finish_violations(logs)
    block, chip = layout_violations(reports)
    print(f"routing DRC: {routing}")
    for name, value in electrical.items():
        print(f"{name.split('__')[-1].replace('_', ' ')}: {value}")
    print(f"KLayout DRC: {sum(block.values())}" + "".join(f", {rule} {value}" for rule, value in block.items()))
    if chip:
        print("left to the chip's fill and density check: " + ", ".join(sorted(chip)))

    # Time each corner on its own
    worst_setup, worst_hold = [], []
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} has {len(liberty)} Liberty files, not one")
        setup, hold = corner_slack(work, corner, liberty[0], results, variables["SDC_FILE"], 2 ** width)
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
        worst_setup.append((setup, corner))
        worst_hold.append((hold, corner))
    setup, setup_corner = min(worst_setup)
    hold, hold_corner = min(worst_hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    print(f"violations = {routing + sum(electrical.values()) + sum(block.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
