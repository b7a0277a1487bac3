"""Interpolator law, data to edge spacing and clock glitches from the pi bench's waveforms.

Run by signoff after bench/pi.sp with SIGNOFF_DIR set to the run folder, or by hand with the folder
as the one argument. Prints nothing but an error when a file is missing or garbled."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.measure import clock_phase_deg, inl_deg, nonmonotonic_steps  # noqa: E402
from model.figures import crossing_times  # noqa: E402

WAVES = "pi_wave.txt"
SCHEDULE = "pi_schedule.txt"
COLUMNS = ("time", "vi", "vckd", "vcke", "vd", "ve")
SCHEDULE_KEYS = ("period", "first", "hold", "lead", "windows", "data_lag", "edge_lag")
CODES = 64


class BenchError(ValueError):
    pass


def read_schedule(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in SCHEDULE_KEYS:
            raise BenchError(f"{path}: unexpected line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise BenchError(f"{path}: {words[0]} is not a number") from error
    if missing := [key for key in SCHEDULE_KEYS if key not in values]:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise BenchError(f"{path}: every value must be positive or zero")
    if values["lead"] != int(values["lead"]) or values["windows"] != values["lead"] + CODES + 1:
        raise BenchError(f"{path}: {values['windows']:g} windows, expected the lead, every code and the wrap to code 0")
    if not values["period"] <= values["hold"] < 1.5 * values["period"]:
        raise BenchError(f"{path}: each code must be held for one period and less than one and a half")
    return values


def read_waves(path):
    text = Path(path).read_text().splitlines()
    if not text or tuple(text[0].split()) != COLUMNS:
        raise BenchError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    try:
        table = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time must increase and every value must be finite")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def edges(time, v, threshold, rising=True):
    """Interpolated times at which v crosses threshold in one direction."""
    above = v > threshold
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if starts.size == 0:
        return starts.astype(float)
    spacing = np.min(np.diff(time))
    near = (time[starts] + time[starts + 1]) / 2
    window = (time[starts + 1] - time[starts]) / 2 + spacing / 2
    found = np.array([crossing_times(time, v, threshold, [instant], width)[0]
                      for instant, width in zip(near, window)])
    if np.any(np.isnan(found)):
        raise BenchError("a crossing between two samples was not found")
    return found


def logic_threshold(v, name):
    low, high = np.min(v), np.max(v)
    if high - low < 0.2:
        raise BenchError(f"{name} swings {1e3 * (high - low):.0f} mV, not a CMOS clock")
    return (low + high) / 2


def code_windows(schedule, lag):
    """Holds of codes 0 to 63 and the wrap to 0, moved later by lag to hold the clock edge that each code sets."""
    starts = schedule["first"] + (schedule["lead"] + np.arange(CODES + 1)) * schedule["hold"] + lag
    return starts, starts + schedule["hold"]


def law(clock_rising, reference_rising, windows, period, name):
    phases = []
    for code, (start, end) in enumerate(zip(*windows)):
        # a runt adds an edge, which min_half_period_ps reports, so the last edge of the window is taken
        inside = clock_rising[(clock_rising >= start) & (clock_rising < end)]
        if inside.size == 0:
            raise BenchError(f"{name}: no rising edge in window {code}")
        phases.append(clock_phase_deg(inside[-1:], reference_rising, period))
    return np.array(phases)


def swing_min(difference, time, windows):
    swings = []
    for start, end in zip(*windows):
        inside = difference[(time >= start) & (time < end)]
        if inside.size < 2:
            raise BenchError("a window holds fewer than two samples")
        swings.append(np.ptp(inside))
    return float(np.min(swings))


def read_bench(folder):
    """Schedule, waveforms and the law of both slices in degrees after the i clock's rising crossing.

    Each law holds codes 0 to 63 and then code 0 again after the wrap."""
    folder = Path(folder)
    schedule = read_schedule(folder / SCHEDULE)
    waves = read_waves(folder / WAVES)
    time = waves["time"]
    period = schedule["period"]
    data_windows = code_windows(schedule, schedule["data_lag"])
    edge_windows = code_windows(schedule, schedule["edge_lag"])
    if time[0] > schedule["first"] or time[-1] < max(data_windows[1][-1], edge_windows[1][-1]) - period / 100:
        raise BenchError(f"waveforms cover {time[0]:g} to {time[-1]:g} s, not every code")

    # input i clock as the phase reference, from one period before the first code
    reference = edges(time, waves["vi"], 0.0)
    reference = reference[reference >= schedule["first"] - period]
    intervals = np.diff(reference)
    if reference.size < 2 or np.max(np.abs(intervals - period)) > 0.02 * period:
        raise BenchError("the i clock does not run at the scheduled period")

    data = law(edges(time, waves["vckd"], logic_threshold(waves["vckd"], "data ck")), reference, data_windows,
               period, "data ck")
    edge = law(edges(time, waves["vcke"], logic_threshold(waves["vcke"], "edge ck")), reference, edge_windows,
               period, "edge ck")
    return schedule, waves, data, edge


def laws_s(folder):
    """Delay from the i clock's rising crossing to the rising edge of ckd and of cke, seconds mod the period, codes 0 to 63."""
    schedule, _, data, edge = read_bench(folder)
    period = schedule["period"]
    return data[:CODES] / 360.0 * period, edge[:CODES] / 360.0 * period


def figures(folder):
    schedule, waves, data, edge = read_bench(folder)
    time = waves["time"]
    period = schedule["period"]
    data_windows = code_windows(schedule, schedule["data_lag"])
    edge_windows = code_windows(schedule, schedule["edge_lag"])
    data_threshold = logic_threshold(waves["vckd"], "data ck")

    # the last window repeats code 0 after the wrap
    spacing = np.mod(edge[:CODES] - data[:CODES], 360.0)

    # every half period of data ck from the first code to the end
    run = time >= schedule["first"]
    crossings = np.sort(np.concatenate((edges(time[run], waves["vckd"][run], data_threshold),
                                        edges(time[run], waves["vckd"][run], data_threshold, rising=False))))
    if crossings.size < 3:
        raise BenchError("data ck has too few crossings")

    return {
        "inl_deg": max(inl_deg(data[:CODES]), inl_deg(edge[:CODES])),
        "nonmonotonic_steps": nonmonotonic_steps(data[:CODES]) + nonmonotonic_steps(edge[:CODES]),
        "spacing_min_deg": float(np.min(spacing)),
        "spacing_max_deg": float(np.max(spacing)),
        "min_half_period_ps": float(np.min(np.diff(crossings))) * 1e12,
        "swing_min_mvppd": 1e3 * min(swing_min(waves["vd"], time, data_windows), swing_min(waves["ve"], time, edge_windows)),
        "wrap_repeat_deg": float(np.max(np.abs(np.mod(np.array([data[CODES] - data[0], edge[CODES] - edge[0]]) + 180,
                                                      360.0) - 180))),
    }


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("error: give the run folder, or run under signoff", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
