import pytest

from model import fit, spice, trim
from model.calibration import CODE_MID

from test_model_fit import corner, writing_run


def row(level, frequency_b, hold_b):
    return {"level": level, "f_a": 300e6, "f_b": frequency_b, "hold_a": hold_b, "hold_b": hold_b}


def test_held_slope_is_b_against_its_held_level():
    assert fit.held_slope(row(1.17, 320e6, 1.13), row(1.21, 336e6, 1.17)) == pytest.approx(400e6)


def test_held_slope_is_the_same_in_both_orders():
    assert fit.held_slope(row(1.21, 336e6, 1.17), row(1.17, 320e6, 1.13)) == pytest.approx(400e6)


def test_held_slope_fails_where_b_falls_as_its_level_rises():
    with pytest.raises(spice.SimulationError):
        fit.held_slope(row(1.17, 336e6, 1.13), row(1.21, 320e6, 1.17))


def test_held_slope_needs_the_held_level_to_move():
    with pytest.raises(spice.SimulationError):
        fit.held_slope(row(1.17, 320e6, 1.15), row(1.21, 336e6, 1.15))


def test_trim_terms_are_per_code_and_for_half():
    trims = {8: row(1.19, 321e6, 1.15), 24: row(1.19, 339e6, 1.15), CODE_MID: row(1.19, 330e6, 1.15)}
    step, half = fit.trim_terms(trims, row(1.19, 330.6e6, 1.15))
    assert step == pytest.approx(1.125e6)
    assert half == pytest.approx(0.6e6)


def test_trim_terms_fall_when_the_codes_swap():
    trims = {8: row(1.19, 339e6, 1.15), 24: row(1.19, 321e6, 1.15), CODE_MID: row(1.19, 330e6, 1.15)}
    assert fit.trim_terms(trims, row(1.19, 330e6, 1.15))[0] == pytest.approx(-1.125e6)


def test_figures_refer_the_steps_to_the_hold_node():
    figures = trim.figures(1.0e6, 0.5e6, 400e6)
    assert figures["trim_step_mv"] == pytest.approx(2.5)
    assert figures["half_step_mv"] == pytest.approx(1.25)
    assert figures["trim_step_mhz"] == pytest.approx(1.0)


@pytest.mark.parametrize("slope", [0.0, -400e6, float("nan")])
def test_figures_need_a_rising_slope(slope):
    with pytest.raises(ValueError):
        trim.figures(1.0e6, 0.5e6, slope)


def test_trim_runs_fail_on_a_held_level_that_does_not_move(tmp_path):
    seen = []
    writer = writing_run(250e6, 262e6, 1.07, 1.08)

    def run(deck_text, folder, stem, names):
        seen.append(stem)
        return writer(deck_text, folder, stem, names)

    with pytest.raises(spice.SimulationError, match="held level moved"):
        fit.trim_runs(corner(), tmp_path, run)
    assert seen == ["trim_c8", "trim_c24", "trim_c16", "trim_half", "trim_slope_117", "trim_slope_121"]
