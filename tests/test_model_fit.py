import math
from pathlib import Path

import pytest

from model import fit, spice
from model.parameters import REFERENCE_V

from test_model_waveform import VDD

GAIN = 1.011
PEDESTAL_V = -0.0417
CURVATURE = -0.084
VCO = (337.2e6, 724e6, -666e6, -827e6, 6.6e9)


def held(level):
    rise = level - REFERENCE_V
    return REFERENCE_V + PEDESTAL_V + GAIN * rise + CURVATURE * rise ** 2


def frequency(level):
    return sum(value * (held(level) - REFERENCE_V) ** power for power, value in enumerate(VCO))


def test_polyfit_recovers_a_cubic():
    xs = [-0.15, -0.1, -0.02, 0.03, 0.08, 0.12]
    coefficients = [1.5, -2.0, 30.0, 400.0]
    ys = [sum(value * x ** power for power, value in enumerate(coefficients)) for x in xs]
    assert fit.polyfit(xs, ys, 3) == pytest.approx(coefficients, rel=1e-9)


def test_polyfit_needs_more_points_than_its_degree():
    with pytest.raises(ValueError):
        fit.polyfit([0.0, 0.1, 0.2], [1.0, 2.0, 3.0], 3)


def test_polyfit_needs_pairs():
    with pytest.raises(ValueError):
        fit.polyfit([0.0, 0.1, 0.2], [1.0, 2.0], 1)


def test_polyfit_fails_on_repeated_points():
    with pytest.raises(ValueError):
        fit.polyfit([0.1, 0.1, 0.1, 0.1], [1.0, 2.0, 3.0, 4.0], 2)


def test_channel_terms_are_recovered():
    levels = list(fit.VCO_LEVELS)
    channel, held_residual, vco_residual = fit.fit_channel(levels, [held(v) for v in levels],
                                                           [frequency(v) for v in levels])
    assert channel.sampler_gain == pytest.approx(GAIN, rel=1e-6)
    assert channel.pedestal_v == pytest.approx(PEDESTAL_V, rel=1e-6)
    assert channel.pedestal_curvature_per_v == pytest.approx(CURVATURE, rel=1e-5)
    assert channel.f0_hz == pytest.approx(VCO[0], rel=1e-9)
    assert channel.k1_hz_per_v == pytest.approx(VCO[1], rel=1e-6)
    assert channel.k2_hz_per_v2 == pytest.approx(VCO[2], rel=1e-5)
    assert held_residual < 1e-9 and vco_residual < 1.0


def test_falling_vco_fails():
    levels = list(fit.VCO_LEVELS)
    with pytest.raises(spice.SimulationError):
        fit.fit_channel(levels, [held(v) for v in levels], [2 * VCO[0] - frequency(v) for v in levels])


def test_unfinished_level_fails():
    levels = list(fit.VCO_LEVELS)
    frequencies = [frequency(v) for v in levels]
    frequencies[3] = math.nan
    with pytest.raises(ValueError):
        fit.fit_channel(levels, [held(v) for v in levels], frequencies)


def test_schedule_samples_each_level_after_tracking():
    windows, rail, samp, stop = fit.schedule([1.07, 1.11, 1.13])
    first = fit.FIRST_SAMPLE_NS + fit.EDGE_NS + fit.FIRST_SETTLE_NS
    second = first + fit.MEASURE_NS + fit.TRACK_NS + fit.EDGE_NS + fit.settle_ns(0.04)
    third = second + fit.MEASURE_NS + fit.TRACK_NS + fit.EDGE_NS + fit.settle_ns(0.02)
    assert [window.start_s * 1e9 for window in windows] == pytest.approx([first, second, third])
    assert [window.level for window in windows] == [1.07, 1.11, 1.13]
    assert stop == pytest.approx(third + fit.MEASURE_NS)
    assert [value for _, value in samp] == [1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert rail[-1][1] == 1.13


def test_larger_steps_settle_longer():
    assert fit.settle_ns(0.02) < fit.settle_ns(-0.04) < fit.settle_ns(0.12)


def test_schedule_needs_a_level():
    with pytest.raises(ValueError):
        fit.schedule([])


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        fit.code_sources(code)


def test_code_bits_reach_their_pins():
    lines = fit.code_sources(0b01000).splitlines()
    assert lines == ["vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 {vdd}", "vt4 t4 0 0"]


def corner():
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": str(VDD),
            "SIGNOFF_VDDQ": "3.3", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "."}


def writing_run(frequency_a, frequency_b, hold_a, hold_b):
    """Stands for ngspice: both channels as pulse trains and steady holds over the whole run."""

    def run(deck_text, folder, stem, names):
        stop = float(deck_text.split("\ntran 20p ")[1].split("n")[0]) * 1e-9
        step = 5e-12
        rows = [" time v(vco_a) v(vco_b) v(xafe.hold_a) v(xafe.hold_b)"]
        for index in range(int(stop / step) + 1):
            time = index * step
            levels = [VDD if (time * frequency) % 1 < 0.5 else 0.0 for frequency in (frequency_a, frequency_b)]
            rows.append(f"{time:.12e} {levels[0]} {levels[1]} {hold_a} {hold_b}")
        Path(folder, f"{stem}.data").write_text("\n".join(rows) + "\n")
        return {}

    return run


def test_level_run_keeps_the_channels_apart(tmp_path):
    rows = fit.level_run(corner(), tmp_path, "vco", [1.11, 1.15], run=writing_run(250e6, 262e6, 1.07, 1.08))
    assert [row["level"] for row in rows] == [1.11, 1.15]
    for row in rows:
        assert row["f_a"] == pytest.approx(250e6, rel=1e-3)
        assert row["f_b"] == pytest.approx(262e6, rel=1e-3)
        assert (row["hold_a"], row["hold_b"]) == pytest.approx((1.07, 1.08))


def test_noise_run_reads_the_integrated_noise(tmp_path):
    seen = []

    def run(deck_text, folder, stem, names):
        seen.append(deck_text)
        return {"onoise_total": 1.9e-4}

    assert fit.noise_run(corner(), tmp_path, run) == 1.9e-4
    assert ".options sparse" in seen[0] and "noise v(xafe.hold_a) vrail" in seen[0]


@pytest.mark.parametrize("value", [0.0, -1e-4, 0.5])
def test_implausible_noise_fails(tmp_path, value):
    with pytest.raises(spice.SimulationError):
        fit.noise_run(corner(), tmp_path, lambda *arguments: {"onoise_total": value})


def printing_run(output):
    """Stands for ngspice: the sampler deck's printed lines, read as spice.run reads them."""
    seen = []

    def run(deck_text, folder, stem, names):
        seen.append(deck_text)
        return spice.parse_figures(output, names)

    return run, seen


def test_sampler_run_takes_the_benchs_deck_and_its_units(tmp_path):
    output = ("aperture_a_ps = 262.76\naperture_b_ps = -81.5\n"
              "feedthrough_a_pct = 9.4854\nfeedthrough_b_pct = 4.5\naperture_ps = 90.6\n")
    run, seen = printing_run(output)
    terms = fit.sampler_run(corner(), tmp_path, run)
    assert terms["a"] == pytest.approx({"aperture_s": 262.76e-12, "feedthrough": 0.094854}, rel=1e-12)
    assert terms["b"] == pytest.approx({"aperture_s": -81.5e-12, "feedthrough": 0.045}, rel=1e-12)
    deck = seen[0].splitlines()
    assert deck[1:3] == [".include header.spice", ".include cells.spice"]
    assert deck[3:] == fit.SAMPLER_DECK.read_text().splitlines()[1:]


@pytest.mark.parametrize("output", ["aperture_a_ps = 262.76\nfeedthrough_a_pct = 9.5\nfeedthrough_b_pct = 9.5\n",
                                    "aperture_a_ps = 262.76\naperture_b_ps = 26x\n"
                                    "feedthrough_a_pct = 9.5\nfeedthrough_b_pct = 9.5\n"])
def test_sampler_run_without_a_channels_aperture_fails(tmp_path, output):
    with pytest.raises(spice.SimulationError):
        fit.sampler_run(corner(), tmp_path, printing_run(output)[0])
