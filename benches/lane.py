#!/usr/bin/env python3
# Lane bench: PRBS7 both ways through pads and channel
import argparse
import json
import os
import sys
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
T_RESET = 0.3e-9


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
        f"Vdd vdd 0 {vdd}",
        f"Vbench vb 0 {vdd}",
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
    segments = ["vdd" if bit < codes["segments"] else "0" for bit in range(16)]
    pins = (segments + ["vdd" if codes["park"] else "0", "vdd" if codes["rep_park"] else "0"]
            + ties("rd", codes["rep_delay"], 4)
            + ties("le", codes["ref_level_even"], 7) + ties("ge", codes["ref_gain_even"], 4)
            + ties("lo", codes["ref_level_odd"], 7) + ties("go", codes["ref_gain_odd"], 4)
            + ties("c", codes["deskew"], 7))
    data = " ".join(f"d{bit}" for bit in range(10))
    words = " ".join(f"q{bit}" for bit in range(10))
    lines.append(f"Xlane clk_fwd rst_n {data} {' '.join(pins)} ibias pad tx_clk_word {words} "
                 "rx_clk_word vdd 0 rivduo_lane")
    lines.append("Cq_load " + " ".join(["rx_clk_word", "0"]) + " 2f")
    for bit in range(10):
        lines.append(f"Cq{bit} q{bit} 0 1f")
    lines.append("Ctx_word tx_clk_word 0 1f")

    # Channel, far end and neighbours
    lines.append("Xch pad far n1_near n1_far n2_near n2_far channel")
    far_points = nrz_points(plan["far_bits"], plan["far_start"], FAR_MID + FAR_SWING / 2,
                            FAR_MID - FAR_SWING / 2)
    lines.append(f"Vfar far_src 0 {pwl(far_points)}")
    lines.append("Rfar far_src far 50")
    for name, order, seed_near, seed_far in (("n1", 9, 0x1F3, 0x0A5), ("n2", 11, 0x5A3, 0x1C7)):
        count = plan["bits"]
        near = nrz_points(prbs(order, count, seed_near), plan["far_start"] + 0.37 * UI, vdd, 0.0)
        far = nrz_points(prbs(order, count, seed_far), plan["far_start"] + 0.61 * UI,
                         FAR_MID + FAR_SWING / 2, FAR_MID - FAR_SWING / 2)
        lines.append(f"V{name}n {name}_near_src 0 {pwl(near)}")
        lines.append(f"R{name}n {name}_near_src {name}_near 50")
        lines.append(f"V{name}f {name}_far_src 0 {pwl(far)}")
        lines.append(f"R{name}f {name}_far_src {name}_far 50")

    saved = ["pad", "far", "far_src", "clk_fwd", "tx_clk_word", "rx_clk_word",
             "xlane.ref_even", "xlane.ref_odd", "xlane.xrx.clk_rx", "xlane.xrx.clk_rxb"]
    saved += [f"q{bit}" for bit in range(10)]
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdd)"
    lines += [
        ".options method=gear reltol=1e-3",
        f".tran 0.5p {plan['stop'] * 1e12:.1f}p",
        ".control",
        "set filetype=binary",
        "run",
        f"write lane.raw {vectors}",
        "echo lane_sim_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def plan_run(codes, far_phase):
    """Bit sequences and times of one lane run."""
    words = (START_BITS + CHECKED_BITS) // 10 + 4
    bits = words * 10
    tx_bits = prbs(7, bits)
    # The far end's own PRBS7, started elsewhere in the sequence
    far_bits = prbs(7, bits + 40, seed=0x2B)
    clock_start = 10e-12
    word_launch = codes.get("word_launch_ps", 0.0) * 1e-12 or T_RESET + 3 * WORD / 4
    far_start = T_RESET + far_phase
    stop = T_RESET + (words + 2) * WORD
    return {"words": words, "bits": bits, "tx_bits": tx_bits, "far_bits": far_bits,
            "clock_start": clock_start, "word_launch": word_launch, "far_start": far_start,
            "stop": stop}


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
    figures["eye_height_mv"] = height * 1e3
    figures["eye_width_ui"] = width / UI
    for name in ("even", "odd"):
        figures[f"eye_height_{name}_mv"] = eyes[name]["height"] * 1e3
        figures[f"eye_width_{name}_ui"] = eyes[name]["width"] / UI

    # Near-end power while both directions carry PRBS7
    power = eye.mean_power(waves["time"], waves["i(vdd)"], vdd, window[0], window[1])
    figures["power_mw"] = power * 1e3
    figures["energy_pj_per_bit"] = power / 25.6e9 * 1e12
    return figures


def default_codes():
    return {"segments": 14, "park": 0, "rep_park": 0, "rep_delay": 8,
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
    codes = default_codes()
    codes_file = folder / "codes.json"
    if codes_file.exists():
        codes.update(json.loads(codes_file.read_text()))
    far_phase = (arguments.far_phase_ps if arguments.far_phase_ps is not None
                 else codes.get("far_phase_ps", 30.0)) * 1e-12
    plan = plan_run(codes, far_phase)
    print(f"lane bench: {plan['bits']} bits each way, stop at {plan['stop'] * 1e9:.2f} ns", flush=True)

    deck = lane_deck(codes, plan, vdd)
    figures = spice.run(deck, folder, name="lane")
    if figures.get("lane_sim_done") != 1:
        raise spice.SpiceError("the lane transient did not finish")
    waves = spice.read_raw(folder / "lane.raw")

    for name, value in analyse(waves, plan, codes, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
