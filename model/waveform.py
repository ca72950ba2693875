"""Frequencies and levels from the waveforms that ngspice writes with wrdata."""

import math
from pathlib import Path

from model.spice import SimulationError


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    names are the vectors after time, in the order of the wrdata line.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"simulation wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    heading = lines[0].split()
    if heading != ["time", *names]:
        raise SimulationError(f"{path.name} holds {' '.join(heading)!r}, not time and {' '.join(names)!r}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numbers: {line.strip()!r}") from None
        if len(row) != len(heading) or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path.name} line {number} needs {len(heading)} finite values: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise SimulationError(f"{path.name} line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds {len(rows)} points")
    return dict(zip(heading, (list(column) for column in zip(*rows))))


def rising_crossings(times, values, threshold):
    """Times at which the waveform rises through the threshold, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def falling_crossings(times, values, threshold):
    """Times at which the waveform falls through the threshold."""
    return rising_crossings(times, [-value for value in values], -threshold)


def frequency(crossings, start, end, least_periods=2):
    """Mean frequency over the whole periods between the first and last crossing inside the window."""
    inside = [time for time in crossings if start <= time <= end]
    if len(inside) < least_periods + 1:
        raise SimulationError(
            f"{max(len(inside) - 1, 0)} periods between {start * 1e9:.1f} and {end * 1e9:.1f} ns, "
            f"fewer than {least_periods}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean(times, values, start, end):
    """Time average over the window, trapezoidal between points and interpolated at its edges."""
    if not times[0] <= start < end <= times[-1]:
        raise SimulationError(f"window {start * 1e9:.2f} to {end * 1e9:.2f} ns lies outside the run")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                span = times[index] - times[index - 1]
                share = (time - times[index - 1]) / span if span > 0 else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < end]
    points.append((end, at(end)))
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)
