"""Channel mismatch: B's offset and gain against A, one draw a sample."""

import random

# Untrimmed offset sigma (input-referred) and gain mismatch sigma from the offset bench,
# 20 samples on the extracted core at each corner.
OFFSET_SIGMA_V = {"tt": 9.63e-3, "slow_cold": 11.35e-3, "fast_hot": 8.60e-3}
GAIN_SIGMA = {"tt": 1.45e-2, "slow_cold": 1.64e-2, "fast_hot": 1.18e-2}


def draw(corner, seed):
    """(offset_v, gain_error) of one sample, from its own fixed seed."""
    if corner not in OFFSET_SIGMA_V:
        raise ValueError(f"no mismatch sigmas for corner {corner!r}")
    generator = random.Random(f"mismatch {seed}")
    return generator.gauss(0.0, OFFSET_SIGMA_V[corner]), generator.gauss(0.0, GAIN_SIGMA[corner])
