"""Builds a development block-parameter file from an earlier transistor lane run.

Usage: make_blocks_dev.py LANE_FOLDER PI_FOLDER OUTPUT
LANE_FOLDER is a folder of bench/lane.py (with pulse/pulse.txt and codes.json) and PI_FOLDER a run
folder of bench/pi.sp (pi_wave.txt, pi_schedule.txt). That pulse was taken with the slicer clocks
stopped, so the file stands in for the one bench/blocks.py writes until that bench has run."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import pi_post  # noqa: E402
from bench import lane  # noqa: E402
from bench.sources import PERIOD, UI  # noqa: E402
from model import measure  # noqa: E402

START = 100e-12


def pulses(folder):
    bits = measure.prbs7(lane.SETTLE_BITS + lane.PULSE_BITS)
    time, waves = lane.vector_file(folder / "pulse" / "pulse.txt")
    data_times, data = lane.fit_pulse(time, waves[:, 0], bits, START)
    edge_times, edge = lane.fit_pulse(time, waves[:, 1], bits, START)

    # the two fits can start on different cursors, so both go on one grid, zero outside their span
    first = min(data_times[0], edge_times[0])
    last = max(data_times[-1], edge_times[-1])
    count = int(round((last - first) / lane.STEP)) + 1
    grid = first + lane.STEP * np.arange(count)

    def regrid(times, values):
        return np.interp(grid, times, values, left=0.0, right=0.0)

    return {"step_s": lane.STEP, "first_s": float(first),
            "data_v": [float(value) for value in regrid(data_times, data)],
            "edge_v": [float(value) for value in regrid(edge_times, edge)]}


def interpolator_law(folder):
    schedule = pi_post.read_schedule(folder / pi_post.SCHEDULE)
    waves = pi_post.read_waves(folder / pi_post.WAVES)
    time, period = waves["time"], schedule["period"]
    reference = pi_post.edges(time, waves["vi"], 0.0)
    reference = reference[reference >= schedule["first"] - period]
    found = {}
    for name, column, lag in (("data", "vckd", "data_lag"), ("edge", "vcke", "edge_lag")):
        threshold = pi_post.logic_threshold(waves[column], name)
        rising = pi_post.edges(time, waves[column], threshold)
        degrees = pi_post.law(rising, reference, pi_post.code_windows(schedule, schedule[lag]), period, name)
        found[name] = [float(value) for value in np.mod(degrees[:pi_post.CODES] / 360.0 * PERIOD, PERIOD)]
    return found


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1].splitlines()[0], file=sys.stderr)
        return 2
    lane_folder, pi_folder, output = Path(argv[1]), Path(argv[2]), Path(argv[3])
    saved = json.loads((lane_folder / "codes.json").read_text())
    params = {
        "corner": "typical", "vdd": 0.7, "ui_s": UI,
        "transmitter_start_s": START,
        "clock_origin_s": 0.0,
        "pulse": pulses(lane_folder),
        "tap_lsb_v": {"data": saved["tap_volts"]["rx_sum_data"], "edge": saved["tap_volts"]["rx_sum_edge"]},
        "threshold_lsb_v": saved["threshold_volts_per_code"],
        "offset_codes": saved["offsets"],
        "summer_offsets_v": saved["summer_offsets"],
        "law_s": interpolator_law(pi_folder),
        "slicer": {},
        "mismatch_seed": lane.MISMATCH_SEED,
        "generated_by": "tests/cases/make_blocks_dev.py",
    }
    output.write_text(json.dumps(params, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
