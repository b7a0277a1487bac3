import math
import re

import numpy as np
import pytest

from channel.generate import CHANNELS, FOLDER, designed_channel, write
from channel.physics import (SimulationError, Trace, connector_sections, cursors, differential_s21,
                             external_inductance, fitted_ladder, internal_impedance, ladder_series_impedance,
                             ladder_shunt_admittance, line_abcd, lumped_channel_abcd, pulse_response, read_columns,
                             s11, s21, series_abcd, shunt_abcd, shunt_admittance, simulated_pulse,
                             simulated_s_parameters, source_to_load, trace_sections)

PS = 1e-12
NS = 1e-9
NUMBER = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")


def tokens(text):
    return [line.split() for line in text.splitlines()]


def same_netlist(first, second):
    """Word by word, with numbers equal to 1e-5 so that a last-digit change of the fit still passes."""
    if len(first) != len(second):
        return False
    for line_a, line_b in zip(first, second):
        if len(line_a) != len(line_b):
            return False
        for word_a, word_b in zip(line_a, line_b):
            if NUMBER.match(word_a) and NUMBER.match(word_b):
                if not math.isclose(float(word_a), float(word_b), rel_tol=1e-5, abs_tol=0.0):
                    return False
            elif word_a != word_b:
                return False
    return True


def two_port_netlist(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f".subckt {name} inp inn outp outn", *lines, f".ends {name}", ""]))
    return path


# analytic model

def test_trace_follows_skin_and_loss_tangent():
    trace = Trace()
    resistance = internal_impedance(np.array([1e9, 4e9, 16e9]), trace).real
    assert resistance[0] == pytest.approx(trace.skin_resistance, rel=0.01)
    assert resistance[1] / resistance[0] == pytest.approx(2.0, rel=0.01)
    assert resistance[2] / resistance[1] == pytest.approx(2.0, rel=0.01)
    admittance = shunt_admittance(np.array([1e9, 2e9, 8e9]), trace)
    assert admittance[0].real / admittance[0].imag == pytest.approx(trace.loss_tangent, rel=1e-6)
    assert admittance[1].real / admittance[0].real == pytest.approx(2.0, rel=0.03)
    assert admittance[2].real / admittance[1].real == pytest.approx(4.0, rel=0.03)


def test_s_parameters_of_known_two_ports():
    frequency = np.array([1e9])
    quarter_wave = line_abcd(np.array([100.0 + 0j]), np.array([1j * math.pi / 2]))
    assert s11(quarter_wave)[0] == pytest.approx((200 - 50) / (200 + 50))
    matched = line_abcd(np.array([50.0 + 0j]), np.array([1j * 0.3]))
    assert s21(matched)[0] == pytest.approx(np.exp(-0.3j))
    series = series_abcd(np.array([100.0]))
    assert s21(series)[0] == pytest.approx(0.5) and s11(series)[0] == pytest.approx(0.5)
    shunt = shunt_abcd(np.array([1 / 25]))
    assert s21(shunt)[0] == pytest.approx(0.5) and s11(shunt)[0] == pytest.approx(-0.5)
    assert source_to_load(frequency, series)[0] == pytest.approx(0.25)


def test_ladder_fit_follows_the_trace_from_100_mhz_to_20_ghz():
    trace = Trace()
    ladder = fitted_ladder(trace)
    frequency = np.logspace(8, math.log10(20e9), 200)
    series = ladder_series_impedance(frequency, ladder) - 2j * np.pi * frequency * external_inductance(trace)
    assert np.max(np.abs(series.real / internal_impedance(frequency, trace).real - 1)) < 0.05
    conductance = ladder_shunt_admittance(frequency, ladder).real
    assert np.max(np.abs(conductance / shunt_admittance(frequency, trace).real - 1)) < 0.05


def test_every_cell_resonates_above_40_ghz():
    channel, ladder = designed_channel(18.0)
    for piece in (connector_sections(channel.connector), trace_sections(channel, ladder)):
        cell_capacitance = max(shunt.capacitance for shunt in piece.shunts)
        for link in piece.links:
            assert 1 / (2 * math.pi * math.sqrt(link.inductance * cell_capacitance)) > 40e9


# pulse and cursors

def test_pulse_of_a_flat_transfer_is_the_source_pulse():
    time, response = pulse_response(lambda frequency: np.ones_like(frequency))
    at = lambda instant: np.interp(instant, time, response)  # noqa: E731
    assert at(10 * PS) == pytest.approx(0.5, abs=0.01)
    assert at(60 * PS) == pytest.approx(1.0, abs=0.01)
    assert at(110 * PS) == pytest.approx(0.5, abs=0.01)
    assert at(200 * PS) == pytest.approx(0.0, abs=0.01)
    assert np.trapezoid(response, time) == pytest.approx(100 * PS, rel=1e-3)


def gaussian(time, centre, height=1.0, spread=50 * PS):
    return height * np.exp(-((time - centre) / spread) ** 2)


def test_cursors_of_a_known_pulse():
    time = np.arange(0, 3 * NS, PS)
    values, peak = cursors(time, gaussian(time, 1.0004 * NS))
    assert peak == pytest.approx(1.0004 * NS, abs=0.05 * PS)
    expected = np.exp(-np.array([2.0, 0.0, 2.0, 4.0, 6.0]) ** 2)
    assert values == pytest.approx(expected, abs=1e-4)


def test_cursors_take_the_larger_peak_in_either_order():
    time = np.arange(0, 4 * NS, PS)
    for first, second in ((1.0, 0.6), (0.6, 1.0)):
        response = gaussian(time, 1 * NS, first) + gaussian(time, 2.5 * NS, second)
        values, peak = cursors(time, response)
        assert peak == pytest.approx(1 * NS if first > second else 2.5 * NS, abs=PS)
        assert values[1] == pytest.approx(max(first, second), rel=1e-3)


@pytest.mark.parametrize("time, response", [
    (np.arange(5) * PS, np.ones(4)),
    (np.arange(1000) * PS, np.full(1000, np.nan)),
    (np.array([]), np.array([])),
    (np.arange(1000)[::-1] * PS, np.ones(1000)),
    (np.arange(300) * PS, gaussian(np.arange(300) * PS, 150 * PS)),
])
def test_cursors_refuse_a_garbled_or_short_response(time, response):
    with pytest.raises(ValueError):
        cursors(time, response)


# ngspice measurements on known two-ports

def test_simulated_s_parameters_of_series_resistors(tmp_path):
    straight = two_port_netlist(tmp_path, "straight", ["R1 inp outp 100", "R2 inn outn 100"])
    frequency, through, reflected = simulated_s_parameters(straight, "straight", 1e9, 2e9, 3, tmp_path / "straight")
    assert frequency == pytest.approx([1e9, 1.5e9, 2e9])
    assert through == pytest.approx(np.full(3, 0.5), abs=1e-6)
    assert reflected == pytest.approx(np.full(3, 0.5), abs=1e-6)
    frequency, through, _ = simulated_s_parameters(straight, "straight", 1e9, 2e9, 2, tmp_path / "two")
    assert frequency == pytest.approx([1e9, 2e9])
    crossed = two_port_netlist(tmp_path, "crossed", ["R1 inp outn 100", "R2 inn outp 100"])
    _, through, _ = simulated_s_parameters(crossed, "crossed", 1e9, 2e9, 3, tmp_path / "crossed")
    assert through == pytest.approx(np.full(3, -0.5), abs=1e-6)


def test_simulated_pulse_matches_the_fft_of_a_known_filter(tmp_path):
    netlist = two_port_netlist(tmp_path, "lowpass", ["R1 inp outp 25", "R2 inn outn 25",
                                                     "C1 outp 0 1p", "C2 outn 0 1p"])
    time, response = simulated_pulse(netlist, "lowpass", tmp_path / "lowpass", amplitude=0.6, stop=1 * NS)

    def transfer(frequency):
        filter_abcd = series_abcd(np.full(frequency.shape, 25.0)) @ shunt_abcd(2j * np.pi * frequency * 1e-12)
        return 0.6 * source_to_load(frequency, filter_abcd)

    expected_time, expected = pulse_response(transfer)
    assert np.interp(time, expected_time, expected) == pytest.approx(response, abs=0.003 * np.max(expected))


# generated netlists

def test_generated_netlists_are_current(tmp_path):
    for path in write(tmp_path):
        committed = FOLDER / path.name
        assert committed.exists(), f"{committed.name} is missing"
        assert same_netlist(tokens(committed.read_text()), tokens(path.read_text())), f"{path.name} is stale"
        assert committed.read_text().startswith("* generated by channel/generate.py, not edited by hand")


def test_netlist_comparison_sees_a_changed_value():
    text = "Lp1 inp p1 1.55e-10\nCp1 p1 0 4.03226e-14\n"
    assert same_netlist(tokens(text), tokens(text.replace("4.03226e-14", "4.03227e-14")))
    assert not same_netlist(tokens(text), tokens(text.replace("4.03226e-14", "4.03326e-14")))
    assert not same_netlist(tokens(text), tokens(text.replace("p1 0", "p2 0")))
    assert not same_netlist(tokens(text), tokens(text.splitlines()[0]))


@pytest.mark.parametrize("stem", CHANNELS)
def test_insertion_loss_at_5_ghz(stem, tmp_path):
    subckt, loss = CHANNELS[stem]
    frequency, through, _ = simulated_s_parameters(FOLDER / f"{stem}.sp", subckt, 5e9, 5e9, 1, tmp_path)
    assert frequency[0] == 5e9
    assert -20 * np.log10(abs(through[0])) == pytest.approx(loss, abs=0.3)
    channel, ladder = designed_channel(loss)
    assert through[0] == pytest.approx(s21(lumped_channel_abcd(frequency, channel, ladder))[0], rel=1e-3)


@pytest.mark.parametrize("stem", CHANNELS)
def test_pulse_cursors_match_the_fft_of_the_analytic_s21(stem, tmp_path):
    subckt, loss = CHANNELS[stem]
    channel, _ = designed_channel(loss)
    expected_time, expected = pulse_response(lambda frequency: differential_s21(frequency, channel) / 2)
    expected_cursors, expected_peak = cursors(expected_time, expected)
    time, response = simulated_pulse(FOLDER / f"{stem}.sp", subckt, tmp_path, stop=expected_peak + 0.5 * NS)
    found, peak = cursors(time, response)
    assert peak == pytest.approx(expected_peak, abs=10 * PS)
    assert found[1:] == pytest.approx(expected_cursors[1:], abs=0.02 * expected_cursors[1])


# failures

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulated_s_parameters(tmp_path / "absent.sp", "fr4_channel", 5e9, 5e9, 1, tmp_path / "run")


def test_a_garbled_netlist_fails(tmp_path):
    text = (FOLDER / "fr4_14db.sp").read_text().splitlines()
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("\n".join(text[: len(text) // 2]) + "\nLp1 p1\n")
    with pytest.raises(SimulationError):
        simulated_s_parameters(garbled, "fr4_channel", 5e9, 5e9, 1, tmp_path / "run")


def test_a_wrong_subcircuit_name_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulated_pulse(FOLDER / "fr4_14db.sp", "fr4_channel_absent", tmp_path, stop=0.1 * NS)


def test_a_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "pulse.txt").write_text("0 1\n1e-12 abc\n")
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "pulse.txt", 2)
    (tmp_path / "short.txt").write_text("0 1 2\n")
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "short.txt", 2)
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "absent.txt", 2)
