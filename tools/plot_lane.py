#!/usr/bin/env python3
# Lane eye plot
"""Generates doc/plots/lane_eye.png from a lane bench run folder (the prbs run's lane.raw)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye, spice  # noqa: E402

UI = eye.UI


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of one lane bench run")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "lane_eye.png"))
    parser.add_argument("--skip-ns", type=float, default=5.0)
    arguments = parser.parse_args()
    waves = spice.read_raw(Path(arguments.run) / "prbs" / "lane.raw")
    time = waves["time"]

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, (name, clock, reference) in zip(axes, (("even", "v(xlane.xrx.clk_rx)", "v(xlane.ref_even)"),
                                                     ("odd", "v(xlane.xrx.clk_rxb)", "v(xlane.ref_odd)"))):
        instants = eye.crossings(time, waves[clock], waves[clock].max() / 2, rising=True)
        instants = instants[(instants > arguments.skip_ns * 1e-9) & (instants < time[-1] - UI)]
        difference = (waves["v(pad)"] - waves[reference]) * 1e3
        offsets = np.linspace(-UI, UI, 161)
        for instant in instants:
            axis.plot(offsets * 1e12, np.interp(instant + offsets, time, difference),
                      color="tab:blue", alpha=0.25, linewidth=0.7)
        axis.axvline(0, color="gray", linestyle=":")
        axis.axhline(0, color="gray", linestyle=":")
        axis.set_title(f"{name} sampler, {len(instants)} instants")
        axis.set_xlabel("time from the sampling edge (ps)")
    axes[0].set_ylabel("line minus reference (mV)")
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"plot_lane: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
