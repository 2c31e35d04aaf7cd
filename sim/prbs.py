# ------------------------------------------------------------------------------
# prbs.py
# PRBS patterns for the victim and aggressor lanes
# ------------------------------------------------------------------------------

import numpy as np

# order, feedback taps
PRBS7  = (7,  (7, 6))
PRBS9  = (9,  (9, 5))
PRBS15 = (15, (15, 14))


def lfsr(polynomial, count, state):
    # Fibonacci register: each new bit is the XOR of the bits `tap` places back,
    # and the new bit is also the output, so b[n] = b[n - 7] ^ b[n - 6] for PRBS7
    order, taps = polynomial
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)):
        raise TypeError(f"start state must be an integer, not {type(state).__name__}")
    if not 0 < state < 1 << order:
        raise ValueError(f"start state {state} is not a non-zero {order}-bit value")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count {count!r} is not a non-negative integer")

    mask = (1 << order) - 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = 0
        for tap in taps:
            new ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, state=0x7F):
    return lfsr(PRBS7, count, state)


def prbs9(count, state=0x1FF):
    return lfsr(PRBS9, count, state)


def prbs15(count, state=0x7FFF):
    return lfsr(PRBS15, count, state)


def aggressor_patterns(count):
    # PRBS9 on the first aggressor and PRBS15 on the second, so that neither is
    # a shifted copy of the victim's PRBS7 or of the other aggressor. The start
    # states skip the long runs that follow the all-ones state, so both pads
    # switch from the first bits on.
    return prbs9(count, state=0x0F3), prbs15(count, state=0x1D2B)
