"""Writes bench/crossing.sp, the divider and six demultiplexers fed like the lane.

Run from the project's root with no argument to rewrite the deck. bench/crossing_post.py takes the
patterns and the clock schedule from here."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import prbs7  # noqa: E402

DECK = ROOT / "bench" / "crossing.sp"
PERIOD = 200e-12
FIRST_CLOCK = 300e-12       # first rising ckd at the source, after the supply ramp
SLOTS = 64
STOP = FIRST_CLOCK + (SLOTS + 7) * PERIOD
CLOCK_EDGE = 15e-12
DATA_EDGE = 15e-12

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


def probes(path):
    name = f"x{path}"
    nodes = [f"d_{path}"] + [f"{name}.{node}" for node in ("t3y", "c2b", "p2y", "p1y", "c4", "c4b")]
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
    lines += [stream_source(path) for path in PATHS]
    lines += ["", "* demultiplexers, each output loaded by a logic input"]
    for path in PATHS:
        clock, complement = sampling_clock(path)
        outputs = " ".join(f"q{index}_{path}" for index in range(4))
        lines.append(f"X{path} d_{path} {clock} {complement} ckd ckdb ck2 ck4 {outputs} vdd 0 rx_demux")
        lines += [f"Cq{index}_{path} q{index}_{path} 0 1f" for index in range(4)]
    vectors = " ".join(f"v({name})" for name in columns())
    lines += ["",
              ".control",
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
