#!/usr/bin/env python3
# Doubled wire-load study
import argparse
import datetime
import importlib.util
import json
import os
import re
import resource
import shlex
import signal
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rivduo.toml"

SPEC = importlib.util.spec_from_file_location("crossed_corners", ROOT / "benches" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)
ReadError = crossed.ReadError

BENCHES = ["lane", "model", "deskew", "offset", "echo"]
SCALES = [1.0, 2.0]
WIRE = {1.0: "0.15 fF on each net inside a cell and 1 fF on each net between blocks",
        2.0: "0.3 fF on each net inside a cell and 2 fF on each net between blocks"}

# Simulator processes of one run; the lane and model benches characterise two blocks at once
WEIGHTS = {"lane": 2, "model": 2, "deskew": 2, "offset": 2, "echo": 1}
SLOTS = 4
LOG_FIGURE = re.compile(rf"\s*(\w+)\s*=\s*({crossed.NUMBER}|none)\s*")
HEADER_WSCALE = re.compile(rf"(?m)^\.param\s+wscale\s*=\s*({crossed.NUMBER})\s*$")

PRINTING = threading.RLock()


def log(text):
    with PRINTING:
        print(f"wire: {text}", flush=True)


@dataclass
class Result:
    """Figures of one bench at one corner and wire scale, or why there are none."""
    bench: str
    corner: str
    scale: float
    figures: dict = field(default_factory=dict)
    fault: str = ""
    unreadable: str = ""
    source: str = ""
    cpu: float = 0.0


@dataclass
class Line:
    """One line of the table: a figure at a corner under one limit."""
    figure: str
    corner: str
    low: float | None
    high: float | None
    unit: str
    rows: list
    binding: bool


# Limits

def read_limits(config_path):
    """The configuration's rows and the included limits file's rows, as dicts with their source."""
    with open(config_path, "rb") as stream:
        config = tomllib.load(stream)
    limits_path = ROOT / config["include"]
    with open(limits_path, "rb") as stream:
        limits = tomllib.load(stream)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ReadError(f"{config['include']} names no corner")
    rows = []
    for source, table in ((config["include"], limits), (CONFIG, config)):
        for row in table.get("spec", []):
            if "figure" not in row or not ("min" in row or "max" in row):
                raise ReadError(f"row {row.get('name', '?')} of {source} has no figure or no limit")
            rows.append(row | {"source": source, "corners": row.get("corners", corners)})
    return rows, corners


def study_lines(rows, corners, benches):
    """Lines of the table, one for each figure of these benches at each corner and distinct limit."""
    lines = {}
    for row in rows:
        bench, _ = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        for corner in row["corners"]:
            key = (row["figure"], corner, row.get("min"), row.get("max"))
            line = lines.setdefault(key, Line(row["figure"], corner, row.get("min"), row.get("max"),
                                              row.get("unit", ""), [], False))
            line.rows.append(row["name"])
            line.binding |= not row.get("stretch", False)
    order = {figure: index for index, figure in enumerate(dict.fromkeys(row["figure"] for row in rows))}
    return sorted(lines.values(), key=lambda line: (order[line.figure], corners.index(line.corner)))


def limit_words(low, high, unit=""):
    words = [f"{sign} {value:g}" for value, sign in ((low, "≥"), (high, "≤")) if value is not None]
    return " and ".join(words) + (f" {unit}" if unit else "")


# Margins

def margin(value, low, high):
    """Distance inside the limit, negative outside it, None where there is no figure."""
    if value is None or value != value:
        return None
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ValueError("a limit needs a min or a max")
    return min(sides)


def margin_change(before, after, low, high):
    """Margin at the doubled wire load minus margin at the base load, None where either figure is missing."""
    first, second = margin(before, low, high), margin(after, low, high)
    return None if first is None or second is None else second - first


def passes(value, low, high):
    found = margin(value, low, high)
    return found is not None and found >= 0


# Reading runs

def log_figures(text):
    """Figures printed as 'name = value' lines by a command bench, nan for 'none'."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.fullmatch(line)
        if not match:
            continue
        value = float("nan") if match[2] == "none" else crossed.number(match[2])
        if match[1] in figures and not same(figures[match[1]], value):
            raise ReadError(f"figure {match[1]} is printed as both {figures[match[1]]:g} and {value:g}")
        figures[match[1]] = value
    return figures


def same(first, second, tolerance=1e-4):
    if first != first or second != second:
        return first != first and second != second
    return abs(first - second) <= tolerance * max(abs(first), abs(second), 1e-12)


def corner_of(base, scale):
    """A locked corner, with wscale given through --at unless it is the corner's own 1."""
    corner = crossed.CORNERS[base]
    if scale == 1.0:
        return corner
    return replace(corner, name=f"{base}_w{scale:g}", at={"wscale": scale},
                   title=f"{corner.title}, wscale {scale:g}")


def run_log(folder, bench):
    found = sorted((folder / "spec" / bench).glob("*/command.log"))
    if len(found) != 1:
        raise ReadError(f"expected one command log under {folder / 'spec' / bench}, found {len(found)}")
    return found[0].read_text()


def read_run(bench, corner, scale, out):
    """Figures of a finished run from signoff's output, its exit code and its command log."""
    place = corner_of(corner, scale)
    result = Result(bench, corner, scale, source="this study")
    text_path = out / bench / f"{place.name}.txt"
    record_path = out / bench / f"{place.name}.json"
    if not text_path.is_file() or not record_path.is_file():
        return None
    try:
        record = json.loads(record_path.read_text())
        result.cpu = float(record["cpu"])
        text = text_path.read_text().split("\n", 1)[1]
        run = crossed.parse_run(text, int(record["code"]), bench, place, place.at)
        folder = out / bench / place.name
        header = crossed.run_header(folder, bench)
        crossed.check_conditions(header, crossed.conditions(place, place.at))
        told = HEADER_WSCALE.search(header)
        if not told or abs(float(told[1]) - scale) > 1e-9:
            raise ReadError(f"the deck header does not set wscale {scale:g}")
        if run.fault:
            result.fault = run.fault + fault_detail(run.fault)
            return result
        result.figures = log_figures(run_log(folder, bench))

        # The summary line and the command log must agree
        for name, (low, high) in run.figures.items():
            if low == high and name in result.figures and not same(low, result.figures[name]):
                raise ReadError(f"{name} is {low:g} in signoff's summary but {result.figures[name]:g} in the log")
    except (ReadError, KeyError, ValueError, IndexError, json.JSONDecodeError) as error:
        result.unreadable = f"{type(error).__name__}: {error}" if not isinstance(error, ReadError) else str(error)
    return result


def fault_detail(fault):
    """The last line of the first log that a fault names, which usually holds the reason."""
    for word in re.findall(r"see (\S+\.log)\b", fault):
        path = Path(word) if Path(word).is_absolute() else ROOT / word
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
        if lines:
            return "" if lines[-1] in fault else f" (its last line: {lines[-1]})"
    return ""


def read_base(report_path, rows, benches, corners):
    """Figures at wscale 1 from a signoff report, its per-corner values and the command logs beside it."""
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReadError(f"cannot read {report_path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks", {}).get("spec", {}).get("items"), list):
        raise ReadError(f"{report_path} has no figures or no spec items")
    folder = report_path.parent / "spec"
    values = read_values(folder / "values.csv")

    results = {}
    for bench in benches:
        for corner in corners:
            result = Result(bench, corner, 1.0, source="report")
            path = folder / bench / corner / "command.log"
            if path.is_file():
                try:
                    told = HEADER_WSCALE.search((path.parent / "header.spice").read_text())
                    if not told or float(told[1]) != 1.0:
                        raise ReadError(f"the report's header of {bench} at {corner} does not set wscale 1")
                    result.figures = log_figures(path.read_text())
                except (OSError, ReadError) as error:
                    result.unreadable = str(error)
            else:
                result.fault = f"the report's run has no command log of {bench} at {corner}"
            results[(bench, corner)] = result

    # Every value of the report's rows must match its bench's log
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        key = f"spec.{row['name']}"
        if key not in report["figures"]:
            raise ReadError(f"{report_path} has no figure {key}")
        found = [values.get((row["name"], corner)) for corner in row["corners"]]
        if not any(value is not None and same(value, report["figures"][key]) for value in found):
            raise ReadError(f"{key} is {report['figures'][key]} in {report_path}, which no value of "
                            f"{row['name']} in values.csv gives")
        for corner, value in zip(row["corners"], found):
            result = results[(bench, corner)]
            if value is None or result.unreadable or result.fault:
                continue
            if name not in result.figures:
                result.unreadable = f"the command log prints no {name}, which values.csv has"
            elif not same(value, result.figures[name]):
                result.unreadable = (f"{name} is {value:g} in values.csv but {result.figures[name]:g} "
                                     "in the command log")
    return results


def read_values(path):
    """Row, corner: value from the values.csv of a signoff run."""
    if not path.is_file():
        raise ReadError(f"no {path} beside the report")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ReadError(f"{path} does not begin with row,where,value")
    values = {}
    for line in lines[1:]:
        words = line.split(",")
        if len(words) < 3:
            raise ReadError(f"{path}: line not understood: {line}")
        try:
            values[(words[0], words[1])] = float(words[2])
        except ValueError as error:
            raise ReadError(f"{path}: value not understood: {line}") from error
    return values


def shown(text):
    """A path as the table shows it: inside the repository relative to it, outside it relative to
    the checkout that holds it, so that no machine's folders reach the table."""
    path = Path(text)
    if not path.is_absolute():
        return text
    path = path.resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    where = next((folder for folder in path.parents if (folder / ".git").exists()), None)
    return f"CHECKOUT/{path.relative_to(where)}" if where else path.name


def shown_command(command):
    """A command line with every absolute path in it shown as the table shows paths."""
    return " ".join(shown(word) if word.startswith("/") else word for word in command.split(" "))


def report_run(report_path):
    """Commit and description of the run that wrote a report, as far as its checkout tells."""
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    where = next((folder for folder in report_path.resolve().parents if (folder / ".git").exists()), None)
    if where is None:
        return None, f"a run of unknown commit, report written {date:%Y-%m-%d %H:%M} UTC"

    def git(*words):
        return subprocess.run(["git", "-C", str(where), *words], capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    tree = f"{len(changed)} uncommitted changes in its checkout now" if changed else "its checkout clean now"
    return commit, f"the run of commit {commit} ({tree}), report written {date:%Y-%m-%d %H:%M} UTC"


def changed_since(commit, until=None):
    """Files that differ from COMMIT in commit UNTIL, or in the working tree with its untracked files."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    if until:
        names = git("diff", "--name-only", commit, until).split()
    else:
        names = git("diff", "--name-only", commit).split() + git("ls-files", "--others", "--exclude-standard").split()
    return sorted(name for name in set(names) if not re.match(r"(doc|tests)/|[^/]*\.md$", name))


# Running

def measure(bench, corner, scale, out):
    """Run one bench at one corner and wire scale through signoff sim, and keep its exit code and CPU time."""
    place = corner_of(corner, scale)
    text, code, seconds, _ = crossed.simulate(bench, place, place.at, out)
    (out / bench / f"{place.name}.json").write_text(json.dumps({"code": code, "cpu": seconds}) + "\n")
    return read_run(bench, corner, scale, out)


def run_all(jobs, out, slots_count):
    results, slots, threads, lock = {}, crossed.Slots(slots_count), [], threading.Lock()

    def work(index, bench, corner, scale):
        weight = WEIGHTS[bench]
        try:
            result = measure(bench, corner, scale, out)
        except Exception as error:
            result = Result(bench, corner, scale, unreadable=f"{type(error).__name__}: {error}")
        finally:
            slots.give(weight)
        with lock:
            if (bench, corner_of(corner, scale).name) in crossed.KILLED:
                log(f"[{index}/{len(jobs)}] {bench} at {corner}, wscale {scale:g} stopped")
                return
            results[(bench, corner, scale)] = result
            log(f"[{index}/{len(jobs)}] {bench} at {corner}, wscale {scale:g} done, {result.cpu:.0f} s CPU: "
                + (result.unreadable or result.fault or f"{len(result.figures)} figures"))

    # End the running simulations on SIGTERM or SIGINT, and write what is done
    def stop(number, frame):
        log(f"signal {number}: stopping {len(crossed.PROCESSES)} running simulations")
        slots.stop()
        for pid, job in list(crossed.PROCESSES.items()):
            crossed.KILLED.add(job)
            try:
                os.killpg(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)

    for index, (bench, corner, scale) in enumerate(jobs, 1):
        if not slots.take(WEIGHTS[bench]):
            break
        log(f"[{index}/{len(jobs)}] {bench} at {corner}, wscale {scale:g} started")
        thread = threading.Thread(target=work, args=(index, bench, corner, scale))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    return results, slots.stopped


# Table

def value_of(result, figure):
    """The figure's value, or the words that stand in its place."""
    if result is None:
        return None, "not run"
    if result.unreadable:
        return None, "unreadable"
    if result.fault:
        return None, "failed"
    name = figure.split(".", 1)[1]
    if name not in result.figures:
        return None, "not printed"
    value = result.figures[name]
    if value != value:
        return None, "none"
    return value, f"{value:.0f}" if value.is_integer() and abs(value) < 1e9 else f"{value:.5g}"


def cell(result, line):
    value, text = value_of(result, line.figure)
    if value is None:
        return value, f"*{text}*"
    return value, text if passes(value, line.low, line.high) else f"**{text}**"


def change_words(change):
    if change is None:
        return "no figure"
    if change == 0:
        return "0"
    return f"{change:+.4g}"


def table(lines, base, doubled):
    text = [".. list-table::", "   :header-rows: 1", "",
            "   * - Figure", "     - Corner", "     - Limit", "     - wscale 1", "     - wscale 2",
            "     - Margin change"]
    for line in lines:
        bench = line.figure.split(".", 1)[0]
        before, first = cell(base.get((bench, line.corner)), line)
        after, second = cell(doubled.get((bench, line.corner)), line)
        limit = limit_words(line.low, line.high, line.unit) + ("" if line.binding else " (stretch)")
        change = margin_change(before, after, line.low, line.high)
        text += [f"   * - ``{line.figure}``", f"     - {line.corner}", f"     - {limit}",
                 f"     - {first}", f"     - {second}", f"     - {change_words(change)}"]
    return "\n".join(text) + "\n"


BIT_COUNTS = [("lane.bits_checked", "transistor lane, bits compared"), ("echo.bits_checked", "echo bench, bits checked"),
              ("model.decisions", "model, near-end sampler decisions of 16 lanes")]


def bits_table(base, doubled):
    corners = list(dict.fromkeys(corner for _, corner in list(base) + list(doubled)))
    text = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - wscale"]
    text += [f"     - {corner}" for corner in corners]
    for figure, words in BIT_COUNTS:
        bench = figure.split(".", 1)[0]
        for scale, results in ((1, base), (2, doubled)):
            text += [f"   * - {words}", f"     - {scale}"]
            text += [f"     - {value_of(results.get((bench, corner)), figure)[1]}" for corner in corners]
    return "\n".join(text) + "\n"


def row_verdicts(rows, benches, base, doubled, corners=None):
    """Binding rows of these benches as (name, failed at wscale 1, failed at wscale 2, corners without a
    figure at wscale 2, a figure outside the limit at wscale 2)."""
    verdicts = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        judged = [corner for corner in row["corners"] if corners is None or corner in corners]
        if bench not in benches or row.get("stretch", False) or not judged:
            continue
        failed, missing, outside = {}, {}, {}
        for scale, results in ((1.0, base), (2.0, doubled)):
            values = [value_of(results.get((bench, corner)), row["figure"])[0] for corner in judged]
            missing[scale] = [corner for corner, value in zip(judged, values) if value is None]
            outside[scale] = any(value is not None and not passes(value, row.get("min"), row.get("max"))
                                 for value in values)
            failed[scale] = outside[scale] or bool(missing[scale])
        verdicts.append((row["name"], failed[1.0], failed[2.0], missing[2.0], outside[2.0]))
    return verdicts


def names_of(items):
    items = [f"``{item}``" if not item.startswith("``") else item for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def verdict_paragraph(verdicts):
    new = [verdict for verdict in verdicts if verdict[2] and not verdict[1]]
    outside = [name for name, _, _, _, out in new if out]
    unjudged = [f"``{name}`` ({', '.join(missing)})" for name, _, _, missing, out in new if not out]
    both = [name for name, before, after, _, _ in verdicts if after and before]
    recovered = [name for name, before, after, _, _ in verdicts if before and not after]
    sentences = []
    if outside:
        sentences.append(f"With the wire loads doubled, {len(outside)} binding "
                         + ("row fails that passes" if len(outside) == 1 else "rows fail that pass")
                         + f" at the base load, with a figure outside its limit: {names_of(outside)}.")
    if unjudged:
        sentences.append(f"{len(unjudged)} binding " + ("row that passes" if len(unjudged) == 1 else "rows that pass")
                         + " at the base load " + ("has" if len(unjudged) == 1 else "have")
                         + " no figure at wscale 2 at the corners given in parentheses, which counts as a failure: "
                         + names_of(unjudged) + ".")
    if not new:
        sentences.append("No binding row fails with the wire loads doubled that passes at the base load.")
    if both:
        sentences.append(f"Failing at the base load already, and at wscale 2 as well: {names_of(both)}.")
    if recovered:
        sentences.append(f"Failing at the base load but passing at wscale 2: {names_of(recovered)}.")
    return " ".join(sentences)


def document(lines, rows, benches, base, doubled, record, corners=None):
    jobs = [result for result in list(base.values()) + list(doubled.values()) if result is not None]
    broken = [result for result in jobs if result.unreadable or result.fault]
    text = [
        ".. Generated by benches/wire_study.py; do not edit by hand.",
        f".. Command: {record['command']}",
        f".. Commit {record['commit']}, {record['tree']}; run of {record['start']} to {record['end']}",
        "",
        "Doubled wire loads",
        "==================",
        "",
        "Nothing analog is drawn on ASAP7, so the wire loads of the IP are estimates. Every bench carries them "
        "as capacitors scaled by the corner parameter ``wscale``, which is 1 at the locked corners "
        f"({WIRE[1.0]}). This study runs the benches again with ``--at wscale=2`` ({WIRE[2.0]}) at "
        + ("the three locked corners" if corners is None or len(corners) == 3 else f"the locked corner{'s' * (len(corners) > 1)} "
           + ", ".join(corners))
        + " and shows how each margin of the specification moves.",
        "",
        "The lane, echo, offset and deskew figures come from transistor simulation of the schematic, with no "
        "layout extracted. The ``model`` figures and the model eye behind ``lane.model_eye_error_pct`` come "
        "from the 16-lane model, trained on block figures that the lane and model benches characterise on "
        "the schematic at the same corner and wire load.",
        "",
        "You can repeat the study with ``make wire-study``. Each run of signoff keeps its deck and log under "
        f"``{record['out']}/``.",
        "",
        "Run",
        "---",
        "",
        ".. list-table::",
        "   :stub-columns: 1",
        "",
        f"   * - Command\n     - ``{record['command']}``",
        f"   * - Started, ended\n     - {record['start']}, {record['end']}",
        f"   * - Commit\n     - {record['commit']}",
        f"   * - Working tree\n     - {record['tree']}",
        f"   * - wscale 1 figures\n     - {record['base']}",
        f"   * - CPU time\n     - {record['cpu']}",
        "",
        "Results",
        "-------",
        "",
        "The margin is the distance of a figure inside its limit, in the figure's unit, and its change is "
        "the margin at wscale 2 minus that at wscale 1, so a negative change is lost margin. A bold figure "
        "is outside its limit. A limit marked stretch is a goal, not a binding row. A run that gave no "
        "figure shows in italics why (failed, unreadable, not printed, none or not run).",
        "",
        table(lines, base, doubled),
        "Binding rows",
        "------------",
        "",
        verdict_paragraph(row_verdicts(rows, benches, base, doubled, corners)),
    ]
    if broken:
        text += ["", "Runs without figures", "--------------------", ""]
        text += [f"- ``{result.bench}`` at {result.corner}, wscale {result.scale:g} ({result.source}): "
                 + crossed.escape(result.unreadable or result.fault) for result in broken]
    text += ["", "Bits simulated", "--------------", "", bits_table(base, doubled)]
    return ("\n".join(text) + "\n").replace(f"{ROOT}/", "")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches with every wire load doubled.")
    parser.add_argument("--base", type=Path, metavar="REPORT",
                        help="take the wscale 1 figures from this signoff report.json instead of running them")
    parser.add_argument("--slots", type=int, default=SLOTS, help=f"simulator processes at once (default {SLOTS})")
    parser.add_argument("--out", default="build/run/wire", help="folder for the runs")
    parser.add_argument("--table", default="doc/wire_study.rst", help="generated table")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="a locked corner to run at, once for each (default: all three)")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the finished runs in --out without simulating")
    args = parser.parse_args(argv)
    if args.slots < max(WEIGHTS.values()):
        parser.error(f"--slots must be at least {max(WEIGHTS.values())}, the processes of the largest run")
    out = (ROOT / args.out).resolve()
    os.environ["MODEL_CHARACTERISE_JOBS"] = str(WEIGHTS["model"])
    command = "python3 benches/wire_study.py" + "".join(" " + shlex.quote(word) for word in (argv or sys.argv[1:]))

    # Read the limits and the base report before any run
    rows, locked = read_limits(ROOT / CONFIG)
    if unknown := [name for name in args.corner or [] if name not in locked]:
        parser.error(f"not a locked corner: {', '.join(unknown)}")
    corners = [name for name in locked if name in (args.corner or locked)]
    lines = [line for line in study_lines(rows, locked, BENCHES) if line.corner in corners]
    log(f"{len(lines)} table lines from {len(rows)} rows")
    base_report = args.base.resolve() if args.base else None
    scales = [2.0] if base_report else SCALES
    base = read_base(base_report, rows, BENCHES, locked) if base_report else {}
    base = {key: value for key, value in base.items() if key[1] in corners}
    if base_report:
        log(f"wscale 1 figures from {args.base}: {len(base)} bench runs")
    jobs = [(bench, corner, scale) for bench in BENCHES for scale in reversed(scales) for corner in corners]
    record_path = out / "study.json"

    if args.table_only:
        if not record_path.is_file():
            raise SystemExit(f"wire: no {record_path}, so no study has run in {args.out}")
        record = json.loads(record_path.read_text())
        if record.get("base_report") != (str(base_report) if base_report else None):
            raise SystemExit(f"wire: the runs in {args.out} were made with --base {record.get('base_report')}")
        results = {job: read_run(*job, out) for job in jobs}
        stopped = False
    else:
        commit, changed, digest = crossed.git_state()
        start = datetime.datetime.now(datetime.timezone.utc)
        tree = f"{len(changed)} uncommitted changes at the start" if changed else "clean at the start"
        log(f"commit {commit}, {tree}, {len(jobs)} runs on {args.slots} slots")
        out.mkdir(parents=True, exist_ok=True)
        record = {"command": shown_command(command), "start": f"{start:%Y-%m-%d %H:%M} UTC", "commit": commit, "tree": tree,
                  "base_report": str(base_report) if base_report else None, "out": args.out}
        if base_report and (base_commit := report_run(base_report)[0]):
            record["changed_since_base"] = changed_since(base_commit)
        record_path.write_text(json.dumps(record, indent=1) + "\n")
        results, stopped = run_all(jobs, out, args.slots)

        # Note the end, and whether the tree changed under the run
        end = datetime.datetime.now(datetime.timezone.utc)
        end_commit, end_changed, end_digest = crossed.git_state()
        if (end_commit, end_digest) != (commit, digest):
            record["tree"] += (f", and it changed during the run (commit {end_commit}, "
                               f"{len(end_changed)} uncommitted changes at the end)")
        usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        cpu = sum(one.ru_utime + one.ru_stime for one in usage)
        record["end"] = f"{end:%Y-%m-%d %H:%M} UTC"
        record["cpu"] = f"{cpu / 60:.1f} minutes over {len(results)} runs"
        if stopped:
            record["end"] += f", stopped by a signal after {len(results)} of {len(jobs)} runs"
        record_path.write_text(json.dumps(record, indent=1) + "\n")

    record.setdefault("end", "an unknown time (the study did not finish)")
    record.setdefault("cpu", "not recorded")
    if base_report:
        base_commit, words = report_run(base_report)
        record["base"] = f"from the report {shown(str(args.base))} of another clean checkout, written by {words}"
        names = record.get("changed_since_base")
        where = "this study's tree at its start, uncommitted changes included"
        if base_commit and names is None:
            names = changed_since(base_commit, record["commit"])
            where = f"this study's commit {record['commit']}, uncommitted changes left out"
        if base_commit:
            record["base"] += (f". Files that differ between that commit and {where}, documents and tests left out: "
                               f"{', '.join(names) or 'none'}")
    else:
        record["base"] = "run in this study"
    if args.table_only:
        record["command"] = f"{shown_command(command)}, from the runs of {shown_command(record['command'])}"
    doubled = {(bench, corner): results.get((bench, corner, 2.0)) for bench in BENCHES for corner in corners}
    if not base_report:
        base = {(bench, corner): results.get((bench, corner, 1.0)) for bench in BENCHES for corner in corners}
    (ROOT / args.table).write_text(document(lines, rows, BENCHES, base, doubled, record, corners))
    log(f"table written to {args.table}")

    broken = [f"{bench} at {corner}, wscale {scale:g}" for (bench, corner, scale), result in results.items()
              if result is None or result.unreadable]
    for name in broken:
        log(f"UNREADABLE or missing: {name}")
    return 1 if broken or stopped else 0


if __name__ == "__main__":
    sys.exit(main())
