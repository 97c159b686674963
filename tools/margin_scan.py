#!/usr/bin/env python3
# Margin scan of the trained lane in the model
# Reads the trained codes of lane 0 (--codes, JSON from model/run.py --codes-out), the measured
# parameter file from model/characterise.py (--measured) and the planned parameters that
# model/run.py writes, then runs model/run.py's eye at codes (build/model/harness --eye-codes) at
# every deskew and level code. Writes build/run/plots/margin_scan.json and doc/plots/margin_scan.png.
import argparse
import datetime
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run  # noqa: E402
from tools.plot_lane import PlotError, built_from, save_small, source_state  # noqa: E402

CODES = 128
MAX_JOBS = 2
NEEDED = ("eye_height_mv", "eye_width_ui", "eye_bits", "decision_errors")
KNOBS = {"deskew": ("deskew",), "level": ("ref_level_even", "ref_level_odd")}


def say(text):
    print(f"margin_scan: {text}", flush=True)


def shifted(codes, knob, offset):
    """Codes with every code of the knob moved by offset, or None where one leaves its range."""
    moved = dict(codes)
    for key in KNOBS[knob]:
        if key not in codes:
            raise PlotError(f"the codes carry no {key}")
        value = int(round(codes[key])) + offset
        if not 0 <= value < CODES:
            return None
        moved[key] = value
    return moved


def offsets_of(codes, knob, step):
    """Offsets that keep every code of the knob in range, always holding zero."""
    found = [offset for offset in range(-CODES + 1, CODES) if shifted(codes, knob, offset) is not None]
    return sorted({offset for offset in found if offset % step == 0} | {0})


def point_figures(figures):
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise PlotError(f"the eye run printed no {', '.join(missing)}")
    if figures["eye_bits"] <= 0:
        raise PlotError("the eye run counted no decisions")
    return {name: figures[name] for name in NEEDED}


def clean_span(offsets, errors):
    """Lowest and highest offset of the error-free run of scanned offsets that holds zero.

    None when the trained codes themselves make errors.
    """
    pairs = sorted(zip(offsets, errors))
    if len({offset for offset, _ in pairs}) != len(pairs):
        raise PlotError("an offset was scanned twice")
    index = next((position for position, (offset, _) in enumerate(pairs) if offset == 0), None)
    if index is None:
        raise PlotError("the scan holds no zero offset")
    if pairs[index][1] != 0:
        return None
    low = high = index
    while low > 0 and pairs[low - 1][1] == 0:
        low -= 1
    while high < len(pairs) - 1 and pairs[high + 1][1] == 0:
        high += 1
    return pairs[low][0], pairs[high][0]


def table_span(table, code, span):
    """Distance in a per-code table between the two ends of a span of offsets about code."""
    return float(table[code + span[1]] - table[code + span[0]])


def scan(corner, folder, measured, codes, step, jobs):
    """Eye figures at every offset of both knobs, two model runs at a time at most."""
    points = [(knob, offset) for knob in KNOBS for offset in offsets_of(codes, knob, step)]
    say(f"{len(points)} eye runs, {jobs} at a time")

    def one(point):
        knob, offset = point
        where = folder / f"{knob}_{offset:+d}"
        where.mkdir(parents=True, exist_ok=True)
        file = where / "codes.json"
        file.write_text(json.dumps(shifted(codes, knob, offset), indent=2) + "\n")
        figures = point_figures(run.eye_at_codes(corner, where, file, measured))
        say(f"{knob} {offset:+d}: eye {figures['eye_height_mv']:.1f} mV, {figures['decision_errors']:.0f} errors "
            f"in {figures['eye_bits']:.0f}")
        return {"knob": knob, "offset": offset, **figures}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def summary(rows, codes, parameters):
    result = {}
    for knob in KNOBS:
        mine = [row for row in rows if row["knob"] == knob]
        if not mine:
            raise PlotError(f"no {knob} points")
        span = clean_span([row["offset"] for row in mine], [row["decision_errors"] for row in mine])
        result[knob] = {"trained": [int(round(codes[key])) for key in KNOBS[knob]], "clean_span": span,
                        "points": len(mine)}
        if span is None:
            continue
        ends = {row["offset"]: row["eye_height_mv"] for row in mine if row["offset"] in span}
        result[knob]["eye_at_ends_mv"] = [ends[span[0]], ends[span[1]]]
        if knob == "deskew":
            result[knob]["clean_span_ps"] = table_span(parameters["dl_delay_ps"], int(round(codes["deskew"])), span)
        else:
            result[knob]["clean_span_mv"] = (span[1] - span[0]) * parameters["level_step_mv"][0]
    return result


def plot(rows, result, header, out):
    labels = {"deskew": f"deskew code offset ({header['deskew_step_ps']:.2f} ps a code)",
              "level": f"level code offset, both samplers ({header['level_step_mv']:.2f} mV a code)"}
    figure, axes = plt.subplots(1, 2, figsize=(8.9, 5.0))
    for axis, knob in zip(axes, KNOBS):
        mine = sorted((row for row in rows if row["knob"] == knob), key=lambda row: row["offset"])
        offsets = [row["offset"] for row in mine]
        axis.plot(offsets, [row["eye_height_mv"] for row in mine], color="tab:blue", linewidth=1.0,
                  marker=".", markersize=3, label="eye height at the sampling instant")
        axis.axhline(0, color="gray", linewidth=0.8)
        axis.axvline(0, color="black", linestyle=":", linewidth=1.0, label="trained codes")
        span = result[knob]["clean_span"]
        if span is not None:
            width = (f"{result[knob]['clean_span_ps']:.1f} ps" if knob == "deskew"
                     else f"{result[knob]['clean_span_mv']:.1f} mV")
            low, high = result[knob]["eye_at_ends_mv"]
            axis.axvspan(span[0], span[1], color="tab:green", alpha=0.15,
                         label=f"error-free {span[0]:+d} to {span[1]:+d} ({width}),\n"
                               f"eye {low:.0f} and {high:.0f} mV at its ends")
        errors = axis.twinx()
        errors.plot(offsets, [row["decision_errors"] for row in mine], color="tab:red", linewidth=0,
                    marker="x", markersize=3, label="errors")
        errors.set_yscale("symlog", linthresh=1)
        errors.set_ylim(0, header["bits_per_point"] * 1.5)
        errors.tick_params(labelsize=7, colors="tab:red")
        if knob == "level":
            errors.set_ylabel("decision errors", fontsize=8, color="tab:red")
        trained = "/".join(str(code) for code in result[knob]["trained"])
        axis.set_title(f"{knob} (trained {trained})", fontsize=9)
        axis.set_xlabel(labels[knob], fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower center", bbox_to_anchor=(0.5, 0.04), fontsize=7, framealpha=0.9)
    axes[0].set_ylabel("eye height (mV)", fontsize=8)

    # Say how the model labels decisions, which sets an end of the deskew span where the eye jumps
    figure.text(0.01, 0.01, "Errors and eye are taken against the far-end bit whose pulse peak lies nearest the "
                "sampling instant, so half a UI from that peak the model moves to the next bit.", fontsize=7)
    figure.suptitle(f"Margin of lane 0's trained codes, model at {header['corner']}, characterised figures, "
                    f"{header['bits_per_point']:.0f} bits a point\nassumed {header['noise_mv']:g} mV rms sampler "
                    f"noise and {header['jitter_ps']:g} ps rms jitter", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save_small(figure, out, {"Title": "Margin scan (model)", "Description": header["command"]})


def main():
    parser = argparse.ArgumentParser(description="Model eye at every deskew and level code about the trained ones.")
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--codes", type=Path, required=True, help="trained codes from model/run.py --codes-out")
    parser.add_argument("--measured", type=Path, required=True, help="parameter file from model/characterise.py")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run" / "plots" / "margin")
    parser.add_argument("--step", type=int, default=1, help="code step of the scan")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reuse", action="store_true", help="plot the figures already in --json")
    parser.add_argument("--json", type=Path, default=ROOT / "build" / "run" / "plots" / "margin_scan.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "margin_scan.png")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise PlotError(f"--jobs must be 1 to {MAX_JOBS}")
    if arguments.step < 1:
        raise PlotError("--step must be 1 or more")
    if not arguments.codes.exists() or not arguments.measured.exists():
        raise PlotError("the codes or the measured parameter file is missing")

    if arguments.reuse:
        saved = json.loads(arguments.json.read_text())
        header, rows = saved["header"], saved["rows"]
    else:
        codes = run.read_codes(arguments.codes)
        parameters = run.read_parameters(run.parameter_files(arguments.corner, arguments.folder, arguments.measured))
        base, changed = source_state()
        command = (f"python3 tools/margin_scan.py --corner {arguments.corner} --codes {arguments.codes} "
                   f"--measured {arguments.measured} --step {arguments.step}; {built_from(base, changed)}, run "
                   f"{datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}")
        rows = scan(arguments.corner, arguments.folder, arguments.measured, codes, arguments.step, arguments.jobs)
        bits = {row["eye_bits"] for row in rows}
        if len(bits) != 1:
            raise PlotError(f"the points counted different decisions: {sorted(bits)}")
        steps = parameters["dl_delay_ps"]
        header = {"command": command, "corner": arguments.corner, "bits_per_point": bits.pop(),
                  "noise_mv": parameters["sa_noise_mv"][0], "jitter_ps": parameters["jitter_ps"][0],
                  "deskew_step_ps": (steps[-1] - steps[0]) / (len(steps) - 1),
                  "level_step_mv": parameters["level_step_mv"][0],
                  "codes": codes, "summary": summary(rows, codes, parameters)}
        arguments.json.parent.mkdir(parents=True, exist_ok=True)
        arguments.json.write_text(json.dumps({"header": header, "rows": rows}, indent=1) + "\n")
        say(f"wrote {arguments.json}")

    for knob, found in header["summary"].items():
        say(f"{knob}: error-free offsets {found['clean_span']} over {found['points']} points")
    size = plot(rows, header["summary"], header, arguments.out)
    say(header["command"])
    say(f"wrote {arguments.out}, {size[0]} x {size[1]} px, {arguments.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, run.ModelError) as error:
        print(f"margin_scan: {error}", file=sys.stderr)
        sys.exit(1)
