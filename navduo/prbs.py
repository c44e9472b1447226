"""PRBS sequences, as used by the logic and by the benches."""

import numpy as np

# taps of x^n + x^m + 1
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 23: (23, 18), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Bits of PRBSn from a Fibonacci register; the seed must not be zero."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}")
    tap_a, tap_b = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("a PRBS seed of zero locks the register")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (tap_a - 1)) ^ (state >> (tap_b - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits
