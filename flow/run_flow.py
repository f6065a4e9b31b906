#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tracyc_digital"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def read_report(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def last_count(log, pattern):
    counts = re.findall(pattern, read_report(log))
    if not counts:
        raise FlowError(f"{log} has no line matching {pattern!r}")
    return int(counts[-1])


def route_violations(reports, logs):
    # each detailed-route violation opens with "violation type:"; the router's log
    # gives the count of its last iteration, and the two must agree
    drc = len(re.findall(r"^violation type:", read_report(reports / "5_route_drc.rpt"), re.M))
    logged = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)\.")
    if drc != logged:
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, the route log {logged}")

    # the last check_antennas of the route step wrote the report, one "Net:" block a net
    antenna = len(re.findall(r"^Net: ", read_report(reports / "drt_antennas.log"), re.M))
    logged = last_count(logs / "5_2_route.log", r"Found (\d+) net violations\.")
    if antenna != logged:
        raise FlowError(f"drt_antennas.log lists {antenna} nets, the route log {logged}")
    return drc, antenna


def time_corner(corner, results, work, flow_home):
    env = dict(os.environ)
    env["TRACYC_LIBERTY"] = f"{flow_home}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}"
    env["TRACYC_RESULTS"] = str(results)
    env["TRACYC_SDC"] = str(FLOW / f"{DESIGN}.sdc")
    log = work / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-exit", "-threads", str(CORES), str(FLOW / "timing.tcl")]
    run_logged(command, log, work, env)
    return read_timing(log)


def read_timing(log):
    """The 'result NAME VALUE' lines that timing.tcl prints, each wanted name once."""
    figures = {}
    for line in read_report(log).splitlines():
        match = re.fullmatch(r"result (\w+) (\S+)", line.strip())
        if match:
            if match[1] in figures or not re.fullmatch(r"-?[0-9]+(\.[0-9]+)?", match[2]):
                raise FlowError(f"{log}: unreadable result line: {line.strip()}")
            figures[match[1]] = float(match[2])
    wanted = ["setup_slack_ns", "hold_slack_ns", "electrical_violations",
              "cells", "cell_area_um2", "die_width_um", "die_height_um"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"{log} lacks {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Take tracyc_digital through the stock OpenROAD flow and time it "
                    "at the slow and fast Liberty corners.")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="folder for the flow's work, results and logs "
                             "(default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(args.work).resolve()
    if work.is_relative_to(Path(flow_home).resolve()):
        raise FlowError(f"{work} lies under FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)
    results, logs, reports = (work / folder / PLATFORM / DESIGN / "base"
                              for folder in ("results", "logs", "reports"))

    # A whole run every time: make keeps results made under an older config.mk, and the
    # stock clean targets leave the antenna report behind.
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)

    start = time.monotonic()
    run_logged(["make", "-f", f"{flow_home}/Makefile", "finish",
                f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"],
               work / "flow.log", work)
    print(f"info: synthesis, placement and routing took {time.monotonic() - start:.0f} s "
          f"on {CORES} cores; logs in {logs}")

    corners = {corner: time_corner(corner, results, work, flow_home) for corner in LIBERTY}
    drc, antenna = route_violations(reports, logs)

    for corner, figures in corners.items():
        print(f"info: {corner} corner: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns, "
              f"{figures['electrical_violations']:.0f} slew, capacitance and fanout violations")
    layout = corners["slow"]
    die_area = layout["die_width_um"] * layout["die_height_um"]
    print(f"info: {layout['cells']:.0f} standard cells (fill aside) of {layout['cell_area_um2']:.1f} um2; "
          f"die {layout['die_width_um']:.2f} um by {layout['die_height_um']:.2f} um, {die_area:.1f} um2")
    print(f"info: {drc} detailed-route DRC violations, {antenna} antenna violations")

    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
