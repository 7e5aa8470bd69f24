"""PRBS7 (x^7 + x^6 + 1) as a Fibonacci LFSR, the pattern the lane sends."""

PERIOD = 127
MASK = 0x7F


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 0 < seed <= MASK:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit value, got {seed:#x}")


def _step(state):
    bit = ((state >> 6) ^ (state >> 5)) & 1
    return ((state << 1) | bit) & MASK, bit


def prbs7(seed, count):
    """The first count bits after seed. Each bit is bit 6 xor bit 5 of the register, and is shifted in at bit 0."""
    _check_seed(seed)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"PRBS7 bit count must be a non-negative integer, got {count!r}")

    bits = []
    state = seed
    for _ in range(count):
        state, bit = _step(state)
        bits.append(bit)
    return bits


def phase(seed, shift, count=None):
    """The seed that starts shift bits further along the sequence of seed, or with count, its first count bits."""
    _check_seed(seed)
    if isinstance(shift, bool) or not isinstance(shift, int):
        raise ValueError(f"PRBS7 shift must be an integer, got {shift!r}")

    state = seed
    for _ in range(shift % PERIOD):
        state, _ = _step(state)
    return state if count is None else prbs7(state, count)
