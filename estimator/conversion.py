"""Counts to held volts through a channel's two calibration records and its curvature term."""

import math
import numbers
from dataclasses import dataclass

import numpy as np


class FoldError(ValueError):
    """A count beyond the transfer's turning point; index is its place in the array."""

    def __init__(self, message, index):
        super().__init__(message)
        self.index = index


@dataclass(frozen=True)
class Transfer:
    """Count against level, c(v) = low_count + slope (v - low_v) + curvature (v - low_v) (v - high_v).

    This is the quadratic with the given curvature (counts per V^2) through both records, the same
    curve as the model's f0 + K1 (v - v0) + K2 (v - v0)^2 times the window whatever v0 is.
    """

    low_v: float
    high_v: float
    low_count: float
    high_count: float
    curvature: float

    def __post_init__(self):
        values = (self.low_v, self.high_v, self.low_count, self.high_count, self.curvature)
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
            raise ValueError(f"transfer terms must be finite numbers: {values}")
        if not self.high_v > self.low_v:
            raise ValueError(f"calibration levels {self.low_v} and {self.high_v} V do not rise")
        if not self.high_count > self.low_count:
            raise ValueError(f"records {self.low_count} and {self.high_count} do not rise")
        for level in (self.low_v, self.high_v):
            if not self.gain(level) > 0:
                raise ValueError(f"curvature {self.curvature} folds the transfer before {level} V")

    @property
    def slope(self):
        return (self.high_count - self.low_count) / (self.high_v - self.low_v)

    def gain(self, volts):
        """Counts per volt at a level."""
        return self.slope + self.curvature * (2 * volts - self.low_v - self.high_v)

    def counts(self, volts):
        volts = np.asarray(volts, dtype=float)
        return (self.low_count + self.slope * (volts - self.low_v)
                + self.curvature * (volts - self.low_v) * (volts - self.high_v))

    def volts(self, counts):
        """Level of each count on the rising side of the curve."""
        rise = np.asarray(counts, dtype=float) - self.low_count
        start = self.gain(self.low_v)
        discriminant = start * start + 4 * self.curvature * rise
        beyond = discriminant < 0
        if np.any(beyond):
            first = np.flatnonzero(np.atleast_1d(beyond))[0]
            raise FoldError(f"count {np.atleast_1d(counts)[first]} lies beyond the turning point of the transfer", first)

        # this root form stays exact as the curvature goes to zero
        return self.low_v + 2 * rise / (start + np.sqrt(discriminant))
