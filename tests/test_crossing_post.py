import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import crossing_deck  # noqa: E402
import crossing_post  # noqa: E402

PS = 1e-12


def test_deck_matches_its_generator():
    assert crossing_deck.DECK.read_text() == crossing_deck.deck()


def test_crossings_of_a_ramp_by_direction():
    time = np.arange(0, 1001) * PS
    wave = np.interp(time, [0, 100 * PS, 200 * PS, 600 * PS, 700 * PS], [0, 0, 0.7, 0.7, 0])
    assert crossing_post.crossings(time, wave, 0.35, 1) == pytest.approx([150 * PS], abs=0.01 * PS)
    assert crossing_post.crossings(time, wave, 0.35, -1) == pytest.approx([650 * PS], abs=0.01 * PS)
    assert crossing_post.crossings(time, wave, 0.35) == pytest.approx([150 * PS, 650 * PS], abs=0.01 * PS)


def test_margins_of_one_closing():
    transitions = np.array([100, 250]) * PS
    # the clock turns its first device off at 130 ps and the complement its last at 140 ps
    setup, hold = crossing_post.margins(transitions, [130 * PS], [140 * PS])
    assert setup == pytest.approx(30 * PS)
    assert hold == pytest.approx(110 * PS)
    # the order of the two clocks does not matter, only which crossing comes first
    assert crossing_post.margins(transitions, [140 * PS], [130 * PS]) == pytest.approx((setup, hold))


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_worst_closing_in_either_order(order):
    transitions = np.array([0, 180, 400, 470]) * PS
    closing = np.array([200, 440]) * PS
    setup, hold = crossing_post.margins(transitions, closing[::order], closing[::order])
    assert setup == pytest.approx(20 * PS)
    assert hold == pytest.approx(30 * PS)


def test_a_transition_while_the_latch_closes_is_a_negative_setup():
    setup, _ = crossing_post.margins(np.array([135 * PS, 400 * PS]), [130 * PS], [140 * PS])
    assert setup < 0


def test_an_unpaired_clock_edge_fails():
    with pytest.raises(crossing_post.BenchError):
        crossing_post.paired(np.array([100, 300]) * PS, np.array([104]) * PS, 60 * PS)
    with pytest.raises(crossing_post.BenchError):
        crossing_post.margins(np.array([0.0]), [], [])


def right_words(first, count):
    words = {}
    for path in crossing_deck.PATHS:
        words[path] = crossing_post.expected_bits(path, first, 4 * count).reshape(count, 4)
    return words


def test_right_words_have_no_order_error():
    errors, compared, first = crossing_post.order_errors(right_words(9, 12))
    assert (errors, first) == (0, 9)
    assert compared == 6 * 48


def test_one_flipped_bit_and_one_midrail_bit_are_two_errors():
    words = right_words(9, 12)
    words["edge_270"][5, 2] ^= 1
    words["data_odd"][7, 0] = -1
    assert crossing_post.order_errors(words)[0] == 2


def test_a_path_one_slot_late_is_caught():
    words = right_words(9, 12)
    late = crossing_post.expected_bits("edge_90", 8, 48).reshape(12, 4)
    words["edge_90"] = late
    errors, _, _ = crossing_post.order_errors(words)
    assert errors > 10


def test_every_path_holds_its_own_bit_of_a_slot():
    for path in ("data_even", "data_odd", "edge_270"):
        assert list(crossing_post.expected_bits(path, 10, 4)) == crossing_deck.pattern(path)[10:14]
    assert list(crossing_post.expected_bits("data_even", -1, 2)) == [-2, crossing_deck.pattern("data_even")[0]]


def test_missing_and_garbled_waves_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert crossing_post.main(["post", str(tmp_path)]) == 1
    names = crossing_deck.columns()
    header = "time " + " ".join(f"v({name})" for name in names)
    (tmp_path / crossing_post.WAVES).write_text(header + "\n0 " + " ".join(["0"] * (len(names) - 1)) + "\n")
    assert crossing_post.main(["post", str(tmp_path)]) == 1
    (tmp_path / crossing_post.WAVES).write_text("time v(ckd)\n0 0\n1e-12 0.7\n")
    assert crossing_post.main(["post", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def stepped_outputs(steps):
    time = np.arange(0, 3001) * PS
    waves = {f"q{index}_{path}": np.zeros_like(time) for path in crossing_deck.PATHS for index in range(4)}
    for name, instant in steps:
        waves[name] = np.where(time > instant, 0.7, 0.0)
    return time, waves


@pytest.mark.parametrize("steps", [[("q0_data_even", 1030 * PS), ("q2_edge_270", 1850 * PS)],
                                   [("q0_data_even", 1050 * PS), ("q2_edge_270", 1830 * PS)]])
def test_word_timing_takes_the_latest_output_and_the_oldest_bit(steps):
    time, waves = stepped_outputs(steps)
    instants = np.array([1000, 1800]) * PS + crossing_post.SAMPLE_DELAY
    delay, latency = crossing_post.word_timing(time, waves, 0.7, instants, 0)
    assert delay == pytest.approx(50 * PS, abs=0.6 * PS)
    # word 0 holds slot 0, whose even bits were sampled at 307.5 ps
    oldest = crossing_deck.sampling_instant("data_even", 0)
    assert oldest == pytest.approx(307.5 * PS)
    assert latency == pytest.approx(1000 * PS + delay - oldest)


def test_word_timing_without_output_changes_fails():
    time, waves = stepped_outputs([])
    with pytest.raises(crossing_post.BenchError):
        crossing_post.word_timing(time, waves, 0.7, np.array([1400]) * PS, 0)


def toggling(time, instants, start=0.0, vdd=0.7, ramp=4 * PS):
    """A level that toggles at each instant, crossing vdd/2 exactly there."""
    corners, values, level = [0.0], [start], start
    for instant in sorted(instants):
        corners += [instant - ramp / 2, instant + ramp / 2]
        values += [level, vdd - level]
        level = vdd - level
    corners.append(time[-1] + 1 * PS)
    values.append(level)
    return np.interp(time, corners, values)


def every(period, offset, stop=6000 * PS):
    return np.arange(offset, stop, period)


def bench_waves(late_path):
    """Clocks on an ideal schedule, and data that leave known margins at every stage.

    late_path's p1y changes 40 ps before the falling edge of its local ck4, the least setup of all."""
    time = np.arange(0, 6001) * PS
    waves = {"ckd": toggling(time, np.sort(np.r_[every(200 * PS, 0), every(200 * PS, 100 * PS)])),
             "ckdb": toggling(time, np.sort(np.r_[every(200 * PS, 0), every(200 * PS, 100 * PS)]), 0.7),
             "ck2": toggling(time, np.sort(np.r_[every(400 * PS, 50 * PS), every(400 * PS, 250 * PS)])),
             "ck4": toggling(time, np.sort(np.r_[every(800 * PS, 50 * PS), every(800 * PS, 450 * PS)]))}
    for path in crossing_deck.PATHS:
        even = path in crossing_deck.EVEN_PATHS
        inner = f"x{path}"
        # even inputs change 40 ps after ckd rises, odd ones 30 ps after ckdb rises
        waves[f"d_{path}"] = toggling(time, every(200 * PS, (40 if even else 130) * PS))
        waves[f"{inner}.t3y"] = toggling(time, every(200 * PS, 140 * PS))
        waves[f"{inner}.c2b"] = toggling(time, np.sort(np.r_[every(400 * PS, 60 * PS), every(400 * PS, 260 * PS)]),
                                         0.7)
        waves[f"{inner}.c4"] = toggling(time, np.sort(np.r_[every(800 * PS, 70 * PS), every(800 * PS, 470 * PS)]))
        waves[f"{inner}.c4b"] = toggling(time, np.sort(np.r_[every(800 * PS, 60 * PS), every(800 * PS, 460 * PS)]),
                                         0.7)
        waves[f"{inner}.p2y"] = toggling(time, every(800 * PS, 300 * PS))
        waves[f"{inner}.p1y"] = toggling(time, every(800 * PS, (420 if path == late_path else 300) * PS))
    return time, waves


@pytest.mark.parametrize("late_path", ["data_even", "error_odd"])
def test_stage_margins_on_a_known_schedule(late_path):
    time, waves = bench_waves(late_path)
    stages = crossing_post.stage_margins(time, waves, 0.7)
    assert stages["retime"] == pytest.approx([160 * PS, 30 * PS], abs=0.5 * PS)
    assert stages["ck2"] == pytest.approx([110 * PS, 80 * PS], abs=0.5 * PS)
    # p1y of the late path: 460 - 420 ps of setup; hold is 230 ps after the rising edge for every path
    assert stages["ck4"] == pytest.approx([40 * PS, 230 * PS], abs=0.5 * PS)


def test_a_clock_that_stops_fails():
    time, waves = bench_waves("data_even")
    waves["xedge_90.c2b"] = np.full_like(time, 0.7)
    with pytest.raises(crossing_post.BenchError):
        crossing_post.stage_margins(time, waves, 0.7)
