"""Block parameters of one corner, as bench/blocks.py writes them, checked on reading."""

import json
from pathlib import Path

import numpy as np

from model import inputs

CODES = 64
SLICERS = ("spe", "sme", "ee", "spo", "smo", "eo", "xpe", "xme", "xpo", "xmo")
SUMMERS = ("sde", "sdo", "sxe", "sxo")
SUMMER_OF = {"spe": "sde", "sme": "sde", "ee": "sde", "spo": "sdo", "smo": "sdo", "eo": "sdo",
             "xpe": "sxe", "xme": "sxe", "xpo": "sxo", "xmo": "sxo"}
REQUIRED = ("corner", "vdd", "ui_s", "transmitter_start_s", "clock_origin_s", "pulse", "tap_lsb_v",
            "threshold_lsb_v", "offset_codes", "summer_offsets_v", "law_s")


class Blocks:
    """The pulse responses, code steps, offsets, interpolator law and summer noise of one corner."""

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError("block parameters must be a JSON object")
        if missing := [key for key in REQUIRED if key not in params]:
            raise ValueError(f"block parameters lack {', '.join(missing)}")

        self.corner = str(params["corner"])
        self.vdd = _positive("vdd", params["vdd"])
        self.ui = _positive("ui_s", params["ui_s"])
        self.period = 2 * self.ui
        self.transmitter_start = _number("transmitter_start_s", params["transmitter_start_s"])
        self.clock_origin = _number("clock_origin_s", params["clock_origin_s"])

        # pulse responses
        pulse = _table("pulse", params["pulse"], ("step_s", "first_s", "data_v", "edge_v"))
        self.pulse_step = _positive("pulse.step_s", pulse["step_s"])
        self.pulse_first = _number("pulse.first_s", pulse["first_s"])
        self.data_pulse = _array("pulse.data_v", pulse["data_v"])
        self.edge_pulse = _array("pulse.edge_v", pulse["edge_v"])
        if self.data_pulse.size != self.edge_pulse.size or self.data_pulse.size < 2:
            raise ValueError("pulse.data_v and pulse.edge_v must have the same length, at least 2")
        if np.max(self.data_pulse) <= 0:
            raise ValueError("pulse.data_v has no positive main cursor")
        self.pulse_last = self.pulse_first + (self.data_pulse.size - 1) * self.pulse_step

        # code steps and offsets
        taps = _table("tap_lsb_v", params["tap_lsb_v"], ("data", "edge"))
        self.tap_lsb = {name: _positive(f"tap_lsb_v.{name}", taps[name]) for name in ("data", "edge")}
        self.threshold_lsb = _positive("threshold_lsb_v", params["threshold_lsb_v"])
        offsets = _table("offset_codes", params["offset_codes"], SLICERS)
        self.offset_codes = {name: _number(f"offset_codes.{name}", offsets[name]) for name in SLICERS}
        summers = _table("summer_offsets_v", params["summer_offsets_v"], SUMMERS)
        self.summer_offsets = {name: _number(f"summer_offsets_v.{name}", summers[name]) for name in SUMMERS}

        # interpolator law, seconds after I's rising crossing modulo the clock period
        law = _table("law_s", params["law_s"], ("data", "edge"))
        self.law_data = _array("law_s.data", law["data"])
        self.law_edge = _array("law_s.edge", law["edge"])
        for name, values in (("data", self.law_data), ("edge", self.law_edge)):
            if values.size != CODES:
                raise ValueError(f"law_s.{name} holds {values.size} phases, not one per code ({CODES})")
            if np.any(values < 0) or np.any(values >= self.period):
                raise ValueError(f"law_s.{name} must lie in 0 to one clock period")
        self.spacing = np.mod(self.law_edge - self.law_data, self.period)

        # rms noise at the data and edge summer outputs from .noise, None in a set without it
        self.noise = None
        if "noise_v" in params:
            noise = _table("noise_v", params["noise_v"], ("data", "edge"))
            self.noise = {name: _positive(f"noise_v.{name}", noise[name]) for name in ("data", "edge")}

        self.slicer = dict(params.get("slicer") or {})
        self.mismatch_seed = params.get("mismatch_seed")

    def pulse(self, kind, after_start):
        """p(t) or q(t) at times after a bit's start at the transmitter, zero outside the fitted span."""
        values = self.data_pulse if kind == "data" else self.edge_pulse
        grid = self.pulse_first + self.pulse_step * np.arange(values.size)
        return np.interp(after_start, grid, values, left=0.0, right=0.0)


def load(source):
    """Blocks from a path, a JSON text already read, a dict or a Blocks."""
    if isinstance(source, Blocks):
        return source
    if isinstance(source, (str, Path)) and not str(source).lstrip().startswith("{"):
        try:
            source = Path(source).read_text()
        except OSError as error:
            raise ValueError(f"block parameters: {error}") from error
    if isinstance(source, str):
        try:
            source = json.loads(source)
        except json.JSONDecodeError as error:
            raise ValueError(f"block parameters are not JSON: {error}") from error
    return Blocks(source)


def _number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} is not a number")
    return inputs.scalar(name, value)


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty list of finite numbers")
    return array


def _table(name, value, keys):
    if not isinstance(value, dict):
        raise ValueError(f"{name} must be an object")
    if missing := [key for key in keys if key not in value]:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    return value
