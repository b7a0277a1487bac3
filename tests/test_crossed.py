import math
import subprocess
import sys
from pathlib import Path

import pytest

from bench import crossed
from bench.crossed import Case, Check, Result, cell, read_logs, row_checks, verdict, worst
from bench.spice import header

ROOT = Path(__file__).resolve().parents[1]
MARGIN = Check("front end", "headroom", "margin_mv", "margin", low=0)
DELAY = Check("rx_lamux", "lamux_tb", "clock_to_out_ps", "td", high=70)
GAIN = Check("rx_ctle", "ctle_ac", "dc_gain_db_2", "gain", low=-6, high=-3)
CURRENT = Check("rx_ctle", "ctle_ac", "ctle_current_ma", "current")
TYPICAL = Case("typical", "typical")


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# figures and failures from logs

def test_two_temperature_logs_keep_both_values(tmp_path):
    cold = write(tmp_path, "cold.log", "vcm_mv = 464.85\nmargin_mv = 26.825\n")
    hot = write(tmp_path, "hot.log", "vcm_mv = 427.99\nmargin_mv = 5.91\n")
    result = read_logs([[cold], [hot]])
    assert result.problems == []
    assert result.values["margin_mv"] == [26.825, 5.91]


def test_error_line_is_a_problem_and_figures_stay(tmp_path):
    log = write(tmp_path, "run.log", "tcq_10mv_ps = 31.1\nerror: no decision within the clock high phase at 0.01 V\n")
    result = read_logs([[log]])
    assert result.values["tcq_10mv_ps"] == [31.1]
    assert result.problems == ["error: no decision within the clock high phase at 0.01 V"]


def test_missing_log_fails(tmp_path):
    result = read_logs([[tmp_path / "absent.log"]])
    assert result.problems and not result.values


def test_figures_of_a_run_may_come_from_its_post_log(tmp_path):
    deck = write(tmp_path, "run.log", "Circuit: termination return loss\n")
    post = write(tmp_path, "post.log", "rl_min_db = 16.055\n")
    assert read_logs([[deck, post]]).values == {"rl_min_db": [16.055]}
    assert read_logs([[deck]]).problems == [f"{tmp_path.name}: no figure"]


def test_no_logs_fails():
    assert read_logs([]).problems == ["no run log"]


def test_garbled_log_fails(tmp_path):
    log = write(tmp_path, "run.log", "margin_mv is about 5\nrl_min_db == 14\n")
    result = read_logs([[log]])
    assert result.problems == [f"{tmp_path.name}: no figure"]
    assert result.values == {}


# the deciding value

@pytest.mark.parametrize("values", [[26.825, 5.91], [5.91, 26.825]])
def test_lower_limit_takes_the_least(values):
    assert worst(values, MARGIN) == 5.91


@pytest.mark.parametrize("values", [[59.6, 81.2], [81.2, 59.6]])
def test_upper_limit_takes_the_most(values):
    assert worst(values, DELAY) == 81.2


@pytest.mark.parametrize("values", [[-4.5, -6.2], [-6.2, -4.5]])
def test_window_takes_the_value_farther_from_its_middle(values):
    assert worst(values, GAIN) == -6.2


def test_nan_decides_and_misses():
    assert math.isnan(worst([5.0, math.nan], MARGIN))
    assert verdict(math.nan, MARGIN) == "missed"


def test_no_value_is_an_error():
    with pytest.raises(ValueError):
        worst([], MARGIN)


def test_verdicts():
    assert verdict(-15.6, MARGIN) == "missed"
    assert verdict(0.0, MARGIN) == "met"
    assert verdict(81.2, DELAY) == "missed"
    assert verdict(-2.9, GAIN) == "missed"
    assert verdict(-5.2, GAIN) == "met"
    assert verdict(1.0, CURRENT) == "n/a"


# table entries are never blank

def test_cell_marks_a_miss_and_never_leaves_a_blank():
    assert cell(Result(values={"margin_mv": [-15.6]}), MARGIN, TYPICAL) == "**-15.6** (missed)"
    assert cell(Result(values={"margin_mv": [5.91]}), MARGIN, TYPICAL) == "5.91"
    assert cell(Result(problems=["exit code 1"]), MARGIN, TYPICAL) == "failed"
    assert cell(Result(values={"vcm_mv": [450.0]}), MARGIN, TYPICAL) == "missing"
    assert cell(Result(problems=["not run"]), MARGIN, TYPICAL) == "not run"


def test_figure_without_a_limit_shows_its_range():
    assert cell(Result(values={"ctle_current_ma": [1.03, 0.98]}), CURRENT, TYPICAL) == "0.98 to 1.03"
    assert cell(Result(values={"ctle_current_ma": [1.0, 1.0]}), CURRENT, TYPICAL) == "1"
    assert cell(Result(values={"ctle_current_ma": [1.55101, 1.55099]}), CURRENT, TYPICAL) == "1.551"


def test_typical_budget_is_not_held_elsewhere():
    budget = Check("rx_term", "term", "rl_min_db", "return loss", low=14, typical_only=True)
    result = Result(values={"rl_min_db": [13.95]})
    assert cell(result, budget, Case("slow", "slow")) == "13.95"
    assert cell(result, budget, TYPICAL) == "**13.95** (missed)"


def test_unfinished_run_is_not_run(tmp_path):
    bench = crossed.Bench("ctle_ac", "bench/ctle_ac.sp", False)
    result = crossed.collect(bench, Case("slow cold", "slow", {"temp": -40}), tmp_path)
    assert result.problems == ["not run"]
    assert "--temp -40" in result.command


# rows from the limits file

def test_rows_of_the_limits_file():
    rows = {check.figure: check for check in row_checks()}
    assert rows["rl_min_db"].low == 12 and rows["rl_min_db"].block == "rx_term"
    assert rows["margin_mv"].low == 0
    assert rows["inl_deg"].high == 15 and rows["nonmonotonic_steps"].high == 0
    assert [check.figure for check in row_checks()].count("inl_deg") == 1


# commands

def test_crossed_commands():
    case = Case("fast hot low", "fast", {"temp": 125, "vdd": 0.665})
    signoff = crossed.command_of(crossed.Bench("term", "bench/term.sp", True), case)
    assert signoff == ["signoff", "sim", "signoff/rx.toml", "term", "--corner", "fast",
                       "--at", "temp=125", "--at", "vdd=0.665"]
    deck = crossed.command_of(crossed.Bench("ctle_ac", "bench/ctle_ac.sp", False),
                              Case("slow, passives low", "slow", {"rfac": 0.85, "cfac": 0.9}))
    assert deck[-4:] == ["--param", "rfac=0.85", "--param", "cfac=0.9"]


def test_passive_cases_run_signoff_benches_at_corners_of_their_own():
    case = Case("fast, passives high", "fast", {"rfac": 1.15, "cfac": 1.1})
    command = crossed.command_of(crossed.Bench("pi", "bench/pi.sp", True), case)
    assert command == ["signoff", "sim", crossed.CROSSED_CONFIG, "pi", "--corner", "fast_passives_high"]
    config = crossed.crossed_config()
    block = config[config.index('name = "fast_passives_high"'):]
    assert 'process = "ff"' in block and "temp = -40" in block and "vdd = 0.735" in block
    assert "rfac = 1.15, cfac = 1.1, wire = 1" in block
    assert 'name = "slow_passives_low"' in config and "slow_cold" not in config


# settings over a corner in bench/spice.py

def test_header_keeps_the_corner_when_nothing_is_set():
    text = header("fast")
    assert "7nm_FF.pm" in text and ".temp -40\n" in text and ".param vdd=0.735\n" in text
    assert ".param rfac=0.85\n" in text


def test_header_sets_temp_vdd_and_params_over_the_corner():
    text = header("fast:temp=125,vdd=0.665,rfac=1.15")
    assert "7nm_FF.pm" in text
    assert ".temp 125.0\n" in text and ".param vdd=0.665\n" in text
    assert ".param rfac=1.15\n" in text and ".param cfac=0.9\n" in text
    assert ".temp -40\n" not in text


def test_header_refuses_a_garbled_setting():
    with pytest.raises(ValueError):
        header("slow:temp=hot")
    with pytest.raises(ValueError):
        header("slow:rfac")
    with pytest.raises(KeyError):
        header("nokit")


def test_spice_refuses_a_param_without_a_value():
    done = subprocess.run([sys.executable, "bench/spice.py", "bench/term.sp", "--param", "rfac"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "NAME=NUMBER" in done.stderr
