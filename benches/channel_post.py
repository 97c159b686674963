# Channel figures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import channel  # noqa: E402

NYQUIST = 6.4e9
PAD = 150e-15


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the sweep and the pulse
    print(f"reading {folder / 'channel_ac.txt'}", file=sys.stderr)
    freq, ac = channel.read_table(folder / "channel_ac.txt", complex_values=True)
    print(f"reading {folder / 'channel_tran.txt'}", file=sys.stderr)
    time, tran = channel.read_table(folder / "channel_tran.txt")
    if time[-1] < 3e-9 * (1 - 1e-6):
        raise channel.ChannelError(f"the transient stopped at {time[-1]:g} s")

    def vector(name, table=ac):
        return channel.column(table, name, folder)

    # Insertion loss and impedance
    s11 = channel.reflection(vector("v(an)"))
    s21 = channel.transmission(vector("v(af)"))
    s12 = channel.transmission(vector("v(bn)"))
    s22 = channel.reflection(vector("v(bf)"))
    loss_db = -channel.db(channel.at_frequency(freq, s21, NYQUIST))
    near = [channel.at_frequency(freq, values, NYQUIST) for values in (s11, s21, s12, s22)]
    z0 = channel.line_impedance(NYQUIST, *near, shunt_c=PAD)[0]

    # Near-end crosstalk, worse neighbour
    levels = {name: channel.db(channel.at_frequency(freq, channel.transmission(vector(node)), NYQUIST))
              for name, node in (("first", "v(cn)"), ("second", "v(dn)"))}
    worse, next_db = channel.worst_crosstalk(levels)
    print(f"crosstalk at 6.4 GHz: first {levels['first']:.2f} dB, second {levels['second']:.2f} dB, "
          f"worse is the {worse}", file=sys.stderr)

    # Pulse against the inverse FFT of the sweep
    error = channel.pulse_error_pct(freq, vector("v(af)"), time, vector("v(sa)", tran),
                                    time, vector("v(af)", tran))
    print(f"z0 at 6.4 GHz: {z0.real:.2f}{z0.imag:+.2f}j ohm", file=sys.stderr)

    print(f"loss_db = {loss_db:.4f}")
    print(f"z0_ohm = {abs(z0):.3f}")
    print(f"next_db = {next_db:.4f}")
    print(f"pulse_error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except channel.ChannelError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
