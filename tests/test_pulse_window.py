import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, spice  # noqa: E402
from model.prbs import prbs7  # noqa: E402

PS = 1e-12
UI = 100 * PS
START = 100 * PS
MAIN = 1.95e-9          # main cursor of the 14 dB stand-in, whose channel delay is cursor 19


def pulse(after_start, delay=0.0):
    """A pre-cursor, the main cursor MAIN + delay after the bit's start, and a tail over five UI."""
    knots = np.array([1.73, 1.85, 1.95, 2.05, 2.15, 2.25, 2.35, 2.55]) * 1e-9 + delay
    values = [0.0, -0.008, 0.1, 0.045, 0.02, 0.009, 0.004, 0.0]
    return np.interp(after_start, knots, values, left=0.0, right=0.0)


def pulse_run(bits, delay=0.0, offset=0.02):
    time = PS * np.arange(int(round((START + len(bits) * UI) / PS)) + 1)
    wave = np.full(time.size, offset)
    for index, bit in enumerate(bits):
        wave += (1.0 if bit else -1.0) * pulse(time - START - index * UI, delay)
    return time, wave


def write_vectors(path, time, columns):
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


# fit window

BITS = prbs7(blocks.SETTLE_BITS + blocks.PULSE_BITS)


@pytest.mark.parametrize("delay, first", [(0.0, 17 * UI), (130 * PS, 18 * UI), (400 * PS, 21 * UI)])
def test_the_window_follows_a_longer_channel(delay, first):
    # 1.3 UI later the mid-bit sample nearest the main cursor is cursor 20, 4 UI later cursor 23
    times, values = blocks.fit_pulse(*pulse_run(BITS, delay), BITS, START)
    assert times[0] == pytest.approx(first)
    assert len(times) == len(blocks.PULSE_CURSORS) * 100
    assert np.allclose(values, pulse(times, delay), rtol=0, atol=1e-7)
    instant, margin = blocks.sampling_instant(times, values)
    assert MAIN + delay - 10 * PS < instant < MAIN + delay + 30 * PS
    assert margin > 0.05


def test_the_window_follows_a_delay_past_the_settling_bits():
    # 5 UI more settling bits, as the pulse deck sends for the 18 dB channel, and a delay of 6.3 UI
    bits = prbs7(blocks.SETTLE_BITS + 5 + blocks.PULSE_BITS)
    delay = 630 * PS
    times, values = blocks.fit_pulse(*pulse_run(bits, delay), bits, START)
    assert times[0] == pytest.approx(23 * UI)
    assert times[-1] == pytest.approx((23 + len(blocks.PULSE_CURSORS)) * UI - PS)
    assert np.allclose(values, pulse(times, delay), rtol=0, atol=1e-7)


def test_a_run_too_short_for_its_delay_fails():
    bits = prbs7(60)
    with pytest.raises(spice.SimulationError, match="bits to fit"):
        blocks.fit_pulse(*pulse_run(bits, 600 * PS), bits, START)


# channel subcircuit and delay

def test_the_channel_subcircuit_is_named_from_the_netlist():
    for stem, name in (("fr4_14db", "fr4_channel"), ("fr4_18db", "fr4_channel_18db")):
        cells = ".subckt rx_term a b\n.ends\n" + (ROOT / "channel" / f"{stem}.sp").read_text()
        assert blocks.channel_subckt(cells) == name


@pytest.mark.parametrize("cells", [".subckt rx_term a b\n.ends\n",
                                   ".subckt fr4_channel a b c d\n.ends\n.subckt fr4_channel_18db a b c d\n.ends\n"])
def test_no_channel_or_two_fail(cells):
    with pytest.raises(spice.SimulationError, match="channel subcircuits"):
        blocks.channel_subckt(cells)


@pytest.mark.parametrize("peak", [4.2, 5.3, 5.6])
def test_the_peak_of_a_parabola_between_samples(peak):
    # the largest sample is the one before the peak, or the one after it
    time = np.array([0.0, 3.0, 5.0, 6.0, 9.0, 14.0]) * PS
    wave = 1.0 - ((time - peak * PS) / (10 * PS)) ** 2
    assert blocks.peak_time(time, wave) == pytest.approx(peak * PS, abs=1e-16)


@pytest.mark.parametrize("fault", ["rising", "negative", "nan"])
def test_a_pulse_without_a_peak_inside_fails(fault):
    time = PS * np.arange(50)
    wave = {"rising": time / PS, "negative": -1.0 - np.cos(time / (8 * PS)),
            "nan": np.where(time == 20 * PS, np.nan, 1.0 - ((time - 25 * PS) / (20 * PS)) ** 2)}[fault]
    with pytest.raises(spice.SimulationError):
        blocks.peak_time(time, wave)


# first clock and settling bits of the pulse deck

def fake_bench(tmp_path, extra):
    """Stand-ins for the channel deck (a peak extra after the 14 dB one) and the pulse deck (the pulse delayed
    as much), which record each pulse deck's first data clock and bit count."""
    decks = []

    def run(body, where, deck, expect=()):
        Path(where).mkdir(parents=True, exist_ok=True)
        if deck == "channel":
            assert re.search(r"^Xch txp txn outp outn fr4_channel$", body, re.M)
            time = PS * np.arange(6001)
            peak = START + blocks.PULSE_CLOCK_CHANNEL_PEAK + extra
            write_vectors(Path(where) / "channel.txt", time, [np.exp(-((time - peak) / (60 * PS)) ** 2)])
            return {}
        stop = float(re.search(r"^tran 1p (\S+)", body, re.M)[1])
        rise = float(re.search(r"^Vckd ckds 0 pulse\(0 \{vdd\} (\S+)", body, re.M)[1]) + 7.5 * PS
        bits = prbs7(int(round((stop - START) / UI)))
        decks.append({"rise": rise, "bits": len(bits)})
        time, wave = pulse_run(bits, extra)
        write_vectors(Path(where) / "pulse.txt", time, [wave, wave])
        return {}

    return run, decks


@pytest.mark.parametrize("extra, rise, bits", [(0.0, 57.5 * PS, 132), (0.3 * PS, 57.5 * PS, 132),
                                               (534 * PS, 191.5 * PS, 137), (130 * PS, 187.5 * PS, 133)])
def test_the_first_clock_and_the_settling_bits_follow_the_channel(tmp_path, extra, rise, bits):
    run, decks = fake_bench(tmp_path, extra)
    cells = ".subckt fr4_channel inp inn outp outn\n.ends\n" + (ROOT / "analog" / "rx_thdac.sp").read_text()
    found = blocks.pulse_response(run, tmp_path, blocks.mismatch(), cells)
    # the first clock already lies within the tolerance of the fitted instant, so the deck runs once
    assert len(decks) == 1
    assert decks[0]["rise"] == pytest.approx(rise, abs=1e-15)
    assert decks[0]["bits"] == bits
    assert found["data_clock_s"] == pytest.approx(rise, abs=1e-15)
    assert abs(found["clock_miss_s"]) <= blocks.PULSE_CLOCK_TOLERANCE


# kept span

def cursor_pulse(peaks_mv):
    """A fitted span of whole cursors, each a half sine of the given peak in mV."""
    phases = np.sin(np.pi * np.arange(100) / 100)
    values = np.concatenate([peak * 1e-3 * phases for peak in peaks_mv])
    return np.arange(values.size) * PS, values


def test_a_short_tail_keeps_cursors_to_twelve():
    times, values = cursor_pulse([0.1, 3, 100, 10, 5] + [0.5] * 28)
    assert blocks.tail_end(times, values) == 15 * 100


def test_a_long_tail_is_kept_until_it_stays_below_a_millivolt():
    # cursor 18 (index 20) is the last at 1 mV or more, so the span runs to cursor 19
    peaks = [0.1, 3, 100, 10, 5] + [2.0] * 16 + [0.9] * 12
    times, values = cursor_pulse(peaks)
    assert blocks.tail_end(times, values) == 22 * 100
    assert blocks.tail_end(times, values * 0.4) == 15 * 100


@pytest.mark.parametrize("order", [0, 1])
def test_the_longer_tail_of_the_two_summers_sets_the_span(order):
    times, short = cursor_pulse([0.1, 3, 100, 10, 5] + [0.5] * 28)
    _, long = cursor_pulse([0.1, 3, 100, 10, 5] + [0.5] * 17 + [-1.5] + [0.5] * 10)
    pulses = (short, long) if order == 0 else (long, short)
    assert blocks.tail_end(times, *pulses) == 24 * 100


@pytest.mark.parametrize("fault", ["tail at the end", "not finite", "part of a cursor"])
def test_a_tail_that_does_not_end_or_a_garbled_pulse_fails(fault):
    times, values = cursor_pulse([0.1, 3, 100, 10, 5] + [1.5] * 28)
    if fault == "not finite":
        times, values = cursor_pulse([0.1, 3, 100, 10, 5] + [0.5] * 28)
        values[2000] = np.nan
    elif fault == "part of a cursor":
        times, values = times[:-50], values[:-50]
    with pytest.raises(spice.SimulationError):
        blocks.tail_end(times, values)
