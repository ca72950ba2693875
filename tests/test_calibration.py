import random

import pytest

from model import calibration

FREQUENCY_A = 300e6
COUNTS_PER_STEP = 2.5


def channel_b(match_code, step_hz=COUNTS_PER_STEP / 4e-6):
    return lambda code, half: FREQUENCY_A + (code + 0.5 * half - match_code) * step_hz


def fixed_phases(phase_a, phase_b):
    return lambda: (phase_a, phase_b)


def residual_steps(match_code, code):
    return code + 0.5 - match_code


def test_count_is_edges_in_window():
    assert calibration.count(250e6, 1e-6, 0.0) == 250
    assert calibration.count(250e6, 1e-6, 0.999) == 250
    assert calibration.count(250.5e6, 1e-6, 0.6) == 251


@pytest.mark.parametrize("phase", [-0.1, 1.0])
def test_count_rejects_phase_outside_a_cycle(phase):
    with pytest.raises(ValueError):
        calibration.count(250e6, 1e-6, phase)


@pytest.mark.parametrize("frequency", [float("nan"), 0.0, -1e6, None])
def test_count_rejects_garbled_frequency(frequency):
    with pytest.raises((ValueError, TypeError)):
        calibration.count(frequency, 1e-6, 0.5)


def test_match_above_mid_code_rounds():
    # balance at 18.05: code 18 with half leaves 0.45 step
    code, half, trace = calibration.search(lambda: FREQUENCY_A, channel_b(18.05, step_hz=1e3), 1.0, fixed_phases(0.5, 0.5))
    assert (code, half) == (18, True)
    assert [visited for visited, _, _ in trace] == [16, 24, 20, 18, 19]


def test_match_below_mid_code_rounds():
    code, _, _ = calibration.search(lambda: FREQUENCY_A, channel_b(5.7, step_hz=1e3), 1.0, fixed_phases(0.5, 0.5))
    assert code == 5
    assert abs(residual_steps(5.7, code)) <= 0.5


@pytest.mark.parametrize("offset_steps", [0.1, 0.9, -0.9, 7.3, -11.6])
def test_residual_within_half_step_and_a_count(offset_steps):
    match = calibration.CODE_MID + offset_steps
    phases = random.Random(7)
    code, half, _ = calibration.search(lambda: FREQUENCY_A, channel_b(match), 4e-6,
                                       lambda: (phases.random(), phases.random()))
    # one count at 4 us is 0.4 step
    assert abs(code + 0.5 * half - match) <= 0.5 + 1 / COUNTS_PER_STEP


def test_b_faster_than_a_lowers_code():
    high, _, _ = calibration.search(lambda: FREQUENCY_A, channel_b(25.2, step_hz=1e3), 1.0, fixed_phases(0.5, 0.5))
    low, _, _ = calibration.search(lambda: FREQUENCY_A, channel_b(6.2, step_hz=1e3), 1.0, fixed_phases(0.5, 0.5))
    assert (high, low) == (25, 6)


def test_b_is_counted_over_whole_periods_of_a():
    # A counts floor(100.6 + 0.5) = 101 edges; B counts over 101 periods of A, 1.00398 us
    assert calibration.counts(100.6e6, 200e6, 1e-6, 0.5, 0.3) == (101, 201)
    assert calibration.count(200e6, 1e-6, 0.3) == 200
    assert calibration.counts(200e6, 100.6e6, 1e-6, 0.3, 0.5) == (200, 101)


def test_first_tie_ends_the_search_with_half_low():
    for fast in (False, True):
        code, half, trace = calibration.search(lambda: 100.0, lambda code, half: 100.0, 1.0, fixed_phases(0.0, 0.0),
                                               fast=fast)
        assert [visited for visited, _, _ in trace] == [16] * 5
        assert (code, half) == (16, False)


def scripted_b(relations):
    """B faster (b), slower (a) or equal (=) to A in each conversion, in order."""
    order = iter(relations)
    return lambda code, half: {"b": 101.0, "a": 99.0, "=": 100.0}[next(order)]


@pytest.mark.parametrize("relations, code, half", [("=bbbb", 16, False), ("a=bbb", 24, False),
                                                   ("baab=", 13, False), ("babab", 10, True)])
def test_slow_tie_keeps_its_bit_and_holds_half_low(relations, code, half):
    assert calibration.search(lambda: 100.0, scripted_b(relations), 1.0, fixed_phases(0.0, 0.0))[:2] == (code, half)


@pytest.mark.parametrize("relations, code", [("=bbbb", 12), ("b=a==", 9), ("a=bb=", 22), ("babab", 10)])
def test_fast_differences_after_the_tie_move_the_code_one_step(relations, code):
    assert calibration.search(lambda: 100.0, scripted_b(relations), 1.0, fixed_phases(0.0, 0.0),
                              fast=True)[0] == code


def test_fast_search_leaves_b_within_one_count():
    # a step is a fifth of a count at 200 ns, so equal counts are common near the balance
    phases = random.Random(11)
    step_hz = 0.2 / 200e-9
    for offset_steps in (0.3, -0.7, 2.9, -4.6, 8.2, -13.1):
        match = calibration.CODE_MID + offset_steps
        code, half, _ = calibration.search(lambda: FREQUENCY_A, channel_b(match, step_hz), 200e-9,
                                           lambda: (phases.random(), phases.random()), fast=True)
        assert abs(code + 0.5 * half - match) * step_hz * 200e-9 < 1


def test_slow_tie_lands_on_the_balance():
    # balance on code 20 exactly: the tie there leaves no residual where half would leave half a step
    code, half, _ = calibration.search(lambda: FREQUENCY_A, channel_b(20.0), 4e-6, fixed_phases(0.5, 0.5))
    assert (code, half) == (20, False)
