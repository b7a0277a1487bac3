#!/usr/bin/env python3
"""Settling of the threshold DAC after each code step of bench/thdac_step.sp.

Signoff runs it after the deck with SIGNOFF_DIR set to the run folder; by hand, give the folder."""

import os
import sys
from pathlib import Path

import numpy as np

WAVES = "thdac_step_wave.txt"
SETTLED = "thdac_step_settled.txt"
END = "thdac_step_end.txt"
BITS = tuple(f"v(bit{bit}s)" for bit in range(7, -1, -1))
COLUMNS = ("time", "difference", "v(clock)", *BITS)

# the logic adapts 8 words of 1.6 ns after it moves a code
DEADLINE = 8 * 1.6e-9

# a bit source is at rest within 2% of its high level from either rail
REST = 0.02


class BenchError(ValueError):
    pass


def numbers(path, words, number):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise BenchError(f"{path}:{number}: not a number") from error
    if not all(np.isfinite(values)):
        raise BenchError(f"{path}:{number}: a value is not finite")
    return values


def read_waves(path):
    """Time, DAC output (refp - refn), clock and the eight bit sources, sign first."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise BenchError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    rows = [numbers(path, line.split(), number) for number, line in enumerate(lines[1:], 2) if line.strip()]
    if len(rows) < 2 or any(len(row) != len(COLUMNS) for row in rows):
        raise BenchError(f"{path}: expected at least two rows of {len(COLUMNS)} values")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time must increase")
    return table[:, 0], table[:, 1], table[:, 3:]


def read_settled(path):
    """Code -> DAC output at the operating point of that code."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["code", "settled"]:
        raise BenchError(f"{path}: expected the columns code settled")
    settled = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: expected a code and a value")
        code, value = numbers(path, words, number)
        if code != int(code) or abs(code) > 127 or int(code) in settled:
            raise BenchError(f"{path}:{number}: code {words[0]} is not a new code from -127 to 127")
        settled[int(code)] = value
    return settled


def read_end(path):
    """The time the transient was asked to reach and the last time point it reached."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("sim_stop", "sim_end") or words[0] in values:
            raise BenchError(f"{path}:{number}: unexpected line {line!r}")
        values[words[0]] = numbers(path, words[1:], number)[0]
    if len(values) != 2:
        raise BenchError(f"{path}: expected sim_stop and sim_end")
    return values["sim_stop"], values["sim_end"]


def applied_codes(bits):
    """Signed code at each time point from the bit sources (sign, then magnitude from bit 6 down)."""
    high = bits.max()
    if not high > 0:
        raise BenchError("no bit source is ever high")
    levels = (bits > high / 2).astype(int)
    magnitude = levels[:, 1:] @ (1 << np.arange(6, -1, -1))
    return np.where(levels[:, 0] == 1, -magnitude, magnitude)


def at_rest(bits):
    high = bits.max()
    return np.all((bits < REST * high) | (bits > (1 - REST) * high), axis=1)


def held_codes(codes, rest):
    """Runs of time points with every bit at a rail, as (first index, last index, code).

    Codes decoded while bits move are not held, and two runs of one code are one."""
    runs = []
    for index in np.flatnonzero(rest):
        if runs and runs[-1][2] == codes[index]:
            runs[-1][1] = index
        else:
            runs.append([index, index, int(codes[index])])
    return runs


def code_steps(time, bits):
    """Each code step as (step time, first and last index of its window, old code, new code).

    The step time is where the first changing bit crosses half its high level. A window runs from the step
    to the last time point at which the new code is still held."""
    half = bits.max() / 2
    runs = held_codes(applied_codes(bits), at_rest(bits))
    if len(runs) < 2:
        raise BenchError("the code never changes")
    steps = []
    for (_, before, old), (after, last, new) in zip(runs, runs[1:]):
        crossings = []
        for column in np.flatnonzero((bits[before] > half) != (bits[after] > half)):
            wave = bits[before:after + 1, column] - half
            index = before + np.flatnonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))[0]
            share = (half - bits[index, column]) / (bits[index + 1, column] - bits[index, column])
            crossings.append(time[index] + share * (time[index + 1] - time[index]))
        step = min(crossings)
        first = int(np.searchsorted(time, step, side="right"))
        steps.append((step, first, last, old, new))
    return steps


def settling(time, error, step, lsb):
    """Time from the step until the error stays within one LSB, and the largest error from the deadline on.

    An error still outside one LSB at the end of the window gives the window's length."""
    outside = np.flatnonzero(np.abs(error) > lsb)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == error.size - 1:
        settle = time[-1] - step
    else:
        last = outside[-1]
        before, after = abs(error[last]), abs(error[last + 1])
        settle = time[last] + (before - lsb) / (before - after) * (time[last + 1] - time[last]) - step
    late = time >= step + DEADLINE
    return settle, float(np.max(np.abs(error[late])))


def measure(folder):
    folder = Path(folder)
    sim_stop, sim_end = read_end(folder / END)
    time, difference, bits = read_waves(folder / WAVES)
    settled = read_settled(folder / SETTLED)
    if not sim_end >= sim_stop * (1 - 1e-6) or not time[-1] >= sim_stop * (1 - 1e-6):
        raise BenchError(f"the transient ended at {min(sim_end, time[-1]):.4g} s of {sim_stop:.4g} s")
    results = []
    for step, first, last, old, new in code_steps(time, bits):
        if time[last] - step <= DEADLINE:
            raise BenchError(f"code {new} at {step * 1e9:.3f} ns is held for less than 8 words")
        if old not in settled or new not in settled:
            raise BenchError(f"no settled output for the step from {old} to {new}")
        lsb = abs(settled[new] - settled[old]) / abs(new - old)
        if not lsb > 0:
            raise BenchError(f"the settled outputs of codes {old} and {new} are equal")
        if not results and abs(difference[0] - settled[old]) > lsb:
            raise BenchError(f"the transient does not start from the operating point of code {old}")
        window = slice(first, last + 1)
        settle, peak = settling(time[window], difference[window] - settled[new], step, lsb)
        results.append((settle, peak, old, new))
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = measure(folder)
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = max(range(len(results)), key=lambda index: results[index][0])
    for index, (settle, peak, old, new) in enumerate(results, 1):
        print(f"step {index}: {old:+d} to {new:+d}, settled in {settle * 1e9:.2f} ns, "
              f"{peak * 1e3:.3f} mV off from 8 words on", file=sys.stderr)
    print(f"steps = {len(results)}")
    print(f"worst_step = {worst + 1}")
    print(f"settle_ns = {results[worst][0] * 1e9:.6g}")
    print(f"peak_error_mv = {results[worst][1] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
