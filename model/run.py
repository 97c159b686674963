#!/usr/bin/env python3
# Sixteen-lane model run at one corner
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned  # noqa: E402
from tools import eye  # noqa: E402
from tools.prbs import far_prbs7  # noqa: E402

# MODEL_DIR picks another build of the model, as make model-build MODEL_DIR=... makes it
HARNESS = (ROOT / os.environ.get("MODEL_DIR", "build/model")).resolve() / "harness"
FIGURE_NAMES = ["training_us", "lanes_error_free", "wake_ns", "wake_word_errors", "eye_height_mv",
                "eye_width_ui", "eye_width_centred_ui", "decisions", "decision_errors",
                "prbs_bits_per_lane", "assertions"]
SKEW_PS = 35.0
LANES = 16


class ModelError(RuntimeError):
    pass


def corner_name(given=None):
    return os.environ.get("SIGNOFF_CORNER") or given or "tt_0p70_25c"


def parse_figures(text):
    """Figures printed as `name = value`, in order; a repeated name keeps its last value."""
    values = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith("model:"):
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not name.replace("_", "").replace(".", "").isalnum():
            raise ModelError(f"unreadable figure line: {line!r}")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise ModelError(f"unreadable figure line: {line!r}") from error
    return values


def parameter_files(corner, folder, measured=None):
    """The planned file for the corner, and the measured one over it when there is one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = folder / f"params_{corner}.txt"
    values, notes = planned.parameters(corner)
    planned.write(base, corner, values, notes, {block: "planned" for block in planned.BLOCKS})
    files = [base]
    if measured:
        if not Path(measured).exists():
            raise ModelError(f"no measured parameter file {measured}")
        files.append(Path(measured))
    return files


def read_parameters(files):
    """Keys and values of parameter files, a later file overriding an earlier one."""
    values = {}
    for path in files:
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            words = line.split("#", 1)[0].split()
            if not words or words[0] in ("source", "corner"):
                continue
            try:
                values[words[0]] = [float(word) for word in words[1:]]
            except ValueError as error:
                raise ModelError(f"{path}:{number}: {error}") from error
            if not values[words[0]]:
                raise ModelError(f"{path}:{number}: no value for {words[0]}")
    return values


def step_crossing(step, share):
    """Time (ps) at which a step table first reaches share of its largest value."""
    step = [float(value) for value in step]
    target = share * max(step)
    if target <= 0:
        raise ModelError("the step table never rises")
    for index in range(1, len(step)):
        if step[index - 1] < target <= step[index]:
            fraction = (target - step[index - 1]) / (step[index] - step[index - 1])
            return (index - 1 + fraction) * planned.DT_PS
    raise ModelError("the step table does not cross its middle")


def pulse_peak(step):
    """Time (ps) of the peak of a one-UI pulse built from a step table, refined by a parabola."""
    points = planned.POINTS
    pulse = [step[index] - (step[index - points] if index >= points else 0.0) for index in range(len(step))]
    best = max(range(len(pulse)), key=lambda index: pulse[index])
    if best == 0 or best == len(pulse) - 1:
        raise ModelError("the pulse peaks at the end of its table")
    left, middle, right = pulse[best - 1], pulse[best], pulse[best + 1]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return (best + shift) * planned.DT_PS


def crossing_phase(step, bits):
    """Circular mean (ps, within a UI) of the mid-level crossings of a bit stream sent through a step table.

    Bit j's step starts j UI after the stream's origin, and the first 20 bits are left out.
    """
    step = np.asarray(step, dtype=float)
    if step.size < 2 * planned.POINTS or step[-1] <= 0:
        raise ModelError("the step table is too short or never rises")
    points = planned.POINTS
    wave = np.zeros(len(bits) * points)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            tail = wave[index * points:]
            length = min(tail.size, step.size)
            tail[:length] += (bit - previous) * step[:length]
            tail[length:] += (bit - previous) * step[-1]
            previous = bit
    time = np.arange(wave.size) * planned.DT_PS
    keep = time > 20 * planned.UI_PS
    found = np.concatenate([eye.crossings(time[keep], wave[keep], 0.5 * step[-1], rising)
                            for rising in (True, False)])
    if found.size < 8:
        raise ModelError("the stream sent through the step table crosses its middle fewer than eight times")
    return eye.phase_in(found, 0.0, planned.UI_PS)


def own_transition_ps(values):
    """Own transitions at the references (ps after the launching clock edge): the launch delay plus
    the mean mid-crossing of the rising and falling reference steps, which both start there."""
    for key in ("ser_launch_ps", "replica_step", "replica_step_fall"):
        if key not in values:
            raise ModelError(f"the parameters carry no {key}")
    crossings = step_crossing(values["replica_step"], 0.5) + step_crossing(values["replica_step_fall"], 0.5)
    return values["ser_launch_ps"][0] + 0.5 * crossings


def far_phase(values):
    """Far launch phase (ps) that puts the far eye centre on the own transitions at the sampler input.

    The eye centre is half a UI after the mean crossing of the far end's PRBS7 at the pad,
    as the lane bench finds it, not the far pulse's peak: the channel's slow tail puts the
    peak some 14 ps after that centre.
    """
    through = values.get("through_step@f")
    if through is None:
        raise ModelError("the parameters carry no through_step@f")
    centre = crossing_phase(through, far_prbs7(2 * 127 + 20, seed=0x2B)) + planned.UI_PS / 2
    return (own_transition_ps(values) - centre) % planned.UI_PS


def far_phase_settings(phase_ps):
    return [f"launch_phase_ps@{lane}f={phase_ps:.3f}" for lane in range(LANES)]


def skew_settings(skew_ps):
    """Lanes 0 to 7 see the forwarded clock early by skew_ps and lanes 8 to 15 late by it."""
    sets = []
    for lane in range(LANES):
        sign = -1.0 if lane < LANES // 2 else 1.0
        sets.append(f"launch_phase_ps@{lane}n={sign * skew_ps}")
    return sets


def command(files, extra):
    if not HARNESS.exists():
        raise ModelError(f"{HARNESS} is missing: run make model-build")
    line = [str(HARNESS)]
    for path in files:
        line += ["--params", str(path)]
    return line + extra


def run_all(corner, folder, measured=None, codes_out=None, prbs_words=2000, seed=1, skew=True):
    """Main run and skew run side by side; returns the figures of the model bench.

    Without the skew run only the main run's figures come back, as the lane bench needs
    no more than lane 0's codes.
    """
    folder = Path(folder)
    files = parameter_files(corner, folder, measured)
    phase = far_phase(read_parameters(files))
    print(f"model: far ends launch at {phase:.2f} ps, their eye centre reaches the samplers on the own transitions",
          flush=True)
    print(f"far_phase_ps = {phase:.3f}", flush=True)
    main_extra = ["--seed", str(seed), "--prbs-words", str(prbs_words)]
    if codes_out:
        main_extra += ["--codes-out", str(codes_out)]
    skew_extra = ["--seed", str(seed + 1), "--prbs-words", str(prbs_words // 2), "--no-wake"]
    for setting in skew_settings(SKEW_PS) + far_phase_settings(phase):
        skew_extra += ["--set", setting]
    for setting in far_phase_settings(phase):
        main_extra += ["--set", setting]

    runs = {}
    chosen = (("main", main_extra), ("skew", skew_extra)) if skew else (("main", main_extra),)
    for name, extra in chosen:
        log = open(folder / f"model_{name}.log", "w")
        print(f"model: starting the {name} run, log {folder / f'model_{name}.log'}", flush=True)
        runs[name] = (subprocess.Popen(command(files, extra), stdout=log, stderr=subprocess.STDOUT, cwd=ROOT), log)
    outputs = {}
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        text = (folder / f"model_{name}.log").read_text()
        if code != 0:
            raise ModelError(f"the {name} run stopped with exit {code}:\n" + "\n".join(text.splitlines()[-10:]))
        outputs[name] = text
        print(f"model: {name} run finished", flush=True)

    main = parse_figures(outputs["main"])
    if not skew:
        return {**main, "far_phase_ps": phase}
    skew = parse_figures(outputs["skew"])
    figures = combine(main, skew, outputs["main"])
    figures["far_phase_ps"] = phase
    return figures


def combine(main, skew, main_text=""):
    for name in ("lanes_error_free", "eye_height_mv", "assertions"):
        if name not in main:
            raise ModelError(f"the main run printed no {name}")
    if "eye_width_centred_ui" not in skew:
        raise ModelError("the skew run printed no eye width")
    figures = dict(main)

    # A training or wake that never ended is reported as the time the run waited
    if "training_us" not in main:
        figures["training_us"] = _waited(main_text, "training did not finish after")
    if "wake_ns" not in main:
        figures["wake_ns"] = 200.0
    figures["skew35_eye_width_ui"] = skew["eye_width_centred_ui"]
    figures["skew35_lanes_error_free"] = skew.get("lanes_error_free", 0.0)
    return figures


def _waited(text, marker):
    for line in text.splitlines():
        if marker in line:
            return float(line.split(marker)[1].split()[0])
    raise ModelError("the main run did not say how long training ran")


def read_codes(path):
    """Codes as key = value lines, or the lane bench's JSON."""
    text = Path(path).read_text()
    if text.lstrip().startswith("{"):
        return {key: float(value) for key, value in json.loads(text).items()}
    codes = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ModelError(f"{path}: not key = value: {line}")
        key, _, value = line.partition("=")
        try:
            codes[key.strip()] = float(value)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from error
    return codes


def eye_at_codes(corner, folder, codes, measured=None, bits=4000):
    """Eye height at the sampler input of lane 1 for given codes, with the lane bench's patterns."""
    folder = Path(folder)
    files = parameter_files(corner, folder, measured)
    patterns = [
        "eye_lane=1",
        "pattern_order@1n=7", "pattern_seed@1n=127", "pattern_order@1f=7", "pattern_seed@1f=43",
        "pattern_reciprocal@1f=1",
        "pattern_order@0n=9", "pattern_seed@0n=499", "pattern_order@0f=9", "pattern_seed@0f=165",
        "pattern_order@2n=11", "pattern_seed@2n=1443", "pattern_order@2f=11", "pattern_seed@2f=455",
    ]
    values = read_codes(codes)
    if "far_phase_ps" in values:
        patterns.append(f"launch_phase_ps@1f={values['far_phase_ps']}")
    plain = folder / "eye_codes.txt"
    plain.write_text("".join(f"{key} = {value:g}\n" for key, value in values.items()))
    extra = ["--eye-codes", str(plain), "--eye-bits", str(bits)]
    for setting in patterns:
        extra += ["--set", setting]
    result = subprocess.run(command(files, extra), capture_output=True, text=True, cwd=ROOT)
    (folder / "model_eye.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the eye run stopped with exit {result.returncode}: {result.stderr.strip()}")
    return parse_figures(result.stdout)


STREAM_LANE = 1
STREAM_ZERO_UI = 6000
CODE_KEYS = ("segments", "park", "rep_park", "rep_delay", "ref_level_even", "ref_level_odd", "ref_gain_even",
             "ref_gain_odd", "deskew", "far_phase_ps", "trip_even_v", "trip_odd_v", "vdd")
NEIGHBOUR_LANES = {"n1_near": (0, "n"), "n1_far": (0, "f"), "n2_near": (2, "n"), "n2_far": (2, "f")}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"the streams file's {name} is not a number: {value!r}")
    return float(value)


def _bits(value, name):
    if not isinstance(value, list) or len(value) < 16 or any(bit not in (0, 1) or isinstance(bit, bool)
                                                             for bit in value):
        raise ModelError(f"the streams file's {name} is not a list of 0 and 1 bits")
    return [int(bit) for bit in value]


def read_streams(path):
    """The transistor lane's streams, codes and window, every key checked.

    Times are in ps after model time zero. A source's start is where the linear edge (edge_ps)
    of its bit 0 begins, as the lane bench's sources, and own_start_ps is where own bit 0
    starts at the even reference.
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the streams file {path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError("the streams file holds no object")
    for key in ("ui_ps", "edge_ps", "codes", "tx_bits", "own_start_ps", "far_bits", "far_start_ps", "neighbours",
                "start_bits", "checked_bits", "window_ps"):
        if key not in data:
            raise ModelError(f"the streams file has no {key}")
    if not isinstance(data["codes"], dict):
        raise ModelError("the streams file's codes are not an object")
    if abs(_number(data["ui_ps"], "ui_ps") - planned.UI_PS) > 1e-6:
        raise ModelError(f"the streams file's UI of {data['ui_ps']} ps is not the model's")
    edge = _number(data["edge_ps"], "edge_ps")
    if not 0.0 < edge < planned.UI_PS:
        raise ModelError(f"the streams file's edge of {edge} ps is not credible")
    codes = {}
    for key in CODE_KEYS:
        if key not in data["codes"]:
            raise ModelError(f"the streams file's codes have no {key}")
        codes[key] = _number(data["codes"][key], key)
    if codes["park"] or codes["rep_park"]:
        raise ModelError("the streams file's codes park the driver or the replica")
    window = data["window_ps"]
    if not isinstance(window, list) or len(window) != 2:
        raise ModelError("the streams file's window_ps is not [start, stop]")
    window = [_number(value, "window_ps") for value in window]
    if not 0.0 <= window[0] < window[1]:
        raise ModelError("the streams file's window_ps does not run forwards from model time zero")
    neighbours = {}
    if not isinstance(data["neighbours"], dict):
        raise ModelError("the streams file's neighbours are not an object")
    for name, source in data["neighbours"].items():
        if name not in NEIGHBOUR_LANES:
            raise ModelError(f"the streams file names an unknown neighbour {name}")
        if not isinstance(source, dict) or "bits" not in source or "start_ps" not in source:
            raise ModelError(f"the streams file's neighbour {name} needs bits and start_ps")
        neighbours[name] = (_bits(source["bits"], name), _number(source["start_ps"], f"{name} start_ps"))
    streams = {
        "codes": codes, "edge_ps": edge, "tx_bits": _bits(data["tx_bits"], "tx_bits"),
        "own_start_ps": _number(data["own_start_ps"], "own_start_ps"),
        "far_bits": _bits(data["far_bits"], "far_bits"), "far_start_ps": _number(data["far_start_ps"], "far_start_ps"),
        "neighbours": neighbours, "start_bits": int(_number(data["start_bits"], "start_bits")),
        "checked_bits": int(_number(data["checked_bits"], "checked_bits")), "window_ps": window,
    }
    if abs(streams["far_start_ps"] + edge / 2 - codes["far_phase_ps"]) > 0.5:
        raise ModelError(f"far_start_ps {streams['far_start_ps']:.2f} does not put the far mid-edge at "
                         f"far_phase_ps {codes['far_phase_ps']:.2f}")
    return streams


def launch_slot(mid_ps):
    """UI after model time zero and phase (ps) at which a mid-edge at mid_ps leaves."""
    slot = math.floor(mid_ps / planned.UI_PS)
    return slot, mid_ps - slot * planned.UI_PS


def stream_settings(streams, values):
    """Parameter lines and --set settings that put the lane's streams on the model's lane 1 and its neighbours."""
    lane = STREAM_LANE
    lines, sets = [], [f"eye_lane={lane}", f"wave_lane={lane}"]

    def put(target, bits, first_ui, phase_ps=None):
        lines.extend([f"pattern_order@{target} 1", f"stream_bits@{target} " + " ".join(map(str, bits)),
                      f"stream_zero_ui@{target} {STREAM_ZERO_UI + first_ui}"])
        if phase_ps is not None:
            sets.append(f"launch_phase_ps@{target}={phase_ps:.4f}")

    # Own bits from the UI whose edge reaches the even reference at own_start_ps
    code = int(streams["codes"]["rep_delay"])
    reference_ps = (values["ser_launch_ps"][0] + values["rep_delay_ps"][code] + values["rep_skew_ps"][0])
    put(f"{lane}n", streams["tx_bits"], round((streams["own_start_ps"] - reference_ps) / planned.UI_PS))

    # Bench sources launch at their mid-edge; a neighbour's NEXT is timed from its pad edge
    middle = streams["edge_ps"] / 2
    slot, phase = launch_slot(streams["far_start_ps"] + middle)
    put(f"{lane}f", streams["far_bits"], slot, phase)
    for name, (bits, start) in streams["neighbours"].items():
        neighbour, end = NEIGHBOUR_LANES[name]
        driver = values["ser_launch_ps"][0] + values["next_delay_ps"][0] if end == "n" else 0.0
        slot, phase = launch_slot(start + middle - driver)
        put(f"{neighbour}{end}", bits, slot, phase)

    # Measure from two UI before the window to past the last instant's sampling lag
    first = STREAM_ZERO_UI + math.floor(streams["window_ps"][0] / planned.UI_PS) - 4
    last = STREAM_ZERO_UI + math.ceil(streams["window_ps"][1] / planned.UI_PS) + 20
    sets.append(f"wave_window_ui={first},{last}")
    return lines, sets


def read_waves(path):
    """Line, references and sampling instants that the harness wrote, times in ps after model time zero."""
    rows, instants = [], {0: [], 1: []}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words and words[0] == "w" and len(words) == 6:
                ui, point = int(words[1]), int(words[2])
                rows.append(((ui - STREAM_ZERO_UI) * planned.UI_PS + point * planned.DT_PS,
                             float(words[3]), float(words[4]), float(words[5])))
            elif words and words[0] == "i" and len(words) == 4 and words[1] in ("0", "1"):
                instants[int(words[1])].append(float(words[3]) - STREAM_ZERO_UI * planned.UI_PS)
            else:
                raise ValueError("not a wave or instant row")
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
    if len(rows) < planned.POINTS * 4 or not instants[0] or not instants[1]:
        raise ModelError(f"{path} holds too few wave points or instants")
    rows.sort()
    table = np.array(rows)
    return table[:, 0], table[:, 1], {0: table[:, 2], 1: table[:, 3]}, \
        {sampler: np.array(sorted(times)) for sampler, times in instants.items()}


def stream_eye(time, line, references, instants, streams):
    """The lane bench's simulated eye on the model's waveform: each sampler's instants in the window,
    line minus its reference about its trip level, labelled by the far bit at the best shift."""
    window = streams["window_ps"]
    far = streams["far_bits"]
    results = {}
    for sampler, name in ((0, "even"), (1, "odd")):
        chosen = instants[sampler][(instants[sampler] > window[0]) & (instants[sampler] < window[1])] * 1e-12
        if chosen.size < 8:
            raise ModelError(f"the {name} sampler has {chosen.size} instants in the window")
        difference = line - references[sampler]
        trip = streams["codes"][f"trip_{name}_v"]
        index = np.floor((chosen - streams["far_start_ps"] * 1e-12) / eye.UI).astype(int)
        best = None
        for shift in range(-12, 1):
            if index.min() + shift < 0 or index.max() + shift >= len(far):
                continue
            labels = [far[k + shift] for k in index]
            one, zero = eye.opening(time * 1e-12, difference, chosen, labels, trip)
            if best is None or one - zero > best[0]:
                best = (one - zero, shift, labels)
        if best is None:
            raise ModelError(f"no far-end bits cover the {name} sampler's instants")
        height, width = eye.eye(time * 1e-12, difference, chosen, best[2], trip)
        results[name] = {"height": height, "width": width, "shift": best[1], "instants": chosen.size}
    return results


def eye_streams(corner, folder, path, measured=None):
    """The model's eye on the transistor lane's own streams and codes, and its long-run eye at those codes."""
    folder = Path(folder)
    streams = read_streams(path)
    files = parameter_files(corner, folder, measured)
    values = read_parameters(files)
    if abs(values["vdd"][0] - streams["codes"]["vdd"]) > 1e-3:
        raise ModelError(f"the streams ran at {streams['codes']['vdd']} V and the parameters at {values['vdd'][0]} V")
    lines, sets = stream_settings(streams, values)
    stream_file = folder / "streams_params.txt"
    stream_file.write_text("\n".join(lines) + "\n")
    codes = folder / "streams_codes.txt"
    codes.write_text("".join(f"{key} = {value:g}\n" for key, value in streams["codes"].items()))
    waves = folder / "streams_waves.txt"
    extra = ["--eye-codes", str(codes), "--wave-out", str(waves)]
    for setting in sets:
        extra += ["--set", setting]
    print("model: running the lane's own streams", flush=True)
    result = subprocess.run(command(files + [stream_file], extra), capture_output=True, text=True, cwd=ROOT)
    (folder / "model_streams.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the streams run stopped with exit {result.returncode}: {result.stderr.strip()}")

    # Take the eye at the sampler clocks' edges, as the lane bench does, not at the decision instants after them
    time, line, references, instants = read_waves(waves)
    instants = {sampler: times - values["clk_rx_ps"][0] for sampler, times in instants.items()}
    found = stream_eye(time, line, references, instants, streams)
    figures = {}
    for name in ("even", "odd"):
        figures[f"streams_eye_height_{name}_mv"] = found[name]["height"] * 1e3
        figures[f"streams_eye_width_{name}_ui"] = found[name]["width"] / eye.UI
        figures[f"streams_instants_{name}"] = found[name]["instants"]
    figures["streams_eye_height_mv"] = min(figures["streams_eye_height_even_mv"], figures["streams_eye_height_odd_mv"])

    # Long-run eye at the same codes
    print("model: running the long-run eye at the lane's codes", flush=True)
    long_run = eye_at_codes(corner, folder, codes, measured)
    if "eye_height_mv" not in long_run:
        raise ModelError("the long-run eye printed no height")
    figures["long_eye_height_mv"] = long_run["eye_height_mv"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the 16-lane model at one corner.")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--measured", default=None, help="parameter file from model/characterise.py")
    parser.add_argument("--codes-out", default=None, help="lane 0 codes as key = value (or .json)")
    parser.add_argument("--eye-codes", default=None, help="only the eye at these codes")
    parser.add_argument("--eye-streams", default=None,
                        help="the eye on the transistor lane's streams and codes (lane bench JSON), and the long-run eye")
    parser.add_argument("--prbs-words", type=int, default=2000)
    parser.add_argument("--no-skew", action="store_true", help="leave out the forwarded-clock skew run")
    arguments = parser.parse_args()
    corner = corner_name(arguments.corner)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner)
    print(f"model: corner {corner}, folder {folder}", flush=True)
    try:
        if arguments.eye_streams:
            figures = eye_streams(corner, folder, arguments.eye_streams, arguments.measured)
        elif arguments.eye_codes:
            figures = eye_at_codes(corner, folder, arguments.eye_codes, arguments.measured)
        else:
            figures = run_all(corner, folder, arguments.measured, arguments.codes_out, arguments.prbs_words,
                              skew=not arguments.no_skew)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
