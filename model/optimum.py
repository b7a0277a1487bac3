"""Eye-height optimum of the data sampling phase, and the edge reference class that locks the CDR nearest it."""

import numpy as np

from model import blocks as blocks_module
from model import codes
from model.figures import crossing_times, eye_height
from model.prbs import prbs7

PATTERN_BITS = 127
CLASSES = ((-1, -1), (-1, 1), (1, -1), (1, 1))
WINDOW = 0.98                  # the optimum is the centre of the phases whose eye is this near the best


def pattern_symbols(bits=None):
    bits = prbs7(PATTERN_BITS) if bits is None else np.asarray(bits)
    return np.where(bits > 0, 1.0, -1.0)


def phase_codes(blocks, phase):
    """Data taps and tap-1 thresholds, in codes relative to each slicer's offset, for sampling at phase."""
    cursor = {k: float(blocks.pulse("data", phase + k * blocks.ui)) for k in (0, 1, 2, 3)}
    h2 = codes.clamp(cursor[2] / blocks.tap_lsb["data"], codes.TAP_BITS)
    h3 = codes.clamp(cursor[3] / blocks.tap_lsb["data"], codes.TAP_BITS)
    t1 = codes.clamp(cursor[1] / blocks.threshold_lsb, codes.THRESHOLD_BITS)
    error = codes.clamp((cursor[0] + cursor[1]) / blocks.threshold_lsb, codes.THRESHOLD_BITS)
    return {"h2": h2, "h3": h3, "t1": t1, "error": error}


def _uniform_pulse(times, values, ui):
    """First time, step and values of a pulse on a uniform grid, checked."""
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        ui = float(ui)
    except (TypeError, ValueError) as error:
        raise ValueError("the pulse is not numeric") from error
    if times.ndim != 1 or values.ndim != 1 or times.size != values.size or times.size < 2:
        raise ValueError("the pulse needs times and values of one length, at least 2")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("the pulse holds nan or inf")
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError("the UI must be positive")
    step = (times[-1] - times[0]) / (times.size - 1)
    if not step > 0 or np.max(np.abs(times - times[0] - step * np.arange(times.size))) > 1e-3 * step:
        raise ValueError("the pulse is not on a uniform, rising time grid")
    if step > ui / 4:
        raise ValueError(f"the pulse step of {step:.3g} s leaves fewer than 4 phases a UI")
    if not np.max(values) > 0:
        raise ValueError("the pulse has no positive main cursor")
    return float(times[0]), float(step), values


def _eye(grid, values, ui, symbols, phase):
    """Eye height at phase with taps 2 and 3 and the tap-1 thresholds at their exact cursors."""
    def cursor(k):
        return float(np.interp(phase + k * ui, grid, values, left=0.0, right=0.0))

    count = symbols.size
    n = np.arange(count)
    levels = np.zeros(count)
    for k in range(int(np.floor((grid[0] - phase) / ui)), int(np.ceil((grid[-1] - phase) / ui)) + 1):
        levels += symbols[(n - k) % count] * cursor(k)
    levels -= cursor(2) * symbols[(n - 2) % count] + cursor(3) * symbols[(n - 3) % count]
    thresholds = np.where(symbols[(n - 1) % count] > 0, cursor(1), -cursor(1))
    return eye_height(levels, (symbols > 0).astype(int), thresholds)


def pulse_optimum(times, values, ui, bits=None):
    """The data phase after a bit's start at the centre of the phases whose eye is within 2% of the best.

    times and values are the data pulse on a uniform grid. The best is searched on that grid over one
    UI about the pulse's peak, and the run of phases within 2% of it is followed past the search on
    either side if it reaches an end, up to the ends of the pulse."""
    first, step, values = _uniform_pulse(times, values, ui)
    symbols = pattern_symbols(bits)
    grid = first + step * np.arange(values.size)
    heights = {}

    def height(index):
        if index not in heights:
            heights[index] = _eye(grid, values, ui, symbols, grid[index])
        return heights[index]

    count = int(round(ui / step))
    peak = int(np.argmax(values))
    searched = [index for index in peak + np.arange(count) - count // 2 if 0 <= index < values.size]
    best = max(searched, key=height)
    if not height(best) > 0:
        raise ValueError(f"the eye is closed at every phase within half a UI of the pulse's peak "
                         f"(best {height(best) * 1e3:.3g} mV)")

    # a phase exactly at the limit counts as inside, so a tie on the grid does not hang on rounding
    limit = WINDOW * height(best) * (1 - 1e-9)
    low = high = best
    while low > 0 and height(low - 1) >= limit:
        low -= 1
    while high < values.size - 1 and height(high + 1) >= limit:
        high += 1
    phase = first + step * (low + high) / 2
    order = sorted(heights)
    return {"phase_s": float(phase), "eye_v": _eye(grid, values, ui, symbols, phase),
            "best_s": float(grid[best]), "best_eye_v": float(height(best)),
            "window_s": (float(grid[low]), float(grid[high])),
            "phases_s": grid[order], "eye_heights_v": np.array([heights[index] for index in order])}


def eye_optimum(params, bits=None):
    """pulse_optimum of a corner's data pulse, with the codes the logic would train to there."""
    blocks = blocks_module.load(params)
    grid = blocks.pulse_first + blocks.pulse_step * np.arange(blocks.data_pulse.size)
    found = pulse_optimum(grid, blocks.data_pulse, blocks.ui, bits)
    found["codes"] = phase_codes(blocks, found["phase_s"])
    return found


def edge_waveform(blocks, symbols, time):
    """Untapped edge summer output of a periodic pattern at times after the start of bit 0."""
    count = symbols.size
    span = np.arange(int(np.floor((time.min() - blocks.pulse_last) / blocks.ui)),
                     int(np.ceil((time.max() - blocks.pulse_first) / blocks.ui)) + 1)
    wave = np.zeros(time.size)
    for m in span:
        wave += symbols[m % count] * blocks.pulse("edge", time - m * blocks.ui)
    return wave


def class_crossings(blocks, symbols, near):
    """Mean untapped crossing of zero, after the start of bit n, and mean slope of each class (rho1, rho2).

    near is the time after bit n's start where transition (n, n+1) is looked for, within half a UI."""
    count = symbols.size
    n = np.arange(count)
    transitions = n[symbols != symbols[(n + 1) % count]]
    instants = transitions * blocks.ui + near
    time = np.arange(instants.min() - blocks.ui, instants.max() + blocks.ui, blocks.pulse_step)
    wave = edge_waveform(blocks, symbols, time)
    found = crossing_times(time, wave, 0.0, instants, blocks.ui / 2)
    if np.any(np.isnan(found)):
        raise ValueError(f"{int(np.sum(np.isnan(found)))} transitions do not cross zero within half a UI")
    slope = np.gradient(wave, time)
    # rising when the next bit is a one, so the slope is taken in the direction of the transition
    slopes = np.interp(found, time, slope) * symbols[(transitions + 1) % count]

    result = {}
    for rho1, rho2 in CLASSES:
        chosen = (symbols[transitions] * symbols[(transitions - 1) % count] == rho1) & \
                 (symbols[transitions] * symbols[(transitions - 2) % count] == rho2)
        if not np.any(chosen):
            raise ValueError(f"the pattern has no transition of class ({rho1}, {rho2})")
        result[(rho1, rho2)] = {"crossing_s": float(np.mean(found[chosen] - transitions[chosen] * blocks.ui)),
                                "slope_v_per_s": float(np.mean(slopes[chosen])), "count": int(np.sum(chosen))}
    return result


def spacing_at(blocks, phase):
    """Data to edge clock spacing at the code whose data clock (either half) lands nearest the phase."""
    target = blocks.transmitter_start + phase - blocks.clock_origin
    distance = np.abs((blocks.law_data - target + blocks.ui / 2) % blocks.ui - blocks.ui / 2)
    code = int(np.argmin(distance))
    return float(blocks.spacing[code]), code


def choose_reference(crossings, optimum, spacing):
    """The class whose lock point (crossing less the clock spacing) is nearest the optimum data phase."""
    distance = {pattern: found["crossing_s"] - spacing - optimum for pattern, found in crossings.items()}
    best = min(distance, key=lambda pattern: abs(distance[pattern]))
    return best, distance


def trim_code(distance, slope, threshold_lsb):
    """g0 in threshold codes that moves the lock point by -distance.

    A larger g1 raises X+ and lowers X-, so rising and falling transitions cross earlier, by
    g1 threshold_lsb / slope, and a lock point late by distance needs a positive g0."""
    if slope <= 0:
        raise ValueError("the reference class crosses with no positive slope")
    return codes.clamp(distance * slope / threshold_lsb, codes.THRESHOLD_BITS)


def edge_reference(params, bits=None):
    """The reference class (r1, r2), g0 and every class's distance from the eye-height optimum."""
    blocks = blocks_module.load(params)
    symbols = pattern_symbols(bits)
    optimum = eye_optimum(blocks, bits)
    spacing, code = spacing_at(blocks, optimum["phase_s"])
    crossings = class_crossings(blocks, symbols, optimum["phase_s"] + blocks.ui / 2)
    reference, distance = choose_reference(crossings, optimum["phase_s"], spacing)
    g0 = trim_code(distance[reference], crossings[reference]["slope_v_per_s"], blocks.threshold_lsb)
    return {"reference": reference, "g0": g0, "distance_s": distance, "crossings": crossings,
            "optimum_s": optimum["phase_s"], "eye_v": optimum["eye_v"], "window_s": optimum["window_s"],
            "best_s": optimum["best_s"], "best_eye_v": optimum["best_eye_v"], "spacing_s": spacing,
            "spacing_code": code}


def main(argv):
    import sys
    if len(argv) != 2:
        print("usage: python3 -m model.optimum BLOCKS_JSON", file=sys.stderr)
        return 2
    try:
        found = edge_reference(argv[1])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"optimum_ps = {found['optimum_s'] * 1e12:.1f}")
    print(f"optimum_eye_mv = {found['eye_v'] * 1e3:.2f}")
    print(f"window_first_ps = {found['window_s'][0] * 1e12:.1f}")
    print(f"window_last_ps = {found['window_s'][1] * 1e12:.1f}")
    print(f"best_ps = {found['best_s'] * 1e12:.1f}")
    print(f"best_eye_mv = {found['best_eye_v'] * 1e3:.2f}")
    print(f"spacing_ps = {found['spacing_s'] * 1e12:.2f}")
    for (rho1, rho2), distance in found["distance_s"].items():
        crossing = found["crossings"][(rho1, rho2)]
        print(f"class ({rho1:+d}, {rho2:+d}): crossing_ps = {crossing['crossing_s'] * 1e12:.2f} "
              f"distance_ui = {distance / blocks_module.load(argv[1]).ui:+.4f}")
    print(f"reference = {found['reference'][0]:+d} {found['reference'][1]:+d}")
    print(f"g0 = {found['g0']}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
