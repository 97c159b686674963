# Echo cancellation testbench
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned  # noqa: E402
from tools import echo, prbs, spice  # noqa: E402

UI = 78.125e-12
FIRST_EDGE = 300e-12
SOURCE_EDGE = 20e-12
LEAD_IN = [0, 0, 0, 0, 1, 1, 1, 1]
SEARCH_BITS = 24
FINAL_BITS = 64
REPLICA_OFFSET = 0.020
FAR_PARK = 0.35
RESET_CODES = {"rep_delay": 8, "level_even": 64, "gain_even": 8, "level_odd": 64, "gain_odd": 8}

# Search start at each process
# These are the codes that searches from the reset codes found. From them every search ended after two
# runs and found the same codes, where the reset codes took three runs at tt and ff and four at ss. A
# search that starts off its codes still steps on to wherever the errors lead it.
START_CODES = {
    "tt": {"rep_delay": 8, "level_even": 65, "gain_even": 6, "level_odd": 65, "gain_odd": 6},
    "ss": {"rep_delay": 8, "level_even": 71, "gain_even": 3, "level_odd": 72, "gain_odd": 3},
    "ff": {"rep_delay": 8, "level_even": 60, "gain_even": 9, "level_odd": 60, "gain_odd": 9},
}

# Expected errors per code for the first search step, from runs at tt
DELAY_SLOPE = 0.012
GAIN_SLOPE = 0.006
LEVEL_SLOPE = 0.002
MAX_SEARCH_RUNS = 10

# Skew runs: every edge class twice, after one bit and after four, rising and falling
SKEW_BITS = LEAD_IN + [0, 1, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1]
SKEW_CODES = (0, 8, 15)
LONG_RUN = 4

# Main segment 0 and its replica copy, whose output devices and currents the bench compares
DEVICE_WAVES = ("v(xfront.xseg0.o)", "v(xfront.xrep0.o_even)", "i(@r.xfront.xseg0.rs[i])",
                "i(@r.xfront.xrep0.rse[i])")


def say(text):
    print(f"echo: {text}", flush=True)


def with_replica_offset(cells):
    """Put the 20 mV threshold offset on the replica pre-driver's first NMOS."""
    match = re.search(r"(?ms)^\.subckt rep_predriver .*?^\.ends", cells)
    if not match:
        raise SystemExit("echo: rep_predriver is missing from the cell netlists")
    body, count = re.subn(r"(?m)^((?:NM|M|N)1n .*)$", rf"\1 delvtrand={REPLICA_OFFSET}", match.group(0))
    if count != 1:
        raise SystemExit(f"echo: expected one input device in rep_predriver, found {count}")
    return cells[:match.start()] + body + cells[match.end():]


def ties(width, code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(width))


def data_source(bits):
    points = ["0 0"]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            start = FIRST_EDGE + k * UI - SOURCE_EDGE / 2
            points.append(f"{start * 1e12:.3f}p {'{vdd}' if level else '0'}")
            points.append(f"{(start + SOURCE_EDGE) * 1e12:.3f}p {'{vdd}' if bit else '0'}")
            level = bit
    return " ".join(points)


def tail_ui(header):
    """UIs run after the last bit starts. Each doubling of the wire loads adds two, because the
    pad's delay behind the source reaches two UIs at ss (139 ps with unit loads)."""
    found = re.search(r"\.param\s+wscale\s*=\s*([0-9.]+)", header)
    wscale = float(found.group(1)) if found else 1.0
    return 1 + 2 * math.ceil(max(0.0, wscale - 1.0))


def deck(codes, bits, header, cells, count=14):
    segments = " ".join(["vdd"] * count + ["0"] * (16 - count))
    stop = FIRST_EDGE + (len(bits) + tail_ui(header)) * UI
    saved_devices = " ".join(name.replace("i(@", "@").replace("[i])", "[i]") for name in DEVICE_WAVES)
    return f"""Echo testbench: own driver and replica through the channel, far end parked
{header}
{cells}
.include {ROOT / 'spice' / 'txfront.sp'}
.include {ROOT / 'spice' / 'channel.sp'}

* Supplies and bias
Vsupply vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vdd ibias 20u

* Serial data behind two bench inverters
Vdata data_src 0 PWL({data_source(bits)})
Rdata data_src data_in {{100*rscale}}
Ndata1p data_mid data_in vbench vbench pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ndata1n data_mid data_in 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Ndata2p ser_out data_mid vbench vbench pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Ndata2n ser_out data_mid 0 0 nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=8.16e-7 pdej=8.16e-7
Cdata data_mid 0 {{1f*wscale}}
Cser ser_out 0 {{1f*wscale}}

* Driver, replica and reference networks
Xfront ser_out {segments} 0 0 {ties(4, codes['rep_delay'])}
+ {ties(7, codes['level_even'])} {ties(4, codes['gain_even'])}
+ {ties(7, codes['level_odd'])} {ties(4, codes['gain_odd'])}
+ ibias pad ref_even ref_odd vdd 0 txfront

* Channel, far end and neighbours parked at 0.35 V through 50 ohm
Xchannel pad far n1_near n1_far n2_near n2_far channel
Vpark park 0 {FAR_PARK}
Rfar far park 50
Rn1_near n1_near park 50
Rn1_far n1_far park 50
Rn2_near n2_near park 50
Rn2_far n2_far park 50

* Sampler inputs, 2 fins of gate on each side of each input pair
* Each load is an inverter, because a MOS capacitor with every terminal tied has no operating point at -40 C.
Nline_n pad_load pad 0 0 nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Nline_p pad_load pad vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.72e-7 pdej=2.72e-7
Neven_n even_load ref_even 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Neven_p even_load ref_even vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Nodd_n odd_load ref_odd 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7
Nodd_p odd_load ref_odd vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7

* The transient starts from zero with uic, because the operating point of the whole front end
* does not converge at -40 C. Every node settles before the first edge.
* Trapezoidal steps of at most 2 ps and a Newton tolerance of 0.1 mV, as in the lane deck
.options klu method=trap reltol=1e-3 vntol=1e-4
.save v(pad) v(ref_even) v(ref_odd) v(xfront.rep_even) v(vdd) {saved_devices}
.tran 1p {stop * 1e12:.0f}p 0 2p uic
.control
run
write waves.raw v(pad) v(ref_even) v(ref_odd) v(xfront.rep_even) v(vdd) {saved_devices}
.endc
.end
"""


class Run:
    def __init__(self, waves, bits):
        self.waves = waves
        self.time = waves["time"]
        self.pad = waves["v(pad)"]
        self.refs = {"even": waves["v(ref_even)"], "odd": waves["v(ref_odd)"]}
        self.rep = waves["v(xfront.rep_even)"]
        self.vdd = float(waves["v(vdd)"][-1])
        self.bits = bits
        self.settled = FIRST_EDGE + len(LEAD_IN) * UI
        self.pad_delay = echo.edge_delay(self.time, self.pad, (FAR_PARK + self.vdd / 2) / 2, bits, FIRST_EDGE, UI)
        self.rep_delay = echo.edge_delay(self.time, self.rep, self.vdd / 2, bits, FIRST_EDGE, UI)
        self.residuals = {}
        self.labels = {}
        first = len(LEAD_IN) + 1
        for name, parity in (("even", 0), ("odd", 1)):
            indices = [k for k in range(first, len(bits)) if k % 2 == parity]
            instants = [FIRST_EDGE + k * UI + self.pad_delay for k in indices]
            line = echo.sample(self.time, self.pad, instants)
            ref = echo.sample(self.time, self.refs[name], instants)
            self.residuals[name] = line - ref
            self.labels[name] = echo.histories(bits, indices)

    def crossings(self, wave):
        return echo.edge_times(self.time, wave, echo.centre(self.time, wave, self.settled), self.bits, FIRST_EDGE)

    def skews(self):
        """Replica-to-pad skew of each edge class, each waveform crossing its own centre."""
        return echo.skews_by_run(self.bits, self.crossings(self.pad), self.crossings(self.rep), LONG_RUN)

    def histories(self):
        """How far pad and replica each move with the run before an edge, behind the source edges."""
        nominal = [FIRST_EDGE + k * UI for k in range(1, len(self.bits)) if self.bits[k] != self.bits[k - 1]]
        return {name: echo.history(echo.skews_by_run(self.bits, nominal, self.crossings(wave), LONG_RUN))
                for name, wave in (("pad", self.pad), ("replica", self.rep))}

    def devices(self):
        """Replica output current against a quarter of the main segment's, and drain voltage against
        the main one's, at the ends of long high and low runs."""
        missing = [name for name in DEVICE_WAVES if name not in self.waves]
        if missing:
            raise echo.EchoError(f"waves lack {', '.join(missing)}")
        drain, replica_drain, current, replica_current = (self.waves[name] for name in DEVICE_WAVES)
        high, low = echo.settled_instants(self.bits, FIRST_EDGE, UI, self.pad_delay, LONG_RUN)
        figures = {}
        for state, instants in (("high", high), ("low", low)):
            def mean(wave):
                return float(np.mean(echo.sample(self.time, wave, instants)))
            main_drop, replica_drop = mean(drain), mean(replica_drain)
            if state == "high":
                main_drop, replica_drop = self.vdd - main_drop, self.vdd - replica_drop
            figures[f"current_{state}"] = echo.ratio(mean(current), mean(replica_current), 0.25)
            figures[f"drain_{state}"] = echo.ratio(main_drop, replica_drop)
        return figures

    def reference_delay(self, name):
        wave = self.refs[name]
        level = echo.centre(self.time, wave, self.settled)
        return echo.edge_delay(self.time, wave, level, self.bits, FIRST_EDGE, UI)

    def errors(self, name):
        return echo.errors(echo.history_means(self.residuals[name], self.labels[name]))


def simulate(codes, bits, header, cells, folder, name, count):
    spice.run(deck(codes, bits, header, cells, count), folder, name)
    waves = spice.read_raw(Path(folder) / "waves.raw")
    return Run(waves, bits)


def window(count):
    """The first stretch of PRBS7 in which each sampler sees every history at least twice."""
    sequence = prbs.prbs(7, 127) * 2
    first = len(LEAD_IN) + 1
    for offset in range(127):
        bits = LEAD_IN + sequence[offset:offset + count]
        covered = True
        for parity in (0, 1):
            labels = echo.histories(bits, [k for k in range(first, len(bits)) if k % 2 == parity])
            covered &= all(labels.count(history) >= 2 for history in echo.HISTORIES)
        if covered:
            return bits
    raise echo.EchoError(f"no {count}-bit stretch of PRBS7 covers every history")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "echo" / corner))
    header = spice.header(corner)
    cells = with_replica_offset(spice.cells())
    process = os.environ.get("SIGNOFF_PROCESS", corner[:2])
    if process not in planned.CORNERS:
        raise SystemExit(f"echo: no segment count for process {process}")
    segments = planned.CORNERS[process]["segments"]
    if process not in START_CODES:
        raise SystemExit(f"echo: no start codes for process {process}")
    codes = dict(START_CODES[process])
    count = [0]

    def run(bits):
        count[0] += 1
        result = simulate(codes, bits, header, cells, folder, f"run{count[0]:02d}", segments)
        return result

    # Search every code at once, because one run measures every error
    # The timing error follows the delay code, each gain error its own gain code and each level
    # error its own level code. At tt the secant steps reached the nearest codes in three runs
    # where bisections took fifteen.
    say(f"corner {corner}, {segments} segments, replica offset {REPLICA_OFFSET * 1e3:.0f} mV")
    searches = {"rep_delay": echo.CodeSearch(4, codes["rep_delay"], DELAY_SLOPE, True)}
    for name in ("even", "odd"):
        searches[f"gain_{name}"] = echo.CodeSearch(4, codes[f"gain_{name}"], GAIN_SLOPE, False)
        searches[f"level_{name}"] = echo.CodeSearch(7, codes[f"level_{name}"], LEVEL_SLOPE, False)
    while not all(search.done for search in searches.values()):
        if count[0] >= MAX_SEARCH_RUNS:
            open_codes = ", ".join(key for key, search in searches.items() if not search.done)
            raise echo.EchoError(f"{open_codes} not found in {MAX_SEARCH_RUNS} runs")
        for key, search in searches.items():
            codes[key] = search.code
        result = run(window(SEARCH_BITS))
        measured = {name: result.errors(name) for name in ("even", "odd")}
        errors = {"rep_delay": (measured["even"]["timing"] + measured["odd"]["timing"]) / 2}
        for name in ("even", "odd"):
            errors[f"gain_{name}"] = measured[name]["gain"]
            errors[f"level_{name}"] = measured[name]["level"]
        say(f"run {count[0]}: " + ", ".join(f"{key} {codes[key]} error {errors[key] * 1e3:+.1f} mV"
                                            for key in searches))
        for key, search in searches.items():
            if not search.done:
                search.record(errors[key])
    for key, search in searches.items():
        codes[key] = search.result
        if search.at_end:
            say(f"{key} ends at code {search.result}, an end of its range")

    # Residual at the own edge with the codes found
    result = run(window(FINAL_BITS))
    residual, sampler = echo.worst(result.residuals)
    for name in ("even", "odd"):
        worst_here, _ = echo.worst({name: result.residuals[name]})
        means = echo.history_means(result.residuals[name], result.labels[name])
        say(f"{name}: worst {worst_here * 1e3:.1f} mV, means by history "
            + ", ".join(f"{h} {m * 1e3:+.1f}" for h, m in means.items()))
        print(f"residual_{name}_mv = {worst_here * 1e3:.2f}")
    print(f"residual_mv = {residual * 1e3:.2f}")
    print(f"replica_skew_ps = {(result.rep_delay - result.pad_delay) * 1e12:.2f}")
    for name in ("even", "odd"):
        print(f"reference_skew_{name}_ps = {(result.reference_delay(name) - result.pad_delay) * 1e12:.2f}")
    print(f"pad_delay_ps = {result.pad_delay * 1e12:.2f}")
    print(f"bits_checked = {len(result.residuals['even']) + len(result.residuals['odd'])}")
    for key, value in codes.items():
        print(f"{key}_code = {value}")

    # Skew after one bit and after long runs at both ends and the middle of the delay range
    # The pad's own history here includes the far end's reflection, which the replica does not
    # follow, so the pad's and the replica's histories print apart.
    print(f"rep_delay_code_margin = {min(codes['rep_delay'], 15 - codes['rep_delay'])}")
    means = {}
    spreads = []
    devices = None
    for code in SKEW_CODES:
        count[0] += 1
        result = simulate(dict(codes, rep_delay=code), SKEW_BITS, header, cells, folder, f"skew{code:02d}", segments)
        skews = result.skews()
        for key, value in skews.items():
            print(f"skew_{key}_code{code}_ps = {value * 1e12:.2f}")
        spreads.append(echo.spread(skews.values()))
        means[code] = float(np.mean(list(skews.values())))
        print(f"skew_spread_code{code}_ps = {spreads[-1] * 1e12:.2f}")
        say(f"rep_delay {code}: skew {means[code] * 1e12:+.2f} ps, spread {spreads[-1] * 1e12:.2f} ps")
        if code == RESET_CODES["rep_delay"]:
            devices = result.devices()
            for name, value in result.histories().items():
                print(f"{name}_history_ps = {value * 1e12:.2f}")
    print(f"skew_spread_ps = {max(spreads) * 1e12:.2f}")
    zero = echo.zero_code(list(means), list(means.values()))
    print(f"skew_zero_code = {zero:.2f}")
    print(f"skew_code_margin = {min(zero, 15 - zero):.2f}")

    # Replica output devices against the main segment's
    for key, value in devices.items():
        print(f"replica_{key}_ratio = {value:.3f}")
    print(f"segments = {segments}")
    print(f"runs = {count[0]}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    say(f"worse sampler {sampler}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, echo.EchoError) as failure:
        print(f"echo: failed: {failure}", file=sys.stderr)
        sys.exit(1)
