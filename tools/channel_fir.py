#!/usr/bin/env python3
# Channel pulse responses for the model
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import channel, spice  # noqa: E402

UI = 78.125e-12
COLUMNS = ("through", "next_first", "next_second", "near_pad", "reflection")


def deck(netlist, ui, edge, stop, step):
    pulse = f"pwl(0 0 {edge:.6g} 1 {ui:.6g} 1 {ui + edge:.6g} 0)"
    return f"""Channel pulse responses
{netlist}

* Victim driven at the near end
Va sa 0 {pulse}
Rsa sa an 50
Xa an af a1n a1f a2n a2f channel
Raf af 0 50
Ra1n a1n 0 50
Ra1f a1f 0 50
Ra2n a2n 0 50
Ra2f a2f 0 50

* First neighbour driven at the near end
Vc sc 0 {pulse}
Rsc sc c1n 50
Xc cn cf c1n c1f c2n c2f channel
Rcn cn 0 50
Rcf cf 0 50
Rc1f c1f 0 50
Rc2n c2n 0 50
Rc2f c2f 0 50

* Second neighbour driven at the near end
Vd sd 0 {pulse}
Rsd sd d2n 50
Xd dn df d1n d1f d2n d2f channel
Rdn dn 0 50
Rdf df 0 50
Rd1n d1n 0 50
Rd1f d1f 0 50
Rd2f d2f 0 50

.control
set wr_vecnames
set wr_singlescale
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata pulses.txt v(sa) v(af) v(cn) v(dn) v(an)
.endc
.end
"""


def pulse_responses(netlist, folder, ui=UI, points=16, length=24, edge=10e-12, step=0.5e-12):
    """Sampled responses to one UI of 1 V open circuit behind 50 ohm, every port in 50 ohm."""
    folder = Path(folder)
    stop = length * ui
    print(f"simulating {length} UI of pulse responses in {folder}")
    spice.run(deck(netlist, ui, edge, stop, step), folder, name="channel_fir")
    time, waves = channel.read_table(folder / "pulses.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise channel.ChannelError(f"the transient stopped at {time[-1]:g} s")
    samples = np.arange(length * points) * ui / points

    def sampled(name):
        return np.interp(samples, time, channel.column(waves, name, folder))

    source = sampled("v(sa)")
    near = sampled("v(an)")
    responses = {
        "through": sampled("v(af)"),
        "next_first": sampled("v(cn)"),
        "next_second": sampled("v(dn)"),
        "near_pad": near,
        "reflection": near - source / 2,
    }
    return samples, responses


def write_csv(path, samples, responses):
    header = "time_ps," + ",".join(COLUMNS)
    rows = np.column_stack([samples * 1e12] + [responses[name] for name in COLUMNS])
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel's pulse responses for the model.")
    parser.add_argument("folder", help="folder for the CSV file and the run")
    parser.add_argument("--netlist", default="spice/channel.sp", help="file with the channel subcircuit")
    parser.add_argument("--length", type=int, default=24, help="response length in UI")
    parser.add_argument("--points", type=int, default=16, help="samples a UI")
    parser.add_argument("--edge", type=float, default=10e-12, help="pulse edge, 0 to 100 %%, in seconds")
    args = parser.parse_args(argv)

    netlist_path = Path(args.netlist)
    if not netlist_path.is_file():
        print(f"channel_fir: no netlist {netlist_path}", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        samples, responses = pulse_responses(netlist_path.read_text(), folder / "run", points=args.points,
                                             length=args.length, edge=args.edge)
    except (channel.ChannelError, spice.SpiceError) as error:
        print(f"channel_fir: {error}", file=sys.stderr)
        return 1

    # Write the table
    target = folder / "channel_pulses.csv"
    write_csv(target, samples, responses)
    peak = np.argmax(responses["through"])
    print(f"wrote {target}: through peak {responses['through'][peak]:.4f} V at sample {peak}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
