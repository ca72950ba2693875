from pathlib import Path

import pytest

from model import spice, waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NAMES = ["v(vco_a)", "v(vco_b)", "v(xafe.hold_a)", "v(xafe.hold_b)"]


def pulse_train(frequency_hz, duty, periods, rise_s=20e-12, points_per_edge=4):
    """Trapezoid pulses from 0 to vdd; each rise starts at a whole period."""
    period = 1 / frequency_hz
    times, values = [], []
    for number in range(periods):
        start = number * period
        for share in [index / points_per_edge for index in range(points_per_edge + 1)]:
            times.append(start + share * rise_s)
            values.append(share * VDD)
        for share in [index / points_per_edge for index in range(points_per_edge + 1)]:
            times.append(start + duty * period + share * rise_s)
            values.append((1 - share) * VDD)
    return times, values


def test_columns_are_read_by_name():
    columns = waveform.read_columns(CASES / "model_levels.data", NAMES)
    assert columns["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert columns["v(vco_b)"] == [1.2, 0.0, 1.2]
    assert columns["v(xafe.hold_b)"][1] == 1.16


@pytest.mark.parametrize("name", ["model_garbled.data", "model_short_row.data", "model_backwards.data",
                                  "model_swapped_columns.data", "absent.data"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(spice.SimulationError):
        waveform.read_columns(CASES / name, NAMES)


def test_rising_and_falling_crossings_fall_mid_edge():
    times, values = pulse_train(250e6, 0.3, 4)
    rising = waveform.rising_crossings(times, values, VDD / 2)
    falling = waveform.falling_crossings(times, values, VDD / 2)
    assert rising == pytest.approx([number * 4e-9 + 10e-12 for number in range(4)], abs=1e-15)
    assert falling == pytest.approx([number * 4e-9 + 1.2e-9 + 10e-12 for number in range(4)], abs=1e-15)


def test_frequency_counts_whole_periods_in_window():
    times, values = pulse_train(250e6, 0.5, 20)
    crossings = waveform.rising_crossings(times, values, VDD / 2)
    assert waveform.frequency(crossings, 3e-9, 61e-9) == pytest.approx(250e6, rel=1e-9)


def test_frequency_fails_with_too_few_periods():
    times, values = pulse_train(250e6, 0.5, 20)
    crossings = waveform.rising_crossings(times, values, VDD / 2)
    with pytest.raises(spice.SimulationError):
        waveform.frequency(crossings, 0, 7e-9)


def test_mean_of_a_ramp_is_its_middle():
    times = [0.0, 4e-9, 10e-9]
    values = [0.0, 0.4, 1.0]
    assert waveform.mean(times, values, 2e-9, 4e-9) == pytest.approx(0.3, rel=1e-12)
    assert waveform.mean(times, values, 3e-9, 7e-9) == pytest.approx(0.5, rel=1e-12)


def test_mean_outside_the_run_fails():
    with pytest.raises(spice.SimulationError):
        waveform.mean([0.0, 1e-9], [0.0, 1.0], 0.5e-9, 2e-9)
