#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_bench.py    sequencer flow, violations and slack at two corners
# ----------------------------------------------------------------------------
"""Runs flow/flow.sh and prints the routing violations and the worst slack at the slow and fast corners.

    python3 benches/flow_bench.py [FOLDER]      (the signoff command bench works in $SIGNOFF_DIR)
"""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGES = "logs/sky130hd/sequencer/base"

# metric of the stock flow's logs, and the stage log that must hold it
ROUTE_METRICS = (("5_2_route.json", "detailedroute__route__drc_errors"),
                 ("5_2_route.json", "detailedroute__antenna__violating__nets"),
                 ("6_report.json", "finish__timing__drv__max_slew"),
                 ("6_report.json", "finish__timing__drv__max_cap"))


class FlowFailed(Exception):
    pass


def one(text, pattern, what):
    """The single number that pattern captures in text."""
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise FlowFailed(f"{what}: found {len(values)} times, where once was expected")
    # OpenSTA prints INF where nothing is timed, which must not pass as a slack
    if not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", values[0]):
        raise FlowFailed(f"{what}: '{values[0]}' is not a finite number")
    return float(values[0])


def corner_figures(text, corner):
    """Setup and hold slack (ns) and the electrical violations of one corner's timing report."""
    if not re.search(r"^corner timed$", text, re.MULTILINE):
        raise FlowFailed(f"the {corner} timing report stops before its end")
    figures = {
        "setup_ns": one(text, r"^worst slack max (\S+)$", f"{corner} setup slack"),
        "hold_ns": one(text, r"^worst slack min (\S+)$", f"{corner} hold slack"),
        "slew": one(text, r"^max_slew_violations (\S+)$", f"{corner} slew violations"),
        "capacitance": one(text, r"^max_capacitance_violations (\S+)$", f"{corner} capacitance violations"),
        "incomplete": 1 - one(text, r"^constraints_complete (\S+)$", f"{corner} constraint check"),
    }
    return figures


def route_violations(logs):
    """Sum of the routing, antenna and electrical violations that the stock flow recorded."""
    total = 0
    for name, key in ROUTE_METRICS:
        path = logs / name
        if not path.is_file():
            raise FlowFailed(f"the flow wrote no {name}")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowFailed(f"{name} is not JSON ({error})") from None
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowFailed(f"{name} holds no number for {key}")
        total += metrics[key]
    return total


def figures(folder):
    """The bench's figures from a finished flow folder."""
    result = {"violations": route_violations(folder / STAGES)}
    for corner in CORNERS:
        report = folder / f"timing_{corner}.rpt"
        if not report.is_file():
            raise FlowFailed(f"there is no {report.name}")
        corner_result = corner_figures(report.read_text(errors="replace"), corner)
        result["violations"] += corner_result["slew"] + corner_result["capacitance"] + corner_result["incomplete"]
        result[f"setup_{corner}_ns"] = corner_result["setup_ns"]
        result[f"hold_{corner}_ns"] = corner_result["hold_ns"]
        result[f"slack_{corner}_ns"] = min(corner_result["setup_ns"], corner_result["hold_ns"])
    return result


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    start = time.monotonic()
    ran = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(folder)], capture_output=True, text=True)
    if ran.returncode != 0:
        print(f"flow_bench: flow.sh failed with exit code {ran.returncode}\n{ran.stdout}{ran.stderr}", file=sys.stderr)
        return 1
    try:
        result = figures(folder)
    except FlowFailed as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_bench: {usage.ru_utime + usage.ru_stime:.0f} s CPU, {time.monotonic() - start:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
