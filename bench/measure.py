import numpy as np

from model import inputs


def _circular_mean_deg(angles_deg):
    resultant = np.mean(np.exp(1j * np.radians(angles_deg)))
    # spread evenly round the circle, the angles have no mean
    if abs(resultant) < 1e-6:
        raise ValueError("angles have no defined circular mean")
    return np.degrees(np.angle(resultant))


# termination

def return_loss_db(freq, zin, z0=100.0):
    freq = inputs.values("freq", freq)
    zin = inputs.values("zin", zin, complex)
    inputs.same_length(("freq", freq), ("zin", zin))
    z0 = inputs.scalar("z0", z0)
    reflection = np.abs((zin - z0) / (zin + z0))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(reflection)


def worst_return_loss_db(freq, zin, fmin=100e6, fmax=5e9, z0=100.0):
    loss = return_loss_db(freq, zin, z0)
    freq = np.asarray(freq, dtype=float)
    inputs.increasing("freq", freq)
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
    phase = inputs.values("phase_deg", phase_deg)
    if phase.size != 64:
        raise ValueError(f"expected 64 phases, one per code, got {phase.size}")
    return phase


def nonmonotonic_steps(phase_deg):
    phase = _code_phases(phase_deg)
    steps = wrap_deg(np.roll(phase, -1) - phase)
    return int(np.count_nonzero(steps <= 0))


def inl_deg(phase_deg, step_deg=5.625):
    phase = _code_phases(phase_deg)
    step = inputs.scalar("step_deg", step_deg)
    error = wrap_deg(phase - np.arange(64) * step)
    return float(np.max(np.abs(wrap_deg(error - _circular_mean_deg(error)))))


# bit comparison

def align_offset(sent, received, window=16):
    sent = inputs.bits("sent", sent)
    received = inputs.bits("received", received)
    window = inputs.whole("window", window)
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
    sent = inputs.bits("sent", sent)
    received = inputs.bits("received", received)

    if period is None:
        offset = align_offset(sent, received, window)
        if offset + received.size > sent.size:
            raise ValueError(f"sent holds {sent.size} bits, too few for {received.size} bits from offset {offset}")
        expected = sent[offset:offset + received.size]
    else:
        period = inputs.whole("period", period)
        window = inputs.whole("window", window)
        if not 1 <= period <= sent.size:
            raise ValueError(f"period {period} must be from 1 to the length of sent")
        one_period = sent[:period]
        extended = np.resize(one_period, period + window - 1)
        offset = align_offset(extended, received, window)
        expected = one_period[(offset + np.arange(received.size)) % period]

    errors = int(np.count_nonzero(expected != received))
    return errors, int(received.size)


# clock phase

def clock_phase_deg(clock_crossings, reference_crossings, period):
    clock = inputs.values("clock_crossings", clock_crossings)
    reference = inputs.values("reference_crossings", reference_crossings)
    inputs.increasing("reference_crossings", reference)
    period = inputs.scalar("period", period)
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
    time = inputs.values("time", time)
    current = inputs.values("current", current)
    inputs.same_length(("time", time), ("current", current))
    inputs.increasing("time", time)
    vdd = inputs.scalar("vdd", vdd)
    t_start = inputs.scalar("t_start", t_start)
    t_stop = inputs.scalar("t_stop", t_stop)
    bits = inputs.scalar("bits", bits)
    if bits < 1:
        raise ValueError("bits must be at least 1")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside the data {time[0]:g} to {time[-1]:g} s")

    inner = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inner], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inner], [np.interp(t_stop, time, current)]))
    charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2.0)
    return float(vdd * charge * 1e12 / bits)

