import math
from types import SimpleNamespace

import numpy as np
import pytest

from estimator import psd_bench, spectrum

PERIOD_S = psd_bench.PERIOD_S
EDGE_S = psd_bench.EDGE_S


@pytest.mark.parametrize("time_s, level_v", [
    (0.0, 1.20), (EDGE_S / 4, 1.21), (EDGE_S / 2, 1.22), (PERIOD_S / 4, 1.22), (PERIOD_S / 2 - EDGE_S / 2, 1.22),
    (PERIOD_S / 2, 1.20), (PERIOD_S / 2 + EDGE_S / 4, 1.19), (3 * PERIOD_S / 4, 1.18), (PERIOD_S - EDGE_S / 4, 1.19),
    (5 * PERIOD_S + PERIOD_S / 4, 1.22), (7 * PERIOD_S + 3 * PERIOD_S / 4, 1.18)])
def test_square_rail_levels_and_edges(time_s, level_v):
    assert psd_bench.square_rail(time_s) == pytest.approx(level_v, abs=1e-12)


def test_expected_lines_match_the_rail_fourier_series():
    points = 1 << 16
    times = (np.arange(points) + 0.5) / points * PERIOD_S
    rail = np.array([psd_bench.square_rail(time) for time in times]) - psd_bench.RAIL_V
    for harmonic in range(1, 12):
        coefficient = 2 * np.mean(rail * np.exp(-2j * math.pi * harmonic * times / PERIOD_S))
        assert abs(coefficient) ** 2 / 2 == pytest.approx(psd_bench.expected_power(harmonic), abs=1e-12)


def test_expected_fundamental_and_ninth():
    sinc = lambda harmonic: math.sin(math.pi * harmonic * EDGE_S / PERIOD_S) / (math.pi * harmonic * EDGE_S / PERIOD_S)
    assert psd_bench.expected_power(1) == pytest.approx(8 * 0.02 ** 2 / math.pi ** 2 * sinc(1) ** 2, rel=1e-12)
    assert psd_bench.expected_power(9) == pytest.approx(psd_bench.expected_power(1) / 81 * (sinc(9) / sinc(1)) ** 2,
                                                        rel=1e-12)


@pytest.mark.parametrize("found, expected, db", [(2.0, 1.0, 3.0103), (0.5, 1.0, -3.0103), (1e-6, 1e-6, 0.0)])
def test_error_db(found, expected, db):
    assert psd_bench.error_db(found, expected) == pytest.approx(db, abs=1e-4)


@pytest.mark.parametrize("found", [0.0, -1e-9, float("nan")])
def test_error_db_without_a_level_fails(found):
    with pytest.raises(ValueError):
        psd_bench.error_db(found, 1e-6)


@pytest.mark.parametrize("errors, picked", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5), ([0.5, -0.2], 0.5),
                                            ([-0.2, 0.5], 0.5)])
def test_worst_keeps_the_largest_magnitude_with_its_sign(errors, picked):
    assert psd_bench.worst(errors) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        psd_bench.worst([])


def line_spectrum(scales):
    power = np.array([psd_bench.expected_power(harmonic) for harmonic in range(psd_bench.LAG_STEPS // 2 + 1)])
    power[2] = power[1] * 1e-4
    for harmonic, scale in scales.items():
        power[harmonic] *= scale
    return spectrum.Spectrum(PERIOD_S, power)


def test_figures_of_the_expected_lines():
    values = psd_bench.figures(line_spectrum({}))
    assert values["harmonic_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert values["relative_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert values["even_dbc"] == pytest.approx(-40.0)


@pytest.mark.parametrize("scales, worst, name", [({3: 2.0, 9: 0.25}, 6.0206, "harmonic_9_db"),
                                                 ({3: 0.25, 9: 2.0}, 6.0206, "harmonic_3_db")])
def test_figures_pick_the_worst_harmonic_in_both_orders(scales, worst, name):
    values = psd_bench.figures(line_spectrum(scales))
    assert values["harmonic_error_db"] == pytest.approx(worst, abs=1e-4)
    assert values[name] == pytest.approx(-worst, abs=1e-4)


def test_relative_error_leaves_out_a_common_gain():
    values = psd_bench.figures(line_spectrum({harmonic: 0.5 for harmonic in range(1, 11)}))
    assert values["harmonic_error_db"] == pytest.approx(3.0103, abs=1e-4)
    assert values["fundamental_db"] == pytest.approx(-3.0103, abs=1e-4)
    assert values["relative_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_skews_fit_the_spectrum_grid():
    skews = psd_bench.skews()
    assert skews[0] == 0.0 and skews[-1] == pytest.approx(PERIOD_S / 2)
    assert len(skews) == psd_bench.LAG_STEPS // 2 + 1
    found = spectrum.lines(skews, np.zeros(len(skews)), PERIOD_S)
    assert found.frequencies_hz[9] == pytest.approx(288e6)


def test_header_refers_the_curvature_through_the_sampler_gain():
    channel_a = SimpleNamespace(k2_hz_per_v2=-440e6, sampler_gain=0.9)
    channel_b = SimpleNamespace(k2_hz_per_v2=-400e6, sampler_gain=1.0)
    parameters = SimpleNamespace(channel=lambda name: channel_a if name == "a" else channel_b)
    records = {"lo_a": 289, "hi_a": 387, "lo_b": 291, "hi_b": 388}
    header = psd_bench.header(parameters, records, PERIOD_S / 8)
    assert header.curvature_a == pytest.approx(-440e6 * 0.81 * 1e-6)
    assert header.curvature_b == pytest.approx(-400.0)
    assert (header.cal_lo_v, header.cal_hi_v) == (1.12, 1.28)
    assert (header.lo_a, header.hi_b, header.skew_s) == (289, 388, PERIOD_S / 8)


def test_window_mean_of_the_square_wave():
    period = psd_bench.PERIOD_S
    assert psd_bench.square_mean(0.0, 32 * period) == pytest.approx(psd_bench.RAIL_V, abs=1e-9)
    # the high half, between the edges' middles
    assert psd_bench.square_mean(0.0, period / 2) == pytest.approx(psd_bench.RAIL_V + psd_bench.SQUARE_V * (
        1 - psd_bench.EDGE_S / 2 / (period / 2)), rel=1e-6)
    assert psd_bench.square_mean(period / 2, period) == pytest.approx(psd_bench.RAIL_V - psd_bench.SQUARE_V * (
        1 - psd_bench.EDGE_S / 2 / (period / 2)), rel=1e-6)
