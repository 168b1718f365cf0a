#!/usr/bin/env python3
# ============================================================================
#  run.py    stock OpenROAD flow and corner timing of cal_ctrl
# ============================================================================
# Run as `python3 flow/run.py [FOLDER]` from the project's root. The folder
# defaults to $SIGNOFF_DIR, then build/flow. Figures are printed as
# 'name = value'.

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "cal_ctrl"
PLATFORM = "sky130hd"
CORES = 4

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = (0.95, 1.05)

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SETUP_LINE = re.compile(r"^constraints (complete|incomplete)\s*$")
RESET_LINE = re.compile(r"^reset recovery checks (\S+)\s*$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_metric(path, key):
    """One value of an ORFS metrics file."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"{path}: {key} is {value!r}")
    return number(value, f"{path}: {key}")


def read_corner(path):
    """Setup and hold slack, in ns, from the log of one corner's sta run.

    rst_n must reach at least one flop's reset through a timed recovery
    check, so that constraints that cut the reset entirely are refused.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing") from None

    slacks = {}
    complete = None
    resets = None
    for line in lines:
        match = SLACK_LINE.match(line)
        if match:
            side = "setup" if match.group(1) == "max" else "hold"
            if side in slacks:
                raise FlowError(f"{path}: {side} slack printed twice")
            slacks[side] = number(match.group(2), f"{path}: {side} slack")
        match = SETUP_LINE.match(line)
        if match:
            complete = match.group(1) == "complete"
        match = RESET_LINE.match(line)
        if match:
            if not match.group(1).isdigit():
                raise FlowError(f"{path}: {match.group(1)!r} reset recovery checks")
            resets = int(match.group(1))

    if complete is None:
        raise FlowError(f"{path}: no result of check_setup")
    if not complete:
        raise FlowError(f"{path}: check_setup found missing or unconstrained timing")
    for side in ("setup", "hold"):
        if side not in slacks:
            raise FlowError(f"{path}: no {side} slack")
    if not resets:
        raise FlowError(f"{path}: no timed recovery check from rst_n")
    slacks["reset_checks"] = resets
    return slacks


def figures(logs, corner_logs):
    """The bench's figures from the flow's metrics and each corner's sta log."""
    logs = Path(logs)
    corners = {corner: read_corner(path) for corner, path in corner_logs.items()}
    if not corners:
        raise FlowError("no corner was timed")
    drc = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    return {
        "setup_slack_ns": min(slacks["setup"] for slacks in corners.values()),
        "hold_slack_ns": min(slacks["hold"] for slacks in corners.values()),
        "route_violations": drc + antenna,
    }


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run_flow(work, log):
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def sta_script(corner, results):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    early, late = DERATE
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"set_timing_derate -early {early}",
        f"set_timing_derate -late {late}",
        "puts \"constraints [expr {[check_setup -verbose] ? {complete} : {incomplete}}]\"",
        "set recovery 0",
        "foreach path_end [find_timing_paths -from [get_ports rst_n] -path_delay max"
        " -group_path_count 1000 -endpoint_path_count 1] {",
        "    if {[get_property [get_property $path_end endpoint] name] eq \"RESET_B\"} { incr recovery }",
        "}",
        "puts \"reset recovery checks $recovery\"",
        "report_checks -from [get_ports {en rst_n}] -path_delay max -group_path_count 20"
        " -endpoint_path_count 1 -format end -digits 3",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def run_sta(corner, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    script.write_text(sta_script(corner, results))
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"sta at the {corner} corner stopped with exit code {result.returncode}, see {log}")
    return log


def main(arguments):
    if arguments:
        folder = Path(arguments[0])
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # an old run's reports must never be read as this run's
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    run_flow(work, folder / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing")
    corner_logs = {corner: run_sta(corner, results, folder) for corner in LIBERTY}
    values = figures(logs, corner_logs)
    minutes, seconds = divmod(round(time.monotonic() - start), 60)

    # the flow's own worst over both corners in one session, for comparison
    session_setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    session_hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws")
    cells = read_metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    print(f"run folder {folder}, {minutes} min {seconds} s")
    print(f"{cells:.0f} cells, flow session slack {session_setup:.3f} ns setup and {session_hold:.3f} ns hold")
    for corner in LIBERTY:
        slacks = read_corner(corner_logs[corner])
        print(f"{corner} corner slack {slacks['setup']:.3f} ns setup and {slacks['hold']:.3f} ns hold, "
              f"{slacks['reset_checks']} recovery checks from rst_n")

    print(f"setup_slack_ns = {values['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.6g}")
    print(f"route_violations = {values['route_violations']:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
