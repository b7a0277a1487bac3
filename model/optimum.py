"""Eye-height optimum of the data sampling phase, and the edge reference class that locks the CDR nearest it."""

import numpy as np

from model import blocks as blocks_module
from model import codes
from model.figures import crossing_times, eye_height
from model.prbs import prbs7

PATTERN_BITS = 127
CLASSES = ((-1, -1), (-1, 1), (1, -1), (1, 1))


def pattern_symbols(bits=None):
    bits = prbs7(PATTERN_BITS) if bits is None else np.asarray(bits)
    return np.where(bits > 0, 1.0, -1.0)


def _cursor_range(blocks, phase):
    """Cursors k with phase + k UI inside the fitted span."""
    low = int(np.ceil((blocks.pulse_first - phase) / blocks.ui))
    high = int(np.floor((blocks.pulse_last - phase) / blocks.ui))
    return np.arange(low, high + 1)


def phase_codes(blocks, phase):
    """Data taps and tap-1 thresholds, in codes relative to each slicer's offset, for sampling at phase."""
    cursor = {k: float(blocks.pulse("data", phase + k * blocks.ui)) for k in (0, 1, 2, 3)}
    h2 = codes.clamp(cursor[2] / blocks.tap_lsb["data"], codes.TAP_BITS)
    h3 = codes.clamp(cursor[3] / blocks.tap_lsb["data"], codes.TAP_BITS)
    t1 = codes.clamp(cursor[1] / blocks.threshold_lsb, codes.THRESHOLD_BITS)
    error = codes.clamp((cursor[0] + cursor[1]) / blocks.threshold_lsb, codes.THRESHOLD_BITS)
    return {"h2": h2, "h3": h3, "t1": t1, "error": error}


def eye_at(blocks, phase, symbols):
    """Eye height over a periodic pattern, sampled at phase after each bit's start, the taps set from p(t)."""
    cursors = _cursor_range(blocks, phase)
    taps = phase_codes(blocks, phase)
    count = symbols.size
    n = np.arange(count)
    levels = np.zeros(count)
    for k in cursors:
        levels += symbols[(n - k) % count] * blocks.pulse("data", phase + k * blocks.ui)
    levels -= taps["h2"] * blocks.tap_lsb["data"] * symbols[(n - 2) % count]
    levels -= taps["h3"] * blocks.tap_lsb["data"] * symbols[(n - 3) % count]
    t1 = taps["t1"] * blocks.threshold_lsb
    thresholds = np.where(symbols[(n - 1) % count] > 0, t1, -t1)
    return eye_height(levels, (symbols > 0).astype(int), thresholds)


def eye_optimum(params, bits=None):
    """The data phase after a bit's start with the largest eye height, on the pulse's own grid over one UI."""
    blocks = blocks_module.load(params)
    symbols = pattern_symbols(bits)
    peak = blocks.peak()
    count = int(round(blocks.ui / blocks.pulse_step))
    phases = peak + blocks.pulse_step * (np.arange(count) - count // 2)
    heights = np.array([eye_at(blocks, phase, symbols) for phase in phases])
    best = int(np.argmax(heights))
    return {"phase_s": float(phases[best]), "eye_v": float(heights[best]),
            "codes": phase_codes(blocks, phases[best]), "phases_s": phases, "eye_heights_v": heights}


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
            "optimum_s": optimum["phase_s"], "eye_v": optimum["eye_v"], "spacing_s": spacing,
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
