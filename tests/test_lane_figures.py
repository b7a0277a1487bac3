import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import lane  # noqa: E402
from bench.blocks import THRESHOLDS, TAPS  # noqa: E402
from model.prbs import prbs7, prbs31  # noqa: E402

PS = 1e-12
UI = 100 * PS
VDD = 0.7
START = 100 * PS
INSTANT = 150 * PS             # a bit is at its level this long after its start at the transmitter
LEVEL = 0.1                    # the summers swing +-100 mV, so the open eye is 200 mV
CURRENT = 1e-3                 # 0.7 V at 1 mA for 100 ps is 0.07 pJ a bit
FIRST_COMPARED = START + INSTANT + lane.ISI_SPAN * UI + lane.DEMUX_LATENCY
STOP = FIRST_COMPARED + lane.COMPARED_BITS * UI + lane.WORD + 2 * UI
BITS = prbs7(int(np.ceil((STOP - START) / UI)))
NAMES = ["sdep", "sden", "sdop", "sdon", "sxep", "sxen", "sxop", "sxon", "ckd", "ckdb", "cke", "ckeb", "ck4"]
NAMES += [f"{path}{index}" for path in lane.DEMUX_PATHS for index in range(4)] + ["idd"]


def clock(time, first_rise, period, high=None):
    """A CMOS clock with 10 ps edges, crossing vdd/2 upwards at first_rise + k * period and downwards high later."""
    high = period / 2 if high is None else high
    position = np.mod(time - first_rise + 5 * PS, period)
    return VDD * (np.clip(position / (10 * PS), 0, 1) - np.clip((position - high) / (10 * PS), 0, 1))


def write_run(folder, clock_shift=0.0, swap_data=False, swap_edge=False, ck4_high=None, window=None,
              ck4_inverted=False, sent=None):
    """A lane run whose summers ramp straight from one bit's level to the next between sampling instants.

    With a window (start, stop) after the rising edge of ck4, the demultiplexer outputs hold their word's
    bits only inside it and the complement elsewhere."""
    # the pattern repeats every 127 bits unless other sent bits are given, so the last words may hold
    # bits sent after the run's end
    sent = prbs7(len(BITS) + 64) if sent is None else sent
    bits = sent[:len(BITS)]
    time = np.arange(0.0, STOP + 2 * PS, 2 * PS)
    centres = START + INSTANT + UI * np.arange(len(bits))
    signal = np.interp(time, centres, LEVEL * (2 * bits - 1.0))
    waves = {"sdep": signal / 2, "sden": -signal / 2, "sdop": signal / 2, "sdon": -signal / 2,
             "sxep": signal / 2, "sxen": -signal / 2, "sxop": signal / 2, "sxon": -signal / 2, "idd": -CURRENT + 0 * time}
    origin = START + INSTANT + clock_shift
    for name, delay in (("ckd", 0.0), ("ckdb", UI), ("cke", UI / 2), ("ckeb", 1.5 * UI)):
        waves[name] = clock(time, origin + delay, 2 * UI)
    waves["ck4"] = clock(time, 0.0, lane.WORD, ck4_high)
    if ck4_inverted:
        waves["ck4"] = VDD - waves["ck4"]

    # word k holds bits 8k to 8k + 7 from 50 ps after its ck4 rising edge, edge x(n, n+1) as bit n + 1
    word = np.clip(((time - 50 * PS) // lane.WORD).astype(int), 0, None)
    first = 8 * word
    paths = {"de": 0, "do": 1, "xe": 1, "xo": 2, "ee": 0, "eo": 1}
    if swap_data:
        paths["de"], paths["do"] = paths["do"], paths["de"]
    if swap_edge:
        paths["xe"], paths["xo"] = paths["xo"], paths["xe"]
    inside = np.ones_like(time, dtype=bool)
    if window is not None:
        position = np.mod(time, lane.WORD)
        inside = (position > window[0]) & (position < window[1])
    for path, lead in paths.items():
        for index in range(4):
            bit = sent[first + lead + 2 * index]
            waves[f"{path}{index}"] = VDD * np.where(inside, bit, 1 - bit)

    columns = [time]
    for name in NAMES:
        columns += [time, waves[name]]
    (folder / "lane").mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lane" / "lane.txt", np.column_stack(columns[1:]), fmt="%.6e")
    offsets = {name: 3 for name in THRESHOLDS}
    (folder / "codes.json").write_text(json.dumps({
        "state": {"pi": 40, "taps": {tap: 0 for tap in TAPS}, "thresholds": dict(offsets)},
        "offsets": offsets, "summer_offsets": {"sde": 0.0, "sdo": 0.0, "sxe": 0.0, "sxo": 0.0},
        "threshold_volts_per_code": 2e-3, "sampling_instant": INSTANT}))
    return folder


def figures(folder):
    return lane.lane_figures(folder, BITS, START, STOP, VDD, FIRST_COMPARED)


def test_clean_eye_on_its_clock(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["bit_errors"] == 0 and found["data_errors"] == 0 and found["edge_errors"] == 0
    assert found["bits_compared"] >= 127
    assert found["eye_height_mv"] == pytest.approx(2e3 * LEVEL, abs=1.0)
    assert found["crossing_spread_ui"] == pytest.approx(0.0, abs=0.02)
    assert found["crossings_missing"] == 0
    assert found["energy_pj_per_bit"] == pytest.approx(VDD * CURRENT * UI * 1e12, rel=0.02)
    assert (tmp_path / "eye.png").stat().st_size > 0


@pytest.mark.parametrize("shift", [20 * PS, -20 * PS])
def test_a_shifted_clock_closes_the_eye(tmp_path, shift):
    # 20 ps off the instant, a lone bit is 40% of the way back towards its neighbour's level
    found = figures(write_run(tmp_path, clock_shift=shift))
    assert found["eye_height_mv"] == pytest.approx(2e3 * LEVEL * 0.6, abs=1.0)
    assert found["bit_errors"] == 0


def test_a_threshold_off_its_offset_moves_the_eye(tmp_path):
    write_run(tmp_path)
    saved = json.loads((tmp_path / "codes.json").read_text())
    # S+ 10 codes up is 20 mV nearer the ones after a one; S- is unchanged
    saved["state"]["thresholds"]["spe"] = 13
    saved["state"]["thresholds"]["spo"] = 13
    (tmp_path / "codes.json").write_text(json.dumps(saved))
    assert figures(tmp_path)["eye_height_mv"] == pytest.approx(2e3 * LEVEL - 20, abs=1.0)


def test_swapped_even_and_odd_data_paths_fail(tmp_path):
    write_run(tmp_path, swap_data=True)
    with pytest.raises(ValueError, match="occur nowhere"):
        figures(tmp_path)


def test_swapped_edge_paths_count_edge_errors(tmp_path):
    found = figures(write_run(tmp_path, swap_edge=True))
    assert found["data_errors"] == 0
    assert found["edge_errors"] > 10 and found["bit_errors"] == found["edge_errors"]


def test_a_missing_or_short_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "lane" / "lane.txt").write_text("0 0\n")
    with pytest.raises(Exception):
        figures(tmp_path)
    (tmp_path / "lane" / "lane.txt").unlink()
    with pytest.raises(OSError):
        figures(tmp_path)


def test_words_are_taken_where_ck4_falls():
    time = np.arange(0.0, 4000 * PS, 1 * PS)
    ck4 = clock(time, 100 * PS, lane.WORD, high=300 * PS)
    names = [f"{path}{index}" for path in lane.DEMUX_PATHS for index in range(4)]
    waves = np.zeros((time.size, len(names)))
    instants, sampled = lane.words(time, waves, names, ck4, VDD)
    assert instants == pytest.approx(400 * PS + lane.WORD * np.arange(5), abs=0.1 * PS)
    assert sampled["de"].shape == (5, 4)


def test_a_word_valid_only_around_the_falling_edge_is_read_whole(tmp_path):
    # ck4 is high for 300 ps of its 800, so a read 400 ps after the rising edge would miss the window too
    found = figures(write_run(tmp_path, ck4_high=300 * PS, window=(250 * PS, 350 * PS)))
    assert found["bit_errors"] == 0 and found["data_errors"] == 0 and found["edge_errors"] == 0
    assert found["bits_compared"] >= 127


def test_words_read_on_the_rising_edge_fail(tmp_path):
    write_run(tmp_path, window=(300 * PS, 500 * PS), ck4_inverted=True)
    with pytest.raises(ValueError, match="occur nowhere"):
        figures(tmp_path)


def test_a_ck4_that_never_falls_fails():
    time = np.arange(0.0, 4000 * PS, 1 * PS)
    names = [f"{path}{index}" for path in lane.DEMUX_PATHS for index in range(4)]
    with pytest.raises(ValueError, match="ck4 falls"):
        lane.words(time, np.zeros((time.size, len(names))), names, np.full_like(time, VDD), VDD)


# an aperiodic pattern

SEGMENT = prbs31(len(BITS) + 64 + 4000)[4000:]


def test_an_aperiodic_pattern_is_compared_bit_for_bit(tmp_path):
    # the fake demultiplexers hold words past the run's end, so the sent bits go on past it
    write_run(tmp_path, sent=SEGMENT)
    found = lane.lane_figures(tmp_path, SEGMENT, START, STOP, VDD, FIRST_COMPARED, period=None)
    assert found["bit_errors"] == 0 and found["data_errors"] == 0 and found["edge_errors"] == 0
    assert found["bits_compared"] >= 127
    assert found["eye_height_mv"] == pytest.approx(2e3 * LEVEL, abs=1.0)


def test_an_aperiodic_pattern_read_as_prbs7_fails(tmp_path):
    write_run(tmp_path, sent=SEGMENT)
    with pytest.raises(ValueError, match="occur nowhere"):
        lane.lane_figures(tmp_path, BITS, START, STOP, VDD, FIRST_COMPARED)


def test_a_lane_that_decides_more_bits_than_were_sent_fails(tmp_path):
    write_run(tmp_path, sent=SEGMENT)
    with pytest.raises(ValueError, match="more than were sent|too few"):
        lane.lane_figures(tmp_path, SEGMENT[:len(BITS) - 40], START, STOP, VDD, FIRST_COMPARED, period=None)


def test_runs_of_a_known_pattern():
    starts, lengths = lane.runs([1, 1, 0, 1, 1, 1, 0, 0])
    assert list(starts) == [0, 2, 3, 6] and list(lengths) == [2, 1, 3, 2]
    for broken in ([], [0, 2, 1], [[0, 1]]):
        with pytest.raises(ValueError):
            lane.runs(broken)


def test_the_prbs31_segment_holds_its_longest_run_in_the_middle_of_the_compared_bits():
    bits, offset, run_start, run_length = lane.prbs31_segment(200, 12, 135)
    assert len(bits) == 200 and np.array_equal(bits, prbs31(offset + 200)[offset:])
    assert run_length > 7                       # longer than any run of PRBS7
    run = bits[run_start:run_start + run_length]
    assert np.all(run == run[0]) and bits[run_start - 1] != run[0] and bits[run_start + run_length] != run[0]
    assert 12 <= run_start and run_start + run_length <= 12 + 135
    assert abs(run_start + run_length // 2 - (12 + 135 // 2)) <= 1
    # it is the longest run of the segment's compared bits
    starts, lengths = lane.runs(bits[12:12 + 135])
    assert run_length == lengths.max()


def test_a_segment_whose_compared_bits_lie_outside_it_fails():
    with pytest.raises(ValueError, match="do not lie inside"):
        lane.prbs31_segment(100, 12, 135)
    with pytest.raises(ValueError, match="unknown pattern"):
        lane.sent_bits("prbs9", 200, 12, 135)
    bits, period, _ = lane.sent_bits("prbs7", 200, 12, 135)
    assert period == 127 and np.array_equal(bits, prbs7(200))
