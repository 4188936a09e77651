#!/usr/bin/env python3
# ==============================================================================
# ctrl_flow.py   tolvan_ctrl through the stock OpenROAD flow
# ==============================================================================
"""Place and route tolvan_ctrl with OpenROAD-flow-scripts, then print its figures.

violations is the sum of the detailed router's DRC count, its antenna count
and KLayout's DRC count on the final GDS. worst_slack_ns is the least setup or
hold slack at the slow and fast corners, timed by flow/ctrl/slack.tcl on the
routed design with its SPEF and a 5% derate. The routed ports must equal those
of tolvan_ctrl in the simulated netlist ($SIGNOFF_NETLIST).
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "ctrl" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "ctrl" / "slack.tcl"

PLATFORM = "sky130hd"
DESIGN = "tolvan_ctrl"
VARIANT = "base"
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"slack\s+(\S+)\s+(\S+)\s*=\s*(\S+)")
PORT_LINE = re.compile(r"port\s+(\S+)")
SUPPLIES = {"VDD", "VSS"}

# Stock deck edits, each of which must match exactly once
DECK_EDITS = [(re.compile(r"^threads\(\d+\)", re.M), "threads(1)"),
              (re.compile(r"^FEOL\s*=\s*false", re.M), "FEOL    = true")]


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def count(text, what):
    """A non-negative whole number, or FlowError."""
    if not re.fullmatch(r"\s*\d+\s*", str(text)):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def route_violations(path):
    """Detailed routing DRC errors plus antenna nets from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON ({error})") from None
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        total += count(metrics[key], key)
    return total


def layout_violations(path):
    """KLayout DRC count on the final GDS, as the flow's drc target writes it."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return count(path.read_text(), str(path))


def read_slacks(text):
    """Slack in ns by (check, corner) from slack.tcl's output."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowError(f"unknown slack line '{line.strip()}'")
        if (check, corner) in slacks:
            raise FlowError(f"slack {check} {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack {check} {corner} is '{value}'") from None
        # OpenSTA gives about 1e30 where no path is constrained.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"slack {check} {corner} is {value}, no timed path")
        slacks[check, corner] = slack
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks):
    return min(slacks.values())


def spice_name(port):
    """Routed port name as ctrl_netlist.py writes it (f0_sel[4] becomes F0_SEL_4)."""
    return re.sub(r"\[(\d+)\]", r"_\1", port).upper()


def netlist_ports(text, cell=DESIGN):
    """Signal ports of a .subckt in a SPICE netlist, continuation lines joined."""
    match = re.search(rf"(?im)^\.subckt\s+{cell}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise FlowError(f"the netlist has no .subckt {cell}")
    words = match[1].replace("\n+", " ").split()
    return [word.upper() for word in words if "=" not in word and word.upper() not in SUPPLIES]


def routed_ports(text):
    """Port names that slack.tcl printed, in the netlist's spelling."""
    ports = [spice_name(match[1]) for match in map(PORT_LINE.fullmatch, map(str.strip, text.splitlines())) if match]
    if not ports:
        raise FlowError("no routed ports listed")
    return ports


def check_ports(simulated, routed):
    if len(set(routed)) != len(routed) or sorted(simulated) != sorted(routed):
        only_routed = sorted(set(routed) - set(simulated))
        only_simulated = sorted(set(simulated) - set(routed))
        raise FlowError(f"routed ports differ from the simulated tolvan_ctrl: only routed {only_routed}, "
                        f"only simulated {only_simulated}")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def folders(work):
    orfs = Path(work) / "orfs"
    return {name: orfs / name / PLATFORM / DESIGN / VARIANT for name in ("logs", "reports", "results")}


def single_thread_deck(flow_home, work):
    """Run-time copy of the platform's KLayout deck on one thread.

    The stock deck leaves the front-end rules off, which would pass npc.2
    beside a conb_1, so they are switched on here.
    """
    stock = Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    if not stock.is_file():
        raise FlowError(f"{stock} is missing")
    text = stock.read_text()
    for pattern, replacement in DECK_EDITS:
        text, hits = pattern.subn(replacement, text)
        if hits != 1:
            raise FlowError(f"{stock}: '{pattern.pattern}' matched {hits} times, not once")
    deck = Path(work) / f"{PLATFORM}_one_thread.lydrc"
    deck.write_text(text)
    return deck


def make(flow_home, work, targets, log, extra=()):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={Path(work) / 'orfs'}", f"NUM_CORES={CORES}", *extra, *targets]
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {status}, see {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not found")

    # An earlier tree would let make skip steps.
    shutil.rmtree(Path(work) / "orfs", ignore_errors=True)

    deck = single_thread_deck(flow_home, work)
    make(flow_home, work, ["finish"], Path(work) / "flow.log")
    make(flow_home, work, ["drc"], Path(work) / "drc.log", [f"KLAYOUT_DRC_FILE={deck}"])
    make(flow_home, work, ["run"], Path(work) / "slack.log",
         [f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=ctrl_slack"])


def figures(work, netlist):
    paths = folders(work)
    violations = (route_violations(paths["logs"] / "5_2_route.json")
                  + layout_violations(paths["reports"] / "6_drc_count.rpt"))
    slack_log = paths["logs"] / "ctrl_slack.log"
    if not slack_log.is_file():
        raise FlowError(f"{slack_log} is missing")
    text = slack_log.read_text()
    check_ports(netlist_ports(Path(netlist).read_text()), routed_ports(text))
    return violations, worst_slack(read_slacks(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist holding tolvan_ctrl (default $SIGNOFF_NETLIST)")
    parser.add_argument("--read-only", action="store_true", help="read the figures of a finished run")
    args = parser.parse_args(argv)
    try:
        if not args.work:
            raise FlowError("no run folder: set SIGNOFF_DIR or give --work")
        work = Path(args.work).resolve()
        if not work.is_dir():
            raise FlowError(f"{work} is not a folder")
        if not args.netlist or not Path(args.netlist).is_file():
            raise FlowError("no netlist: set SIGNOFF_NETLIST or give --netlist")
        if not args.read_only:
            run_flow(work)
        violations, slack = figures(work, args.netlist)
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
