"""Counter: rising edges of a free-running VCO in a window."""

import math


def count(frequency_hz, window_s, phase):
    """floor(f T + phase) - floor(phase), the ring's phase at the window's start in [0, 1)."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} outside [0, 1)")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency {frequency_hz!r} is not a positive number")
    if not window_s > 0:
        raise ValueError(f"window {window_s!r} is not positive")
    return math.floor(frequency_hz * window_s + phase) - math.floor(phase)
