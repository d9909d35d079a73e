#!/usr/bin/env python3
"""Band search through OpenROAD-flow-scripts."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
STAGES = ["synth", "floorplan", "place", "cts", "route"]
WORK_FOLDERS = ["logs", "objects", "reports", "results"]
CORNERS = ["slow", "fast"]

# Beyond this a slack is the timer's "no path" value, not a time
SLACK_LIMIT_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^(setup_slack_ns|hold_slack_ns) ({NUMBER})$")
COUNT_LINE = re.compile(r"^(unrouted_nets|antenna_nets) (\d+)$")
VIOLATION_LINE = re.compile(r"^violation type: \S")
BOX_LINE = re.compile(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def read_pairs(text, pattern, names, what):
    """Each name exactly once, as a line matching pattern."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        if match.group(1) in values:
            raise FlowError(f"{what}: {match.group(1)} given twice")
        values[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"{what}: no {', '.join(missing)}")
    return values


def corner_slacks(text, what="timing report"):
    """Setup and hold slack in ns from one corner's report."""
    values = read_pairs(text, SLACK_LINE, ["setup_slack_ns", "hold_slack_ns"], what)
    slacks = {}
    for name, value in values.items():
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"{what}: {name} is {value}, so no path was timed")
        slacks[name] = slack
    return slacks


def worst_slacks(reports):
    """Worst setup and hold slack over every corner's report text."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report for {', '.join(missing)}")
    slacks = [corner_slacks(reports[corner], f"{corner} timing report") for corner in CORNERS]
    return {name: min(slack[name] for slack in slacks) for name in ("setup_slack_ns", "hold_slack_ns")}


def route_violations(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    lines = [line for line in text.splitlines() if line.strip()]
    violations = sum(1 for line in lines if VIOLATION_LINE.match(line))
    boxes = sum(1 for line in lines if BOX_LINE.match(line))
    if lines and (violations == 0 or boxes != violations):
        raise FlowError(f"DRC report: {violations} violations but {boxes} boxes in {len(lines)} lines")
    return violations


def routing_counts(text):
    """Unrouted nets and antenna nets from the routing report."""
    values = read_pairs(text, COUNT_LINE, ["unrouted_nets", "antenna_nets"], "routing report")
    return {name: int(value) for name, value in values.items()}


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def default_cores():
    # Stay well under the machine because CI runs the flow beside many ngspice runs
    return max(1, min(4, len(os.sched_getaffinity(0))))


class Flow:
    def __init__(self, folder, cores):
        self.folder = folder
        self.cores = cores
        self.log = folder / "flow.log"
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        self.make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                     f"WORK_HOME={folder}", f"NUM_CORES={cores}"]

    def run(self, command, step, env=None):
        started = time.monotonic()
        with self.log.open("a") as log:
            log.write(f"\n### {step}: {' '.join(map(str, command))}\n")
            log.flush()
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
        if result.returncode != 0:
            tail = self.log.read_text().splitlines()[-15:]
            raise FlowError(f"{step} exited {result.returncode}, see {self.log}\n" + "\n".join(tail))
        print(f"flow: {step} done in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)

    def variables(self, names):
        command = self.make + ["-s"] + [f"print-{name}" for name in names]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"make print failed: {result.stderr.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(": ")
            if name in names:
                values[name] = value.strip()
        missing = [name for name in names if not values.get(name)]
        if missing:
            raise FlowError(f"the flow does not set {', '.join(missing)}")
        return values

    def openroad(self, script, step, settings):
        env = dict(os.environ, **{name: str(value) for name, value in settings.items()})
        self.run(["openroad", "-no_init", "-no_splash", "-threads", str(self.cores), "-exit",
                  str(FLOW_DIR / script)], step, env)

    def figures(self):
        # Start from an empty work area so that no earlier result is read
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in WORK_FOLDERS:
            shutil.rmtree(self.folder / name, ignore_errors=True)
        self.log.write_text("")

        paths = self.variables(["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        results = Path(paths["RESULTS_DIR"])
        reports = Path(paths["REPORTS_DIR"])

        # Run the stages
        for stage in STAGES:
            self.run(self.make + [stage], stage)
        self.run(self.make + [f"{paths['LOG_DIR']}/6_report.log"], "final report")

        # Check the flow's own products
        final = {"odb": results / "6_final.odb", "spef": results / "6_final.spef"}
        for path in final.values():
            if not path.is_file():
                raise FlowError(f"the flow wrote no {path}")

        # Time each corner in a session of its own
        timing = {}
        for corner in CORNERS:
            report = self.folder / f"timing_{corner}.txt"
            report.unlink(missing_ok=True)
            self.openroad("timing.tcl", f"timing at {corner}", {
                "FLOW_CORNER": corner,
                "FLOW_LIBERTY": paths[f"{corner.upper()}_LIB_FILES"],
                "FLOW_ODB": final["odb"], "FLOW_SPEF": final["spef"],
                "FLOW_SDC": FLOW_DIR / "constraint.sdc", "FLOW_REPORT": report})
            timing[corner] = read_report(report)

        # Count unrouted nets and antennas
        routing = self.folder / "routing.txt"
        routing.unlink(missing_ok=True)
        self.openroad("routing.tcl", "routing check", {
            "FLOW_ODB": final["odb"], "FLOW_REPORT": routing,
            "FLOW_ANTENNA_REPORT": self.folder / "antennas.txt"})

        figures = worst_slacks(timing)
        counts = routing_counts(read_report(routing))
        drc = route_violations(read_report(reports / "5_route_drc.rpt"))
        figures["route_violations"] = drc + counts["unrouted_nets"] + counts["antenna_nets"]
        return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the band search through the OpenROAD flow")
    parser.add_argument("--folder", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", default_cores())))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    print(f"flow: band_search into {folder} on {args.cores} cores", file=sys.stderr, flush=True)
    try:
        figures = Flow(folder, args.cores).figures()
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
