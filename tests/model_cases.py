import numpy as np

UI = 100e-12
PS = 1e-12
STEP = 1e-12
FIRST = 1.0e-9
SPAN = 1.2e-9
LINEAR_LAW = np.arange(64) * 200 * PS / 64
SLICERS = ("spe", "sme", "ee", "spo", "smo", "eo", "xpe", "xme", "xpo", "xmo")
TAPS = ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")
THRESHOLDS = tuple("t" + name for name in SLICERS)


def grid():
    return FIRST + STEP * np.arange(int(round(SPAN / STEP)) + 1)


def rectangle(start, height=0.1):
    """One cursor at every phase: height for one UI from start after the bit's start."""
    time = grid()
    return np.where((time >= start) & (time < start + UI), height, 0.0)


def triangle(peak, height=0.1, half_width=UI):
    time = grid()
    return height * np.clip(1 - np.abs(time - peak) / half_width, 0, None)


def params(data=None, edge=None, law_data=None, law_edge=None, first=FIRST):
    data = rectangle(1.5e-9) if data is None else data
    edge = data if edge is None else edge
    law_data = LINEAR_LAW if law_data is None else np.asarray(law_data)
    law_edge = np.mod(law_data + UI / 2, 2 * UI) if law_edge is None else np.asarray(law_edge)
    return {
        "corner": "typical", "vdd": 0.7, "ui_s": UI, "transmitter_start_s": 0.0, "clock_origin_s": 0.0,
        "pulse": {"step_s": STEP, "first_s": first, "data_v": list(data), "edge_v": list(edge)},
        "tap_lsb_v": {"data": 2e-3, "edge": 3e-3},
        "threshold_lsb_v": 2e-3,
        "offset_codes": {name: 0.0 for name in SLICERS},
        "summer_offsets_v": {"sde": 0.0, "sdo": 0.0, "sxe": 0.0, "sxo": 0.0},
        "law_s": {"data": list(law_data), "edge": list(law_edge)},
        "slicer": {}, "mismatch_seed": "first lane mismatch", "jitter_s": 0.3e-12,
        "noise_v": {"data": 1e-3, "edge": 1e-3},
    }


def codes(lanes=1, pi=0, **given):
    found = {"pi": pi, "cal": 0, **{name: 0 for name in TAPS + THRESHOLDS}}
    found.update(given)
    return {name: np.full(lanes, value) for name, value in found.items()}
