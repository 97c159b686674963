#!/usr/bin/env python3
# Lane bench: PRBS7 both ways through pads and channel
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye, spice, worst_eye  # noqa: E402
from tools.prbs import align, far_prbs7, prbs  # noqa: E402

# Load the echo testbench, whose deck runs here at the lane's trained codes
_echo_spec = importlib.util.spec_from_file_location("echo_bench", ROOT / "benches" / "echo.py")
echo_bench = importlib.util.module_from_spec(_echo_spec)
_echo_spec.loader.exec_module(echo_bench)

UI = 78.125e-12
CLOCK = 2 * UI
WORD = 10 * UI
BLOCKS = ["serialiser", "txfront", "samplers", "dl_line", "demux",
          "rivduo_tx", "rivduo_rx", "rivduo_lane", "channel"]

# Received bits left out at the start. At ss the eleventh received bit was wrong in one run while
# line minus reference was open by 50 mV or more at every sampling instant from 0.66 ns on, because
# the first words hold decisions that the latches and demultiplexer made while starting after uic.
START_BITS = 20
CHECKED_BITS = 254
# PRBS7 words after training when the lane takes only the codes
CODES_PRBS_WORDS = 200
FAR_SWING = 0.45
FAR_MID = 0.35
FAR_SEED = 0x2B
EDGE = 20e-12
CLOCK_START = 10e-12
# Reset rises about 50 ps after a clock edge, so the edge after it is the counters' first
T_RESET = CLOCK_START + CLOCK + 0.05e-9
RAMP = 50e-12
OFFSET_V = 0.020
TRAN_STEP = "1p"
TRAN_MAX = "2p"

# Worst-case eye from parts
# Four own bits (the transition nearest the instant and the two bits before it) give 16
# histories, about 8 instants each at 135 instants a sampler.
ECHO_BITS = 4
WIDTH_STEP = 2e-12
STEP_START = 100e-12
STEP_UI = 48
PULSE_CHECK_V = 1e-3
NEIGHBOURS = (("n1", 9, 0x1F3, 0x0A5), ("n2", 11, 0x5A3, 0x1C7))
SOURCES = ("far", "n1_near", "n1_far", "n2_near", "n2_far")

SAMPLERS = (("even", "v(xlane.xrx.clk_rx)", "v(xlane.ref_even)"),
            ("odd", "v(xlane.xrx.clk_rxb)", "v(xlane.ref_odd)"))


def say(text):
    print(f"lane bench: {text}", flush=True)


def corner_of_environment(given):
    name = os.environ.get("SIGNOFF_CORNER", given)
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 0.70, "ss": 0.665, "ff": 0.735}[name[:2]]))
    return name, vdd


def pwl(times_values):
    points = " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in times_values)
    return f"pwl({points})"


def stimulus(name, node, points):
    """A behavioural source that follows the PWL points and holds the last value.

    A PWL source puts a breakpoint at every corner, which cuts the step tenfold. The pwl()
    function extrapolates past its last point, so a flat point at 1 s closes the list.
    """
    if not points:
        raise spice.SpiceError(f"source {name} has no points")
    values = ", ".join(f"{time * 1e12:.3f}p, {value:.4f}" for time, value in points)
    return f"B{name} {node} 0 v=pwl(time, {values}, 1, {points[-1][1]:.4f})"


def clock_points(vdd, stop):
    """Points of the bench clock, 0 to vdd with EDGE edges and its first rise at CLOCK_START."""
    points = [(0.0, 0.0)]
    start = CLOCK_START
    while start < stop:
        points += [(start, 0.0), (start + EDGE, vdd), (start + CLOCK / 2, vdd),
                   (start + CLOCK / 2 + EDGE, 0.0)]
        start += CLOCK
    return points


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


def with_offsets(cells, offset=OFFSET_V):
    """Put the threshold offset on sa_strongarm's M2 and rep_predriver's M1n."""
    for cell, device in (("sa_strongarm", "2"), ("rep_predriver", "1n")):
        match = re.search(rf"(?ms)^\.subckt {cell}\s.*?^\.ends", cells)
        if not match:
            raise spice.SpiceError(f"{cell} is missing from the cell netlists")
        body, count = re.subn(rf"(?m)^((?:NM|M|N){device}\s.*?)\s*$", rf"\1 delvtrand={offset:g}",
                              match.group(0))
        if count != 1:
            raise spice.SpiceError(f"expected one device M{device} in {cell}, found {count}")
        cells = cells[:match.start()] + body + cells[match.end():]
    return cells


def lane_deck(codes, plan, vdd, cells=None, header=None):
    """The whole transistor lane with bench sources, channel and far end."""
    cells = with_offsets(cells if cells is not None else spice.cells())
    lines = ["* Rivduo lane at one corner", header or spice.header(), cells]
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
        stimulus("clk", "clk_src", clock_points(vdd, plan["stop"])),
        "Xclk1 clk_src clk_mid vb 0 bench_inv n=4",
        "Xclk2 clk_mid clk_fwd vb 0 bench_inv n=12",
        "Cw_clk_mid clk_mid 0 {1f*wscale}",
        "* Reset, released after the clock runs",
        f"Vrst rst_src 0 {pwl([(0, vdd), (T_RESET, vdd), (T_RESET + EDGE, 0)])}",
        "Xrst rst_src rst_n vb 0 bench_inv n=2",
        "Ibias vb ibias 20u",
    ]

    # Transmit words behind the logic's output impedance
    tx_bits = plan["tx_bits"]
    for lane_bit in range(10):
        stream = [tx_bits[word * 10 + lane_bit] for word in range(plan["words"])]
        points = [(0.0, vdd if stream[0] else 0.0)]
        level = stream[0]
        for word, bit in enumerate(stream[1:], start=1):
            if bit != level:
                time = plan["word_launch"] + word * WORD
                points.append((time, vdd if level else 0.0))
                points.append((time + EDGE, vdd if bit else 0.0))
                level = bit
        lines.append(stimulus(f"d{lane_bit}", f"d{lane_bit}_src", points))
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
    lines.append("Crx_word rx_clk_word 0 2f")
    for bit in range(10):
        lines.append(f"Cq{bit} q{bit} 0 1f")
    lines.append("Ctx_word tx_clk_word 0 1f")

    # Channel, far end and neighbours behind 50 ohm
    lines.append("Xch pad far n1_near n1_far n2_near n2_far channel")
    for node in ("far", "n1_near", "n1_far", "n2_near", "n2_far"):
        lines.append(stimulus(f"s_{node}", f"{node}_src", plan["sources"][node]))
        lines.append(f"Rs_{node} {node}_src {node} 50")

    saved = plan.get("saved") or (
        ["pad", "far", "far_src", "clk_fwd", "tx_clk_word", "rx_clk_word",
         "xlane.ref_even", "xlane.ref_odd", "xlane.xrx.clk_rx", "xlane.xrx.clk_rxb"]
        + [f"q{bit}" for bit in range(10)])
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdd)"
    lines += [
        "* KLU halves the run time of this deck against the default sparse solver",
        "* Trapezoidal steps of at most 2 ps followed gear steps of 1 ps within 1 mV rms in line minus",
        "* reference at the sampler instants, for 40 % of the CPU time. A Newton tolerance of 0.1 mV",
        "* took 7 % fewer iterations and moved line minus reference by at most 0.16 mV.",
        ".options klu method=trap reltol=1e-3 vntol=1e-4 rshunt=1e10",
        f".tran {TRAN_STEP} {plan['stop'] * 1e12:.1f}p 0 {TRAN_MAX} uic",
        f".save {vectors}",
        ".control",
        "set filetype=binary",
        "run",
        f"write lane.raw {vectors}",
        "rusage traniter accept rejected trantime",
        "echo lane_sim_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def channel_alone(prefix, vdd, driven):
    """One channel with the driven ports behind 50 ohm and every other port at its quiet level.

    The victim's near pad is terminated as the lane's driver terminates it, 50 ohm to half
    supply, and the far end's pad 50 ohm to its mid level.
    """
    quiet = {"pad": vdd / 2, "far": FAR_MID, "n1_near": 0.0, "n1_far": far_levels(0),
             "n2_near": 0.0, "n2_far": far_levels(0)}
    unknown = set(driven) - set(quiet)
    if unknown:
        raise spice.SpiceError(f"no channel port {', '.join(sorted(unknown))}")
    nodes = {port: f"{prefix}{port}" for port in quiet}
    lines = [f"Xch{prefix.rstrip('_')} " + " ".join(nodes[port] for port in quiet) + " channel"]
    for port, level in quiet.items():
        source = f"{nodes[port]}_src"
        if port in driven:
            lines.append(stimulus(f"s_{nodes[port]}", source, driven[port]))
        else:
            lines.append(f"V{nodes[port]} {source} 0 {level:.4f}")
        lines.append(f"R{nodes[port]} {source} {nodes[port]} 50")
    return lines


def passive_deck(title, channels, vdd, stop, written, done, header=None):
    """Channels alone, each with its own sources, in one transient."""
    lines = [f"* {title}", header or spice.header(), f".include {ROOT / 'spice' / 'channel.sp'}"]
    for prefix, driven in channels:
        lines += channel_alone(prefix, vdd, driven)
    vectors = " ".join(f"v({node})" for node in written)
    lines += [
        ".options method=trap reltol=1e-3",
        f".tran {TRAN_STEP} {stop * 1e12:.1f}p 0 {TRAN_MAX}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {done}.raw {vectors}",
        f"echo {done}_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def far_alone_deck(plan, vdd, header=None):
    """The far end alone on the channel, the near pad held at half supply through 50 ohm.

    The neighbours rest at their quiet levels, so their crosstalk stays in the far pad's
    signal that the lane's own bits are recovered from.
    """
    return passive_deck("Rivduo far end alone on the channel", [("", {"far": plan["sources"]["far"]})],
                        vdd, plan["stop"], ["far", "pad"], "far_alone", header)


def crosstalk_deck(plan, vdd, header=None):
    """Each neighbour alone on its own channel, both its ends driven by the lane run's sources."""
    channels = [(f"{name}_", {f"{name}_near": plan["sources"][f"{name}_near"],
                              f"{name}_far": plan["sources"][f"{name}_far"]}) for name, *_ in NEIGHBOURS]
    return passive_deck("Rivduo neighbours alone on the channel", channels, vdd, plan["stop"],
                        [f"{name}_pad" for name, *_ in NEIGHBOURS], "crosstalk", header)


def step_points(source, vdd):
    low, high = (0.0, vdd) if source.endswith("_near") else (far_levels(0), far_levels(1))
    return [(0.0, low), (STEP_START, low), (STEP_START + EDGE, high)]


def steps_deck(vdd, header=None):
    """A step of each source alone on its own channel, ramped as its bit edges are."""
    channels = [(f"{source}_", {source: step_points(source, vdd)}) for source in SOURCES]
    return passive_deck("Rivduo source steps on the channel", channels, vdd, STEP_START + STEP_UI * UI,
                        [f"{source}_pad" for source in SOURCES], "steps", header)


def run_passive(deck, folder, name, stop):
    figures, seconds = spice.run_timed(deck, folder, name=name)
    if figures.get(f"{name}_done") != 1:
        raise spice.SpiceError(f"{folder}: the {name} run did not finish")
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    if waves["time"][-1] < stop * 0.999:
        raise spice.SpiceError(f"{folder}: the {name} run stopped at {waves['time'][-1]:.3e} s")
    return waves, seconds


def far_alone(waves, plan, vdd, folder, header=None):
    """Add the far end's own part of the far pad, from its run alone, to a lane run's waves.

    Returns the run alone and its CPU seconds.
    """
    alone, seconds = run_passive(far_alone_deck(plan, vdd, header), folder, "far_alone", plan["stop"])
    waves["v(far_alone)"] = np.interp(waves["time"], alone["time"], alone["v(far)"])
    return alone, seconds


def passive_parts(waves, plan, vdd, folder, header=None):
    """Far end, neighbours and source steps alone on the channel, with their CPU seconds."""
    folder = Path(folder)
    alone, far_seconds = far_alone(waves, plan, vdd, folder / "far_alone", header)
    crosstalk, crosstalk_seconds = run_passive(crosstalk_deck(plan, vdd, header), folder / "crosstalk",
                                               "crosstalk", plan["stop"])
    stepped, steps_seconds = run_passive(steps_deck(vdd, header), folder / "steps", "steps",
                                         STEP_START + STEP_UI * UI)
    parts = {"far": (alone["time"], alone["v(pad)"]),
             "steps": {source: worst_eye.Step(source, stepped["time"], stepped[f"v({source}_pad)"], STEP_START, UI)
                       for source in SOURCES}}
    for name, *_ in NEIGHBOURS:
        parts[name] = (crosstalk["time"], crosstalk[f"v({name}_pad)"])
    seconds = {"cpu_far_alone_s": far_seconds, "cpu_crosstalk_s": crosstalk_seconds, "cpu_steps_s": steps_seconds}
    say("passive runs took " + ", ".join(f"{key[4:-2]} {value:.1f}" for key, value in seconds.items()) + " CPU s")
    return parts, seconds


def far_levels(bit):
    return FAR_MID + FAR_SWING / 2 if bit else FAR_MID - FAR_SWING / 2


def quiet(level):
    return [(0.0, level)]


def word_launch(codes):
    """Time at which the logic would launch word 0: word_clk's first rise plus clock to output.

    word_clk first rises about 60 ps after the clock source's third rising edge (46 to 81 ps
    over the corners). A word may change anywhere from half a clock after the previous word's
    odd load to well before its own load, so this holds at every corner.
    """
    first_edge = CLOCK_START + 2 * CLOCK + EDGE / 2
    return first_edge + 60e-12 + 50e-12


def time_zero(pin_edges):
    """Model time zero: the first clk_fwd pin rising edge at or after reset release."""
    phase = eye.phase_in(pin_edges, 0.0, CLOCK)
    return phase + CLOCK * math.ceil((T_RESET - phase) / CLOCK)


def plan_clock(codes):
    """A short run of the lane with everything quiet, for the clk_fwd pin's edges."""
    words = 2
    return {"words": words, "tx_bits": [0] * (words * 10), "word_launch": word_launch(codes),
            "stop": 0.55e-9, "saved": ["clk_src", "clk_fwd"],
            "sources": {"far": quiet(FAR_MID), "n1_near": quiet(0.0), "n1_far": quiet(far_levels(0)),
                        "n2_near": quiet(0.0), "n2_far": quiet(far_levels(0))}}


def pin_edges(waves, vdd, after=0.25e-9):
    edges = eye.crossings(waves["time"], waves["v(clk_fwd)"], vdd / 2, rising=True)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise spice.SpiceError("the clock run shows fewer than two clk_fwd edges")
    spread = eye.phase_spread(edges, 0.0, CLOCK)
    if spread > 1e-12:
        raise spice.SpiceError(f"clk_fwd edges wander by {spread * 1e12:.2f} ps")
    return edges


def plan_run(codes, far_phase, zero=T_RESET):
    """Bit sequences, sources and times of the PRBS run.

    The far end's bit j leaves its source (mid-edge) at zero + far_phase + j*UI.
    """
    vdd = codes["vdd"]
    stop = T_RESET + (1 + math.ceil((START_BITS + CHECKED_BITS) / 10) + 1) * WORD + 50e-12
    words = math.ceil(stop / WORD) + 1
    bits = words * 10
    tx_bits = prbs(7, bits)
    far_bits = far_prbs7(bits + 40, seed=FAR_SEED)
    far_start = zero + far_phase - EDGE / 2
    sources = {"far": nrz_points(far_bits, far_start, far_levels(1), far_levels(0))}
    neighbours = {}
    for name, order, seed_near, seed_far in NEIGHBOURS:
        near = (prbs(order, bits + 40, seed_near), far_start + 0.37 * UI)
        far = (prbs(order, bits + 40, seed_far), far_start + 0.61 * UI)
        sources[f"{name}_near"] = nrz_points(near[0], near[1], vdd, 0.0)
        sources[f"{name}_far"] = nrz_points(far[0], far[1], far_levels(1), far_levels(0))
        neighbours[f"{name}_near"], neighbours[f"{name}_far"] = near, far
    return {"words": words, "bits": bits, "tx_bits": tx_bits, "far_bits": far_bits,
            "word_launch": word_launch(codes), "far_start": far_start, "zero": zero,
            "far_phase": far_phase, "stop": stop, "sources": sources, "neighbours": neighbours}


def received_bits(waves, vdd):
    """Words on q0..q9 at each rising edge of rx_clk_word, in received order.

    The first word edge after reset holds a part word, so words start one word later.
    """
    time = waves["time"]
    edges = eye.crossings(time, waves["v(rx_clk_word)"], vdd / 2, rising=True)
    edges = edges[edges > T_RESET + WORD]
    stream = []
    for edge in edges:
        for bit in range(10):
            stream.append(int(eye.sample(time, waves[f"v(q{bit})"], [edge])[0] > vdd / 2))
    return stream


def sampling_window(waves, plan):
    """Settled part of the run, with both ends half a UI from the even sampler's instants.

    An end that falls close to an instant takes it in or leaves it out on a sub-ps shift,
    which moves the eye figures by many mV.
    """
    start, stop = T_RESET + WORD + START_BITS * UI, plan["stop"] - UI
    even = clock_instants(waves, SAMPLERS[0][1], start, stop)
    if len(even) < 2:
        raise spice.SpiceError("the even sampler's clock has fewer than two edges in the run")
    return float(even[0] - UI / 2), float(even[-1] + UI / 2)


def clock_instants(waves, clock, start, stop):
    instants = eye.crossings(waves["time"], waves[clock], waves[clock].max() / 2, rising=True)
    return instants[(instants > start) & (instants < stop)]


def sampler_eyes(waves, far_bits, far_start, trips, window):
    """Eye of line minus reference at each sampler's instants, labelled by the far-end bit.

    Beside the widest open run, each sampler's centred width is taken about its own
    instants, which are the clock edges of the run.
    """
    time = waves["time"]
    results = {}
    for name, clock, reference in SAMPLERS:
        instants = clock_instants(waves, clock, window[0], window[1])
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
        if best is None:
            raise spice.SpiceError(f"no far-end bits cover the {name} sampler's instants")
        height, width = eye.eye(time, difference, instants, best[2], trips[name])
        centred = eye.centred_width(time, difference, instants, best[2], trips[name])
        results[name] = {"height": height, "width": width, "centred": centred, "shift": best[1],
                         "instants": len(instants)}
    return results


def phases(waves, zero, trips, window):
    """Where each sampler's instants, the far eye's centre and the own transitions fall in the UI.

    Phases are after model time zero. The far transitions are the crossings of line minus
    reference through the trip level, and the own transitions those of the reference
    through its mean, which follows the lane's own bits.
    """
    time = waves["time"]
    keep = (time > window[0]) & (time < window[1])
    results = {}
    for name, clock, reference in SAMPLERS:
        instants = clock_instants(waves, clock, window[0], window[1])
        difference = waves["v(pad)"] - waves[reference]
        far_edges = np.concatenate([eye.crossings(time[keep], difference[keep], trips[name], rising=edge)
                                    for edge in (True, False)])
        level = float(np.mean(waves[reference][keep]))
        own_edges = np.concatenate([eye.crossings(time[keep], waves[reference][keep], level, rising=edge)
                                    for edge in (True, False)])
        centre = (eye.phase_in(far_edges, zero) + UI / 2) % UI
        own = eye.phase_in(own_edges, zero)
        results[name] = {"instant": eye.phase_in(instants, zero), "far_centre": centre, "own": own,
                         "miss": (centre - own + UI / 2) % UI - UI / 2}
    return results


def far_end_errors(waves, tx_bits, window):
    """Errors of the lane's own PRBS7 at the far pad, with the far end's own signal removed.

    The far end's part of the far pad is its run alone on the same channel (v(far_alone)), as
    a far-end hybrid would cancel it. Half the far source, taken before, left up to 229 mV of
    the far end's edges at ss, because the pad and ESD capacitance slow them at the pad.
    """
    time = waves["time"]
    own = waves["v(far)"] - waves["v(far_alone)"]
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


def own_start(waves, tx_bits, zero, window, reference="v(xlane.ref_even)"):
    """Time at which own bit 0 would start at the reference, from its crossings and bits."""
    time = waves["time"]
    keep = (time > window[0]) & (time < window[1])
    level = float(np.mean(waves[reference][keep]))
    edges = np.concatenate([eye.crossings(time[keep], waves[reference][keep], level, rising=edge)
                            for edge in (True, False)])
    phase = eye.phase_in(edges, zero)
    first = zero + phase + UI * math.ceil((window[0] - zero - phase) / UI)
    decided = eye.bits_at(time, waves[reference], np.arange(first + UI / 2, window[1] - UI, UI), level)
    shift, errors = align(decided, tx_bits, len(tx_bits) - len(decided))
    if errors:
        raise spice.SpiceError(f"the reference differs from the own bits in {errors} of {len(decided)}")
    return first - shift * UI


def passive(parts, name):
    """A passive run's time and waveform; a missing, empty or garbled run fails."""
    found = parts.get(name)
    if found is None or len(found) != 2:
        raise worst_eye.PartError(f"the {name} passive run is missing")
    time = worst_eye.part(f"{name} run time", found[0])
    return time, worst_eye.part(f"{name} run", found[1], time.size)


def step_of(parts, source):
    found = parts.get("steps", {}).get(source)
    if not isinstance(found, worst_eye.Step):
        raise worst_eye.PartError(f"the {source} step is missing")
    return found


def sampled(parts, name, instants):
    return eye.sample(*passive(parts, name), instants)


def quiet_level(parts, name):
    """A neighbour run's victim level at its operating point, before any edge."""
    return float(passive(parts, name)[1][0])


def sampler_worst_case(waves, plan, parts, reference, instants, start, trip):
    """Worst-case levels of one sampler at its instants moved by an offset, as a function.

    Line minus reference is fitted at the moved instants with the far end's and the
    neighbours' passive parts there, while each instant keeps the history and class of its
    own instant. The far pulse and the neighbours' pulses are taken at the same offset from
    their bits, with the main cursor on the far bit found at offset zero.
    """
    steps = {source: step_of(parts, source) for source in SOURCES}
    labels, transition = worst_eye.histories(plan["tx_bits"], start, instants, UI, ECHO_BITS)
    far_phase, _ = worst_eye.phase(instants, plan["far_start"], UI)
    neighbour_phases = {source: worst_eye.phase(instants, plan["neighbours"][source][1], UI)[0]
                        for source in SOURCES[1:]}
    count = STEP_UI - 2
    line = waves["v(pad)"] - waves[reference]

    def at(offset, main_shift=None):
        moved = np.asarray(instants) + offset
        far = sampled(parts, "far", moved) - steps["far"].mid
        crosstalk = sum(sampled(parts, name, moved) - quiet_level(parts, name) for name, *_ in NEIGHBOURS)
        fit = worst_eye.fit(eye.sample(waves["time"], line, moved), far, crosstalk, transition, labels)
        shifts, taps = steps["far"].taps(far_phase + offset, count)
        main, isi, shift = worst_eye.peak(taps, shifts, main_shift)
        sizes = {source: float(np.abs(steps[source].taps(neighbour_phases[source] + offset, count)[1]).sum())
                 for source in SOURCES[1:]}
        levels = worst_eye.levels(fit, main, isi, sum(sizes.values()), trip)
        return {"fit": fit, "main": main, "isi": isi, "shift": shift, "crosstalk": sizes, **levels}

    return at, far_phase


def pulse_checks(plan, parts, instants):
    """Largest difference between each passive run and its steps superposed on the run's bits."""
    far = step_of(parts, "far")
    built = far.superpose(plan["far_bits"], plan["far_start"], instants) + far.mid
    checks = {"far": float(np.abs(built - sampled(parts, "far", instants)).max())}
    for name, *_ in NEIGHBOURS:
        built = sum(step_of(parts, source).superpose(*plan["neighbours"][source], instants)
                    for source in (f"{name}_near", f"{name}_far"))
        measured = sampled(parts, name, instants) - quiet_level(parts, name)
        checks[name] = float(np.abs(built - measured).max())
    return checks


def sampler_figures(name, centre, far_phase, count, width, centred):
    """Print each part of one sampler's worst-case eye and return its figures."""
    fit = centre["fit"]
    gains = fit["gains"]
    crosstalk = sum(centre["crosstalk"].values())
    by_spread = sorted(fit["spread"], key=fit["spread"].get, reverse=True)
    say(f"{name} parts fit: {count} instants, {len(fit['echo'])} histories of {ECHO_BITS} bits "
        f"(fewest {min(fit['sizes'].values())} instants), condition {fit['condition']:.1f}, residual rms "
        f"{fit['rms'] * 1e3:.2f} mV, largest {fit['largest'] * 1e3:.2f} mV")
    say(f"{name} far pulse {far_phase * 1e12:.1f} ps into its bit: main {centre['main'] * 1e3:.1f} mV "
        f"{centre['shift']} bits back, ISI {centre['isi'] * 1e3:.1f} mV at 50 ohm; gains "
        f"{gains['transition']:.3f} on transitions, {gains['steady']:.3f} on steady bits; crosstalk "
        + ", ".join(f"{source} {value * 1e3:.1f}" for source, value in centre["crosstalk"].items()) + " mV")
    for side in worst_eye.CLASSES:
        levels = centre["sides"][side]
        say(f"{name} {side}: lowest one {levels['one'] * 1e3:+.1f} mV (echo history {levels['low']} "
            f"{fit['echo'][levels['low']] * 1e3:+.1f}), highest zero {levels['zero'] * 1e3:+.1f} mV (echo history "
            f"{levels['high']} {fit['echo'][levels['high']] * 1e3:+.1f}) about the trip level")
    say(f"{name} spread inside each history, largest first: "
        + ", ".join(f"{label} {fit['spread'][label] * 1e3:.1f}" for label in by_spread[:6]) + " mV")
    say(f"{name} worst-case eye {centre['height'] * 1e3:.1f} mV (noise {centre['noise'] * 1e3:.1f} mV), "
        f"{width / UI:.3f} UI wide, centred width {centred / UI:.3f} UI")

    figures = {}
    for side in worst_eye.CLASSES:
        echo_levels = [fit["echo"][label] for label, given in fit["classes"].items() if given == side]
        figures[f"pd_gain_{side}_{name}"] = gains[side]
        figures[f"pd_far_main_{side}_{name}_mv"] = gains[side] * centre["main"] * 1e3
        figures[f"pd_far_isi_{side}_{name}_mv"] = gains[side] * centre["isi"] * 1e3
        figures[f"pd_crosstalk_{side}_{name}_mv"] = gains[side] * crosstalk * 1e3
        figures[f"pd_echo_low_{side}_{name}_mv"] = min(echo_levels) * 1e3
        figures[f"pd_echo_high_{side}_{name}_mv"] = max(echo_levels) * 1e3
    figures[f"pd_far_main_{name}_mv"] = centre["main"] * 1e3
    figures[f"pd_far_isi_{name}_mv"] = centre["isi"] * 1e3
    for source, value in centre["crosstalk"].items():
        figures[f"pd_crosstalk_{source}_{name}_mv"] = value * 1e3
    figures[f"pd_crosstalk_{name}_mv"] = crosstalk * 1e3
    figures[f"pd_echo_spread_{name}_mv"] = (max(fit["echo"].values()) - min(fit["echo"].values())) * 1e3
    figures[f"pd_noise_{name}_mv"] = centre["noise"] * 1e3
    figures[f"pd_fit_rms_{name}_mv"] = fit["rms"] * 1e3
    figures[f"pd_fit_largest_{name}_mv"] = fit["largest"] * 1e3
    figures[f"pd_history_spread_{name}_mv"] = fit["spread"][by_spread[0]] * 1e3
    figures[f"pd_fewest_per_history_{name}"] = min(fit["sizes"].values())
    figures[f"pd_eye_height_{name}_mv"] = centre["height"] * 1e3
    figures[f"pd_eye_width_{name}_ui"] = width / UI
    figures[f"pd_centred_width_{name}_ui"] = centred / UI
    return figures


def worst_case(waves, plan, parts, trips, window, simulated, step=WIDTH_STEP):
    """Worst-case eye of each sampler from parts measured apart.

    The far end's part is its passive run at the near pad (50 ohm to half supply) times a gain
    on transition instants (the own bits either side of the nearest own transition differ)
    and another on steady ones, both fitted on line minus reference together with one echo
    level for each history of ECHO_BITS own bits. The neighbours' parts are their passive
    runs, under the same gains. The eye then takes the far pulse's main cursor less its ISI
    and the neighbours' summed pulses, each times the class's gain, with the class's lowest
    or highest echo level, worst over both classes, about the sampler's trip level.

    The width is the widest run of offsets, in steps of WIDTH_STEP within half a UI each way
    of the instants, at which that worst-case eye stays open, with the fit and the pulses
    taken again at each offset. The centred width is twice the distance from the instants to
    the nearer closed offset.
    """
    start = own_start(waves, plan["tx_bits"], plan["zero"], window)
    figures = {}
    checks = {}
    for name, clock, reference in SAMPLERS:
        instants = clock_instants(waves, clock, window[0], window[1])

        # Fit the parts at the instants and at each offset from them
        try:
            at, far_phase = sampler_worst_case(waves, plan, parts, reference, instants, start, trips[name])
            centre = at(0.0)
            count = int(round(UI / 2 / step))
            opened = []
            for index in range(-count, count + 1):
                moved = at(index * step, centre["shift"])
                opened.append(moved["one"] > 0 > moved["zero"])
            width, centred = worst_eye.widths(opened, step)
            for part_name, value in pulse_checks(plan, parts, instants).items():
                checks[part_name] = max(checks.get(part_name, 0.0), value)
        except (worst_eye.PartError, ValueError) as error:
            raise spice.SpiceError(f"{name} sampler: {error}") from error

        # Check the main cursor's bit against the simulated eye's labels
        nearest = np.rint((instants - plan["far_start"] - far_phase) / UI).astype(int)
        labelled = np.floor((instants - plan["far_start"]) / UI).astype(int) + simulated[f"sim_shift_{name}"]
        if np.any(nearest - centre["shift"] != labelled):
            raise spice.SpiceError(f"{name} sampler: the far pulse's main cursor is {centre['shift']} bits "
                                   f"before the instant's, the simulated eye's {-simulated[f'sim_shift_{name}']}")

        # Check the bound on the simulated eye
        allowed = simulated[f"sim_eye_height_{name}_mv"] * 1e-3 + 2 * centre["fit"]["largest"]
        if centre["height"] > allowed:
            raise spice.SpiceError(f"{name} sampler: the worst-case eye {centre['height'] * 1e3:.1f} mV exceeds "
                                   f"the simulated eye and twice the largest residual ({allowed * 1e3:.1f} mV)")
        figures.update(sampler_figures(name, centre, far_phase, len(instants), width, centred))

    # Check the steps against the passive runs they came from
    for part_name, value in checks.items():
        figures[f"pd_pulse_check_{part_name}_mv"] = value * 1e3
    worst_check = max(checks, key=checks.get)
    if checks[worst_check] > PULSE_CHECK_V:
        raise spice.SpiceError(f"the {worst_check} steps superposed differ from its passive run by "
                               f"{checks[worst_check] * 1e3:.2f} mV")
    figures["pd_eye_height_mv"] = min(figures["pd_eye_height_even_mv"], figures["pd_eye_height_odd_mv"])
    figures["pd_eye_width_ui"] = min(figures["pd_eye_width_even_ui"], figures["pd_eye_width_odd_ui"])
    figures["pd_noise_mv"] = max(figures["pd_noise_even_mv"], figures["pd_noise_odd_mv"])
    return figures


def analyse(waves, plan, codes, vdd):
    """Figures of one lane run: errors both ways, eyes at the samplers, phases, power."""
    figures = {}

    # Compare received bits with the far end's PRBS7 only
    stream = received_bits(waves, vdd)
    if len(stream) < START_BITS + CHECKED_BITS:
        raise spice.SpiceError(f"only {len(stream)} bits received")
    checked = stream[START_BITS:START_BITS + CHECKED_BITS]
    shift, errors = align(checked, plan["far_bits"], len(plan["far_bits"]) - CHECKED_BITS)
    figures["errors"] = errors
    figures["bits_checked"] = len(checked)

    # Check the lane's own PRBS7 at the far pad
    window = sampling_window(waves, plan)
    tx_errors, tx_checked = far_end_errors(waves, plan["tx_bits"], window)
    figures["tx_errors"] = tx_errors
    figures["tx_bits_checked"] = tx_checked

    # Measure eyes at the sampler inputs about each sampler's trip level
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    eyes = sampler_eyes(waves, plan["far_bits"], plan["far_start"], trips, window)
    height, _ = eye.worst([eyes["even"]["height"], eyes["odd"]["height"]])
    width, _ = eye.worst([eyes["even"]["width"], eyes["odd"]["width"]])
    centred, _ = eye.worst([eyes["even"]["centred"], eyes["odd"]["centred"]])
    figures["sim_eye_height_mv"] = height * 1e3
    figures["sim_eye_width_ui"] = width / UI
    figures["centred_eye_width_ui"] = centred / UI
    for name in ("even", "odd"):
        figures[f"sim_eye_height_{name}_mv"] = eyes[name]["height"] * 1e3
        figures[f"sim_eye_width_{name}_ui"] = eyes[name]["width"] / UI
        figures[f"centred_eye_width_{name}_ui"] = eyes[name]["centred"] / UI
        figures[f"sim_shift_{name}"] = eyes[name]["shift"]

    # Locate instants, far eye centres and own transitions in the UI
    found = phases(waves, plan["zero"], trips, window)
    for name in ("even", "odd"):
        for key in ("instant", "far_centre", "own", "miss"):
            figures[f"phase_{key}_{name}_ps"] = found[name][key] * 1e12

    # Measure near-end power while both directions carry PRBS7
    power = eye.mean_power(waves["time"], waves["i(vdd)"], vdd, window[0], window[1])
    figures["power_mw"] = power * 1e3
    figures["energy_pj_per_bit"] = power / 25.6e9 * 1e12
    return figures


def simulate(codes, plan, vdd, folder, cells=None, header=None):
    deck = lane_deck(codes, plan, vdd, cells, header)
    figures, seconds = spice.run_timed(deck, folder, name="lane")
    if figures.get("lane_sim_done") != 1:
        raise spice.SpiceError(f"{folder}: the lane transient did not finish")
    waves = spice.read_raw(folder / "lane.raw")
    if waves["time"][-1] < plan["stop"] * 0.999:
        raise spice.SpiceError(f"{folder}: the transient stopped at {waves['time'][-1]:.3e} s")
    return waves, seconds


def model_figures(output):
    figures = {}
    for line in output.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_step(arguments, log):
    """Run one step of the flow; any failure stops the bench."""
    say(" ".join(str(part) for part in arguments[1:3]))
    before = spice.cpu_seconds()
    result = subprocess.run([str(part) for part in arguments], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    say(f"{Path(arguments[1]).name} took {spice.cpu_seconds() - before:.0f} CPU s")
    if result.returncode != 0:
        raise spice.SpiceError(f"{arguments[1]} stopped with exit {result.returncode}, see {log}")
    return model_figures(result.stdout)


def characterise(corner, folder):
    """Block figures for the model, measured on this corner's transistor cells by this bench."""
    measured = folder / "measured.txt"
    log = folder / "characterise.log"
    run_step([sys.executable, "model/characterise.py", "--corner", corner, "--out", measured,
              "--folder", folder / "char"], log)

    # Show this bench's own decks and their times in its log
    for line in log.read_text().splitlines():
        if line.startswith("characterise: "):
            print(line, flush=True)
    return measured


def train(corner, folder, measured, codes_only=False):
    """Train the 16 lanes on the model; lane 0's codes go to the transistor lane.

    For codes alone the skew run is left out and PRBS7 runs short after training.
    """
    codes_file = folder / "codes.json"
    shorter = ["--no-skew", "--prbs-words", str(CODES_PRBS_WORDS)] if codes_only else []
    figures = run_step([sys.executable, "model/run.py", "--corner", corner, "--folder", folder / "model",
                        "--measured", measured, "--codes-out", codes_file, *shorter], folder / "model.log")
    if not codes_file.exists():
        raise spice.SpiceError("the model wrote no codes")
    return figures, json.loads(codes_file.read_text())


def default_codes():
    return {"vdd": 0.7, "segments": 14, "park": 0, "rep_park": 0, "rep_delay": 8,
            "ref_level_even": 64, "ref_gain_even": 8, "ref_level_odd": 64, "ref_gain_odd": 8,
            "deskew": 64}


def lane_codes(found, vdd):
    codes = default_codes()
    for key, value in found.items():
        if key in codes:
            codes[key] = int(round(float(value)))
        elif key.startswith("trip_") or key == "far_phase_ps":
            codes[key] = float(value)
    codes["vdd"] = vdd
    return codes


def lane_figures(waves, plan, codes, vdd, parts):
    """Figures of the PRBS run with its worst-case eye; the rows take the smaller eye."""
    figures = analyse(waves, plan, codes, vdd)
    zero = plan["zero"]
    run_edges = eye.crossings(waves["time"], waves["v(clk_fwd)"], vdd / 2, rising=True)
    drift = (eye.phase_in(run_edges[run_edges > 0.25e-9], zero, CLOCK) + CLOCK / 2) % CLOCK - CLOCK / 2
    figures["zero_drift_ps"] = drift * 1e12
    for name in ("even", "odd"):
        say(f"{name} sampler in the PRBS run, ps after model time zero within the UI: instants "
            f"{figures[f'phase_instant_{name}_ps']:.1f}, far eye centre {figures[f'phase_far_centre_{name}_ps']:.1f}, "
            f"own transitions {figures[f'phase_own_{name}_ps']:.1f} (centre minus own "
            f"{figures[f'phase_miss_{name}_ps']:+.1f})")
    figures["far_centre_miss_ps"] = far_centre_miss(figures)

    # Build the worst-case eye from the parts
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    window = sampling_window(waves, plan)
    figures.update(worst_case(waves, plan, parts, trips, window, figures))

    # Take the smaller eye for the rows
    figures["eye_height_mv"] = min(figures["sim_eye_height_mv"], figures["pd_eye_height_mv"])
    figures["eye_width_ui"] = min(figures["sim_eye_width_ui"], figures["pd_eye_width_ui"],
                                  figures["centred_eye_width_ui"])
    return figures


def far_centre_miss(figures):
    """The larger distance of the far eye centre from the own transitions, of both samplers."""
    return max(abs(figures["phase_miss_even_ps"]), abs(figures["phase_miss_odd_ps"]))


def sampling_offsets(figures):
    """Each sampler's instants after its own transitions at the reference, from the run's phases."""
    return {name: ((figures[f"phase_instant_{name}_ps"] - figures[f"phase_own_{name}_ps"]) * 1e-12 + UI / 2) % UI
            - UI / 2 for name in ("even", "odd")}


def echo_residuals(result, offsets, trips):
    """Echo residual about the trip level at the lane's sampling phase and at the own edge.

    The lane's phase is the sampler's offset from the reference's own transitions, so the
    echo run is sampled at that offset from its own reference's edges. The own-edge phase is
    the echo testbench's, at the pad's crossing.
    """
    first = len(echo_bench.LEAD_IN) + 1
    found = {}
    for name, parity in (("even", 0), ("odd", 1)):
        indices = [k for k in range(first, len(result.bits)) if k % 2 == parity]
        instants = (echo_bench.FIRST_EDGE + np.array(indices) * UI + result.reference_delay(name)
                    + offsets[name])
        instants = instants[instants <= result.time[-1]]
        if instants.size < len(indices) - 2:
            raise spice.SpiceError(f"the echo run ends before the {name} sampler's instants")
        line = eye.sample(result.time, result.pad - result.refs[name], instants)
        found[name] = float(np.abs(line - trips[name]).max())
        found[f"edge_{name}"] = float(np.abs(np.asarray(result.residuals[name]) - trips[name]).max())
    return found


def echo_at_codes(codes, offsets, folder, header, cells):
    """The echo testbench's deck, far end quiet, at the lane's trained codes."""
    echo_codes = {"rep_delay": codes["rep_delay"],
                  "level_even": codes["ref_level_even"], "gain_even": codes["ref_gain_even"],
                  "level_odd": codes["ref_level_odd"], "gain_odd": codes["ref_gain_odd"]}
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    before = spice.cpu_seconds()
    result = echo_bench.simulate(echo_codes, echo_bench.window(echo_bench.FINAL_BITS), header,
                                 echo_bench.with_replica_offset(cells), folder, "echo", codes["segments"])
    seconds = spice.cpu_seconds() - before
    found = echo_residuals(result, offsets, trips)
    figures = {"cpu_echo_s": seconds}
    for name in ("even", "odd"):
        figures[f"echo_offset_{name}_ps"] = offsets[name] * 1e12
        figures[f"echo_at_codes_{name}_mv"] = found[name] * 1e3
        figures[f"echo_at_codes_edge_{name}_mv"] = found[f"edge_{name}"] * 1e3
    figures["echo_at_codes_mv"] = max(figures["echo_at_codes_even_mv"], figures["echo_at_codes_odd_mv"])
    figures["echo_at_codes_edge_mv"] = max(figures["echo_at_codes_edge_even_mv"],
                                           figures["echo_at_codes_edge_odd_mv"])
    say(f"echo at the lane's codes, far end quiet: {figures['echo_at_codes_mv']:.1f} mV at the lane's sampling "
        f"phase ({offsets['even'] * 1e12:+.1f} and {offsets['odd'] * 1e12:+.1f} ps from the own transitions), "
        f"{figures['echo_at_codes_edge_mv']:.1f} mV at the own edge, {seconds:.0f} CPU s")
    return figures


def streams(codes, found, plan, waves, window):
    """The lane run's bits, times and codes, for the model's eye on the same bits.

    Times are in ps after model time zero. A source's bit k starts its EDGE ramp at
    start_ps + k UI, and the own bits' start is where bit 0 would cross at the reference.
    The codes carry the supply, the far phase and the trip levels that the run and its
    analysis used.
    """
    zero = plan["zero"]
    given = dict(found)
    given.update({key: codes[key] for key in default_codes()})
    given["far_phase_ps"] = plan["far_phase"] * 1e12
    for name in ("even", "odd"):
        given[f"trip_{name}_v"] = codes.get(f"trip_{name}_v", 0.0)
    neighbours = {}
    for name, order, seed_near, seed_far in NEIGHBOURS:
        for end, seed, levels in (("near", seed_near, [0.0, codes["vdd"]]),
                                  ("far", seed_far, [far_levels(0), far_levels(1)])):
            bits, start = plan["neighbours"][f"{name}_{end}"]
            neighbours[f"{name}_{end}"] = {"order": order, "seed": seed, "levels_v": levels,
                                           "start_ps": (start - zero) * 1e12, "bits": list(bits)}
    return {"ui_ps": UI * 1e12, "edge_ps": EDGE * 1e12, "codes": given,
            "tx_bits": list(plan["tx_bits"]),
            "own_start_ps": (own_start(waves, plan["tx_bits"], zero, window) - zero) * 1e12,
            "far_bits": list(plan["far_bits"]), "far_start_ps": (plan["far_start"] - zero) * 1e12,
            "far_levels_v": [far_levels(0), far_levels(1)], "neighbours": neighbours,
            "start_bits": START_BITS, "checked_bits": CHECKED_BITS,
            "window_ps": [(window[0] - zero) * 1e12, (window[1] - zero) * 1e12]}


def write_streams(path, codes, found, plan, waves):
    data = streams(codes, found, plan, waves, sampling_window(waves, plan))
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    say(f"bits and codes of the run for the model in {path}")
    return path


def model_agreement(corner, folder, measured, streams_file, sim_height):
    """The model's eye on the run's own bits beside its long-run eye at the same codes."""
    command = [sys.executable, "model/run.py", "--corner", corner, "--folder", folder / "model",
               "--measured", measured, "--eye-streams", streams_file]
    same = run_step(command, folder / "model_streams.log")
    for key in ("streams_eye_height_mv", "long_eye_height_mv"):
        if key not in same:
            raise spice.SpiceError(f"the model printed no {key} for the run's own bits")
    return {"model_long_eye_height_mv": same["long_eye_height_mv"],
            "model_eye_height_mv": same["streams_eye_height_mv"],
            "model_eye_error_pct": abs(same["streams_eye_height_mv"] - sim_height) / abs(sim_height) * 100}


def saved_run(folder, codes, far_phase, vdd):
    """Waves and plan of a saved run, whose deck must carry the sources this plan makes."""
    clock_waves = spice.read_raw(folder / "clock" / "lane.raw")
    zero = time_zero(pin_edges(clock_waves, vdd))
    plan = plan_run(codes, far_phase, zero)
    deck = (folder / "prbs" / "lane.sp").read_text()
    for node, points in plan["sources"].items():
        if stimulus(f"s_{node}", f"{node}_src", points) not in deck:
            raise spice.SpiceError(f"the saved deck's {node} source differs from the plan: "
                                   "check --far-phase-ps and the codes")
    waves = spice.read_raw(folder / "prbs" / "lane.raw")
    if waves["time"][-1] < plan["stop"] * 0.999:
        raise spice.SpiceError(f"the saved run stops at {waves['time'][-1]:.3e} s")
    say(f"saved run {folder}: model time zero {zero * 1e12:.2f} ps")
    return waves, plan


def report(figures):
    figures["cpu_s"] = spice.cpu_seconds()
    say(f"whole bench took {figures['cpu_s']:.0f} CPU s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "model"])
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--far-phase-ps", type=float, default=None,
                        help="far-end phase instead of the model's")
    parser.add_argument("--default-codes", action="store_true",
                        help="skip training and the model's eye, and run the lane at reset codes")
    parser.add_argument("--codes", type=Path, default=None, metavar="FILE",
                        help="skip training and the model's eye, and run the lane at the codes and far phase in FILE")
    parser.add_argument("--reanalyse", type=Path, default=None, metavar="FOLDER",
                        help="analyse the saved clock and PRBS runs in FOLDER without simulating the lane again")
    arguments = parser.parse_args()
    corner, vdd = corner_of_environment(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / f"lane-{corner}"))
    folder.mkdir(parents=True, exist_ok=True)

    say(f"corner {corner}, vdd {vdd} V, folder {folder}")
    figures = {}
    if arguments.reanalyse is not None:
        if arguments.mode != "lane":
            raise SystemExit("lane bench: --reanalyse needs mode lane")
        found = {} if arguments.default_codes else json.loads((arguments.reanalyse / "codes.json").read_text())
        codes = lane_codes(found, vdd)
        phase = arguments.far_phase_ps if arguments.far_phase_ps is not None else codes.get("far_phase_ps")
        if phase is None:
            raise SystemExit("lane bench: --reanalyse needs --far-phase-ps or codes with far_phase_ps")
        say("reanalysis of a saved run: no lane simulation and no model eye; the passive runs and the echo "
            "run again")
        saved_header, saved_cells = arguments.reanalyse / "header.spice", arguments.reanalyse / "cells.spice"
        header = saved_header.read_text() if saved_header.exists() else spice.header(corner)
        cells = saved_cells.read_text() if saved_cells.exists() else spice.cells()
        say(f"header from {saved_header if saved_header.exists() else 'the corner'}, cells from "
            f"{saved_cells if saved_cells.exists() else 'the present netlists'}")
        waves, plan = saved_run(arguments.reanalyse, codes, phase * 1e-12, vdd)
        parts, seconds = passive_parts(waves, plan, vdd, folder, header)
        figures.update(seconds)
        figures.update(lane_figures(waves, plan, codes, vdd, parts))
        figures.update(echo_at_codes(codes, sampling_offsets(figures), folder / "echo", header, cells))
        write_streams(folder / "streams.json", codes, found, plan, waves)
        report(figures)
        return 0
    given = arguments.default_codes or arguments.codes is not None
    if arguments.default_codes and arguments.codes is not None:
        raise SystemExit("lane bench: --default-codes and --codes exclude each other")
    if arguments.mode == "model" or not given:
        measured = characterise(corner, folder)
        trained, found = train(corner, folder, measured, codes_only=arguments.mode == "lane")
        if arguments.mode == "model":
            for name, value in trained.items():
                print(f"{name} = {value:.6g}")
            print(f"cpu_s = {spice.cpu_seconds():.1f}")
            return 0
    elif arguments.codes is not None:
        found = json.loads(arguments.codes.read_text())
        say(f"training skipped: codes from {arguments.codes}, and no model eye")
        if arguments.codes.resolve() != (folder / "codes.json").resolve():
            (folder / "codes.json").write_text(json.dumps(found, indent=2) + "\n")
    else:
        if arguments.far_phase_ps is None:
            raise SystemExit("lane bench: --default-codes needs --far-phase-ps")
        say("training skipped: reset codes, and no model eye")
        found = {}

    codes = lane_codes(found, vdd)
    say("codes " + ", ".join(f"{key} {value}" for key, value in codes.items()))
    if arguments.far_phase_ps is not None:
        far_phase = arguments.far_phase_ps * 1e-12
        say(f"far phase {far_phase * 1e12:.2f} ps from the command line")
    elif "far_phase_ps" in codes:
        far_phase = codes["far_phase_ps"] * 1e-12
        say(f"far phase {far_phase * 1e12:.2f} ps from {arguments.codes or 'the model'}")
    else:
        raise spice.SpiceError("the model's codes carry no far_phase_ps")

    # Find model time zero on the clk_fwd pin
    cells, header = spice.cells(), spice.header(corner)
    clock_waves, seconds = simulate(codes, plan_clock(codes), vdd, folder / "clock", cells, header)
    figures["cpu_clock_s"] = seconds
    edges = pin_edges(clock_waves, vdd)
    zero = time_zero(edges)
    source = eye.crossings(clock_waves["time"], clock_waves["v(clk_src)"], vdd / 2, rising=True)
    pin_delay = eye.phase_in(edges - source[-1], 0.0, CLOCK)
    say(f"clk_fwd pin edges {pin_delay * 1e12:.2f} ps after the bench source, model time zero "
        f"{zero * 1e12:.2f} ps; far bit j leaves its source at zero + {far_phase * 1e12:.2f} ps + j UI, so the "
        f"far eye centre leaves at {(far_phase + UI / 2) % UI * 1e12:.2f} ps into the UI and should reach the "
        f"samplers on the own transitions")

    plan = plan_run(codes, far_phase, zero)
    say(f"{plan['bits']} bits each way, stop at {plan['stop'] * 1e9:.2f} ns")
    prbs_waves, seconds = simulate(codes, plan, vdd, folder / "prbs", cells, header)
    figures["cpu_prbs_s"] = seconds
    say(f"prbs deck took {seconds:.0f} CPU s")
    parts, seconds = passive_parts(prbs_waves, plan, vdd, folder, header)
    figures.update(seconds)
    figures.update(lane_figures(prbs_waves, plan, codes, vdd, parts))

    # Run the echo deck at the trained codes, far end quiet
    figures.update(echo_at_codes(codes, sampling_offsets(figures), folder / "echo", header, cells))
    streams_file = write_streams(folder / "streams.json", codes, found, plan, prbs_waves)

    # Run the model's eye on the same bits and its long-run eye
    if not given:
        figures.update(model_agreement(corner, folder, measured, streams_file, figures["sim_eye_height_mv"]))
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
