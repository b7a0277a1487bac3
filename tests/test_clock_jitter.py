import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import training  # noqa: E402
from bench.model import clock_jitter, jitter_reduction_pct  # noqa: E402
from model.receiver import Receiver  # noqa: E402
from tb.test_jitter import sampling_phases  # noqa: E402
from tests.model_cases import PS, codes, params  # noqa: E402


# spread of the sampling instants

def test_a_square_wave_of_two_codes():
    # 3.1 ps between two codes, held for unequal times, 12 ps from the optimum
    phases = 12 * PS + np.where(np.arange(1000) % 4 == 0, 3.1 * PS, 0.0)
    found = clock_jitter(phases)
    assert found["pp_s"] == pytest.approx(3.1 * PS, rel=1e-9)
    assert found["rms_s"] == pytest.approx(3.1 * PS * np.sqrt(0.25 * 0.75), rel=1e-9)


def test_a_sine_about_its_mean():
    phases = -20 * PS + 2 * PS * np.sin(2 * np.pi * np.arange(4096) / 64)
    found = clock_jitter(list(phases))
    assert found["pp_s"] == pytest.approx(4 * PS, rel=1e-6)
    assert found["rms_s"] == pytest.approx(2 * PS / np.sqrt(2), rel=1e-6)


def test_the_spread_does_not_depend_on_the_mean():
    phases = 1.5 * PS * np.cos(np.arange(500) / 7.0)
    assert clock_jitter(phases) == pytest.approx(clock_jitter(phases + 30 * PS), rel=1e-9)


@pytest.mark.parametrize("phases", [[], [5 * PS], [1 * PS, np.nan, 2 * PS], [1 * PS, np.inf], ["early", "late"],
                                    None, [[1 * PS, 2 * PS], [3 * PS, 4 * PS]]])
def test_missing_or_garbled_phases_fail(phases):
    with pytest.raises(ValueError):
        clock_jitter(phases)


def test_a_lane_that_slipped_a_bit_fails():
    with pytest.raises(ValueError, match="not locked"):
        clock_jitter(np.array([-30, 10, 24]) * PS)


# reduction against edge taps at zero

def test_the_published_reduction():
    # 31.1 to 28.9 ps peak to peak (Edge and Data Adaptive Equalization of Serial-Link Transceivers, Section IV-B)
    assert jitter_reduction_pct(28.9 * PS, 31.1 * PS) == pytest.approx(7.074, abs=1e-3)


def test_half_the_jitter_is_a_reduction_of_50_and_twice_a_rise_of_100():
    assert jitter_reduction_pct(2 * PS, 4 * PS) == pytest.approx(50.0)
    assert jitter_reduction_pct(4 * PS, 2 * PS) == pytest.approx(-100.0)
    assert jitter_reduction_pct(3 * PS, 3 * PS) == pytest.approx(0.0)


@pytest.mark.parametrize("adapted, zero", [(2 * PS, 0.0), (np.nan, 3 * PS), (2 * PS, None), (-1 * PS, 3 * PS),
                                           ("2", 3 * PS), (True, 3 * PS), (2 * PS, np.inf)])
def test_missing_or_garbled_jitter_fails(adapted, zero):
    with pytest.raises(ValueError):
        jitter_reduction_pct(adapted, zero)


# sampling instants as the model applies them

def test_the_phases_are_the_model_phases_when_there_is_no_jitter():
    model = Receiver(params(), lanes=2, start_code=[10, 20], seed="phases", jitter_s=0.0, optimum_s=1.55e-9)
    for _ in range(3):
        model.step(codes(2, pi=np.array([10, 20])))
        assert np.allclose(sampling_phases(model), model.phase_s, rtol=0, atol=1e-18)
    assert np.ptp(sampling_phases(model)[1] - sampling_phases(model)[0]) < 1e-18


def test_the_phases_carry_the_model_jitter():
    jitter = 0.6e-12
    model = Receiver(params(), start_code=10, seed="phases", jitter_s=jitter, optimum_s=1.55e-9)
    found = []
    for _ in range(400):
        model.step(codes(pi=10))
        found.append(sampling_phases(model) - model.phase_s)
    spread = np.concatenate(found, axis=1)
    assert np.std(spread) == pytest.approx(jitter, rel=0.05)
    assert abs(np.mean(spread)) < 0.05 * jitter


# one build for every locked run

def test_a_given_verilator_build_is_run_without_a_new_one(monkeypatch, tmp_path):
    def built_again(*args):
        raise AssertionError("built again")

    def run(command, **settings):
        calls.append(command)
        Path(settings["env"]["COCOTB_RESULTS_FILE"]).write_text(
            '<testsuites><testsuite><testcase name="locked_run"/></testsuite></testsuites>')
        return subprocess.CompletedProcess(command, 0)

    calls = []
    monkeypatch.setattr(training, "verilator_build", built_again)
    monkeypatch.setattr(subprocess, "run", run)
    for name in ("adapted", "zero"):
        assert training.simulate("test_jitter", 1, {}, tmp_path / name, simulator="verilator",
                                 build=tmp_path / "built") == []
    assert calls == [[str(tmp_path / "built" / "rx_lanes")]] * 2


def test_a_slipped_lane_is_reported_as_not_locked():
    from bench.model import NotLocked
    with pytest.raises(NotLocked):
        clock_jitter(np.array([-30, 10, 24]) * PS)
