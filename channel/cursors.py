"""Prints the pulse cursors of both channels for the bench transmitter, from ngspice and from the analytic model.

The transmitter swings 600 mVppd into a matched load (a 600 mV differential source behind 50 ohm per side
for one bit), with 20 ps edges and 200 fF of pad per side. The receiver is 50 ohm per side with 200 fF.
Run from the repository root: python3 -m channel.cursors"""

import tempfile
from pathlib import Path

from channel.generate import CHANNELS, FOLDER, designed_channel
from channel.physics import channel_abcd, cursors, pulse_response, simulated_pulse, source_to_load, trace_delay

SWING = 0.6
PAD = 200e-15


def main():
    with tempfile.TemporaryDirectory() as folder:
        for stem, (subckt, loss) in CHANNELS.items():
            channel, _ = designed_channel(loss)
            time, response = pulse_response(lambda frequency: SWING * source_to_load(
                frequency, channel_abcd(frequency, channel), pad=PAD))
            analytic, peak = cursors(time, response)
            time, response = simulated_pulse(FOLDER / f"{stem}.sp", subckt, Path(folder) / stem, amplitude=SWING,
                                             pad=PAD, stop=peak + 0.5e-9)
            simulated, simulated_peak = cursors(time, response)
            print(f"{stem}: length {channel.length * 1e3:.1f} mm, trace delay {trace_delay(channel) * 1e9:.3f} ns")
            for label, values, at in (("ngspice", simulated, simulated_peak), ("analytic", analytic, peak)):
                row = "  ".join(f"p{index - 1:+d} {value * 1e3:6.1f}" for index, value in enumerate(values))
                print(f"  {label:8s} peak {at * 1e9:.3f} ns  {row}  (mV)")


if __name__ == "__main__":
    main()
