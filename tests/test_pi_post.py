import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import pi_post  # noqa: E402
from bench.measure import inl_deg  # noqa: E402
from model.codes import interpolator_bits  # noqa: E402

PS = 1e-12
PERIOD = 200 * PS
HOLD = PERIOD * 65 / 64
FIRST = 1000 * PS
LEAD = 4
DATA_LAG = PERIOD / 8
EDGE_LAG = 3 * PERIOD / 8
EDGE = 20 * PS
VDD = 0.7
CODES = np.arange(64)
# the data clock rises in the middle of each window
IDEAL = 250.0 + 5.625 * CODES


def square(time, delay, low, high):
    """Clock with 20 ps edges whose rising crossing is at delay + k * PERIOD."""
    position = np.mod(time - delay + EDGE / 2, PERIOD)
    rise = np.clip(position / EDGE, 0, 1)
    fall = np.clip((position - PERIOD / 2) / EDGE, 0, 1)
    return low + (high - low) * (rise - fall)


def clock_from_law(time, law, lag):
    """A CMOS clock that runs at law[code] degrees after the i clock, each code from 25 ps into its window.

    The lead codes 60 to 63 come first. Edges stay 25 ps or more from a phase step, so a step adds no crossing."""
    window = np.clip(((time - FIRST - lag - 25 * PS) // HOLD).astype(int), 0, LEAD + 64)
    codes = (window - LEAD) % 64
    return square(time, np.asarray(law)[codes] / 360.0 * PERIOD, 0.0, VDD)


def write_bench(folder, data_law=IDEAL, edge_law=IDEAL + 90, data_swing=0.4, edge_swing=0.4, runt_at=None,
                weak_window=None, step=1 * PS):
    time = np.arange(0.0, FIRST + (LEAD + 66) * HOLD, step)
    vi = square(time, 0.0, -0.2, 0.2)
    vckd = clock_from_law(time, np.asarray(data_law, dtype=float), DATA_LAG)
    if runt_at is not None:
        vckd = np.where(np.abs(time - runt_at) < 15 * PS, VDD, vckd)
    vcke = clock_from_law(time, np.asarray(edge_law, dtype=float), EDGE_LAG)
    vd = data_swing / 2 * np.sin(2 * np.pi * time / PERIOD)
    ve = edge_swing / 2 * np.cos(2 * np.pi * time / PERIOD)
    if weak_window is not None:
        # half the data swing over one window, counted from the first lead code
        start = FIRST + weak_window * HOLD + DATA_LAG
        vd = np.where((time >= start) & (time < start + HOLD), vd / 2, vd)
    table = np.column_stack((time, vi, vckd, vcke, vd, ve))
    np.savetxt(folder / pi_post.WAVES, table, header=" ".join(pi_post.COLUMNS), comments=" ", fmt="%.10e")
    (folder / pi_post.SCHEDULE).write_text(schedule_text())


def schedule_text(**changes):
    values = {"period": PERIOD, "first": FIRST, "hold": HOLD, "lead": LEAD, "windows": LEAD + 65,
              "data_lag": DATA_LAG, "edge_lag": EDGE_LAG}
    values.update(changes)
    return "".join(f"{name} {value:.9g}\n" for name, value in values.items() if value is not None)


# known answers

def test_ideal_law_gives_zero_inl_and_quadrature_spacing(tmp_path):
    write_bench(tmp_path)
    found = pi_post.figures(tmp_path)
    assert found["inl_deg"] == pytest.approx(0.0, abs=0.05)
    assert found["nonmonotonic_steps"] == 0
    assert found["spacing_min_deg"] == pytest.approx(90.0, abs=0.05)
    assert found["spacing_max_deg"] == pytest.approx(90.0, abs=0.05)
    assert found["min_half_period_ps"] == pytest.approx(100.0, abs=0.5)
    assert found["swing_min_mvppd"] == pytest.approx(400.0, abs=1.0)
    assert found["wrap_repeat_deg"] == pytest.approx(0.0, abs=0.05)


def test_law_in_seconds_after_the_i_crossing(tmp_path):
    # the edge slice a quarter period after the data slice, with a step of 10 ps at code 20 on its own
    edge_law = IDEAL + 90 + np.where(CODES == 20, 18.0, 0.0)
    write_bench(tmp_path, edge_law=edge_law)
    data, edge = pi_post.laws_s(tmp_path)
    assert len(data) == len(edge) == 64
    assert data == pytest.approx(np.mod(IDEAL, 360) / 360 * PERIOD, abs=0.05 * PS)
    assert edge == pytest.approx(np.mod(edge_law, 360) / 360 * PERIOD, abs=0.05 * PS)
    assert edge[20] - edge[19] == pytest.approx(PERIOD / 64 + 10 * PS, abs=0.05 * PS)
    assert np.all((data >= 0) & (data < PERIOD))


def test_known_delay_gives_its_phase():
    time = np.arange(0.0, 2e-9, 0.7 * PS)
    reference = pi_post.edges(time, square(time, 0.0, -0.2, 0.2), 0.0)
    clock = pi_post.edges(time, square(time, 40 * PS, 0.0, VDD), VDD / 2)
    windows = (np.array([1.0e-9]), np.array([1.2e-9]))
    assert pi_post.law(clock, reference, windows, PERIOD, "ck")[0] == pytest.approx(72.0, abs=0.05)


def test_falling_edges_are_not_taken_for_rising_ones():
    time = np.arange(0.0, 2e-9, 0.7 * PS)
    reference = pi_post.edges(time, square(time, 0.0, -0.2, 0.2), 0.0)
    inverted = pi_post.edges(time, VDD - square(time, 40 * PS, 0.0, VDD), VDD / 2)
    windows = (np.array([1.0e-9]), np.array([1.2e-9]))
    assert pi_post.law(inverted, reference, windows, PERIOD, "ck")[0] == pytest.approx(252.0, abs=0.05)


def test_spacing_scales_with_the_period(tmp_path):
    write_bench(tmp_path, edge_law=IDEAL + 45)
    assert pi_post.figures(tmp_path)["spacing_max_deg"] == pytest.approx(45.0, abs=0.05)


# worst of both slices, in both orders

@pytest.mark.parametrize("swap", [False, True])
def test_inl_is_the_worse_slice(tmp_path, swap):
    larger = IDEAL + 8.0 * np.sin(2 * np.pi * CODES / 16)
    smaller = IDEAL + 3.0 * np.sin(2 * np.pi * CODES / 16)
    data, edge = (smaller, larger) if swap else (larger, smaller)
    write_bench(tmp_path, data_law=data, edge_law=edge + 90)
    assert pi_post.figures(tmp_path)["inl_deg"] == pytest.approx(inl_deg(larger), abs=0.05)
    assert inl_deg(larger) == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_spacing_extremes_from_either_slice(tmp_path, swap):
    data, edge = IDEAL.copy(), IDEAL + 90
    moved, sign = (data, -1) if swap else (edge, 1)
    moved[10] -= sign * 4.0
    moved[40] += sign * 3.0
    write_bench(tmp_path, data_law=data, edge_law=edge)
    found = pi_post.figures(tmp_path)
    assert found["spacing_min_deg"] == pytest.approx(86.0, abs=0.05)
    assert found["spacing_max_deg"] == pytest.approx(93.0, abs=0.05)


@pytest.mark.parametrize("slices", [("data",), ("edge",), ("data", "edge")])
def test_backward_step_is_counted_in_each_slice(tmp_path, slices):
    laws = {"data": IDEAL.copy(), "edge": IDEAL + 90}
    for name in slices:
        laws[name][21] = laws[name][20] - 1.0
    write_bench(tmp_path, data_law=laws["data"], edge_law=laws["edge"])
    assert pi_post.figures(tmp_path)["nonmonotonic_steps"] == len(slices)


def test_a_runt_pulse_sets_the_shortest_half_period(tmp_path):
    # in the low half period after the data edge of code 0, leaving 35 ps low before it
    rising = FIRST + LEAD * PERIOD + IDEAL[0] / 360 * PERIOD
    write_bench(tmp_path, runt_at=rising + 0.75 * PERIOD)
    assert pi_post.figures(tmp_path)["min_half_period_ps"] == pytest.approx(30.0, abs=1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_swing_is_the_smaller_slice(tmp_path, swap):
    swings = (0.3, 0.5) if swap else (0.5, 0.3)
    write_bench(tmp_path, data_swing=swings[0], edge_swing=swings[1])
    assert pi_post.figures(tmp_path)["swing_min_mvppd"] == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("code", [3, 60])
def test_swing_is_the_least_over_codes(tmp_path, code):
    write_bench(tmp_path, weak_window=LEAD + code)
    assert pi_post.figures(tmp_path)["swing_min_mvppd"] == pytest.approx(200.0, abs=1.0)


def test_swing_of_a_lead_code_is_not_counted(tmp_path):
    write_bench(tmp_path, weak_window=LEAD - 2)
    assert pi_post.figures(tmp_path)["swing_min_mvppd"] == pytest.approx(400.0, abs=1.0)


# broken inputs

def run_main(folder, capsys):
    status = pi_post.main(["pi_post.py", str(folder)])
    return status, capsys.readouterr().out


def test_missing_waveform_file_fails(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / pi_post.WAVES).unlink()
    assert run_main(tmp_path, capsys) == (1, "")


def test_missing_schedule_fails(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / pi_post.SCHEDULE).unlink()
    assert run_main(tmp_path, capsys) == (1, "")


@pytest.mark.parametrize("damage", ["text", "header", "truncated", "nan", "schedule", "windows", "period",
                                    "half period"])
def test_garbled_input_fails(tmp_path, capsys, damage):
    write_bench(tmp_path)
    waves = tmp_path / pi_post.WAVES
    lines = waves.read_text().splitlines()
    if damage == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "header":
        lines[0] = lines[0].replace("vckd", "vcke", 1)
    elif damage == "truncated":
        lines = lines[:len(lines) // 2]
    elif damage == "nan":
        lines[500] = " ".join(["nan"] * len(pi_post.COLUMNS))
    elif damage == "schedule":
        (tmp_path / pi_post.SCHEDULE).write_text(schedule_text(lead=None))
    elif damage == "windows":
        (tmp_path / pi_post.SCHEDULE).write_text(schedule_text(windows=65))
    elif damage == "period":
        (tmp_path / pi_post.SCHEDULE).write_text(schedule_text(period=2 * PERIOD, hold=2 * HOLD))
    elif damage == "half period":
        (tmp_path / pi_post.SCHEDULE).write_text(schedule_text(period=PERIOD / 2, hold=HOLD / 2))
    waves.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, capsys) == (1, "")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pi_post.main(["pi_post.py"]) != 0
    assert capsys.readouterr().out == ""


# the deck's code sequence

def deck_code_windows():
    """Each code bit of bench/pi.sp as its level before the first step and the windows where it toggles."""
    deck = (ROOT / "bench" / "pi.sp").read_text()
    lead = int(re.search(r"\blead=(\d+)", deck)[1])
    sources = re.findall(r"^Vc(\d+) \S+ 0 pwl\((.*)\)\s*$", deck, flags=re.M)
    assert len(sources) == 32
    bits = {}
    for bit, text in sources:
        points = text.split()
        windows = [int(window) for window in re.findall(r"\{tc\((\d+)\)", text)]
        assert points[0] == "0" and windows[0::2] == windows[1::2]
        bits[int(bit)] = (int(points[1] == "{vdd}"), windows[0::2])
    return lead, bits


def test_deck_steps_from_the_lead_through_every_code_and_wraps():
    lead, bits = deck_code_windows()
    for window in range(lead + 65):
        expected = interpolator_bits((window - lead) % 64)
        for bit, (start, toggles) in bits.items():
            level = (start + sum(toggle <= window for toggle in toggles)) % 2
            assert level == expected[bit], (window, bit)


def test_deck_toggles_one_bit_a_step():
    lead, bits = deck_code_windows()
    toggles = sorted(toggle for _, windows in bits.values() for toggle in windows)
    assert toggles == list(range(1, lead + 65))
