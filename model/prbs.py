"""PRBS7 and PRBS31 patterns of the transmitter."""

import numpy as np

from model import inputs


def _fibonacci_lfsr(count, seed, length, tap):
    count = inputs.whole("count", count)
    if count < 0:
        raise ValueError("count must not be negative")
    seed = inputs.whole("seed", seed)
    if not 0 < seed < 2 ** length:
        raise ValueError(f"seed must be a nonzero {length}-bit value")

    # one period is generated and then repeated
    period = 2 ** length - 1
    span = min(count, period)
    history = np.array([(seed >> bit) & 1 for bit in range(length - 1, -1, -1)], dtype=np.int8)
    bits = np.concatenate((history, np.zeros(span, dtype=np.int8)))

    # an output needs no bit newer than tap bits back, which lets tap bits be filled at once
    for start in range(length, length + span, tap):
        stop = min(start + tap, length + span)
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - length:stop - length]
    return np.resize(bits[length:], count).astype(int)


# seed bit 0 is the bit just before the first output, and bit k the one k + 1 bits earlier.
# each output is the new feedback bit, a(n) = a(n - 6) xor a(n - 7) here and a(n - 28) xor a(n - 31) in prbs31
def prbs7(count, seed=0x7F):
    return _fibonacci_lfsr(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    return _fibonacci_lfsr(count, seed, 31, 28)
