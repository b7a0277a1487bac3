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
