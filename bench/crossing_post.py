"""Setup and hold of every retiming stage and of the logic's capture, and the word order, from the
crossing bench's waveforms.

Run by signoff after bench/crossing.sp with SIGNOFF_DIR set to the run folder, or by hand with the
folder as the one argument. Prints nothing but an error when a file is missing or garbled."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossing_deck  # noqa: E402

WAVES = "crossing_wave.txt"
SETTLE = 2.5e-9             # the divider and the demultiplexers fill before this
CLEAN = 0.25                # a level inside this fraction of the rails is neither bit


class BenchError(ValueError):
    pass


def read_waves(path, names):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    expected = ["time"] + [f"v({name})".lower() for name in names]
    if header != expected:
        raise BenchError(f"{path}: expected the columns {' '.join(expected)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != len(expected):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time must increase and every value must be finite")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def crossings(time, wave, level, direction=0):
    """Interpolated times at which wave crosses level; direction 1 rising, -1 falling, 0 both."""
    above = wave > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    pick = rising if direction > 0 else falling if direction < 0 else rising | falling
    index = np.flatnonzero(pick)
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def margins(transitions, opening, closing):
    """Least setup and hold of a latch input against the latch's closing, in seconds.

    opening and closing are the two clock crossings of each closing event, from its first device off to
    its last. A transition between them counts against setup."""
    opening, closing = np.asarray(opening), np.asarray(closing)
    if opening.size == 0 or opening.size != closing.size:
        raise BenchError("no closing edges, or the clock and its complement disagree")
    setup, hold = np.inf, np.inf
    for first, last in zip(np.minimum(opening, closing), np.maximum(opening, closing)):
        before = transitions[transitions <= last]
        after = transitions[transitions > last]
        if before.size:
            setup = min(setup, first - before[-1])
        if after.size:
            hold = min(hold, after[0] - last)
    return setup, hold


def paired(first, second, span):
    """Each crossing of first with the nearest crossing of second within span; unpaired ones are an error."""
    result = []
    for instant in first:
        near = second[np.abs(second - instant) < span]
        if near.size != 1:
            raise BenchError(f"a clock edge at {instant * 1e12:.1f} ps has {near.size} complement edges near it")
        result.append(near[0])
    return first, np.array(result)


def stage_margins(time, waves, vdd):
    """Least setup and hold, in seconds, at the retiming latch, the ck2 latches and the ck4 latches."""
    half = vdd / 2
    late = time >= SETTLE

    def edges(name, direction=0):
        found = crossings(time, waves[name], half, direction)
        return found[found >= SETTLE]

    def data(name):
        return crossings(time[late], waves[name][late], half)

    result = {"retime": [np.inf, np.inf], "ck2": [np.inf, np.inf], "ck4": [np.inf, np.inf]}

    def worst(stage, pair):
        result[stage] = [min(result[stage][0], pair[0]), min(result[stage][1], pair[1])]

    span = 60e-12
    for path in crossing_deck.PATHS:
        clock, complement = crossing_deck.sampling_clock(path)
        # t1 closes as its clock rises
        worst("retime", margins(data(f"d_{path}"), *paired(edges(clock, 1), edges(complement, -1), span)))
        inner = f"x{path}"
        # on the odd paths t2 is transparent with t1 and closes on the same edge, so a bit must cross both
        if path not in crossing_deck.EVEN_PATHS:
            worst("retime", margins(data(f"{inner}.t1y"), *paired(edges("ckd", -1), edges("ckdb", 1), span)))
        retimed = data(f"{inner}.t3y")
        worst("ck2", margins(retimed, *paired(edges("ck2", 1), edges(f"{inner}.c2b", -1), span)))
        worst("ck2", margins(retimed, *paired(edges("ck2", -1), edges(f"{inner}.c2b", 1), span)))
        falling = paired(edges(f"{inner}.c4", -1), edges(f"{inner}.c4b", 1), span)
        rising = paired(edges(f"{inner}.c4", 1), edges(f"{inner}.c4b", -1), span)
        # h0 and h1 close on the falling edge, m2 and m3 on the rising one, all fed by p2 and p1
        for node in ("p2y", "p1y"):
            pair = data(f"{inner}.{node}")
            worst("ck4", margins(pair, *falling))
            worst("ck4", margins(pair, *rising))
    if any(not np.isfinite(value) for pair in result.values() for value in pair):
        raise BenchError("a stage saw no data transition on one side of its clock")
    return result


def word_edges(time, waves, vdd):
    """The falling crossings of ck4 after settling, where the logic takes each word, and the rising
    crossing before each."""
    rising = crossings(time, waves["ck4"], vdd / 2, 1)
    falling = crossings(time, waves["ck4"], vdd / 2, -1)
    falling = falling[(falling >= SETTLE) & (falling > rising.min(initial=np.inf))]
    if falling.size < 2:
        raise BenchError(f"{falling.size} ck4 words after settling")
    return rising[np.searchsorted(rising, falling) - 1], falling


def capture_margins(time, waves, vdd):
    """Least setup and hold, in seconds, of every demultiplexer output against the falling crossing of
    ck4, the logic's capture edge."""
    late = time >= SETTLE
    falling = crossings(time, waves["ck4"], vdd / 2, -1)
    falling = falling[falling >= SETTLE]
    setup, hold = np.inf, np.inf
    for path in crossing_deck.PATHS:
        for index in range(4):
            name = f"q{index}_{path}"
            found = margins(crossings(time[late], waves[name][late], vdd / 2), falling, falling)
            setup, hold = min(setup, found[0]), min(hold, found[1])
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise BenchError("no demultiplexer output changed on one side of a falling ck4 edge")
    return setup, hold


def sampled_words(time, waves, vdd, instants):
    """q0..q3 of every path at each instant, as 0, 1 or -1 for a level between the rails."""
    words = {}
    for path in crossing_deck.PATHS:
        levels = np.stack([np.interp(instants, time, waves[f"q{index}_{path}"]) / vdd for index in range(4)], axis=1)
        bits = (levels > 0.5).astype(int)
        bits[(levels > CLEAN) & (levels < 1 - CLEAN)] = -1
        words[path] = bits
    return words


def expected_bits(path, first, count):
    """Bits of slots first onwards, with -2 outside the pattern; slot j holds bit j of every path."""
    bits = crossing_deck.pattern(path)
    slots = first + np.arange(count)
    return np.array([bits[slot] if 0 <= slot < len(bits) else -2 for slot in slots])


def order_errors(words):
    """Bits that differ from the order at the best common alignment of every path, and the words compared."""
    count = next(iter(words.values())).shape[0]
    best = None
    for first in range(-4 * count, crossing_deck.SLOTS):
        errors, compared = 0, 0
        for path, bits in words.items():
            expected = expected_bits(path, first, 4 * count)
            inside = expected >= 0
            compared += int(np.sum(inside))
            errors += int(np.sum(bits.reshape(-1)[inside] != expected[inside]))
        if compared < 24 * min(count, 8):
            continue
        if best is None or errors < best[0] or (errors == best[0] and compared > best[1]):
            best = (errors, compared, first)
    if best is None:
        raise BenchError("too few words inside the pattern")
    return best


def word_timing(time, waves, vdd, rising, falling, first):
    """Latest output change after the ck4 edge of its word, and latest word from a bit's sampling edge.

    rising and falling are the two ck4 crossings of each word; a change between them is that word's."""
    delays = []
    for path in crossing_deck.PATHS:
        for index in range(4):
            for instant in crossings(time, waves[f"q{index}_{path}"], vdd / 2):
                inside = (rising <= instant) & (falling > instant)
                if inside.any():
                    delays.append(instant - rising[inside][-1])
    if not delays:
        raise BenchError("no output changes within a word of a ck4 edge")
    delay = max(delays)
    latency = 0.0
    for word, edge in enumerate(rising):
        for path in crossing_deck.PATHS:
            for slot in range(first + 4 * word, first + 4 * word + 4):
                if 0 <= slot < crossing_deck.SLOTS:
                    latency = max(latency, edge + delay - crossing_deck.sampling_instant(path, slot))
    return delay, latency


def figures(folder, vdd):
    time, waves = read_waves(Path(folder) / WAVES, crossing_deck.columns())
    if waves["ckd"].max() < 0.8 * vdd:
        raise BenchError("ckd never reaches the supply")
    stages = stage_margins(time, waves, vdd)
    capture_setup, capture_hold = capture_margins(time, waves, vdd)
    rising, falling = word_edges(time, waves, vdd)
    errors, compared, first = order_errors(sampled_words(time, waves, vdd, falling))
    delay, latency = word_timing(time, waves, vdd, rising, falling, first)
    values = {}
    for stage, (setup, hold) in stages.items():
        values[f"{stage}_setup_min_ps"] = setup * 1e12
        values[f"{stage}_hold_min_ps"] = hold * 1e12
    values["setup_min_ps"] = min(setup for setup, _ in stages.values()) * 1e12
    values["hold_min_ps"] = min(hold for _, hold in stages.values()) * 1e12
    values["capture_setup_min_ps"] = capture_setup * 1e12
    values["capture_hold_min_ps"] = capture_hold * 1e12
    values["order_errors"] = errors
    values["bits_compared"] = compared
    values["word_delay_max_ps"] = delay * 1e12
    values["latency_max_ps"] = latency * 1e12
    return values


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: the run folder and SIGNOFF_VDD must be given", file=sys.stderr)
        return 1
    try:
        values = figures(folder, float(vdd))
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
