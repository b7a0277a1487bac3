import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import offset, spice  # noqa: E402

VDD = 0.7


# staircases and flip brackets

def test_staircase_inside_and_with_ends():
    assert offset.staircase(0.0, 0.4, 3) == pytest.approx([0.1, 0.2, 0.3])
    assert offset.staircase(0.0, 0.4, 5, ends=True) == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(ValueError):
        offset.staircase(0.4, 0.0, 3)


def test_rising_staircase_brackets_first_one():
    applied = [0.1, 0.2, 0.3, 0.4]
    assert offset.flip_bracket(applied, [0, 0, 0, 1, 1], 0.0, 0.5, True) == pytest.approx((0.2, 0.3))


def test_falling_staircase_brackets_first_zero():
    applied = [0.4, 0.3, 0.2, 0.1]
    assert offset.flip_bracket(applied, [1, 1, 1, 0, 0], 0.0, 0.5, False) == pytest.approx((0.2, 0.3))


def test_decisions_after_the_change_may_toggle():
    applied = [0.1, 0.2, 0.3, 0.4]
    assert offset.flip_bracket(applied, [0, 0, 1, 0, 1], 0.0, 0.5, True) == pytest.approx((0.1, 0.2))


def test_untested_window_end_is_trusted():
    # a refinement inside a known bracket: every level below the flip
    assert offset.flip_bracket([0.21, 0.22], [0, 0, 0], 0.2, 0.23, True) == pytest.approx((0.22, 0.23))


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0, 0], [0, 1, 1, 1, 1]])
def test_flip_outside_a_tested_window_fails(decisions):
    with pytest.raises(ValueError, match="outside"):
        offset.flip_bracket([0.1, 0.2, 0.3, 0.4], decisions, 0.1, 0.4, True)


def test_lead_in_that_did_not_set_the_decision_fails():
    with pytest.raises(ValueError, match="lead-in"):
        offset.flip_bracket([0.1, 0.2], [1, 0, 1], 0.0, 0.3, True)


@pytest.mark.parametrize("applied, decisions", [([0.2, 0.1], [0, 0, 1]), ([0.1, 0.2], [0, 1]), ([], [0])])
def test_garbled_staircase_fails(applied, decisions):
    with pytest.raises(ValueError):
        offset.flip_bracket(applied, decisions, 0.0, 0.3, True)


def test_lead_in_level_lies_past_the_window():
    assert offset.applied_levels([0.2, 0.1], True, 0.05, 0.25) == pytest.approx([0.0, 0.1, 0.2])
    assert offset.applied_levels([0.1, 0.2], False, 0.05, 0.25) == pytest.approx([0.3, 0.2, 0.1])


# latch reads

def test_decisions_read_from_a_waveform():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time > 0.5e-9, VDD, 0.0)
    assert list(offset.decisions_at(time, wave, [0.2e-9, 0.8e-9], VDD)) == [0, 1]


def test_decision_between_the_rails_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="between"):
        offset.decisions_at(time, np.full(11, VDD / 2), [0.5e-9], VDD)


def test_read_past_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        offset.decisions_at(time, np.zeros(11), [2e-9], VDD)


# prediction

def test_quadratic_is_recovered_from_the_cases():
    truth = {"nominal": 0.25, "linear_in": -1.3, "square_in": 0.5, "linear_ref": 1.2, "square_ref": -0.4,
             "cross": 0.8, "linear_common": -0.1}
    flips = {case: offset.predict(truth, *(unit * offset.DELTA for unit in units))
             for case, units in offset.CASES.items()}
    fit = offset.fit_reach(flips)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=1e-9)
    assert offset.predict(fit, 0.013, -0.021, 0.004) == pytest.approx(offset.predict(truth, 0.013, -0.021, 0.004))


def test_missing_case_fails():
    with pytest.raises(ValueError, match="both"):
        offset.fit_reach({case: 0.25 for case in offset.CASES if case != "both"})


def test_staircase_direction_that_understates_the_reach():
    assert offset.conservative_direction({"up": 0.002, "down": 0.002}) == {"up": True, "down": False}
    assert offset.conservative_direction({"up": -0.002, "down": -0.002}) == {"up": False, "down": True}


# margins

def reach_of(up, down):
    reach = {}
    for slicer in offset.SLICERS:
        reach[f"{slicer}up"], reach[f"{slicer}down"] = up, down
    return reach


def test_margin_subtracts_offset_and_half_the_swing():
    offsets = {summer: 0.0 for summer in offset.SUMMERS}
    offsets["sde"] = 0.010
    result = offset.margins(reach_of(0.260, -0.250), offsets)
    # spe sits on the even data summer, xpo on the odd edge summer
    assert result["spe"]["up"] == pytest.approx(0.260 - 0.010 - 0.170)
    assert result["spe"]["down"] == pytest.approx(0.010 + 0.250 - 0.170)
    assert result["xpo"]["up"] == pytest.approx(0.090)
    assert result["xpo"]["down"] == pytest.approx(0.080)


def test_threshold_range_upside_down_fails():
    offsets = {summer: 0.0 for summer in offset.SUMMERS}
    with pytest.raises(ValueError, match="not above"):
        offset.margins(reach_of(-0.25, 0.25), offsets)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_found_in_either_order(order):
    margins = {"a": {"spe": {"up": 0.030, "down": 0.050}, "ee": {"up": 0.040, "down": 0.045}},
               "b": {"spe": {"up": 0.035, "down": 0.050}, "ee": {"up": 0.041, "down": -0.012}}}
    by_seed = {seed: margins[seed] for seed in order}
    assert offset.worst(by_seed) == (pytest.approx(-0.012), "b", "ee", "down")


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"a": {"spe": {"up": float("nan"), "down": 0.05}}})


# path offsets and seeds

def front_end_figures(offset_volts=0.004, common=0.53):
    found = {}
    for summer in offset.SUMMERS:
        found[f"seed0_{summer}_offset"] = offset_volts
        found[f"seed0_{summer}_common"] = common
    return found


def test_path_offsets_read_back():
    offsets, commons = offset.path_offsets(front_end_figures(), 1, VDD)
    assert offsets[0]["sxo"] == pytest.approx(0.004)
    assert commons[0]["sde"] == pytest.approx(0.53)


@pytest.mark.parametrize("found", [front_end_figures(common=VDD), front_end_figures(offset_volts=0.3), {}])
def test_false_or_missing_operating_point_fails(found):
    with pytest.raises(spice.SimulationError):
        offset.path_offsets(found, 1, VDD)


def test_seeds_are_fixed_and_distinct():
    first = offset.mismatch(offset.SEEDS[0])
    assert first == offset.mismatch(offset.SEEDS[0])
    assert first != offset.mismatch(offset.SEEDS[1])
    assert len(first) == 25 and "mm_ctle" in first and "mm_xmo_ref" in first
    values = np.array([value for seed in offset.SEEDS for value in offset.mismatch(seed).values()])
    assert len(offset.SEEDS) == 20
    assert 0.008 < values.std() < 0.012


def test_operating_point_without_copies_fails():
    copies = {"nominalup": {"side": "up"}, "nominaldown": {"side": "down"}}
    with pytest.raises(spice.SimulationError):
        offset.node_template("vdd = 7.0e-01\n", copies)


def test_failed_simulation_exits_non_zero(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error on line 3 : unknown subckt'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{fake}{os.pathsep}{environment['PATH']}"
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "offset.py"), "--seeds", "1",
                             "--folder", str(tmp_path / "run")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cal_margin_mv" not in result.stdout


def test_staircase_source_steps_both_sides_apart():
    plus, minus = offset.input_source("in", 0.5, [0.0, 0.02]).split("Binn")
    assert plus.startswith("Binp insp 0 v=pwl(time,") and "Rinp insp inp 200" in plus
    assert minus.startswith(" insn 0 v=pwl(time,") and "Rinn insn inn 200" in minus
    assert "0.5, 1.9000e-10, 0.51)" in plus and "0.5, 1.9000e-10, 0.49)" in minus
