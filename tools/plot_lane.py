#!/usr/bin/env python3
# Transistor lane eye at the samplers
# Reads from one lane bench run folder: prbs/lane.raw, prbs/lane.sp, clock/lane.raw, codes.json and
# command.log. Writes doc/plots/lane_eye_ss.png unless --out says otherwise.
import argparse
import datetime
import importlib.util
import io
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye  # noqa: E402

UI = eye.UI
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CORNER = re.compile(r"^lane bench: corner (\S+), vdd ([0-9.]+) V,")
MATCH_MV = 0.05


class PlotError(RuntimeError):
    pass


def say(text):
    print(f"plot_lane: {text}", flush=True)


def load_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_log(path):
    """Corner, supply and figures of a lane bench command log."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"no command log {path}")
    corner, vdd, figures = None, None, {}
    for line in path.read_text().splitlines():
        found = CORNER.match(line)
        if found:
            corner, vdd = found.group(1), float(found.group(2))
            continue
        if line.startswith("lane bench:") or " = " not in line:
            continue
        found = FIGURE.match(line)
        if not found:
            raise PlotError(f"{path}: unreadable figure line {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError as error:
            raise PlotError(f"{path}: unreadable figure line {line!r}") from error
    if corner is None:
        raise PlotError(f"{path}: no corner line")
    for name in ("sim_eye_height_even_mv", "sim_eye_height_odd_mv", "errors", "bits_checked"):
        if name not in figures:
            raise PlotError(f"{path}: no figure {name}")
    return {"corner": corner, "vdd": vdd, "figures": figures}


def fold(time, value, instants, offsets):
    """Value at every instant plus every offset, one row an instant."""
    instants = np.asarray(instants, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if instants.size == 0:
        raise PlotError("no instants to fold on")
    return eye.sample(time, value, (instants[:, None] + offsets[None, :]).ravel()).reshape(instants.size,
                                                                                          offsets.size)


def far_labels(instants, far_bits, far_start, shift):
    """Far-end bit that each instant decides, as the bench labels it for its eye."""
    index = np.floor((np.asarray(instants, dtype=float) - far_start) / UI).astype(int) + shift
    if index.size == 0 or index.min() < 0 or index.max() >= len(far_bits):
        raise PlotError("the far-end bits do not cover every instant")
    return np.asarray(far_bits)[index]


def save_small(figure, path, metadata, colours=96):
    """Write the figure as a palette PNG with text chunks, to keep it near 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    for key, value in metadata.items():
        info.add_text(key, value)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True, pnginfo=info)
    return image.size


def run_commit(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"{folder} is in no git work tree: give --commit")
    return result.stdout.strip()


def source_state(paths=("model", "rtl", "tb")):
    """Short commit of this work tree, and the files under paths that differ from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "-C", str(ROOT), "diff", "--name-only", "HEAD", "--", *paths],
                             capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        raise PlotError(f"git cannot read the work tree {ROOT}")
    return head.stdout.strip(), changed.stdout.split()


def built_from(commit, changed):
    return f"commit {commit}" + (f" with a changed {', '.join(changed)}" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="Eye of line minus reference at both samplers of a lane run.")
    parser.add_argument("run", type=Path, help="folder of one lane bench run, for example build/signoff/rivduo/spec/lane/ss_0p665_125c")
    parser.add_argument("--commit", default=None, help="commit of the run, if its folder is not in its clone")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "lane_eye_ss.png")
    arguments = parser.parse_args()
    folder = arguments.run
    for name in ("prbs/lane.raw", "prbs/lane.sp", "clock/lane.raw", "codes.json", "command.log"):
        if not (folder / name).exists():
            raise PlotError(f"{folder / name} is missing")

    # Rebuild the run's plan and window as the bench did
    bench = load_bench()
    log = read_log(folder / "command.log")
    codes = bench.lane_codes(json.loads((folder / "codes.json").read_text()), log["vdd"])
    if "far_phase_ps" not in codes:
        raise PlotError(f"{folder / 'codes.json'} has no far_phase_ps")
    waves, plan = bench.saved_run(folder, codes, codes["far_phase_ps"] * 1e-12, log["vdd"])
    window = bench.sampling_window(waves, plan)
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    eyes = bench.sampler_eyes(waves, plan["far_bits"], plan["far_start"], trips, window)

    # Check the rebuilt eyes against the run's own figures
    for name in ("even", "odd"):
        logged = log["figures"][f"sim_eye_height_{name}_mv"]
        if abs(eyes[name]["height"] * 1e3 - logged) > MATCH_MV:
            raise PlotError(f"{name} eye rebuilt at {eyes[name]['height'] * 1e3:.3f} mV, the run logged "
                            f"{logged:.3f} mV")
        say(f"{name} eye {eyes[name]['height'] * 1e3:.2f} mV over {eyes[name]['instants']} instants, as logged")

    commit = arguments.commit or run_commit(folder)
    stamp = datetime.datetime.fromtimestamp((folder / "prbs" / "lane.raw").stat().st_mtime,
                                            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # Fold line minus reference on each sampler's clock
    time = waves["time"]
    offsets = np.linspace(-UI, UI, 121)
    figure, axes = plt.subplots(1, 2, figsize=(8.9, 5.0), sharey=True)
    shown = 0
    for axis, (name, clock, reference) in zip(axes, bench.SAMPLERS):
        instants = bench.clock_instants(waves, clock, window[0], window[1])
        labels = far_labels(instants, plan["far_bits"], plan["far_start"], eyes[name]["shift"])
        traces = fold(time, (waves["v(pad)"] - waves[reference]) * 1e3, instants, offsets)
        shown += len(instants)
        for trace, label in zip(traces, labels):
            axis.plot(offsets * 1e12, trace, color="tab:blue" if label else "tab:orange", alpha=0.3,
                      linewidth=0.6)
        axis.axhline(trips[name] * 1e3, color="black", linewidth=1.0,
                     label=f"trip level {trips[name] * 1e3:.1f} mV")
        axis.axvline(0, color="gray", linestyle=":", linewidth=1.0, label="sampling edge")
        axis.set_title(f"{name} sampler: {len(instants)} bits, eye {eyes[name]['height'] * 1e3:.1f} mV", fontsize=9)
        axis.set_xlabel("time from the sampling clock edge (ps)")
        axis.set_xlim(-UI * 1e12, UI * 1e12)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=7)
    axes[0].set_ylabel("line minus reference (mV)")
    axes[1].plot([], [], color="tab:blue", label="far-end one")
    axes[1].plot([], [], color="tab:orange", label="far-end zero")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.suptitle(f"Transistor lane eye, schematic, {log['corner']}, commit {commit}: {shown} far-end bits shown, "
                    f"{log['figures']['errors']:.0f} errors in {log['figures']['bits_checked']:.0f} checked",
                    fontsize=9)
    figure.tight_layout()

    # Write the plot with the command and run in its metadata
    source = f"python3 tools/plot_lane.py {folder}; run of commit {commit}, PRBS run written {stamp}"
    size = save_small(figure, arguments.out, {"Title": "Transistor lane eye", "Description": source})
    say(source)
    say(f"wrote {arguments.out}, {size[0]} x {size[1]} px, {arguments.out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plot_lane: {error}", file=sys.stderr)
        sys.exit(1)
