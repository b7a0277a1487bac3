import numpy as np


def _values(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is nan or inf")
    return number


def _whole(name, value):
    try:
        number = int(value)
    except (TypeError, ValueError, OverflowError) as error:
        raise ValueError(f"{name} is not a whole number") from error
    if number != value:
        raise ValueError(f"{name} is not a whole number")
    return number


def _per_instant(name, values, count):
    array = np.asarray(values, dtype=float)
    if array.ndim == 0:
        array = np.full(count, float(array))
    if array.shape != (count,):
        raise ValueError(f"{name} must be a scalar or one value per instant")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _bits(name, values):
    array = _values(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def _same_length(*named):
    lengths = {name: len(values) for name, values in named}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _circular_mean_deg(angles_deg):
    resultant = np.mean(np.exp(1j * np.radians(angles_deg)))
    # spread evenly round the circle, the angles have no mean
    if abs(resultant) < 1e-6:
        raise ValueError("angles have no defined circular mean")
    return np.degrees(np.angle(resultant))


# termination

def return_loss_db(freq, zin, z0=100.0):
    freq = _values("freq", freq)
    zin = _values("zin", zin, complex)
    _same_length(("freq", freq), ("zin", zin))
    z0 = _scalar("z0", z0)
    reflection = np.abs((zin - z0) / (zin + z0))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(reflection)


def worst_return_loss_db(freq, zin, fmin=100e6, fmax=5e9, z0=100.0):
    loss = return_loss_db(freq, zin, z0)
    freq = np.asarray(freq, dtype=float)
    _increasing("freq", freq)
    if not fmin < fmax:
        raise ValueError("fmin must be below fmax")

    # an ngspice sweep can stop a rounding error short of its end frequency
    tolerance = 1e-9
    low = fmin * (1 - tolerance)
    high = fmax * (1 + tolerance)
    if freq[0] > fmin * (1 + tolerance) or freq[-1] < fmax * (1 - tolerance):
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {fmin:g} to {fmax:g} Hz")
    band = (freq >= low) & (freq <= high)
    if not np.any(band):
        raise ValueError("no frequency point inside the band")
    return float(np.min(loss[band]))


# interpolator

def wrap_deg(phase):
    array = np.asarray(phase, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError("phase holds nan or inf")
    wrapped = 180.0 - np.mod(180.0 - array, 360.0)
    return wrapped[()] if wrapped.ndim == 0 else wrapped


def _code_phases(phase_deg):
    phase = _values("phase_deg", phase_deg)
    if phase.size != 64:
        raise ValueError(f"expected 64 phases, one per code, got {phase.size}")
    return phase


def nonmonotonic_steps(phase_deg):
    phase = _code_phases(phase_deg)
    steps = wrap_deg(np.roll(phase, -1) - phase)
    return int(np.count_nonzero(steps <= 0))


def inl_deg(phase_deg, step_deg=5.625):
    phase = _code_phases(phase_deg)
    step = _scalar("step_deg", step_deg)
    error = wrap_deg(phase - np.arange(64) * step)
    return float(np.max(np.abs(wrap_deg(error - _circular_mean_deg(error)))))


# bit comparison

def align_offset(sent, received, window=16):
    sent = _bits("sent", sent)
    received = _bits("received", received)
    window = _whole("window", window)
    if window < 1:
        raise ValueError("window must be at least 1")
    if received.size < window:
        raise ValueError(f"received holds {received.size} bits, fewer than the window of {window}")
    if sent.size < window:
        raise ValueError(f"sent holds {sent.size} bits, fewer than the window of {window}")

    views = np.lib.stride_tricks.sliding_window_view(sent, window)
    matches = np.flatnonzero(np.all(views == received[:window], axis=1))
    if matches.size == 0:
        raise ValueError("the first received bits occur nowhere in sent")

    # a second match a whole period of sent later is the same alignment
    if matches.size > 1:
        first, second = matches[0], matches[1]
        distance = second - first
        if not np.array_equal(sent[distance:], sent[:-distance]):
            raise ValueError(f"alignment is ambiguous, offsets {first} and {second} both match")
    return int(matches[0])


def count_bit_errors(sent, received, window=16, period=None):
    sent = _bits("sent", sent)
    received = _bits("received", received)

    if period is None:
        offset = align_offset(sent, received, window)
        if offset + received.size > sent.size:
            raise ValueError(f"sent holds {sent.size} bits, too few for {received.size} bits from offset {offset}")
        expected = sent[offset:offset + received.size]
    else:
        period = _whole("period", period)
        window = _whole("window", window)
        if not 1 <= period <= sent.size:
            raise ValueError(f"period {period} must be from 1 to the length of sent")
        one_period = sent[:period]
        extended = np.resize(one_period, period + window - 1)
        offset = align_offset(extended, received, window)
        expected = one_period[(offset + np.arange(received.size)) % period]

    errors = int(np.count_nonzero(expected != received))
    return errors, int(received.size)


# eye and crossings

def eye_height(levels, bits, thresholds):
    levels = _values("levels", levels)
    bits = _bits("bits", bits)
    _same_length(("levels", levels), ("bits", bits))
    thresholds = _per_instant("thresholds", thresholds, levels.size)

    ones = bits == 1
    zeros = bits == 0
    if not np.any(ones) or not np.any(zeros):
        raise ValueError("eye height needs both ones and zeros")
    margin = levels - thresholds
    return float(np.min(margin[ones]) + np.min(-margin[zeros]))


def crossing_times(time, v, threshold, near, window):
    time = _values("time", time)
    v = _values("v", v)
    _same_length(("time", time), ("v", v))
    _increasing("time", time)
    if time.size < 2:
        raise ValueError("time needs at least two samples")
    near = _values("near", near)
    thresholds = _per_instant("threshold", threshold, near.size)
    window = _scalar("window", window)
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
    offsets = _values("offsets", offsets)
    if offsets.size < 2:
        raise ValueError("crossing spread needs at least two crossings")
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError("ui must be positive")
    return float((np.max(offsets) - np.min(offsets)) / ui)


def clock_phase_deg(clock_crossings, reference_crossings, period):
    clock = _values("clock_crossings", clock_crossings)
    reference = _values("reference_crossings", reference_crossings)
    _increasing("reference_crossings", reference)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")

    latest = np.searchsorted(reference, clock, side="right") - 1
    paired = latest >= 0
    if not np.any(paired):
        raise ValueError("no clock crossing follows a reference crossing")
    delay = clock[paired] - reference[latest[paired]]
    phase = np.mod(_circular_mean_deg(360.0 * delay / period), 360.0)
    # a mean a hair below zero rounds to exactly 360
    return 0.0 if phase >= 360.0 else float(phase)


# supply

def energy_pj_per_bit(time, current, vdd, t_start, t_stop, bits):
    time = _values("time", time)
    current = _values("current", current)
    _same_length(("time", time), ("current", current))
    _increasing("time", time)
    vdd = _scalar("vdd", vdd)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    bits = _scalar("bits", bits)
    if bits < 1:
        raise ValueError("bits must be at least 1")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside the data {time[0]:g} to {time[-1]:g} s")

    inner = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inner], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inner], [np.interp(t_stop, time, current)]))
    charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2.0)
    return float(vdd * charge * 1e12 / bits)


# pattern generators

def _fibonacci_lfsr(count, seed, length, tap):
    count = _whole("count", count)
    if count < 0:
        raise ValueError("count must not be negative")
    seed = _whole("seed", seed)
    if not 0 < seed < 2 ** length:
        raise ValueError(f"seed must be a nonzero {length}-bit value")

    # one period is generated and then repeated
    period = 2 ** length - 1
    span = min(count, period)
    history = np.array([(seed >> bit) & 1 for bit in range(length - 1, -1, -1)], dtype=np.int8)
    bits = np.concatenate((history, np.zeros(span, dtype=np.int8)))

    # an output needs no bit newer than tap bits back, which lets tap bits be filled at once
    for start in range(length, length + span, tap):
        stop = min(start + tap, length + span)
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - length:stop - length]
    return np.resize(bits[length:], count).astype(int)


# seed bit 0 is the bit just before the first output, and bit k the one k + 1 bits earlier.
# each output is the new feedback bit, a(n) = a(n - 6) xor a(n - 7) here and a(n - 28) xor a(n - 31) in prbs31
def prbs7(count, seed=0x7F):
    return _fibonacci_lfsr(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    return _fibonacci_lfsr(count, seed, 31, 28)
