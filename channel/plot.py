"""Draws doc/channel_loss.png, the insertion and return loss of both channels, analytic and from ngspice .ac.

Run from the repository root: python3 -m channel.plot"""

import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from channel.generate import CHANNELS, FOLDER, designed_channel  # noqa: E402
from channel.physics import decibels, differential_s11, differential_s21, simulated_s_parameters  # noqa: E402

IMAGE = FOLDER.parent / "doc" / "channel_loss.png"
SWEEP = (100e6, 20e9, 200)


def curves(folder):
    frequency = np.linspace(*SWEEP)
    found = {}
    for stem, (subckt, loss) in CHANNELS.items():
        channel, _ = designed_channel(loss)
        _, simulated_s21, simulated_s11 = simulated_s_parameters(FOLDER / f"{stem}.sp", subckt, *SWEEP,
                                                                 Path(folder) / stem)
        found[loss] = {"insertion analytic": -decibels(differential_s21(frequency, channel)),
                       "insertion ngspice": -decibels(simulated_s21),
                       "return analytic": -decibels(differential_s11(frequency, channel)),
                       "return ngspice": -decibels(simulated_s11)}
    return frequency, found


def draw(frequency, found, path=IMAGE):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    gigahertz = frequency / 1e9
    for (loss, losses), colour in zip(found.items(), ("tab:blue", "tab:red")):
        axes.plot(gigahertz, losses["insertion analytic"], color=colour, label=f"{loss:g} dB channel, analytic")
        axes.plot(gigahertz[::6], losses["insertion ngspice"][::6], "o", color=colour, markersize=3,
                  label=f"{loss:g} dB channel, ngspice .ac")
        axes.plot(gigahertz, losses["return analytic"], color=colour, linestyle="--", linewidth=0.8)
        axes.plot(gigahertz[::6], losses["return ngspice"][::6], "x", color=colour, markersize=3)
    axes.axvline(5, color="grey", linewidth=0.5)
    axes.set_xlim(0, 20)
    axes.set_ylim(0, 60)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("differential insertion loss (solid) and return loss (dashed)", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    with tempfile.TemporaryDirectory() as folder:
        draw(*curves(folder))
    print(IMAGE)


if __name__ == "__main__":
    main()
