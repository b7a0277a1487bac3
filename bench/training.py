"""The logic in Icarus around the model, through cocotb."""

import fcntl
import hashlib
import json
import os
import subprocess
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
    name = f"{test}_{testcase}" if testcase else test
    results = folder / f"{name}_results.xml"
    environment = {"RX_BENCH_CONFIG": str(config),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    if simulator == "verilator":
        run_verilator(test, lanes, sources, folder, environment, results, name, testcase)
    else:
        from cocotb_tools.runner import get_runner

        runner = get_runner("icarus")
        build = folder / f"build_icarus_{lanes}"
        runner.build(sources=sources, hdl_toplevel="rx_lanes", parameters={"LANES": lanes}, build_dir=build,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / f"build_{lanes}.log")
        runner.test(test_module=f"tb.{test}", hdl_toplevel="rx_lanes", build_dir=build, test_dir=folder,
                    testcase=testcase, extra_env=environment, results_xml=str(results), log_file=folder / f"{name}.log")
    return failed_tests(results)


def verilator_build(sources, lanes):
    """rx_lanes compiled by Verilator, kept in build/verilator under a hash of its sources.

    cocotb's own Verilator build marks every signal public, which made the lanes as slow as in Icarus,
    so this build makes only the top level's ports visible to cocotb."""
    import cocotb_tools.config as config

    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True, check=True).stdout
    digest = hashlib.sha256(f"{lanes}\0{version}\0{config.share_dir}".encode())
    for source in sources:
        digest.update(Path(source).read_bytes())
    folder = Path(os.environ.get("RX_DECK_CACHE") or ROOT / "build" / "decks").parent / "verilator"
    build = folder / digest.hexdigest()[:24]
    folder.mkdir(parents=True, exist_ok=True)
    with open(build.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (build / "rx_lanes").exists():
            return build
        libraries = config.libs_dir
        log = folder / f"{build.name}.log"
        with open(log, "w") as output:
            for command in (
                    ["verilator", "-cc", "--exe", "-Mdir", str(build), "--top-module", "rx_lanes", "--vpi",
                     "--public-depth", "1", "--prefix", "Vtop", "-o", "rx_lanes", "--timing", "-Wno-fatal", "-O1",
                     "--timescale", "1ps/1ps", f"-GLANES={lanes}",
                     "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator",
                     str(config.share_dir / "lib" / "verilator" / "verilator.cpp"), *map(str, sources)],
                    ["make", "-C", str(build), "-f", "Vtop.mk", "OPT_FAST=-O1", "OPT_SLOW=-O0"]):
                if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode:
                    raise TrainingError(f"the Verilator build failed; see {log}")
    return build


def run_verilator(test, lanes, sources, folder, environment, results, name, testcase):
    import find_libpython

    build = verilator_build(sources, lanes)
    environment = {**os.environ, **environment, "LIBPYTHON_LOC": find_libpython.find_libpython(),
                   "PYGPI_PYTHON_BIN": sys.executable, "COCOTB_TOPLEVEL": "rx_lanes",
                   "COCOTB_TEST_MODULES": f"tb.{test}", "TOPLEVEL_LANG": "verilog",
                   "COCOTB_RESULTS_FILE": str(results)}
    if testcase:
        environment["COCOTB_TESTCASE"] = testcase
    with open(folder / f"{name}.log", "w") as output:
        subprocess.run([str(build / "rx_lanes")], cwd=folder, env=environment, stdout=output,
                       stderr=subprocess.STDOUT)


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
