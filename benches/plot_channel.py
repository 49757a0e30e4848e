#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py: channel loss and pulse response plot
# ---------------------------------------------------------------------------
"""Write doc/channel_loss.png from a typical-corner run and print the pulse cursors."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import channel  # noqa: E402
from header import header  # noqa: E402

CORNER = "typical"


def main() -> int:
    folder = os.path.join(ROOT, "build", "channel_plot")
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as handle:
        handle.write(header(CORNER, os.environ.get("PDK_ROOT", "")))
    netlist_path = os.path.join(folder, "cells.spice")
    cells = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    with open(netlist_path, "w") as handle:
        handle.write("\n".join(open(path).read() for path in cells))

    try:
        gain, (frequency, transfer), (times, pulse) = channel.responses(folder, header_path, netlist_path)
    except channel.ChannelError as error:
        print(f"plot_channel.py: {error}", file=sys.stderr)
        return 1
    expected = channel.pulse_from_transfer(gain, frequency, transfer, times)
    swing = gain * channel.AMPLITUDE
    main_cursor, isi = channel.cursors(times, pulse, swing)
    loss = -20 * np.log10(2 * np.abs(transfer))
    at = np.argmin(np.abs(frequency - channel.LOSS_HZ))

    # figures
    print(f"loss_db = {loss[at]:.3f}")
    print(f"main_cursor = {main_cursor:.3f}")
    print(f"isi_sum = {isi:.3f}")

    # plot
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    left.plot(frequency / 1e9, loss, color="tab:blue")
    left.plot([frequency[at] / 1e9], [loss[at]], "o", color="tab:red")
    left.annotate(f"{loss[at]:.2f} dB", (frequency[at] / 1e9, loss[at]),
                  textcoords="offset points", xytext=(8, -12), fontsize=8)
    left.set_xlim(0, 5)
    left.set_ylim(0, 20)
    left.invert_yaxis()
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("victim insertion loss (dB)")
    left.grid(alpha=0.3)

    offset = times[np.argmax(pulse)]
    right.plot((times - offset) / channel.UI, pulse / swing, color="tab:blue", label="transient")
    right.plot((times - offset) / channel.UI, expected / swing, "--", color="tab:orange",
               label="inverse FFT")
    right.plot(np.arange(-3, 6), np.interp(offset + np.arange(-3, 6) * channel.UI, times, pulse) / swing,
               "o", color="tab:red", markersize=3, label="cursors")
    right.set_xlim(-3, 6)
    right.set_xlabel("time from peak (UI)")
    right.set_ylabel("far-end pulse / swing")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    figure.suptitle(f"channel, {CORNER}, schematic: victim with pads, 50 ohm system\n"
                    f"main cursor {main_cursor:.2f}, ISI sum {isi:.2f} of the swing", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    figure.savefig(os.path.join(ROOT, "doc", "channel_loss.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
