"""Recovered PSD of a 32 MHz square wave on the rail, through the model, count files and the estimator."""

import functools
import math
import sys
from pathlib import Path

import numpy as np

from estimator import autocovariance, countfile, spectrum
from model import chain, fit, spice

FUNDAMENTAL_HZ = 32e6
PERIOD_S = 1 / FUNDAMENTAL_HZ
RAIL_V = 1.20
SQUARE_V = 20e-3
EDGE_S = 300e-12
WINDOW_S = 1e-6
HARMONICS = (3, 5, 7, 9)

# 64 lag steps a cycle put the 32nd line at Nyquist, so the lines that fold onto the 9th start
# at the 55th, about 20 dB below it with these edges
LAG_STEPS = 64
BINS = 128
SAMPLES = 8000


def square_rail(time_s):
    """1.20 V +- 20 mV, rising through 1.20 V at each whole period and falling half a period later.

    Each edge is linear over EDGE_S from one level to the other.
    """
    phase = time_s % PERIOD_S
    triangle = PERIOD_S / 4 - abs((phase - PERIOD_S / 4 + PERIOD_S / 2) % PERIOD_S - PERIOD_S / 2)
    return RAIL_V + SQUARE_V * max(-1.0, min(1.0, 2 * triangle / EDGE_S))


@functools.cache
def running_integral():
    """The rail's integral over one period at 0.3 ps steps."""
    grid = np.linspace(0.0, PERIOD_S, 100001)
    values = np.array([square_rail(time) for time in grid])
    return grid, np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])


def cycle_integral(time_s):
    """Integral of the rail from zero to time_s."""
    grid, running = running_integral()
    whole, phase = divmod(time_s, PERIOD_S)
    return whole * running[-1] + float(np.interp(phase, grid, running))


def square_mean(start_s, end_s):
    """The rail's mean over a count window, which the held level follows through the feedthrough."""
    return (cycle_integral(end_s) - cycle_integral(start_s)) / (end_s - start_s)


def expected_power(harmonic):
    """V^2 of a line of the trapezoid wave: the square wave's 4 A / (pi n), times the edge's sinc."""
    if harmonic % 2 == 0:
        return 0.0
    argument = math.pi * harmonic * EDGE_S / PERIOD_S
    amplitude = 4 * SQUARE_V / (math.pi * harmonic) * math.sin(argument) / argument
    return amplitude ** 2 / 2


def error_db(found_v2, expected_v2):
    if not found_v2 > 0:
        raise ValueError(f"recovered line of {found_v2!r} V^2 has no level in dB")
    return 10 * math.log10(found_v2 / expected_v2)


def worst(errors_db):
    """The error of largest magnitude, with its sign."""
    if not errors_db:
        raise ValueError("no errors to compare")
    return max(errors_db, key=abs)


def skews():
    return [step * PERIOD_S / LAG_STEPS for step in range(LAG_STEPS // 2 + 1)]


def header(parameters, records, skew_s):
    """Header of one skew's file; the curvature is the VCO's K2 referred through the sampler's gain."""
    curvature = {name: parameters.channel(name).k2_hz_per_v2 * parameters.channel(name).sampler_gain ** 2 * WINDOW_S
                 for name in ("a", "b")}
    return countfile.Header(WINDOW_S, PERIOD_S, skew_s, chain.CAL_LO, chain.CAL_HI,
                            records["lo_a"], records["hi_a"], records["lo_b"], records["hi_b"],
                            curvature["a"], curvature["b"])


def write_counts(parameters, folder, seed):
    records = chain.two_point_records(parameters, WINDOW_S, seed)
    times = np.random.default_rng(seed)
    paths = []
    for step, skew in enumerate(skews()):
        instants = times.random(SAMPLES) * PERIOD_S
        pairs = chain.convert_pairs(parameters, square_rail, instants, skew, WINDOW_S, seed * 1000 + step,
                                    rail_mean=square_mean)
        path = Path(folder) / f"psd_skew_{step:02d}.counts"
        countfile.write(path, header(parameters, records, skew), instants,
                        [pair[0] for pair in pairs], [pair[1] for pair in pairs])
        paths.append(path)
    return records, paths


def figures(lines):
    found = {harmonic: error_db(lines.line(harmonic), expected_power(harmonic)) for harmonic in (1, *HARMONICS)}
    relative = [found[harmonic] - found[1] for harmonic in HARMONICS]
    even = max(abs(lines.line(harmonic)) for harmonic in range(2, 11, 2))
    values = {"harmonic_error_db": abs(worst([found[harmonic] for harmonic in HARMONICS]))}
    values.update({f"harmonic_{harmonic}_db": found[harmonic] for harmonic in HARMONICS})
    values["fundamental_db"] = found[1]
    values["relative_error_db"] = abs(worst(relative))
    values["even_dbc"] = 10 * math.log10(even / lines.line(1))
    return values


def main():
    corner = spice.environment()
    seed = int(corner["SIGNOFF_SEED"] or 1)
    folder = Path(corner["SIGNOFF_DIR"])
    (folder / "fit").mkdir(exist_ok=True)

    parameters = fit.fit(folder / "fit")
    records, paths = write_counts(parameters, folder, seed)
    found = autocovariance.over_lag([countfile.read(path) for path in paths], BINS)
    lines = spectrum.lines(found.lags_s, found.average, PERIOD_S)

    for name, value in records.items():
        print(f"record_{name} = {value}")
    print(f"pairs = {int(found.pairs.sum())}")
    for name, value in figures(lines).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError) as failure:
        print(f"psd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
