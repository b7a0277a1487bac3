import numpy as np
import pytest

from model import blocks, optimum
from tests.model_cases import LINEAR_LAW, PS, UI, params, rectangle, triangle

PEAK = 1.525e-9
HEIGHT = 0.1


def tailed_edge(first_tail=0.012, second_tail=0.006):
    """A triangle with flat tails one and two UI after its falling half, so each class crosses apart."""
    return triangle(PEAK, HEIGHT) + rectangle(PEAK + UI, first_tail) + rectangle(PEAK + 2 * UI, second_tail)


# eye-height optimum

def test_the_optimum_of_a_symmetric_triangle_is_its_peak():
    found = optimum.eye_optimum(params(triangle(PEAK, HEIGHT)))
    assert found["phase_s"] == pytest.approx(PEAK, abs=0.01 * PS)
    assert found["eye_v"] == pytest.approx(2 * HEIGHT, abs=1e-9)
    assert found["codes"] == {"h2": 0, "h3": 0, "t1": 0, "error": 50}


def test_a_shifted_pulse_moves_the_optimum_by_the_shift():
    shift = 13 * PS
    given = params(triangle(PEAK, HEIGHT))
    given["pulse"]["first_s"] += shift
    assert optimum.eye_optimum(given)["phase_s"] == pytest.approx(PEAK + shift, abs=0.01 * PS)


def test_the_optimum_recomputes_the_taps_at_each_phase():
    # a post-cursor two UI on would close the eye unless h2 follows it
    pulse = triangle(PEAK, HEIGHT) + triangle(PEAK + 2 * UI, 0.04)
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
    found = optimum.edge_reference(params(triangle(PEAK, HEIGHT), tailed_edge(), law_edge=law_edge))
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
