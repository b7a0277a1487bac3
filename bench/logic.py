"""The logic's self-checking bench around the model at the typical block parameters, and its reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import training  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "blocks_typical.json"
SCENARIOS = {"registers_written": 1, "tracking": 2, "path_offsets": 1, "calibration_fails": 1, "clamp": 1}
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)
MISSES = ROOT / "tb" / "misses"


def listed_misses(path=MISSES):
    """Cases that fail and stay in, by name, with their reasons."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}: {name} has no reason")
        found[name] = reason.strip()
    return found


def scenario_cases(folder, scenario, failed):
    """The scenario's cases; a scenario that crashed or wrote none counts as one failed case."""
    path = folder / f"{scenario}.json"
    if scenario in failed or not path.exists():
        return [{"case": scenario, "passed": False, "detail": "the test did not finish"}]
    found = json.loads(path.read_text())
    if not found:
        return [{"case": scenario, "passed": False, "detail": "the test checked nothing"}]
    return found


def reset_test(folder, rtl):
    build = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "reset_test", str(ROOT / "tb" / "reset_test.sv"),
                    *map(str, rtl)], check=True)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=600)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    found = UNKNOWN.findall(run.stdout)
    if run.returncode or len(found) != 1:
        raise training.TrainingError("the reset test printed no unknown_outputs line")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench and reset test")
    parser.add_argument("--folder")
    parser.add_argument("--blocks", default=str(BLOCKS))
    parser.add_argument("--only", help="comma-separated scenarios")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the logic trains on its reset edge reference and g0, as the lane and the lock runs do
    settings = {"blocks": args.blocks, "out": str(folder), "writes": []}
    cases = []
    for scenario, lanes in SCENARIOS.items():
        if args.only and scenario not in args.only.split(","):
            continue
        (folder / f"{scenario}.json").unlink(missing_ok=True)
        failed = training.simulate("test_logic", lanes, settings, folder, testcase=scenario)
        cases += scenario_cases(folder, scenario, failed)
    unknown = reset_test(folder, training.RTL)

    (folder / "cases.json").write_text(json.dumps(cases, indent=1))
    misses = listed_misses()
    for case in cases:
        state = "pass" if case["passed"] else "listed miss" if case["case"] in misses else "FAIL"
        print(f"{state} {case['case']}: {case['detail']}", file=sys.stderr)
    failed = [case["case"] for case in cases if not case["passed"]]
    print(f"cases = {len(cases)}")
    print(f"listed_misses = {sum(name in misses for name in failed)}")
    print(f"failures = {sum(name not in misses for name in failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (training.TrainingError, subprocess.SubprocessError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
