#!/usr/bin/env python3
# Deskew line delay of every code
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import spice  # noqa: E402
from tools import deskew_meas  # noqa: E402

PERIOD = 156.25e-12
CODES = list(range(128))
START_PERIODS = 8
HOLD_PERIODS = {"tt": 7, "ss": 9, "ff": 6}


def log(text):
    print(f"deskew: {text}", flush=True)


def code_sources(change_times, edge=20e-12):
    codes = CODES
    lines = []
    for bit in range(7):
        points = ["0 0"]
        level = 0
        for code, time in zip(codes, change_times):
            wanted = (code >> bit) & 1
            if wanted != level:
                points.append(f"{time:.4e} {level}*vdd")
                points.append(f"{time + edge:.4e} {wanted}*vdd")
                level = wanted
        values = " ".join(f"{p.split()[0]} {{{p.split()[1]}}}" if "*" in p else p for p in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({values})")
        lines.append(f"rcode{bit} code{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def deck(corner, change_times, stop):
    return f"""* Deskew line, every code
{spice.header(corner)}
{spice.cells()}
{(ROOT / 'spice' / 'dl_line.sp').read_text()}
vdd vdd 0 {{vdd}}
vdut vdd vline 0

* Forwarded clock through 200 ohm and two inverters
vclk src 0 pulse(0 {{vdd}} 50p 20p 20p 58.125p {PERIOD:.5e})
rclk src clk1 {{200*rscale}}
Np1 clk2 clk1 vdd vdd pmos_lvt l=20n nfin=4
Nn1 clk2 clk1 0 0 nmos_lvt l=20n nfin=4
Np2 in clk2 vdd vdd pmos_lvt l=20n nfin=4
Nn2 in clk2 0 0 nmos_lvt l=20n nfin=4
Cwin in 0 {{1f*wscale}}

* Code from the logic
{code_sources(change_times)}

* Line
Xdut in clk_rx clk_rxb c0 c1 c2 c3 c4 c5 c6 vline 0 dl_line

* Two samplers and the demultiplexer clock buffer on each output
Np3 l1 clk_rx vdd vdd pmos_lvt l=20n nfin=10
Nn3 l1 clk_rx 0 0 nmos_lvt l=20n nfin=10
Np4 l2 clk_rxb vdd vdd pmos_lvt l=20n nfin=10
Nn4 l2 clk_rxb 0 0 nmos_lvt l=20n nfin=10
Cl1 clk_rx 0 {{5f*wscale}}
Cl2 clk_rxb 0 {{5f*wscale}}

* Gear integration, because trapezoidal steps stall on the bench inverters at ff
.options method=gear
.save v(in) v(clk_rx) v(clk_rxb) i(vdut)
.tran 1p {stop:.4e} 0 2p
.meas tran idut avg i(vdut) from={change_times[0]:.4e} to={stop:.4e}
.control
run
write deskew.raw v(in) v(clk_rx) v(clk_rxb)
.endc
.end
"""


def main():
    corner = os.environ.get("SIGNOFF_CORNER", sys.argv[1] if len(sys.argv) > 1 else "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "deskew" / corner))
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 0.70, "ss": 0.665, "ff": 0.735}[corner[:2]]))
    hold = HOLD_PERIODS[corner[:2]] * PERIOD

    # Code changes half a period after an input rising edge
    first_rise = 50e-12 + 10e-12
    change_times = [first_rise + (START_PERIODS + 0.5) * PERIOD + code * hold for code in range(len(CODES))]
    change_times[0] = 0.0
    stop = first_rise + (START_PERIODS + 0.5) * PERIOD + len(CODES) * hold

    log(f"corner {corner}, {len(CODES)} codes, {hold * 1e12:.0f} ps a code, {stop * 1e9:.1f} ns")
    figures = spice.run(deck(corner, change_times, stop), folder, name="deskew")
    if "idut" not in figures:
        raise spice.SpiceError("supply current measure missing")
    wave = spice.read_raw(folder / "deskew.raw")
    time = wave["time"]
    level = vdd / 2
    input_rises = deskew_meas.crossings(time, wave["v(in)"], level)
    rx_rises = deskew_meas.crossings(time, wave["v(clk_rx)"], level)
    rx_falls = deskew_meas.crossings(time, wave["v(clk_rx)"], level, rising=False)
    rxb_rises = deskew_meas.crossings(time, wave["v(clk_rxb)"], level)
    log(f"{input_rises.size} input edges, {rx_rises.size} clk_rx edges")

    # The first code settles for START_PERIODS, every later one for one and a half periods,
    # because the decoder and the enable inverters take about a period at ss
    launches = [START_PERIODS * PERIOD] + [t + 1.5 * PERIOD for t in change_times[1:]]
    deadlines = list(change_times[1:]) + [stop]
    delays = deskew_meas.code_delays(input_rises, rx_rises, launches, deadlines)
    result = deskew_meas.summary(delays)

    # Duty cycle and complement skew of the edges launched under each code
    duties, skews = [], []
    for launch, deadline, delay in zip(launches, deadlines, delays):
        first = launch + delay - 0.1 * PERIOD
        rises = rx_rises[(rx_rises >= first) & (rx_rises < deadline)]
        falls = rx_falls[(rx_falls >= first) & (rx_falls < deadline)]
        duties.append(deskew_meas.duty(rises, falls))
        for fall in falls:
            nearest = rxb_rises[np.argmin(np.abs(rxb_rises - fall))]
            skews.append(nearest - fall)

    for index, code in enumerate(CODES):
        log(f"code {code:3d} delay {delays[index] * 1e12:8.2f} ps duty {duties[index] * 100:5.1f} %")
    if result["nonmonotonic"]:
        log(f"codes that step backwards: {result['nonmonotonic']}")
    print(f"step_ps = {result['step'] * 1e12:.3f}")
    print(f"range_ps = {result['range'] * 1e12:.2f}")
    print(f"delay_min_ps = {delays[0] * 1e12:.2f}")
    print(f"nonmonotonic_codes = {len(result['nonmonotonic'])}")
    print(f"duty_min_pct = {min(duties) * 100:.2f}")
    print(f"duty_max_pct = {max(duties) * 100:.2f}")
    print(f"complement_skew_ps = {max(skews, key=abs) * 1e12:.2f}")
    print(f"power_uw = {figures['idut'] * vdd * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, deskew_meas.MeasureError, OSError, KeyError) as error:
        print(f"deskew: FAIL {error}", flush=True)
        sys.exit(1)
