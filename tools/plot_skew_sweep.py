#!/usr/bin/env python3
# Generates doc/plots/skew_sweep.png from the skew sweep's build/run/skew/sweep.json
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import skew_sweep  # noqa: E402

STYLE = {"tt_0p70_25c": ("tab:blue", "o", "-"), "ss_0p665_125c": ("tab:red", "s", "--"),
         "ff_0p735_m40c": ("tab:green", "^", ":")}


def curves(result):
    """Skews and eye widths of every corner, refusing a run without its figures."""
    found = {}
    for corner in skew_sweep.CORNERS:
        entry = result.get("corners", {}).get(corner)
        if not entry or not entry.get("runs"):
            raise skew_sweep.SweepError(f"the sweep result has no runs at {corner}")
        points = []
        for record in entry["runs"]:
            if "error" in record:
                raise skew_sweep.SweepError(f"{corner} at {record.get('skew_ps')} ps: {record['error']}")
            if "eye_width_ui" not in record or "skew_ps" not in record:
                raise skew_sweep.SweepError(f"a run at {corner} has no eye width")
            points.append((record["skew_ps"], record["eye_width_ui"], record.get("lanes_error_free")))
        found[corner] = sorted(points)
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot eye width against forwarded-clock skew.")
    parser.add_argument("--sweep", default=str(skew_sweep.FOLDER / "sweep.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "skew_sweep.png"))
    arguments = parser.parse_args()

    # Read the sweep
    print(f"plot: reading {arguments.sweep}", flush=True)
    try:
        result = json.loads(Path(arguments.sweep).read_text())
        found = curves(result)
        run_name = f"commit {result['commit'][:12]}, {result['date']}"
    except (OSError, json.JSONDecodeError, KeyError, skew_sweep.SweepError) as error:
        print(f"plot: failed: {error}", file=sys.stderr)
        return 1

    # Draw one curve a corner, ringed where a lane failed
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    ringed = False
    for corner, points in found.items():
        color, marker, line = STYLE[corner]
        skews = [point[0] for point in points]
        widths = [point[1] for point in points]
        axes.plot(skews, widths, color=color, marker=marker, linestyle=line, label=corner)
        failed = [point for point in points if point[2] is not None and point[2] < 16]
        if failed:
            ringed = True
            axes.plot([point[0] for point in failed], [point[1] for point in failed], linestyle="none",
                      marker=marker, markersize=11, markerfacecolor="none", markeredgecolor="black")
    axes.set_xlabel("forwarded-clock skew (ps), positive when the lane sees the clock late")
    axes.set_ylabel("centred eye width, worst lane (UI)")
    axes.set_ylim(0, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", title="black ring: a lane not error-free" if ringed else "all lanes error-free")
    axes.set_title(f"Model, characterised blocks ({run_name})", fontsize=10)
    figure.tight_layout()

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    print(f"plot: written to {arguments.out}, {Path(arguments.out).stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
