"""Cross-covariance of the two channels' volts by sample time in the noise cycle, and over lag."""

import math
from dataclasses import dataclass

import numpy as np

from estimator.countfile import CountFileError


class EstimateError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Covariance:
    """C(t, tau) at one lag, one value per sample-time bin, with the pairs that each bin holds."""

    lag_s: float
    period_s: float
    by_bin: np.ndarray
    pairs: np.ndarray

    @property
    def average(self):
        """C(tau), the mean over the bins, each bin weighted alike."""
        return float(np.mean(self.by_bin))


def first_times(counts):
    """Each pair's time in the cycle by its first sample: channel a, skew_s ahead of b."""
    return counts.times_s


def bin_index(times_s, period_s, bins):
    return np.floor(np.asarray(times_s) / period_s * bins).astype(int) % bins


def estimate(counts, bins):
    """C(t, tau) at the file's skew, about each channel's mean over the whole file."""
    if not (isinstance(bins, int) and bins >= 1):
        raise EstimateError(f"bins must be a positive whole number, not {bins!r}")
    header = counts.header
    deviation_a = counts.volts("a")
    deviation_b = counts.volts("b")
    deviation_a = deviation_a - deviation_a.mean()
    deviation_b = deviation_b - deviation_b.mean()

    index = bin_index(first_times(counts), header.period_s, bins)
    pairs = np.bincount(index, minlength=bins)
    empty = np.flatnonzero(pairs == 0)
    if len(empty):
        start = empty[0] * header.period_s / bins
        raise EstimateError(f"{counts.path}: sample-time bin {empty[0]} (from {start:.4g} s) holds no samples")
    sums = np.bincount(index, weights=deviation_a * deviation_b, minlength=bins)
    return Covariance(header.skew_s, header.period_s, sums / pairs, pairs)


@dataclass(frozen=True, eq=False)
class LagSet:
    """C(t, tau) of several count files, rows in rising lag."""

    lags_s: np.ndarray
    period_s: float
    by_bin: np.ndarray
    pairs: np.ndarray

    @property
    def average(self):
        return self.by_bin.mean(axis=1)


def over_lag(count_files, bins):
    """One autocovariance over lag from files of one noise cycle, each at its own skew."""
    count_files = list(count_files)
    if not count_files:
        raise EstimateError("no count files")
    period_s = count_files[0].header.period_s
    seen = {}
    for counts in count_files:
        if not math.isclose(counts.header.period_s, period_s, rel_tol=1e-9):
            raise CountFileError(
                f"{counts.path}: period_s {counts.header.period_s!r} differs from {period_s!r} in {count_files[0].path}")
        if counts.header.skew_s in seen:
            raise CountFileError(f"{counts.path}: skew_s {counts.header.skew_s!r} repeats that of {seen[counts.header.skew_s]}")
        seen[counts.header.skew_s] = counts.path

    estimates = sorted((estimate(counts, bins) for counts in count_files), key=lambda found: found.lag_s)
    return LagSet(np.array([found.lag_s for found in estimates]), period_s,
                  np.array([found.by_bin for found in estimates]),
                  np.array([found.pairs for found in estimates]))
