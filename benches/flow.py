#!/usr/bin/env python3
"""Sequencer flow bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.flow_report import (  # noqa: E402
    corner_slacks, drc_markers, route_violations, worst_slacks)

CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/vga_seq/base"
TIMING = ROOT / "build/flow/reports" / RUN / "6_corner_timing.rpt"
DRC = ROOT / "build/flow/reports" / RUN / "6_drc.lyrdb"
ROUTE = ROOT / "build/flow/logs" / RUN / "5_2_route.json"


def run_flow(log_path):
    """Run scripts/flow.sh, keep its output in log_path and echo its progress lines."""
    command = ["bash", str(ROOT / "scripts/flow.sh")]
    print("running: " + " ".join(command) + f" (log in {log_path})", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("flow:"):
                print(line.rstrip(), flush=True)
        return process.wait()


def read(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"

    # Run the flow
    status = run_flow(log_path)
    if status != 0:
        with open(log_path) as log:
            sys.stderr.writelines(log.readlines()[-40:])
        print(f"flow script exited with {status}", file=sys.stderr)
        return 1

    # Read the reports
    try:
        timing = read(TIMING)
        slacks = corner_slacks(timing, CORNERS)
        setup, hold = worst_slacks(timing, CORNERS)
        route = route_violations(read(ROUTE))
        markers = drc_markers(read(DRC), top="vga_seq")
    except ValueError as error:
        print(f"flow report unreadable: {error}", file=sys.stderr)
        return 1

    # Report each corner and rule
    for corner, slack in slacks.items():
        print(f"corner {corner}: setup {slack['max']:.3f} ns, hold {slack['min']:.3f} ns")
    print(f"router: {route} DRC and antenna violations")
    print(f"KLayout DRC: {sum(markers.values())} markers")
    for rule, count in sorted(markers.items()):
        print(f"  {rule}: {count}")

    # Print the figures
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {route + sum(markers.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
