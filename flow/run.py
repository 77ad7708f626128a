#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cal_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")

TIMING_LINES = {
    "setup": re.compile(r"worst slack max (\S+)"),
    "hold": re.compile(r"worst slack min (\S+)"),
    "cells": re.compile(r"cell count (\S+)"),
    "area": re.compile(r"cell area (\S+)"),
}
CHECK_BEGIN = "check_setup begin"
CHECK_END = "check_setup end"

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REPORT_LINES = (
    re.compile(r"violation type: .+"),
    re.compile(r"\tsrcs:.*"),
    re.compile(r"\tbbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+"),
)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def read_make_variables(text, names):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, separator, value = line.partition(":")
        if not separator or name not in names:
            raise FlowError(f"unexpected line from make: '{line}'")
        if name in values:
            raise FlowError(f"make printed {name} twice")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"make gave no value for {', '.join(missing)}")
    return values


def read_corner(text, corner):
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if lines.count(CHECK_BEGIN) != 1 or lines.count(CHECK_END) != 1:
        raise FlowError(f"{corner}: the check_setup section is missing")
    begin = lines.index(CHECK_BEGIN)
    end = lines.index(CHECK_END)
    if end < begin:
        raise FlowError(f"{corner}: the check_setup section is garbled")
    if end > begin + 1:
        raise FlowError(f"{corner}: check_setup reports '{lines[begin + 1]}'")

    figures = {}
    for line in lines[:begin] + lines[end + 1:]:
        for name, pattern in TIMING_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise FlowError(f"{corner}: unparsed line '{line}'")
        if name in figures:
            raise FlowError(f"{corner}: {name} printed twice")
        figures[name] = number(match.group(1), f"{corner} {name}")

    missing = [name for name in TIMING_LINES if name not in figures]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing report")
    if figures["cells"] != int(figures["cells"]) or figures["cells"] < 1:
        raise FlowError(f"{corner}: cell count {figures['cells']} is not a positive whole number")
    figures["cells"] = int(figures["cells"])
    return figures


def worst_of(corners):
    if not corners:
        raise FlowError("no corner was timed")
    for name in ("cells", "area"):
        values = {figures[name] for figures in corners.values()}
        if len(values) != 1:
            raise FlowError(f"the corners disagree on {name}: {sorted(values)}")
    first = next(iter(corners.values()))
    return {
        "setup": min(figures["setup"] for figures in corners.values()),
        "hold": min(figures["hold"] for figures in corners.values()),
        "cells": first["cells"],
        "area": first["area"],
    }


def route_violations(log_text, report_text):
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    final = int(counts[-1])

    # the report holds the last detailed_route call's violations, three lines each
    lines = [line.rstrip("\n") for line in report_text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the route report has an incomplete violation")
    for index, line in enumerate(lines):
        if not REPORT_LINES[index % 3].fullmatch(line):
            raise FlowError(f"unparsed line in the route report: '{line}'")
    listed = len(lines) // 3
    if listed != final:
        raise FlowError(f"the route log counts {final} violations and its report lists {listed}")
    return final


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_logged(command, folder, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; end of {log}:\n" + "\n".join(tail))


def run_flow(folder, flow_home, env):
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile at {makefile}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool, path=env["PATH"]):
            raise FlowError(f"missing tool: {tool}")

    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}"]
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    run_logged(make, folder, folder / "flow.log", env)

    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    query = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                           cwd=folder, env=env, capture_output=True, text=True)
    if query.returncode:
        raise FlowError(f"make could not print the flow's variables: {query.stderr.strip()}")
    variables = read_make_variables(query.stdout, names)
    if tuple(variables["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are '{variables['CORNERS']}', not '{' '.join(CORNERS)}'")
    return variables


def time_corner(folder, corner, variables, env):
    results = folder / variables["RESULTS_DIR"]
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    corner_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                      CORNER_LIB=variables[f"{corner.upper()}_LIB_FILES"])
    log = folder / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], folder, log, corner_env)
    return read_corner(read_text(log), corner)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME

    env = dict(os.environ, FLOW_HOME=flow_home)

    try:
        variables = run_flow(folder, flow_home, env)
        corners = {corner: time_corner(folder, corner, variables, env) for corner in CORNERS}
        worst = worst_of(corners)
        violations = route_violations(
            read_text(folder / variables["LOG_DIR"] / "5_2_route.log"),
            read_text(folder / variables["REPORTS_DIR"] / "5_route_drc.rpt"),
        )
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {worst['area']:.2f}")
    print(f"cells = {worst['cells']}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
