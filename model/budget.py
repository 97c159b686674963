#!/usr/bin/env python3
# Eye and echo budgets of the lane
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned  # noqa: E402

POINTS = planned.POINTS
UI_PS = planned.UI_PS
DT_PS = planned.DT_PS
LINE_OHM = 50.0
SIGMAS = 7.0
REFLECTION_UI = 4
FAR_MISS_PS = 5.0
FINE_PS = 0.25
ECHO_FINER_STEP_MV = 20.0
EDGES = (("rise", "echo_step", "replica_step"), ("fall", "echo_step_fall", "replica_step_fall"))
SCALAR_KEYS = ("vdd", "far_low", "far_high", "level_step_mv", "rep_step_ps", "sa_noise_mv", "segments",
               "segment_ohm")
TABLE_KEYS = ("ref_gain_low", "ref_gain_high")
SKEW_NAME = re.compile(r"skew")
SKEW_CODE = re.compile(r"(?:code|_c)_?(\d+)")
SKEW_EDGE = re.compile(r"(rise|rising|fall|falling)")
SKEW_RUN = re.compile(r"(short|long)")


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


def read_figures(path):
    """`name = value` lines of a bench's output; other lines are progress and are skipped."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not re.fullmatch(r"[A-Za-z0-9_.]+", name):
            raise BudgetError(f"{path}:{number}: unreadable figure line {line!r}")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise BudgetError(f"{path}:{number}: {name} is not a number") from error
        if not np.isfinite(figures[name]):
            raise BudgetError(f"{path}:{number}: {name} is not finite")
    return figures


def skews_by_code(figures):
    """Replica-to-pad skews (ps) by delay code, each as {(edge, run): value}.

    A skew figure names the code (code8), the edge (rise or fall) and the run before it
    (short or long). Every code found must carry all four, and at least two codes are needed.
    """
    skews = {}
    for name, value in figures.items():
        if not (SKEW_NAME.search(name) and name.endswith("_ps")):
            continue
        code, edge, run = SKEW_CODE.search(name), SKEW_EDGE.search(name), SKEW_RUN.search(name)
        if not (code and edge and run):
            continue
        key = ("rise" if edge.group(1).startswith("ris") else "fall", run.group(1))
        skews.setdefault(int(code.group(1)), {})[key] = value
    if len(skews) < 2:
        raise BudgetError("the echo figures carry replica-to-pad skews at fewer than two delay codes")
    for code, found in skews.items():
        missing = [f"{edge} {run}" for edge in ("rise", "fall") for run in ("short", "long")
                   if (edge, run) not in found]
        if missing:
            raise BudgetError(f"the echo figures lack the skew at code {code} for {', '.join(missing)}")
    return skews


def skew_timing(skews):
    """Worst spread (ps) of the four skews at one code, and the largest code step between measured codes."""
    spread = max(max(found.values()) - min(found.values()) for found in skews.values())
    codes = sorted(skews)
    mean = {code: np.mean(list(skews[code].values())) for code in codes}
    step = max(abs(mean[high] - mean[low]) / (high - low) for low, high in zip(codes, codes[1:]))
    return float(spread), float(step)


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


def inner_eye_near_best(step, miss_ps):
    """Smallest inner eye within miss_ps of the best phase, on a fine grid, same unit as the step."""
    step = np.asarray(step, dtype=float)
    times = np.arange(step.size) * DT_PS
    offsets = np.arange(0.0, UI_PS, FINE_PS)
    eyes = []
    for offset in offsets:
        taps = np.diff(np.concatenate([[0.0], np.interp(offset + UI_PS * np.arange(step.size // POINTS), times,
                                                        step)]))[:-1]
        cursor = int(np.argmax(taps))
        eyes.append(taps[cursor] - (np.abs(taps).sum() - abs(taps[cursor])))
    eyes = np.array(eyes)
    best = int(np.argmax(eyes))
    reach = int(round(miss_ps / FINE_PS))
    near = [eyes[(best + index) % eyes.size] for index in range(-reach, reach + 1)]
    return float(min(near))


def peak_distortion(step):
    return max(np.abs(pulse(step, phase)).sum() for phase in range(POINTS))


def launch(values):
    """Open-circuit swing that the own driver puts on the line, V."""
    driver = float(values["segment_ohm"][0]) / float(values["segments"][0])
    return float(values["vdd"][0]) * LINE_OHM / (driver + LINE_OHM)


def middle(step):
    """Time (ps) at which a step first reaches half its final value."""
    step = np.asarray(step, dtype=float)
    final = step[-1]
    above = np.nonzero(step >= 0.5 * final)[0] if final > 0 else np.array([], dtype=int)
    if final <= 0 or above.size == 0 or above[0] == 0:
        raise BudgetError("a step does not rise through half its final value")
    index = int(above[0])
    fraction = (0.5 * final - step[index - 1]) / (step[index] - step[index - 1])
    return (index - 1 + fraction) * DT_PS


def edge_residual(echo, replica, swing):
    """Pad less the replica moved onto its mid-point and matched at the settled level, V, and the echo's mid-point (ps).

    The timing row holds the skew between the two mid-points, so it is taken out here. What
    is left within a few UI of the edge is the far pad's reflection and any difference in edge
    shape, and after that the line's slow tail.
    """
    echo, replica = np.asarray(echo, dtype=float), np.asarray(replica, dtype=float)
    times = np.arange(echo.size) * DT_PS
    shift = middle(replica) - middle(echo)
    moved = np.interp(times + shift, times, replica)
    residual = (echo - moved * echo[-1] / replica[-1]) * 2.0 * swing
    return residual, middle(echo)


def check(values):
    for key in SCALAR_KEYS + TABLE_KEYS + ("through_step", "next_step", "echo_step", "replica_step"):
        if key not in values:
            raise BudgetError(f"missing {key}")
    for key in ("through_step", "next_step") + tuple(key for _, *keys in EDGES for key in keys):
        if key in values and values[key].size != planned.STEP_POINTS:
            raise BudgetError(f"{key} has {values[key].size} points, not {planned.STEP_POINTS}")
        if key in values and not np.all(np.isfinite(values[key])):
            raise BudgetError(f"{key} holds a value that is not a number")
    if values["ref_gain_low"].size != values["ref_gain_high"].size or values["ref_gain_low"].size < 2:
        raise BudgetError("the gain tables differ in length or hold one code")


def echo_budget(values, step_ps=None, spread_ps=None):
    """Worst of each echo row after trim, mV, over rising and falling own edges, and the figures behind them.

    step_ps and spread_ps are the replica delay code step and the spread of replica-to-pad skew
    over edges and runs. The step falls back on the parameter file's; the spread is 0 when not given.
    """
    check(values)
    swing = launch(values)
    edges = [edge for edge in EDGES if edge[1] in values or edge[2] in values]
    for name, echo_key, replica_key in edges:
        if echo_key not in values or replica_key not in values:
            raise BudgetError(f"the {name} edge has only one of {echo_key} and {replica_key}")

    # Slope and residual of each own edge
    slopes, reflections, tails = {}, {}, {}
    for name, echo_key, replica_key in edges:
        slopes[name] = float(np.max(np.diff(values[echo_key])) * 2.0 * swing / DT_PS)
        residual, mid = edge_residual(values[echo_key], values[replica_key], swing)
        times = np.arange(residual.size) * DT_PS
        near = times < mid + REFLECTION_UI * UI_PS
        if near.all():
            raise BudgetError(f"the {name} step ends within {REFLECTION_UI} UI of its edge")
        reflections[name] = float(np.abs(residual[near]).max())
        tails[name] = float(np.abs(residual[~near]).max())

    # Quantisation of the two trims
    # The gain bisection can stop on either side of the balance, so the reference swing may
    # miss the echo by a whole gain step, half of it on each history once the level is centred.
    gain_steps = np.abs(np.diff(values["ref_gain_high"] - values["ref_gain_low"]))
    step = float(values["rep_step_ps"][0]) if step_ps is None else float(step_ps)
    spread = 0.0 if spread_ps is None else float(spread_ps)
    slope = max(slopes.values())
    rows = {
        "gain_quantisation": float(gain_steps.max()) / 2.0 * 1e3,
        "level_quantisation": float(values["level_step_mv"][0]) / 2.0,
        "replica_timing": (step / 2.0 + spread / 2.0) * slope * 1e3,
        "reflection": max(reflections.values()) * 1e3,
        "line_tail": max(tails.values()) * 1e3,
    }
    rows["total"] = sum(rows.values())
    detail = {"slope_mv_per_ps": slope * 1e3, "code_step_ps": step, "skew_spread_ps": spread,
              "gain_step_mv": float(gain_steps.max()) * 1e3}
    for name in slopes:
        detail[f"slope_{name}_mv_per_ps"] = slopes[name] * 1e3
        detail[f"reflection_{name}_mv"] = reflections[name] * 1e3
        detail[f"line_tail_{name}_mv"] = tails[name] * 1e3
    return rows, detail


def far_gain(values):
    """Smallest gain of the far end's part in the lane over its passive-channel part, and the largest."""
    gains = [values[key] for key in ("far_gain_steady", "far_gain_rise", "far_gain_fall") if key in values]
    if not gains:
        return 1.0, 1.0
    gains = np.concatenate(gains)
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise BudgetError("a far gain is not a positive number")
    return float(gains.min()), float(gains.max())


def eye_budget(values, echo_total_mv, offset_mv=10.0, miss_ps=FAR_MISS_PS):
    """Worst of each eye row at the sampler input, mV, and the far-end figures behind them."""
    check(values)
    vdd = float(values["vdd"][0])
    swing = float(values["far_high"][0] - values["far_low"][0])
    through_key = "through_step@f" if "through_step@f" in values else "through_step"
    through = values[through_key]
    passive = inner_eye_near_best(through, miss_ps) * swing * 1e3
    lowest, highest = far_gain(values)
    far = passive * lowest
    next_mv = 2.0 * peak_distortion(values["next_step"]) * vdd * 1e3
    height = far - 2.0 * echo_total_mv - next_mv
    noise = SIGMAS * float(values["sa_noise_mv"][0])
    rows = {
        "far_inner_eye": far,
        "residual_echo_twice": -2.0 * echo_total_mv,
        "next_both": -next_mv,
        "eye_height": height,
        "offset_after_trim": offset_mv,
        "noise_7_sigma": noise,
        "margin_per_side": height / 2.0 - offset_mv - noise,
    }
    detail = {"far_passive_mv": passive, "far_gain_lowest": lowest, "far_gain_highest": highest,
              "far_miss_ps": miss_ps, "far_step": through_key}
    return rows, detail


def table(title, items, unit="mV"):
    lines = [f"{title}", f"{'item':<22} {unit:>8}"]
    lines += [f"{name:<22} {value:8.1f}" for name, value in items.items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Eye and echo budgets from model parameters.")
    parser.add_argument("--params", help="parameter file; planned figures of the corner when left out")
    parser.add_argument("--corner", default="ss_0p665_125c")
    parser.add_argument("--offset-mv", type=float, default=10.0, help="sampler offset after trim")
    parser.add_argument("--echo", help="echo bench output with replica-to-pad skews by code, edge and run")
    parser.add_argument("--skew-spread-ps", type=float, help="replica-to-pad skew spread, in place of --echo")
    parser.add_argument("--code-step-ps", type=float, help="replica delay code step, in place of --echo")
    parser.add_argument("--far-miss-ps", type=float, default=FAR_MISS_PS,
                        help="sampling instant's largest distance from the far eye centre")
    arguments = parser.parse_args()
    try:
        if arguments.params:
            values, sources = measured_over_planned(arguments.params, arguments.corner)
            origin = ", ".join(f"{block} {source}" for block, source in sorted(sources.items())) or "unstated"
        else:
            raw, _ = planned.parameters(arguments.corner)
            values = {key: np.array(value, dtype=float) for key, value in raw.items()}
            origin = "planned figures"

        # Replica timing from the echo bench, or as given
        step, spread, skews = arguments.code_step_ps, arguments.skew_spread_ps, {}
        if arguments.echo:
            skews = skews_by_code(read_figures(arguments.echo))
            spread, step = skew_timing(skews)
        echo, echo_detail = echo_budget(values, step, spread)
        eye, eye_detail = eye_budget(values, echo["total"], arguments.offset_mv, arguments.far_miss_ps)
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(f"budget: corner {arguments.corner}, {origin}")
    for code, found in sorted(skews.items()):
        listed = ", ".join(f"{edge} {run} {value:.2f}" for (edge, run), value in sorted(found.items()))
        print(f"budget: replica-to-pad skew at code {code} from {arguments.echo} (ps): {listed}")
    if spread is None:
        print("budget: no replica-to-pad skew spread given (--echo or --skew-spread-ps), "
              "so the timing row holds the code step alone")
    step_origin = arguments.echo or ("the command line" if arguments.code_step_ps is not None
                                     else "the parameter file")
    print(f"budget: code step {echo_detail['code_step_ps']:.2f} ps from {step_origin}, skew spread "
          f"{echo_detail['skew_spread_ps']:.2f} ps, echo slope {echo_detail['slope_mv_per_ps']:.2f} mV/ps")
    print(f"budget: far end {eye_detail['far_passive_mv']:.1f} mV on the passive channel into 50 ohm "
          f"({eye_detail['far_step']}), within {eye_detail['far_miss_ps']:g} ps of its best phase, times its "
          f"smallest gain in the lane {eye_detail['far_gain_lowest']:.3f} "
          f"(largest {eye_detail['far_gain_highest']:.3f})")
    print(table("Echo after trim, worst of each row", echo))
    print()
    print(table("Eye at the sampler input, worst of each row", eye))
    if arguments.corner.startswith("ss") and echo["total"] > ECHO_FINER_STEP_MV:
        print(f"budget: the echo total at ss is {echo['total']:.1f} mV, over {ECHO_FINER_STEP_MV:g} mV, "
              "so the plan makes the replica delay step finer")
    elif arguments.corner.startswith("ss"):
        print(f"budget: the echo total at ss is {echo['total']:.1f} mV, within {ECHO_FINER_STEP_MV:g} mV")
    for name, value in echo.items():
        print(f"echo_{name}_mv = {value:.3f}")
    for name, value in echo_detail.items():
        print(f"echo_{name} = {value:.3f}")
    for name, value in eye.items():
        print(f"eye_{name}_mv = {value:.3f}")
    for name, value in eye_detail.items():
        if name != "far_step":
            print(f"eye_{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
