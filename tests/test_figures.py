import numpy as np
import pytest

from model import figures
from model.figures import crossing_spread_ui, crossing_times, eye_height
from model.prbs import prbs7
from tests.model_cases import PS, UI, params, rectangle, triangle

PEAK = 1.525e-9
HEIGHT = 0.1
# code 8 puts the data clock 25 ps into each UI, on the pulse's peak
ON_PEAK = 8


def state(pi=ON_PEAK, taps=None, thresholds=None):
    found = {"pi": pi, "taps": {name: 0 for name in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")},
             "thresholds": {name: 0 for name in ("spe", "sme", "ee", "spo", "smo", "eo", "xpe", "xme", "xpo", "xmo")}}
    found["taps"].update(taps or {})
    found["thresholds"].update(thresholds or {})
    return found


def tailed_edge():
    return triangle(PEAK, HEIGHT) + rectangle(PEAK + UI, 0.012) + rectangle(PEAK + 2 * UI, 0.006)


BITS = prbs7(200)
WINDOW = (3e-9, 17e-9)


# eye height

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [1, 0, 3, 2], [2, 3, 0, 1], [3, 2, 1, 0]])
def test_eye_height_uses_each_selected_threshold(order):
    levels = np.array([0.12, 0.08, -0.10, -0.05])
    bits = np.array([1, 1, 0, 0])
    thresholds = np.array([0.0, 0.03, 0.0, -0.02])
    assert eye_height(levels[order], bits[order], thresholds[order]) == pytest.approx(0.08, abs=1e-12)
    assert eye_height(levels[order], bits[order], 0.01) == pytest.approx(0.13, abs=1e-12)


def test_eye_height_limited_by_either_level():
    bits = [1, 1, 0, 0]
    assert eye_height([0.10, 0.04, -0.10, -0.09], bits, 0.0) == pytest.approx(0.13, abs=1e-12)
    assert eye_height([0.10, 0.09, -0.10, -0.04], bits, 0.0) == pytest.approx(0.13, abs=1e-12)


def test_closed_eye_is_negative():
    assert eye_height([0.02, 0.10, 0.05, -0.10], [1, 1, 0, 0], 0.0) == pytest.approx(-0.03, abs=1e-12)


@pytest.mark.parametrize("levels, bits, thresholds", [
    ([0.1, 0.1], [1, 1], 0.0),
    ([-0.1, -0.1], [0, 0], 0.0),
    ([0.1, -0.1, 0.1], [1, 0], 0.0),
    ([0.1, np.nan], [1, 0], 0.0),
    ([0.1, -0.1], [1, 0], [0.0, 0.0, 0.0]),
    ([0.1, -0.1], [1, 0], [0.0, np.nan]),
    ([0.1, -0.1], [1, -1], 0.0),
    ([], [], 0.0),
])
def test_eye_height_rejects_bad_input(levels, bits, thresholds):
    with pytest.raises(ValueError):
        eye_height(levels, bits, thresholds)


# crossings

def piecewise(breakpoints_ps, levels, extra_ps):
    time = np.unique(np.concatenate((breakpoints_ps, extra_ps))) * PS
    return time, np.interp(time, np.array(breakpoints_ps) * PS, levels)


def rising_and_falling():
    # one rising edge through 50 ps and one falling through 150 ps, sampled unevenly
    return piecewise([0, 40, 60, 140, 160, 200], [-1, -1, 1, 1, -1, -1], [3, 17, 45.5, 52.7, 58, 99, 143, 151.3, 171])


def test_crossing_times_on_both_edges():
    time, v = rising_and_falling()
    near = np.array([48, 153]) * PS
    assert crossing_times(time, v, 0.0, near, 20 * PS) == pytest.approx([50 * PS, 150 * PS], abs=1e-6 * PS)
    assert crossing_times(time, v, 0.2, near, 20 * PS) == pytest.approx([52 * PS, 148 * PS], abs=1e-6 * PS)
    assert crossing_times(time, v, [0.2, -0.4], near, 20 * PS) == pytest.approx([52 * PS, 154 * PS], abs=1e-6 * PS)


def test_crossing_times_without_a_crossing_in_the_window():
    time, v = rising_and_falling()
    found = crossing_times(time, v, 0.0, np.array([48, 100]) * PS, 20 * PS)
    assert found[0] == pytest.approx(50 * PS, abs=1e-6 * PS)
    assert np.isnan(found[1])
    assert np.isnan(crossing_times(time, v, 0.0, [75 * PS], 20 * PS)[0])


def test_crossing_times_picks_the_nearest_of_several():
    time, v = piecewise([0, 45, 55, 65, 75, 100], [-1, -1, 1, 1, -1, -1], [20, 61, 90])
    near = np.array([58, 62]) * PS
    assert crossing_times(time, v, 0.0, near, 20 * PS) == pytest.approx([50 * PS, 70 * PS], abs=1e-6 * PS)


def test_crossing_between_samples_straddling_the_window_end():
    time, v = piecewise([0, 100], [-1, 1], [])
    assert crossing_times(time, v, 0.0, [45 * PS], 10 * PS)[0] == pytest.approx(50 * PS, abs=1e-6 * PS)
    assert np.isnan(crossing_times(time, v, 0.0, [30 * PS], 10 * PS)[0])


@pytest.mark.parametrize("time, v, threshold, near", [
    ([0, 2e-12, 1e-12], [0, 1, -1], 0.0, [1e-12]),
    ([0, 1e-12, 2e-12], [0, np.nan, -1], 0.0, [1e-12]),
    ([0, 1e-12, 2e-12], [0, 1], 0.0, [1e-12]),
    ([0, 1e-12, 2e-12], [0, 1, -1], [0.0, 0.0], [1e-12]),
    ([0, 1e-12, 2e-12], [0, 1, -1], 0.0, [np.nan]),
])
def test_crossing_times_rejects_bad_input(time, v, threshold, near):
    with pytest.raises(ValueError):
        crossing_times(time, v, threshold, near, 1e-12)


@pytest.mark.parametrize("offsets", [[3, -5, 1], [-5, 1, 3], [1, 3, -5]])
def test_crossing_spread_in_either_order(offsets):
    assert crossing_spread_ui(np.array(offsets) * PS, 100 * PS) == pytest.approx(0.08, abs=1e-12)


@pytest.mark.parametrize("offsets", [[1e-12], [1e-12, np.nan], []])
def test_crossing_spread_rejects_bad_input(offsets):
    with pytest.raises(ValueError):
        crossing_spread_ui(offsets, 100e-12)


# the model at static codes

def test_eye_of_a_triangle_on_its_peak_and_one_code_later():
    on_peak = figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(), BITS, *WINDOW, PEAK)
    assert on_peak["eye_height_mv"] == pytest.approx(200.0, abs=1e-6)
    # 3.125 ps late the main cursor loses 3.125 mV and the next bit adds as much as a precursor
    later = figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(ON_PEAK + 1), BITS, *WINDOW, PEAK)
    assert later["eye_height_mv"] == pytest.approx(200.0 - 4 * 3.125, abs=1e-6)


def test_eye_counts_the_selected_threshold():
    # a tap-1 threshold of 10 mV on both sides moves ones and zeros alike and leaves the eye alone,
    # while S+ at +60 mV with S- at -60 mV takes 120 mV from a pulse that has no first post-cursor
    even = figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(thresholds={"spe": 5, "sme": 5, "spo": 5, "smo": 5}),
                                BITS, *WINDOW, PEAK)
    assert even["eye_height_mv"] == pytest.approx(200.0, abs=1e-6)
    split = figures.lane_figures(params(triangle(PEAK, HEIGHT)),
                                 state(thresholds={"spe": 30, "sme": -30, "spo": 30, "smo": -30}), BITS, *WINDOW, PEAK)
    assert split["eye_height_mv"] == pytest.approx(80.0, abs=1e-6)


def test_crossing_spread_without_and_with_the_edge_taps():
    given = params(triangle(PEAK, HEIGHT), tailed_edge())
    plain = figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(), BITS, *WINDOW, PEAK)
    assert plain["crossing_spread_ui"] == pytest.approx(0.0, abs=1e-3)
    untapped = figures.lane_figures(given, state(), BITS, *WINDOW, PEAK)
    assert untapped["crossing_spread_ui"] == pytest.approx(0.18, abs=1e-3)
    # tap LSB 3 mV: 4 codes cancel 12 mV and 2 codes 6 mV
    tapped = figures.lane_figures(given, state(taps={"ge2": 4, "go2": 4, "ge3": 2, "go3": 2}), BITS, *WINDOW, PEAK)
    assert tapped["crossing_spread_ui"] == pytest.approx(0.0, abs=1e-3)
    wrong = figures.lane_figures(given, state(taps={"ge2": -4, "go2": -4, "ge3": -2, "go3": -2}), BITS, *WINDOW, PEAK)
    assert wrong["crossing_spread_ui"] == pytest.approx(0.36, abs=1e-3)
    assert untapped["crossings_missing"] == 0


def test_a_garbled_state_raises():
    broken = state()
    del broken["thresholds"]["xmo"]
    with pytest.raises(ValueError):
        figures.lane_figures(params(triangle(PEAK, HEIGHT)), broken, BITS, *WINDOW, PEAK)
    with pytest.raises(ValueError):
        figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(pi=64), BITS, *WINDOW, PEAK)
    with pytest.raises(ValueError):
        figures.lane_figures(params(triangle(PEAK, HEIGHT)), state(), BITS, WINDOW[1], WINDOW[0], PEAK)
