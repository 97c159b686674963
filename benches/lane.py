#!/usr/bin/env python3
# Lane bench: PRBS7 both ways through pads and channel
import argparse
import itertools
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

from tools import eye, spice  # noqa: E402
from tools.prbs import align, far_prbs7, prbs  # noqa: E402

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

# Peak-distortion fit: taps in UI after the bit at each instant
FAR_TAPS = tuple(range(-2, 10))
NEIGHBOUR_TAPS = tuple(range(-1, 3))
OWN_TAPS = tuple(range(-2, 5))
OWN_TRIO = (-1, 0, 1)
MIN_SAMPLES_PER_UNKNOWN = 3.0
MAX_CONDITION = 100.0
WIDTH_STEP = 2e-12
NEIGHBOURS = (("n1", 9, 0x1F3, 0x0A5), ("n2", 11, 0x5A3, 0x1C7))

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


def far_alone_deck(plan, vdd, header=None):
    """The far end alone on the channel, the near pad held at half supply through 50 ohm.

    The neighbours rest at their quiet levels, so their crosstalk stays in the far pad's
    signal that the lane's own bits are recovered from.
    """
    lines = ["* Rivduo far end alone on the channel", header or spice.header(),
             f".include {ROOT / 'spice' / 'channel.sp'}",
             "Xch pad far n1_near n1_far n2_near n2_far channel",
             stimulus("s_far", "far_src", plan["sources"]["far"]), "Rs_far far_src far 50",
             f"Vnear near_src 0 {vdd / 2:.4f}", "Rnear near_src pad 50"]
    for node, level in (("n1_near", 0.0), ("n1_far", far_levels(0)), ("n2_near", 0.0), ("n2_far", far_levels(0))):
        lines += [f"V{node} {node}_src 0 {level:.4f}", f"R{node} {node}_src {node} 50"]
    lines += [
        ".options method=trap reltol=1e-3",
        f".tran {TRAN_STEP} {plan['stop'] * 1e12:.1f}p 0 {TRAN_MAX}",
        ".control",
        "set filetype=binary",
        "run",
        "write far_alone.raw v(far)",
        "echo far_alone_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def far_alone(waves, plan, vdd, folder, header=None):
    """Add the far end's own part of the far pad, from its run alone, to a lane run's waves."""
    figures, seconds = spice.run_timed(far_alone_deck(plan, vdd, header), folder, name="far_alone")
    if figures.get("far_alone_done") != 1:
        raise spice.SpiceError(f"{folder}: the far-end run did not finish")
    alone = spice.read_raw(Path(folder) / "far_alone.raw")
    if alone["time"][-1] < plan["stop"] * 0.999:
        raise spice.SpiceError(f"{folder}: the far-end run stopped at {alone['time'][-1]:.3e} s")
    waves["v(far_alone)"] = np.interp(waves["time"], alone["time"], alone["v(far)"])
    return seconds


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


def history(instants, bits, start, taps):
    """Bipolar bits at each instant's bit index minus each tap; bit k starts at start + k*UI."""
    index = np.floor((np.asarray(instants, dtype=float) - start) / UI).astype(int)
    bits = np.asarray(bits)
    if index.min() - max(taps) < 0 or index.max() - min(taps) >= bits.size:
        raise ValueError("the bit stream does not cover every tap at every instant")
    return np.column_stack([2.0 * bits[index - tap] - 1.0 for tap in taps])


def products(columns):
    """Products of every pair and larger set of the columns, for the echo's history terms."""
    sets = [chosen for size in range(2, columns.shape[1] + 1)
            for chosen in itertools.combinations(range(columns.shape[1]), size)]
    return np.column_stack([np.prod(columns[:, list(chosen)], axis=1) for chosen in sets])


def fit_terms(instants, plan, start):
    """Bit terms of every source at the instants: far end, neighbours, own bits and own products."""
    terms = {"far": history(instants, plan["far_bits"], plan["far_start"], FAR_TAPS)}
    for name, (bits, begin) in plan["neighbours"].items():
        terms[name] = history(instants, bits, begin, NEIGHBOUR_TAPS)
    terms["own"] = history(instants, plan["tx_bits"], start, OWN_TAPS)
    terms["own_products"] = products(history(instants, plan["tx_bits"], start, OWN_TRIO))
    return terms


def fit_line(values, terms):
    """Least-squares response of each term and a constant; an ill-conditioned fit fails."""
    matrix = np.hstack([np.ones((len(values), 1))] + list(terms.values()))
    samples, unknowns = matrix.shape
    if samples < MIN_SAMPLES_PER_UNKNOWN * unknowns:
        raise ValueError(f"{samples} samples for {unknowns} unknowns, fewer than "
                         f"{MIN_SAMPLES_PER_UNKNOWN:g} a unknown")
    singular = np.linalg.svd(matrix, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if condition > MAX_CONDITION:
        raise ValueError(f"the fit is ill-conditioned (condition {condition:.3g})")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = values - matrix @ solution

    # Standard error of each response, from the residual left per degree of freedom
    spread = math.sqrt(float(residual @ residual) / max(samples - unknowns, 1))
    errors = spread * np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)))
    fit = {"constant": solution[0], "rms": float(np.sqrt(np.mean(residual ** 2))),
           "largest": float(np.abs(residual).max()), "per_unknown": samples / unknowns,
           "unknowns": unknowns, "condition": condition, "terms": {}, "errors": {}}
    column = 1
    for name, block in terms.items():
        fit["terms"][name] = solution[column:column + block.shape[1]]
        fit["errors"][name] = errors[column:column + block.shape[1]]
        column += block.shape[1]
    return fit


def echo_extremes(linear, history_terms):
    """Lowest and highest echo over every own history of OWN_TAPS."""
    trio = [OWN_TAPS.index(tap) for tap in OWN_TRIO]
    histories = np.array(list(itertools.product((-1.0, 1.0), repeat=len(OWN_TAPS))))
    echo = histories @ linear + products(histories[:, trio]) @ history_terms
    return float(echo.min()), float(echo.max())


def worst_levels(fit):
    """Worst one and zero of the fitted line: main cursor less every other term at its worst."""
    far = fit["terms"]["far"]
    main = int(np.argmax(far))
    cursor = far[main]
    if cursor <= 0:
        raise ValueError("no far-end cursor raises the line")
    isi = float(np.abs(np.delete(far, main)).sum())
    crosstalk = float(sum(np.abs(values).sum() for name, values in fit["terms"].items()
                          if name not in ("far", "own", "own_products")))
    low, high = echo_extremes(fit["terms"]["own"], fit["terms"]["own_products"])
    one = fit["constant"] + cursor - isi - crosstalk + low
    zero = fit["constant"] - cursor + isi + crosstalk + high

    # Expected closure from fit noise alone: the mean of |error| summed over every other term
    errors = np.concatenate([np.delete(fit["errors"]["far"], main)]
                            + [values for name, values in fit["errors"].items() if name != "far"])
    return {"one": one, "zero": zero, "main": cursor, "main_tap": FAR_TAPS[main], "isi": isi,
            "crosstalk": crosstalk, "echo": high - low, "noise": float(math.sqrt(2 / math.pi) * errors.sum())}


def distortion_eye(time, line, instants, terms, trip, step=WIDTH_STEP):
    """Peak-distortion eye about the trip level from fits at the instants and at offsets from them.

    The width is the widest open run of offsets within half a UI each way, and the centred
    width twice the distance from the instants to the nearer closed offset.
    """
    fit = fit_line(eye.sample(time, line, instants), terms)
    levels = worst_levels(fit)
    height = 2 * min(levels["one"] - trip, trip - levels["zero"])
    count = int(round(UI / 2 / step))
    opened = []
    for index in range(-count, count + 1):
        shifted = worst_levels(fit_line(eye.sample(time, line, np.asarray(instants) + index * step), terms))
        opened.append(shifted["one"] > trip > shifted["zero"])
    run, best = 0, 0
    for state in opened:
        run = run + 1 if state else 0
        best = max(best, run)
    later = next((index for index in range(count + 1) if not opened[count + index]), count + 1)
    earlier = next((index for index in range(count + 1) if not opened[count - index]), count + 1)
    centred = 2 * (min(later, earlier) - 1) * step if opened[count] else 0.0
    return {"height": height, "width": max(best - 1, 0) * step, "centred": centred, "fit": fit, **levels}


def peak_distortion(waves, plan, trips, window, simulated):
    """Peak-distortion eye of each sampler fitted on the PRBS run, held against the simulated eye.

    The fitted line on the run's own bits can sit no lower than the worst case, so the
    simulated eye may fall below the peak-distortion eye only by twice the largest residual.
    """
    time = waves["time"]
    start = own_start(waves, plan["tx_bits"], plan["zero"], window)
    figures = {}
    for name, clock, reference in SAMPLERS:
        instants = clock_instants(waves, clock, window[0], window[1])
        terms = fit_terms(instants, plan, start)
        try:
            result = distortion_eye(time, waves["v(pad)"] - waves[reference], instants, terms, trips[name])
        except ValueError as error:
            raise spice.SpiceError(f"{name} sampler: {error}") from error
        fit = result["fit"]
        say(f"{name} fit: {len(instants)} samples, {fit['unknowns']} unknowns ({fit['per_unknown']:.2f} "
            f"samples a unknown), condition {fit['condition']:.1f}, residual rms {fit['rms'] * 1e3:.2f} mV, "
            f"largest {fit['largest'] * 1e3:.2f} mV, fit noise in the other terms about {result['noise'] * 1e3:.1f} mV")
        say(f"{name} peak distortion: main {result['main'] * 1e3:.1f} mV at tap {result['main_tap']}, "
            f"ISI {result['isi'] * 1e3:.1f} mV, crosstalk {result['crosstalk'] * 1e3:.1f} mV, echo spread "
            f"{result['echo'] * 1e3:.1f} mV, eye {result['height'] * 1e3:.1f} mV and {result['width'] / UI:.3f} UI")
        if result["main_tap"] != -simulated[f"sim_shift_{name}"]:
            raise spice.SpiceError(f"{name} sampler: the fit's main cursor is far bit {-result['main_tap']} "
                                   f"after the instant, the simulated eye's {simulated[f'sim_shift_{name}']}")
        allowed = simulated[f"sim_eye_height_{name}_mv"] * 1e-3 + 2 * fit["largest"]
        if result["height"] > allowed:
            raise spice.SpiceError(f"{name} sampler: the peak-distortion eye {result['height'] * 1e3:.1f} mV "
                                   f"exceeds the simulated eye and twice the largest residual "
                                   f"({allowed * 1e3:.1f} mV)")
        for key in ("height", "main", "isi", "crosstalk", "echo", "noise"):
            figures[f"pd_{key}_{name}_mv"] = result[key] * 1e3
        figures[f"pd_eye_width_{name}_ui"] = result["width"] / UI
        figures[f"pd_centred_width_{name}_ui"] = result["centred"] / UI
        figures[f"pd_fit_rms_{name}_mv"] = fit["rms"] * 1e3
        figures[f"pd_fit_largest_{name}_mv"] = fit["largest"] * 1e3
        figures[f"pd_samples_per_unknown_{name}"] = fit["per_unknown"]
    figures["pd_eye_height_mv"] = min(figures["pd_height_even_mv"], figures["pd_height_odd_mv"])
    figures["pd_eye_width_ui"] = min(figures["pd_eye_width_even_ui"], figures["pd_eye_width_odd_ui"])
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
    """Block figures for the model, measured on this corner's transistor cells."""
    measured = folder / "measured.txt"
    run_step([sys.executable, "model/characterise.py", "--corner", corner, "--out", measured,
              "--folder", folder / "char"], folder / "characterise.log")
    return measured


def train(corner, folder, measured, codes_only=False):
    """Train the 16 lanes on the model; lane 0's codes go to the transistor lane.

    For codes alone the skew run is left out and PRBS7 runs short after training.
    """
    codes_file = folder / "codes.json"
    shorter = ["--no-skew", "--prbs-words", "200"] if codes_only else []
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


def lane_figures(waves, plan, codes, vdd):
    """Figures of the PRBS run with its peak-distortion eye; the rows take the smaller eye."""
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

    # Fit the peak-distortion eye on the same run
    trips = {"even": codes.get("trip_even_v", 0.0), "odd": codes.get("trip_odd_v", 0.0)}
    window = sampling_window(waves, plan)
    figures.update(peak_distortion(waves, plan, trips, window, figures))

    # Take the smaller eye for the rows
    figures["eye_height_mv"] = min(figures["sim_eye_height_mv"], figures["pd_eye_height_mv"])
    figures["eye_width_ui"] = min(figures["sim_eye_width_ui"], figures["pd_eye_width_ui"],
                                  figures["centred_eye_width_ui"])
    return figures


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
                        help="analyse the saved clock and PRBS runs in FOLDER without simulating")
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
        say("reanalysis of a saved run: no lane simulation and no model eye; the far end alone runs again")
        waves, plan = saved_run(arguments.reanalyse, codes, phase * 1e-12, vdd)
        far_alone(waves, plan, vdd, folder / "far_alone", spice.header(corner))
        figures.update(lane_figures(waves, plan, codes, vdd))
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
    figures["cpu_far_alone_s"] = far_alone(prbs_waves, plan, vdd, folder / "far_alone", header)
    figures.update(lane_figures(prbs_waves, plan, codes, vdd))

    # Run the model's eye at the same codes and patterns
    if not given:
        agreement = run_step([sys.executable, "model/run.py", "--corner", corner, "--folder", folder / "model",
                              "--measured", measured, "--eye-codes", folder / "codes.json"],
                             folder / "model_eye.log")
        if "eye_height_mv" not in agreement:
            raise spice.SpiceError("the model printed no eye height")
        figures["model_eye_height_mv"] = agreement["eye_height_mv"]
        figures["model_eye_error_pct"] = (abs(agreement["eye_height_mv"] - figures["sim_eye_height_mv"])
                                          / abs(figures["sim_eye_height_mv"]) * 100)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
