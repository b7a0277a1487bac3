#!/usr/bin/env python3
"""Worst differential return loss from the impedance that bench/term.sp writes.

Signoff runs it after the deck with SIGNOFF_DIR set to the run folder; by hand, give the folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.measure import worst_return_loss_db  # noqa: E402

IMPEDANCE_FILE = "term_zin.txt"
BAND = (100e6, 5e9)


def read_impedance(path):
    """Frequency and complex impedance from wrdata's three columns (frequency, real, imaginary)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        freq, zin = read_impedance(Path(folder) / IMPEDANCE_FILE)
        loss = worst_return_loss_db(freq, zin, BAND[0], BAND[1], z0=100.0)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if math.isnan(loss):
        print("error: return loss is nan", file=sys.stderr)
        return 1
    print(f"rl_min_db = {loss:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
