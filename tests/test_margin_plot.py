import json
import re

import numpy as np
import pytest

from bench import margin_plot
from model import blocks as blocks_module
from model.receiver import CODE_KEYS

UI = 100e-12
PEAK_V = 0.1
THRESHOLD_CODE = 35     # 35 mV, so a bit next to its opposite errs 0.325 UI either side of the peak


def triangle_blocks():
    """A pulse of 100 mV peaking 1 UI after the bit's start and falling to zero 1 UI either side.

    Code 0 samples 0.1 UI after the peak, so the eye is error-free from 0.425 UI before the locked
    phase to 0.225 UI after it, and at the locked phase every level lies 80 mV or more from zero."""
    time = np.arange(201) * 1e-12
    pulse = list(PEAK_V * (1 - np.abs(time - UI) / UI))
    law = (10e-12 + np.arange(64) * 200e-12 / 64) % 200e-12
    return {"corner": "triangle", "vdd": 0.7, "ui_s": UI, "transmitter_start_s": 0.0, "clock_origin_s": 0.0,
            "pulse": {"step_s": 1e-12, "first_s": 0.0, "data_v": pulse, "edge_v": pulse},
            "tap_lsb_v": {"data": 1e-3, "edge": 1e-3}, "threshold_lsb_v": 1e-3,
            "offset_codes": {name: 0 for name in blocks_module.SLICERS},
            "summer_offsets_v": {name: 0.0 for name in blocks_module.SUMMERS},
            "law_s": {"data": list(law), "edge": list((law + 50e-12) % 200e-12)}, "jitter_s": 1e-16}


def triangle_codes():
    codes = {name: 0 for name in CODE_KEYS}
    codes.update({name: THRESHOLD_CODE for name in ("tspe", "tsme", "tspo", "tsmo")})
    return codes


def training_file(folder, codes, **changes):
    final = {name: [value] for name, value in codes.items()}
    final.update({"pk": [2], "locked": [1]})
    final.update({name: [value] for name, value in changes.items()})
    path = folder / "training.json"
    path.write_text(json.dumps({"final": final, "trace": []}))
    return path


def test_grid_is_symmetric_with_zero():
    grid = margin_plot.symmetric_grid(0.5, 1 / 128)
    assert grid.size == 129 and grid[64] == 0
    assert grid[0] == pytest.approx(-0.5) and grid[-1] == pytest.approx(0.5)
    assert np.allclose(np.diff(grid), 1 / 128)
    with pytest.raises(ValueError):
        margin_plot.symmetric_grid(0.5, 0)


def test_error_free_run_around_zero_in_both_orders():
    offsets = np.arange(-5, 6) * 0.1
    errors = np.array([9, 4, 0, 0, 0, 0, 0, 0, 0, 2, 7])
    assert margin_plot.error_free(offsets, errors) == pytest.approx((-0.3, 0.3))
    errors = np.array([9, 4, 1, 0, 0, 0, 0, 0, 0, 2, 7])
    assert margin_plot.error_free(offsets, errors) == pytest.approx((-0.2, 0.3))
    assert margin_plot.error_free(offsets, errors[::-1]) == pytest.approx((-0.3, 0.2))
    # an error-free step beyond an error is outside the run
    errors = np.array([0, 0, 3, 0, 0, 0, 0, 0, 0, 2, 7])
    assert margin_plot.error_free(offsets, errors) == pytest.approx((-0.2, 0.3))


def test_error_free_refuses_what_it_cannot_measure():
    offsets = np.arange(-5, 6) * 0.1
    with pytest.raises(ValueError, match="at zero"):
        margin_plot.error_free(offsets, np.array([9, 0, 0, 0, 0, 1, 0, 0, 0, 0, 9]))
    with pytest.raises(ValueError, match="widen"):
        margin_plot.error_free(offsets, np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 2, 7]))
    with pytest.raises(ValueError, match="no step at zero"):
        margin_plot.error_free(offsets + 0.05, np.zeros(11))


def test_phase_scan_of_a_triangle_pulse():
    phases = margin_plot.symmetric_grid(0.5, 0.02)
    found = margin_plot.phase_scan(triangle_blocks(), triangle_codes(), phases, words=16, noise_v=1e-6)
    assert found["bits"] == 256
    assert found["locked_from_optimum_ui"] == pytest.approx(0.1, abs=0.011)
    assert margin_plot.error_free(phases, found["errors"]) == pytest.approx((-0.42, 0.22))
    assert found["errors"][0] > 0 and found["errors"][-1] > 0


def test_voltage_scan_of_a_triangle_pulse():
    offsets = margin_plot.symmetric_grid(0.15, 0.002)
    found = margin_plot.voltage_scan(triangle_blocks(), triangle_codes(), offsets, words=16, noise_v=1e-6)
    assert margin_plot.error_free(offsets, found["errors"]) == pytest.approx((-0.114, 0.044))


def test_main_prints_the_widths_and_writes_the_plot(tmp_path, capsys):
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps(triangle_blocks()))
    training = training_file(tmp_path, triangle_codes())
    out = tmp_path / "margin.png"
    assert margin_plot.main(["--training", str(training), "--blocks", str(blocks), "--out", str(out),
                             "--words", "16", "--noise-mv", "0.001"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["error_free_early_ui"]) == pytest.approx(-54 / 128)
    assert float(printed["error_free_late_ui"]) == pytest.approx(28 / 128)
    assert float(printed["error_free_width_ps"]) == pytest.approx(82 / 128 * 100)
    assert float(printed["threshold_low_mv"]) == pytest.approx(-114)
    assert float(printed["threshold_high_mv"]) == pytest.approx(44)
    assert int(printed["bits_per_step"]) == 256
    assert out.read_bytes()[:4] == b"\x89PNG" and out.stat().st_size < 100_000


def test_missing_or_wrong_inputs_fail(tmp_path):
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps(triangle_blocks()))
    out = tmp_path / "margin.png"
    assert margin_plot.main(["--training", str(tmp_path / "none.json"), "--blocks", str(blocks),
                             "--out", str(out)]) == 1
    training = training_file(tmp_path, triangle_codes())
    assert margin_plot.main(["--training", str(training), "--blocks", str(tmp_path / "none.json"),
                             "--out", str(out)]) == 1
    assert not out.exists()

    with pytest.raises(ValueError, match="locked"):
        margin_plot.read_codes(training_file(tmp_path, triangle_codes(), locked=0))
    codes = triangle_codes()
    del codes["tsme"]
    with pytest.raises(ValueError, match="tsme"):
        margin_plot.read_codes(training_file(tmp_path, codes))
    (tmp_path / "garbled.json").write_text("{\"trace\": []}")
    with pytest.raises(ValueError):
        margin_plot.read_codes(tmp_path / "garbled.json")


def test_codes_trained_on_other_blocks_are_refused(tmp_path):
    other = triangle_blocks()
    other["threshold_lsb_v"] = 2e-3
    (tmp_path / "blocks.json").write_text(json.dumps(other))
    training = training_file(tmp_path, triangle_codes())
    with pytest.raises(ValueError, match="threshold_lsb_v"):
        margin_plot.check_same_blocks(triangle_blocks(), training)


def test_a_code_state_reads_as_the_training_does(tmp_path):
    codes = triangle_codes()
    codes.update({"pi": 41, "he2": 3, "go3": -2, "tspe": 7, "txmo": -4})
    state = {"pi": 41, "taps": {name: codes[name] for name in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")},
             "thresholds": {name: codes[f"t{name}"] for name in blocks_module.SLICERS}}
    (tmp_path / "codes.json").write_text(json.dumps({"state": state}))
    assert margin_plot.read_codes(tmp_path / "codes.json") == codes
    assert margin_plot.read_codes(training_file(tmp_path, codes)) == codes
