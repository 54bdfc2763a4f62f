"""Reference model of the dither LFSR, one shift at a time."""

WIDTH = 23
MASK = (1 << WIDTH) - 1
TAPS = (1 << 18) | 1  # x^23 + x^18 + 1, Galois


def shift(state):
    feedback = state >> (WIDTH - 1) & 1
    state = (state << 1) & MASK
    return state ^ TAPS if feedback else state


def advance(state, shifts):
    for _ in range(shifts):
        state = shift(state)
    return state


def conversion_codes(seed, conversions):
    """Codes of the conversions after reset; reset loads seed, edge 0 steps four."""
    codes = []
    state = seed
    for _ in range(conversions):
        state = advance(state, 4)
        codes.append(state & 0xF)
    return codes
