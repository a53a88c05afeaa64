#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sky130hd/amavref_seq/base"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ROUTING
def count_drc(path):
    """Violations in a detailed-routing DRC report; an empty report holds none."""
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
    return count


def route_metric(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics give {name} as {value!r}")
    return value


def routed_violations(reports, logs):
    """DRC plus antenna violations after detailed routing, checked against the flow's own count."""
    drc = count_drc(Path(reports) / "5_route_drc.rpt")
    try:
        metrics = json.loads(read(Path(logs) / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics cannot be read: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a table")
    if route_metric(metrics, "detailedroute__route__drc_errors") != drc:
        raise FlowError(f"the DRC report lists {drc} violations and the route metrics do not agree")

    # The flow's antenna report is empty when no net violates
    antenna = route_metric(metrics, "detailedroute__antenna__violating__nets")
    listed = read(Path(reports) / "drt_antennas.log").strip()
    if bool(listed) != bool(antenna):
        raise FlowError(f"the antenna report and the route metrics ({antenna} nets) disagree")
    return drc + antenna


# TIMING
def read_slack(path):
    """Setup and hold slack in ns from the report that flow/timing.tcl writes for one corner."""
    slack = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] == "liberty":
            continue
        if len(words) != 2 or words[0] not in ("setup_slack_ns", "hold_slack_ns") or words[0] in slack:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"{path}:{number}: cannot read {line!r}") from None
        # OpenSTA gives about 1e30 when nothing was timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: {words[0]} is {value:g}, so no path was timed")
        slack[words[0]] = value
    if set(slack) != {"setup_slack_ns", "hold_slack_ns"}:
        raise FlowError(f"{path} lacks {sorted({'setup_slack_ns', 'hold_slack_ns'} - set(slack))}")
    return slack


def worst_slack(folder, corners=CORNERS):
    by_corner = {corner: read_slack(Path(folder) / f"timing_{corner}.rpt") for corner in corners}
    figures = {}
    for kind in ("setup", "hold"):
        figures[f"{kind}_slack_ns"] = min(slack[f"{kind}_slack_ns"] for slack in by_corner.values())
        for corner, slack in by_corner.items():
            figures[f"{kind}_slack_{corner}_ns"] = slack[f"{kind}_slack_ns"]
    return figures


def figures(folder):
    folder = Path(folder)
    result = {"violations": routed_violations(folder / "reports" / DESIGN, folder / "logs" / DESIGN)}
    result.update(worst_slack(folder))
    return result


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "flow"
    run = subprocess.run([str(ROOT / "flow/flow.sh"), str(folder)], cwd=ROOT)
    if run.returncode != 0:
        raise FlowError(f"flow/flow.sh ended with exit code {run.returncode}")
    for name, value in figures(folder).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(bench())
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
