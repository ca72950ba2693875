import random

import pytest

from model import calibration, sequencer
from model.spice import SimulationError

FREQUENCY_A = 300e6


def channels(match_code, step_hz, level_shift_hz=0.0):
    """A fixed; B moves by step_hz a code and meets A at match_code (in codes, half included)."""
    def frequencies(select, code, half):
        shift = {"mid": 0.0, "lo": -level_shift_hz, "hi": level_shift_hz}[select]
        return FREQUENCY_A + shift, FREQUENCY_A + shift + (code + 0.5 * half - match_code) * step_hz
    return frequencies


def python_search(frequencies, phases, window_s, fast):
    pairs = iter(phases)
    return calibration.search(lambda: frequencies("mid", 16, False)[0],
                              lambda code, half: frequencies("mid", code, half)[1],
                              window_s, lambda: next(pairs), fast=fast)


def seeded_phases(seed, count=7):
    generator = random.Random(seed)
    return [(generator.random(), generator.random()) for _ in range(count)]


@pytest.mark.parametrize("match_code, seed", [(3.3, 1), (27.6, 2), (16.2, 3), (9.9, 4)])
def test_rtl_picks_the_python_search_code_at_4_us(tmp_path, match_code, seed):
    frequencies = channels(match_code, 2.5 / 4e-6)
    phases = seeded_phases(seed)
    result = sequencer.calibrate(frequencies, phases, tmp_path)
    code, half, trace = python_search(frequencies, phases, 4e-6, fast=False)
    assert (result.code, result.half) == (code, half)
    assert [(item.code, item.count_a, item.count_b) for item in result.conversions[:5]] == trace
    assert abs(result.code + 0.5 * result.half - match_code) <= 0.5 + 1e-9


@pytest.mark.parametrize("match_code", [14.3, 5.6, 27.1])
def test_rtl_and_python_agree_at_200_ns_with_ties(tmp_path, match_code):
    # a fifth of a count a step, so conversions near the balance tie
    frequencies = channels(match_code, 0.2 / 200e-9)
    for seed in (5, 6, 7):
        phases = seeded_phases(seed)
        result = sequencer.calibrate(frequencies, phases, tmp_path / str(seed), fast=True)
        code, half, trace = python_search(frequencies, phases, 200e-9, fast=True)
        assert (result.code, result.half) == (code, half)
        assert [(item.code, item.count_a, item.count_b) for item in result.conversions[:5]] == trace


def test_exact_tie_at_4_us_keeps_the_code_with_half_low(tmp_path):
    frequencies = channels(24.0, 2.5 / 4e-6)
    phases = [(0.25, 0.25)] * 7
    result = sequencer.calibrate(frequencies, phases, tmp_path)
    assert (result.code, result.half) == (24, False)


def test_records_come_from_cal_lo_then_cal_hi(tmp_path):
    frequencies = channels(20.0, 2.5 / 4e-6, level_shift_hz=40e6)
    phases = [(0.5, 0.5)] * 7
    result = sequencer.calibrate(frequencies, phases, tmp_path)
    assert [item.select for item in result.conversions] == ["mid"] * 5 + ["lo", "hi"]
    assert result.cal_done
    low, high = result.conversions[5], result.conversions[6]
    assert result.records == {"lo_a": low.count_a, "lo_b": low.count_b, "hi_a": high.count_a, "hi_b": high.count_b}
    # 260 MHz and 340 MHz over 4 us
    assert result.records["lo_a"] == calibration.count(260e6, 4e-6, 0.5)
    assert result.records["hi_a"] == calibration.count(340e6, 4e-6, 0.5)


def test_counts_follow_each_channel_in_both_orders(tmp_path):
    # B over A's 1001 periods counts 1239, where a 4 us window of its own would hold 1240
    for frequency_a, frequency_b, count_b in ((250.3e6, 310e6, 1239), (310e6, 250.3e6, 1001)):
        entries = {("mid", 16, False): (frequency_a, frequency_b)}
        result = sequencer.run(entries, [(0.3, 0.2)], tmp_path)
        conversion = result.conversions[0]
        assert conversion.count_a == calibration.count(frequency_a, 4e-6, 0.3)
        assert (conversion.count_a, conversion.count_b) == calibration.counts(frequency_a, frequency_b, 4e-6, 0.3, 0.2)
        assert conversion.count_b == count_b


def test_a_code_outside_the_table_is_reported(tmp_path):
    entries = {("mid", 16, False): (FREQUENCY_A, FREQUENCY_A + 5e6)}
    with pytest.raises(sequencer.Unmeasured) as caught:
        sequencer.run(entries, [(0.1, 0.1), (0.1, 0.1)], tmp_path)
    assert (caught.value.code, caught.value.half) == (8, False)


@pytest.mark.parametrize("text", [
    "",
    "conversion 1 select 3 count_a 10 count_b 11 trim 16 half 0\n",
    "conversion 2 select 3 count_a 10 count_b 11 trim 16 half 0\nresult trim 8 half 0 cal_done 0 lo_a 0 lo_b 0 hi_a 0 hi_b 0\n",
    "harness: bad phase line 1 in table\n",
])
def test_a_garbled_printout_fails(text):
    with pytest.raises(SimulationError):
        sequencer.parse(text)


@pytest.mark.parametrize("phases, entries", [
    ([(1.0, 0.2)], {("mid", 16, False): (3e8, 3e8)}),
    ([(0.2, 0.2)], {("mid", 32, False): (3e8, 3e8)}),
    ([(0.2, 0.2)], {("mid", 16, False): (float("nan"), 3e8)}),
    ([], {("mid", 16, False): (3e8, 3e8)}),
])
def test_a_bad_table_is_refused(phases, entries):
    with pytest.raises(ValueError):
        sequencer.table_text(phases, entries)
