import pytest

from tools.prbs import prbs, align


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs9_and_prbs11_periods():
    assert prbs(9, 1022)[:511] == prbs(9, 1022)[511:]
    bits = prbs(11, 4094)
    assert bits[:2047] == bits[2047:]
    assert bits[:2047] != bits[1:2048]


def test_prbs7_is_not_shorter():
    bits = prbs(7, 254)
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_align_finds_shift_and_counts_errors():
    sent = prbs(7, 400)
    received = list(sent[37:37 + 254])
    received[10] ^= 1
    received[200] ^= 1
    assert align(received, sent, 120) == (37, 2)


def test_align_rejects_short_sequence():
    with pytest.raises(ValueError):
        align([0] * 50, [0] * 10, 5)


def test_bad_order_and_seed():
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
