import re
from pathlib import Path

import numpy as np
import pytest

from bench import logic, model, training
from bench.lane import agreement_pct, error_mismatches
from model import codes
from tb import lanes, registers

ROOT = Path(__file__).resolve().parents[1]


# words and codes of rx_lanes

def test_pack_puts_lane_zero_bit_zero_lowest():
    bits = np.zeros((2, 48), dtype=np.uint8)
    bits[0, 0] = 1
    bits[1, 47] = 1
    assert lanes.pack(bits) == 1 | (1 << 95)


def test_decode_reads_every_field_at_its_place():
    value = 0
    fields = {"data": 0xBEEF, "pk": 2, "cal": 1, "he2": 0b100011, "tspe": 0b10000101, "txmo": 0b00000111,
              "pi_cells": sum(bit << index for index, bit in codes.interpolator_bits(37).items()), "locked": 1}
    position = 0
    for name, width in lanes.OUTPUT_FIELDS:
        value |= fields.get(name, 0) << position
        position += width
    found = lanes.decode(value, 1)
    assert found["data"][0] == 0xBEEF and found["pk"][0] == 2 and found["cal"][0] == 1
    assert found["he2"][0] == -3 and found["tspe"][0] == -5 and found["txmo"][0] == 7
    assert found["pi"][0] == 37 and found["locked"][0] == 1
    assert found["he3"][0] == 0 and found["tsme"][0] == 0


def test_decode_of_a_second_lane_does_not_read_the_first():
    value = (0b000101 << 19) << lanes.OUTPUT_BITS
    found = lanes.decode(value, 2)
    assert found["he2"].tolist() == [0, 5]


def test_cells_that_are_no_code_read_as_minus_one():
    position = sum(width for name, width in lanes.OUTPUT_FIELDS if name != "pi_cells" and name != "locked")
    found = lanes.decode(0b11 << position, 1)
    assert found["pi"][0] == -1


def test_unknown_bits_are_counted():
    assert lanes.unknown_bits("01x0z1") == 2
    assert lanes.unknown_bits("0101") == 0


# registers

def test_reference_bits_are_set_for_minus_one():
    assert registers.reference_value((-1, -1)) == 3
    assert registers.reference_value((1, -1)) == 2
    assert registers.reference_value((-1, 1)) == 1
    with pytest.raises(ValueError):
        registers.reference_value((0, 1))


def test_registers_read_back_in_twos_complement():
    assert registers.signed(0xFFFD) == -3 and registers.signed(0xFD, 8) == -3 and registers.signed(5) == 5


# results of the cocotb runs

def test_failed_tests_reads_failures_and_errors(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                       '<testcase name="c"><error/></testcase></testsuite></testsuites>')
    assert training.failed_tests(results) == ["b", "c"]


def test_missing_or_empty_results_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        training.failed_tests(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(training.TrainingError):
        training.failed_tests(empty)


def test_a_scenario_that_did_not_finish_counts_as_failed(tmp_path):
    assert logic.scenario_cases(tmp_path, "clamp", [])[0]["passed"] is False
    (tmp_path / "clamp.json").write_text('[{"case": "clamp.x", "passed": true, "detail": ""}]')
    assert logic.scenario_cases(tmp_path, "clamp", [])[0]["passed"] is True
    assert logic.scenario_cases(tmp_path, "clamp", ["clamp"])[0]["passed"] is False
    (tmp_path / "clamp.json").write_text("[]")
    assert logic.scenario_cases(tmp_path, "clamp", [])[0]["passed"] is False


def test_lock_summary_takes_the_worst_lane_in_either_order():
    result = {"lock_time_us": [20.0, 26.0, 21.0, 22.0], "phase_error_ui": [0.05, 0.02, 0.09, 0.01],
              "lost_lock_words": [0, 0, 0, 0]}
    found = model.summary(result)
    assert found["lock_time_us"] == 26.0 and found["phase_error_ui"] == 0.09 and found["slowest_ppm"] == 300.0
    flipped = {key: value[::-1] for key, value in result.items()}
    found = model.summary(flipped)
    assert found["lock_time_us"] == 26.0 and found["phase_error_ui"] == 0.09 and found["slowest_ppm"] == -300.0


def test_a_lane_that_never_locked_reads_as_the_run_length_and_half_a_ui():
    found = model.summary({"lock_time_us": [20.0, None], "phase_error_ui": [0.01, 0.0], "lost_lock_words": [0, 0]})
    assert found["lock_time_us"] == pytest.approx(model.LIMIT_WORDS * 1.6e-3)
    assert found["lock_time_us"] > 30 and found["phase_error_ui"] == 0.5 and found["lanes_unlocked"] == 1


# model against transistors

def test_agreement_is_relative_to_the_transistors():
    assert agreement_pct(190.0, 200.0) == pytest.approx(5.0)
    assert agreement_pct(210.0, 200.0) == pytest.approx(5.0)
    assert agreement_pct(0.10, 0.125) == pytest.approx(20.0)


def test_error_bits_are_compared_away_from_the_error_threshold():
    levels = {0: 0.12, 1: -0.10, 2: 0.105, 3: 0.02}
    thresholds = [0.11, 0.11]
    # bit 0 sits 10 mV from its threshold and bit 3 is compared below it
    assert error_mismatches([1, 0, 0, 0], 0, levels, thresholds) == (0, 2)
    assert error_mismatches([1, 1, 0, 0], 0, levels, thresholds) == (1, 2)
    assert error_mismatches([0, 0, 0, 1], 0, levels, thresholds) == (1, 2)


def test_error_bits_follow_the_alignment_of_the_data():
    levels = {5: -0.2, 6: 0.3}
    assert error_mismatches([0, 1], 5, levels, [0.0, 0.0]) == (0, 2)
    assert error_mismatches([1, 0], 5, levels, [0.0, 0.0]) == (2, 2)


def test_error_bits_of_an_aperiodic_pattern_are_matched_to_their_own_bit():
    # bits 5 and 132 share a phase of PRBS7's period but not a level
    levels = {5: -0.2, 132: 0.3}
    assert error_mismatches([1], 132, levels, [0.0, 0.0], period=None) == (0, 1)
    assert error_mismatches([0], 132, levels, [0.0, 0.0], period=None) == (1, 1)
    # with the period, bit 132 takes the level of bit 5
    assert error_mismatches([1], 132, levels, [0.0, 0.0]) == (1, 1)
    # a bit the model has no level for is not compared
    assert error_mismatches([1], 7, levels, [0.0, 0.0], period=None) == (0, 0)


# checks of the logic bench

from tb.checks import class_votes, stream_offset, unwrap_codes  # noqa: E402


def test_codes_unwrap_across_the_wrap_both_ways():
    found = unwrap_codes(np.array([[62], [63], [0], [1], [0], [63]]))
    assert found[:, 0].tolist() == [62, 63, 64, 65, 64, 63]


def test_stream_offset_finds_a_known_delay_and_rejects_a_different_stream():
    generator = np.random.default_rng(7)
    model = generator.integers(0, 2, 2048)
    logic = np.concatenate([np.zeros(37, dtype=int), model])[:2048]
    assert stream_offset(model, logic) == 37
    assert stream_offset(model, 1 - logic) is None


def test_class_votes_sort_transitions_by_the_two_bits_before_them():
    # bits ... d(n-2) d(n-1) d(n) d(n+1): a transition after two zeros is class (+1, +1)
    data = np.array([0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0])
    late = data.copy()
    late[:-1] = data[1:]
    early = data.copy()
    found_late = class_votes([(data, late)] * 10, least=1)
    found_early = class_votes([(data, early)] * 10, least=1)
    assert found_late[(1, 1)] == 1.0 and found_early[(1, 1)] == 0.0
    assert set(found_late) == {(1, 1), (-1, -1), (1, -1), (-1, 1)}


def test_listed_misses_need_a_reason(tmp_path):
    path = tmp_path / "misses"
    path.write_text("# comment\nscenario.case   the reason\n\n")
    assert logic.listed_misses(path) == {"scenario.case": "the reason"}
    path.write_text("scenario.case\n")
    with pytest.raises(ValueError):
        logic.listed_misses(path)
    with pytest.raises(OSError):
        logic.listed_misses(tmp_path / "none")


def test_the_committed_misses_are_readable():
    assert all(reason for reason in logic.listed_misses().values())


def test_the_reset_reference_is_the_one_the_logic_resets_to():
    text = (ROOT / "rtl" / "rx_regs.sv").read_text()
    reset = text[text.index("if (!reset_n)"):text.index("end else")]
    negative = {name: re.search(rf"{name}\s*<=\s*1'b([01]);", reset).group(1) == "1"
                for name in ("r1_negative", "r2_negative")}
    assert registers.RESET_REFERENCE == tuple(-1 if negative[name] else 1 for name in ("r1_negative", "r2_negative"))
    found = re.search(r"\bg0\s*<=\s*8'sd(\d+);", reset)
    assert found and int(found.group(1)) == registers.RESET_G0 == 2
