#!/usr/bin/env python3
# Training trace of lane 0 in the model
# Reads the planned parameters that model/run.py writes for the corner, the measured parameter file
# from model/characterise.py (--measured), and the trace and log of one model training run, which
# it makes itself with build/model/harness --trace (the command line of model/run.py's main run)
# unless --reuse is given. Writes doc/plots/training_trace.png unless --out says otherwise.
import argparse
import csv
import datetime
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run  # noqa: E402
from tools.plot_lane import PlotError, built_from, save_small, source_state  # noqa: E402

COLUMNS = ["tick", "time_ns", "state", "trained", "level_even", "level_odd", "gain_even", "gain_odd",
           "rep_delay", "deskew"]
STATES = {0: "RESET", 1: "LATENCY", 2: "ECHO_CAL", 3: "DESKEW", 4: "ECHO_TRIM", 5: "ALIGN", 6: "ACTIVE",
          7: "IDLE", 8: "WAKE", 9: "ERROR", 10: "WAIT", 11: "IDLE_WORD"}


def say(text):
    print(f"plot_training: {text}", flush=True)


def read_trace(path):
    """Rows of a harness training trace as columns of numbers; one row a change."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"no trace {path}")
    with path.open() as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two trace rows")
    columns = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(row[1])] + [int(field) for field in row[:1] + row[2:]]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        for name, value in zip(["time_ns"] + COLUMNS[:1] + COLUMNS[2:], values):
            columns[name].append(value)
    if any(later < earlier for earlier, later in zip(columns["tick"], columns["tick"][1:])):
        raise PlotError(f"{path}: the ticks go backwards")
    unknown = set(columns["state"]) - set(STATES)
    if unknown:
        raise PlotError(f"{path}: unknown state {sorted(unknown)}")
    return columns


def state_spans(columns):
    """Name, start and end (ns) of each run of one state in the trace."""
    spans = []
    for index, state in enumerate(columns["state"]):
        time = columns["time_ns"][index]
        if spans and spans[-1][0] == STATES[state]:
            spans[-1][2] = time
        else:
            if spans:
                spans[-1][2] = time
            spans.append([STATES[state], time, time])
    return [tuple(span) for span in spans]


def training_command(corner, folder, measured, trace, codes):
    """The harness command of model/run.py's main run, with the trace added."""
    files = run.parameter_files(corner, folder, measured)
    phase = run.far_phase(run.read_parameters(files))
    extra = ["--seed", "1", "--prbs-words", "2000", "--codes-out", str(codes)]
    for setting in run.far_phase_settings(phase):
        extra += ["--set", setting]
    return run.command(files, extra + ["--trace", str(trace)])


def main():
    parser = argparse.ArgumentParser(description="Plot lane 0's state and codes during training in the model.")
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run" / "plots" / "trace")
    parser.add_argument("--measured", type=Path, default=None, help="parameter file from model/characterise.py")
    parser.add_argument("--reuse", action="store_true", help="plot the trace already in the folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "training_trace.png")
    arguments = parser.parse_args()
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    trace, log, codes = folder / "trace.csv", folder / "model_trace.log", folder / "codes.json"
    facts = folder / "run.json"

    # Train once with the trace on, and note the sources it ran on
    if not arguments.reuse:
        if arguments.measured is None or not arguments.measured.exists():
            raise PlotError("training needs the measured parameter file (--measured)")
        base, changed = source_state()
        line = training_command(arguments.corner, folder, arguments.measured, trace, codes)
        say("training: " + " ".join(line[:1] + line[1:5]) + " ...")
        result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise PlotError(f"the harness stopped with exit {result.returncode}, see {log}")
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        facts.write_text(json.dumps({"commit": base, "changed": changed, "date": stamp, "corner": arguments.corner,
                                     "measured": str(arguments.measured), "command": " ".join(line)}, indent=1))
    for needed in (log, facts):
        if not needed.exists():
            raise PlotError(f"no {needed}")
    made = json.loads(facts.read_text())
    text = log.read_text()
    if "model: training finished" not in text:
        raise PlotError(f"{log}: training did not finish")
    sources = sorted({line.split()[1] + " " + line.split()[-1] for line in text.splitlines()
                      if line.startswith("model: ") and " figures are " in line})
    figures = run.parse_figures(text)
    columns = read_trace(trace)
    say(f"{len(columns['tick'])} trace rows over {columns['time_ns'][-1] / 1e3:.2f} us, "
        f"training {figures['training_us']:.2f} us")

    # Plot the state and each code against time
    time_us = [value / 1e3 for value in columns["time_ns"]]
    used = sorted(set(columns["state"]))
    columns["state_row"] = [used.index(state) for state in columns["state"]]
    panels = [("state", [("state_row", "state")]),
              ("level code", [("level_even", "even"), ("level_odd", "odd")]),
              ("gain code", [("gain_even", "even"), ("gain_odd", "odd")]),
              ("replica delay", [("rep_delay", "rep_delay")]),
              ("deskew code", [("deskew", "deskew")])]
    figure, axes = plt.subplots(len(panels), 1, figsize=(8.9, 5.6), sharex=True)
    for axis, (label, series) in zip(axes, panels):
        for (name, legend), style in zip(series, ({"linewidth": 1.8}, {"linewidth": 0.9, "linestyle": "--"})):
            axis.step(time_us, columns[name], where="post", label=legend, **style)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        if len(series) > 1:
            axis.legend(loc="lower right", fontsize=7, ncol=2)
    axes[0].set_yticks(range(len(used)))
    axes[0].set_yticklabels([STATES[state] for state in used], fontsize=6)
    for name, start, end in state_spans(columns):
        for axis in axes:
            axis.axvline(start / 1e3, color="gray", linewidth=0.5, linestyle=":")
    axes[-1].set_xlabel("time from the training write (us)")
    origin = ", ".join(sources) if sources else "unknown"
    built = built_from(made["commit"], made["changed"])
    figure.suptitle(f"Lane 0 near-end training in the model at {made['corner']}, characterised figures: "
                    f"trained after {figures['training_us']:.1f} us\n{built}", fontsize=9)
    figure.tight_layout()

    # Write the plot with the command and run in its metadata
    source = (f"python3 tools/plot_training.py --corner {made['corner']} --folder {folder} "
              f"--measured {made['measured']}; {built}, trained {made['date']}; block figures: {origin}")
    size = save_small(figure, arguments.out, {"Title": "Lane 0 training trace (model)", "Description": source})
    say(source)
    say(f"wrote {arguments.out}, {size[0]} x {size[1]} px, {arguments.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, run.ModelError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
