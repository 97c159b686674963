#!/usr/bin/env python3
# Eye and echo budgets of the lane
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned  # noqa: E402

POINTS = planned.POINTS
UI_PS = planned.UI_PS
SIGMAS = 7.0
MATCH_POINTS = POINTS
STEP_KEYS = ("echo_step", "replica_step", "through_step", "next_step")
SCALAR_KEYS = ("vdd", "far_low", "far_high", "level_step_mv", "rep_step_ps", "sa_noise_mv",
               "sa_offset_high_mv")


class BudgetError(ValueError):
    pass


def read_params(path):
    """Numbers of a model parameter file, by key, and the origin of each block."""
    values, sources = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "source":
            if len(words) != 3:
                raise BudgetError(f"{path}:{number}: bad source line")
            sources[words[1]] = words[2]
            continue
        if words[0] == "corner":
            continue
        if len(words) < 2:
            raise BudgetError(f"{path}:{number}: no value for {words[0]}")
        try:
            values[words[0]] = np.array([float(word) for word in words[1:]])
        except ValueError as error:
            raise BudgetError(f"{path}:{number}: {error}") from error
    return values, sources


def measured_over_planned(path, corner):
    """A parameter file over the planned figures of its corner, as the model reads them.

    A characterised file holds only what was measured, so the bench levels and the blocks it
    leaves out keep their planned figures, and each of those blocks is named as planned.
    """
    values, sources = read_params(path)
    named = [line.split()[1] for line in Path(path).read_text().splitlines()
             if line.startswith("corner ") and len(line.split()) == 2]
    if named != [corner]:
        raise BudgetError(f"{path} is for corner {', '.join(named) or 'none'}, not {corner}")
    raw, _ = planned.parameters(corner)
    merged = {key: np.array(value, dtype=float) for key, value in raw.items()}
    merged.update(values)
    for block in planned.BLOCKS:
        sources.setdefault(block, "planned")
    return merged, sources


def pulse(step, phase):
    """One-UI pulse taps of a step response at one phase of the 16-point grid."""
    step = np.asarray(step, dtype=float)
    taps = step[phase::POINTS]
    return np.diff(np.concatenate([[0.0], taps]))[:-1]


def inner_eye(step):
    """Cursor less the sum of the other taps, at the best phase, same unit as the step."""
    best = -np.inf
    for phase in range(POINTS):
        taps = pulse(step, phase)
        cursor = int(np.argmax(taps))
        best = max(best, taps[cursor] - (np.abs(taps).sum() - abs(taps[cursor])))
    return best


def peak_distortion(step):
    return max(np.abs(pulse(step, phase)).sum() for phase in range(POINTS))


def echo_slope(step, vdd):
    """Steepest slope of the own echo for a full-swing edge, V/ps."""
    return float(np.max(np.diff(np.asarray(step) * vdd)) / (UI_PS / POINTS))


def check(values):
    for key in STEP_KEYS:
        if key not in values:
            raise BudgetError(f"missing {key}")
        if values[key].size != planned.STEP_POINTS:
            raise BudgetError(f"{key} has {values[key].size} points, not {planned.STEP_POINTS}")
    for key in SCALAR_KEYS:
        if key not in values:
            raise BudgetError(f"missing {key}")
    if not np.all(np.isfinite(np.concatenate([values[key] for key in STEP_KEYS]))):
        raise BudgetError("a step response holds a non-number")


def echo_budget(values, timing_ps=None):
    """Residual echo items after calibration, mV, at the worst sampling phase."""
    check(values)
    vdd = float(values["vdd"][0])
    echo = values["echo_step"]
    replica = values["replica_step"]

    # Replica gain matched one UI after the own edge's mid-swing, as the two-code trim leaves it
    half = np.nonzero(echo >= 0.5 * echo[-1])[0]
    if half.size == 0:
        raise BudgetError("the echo step never reaches half its final value")
    match = int(half[0]) + MATCH_POINTS
    if match >= echo.size:
        raise BudgetError("the echo step ends before its gain can be matched")
    if abs(replica[match]) < 1e-6:
        raise BudgetError("the replica step is zero where the gain is matched")
    gain = echo[match] / replica[match]
    residual = (echo - gain * replica) * vdd * 1e3
    settled = residual[-POINTS:].mean()
    early = residual[: 4 * POINTS]

    timing = values["rep_step_ps"][0] / 2.0 if timing_ps is None else timing_ps
    items = {
        "quantisation": values["level_step_mv"][0] / 2.0,
        "replica_timing": timing * echo_slope(echo, vdd) * 1e3,
        "reflection": float(np.max(np.abs(early))),
        "impedance_tail": abs(float(settled)),
    }
    items["total"] = sum(items.values())
    return items


def eye_budget(values, offset_mv=10.0, echo_total_mv=None):
    """Eye height at the sampler input and the margin per side, mV."""
    check(values)
    vdd = float(values["vdd"][0])
    swing = float(values["far_high"][0] - values["far_low"][0])
    far = inner_eye(values["through_step"]) * swing * 1e3
    echo = echo_budget(values)["total"] if echo_total_mv is None else echo_total_mv
    next_mv = 2.0 * peak_distortion(values["next_step"]) * vdd * 1e3
    height = far - 2.0 * echo - next_mv
    noise = SIGMAS * float(values["sa_noise_mv"][0])
    return {
        "far_inner_eye": far,
        "residual_echo": -2.0 * echo,
        "next_both": -next_mv,
        "eye_height": height,
        "offset_after_trim": offset_mv,
        "noise_7_sigma": noise,
        "margin_per_side": height / 2.0 - offset_mv - noise,
    }


def table(title, items, unit="mV"):
    lines = [f"{title}", f"{'item':<22} {unit:>8}"]
    lines += [f"{name:<22} {value:8.1f}" for name, value in items.items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Eye and echo budgets from model parameters.")
    parser.add_argument("--params", help="parameter file; planned figures of the corner when left out")
    parser.add_argument("--corner", default="ss_0p665_125c")
    parser.add_argument("--offset-mv", type=float, default=10.0, help="sampler offset after trim")
    arguments = parser.parse_args()
    try:
        if arguments.params:
            values, sources = measured_over_planned(arguments.params, arguments.corner)
            origin = ", ".join(f"{block} {source}" for block, source in sorted(sources.items())) or "unstated"
        else:
            raw, _ = planned.parameters(arguments.corner)
            values = {key: np.array(value, dtype=float) for key, value in raw.items()}
            origin = "planned figures"
        echo = echo_budget(values)
        eye = eye_budget(values, arguments.offset_mv, echo["total"])
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"budget: corner {arguments.corner}, {origin}")
    print(table("Echo after trim", echo))
    print()
    print(table("Eye at the sampler input", eye))
    for name, value in echo.items():
        print(f"echo_{name}_mv = {value:.3f}")
    for name, value in eye.items():
        print(f"eye_{name}_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
