import json
import subprocess
from pathlib import Path

import pytest

from bench import training
from bench.training import TrainingError

PASSED = '<testsuites><testsuite><testcase name="locks"/></testsuite></testsuites>'
FAILED = '<testsuites><testsuite><testcase name="locks"><failure/></testcase></testsuite></testsuites>'


def fake_icarus(monkeypatch, answer):
    calls = []

    def run(test, lanes, sources, folder, environment, results, name, testcase):
        calls.append({"folder": folder, "results": results, "config": Path(environment["RX_BENCH_CONFIG"])})
        if answer is not None:
            Path(results).write_text(answer)

    monkeypatch.setattr(training, "run_icarus", run)
    return calls


def test_a_relative_folder_and_its_paths_are_resolved(monkeypatch, tmp_path):
    calls = fake_icarus(monkeypatch, PASSED)
    monkeypatch.chdir(tmp_path)
    Path("blocks.json").write_text("{}")
    failed = training.simulate("test_lock", 2, {"blocks": "blocks.json", "out": "lane/out.json"}, "lane")
    assert failed == []
    call = calls[0]
    assert call["folder"] == tmp_path / "lane" and call["results"].is_absolute()
    settings = json.loads(call["config"].read_text())
    assert settings["blocks"] == str(tmp_path / "blocks.json")
    assert settings["out"] == str(tmp_path / "lane" / "out.json") and settings["lanes"] == 2


def test_failed_cases_are_named(monkeypatch, tmp_path):
    fake_icarus(monkeypatch, FAILED)
    assert training.simulate("test_lock", 1, {}, tmp_path) == ["locks"]


def test_an_earlier_result_does_not_stand_for_a_run_that_wrote_none(monkeypatch, tmp_path):
    fake_icarus(monkeypatch, PASSED)
    out = tmp_path / "lock.json"
    training.simulate("test_lock", 1, {"out": str(out)}, tmp_path)
    out.write_text("{}")
    fake_icarus(monkeypatch, None)
    with pytest.raises(TrainingError, match="wrote no results"):
        training.simulate("test_lock", 1, {"out": str(out)}, tmp_path)
    assert not out.exists()


def test_an_empty_results_file_fails(tmp_path):
    (tmp_path / "results.xml").write_text("<testsuites/>")
    with pytest.raises(TrainingError, match="no test case"):
        training.failed_tests(tmp_path / "results.xml")


def test_a_simulator_that_exits_non_zero_fails(monkeypatch, tmp_path):
    class Runner:
        def build(self, **settings):
            pass

        def test(self, **settings):
            raise SystemExit(3)

    monkeypatch.setattr("cocotb_tools.runner.get_runner", lambda name: Runner())
    with pytest.raises(TrainingError, match="code 3"):
        training.simulate("test_lock", 1, {}, tmp_path)


def test_a_verilator_model_that_exits_non_zero_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "verilator_build", lambda sources, lanes, folder: tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 139))
    with pytest.raises(TrainingError, match="code 139"):
        training.simulate("test_lock", 1, {}, tmp_path, simulator="verilator")
