#!/usr/bin/env python3
# ==============================================================================
# logic_flow.py : mikap_cal through the stock OpenROAD flow
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "slow_hot", "fast")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def sections(text):
    """Blocks of report.tcl output keyed by their '== ' title line."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title == "end":
                title = None
            else:
                found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def group_slacks(lines):
    """Slack of each path group in a 'report_checks -format slack_only' table."""
    slacks = {}
    header = False
    for line in lines:
        if re.match(r"^Group\s+Slack\s*$", line):
            header = True
            continue
        if not header or not line.strip() or set(line.strip()) == {"-"}:
            continue
        match = re.match(r"^(\S.*?)\s+(-?\d+\.\d+)\s*$", line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise FlowError("slack table is empty")
    return slacks


def corner_slacks(found, check):
    """Worst slack of each corner over every group, setup (max) or hold (min)."""
    slacks = {}
    for corner in CORNERS:
        key = f"slack {corner} {check}"
        if key not in found:
            raise FlowError(f"no section '{key}'")
        slacks[corner] = min(group_slacks(found[key]).values())
    return slacks


def worst_slack(found, check):
    """Worst slack over every corner and every group."""
    return min(corner_slacks(found, check).values())


def check_setup_clean(found):
    if "check_setup" not in found:
        raise FlowError("no section 'check_setup'")
    warnings = [line for line in found["check_setup"] if line.strip()]
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings[:5]))


def single_figure(text, name, kind=float):
    match = re.findall(rf"^== {name} (\S+)\s*$", text, re.M)
    if len(match) != 1:
        raise FlowError(f"expected one '{name}' line, found {len(match)}")
    return kind(match[0])


def route_violations(log):
    """Violations left by detailed routing and antenna violations after it."""
    if "DRT-0198" not in log:
        raise FlowError("detailed routing did not complete")
    drc = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if not drc or not nets or not pins:
        raise FlowError("routing log holds no violation count")
    return int(drc[-1]), int(nets[-1]) + int(pins[-1])


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow"))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Fresh work area
    flow_dir = work / "flow"
    shutil.rmtree(flow_dir, ignore_errors=True)
    flow_dir.mkdir(parents=True)

    env = dict(os.environ, MIKAP_ROOT=str(ROOT))
    cores = os.environ.get("NUM_CORES", "2")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={flow_dir}", f"MIKAP_ROOT={ROOT}", f"NUM_CORES={cores}"],
        work / "flow_make.log", env)

    # Timing at both corners
    results = flow_dir / "results" / "sky130hd" / "mikap_cal" / "base"
    logs = flow_dir / "logs" / "sky130hd" / "mikap_cal" / "base"
    env["RESULTS_DIR"] = str(results)
    report_log = work / "flow_report.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
        report_log, env)
    report = report_log.read_text()
    found = sections(report)
    check_setup_clean(found)

    drc, antenna = route_violations((logs / "5_2_route.log").read_text())

    print(f"setup_slack_ns = {worst_slack(found, 'max'):.3f}")
    print(f"hold_slack_ns = {worst_slack(found, 'min'):.3f}")
    for check, name in (("max", "setup"), ("min", "hold")):
        for corner, slack in corner_slacks(found, check).items():
            print(f"{name}_slack_{corner}_ns = {slack:.3f}")
    print(f"route_violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"core_area_um2 = {single_figure(report, 'core_area_um2'):.1f}")
    print(f"cell_count = {single_figure(report, 'cells', int)}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
