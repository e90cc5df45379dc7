#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the sequencer in FOLDER, then time the routed design in OpenSTA.

Usage: python3 flow/run.py FOLDER
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=env)
        except OSError as error:
            fail(f"cannot run {command[0]}: {error}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def one_figure(text, name, source):
    values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"expected one {name} in {source}, found {len(values)}")
    return float(values[0])


def required(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path


def route_violations(report, log):
    # the router leaves its report empty when it ends clean, so its own last count must agree
    listed = len(re.findall(r"^\s*violation type:", required(report).read_text(), re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", required(log).read_text())
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        fail(f"{report} lists {listed} violations, the router's last count is {counts[-1]}")
    return listed


def main():
    if len(sys.argv) != 2:
        fail("usage: run.py FOLDER")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    # the stock flow's makefile is not safe in parallel, and a make that calls this script (make -j,
    # make test) would hand it its job server through MAKEFLAGS
    alone = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    start = time.monotonic()
    run(make, work / "flow.log", work, alone)
    elapsed = time.monotonic() - start

    # corner libraries as the flow saw them
    printed = run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], work / "libraries.log", work, alone)
    libraries = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (\S+)$", printed, re.MULTILINE))
    if set(libraries) != {"SLOW", "FAST"}:
        fail(f"corner libraries not found in {work / 'libraries.log'}")

    results = work / "results" / "sky130hd" / "sequencer" / "base"
    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    logs = work / "logs" / "sky130hd" / "sequencer" / "base"
    netlist = required(results / "6_final.v")
    spef = required(results / "6_final.spef")

    slacks = {}
    for corner in ("slow", "fast"):
        env = dict(os.environ, TIMING_LIB=str(required(Path(libraries[corner.upper()]))),
                   TIMING_NETLIST=str(netlist), TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
        log = work / f"timing_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING)], log, work, env)
        slacks[corner] = min(one_figure(text, "setup_slack_ns", log), one_figure(text, "hold_slack_ns", log))

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", netlist.read_text(), re.MULTILINE))
    area = re.findall(r"Design area ([\d.]+) um\^2", required(logs / "6_report.log").read_text())
    print(f"flow: {elapsed:.0f} s, {cells} cells in 6_final.v, design area {area[-1] if area else '?'} um2",
          file=sys.stderr)

    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
