import numpy as np
import pytest
from model.prbs import prbs7, words, PERIOD


def test_first_bits_from_all_ones():
    # b[n] = b[n-7] ^ b[n-6]: seven ones, then six zeros, then a one (by hand from the recurrence)
    b = prbs7(20, 0x7F)
    assert "".join(map(str, b)) == "11111110000001000001"


def test_period_and_balance():
    b = prbs7(3 * PERIOD, 0x5A)
    assert np.array_equal(b[:PERIOD], b[PERIOD:2 * PERIOD])
    assert int(b[:PERIOD].sum()) == 64
    # no shorter period
    for p in range(1, PERIOD):
        assert not np.array_equal(b[:PERIOD], np.roll(b[:PERIOD], p))


def test_seed_is_first_seven_bits():
    assert "".join(map(str, prbs7(7, 0b1000001))) == "1000001"


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs7(10, 128)


def test_words_order():
    w = words(np.arange(16) % 2 == 1, 8)
    assert w.shape == (8, 2)
    assert list(w[1]) == [1, 1] and list(w[0]) == [0, 0]
