#!/usr/bin/env python3
# ==============================================================================
# run.py      npf_seq through the stock ORFS flow, routed slack
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN   = "npf_seq"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
DERATE   = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running tools
# ------------------------------------------------------------------------------

def flow_environment():
    # Drop virtual environments from PATH and the caller's make flags. Under
    # the project's make the venv comes first, and ORFS's helper scripts need
    # yaml, which it lacks.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    paths = env.get("PATH", "").split(os.pathsep)
    env["PATH"] = os.pathsep.join(
        entry for entry in paths
        if entry and not (Path(entry).parent / "pyvenv.cfg").is_file())
    return env


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def flow_libraries(route_log):
    # The Liberty files that the routing step itself read, by corner
    libraries = {}
    for line in route_log.read_text(errors="replace").splitlines():
        match = re.match(r"read_liberty -corner (\S+) (\S+)$", line.strip())
        if match:
            libraries.setdefault(match.group(1), []).append(match.group(2))
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowError(f"{route_log} shows no Liberty for corner {', '.join(missing)}")
    return libraries


def flow_variable(make, name, env):
    result = subprocess.run(make + [f"print-{name}"], capture_output=True,
                            text=True, env=env, stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].strip()
            if value:
                return value
    raise FlowError(f"the flow does not give {name}")


def route_violations(metrics_file, drc_report):
    if not metrics_file.is_file():
        raise FlowError(f"missing {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"no violation count in {metrics_file}")

    # The router's own report must agree with its metric
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    listed = sum(1 for line in drc_report.read_text(errors="replace").splitlines()
                 if line.startswith("violation type"))
    if listed != count:
        raise FlowError(f"{drc_report} lists {listed} violations, the metric {count}")
    return count


def corner_figures(log, written_sdc):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"npf_(\w+) (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)

    try:
        registers = int(figures["registers"])
        paths     = int(figures["reg_paths"])
        setup     = float(figures["setup_slack"])
        hold      = float(figures["hold_slack"])
    except (KeyError, ValueError):
        raise FlowError(f"{log} lacks a figure or has one unparsed")
    if registers == 0 or paths == 0:
        raise FlowError(f"{log}: no clock-to-register path, the design is untimed")
    if not all(math.isfinite(value) and abs(value) < 1e3 for value in (setup, hold)):
        raise FlowError(f"{log}: slack {setup}, {hold} is not from a constrained path")

    # Derate as the session applied it
    sdc = written_sdc.read_text(errors="replace") if written_sdc.is_file() else ""
    for side, factor in DERATE.items():
        match = re.search(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, re.MULTILINE)
        if not match or abs(float(match.group(1)) - factor) > 1e-6:
            raise FlowError(f"{written_sdc}: no {side} derate of {factor}")
    return setup, hold


# ------------------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------------------

def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    for folder in ("logs", "objects", "reports", "results", "sta"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "sta").mkdir(parents=True)
    env = flow_environment()

    # Stock flow through detailed routing
    make = ["make", "-j1", "-C", flow_home,
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1"]
    run(make + ["route"], work / "flow.log", env)

    tail      = Path(PLATFORM, DESIGN, VARIANT)
    logs      = work / "logs" / tail
    results   = work / "results" / tail
    reports   = work / "reports" / tail
    routed    = results / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"missing {routed}")

    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    libraries  = flow_libraries(logs / "5_2_route.log")
    rcx_rules  = flow_variable(make, "RCX_RULES", env)

    # One corner loaded at a time
    slack = {}
    for corner in CORNERS:
        out = work / "sta" / corner
        corner_env = dict(env, NPF_LIB=" ".join(libraries[corner]), NPF_ODB=str(routed),
                          NPF_SDC=str(FLOW_DIR / "constraint.sdc"), NPF_RCX=rcx_rules,
                          NPF_OUT=str(out))
        log = out.with_suffix(".log")
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
             str(FLOW_DIR / "sta.tcl")], log, corner_env)
        slack[corner] = corner_figures(log, out.with_suffix(".sdc"))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
