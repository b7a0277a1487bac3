import numpy as np
import pytest

from bench.measure import (align_offset, clock_phase_deg, count_bit_errors, energy_pj_per_bit, inl_deg,
                           nonmonotonic_steps, return_loss_db, worst_return_loss_db, wrap_deg)
from model.prbs import prbs7

PS = 1e-12
NS = 1e-9
CODES = np.arange(64)
IDEAL_LAW = CODES * 5.625


# return loss

def test_return_loss_of_known_loads():
    freq = np.array([1e8, 1e9, 2e9, 3e9])
    zin = np.array([150, 50, 100 + 100j, 100 - 100j])
    expected = [20 * np.log10(5), 20 * np.log10(3), 10 * np.log10(5), 10 * np.log10(5)]
    assert return_loss_db(freq, zin) == pytest.approx(expected, abs=1e-9)
    assert return_loss_db(freq[:1], zin[:1], z0=50.0)[0] == pytest.approx(20 * np.log10(2), abs=1e-9)


def band_sweep(first, last):
    freq = np.logspace(8, np.log10(5e9), 41)
    zin = np.full(freq.size, 100.0 + 0j)
    zin[0] = first
    zin[-1] = last
    return freq, zin


def test_worst_return_loss_at_either_end_of_the_band():
    assert worst_return_loss_db(*band_sweep(150, 105)) == pytest.approx(20 * np.log10(5), abs=1e-9)
    assert worst_return_loss_db(*band_sweep(105, 150)) == pytest.approx(20 * np.log10(5), abs=1e-9)
    assert worst_return_loss_db(*band_sweep(110, 50)) == pytest.approx(20 * np.log10(3), abs=1e-9)


def test_worst_return_loss_ignores_points_outside_the_band():
    freq = np.array([50e6, 100e6, 1e9, 5e9, 10e9])
    zin = np.array([20, 150, 100, 100, 20], dtype=complex)
    assert worst_return_loss_db(freq, zin) == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_worst_return_loss_accepts_a_sweep_ending_a_hair_short():
    freq = np.array([100e6, 1e9, 5e9 * (1 - 1e-13)])
    assert worst_return_loss_db(freq, [100, 150, 100]) == pytest.approx(20 * np.log10(5), abs=1e-9)


@pytest.mark.parametrize("freq, zin", [
    ([100e6, 1e9, 4e9], [100, 100, 100]),
    ([200e6, 1e9, 5e9], [100, 100, 100]),
    ([100e6, 5e9, 1e9], [100, 100, 100]),
    ([100e6, 1e9, 1e9, 5e9], [100, 100, 100, 100]),
    ([100e6, 1e9, 5e9], [100, np.nan, 100]),
    ([100e6, np.nan, 5e9], [100, 100, 100]),
    ([100e6, 1e9, 5e9], [100, 100]),
    ([], []),
    (None, None),
])
def test_worst_return_loss_rejects_bad_sweeps(freq, zin):
    with pytest.raises(ValueError):
        worst_return_loss_db(freq, zin)


# interpolator

def test_wrap_deg():
    phase = [180, -180, 190, -190, 540, 0, 359, -359]
    assert wrap_deg(phase) == pytest.approx([180, 180, -170, 170, 180, 0, -1, 1], abs=1e-12)
    assert wrap_deg(270) == pytest.approx(-90)
    with pytest.raises(ValueError):
        wrap_deg([0, np.nan])


def test_ideal_law_is_monotonic_however_wrapped():
    law = IDEAL_LAW + 200
    assert nonmonotonic_steps(law) == 0
    assert nonmonotonic_steps(np.mod(law, 360)) == 0
    assert nonmonotonic_steps(law - 720) == 0


def test_nonmonotonic_steps_counted():
    swapped = IDEAL_LAW.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    assert nonmonotonic_steps(swapped) == 1

    flat = IDEAL_LAW.copy()
    flat[30] = flat[31]
    assert nonmonotonic_steps(flat) == 1

    late_wrap = IDEAL_LAW.copy()
    late_wrap[63] = 361
    assert nonmonotonic_steps(late_wrap) == 1

    assert nonmonotonic_steps(-IDEAL_LAW) == 64


def law_with_errors(offset, errors):
    law = IDEAL_LAW + offset
    for code, error in errors.items():
        law[code] += error
    return law


@pytest.mark.parametrize("errors", [{10: 7.0, 40: -4.0}, {10: -7.0, 40: 4.0}, {10: 4.0, 40: -7.0}])
@pytest.mark.parametrize("offset", [33.0, 179.0, -180.0])
def test_inl_worst_error_of_either_sign(errors, offset):
    law = law_with_errors(offset, errors)
    assert inl_deg(law) == pytest.approx(7 - 3 / 64, abs=2e-3)
    assert inl_deg(np.mod(law, 360)) == pytest.approx(7 - 3 / 64, abs=2e-3)


def test_inl_of_ideal_law_and_of_a_wrong_step():
    assert inl_deg(IDEAL_LAW + 90) == pytest.approx(0, abs=1e-9)
    assert inl_deg(CODES * 5.0) == pytest.approx(63 * 0.625 / 2, abs=0.05)
    assert inl_deg(CODES * 5.0, step_deg=5.0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("law", [IDEAL_LAW[:63], np.append(IDEAL_LAW, 360.0), law_with_errors(0, {5: np.nan}), None])
def test_interpolator_rejects_bad_laws(law):
    with pytest.raises(ValueError):
        nonmonotonic_steps(law)
    with pytest.raises(ValueError):
        inl_deg(law)


def test_inl_rejects_an_error_without_a_mean():
    with pytest.raises(ValueError):
        inl_deg(CODES * 11.25)


# bit comparison

def test_align_offset_finds_the_shift():
    sent = prbs7(300)
    assert align_offset(sent, sent[37:217]) == 37
    assert align_offset(sent, sent[126:200]) == 126


def test_alignment_one_period_apart_is_not_ambiguous():
    sent = prbs7(300)
    assert align_offset(sent, sent[132:150]) == 5


@pytest.mark.parametrize("received", [np.zeros(20, dtype=int), prbs7(10)])
def test_align_offset_rejects_a_missing_or_short_match(received):
    with pytest.raises(ValueError):
        align_offset(prbs7(300), received)


def test_align_offset_rejects_a_repeated_window():
    sent = prbs7(127)
    sent[60:76] = sent[0:16]
    with pytest.raises(ValueError):
        align_offset(sent, sent[:20])


def test_count_bit_errors_includes_first_and_last_bits():
    sent = prbs7(300)
    received = sent[37:217].copy()
    assert count_bit_errors(sent, received) == (0, 180)
    received[[50, 179]] ^= 1
    assert count_bit_errors(sent, received) == (2, 180)


def test_count_bit_errors_on_a_periodic_pattern():
    one_period = prbs7(127)
    received = prbs7(300)[120:300].copy()
    assert count_bit_errors(one_period, received, period=127) == (0, 180)
    received[-1] ^= 1
    assert count_bit_errors(one_period, received, period=127) == (1, 180)
    with pytest.raises(ValueError):
        count_bit_errors(one_period, received)


def flipped(position):
    received = prbs7(300)[37:200].copy()
    received[position] ^= 1
    return received


def test_window_length_is_honoured():
    assert count_bit_errors(prbs7(300), flipped(15), window=8) == (1, 163)
    with pytest.raises(ValueError):
        count_bit_errors(prbs7(300), flipped(7), window=8)


@pytest.mark.parametrize("received", [
    flipped(0),
    flipped(15),
    np.append(prbs7(300)[37:100], 2),
    np.append(prbs7(300)[37:100], np.nan),
    prbs7(300)[37:50],
])
def test_count_bit_errors_rejects_garbled_bits(received):
    with pytest.raises(ValueError):
        count_bit_errors(prbs7(300), received)


# clock phase

def test_clock_phase_of_a_quarter_period_either_way():
    reference = np.arange(10) * 200 * PS
    assert clock_phase_deg(reference + 50 * PS, reference, 200 * PS) == pytest.approx(90, abs=1e-9)
    assert clock_phase_deg(reference + 150 * PS, reference, 200 * PS) == pytest.approx(270, abs=1e-9)
    assert clock_phase_deg(reference[1:], reference + 50 * PS, 200 * PS) == pytest.approx(270, abs=1e-9)


def test_clock_phase_across_zero():
    reference = np.arange(11) * 200 * PS
    jitter = np.where(np.arange(1, 11) % 2, -1.0, 1.0) * PS
    phase = clock_phase_deg(reference[1:] + jitter, reference, 200 * PS)
    assert 0 <= phase < 360
    assert min(phase, 360 - phase) < 1e-6


def test_clock_phase_skips_a_clock_before_the_first_reference():
    reference = np.arange(10) * 200 * PS
    clock = np.concatenate(([-20 * PS], reference + 50 * PS))
    assert clock_phase_deg(clock, reference, 200 * PS) == pytest.approx(90, abs=1e-9)


@pytest.mark.parametrize("clock, reference", [
    ([], [0.0, 200e-12]),
    ([50e-12], []),
    ([-50e-12], [0.0, 200e-12]),
    ([50e-12, np.nan], [0.0, 200e-12]),
])
def test_clock_phase_rejects_bad_input(clock, reference):
    with pytest.raises(ValueError):
        clock_phase_deg(clock, reference, 200e-12)


# energy

def test_energy_of_the_typical_budget():
    time = np.linspace(0, 12.7 * NS, 128)
    current = np.full(time.size, 13.6e-3)
    assert energy_pj_per_bit(time, current, 0.7, 0, 12.7 * NS, 127) == pytest.approx(0.952, rel=1e-9)


def test_energy_of_a_ramp_with_window_ends_between_samples():
    time = np.array([0, 1, 2.5, 4, 7, 9.5, 12, 14, 16.5, 18, 20]) * NS
    current = 1e-3 + 1e6 * time
    start, stop = 3.3 * NS, 15.7 * NS
    charge = 1e-3 * (stop - start) + 0.5e6 * (stop ** 2 - start ** 2)
    expected = 0.7 * charge * 1e12 / 124
    assert energy_pj_per_bit(time, current, 0.7, start, stop, 124) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("current, start, stop, bits", [
    ([1.0, 1.0, 1.0], 0.0, 3e-9, 10),
    ([1.0, 1.0, 1.0], -1e-9, 2e-9, 10),
    ([1.0, 1.0, 1.0], 1.5e-9, 0.5e-9, 10),
    ([1.0, 1.0, 1.0], 0.0, 2e-9, 0),
    ([1.0, np.nan, 1.0], 0.0, 2e-9, 10),
    ([1.0, 1.0], 0.0, 2e-9, 10),
])
def test_energy_rejects_bad_input(current, start, stop, bits):
    with pytest.raises(ValueError):
        energy_pj_per_bit([0.0, 1e-9, 2e-9], current, 0.7, start, stop, bits)
