"""Follower and ring VCO: frequency against the held level, and channel B's trim."""

from model.calibration import CODE_BITS, CODE_MID
from model.parameters import REFERENCE_V


def frequency(channel, held_v, gain_error=0.0):
    """f0 + K1 (v - v0) + K2 (v - v0)^2, with K3 and K4 terms; gain_error scales the rise about v0.

    Kvco falls by about a quarter across the rail and not at a constant rate: a quadratic alone
    leaves up to 1.3 counts at 1 us.
    """
    return channel.f0_hz + (1 + gain_error) * sum(
        value * (held_v - REFERENCE_V) ** power for power, value in enumerate(terms(channel), 1))


def terms(channel):
    return (channel.k1_hz_per_v, channel.k2_hz_per_v2, channel.k3_hz_per_v3, channel.k4_hz_per_v4)


def slope(channel, held_v):
    return sum(power * value * (held_v - REFERENCE_V) ** (power - 1) for power, value in enumerate(terms(channel), 1))


def trim(parameters, code, half):
    """Frequency that the trim DAC adds to channel B against code 16 with half low."""
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << CODE_BITS) - 1}")
    return parameters.trim_step_hz * (code - CODE_MID) + parameters.half_step_hz * bool(half)
