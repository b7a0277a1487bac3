import pytest

from model import figures, measure
from tests.model_cases import UI, params, rectangle, triangle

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


BITS = measure.prbs7(200)
WINDOW = (3e-9, 17e-9)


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
