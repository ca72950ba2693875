"""One-sided line spectrum of the noise cycle from the time-averaged autocovariance."""

from dataclasses import dataclass

import numpy as np

LAG_TOLERANCE = 1e-6


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Spectrum:
    """Power in V^2 of each line n / period_s, n from 0 to half the lag count over the cycle."""

    period_s: float
    power_v2: np.ndarray

    @property
    def frequencies_hz(self):
        return np.arange(len(self.power_v2)) / self.period_s

    @property
    def density_v2_per_hz(self):
        return self.power_v2 * self.period_s

    def line(self, harmonic):
        if not 0 <= harmonic < len(self.power_v2):
            raise SpectrumError(f"harmonic {harmonic} lies outside lines 0 to {len(self.power_v2) - 1}")
        return float(self.power_v2[harmonic])


def lines(lags_s, covariance_v2, period_s):
    """Spectrum from C(tau) at lags 0, step, ..., period_s / 2 with step = period_s / M, M even.

    The time-averaged autocovariance is even in lag, so the lags up to half the cycle give it over
    the whole cycle. No taper is applied: cycle-locked lines fall on the bins exactly.
    """
    lags_s = np.asarray(lags_s, dtype=float)
    covariance_v2 = np.asarray(covariance_v2, dtype=float)
    if lags_s.shape != covariance_v2.shape or lags_s.ndim != 1:
        raise SpectrumError("lags and covariances must be two lists of one length")
    if len(lags_s) < 2:
        raise SpectrumError(f"{len(lags_s)} lags, at least zero and half the cycle are needed")
    if not np.all(np.isfinite(covariance_v2)):
        raise SpectrumError("a covariance is not finite")
    size = 2 * (len(lags_s) - 1)
    step = period_s / size
    grid = np.arange(len(lags_s)) * step
    off = np.flatnonzero(np.abs(lags_s - grid) > LAG_TOLERANCE * step)
    if len(off):
        raise SpectrumError(
            f"lag {lags_s[off[0]]!r} s is off the grid of {step!r} s from zero to half of the {period_s!r} s cycle")

    folded = np.concatenate([covariance_v2, covariance_v2[-2:0:-1]])
    transform = np.fft.rfft(folded).real / size
    power = 2 * transform
    power[0] = transform[0]
    power[-1] = transform[-1]
    return Spectrum(period_s, power)
