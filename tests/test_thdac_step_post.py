import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "thdac_step_post.py"
HIGH = 0.7
EDGE = 20e-12
LSB = 2e-3
HEADER = "time difference v(clock) " + " ".join(f"v(bit{bit}s)" for bit in range(7, -1, -1))


def code_bits(code):
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]


def bit_levels(time, codes, starts):
    """Bit sources of a code schedule, each change a 20 ps ramp centred on its start time."""
    levels = np.zeros((time.size, 8))
    for column in range(8):
        values = [code_bits(code)[column] * HIGH for code in codes]
        points_time, points_value = [0.0], [values[0]]
        for start, before, after in zip(starts[1:], values, values[1:]):
            points_time += [start - EDGE / 2, start + EDGE / 2]
            points_value += [before, after]
        levels[:, column] = np.interp(time, points_time, points_value)
    return levels


def write_run(folder, codes, starts, responses, stop, settled=None, sim_end=None, step=2e-12):
    """A run folder: responses[k](t) gives the output after step k, t measured from its start."""
    time = np.arange(0.0, stop + step / 2, step)
    settled = {code: code * LSB for code in codes} if settled is None else settled
    difference = np.full(time.size, settled[codes[0]])
    for start, end, response in zip(starts[1:], starts[2:] + [math.inf], responses):
        inside = (time >= start) & (time < end)
        difference[inside] = response(time[inside] - start)
    clock = HIGH * (np.sin(2 * np.pi * 5e9 * time) > 0)
    table = np.column_stack([time, difference, clock, bit_levels(time, codes, starts)])
    rows = [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "thdac_step_wave.txt").write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    (folder / "thdac_step_settled.txt").write_text(
        "code settled\n" + "".join(f"{code} {value:.10e}\n" for code, value in settled.items()))
    end = stop if sim_end is None else sim_end
    (folder / "thdac_step_end.txt").write_text(f"sim_stop {stop:.6e}\nsim_end {end:.6e}\n")


def exponential(old, new, tau):
    return lambda t: new * LSB + (old - new) * LSB * np.exp(-t / tau)


def run_post(folder, by_environment=False):
    environment = dict(os.environ)
    arguments = [sys.executable, str(SCRIPT)]
    if by_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
        arguments.append(str(folder))
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    assert set(found) == {"steps", "worst_step", "settle_ns", "peak_error_mv"}
    return found


def failed(result):
    return result.returncode != 0 and "settle_ns" not in result.stdout


def test_exponential_settles_at_tau_times_log_of_step_in_lsb(tmp_path):
    # 100 LSB with a 2 ns time constant is within 1 LSB after 2 ln(100) ns
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 2e-9)], 17e-9)
    found = figures(run_post(tmp_path))
    assert found["steps"] == 1
    assert found["worst_step"] == 1
    assert found["settle_ns"] == pytest.approx(2 * math.log(100), abs=0.01)
    assert found["peak_error_mv"] == pytest.approx(200 * math.exp(-6.4), rel=0.01)


def test_sign_flip_falls_as_a_rise_does(tmp_path):
    # +57 to -57 is 114 LSB downwards
    write_run(tmp_path, [57, -57], [0.0, 1e-9], [exponential(57, -57, 1.5e-9)], 17e-9)
    found = figures(run_post(tmp_path, by_environment=True))
    assert found["settle_ns"] == pytest.approx(1.5 * math.log(114), abs=0.01)


def test_lsb_comes_from_the_settled_outputs(tmp_path):
    # outputs 3 mV a code put 1 LSB at 3 mV, so 100 codes settle after ln(100) time constants still
    settled = {20: 0.060, 120: 0.360}
    response = lambda t: 0.360 - 0.300 * np.exp(-t / 1e-9)
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [response], 17e-9, settled=settled)
    assert figures(run_post(tmp_path))["settle_ns"] == pytest.approx(math.log(100), abs=0.01)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_step_is_found_in_either_order(tmp_path, order):
    codes, starts = [64, -64, 20], [0.0, 1e-9, 17e-9]
    responses = [exponential(64, -64, order[0]), exponential(-64, 20, order[1])]
    write_run(tmp_path, codes, starts, responses, 33e-9)
    found = figures(run_post(tmp_path))
    slow = order.index(2e-9)
    expected = 2 * math.log((128, 84)[slow])
    assert found["steps"] == 2
    assert found["worst_step"] == slow + 1
    assert found["settle_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_excursion_sets_settling_and_peak_error(tmp_path, sign):
    # a 5 mV excursion from 13.5 to 13.7 ns after the step, on either side of the settled output
    clean = exponential(-1, 1, 0.5e-9)
    response = lambda t: clean(t) + sign * 5e-3 * ((t > 13.5e-9) & (t < 13.7e-9))
    write_run(tmp_path, [-1, 1], [0.0, 1e-9], [response], 17e-9)
    found = figures(run_post(tmp_path))
    assert found["settle_ns"] == pytest.approx(13.7, abs=0.01)
    assert found["peak_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_slow_tail_off_the_settled_output_fails_the_window(tmp_path):
    # the transient levels out 3 LSB short of the operating point, so it never settles
    response = lambda t: (120 - 3) * LSB - 97 * LSB * np.exp(-t / 1e-9)
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [response], 17e-9)
    found = figures(run_post(tmp_path))
    assert found["settle_ns"] == pytest.approx(16.0, abs=0.01)
    assert found["peak_error_mv"] == pytest.approx(6.0, abs=0.01)


def test_transient_off_its_first_operating_point_fails(tmp_path):
    # the transient starts 3 LSB away from the operating point of its first code
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9)
    (tmp_path / "thdac_step_settled.txt").write_text(f"code settled\n20 {23 * LSB}\n120 {120 * LSB}\n")
    assert failed(run_post(tmp_path))


def test_transient_short_of_its_stop_fails(tmp_path):
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9, sim_end=12e-9)
    assert failed(run_post(tmp_path))


def test_waveform_short_of_the_stop_fails(tmp_path):
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9)
    (tmp_path / "thdac_step_end.txt").write_text("sim_stop 2.0e-08\nsim_end 2.0e-08\n")
    assert failed(run_post(tmp_path))


def test_code_held_for_less_than_8_words_fails(tmp_path):
    codes, starts = [20, 120, -120], [0.0, 1e-9, 11e-9]
    write_run(tmp_path, codes, starts, [exponential(20, 120, 1e-9), exponential(120, -120, 1e-9)], 27e-9)
    assert failed(run_post(tmp_path))


def test_code_without_settled_output_fails(tmp_path):
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9, settled={20: 0.04, 121: 0.242})
    assert failed(run_post(tmp_path))


def test_no_step_fails(tmp_path):
    write_run(tmp_path, [20], [0.0], [], 17e-9)
    assert failed(run_post(tmp_path))


@pytest.mark.parametrize("name", ["thdac_step_wave.txt", "thdac_step_settled.txt", "thdac_step_end.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9)
    (tmp_path / name).unlink()
    assert failed(run_post(tmp_path))


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert failed(result)


@pytest.mark.parametrize("name, text", [
    ("thdac_step_wave.txt", ""),
    ("thdac_step_wave.txt", "time difference\n0 0\n1e-9 0\n"),
    ("thdac_step_wave.txt", HEADER + "\n" + "0 0 0 0 0 0 0 0 0 0 0\n1e-9 abc 0 0 0 0 0 0 0 0 0\n"),
    ("thdac_step_wave.txt", HEADER + "\n" + "0 0 0 0 0 0 0 0 0 0 0\n1e-9 nan 0 0 0 0 0 0 0 0 0\n"),
    ("thdac_step_settled.txt", "code settled\n20 0.04\n20 0.04\n120 0.24\n"),
    ("thdac_step_settled.txt", "code settled\n20 0.04\n120\n"),
    ("thdac_step_settled.txt", "20 0.04\n120 0.24\n"),
    ("thdac_step_end.txt", "sim_stop 1.7e-08\n"),
    ("thdac_step_end.txt", "sim_stop 1.7e-08\nsim_end later\n"),
])
def test_garbled_file_fails(tmp_path, name, text):
    write_run(tmp_path, [20, 120], [0.0, 1e-9], [exponential(20, 120, 1e-9)], 17e-9)
    (tmp_path / name).write_text(text)
    assert failed(run_post(tmp_path))
