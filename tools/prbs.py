# PRBS sequences
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}

# Far end's PRBS7, x^7 + x + 1, the reciprocal of the lane's own x^7 + x^6 + 1
FAR_TAPS = (7, 1)


def prbs(order, count, seed=None, taps=None):
    """Bits of PRBS7, PRBS9 or PRBS11 (x^n + x^m + 1, Fibonacci form).

    taps=(n, m) picks another polynomial of the same order, such as FAR_TAPS.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}")
    high, low = taps if taps is not None else TAPS[order]
    if high != order or not 0 < low < high:
        raise ValueError(f"taps {taps} do not fit PRBS{order}")
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError("a PRBS seed must be non-zero and fit the register")
    bits = []
    for _ in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits


def far_prbs7(count, seed=None):
    """The far end's PRBS7 by x^7 + x + 1."""
    return prbs(7, count, seed, FAR_TAPS)


def align(received, sent, max_shift):
    """Shift of `sent` that best matches `received`, and the errors at that shift."""
    best = None
    for shift in range(max_shift + 1):
        window = sent[shift:shift + len(received)]
        if len(window) < len(received):
            break
        errors = sum(a != b for a, b in zip(received, window))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise ValueError("the sent sequence is too short to align")
    return best
