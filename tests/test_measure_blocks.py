import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, lane, spice  # noqa: E402
from model import codes, optimum  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from tests import model_cases  # noqa: E402

PS = 1e-12
UI = 100 * PS
PERIOD = 2 * UI
VDD = 0.7
START = 100 * PS


# stand-ins for ngspice, reading the deck they are given

def deck_stop(body):
    return float(re.search(r"^tran 1p (\S+)", body, re.M)[1])


def deck_writes(body):
    """Vectors of each wrdata file, by file name."""
    return {words[1]: words[2:] for words in map(str.split, body.splitlines()) if words[:1] == ["wrdata"]}


def deck_code(body, prefix, width):
    """A sign and magnitude code from the deck's sources on prefix_0 to prefix_<width-1>."""
    bits = {int(bit): level != "0" for bit, level in re.findall(rf"^V\S* {prefix}_(\d+) 0 (\S+)$", body, re.M)}
    assert sorted(bits) == list(range(width)), f"{prefix}: bits {sorted(bits)}"
    magnitude = sum(1 << bit for bit in range(width - 1) if bits[bit])
    return -magnitude if bits[width - 1] else magnitude


def deck_interpolator_code(body):
    bits = {int(bit): int(level != "0") for bit, level in re.findall(r"^V\S* reg_c(\d+) 0 (\S+)$", body, re.M)}
    matches = [code for code in range(64) if codes.interpolator_bits(code) == bits]
    assert len(matches) == 1
    return matches[0]


def write_vectors(path, time, columns):
    """A wrdata file: time before every vector."""
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


# pulse fit

def pulse(after_start, delay=0.0):
    """p(t) after a bit's start: a pre-cursor, the main cursor 1.95 ns after the start, and a tail."""
    knots = np.array([1.73, 1.85, 1.95, 2.05, 2.15, 2.25, 2.35, 2.55]) * 1e-9 + delay
    values = [0.0, -0.008, 0.1, 0.045, 0.02, 0.009, 0.004, 0.0]
    return np.interp(after_start, knots, values, left=0.0, right=0.0)


def pulse_run(bits, delay=0.0, polarity=1.0, offset=0.02):
    """The summer output for a PRBS through a channel whose pulse response is known, on a 1 ps grid."""
    time = PS * np.arange(int(round((START + len(bits) * UI) / PS)) + 1)
    wave = np.full(time.size, offset)
    for index, bit in enumerate(bits):
        wave += polarity * (1.0 if bit else -1.0) * pulse(time - START - index * UI, delay)
    return time, wave


BITS = prbs7(blocks.SETTLE_BITS + blocks.PULSE_BITS)


@pytest.mark.parametrize("delay, polarity, first", [(0.0, 1.0, 17 * UI), (-5 * UI, 1.0, 12 * UI),
                                                    (0.0, -1.0, 17 * UI)])
def test_the_fit_returns_the_pulse_it_was_built_from(delay, polarity, first):
    # the main cursor at 1.95 ns (+ delay) fixes the window at two cursors before it and twelve after
    times, values = blocks.fit_pulse(*pulse_run(BITS, delay, polarity), BITS, START)
    assert times[0] == pytest.approx(first)
    assert len(times) == len(blocks.PULSE_CURSORS) * 100
    assert np.allclose(values, polarity * pulse(times, delay), rtol=0, atol=1e-7)
    assert blocks.pulse_at(times, values, 1.95e-9 + delay) == pytest.approx(polarity * 0.1, abs=1e-7)


def test_a_short_or_non_finite_pulse_run_fails():
    time, wave = pulse_run(BITS)
    short = time < START + 60 * UI
    with pytest.raises(spice.SimulationError):
        blocks.fit_pulse(time[short], wave[short], BITS, START)
    wave[5000] = np.nan
    with pytest.raises(spice.SimulationError):
        blocks.fit_pulse(time, wave, BITS, START)


# sampling instant

def piecewise(knots):
    times = PS * np.arange(1600)
    at, values = zip(*knots)
    return times, np.interp(times, np.array(at) * PS, values)


def test_the_instant_of_a_clean_triangle_is_its_peak():
    # taps 1 to 3 take 40, 20 and 10 mV away, so the eye is twice the main cursor
    times, values = piecewise([(250, 0.0), (350, 0.1), (450, 0.04), (550, 0.02), (650, 0.01), (750, 0.0)])
    instant, eye = blocks.sampling_instant(times, values)
    assert instant == pytest.approx(350 * PS)
    assert eye == pytest.approx(0.2, abs=1e-9)


def test_a_pre_cursor_moves_the_instant_later():
    # d ps past the peak the half eye is 80 + 0.4 d mV until the first pre-cursor crosses zero at
    # 366.7 ps and 120 - 2 d mV after it, so the best phase on the grid is 366 ps (86.4 mV) and the
    # phases within 2% of it run from 362 to 367 ps
    times, values = piecewise([(150, 0.0), (250, -0.02), (350, 0.1), (450, 0.04), (550, 0.02), (650, 0.01),
                               (750, 0.0)])
    instant, eye = blocks.sampling_instant(times, values)
    assert instant == pytest.approx(364.5 * PS)
    assert eye == pytest.approx(2 * (0.08 + 0.0004 * 14.5), abs=1e-9)


@pytest.mark.parametrize("bump, best", [(730, 370), (770, 330)])
def test_the_instant_avoids_the_fourth_post_cursor(bump, best):
    # two equal peaks at 330 and 370 ps; a 30 mV post-cursor four UI after one of them leaves the other
    times, values = piecewise([(280, 0.0), (330, 0.1), (350, 0.06), (370, 0.1), (420, 0.0),
                               (bump - 15, 0.0), (bump, 0.03), (bump + 15, 0.0)])
    instant, eye = blocks.sampling_instant(times, values)
    assert instant == pytest.approx(best * PS)
    assert eye == pytest.approx(0.2, abs=1e-9)


def test_the_instant_is_the_model_optimum_of_the_same_pulse():
    times, values = piecewise([(150, 0.0), (250, -0.02), (350, 0.1), (450, 0.04), (550, 0.02), (650, 0.01),
                               (750, 0.0)])
    given = model_cases.params(np.interp(model_cases.grid(), times + model_cases.FIRST, values))
    found = optimum.eye_optimum(given)
    instant, eye = blocks.sampling_instant(times, values)
    assert instant + model_cases.FIRST == pytest.approx(found["phase_s"], abs=1e-18)
    assert eye == pytest.approx(found["eye_v"], abs=1e-12)


def test_a_short_or_non_finite_pulse_response_fails():
    times, values = piecewise([(250, 0.0), (350, 0.1), (450, 0.04), (550, 0.0)])
    with pytest.raises(spice.SimulationError, match="inside the fitted span"):
        blocks.sampling_instant(times[:1200], values[:1200])
    # the instant at 350 ps needs the span to start before 250 ps
    assert blocks.sampling_instant(times[240:], values[240:])[0] == pytest.approx(350 * PS)
    with pytest.raises(spice.SimulationError, match="inside the fitted span"):
        blocks.sampling_instant(times[260:], values[260:])
    # post-cursors four and five UI on, 60 mV each, against a 100 mV main cursor
    closed = values + piecewise([(650, 0.0), (700, 0.06), (900, 0.06), (950, 0.0)])[1]
    with pytest.raises(spice.SimulationError, match="closed"):
        blocks.sampling_instant(times, closed)
    with pytest.raises(spice.SimulationError, match="positive main cursor"):
        blocks.sampling_instant(times, -values)
    with pytest.raises(spice.SimulationError, match="uniform"):
        blocks.sampling_instant(times ** 1.01, values)
    values[360] = np.nan
    with pytest.raises(spice.SimulationError):
        blocks.sampling_instant(times, values)


# slicer thresholds at rest

FLIPS = [12.3, -40.7, 61.2, -3.6, 0.4, 95.8, -77.1, 33.9, -18.5, 7.7]
SUMMER_OFFSETS = {"sde": 4e-3, "sdo": -2.5e-3, "sxe": 1.5e-3, "sxo": -6e-3}
COMMON_MODE = 0.42


def offset_run(flips, write=("decisions.txt", "summers.txt"), broken=None):
    """Each slicer decides 1 below its flip code; each summer settles on its offset after a start-up step."""
    def run(body, folder, name, expect=()):
        folder.mkdir(parents=True, exist_ok=True)
        stop = deck_stop(body)
        time = np.arange(0.0, stop + PS, 2 * PS)
        columns = {"decisions.txt": [], "summers.txt": []}
        for vector in deck_writes(body)["decisions.txt"]:
            slicer = re.fullmatch(r"v\(q(\w+)p\)", vector)[1]
            one = deck_code(body, f"reg_t{slicer}", 8) < flips[slicer]
            columns["decisions.txt"].append(np.full(time.size, VDD if one else 0.0))
        for vector in deck_writes(body)["summers.txt"]:
            summer = re.search(r"v\((s\w\w)p\)", vector)[1]
            level = COMMON_MODE if vector.startswith("(") else SUMMER_OFFSETS[summer]
            columns["summers.txt"].append(level + np.where(time < stop / 2, 0.05, 0.0))
        if broken is not None:
            columns["decisions.txt"][0][-3] = broken
        for file in write:
            write_vectors(folder / file, time, columns[file])
        return {}
    return run


@pytest.mark.parametrize("order", [1, -1])
def test_each_slicer_lands_on_its_own_flip(tmp_path, order):
    flips = dict(zip(blocks.THRESHOLDS, FLIPS[::order]))
    found, summers = blocks.search_thresholds(offset_run(flips), tmp_path, blocks.mismatch())
    assert sorted(found) == sorted(blocks.THRESHOLDS)
    for name, flip in flips.items():
        assert abs(found[name] - flip) <= 0.5, name
    assert summers == pytest.approx({**SUMMER_OFFSETS, "common_mode": COMMON_MODE}, abs=1e-9)


@pytest.mark.parametrize("flip", [140.0, -140.0])
def test_a_slicer_that_never_flips_fails(tmp_path, flip):
    flips = {**dict(zip(blocks.THRESHOLDS, FLIPS)), "xpo": flip}
    with pytest.raises(spice.SimulationError, match="xpo"):
        blocks.search_thresholds(offset_run(flips), tmp_path, blocks.mismatch())


def test_a_missing_or_non_finite_decision_file_fails(tmp_path):
    flips = dict(zip(blocks.THRESHOLDS, FLIPS))
    with pytest.raises(OSError):
        blocks.search_thresholds(offset_run(flips, write=("summers.txt",)), tmp_path / "missing", blocks.mismatch())
    with pytest.raises(spice.SimulationError):
        blocks.search_thresholds(offset_run(flips, broken=np.nan), tmp_path / "nan", blocks.mismatch())


# threshold gain

def gain_run(volts_per_code, offset=4e-3, swapped=(), stuck=()):
    """Two slicers whose threshold is offset + volts_per_code * code, each checked for its input common mode."""
    def run(body, folder, name, expect=()):
        folder.mkdir(parents=True, exist_ok=True)
        time = np.arange(0.0, deck_stop(body) + PS, 2 * PS)
        decisions = []
        for index in range(2):
            plus, minus = (float(re.search(rf"^V{side}{index} \S+ 0 (\S+)$", body, re.M)[1]) for side in ("ip", "in"))
            assert (plus + minus) / 2 == pytest.approx(COMMON_MODE, abs=1e-5)
            level = minus - plus if index in swapped else plus - minus
            one = level > offset + volts_per_code * deck_code(body, f"t{index}", 8) and index not in stuck
            decisions.append(np.full(time.size, VDD if one else 0.0))
        write_vectors(folder / "gain.txt", time, decisions)
        return {}
    return run


@pytest.mark.parametrize("volts_per_code", [2.3e-3, 4.1e-3])
def test_the_threshold_gain_of_a_known_slicer(tmp_path, volts_per_code):
    # the common offset drops out of the difference of the two flips
    found = blocks.threshold_gain(gain_run(volts_per_code), tmp_path, COMMON_MODE, spice.netlist())
    assert found == pytest.approx(volts_per_code, rel=0.02)


@pytest.mark.parametrize("fault", [dict(stuck=(1,)), dict(stuck=(0,)), dict(swapped=(0, 1))])
def test_a_stuck_or_reversed_gain_slicer_fails(tmp_path, fault):
    with pytest.raises(spice.SimulationError):
        blocks.threshold_gain(gain_run(2.3e-3, **fault), tmp_path, COMMON_MODE, spice.netlist())


def test_a_missing_gain_file_fails(tmp_path):
    def run(body, folder, name, expect=()):
        return {}
    with pytest.raises(OSError):
        blocks.threshold_gain(run, tmp_path, COMMON_MODE, spice.netlist())


# tap LSBs

def tap_run(volts_per_code, offset=3e-3, sign=1.0):
    """Summers whose tap 2 takes volts_per_code a code from the output on a decision of +1."""
    def run(body, folder, name, expect=()):
        assert set(expect) == {"tap_plus", "tap_minus"}
        kind, prefix = ("data", "h") if " rx_sum_data" in body else ("edge", "g")
        assert deck_code(body, f"{prefix}3", 6) == 0
        swing = sign * volts_per_code[kind] * deck_code(body, f"{prefix}2", 6)
        return {"tap_plus": offset - swing, "tap_minus": offset + swing}
    return run


@pytest.mark.parametrize("data, edge", [(2e-3, 3.5e-3), (3.5e-3, 2e-3)])
def test_tap_lsbs_of_known_summers(tmp_path, data, edge):
    found = blocks.tap_lsbs(tap_run({"data": data, "edge": edge}), tmp_path)
    assert found == pytest.approx({"data": data, "edge": edge}, rel=1e-9)


@pytest.mark.parametrize("volts_per_code", [{"data": -2e-3, "edge": 3.5e-3}, {"data": 2e-3, "edge": -3.5e-3},
                                            {"data": 2e-3, "edge": np.nan}])
def test_a_tap_that_adds_fails(tmp_path, volts_per_code):
    with pytest.raises(spice.SimulationError):
        blocks.tap_lsbs(tap_run(volts_per_code), tmp_path)


# data clock phase

def clock(time, rises):
    """A clock with 10 ps edges, half a period high, crossing VDD/2 upwards at each of rises."""
    wave = np.zeros(time.size)
    for rise in rises:
        up = np.clip((time - rise) / (10 * PS) + 0.5, 0, 1)
        down = np.clip((time - rise - UI) / (10 * PS) + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def law_run(rises_of_code, write=True):
    """The interpolator deck's clocks, with ckd rising where rises_of_code puts it and cke 50 ps later."""
    def run(body, folder, name, expect=()):
        folder.mkdir(parents=True, exist_ok=True)
        assert deck_writes(body)["law.txt"] == ["v(ckd)", "v(cke)"]
        stop = deck_stop(body)
        time = PS * np.arange(int(round(stop / PS)) + 1)
        rises = rises_of_code(deck_interpolator_code(body), stop)
        if write:
            write_vectors(folder / "law.txt", time, [clock(time, rises), clock(time, rises + UI / 2)])
        return {}
    return run


def settling(phase):
    """Rises at phase + k periods, 70 ps later than that before 1 ns while the interpolator settles."""
    def rises(code, stop):
        found = phase(code) + PERIOD * np.arange(-1, int(stop / PERIOD) + 2)
        return np.where(found < 1e-9, found + 70 * PS, found)
    return rises


@pytest.mark.parametrize("code, expected", [(0, 37 * PS), (20, 99.5 * PS), (60, 24.5 * PS)])
def test_the_phase_of_a_known_clock(tmp_path, code, expected):
    # a law of 37 ps plus 3.125 ps a code, so code 60 wraps past the period
    run = law_run(settling(lambda setting: 37 * PS + setting * PERIOD / 64))
    assert lane.clock_phase(run, tmp_path, code, VDD) == pytest.approx(expected, abs=0.01 * PS)


@pytest.mark.parametrize("centre", [0.0, 100 * PS])
def test_the_phase_is_averaged_across_the_wrap(tmp_path, centre):
    # the four settled rises alternate 1 ps either side of the centre, so around 0 a plain mean of the
    # wrapped times would give 100 ps
    def rises(code, stop):
        nominal = centre + PERIOD * np.arange(1, 12)
        late = np.flatnonzero(nominal > stop / 2)[:4]
        nominal[late] += PS * np.array([-1.0, 1.0, -1.0, 1.0])
        return nominal[:late[-1] + 1]
    found = lane.clock_phase(law_run(rises), tmp_path, 5, VDD)
    assert lane.phase_error(found, centre) == pytest.approx(0.0, abs=0.01 * PS)


def test_a_clock_that_does_not_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        lane.clock_phase(law_run(lambda code, stop: np.array([])), tmp_path / "still", 5, VDD)
    with pytest.raises(spice.SimulationError):
        lane.clock_phase(law_run(lambda code, stop: PERIOD * np.arange(5) + 30 * PS), tmp_path / "stops", 5, VDD)
    with pytest.raises(OSError):
        lane.clock_phase(law_run(settling(lambda code: 37 * PS), write=False), tmp_path / "missing", 5, VDD)
