# PRBS7 pattern source

import numpy as np

PERIOD = 127


# The pattern starts with the seed's own bits, MSB first, so the default seed opens on seven 1s
def prbs7(n, seed=0x7F):
    if isinstance(n, bool) or int(n) != n or n < 0:
        raise ValueError(f"bit count must be a whole number of at least 0, got {n!r}")
    if isinstance(seed, bool) or int(seed) != seed or not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed!r}")

    # Build one period, then repeat it
    bits = [(int(seed) >> shift) & 1 for shift in range(6, -1, -1)]
    while len(bits) < PERIOD:
        bits.append(bits[-6] ^ bits[-7])
    return np.resize(np.array(bits, dtype=np.uint8), int(n))
