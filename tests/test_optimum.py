import numpy as np
import pytest

from model import blocks, optimum
from tests.model_cases import LINEAR_LAW, PS, UI, grid, params, rectangle, triangle

PEAK = 1.525e-9
HEIGHT = 0.1


def tailed_edge(first_tail=0.012, second_tail=0.006):
    """A triangle with flat tails one and two UI after its falling half, so each class crosses apart."""
    return triangle(PEAK, HEIGHT) + rectangle(PEAK + UI, first_tail) + rectangle(PEAK + 2 * UI, second_tail)


# eye-height optimum

# a main cursor with a shallow top, a tap-1 cursor that rises 0.08 mV/ps, and a fourth post-cursor
# that rises 0.2 mV/ps from 20 ps before the peak, in ps from the peak and volts
PLATEAU = [(-70, 0.0), (-20, 0.098), (0, 0.1), (20, 0.098), (70, 0.0), (80, 0.040), (120, 0.0432), (150, 0.02),
           (250, 0.02), (260, 0.01), (350, 0.01), (380, 0.0), (450, 0.014), (480, 0.0)]


def plateau():
    at, values = zip(*PLATEAU)
    return np.interp(grid(), PEAK + np.array(at) * PS, values, left=0.0, right=0.0)


def run_centre(phases, heights, fraction):
    """Centre of the run of phases about the largest height that stay within fraction of it."""
    best = low = high = int(np.argmax(heights))
    while low > 0 and heights[low - 1] >= fraction * heights[best]:
        low -= 1
    while high < len(heights) - 1 and heights[high + 1] >= fraction * heights[best]:
        high += 1
    return (phases[low] + phases[high]) / 2


def narrow(peak=PEAK, height=HEIGHT):
    """A triangle half a UI wide each side, so no cursor but the main one is seen within half a UI of the peak."""
    return triangle(peak, height, UI / 2)


def test_the_optimum_of_a_narrow_triangle_is_its_peak():
    # the eye falls 4 mV/ps either side, so only the phases 1 ps either side are within 2%
    found = optimum.eye_optimum(params(narrow()))
    assert found["window_s"] == pytest.approx((PEAK - PS, PEAK + PS), abs=0.01 * PS)
    assert found["phase_s"] == pytest.approx(PEAK, abs=0.01 * PS)
    assert found["eye_v"] == pytest.approx(2 * HEIGHT, abs=1e-9)
    assert found["codes"] == {"h2": 0, "h3": 0, "t1": 0, "error": 50}


def test_the_pre_cursor_of_a_wide_triangle_moves_the_optimum_early():
    # past the peak the pre-cursor rises as the main cursor falls, so the eye falls 4 mV/ps after
    # the peak and 2 mV/ps before it, and the phases within 2% run from -2 to +1 ps
    found = optimum.eye_optimum(params(triangle(PEAK, HEIGHT)))
    assert found["best_s"] == pytest.approx(PEAK, abs=0.01 * PS)
    assert found["window_s"] == pytest.approx((PEAK - 2 * PS, PEAK + PS), abs=0.01 * PS)
    assert found["phase_s"] == pytest.approx(PEAK - 0.5 * PS, abs=0.01 * PS)
    assert found["eye_v"] == pytest.approx(2 * (HEIGHT - 0.5e-3), abs=1e-9)


def test_the_optimum_is_the_centre_of_the_eye_plateau():
    # x ps from the peak, -20 <= x <= 20, the half eye is 100 - 0.1 |x| mV of main cursor less
    # 0.2 (x + 20) mV of fourth post-cursor, so the eye is 196 mV at -20 ps and within 2% of that up
    # to -1 ps, while below -20 ps the main cursor falls 1.96 mV/ps
    found = optimum.eye_optimum(params(plateau()))
    assert found["best_s"] == pytest.approx(PEAK - 20 * PS, abs=0.01 * PS)
    assert found["best_eye_v"] == pytest.approx(0.196, abs=1e-9)
    assert found["window_s"] == pytest.approx((PEAK - 20 * PS, PEAK - PS), abs=0.01 * PS)
    assert found["phase_s"] == pytest.approx(PEAK - 10.5 * PS, abs=0.01 * PS)
    assert found["eye_v"] == pytest.approx(0.192 + 0.0002 * 10.5, abs=1e-9)
    # h2 and h3 are whole codes, and t1 rounds 40.8 mV to 20 codes of 2 mV
    assert found["codes"] == {"h2": 10, "h3": 5, "t1": 20, "error": 70}


def test_the_other_definitions_of_the_plateau_give_other_answers():
    given = blocks.load(params(plateau()))
    found = optimum.eye_optimum(given)
    phases, heights = found["phases_s"], found["eye_heights_v"]

    # argmax, a 20% window and a 2% window about the pulse's own peak
    assert phases[np.argmax(heights)] == pytest.approx(PEAK - 20 * PS, abs=0.01 * PS)
    assert run_centre(phases, heights, 0.8) == pytest.approx(PEAK - PS, abs=0.01 * PS)
    assert run_centre(grid(), given.data_pulse, 0.98) == pytest.approx(PEAK, abs=0.01 * PS)

    # taps rounded to 2 mV codes: PRBS7 holds every sign of the three residuals, so rounding takes
    # twice their sum off the eye
    rounded = []
    for phase, height in zip(phases, heights):
        taps = optimum.phase_codes(given, phase)
        residual = [given.pulse("data", phase + k * UI) - taps[name] * lsb
                    for k, name, lsb in ((1, "t1", given.threshold_lsb), (2, "h2", given.tap_lsb["data"]),
                                         (3, "h3", given.tap_lsb["data"]))]
        rounded.append(height - 2 * np.sum(np.abs(residual)))
    assert run_centre(phases, np.array(rounded), 0.98) == pytest.approx(PEAK - 15 * PS, abs=0.01 * PS)


def test_a_blocks_object_and_bare_arrays_give_one_optimum():
    given = params(plateau())
    from_blocks = optimum.eye_optimum(blocks.load(given))
    from_arrays = optimum.pulse_optimum(list(grid()), list(plateau()), UI)
    for key in ("phase_s", "eye_v", "best_s", "best_eye_v"):
        assert from_arrays[key] == pytest.approx(from_blocks[key], abs=1e-18)
    assert from_arrays["window_s"] == pytest.approx(from_blocks["window_s"], abs=1e-18)
    assert np.allclose(from_arrays["eye_heights_v"], from_blocks["eye_heights_v"], rtol=0, atol=1e-15)


def test_the_window_is_followed_past_the_search():
    # the rectangle's eye is flat for one UI from its first sample, where the search is centred
    found = optimum.eye_optimum(params(rectangle(1.5e-9)))
    assert found["window_s"] == pytest.approx((1.5e-9, 1.599e-9), abs=0.01 * PS)
    assert found["phase_s"] == pytest.approx(1.5495e-9, abs=0.01 * PS)


def test_a_closed_eye_fails():
    # fourth and fifth post-cursors of 60 mV against a 100 mV main cursor
    pulse = triangle(PEAK, HEIGHT) + rectangle(PEAK + 3.5 * UI, 0.06) + rectangle(PEAK + 4.5 * UI, 0.06)
    with pytest.raises(ValueError, match="closed"):
        optimum.eye_optimum(params(pulse))
    with pytest.raises(ValueError, match="closed"):
        optimum.pulse_optimum(grid(), pulse, UI)


@pytest.mark.parametrize("times, values, message", [
    (grid(), np.where(grid() == grid()[500], np.nan, triangle(PEAK, HEIGHT)), "nan"),
    (grid()[:-1], triangle(PEAK, HEIGHT), "one length"),
    (grid()[:1], triangle(PEAK, HEIGHT)[:1], "at least 2"),
    (grid() ** 1.01, triangle(PEAK, HEIGHT), "uniform"),
    (grid()[::-1], triangle(PEAK, HEIGHT), "uniform"),
    (grid(), -triangle(PEAK, HEIGHT), "positive main cursor"),
    (grid(), ["a"] * grid().size, "numeric"),
])
def test_a_garbled_pulse_fails(times, values, message):
    with pytest.raises(ValueError, match=message):
        optimum.pulse_optimum(times, values, UI)


def test_missing_block_parameters_fail():
    given = params(triangle(PEAK, HEIGHT))
    del given["pulse"]
    with pytest.raises(ValueError, match="pulse"):
        optimum.eye_optimum(given)
    with pytest.raises(ValueError):
        optimum.eye_optimum("{not json")


def test_a_shifted_pulse_moves_the_optimum_by_the_shift():
    shift = 13 * PS
    given = params(narrow())
    given["pulse"]["first_s"] += shift
    assert optimum.eye_optimum(given)["phase_s"] == pytest.approx(PEAK + shift, abs=0.01 * PS)


def test_the_optimum_recomputes_the_taps_at_each_phase():
    # a post-cursor two UI on would close the eye unless h2 follows it
    pulse = narrow() + narrow(PEAK + 2 * UI, 0.04)
    found = optimum.eye_optimum(params(pulse))
    assert found["phase_s"] == pytest.approx(PEAK, abs=0.01 * PS)
    assert found["codes"]["h2"] == 20
    assert found["eye_v"] == pytest.approx(2 * HEIGHT, abs=1e-9)


# edge reference

def test_each_class_crosses_where_its_tails_put_it():
    found = optimum.class_crossings(blocks.load(params(triangle(PEAK, HEIGHT), tailed_edge())),
                                    optimum.pattern_symbols(), PEAK + UI / 2)
    # v = -2 d(n) h tau / UI + d(n-1) c1 + d(n-2) c2 = 0 gives tau = (rho1 c1 + rho2 c2) UI / 2h
    for (rho1, rho2), expected_ps in {(-1, -1): -9, (-1, 1): -3, (1, -1): 3, (1, 1): 9}.items():
        assert found[(rho1, rho2)]["crossing_s"] - PEAK - UI / 2 == pytest.approx(expected_ps * PS, abs=0.01 * PS)
        assert found[(rho1, rho2)]["slope_v_per_s"] == pytest.approx(2 * HEIGHT / UI, rel=1e-3)


def test_the_nearest_class_is_chosen_in_both_orders():
    crossings = {(-1, -1): {"crossing_s": 51 * PS}, (-1, 1): {"crossing_s": 56 * PS},
                 (1, -1): {"crossing_s": 58 * PS}, (1, 1): {"crossing_s": 62 * PS}}
    reference, distance = optimum.choose_reference(crossings, 0.0, 50 * PS)
    assert reference == (-1, -1)
    assert distance[(1, 1)] == pytest.approx(12 * PS)
    reversed_crossings = {pattern: {"crossing_s": 113 * PS - found["crossing_s"]}
                          for pattern, found in crossings.items()}
    reference, distance = optimum.choose_reference(reversed_crossings, 0.0, 50 * PS)
    assert reference == (1, 1)
    assert distance[(1, 1)] == pytest.approx(1 * PS)
    # the sign counts, not only the size
    reference, _ = optimum.choose_reference({(-1, -1): {"crossing_s": 46 * PS}, (1, 1): {"crossing_s": 53 * PS}},
                                            0.0, 50 * PS)
    assert reference == (1, 1)


@pytest.mark.parametrize("spacing_ps, reference, g0", [(52, (1, -1), 1), (48, (-1, 1), -1), (43, (-1, -1), -2)])
def test_reference_and_trim_from_the_law_spacing(spacing_ps, reference, g0):
    law_edge = np.mod(LINEAR_LAW + spacing_ps * PS, 2 * UI)
    found = optimum.edge_reference(params(narrow(), tailed_edge(), law_edge=law_edge))
    assert found["reference"] == reference
    assert found["spacing_s"] == pytest.approx(spacing_ps * PS, abs=1e-16)
    assert found["g0"] == g0


def test_a_late_lock_point_needs_a_positive_trim():
    # 2 mV/ps through a 2 mV step: one code a picosecond
    assert optimum.trim_code(3 * PS, 2e-3 / PS, 2e-3) == 3
    assert optimum.trim_code(-3 * PS, 2e-3 / PS, 2e-3) == -3
    assert optimum.trim_code(1e-9, 2e-3 / PS, 2e-3) == 127
    with pytest.raises(ValueError):
        optimum.trim_code(3 * PS, -2e-3 / PS, 2e-3)


def test_a_class_missing_from_the_pattern_raises():
    given = blocks.load(params(triangle(PEAK, HEIGHT)))
    with pytest.raises(ValueError, match="class"):
        optimum.class_crossings(given, optimum.pattern_symbols(np.array([1, 0] * 20)), PEAK + UI / 2)
