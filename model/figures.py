"""Eye height and crossing spread, as the lane and the model define them, and their values on the model
at static codes and given bits."""

import numpy as np

from model import blocks as blocks_module
from model import inputs

SLICERS = {"sde": ("spe", "sme"), "sdo": ("spo", "smo"), "sxe": ("xpe", "xme"), "sxo": ("xpo", "xmo")}
TAP_OF = {"sde": ("he2", "he3"), "sdo": ("ho2", "ho3"), "sxe": ("ge2", "ge3"), "sxo": ("go2", "go3")}


# definitions

def eye_height(levels, bits, thresholds):
    levels = inputs.values("levels", levels)
    bits = inputs.bits("bits", bits)
    inputs.same_length(("levels", levels), ("bits", bits))
    thresholds = inputs.per_instant("thresholds", thresholds, levels.size)

    ones = bits == 1
    zeros = bits == 0
    if not np.any(ones) or not np.any(zeros):
        raise ValueError("eye height needs both ones and zeros")
    margin = levels - thresholds
    return float(np.min(margin[ones]) + np.min(-margin[zeros]))


def crossing_times(time, v, threshold, near, window):
    time = inputs.values("time", time)
    v = inputs.values("v", v)
    inputs.same_length(("time", time), ("v", v))
    inputs.increasing("time", time)
    if time.size < 2:
        raise ValueError("time needs at least two samples")
    near = inputs.values("near", near)
    thresholds = inputs.per_instant("threshold", threshold, near.size)
    window = inputs.scalar("window", window)
    if window <= 0:
        raise ValueError("window must be positive")

    found = np.full(near.size, np.nan)
    for index, (instant, level) in enumerate(zip(near, thresholds)):
        # one sample either side of the window, so an interval that straddles its end counts
        first = max(np.searchsorted(time, instant - window, side="left") - 1, 0)
        last = min(np.searchsorted(time, instant + window, side="right") + 1, time.size)
        t = time[first:last]
        u = v[first:last] - level
        if t.size < 2:
            continue

        above = u > 0
        starts = np.flatnonzero(above[:-1] != above[1:])
        if starts.size == 0:
            continue
        fraction = u[starts] / (u[starts] - u[starts + 1])
        crossings = t[starts] + fraction * (t[starts + 1] - t[starts])
        distance = np.abs(crossings - instant)
        inside = distance <= window
        if np.any(inside):
            found[index] = crossings[inside][np.argmin(distance[inside])]
    return found


def crossing_spread_ui(offsets, ui):
    offsets = inputs.values("offsets", offsets)
    if offsets.size < 2:
        raise ValueError("crossing spread needs at least two crossings")
    ui = inputs.scalar("ui", ui)
    if ui <= 0:
        raise ValueError("ui must be positive")
    return float((np.max(offsets) - np.min(offsets)) / ui)


# the model at static codes

def _state(state):
    try:
        pi = int(state["pi"])
        taps = {name: int(state["taps"][name]) for name in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")}
        thresholds = {name: int(state["thresholds"][name]) for name in blocks_module.SLICERS}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"code state is incomplete or garbled: {error!r}") from error
    if not 0 <= pi < blocks_module.CODES:
        raise ValueError(f"interpolator code {pi} is outside 0..63")
    return pi, taps, thresholds


def summer_output(blocks, kind, symbols, instants):
    """Untapped summer output at absolute times, bits at rest (zero) before the first and after the last."""
    after = np.asarray(instants, dtype=float) - blocks.transmitter_start
    output = np.zeros(after.size)
    for m in range(symbols.size):
        near = (after - m * blocks.ui >= blocks.pulse_first) & (after - m * blocks.ui <= blocks.pulse_last)
        if np.any(near):
            output[near] += symbols[m] * blocks.pulse(kind, after[near] - m * blocks.ui)
    return output


def clock_edges(blocks, law, pi, first, last, delay=0.0):
    """Rising edges of a sampling clock and its complement between first and last."""
    phase = blocks.clock_origin + law[pi] + delay
    count = int(np.ceil((last - phase) / blocks.period)) + 1
    start = int(np.floor((first - phase) / blocks.period))
    edges = phase + blocks.period * np.arange(start, count)
    return {"even": edges[(edges > first) & (edges < last)],
            "odd": (edges + blocks.ui)[(edges + blocks.ui > first) & (edges + blocks.ui < last)]}


def lane_figures(params, state, bits, first, last, instant=None):
    """Eye height at the data slicers and crossing spread at the edge summers over the clock edges in (first, last).

    state holds pi, taps and thresholds as the lane's code file does, bits start at the transmitter's
    start, and instant (after a bit's start, the eye optimum if not given) assigns each clock
    edge its bit. The data taps and the selecting decisions are the sent bits, as in an error-free run."""
    blocks = blocks_module.load(params)
    pi, taps, thresholds = _state(state)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 4 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if not first < last:
        raise ValueError("first must be before last")
    symbols = np.where(bits > 0, 1.0, -1.0)
    if instant is None:
        # imported here because model.optimum takes its eye height and crossings from this module
        from model import optimum
        instant = optimum.eye_optimum(blocks)["phase_s"]
    instant = float(instant)

    def threshold(name):
        return (thresholds[name] - blocks.offset_codes[name]) * blocks.threshold_lsb

    def symbol(index):
        return symbols[index] if index >= 0 else 0.0

    # eye at the data slicers' sampling instants against the selected threshold
    data_clocks = clock_edges(blocks, blocks.law_data, pi, first, last)
    levels, truth, selected, by_bit = [], [], [], {}
    for summer, parity in (("sde", "even"), ("sdo", "odd")):
        plus, minus = SLICERS[summer]
        h2, h3 = (taps[name] * blocks.tap_lsb["data"] for name in TAP_OF[summer])
        clock = data_clocks[parity]
        index = np.round((clock - blocks.transmitter_start - instant) / blocks.ui).astype(int)
        keep = (index >= 1) & (index < bits.size)
        untapped = summer_output(blocks, "data", symbols, clock[keep])
        for level, n in zip(untapped, index[keep]):
            levels.append(level - h2 * symbol(n - 2) - h3 * symbol(n - 3))
            by_bit[int(n)] = levels[-1]
            truth.append(bits[n])
            selected.append(threshold(plus if bits[n - 1] else minus))
    if not levels:
        raise ValueError("no data clock edge falls inside the window")
    eye = eye_height(np.array(levels), np.array(truth), np.array(selected))

    # crossings of the selected edge threshold by the edge summer, within a UI of each edge clock
    edge_clocks = clock_edges(blocks, blocks.law_edge, pi, first, last)
    offsets = []
    for summer, parity in (("sxe", "even"), ("sxo", "odd")):
        plus, minus = SLICERS[summer]
        g2, g3 = (taps[name] * blocks.tap_lsb["edge"] for name in TAP_OF[summer])
        near, levels_x = [], []
        for clock in edge_clocks[parity]:
            n = int(round((clock - blocks.transmitter_start - instant - blocks.ui / 2) / blocks.ui))
            if n < 0 or n + 1 >= bits.size or bits[n] == bits[n + 1]:
                continue
            near.append(clock)
            # the taps are constant near one edge, so they move to the threshold's side
            levels_x.append(threshold(plus if bits[n] else minus) + g2 * symbol(n - 1) + g3 * symbol(n - 2))
        if not near:
            continue
        near = np.array(near)
        time = np.arange(near.min() - 2 * blocks.ui, near.max() + 2 * blocks.ui, blocks.pulse_step)
        wave = summer_output(blocks, "edge", symbols, time)
        crossings = crossing_times(time, wave, np.array(levels_x), near, blocks.ui)
        offsets += list(crossings - near)
    offsets = np.array(offsets)
    if offsets.size < 2:
        raise ValueError("fewer than two transitions fall inside the window")
    missing = int(np.sum(np.isnan(offsets)))
    found = offsets[~np.isnan(offsets)]
    spread = max(1.0, crossing_spread_ui(found, blocks.ui)) if missing \
        else crossing_spread_ui(found, blocks.ui)
    return {"eye_height_mv": eye * 1e3, "crossing_spread_ui": spread, "crossings_missing": missing,
            "eye_samples": len(levels), "crossings": int(offsets.size), "data_levels": by_bit}
