"""The logic in Icarus around the model, through cocotb."""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = sorted((ROOT / "rtl").glob("*.sv"))


class TrainingError(RuntimeError):
    pass


def simulate(test, lanes, settings, folder, rtl=None, simulator="icarus", testcase=None, build=None):
    """Build rx_lanes with LANES copies and run one cocotb test module; returns the failed tests' names.

    Every path is resolved first, because cocotb runs the test in the folder and would take a relative
    path from there. The results of an earlier run of the same test are removed before it runs. build
    is a Verilator build of the same lanes from verilator_build, run again in place of a new one."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = {key: str(Path(value).resolve()) if key in ("blocks", "out") else value for key, value in settings.items()}
    settings["lanes"] = lanes
    name = f"{test}_{testcase}" if testcase else test
    results = folder / f"{name}_results.xml"
    for path in (results, Path(settings["out"]) if "out" in settings else None):
        if path is not None and path.is_file():
            path.unlink()
    config = folder / f"{test}.json"
    config.write_text(json.dumps(settings, indent=1))
    sources = [*(rtl or RTL), ROOT / "tb" / "rx_lanes.sv"]
    if not sources[:-1]:
        raise TrainingError("rtl/ holds no source")
    environment = {"RX_BENCH_CONFIG": str(config),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    if simulator == "verilator":
        run_verilator(test, lanes, sources, folder, environment, results, name, testcase, build)
    else:
        run_icarus(test, lanes, sources, folder, environment, results, name, testcase)
    return failed_tests(results)


def run_icarus(test, lanes, sources, folder, environment, results, name, testcase):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / f"build_icarus_{lanes}"
    try:
        runner.build(sources=sources, hdl_toplevel="rx_lanes", parameters={"LANES": lanes}, build_dir=build,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / f"build_{lanes}.log")
    except subprocess.CalledProcessError as error:
        raise TrainingError(f"the Icarus build failed; see {folder / f'build_{lanes}.log'}") from error
    # cocotb's runner leaves by sys.exit when the simulator exits non-zero
    try:
        runner.test(test_module=f"tb.{test}", hdl_toplevel="rx_lanes", build_dir=build, test_dir=folder,
                    testcase=testcase, extra_env=environment, results_xml=str(results), log_file=folder / f"{name}.log")
    except SystemExit as error:
        raise TrainingError(f"Icarus exited with code {error.code}; see {folder / f'{name}.log'}") from error


def verilator_build(sources, lanes, folder):
    """rx_lanes compiled by Verilator in the run's own folder.

    cocotb's own Verilator build marks every signal public, which made the lanes as slow as in Icarus,
    so this build makes only the top level's ports visible to cocotb. rx_digital is a hierarchical
    block (tb/rx_lanes.vlt), compiled once for every lane; flattened, 128 lanes took 350 CPU s to build."""
    import cocotb_tools.config as config

    build = Path(folder) / f"verilator_{lanes}"
    if build.exists():
        shutil.rmtree(build)
    libraries = config.libs_dir
    log = Path(folder) / f"verilator_{lanes}.log"
    with open(log, "w") as output:
        for command in (
                ["verilator", "-cc", "--exe", "--hierarchical", "-Mdir", str(build), "--top-module", "rx_lanes", "--vpi",
                 "--public-depth", "1", "--prefix", "Vtop", "-o", "rx_lanes", "--timing", "-Wno-fatal", "-O1",
                 "--timescale", "1ps/1ps", f"-GLANES={lanes}",
                 "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator",
                 str(config.share_dir / "lib" / "verilator" / "verilator.cpp"), str(ROOT / "tb" / "rx_lanes.vlt"),
                 *map(str, sources)],
                ["make", "-C", str(build), "-f", "Vtop.mk", "OPT_FAST=-O1", "OPT_SLOW=-O0"]):
            if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode:
                raise TrainingError(f"the Verilator build failed; see {log}")
    return build


def run_verilator(test, lanes, sources, folder, environment, results, name, testcase, build=None):
    import find_libpython

    build = build or verilator_build(sources, lanes, folder)
    environment = {**os.environ, **environment, "LIBPYTHON_LOC": find_libpython.find_libpython(),
                   "PYGPI_PYTHON_BIN": sys.executable, "COCOTB_TOPLEVEL": "rx_lanes",
                   "COCOTB_TEST_MODULES": f"tb.{test}", "TOPLEVEL_LANG": "verilog",
                   "COCOTB_RESULTS_FILE": str(results)}
    if testcase:
        environment["COCOTB_TESTCASE"] = testcase
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        code = subprocess.run([str(build / "rx_lanes")], cwd=folder, env=environment, stdout=output,
                              stderr=subprocess.STDOUT).returncode
    if code:
        raise TrainingError(f"the Verilator model exited with code {code}; see {log}")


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
    """The logic trained on the model at the lane's own clock phase and no ppm; the codes it ends on.

    No register is written, so the logic trains on its reset edge reference and g0, as a chip does."""
    from tb.lanes import TAPS, THRESHOLDS

    folder = Path(folder)
    settings = {"blocks": str(blocks_path), "ppm": [0.0], "seed": LANE_SEED,
                "max_words": LANE_WORDS, "observe_words": LANE_OBSERVE, "out": str(folder / "training.json"),
                "writes": [], "trace_every": 16}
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
