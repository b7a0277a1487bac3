"""Random jitter of the four sampling clocks from the clock-path noise bench.

Run by signoff after bench/clkjitter.sp with SIGNOFF_DIR set to the run folder, or by hand with the
folder as the one argument. Prints nothing but an error when a file is missing or garbled."""

import os
import sys
from pathlib import Path

import numpy as np

CODES = (0, 8)
BAND_HZ = (1e7, 1e12)
# share of a stage's noise power allowed past the sweep's end, from the density there falling as 1/f^2
TAIL_SHARE = 0.05
SETTLE_S = 0.6e-9
STOP_S = 1.2e-9
SLEW_SPREAD = 1.1

# clock: buffer, side and slice
CLOCKS = {"ckd": ("xbufd", "p", "data"), "ckdb": ("xbufd", "n", "data"),
          "cke": ("xbufe", "p", "edge"), "ckeb": ("xbufe", "n", "edge")}
# stage: node, direction of its edge at the rising sampling clock, own devices of the buffer
STAGES = {
    "input": ("x", 1, ("ntripn", "ntripp", "rbp", "rbn")),
    "inverter1": ("y", -1, ("n1pn", "n1pp", "n1nn", "n1np")),
    "inverter2": ("z", 1, ("n2pn", "n2pp", "n2nn", "n2np", "nxpn", "nxpp", "nxnn", "nxnp")),
    "inverter3": ("w", -1, ("n3pn", "n3pp", "n3nn", "n3np")),
    "output": (None, 1, ("n4pn", "n4pp", "n4nn", "n4np")),
}
BUFFER_DEVICES = tuple(name for _, _, devices in STAGES.values() for name in devices)
BENCH_DEVICES = ("rip", "rin", "rqp", "rqn", "rctle", "rsum", "rdac") + tuple(f"rc{bit}" for bit in range(31, -1, -1))


class BenchError(ValueError):
    pass


def node(clock, stage):
    buffer, side, _ = CLOCKS[clock]
    letter = STAGES[stage][0]
    return clock if letter is None else f"{buffer}.{letter}{side}"


def device_column(buffer, name):
    """ngspice's name for one clock buffer device's noise, r. for a resistor and n. for a FinFET."""
    return f"onoise_{'r' if name.startswith('r') else 'n'}.{buffer}.{name}"


def device_columns(buffer):
    return [device_column(buffer, name) for name in BUFFER_DEVICES] + [f"onoise_{name}" for name in BENCH_DEVICES]


def read_table(path, columns):
    """Columns of a wrdata file with vector names, checked against the names expected."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise BenchError(f"{path}: expected the columns {' '.join(columns[:3])} ...")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[1] != len(columns) or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep must increase and every value must be finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_noise(path, buffer):
    """Frequency and the noise power density (V^2/Hz) of the total and of each listed device."""
    table = read_table(path, ["frequency", "onoise_spectrum"] + device_columns(buffer))
    frequency = table.pop("frequency")
    if np.any(np.concatenate(list(table.values())) < 0):
        raise BenchError(f"{path}: a noise density is negative")
    low, high = BAND_HZ
    if not (np.isclose(frequency[0], low, rtol=1e-3) and np.isclose(frequency[-1], high, rtol=1e-3)):
        raise BenchError(f"{path}: the sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    return frequency, {name: density ** 2 for name, density in table.items()}


def band_power(frequency, power):
    """Integral of a power density over the sweep (V^2), as a power law between each two points."""
    low, high = power[:-1], power[1:]
    ratio = frequency[1:] / frequency[:-1]
    segments = (low + high) / 2 * np.diff(frequency)
    both = (low > 0) & (high > 0)
    slope = np.zeros_like(low)
    slope[both] = np.log(high[both] / low[both]) / np.log(ratio[both])
    near = both & (np.abs(slope + 1) < 1e-9)
    law = both & ~near
    segments[near] = low[near] * frequency[:-1][near] * np.log(ratio[near])
    segments[law] = low[law] * frequency[:-1][law] * (ratio[law] ** (slope[law] + 1) - 1) / (slope[law] + 1)
    return float(np.sum(segments))


def tail_share(frequency, power):
    """Noise power past the sweep's end over the power inside it, for a density that falls there as
    1/f^2 or faster; a density that falls slower over the last decade gives infinity."""
    top = frequency >= frequency[-1] / 10
    if not power[-1] > 0:
        return 0.0
    if not power[top][0] >= 50 * power[-1]:
        return np.inf
    return power[-1] * frequency[-1] / band_power(frequency, power)


def stage_powers(frequency, powers, buffer):
    """Noise power densities at a node of each group of its own devices: the buffer's listed devices
    of each stage, the bench resistors, and the rest (the interpolator and rx_bias) as the remainder."""
    listed = sum(powers[device_column(buffer, name)] for name in BUFFER_DEVICES)
    bench = sum(powers[f"onoise_{name}"] for name in BENCH_DEVICES)
    rest = powers["onoise_spectrum"] - listed - bench
    # the remainder must not fall below zero by more than rounding in the printed densities
    if np.any(rest < -1e-6 * powers["onoise_spectrum"]):
        raise BenchError("the listed devices add up to more noise than the node's total")
    groups = {"interpolator": np.maximum(rest, 0.0), "source": bench}
    for stage, (_, _, devices) in STAGES.items():
        groups[stage] = sum(powers[device_column(buffer, name)] for name in devices)
    return groups


def crossing_slope(time, wave, start, level):
    """Slope at the crossing between samples start and start + 1, from the cubic through the two
    samples on each side, so that a coarse time step does not give the secant of a curved edge."""
    pick = np.arange(max(start - 1, 0), min(start + 3, time.size))
    if pick.size < 4:
        return (wave[start + 1] - wave[start]) / (time[start + 1] - time[start])
    origin = time[start]
    fit = np.polyfit(time[pick] - origin, wave[pick], 3)
    at = (level - wave[start]) / (wave[start + 1] - wave[start]) * (time[start + 1] - origin)
    return float(np.polyval(np.polyder(fit), at))


def edge_slew(time, wave, direction, name="node"):
    """Mean slope (V/s) at the half-swing crossings of one direction after the settling time."""
    late = time >= SETTLE_S
    time, wave = time[late], wave[late]
    if time.size < 4:
        raise BenchError(f"{name}: no samples after {SETTLE_S:g} s")
    low, high = np.min(wave), np.max(wave)
    if high - low < 0.1:
        raise BenchError(f"{name} swings {1e3 * (high - low):.0f} mV, too little for a clock edge")
    level = (low + high) / 2
    above = wave > level
    starts = np.flatnonzero(~above[:-1] & above[1:]) if direction > 0 else np.flatnonzero(above[:-1] & ~above[1:])
    if starts.size < 2:
        raise BenchError(f"{name}: {starts.size} edges after {SETTLE_S:g} s, expected two or more")
    slopes = np.array([crossing_slope(time, wave, start, level) for start in starts])
    if np.max(np.abs(slopes)) > SLEW_SPREAD * np.min(np.abs(slopes)):
        raise BenchError(f"{name}: edge slopes differ by more than {100 * (SLEW_SPREAD - 1):.0f}%, "
                         "the run has not settled")
    return float(np.mean(slopes))


def jitter_s(noise_v, slew_v_per_s):
    """rms jitter of one crossing from its rms noise voltage and its slew."""
    if not (np.isfinite(noise_v) and noise_v >= 0):
        raise BenchError(f"noise {noise_v} V is not a positive number")
    if not (np.isfinite(slew_v_per_s) and slew_v_per_s != 0):
        raise BenchError(f"slew {slew_v_per_s} V/s is not a finite, nonzero number")
    return noise_v / abs(slew_v_per_s)


def path_jitter(folder, code, clock, waves):
    """Jitter of each stage of one clock at one code (s rms), the stages summed in quadrature as total."""
    buffer = CLOCKS[clock][0]
    found = {}
    for stage, (_, direction, _) in STAGES.items():
        where = node(clock, stage)
        frequency, powers = read_noise(Path(folder) / f"clkjitter_noise_{code}_{where}.txt", buffer)
        groups = stage_powers(frequency, powers, buffer)
        own = groups[stage] + (groups["interpolator"] if stage == "input" else 0.0)
        if tail_share(frequency, own) > TAIL_SHARE:
            raise BenchError(f"{where} at code {code}: more than {100 * TAIL_SHARE:.0f}% of the noise lies "
                             "past the end of the sweep")
        slew = edge_slew(waves["time"], waves[f"v({where})"], direction, f"{where} at code {code}")
        found[stage] = jitter_s(np.sqrt(band_power(frequency, own)), slew)
        if stage == "input":
            found["interpolator"] = jitter_s(np.sqrt(band_power(frequency, groups["interpolator"])), slew)
            found["input_bias"] = jitter_s(np.sqrt(band_power(frequency, groups["input"])), slew)
            found["source"] = jitter_s(np.sqrt(band_power(frequency, groups["source"])), slew)
    found["total"] = float(np.sqrt(sum(found[stage] ** 2 for stage in STAGES)))
    return found


def wave_columns():
    columns = ["time"]
    for clock in CLOCKS:
        columns += [f"v({node(clock, stage)})" for stage in STAGES]
    return columns


def read_bench(folder):
    """Jitter of every clock at every code: {(code, clock): {stage: s rms, ..., "total": s rms}}."""
    found = {}
    for code in CODES:
        waves = read_table(Path(folder) / f"clkjitter_wave_{code}.txt", wave_columns())
        if waves["time"][-1] < STOP_S * (1 - 1e-6):
            raise BenchError(f"code {code}: the transient ends at {waves['time'][-1]:g} s, before {STOP_S:g} s")
        for clock in CLOCKS:
            found[(code, clock)] = path_jitter(folder, code, clock, waves)
    return found


def worst(jitters, slice_name=None):
    """(code, clock) of the largest total jitter, over one slice's clocks or over every clock."""
    keys = [key for key in jitters if slice_name is None or CLOCKS[key[1]][2] == slice_name]
    if not keys:
        raise BenchError(f"no clock of the {slice_name} slice")
    return max(keys, key=lambda key: jitters[key]["total"])


def figures(folder):
    jitters = read_bench(folder)
    data, edge, every = worst(jitters, "data"), worst(jitters, "edge"), worst(jitters)
    found = {"rms_ps": jitters[every]["total"] * 1e12, "data_ps": jitters[data]["total"] * 1e12,
             "edge_ps": jitters[edge]["total"] * 1e12, "worst_code": float(every[0])}
    for stage in ("interpolator", "input_bias", *[name for name in STAGES if name != "input"], "source"):
        found[f"worst_{stage}_ps"] = jitters[every][stage] * 1e12
    for (code, clock), stages in jitters.items():
        found[f"{clock}_code{code}_ps"] = stages["total"] * 1e12
    return found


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
