#!/usr/bin/env python3
# Model parameters measured on the transistor cells
import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned  # noqa: E402
from tools import spice  # noqa: E402

UI = planned.UI_PS * 1e-12
DT = UI / planned.POINTS
ORIGIN = 200e-12
REPLICA_OFFSET = 0.020
FAR_PARK = 0.35
LINE_OHM = 50.0
JOBS = int(os.environ.get("MODEL_CHARACTERISE_JOBS", "2"))

EDGE = 20e-12
RAMP = 50e-12
SETTLE = 400e-12
CLOCK = 2 * UI

# Time reference shared by the model and the transistor lane
# Model time zero of UI k is the mid-swing clk_fwd edge at the lane pin that launches bit k.
# The near end's bit k leaves the serialiser (mid-swing) ser_launch_ps later, and sampler k
# samples clk_rx_ps + dl_delay_ps[deskew] after it, plus duty_ps[deskew] on odd k. The far
# end is a bench source behind 50 ohm whose 20 ps linear edge of bit j is at mid-swing at
# zero + launch_phase_ps + j UI. Every step table here starts at the edge it is measured from.

# Model blocks that each SPICE level feeds
SOURCES = {
    "channel": ("channel.sp", ["channel"]),
    "txfront": ("txfront.sp", ["driver", "replica", "refnet"]),
    "samplers": ("samplers.sp", ["samplers"]),
    "dl_line": ("dl_line.sp", ["deskew"]),
    "serialiser": ("serialiser.sp", ["serialiser"]),
    "demux": ("demux.sp", ["demux"]),
}
CPU = {"seconds": 0.0}


class CharacteriseError(RuntimeError):
    pass


def say(text):
    print(f"characterise: {text}", flush=True)


def corner_of(header, given):
    name = os.environ.get("SIGNOFF_CORNER") or given
    vdd = re.search(r"\.param\s+vdd\s*=\s*([0-9.]+)", header)
    if not vdd:
        raise CharacteriseError("the corner header sets no vdd")
    return name, float(vdd.group(1))


def on_grid(time, value, origin):
    """Values at the model's 16 points a UI from origin, over the step memory."""
    instants = origin + DT * np.arange(planned.STEP_POINTS)
    if instants[-1] > time[-1] or origin < time[0]:
        raise CharacteriseError("the waveform does not cover the step memory")
    return np.interp(instants, time, value)


def crossing(time, value, level, after=0.0):
    """First time after `after` at which value crosses level, either way."""
    value = np.asarray(value) - level
    index = np.nonzero((time[:-1] >= after) & (np.sign(value[:-1]) != np.sign(value[1:])))[0]
    if index.size == 0:
        raise CharacteriseError("no crossing found")
    first = index[0]
    fraction = value[first] / (value[first] - value[first + 1])
    return time[first] + fraction * (time[first + 1] - time[first])


def run_deck(text, folder, name, nodes):
    """Run one deck, write the listed vectors and read them back."""
    control = [".control", "set filetype=binary", "run", f"write {name}.raw {' '.join(nodes)}",
               f"echo {name}_done = 1", "quit", ".endc", ".end"]
    figures, seconds = spice.run_timed(text + "\n".join(control) + "\n", folder, name=name)
    CPU["seconds"] += seconds
    say(f"{name}: {seconds:.1f} CPU s")
    if figures.get(f"{name}_done") != 1:
        raise CharacteriseError(f"{name} did not finish")
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    stop = re.search(r"(?m)^\.tran\s+\S+\s+([0-9.]+)p", text)
    if stop and waves["time"][-1] < float(stop.group(1)) * 1e-12 * 0.999:
        raise CharacteriseError(f"{name} stopped at {waves['time'][-1] * 1e12:.1f} ps")
    return waves


def pwl_text(points):
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in points) + ")"


def linear_edge_pwl(centre, low, high, edge=EDGE):
    """A linear edge from low to high whose mid-swing is at centre, as the lane bench's sources."""
    return pwl_text([(0.0, low), (centre - edge / 2, low), (centre + edge / 2, high)])


def supplies(vdd):
    """Lane and bench supplies ramped from zero, so decks start with uic at every corner."""
    ramp = pwl_text([(0.0, 0.0), (RAMP, vdd)])
    return [f"Vdd vdd 0 {ramp}", f"Vbench vb 0 {ramp}",
            ".subckt bench_inv a y vdd vss n=2",
            "Np y a vdd vdd pmos_lvt l=20n nfin={n}", "Nn y a vss vss nmos_lvt l=20n nfin={n}", ".ends"]


def clock_pulse(vdd, start, name="Vclk", node="clk_src"):
    return (f"{name} {node} 0 pulse(0 {vdd} {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
            f"{(CLOCK / 2 - EDGE) * 1e12:.3f}p {CLOCK * 1e12:.3f}p)")


def transient(step, stop, maximum=None, method="gear", vntol=None):
    limit = f" 0 {maximum * 1e12:.2f}p" if maximum else ""
    tolerance = f" vntol={vntol:g}" if vntol else ""
    return [f".options klu method={method} reltol=1e-3 rshunt=1e10{tolerance}",
            f".tran {step} {stop * 1e12:.1f}p{limit} uic", ""]


# Channel: through, own-pad and NEXT steps from a bench source's 20 ps linear edge
def channel_deck(header, driven):
    """The channel with a 1 V step behind 50 ohm at one end of the lane's line and 50 ohm everywhere else."""
    stop = ORIGIN + (planned.STEP_POINTS + 4) * DT
    loads = [f"R{node} {node} 0 50" for node in ("near", "far", "n1_near", "n1_far", "n2_near", "n2_far")
             if node != driven]
    return "\n".join([
        f"* Channel step responses from the {driven} end", header, f".include {ROOT / 'spice' / 'channel.sp'}",
        f"Vs src 0 {linear_edge_pwl(ORIGIN, 0.0, 1.0)}", f"Rs src {driven} 50",
        "Xch near far n1_near n1_far n2_near n2_far channel", *loads,
        f".tran 0.5p {stop * 1e12:.1f}p", ""])


def channel(header, cells, corner, vdd, folder):
    waves = run_deck(channel_deck(header, "near"), folder, "channel_steps",
                     ["v(near)", "v(far)", "v(n1_near)", "v(n2_near)"])
    time = waves["time"]

    # Step the far end towards the near pad, as the far end's bench source drives it
    back = run_deck(channel_deck(header, "far"), folder, "channel_reverse", ["v(near)"])
    return {
        "through_step": on_grid(time, waves["v(far)"], ORIGIN),
        "through_step@f": on_grid(back["time"], back["v(near)"], ORIGIN),
        "next_step": on_grid(time, waves["v(n1_near)"], ORIGIN),
        "channel_echo_step": on_grid(time, waves["v(near)"], ORIGIN),
    }


def with_replica_offset(cells):
    """Put the 20 mV threshold offset on the replica pre-driver's input NMOS."""
    match = re.search(r"(?ms)^\.subckt rep_predriver .*?^\.ends", cells)
    if not match:
        raise CharacteriseError("rep_predriver is missing from the cell netlists")
    body, count = re.subn(r"(?m)^((?:NM|M|N)1n\s.*)$", rf"\1 delvtrand={REPLICA_OFFSET}", match.group(0))
    if count != 1:
        raise CharacteriseError(f"expected one input device in rep_predriver, found {count}")
    return cells[:match.start()] + body + cells[match.end():]


# Edge of the single-step decks
# Each deck costs its time points, so the edge comes 200 ps after the supply ramp, stretched with
# heavier wire loads. Moving it there from 500 ps moved the reference's crossings by less than
# 0.01 ps at tt and ss. With doubled wire loads at ss the same 250 ps moved them by 0.07 ps.
STEP_SETTLE = 200e-12


def step_origin(wscale=1.0):
    return RAMP + STEP_SETTLE * max(1.0, wscale)


TX_ORIGIN = step_origin()
DELAY_CODES = [0, 4, 8, 12, 15]
GAIN_CODES = [0, 4, 8, 12, 15]
TABLE_HOLD = 90e-12
LONG_HOLD = 300e-12
PARK_HOLD = 600e-12
SETTLED_V = 0.3e-3
PINS = ["park", "rep_park"] + [f"rd{bit}" for bit in range(4)] + [f"le{bit}" for bit in range(7)] \
    + [f"ge{bit}" for bit in range(4)] + [f"lo{bit}" for bit in range(7)] + [f"go{bit}" for bit in range(4)]


def code_pins(vdd, delay=8, level_even=64, gain_even=8, level_odd=64, gain_odd=8, rep_park=0):
    """Static value of every txfront code pin."""
    values = {"park": 0.0, "rep_park": vdd if rep_park else 0.0}
    for prefix, code, width in (("rd", delay, 4), ("le", level_even, 7), ("ge", gain_even, 4),
                                ("lo", level_odd, 7), ("go", gain_odd, 4)):
        for bit in range(width):
            values[f"{prefix}{bit}"] = vdd if code >> bit & 1 else 0.0
    return values


def pin_sources(settings, start, holds):
    """PWL sources that hold each setting of the code pins for its hold time, with 10 ps edges."""
    lines = []
    begins = start + np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    for pin in PINS:
        levels = [setting[pin] for setting in settings]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(begins[index], levels[index - 1]), (begins[index] + 10e-12, levels[index])]
        lines.append(f"V{pin} {pin} 0 {pwl_text(points)}")
    return lines


def txfront_bench(header, cells, vdd, segments, drive, settings, holds, stop, step, maximum=None, method="gear",
                  far=None):
    """txfront behind bench inverters, or behind the serialiser when drive is a list of data changes,
    loaded by the channel and a far source that is parked unless given."""
    seg = " ".join(["vdd"] * segments + ["0"] * (16 - segments))
    if isinstance(drive, list):
        source = [f".include {ROOT / 'spice' / 'serialiser.sp'}", *serialiser_drive(vdd, drive)]
    else:
        source = [f"Vin src 0 {drive}", "Xb1 src mid vb 0 bench_inv n=2", "Xb2 mid ser_out vb 0 bench_inv n=4"]
    return "\n".join([
        "* Transmit front end", header, cells,
        f".include {ROOT / 'spice' / 'txfront.sp'}", f".include {ROOT / 'spice' / 'channel.sp'}",
        *supplies(vdd), "Ibias vb ibias 20u", *source,
        *pin_sources(settings, SETTLE, holds),
        f"Xfront ser_out {seg} {' '.join(PINS)} ibias pad ref_even ref_odd vdd 0 txfront",
        "Xch pad far n1_near n1_far n2_near n2_far channel",
        f"Vfar far_src 0 {far or FAR_PARK}", "Rfar far_src far 50",
        "Rn1n n1_near 0 50", "Rn1f n1_far 0 50", "Rn2n n2_near 0 50", "Rn2f n2_far 0 50",
        *transient(step, stop, maximum, method)])


def step_codes():
    """Delay codes at the middle gain code and gain codes at the middle delay code, each pair once."""
    return sorted({(code, 8) for code in DELAY_CODES} | {(8, code) for code in GAIN_CODES})


def step_deck(delay, gain):
    return f"txfront_step_d{delay}_g{gain}"


def wire_scale(header):
    """The wire-load scale that a corner's header sets, 1 when it sets none."""
    found = re.search(r"\.param\s+wscale\s*=\s*([0-9.]+)", header)
    return float(found.group(1)) if found else 1.0


def gray(count):
    return [code ^ (code >> 1) for code in range(count)]


# Hold (ps) after a code change, by the highest bit it flips
# The reference settles to 0.1 mV about 50 ps after a flip of level bits 0 to 2, 140 ps after
# bit 3, 95 ps after gain bits 0 and 1, and 240 ps after gain bit 3 at ss. The top level bit
# moves the reference furthest, past the settling check at ss with 300 ps.
FLIP_HOLD_PS = {"level": (90, 90, 90, 180, 300, 300, 600), "gain": (180, 180, 300, 300)}


def table_plan(vdd, wscale=1.0):
    """Even level codes, then even gain codes, then the replica parked, the odd network at mid code.

    Codes go in Gray order, because a code that flips several bits at once glitches the
    reference by 100 mV and more, which then takes about 250 ps to settle at ff. Heavier wire
    loads stretch every hold in proportion, because at ss with doubled loads a level code still
    moved 0.47 mV at the end of its hold.
    """
    stretch = max(1.0, wscale)
    plan = []
    for kind, count in (("level", 128), ("gain", 16)):
        previous = None
        for code in gray(count):
            if previous is None:
                hold = LONG_HOLD * stretch
            else:
                hold = FLIP_HOLD_PS[kind][(code ^ previous).bit_length() - 1] * 1e-12 * stretch
            pins = code_pins(vdd, level_even=code) if kind == "level" else code_pins(vdd, gain_even=code)
            plan.append((kind, code, pins, hold))
            previous = code
    plan.append(("park", 0, code_pins(vdd, rep_park=1), PARK_HOLD * stretch))
    return plan


def held_values(time, value, holds, start=SETTLE):
    """Value at the end of each hold, checked to have settled over its last part."""
    holds = np.asarray(holds)
    begins = start + np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    ends = begins + holds - 0.05 * TABLE_HOLD
    middles = begins + holds - 0.4 * TABLE_HOLD
    if ends[-1] > time[-1]:
        raise CharacteriseError("the code table run stopped before its last code")
    late, early = np.interp(ends, time, value), np.interp(middles, time, value)
    moving = np.abs(late - early)
    if moving.max() > SETTLED_V:
        worst = int(moving.argmax())
        raise CharacteriseError(f"setting {worst} of the code table still moves {moving[worst] * 1e3:.2f} mV")
    return late


def reference_tables(waves_by_state, plan):
    """Own and cross tables from the even sweeps, each replica state named by its pad level."""
    holds = [hold for *_, hold in plan]
    held = {}
    for state, waves in waves_by_state.items():
        held[state] = {}
        for node in ("v(ref_even)", "v(ref_odd)", "v(pad)"):
            values = held_values(waves["time"], waves[node], holds)
            held[state][node] = {(kind, code): value for (kind, code, *_), value in zip(plan, values)}
    first, second = held
    pad = {state: held[state]["v(pad)"][("level", 64)] for state in held}
    low, high = (first, second) if pad[first] < pad[second] else (second, first)
    if pad[high] - pad[low] < 0.05:
        raise CharacteriseError("the pad does not move between the two replica states")
    values = {}
    for name, state in (("low", low), ("high", high)):
        even, odd = held[state]["v(ref_even)"], held[state]["v(ref_odd)"]
        values[f"ref_level_{name}"] = [even[("level", code)] for code in range(128)]
        values[f"ref_gain_{name}"] = [even[("gain", code)] for code in range(16)]
        values[f"ref_cross_level_{name}"] = [odd[("level", code)] for code in range(128)]
        values[f"ref_cross_gain_{name}"] = [odd[("gain", code)] for code in range(16)]
    swing = values["ref_level_high"][64] - values["ref_level_low"][64]
    if abs(swing) < 1e-3:
        raise CharacteriseError("the reference does not follow the replica")
    parked = 0.5 * (held[low]["v(ref_even)"][("park", 0)] + held[high]["v(ref_even)"][("park", 0)])
    values["rep_park_share"] = [(parked - values["ref_level_low"][64]) / swing]
    steps = np.diff(values["ref_level_low"])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CharacteriseError("the level table is not monotonic")
    values["level_step_mv"] = [(values["ref_level_low"][127] - values["ref_level_low"][0]) / 127 * 1e3]
    return values


# Serialiser-driven rising edge
# Words load as in the lane bench, relative to the clock's start. Word 1 goes high, and its first
# bit reaches the serialiser output about 487 ps after the data change at tt, a latency that holds
# within a few ps at every corner. The serialiser toggles its output until about 1.1 ns after
# reset, so word 0 is left low.
WORD = 10 * UI
WORD_LAUNCH = SETTLE + 2 * CLOCK + EDGE / 2 + 110e-12
DATA_RISE = WORD_LAUNCH + WORD
SERIALISER_LAG = 487e-12
LAUNCH_ORIGIN = DATA_RISE + SERIALISER_LAG

# Double edges behind the bench inverters, parked and with the far end stepping
# The far end steps 200 ps after the supply ramp, as early as the single-step decks' edge.
EDGES_ORIGIN = 750e-12
EDGES_HOLD = (planned.STEP_POINTS + 8) * DT
FAR_FIRST = EDGES_ORIGIN - 500e-12
FAR_SECOND = EDGES_ORIGIN + EDGES_HOLD / 2
GAIN_OFFSETS = (np.arange(2 * planned.POINTS + 1) - planned.POINTS // 2) * DT
STEADY_FROM, STEADY_TO = 1.5 * UI, 3.0 * UI

# End of the far-end runs
# Nothing is read from them after the steady stretch that follows the fall, so they stop 300 ps
# after its latest instant, which leaves room for the pad's own delay after the fall.
FAR_STOP = EDGES_ORIGIN + EDGES_HOLD + STEADY_TO + 300e-12


def level_before(time, value, start):
    """Mean of value over the 100 ps that end 20 ps before start."""
    keep = (time < start - 20e-12) & (time > start - 120e-12)
    if not keep.any():
        raise CharacteriseError(f"no waveform before {start * 1e12:.1f} ps")
    return float(value[keep].mean())


def edge_steps(time, value, rise, fall):
    """Rising and falling steps of a double-edge run, each as a share of its own swing.

    The rise is taken from its origin against the levels before the rise and before the fall,
    the fall against the levels before the fall and over the last 50 ps. Both start at 0 and
    end near 1, whichever way the node itself moves.
    """
    if not rise + planned.STEP_POINTS * DT < fall:
        raise CharacteriseError("the falling edge comes before the rising step is complete")
    first = level_before(time, value, rise)
    second = level_before(time, value, fall)
    last = float(value[time > time[-1] - 50e-12].mean())
    if abs(second - first) < 1e-3 or abs(second - last) < 1e-3:
        raise CharacteriseError("the node does not follow both edges")
    rising = (on_grid(time, value, rise) - first) / (second - first)
    falling = (second - on_grid(time, value, fall)) / (second - last)
    return first, second, last, rising, falling


def far_gains(time, up, down, passive, rise, fall, amplitude):
    """The far end's part of the pad as a share of its part on the passive channel.

    up and down are the pad with the far end stepping one way and the mirror way about its
    parked level, so half their difference is the far end's part without its even-order
    products. passive is the up run's far waveform at a pad held by 50 ohm. The gain is
    tabled from half a UI before each own pad edge (rise and fall, mid-crossing times) to
    1.5 UI after it, and averaged over steady stretches 1.5 to 3 UI from the edges, own low
    and own high.
    """
    part = 0.5 * (np.asarray(up) - np.asarray(down))
    passive = np.asarray(passive)

    def gain_at(instants):
        reference = np.interp(instants, time, passive)
        if np.any(np.abs(reference) < 0.25 * amplitude):
            raise CharacteriseError("the far step is not settled at the pad where its gain is read")
        return np.interp(instants, time, part) / reference

    def stretch(centre, sign):
        span = np.arange(STEADY_FROM, STEADY_TO + DT / 2, DT)
        return gain_at(centre + sign * span)

    if not (time[0] < rise - STEADY_TO and fall + STEADY_TO < time[-1]):
        raise CharacteriseError("the far-gain runs do not cover the steady stretches")
    values = {
        "far_gain_rise": gain_at(rise + GAIN_OFFSETS),
        "far_gain_fall": gain_at(fall + GAIN_OFFSETS),
        "far_gain_steady": [float(np.concatenate([stretch(rise, -1), stretch(fall, +1)]).mean()),
                            float(np.concatenate([stretch(rise, +1), stretch(fall, -1)]).mean())],
    }
    everything = np.concatenate([values["far_gain_rise"], values["far_gain_fall"], values["far_gain_steady"]])
    if not np.all((everything > 0.3) & (everything < 4.0)):
        raise CharacteriseError(f"far gains of {everything.min():.2f} to {everything.max():.2f} are not credible")
    return values


def reaches(time, last):
    """Fail unless a run covers the instant last, because np.interp would hold its final value."""
    if time[-1] < last:
        raise CharacteriseError(f"a far-end run ends at {time[-1] * 1e12:.1f} ps, before its read at "
                                f"{last * 1e12:.1f} ps")


def far_source(park, amplitude, sign):
    """The far end parked, stepping by sign*amplitude before the own rise and across to the other side before the fall."""
    high, low = park + sign * amplitude, park - sign * amplitude
    return pwl_text([(0.0, park), (FAR_FIRST - EDGE / 2, park), (FAR_FIRST + EDGE / 2, high),
                     (FAR_SECOND - EDGE / 2, high), (FAR_SECOND + EDGE / 2, low)])


def serialiser_drive(vdd, changes):
    """The serialiser clocked and reset as in its own deck, every data pin behind 200 ohm stepping at the given times."""
    reset = SETTLE + CLOCK + 50e-12
    points, level = [(0.0, 0.0)], 0.0
    for time in changes:
        points += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
    lines = [clock_pulse(vdd, SETTLE), "Xc1 clk_src clk_mid vb 0 bench_inv n=4",
             "Xc2 clk_mid clk_fwd vb 0 bench_inv n=12", "Cw_mid clk_mid 0 {1f*wscale}",
             "Cw_clk clk_fwd 0 {1f*wscale}", "Cdl clk_fwd 0 2f",
             f"Vrst rst_src 0 {pwl_text([(0, vdd), (reset, vdd), (reset + EDGE, 0)])}",
             "Xrst rst_src rst_n vb 0 bench_inv n=2", f"Vdata data_src 0 {pwl_text(points)}"]
    lines += [f"Rd{bit} data_src d{bit} 200" for bit in range(10)]
    lines += [f"Xser clk_fwd rst_n {' '.join(f'd{bit}' for bit in range(10))} word_clk ser_out vdd 0 serialiser",
              "Cw_ser ser_out 0 {1f*wscale}", "Cw_word word_clk 0 {1f*wscale}"]
    return lines


def launching_edge(time, clock, at, vdd):
    """The last clk_fwd crossing, either way, before time at."""
    edges = np.concatenate([_rising(time, clock, vdd / 2), _falling(time, clock, vdd / 2)])
    edges = edges[(edges < at) & (edges > at - UI)]
    if edges.size != 1:
        raise CharacteriseError(f"no single clk_fwd edge in the UI before {at * 1e12:.1f} ps")
    return float(edges[0])


def passive_far_deck(header, amplitude, stop):
    """The up run's far waveform on the channel alone, the near pad held by 50 ohm."""
    return "\n".join([
        "* Far step on the passive channel", header, f".include {ROOT / 'spice' / 'channel.sp'}",
        f"Vfar far_src 0 {far_source(0.0, amplitude, 1)}", "Rfar far_src far 50",
        "Xch pad far n1_near n1_far n2_near n2_far channel",
        "Rnear pad 0 50", "Rn1n n1_near 0 50", "Rn1f n1_far 0 50", "Rn2n n2_near 0 50", "Rn2f n2_far 0 50",
        f".tran 0.5p {stop * 1e12:.1f}p", ""])


def txfront(header, cells, corner, vdd, folder):
    segments = planned.CORNERS[corner[:2]]["segments"]
    cells = with_replica_offset(cells)
    nodes = ["v(ser_out)", "v(pad)", "v(ref_even)", "v(ref_odd)"]
    origin = step_origin(wire_scale(header))
    edge = pwl_text([(0.0, 0.0), (origin - 40e-12, 0.0), (origin - 20e-12, vdd)])
    bench = planned.parameters(corner)[0]
    amplitude = bench["far_high"][0] - bench["far_park"][0]
    decks = {}

    # Step the delay and gain codes
    # Trapezoidal steps of at most 2 ps take half the points of gear at 1 ps and moved the replica
    # delays by less than 0.1 ps. The gain code moved the reference's edge 0.6 ps later from code 8
    # to 13 at ff, which the lane showed as 12 mV of echo on own transitions. The middle codes share
    # one deck, which runs as long as a gain deck. Each deck holds one front end, because four of
    # them in one deck took 17 % more CPU than four decks. Every time point evaluates every device,
    # and the deck takes as many Newton iterations as its slowest copy.
    for delay, gain in step_codes():
        stop = origin + (250e-12 if delay == 8 else 160e-12)
        decks[step_deck(delay, gain)] = (txfront_bench(header, cells, vdd, segments, edge,
                                                       [code_pins(vdd, delay=delay, gain_even=gain)], [1.0], stop,
                                                       "1p", 2e-12, "trap"),
                                         nodes)

    # Rising edge at the middle code through the serialiser, far end parked
    # The serialiser drives the front end as in the lane, for the time from its clock edge to the
    # pad. Its long-run fall came 3.5 to 5 ps after its rise with the front end's load, which the
    # lane's PRBS does not show (0.7 ps at tt, as the front end alone), so the falls keep the bench
    # inverters' timing. Trapezoidal steps of at most 2 ps, as in the lane deck, put the edge within
    # 0.2 ps of steps of 0.25 ps at tt, in 60 % of gear's time.
    decks["txfront_launch"] = (txfront_bench(header, cells, vdd, segments, [DATA_RISE], [code_pins(vdd)], [1.0],
                                             LAUNCH_ORIGIN + 300e-12, "1p", 2e-12, "trap"),
                               ["v(ser_out)", "v(pad)", "v(clk_fwd)"])

    # Double edges behind the bench inverters, far end parked, stepping up and stepping down
    stop = EDGES_ORIGIN + 2 * EDGES_HOLD
    double = pwl_text([(0.0, 0.0), (EDGES_ORIGIN - 40e-12, 0.0), (EDGES_ORIGIN - 20e-12, vdd),
                       (EDGES_ORIGIN + EDGES_HOLD - 40e-12, vdd), (EDGES_ORIGIN + EDGES_HOLD - 20e-12, 0.0)])
    for name, far in (("edges", None), ("far_up", far_source(FAR_PARK, amplitude, 1)),
                      ("far_down", far_source(FAR_PARK, amplitude, -1))):
        decks[f"txfront_{name}"] = (txfront_bench(header, cells, vdd, segments, double, [code_pins(vdd)], [1.0],
                                                  stop if far is None else FAR_STOP, "1p", 2e-12, "trap", far=far),
                                    nodes if far is None else ["v(pad)"])

    # Sweep the codes in two table decks
    # Keep steps of at most 10 ps. At 20 ps a flip of level bit 2 at ss still moved 0.36 mV over
    # the settling check's window, against 0.25 mV at 10 ps.
    plan = table_plan(vdd, wire_scale(header))
    holds = [hold for *_, hold in plan]
    table_stop = SETTLE + sum(holds)
    for state, level in (("low", 0.0), ("high", vdd)):
        decks[f"txfront_table_{state}"] = (txfront_bench(header, cells, vdd, segments, level,
                                                         [pins for _, _, pins, _ in plan], holds, table_stop,
                                                         "10p", 10e-12),
                                           ["v(pad)", "v(ref_even)", "v(ref_odd)"])
    decks["txfront_passive"] = (passive_far_deck(header, amplitude, FAR_STOP), ["v(pad)"])
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(run_deck, text, folder, name, saved) for name, (text, saved) in decks.items()}
        waves = {name: job.result() for name, job in jobs.items()}
    values = reference_tables({"first": waves["txfront_table_low"], "second": waves["txfront_table_high"]}, plan)

    # Origins at the bench serialiser output's mid-swing
    middle = waves["txfront_edges"]
    time = middle["time"]
    rise = crossing(time, middle["v(ser_out)"], vdd / 2, after=EDGES_ORIGIN - 60e-12)
    fall = crossing(time, middle["v(ser_out)"], vdd / 2, after=EDGES_ORIGIN + EDGES_HOLD - 60e-12)

    # Pad steps in both directions
    low, high, _, rising, falling = edge_steps(time, middle["v(pad)"], rise, fall)
    if high <= low:
        raise CharacteriseError("the pad falls on the rising edge")
    ohm = LINE_OHM * (vdd / (high - low) - 1.0)
    if not 20.0 < ohm < 200.0:
        raise CharacteriseError(f"driver output of {ohm:.1f} ohm is not credible")
    launch = vdd * LINE_OHM / (ohm + LINE_OHM)
    settled = (high - low) / (2.0 * launch)
    values["echo_step"] = rising * settled
    values["echo_step_fall"] = falling * settled
    middle_level = 0.5 * (low + high)
    pad_rise = crossing(time, middle["v(pad)"], middle_level, after=rise)
    pad_fall = crossing(time, middle["v(pad)"], middle_level, after=fall)

    # Reference steps as shares of their own swing, so the reference tables carry the volts
    crossings = {}
    for sampler, suffix in (("even", ""), ("odd", "_odd")):
        base, final, _, rising, falling = edge_steps(time, middle[f"v(ref_{sampler})"], rise, fall)
        values[f"replica_step{suffix}"] = 0.5 * rising
        values[f"replica_step{suffix}_fall"] = 0.5 * falling
        crossings[sampler] = (0.5 * (base + final),
                              crossing(time, middle[f"v(ref_{sampler})"], 0.5 * (base + final), after=rise))

    # Far end's part of the pad about the own edges and between them
    up, down, passive = waves["txfront_far_up"], waves["txfront_far_down"], waves["txfront_passive"]
    for run in (up, down, passive):
        reaches(run["time"], pad_fall + STEADY_TO)
    values.update(far_gains(time, np.interp(time, up["time"], up["v(pad)"]),
                            np.interp(time, down["time"], down["v(pad)"]),
                            np.interp(time, passive["time"], passive["v(pad)"]), pad_rise, pad_fall, amplitude))

    # Launch delay that puts the bench-driven rise where the serialiser puts it
    serial = waves["txfront_launch"]
    serial_out = crossing(serial["time"], serial["v(ser_out)"], vdd / 2, after=LAUNCH_ORIGIN - 150e-12)
    clock_edge = launching_edge(serial["time"], serial["v(clk_fwd)"], serial_out, vdd)
    serial_pad = crossing(serial["time"], serial["v(pad)"], middle_level, after=serial_out)
    ser_launch = serial_pad - clock_edge - (pad_rise - rise)

    # Replica timing per delay code behind the bench inverters, against the middle code's levels
    level, rep_time = crossings["even"]
    measured = {}
    for code in DELAY_CODES:
        wave = waves[step_deck(code, 8)]
        start = crossing(wave["time"], wave["v(ser_out)"], vdd / 2, after=origin - 60e-12)
        measured[code] = (crossing(wave["time"], wave["v(ref_even)"], level, after=start) - start) * 1e12
    delays = interpolate_codes(measured, 16)

    # Reference edge against the middle gain code, each at the middle of its own levels
    middle_gain = mid_crossing(waves[step_deck(8, 8)], "v(ref_even)", vdd, origin)
    shifts = {code: (mid_crossing(waves[step_deck(8, code)], "v(ref_even)", vdd, origin) - middle_gain) * 1e12
              for code in GAIN_CODES}
    values["ref_gain_delay_ps"] = interpolate_codes(shifts, 16)
    values.update({
        "segment_ohm": [ohm * segments],
        "rep_delay_ps": delays,
        "rep_table_ps": [delays[8]],
        "rep_skew_ps": [0.0],
        "rep_pad_skew_ps": [(rep_time - pad_rise) * 1e12],
        "rep_odd_skew_ps": [(crossings["odd"][1] - crossings["even"][1]) * 1e12],
        "rep_step_ps": [(delays[15] - delays[0]) / 15.0],
        "next_delay_ps": [(pad_rise - rise) * 1e12],
        "next_delay_fall_ps": [(pad_fall - fall) * 1e12],
        "ser_launch_ps": [ser_launch * 1e12],
        "ser_output_ps": [(serial_out - clock_edge) * 1e12],
    })
    return values


def mid_crossing(wave, node, vdd, origin=TX_ORIGIN):
    """Time after the bench serialiser output's rise at which node passes the middle of its levels."""
    time = wave["time"]
    start = crossing(time, wave["v(ser_out)"], vdd / 2, after=origin - 60e-12)
    before = level_before(time, wave[node], start)
    after = float(wave[node][time > time[-1] - 20e-12].mean())
    return crossing(time, wave[node], 0.5 * (before + after), after=start) - start


def interpolate_codes(measured, count):
    """A table of count codes, linear between the measured ones, which must span 0 to count-1."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != count - 1:
        raise CharacteriseError(f"codes {codes} do not span 0 to {count - 1}")
    return [float(value) for value in np.interp(np.arange(count), codes, [measured[code] for code in codes])]


DESKEW_CODES = [16 * step for step in range(8)] + [127]
DESKEW_SETTLE = 100e-12
DESKEW_STEP = 2e-12

# Bounds (ps) of the line's delay at codes 0 and 127, used only to end the runs
# They are about 10 % above the delays the deskew bench measured at each corner with unit wire
# loads on the line with its pulse restores (tt 380 and 537 ps, ss 525 and 751, ff 283 and 394).
LINE_BOUND_PS = {"tt": (420.0, 590.0), "ss": (580.0, 830.0), "ff": (315.0, 435.0)}


def deskew_stop(corner, code, settle=DESKEW_SETTLE, wscale=1.0):
    """End of a deskew run: the odd clock of the third pin edge and half a UI after it, at the bound.

    The first pin edge is some 25 ps after the clock source's, and comes out of the line up
    to 1 ps late, so the second and third are the steady ones. Heavier wire loads stretch the
    bound in proportion.
    """
    if corner[:2] not in LINE_BOUND_PS:
        raise CharacteriseError(f"no deskew line bound for corner {corner}")
    if not 0 <= code <= 127:
        raise CharacteriseError(f"deskew code {code} is out of range")
    low, high = LINE_BOUND_PS[corner[:2]]
    bound = (low + (high - low) * code / 127) * 1e-12 * max(1.0, wscale)
    return settle + 50e-12 + 2 * CLOCK + UI + bound + UI / 2


def rx_bench(code, vdd):
    """One deskew line at a code, its clk_fwd pin driven as the lane bench drives it.

    It drives the samplers and wires of the receive side. The demultiplexer's clock inputs are
    left as 2 fF each, because its dynamic registers slow a transient from zero many times over.
    """
    return [
        f"Xc1_{code} clk_src cm_{code} vb 0 bench_inv n=4", f"Xc2_{code} cm_{code} fwd_{code} vb 0 bench_inv n=12",
        f"Cw_{code} fwd_{code} 0 {{1f*wscale}}",
        f"Xdl_{code} fwd_{code} rx_{code} rxb_{code} {' '.join('vdd' if code >> bit & 1 else '0' for bit in range(7))} "
        "vdd 0 dl_line",
        f"Xsa_{code} line ref ref rx_{code} rxb_{code} de_{code} do_{code} vdd 0 samplers",
        f"Cclk_{code} rx_{code} 0 {{3f*wscale}}", f"Cclkb_{code} rxb_{code} 0 {{3f*wscale}}",
        f"Cde_{code} de_{code} 0 {{1f*wscale}}", f"Cdo_{code} do_{code} 0 {{1f*wscale}}"]


def train_start(rises, falls):
    """First change of the regular train that a clock ends with, and whether it is a rise.

    Successive changes one UI apart, within a quarter UI, belong to the train, so the stray
    changes of the line's power-up before it are left out.
    """
    changes = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(changes)
    changes, kinds = changes[order], kinds[order]
    if changes.size < 3:
        raise CharacteriseError("too few clock changes for a train")
    first = changes.size - 1
    while first > 0 and abs(changes[first] - changes[first - 1] - UI) < UI / 4:
        first -= 1
    if changes.size - first < 3:
        raise CharacteriseError("the clock does not end with a regular train")
    return changes[first], bool(kinds[first])


def clock_delays(time, pin, even, odd, vdd, start=SETTLE, skip=1):
    """Steady delays (ps) from rising clk_fwd pin edges to the even and odd sampler clocks.

    The line's output latch may start either way and the power-up sends stray changes through
    the line, so the first change of the train each sampler clock ends with fixes which period
    it belongs to: a rise of the even clock (or a fall of the odd one) is the first pin edge's
    own, the other kind the first falling pin edge's. A delay of several periods then cannot
    alias. The first `skip` pin edges are not taken as steady. The odd delay is taken from the
    pin's rising edge plus one UI, which is the model's time zero of the odd bit.
    """
    pins = _rising(time, pin, vdd / 2)
    pins = pins[pins > start - 50e-12]
    if pins.size < 4:
        raise CharacteriseError("fewer than four clk_fwd edges")
    results = []
    for name, wave, own_rise, shift in (("even", even, True, 0.0), ("odd", odd, False, UI)):
        rises, falls = _rising(time, wave, vdd / 2), _falling(time, wave, vdd / 2)
        rises, falls = rises[rises > pins[0]], falls[falls > pins[0]]
        if rises.size < 2 or falls.size < 1:
            raise CharacteriseError(f"the {name} sampler clock never follows clk_fwd")
        event, rise = train_start(rises, falls)
        coarse = event - pins[0] - (0.0 if rise == own_rise else UI)
        steady = []
        for pin_edge in pins[skip:][pins[skip:] + shift + coarse + UI / 2 < time[-1]][-2:]:
            expected = pin_edge + shift + coarse
            near = rises[np.abs(rises - expected) < UI]
            if near.size != 1:
                raise CharacteriseError(f"no single {name} clock edge near {expected * 1e12:.1f} ps")
            steady.append(near[0] - pin_edge - shift)
        if len(steady) < 2:
            raise CharacteriseError(f"the {name} clock has fewer than two steady edges before the end")
        results.append(float(np.mean(steady)) * 1e12)
    return results


def dl_line(header, cells, corner, vdd, folder):
    """Sampling clock delays from the clk_fwd pin through the whole receive side, at spread codes."""
    includes = [f".include {ROOT / 'spice' / name}" for name in ("dl_line.sp", "samplers.sp")]
    wscale = wire_scale(header)

    # Build one deck a code
    # Five lines in one deck took 40 % more CPU than five decks of one line each. The line's delay
    # grows with gear's step (code 0 at tt: 383.4 ps at 2 to 4 ps, 370.7 ps at 1 ps), so the decks
    # take the lane deck's trapezoidal steps of at most 2 ps, within 0.3 ps of gear at 1 ps. At
    # 3 ps the line came out 2 ps slower. A Newton tolerance of 0.1 mV saves a tenth of the
    # iterations and moved no delay by more than 0.01 ps.
    decks = []
    for code in DESKEW_CODES:
        stop = deskew_stop(corner, code, wscale=wscale)
        lines = [f"* Deskew line, code {code}", header, cells, *includes, *supplies(vdd),
                 clock_pulse(vdd, DESKEW_SETTLE), f"Vline line 0 {FAR_PARK}", f"Vref ref 0 {FAR_PARK - 0.05}",
                 *rx_bench(code, vdd), *transient("1p", stop, DESKEW_STEP, "trap", 1e-4)]
        decks.append((code, "\n".join(lines), [f"v(fwd_{code})", f"v(rx_{code})", f"v(rxb_{code})"]))

    # Run them and take the steady delays
    measured_even, measured_odd = {}, {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [(code, pool.submit(run_deck, text, folder, f"dl_line_{code}", nodes)) for code, text, nodes in decks]
        for code, job in jobs:
            waves = job.result()
            measured_even[code], measured_odd[code] = clock_delays(
                waves["time"], waves[f"v(fwd_{code})"], waves[f"v(rx_{code})"], waves[f"v(rxb_{code})"], vdd,
                start=DESKEW_SETTLE)
    delays = interpolate_codes(measured_even, 128)
    odd = interpolate_codes(measured_odd, 128)
    for code in DESKEW_CODES:
        say(f"dl_line: code {code} even {measured_even[code]:.1f} ps, odd {measured_odd[code]:.1f} ps")
    return {"dl_delay_ps": delays, "duty_ps": [late - early for early, late in zip(delays, odd)]}


def _rising(time, value, level):
    value = np.asarray(value) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def _falling(time, value, level):
    return _rising(time, -np.asarray(value), -level)


def with_sampler_offset(cells):
    match = re.search(r"(?ms)^\.subckt sa_strongarm .*?^\.ends", cells)
    if not match:
        raise CharacteriseError("sa_strongarm is missing from the cell netlists")
    body, count = re.subn(r"(?m)^((?:NM|M|N)2\s.*)$", rf"\1 delvtrand={REPLICA_OFFSET}", match.group(0))
    if count != 1:
        raise CharacteriseError(f"expected one input device M2 in sa_strongarm, found {count}")
    return cells[:match.start()] + body + cells[match.end():]


def sampler_clocks(vdd, start, period):
    half = (period / 2 - 15e-12) * 1e12
    return [f"Vclk clk 0 pulse(0 {vdd} {start * 1e12:.3f}p 15p 15p {half:.3f}p {period * 1e12:.3f}p)",
            f"Vclkb clkb 0 pulse({vdd} 0 {start * 1e12:.3f}p 15p 15p {half:.3f}p {period * 1e12:.3f}p)"]


def sampler_deck(header, cells, vdd, title, line_source, level, stop):
    return "\n".join([
        f"* {title}", header, cells, f".include {ROOT / 'spice' / 'samplers.sp'}", f"Vdd vdd 0 {vdd}",
        *sampler_clocks(vdd, 300e-12, CLOCK), f"Vref ref 0 {level}", line_source, "Rline line_src line 25",
        "Xsa line ref ref clk clkb de do vdd 0 samplers", "Cde de 0 1f", "Cdo do 0 1f",
        ".options klu method=gear reltol=1e-3", f".tran 2p {stop * 1e12:.1f}p", ""])


APERTURE_OFFSETS = np.arange(-30e-12, 52e-12, 2e-12)
APERTURE_SWING = 0.1
APERTURE_SHARES = (0.1, 0.5, 0.9)


def aperture_source(level, trip, share, start):
    """Line steps from below to above the trip at a later offset from each clk edge each cycle."""
    low = level + trip - share * APERTURE_SWING
    high = low + APERTURE_SWING
    points = [(0.0, low)]
    for cycle, offset in enumerate(APERTURE_OFFSETS):
        edge = start + 7.5e-12 + cycle * CLOCK
        points += [(edge + offset - 1e-12, low), (edge + offset + 1e-12, high),
                   (edge + 70e-12, high), (edge + 72e-12, low)]
    return f"Vline line_src 0 {pwl_text(points)}"


def flip_offset(decisions, offsets=APERTURE_OFFSETS):
    """Offset at which a late step stops being seen: decisions go from ones to zeros once."""
    decisions = np.asarray(decisions, dtype=int)
    if decisions.size != len(offsets) or decisions.size < 4:
        raise CharacteriseError("the aperture run has the wrong number of decisions")
    ones = int(decisions.sum())
    if ones == 0 or ones == decisions.size:
        raise CharacteriseError("the sampling instant is outside the offsets swept")
    ideal = np.arange(decisions.size) < ones
    if np.count_nonzero(ideal != decisions.astype(bool)) > 1:
        raise CharacteriseError(f"decisions do not flip once: {''.join(map(str, decisions))}")
    step = offsets[1] - offsets[0]
    return float(offsets[0] + (ones - 0.5) * step)


def samplers(header, cells, corner, vdd, folder):
    """Trip of line minus reference at both common modes, 20 mV on the even sampler's N input,
    then the even sampler's instant and aperture from steps at swept offsets from its clock."""
    cells = with_sampler_offset(cells)
    cycles, span = 48, 0.060
    stop = 300e-12 + cycles * CLOCK
    decks = {}
    for name, level in (("low", 0.175), ("high", 0.525)):
        line = f"Vline line_src 0 pwl(0 {level - span / 2} 300p {level - span / 2} {stop * 1e12:.1f}p {level + span / 2})"
        decks[name] = (level, sampler_deck(header, cells, vdd, "Sampler trip ramp", line, level, stop))
    result = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(run_deck, text, folder, f"sampler_{name}", ["v(line)", "v(de)", "v(do)"])
                for name, (level, text) in decks.items()}
        for name, job in jobs.items():
            waves = job.result()
            time = waves["time"]
            level = decks[name][0]
            trips = []
            for output in ("v(de)", "v(do)"):
                rising = _rising(time, waves[output], vdd / 2)
                rising = rising[rising > 400e-12]
                if rising.size == 0:
                    raise CharacteriseError(f"the {output} sampler never tripped at {level} V")
                trips.append(float(np.interp(rising[0] - CLOCK / 2, time, waves["v(line)"]) - level) * 1e3)
            result[name] = trips

    # Instant and aperture of the even sampler at the low common mode
    level, trip = 0.175, result["low"][0] * 1e-3
    stop = 300e-12 + (len(APERTURE_OFFSETS) + 1) * CLOCK
    flips = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {share: pool.submit(run_deck, sampler_deck(header, cells, vdd, "Sampler aperture",
                                                          aperture_source(level, trip, share, 300e-12), level,
                                                          stop), folder, f"sampler_aperture{int(share * 10)}",
                                   ["v(de)"])
                for share in APERTURE_SHARES}
        for share, job in jobs.items():
            waves = job.result()
            reads = 300e-12 + 7.5e-12 + np.arange(len(APERTURE_OFFSETS)) * CLOCK + 0.75 * CLOCK
            flips[share] = flip_offset(np.interp(reads, waves["time"], waves["v(de)"]) > vdd / 2)
    aperture = (flips[0.1] - flips[0.9]) * 1e12
    if aperture <= 0:
        raise CharacteriseError(f"the aperture came out {aperture:.1f} ps")
    return {"sa_offset_low_mv": result["low"], "sa_offset_high_mv": result["high"],
            "sa_cm_low": [0.175], "sa_cm_high": [0.525],
            "sa_aperture_ps": [aperture], "clk_rx_ps": [flips[0.5] * 1e12]}


def launch_delays(time, pin, output, vdd, after):
    """Delays (ps) from rising and falling clk_fwd pin edges to the next output transition, within one UI."""
    changes = np.sort(np.concatenate([_rising(time, output, vdd / 2), _falling(time, output, vdd / 2)]))
    result = []
    for edges in (_rising(time, pin, vdd / 2), _falling(time, pin, vdd / 2)):
        delays = []
        for edge in edges[(edges > after) & (edges + UI < time[-1])]:
            following = changes[(changes > edge) & (changes <= edge + UI)]
            if following.size != 1:
                raise CharacteriseError(f"no single output change within a UI of the edge at {edge * 1e12:.1f} ps")
            delays.append(following[0] - edge)
        if len(delays) < 2:
            raise CharacteriseError("too few launch edges")
        result.append(float(np.mean(delays)) * 1e12)
    return result


def serialiser(header, cells, corner, vdd, folder):
    """Launch delay from the clk_fwd pin to the serialiser output, with even bits high and odd bits low."""
    clock_start = SETTLE
    reset = clock_start + CLOCK + 50e-12
    stop = reset + 2 * 10 * UI + 5 * CLOCK
    data = " ".join("vdd" if bit % 2 == 0 else "0" for bit in range(10))
    deck = "\n".join([
        "* Serialiser launch", header, cells,
        f".include {ROOT / 'spice' / 'serialiser.sp'}", *supplies(vdd),
        clock_pulse(vdd, clock_start),
        "Xc1 clk_src clk_mid vb 0 bench_inv n=4", "Xc2 clk_mid clk_fwd vb 0 bench_inv n=12",
        # A wire load between the bench inverters, without which the step collapses at ff
        "Cw_mid clk_mid 0 {1f*wscale}",
        f"Vrst rst_src 0 {pwl_text([(0, vdd), (reset, vdd), (reset + EDGE, 0)])}",
        "Xrst rst_src rst_n vb 0 bench_inv n=2",
        f"Xser clk_fwd rst_n {data} word_clk ser_out vdd 0 serialiser",
        "Cw_ser ser_out 0 {1f*wscale}", "Cw_word word_clk 0 {1f*wscale}", "Cw_clk clk_fwd 0 {1f*wscale}",
        "Cdl clk_fwd 0 2f",
        "Xload ser_out load_out vdd 0 bench_inv n=4",
        *transient("1p", stop, 2e-12)])

    waves = run_deck(deck, folder, "serialiser_launch", ["v(clk_fwd)", "v(ser_out)"])
    time = waves["time"]
    after = stop - 10 * UI
    rising, falling = launch_delays(time, waves["v(clk_fwd)"], waves["v(ser_out)"], vdd, after)
    edges = _rising(time, waves["v(clk_fwd)"], vdd / 2)
    edge = edges[edges > after][0]
    high_after_rise = np.interp(edge + rising * 1e-12 + UI / 2, time, waves["v(ser_out)"]) > vdd / 2
    return {"ser_clock_rise_ps": [rising], "ser_clock_fall_ps": [falling],
            "ser_even_on_rising": [1.0 if high_after_rise else 0.0]}


DEMUX_EVEN = [1, 1, 0, 1, 0]
DEMUX_ODD = [0, 1, 1, 1, 0]


def word_rotation(word, even=DEMUX_EVEN, odd=DEMUX_ODD):
    """The rotation r at which q(2i) = even[(i + r) % 5] and q(2i+1) = odd[(i + r) % 5] for every i."""
    if len(word) != 10:
        raise CharacteriseError("a demultiplexer word has 10 bits")
    for rotation in range(5):
        if all(word[2 * index] == even[(index + rotation) % 5] and word[2 * index + 1] == odd[(index + rotation) % 5]
               for index in range(5)):
            return rotation
    raise CharacteriseError(f"the word {''.join(map(str, word))} pairs no even and odd decisions")


def demux(header, cells, corner, vdd, folder):
    """Decisions arriving as the samplers hand them over, read back from the word register."""
    start = SETTLE
    cycles = 20
    stop = start + cycles * CLOCK
    sources = []
    for name, pattern, delay in (("de", DEMUX_EVEN, 7.5e-12 + 35e-12), ("do", DEMUX_ODD, 7.5e-12 + UI + 35e-12)):
        points = [(0.0, 0.0)]
        for cycle in range(cycles):
            value = vdd * pattern[cycle % 5]
            time = start + cycle * CLOCK + delay
            points += [(time, points[-1][1]), (time + 10e-12, value)]
        sources.append(f"V{name} {name} 0 {pwl_text(points)}")
    half = (CLOCK / 2 - 15e-12) * 1e12
    deck = "\n".join([
        "* Demultiplexer capture", header, cells, f".include {ROOT / 'spice' / 'demux.sp'}", *supplies(vdd),
        f"Vck ck_src 0 pulse(0 {vdd} {start * 1e12:.3f}p 15p 15p {half:.3f}p {CLOCK * 1e12:.3f}p)",
        f"Vckb ckb_src 0 pulse({vdd} 0 {start * 1e12:.3f}p 15p 15p {half:.3f}p {CLOCK * 1e12:.3f}p)",
        "Xck1 ck_src ck_mid vb 0 bench_inv n=2", "Xck2 ck_mid clk vb 0 bench_inv n=4",
        "Xckb1 ckb_src ckb_mid vb 0 bench_inv n=2", "Xckb2 ckb_mid clkb vb 0 bench_inv n=4",
        f"Vrst rst_n 0 {pwl_text([(0, 0), (start + CLOCK / 2, 0), (start + CLOCK / 2 + EDGE, vdd)])}",
        *sources, "Xdmx clk clkb rst_n de do q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 word_clk vdd 0 demux",
        *[f"Cq{bit} q{bit} 0 1f" for bit in range(10)], "Cword word_clk 0 1f",
        *transient("2p", stop)])
    nodes = [f"v(q{bit})" for bit in range(10)] + ["v(word_clk)"]
    waves = run_deck(deck, folder, "demux_capture", nodes)
    time = waves["time"]
    words = _rising(time, waves["v(word_clk)"], vdd / 2)
    words = words[words < stop - CLOCK]
    if words.size < 3:
        raise CharacteriseError("the demultiplexer word clock ran fewer than three words")
    rotations = set()
    for read in words[-2:]:
        bits = []
        for bit in range(10):
            value = np.interp(read + 0.5 * CLOCK, time, waves[f"v(q{bit})"])
            if vdd * 0.2 < value < vdd * 0.8:
                raise CharacteriseError(f"q{bit} sits at {value:.3f} V")
            bits.append(int(value > vdd / 2))
        rotations.add(word_rotation(bits))
    if len(rotations) != 1:
        raise CharacteriseError("successive words came out at different rotations")
    return {"demux_captures": [1.0]}


def cell_netlists():
    """Signoff's cell netlists, or the xschem ones with their devices named as signoff names them."""
    text = spice.cells()
    if os.environ.get("SIGNOFF_NETLIST"):
        return text
    lines = []
    for line in text.splitlines():
        if re.match(r"^M\S+\s", line) and re.search(r"\s[np]mos_\w+", line):
            line = "N" + line + ""
            line = re.sub(r"\sw=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


MEASURES = {"channel": channel, "txfront": txfront, "samplers": samplers, "dl_line": dl_line,
            "serialiser": serialiser, "demux": demux}


def characterise(corner_given, folder, only=None):
    header = spice.header(corner_given)
    corner, vdd = corner_of(header, corner_given)
    cells = cell_netlists()
    values, sources = {}, {}
    CPU["seconds"] = 0.0
    for level, (file_name, blocks) in SOURCES.items():
        if only and level not in only:
            continue
        path = ROOT / "spice" / file_name
        if not path.exists():
            raise CharacteriseError(f"spice/{file_name} is missing, so blocks {', '.join(blocks)} cannot be measured")
        say(f"{level}: simulating at {corner}")
        measured = MEASURES[level](header, cells, corner, vdd, Path(folder) / level)
        for key, value in measured.items():
            values[key] = [float(number) for number in np.atleast_1d(value)]
        for block in blocks:
            sources[block] = "schematic"
        say(f"{level}: done, {CPU['seconds']:.0f} CPU s so far")

    # Far-end references from the measured near-end tables
    if "ref_level_low" in values and "ref_gain_low" in values:
        bench = planned.parameters(corner)[0]
        levels = {key: bench[key] for key in ("far_low", "far_high", "far_park")}
        values.update(planned.far_end_references({**levels, "vdd": [vdd], **values}))

    # The serialiser's own deck gives the launch delay only when the front end is not measured
    if "ser_launch_ps" not in values and "ser_clock_rise_ps" in values:
        values["ser_launch_ps"] = values["ser_clock_rise_ps"]

    # The channel's own-pad step stands in only when the driver is not measured
    if "channel_echo_step" in values:
        echo = values.pop("channel_echo_step")
        values.setdefault("echo_step", echo)
    return corner, values, sources


def own_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return CPU["seconds"] + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Measure model parameters on the transistor cells.")
    parser.add_argument("--corner", default="tt_0p70_25c")
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--only", nargs="*", choices=sorted(SOURCES))
    arguments = parser.parse_args()
    folder = Path(arguments.folder or Path(arguments.out).parent / "characterise")
    try:
        corner, values, sources = characterise(arguments.corner, folder, arguments.only)
    except (CharacteriseError, spice.SpiceError) as error:
        print(f"characterise: failed: {error}", file=sys.stderr)
        return 1
    notes = [f"measured on the schematic cells at {corner}"]
    planned.write(arguments.out, corner, values, notes, sources)
    say(f"{len(sources)} model blocks measured, written to {arguments.out}")
    for key in ("level_step_mv", "rep_park_share", "rep_step_ps", "rep_pad_skew_ps", "rep_odd_skew_ps",
                "ser_launch_ps", "ser_output_ps", "ser_clock_rise_ps", "ser_clock_fall_ps", "next_delay_ps",
                "next_delay_fall_ps", "sa_aperture_ps",
                "clk_rx_ps"):
        if key in values:
            print(f"{key} = {values[key][0]:.6g}")
    if "far_gain_steady" in values:
        centre = planned.POINTS // 2
        print(f"far_gain_steady_low = {values['far_gain_steady'][0]:.6g}")
        print(f"far_gain_steady_high = {values['far_gain_steady'][1]:.6g}")
        print(f"far_gain_rise_edge = {values['far_gain_rise'][centre]:.6g}")
        print(f"far_gain_fall_edge = {values['far_gain_fall'][centre]:.6g}")
    for key in ("dl_delay_ps", "duty_ps"):
        if key in values:
            for code in (0, 64, 127):
                print(f"{key.removesuffix('_ps')}_{code}_ps = {values[key][code]:.6g}")
    print(f"blocks_characterised = {len(sources)}")
    print(f"blocks_planned = {len(planned.BLOCKS) - len(sources)}")
    print(f"characterise_cpu_s = {own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
