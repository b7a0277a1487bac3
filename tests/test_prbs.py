import numpy as np
import pytest

from model.prbs import prbs7, prbs31

ALTERNATING_SEED = 0x2AAAAAAA


def test_prbs7_period_and_balance():
    bits = prbs7(400)
    assert np.array_equal(bits[127:254], bits[:127])
    assert all(not np.array_equal(bits[shift:shift + 127], bits[:127]) for shift in range(1, 127))
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_recurrence_and_first_bits():
    bits = prbs7(300)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert "".join(map(str, bits[:16])) == "0000001000001100"
    assert list(prbs7(8, seed=1)) == [0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs7_seeds_are_rotations():
    reference = "".join(map(str, prbs7(127))) * 2
    assert "".join(map(str, prbs7(127, seed=0x35))) in reference


def test_prbs31_recurrence_and_first_bits():
    bits = prbs31(2000, seed=ALTERNATING_SEED)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    assert "".join(map(str, prbs31(64))) == "0" * 28 + "111" + "0" * 25 + "111111" + "00"
    assert np.flatnonzero(prbs31(40, seed=1))[0] == 27


@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs31, 0), (prbs7, 0x80), (prbs31, 2 ** 31), (prbs7, None)])
def test_prbs_rejects_bad_seeds(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed=seed)


def test_prbs_rejects_a_negative_count():
    with pytest.raises(ValueError):
        prbs7(-1)
