import json

import pytest

from model import bench, count_check, fit, vco

from test_model_chain import model


def test_check_levels_span_the_rail_apart_from_the_fitted_ones():
    assert len(bench.CHECK_LEVELS) == 13
    assert (bench.CHECK_LEVELS[0], bench.CHECK_LEVELS[-1]) == (1.08, 1.32)
    assert not set(fit.VCO_LEVELS) & set(bench.CHECK_LEVELS)


@pytest.mark.parametrize("values, expected", [([0.2, -0.9, 0.5], -0.9), ([-0.2, 0.9, -0.5], 0.9),
                                              ([0.3, 0.8], 0.8), ([0.8, 0.3], 0.8)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst([])


def rows(terms, shift_a=0.0, shift_b=0.0):
    table = []
    for level in (1.10, 1.20, 1.30):
        model_a, model_b = bench.model_frequencies(terms, level)
        table.append({"level": level, "f_a": model_a - shift_a, "f_b": model_b - shift_b,
                      "hold_a": 1.1, "hold_b": 1.1})
    return table


def test_agreement_is_model_less_transistors_in_counts():
    table = bench.agreement(model(), rows(model(), shift_a=0.4e6, shift_b=-1.3e6))
    assert [row["error_a"] for row in table] == pytest.approx([0.4] * 3)
    assert [row["error_b"] for row in table] == pytest.approx([-1.3] * 3)


def test_chain_b_carries_the_half_step():
    terms = model()
    frequency_a, frequency_b = bench.model_frequencies(terms, 1.2)
    assert frequency_b - frequency_a == pytest.approx(terms.half_step_hz)


RUNS = {"trim_slope_hz_per_v": vco.slope(model().b, 1.16), "residuals": {"a": (1e-4, 2e4), "b": (2e-4, 1e4)}, "levels": []}


@pytest.mark.parametrize("shift_a, shift_b, worst", [(0.4e6, -1.3e6, 1.3), (-1.3e6, 0.4e6, 1.3),
                                                     (0.7e6, 0.2e6, 0.7)])
def test_error_counts_is_the_worst_of_both_channels(shift_a, shift_b, worst):
    table = bench.agreement(model(), rows(model(), shift_a, shift_b))
    figures = bench.figures(model(), RUNS, table)
    assert figures["error_counts"] == pytest.approx(worst)


def test_trim_step_is_referred_to_hold():
    figures = bench.figures(model(), RUNS, bench.agreement(model(), rows(model())))
    assert figures["trim_step_mv"] == pytest.approx(2.5)
    assert figures["half_step_mv"] == pytest.approx(1.25)


def test_record_holds_parameters_and_both_tables(tmp_path):
    table = bench.agreement(model(), rows(model()))
    runs = dict(RUNS, levels=rows(model()))
    bench.record(tmp_path / "model.json", model(), runs, table)
    content = json.loads((tmp_path / "model.json").read_text())
    assert content["parameters"]["trim_step_hz"] == model().trim_step_hz
    assert [row["level_v"] for row in content["chain"]] == [1.10, 1.20, 1.30]
    assert len(content["fit"]) == 3


def test_counter_sees_edges_from_enable_to_disable():
    crossings = [1e-9, 2e-9, 3e-9, 4e-9]
    assert count_check.edges(crossings, 1e-9, 4e-9) == 3
    assert count_check.edges(crossings, 1.5e-9, 4.5e-9) == 3
    assert count_check.edges(crossings, 4.5e-9, 9e-9) == 0


@pytest.mark.parametrize("count, good", [(300, True), (301, True), (302, False), (299, False)])
def test_count_is_floor_of_f_t_or_one_more(count, good):
    assert count_check.verdict(300.7e6, count) == (300, good)
