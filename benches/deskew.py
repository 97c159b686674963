#!/usr/bin/env python3
# Deskew line delay of every code
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import spice  # noqa: E402
from tools import deskew_meas  # noqa: E402

PERIOD = 156.25e-12
CODES = list(range(128))
LAST_CODE = 127
# The first code is measured on the second input edge, so that the edge ahead of it runs at
# the same code, as for every later code
START_PERIODS = 1

# Average the supply current from the third input edge on. The line is still filling then, so
# the figure depends on this start.
POWER_START = 2 * PERIOD
HOLD_PERIODS = 2
FIRST_RISE = 50e-12
FIRST_CROSSING = 60e-12
CLOCK_SHARPNESS = 3.42
CODE_START = 10e-12
WORKERS = int(os.environ.get("DESKEW_WORKERS", "2"))

# Integration. Against gear at 0.5 ps, delays read 1.2 to 2.4 ps long at a 2 ps step and
# 4 to 5 ps long at 3 ps, while the steps between codes stay within about 0.1 ps at 2 ps.
# Trapezoidal steps of 4 ps stall. A Newton tolerance of 0.1 mV took 12 % fewer iterations and
# moved no delay by more than 0.013 ps. The power-up run keeps the default, because at ff it
# stopped there with a timestep too small.
METHOD = "trap"
VNTOL = 1e-4
MAX_STEP = 2e-12
PRINT_STEP = 5e-12

# Power-up run, which also times the slowest code. The first probe edge waits for the disturbance
# of the supply ramp to leave the line: at ss it was still in the last cells at 700 ps.
RAMP = 100e-12
PROBE_RISE = 1.1e-9
PROBE_WINDOW = 1.5e-9
PROBE_STEP = 2e-12
QUIET = 200e-12

# Margin in periods behind the search window of the last edge of a run. The input edge comes
# about 26 ps after its launch instant.
TAIL_MARGIN = 0.3

# One run for each setting of the thermometer bits c6..c4, so that a code change inside a run
# only reaches the two binary cells at the input. A new code is then launched half a period
# after the change while the previous edge is still in the thermometer cells. The codes go up
# one at a time, because an edge that follows a large delay jump closely is slowed by the
# edge before it.
# Fewer, longer runs do not pay. A thermometer change moved the settling edge of a code still in
# the line by up to 0.05 ps at ss, even beyond the switched segment, and waiting for the line to
# clear before the change costs about as much as the start and tail of a run.
RUNS = [list(range(segment * 16, segment * 16 + 16)) for segment in range(8)]
LINE_CELLS = 16


def log(text):
    print(f"deskew: {text}", flush=True)


def code_sources(codes, change_times, edge=20e-12, first=0):
    lines = []
    for bit in range(7):
        level = (first >> bit) & 1
        points = [f"0 {{{level}*vdd}}"]
        for code, time in zip(codes, change_times):
            wanted = (code >> bit) & 1
            if wanted != level:
                points.append(f"{time:.4e} {{{level}*vdd}}")
                points.append(f"{time + edge:.4e} {{{wanted}*vdd}}")
                level = wanted
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def clock_source():
    """Forwarded clock with smooth edges 16 ps from 10 % to 90 %, crossing half supply at 60 ps.

    A behavioural source is used because ngspice cuts the step tenfold and drops to first order
    at every corner of a pulse source, which added 15 % to the time points here.
    """
    return (f"bclk src 0 v={{vdd}}*(0.5+0.5*tanh({CLOCK_SHARPNESS}*"
            f"sin(2*pi*(time-{FIRST_CROSSING:.4e})/{PERIOD:.5e})))")


def hold_periods(wscale=1.0):
    """Periods between code changes. With doubled wire loads at ss the falling edge takes more
    than a period to leave the binary cells, so a change then waits one period more."""
    return HOLD_PERIODS + (1 if wscale > 1.0 else 0)


def probe_rise(wscale=1.0):
    """First probe edge. Heavier wire loads slow the line, and the disturbance of the supply ramp
    must have left it before the probe pulses enter."""
    return PROBE_RISE * max(1.0, wscale)


def probe_source(wscale=1.0):
    """Two clock pulses, the second of them timed, then the input rests low."""
    points = ["0 0"]
    for pulse in range(2):
        rise = probe_rise(wscale) + pulse * PERIOD
        points += [f"{rise:.4e} 0", f"{rise + 20e-12:.4e} {{vdd}}",
                   f"{rise + 78.125e-12:.4e} {{vdd}}", f"{rise + 98.125e-12:.4e} 0"]
    return f"vclk src 0 pwl({' '.join(points)})"


def circuit(codes, change_times, clock=None, supply="{vdd}", first=0):
    return f"""{spice.header(os.environ.get("SIGNOFF_CORNER", "tt"))}
{spice.cells()}
{(ROOT / 'spice' / 'dl_line.sp').read_text()}
vdd vdd 0 {supply}
vdut vdd vline 0

* Forwarded clock through 200 ohm and two inverters
{clock or clock_source()}
rclk src clk1 {{200*rscale}}
Np1 clk2 clk1 vdd vdd pmos_lvt l=20n nfin=4
Nn1 clk2 clk1 0 0 nmos_lvt l=20n nfin=4
Np2 in clk2 vdd vdd pmos_lvt l=20n nfin=4
Nn2 in clk2 0 0 nmos_lvt l=20n nfin=4
Cwin in 0 {{1f*wscale}}

* Code from the logic
{code_sources(codes, change_times, first=first)}

* Line
Xdut in clk_rx clk_rxb c0 c1 c2 c3 c4 c5 c6 vline 0 dl_line

* Two samplers and the demultiplexer clock buffer on each output
Np3 l1 clk_rx vdd vdd pmos_lvt l=20n nfin=10
Nn3 l1 clk_rx 0 0 nmos_lvt l=20n nfin=10
Np4 l2 clk_rxb vdd vdd pmos_lvt l=20n nfin=10
Nn4 l2 clk_rxb 0 0 nmos_lvt l=20n nfin=10
Cl1 clk_rx 0 {{5f*wscale}}
Cl2 clk_rxb 0 {{5f*wscale}}
"""


def integration(method, vntol=None):
    tolerance = f" vntol={vntol:g}" if vntol else ""
    return f".options method={method}{tolerance}"


def tran(stop, step, extra=""):
    return f".tran {PRINT_STEP * 1e12:g}p {stop:.4e} 0 {step * 1e12:g}p{extra}"


def wire_scale():
    """The wire-load scale that the corner's header sets, 1 when it sets none."""
    found = re.search(r"\.param\s+wscale\s*=\s*([0-9.]+)", spice.header(os.environ.get("SIGNOFF_CORNER", "tt")))
    return float(found.group(1)) if found else 1.0


def probe_stop(wscale=1.0):
    """End of the power-up run. Heavier wire loads stretch the window for code 127's two pulses,
    because at ss with doubled loads neither pulse left the line within 1.5 ns."""
    return probe_rise(wscale) + PERIOD + PROBE_WINDOW * max(1.0, wscale)


def probe_deck():
    return f"""* Deskew line, power-up at code {LAST_CODE}
{circuit([LAST_CODE], [CODE_START], probe_source(wire_scale()), f"pwl(0 0 {RAMP:.4e} {{vdd}})")}

* Ramp the supply from zero, because the operating point can fail to converge at cold corners.
* Gear is enough to size the runs, and trapezoidal steps of 4 ps stall here. Gear at 4 ps stopped
* with a timestep too small at ff, where 3 ps, 2 ps and KLU at 4 ps did not. With the second stage
* of each cell at 4 fins and the pulse restores, gear at 3 ps stopped so at tt and ff with unit and
* doubled wire loads, and trapezoidal steps of 3 ps at ff; gear at 2 ps ran at all six.
{integration("gear")}
.save all
{tran(probe_stop(wire_scale()), PROBE_STEP, " uic")}
.control
run
write probe.raw
quit
.endc
.end
"""


def deck(codes, change_times, stop, state=""):
    return f"""* Deskew line, codes {min(codes)} to {max(codes)}
{circuit(codes, change_times, first=LAST_CODE)}
* Start from the end of the power-up run without an operating point, which fails at cold corners
{state}

{integration(METHOD, VNTOL)}
.save v(in) v(xdut.a2) v(xdut.b2) v(clk_rx) v(clk_rxb) i(vdut)
{tran(stop, MAX_STEP, " uic")}
.meas tran idut avg i(vdut) from={POWER_START:.4e} to={stop:.4e}
* Quit after the write, because batch mode would run the transient a second time
.control
run
write deskew.raw v(in) v(xdut.a2) v(xdut.b2) v(clk_rx) v(clk_rxb)
quit
.endc
.end
"""


def initial_conditions(values):
    """Initial condition lines for every circuit node of a state read from a raw file."""
    lines = []
    for name, value in values.items():
        if not name.startswith("v(") or "#" in name:
            continue
        if value.size != 1 or not np.isfinite(value[0]):
            raise spice.SpiceError(f"solved state of {name} is not one finite value")
        lines.append(f".ic {name}={value[0]:.6g}")
    if not any(line.startswith(".ic v(xdut.xout.") for line in lines):
        raise spice.SpiceError("solved state holds no node of the line's latch")
    return "\n".join(lines)


def final_state(wave):
    """The last time point of every node voltage, named as an initial condition takes it."""
    state = {}
    for name, value in wave.items():
        if name == "time" or name.startswith("i(") or "#" in name:
            continue
        label = name if name.startswith("v(") else f"v({name})"
        state[label] = value[-1:]
    return state


def probe_delay(time, source, output, level, stop):
    """Delay of the second probe pulse at the output, and a check that the line is at rest.

    The latch can power up in either state, so the first pulse brings it to a known state
    and the second is timed. Whatever the starting state, the output falls exactly twice
    after the first input edge, and the second pulse rises between those two falls.
    """
    rises = deskew_meas.crossings(time, source, level)
    falls = deskew_meas.crossings(time, source, level, rising=False)
    if rises.size != 2 or falls.size != 2:
        raise deskew_meas.MeasureError(f"probe input has {rises.size} rises and {falls.size} "
                                       "falls, not 2 of each")
    out_rises = deskew_meas.crossings(time, output, level)
    out_falls = deskew_meas.crossings(time, output, level, rising=False)
    early = np.concatenate([out_rises, out_falls])
    if np.any((early > rises[0] - QUIET) & (early < rises[0])):
        raise deskew_meas.MeasureError("output still moves from the power-up when the first "
                                       "probe pulse starts")
    out_rises = out_rises[out_rises > rises[0]]
    out_falls = out_falls[out_falls > rises[0]]
    if out_falls.size != 2:
        raise deskew_meas.MeasureError(
            f"code {LAST_CODE} gave {out_falls.size} output falls within {stop - rises[0]:.3g} s "
            "of the first probe pulse, not 2")
    timed = out_rises[(out_rises > out_falls[0]) & (out_rises < out_falls[1])]
    if timed.size != 1 or timed[0] <= rises[1]:
        raise deskew_meas.MeasureError(f"code {LAST_CODE} gave {timed.size} output rises for "
                                       "the second probe pulse, not 1")
    if out_falls[1] > stop - QUIET or output[-1] > level:
        raise deskew_meas.MeasureError(f"output of code {LAST_CODE} is not at rest by the end "
                                       f"of the power-up run at {stop:.4g} s")
    return float(timed[0] - rises[1])


def cell_pulses(wave, vdd):
    """Width of the narrower probe pulse after the splitter and after each cell of both lines, 0 where one was lost.

    The rising-edge line carries a pulse from each input rise and the falling-edge line one
    from each input fall, so each node is watched from the first such edge to the run's end.
    """
    time, level = wave["time"], vdd / 2
    widths = {}
    for line, rising in (("a", True), ("b", False)):
        starts = deskew_meas.crossings(time, wave["v(in)"], level, rising=rising)
        if starts.size != 2:
            raise deskew_meas.MeasureError(f"probe input has {starts.size} edges for line {line}, not 2")
        nodes = [f"v(xdut.{line}{node})" for node in range(LINE_CELLS + 1)]
        missing = [node for node in nodes if node not in wave]
        if missing:
            raise deskew_meas.MeasureError(f"the probe run saved no {', '.join(missing)}")
        found = [deskew_meas.pulse_widths(time, wave[node], level, starts[0], time[-1]) for node in nodes]
        widths[line] = [min(pulses + [0.0] * (2 - len(pulses))) if len(pulses) <= 2 else None
                        for pulses in found]
        if None in widths[line]:
            raise deskew_meas.MeasureError(f"a node of line {line} carries more than the two probe pulses")
    return widths


def power_up(folder, vdd):
    """Initial conditions of the line at rest at code 127, the delay of that code and its pulse widths."""
    _, cpu = spice.run_timed(probe_deck(), folder, name="probe")
    wave = spice.read_raw(folder / "probe.raw")

    # Log the pulse widths first, so that a pulse lost in the line shows where it went
    widths = cell_pulses(wave, vdd)
    for line, name in (("a", "rising"), ("b", "falling")):
        log(f"code {LAST_CODE} {name}-edge line, pulse width after the splitter and each cell (ps): "
            + " ".join(f"{width * 1e12:.1f}" for width in widths[line]))
    delay = probe_delay(wave["time"], wave["v(in)"], wave["v(clk_rx)"], vdd / 2, probe_stop(wire_scale()))
    return initial_conditions(final_state(wave)), delay, cpu, widths


def schedule(codes, slowest):
    """Code change times, 20 ps before an input falling edge, and the stop after the search
    window for the last code's second edge, for a line whose slowest code takes the given
    delay. The first code is applied before the first input edge and counts as changed half a
    period before its measured edge."""
    if not np.isfinite(slowest) or slowest <= 0:
        raise ValueError(f"slowest delay {slowest!r} cannot size a run")
    hold = hold_periods(wire_scale())
    change_times = [FIRST_RISE + (START_PERIODS - 0.5 + hold * index) * PERIOD
                    for index in range(len(codes))]
    tail = 0.5 + 1 + slowest / PERIOD + 0.25 + TAIL_MARGIN
    return change_times, change_times[-1] + tail * PERIOD


def measure_chunk(codes, folder, vdd, slowest, state=""):
    if len({code >> 4 for code in codes}) != 1:
        raise ValueError(f"codes {codes} change the thermometer bits inside a run")
    change_times, stop = schedule(codes, slowest)

    # Leave code 127 of the power-up state before the first input edge
    applied = [CODE_START] + change_times[1:]
    figures, cpu = spice.run_timed(deck(codes, applied, stop, state), folder, name="deskew")
    if "idut" not in figures:
        raise spice.SpiceError(f"{folder}: supply current measure missing")
    wave = spice.read_raw(folder / "deskew.raw")
    time = wave["time"]
    level = vdd / 2
    input_rises = deskew_meas.crossings(time, wave["v(in)"], level)
    input_falls = deskew_meas.crossings(time, wave["v(in)"], level, rising=False)
    rising_leads = deskew_meas.crossings(time, wave["v(xdut.a2)"], level)
    falling_leads = deskew_meas.crossings(time, wave["v(xdut.b2)"], level)
    rx_rises = deskew_meas.crossings(time, wave["v(clk_rx)"], level)
    rx_falls = deskew_meas.crossings(time, wave["v(clk_rx)"], level, rising=False)
    rxb_rises = deskew_meas.crossings(time, wave["v(clk_rxb)"], level)
    rxb_falls = deskew_meas.crossings(time, wave["v(clk_rxb)"], level, rising=False)
    if wave["v(clk_rx)"][0] > level or rx_rises[0] < input_rises[0]:
        raise deskew_meas.MeasureError(f"{folder}: output not low until the first input edge")

    # Measure the first edge launched after each change
    launches = [t + 0.5 * PERIOD for t in change_times]
    delays = deskew_meas.code_delays(input_rises, rx_rises, launches, [stop] * len(codes))

    # Check that both measured edges left the binary cells before the next change. Each rides
    # the leading edge of its own pulse, and the trailing edges set no instant.
    for launch, change in zip(launches, change_times[1:]):
        start = input_rises[input_rises >= launch][0]
        deskew_meas.next_edge(rising_leads, start, change)
        fall = deskew_meas.next_edge(input_falls, start, change)
        deskew_meas.next_edge(falling_leads, fall, change)

    # Check that the run reaches the second edge of the last code, and its settling
    start = input_rises[input_rises >= launches[-1] + PERIOD][0]
    settle = deskew_meas.last_arrival(rx_rises, start + delays[-1], PERIOD / 4, stop) \
        - start - delays[-1]

    # Duty cycle of each measured pulse, skew of the complement at its fall, and the odd
    # sampler's instant against the even one's
    duties, skews, offsets, input_duties = [], [], [], []
    for launch, delay in zip(launches, delays):
        start = input_rises[input_rises >= launch][0]
        rise = deskew_meas.nearest(rx_rises, start + delay, PERIOD / 4)
        fall = deskew_meas.next_edge(rx_falls, rise, stop)
        duties.append((fall - rise) / PERIOD)
        skews.append(deskew_meas.nearest(rxb_rises, fall, PERIOD / 4) - fall)
        offsets.append(deskew_meas.instant_offset(rx_rises, rx_falls, rxb_rises, rxb_falls,
                                                  rise, PERIOD))
        input_duties.append((deskew_meas.next_edge(input_falls, start, stop) - start) / PERIOD)

    # Back into code order
    order = np.argsort(codes)
    return {"codes": np.array(codes)[order], "delays": np.asarray(delays)[order],
            "settle": settle, "duties": np.array(duties)[order], "skews": np.array(skews)[order],
            "offsets": np.array(offsets)[order], "input_duties": np.array(input_duties)[order],
            "power": figures["idut"] * vdd, "cpu": cpu, "points": time.size, "length": stop}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", sys.argv[1] if len(sys.argv) > 1 else "tt")
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "deskew" / corner)).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 0.70, "ss": 0.665, "ff": 0.735}[corner[:2]]))
    if sorted(code for codes in RUNS for code in codes) != CODES:
        raise ValueError("the runs do not cover every code exactly once")

    # Power up once for every run
    state, slowest, cpu, widths = power_up(folder / "probe", vdd)
    log(f"powered up in {cpu:.1f} CPU s, code {LAST_CODE} delay {slowest * 1e12:.1f} ps")

    # Run side by side, one ngspice thread each
    log(f"corner {corner}, {len(CODES)} codes in {len(RUNS)} runs on {WORKERS} workers")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(measure_chunk, codes, folder / f"codes{min(codes):03d}", vdd,
                            slowest, state) for codes in RUNS]
        results = []
        for codes, job in zip(RUNS, jobs):
            result = job.result()
            results.append(result)
            log(f"codes {min(codes)} to {max(codes)} done: {result['length'] * 1e9:.2f} ns, "
                f"{result['points']} time points, {result['cpu']:.1f} CPU s")
    results.sort(key=lambda result: result["codes"][0])
    if not np.array_equal(np.concatenate([result["codes"] for result in results]), CODES):
        raise deskew_meas.MeasureError("codes missing from the results")

    delays = np.concatenate([result["delays"] for result in results])
    settle = np.array([result["settle"] for result in results])
    duties = np.concatenate([result["duties"] for result in results])
    skews = np.concatenate([result["skews"] for result in results])
    offsets = np.concatenate([result["offsets"] for result in results])
    input_duties = np.concatenate([result["input_duties"] for result in results])
    power = np.mean([result["power"] for result in results])
    if delays.size != len(CODES):
        raise deskew_meas.MeasureError(f"{delays.size} delays for {len(CODES)} codes")
    summary = deskew_meas.summary(delays)

    for code in CODES:
        log(f"code {code:3d} delay {delays[code] * 1e12:8.3f} ps duty {duties[code] * 100:6.2f} % "
            f"odd instant {offsets[code] * 1e12:+6.2f} ps")
    if summary["nonmonotonic"]:
        log(f"codes that step backwards: {summary['nonmonotonic']}")
    print(f"step_ps = {summary['step'] * 1e12:.3f}")
    print(f"range_ps = {summary['range'] * 1e12:.2f}")
    print(f"delay_min_ps = {delays[0] * 1e12:.2f}")
    print(f"nonmonotonic_codes = {len(summary['nonmonotonic'])}")
    print(f"settle_ps = {np.max(np.abs(settle)) * 1e12:.3f}")
    print(f"duty_min_pct = {np.min(duties) * 100:.2f}")
    print(f"duty_max_pct = {np.max(duties) * 100:.2f}")
    print(f"complement_skew_ps = {skews[np.argmax(np.abs(skews))] * 1e12:.2f}")
    print(f"odd_offset_ps = {offsets[np.argmax(np.abs(offsets))] * 1e12:.2f}")
    print(f"odd_offset_min_ps = {np.min(offsets) * 1e12:.2f}")
    print(f"odd_offset_max_ps = {np.max(offsets) * 1e12:.2f}")
    print(f"sampling_duty_min_pct = {(0.5 + np.min(offsets) / PERIOD) * 100:.2f}")
    print(f"sampling_duty_max_pct = {(0.5 + np.max(offsets) / PERIOD) * 100:.2f}")
    print(f"input_duty_pct = {np.mean(input_duties) * 100:.2f}")
    print(f"pulse_127_start_ps = {min(widths['a'][0], widths['b'][0]) * 1e12:.2f}")
    print(f"pulse_127_end_ps = {min(widths['a'][-1], widths['b'][-1]) * 1e12:.2f}")
    print(f"pulse_127_loss_per_cell_ps = "
          f"{max((line[0] - line[-1]) / LINE_CELLS for line in widths.values()) * 1e12:.3f}")

    # Offset that the line adds to the input clock's own duty error
    added = offsets - (input_duties - 0.5) * PERIOD
    print(f"line_offset_min_ps = {np.min(added) * 1e12:.2f}")
    print(f"line_offset_max_ps = {np.max(added) * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, deskew_meas.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"deskew: FAIL {error}", flush=True)
        sys.exit(1)
