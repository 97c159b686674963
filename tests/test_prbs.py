import pytest

from tools.prbs import align, far_prbs7, prbs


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


def test_far_prbs7_period_and_balance():
    bits = far_prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_far_prbs7_is_the_own_sequence_reversed():
    own = prbs(7, 127)
    far = far_prbs7(127)
    reversed_far = far[::-1]
    shifts = [shift for shift in range(127) if (own + own)[shift:shift + 127] == reversed_far]
    assert shifts == [120]


def test_far_prbs7_never_matches_own_sequence():
    own = prbs(7, 400)
    far = far_prbs7(254, seed=0x2B)
    _, errors = align(far, own, 140)
    # A different polynomial disagrees in about half the bits at every shift
    assert errors > 80


def test_far_prbs7_first_bits():
    # Recurrence b(k) = b(k-1) xor b(k-7) from seven ones
    assert far_prbs7(10) == [0, 1, 0, 1, 0, 1, 0, 0, 1, 1]
    # The lane's own b(k) = b(k-6) xor b(k-7) gives zeros first
    assert prbs(7, 8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_bad_taps():
    with pytest.raises(ValueError):
        prbs(7, 10, taps=(9, 5))
    with pytest.raises(ValueError):
        prbs(7, 10, taps=(7, 0))
