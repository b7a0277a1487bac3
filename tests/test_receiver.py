import json

import numpy as np
import pytest

from model import blocks
from model.receiver import Receiver, demux_word, look_ahead, word_streams
from model.prbs import prbs7
from tests.model_cases import LINEAR_LAW, PS, UI, codes, params, rectangle

RECTANGLE_MIDDLE = 1.55e-9


def receiver(given=None, **options):
    options.setdefault("optimum_s", RECTANGLE_MIDDLE)
    return Receiver(params() if given is None else given, **options)


def run(model, words, **given):
    found = []
    for _ in range(words):
        word = word_streams(model.step(codes(model.lanes, **given)))
        found.append((word, model.sent.copy(), model.phase_s.copy(), model.levels.copy()))
    return found


# decisions

def test_one_cursor_gives_the_sent_bits_at_every_phase_inside_the_eye():
    phases = np.mod(LINEAR_LAW, UI)
    inside = [code for code in range(64) if 3 * PS <= phases[code] <= UI - 3 * PS]
    assert len(inside) == 62
    model = receiver(lanes=len(inside), start_code=inside, seed="one cursor")
    for word, sent, _, _ in run(model, 12, pi=np.array(inside)):
        assert np.array_equal(word["data"], sent)


def test_a_phase_on_the_bit_boundary_is_not_inside_the_eye():
    # code 0 samples where the rectangle ends, so half the decisions come from the neighbouring bit
    model = receiver(start_code=0, noise_v=0.0, jitter_s=0.0)
    words = run(model, 12, pi=0)
    assert any(not np.array_equal(word["data"], sent) for word, sent, _, _ in words)


def test_a_shifted_law_moves_the_sampling_phase_by_the_shift():
    shift = 7 * PS
    plain = receiver(start_code=10, jitter_s=0.0, noise_v=0.0)
    moved = receiver(params(law_data=np.mod(LINEAR_LAW + shift, 2 * UI)), start_code=10, jitter_s=0.0, noise_v=0.0)
    for (_, _, phase, _), (_, _, phase_moved, _) in zip(run(plain, 3, pi=10), run(moved, 3, pi=10)):
        assert phase_moved - phase == pytest.approx(np.full((1, 16), shift), abs=1e-16)
    assert moved.data_instants - plain.data_instants == pytest.approx(np.full((1, 16), shift), abs=1e-16)


def test_the_code_wrap_keeps_the_clock_moving_one_step_later():
    # phases from the rectangle's start, so that none crosses half a UI
    model = receiver(start_code=61, jitter_s=0.0, noise_v=0.0, optimum_s=1.5e-9)
    phases, indices = [], []
    for code in (62, 63, 0, 1, 2):
        model.step(codes(pi=code))
        phases.append(model.phase_s[0, 0])
        indices.append(model.bit_index[0, 0])
    # each word is 16 bits on, and each code step 3.125 ps later
    assert np.diff(indices) == pytest.approx([16, 16, 16, 16])
    assert np.diff(phases) == pytest.approx([3.125 * PS] * 4, abs=1e-15)
    assert model.code_jumps[0] == 0


def test_a_code_jump_of_more_than_one_step_is_counted():
    model = receiver(start_code=10)
    model.step(codes(pi=11))
    model.step(codes(pi=13))
    model.step(codes(pi=12))
    assert model.code_jumps[0] == 1


def test_ppm_moves_the_phase_by_the_known_drift():
    ppm = 300.0
    model = receiver(ppm=ppm, start_code=20, jitter_s=0.0, noise_v=0.0)
    phases = [phase[0, 0] for _, _, phase, _ in run(model, 4, pi=20)]
    drift = 16 * (UI - UI / (1 + ppm * 1e-6))
    assert np.diff(phases) == pytest.approx([drift] * 3, rel=1e-6)
    assert drift == pytest.approx(0.48 * PS, rel=1e-3)


def test_h2_subtracts_with_a_positive_code():
    p0, p2 = 0.1, 0.03
    pulse = rectangle(1.5e-9, p0) + rectangle(1.7e-9, p2)
    given = params(pulse)
    code = int(round(p2 / 2e-3))

    def residual(h2):
        model = receiver(given, lanes=1, start_code=16, noise_v=0.0, jitter_s=0.0)
        words = run(model, 8, pi=16, he2=h2, ho2=h2)[1:]
        return max(np.max(np.abs(levels - p0 * (2.0 * sent - 1))) for _, sent, _, levels in words)

    assert residual(code) < 1e-9
    assert residual(-code) == pytest.approx(2 * p2, abs=1e-9)
    assert residual(0) == pytest.approx(p2, abs=1e-9)


def test_the_look_ahead_feeds_h2_and_h3_back_with_their_sign():
    # the post-cursors outweigh the main cursor, so only taps of the right sign decide every bit
    p0, p2, p3 = 0.05, 0.04, 0.03
    given = params(rectangle(1.5e-9, p0) + rectangle(1.7e-9, p2) + rectangle(1.8e-9, p3))
    h2, h3 = int(round(p2 / 2e-3)), int(round(p3 / 2e-3))

    def errors(sign2, sign3):
        model = receiver(given, start_code=16, seed="tap signs")
        words = run(model, 10, pi=16, he2=sign2 * h2, ho2=sign2 * h2, he3=sign3 * h3, ho3=sign3 * h3)[1:]
        return sum(int(np.sum(word["data"] != sent)) for word, sent, _, _ in words)

    assert errors(1, 1) == 0
    assert errors(-1, 1) > 10
    assert errors(1, -1) > 10


def test_tap_1_selects_s_plus_after_a_one():
    # S+ is held far below every level and S- far above, so each decision repeats the one before
    held = dict(pi=16, tspe=-127, tspo=-127, tsme=127, tsmo=127)
    model = receiver(start_code=16)
    assert all(np.all(word["data"] == 0) for word, _, _, _ in run(model, 4, **held))
    model = receiver(start_code=16)
    model.decisions[:] = 1.0
    assert all(np.all(word["data"] == 1) for word, _, _, _ in run(model, 4, **held))



def test_look_ahead_decisions_follow_the_equation():
    # S+ = +50 mV, S- = -50 mV, h2 = 20 mV and h3 = 10 mV. Lane 0 starts after a one and lane 1 after a
    # zero, so the same y meets S+ in one lane where it meets S- in the other. Swapping S+ and S-,
    # either tap's sign, the two taps or the sign of the noise changes the answer.
    y = np.array([[0.055, -0.01, 0.03, -0.035]] * 2)
    held = np.ones_like(y)
    earlier = np.array([[-1.0, 1.0, 1.0], [-1.0, 1.0, -1.0]])
    expected = [[-1, 1, -1, 1], [1, -1, 1, -1]]
    assert look_ahead(y, -0.05 * held, 0.05 * held, 0.02 * held, 0.01 * held, earlier).tolist() == expected
    noisy = look_ahead(y - 0.02, -0.05 * held, 0.05 * held, 0.02 * held, 0.01 * held, earlier, 0.02 * held)
    assert noisy.tolist() == expected

# offsets and calibration

def test_cal_leaves_only_the_taps_and_noise():
    model = receiver(lanes=2, start_code=16, noise_v=0.0)
    below = run(model, 3, pi=16, cal=1, tspe=1, tsme=1, tspo=1, tsmo=1)
    assert all(np.all(word["data"] == 0) for word, _, _, _ in below)
    model = receiver(lanes=2, start_code=16, noise_v=0.0)
    above = run(model, 3, pi=16, cal=1, tspe=-1, tsme=-1, tspo=-1, tsmo=-1)
    assert all(np.all(word["data"] == 1) for word, _, _, _ in above)


def test_noise_at_rest_dithers_a_slicer_at_its_offset():
    model = receiver(lanes=4, start_code=16, seed="slicer at rest")
    ones = np.mean([word["error"].mean() for word, _, _, _ in run(model, 50, pi=16, cal=1)])
    assert 0.4 < ones < 0.6


def test_a_path_offset_is_seen_with_the_main_pair_on_only():
    # the error slicers sit at 140 mV, above the 100 mV of a one unless the 50 mV offset adds to it
    settings = dict(pi=16, tee=70, teo=70)
    model = receiver(start_code=16, noise_v=0.0, path_offsets_v={"sde": 0.05})
    for word, sent, _, _ in run(model, 3, **settings):
        assert np.array_equal(word["error"][:, 0::2], sent[:, 0::2])
        assert np.all(word["error"][:, 1::2] == 0)
    model = receiver(start_code=16, noise_v=0.0, path_offsets_v={"sde": 0.05})
    assert all(np.all(word["error"] == 0) for word, _, _, _ in run(model, 3, cal=1, **settings))
    model = receiver(start_code=16, noise_v=0.0)
    assert all(np.all(word["error"] == 0) for word, _, _, _ in run(model, 3, **settings))


def test_a_slicer_offset_is_seen_by_calibration():
    # at its lowest code the even error slicer sits at -254 mV, and 300 mV of its own offset lifts it above zero
    model = receiver(start_code=16, noise_v=0.0, slicer_offsets_v={"ee": 0.3})
    assert all(np.all(word["error"][:, 0::2] == 0) for word, _, _, _ in run(model, 2, pi=16, cal=1, tee=-127))
    model = receiver(start_code=16, noise_v=0.0)
    assert all(np.all(word["error"][:, 0::2] == 1) for word, _, _, _ in run(model, 2, pi=16, cal=1, tee=-127))


def test_codes_take_effect_on_their_own_word():
    model = receiver(start_code=16, noise_v=0.0)
    first = word_streams(model.step(codes(pi=16, tee=-127, teo=-127)))
    second = word_streams(model.step(codes(pi=16, tee=127, teo=127)))
    assert np.all(first["error"] == 1) and np.all(second["error"] == 0)


# word order

def expected_word(data, edge, error):
    """Demux order written out: per half, de q0..q3, do, xe, xo, ee, eo."""
    word = []
    for half in (0, 1):
        for stream in (data, edge, error):
            for parity in (0, 1):
                word += [stream[8 * half + 2 * index + parity] for index in range(4)]
    return np.array(word)


def test_demux_order_of_a_known_pattern():
    generator = np.random.default_rng(7)
    data, edge, error = (generator.integers(0, 2, 16) for _ in range(3))
    found = demux_word(data[None], edge[None], error[None])[0]
    assert np.array_equal(found, expected_word(data, edge, error))
    # the pattern tells every swap apart
    assert not np.array_equal(found, expected_word(edge, data, error))
    assert not np.array_equal(found, expected_word(data, error, edge))
    odd_first = np.concatenate([data[1::2, None], data[0::2, None]], axis=1).reshape(-1)
    assert not np.array_equal(found, expected_word(odd_first, edge, error))
    streams = word_streams(found[None])
    assert np.array_equal(streams["data"][0], data) and np.array_equal(streams["error"][0], error)


def test_the_model_word_carries_data_edge_and_error_in_their_places():
    # error slicers always 1 and edge slicers always 0 make the three streams tell apart
    pattern = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0] * 4)
    model = receiver(pattern=pattern, start_code=16, noise_v=0.0, jitter_s=0.0)
    settings = dict(pi=16, tee=-127, teo=-127, txpe=127, txme=127, txpo=127, txmo=127)
    word = model.step(codes(**settings))[0]
    sent = model.sent[0]
    assert np.array_equal(word, expected_word(sent, np.zeros(16, int), np.ones(16, int)))


# parameters and codes

def test_missing_or_garbled_parameters_raise():
    good = params()
    blocks.load(good)
    for key in ("law_s", "pulse", "offset_codes", "threshold_lsb_v"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(ValueError, match=key):
            blocks.load(broken)
    for change in ({"law_s": {"data": list(LINEAR_LAW[:63]), "edge": list(LINEAR_LAW)}},
                   {"threshold_lsb_v": "two"}, {"tap_lsb_v": {"data": 2e-3}},
                   {"pulse": {**good["pulse"], "data_v": ["x"] * 10}},
                   {"offset_codes": {**good["offset_codes"], "xmo": None}},
                   {"law_s": {"data": list(LINEAR_LAW + 1e-9), "edge": list(LINEAR_LAW)}}):
        with pytest.raises(ValueError):
            blocks.load({**good, **change})
    with pytest.raises(ValueError):
        blocks.load(json.dumps(good)[:-5])
    with pytest.raises(ValueError):
        blocks.load("no such file.json")


def test_missing_or_out_of_range_codes_raise():
    model = receiver(lanes=2)
    given = codes(2)
    del given["txmo"]
    with pytest.raises(ValueError, match="txmo"):
        model.step(given)
    for name, value in (("he2", 32), ("tspe", -128), ("pi", 64), ("cal", 2)):
        with pytest.raises(ValueError, match=name):
            model.step(codes(2, **{name: value}))
    with pytest.raises(ValueError):
        model.step(codes(2, tee=1.5))


def test_prbs7_is_the_default_pattern():
    model = receiver(start_code=16)
    assert np.array_equal(model.pattern, prbs7(127))


def test_a_delay_moves_the_sampling_phase_back_by_the_delay_on_each_lane():
    delays = np.array([0.0, 11 * PS, -6 * PS])
    plain = receiver(lanes=3, start_code=10, jitter_s=0.0, noise_v=0.0)
    delayed = receiver(lanes=3, start_code=10, jitter_s=0.0, noise_v=0.0, delay_s=delays)
    for (_, _, phase, _), (_, _, phase_delayed, _) in zip(run(plain, 3, pi=10), run(delayed, 3, pi=10)):
        assert phase - phase_delayed == pytest.approx(np.repeat(delays[:, None], 16, axis=1), abs=1e-16)


def test_a_delay_that_is_not_one_per_lane_raises():
    with pytest.raises(ValueError):
        receiver(lanes=2, delay_s=[0.0, 1e-12, 2e-12])
