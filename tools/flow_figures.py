# Flow figures from the routed timing log and the router's metrics
import argparse
import gzip
import json
import math
import re
import sys
from pathlib import Path

CORNER = re.compile(r"^corner (\S+) setup_ps (\S+) hold_ps (\S+)$")
CONDITIONS = re.compile(r"^conditions (\S+) supply_v (\S+) temperature_c (\S+)$")
CORNERS = ("slow", "fast")
UNCONSTRAINED_PS = 1e6

LIBRARY = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)')
NOMINAL = re.compile(r"^\s*nom_(voltage|temperature)\s*:\s*([^;\s]+)\s*;")
FIRST_CELL = re.compile(r"^\s*cell\s*\(")

ELAPSED = re.compile(
    r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
    r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")
SHELL_TIMES = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} is not a number: {text!r}")
    return value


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


def corner_conditions(log):
    """Supply in V and temperature in C that each corner's libraries were made at."""
    conditions = {}
    for line in log.splitlines():
        match = CONDITIONS.match(line.strip())
        if not match:
            continue
        corner = match.group(1)
        if corner in conditions:
            raise FlowError(f"corner {corner} has two library conditions")
        conditions[corner] = (number(match.group(2), "supply"), number(match.group(3), "temperature"))
    missing = [corner for corner in CORNERS if corner not in conditions]
    if missing:
        raise FlowError(f"no library conditions for corner {', '.join(missing)}")

    # Catch swapped library lists
    if conditions["slow"][0] >= conditions["fast"][0]:
        raise FlowError(
            f"the slow libraries' supply of {conditions['slow'][0]:g} V is not below "
            f"the fast libraries' {conditions['fast'][0]:g} V")
    return conditions


def route_violations(metrics):
    try:
        count = metrics["detailedroute__route__drc_errors"]
    except (KeyError, TypeError) as error:
        raise FlowError("the detailed-route metrics have no violation count") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count is not a count: {count!r}")
    return count


def liberty_header(path):
    """Library name, supply in V and temperature in C of one Liberty file."""
    path = Path(path)
    name, nominal = None, {}
    try:
        with open(path, "rb") as handle:
            packed = handle.read(2) == b"\x1f\x8b"
        opener = gzip.open if packed else open
        with opener(path, "rt", errors="replace") as handle:
            for line in handle:
                if name is None:
                    match = LIBRARY.match(line)
                    if match:
                        name = match.group(1)
                match = NOMINAL.match(line)
                if match:
                    nominal[match.group(1)] = number(match.group(2), f"nom_{match.group(1)} in {path.name}")
                # The header ends at the first cell
                if FIRST_CELL.match(line) or (name and len(nominal) == 2):
                    break
    except (OSError, EOFError) as error:
        raise FlowError(f"unreadable Liberty file {path}: {error}") from error
    if name is None:
        raise FlowError(f"{path} has no library group")
    for key in ("voltage", "temperature"):
        if key not in nominal:
            raise FlowError(f"{path} has no nom_{key} ahead of its cells")
    return name, nominal["voltage"], nominal["temperature"]


def library_conditions(corner, paths):
    """Log lines naming each library of a corner and the corner's one supply and temperature."""
    if not paths:
        raise FlowError(f"no Liberty files for corner {corner}")
    lines, found = [], set()
    for path in paths:
        name, supply, temperature = liberty_header(path)
        found.add((supply, temperature))
        lines.append(f"library {corner} {name} supply_v {supply:g} temperature_c {temperature:g} file {path}")
    if len(found) != 1:
        raise FlowError(f"the {corner} libraries mix conditions: {sorted(found)}")
    supply, temperature = found.pop()
    lines.append(f"conditions {corner} supply_v {supply:g} temperature_c {temperature:g}")
    return lines


def stage_times(log_dir):
    """Wall and CPU seconds of each stage log of the stock flow, in stage order."""
    logs = sorted(Path(log_dir).glob("*.log"))
    if not logs:
        raise FlowError(f"no stage logs in {log_dir}")
    stages = []
    for log in logs:
        found = [ELAPSED.search(line) for line in log.read_text(errors="replace").splitlines()
                 if "Elapsed time:" in line]
        if not found or not all(found):
            raise FlowError(f"{log.name} has no readable elapsed time")
        wall = sum(int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3)) for m in found)
        cpu = sum(float(m.group(4)) + float(m.group(5)) for m in found)
        stages.append((log.stem, wall, cpu))
    return stages


def shell_cpu(times_text):
    """CPU seconds of a shell and its children from the output of bash's times."""
    lines = [line.strip() for line in times_text.strip().splitlines()]
    if len(lines) != 2:
        raise FlowError(f"times printed {len(lines)} lines, not 2")
    total = 0.0
    for line in lines:
        match = SHELL_TIMES.match(line)
        if not match:
            raise FlowError(f"unreadable times line: {line!r}")
        total += int(match.group(1)) * 60 + float(match.group(2))
        total += int(match.group(3)) * 60 + float(match.group(4))
    return total


def figures(log, metrics):
    slacks = corner_slacks(log)
    corner_conditions(log)
    return {
        "setup_slack_ps": min(slacks[corner][0] for corner in CORNERS),
        "hold_slack_ps": min(slacks[corner][1] for corner in CORNERS),
        "route_violations": route_violations(metrics),
    }


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    parser = argparse.ArgumentParser(prog="flow_figures")
    commands = parser.add_subparsers(dest="command", required=True)
    libraries = commands.add_parser("libraries")
    libraries.add_argument("corner")
    libraries.add_argument("files", nargs="*")
    stages = commands.add_parser("stages")
    stages.add_argument("log_dir")
    final = commands.add_parser("figures")
    final.add_argument("timing_log")
    final.add_argument("route_metrics")
    final.add_argument("--wall", type=float, required=True)
    final.add_argument("--times", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "libraries":
            print("\n".join(library_conditions(args.corner, args.files)))
        elif args.command == "stages":
            for stage, wall, cpu in stage_times(args.log_dir):
                print(f"stage {stage:<26} wall {wall:8.1f} s  cpu {cpu:8.1f} s")
        else:
            log = Path(args.timing_log).read_text()
            metrics = json.loads(Path(args.route_metrics).read_text())
            values = figures(log, metrics)
            if not (math.isfinite(args.wall) and args.wall > 0):
                raise FlowError(f"wall time is not a time: {args.wall}")
            values["flow_wall_s"] = args.wall
            values["flow_cpu_s"] = shell_cpu(Path(args.times).read_text())
            print_figures(values)
    except (OSError, ValueError, FlowError) as error:
        print(f"flow figures: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
