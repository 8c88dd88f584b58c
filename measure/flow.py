"""Figures of the sequencer's stock flow run."""

import json
import math
import sys
from pathlib import Path

from .data import MeasureError, figure, run_main

DESIGN = Path("ihp-sg13g2/sequencer/base")
CORNERS = ("slow", "fast")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ELECTRICAL_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives an untimed design an infinite slack, which must not read as a pass.
UNTIMED_NS = 1e6


def read_route_metrics(path):
    """DRC errors and antenna nets after detailed routing, from the flow's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path.name}: not JSON ({error.msg} at line {error.lineno})") from None
    counts = {}
    for name in ROUTE_COUNTS:
        value = metrics.get(name)
        if type(value) is not int or value < 0:
            raise MeasureError(f"{path.name}: no count {name}")
        counts[name] = value
    return counts


def read_timing(path):
    """Worst slacks of each corner and the electrical rule counts of the routed design."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise MeasureError(f"{path.name}: incomplete, no end line")

    slacks = {name: {} for name in SLACKS}
    counts = {}
    for fields in lines[:-1]:
        if len(fields) == 3 and fields[0] in SLACKS:
            name, corner, text = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path.name}: {name} {corner} is not a number: {text}") from None
            if not math.isfinite(value) or abs(value) > UNTIMED_NS:
                raise MeasureError(f"{path.name}: {name} {corner} is {text}, no timed path")
            slacks[name][corner] = value
        elif len(fields) == 2 and fields[0] in ELECTRICAL_COUNTS and fields[1].isdigit():
            counts[fields[0]] = int(fields[1])
        else:
            raise MeasureError(f"{path.name}: unknown line: {' '.join(fields)}")

    # Require both corners and every count
    for name in SLACKS:
        for corner in CORNERS:
            if corner not in slacks[name]:
                raise MeasureError(f"{path.name}: no {name} at corner {corner}")
    for name in ELECTRICAL_COUNTS:
        if name not in counts:
            raise MeasureError(f"{path.name}: no {name}")
    return slacks, counts


def flow_figures(work):
    """Violation count and worst slacks over both corners of one flow run in `work`."""
    work = Path(work)
    route = read_route_metrics(work / "logs" / DESIGN / "5_2_route.json")
    slacks, electrical = read_timing(work / "reports" / DESIGN / "5_route_timing.txt")
    print(f"flow: {route['detailedroute__route__drc_errors']} DRC errors, "
          f"{route['detailedroute__antenna__violating__nets']} antenna nets, "
          f"{electrical['max_slew_violations']} slew, {electrical['max_capacitance_violations']} "
          f"capacitance and {electrical['max_fanout_violations']} fanout violations", flush=True)
    for name in SLACKS:
        by_corner = ", ".join(f"{corner} {slacks[name][corner]:.3f} ns" for corner in CORNERS)
        print(f"flow: {name} {by_corner}", flush=True)
    return {
        "violations": sum(route.values()) + sum(electrical.values()),
        "setup_slack_ns": min(slacks["setup_slack_ns"].values()),
        "hold_slack_ns": min(slacks["hold_slack_ns"].values()),
    }


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
    for name, value in flow_figures(work).items():
        figure(name, value)


if __name__ == "__main__":
    run_main(main)
