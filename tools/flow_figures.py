# Flow figures from the routed timing log and the router's metrics
import json
import math
import re
import sys
from pathlib import Path

CORNER = re.compile(r"^corner (\S+) setup_ps (\S+) hold_ps (\S+)$")
CORNERS = ("slow", "fast")
UNCONSTRAINED_PS = 1e6


class FlowError(RuntimeError):
    pass


def corner_slacks(log):
    """Setup and hold slack of each corner, in ps."""
    slacks = {}
    for line in log.splitlines():
        match = CORNER.match(line.strip())
        if not match:
            continue
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise FlowError(f"unreadable slack line: {line!r}") from error
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FlowError(f"slack is not a number: {line!r}")
        # An unconstrained design reports a slack of about 1e30 s
        if abs(setup) > UNCONSTRAINED_PS or abs(hold) > UNCONSTRAINED_PS:
            raise FlowError(f"no constrained path: {line!r}")
        slacks[match.group(1)] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return slacks


def route_violations(metrics):
    try:
        count = metrics["detailedroute__route__drc_errors"]
    except (KeyError, TypeError) as error:
        raise FlowError("the detailed-route metrics have no violation count") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count is not a count: {count!r}")
    return count


def figures(log, metrics):
    slacks = corner_slacks(log)
    return {
        "setup_slack_ps": min(slacks[corner][0] for corner in CORNERS),
        "hold_slack_ps": min(slacks[corner][1] for corner in CORNERS),
        "route_violations": route_violations(metrics),
    }


def main(timing_log, metrics_json):
    try:
        log = Path(timing_log).read_text()
        metrics = json.loads(Path(metrics_json).read_text())
        values = figures(log, metrics)
    except (OSError, ValueError, FlowError) as error:
        print(f"flow figures: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else 2)
