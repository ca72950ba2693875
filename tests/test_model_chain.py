import json
import math
import random
import statistics
from dataclasses import replace
from pathlib import Path

import pytest

from model import chain, counter, mismatch, noise, parameters, sampler, vco
from model.parameters import REFERENCE_V, Channel, Parameters

CASES = Path(__file__).parent / "cases"
KVCO = 700e6
F0 = 300e6
STEP_HZ = 1.75e6


def straight(gain=1.0, pedestal=-0.04, f0=F0):
    return Channel(sampler_gain=gain, pedestal_v=pedestal, pedestal_curvature_per_v=0.0, f0_hz=f0,
                   k1_hz_per_v=KVCO, k2_hz_per_v2=0.0, k3_hz_per_v3=0.0, k4_hz_per_v4=0.0)


def model(**changes):
    values = dict(corner="tt", a=straight(), b=straight(), aperture_s=0.0, feedthrough=0.0,
                  trim_step_hz=STEP_HZ, half_step_hz=STEP_HZ / 2, ktc_v=0.0)
    values.update(changes)
    return Parameters(**values)


def test_count_is_edges_in_window():
    assert counter.count(250e6, 1e-6, 0.0) == 250
    assert counter.count(250e6, 1e-6, 0.999) == 250
    assert counter.count(250.5e6, 1e-6, 0.6) == 251
    assert counter.count(250.5e6, 1e-6, 0.4) == 250


@pytest.mark.parametrize("phase", [-0.1, 1.0])
def test_count_rejects_phase_outside_a_cycle(phase):
    with pytest.raises(ValueError):
        counter.count(250e6, 1e-6, phase)


@pytest.mark.parametrize("frequency_hz", [0.0, -1e6, math.nan])
def test_count_rejects_a_stopped_ring(frequency_hz):
    with pytest.raises(ValueError):
        counter.count(frequency_hz, 1e-6, 0.5)


def test_sampled_level_follows_gain_pedestal_and_curvature():
    channel = replace(straight(gain=0.9, pedestal=-0.05), pedestal_curvature_per_v=-0.5)
    assert sampler.sampled(channel, REFERENCE_V) == pytest.approx(REFERENCE_V - 0.05)
    assert sampler.sampled(channel, REFERENCE_V + 0.1) == pytest.approx(REFERENCE_V - 0.05 + 0.09 - 0.005)
    assert sampler.sampled(channel, REFERENCE_V - 0.1) == pytest.approx(REFERENCE_V - 0.05 - 0.09 - 0.005)


def test_held_level_takes_the_rail_after_the_aperture_and_its_later_move():
    terms = model(aperture_s=300e-12, feedthrough=0.1)
    rail = lambda time: 1.2 + 0.1e9 * time
    value = sampler.held(terms, terms.a, rail, 1e-9, 11e-9, 1e-6)
    taken = rail(1.3e-9)
    assert value == pytest.approx(sampler.sampled(terms.a, taken) + 0.1 * (rail(511e-9) - taken))


def test_feedthrough_takes_the_rail_mean_over_the_window():
    terms = model(aperture_s=0.0, feedthrough=0.1)
    # a 32 MHz square wave averages to its middle over 32 whole periods
    square = lambda time: 1.2 + (0.02 if (time * 32e6) % 1 < 0.5 else -0.02)
    for start in (0.0, 7.3e-9):
        assert sampler.window_mean(square, start, 1e-6) == pytest.approx(1.2, abs=2e-4)
    moved = sampler.feedthrough(terms, square, 1e-9, 11e-9, 1e-6)
    assert moved == pytest.approx(0.1 * (1.2 - square(1e-9)), abs=2e-5)
    closed = sampler.feedthrough(terms, square, 1e-9, 11e-9, 1e-6, rail_mean=lambda begin, end: 1.25)
    assert closed == pytest.approx(0.1 * (1.25 - square(1e-9)))


def test_vco_polynomial_about_the_reference():
    channel = replace(straight(), k2_hz_per_v2=-600e6, k3_hz_per_v3=-2e9, k4_hz_per_v4=6e9)
    rise = -0.1
    expected = F0 + KVCO * rise - 600e6 * rise ** 2 - 2e9 * rise ** 3 + 6e9 * rise ** 4
    assert vco.frequency(channel, REFERENCE_V + rise) == pytest.approx(expected, rel=1e-12)
    assert vco.slope(channel, REFERENCE_V + rise) == pytest.approx(
        KVCO - 1200e6 * rise - 6e9 * rise ** 2 + 24e9 * rise ** 3, rel=1e-12)


def test_gain_error_scales_the_rise_only():
    channel = straight()
    assert vco.frequency(channel, REFERENCE_V, 0.02) == pytest.approx(F0)
    assert vco.frequency(channel, REFERENCE_V + 0.1, 0.02) - F0 == pytest.approx(1.02 * KVCO * 0.1)


def test_more_code_runs_b_faster():
    terms = model()
    assert vco.trim(terms, 16, False) == 0
    assert vco.trim(terms, 20, False) == pytest.approx(4 * STEP_HZ)
    assert vco.trim(terms, 12, True) == pytest.approx(-3.5 * STEP_HZ)


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        vco.trim(model(), code, False)


def test_noise_has_the_estimated_sigma():
    generator = random.Random(3)
    draws = [noise.held_noise(model(ktc_v=2e-4), generator) for _ in range(4000)]
    assert statistics.pstdev(draws) == pytest.approx(2e-4, rel=0.05)
    assert noise.held_noise(model(), generator) == 0.0


def test_mismatch_draws_repeat_with_the_seed():
    assert mismatch.draw("tt", 7) == mismatch.draw("tt", 7)
    assert mismatch.draw("tt", 7) != mismatch.draw("tt", 8)


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_mismatch_sigmas_are_the_offset_bench_figures(corner):
    draws = [mismatch.draw(corner, seed) for seed in range(3000)]
    assert statistics.pstdev([offset for offset, _ in draws]) == pytest.approx(mismatch.OFFSET_SIGMA_V[corner], rel=0.06)
    assert statistics.pstdev([gain for _, gain in draws]) == pytest.approx(mismatch.GAIN_SIGMA[corner], rel=0.06)


def test_mismatch_at_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        mismatch.draw("nokit_corner", 1)


def test_counts_are_the_frequencies_with_seeded_phases():
    terms = model()
    pairs = chain.convert_pairs(terms, lambda time: 1.2, [0.0, 1e-6, 2e-6], 0.0, 1e-6, seed=5, half=False)
    streams = chain.Streams(5)
    expected = []
    for _ in range(3):
        frequency = F0 - KVCO * 0.04
        expected.append((math.floor(frequency * 1e-6 + streams.phase()), math.floor(frequency * 1e-6 + streams.phase())))
    assert pairs == expected
    assert pairs == chain.convert_pairs(terms, lambda time: 1.2, [0.0, 1e-6, 2e-6], 0.0, 1e-6, seed=5, half=False)


@pytest.mark.parametrize("skew_s, later", [(2e-9, "b"), (-2e-9, "a")])
def test_the_later_channel_catches_a_rail_step(skew_s, later):
    terms = model()
    rail = lambda time: 1.15 if time < 5e-9 else 1.25
    (count_a, count_b), = chain.convert_pairs(terms, rail, [4e-9 if skew_s > 0 else 6e-9], skew_s, 1e-6, seed=1,
                                              half=False)
    difference = count_b - count_a if later == "b" else count_a - count_b
    assert abs(difference - KVCO * 0.1 * 1e-6) <= 1


def test_feedthrough_moves_the_earlier_sample_towards_the_later_one():
    rail = lambda time: 1.15 if time < 5e-9 else 1.25
    plain = chain.convert_pairs(model(), rail, [4e-9], 2e-9, 1e-6, seed=1, half=False)[0]
    leaky = chain.convert_pairs(model(feedthrough=0.1), rail, [4e-9], 2e-9, 1e-6, seed=1, half=False)[0]
    assert leaky[1] == plain[1]
    assert abs(leaky[0] - plain[0] - 0.1 * KVCO * 0.1 * 1e-6) <= 1


def test_offset_and_gain_error_act_on_b():
    rail = lambda time: 1.3
    base = chain.convert_pairs(model(), rail, [0.0], 0.0, 1e-6, seed=2, half=False)[0]
    offset = chain.convert_pairs(model(), rail, [0.0], 0.0, 1e-6, seed=2, half=False, offset_v=0.01)[0]
    gained = chain.convert_pairs(model(), rail, [0.0], 0.0, 1e-6, seed=2, half=False, gain_error=0.05)[0]
    assert offset[0] == base[0] and abs(offset[1] - base[1] - 7) <= 1
    assert gained[0] == base[0] and abs(gained[1] - base[1] - 0.05 * KVCO * 0.06 * 1e-6) <= 1


def test_two_point_records_rise_from_cal_lo_to_cal_hi():
    records = chain.two_point_records(model(), 1e-6, seed=3, code=20, half=True)
    assert set(records) == {"lo_a", "lo_b", "hi_a", "hi_b"}
    assert abs(records["hi_a"] - records["lo_a"] - KVCO * 0.16 * 1e-6) <= 1
    assert abs(records["lo_b"] - records["lo_a"] - 4.5 * STEP_HZ * 1e-6) <= 1


def test_parameters_survive_their_file(tmp_path):
    terms = model(aperture_s=2.5e-10)
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": terms.to_dict()}))
    assert parameters.load(path) == terms


@pytest.mark.parametrize("name", ["model_incomplete.json", "model_garbled.json"])
def test_broken_parameter_file_fails(name):
    with pytest.raises(ValueError):
        parameters.load(CASES / name)


@pytest.mark.parametrize("offset_mv, code", [(-6.3, 18), (6.3, 13)])
def test_calibration_on_the_rtl_balances_either_sign(tmp_path, offset_mv, code):
    # 6.3 mV is 2.52 steps of 1.75 MHz at 700 MHz/V, so the balance lies at 16 -+ 2.52
    result = chain.calibrate(model(), tmp_path, seed=4, offset_v=offset_mv * 1e-3)
    assert (result.code, result.half) == (code, True)
    assert result.cal_done
    assert abs(result.records["hi_a"] - result.records["lo_a"] - KVCO * 0.16 * 4e-6) <= 1
    assert abs(result.records["lo_b"] - result.records["lo_a"]) <= 2


def test_calibration_refuses_a_window_the_sequencer_lacks(tmp_path):
    with pytest.raises(ValueError):
        chain.calibrate(model(), tmp_path, seed=4, window_s=1e-6)
