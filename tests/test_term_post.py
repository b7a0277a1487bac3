import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "term_post.py"
BAND_EDGES = np.linspace(100e6, 5e9, 50)


def write_impedance(folder, freq, zin):
    lines = [f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(freq, np.asarray(zin, dtype=complex))]
    (folder / "term_zin.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, by_environment=False):
    environment = dict(os.environ)
    arguments = [sys.executable, str(SCRIPT)]
    if by_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
        arguments.append(str(folder))
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "rl_min_db"
    return float(value)


def test_matched_load_is_very_high(tmp_path):
    write_impedance(tmp_path, BAND_EDGES, np.full(BAND_EDGES.size, 100.0) + 1e-6j)
    assert figure(run_post(tmp_path)) > 60


def test_75_ohm_load(tmp_path):
    write_impedance(tmp_path, BAND_EDGES, np.full(BAND_EDGES.size, 75.0))
    assert figure(run_post(tmp_path)) == pytest.approx(20 * math.log10(175 / 25), abs=0.01)
    assert figure(run_post(tmp_path)) == pytest.approx(16.90, abs=0.01)


def test_capacitive_pads_worst_at_top_of_band(tmp_path):
    # 50 ohm and 200 fF a side; a point at 8 GHz lies outside the band and must not count
    freq = np.append(BAND_EDGES, 8e9)
    side = 50.0 / (1 + 2j * np.pi * freq * 50.0 * 200e-15)
    write_impedance(tmp_path, freq, 2 * side)
    wt = 2 * np.pi * 5e9 * 50.0 * 200e-15
    expected = -20 * math.log10(wt / math.hypot(2, wt))
    assert figure(run_post(tmp_path, by_environment=True)) == pytest.approx(expected, abs=0.01)


def test_worst_is_taken_in_either_order(tmp_path):
    rising = np.linspace(100, 60, BAND_EDGES.size)
    write_impedance(tmp_path, BAND_EDGES, rising)
    first = figure(run_post(tmp_path))
    write_impedance(tmp_path, BAND_EDGES, rising[::-1])
    assert first == pytest.approx(20 * math.log10(160 / 40), abs=0.01)
    assert figure(run_post(tmp_path)) == pytest.approx(first, abs=1e-6)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rl_min_db" not in result.stdout


def test_no_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "rl_min_db" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "1e8 100\n5e9 100\n",
    "1e8 100 0\n5e9 abc 0\n",
    "1e8 100 0\n2e9 nan 0\n5e9 100 0\n",
    "1e9 100 0\n5e9 100 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "term_zin.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rl_min_db" not in result.stdout
