import re
import subprocess

import numpy as np
import pytest

from bench.sources import (CLOCK_COMMON_MODE, CLOCK_SWING, IREF, IREF_NODE, PERIOD, TX_SWING, pwl_source,
                           quadrature_clocks, reference_current, transmitter)

PS = 1e-12


def corners(text, name):
    """Time and value pairs of one B source, read back from the deck text."""
    match = re.search(rf"^B{name} \S+ 0 v=pwl\(time,(.*?)\)", text, re.M | re.S)
    assert match, f"no B source {name}"
    numbers = [float(word) for word in match[1].replace("\n+", " ").replace(",", " ").split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pwl_source_keeps_its_corners():
    text = pwl_source("x", "node", [0.0, 10 * PS, 30 * PS], [0.0, 0.7, -0.2])
    assert text.startswith("Bx node 0 v=pwl(time,")
    times, values = corners(text, "x")
    assert times == pytest.approx([0.0, 10 * PS, 30 * PS])
    assert values == pytest.approx([0.0, 0.7, -0.2])


def test_transmitter_edges_and_polarity():
    start = 100 * PS
    text = transmitter([1, 1, 0], start)
    times, values = corners(text, "txp")
    # at rest, a rise centred on the first bit's start, then a fall centred on the third bit's start
    assert times == pytest.approx([0.0, 90 * PS, 110 * PS, 290 * PS, 310 * PS])
    assert values == pytest.approx([0.0, 0.0, TX_SWING / 2, TX_SWING / 2, -TX_SWING / 2])
    _, negative = corners(text, "txn")
    assert negative == pytest.approx(-values)


def test_quadrature_clocks_q_lags_i_by_a_quarter_period():
    text = quadrature_clocks(1e-9)
    for name, delay in (("ip", 0.0), ("qp", PERIOD / 4)):
        times, values = corners(text, name)
        assert values[0] == pytest.approx(CLOCK_COMMON_MODE)
        rising = [time for time, before, after in zip(times[1:], values[:-1], values[1:])
                  if after > before and after == pytest.approx(CLOCK_COMMON_MODE + CLOCK_SWING / 4)]
        # each rise ends half an edge after its crossing of the common mode
        assert rising[1] - rising[0] == pytest.approx(PERIOD)
        assert rising[1] % PERIOD == pytest.approx((delay + 10 * PS) % PERIOD, abs=1e-15)
    _, plus = corners(text, "ip")
    _, minus = corners(text, "in")
    assert plus + minus == pytest.approx(np.full(plus.size, 2 * CLOCK_COMMON_MODE))


def test_ngspice_follows_the_corners(tmp_path):
    deck = tmp_path / "source.sp"
    deck.write_text("pwl source\n" + pwl_source("x", "a", [0.0, 10 * PS, 30 * PS, 200 * PS], [0.0, 0.0, 0.6, 0.6])
                    + "\nR1 a 0 1k\n.control\ntran 1p 100p 0 5p\nlet early = v(a)[0]\nmeas tran mid find v(a) at=20p\n"
                    + "meas tran late find v(a) at=80p\necho \"late = $&late\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    middle = float(re.search(r"^mid\s*=\s*(\S+)", text, re.M)[1])
    late = float(re.search(r"^late\s*=\s*(\S+)", text, re.M)[1])
    assert middle == pytest.approx(0.3, abs=1e-3)
    assert late == pytest.approx(0.6, abs=1e-6)


def reference_op(folder, vdd, load):
    deck = folder / "iref.sp"
    deck.write_text(f"reference current\n.param vdd={vdd}\nVbench vbench 0 {{vdd}}\n{reference_current('vbench')}"
                    f"Rload iref 0 {load}\n.control\nop\nlet current = v(iref)/{load}\necho \"current = $&current\"\n"
                    ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    return float(re.search(r"^current\s*=\s*(\S+)", text, re.M)[1])


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_reference_current_at_its_node_voltage(tmp_path, vdd):
    assert reference_op(tmp_path, vdd, IREF_NODE / IREF) == pytest.approx(IREF, rel=1e-4)


def test_reference_current_has_a_real_source_impedance(tmp_path):
    low = reference_op(tmp_path, 0.7, 0.31 / IREF)
    high = reference_op(tmp_path, 0.7, 0.39 / IREF)
    assert low > IREF > high
    assert low - high == pytest.approx(0.08 / 1e6, rel=0.05)
    assert low - high < 0.1e-6
