import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import clkjitter_post as post  # noqa: E402

PS = 1e-12
FREQUENCY = np.logspace(7, 12, 26)
CORNER_HZ = 1e10
PERIOD = 200 * PS
RISE_S = 20 * PS
FALL_S = 10 * PS
SWING = 0.7
# the owner of each stage's noise in the synthetic files: one buffer device, or the interpolator
OWNER = {"input": "ntripn", "inverter1": "n1pn", "inverter2": "nxpp", "inverter3": "n3np", "output": "n4nn"}


def shaped(level):
    """A density (V^2/Hz) flat to 10 GHz and falling as 1/f^2 above, with its exact integral over the sweep."""
    power = level * np.minimum(1.0, (CORNER_HZ / FREQUENCY) ** 2)
    exact = level * (CORNER_HZ - FREQUENCY[0]) + level * CORNER_HZ * (1 - CORNER_HZ / FREQUENCY[-1])
    return power, exact


def clock_wave(time, rising_first=False):
    """Trapezoids between 0 and SWING, rising in RISE_S and falling in FALL_S, one each period."""
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / RISE_S, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / FALL_S, 0, 1)
    return SWING * (rise - fall)


def write_noise(path, buffer, powers):
    columns = ["frequency", "onoise_spectrum"] + post.device_columns(buffer)
    table = np.zeros((FREQUENCY.size, len(columns)))
    table[:, 0] = FREQUENCY
    listed = np.zeros(FREQUENCY.size)
    for name, power in powers.items():
        if name != "interpolator":
            table[:, columns.index(name)] = np.sqrt(power)
        listed += power
    table[:, 1] = np.sqrt(listed)
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def write_bench(folder, levels=None, stop=post.STOP_S):
    """Every file of a clkjitter run, the density of each stage at each clock and code scaled by levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = levels or {}
    time = np.arange(0, stop + PS / 4, PS / 2)
    for code in post.CODES:
        columns = post.wave_columns()
        table = np.column_stack([time] + [clock_wave(time) for _ in columns[1:]])
        (folder / f"clkjitter_wave_{code}.txt").write_text(
            " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
        for clock, (buffer, _, _) in post.CLOCKS.items():
            scale = levels.get((code, clock), 1.0)
            for stage in post.STAGES:
                powers = {}
                if stage == "input":
                    powers["interpolator"] = shaped(1e-16 * scale)[0]
                    powers[f"onoise_n.{buffer}.ntripn"] = shaped(0.25e-16 * scale)[0]
                    powers["onoise_rip"] = shaped(0.5e-16)[0]
                else:
                    powers[f"onoise_n.{buffer}.{OWNER[stage]}"] = shaped(4e-16 * scale)[0]
                    # an upstream stage's device, amplified here, must not count
                    powers[f"onoise_n.{buffer}.ntripn"] = shaped(9e-14)[0]
                write_noise(folder / f"clkjitter_noise_{code}_{post.node(clock, stage)}.txt", buffer, powers)
    return folder


def expected_total(scale=1.0):
    slew_up, slew_down = SWING / RISE_S, SWING / FALL_S
    found = {"input": np.sqrt(shaped(1.25e-16 * scale)[1]) / slew_up}
    for stage, (_, direction, _) in post.STAGES.items():
        if stage != "input":
            found[stage] = np.sqrt(shaped(4e-16 * scale)[1]) / (slew_up if direction > 0 else slew_down)
    return float(np.sqrt(sum(value ** 2 for value in found.values())))


# band integral

def test_a_flat_and_a_falling_density_integrate_exactly():
    power, exact = shaped(2e-16)
    assert post.band_power(FREQUENCY, power) == pytest.approx(exact, rel=1e-9)
    assert post.band_power(FREQUENCY, np.full(FREQUENCY.size, 3e-17)) == pytest.approx(
        3e-17 * (FREQUENCY[-1] - FREQUENCY[0]), rel=1e-9)


def test_a_density_still_flat_at_the_sweep_end_is_refused():
    assert post.tail_share(FREQUENCY, shaped(1e-16)[0]) < post.TAIL_SHARE
    assert post.tail_share(FREQUENCY, np.full(FREQUENCY.size, 1e-16)) == np.inf


# slew and jitter

def test_noise_over_slew():
    assert post.jitter_s(2e-3, 10e-3 / PS) == pytest.approx(0.2 * PS, rel=1e-12)
    assert post.jitter_s(2e-3, -10e-3 / PS) == pytest.approx(0.2 * PS, rel=1e-12)
    with pytest.raises(ValueError):
        post.jitter_s(2e-3, 0.0)
    with pytest.raises(ValueError):
        post.jitter_s(float("nan"), 1.0)


def test_the_slew_is_taken_on_the_asked_edge():
    time = np.arange(0, post.STOP_S, 2 * PS)
    wave = clock_wave(time)
    assert post.edge_slew(time, wave, 1) == pytest.approx(SWING / RISE_S, rel=1e-6)
    assert post.edge_slew(time, wave, -1) == pytest.approx(-SWING / FALL_S, rel=1e-6)


def test_a_curved_edge_on_a_coarse_grid_gives_its_slope_at_the_crossing():
    # 0.35 V (1 + tanh) with 10 ps of time constant: 35 mV/ps at the crossing, sampled every 2 ps off the crossing
    time = np.arange(0.3 * PS, post.STOP_S, 2 * PS)
    wave = 0.35 * (1 + np.tanh(np.sin(2 * np.pi * time / PERIOD) * PERIOD / (2 * np.pi * 10 * PS)))
    assert post.edge_slew(time, wave, 1) == pytest.approx(35e-3 / PS, rel=0.01)


def test_a_wave_with_no_edge_fails():
    time = np.arange(0, post.STOP_S, 2 * PS)
    with pytest.raises(ValueError):
        post.edge_slew(time, np.full(time.size, 0.35), 1)


# the whole bench

def test_a_known_bench(tmp_path):
    found = post.figures(write_bench(tmp_path))
    assert found["rms_ps"] == pytest.approx(expected_total() / PS, rel=1e-6)
    assert found["data_ps"] == pytest.approx(found["edge_ps"], rel=1e-9)


def test_twice_the_noise_power_is_root_two_more_jitter(tmp_path):
    every = {(code, clock): 2.0 for code in post.CODES for clock in post.CLOCKS}
    found = post.figures(write_bench(tmp_path, every))
    assert found["rms_ps"] == pytest.approx(np.sqrt(2) * expected_total() / PS, rel=1e-6)


@pytest.mark.parametrize("data_scale, edge_scale", [(4.0, 2.0), (2.0, 4.0)])
def test_the_worst_clock_and_code_are_taken(tmp_path, data_scale, edge_scale):
    levels = {(0, "ckdb"): data_scale, (8, "cke"): edge_scale}
    found = post.figures(write_bench(tmp_path, levels))
    assert found["data_ps"] == pytest.approx(expected_total(data_scale) / PS, rel=1e-6)
    assert found["edge_ps"] == pytest.approx(expected_total(edge_scale) / PS, rel=1e-6)
    assert found["rms_ps"] == pytest.approx(expected_total(max(data_scale, edge_scale)) / PS, rel=1e-6)
    assert found["worst_code"] == (0 if data_scale > edge_scale else 8)


# missing and garbled runs

def test_a_missing_file_fails(tmp_path):
    folder = write_bench(tmp_path)
    (folder / "clkjitter_noise_8_xbufe.zn.txt").unlink()
    with pytest.raises(OSError):
        post.figures(folder)
    assert post.main(["post", str(folder)]) == 1


def test_a_short_transient_fails(tmp_path):
    with pytest.raises(ValueError):
        post.figures(write_bench(tmp_path, stop=1.0e-9))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("onoise_spectrum", "onoise_total", 1),
    lambda text: text.replace("e-", "x-", 3),
    lambda text: "\n".join(text.splitlines()[:-3]) + "\n",
    lambda text: text.replace("\n1.0000000000e+07 ", "\n1.0000000000e+07 -", 1),
    lambda text: "",
])
def test_a_garbled_noise_file_fails(tmp_path, garble):
    folder = write_bench(tmp_path)
    path = folder / "clkjitter_noise_0_ckd.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError):
        post.figures(folder)


def test_listed_devices_above_the_total_fail(tmp_path):
    folder = write_bench(tmp_path)
    path = folder / "clkjitter_noise_0_xbufd.yp.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = f"{float(row[1]) / 10:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError):
        post.figures(folder)
