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
IREF_RESISTANCE = 1e6
IREF_NODE = 0.355       # iref at typical, where the source gives exactly IREF


def pwl_points(levels, start, step, edge, rest=0.0):
    """Corner points of a waveform at rest until start, then each level for one step, ramping over one edge."""
    levels = [rest] + list(levels)
    start -= step
    times, values = [0.0], [rest]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * step - edge / 2
            times += [edge_start, edge_start + edge]
            values += [levels[index - 1], levels[index]]
    return times, values


def pwl_source(name, node, times, values):
    """A voltage of time given by its corners, as a B source.

    A PWL V source puts a breakpoint on every corner, and ngspice restarts the step at a tenth of
    the gap after each one. The lane's transmitter and clocks have four corners a UI, which made
    two fifths of its time points."""
    pairs = [f"{time:.4e}, {value:.5g}" for time, value in zip(times, values)]
    lines = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"B{name} {node} 0 v=pwl(time,\n+ " + ",\n+ ".join(lines) + ")"


def transmitter(bits, start, name="tx"):
    """600 mVppd from 50 ohm per side, 200 fF of pad per side, AC-coupled into the channel.

    Each side's EMF swings twice its share of the swing, so a matched load sees 600 mVppd. The
    source rests at the pattern's mean before it starts, because the coupling capacitors take
    their charge from the operating point."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0) * TX_SWING / 2
    times, values = pwl_points(levels, start, UI, TX_EDGE)
    return f"""* bench transmitter
{pwl_source(f"{name}p", f"{name}ep", times, values)}
{pwl_source(f"{name}n", f"{name}en", times, [-value for value in values])}
R{name}p {name}ep {name}sp 50
R{name}n {name}en {name}sn 50
C{name}pp {name}sp 0 200f
C{name}pn {name}sn 0 200f
C{name}ap {name}sp {name}p 10n
C{name}an {name}sn {name}n 10n
"""


def quadrature_clocks(stop, phase=0.0):
    """I and Q at 5 GHz through 50 ohm per side; Q lags I by a quarter period.

    I rises through its common mode at phase + k * PERIOD. Both start at their common mode, because
    the interpolator's inputs are AC-coupled and take their charge from the operating point."""
    text = ["* bench quadrature clocks"]
    for name, delay in (("i", phase), ("q", phase + PERIOD / 4)):
        first_rise = delay % PERIOD
        edges = np.arange(first_rise, stop + PERIOD, PERIOD / 2)
        levels = [1.0 if index % 2 == 0 else -1.0 for index in range(len(edges))]
        times, values = [0.0], [0.0]
        previous = 0.0
        for edge, level in zip(edges, levels):
            begin = max(edge - CLOCK_EDGE / 2 * (1 if previous else 0), times[-1] + 1e-13)
            times += [begin, edge + CLOCK_EDGE / 2]
            values += [previous, level]
            previous = level
        for side, sign in (("p", 1), ("n", -1)):
            wave = [CLOCK_COMMON_MODE + sign * value * CLOCK_SWING / 4 for value in values]
            text.append(pwl_source(f"{name}{side}", f"{name}s{side}", times, wave))
            text.append(f"R{name}{side} {name}s{side} {name}{side} 50")
    return "\n".join(text) + "\n"


def reference_current(supply="vdd"):
    """IREF from a current source with 1 Mohm across it, trimmed to give exactly IREF at the typical iref.

    iref sits between 0.315 and 0.386 V over the corners and the crossed cases, where the current
    is within 0.04 uA of IREF."""
    trimmed = f"{IREF:g}-(vdd-{IREF_NODE:g})/{IREF_RESISTANCE:g}"
    return (f"* bench reference current\nIref {supply} iref {{{trimmed}}}\n"
            f"Rref {supply} iref {IREF_RESISTANCE:g}\n")


def code_levels(codes):
    """Static code bits from the logic: name -> 0 or 1."""
    return "* code bits\n" + "\n".join(f"Vc_{name} {name} 0 {'{vdd}' if bit else 0}"
                                       for name, bit in codes.items()) + "\n"
