import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import flow  # noqa: E402

HEADER = "Group                                        Slack\n--------------------------------------------\n"


def section(corner, delay, slacks):
    rows = "".join(f"{group:<40} {slack:.2f}\n" for group, slack in slacks.items())
    return f"corner {corner} {delay}\n{HEADER}{rows}\n"


def corner_report(setup_slow=120.5, hold_slow=30.0, setup_fast=400.0, hold_fast=12.25):
    return (section("slow", "max", {"ck4": 300.0, "ck8": setup_slow, "asynchronous": 500.0})
            + section("slow", "min", {"ck4": hold_slow, "ck8": 55.0})
            + section("fast", "max", {"ck4": setup_fast, "ck8": 700.0})
            + section("fast", "min", {"ck4": 80.0, "ck8": hold_fast, "asynchronous": 90.0}))


def test_corner_slacks_take_the_worst_group_of_each_corner():
    slacks = flow.corner_slacks(corner_report())
    assert slacks == {"setup_slow": 120.5, "hold_slow": 30.0, "setup_fast": 400.0, "hold_fast": 12.25}


def test_corner_slacks_keep_setup_and_hold_and_the_corners_apart():
    slacks = flow.corner_slacks(corner_report(setup_slow=10.0, hold_slow=20.0, setup_fast=30.0, hold_fast=40.0))
    assert [slacks[name] for name in ("setup_slow", "hold_slow", "setup_fast", "hold_fast")] == [10, 20, 30, 40]


@pytest.mark.parametrize("first, second", [(-5.5, 3.0), (3.0, -5.5)])
def test_a_negative_group_wins_in_either_order(first, second):
    text = (section("slow", "max", {"ck4": first, "ck8": second}) + section("slow", "min", {"ck4": 1.0})
            + section("fast", "max", {"ck4": 1.0}) + section("fast", "min", {"ck4": 1.0}))
    assert flow.corner_slacks(text)["setup_slow"] == -5.5


def test_a_missing_corner_fails():
    text = section("slow", "max", {"ck4": 1.0}) + section("slow", "min", {"ck4": 1.0}) + section("fast", "max", {"ck4": 1.0})
    with pytest.raises(flow.FlowError, match="no min slack at fast"):
        flow.corner_slacks(text)


def test_a_corner_without_groups_fails():
    text = corner_report().split("corner fast min")[0] + "corner fast min\n" + HEADER
    with pytest.raises(flow.FlowError, match="no min slack at fast"):
        flow.corner_slacks(text)


def test_an_unread_line_fails():
    text = corner_report().replace("ck8                                      120.50", "ck8 slack is unknown")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.corner_slacks(text)


def test_an_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


def test_route_violations_take_the_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 213.\nmore\n"
           "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log) == 0
    assert flow.route_violations(log.replace("= 0.", "= 3.")) == 3


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_design_area_reads_the_last_line():
    log = "Design area 1800 um^2 40% utilization.\nDesign area 2123.45 um^2 47% utilization.\n"
    assert flow.design_area(log) == (2123.45, 47.0)
    with pytest.raises(flow.FlowError):
        flow.design_area("Design area unknown\n")


def power_table(corner, total):
    return (f"Corner: {corner}\nGroup                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n" + "-" * 64 + "\n"
            f"Sequential             1.51e-03   1.74e-04   1.20e-04   1.81e-03   3.2%\n" + "-" * 64 + "\n"
            f"Total                  3.54e-02   2.00e-02   1.02e-03   {total:.2e} 100.0%\n"
            "                          62.7%      35.5%       1.8%\n")


def test_corner_power_reads_each_corner_total():
    text = "finish report_power\n" + power_table("slow", 5.64e-2) + power_table("fast", 7.31e-2)
    assert flow.corner_power(text) == {"slow": 5.64e-2, "fast": 7.31e-2}
    swapped = "finish report_power\n" + power_table("fast", 7.31e-2) + power_table("slow", 5.64e-2)
    assert flow.corner_power(swapped) == {"slow": 5.64e-2, "fast": 7.31e-2}


def test_corner_power_fails_without_a_corner_or_on_a_garbled_total():
    with pytest.raises(flow.FlowError, match="no power at fast"):
        flow.corner_power(power_table("slow", 5.64e-2))
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.corner_power(power_table("slow", 5.64e-2).replace("5.64e-02", "n/a") + power_table("fast", 1e-3))


def test_cell_count_reads_the_metrics():
    assert flow.cell_count(json.dumps({"finish__design__instance__count__stdcell": 20262})) == 20262
    with pytest.raises(flow.FlowError, match="lack"):
        flow.cell_count(json.dumps({"finish__design__instance__count": 20262}))
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.cell_count("{cells: 3")


def test_figures_fail_on_a_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="corner report"):
        flow.figures(tmp_path)


def test_the_script_refuses_an_earlier_flow_folder(tmp_path):
    (tmp_path / "orfs").mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "earlier run" in done.stderr


def test_the_script_fails_without_the_flow(tmp_path):
    (tmp_path / "header.spice").write_text("* given by signoff\n")
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert "FLOW_HOME" in done.stderr
