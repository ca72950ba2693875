import tempfile
from pathlib import Path

import pytest

from model import calibration, offset, spice

CASES = Path(__file__).parent / "cases"
VDD = 1.2
FREQUENCY_A = 250e6
GAIN_HZ_PER_V = 250e6
STEP_V = 2.5e-3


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


def test_frequency_needs_three_whole_periods():
    crossings = [number * 4e-9 for number in range(20)]
    assert offset.frequency(crossings, 0, 3 * 4e-9) == pytest.approx(250e6, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        offset.frequency(crossings, 0, 3 * 4e-9 - 1e-12)


def test_waveform_file_is_read_by_column():
    times, vco_a, vco_b = offset.read_waveforms(CASES / "offset_waveforms.data")
    assert times[2] == pytest.approx(1.2e-9)
    assert (vco_a[2], vco_b[2]) == (1.2, 0.0)


@pytest.mark.parametrize("name", ["offset_garbled.data", "offset_short_row.data", "offset_backwards.data", "absent.data"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(spice.SimulationError):
        offset.read_waveforms(CASES / name)


def test_schedule_samples_again_for_a_new_level():
    windows, sources = offset.schedule([(offset.CAL_LO, False), (offset.CAL_LO + offset.GAIN_STEP, False)])
    first = offset.FIRST_SAMPLE_NS + offset.EDGE_NS + offset.SAMPLE_SETTLE_NS
    second = first + offset.MEASURE_NS + offset.TRACK_NS + offset.EDGE_NS + offset.STEP_SETTLE_NS
    assert [window.start_ns for window in windows] == pytest.approx([first, second])
    assert [window.end_ns - window.start_ns for window in windows] == pytest.approx([offset.MEASURE_NS] * 2)
    assert [value for _, value in sources["samp"]] == [1, 1, 0, 0, 1, 1, 0]
    assert sources["level"][-1][1] == offset.CAL_LO + offset.GAIN_STEP


@pytest.mark.parametrize("step", [-0.04, 0.08])
def test_schedule_settles_longer_after_a_large_step(step):
    windows, _ = offset.schedule([(offset.CAL_LO, True), (offset.CAL_LO + step, True)])
    gap = windows[1].start_ns - windows[0].end_ns
    assert gap == pytest.approx(offset.TRACK_NS + offset.EDGE_NS + offset.LEVEL_SETTLE_NS)
    assert offset.LEVEL_SETTLE_NS > offset.STEP_SETTLE_NS


def test_rail_run_holds_every_level_and_partner_with_half_high():
    points = offset.rail_points()
    levels = [level for level, _ in points]
    assert all(half for _, half in points)
    assert set(offset.SLOPE_PARTNERS) | set(offset.SLOPE_PARTNERS.values()) == set(levels)
    assert set(offset.RAIL_LEVELS) <= set(offset.SLOPE_PARTNERS)
    for level, partner in offset.SLOPE_PARTNERS.items():
        assert abs(partner - level) == pytest.approx(offset.GAIN_STEP)
        # no offset is taken in the window that opens the run
        assert levels.index(level) > 0
    for level in offset.RAIL_LEVELS:
        assert abs(level - levels[levels.index(level) - 1]) == pytest.approx(offset.GAIN_STEP)
    assert offset.MID not in levels


def test_schedule_holds_half_from_the_start():
    windows, sources = offset.schedule([(offset.CAL_LO, True)])
    assert windows[0].half
    assert sources["half"] == [(0.0, 1)]


def test_schedule_rejects_a_half_change():
    with pytest.raises(ValueError):
        offset.schedule([(offset.CAL_LO, False), (offset.CAL_LO, True)])


@pytest.mark.parametrize("points", [[(offset.MID, False), (1.22, False)], [(1.22, True), (offset.MID, True)]])
def test_schedule_keeps_the_mid_path_to_one_point(points):
    with pytest.raises(ValueError):
        offset.schedule(points)


def test_mid_run_selects_both_levels_and_holds_cal_lo():
    windows, sources = offset.schedule([(offset.MID, False)])
    assert windows[0].level == offset.MID
    assert sources["level"] == [(0.0, offset.CAL_LO)]
    text = offset.deck(corner("."), "mid", 16, sources, 50.0, mid=True)
    assert "vsell sel_lo 0 {vdd}\n" in text and "vselh sel_hi 0 {vdd}\n" in text
    text = offset.deck(corner("."), "lo", 16, sources, 50.0)
    assert "vsell sel_lo 0 {vdd}\n" in text and "vselh sel_hi 0 0\n" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        offset.code_sources(code)


def test_code_bits_reach_their_pins():
    lines = offset.code_sources(0b10010).splitlines()
    assert lines == ["vt0 t0 0 0", "vt1 t1 0 {vdd}", "vt2 t2 0 0", "vt3 t3 0 0", "vt4 t4 0 {vdd}"]


def corner(folder):
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": str(VDD)}


def writing_run(frequency_a, frequency_b):
    """Stands for ngspice: writes both channels as pulse trains over the whole run."""

    def run(deck_text, folder, stem, names):
        stop = float(deck_text.split("\ntran 40p ")[1].split("n")[0]) * 1e-9
        columns = [pulse_train(frequency, 0.5, int(stop * frequency) + 1) for frequency in (frequency_a, frequency_b)]
        times = sorted(set(columns[0][0]) | set(columns[1][0]))
        rows = [" time v(vco_a) v(vco_b)"]
        for time in times:
            rows.append(" ".join(f"{value:.12e}" for value in [time, *(level(time, column) for column in columns)]))
        Path(folder, f"{stem}.data").write_text("\n".join(rows) + "\n")
        return {}

    return run


def level(time, column):
    times, values = column
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            if times[index] == times[index - 1]:
                return values[index]
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def test_sample_keeps_the_channels_apart(tmp_path):
    sample = offset.Sample(corner(tmp_path), writing_run(250e6, 262e6))
    frequency_a, frequency_b = sample.frequencies(calibration.CODE_MID, False)
    assert frequency_a == pytest.approx(250e6, rel=1e-6)
    assert frequency_b == pytest.approx(262e6, rel=1e-6)


@pytest.mark.parametrize("moved", [1 + 3e-3, 1 - 3e-3])
def test_moved_channel_a_fails(moved):
    sample = offset.Sample(corner("."))
    sample.check_same_a(FREQUENCY_A)
    with pytest.raises(spice.SimulationError):
        sample.check_same_a(FREQUENCY_A * moved)


class LinearSample:
    """Channel B reaches A at the code match on both calibration levels; B's gain is A's times (1 + gain_error)."""

    def __init__(self, match, gain_error=0.0):
        self.match = match
        self.gain_error = gain_error
        self.frequency_a = None
        self.largest_move = 0.0
        self.runs = []
        self.restarts = []
        self.folder = tempfile.mkdtemp(prefix="offset_")

    def simulate(self, code, points):
        self.frequency_a = FREQUENCY_A
        self.runs.append((code, points))

    def frequencies(self, code, half, level=offset.MID):
        rise = offset.volts(level) - offset.CAL_MID
        frequency_a = FREQUENCY_A + GAIN_HZ_PER_V * rise
        trim = GAIN_HZ_PER_V * STEP_V * (code + 0.5 * half - self.match)
        return frequency_a, frequency_a + GAIN_HZ_PER_V * self.gain_error * rise + trim


def expected_mv(sample, code, level):
    """Input-referred offset at a level: B's extra gain and the trim residual over the mean slope."""
    rise = level - offset.CAL_MID
    residual = STEP_V * (code + 0.5 - sample.match)
    return (sample.gain_error * rise + residual) / (1 + sample.gain_error / 2) * 1e3


@pytest.mark.parametrize("match, code", [(9.3, 9), (22.6, 22)])
def test_search_rounds_and_keeps_the_sign(match, code):
    figures, trace = offset.measure(LinearSample(match), 3)
    residual_steps = code + 0.5 - match
    assert figures["trim_code"] == code
    assert figures["residual_mv"] == pytest.approx(residual_steps * STEP_V * 1e3, rel=1e-6)
    assert figures["offset_cal_mv"] == pytest.approx(abs(figures["residual_mv"]))
    assert figures["untrimmed_signed_mv"] == pytest.approx((16 - match) * STEP_V * 1e3, rel=1e-6)
    assert figures["half_step_mv"] == pytest.approx(STEP_V / 2 * 1e3, rel=1e-6)
    assert figures["kvco_mhz_per_v"] == pytest.approx(GAIN_HZ_PER_V / 1e6, rel=1e-6)
    assert trace[0][0] == calibration.CODE_MID


def test_picked_code_runs_once_over_the_rail_with_half_high():
    sample = LinearSample(9.3)
    figures, _ = offset.measure(sample, 3)
    assert sample.runs[0] == (calibration.CODE_MID, [(offset.MID, False)])
    assert sample.runs[-1] == (figures["trim_code"], offset.rail_points())


@pytest.mark.parametrize("gain_error, high_mv, low_mv", [(0.02, 2.9 / 1.01, -1.9 / 1.01), (-0.02, -1.9 / 0.99, 2.9 / 0.99)])
def test_gain_mismatch_moves_the_offset_over_the_rail(gain_error, high_mv, low_mv):
    sample = LinearSample(9.3, gain_error)
    figures, _ = offset.measure(sample, 3)
    code = figures["trim_code"]
    for name, level in [("offset_low_mv", 1.08), ("offset_mid_mv", 1.20), ("offset_high_mv", 1.32)]:
        assert figures[name] == pytest.approx(expected_mv(sample, code, level), rel=1e-6)
    # 2 % of gain is 2.4 mV at 0.12 V from the search's level, on top of the 0.5 mV residual
    assert figures["offset_high_mv"] == pytest.approx(high_mv, rel=1e-6)
    assert figures["offset_low_mv"] == pytest.approx(low_mv, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(2.9 / (1 + gain_error / 2), rel=1e-6)
    assert figures["gain_mismatch_pct"] == pytest.approx(200 * gain_error / (2 + gain_error), rel=1e-6)
    assert figures["gain_mismatch_abs_pct"] == pytest.approx(abs(figures["gain_mismatch_pct"]))


def test_worst_offset_can_lie_at_the_low_end():
    # a residual of +0.2 step and 1 % less gain in B: +1.7 mV at 1.08 V, -0.7 mV at 1.32 V
    sample = LinearSample(9.3, -0.01)
    figures, _ = offset.measure(sample, 3)
    assert figures["offset_mv"] == pytest.approx(figures["offset_low_mv"])
    assert figures["offset_mv"] == pytest.approx(1.7 / 0.995, rel=1e-6)
    assert figures["offset_high_mv"] == pytest.approx(-0.7 / 0.995, rel=1e-6)


def test_worst_offset_can_lie_at_the_high_end():
    # a residual of +0.2 step and 1 % more gain in B: -0.7 mV at 1.08 V, +1.7 mV at 1.32 V
    sample = LinearSample(9.3, 0.01)
    figures, _ = offset.measure(sample, 3)
    assert figures["offset_mv"] == pytest.approx(figures["offset_high_mv"])
    assert figures["offset_mv"] == pytest.approx(1.7 / 1.005, rel=1e-6)
    assert figures["offset_low_mv"] == pytest.approx(-0.7 / 1.005, rel=1e-6)


def test_tie_on_the_balance_keeps_half_low_over_the_rail():
    sample = LinearSample(9.0)
    figures, _ = offset.measure(sample, 3)
    assert (figures["trim_code"], figures["trim_half"]) == (9, 0)
    assert sample.runs[-1] == (9, offset.rail_points(False))
    assert figures["residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["half_step_mv"] == pytest.approx(STEP_V / 2 * 1e3, rel=1e-6)


@pytest.mark.parametrize("offsets, picked", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                             ([-1.0, 0.5, 4.0], 4.0), ([4.0, 0.5, -1.0], 4.0)])
def test_worst_keeps_the_sign_of_the_largest(offsets, picked):
    assert offset.worst(offsets) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        offset.worst([])


def test_falling_gain_fails():
    sample = LinearSample(16)
    sample.frequencies = lambda code, half, level=offset.MID: (FREQUENCY_A - 1e6 * offset.volts(level),) * 2
    with pytest.raises(spice.SimulationError):
        offset.local_slope(sample, calibration.CODE_MID, True, offset.MID)
    with pytest.raises(spice.SimulationError):
        offset.gain_mismatch(sample, calibration.CODE_MID, True)


def test_rail_run_stores_every_level(tmp_path):
    sample = offset.Sample(corner(tmp_path), writing_run(250e6, 262e6))
    sample.simulate(9, offset.rail_points())
    for level in offset.RAIL_RUN:
        assert sample.frequencies(9, True, level) == pytest.approx((250e6, 262e6), rel=1e-6)
    assert sample.frequency_a is None


def test_small_move_of_channel_a_is_recorded():
    sample = offset.Sample(corner("."))
    sample.check_same_a(FREQUENCY_A)
    sample.check_same_a(FREQUENCY_A * (1 - 4e-4))
    sample.check_same_a(FREQUENCY_A * (1 + 1e-4))
    assert sample.largest_move == pytest.approx(4e-4)


def test_run_that_writes_no_waveform_fails(tmp_path):
    sample = offset.Sample(corner(tmp_path), lambda deck_text, folder, stem, names: {})
    with pytest.raises(spice.SimulationError):
        sample.frequencies(9, True, 1.20)


def test_a_search_that_parts_from_the_rtl_fails(monkeypatch):
    search = calibration.search

    def drifting(*arguments, **options):
        code, half, trace = search(*arguments, **options)
        return code ^ 1, half, trace

    monkeypatch.setattr(calibration, "search", drifting)
    with pytest.raises(spice.SimulationError, match="sequencer RTL"):
        offset.measure(LinearSample(9.3), 3)


def falling_back_run(frequency_a, frequency_b, failures):
    """Stands for ngspice: the first runs fall back on a transient operating point, later ones converge."""
    writer = writing_run(frequency_a, frequency_b)
    decks = []

    def run(deck_text, folder, stem, names):
        decks.append(deck_text)
        if len(decks) <= failures:
            raise spice.OperatingPointError("ngspice reported 'Note: Transient op started'")
        return writer(deck_text, folder, stem, names)

    return run, decks


def test_fallback_restarts_from_a_node_set_of_the_stronger_shunt(tmp_path):
    run, decks = falling_back_run(250e6, 262e6, 1)
    starts = []

    def starting_point(deck_text, folder, stem):
        starts.append(deck_text)
        return {"xafe.xcore.xva_n1": 0.18, "xafe.xcore.xva_vp": 1.85}

    sample = offset.Sample(corner(tmp_path), run, starting_point)
    assert sample.frequencies(calibration.CODE_MID, False) == pytest.approx((250e6, 262e6), rel=1e-6)
    assert sample.restarts == ["offset_c16_h0_mid"]
    assert len(starts) == 1 and ".options rshunt=1e+10" in starts[0]
    assert "\nop\nprint all\n" in starts[0] and "tran " not in starts[0]
    assert ".options rshunt=1e+12" in decks[1] and ".include offset_c16_h0_mid.nodeset" in decks[1]
    assert ".include offset_c16_h0_mid.nodeset" not in decks[0]
    assert (tmp_path / "offset_c16_h0_mid.nodeset").read_text() == (
        ".nodeset v(xafe.xcore.xva_n1)=0.18\n.nodeset v(xafe.xcore.xva_vp)=1.85\n")


def test_second_shunt_is_tried_when_the_first_start_fails(tmp_path):
    run, decks = falling_back_run(250e6, 262e6, 1)
    shunts = []

    def starting_point(deck_text, folder, stem):
        shunts.append(deck_text.split(".options rshunt=")[1].split()[0])
        if len(shunts) == 1:
            raise spice.SimulationError("ngspice exited 1")
        return {"vco_a": 0.0}

    sample = offset.Sample(corner(tmp_path), run, starting_point)
    sample.frequencies(calibration.CODE_MID, False)
    assert shunts == ["1e+10", "1e+11"]
    assert len(sample.restarts) == 1


def test_fallback_from_every_start_fails(tmp_path):
    run, decks = falling_back_run(250e6, 262e6, 3)
    sample = offset.Sample(corner(tmp_path), run, lambda deck_text, folder, stem: {"vco_a": 0.0})
    with pytest.raises(spice.SimulationError, match="node set"):
        sample.frequencies(calibration.CODE_MID, False)
    assert len(decks) == 3 and sample.restarts == []


def test_other_failure_is_not_restarted(tmp_path):
    def run(deck_text, folder, stem, names):
        raise spice.SimulationError("ngspice reported 'doAnalyses: TRAN:  Timestep too small'")

    def starting_point(deck_text, folder, stem):
        raise AssertionError("no restart expected")

    sample = offset.Sample(corner(tmp_path), run, starting_point)
    with pytest.raises(spice.SimulationError, match="Timestep"):
        sample.frequencies(calibration.CODE_MID, False)
