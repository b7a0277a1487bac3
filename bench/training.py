"""The logic in Icarus around the model, through cocotb."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = sorted((ROOT / "rtl").glob("*.sv"))


class TrainingError(RuntimeError):
    pass


def simulate(test, lanes, settings, folder, rtl=None, simulator="icarus", testcase=None):
    """Build rx_lanes with LANES copies and run one cocotb test module; returns the failed tests' names."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the test runs in its own folder
    settings = {key: str(Path(value).resolve()) if key in ("blocks", "out") else value for key, value in settings.items()}
    settings["lanes"] = lanes
    config = folder / f"{test}.json"
    config.write_text(json.dumps(settings, indent=1))
    sources = [*(rtl or RTL), ROOT / "tb" / "rx_lanes.sv"]
    if not sources[:-1]:
        raise TrainingError("rtl/ holds no source")
    runner = get_runner(simulator)
    build = folder / f"build_{simulator}_{lanes}"
    extra = ["--timing", "-Wno-fatal", "-O3"] if simulator == "verilator" else []
    runner.build(sources=sources, hdl_toplevel="rx_lanes", parameters={"LANES": lanes}, build_dir=build,
                 timescale=("1ps", "1ps"), always=True, build_args=extra, log_file=folder / f"build_{lanes}.log")
    name = f"{test}_{testcase}" if testcase else test
    results = folder / f"{name}_results.xml"
    environment = {"RX_BENCH_CONFIG": str(config),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    runner.test(test_module=f"tb.{test}", hdl_toplevel="rx_lanes", build_dir=build, test_dir=folder,
                testcase=testcase, extra_env=environment, results_xml=str(results), log_file=folder / f"{name}.log")
    return failed_tests(results)


def failed_tests(results):
    """Names of the failed test cases in a cocotb results file; a missing or empty file is an error."""
    if not Path(results).exists():
        raise TrainingError(f"{results}: cocotb wrote no results")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    failed, count = [], 0
    for case in cases:
        count += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not count:
        raise TrainingError(f"{results}: no test case ran")
    return failed


LANE_SEED = "lane training"
LANE_WORDS = 21875
LANE_OBSERVE = 256


def train_lane(blocks_path, folder):
    """The logic trained on the model at the lane's own clock phase and no ppm; the codes it ends on."""
    from model import optimum
    from tb import registers
    from tb.lanes import TAPS, THRESHOLDS

    folder = Path(folder)
    params = json.loads(Path(blocks_path).read_text())
    choice = optimum.edge_reference(params)
    settings = {"blocks": str(blocks_path), "ppm": [0.0], "seed": LANE_SEED,
                "max_words": LANE_WORDS, "observe_words": LANE_OBSERVE, "out": str(folder / "training.json"),
                "writes": registers.reference_writes(choice), "trace_every": 16}
    failed = simulate("test_lock", 1, settings, folder)
    if failed:
        raise TrainingError(f"training failed: {', '.join(failed)}")
    result = json.loads((folder / "training.json").read_text())
    if result["lock_time_us"][0] is None:
        raise TrainingError("the logic did not lock on the model")
    final = {name: values[0] for name, values in result["final"].items()}
    if final["pk"] != 2:
        raise TrainingError(f"the logic set CTLE peaking {final['pk']}, while the blocks were measured at 2")
    return {"pi": final["pi"], "taps": {name: final[name] for name in TAPS},
            "thresholds": {name[1:]: final[name] for name in THRESHOLDS}}
