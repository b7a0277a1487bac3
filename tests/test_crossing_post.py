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
    rising, falling = np.array([1000, 1800]) * PS, np.array([1400, 2200]) * PS
    delay, latency = crossing_post.word_timing(time, waves, 0.7, rising, falling, 0)
    assert delay == pytest.approx(50 * PS, abs=0.6 * PS)
    # word 0 holds slot 0, whose even bits were sampled at 307.5 ps
    oldest = crossing_deck.sampling_instant("data_even", 0)
    assert oldest == pytest.approx(307.5 * PS)
    assert latency == pytest.approx(1000 * PS + delay - oldest)


def test_word_timing_without_output_changes_fails():
    time, waves = stepped_outputs([])
    with pytest.raises(crossing_post.BenchError):
        crossing_post.word_timing(time, waves, 0.7, np.array([1000]) * PS, np.array([1400]) * PS, 0)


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


def bench_waves(late_path, late_t1=None):
    """Clocks on an ideal schedule, and data that leave known margins at every stage.

    late_path's p1y changes 40 ps before the falling edge of its local ck4, the least setup of all. The
    odd paths' t1y changes 55 ps after ckd falls, late_t1's 75 ps."""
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
        # an even path's t1y changes 10 ps before ckd falls and must not count, because t2 is its slave there
        waves[f"{inner}.t1y"] = toggling(time, every(200 * PS, (90 if even else 175 if path == late_t1 else 155) * PS))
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
    # t2 of the odd paths closes as ckd falls at 100 ps, 145 ps after t1y changed
    assert stages["retime"] == pytest.approx([145 * PS, 30 * PS], abs=0.5 * PS)
    assert stages["ck2"] == pytest.approx([110 * PS, 80 * PS], abs=0.5 * PS)
    # p1y of the late path: 460 - 420 ps of setup; hold is 230 ps after the rising edge for every path
    assert stages["ck4"] == pytest.approx([40 * PS, 230 * PS], abs=0.5 * PS)


@pytest.mark.parametrize("late_t1", ["data_odd", "edge_270"])
def test_the_odd_paths_t2_sets_the_retime_setup(late_t1):
    time, waves = bench_waves("data_even", late_t1)
    stages = crossing_post.stage_margins(time, waves, 0.7)
    assert stages["retime"] == pytest.approx([125 * PS, 30 * PS], abs=0.5 * PS)


def test_a_clock_that_stops_fails():
    time, waves = bench_waves("data_even")
    waves["xedge_90.c2b"] = np.full_like(time, 0.7)
    with pytest.raises(crossing_post.BenchError):
        crossing_post.stage_margins(time, waves, 0.7)


def with_outputs(time, waves, late, early):
    """Every output changes 40 ps after each rising ck4 crossing, late 90 ps and early 20 ps after it."""
    for path in crossing_deck.PATHS:
        for index in range(4):
            name = f"q{index}_{path}"
            delay = 90 if name == late else 20 if name == early else 40
            waves[name] = toggling(time, every(800 * PS, (50 + delay) * PS))
    return waves


@pytest.mark.parametrize("late, early", [("q0_data_even", "q3_error_odd"), ("q3_error_odd", "q0_data_even")])
def test_capture_margins_against_the_falling_edge(late, early):
    time, waves = bench_waves("data_even")
    with_outputs(time, waves, late, early)
    # ck4 rises at 50 ps and falls at 450 ps of every 800 ps
    setup, hold = crossing_post.capture_margins(time, waves, 0.7)
    assert setup == pytest.approx((450 - 140) * PS, abs=0.5 * PS)
    assert hold == pytest.approx((850 + 20 - 450) * PS, abs=0.5 * PS)


def test_capture_margins_without_a_falling_edge_or_an_output_change_fail():
    time, waves = bench_waves("data_even")
    with_outputs(time, waves, "q0_data_even", "q1_data_even")
    stopped = dict(waves, ck4=np.full_like(time, 0.7))
    with pytest.raises(crossing_post.BenchError):
        crossing_post.capture_margins(time, stopped, 0.7)
    for name in [name for name in waves if name.startswith("q")]:
        waves[name] = np.zeros_like(time)
    with pytest.raises(crossing_post.BenchError):
        crossing_post.capture_margins(time, waves, 0.7)


def test_words_are_read_on_the_falling_edge():
    time, waves = bench_waves("data_even")
    rising, falling = crossing_post.word_edges(time, waves, 0.7)
    assert falling[0] == pytest.approx(2850 * PS, abs=0.5 * PS)
    assert falling - rising == pytest.approx(np.full(falling.size, 400 * PS), abs=0.5 * PS)
    # a level that is high only from 300 to 500 ps after each rising edge reads as ones, and one
    # that is high only around the rising edge reads as zeros
    around_fall = toggling(time, np.sort(np.r_[every(800 * PS, 350 * PS), every(800 * PS, 550 * PS)]))
    around_rise = toggling(time, np.sort(np.r_[every(800 * PS, 0), every(800 * PS, 100 * PS)]))
    for path in crossing_deck.PATHS:
        for index in range(4):
            waves[f"q{index}_{path}"] = around_fall if path == "data_even" else around_rise
    words = crossing_post.sampled_words(time, waves, 0.7, falling)
    assert np.all(words["data_even"] == 1) and np.all(words["error_odd"] == 0)


def windowed_outputs(time, waves, first):
    """Outputs that hold their word's planned bits only from 350 to 470 ps after its rising ck4 crossing,
    around the falling one at 400 ps, and the complement elsewhere."""
    position = time - 2450 * PS
    word = np.floor(position / (800 * PS)).astype(int)
    inside = (position - word * 800 * PS > 350 * PS) & (position - word * 800 * PS < 470 * PS)
    for path in crossing_deck.PATHS:
        bits = np.clip(crossing_post.expected_bits(path, first, 4 * 8).reshape(8, 4), 0, 1)
        for index in range(4):
            level = np.where(word >= 0, bits[np.clip(word, 0, 7), index], 0)
            waves[f"q{index}_{path}"] = 0.7 * np.where(inside, level, 1 - level)
    return waves


def test_the_capture_figures_and_the_order_at_the_capture_edge_are_printed(tmp_path, monkeypatch, capsys):
    time, waves = bench_waves("data_even")
    windowed_outputs(time, waves, 10)
    names = crossing_deck.columns()
    table = np.column_stack([time] + [waves[name] for name in names])
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(tmp_path / crossing_post.WAVES, table, header=header, comments="", fmt="%.6e")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert crossing_post.main(["post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["capture_setup_min_ps"]) == pytest.approx(50, abs=1)
    assert float(printed["capture_hold_min_ps"]) == pytest.approx(70, abs=1)
    assert int(printed["order_errors"]) == 0 and int(printed["bits_compared"]) == 96
