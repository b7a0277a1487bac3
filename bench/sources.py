"""Bench sources: the transmitter, the quadrature clocks, IREF and the static code levels."""

import numpy as np

UI = 100e-12
PERIOD = 2 * UI
TX_SWING = 0.6          # differential peak to peak into a matched load
TX_EDGE = 20e-12
CLOCK_SWING = 0.4       # differential peak to peak at the interpolator input
CLOCK_EDGE = 20e-12
CLOCK_COMMON_MODE = 0.45
IREF = 25e-6


def pwl_points(levels, start, step, edge):
    """Corner points of a waveform that holds each level for one step and ramps over one edge."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * step - edge / 2
            times += [edge_start, edge_start + edge]
            values += [levels[index - 1], levels[index]]
    return times, values


def pwl_text(times, values):
    pairs = [f"{time:.4e} {value:.5g}" for time, value in zip(times, values)]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def transmitter(bits, start, name="tx"):
    """600 mVppd from 50 ohm per side, 200 fF of pad per side, AC-coupled into the channel.

    Each side's EMF swings twice its share of the swing, so a matched load sees 600 mVppd."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0) * TX_SWING / 2
    times, values = pwl_points(levels, start, UI, TX_EDGE)
    return f"""* bench transmitter
V{name}p {name}ep 0 {pwl_text(times, values)}
V{name}n {name}en 0 {pwl_text(times, [-value for value in values])}
R{name}p {name}ep {name}sp 50
R{name}n {name}en {name}sn 50
C{name}pp {name}sp 0 200f
C{name}pn {name}sn 0 200f
C{name}ap {name}sp {name}p 10n
C{name}an {name}sn {name}n 10n
"""


def quadrature_clocks(stop, phase=0.0):
    """I and Q at 5 GHz through 50 ohm per side; Q lags I by a quarter period.

    I rises at phase + k * PERIOD (crossing at the middle of its edge)."""
    text = ["* bench quadrature clocks"]
    for name, delay in (("i", phase), ("q", phase + PERIOD / 4)):
        high = CLOCK_COMMON_MODE + CLOCK_SWING / 4
        low = CLOCK_COMMON_MODE - CLOCK_SWING / 4
        first = (delay - CLOCK_EDGE / 2) % PERIOD
        width = PERIOD / 2 - CLOCK_EDGE
        text.append(f"V{name}p {name}sp 0 pulse({low} {high} {first:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                    f"{width:.4e} {PERIOD:.4e})")
        text.append(f"V{name}n {name}sn 0 pulse({high} {low} {first:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                    f"{width:.4e} {PERIOD:.4e})")
        text.append(f"R{name}p {name}sp {name}p 50")
        text.append(f"R{name}n {name}sn {name}n 50")
    return "\n".join(text) + "\n"


def reference_current():
    return f"* bench reference current\nIref vdd iref {IREF}\n"


def code_levels(codes):
    """Static code bits from the logic: name -> 0 or 1."""
    return "* code bits\n" + "\n".join(f"Vc_{name} {name} 0 {'{vdd}' if bit else 0}"
                                       for name, bit in codes.items()) + "\n"
