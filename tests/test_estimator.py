import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from estimator import autocovariance, conversion, countfile, spectrum

CASES = Path(__file__).parent / "cases"
PERIOD_S = 31.25e-9
WINDOW_S = 1e-6
CAL_LO_V = 1.12
CAL_HI_V = 1.28
RAIL_V = 1.20

# every statistical check allows this many standard errors, each worked out from the sample count
SIGMAS = 5.0


@dataclass(frozen=True)
class Channel:
    counts_at_rail: float
    gain: float
    curvature: float

    def counts(self, volts):
        return self.counts_at_rail + self.gain * (volts - RAIL_V) + self.curvature * (volts - RAIL_V) ** 2


# unequal offset and gain, and Kvco falling by a quarter over the rail as on the VCO
CHANNEL_A = Channel(2000.0, 2500.0, -1500.0)
CHANNEL_B = Channel(2031.0, 2440.0, -1420.0)

# a count of dither error is at most 1/4 count^2 in variance, at no less than 2000 counts per volt
QUANTISATION_V2 = (0.5 / 2000) ** 2


def header(skew_s):
    return countfile.Header(
        WINDOW_S, PERIOD_S, skew_s, CAL_LO_V, CAL_HI_V,
        CHANNEL_A.counts(CAL_LO_V), CHANNEL_A.counts(CAL_HI_V),
        CHANNEL_B.counts(CAL_LO_V), CHANNEL_B.counts(CAL_HI_V),
        CHANNEL_A.curvature, CHANNEL_B.curvature)


def make_counts(skew_s, times_s, rail_a, rail_b, own_v, generator):
    """Integer counts of both channels, each with its own noise and a random VCO phase."""
    size = len(times_s)
    held_a = RAIL_V + rail_a + generator.normal(0, own_v, size)
    held_b = RAIL_V + rail_b + generator.normal(0, own_v, size)
    count_a = np.floor(CHANNEL_A.counts(held_a) + generator.random(size)).astype(int)
    count_b = np.floor(CHANNEL_B.counts(held_b) + generator.random(size)).astype(int)
    return countfile.CountFile(f"skew {skew_s:.4g}", header(skew_s), np.asarray(times_s), count_a, count_b)


def grid(size):
    """Lags from zero to half the cycle in steps of PERIOD_S / size."""
    return [step * PERIOD_S / size for step in range(size // 2 + 1)]


def gaussian_pairs(lags_s, samples, sigma_v, correlation, own_v, seed):
    """Count files of a stationary Gaussian rail whose correlation at each lag is correlation(lag)."""
    generator = np.random.default_rng(seed)
    files = []
    for lag in lags_s:
        times = generator.random(samples) * PERIOD_S
        first = generator.normal(0, sigma_v, samples)
        rho = correlation(lag)
        second = rho * first + math.sqrt(1 - rho * rho) * generator.normal(0, sigma_v, samples)
        files.append(make_counts(lag, times, first, second, own_v, generator))
    return files


def mean_error(pairs, bin_variance):
    """Standard error of the mean over bins, each bin weighted alike."""
    return math.sqrt(np.sum(np.asarray(bin_variance) / pairs)) / len(pairs)


def line_weights(size, harmonic):
    """The spectrum's line as a sum over the lags 0 to size / 2."""
    steps = np.arange(size // 2 + 1)
    fold = np.where((steps == 0) | (steps == size // 2), 1.0, 2.0)
    scale = 1.0 if harmonic in (0, size // 2) else 2.0
    return scale * fold * np.cos(2 * math.pi * harmonic * steps / size) / size


@dataclass(frozen=True)
class Moments:
    """Means over each bin of A's time, for a known rail deviation x at A's and B's sample times."""

    product: np.ndarray
    spread: np.ndarray
    first: np.ndarray
    second: np.ndarray
    first_square: np.ndarray
    second_square: np.ndarray


def rail_moments(waveform, lag_s, bins, points=400):
    """Midpoint-rule means of x(t) x(t + lag) and of its variance over each bin, and of x and x^2."""
    times = (np.arange(bins * points) + 0.5) / (bins * points) * PERIOD_S
    first = waveform(times).reshape(bins, points)
    second = waveform((times + lag_s) % PERIOD_S).reshape(bins, points)
    product = first * second
    return Moments(product.mean(axis=1), product.var(axis=1), first.mean(axis=1), second.mean(axis=1),
                   (first ** 2).mean(axis=1), (second ** 2).mean(axis=1))


def product_variance(moments, own_v2):
    """Variance of one product of the channels' deviations in each bin, own noise included."""
    return moments.spread + own_v2 * (moments.first_square + moments.second_square) + own_v2 ** 2


def deterministic_files(waveform, lags_s, samples, own_v, seed):
    generator = np.random.default_rng(seed)
    files = []
    for lag in lags_s:
        times = generator.random(samples) * PERIOD_S
        files.append(make_counts(lag, times, waveform(times), waveform((times + lag) % PERIOD_S), own_v, generator))
    return files


# conversion

TRANSFER_LO = 784.0
TRANSFER_HI = 896.0
TRANSFER_CURVATURE = -500.0


def transfer(curvature=TRANSFER_CURVATURE):
    return conversion.Transfer(CAL_LO_V, CAL_HI_V, TRANSFER_LO, TRANSFER_HI, curvature)


def test_conversion_meets_the_records():
    assert transfer().volts([TRANSFER_LO, TRANSFER_HI]) == pytest.approx([CAL_LO_V, CAL_HI_V], abs=1e-12)


def test_conversion_without_curvature_is_the_straight_line():
    # 700 counts per volt through both records
    assert transfer(0.0).volts([843.2, 700.0]) == pytest.approx([1.12 + 59.2 / 700, 1.0], abs=1e-12)


def test_conversion_bends_with_the_curvature():
    # c(1.20) = 840 - 500 (0.08) (-0.08) = 843.2 and c(1.30) = 784 + 126 - 500 (0.18) (0.02) = 908.2
    assert transfer().volts([843.2, 908.2]) == pytest.approx([1.20, 1.30], abs=1e-12)


def test_conversion_curvature_sign_matters():
    # the same counts through a curvature of the wrong sign land 9.1 mV off, far outside the tolerance
    assert abs(transfer(-TRANSFER_CURVATURE).volts(843.2) - 1.20) > 9e-3


def test_conversion_round_trip_over_the_rail():
    levels = np.linspace(1.08, 1.32, 25)
    assert transfer().volts(transfer().counts(levels)) == pytest.approx(levels, abs=1e-12)


def test_count_beyond_the_turning_point_fails():
    # the transfer peaks at 1088.2 counts, at 1.90 V
    with pytest.raises(conversion.FoldError):
        transfer().volts([800.0, 1100.0])


@pytest.mark.parametrize("terms", [(1.28, 1.12, 784.0, 896.0, 0.0), (1.12, 1.28, 896.0, 784.0, 0.0),
                                   (1.12, 1.28, 784.0, 896.0, -5000.0), (1.12, 1.28, 784.0, 896.0, 5000.0),
                                   (1.12, 1.28, 784.0, float("nan"), 0.0)])
def test_bad_transfer_fails(terms):
    with pytest.raises(ValueError):
        conversion.Transfer(*terms)


# count files

def test_good_file_is_read():
    counts = countfile.read(CASES / "estimator_good.counts")
    assert counts.header.skew_s == 5.859375e-09
    assert counts.header.lo_b == 1826.712
    assert counts.header.curvature_a == -1500.0
    assert counts.times_s[2] == 7.8125e-09
    assert (counts.counts_a[3], counts.counts_b[3]) == (2050, 2077)
    assert len(counts.times_s) == 8


def test_file_round_trip(tmp_path):
    made = gaussian_pairs([PERIOD_S / 8], 50, 5e-3, lambda lag: 0.5, 1e-3, seed=3)[0]
    path = tmp_path / "round.counts"
    countfile.write(path, made.header, made.times_s, made.counts_a, made.counts_b)
    read = countfile.read(path)
    assert read.header == made.header
    assert np.array_equal(read.times_s, made.times_s)
    assert np.array_equal(read.counts_a, made.counts_a) and np.array_equal(read.counts_b, made.counts_b)


@pytest.mark.parametrize("name, line", [
    ("truncated_line", 16), ("truncated_end", 20), ("swapped_columns", 12), ("missing_column", 12),
    ("time_column_swapped", 13), ("non_numeric", 18), ("fractional_count", 14), ("wrong_key", 2),
    ("missing_key", 3), ("outside_cycle", 15), ("negative_time", 17), ("empty", 1), ("header_only", 13),
    ("no_column_line", 12), ("folded_curvature", 10), ("skew_outside", 3), ("records_fall", 7)])
def test_garbled_file_fails_naming_its_line(name, line):
    path = CASES / f"estimator_{name}.counts"
    with pytest.raises(countfile.CountFileError, match=rf"estimator_{name}\.counts, line {line}:"):
        countfile.read(path)


def test_count_past_the_turning_point_fails_naming_its_line():
    counts = countfile.read(CASES / "estimator_past_turn.counts")
    with pytest.raises(countfile.CountFileError, match=r"estimator_past_turn\.counts, line 17:"):
        autocovariance.estimate(counts, 2)


def test_absent_file_fails():
    with pytest.raises(countfile.CountFileError, match="estimator_absent.counts"):
        countfile.read(CASES / "estimator_absent.counts")


def test_empty_bin_fails():
    counts = countfile.read(CASES / "estimator_good.counts")
    with pytest.raises(autocovariance.EstimateError, match="bin"):
        autocovariance.estimate(counts, 16)


def test_repeated_skew_fails():
    files = gaussian_pairs([0.0, 0.0], 100, 5e-3, lambda lag: 1.0, 1e-3, seed=4)
    with pytest.raises(countfile.CountFileError, match="repeats"):
        autocovariance.over_lag(files, 2)


def test_mixed_periods_fail():
    files = gaussian_pairs([0.0, PERIOD_S / 4], 100, 5e-3, lambda lag: 0.0, 1e-3, seed=5)
    longer = dataclasses.replace(files[1].header, period_s=2 * PERIOD_S)
    files[1] = countfile.CountFile("longer", longer, files[1].times_s, files[1].counts_a, files[1].counts_b)
    with pytest.raises(countfile.CountFileError, match="longer: period_s"):
        autocovariance.over_lag(files, 2)


# stationary known answers

WHITE_SIGMA_V = 10e-3
WHITE_OWN_V = 5e-3
WHITE_SAMPLES = 20000
WHITE_LAGS = 16


@pytest.fixture(scope="module")
def white():
    files = gaussian_pairs(grid(WHITE_LAGS), WHITE_SAMPLES, WHITE_SIGMA_V, lambda lag: 1.0 if lag == 0 else 0.0,
                           WHITE_OWN_V, seed=11)
    return autocovariance.over_lag(files, 16)


def white_variance(rho):
    """Variance of one product of the two channels' volts."""
    signal = WHITE_SIGMA_V ** 2
    return (signal + WHITE_OWN_V ** 2 + QUANTISATION_V2) ** 2 + (rho * signal) ** 2


def white_removed_means():
    """Bound on the product of the two removed means."""
    return SIGMAS ** 2 * (WHITE_SIGMA_V ** 2 + WHITE_OWN_V ** 2 + QUANTISATION_V2) / WHITE_SAMPLES


def test_white_noise_is_an_impulse_of_its_variance(white):
    signal = WHITE_SIGMA_V ** 2
    removed_means = white_removed_means()
    for lag, pairs, found in zip(white.lags_s, white.pairs, white.average):
        rho = 1.0 if lag == 0 else 0.0
        tolerance = SIGMAS * mean_error(pairs, [white_variance(rho)] * len(pairs)) + removed_means
        # the channels' own noise adds a quarter of the signal variance to each channel, but not to C
        assert found == pytest.approx(rho * signal, abs=tolerance), f"lag {lag:.3g} s"
    assert white.lags_s[0] == 0.0 and white.average[0] > 0.5 * signal


def test_time_average_weights_every_bin_alike():
    # 1000 counts per volt and no curvature, so each count is 1 mV; both file means are 1200 counts
    line = countfile.Header(WINDOW_S, PERIOD_S, 0.0, CAL_LO_V, CAL_HI_V, 1120.0, 1280.0, 1120.0, 1280.0, 0.0, 0.0)
    counts = countfile.CountFile("hand", line, np.array([1e-9, 5e-9, 9e-9, 20e-9]),
                                 np.array([1210, 1210, 1210, 1170]), np.array([1205, 1205, 1205, 1185]))
    found = autocovariance.estimate(counts, 2)
    assert found.by_bin == pytest.approx([50e-6, 450e-6], rel=1e-9)
    assert list(found.pairs) == [3, 1]
    # weighting by pairs would give 150e-6
    assert found.average == pytest.approx(250e-6, rel=1e-9)


def test_white_noise_spectrum_is_flat(white):
    found = spectrum.lines(white.lags_s, white.average, PERIOD_S)
    signal = WHITE_SIGMA_V ** 2
    assert np.sum(found.power_v2) == pytest.approx(white.average[0], rel=1e-9)
    for harmonic in range(1, WHITE_LAGS // 2):
        weights = line_weights(WHITE_LAGS, harmonic)
        errors = [mean_error(pairs, [white_variance(1.0 if lag == 0 else 0.0)] * len(pairs))
                  for lag, pairs in zip(white.lags_s, white.pairs)]
        tolerance = SIGMAS * math.sqrt(np.sum((weights * errors) ** 2)) + np.sum(np.abs(weights)) * white_removed_means()
        assert found.line(harmonic) == pytest.approx(2 * signal / WHITE_LAGS, abs=tolerance), f"line {harmonic}"


LOW_PASS_SIGMA_V = 10e-3
LOW_PASS_TAU_S = 4e-9


def test_low_pass_noise_follows_its_exponential():
    samples = 20000
    files = gaussian_pairs(grid(16), samples, LOW_PASS_SIGMA_V, lambda lag: math.exp(-lag / LOW_PASS_TAU_S),
                           2e-3, seed=12)
    found = autocovariance.over_lag(files, 16)
    signal = LOW_PASS_SIGMA_V ** 2
    for lag, pairs, value in zip(found.lags_s, found.pairs, found.average):
        expected = signal * math.exp(-lag / LOW_PASS_TAU_S)
        variance = (signal + 2e-3 ** 2 + QUANTISATION_V2) ** 2 + expected ** 2
        tolerance = SIGMAS * mean_error(pairs, [variance] * len(pairs)) + SIGMAS ** 2 * (signal + 2e-3 ** 2) / samples
        assert value == pytest.approx(expected, abs=tolerance), f"lag {lag:.3g} s"


SQUARE_V = 20e-3
SQUARE_LAGS = 32


def square(times_s):
    return np.where(np.asarray(times_s) % PERIOD_S < PERIOD_S / 2, SQUARE_V, -SQUARE_V)


def square_line(harmonic, size, terms=20000):
    """Power of a line of the ideal square wave, with the lines that fold onto it from above."""
    total = 0.0
    for order in range(terms):
        for line in (harmonic + order * size, (order + 1) * size - harmonic):
            if line % 2:
                total += 8 * SQUARE_V ** 2 / (math.pi * line) ** 2
    return total


def test_square_wave_has_odd_harmonics_only():
    samples, own = 40000, 1e-3
    files = deterministic_files(square, grid(SQUARE_LAGS), samples, own, seed=13)
    found = autocovariance.over_lag(files, SQUARE_LAGS)
    lines = spectrum.lines(found.lags_s, found.average, PERIOD_S)

    own_variance = own ** 2 + QUANTISATION_V2
    errors = [mean_error(pairs, product_variance(rail_moments(square, lag, SQUARE_LAGS), own_variance))
              for lag, pairs in zip(found.lags_s, found.pairs)]
    # Over bins weighted alike the removed means leave only their product in each lag, because the
    # square wave's bin means cancel. Each mean is bounded at SIGMAS of its own error.
    bias = SIGMAS ** 2 * (SQUARE_V ** 2 + own_variance) / samples

    for harmonic in range(1, 11):
        weights = line_weights(SQUARE_LAGS, harmonic)
        tolerance = SIGMAS * math.sqrt(np.sum((weights * errors) ** 2)) + np.sum(np.abs(weights)) * bias
        expected = square_line(harmonic, SQUARE_LAGS) if harmonic % 2 else 0.0
        assert lines.line(harmonic) == pytest.approx(expected, abs=tolerance), f"harmonic {harmonic}"


def test_spectrum_of_a_cosine_is_one_line():
    size = 16
    lags = np.array(grid(size))
    for harmonic, power in ((1, 2e-4), (3, 5e-5), (size // 2, 1e-5)):
        found = spectrum.lines(lags, power * np.cos(2 * math.pi * harmonic * lags / PERIOD_S), PERIOD_S)
        expected = np.zeros(size // 2 + 1)
        expected[harmonic] = power
        assert found.power_v2 == pytest.approx(expected, abs=1e-18)
        assert found.frequencies_hz[harmonic] == pytest.approx(harmonic / PERIOD_S)
        assert found.density_v2_per_hz[harmonic] == pytest.approx(power * PERIOD_S)


@pytest.mark.parametrize("lags", [[0.0], [0.0, PERIOD_S / 4, PERIOD_S / 2 * 1.01], [PERIOD_S / 8, PERIOD_S / 4, PERIOD_S / 2],
                                  [0.0, PERIOD_S / 2, PERIOD_S / 4]])
def test_spectrum_rejects_lags_off_the_grid(lags):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.lines(lags, np.ones(len(lags)), PERIOD_S)


# cyclostationary known answers, checked bin by bin at a skew of three bins

CYCLE_BINS = 16
CYCLE_SKEW_S = 3 * PERIOD_S / CYCLE_BINS
SAWTOOTH_V = 20e-3


def sawtooth(times_s):
    return SAWTOOTH_V * (2 * (np.asarray(times_s) % PERIOD_S) / PERIOD_S - 1)


def test_sawtooth_matches_its_covariance_bin_by_bin():
    samples, own = 32000, 1e-3
    counts = deterministic_files(sawtooth, [CYCLE_SKEW_S], samples, own, seed=14)[0]
    found = autocovariance.estimate(counts, CYCLE_BINS)

    moments = rail_moments(sawtooth, CYCLE_SKEW_S, CYCLE_BINS)
    own_variance = own ** 2 + QUANTISATION_V2
    # each removed mean is off by up to SIGMAS of its own error, which moves a bin by that times the other channel's bin mean
    removed_mean = math.sqrt((SAWTOOTH_V ** 2 / 3 + own_variance) / samples)
    bias = SIGMAS * removed_mean * (np.abs(moments.first) + np.abs(moments.second)) + (SIGMAS * removed_mean) ** 2
    tolerance = SIGMAS * np.sqrt(product_variance(moments, own_variance) / found.pairs) + bias
    expected = moments.product
    for number in range(CYCLE_BINS):
        assert found.by_bin[number] == pytest.approx(expected[number], abs=tolerance[number]), f"bin {number}"
    assert found.average == pytest.approx(np.mean(expected), abs=math.sqrt(np.sum(tolerance ** 2)) / CYCLE_BINS)


GATED_SIGMA_V = 10e-3
GATED_TAU_S = 8e-9


def gated(times_s):
    """Noise switched on in the first half of the cycle."""
    return (np.asarray(times_s) % PERIOD_S < PERIOD_S / 2).astype(float)


def test_half_cycle_noise_matches_its_covariance_bin_by_bin():
    samples, own = 32000, 1e-3
    generator = np.random.default_rng(15)
    rho = math.exp(-CYCLE_SKEW_S / GATED_TAU_S)
    times = generator.random(samples) * PERIOD_S
    first = generator.normal(0, GATED_SIGMA_V, samples)
    second = rho * first + math.sqrt(1 - rho * rho) * generator.normal(0, GATED_SIGMA_V, samples)
    gate_a, gate_b = gated(times), gated((times + CYCLE_SKEW_S) % PERIOD_S)
    counts = make_counts(CYCLE_SKEW_S, times, gate_a * first, gate_b * second, own, generator)
    found = autocovariance.estimate(counts, CYCLE_BINS)

    signal = GATED_SIGMA_V ** 2
    gates = rail_moments(gated, CYCLE_SKEW_S, CYCLE_BINS)
    expected = gates.product * signal * rho
    own_variance = own ** 2 + QUANTISATION_V2
    # E[x_a^2 x_b^2] of a Gaussian pair is sigma^4 (1 + 2 rho^2) where both are on
    variance = (gates.product * signal ** 2 * (1 + 2 * rho ** 2) - expected ** 2
                + own_variance * signal * (gates.first + gates.second) + own_variance ** 2)
    removed_mean = math.sqrt((signal / 2 + own_variance) / samples)
    tolerance = SIGMAS * np.sqrt(variance / found.pairs) + (SIGMAS * removed_mean) ** 2
    assert expected.max() == pytest.approx(signal * rho) and expected.min() == 0.0
    for number in range(CYCLE_BINS):
        assert found.by_bin[number] == pytest.approx(expected[number], abs=tolerance[number]), f"bin {number}"
