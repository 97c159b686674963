#!/usr/bin/env python3
# Planned model parameters
import argparse
import math
import sys
from pathlib import Path

UI_PS = 78.125
POINTS = 16
MEMORY_UI = 16
STEP_POINTS = (MEMORY_UI + 1) * POINTS
DT_PS = UI_PS / POINTS
EDGE_SIGMA = 1.0 / 1.6832  # 20 to 80 % time of a Gaussian edge, in sigmas

# Segment count that the link controller writes at each corner, and the segment resistance that
# gives 50 ohm with it (characterisation measured 610, 741 and 504 ohm)
CORNERS = {
    "tt": {"vdd": 0.70, "rscale": 1.00, "device": 1.00, "edge_ps": 25.0, "driver_ps": 45.0,
           "segments": 12, "segment_ohm": 600.0, "rep_step_ps": 1.0, "rep_skew_ps": 0.5, "aperture_ps": 8.0,
           "dl_insertion_ps": 45.0, "dl_step_ps": 1.1, "clk_rx_ps": 20.0},
    "ss": {"vdd": 0.665, "rscale": 1.15, "device": 1.15, "edge_ps": 30.0, "driver_ps": 55.0,
           "segments": 15, "segment_ohm": 750.0, "rep_step_ps": 1.3, "rep_skew_ps": 1.0, "aperture_ps": 12.0,
           "dl_insertion_ps": 70.0, "dl_step_ps": 1.9, "clk_rx_ps": 30.0},
    "ff": {"vdd": 0.735, "rscale": 0.85, "device": 0.88, "edge_ps": 21.0, "driver_ps": 38.0,
           "segments": 10, "segment_ohm": 500.0, "rep_step_ps": 0.8, "rep_skew_ps": 0.4, "aperture_ps": 6.0,
           "dl_insertion_ps": 35.0, "dl_step_ps": 0.8, "clk_rx_ps": 15.0},
}

# Channel and hybrid figures shared by every corner
LINE_DELAY_PS = 29.0
LINE_SIGMA_PS = 15.0
THROUGH_TAIL = 0.22
THROUGH_TAIL_PS = 150.0
ECHO_TAIL = 0.012
REPLICA_TAIL = 0.006
ECHO_TAIL_PS = 250.0
REFLECTION = 0.019
REFLECTION_SIGMA_PS = 18.0
NEXT_EACH_MV = 7.5
GAIN_STEP = 0.02
LEVEL_STEP_PER_VOLT = 2.06e-3 / 0.7


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def rise(time_ps, tau_ps):
    return 1.0 - math.exp(-time_ps / tau_ps) if time_ps > 0 else 0.0


def edge(time_ps, centre_ps, sigma_ps):
    return normal_cdf((time_ps - centre_ps) / sigma_ps)


def times():
    return [index * DT_PS for index in range(STEP_POINTS)]


def echo_step(figures, tail, reflection):
    """Own pad for a 1 V open-circuit step into a matched line."""
    sigma = figures["edge_ps"] * EDGE_SIGMA
    centre = figures["driver_ps"]
    values = []
    for time in times():
        value = 0.5 * edge(time, centre, sigma)
        value += tail * edge(time, centre, sigma) * rise(time - centre, ECHO_TAIL_PS)
        bounce = (time - centre - 2 * LINE_DELAY_PS) / REFLECTION_SIGMA_PS
        value -= reflection * math.exp(-0.5 * bounce * bounce)
        values.append(value)
    return values


def through_step(figures):
    """Far pad for a 1 V open-circuit step at the other end, both ends matched."""
    sigma = math.hypot(figures["edge_ps"] * EDGE_SIGMA, LINE_SIGMA_PS)
    centre = figures["driver_ps"] + LINE_DELAY_PS
    values = []
    for time in times():
        fast = (1.0 - THROUGH_TAIL) * edge(time, centre, sigma)
        slow = THROUGH_TAIL * edge(time, centre, sigma) * rise(time - centre + sigma, THROUGH_TAIL_PS)
        values.append(0.5 * (fast + slow))
    return values


def next_step(figures, scale):
    """Victim's near pad for a 1 V step of a neighbour's near-end driver."""
    sigma = figures["edge_ps"] * EDGE_SIGMA
    centre = figures["driver_ps"]
    return [scale * (edge(time, centre, sigma) - edge(time, centre + 2 * LINE_DELAY_PS, sigma))
            for time in times()]


def pulse_taps(step, phase):
    """Taps of a one-UI pulse at one phase (0 to POINTS-1), cursor first at the largest."""
    taps = []
    for ui in range(MEMORY_UI):
        index = ui * POINTS + phase
        before = step[index - POINTS] if index >= POINTS else 0.0
        taps.append(step[index] - before)
    return taps


def inner_eye(step):
    """Largest inner eye of a pulse over the phases, as a share of the final value."""
    best = -1.0
    for phase in range(POINTS):
        taps = pulse_taps(step, phase)
        cursor = max(range(len(taps)), key=lambda index: taps[index])
        opening = taps[cursor] - sum(abs(tap) for index, tap in enumerate(taps) if index != cursor)
        best = max(best, opening)
    return best / step[-1]


def peak_distortion(step):
    return max(sum(abs(tap) for tap in pulse_taps(step, phase)) for phase in range(POINTS))


def parameters(corner):
    figures = CORNERS[corner[:2]]
    vdd = figures["vdd"]
    rscale = figures["rscale"]
    segment_ohm = figures["segment_ohm"]
    unit_next = next_step(figures, 1.0)
    next_scale = NEXT_EACH_MV * 1e-3 / (vdd * peak_distortion(unit_next))
    through = through_step(figures)
    echo = echo_step(figures, ECHO_TAIL, REFLECTION)
    replica = echo_step(figures, REPLICA_TAIL, 0.0)
    level_step = LEVEL_STEP_PER_VOLT * vdd
    level_low = [0.175 + (code - 64) * level_step for code in range(128)]
    rep_swing = vdd * 50.0 * rscale / (segment_ohm / figures["segments"] + 50.0 * rscale)
    values = {
        "vdd": [vdd],
        "segments": [figures["segments"]],
        "segment_ohm": [segment_ohm],
        "line_ohm": [50.0],
        "rep_load_ohm": [50.0 * rscale],
        "far_ohm": [50.0],
        "far_low": [0.125],
        "far_high": [0.575],
        "far_park": [0.35],
        "level_step_mv": [level_step * 1e3],
        "ref_level_low": level_low,
        "ref_level_high": [value + rep_swing for value in level_low],
        "ref_gain_low": [level_low[64]] * 16,
        "ref_gain_high": [level_low[64] + rep_swing * (1.0 + (code - 8) * GAIN_STEP) for code in range(16)],
        "ref_cross_level_low": [0.0] * 128,
        "ref_cross_level_high": [0.0] * 128,
        "ref_cross_gain_low": [0.0] * 16,
        "ref_cross_gain_high": [0.0] * 16,
        "rep_park_share": [0.5],
        "rep_step_ps": [figures["rep_step_ps"]],
        "rep_skew_ps": [figures["rep_skew_ps"]],
        "rep_delay_ps": [(code - 8) * figures["rep_step_ps"] for code in range(16)],
        "rep_table_ps": [0.0],
        "ref_gain_delay_ps": [0.0] * 16,
        "ser_launch_ps": [0.0],
        "next_delay_ps": [0.0],
        "next_delay_fall_ps": [0.0],
        "sa_offset_low_mv": [4.0, 4.0],
        "sa_offset_high_mv": [20.0, 20.0],
        "sa_cm_low": [0.175],
        "sa_cm_high": [0.525],
        "sa_noise_mv": [1.4],
        "sa_aperture_ps": [figures["aperture_ps"]],
        "jitter_ps": [0.3],
        "duty_ps": [0.0] * 128,
        "clk_rx_ps": [figures["clk_rx_ps"]],
        "dl_delay_ps": [figures["dl_insertion_ps"] + code * figures["dl_step_ps"] for code in range(128)],
        "ser_latency_ui": [6],
        "pattern_reciprocal": [0],
        "echo_step": echo,
        "echo_step_fall": echo,
        "replica_step": replica,
        "replica_step_fall": replica,
        "replica_step_odd": replica,
        "replica_step_odd_fall": replica,
        "through_step": through,
        "through_step@f": through,
        "next_step": [value * next_scale for value in unit_next],
        "far_gain_steady": [1.0, 1.0],
        "far_gain_rise": [1.0] * (2 * POINTS + 1),
        "far_gain_fall": [1.0] * (2 * POINTS + 1),
    }
    notes = [
        "Assumed here, not in the architecture: edge centres, clock and deskew insertion delays,",
        "the shapes of the reflection, tails and NEXT, the sampler aperture and 0.3 ps rms jitter.",
        "Edges fall as they rise, both references follow one step, and the far end's part of the",
        "pad takes no gain from the own edges.",
        f"through inner eye {inner_eye(through):.3f} of the final value",
        f"NEXT peak distortion {NEXT_EACH_MV} mV a neighbour at {vdd} V",
        f"driver {segment_ohm / figures['segments']:.1f} ohm with {figures['segments']} segments",
    ]
    values.update(far_end_references(values))
    return values, notes


def far_end_references(values):
    """Reference tables of the far end, from the near end's, for the far end's bench levels.

    The far end drives its pad from far_low to far_high against the near end parked at mid-rail,
    so its reference keeps the near end's level step and takes the near end's replica swing
    scaled by the far end's open-circuit swing over vdd, about the far end's own low level.
    """
    vdd = values["vdd"][0]
    scale = (values["far_high"][0] - values["far_low"][0]) / vdd
    shift = (values["far_low"][0] + vdd / 2) / 2 - values["far_park"][0] / 2
    references = {}
    for table in ("ref_level", "ref_gain"):
        low, high = values[f"{table}_low"], values[f"{table}_high"]
        references[f"{table}_low@f"] = [value + shift for value in low]
        references[f"{table}_high@f"] = [lower + shift + (upper - lower) * scale for lower, upper in zip(low, high)]
    return references


def write(path, corner, values, notes, sources):
    lines = [f"# Model parameters, corner {corner}",
             "# Planned figures from the lane architecture unless a source line says otherwise.",
             "# Written by model/planned.py (and model/characterise.py for measured blocks).",
             "# Do not edit by hand."]
    lines += [f"# {note}" for note in notes]
    lines.append(f"corner {corner}")
    for block, source in sources.items():
        lines.append(f"source {block} {source}")
    for key, numbers in values.items():
        lines.append(key + " " + " ".join(f"{number:.9g}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


BLOCKS = ["channel", "driver", "replica", "refnet", "samplers", "deskew", "serialiser", "demux"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    if arguments.corner[:2] not in CORNERS:
        print(f"unknown corner {arguments.corner}", file=sys.stderr)
        return 1
    values, notes = parameters(arguments.corner)
    write(arguments.out, arguments.corner, values, notes, {block: "planned" for block in BLOCKS})
    print(f"planned parameters for {arguments.corner} written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
