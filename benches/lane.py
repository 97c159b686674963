#!/usr/bin/env python3
# Lane bench: PRBS7 both ways through pads and channel
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye, spice  # noqa: E402
from tools.prbs import prbs, align  # noqa: E402

UI = 78.125e-12
CLOCK = 2 * UI
WORD = 10 * UI
BLOCKS = ["serialiser", "txfront", "samplers", "dl_line", "demux",
          "rivduo_tx", "rivduo_rx", "rivduo_lane", "channel"]

START_BITS = 60
CHECKED_BITS = 254
FAR_SWING = 0.45
FAR_MID = 0.35
EDGE = 20e-12
CLOCK_START = 10e-12
# Reset rises about 50 ps after a clock edge, so the edge after it is the counters' first
T_RESET = CLOCK_START + CLOCK + 0.05e-9
RAMP = 50e-12


def corner_of_environment(given):
    name = os.environ.get("SIGNOFF_CORNER", given)
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 0.70, "ss": 0.665, "ff": 0.735}[name[:2]]))
    return name, vdd


def pwl(times_values):
    points = " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in times_values)
    return f"pwl({points})"


def nrz_points(bits, start, high, low, edge=EDGE):
    """PWL points of an NRZ stream whose bit k starts at start + k*UI."""
    points = [(0.0, high if bits[0] else low)]
    level = bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            time = start + index * UI
            points.append((time, high if level else low))
            points.append((time + edge, high if bit else low))
            level = bit
    return points


def ties(prefix, value, width, vdd_node="vdd", vss_node="0"):
    return [vdd_node if (value >> bit) & 1 else vss_node for bit in range(width)]


def lane_deck(codes, plan, vdd):
    """The whole transistor lane with bench sources, channel and far end."""
    lines = ["* Rivduo lane at one corner", spice.header(), spice.cells()]
    for block in BLOCKS:
        lines.append(f".include {ROOT / 'spice' / (block + '.sp')}")

    lines += [
        "* Bench inverter",
        ".subckt bench_inv a y vdd vss n=2",
        "Np y a vdd vdd pmos_lvt l=20n nfin={n}",
        "Nn y a vss vss nmos_lvt l=20n nfin={n}",
        ".ends",
        "* Supplies: lane and bench apart, so the lane's power is its own",
        "* The supplies ramp up from zero, because the operating point of the whole lane with its",
        "* dynamic nodes does not converge, so the transient starts with uic.",
        f"Vdd vdd 0 {pwl([(0, 0), (RAMP, vdd)])}",
        f"Vbench vb 0 {pwl([(0, 0), (RAMP, vdd)])}",
        "* Forwarded clock through bench inverters",
        f"Vclk clk_src 0 pulse(0 {vdd} {plan['clock_start'] * 1e12:.3f}p {EDGE * 1e12:.0f}p "
        f"{EDGE * 1e12:.0f}p {(CLOCK / 2 - EDGE) * 1e12:.3f}p {CLOCK * 1e12:.3f}p)",
        "Xclk1 clk_src clk_mid vb 0 bench_inv n=4",
        "Xclk2 clk_mid clk_fwd vb 0 bench_inv n=12",
        "* Reset, released after the clock runs",
        f"Vrst rst_src 0 {pwl([(0, vdd), (T_RESET, vdd), (T_RESET + EDGE, 0)])}",
        "Xrst rst_src rst_n vb 0 bench_inv n=2",
        f"Ibias vb ibias 20u",
    ]

    # Transmit words behind the logic's output impedance
    tx_bits = plan["tx_bits"]
    for lane_bit in range(10):
        stream = []
        for word in range(plan["words"]):
            stream.append(tx_bits[word * 10 + lane_bit])
        points = [(0.0, vdd if stream[0] else 0.0)]
        level = stream[0]
        for word, bit in enumerate(stream[1:], start=1):
            if bit != level:
                time = plan["word_launch"] + word * WORD
                points.append((time, vdd if level else 0.0))
                points.append((time + EDGE, vdd if bit else 0.0))
                level = bit
        lines.append(f"Vd{lane_bit} d{lane_bit}_src 0 {pwl(points)}")
        lines.append(f"Rd{lane_bit} d{lane_bit}_src d{lane_bit} 200")

    # Codes from the logic's registers
    park = 1 if plan.get("parked") else codes["park"]
    segments = ["vdd" if bit < codes["segments"] else "0" for bit in range(16)]
    pins = (segments + ["vdd" if park else "0", "vdd" if codes["rep_park"] else "0"]
            + ties("rd", codes["rep_delay"], 4)
            + ties("le", codes["ref_level_even"], 7) + ties("ge", codes["ref_gain_even"], 4)
            + ties("lo", codes["ref_level_odd"], 7) + ties("go", codes["ref_gain_odd"], 4)
            + ties("c", codes["deskew"], 7))
    data = " ".join(f"d{bit}" for bit in range(10))
    words = " ".join(f"q{bit}" for bit in range(10))
    lines.append(f"Xlane clk_fwd rst_n {data} {' '.join(pins)} ibias pad tx_clk_word {words} "
                 "rx_clk_word vdd 0 rivduo_lane")
    lines.append("Crx_word rx_clk_word 0 2f")
    for bit in range(10):
        lines.append(f"Cq{bit} q{bit} 0 1f")
    lines.append("Ctx_word tx_clk_word 0 1f")

    # Channel, far end and neighbours behind 50 ohm
    lines.append("Xch pad far n1_near n1_far n2_near n2_far channel")
    for node in ("far", "n1_near", "n1_far", "n2_near", "n2_far"):
        lines.append(f"Vs_{node} {node}_src 0 {pwl(plan['sources'][node])}")
        lines.append(f"Rs_{node} {node}_src {node} 50")

    saved = ["pad", "far", "far_src", "clk_fwd", "tx_clk_word", "rx_clk_word",
             "xlane.ref_even", "xlane.ref_odd", "xlane.xrx.clk_rx", "xlane.xrx.clk_rxb"]
    saved += [f"q{bit}" for bit in range(10)]
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdd)"
    lines += [
        "* KLU halves the run time of this deck against the default sparse solver",
        ".options klu method=gear reltol=1e-3 rshunt=1e10",
        f".tran 1p {plan['stop'] * 1e12:.1f}p uic",
        ".control",
        "set filetype=binary",
        "run",
        f"write lane.raw {vectors}",
        "echo lane_sim_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def far_levels(bit):
    return FAR_MID + FAR_SWING / 2 if bit else FAR_MID - FAR_SWING / 2


def plan_run(codes, far_phase):
    """Bit sequences, sources and times of the PRBS run."""
    vdd = codes["vdd"]
    words = (START_BITS + CHECKED_BITS) // 10 + 3
    bits = words * 10
    tx_bits = prbs(7, bits)
    # The far end's own PRBS7, started elsewhere in the sequence
    far_bits = prbs(7, bits + 40, seed=0x2B)
    far_start = T_RESET + far_phase
    sources = {"far": nrz_points(far_bits, far_start, far_levels(1), far_levels(0))}
    for name, order, seed_near, seed_far in (("n1", 9, 0x1F3, 0x0A5), ("n2", 11, 0x5A3, 0x1C7)):
        sources[f"{name}_near"] = nrz_points(prbs(order, bits + 40, seed_near),
                                             far_start + 0.37 * UI, vdd, 0.0)
        sources[f"{name}_far"] = nrz_points(prbs(order, bits + 40, seed_far),
                                            far_start + 0.61 * UI, far_levels(1), far_levels(0))
    return {"words": words, "bits": bits, "tx_bits": tx_bits, "far_bits": far_bits,
            "clock_start": CLOCK_START, "word_launch": word_launch(codes), "far_start": far_start,
            "stop": T_RESET + (words + 2) * WORD, "sources": sources}


def word_launch(codes):
    """Time at which the logic would launch word 0: word_clk's first rise plus clock to output.

    word_clk first rises about 60 ps after the clock source's third rising edge (46 to 81 ps
    over the corners). A word may change anywhere from half a clock after the previous word's
    odd load to well before its own load, so this holds at every corner.
    """
    first_edge = CLOCK_START + 2 * CLOCK + EDGE / 2
    return first_edge + 60e-12 + 50e-12


def quiet(level):
    return [(0.0, level)]


def plan_responses(codes, far_phase):
    """Lane parked: one far-end pulse, then a step from each neighbour's driver at each end."""
    vdd = codes["vdd"]
    far_start = T_RESET + far_phase
    pulse_bit = 30
    spacing = 1.0e-9
    sources = {"far": [(0.0, far_levels(0)), (far_start + pulse_bit * UI, far_levels(0)),
                       (far_start + pulse_bit * UI + EDGE, far_levels(1)),
                       (far_start + (pulse_bit + 1) * UI, far_levels(1)),
                       (far_start + (pulse_bit + 1) * UI + EDGE, far_levels(0))]}
    steps = {}
    start = far_start + pulse_bit * UI + spacing
    for index, (node, low, high) in enumerate((("n1_near", 0.0, vdd), ("n1_far", far_levels(0), far_levels(1)),
                                               ("n2_near", 0.0, vdd), ("n2_far", far_levels(0), far_levels(1)))):
        time = start + index * spacing
        sources[node] = [(0.0, low), (time, low), (time + EDGE, high)]
        steps[node] = (time, high - low)
    stop = start + 4 * spacing
    return {"words": int(stop / WORD) + 1, "tx_bits": [0] * (10 * (int(stop / WORD) + 2)),
            "clock_start": CLOCK_START, "word_launch": word_launch(codes), "far_start": far_start,
            "pulse_start": far_start + pulse_bit * UI, "steps": steps, "spacing": spacing,
            "stop": stop, "sources": sources, "parked": True}


def plan_echo(codes):
    """Far end and neighbours quiet while the lane sends PRBS7: echo by near-end history."""
    vdd = codes["vdd"]
    words = 18
    sources = {"far": quiet(FAR_MID), "n1_near": quiet(0.0), "n1_far": quiet(far_levels(0)),
               "n2_near": quiet(0.0), "n2_far": quiet(far_levels(0))}
    return {"words": words, "tx_bits": prbs(7, words * 10), "clock_start": CLOCK_START,
            "word_launch": word_launch(codes), "stop": T_RESET + (words + 2) * WORD,
            "sources": sources}


def received_bits(waves, vdd):
    """Words on q0..q9 at each rising edge of rx_clk_word, in received order."""
    time = waves["time"]
    edges = eye.crossings(time, waves["v(rx_clk_word)"], vdd / 2, rising=True)
    edges = edges[edges > T_RESET + 2 * WORD]
    stream = []
    for edge in edges:
        for bit in range(10):
            stream.append(int(eye.sample(time, waves[f"v(q{bit})"], [edge])[0] > vdd / 2))
    return stream


def sampler_eyes(waves, far_bits, far_start, trips, window):
    """Eye of line minus reference at each sampler's instants, labelled by the far-end bit."""
    time = waves["time"]
    results = {}
    for name, clock, reference in (("even", "v(xlane.xrx.clk_rx)", "v(xlane.ref_even)"),
                                   ("odd", "v(xlane.xrx.clk_rxb)", "v(xlane.ref_odd)")):
        vdd = waves[clock].max()
        instants = eye.crossings(time, waves[clock], vdd / 2, rising=True)
        instants = instants[(instants > window[0]) & (instants < window[1])]
        difference = waves["v(pad)"] - waves[reference]
        index = np.floor((instants - far_start) / UI).astype(int)
        best = None
        for shift in range(-12, 1):
            labels = [far_bits[k + shift] for k in index if 0 <= k + shift < len(far_bits)]
            if len(labels) != len(index):
                continue
            one, zero = eye.opening(time, difference, instants, labels, trips[name])
            if best is None or one - zero > best[0]:
                best = (one - zero, shift, labels)
        height, width = eye.eye(time, difference, instants, best[2], trips[name])
        results[name] = {"height": height, "width": width, "shift": best[1],
                         "instants": len(instants)}
    return results


def far_end_errors(waves, tx_bits, window):
    """Errors of the lane's own PRBS7 at the far pad, with the far end's own signal removed."""
    time = waves["time"]
    own = waves["v(far)"] - 0.5 * waves["v(far_src)"]
    keep = (time > window[0]) & (time < window[1])
    threshold = float(np.mean(own[keep]))
    best = None
    for phase in np.arange(0, UI, UI / 16):
        instants = np.arange(window[0] + phase, window[1] - UI, UI)
        decided = eye.bits_at(time, own, instants, threshold)[:CHECKED_BITS]
        if len(decided) < CHECKED_BITS:
            raise spice.SpiceError("the far-end window holds too few bits")
        shift, errors = align(decided, tx_bits, len(tx_bits) - len(decided))
        if best is None or errors < best[1]:
            best = (phase, errors, len(decided))
    return best[1], best[2]


SAMPLERS = (("even", "v(xlane.xrx.clk_rx)", "v(xlane.ref_even)"),
            ("odd", "v(xlane.xrx.clk_rxb)", "v(xlane.ref_odd)"))


def clock_instants(waves, clock, start, stop):
    instants = eye.crossings(waves["time"], waves[clock], waves[clock].max() / 2, rising=True)
    return instants[(instants > start) & (instants < stop)]


def peak_distortion(responses, plan, echo, echo_plan, trips, step=1e-12):
    """Peak-distortion eye of each sampler from responses measured on the lane's own deck.

    The far end's pulse and the neighbours' steps come from a run with the lane parked, and
    the echo by near-end history from a run with the far end quiet. A bipolar bit of the
    far end is half the measured unipolar pulse, and a neighbour's bit is half the
    difference of its step and the step one UI later.
    """
    results = {}
    time = responses["time"]
    for name, clock, reference in SAMPLERS:
        line = responses["v(pad)"] - responses[reference]
        pulse_start = plan["pulse_start"]
        before = clock_instants(responses, clock, pulse_start - 12 * UI, pulse_start - 2 * UI)
        baseline = eye.sample(time, line, before).mean()
        grid = clock_instants(responses, clock, pulse_start - 4 * UI, pulse_start)[0]
        taps = np.arange(-4, 40)
        pulse = (eye.sample(time, line, grid + taps * UI) - baseline) / 2
        main = int(np.argmax(pulse))
        anchor = grid + taps[main] * UI

        echo_time = echo["time"]
        echo_line = echo["v(pad)"] - echo[reference]
        echo_instants = clock_instants(echo, clock, T_RESET + 6 * WORD, echo_plan["stop"] - UI)

        def worst_levels(offset):
            cursors = (eye.sample(time, line, anchor + offset + np.arange(-3, 10) * UI) - baseline) / 2
            main_cursor = cursors[3]
            isi = np.abs(np.delete(cursors, 3)).sum()
            crosstalk = 0.0
            for node, (step_time, _) in plan["steps"].items():
                settled = eye.sample(time, line, [step_time - 2 * UI])[0]
                phase = anchor + offset + np.ceil((step_time - 3 * UI - anchor) / UI) * UI
                instants = phase + np.arange(0, int(plan["spacing"] / UI) - 2) * UI
                rise = eye.sample(time, line, instants) - settled
                earlier = eye.sample(time, line, instants - UI) - settled
                crosstalk += np.abs(rise - earlier).sum() / 2
            residual = eye.sample(echo_time, echo_line, echo_instants + offset)
            one = residual.min() + main_cursor - isi - crosstalk
            zero = residual.max() - main_cursor + isi + crosstalk
            return one, zero, main_cursor, isi, crosstalk, residual.max() - residual.min()

        one, zero, main_cursor, isi, crosstalk, spread = worst_levels(0.0)
        height = 2 * min(one - trips[name], trips[name] - zero)
        fine = np.arange(-UI / 2, UI / 2, step)
        peak = fine[int(np.argmax(eye.sample(time, line, anchor + fine)))]
        run, best = 0, 0
        for offset in peak + np.arange(-UI / 2, UI / 2 + step / 2, step):
            one_at, zero_at, *_ = worst_levels(offset)
            run = run + 1 if (one_at > trips[name] > zero_at) else 0
            best = max(best, run)
        results[name] = {"height": height, "width": max(best - 1, 0) * step,
                         "main": main_cursor, "isi": isi, "crosstalk": crosstalk, "echo": spread}
    return results


def analyse(waves, plan, codes, vdd):
    """Figures of one lane run: errors both ways, eyes at the samplers, power."""
    figures = {}

    # Received bits against the far end's PRBS7
    stream = received_bits(waves, vdd)
    if len(stream) < START_BITS + CHECKED_BITS:
        raise spice.SpiceError(f"only {len(stream)} bits received")
    checked = stream[START_BITS:START_BITS + CHECKED_BITS]
    shift, errors = align(checked, plan["far_bits"], len(plan["far_bits"]) - CHECKED_BITS)
    figures["errors"] = errors
    figures["bits_checked"] = len(checked)

    # The lane's own PRBS7 at the far pad
    window = (T_RESET + 2 * WORD + START_BITS * UI, plan["stop"] - UI)
    tx_errors, tx_checked = far_end_errors(waves, plan["tx_bits"], window)
    figures["tx_errors"] = tx_errors
    figures["tx_bits_checked"] = tx_checked

    # Eye at the sampler inputs, about each sampler's trip level
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    eyes = sampler_eyes(waves, plan["far_bits"], plan["far_start"], trips, window)
    height, _ = eye.worst([eyes["even"]["height"], eyes["odd"]["height"]])
    width, _ = eye.worst([eyes["even"]["width"], eyes["odd"]["width"]])
    figures["sim_eye_height_mv"] = height * 1e3
    figures["sim_eye_width_ui"] = width / UI
    for name in ("even", "odd"):
        figures[f"sim_eye_height_{name}_mv"] = eyes[name]["height"] * 1e3
        figures[f"sim_eye_width_{name}_ui"] = eyes[name]["width"] / UI

    # Near-end power while both directions carry PRBS7
    power = eye.mean_power(waves["time"], waves["i(vdd)"], vdd, window[0], window[1])
    figures["power_mw"] = power * 1e3
    figures["energy_pj_per_bit"] = power / 25.6e9 * 1e12
    return figures


def simulate(codes, plan, vdd, folder):
    deck = lane_deck(codes, plan, vdd)
    figures = spice.run(deck, folder, name="lane")
    if figures.get("lane_sim_done") != 1:
        raise spice.SpiceError(f"{folder}: the lane transient did not finish")
    waves = spice.read_raw(folder / "lane.raw")
    if waves["time"][-1] < plan["stop"] * 0.999:
        raise spice.SpiceError(f"{folder}: the transient stopped at {waves['time'][-1]:.3e} s")
    return waves


def model_figures(output):
    figures = {}
    for line in output.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_step(arguments, log):
    """Run one step of the flow; any failure stops the bench."""
    print(f"lane bench: {' '.join(str(part) for part in arguments[1:3])}", flush=True)
    result = subprocess.run([str(part) for part in arguments], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SpiceError(f"{arguments[1]} stopped with exit {result.returncode}, see {log}")
    return model_figures(result.stdout)


def characterise(corner, folder):
    """Block figures for the model, measured on this corner's transistor cells.

    The deskew line is left at its planned figures here, because its characterisation
    holds every code and runs longer than the lane itself.
    """
    measured = folder / "measured.txt"
    run_step([sys.executable, "model/characterise.py", "--corner", corner, "--out", measured,
              "--folder", folder / "char", "--only", "channel", "txfront", "samplers"],
             folder / "characterise.log")
    return measured


def train(corner, folder, measured):
    """Train the 16 lanes on the model; lane 0's codes go to the transistor lane."""
    codes_file = folder / "codes.json"
    figures = run_step([sys.executable, "model/run.py", "--corner", corner, "--folder", folder / "model",
                        "--measured", measured, "--codes-out", codes_file], folder / "model.log")
    if not codes_file.exists():
        raise spice.SpiceError("the model wrote no codes")
    return figures, json.loads(codes_file.read_text())


def default_codes():
    return {"vdd": 0.7, "segments": 14, "park": 0, "rep_park": 0, "rep_delay": 8,
            "ref_level_even": 64, "ref_gain_even": 8, "ref_level_odd": 64, "ref_gain_odd": 8,
            "deskew": 64}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "model"])
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--far-phase-ps", type=float, default=None)
    arguments = parser.parse_args()
    corner, vdd = corner_of_environment(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / f"lane-{corner}"))
    folder.mkdir(parents=True, exist_ok=True)

    print(f"lane bench: corner {corner}, vdd {vdd} V, folder {folder}", flush=True)
    measured = characterise(corner, folder)
    trained, found = train(corner, folder, measured)
    if arguments.mode == "model":
        for name, value in trained.items():
            print(f"{name} = {value:.6g}")
        return 0

    codes = default_codes()
    for key, value in found.items():
        if key in codes:
            codes[key] = int(round(float(value)))
        elif key.startswith("trip_") or key == "far_phase_ps":
            codes[key] = float(value)
    codes["vdd"] = vdd
    print("lane bench: codes from the model " + ", ".join(f"{key} {value}" for key, value in codes.items()),
          flush=True)
    far_phase = (arguments.far_phase_ps if arguments.far_phase_ps is not None
                 else codes.get("far_phase_ps", 30.0)) * 1e-12
    plan = plan_run(codes, far_phase)
    print(f"lane bench: {plan['bits']} bits each way, stop at {plan['stop'] * 1e9:.2f} ns", flush=True)

    plans = {"prbs": plan, "responses": plan_responses(codes, far_phase), "echo": plan_echo(codes)}
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        running = {name: pool.submit(simulate, codes, each, vdd, folder / name)
                   for name, each in plans.items()}
        waves = {name: job.result() for name, job in running.items()}

    figures = analyse(waves["prbs"], plan, codes, vdd)
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    distortion = peak_distortion(waves["responses"], plans["responses"], waves["echo"],
                                 plans["echo"], trips)
    for name in ("even", "odd"):
        for key in ("height", "main", "isi", "crosstalk", "echo"):
            figures[f"pd_{key}_{name}_mv"] = distortion[name][key] * 1e3
        figures[f"pd_eye_width_{name}_ui"] = distortion[name]["width"] / UI
    pd_height, _ = eye.worst([distortion["even"]["height"], distortion["odd"]["height"]])
    pd_width, _ = eye.worst([distortion["even"]["width"], distortion["odd"]["width"]])
    figures["pd_eye_height_mv"] = pd_height * 1e3
    figures["pd_eye_width_ui"] = pd_width / UI

    # The rows take the smaller of the simulated and the peak-distortion eye
    figures["eye_height_mv"] = min(figures["sim_eye_height_mv"], figures["pd_eye_height_mv"])
    figures["eye_width_ui"] = min(figures["sim_eye_width_ui"], figures["pd_eye_width_ui"])

    # The model's eye at the same codes and patterns
    agreement = run_step([sys.executable, "model/run.py", "--corner", corner, "--folder", folder / "model",
                          "--measured", measured, "--eye-codes", folder / "codes.json"],
                         folder / "model_eye.log")
    if "eye_height_mv" not in agreement:
        raise spice.SpiceError("the model printed no eye height")
    figures["model_eye_height_mv"] = agreement["eye_height_mv"]
    figures["model_eye_error_pct"] = (abs(agreement["eye_height_mv"] - figures["sim_eye_height_mv"])
                                      / abs(figures["sim_eye_height_mv"]) * 100)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
