import numpy as np

from lanemeas import MeasureError


def prbs7(n, seed=0x7F):
    """Return n bits of the PRBS7 sequence x^7 + x^6 + 1."""
    if not 0 < seed < 0x80:
        raise MeasureError(f"PRBS7 seed {seed:#x} must be a nonzero 7-bit value")
    if n < 0:
        raise MeasureError(f"PRBS7 length {n} is negative")
    state = seed
    bits = np.empty(n, dtype=int)
    for index in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits
