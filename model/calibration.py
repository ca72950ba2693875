"""Start-up trim search of channel B, as the sequencer runs it."""

import math

CODE_BITS = 5
CODE_MID = 1 << (CODE_BITS - 1)


def count(frequency_hz, window_s, phase):
    """Edges of a free-running VCO in a window, with the ring's phase at the window's start."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} outside [0, 1)")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency {frequency_hz!r} is not a positive number")
    return math.floor(frequency_hz * window_s + phase)


def search(frequency_a, frequency_b, window_s, phases, fast=False):
    """Successive approximation on the trim code.

    frequency_a() and frequency_b(code, half) give each channel's VCO frequency
    for one conversion; phases() gives a pair of ring phases in [0, 1).
    Conversions 1 to 5 run with half low and set one bit each, which is cleared
    when B counts more than A. The code is then used with half high, so the
    residual lies within half a step of the balance point. With 4 us windows
    equal counts keep the bit and leave half low, because a step is several
    counts and the balance then lies on the visited code. With the 200 ns
    windows of the test mode (fast) equal counts alternate between clearing and
    keeping the bit, clearing first.
    Returns the code, half and the list of conversions as (code, count_a, count_b).
    """
    code = 0
    clear_on_tie = True
    balanced = False
    trace = []
    for bit in reversed(range(CODE_BITS)):
        code |= 1 << bit
        phase_a, phase_b = phases()
        count_a = count(frequency_a(), window_s, phase_a)
        count_b = count(frequency_b(code, False), window_s, phase_b)
        trace.append((code, count_a, count_b))
        if count_b > count_a:
            code &= ~(1 << bit)
        elif count_b == count_a:
            if not fast:
                balanced = True
            else:
                if clear_on_tie:
                    code &= ~(1 << bit)
                clear_on_tie = not clear_on_tie
    return code, not balanced, trace
