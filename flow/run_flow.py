#!/usr/bin/env python3
# ============================================================================
# run_flow.py  Control through the stock OpenROAD flow
# ============================================================================
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(FLOW))
import write_spice  # noqa: E402

DESIGN = "sokvar_ctrl"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^slack\s+(setup|hold)\s+(slow|fast)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


# ============================================================================
# Reports
# ============================================================================
def read_slack(text):
    """Worst setup and hold slack in ns at each corner, from report.tcl's log."""
    slack = {}
    for line in text.splitlines():
        match = SLACK.match(line)
        if not match:
            continue
        check, corner, value = match.groups()
        if (check, corner) in slack:
            raise FlowError(f"{check} slack at {corner} printed twice")
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is not a number: {value}")
        # An unconstrained design reports an infinite slack
        if not math.isfinite(seconds) or abs(seconds) > 1e-3:
            raise FlowError(f"{check} slack at {corner} is {value} s, so nothing was timed")
        slack[check, corner] = seconds * 1e9
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slack


def count_route_drc(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def count_lyrdb(text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report is not readable: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout report has no items section")
    return len(items.findall("item"))


def read_metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 \
            or value != int(value):
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return int(value)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}")


def violations(logs, reports):
    """Each kind of violation that the flow reports, counted."""
    route = read_json(logs / "5_2_route.json")
    final = read_json(logs / "6_report.json")

    counts = {"route_drc": count_route_drc(read_text(reports / "5_route_drc.rpt"))}
    listed = read_metric(route, "detailedroute__route__drc_errors")
    if listed != counts["route_drc"]:
        raise FlowError(f"the router counts {listed} DRC violations, its report lists "
                        f"{counts['route_drc']}")
    counts["antenna_nets"] = read_metric(route, "detailedroute__antenna__violating__nets")
    counts["antenna_pins"] = read_metric(route, "detailedroute__antenna__violating__pins")
    counts["max_slew"] = read_metric(final, "finish__timing__drv__max_slew")
    counts["max_cap"] = read_metric(final, "finish__timing__drv__max_cap")
    counts["max_fanout"] = read_metric(final, "finish__timing__drv__max_fanout")
    counts["klayout_drc"] = count_lyrdb(read_text(reports / "6_drc.lyrdb"))
    return counts


def figures(slack, counts):
    """Printed figures: slack at each corner and the worst, and all violations."""
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack["setup", corner]
        values[f"hold_slack_{corner}_ns"] = slack["hold", corner]
    values["setup_slack_ns"] = min(slack["setup", corner] for corner in CORNERS)
    values["hold_slack_ns"] = min(slack["hold", corner] for corner in CORNERS)
    values["violations"] = sum(counts.values())
    return values


# ============================================================================
# Flow
# ============================================================================
def run(command, log, cwd, env):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exit code {done.returncode}, see {log}:\n"
                        + "\n".join(tail))


def environment():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not Path(env[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    return env


def run_flow(work, write_back=False):
    env = environment()
    work = Path(work).resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    cores = min(len(os.sched_getaffinity(0)), 2)
    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}", f"NUM_CORES={cores}"]
    run(make, work / "flow.log", work, env)
    run(make + ["drc"], work / "drc.log", work, env)

    results = orfs / "results" / "sky130hd" / DESIGN / "base"
    logs = orfs / "logs" / "sky130hd" / DESIGN / "base"
    reports = orfs / "reports" / "sky130hd" / DESIGN / "base"

    library = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env.update(RESULTS_DIR=str(results), SOKVAR_SDC=str(FLOW / "constraint.sdc"),
               SLOW_LIB_FILES=str(library / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
               FAST_LIB_FILES=str(library / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
        work / "report.log", work, env)

    slack = read_slack(read_text(work / "report.log"))
    counts = violations(logs, reports)

    # The macro simulates the written-back netlist, so it must be this run's
    try:
        text, _, _ = write_spice.write_spice(
            results / "6_final.v", results / "6_final.def", results / "6_final.spef",
            Path(env["PDK_ROOT"]) / write_spice.KIT_SPICE)
    except (write_spice.NetlistError, OSError) as error:
        raise FlowError(f"netlist not written back: {error}")
    spice = ROOT / "spice" / "sokvar_ctrl.spice"
    if write_back:
        spice.write_text(text)
        print(f"{spice} written from this run")
    elif text != read_text(spice):
        raise FlowError(f"{spice} is not this run's netlist: run make flow")
    return results, slack, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the stock flow on the control "
                                     "and prints its slack and violations.")
    parser.add_argument("work", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--write-spice", action="store_true",
                        help="write spice/sokvar_ctrl.spice from this run instead of checking it")
    args = parser.parse_args(argv)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    try:
        results, slack, counts = run_flow(args.work, args.write_spice)
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"results: {results}")
    for kind, count in counts.items():
        print(f"violations of {kind}: {count}")
    for name, value in figures(slack, counts).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
