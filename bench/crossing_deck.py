"""Writes bench/crossing.sp, the divider and six demultiplexers fed like the lane, the error paths
from two real error slicers.

Run from the project's root with no argument to rewrite the deck. bench/crossing_post.py takes the
patterns and the clock schedule from here."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.prbs import prbs7  # noqa: E402

DECK = ROOT / "bench" / "crossing.sp"
PERIOD = 200e-12
FIRST_CLOCK = 300e-12       # first rising ckd at the source, after the supply ramp
SLOTS = 64
STOP = FIRST_CLOCK + (SLOTS + 7) * PERIOD
CLOCK_EDGE = 15e-12
DATA_EDGE = 15e-12
SUMMER_EDGE = 20e-12
SUMMER_SWING = 0.34         # differential peak to peak, the summer's linear range

# every stream is a stretch of PRBS7 of its own, so a swapped or slipped path shows in the word check
PATHS = {
    "data_even": {"lag": 0.0, "start": 0},
    "data_odd": {"lag": 100e-12, "start": 21},
    "edge_90": {"lag": 50e-12, "start": 42},
    "edge_270": {"lag": 150e-12, "start": 63},
    "error_even": {"lag": 0.0, "start": 84},
    "error_odd": {"lag": 100e-12, "start": 105},
}
# ckd's rising edge retimes these three, ckdb's the others
EVEN_PATHS = ("data_even", "edge_90", "error_even")
# the error slicers drive their demultiplexers straight, the other paths come from a mux
SLICED_PATHS = ("error_even", "error_odd")


def pattern(path):
    bits = prbs7(127 + SLOTS)
    start = PATHS[path]["start"]
    return [int(bit) for bit in bits[start:start + SLOTS]]


def sampling_clock(path):
    return ("ckd", "ckdb") if path in EVEN_PATHS else ("ckdb", "ckd")


def sampling_instant(path, slot):
    """The path's clock edge of slot j, at the middle of the source's ramp."""
    return FIRST_CLOCK + CLOCK_EDGE / 2 + slot * PERIOD + PATHS[path]["lag"]


def stream_source(path):
    """Bit j leaves the path's mux at td after the path's clock edge of slot j, through 200 ohm."""
    points = ["0 0"]
    level = 0
    for slot, bit in enumerate(pattern(path)):
        if bit == level:
            continue
        instant = sampling_instant(path, slot) - DATA_EDGE / 2
        points.append(f"{{td+{instant:.4e}}} {{{level}*vdd}}")
        points.append(f"{{td+{instant + DATA_EDGE:.4e}}} {{{bit}*vdd}}")
        level = bit
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return (f"Vd_{path} ds_{path} 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"
            f"Rd_{path} ds_{path} d_{path} 200")


def summer_source(path, side):
    """One side of the error slicer's summer stand-in, at bit j of the pattern through the path's edge of
    slot j. It moves half a period before each edge, while the slicer is in reset."""
    def level(bit):
        return f"{{vcs{'+' if (2 * bit - 1) * side > 0 else '-'}{SUMMER_SWING / 4:g}}}"

    points = [f"0 {level(0)}"]
    previous = 0
    for slot, bit in enumerate(pattern(path)):
        if bit == previous:
            continue
        instant = sampling_instant(path, slot) - PERIOD / 2 - SUMMER_EDGE / 2
        points.append(f"{instant:.4e} {level(previous)}")
        points.append(f"{instant + SUMMER_EDGE:.4e} {level(bit)}")
        previous = bit
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    name = "inp" if side > 0 else "inn"
    return (f"V{name}_{path} s{name}_{path} 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"
            f"R{name}_{path} s{name}_{path} {name}_{path} 200")


def error_slicer(path):
    """The path's error slicer on its own clock, its qp driving the demultiplexer through the hold buffer
    as in the lane."""
    clock = sampling_clock(path)[0]
    return "\n".join([
        summer_source(path, 1), summer_source(path, -1),
        f"Rrefp_{path} vref refp_{path} 200",
        f"Rrefn_{path} vref refn_{path} 200",
        f"Xs_{path} inp_{path} inn_{path} refp_{path} refn_{path} {clock} qp_{path} qn_{path} vdd 0 rx_slicer",
        f"Xh_{path} qp_{path} d_{path} vdd 0 rx_holdbuf",
        f"Cqp_{path} qp_{path} 0 {{0.15f*wire}}",
        f"Cqn_{path} qn_{path} 0 {{0.15f*wire}}",
        f"Cd_{path} d_{path} 0 {{0.15f*wire}}"])


def probes(path):
    name = f"x{path}"
    nodes = [f"d_{path}"] + [f"{name}.{node}" for node in ("t1y", "t3y", "c2b", "p2y", "p1y", "c4", "c4b")]
    return nodes + [f"q{index}_{path}" for index in range(4)]


def columns():
    names = ["ckd", "ckdb", "ck2", "ck4"]
    for path in PATHS:
        names += probes(path)
    return names


def deck():
    lines = ["demultiplexer crossing into the data clock, with the divider and six paths",
             "* written by bench/crossing_deck.py",
             "",
             "* mux delay by corner",
             ".param td={vdd < 0.68 ? 70p : (vdd > 0.72 ? 30p : 50p)}",
             "",
             "Vdd vdd 0 pwl(0 0 100p {vdd})",
             "",
             "* data clock from 100 ohm with the clock buffer's edge, and 20 fF for the slicers and muxes",
             f"Vsckd sckd 0 pulse(0 {{vdd}} {FIRST_CLOCK:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
             "Rsckd sckd ckd 100",
             "Cckd ckd 0 20f",
             f"Vsckdb sckdb 0 pulse({{vdd}} 0 {FIRST_CLOCK:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
             "Rsckdb sckdb ckdb 100",
             "Cckdb ckdb 0 20f",
             "",
             "* divider, with the route and the logic's clock inputs",
             "Xdiv ckd ckdb ck2 ck4 ck8 vdd 0 rx_clkdiv",
             "Cck2 ck2 0 {2f*wire}",
             "Cck4 ck4 0 {2f+2f*wire}",
             "Cck8 ck8 0 {2f+2f*wire}",
             "",
             "* mux outputs"]
    lines += [stream_source(path) for path in PATHS if path not in SLICED_PATHS]
    lines += ["",
              "* error slicers, each fed from 200 ohm like the summer, its full linear swing against a zero",
              "* threshold, so it resolves as fast as it can in the lane",
              ".param vcs={vdd-0.155}",
              "Vref vref 0 {vcs}"]
    lines += [error_slicer(path) for path in SLICED_PATHS]
    lines += ["", "* demultiplexers, each output loaded by a logic input"]
    for path in PATHS:
        clock, complement = sampling_clock(path)
        outputs = " ".join(f"q{index}_{path}" for index in range(4))
        lines.append(f"X{path} d_{path} {clock} {complement} ckd ckdb ck2 ck4 {outputs} vdd 0 rx_demux")
        lines += [f"Cq{index}_{path} q{index}_{path} 0 1f" for index in range(4)]
    vectors = " ".join(f"v({name})" for name in columns())
    lines += ["",
              ".control",
              "* the slicers' reset edges cut the time step below 1e-20 s, so times need every digit",
              "set numdgt=16",
              f"tran 1p {STOP:.4e} 0 2p",
              "let tend = time[length(time)-1]",
              f"echo \"sim_stop = {STOP:.4e}\"",
              "echo \"sim_end = $&tend\"",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata crossing_wave.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
