# ------------------------------------------------------------------------------
# patterns.py    PRBS7 and precoded patterns for the tests
# ------------------------------------------------------------------------------

import numpy as np


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1 from a seven-bit state, one bit a step."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits, dtype=np.int8)


def precode(data, word_bits=None):
    """b[n] = d[n] xor b[n-1]; with word_bits the carry is dropped at each word start."""
    coded = np.zeros_like(data)
    carry = 0
    for n, bit in enumerate(data):
        if word_bits and n % word_bits == 0:
            carry = 0
        carry = bit ^ carry
        coded[n] = carry
    return coded
