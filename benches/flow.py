import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "trim_sar"
LIB_DIR = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUM_CORES = 2
FLOW_TIMEOUT = 1500
TIMING_TIMEOUT = 300


def route_violations(log_text, report_text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ValueError("the detailed route log has no violation count")
    final = int(counts[-1])
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != final:
        raise ValueError(f"the router counts {final} violations but its report lists {listed}")
    return final


def figure(text, name, kind=float):
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = ...', found {len(values)}")
    try:
        value = kind(values[0].strip())
    except ValueError:
        raise ValueError(f"{name} is not a number: '{values[0].strip()}'") from None
    if kind is float and not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def timing_figures(text):
    unannotated = figure(text, "unannotated_drivers", int)
    if unannotated != 0:
        raise ValueError(f"{unannotated} driven nets have no parasitics")
    return {
        "setup_slack_ns": figure(text, "setup_slack_ns"),
        "hold_slack_ns": figure(text, "hold_slack_ns"),
        "cells": figure(text, "cells", int),
    }


def worst(by_corner):
    if set(by_corner) != set(CORNERS):
        raise ValueError(f"timing is missing at {sorted(set(CORNERS) - set(by_corner))}")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in by_corner.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in by_corner.values()),
    }


def run(command, log, timeout, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("flow bench failed: FLOW_HOME and PDK_ROOT must be set")
        return 1

    # stale results of an earlier run must never be read
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / "sky130hd" / "trim_sar" / "base"
    reports = work / "reports" / "sky130hd" / "trim_sar" / "base"
    logs = work / "logs" / "sky130hd" / "trim_sar" / "base"

    try:
        began = time.monotonic()
        make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
        run(make, work / "make.log", FLOW_TIMEOUT, cwd=work)
        flow_seconds = time.monotonic() - began

        violations = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())

        by_corner = {}
        for corner, lib in CORNERS.items():
            environment = dict(os.environ, TIMING_LIB=str(Path(pdk_root) / LIB_DIR / lib),
                               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                               TIMING_SDC=str(DESIGN / "constraint.sdc"))
            for name in ("TIMING_ODB", "TIMING_SPEF"):
                if not Path(environment[name]).is_file():
                    raise RuntimeError(f"the flow wrote no {environment[name]}")
            text = run(["openroad", "-no_init", "-exit", str(DESIGN / "timing.tcl")], work / f"timing_{corner}.log",
                       TIMING_TIMEOUT, env=environment, cwd=work)
            by_corner[corner] = timing_figures(text)
        figures = worst(by_corner)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}")
        return 1

    for corner, values in by_corner.items():
        print(f"{corner} corner: setup slack {values['setup_slack_ns']:.4f} ns, hold slack {values['hold_slack_ns']:.4f} ns")
    print(f"flow run time {flow_seconds:.0f} s, {by_corner['slow']['cells']} cells")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
