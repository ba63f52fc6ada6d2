# ==============================================================================
# flow.py -- routed design figures from OpenROAD reports
# ==============================================================================
"""Violations, slack and measured derates from the reports that flow/run.sh collects."""

import math
import re
from pathlib import Path

from . import MeasureError

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_ENTRY = re.compile(r"(?m)^\s*violation type:")
WORST_SLACK = re.compile(r"(?m)^worst slack (max|min) (\S+)\s*$")
STAGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
def route_violations(log_text, drc_text):
    """The detailed router's last count, which must agree with its DRC report."""
    if not ROUTE_DONE.search(log_text):
        raise MeasureError("the detailed router's log does not end its routing")
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise MeasureError("the detailed router's log holds no violation count")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != count:
        raise MeasureError(f"the router counts {count} violations and its DRC report lists {listed}")
    return count


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def worst_slack(text, side):
    """Worst slack in ns of one side (max for setup, min for hold) from report_worst_slack."""
    found = [value for name, value in WORST_SLACK.findall(text) if name == side]
    if len(found) != 1:
        raise MeasureError(f"expected one worst {side} slack, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise MeasureError(f"worst {side} slack is not a number: {found[0]}") from None
    # OpenSTA reports a huge slack when no path is constrained.
    if not math.isfinite(slack) or abs(slack) >= 1e6:
        raise MeasureError(f"worst {side} slack {found[0]} comes from no constrained path")
    return slack


# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
def stages(text):
    """The launch clock and data stages of one report_checks path, as (kind, pin, edge, delay).

    The report must list input pins too. A stage that ends on a pin of the same instance as the line
    above is a cell arc, and any other is a net. An input port's own line holds the outside driver,
    so it is left out, while the net into an output port is kept.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("-----")), None)
    if start is None:
        raise MeasureError("no path in the report")
    found, previous = [], None
    for line in lines[start + 1:]:
        if ARRIVAL.match(line):
            break
        match = STAGE.match(line)
        if not match:
            continue
        delay, _, edge, pin, owner = match.groups()
        instance = pin.rpartition("/")[0] if "/" in pin else ""
        if owner == "in":
            previous = ""
            continue
        if previous is not None:
            kind = "cell" if instance and instance == previous else "net"
            found.append((kind, pin, edge, float(delay)))
        previous = instance
    else:
        raise MeasureError("the path has no data arrival time")
    if not found:
        raise MeasureError("the path has no stages")
    return found


def derates(derated_text, plain_text, side):
    """Derate in % on cells and on nets of one path, from its report with and without the derates.

    side is late (a max path, derated up) or early (a min path, derated down), so a derate that
    works the right way is positive.
    """
    if side not in ("late", "early"):
        raise MeasureError(f"side is late or early, not {side}")
    derated, plain = stages(derated_text), stages(plain_text)
    if [stage[:3] for stage in derated] != [stage[:3] for stage in plain]:
        raise MeasureError(f"the {side} path without derates is not the path with them")
    percent = {}
    for kind in ("cell", "net"):
        with_derate = sum(stage[3] for stage in derated if stage[0] == kind)
        without = sum(stage[3] for stage in plain if stage[0] == kind)
        if without <= 0:
            raise MeasureError(f"the {side} path has no {kind} delay to measure")
        ratio = with_derate / without
        percent[kind] = 100 * (ratio - 1 if side == "late" else 1 - ratio)
    return percent


# ------------------------------------------------------------------------------
# All figures of a run
# ------------------------------------------------------------------------------
def figures(route_log, drc_report, corners):
    """The flow bench's figures. corners maps a corner's name to the folder of its timing reports."""
    if not corners:
        raise MeasureError("no corner was given")
    found = {"route_violations": route_violations(read(route_log), read(drc_report))}
    least = math.inf
    for corner, folder in corners.items():
        folder = Path(folder)
        slack = read(folder / "slack.rpt")
        found[f"setup_slack_{corner}_ns"] = worst_slack(slack, "max")
        found[f"hold_slack_{corner}_ns"] = worst_slack(slack, "min")
        # The derate factors are single precision (1.05 is held as 1.0499999523) and so are the
        # arrivals, about 1e-7 ns at 1 ns. A stage's delay is a difference of two arrivals, so a
        # net sum of about 1 ps on this small die is good to some 0.03 %, and the derates are
        # given to 0.1 %.
        for side in ("late", "early"):
            measured = derates(read(folder / f"{side}_derated.rpt"), read(folder / f"{side}_plain.rpt"), side)
            for kind, value in measured.items():
                found[f"derate_{side}_{kind}_{corner}_pct"] = round(value, 1)
                least = min(least, value)
    found["derate_pct"] = round(least, 1)
    return found
