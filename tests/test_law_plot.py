import json
import re
from pathlib import Path

import numpy as np
import pytest

from bench import law_plot
from bench.measure import inl_deg
from model import blocks as blocks_module

TYPICAL = Path(__file__).resolve().parent / "cases" / "blocks_typical.json"
CODES = np.arange(64)
PERIOD = 200e-12


def blocks_with(data_deg, edge_deg):
    """The typical block parameters with the law replaced, given in degrees."""
    params = json.loads(TYPICAL.read_text())
    params["law_s"] = {"data": list(np.mod(data_deg, 360.0) / 360.0 * PERIOD),
                       "edge": list(np.mod(edge_deg, 360.0) / 360.0 * PERIOD)}
    return params


def test_inl_of_a_known_bow_through_the_wrap():
    # data bows by 4 degrees at code 16, edge by 1.5 degrees the other way, both wrapping past 360
    data = 300.0 + 5.625 * CODES + 4.0 * np.sin(2 * np.pi * CODES / 64)
    edge = data + 90.0 - 5.5 * np.sin(2 * np.pi * CODES / 64)
    laws, curves, found = law_plot.figures(blocks_module.load(blocks_with(data, edge)))
    assert laws["data"][0] == pytest.approx(300.0) and laws["data"][20] == pytest.approx(np.mod(data[20], 360))
    assert curves["data"][16] == pytest.approx(4.0, abs=1e-6)
    assert curves["data"][48] == pytest.approx(-4.0, abs=1e-6)
    assert curves["edge"][16] == pytest.approx(-1.5, abs=1e-6)
    assert found["inl_data_deg"] == pytest.approx(4.0, abs=1e-6)
    assert found["inl_edge_deg"] == pytest.approx(1.5, abs=1e-6)
    assert found["inl_deg"] == pytest.approx(4.0, abs=1e-6)
    assert found["steps_not_positive"] == 0
    assert found["spacing_min_deg"] == pytest.approx(84.5, abs=1e-3)
    assert found["spacing_max_deg"] == pytest.approx(95.5, abs=1e-3)


def test_a_step_backwards_is_counted_in_both_slices():
    data = 10.0 + 5.625 * CODES
    data[30] -= 7.0
    edge = 100.0 + 5.625 * CODES
    edge[[10, 11]] = edge[[11, 10]]
    _, _, found = law_plot.figures(blocks_module.load(blocks_with(data, edge)))
    assert found["steps_not_positive"] == 2


def test_typical_law_gives_the_pi_bench_figure(tmp_path, capsys):
    out = tmp_path / "law.png"
    assert law_plot.main(["--blocks", str(TYPICAL), "--out", str(out)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    law = json.loads(TYPICAL.read_text())["law_s"]
    for name in ("data", "edge"):
        expected = inl_deg(np.array(law[name]) / PERIOD * 360.0)
        assert float(printed[f"inl_{name}_deg"]) == pytest.approx(expected, rel=1e-5)
    assert float(printed["inl_deg"]) == max(float(printed["inl_data_deg"]), float(printed["inl_edge_deg"]))
    assert out.read_bytes()[:4] == b"\x89PNG" and out.stat().st_size < 100_000


def test_missing_or_garbled_blocks_fail(tmp_path):
    out = tmp_path / "law.png"
    assert law_plot.main(["--blocks", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    params = blocks_with(5.625 * CODES, 90 + 5.625 * CODES)
    params["law_s"]["edge"] = params["law_s"]["edge"][:63]
    (tmp_path / "short.json").write_text(json.dumps(params))
    assert law_plot.main(["--blocks", str(tmp_path / "short.json"), "--out", str(out)]) == 1
    assert not out.exists()
