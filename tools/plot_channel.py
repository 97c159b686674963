#!/usr/bin/env python3
# Generates doc/plots/channel_loss.png, the channel's insertion loss and near-end crosstalk
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import channel, spice  # noqa: E402

DECK = """Channel sweep for the plot
{netlist}

* Victim driven at the near end
Va sa 0 dc 0 ac 1
Rsa sa an 50
Xa an af a1n a1f a2n a2f channel
Raf af 0 50
Ra1n a1n 0 50
Ra1f a1f 0 50
Ra2n a2n 0 50
Ra2f a2f 0 50

* First neighbour driven at the near end
Vc sc 0 dc 0 ac 1
Rsc sc c1n 50
Xc cn cf c1n c1f c2n c2f channel
Rcn cn 0 50
Rcf cf 0 50
Rc1f c1f 0 50
Rc2n c2n 0 50
Rc2f c2f 0 50

* Second neighbour driven at the near end
Vd sd 0 dc 0 ac 1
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
ac lin 1001 0 20g
wrdata sweep.txt v(af) v(cn) v(dn)
.endc
.end
"""


def main():
    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "plot_channel"
    target = root / "doc" / "plots" / "channel_loss.png"

    # Sweep the channel
    print(f"sweeping spice/channel.sp in {folder}")
    spice.run(DECK.format(netlist=(root / "spice" / "channel.sp").read_text()), folder, name="sweep")
    freq, ac = channel.read_table(folder / "sweep.txt", complex_values=True)
    freq, ac = freq[1:], {name: values[1:] for name, values in ac.items()}
    loss = -20 * np.log10(np.abs(channel.transmission(ac["v(af)"])))
    next_first = 20 * np.log10(np.abs(channel.transmission(ac["v(cn)"])))
    next_second = 20 * np.log10(np.abs(channel.transmission(ac["v(dn)"])))

    # Draw loss and crosstalk
    figure, axes = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(freq / 1e9, loss, color="tab:blue")
    axes[0].set_ylabel("insertion loss (dB)")
    axes[0].axvline(6.4, color="grey", linestyle=":")
    axes[0].axhspan(2.8, 3.2, xmin=0, xmax=1, color="tab:green", alpha=0.15, label="limits at 6.4 GHz")
    axes[0].legend(loc="upper left")
    axes[1].plot(freq / 1e9, next_first, color="tab:red", label="first neighbour")
    axes[1].plot(freq / 1e9, next_second, color="tab:orange", linestyle="--", label="second neighbour")
    axes[1].axvline(6.4, color="grey", linestyle=":")
    axes[1].axhspan(-35, -33, color="tab:green", alpha=0.15, label="limits at 6.4 GHz")
    axes[1].set_ylabel("near-end crosstalk (dB)")
    axes[1].set_xlabel("frequency (GHz)")
    axes[1].set_ylim(-70, -20)
    axes[1].legend(loc="lower right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("SPICE channel model (spice/channel.sp), ngspice .ac, every port in 50 ohm")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
