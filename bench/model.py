"""Training and lock of the logic on the model at one corner, with block parameters from the same corner."""

import argparse
import json
import os
import sys
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, training  # noqa: E402
from model import optimum, spice  # noqa: E402
from tb import registers  # noqa: E402

START_CODES = 64
PPM = (300.0, -300.0)
BUDGET_WORDS = 18750          # 30 us of 1.6 ns words
LIMIT_WORDS = 21875           # a lane not locked by 35 us is reported at 35 us
OBSERVE_WORDS = 1024          # every code passes at 300 ppm in 415 words
LOCK_SEED = "lock runs from every start code"
PERIOD = 200e-12


def lock_settings(blocks_path, choice, folder, step=1):
    """Every lane starts at code 0, so start code s is a lane whose bits arrive s codes of phase later."""
    starts = range(0, START_CODES, step)
    ppm = [value for value in PPM for _ in starts]
    delay = [code * PERIOD / START_CODES for _ in PPM for code in starts]
    return {"blocks": str(blocks_path), "ppm": ppm, "delay_s": delay, "seed": LOCK_SEED,
            "max_words": LIMIT_WORDS, "observe_words": OBSERVE_WORDS, "out": str(folder / "lock.json"),
            "writes": registers.reference_writes(choice), "trace_every": 16}


def summary(result):
    times = [value if value is not None else LIMIT_WORDS * 1.6e-3 for value in result["lock_time_us"]]
    phases = [value if locked is not None else 0.5
              for value, locked in zip(result["phase_error_ui"], result["lock_time_us"])]
    worst = int(np.argmax(times))
    starts = len(times) // len(PPM)
    return {"lock_time_us": max(times), "phase_error_ui": max(phases),
            "lanes_unlocked": sum(value is None for value in result["lock_time_us"]),
            "lanes_lost_lock": sum(value > 0 for value in result["lost_lock_words"]),
            "slowest_lane": worst, "slowest_ppm": PPM[worst // starts]}


def main():
    parser = argparse.ArgumentParser(description="training and lock on the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder")
    parser.add_argument("--blocks", help="block parameters from an earlier run, in place of the block benches")
    parser.add_argument("--code-step", type=int, default=1, help="every Nth start code only, while working")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator",
                        help="simulator of the logic in the lock runs")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if args.blocks:
        blocks_path = Path(args.blocks)
    else:
        blocks.measure_blocks(args.corner, folder)
        blocks_path = folder / "blocks.json"
    params = json.loads(Path(blocks_path).read_text())
    choice = optimum.edge_reference(params)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    settings = lock_settings(blocks_path, choice, folder, args.code_step)
    failed = training.simulate("test_lock", len(settings["ppm"]), settings, folder, simulator=args.simulator)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if failed:
        raise training.TrainingError(f"lock runs failed: {', '.join(failed)}")
    result = json.loads((folder / "lock.json").read_text())
    figures = summary(result)

    print(f"reference_r1 = {choice['reference'][0]}")
    print(f"reference_r2 = {choice['reference'][1]}")
    print(f"g0_code = {choice['g0']}")
    print(f"optimum_eye_mv = {choice['eye_v'] * 1e3:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"noise_mv_rms = {result['noise_v'] * 1e3:.3g}")
    print(f"jitter_ps_rms = {result['jitter_s'] * 1e12:.3g}")
    print(f"model_bits_per_second = {result['bits'] / max(cpu, 1e-9):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, training.TrainingError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
