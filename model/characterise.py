#!/usr/bin/env python3
# Model parameters measured on the transistor cells
import argparse
import math
import os
import re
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

# Model blocks that each SPICE level feeds
SOURCES = {
    "channel": ("channel.sp", ["channel"]),
    "txfront": ("txfront.sp", ["driver", "replica", "refnet"]),
    "samplers": ("samplers.sp", ["samplers"]),
    "dl_line": ("dl_line.sp", ["deskew"]),
}
NOT_MEASURED = {"serialiser": "the model keeps a fixed serialiser latency",
                "demux": "the model keeps a fixed demultiplexer latency"}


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


def gaussian_edge_pwl(centre, sigma, low, high, step=2e-12):
    """PWL points of a Gaussian edge from low to high, centred on centre."""
    points = [(0.0, low)]
    for time in np.arange(centre - 4 * sigma, centre + 4 * sigma + step, step):
        share = 0.5 * (1 + math.erf((time - centre) / (sigma * math.sqrt(2))))
        points.append((time, low + (high - low) * share))
    return " ".join(f"{time * 1e12:.3f}p {value:.6f}" for time, value in points)


def run_deck(text, folder, name, nodes):
    """Run one deck, write the listed vectors and read them back."""
    control = [".control", "set filetype=binary", "run", f"write {name}.raw {' '.join(nodes)}",
               f"echo {name}_done = 1", ".endc", ".end"]
    figures = spice.run(text + "\n".join(control) + "\n", folder, name=name)
    if figures.get(f"{name}_done") != 1:
        raise CharacteriseError(f"{name} did not finish")
    return spice.read_raw(Path(folder) / f"{name}.raw")


# Channel: through, own-pad and NEXT steps with the planned driver edge
def channel(header, cells, corner, vdd, folder):
    figures = planned.CORNERS[corner[:2]]
    sigma = figures["edge_ps"] * planned.EDGE_SIGMA * 1e-12
    centre = ORIGIN + figures["driver_ps"] * 1e-12
    stop = ORIGIN + (planned.STEP_POINTS + 4) * DT
    deck = "\n".join([
        "* Channel step responses", header, f".include {ROOT / 'spice' / 'channel.sp'}",
        f"Vs src 0 pwl({gaussian_edge_pwl(centre, sigma, 0.0, 1.0)})",
        "Rs src near 50",
        "Xch near far n1_near n1_far n2_near n2_far channel",
        "Rfar far 0 50", "Rn1n n1_near 0 50", "Rn1f n1_far 0 50", "Rn2n n2_near 0 50", "Rn2f n2_far 0 50",
        f".tran 0.5p {stop * 1e12:.1f}p", ""])
    waves = run_deck(deck, folder, "channel_steps", ["v(near)", "v(far)", "v(n1_near)", "v(n2_near)"])
    time = waves["time"]
    return {
        "through_step": on_grid(time, waves["v(far)"], ORIGIN),
        "next_step": on_grid(time, waves["v(n1_near)"], ORIGIN),
        "channel_echo_step": on_grid(time, waves["v(near)"], ORIGIN),
    }


def ties(code, width):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(width))


def with_replica_offset(cells):
    """Put the 20 mV threshold offset on the replica pre-driver's input NMOS."""
    match = re.search(r"(?ms)^\.subckt rep_predriver .*?^\.ends", cells)
    if not match:
        raise CharacteriseError("rep_predriver is missing from the cell netlists")
    body, count = re.subn(r"(?m)^((?:NM|M|N)1n\s.*)$", rf"\1 delvtrand={REPLICA_OFFSET}", match.group(0))
    if count != 1:
        raise CharacteriseError(f"expected one input device in rep_predriver, found {count}")
    return cells[:match.start()] + body + cells[match.end():]


def txfront_deck(header, cells, vdd, segments, delay_code, odd_level, odd_gain):
    stop = ORIGIN + (planned.STEP_POINTS + 8) * DT
    seg = " ".join(["vdd"] * segments + ["0"] * (16 - segments))
    codes = (f"0 0 {ties(delay_code, 4)} {ties(64, 7)} {ties(8, 4)} {ties(odd_level, 7)} {ties(odd_gain, 4)}")
    return "\n".join([
        "* Transmit front end step", header, cells,
        f".include {ROOT / 'spice' / 'txfront.sp'}", f".include {ROOT / 'spice' / 'channel.sp'}",
        ".subckt bench_inv a y vdd vss n=2",
        "Np y a vdd vdd pmos_lvt l=20n nfin={n}", "Nn y a vss vss nmos_lvt l=20n nfin={n}", ".ends",
        f"Vdd vdd 0 {vdd}", f"Vbench vb 0 {vdd}", "Ibias vb ibias 20u",
        f"Vin src 0 pwl(0 0 {ORIGIN * 1e12 - 40:.3f}p 0 {ORIGIN * 1e12 - 20:.3f}p {vdd})",
        "Xb1 src mid vb 0 bench_inv n=2", "Xb2 mid ser_out vb 0 bench_inv n=4",
        f"Xfront ser_out {seg} {codes} ibias pad ref_even ref_odd vdd 0 txfront",
        "Xch pad far n1_near n1_far n2_near n2_far channel",
        f"Vfar far_src 0 {FAR_PARK}", "Rfar far_src far 50",
        "Rn1n n1_near 0 50", "Rn1f n1_far 0 50", "Rn2n n2_near 0 50", "Rn2f n2_far 0 50",
        ".options method=gear reltol=1e-3",
        f".tran 0.5p {stop * 1e12:.1f}p", ""])


def txfront(header, cells, corner, vdd, folder):
    segments = planned.CORNERS[corner[:2]]["segments"]
    cells = with_replica_offset(cells)
    cases = {"middle": (8, 80, 8), "gain": (8, 64, 12), "early": (0, 64, 8), "late": (15, 64, 8)}
    nodes = ["v(ser_out)", "v(pad)", "v(ref_even)", "v(ref_odd)"]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(run_deck, txfront_deck(header, cells, vdd, segments, *codes), folder,
                                  f"txfront_{name}", nodes) for name, codes in cases.items()}
        waves = {name: job.result() for name, job in jobs.items()}

    # Origin at the serialiser output's mid-swing, as the model launches a bit
    middle = waves["middle"]
    time = middle["time"]
    origin = crossing(time, middle["v(ser_out)"], vdd / 2, after=ORIGIN - 60e-12)
    pad = middle["v(pad)"]
    before = time < origin - 20e-12
    low, high = pad[before].mean(), pad[time > time[-1] - 50e-12].mean()
    ohm = LINE_OHM * (vdd / (high - low) - 1.0)
    if not 20.0 < ohm < 200.0:
        raise CharacteriseError(f"driver output of {ohm:.1f} ohm is not credible")
    launch = vdd * LINE_OHM / (ohm + LINE_OHM)
    echo = (on_grid(time, pad, origin) - low) / (2.0 * launch)

    rep_load = planned.parameters(corner)[0]["rep_load_ohm"][0]
    rep_gain = rep_load / (ohm + rep_load)
    ref_even = middle["v(ref_even)"]
    base = ref_even[before].mean()
    replica = (on_grid(time, ref_even, origin) - base) / (2.0 * vdd * rep_gain)

    # Level step from the odd network at level 80, gain step and its pivot from one at gain 12
    after = time > time[-1] - 50e-12
    level_shift = middle["v(ref_odd)"] - ref_even
    level_step = 0.5 * (level_shift[before].mean() + level_shift[after].mean()) / 16.0
    rep_swing = ref_even[after].mean() - base
    gain_wave = waves["gain"]
    gain_before = gain_wave["time"] < origin - 20e-12
    gain_after = gain_wave["time"] > gain_wave["time"][-1] - 50e-12
    gain_shift = gain_wave["v(ref_odd)"] - gain_wave["v(ref_even)"]
    shift_low, shift_high = gain_shift[gain_before].mean(), gain_shift[gain_after].mean()
    gain_total = (shift_high - shift_low) / rep_swing
    if abs(gain_total) < 1e-3:
        raise CharacteriseError("the gain code does not move the reference")
    gain_step = gain_total / 4.0
    pivot = -shift_low / gain_total

    # Replica timing against the pad, each at the middle of its own swing
    def mid_time(wave, start):
        return crossing(wave["time"], wave["v(ref_even)"],
                        0.5 * (wave["v(ref_even)"][wave["time"] < start - 20e-12].mean()
                               + wave["v(ref_even)"][wave["time"] > wave["time"][-1] - 50e-12].mean()),
                        after=start)

    pad_time = crossing(time, pad, 0.5 * (low + high), after=origin)
    skew = (mid_time(middle, origin) - pad_time) * 1e12
    early = mid_time(waves["early"], origin)
    late = mid_time(waves["late"], origin)
    rep_step = (late - early) * 1e12 / 15.0
    return {
        "segment_ohm": [ohm * segments],
        "echo_step": echo,
        "replica_step": replica,
        "ref_base": [base],
        "level_step_mv": [level_step * 1e3],
        "gain_step": [gain_step],
        "gain_pivot_v": [pivot],
        "rep_skew_ps": [skew],
        "rep_step_ps": [rep_step],
    }


def dl_line(header, cells, corner, vdd, folder):
    """Delay of every code, from each binary bit and each thermometer step measured apart.

    The line adds the load of its binary cells (c0 to c3) to that of its thermometer
    segments (c4 to c6), so 13 codes give all 128. Code 127 is measured too, to check it.
    """
    stop = 2.5e-9
    codes = sorted(set(MEASURED_CODES) | {127})
    decks = []
    for part in (codes[: len(codes) // 2], codes[len(codes) // 2:]):
        lines = [f"* Deskew line, codes {part[0]} to {part[-1]}", header, cells,
                 f".include {ROOT / 'spice' / 'dl_line.sp'}",
                 ".subckt bench_inv a y vdd vss n=2",
                 "Np y a vdd vdd pmos_lvt l=20n nfin={n}", "Nn y a vss vss nmos_lvt l=20n nfin={n}", ".ends",
                 f"Vdd vdd 0 {vdd}", f"Vbench vb 0 {vdd}",
                 f"Vclk src 0 pulse(0 {vdd} 300p 20p 20p 3000p 6000p)",
                 "Xb1 src mid vb 0 bench_inv n=2", "Xb2 mid clk vb 0 bench_inv n=8"]
        nodes = ["v(clk)"]
        for code in part:
            lines.append(f"Xdl{code} clk out{code} outb{code} {ties(code, 7)} vdd 0 dl_line")
            lines.append(f"Cload{code} out{code} 0 2f")
            lines.append(f"Cloadb{code} outb{code} 0 2f")
            nodes.append(f"v(out{code})")
        lines += [".options method=gear reltol=1e-3", f".tran 0.5p {stop * 1e12:.0f}p", ""]
        decks.append((part, "\n".join(lines), nodes))
    measured = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [(part, pool.submit(run_deck, text, folder, f"dl_line_{part[0]}", nodes)) for part, text, nodes in decks]
        for part, job in jobs:
            waves = job.result()
            time = waves["time"]
            # One slow edge, so a delay longer than half a 6.4 GHz period cannot alias
            reference = crossing(time, waves["v(clk)"], vdd / 2, after=250e-12)
            for code in part:
                measured[code] = (crossing(time, waves[f"v(out{code})"], vdd / 2, after=reference)
                                  - reference) * 1e12
    delays = superpose(measured)
    say(f"dl_line: code 127 measured {measured[127]:.1f} ps, sum of parts {delays[127]:.1f} ps")
    return {"dl_delay_ps": delays}


MEASURED_CODES = [0, 1, 2, 4, 8] + [16 * step for step in range(1, 8)]


def superpose(measured):
    """Delay of each code from its binary bits and its thermometer part."""
    missing = [code for code in MEASURED_CODES if code not in measured]
    if missing:
        raise CharacteriseError(f"deskew codes {missing} were not measured")
    base = measured[0]
    delays = []
    for code in range(128):
        binary = sum(measured[1 << bit] - base for bit in range(4) if code >> bit & 1)
        thermometer = measured[code & 0x70] - base if code & 0x70 else 0.0
        delays.append(base + binary + thermometer)
    return delays


def _rising(time, value, level):
    value = np.asarray(value) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def samplers(header, cells, corner, vdd, folder):
    """Trip of line minus reference at both common modes, 20 mV on the even sampler's N input."""
    match = re.search(r"(?ms)^\.subckt sa_strongarm .*?^\.ends", cells)
    if not match:
        raise CharacteriseError("sa_strongarm is missing from the cell netlists")
    body, count = re.subn(r"(?m)^((?:NM|M|N)2\s.*)$", rf"\1 delvtrand={REPLICA_OFFSET}", match.group(0))
    if count != 1:
        raise CharacteriseError(f"expected one input device M2 in sa_strongarm, found {count}")
    cells = cells[:match.start()] + body + cells[match.end():]
    cycles, span = 48, 0.060
    period = 2 * UI
    result = {"low": None, "high": None}
    for name, level in (("low", 0.175), ("high", 0.525)):
        stop = 300e-12 + cycles * period
        deck = "\n".join([
            "* Sampler trip ramp", header, cells, f".include {ROOT / 'spice' / 'samplers.sp'}",
            f"Vdd vdd 0 {vdd}",
            f"Vclk clk 0 pulse(0 {vdd} 300p 15p 15p {(period / 2 - 15e-12) * 1e12:.3f}p {period * 1e12:.3f}p)",
            f"Vclkb clkb 0 pulse({vdd} 0 300p 15p 15p {(period / 2 - 15e-12) * 1e12:.3f}p {period * 1e12:.3f}p)",
            f"Vref ref 0 {level}",
            f"Vline line_src 0 pwl(0 {level - span / 2} 300p {level - span / 2} {stop * 1e12:.1f}p {level + span / 2})",
            "Rline line_src line 25",
            "Xsa line ref ref clk clkb de do vdd 0 samplers",
            "Cde de 0 1f", "Cdo do 0 1f",
            ".options method=gear reltol=1e-3",
            f".tran 0.5p {stop * 1e12:.1f}p", ""])
        waves = run_deck(deck, folder, f"sampler_{name}", ["v(line)", "v(de)", "v(do)", "v(clk)"])
        time = waves["time"]
        trips = []
        for output in ("v(de)", "v(do)"):
            rising = _rising(time, waves[output], vdd / 2)
            rising = rising[rising > 400e-12]
            if rising.size == 0:
                raise CharacteriseError(f"the {output} sampler never tripped at {level} V")
            trips.append(float(np.interp(rising[0] - period / 2, time, waves["v(line)"]) - level) * 1e3)
        result[name] = trips
    return {"sa_offset_low_mv": result["low"], "sa_offset_high_mv": result["high"],
            "sa_cm_low": [0.175], "sa_cm_high": [0.525]}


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


MEASURES = {"channel": channel, "txfront": txfront, "samplers": samplers, "dl_line": dl_line}


def characterise(corner_given, folder, only=None):
    header = spice.header(corner_given)
    corner, vdd = corner_of(header, corner_given)
    cells = cell_netlists()
    values, sources = {}, {}
    for level, (file_name, blocks) in SOURCES.items():
        if only and level not in only:
            continue
        path = ROOT / "spice" / file_name
        if not path.exists():
            say(f"{level} not characterised: spice/{file_name} is missing, blocks {', '.join(blocks)} stay planned")
            continue
        say(f"{level}: simulating at {corner}")
        measured = MEASURES[level](header, cells, corner, vdd, Path(folder) / level)
        for key, value in measured.items():
            values[key] = [float(number) for number in np.atleast_1d(value)]
        for block in blocks:
            sources[block] = "schematic"
        say(f"{level}: done")

    # The channel steps carry the planned driver edge until the driver itself is measured
    if "channel_echo_step" in values:
        echo = values.pop("channel_echo_step")
        values.setdefault("echo_step", echo)
    for block, reason in NOT_MEASURED.items():
        say(f"{block} not characterised: {reason}")
    return corner, values, sources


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
    print(f"blocks_characterised = {len(sources)}")
    print(f"blocks_planned = {len(planned.BLOCKS) - len(sources)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
