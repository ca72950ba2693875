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


def counts(frequency_a, frequency_b, window_s, phase_a, phase_b):
    """Both channels' counts in a calibration window.

    A counts its own edges in the window. B counts its edges over the same whole periods of A,
    from B's phase at the first of them, so only B's phase quantises the difference.
    """
    count_a = count(frequency_a, window_s, phase_a)
    return count_a, count(frequency_b, count_a / frequency_a, phase_b)


def search(frequency_a, frequency_b, window_s, phases, fast=False):
    """Successive approximation on the trim code, until B's count matches A's.

    frequency_a() and frequency_b(code, half) give each channel's VCO frequency
    for one conversion; phases() gives a pair of ring phases in [0, 1).
    Conversions 1 to 5 run with half low and set one bit each, which is cleared
    when B counts more than A. Equal counts put the balance within one count of
    the visited code: the bit search ends there and half stays low. Otherwise
    the code is used with half high, so the residual lies within half a step of
    the balance. With the 200 ns windows of the test mode (fast) a count is
    several steps, and each search conversion after the tie whose counts differ
    moves the code one step against the difference.
    Returns the code, half and the list of conversions as (code, count_a, count_b).
    """
    code = 1 << (CODE_BITS - 1)
    balanced = False
    trace = []
    for bit in reversed(range(CODE_BITS)):
        phase_a, phase_b = phases()
        count_a, count_b = counts(frequency_a(), frequency_b(code, False), window_s, phase_a, phase_b)
        trace.append((code, count_a, count_b))
        if balanced:
            if fast and count_b > count_a:
                code = max(code - 1, 0)
            elif fast and count_b < count_a:
                code = min(code + 1, (1 << CODE_BITS) - 1)
        elif count_b == count_a:
            balanced = True
        else:
            if count_b > count_a:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
    return code, not balanced, trace
