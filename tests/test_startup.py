import pytest

from model import startup
from model.calibration import CODE_MID
from model.spice import SimulationError

from test_model_chain import model

FREQUENCY_A = 300e6


def ring(balance_code, step_hz, shift_hz=0.0):
    """A at 300 MHz on every level; B at code 16 so that it meets A at balance_code."""
    frequency_b = FREQUENCY_A - (balance_code - CODE_MID) * step_hz + shift_hz
    return ({select: FREQUENCY_A for select in startup.SELECTS}, {select: frequency_b for select in startup.SELECTS})


def case(code=16, half=False, lo=(60, 60), hi=(70, 70), offset=0, delay=100):
    return startup.Case(offset, delay, 7, code, half, {"lo_a": lo[0], "lo_b": lo[1], "hi_a": hi[0], "hi_b": hi[1]})


def test_rtl_search_lands_on_a_known_code_with_a_coarse_step(tmp_path):
    # 8 counts a code at 200 ns: 16, 24, 20, 22 and 21 are each decided by several counts
    rings = [ring(20.4, 40e6)]
    cases = startup.run(rings, (100, 350), 40e6, 20e6, tmp_path)
    assert [(item.code, item.half, item.conversions) for item in cases] == [(20, True, 7), (20, True, 7)]
    # half a step above 20.4 is 0.1 step of 8 counts
    assert startup.left_counts(cases[0], rings, 40e6, 20e6) == pytest.approx(0.8)


def test_left_counts_is_b_less_a_at_the_code_left():
    rings = [ring(16.0, 1e6, shift_hz=0.3e6)]
    assert startup.left_counts(case(code=14, half=True), rings, 1e6, 0.5e6) == pytest.approx(-1.2e6 * 200e-9)
    assert startup.left_counts(case(code=19), rings, 1e6, 0.5e6) == pytest.approx(3.3e6 * 200e-9)


@pytest.mark.parametrize("lo, hi", [((60, 62), (70, 69)), ((60, 59), (70, 72)), ((62, 60), (70, 71))])
def test_records_take_the_larger_difference_of_either_sign(lo, hi):
    assert startup.records_counts(case(lo=lo, hi=hi)) == 2


def test_figures_take_the_worst_case_in_either_order():
    rings = [ring(16.0, 1e6)]
    cases = [case(code=20, lo=(60, 61)), case(code=9, hi=(70, 73)), case(code=16)]
    for order in (cases, cases[::-1]):
        values = startup.figures(order, rings, 1e6, 0.5e6)
        assert values["cal_sweep_left_counts"] == pytest.approx(1.4)
        assert values["cal_sweep_records_counts"] == 3
        assert values["cal_sweep_left_missed"] == 1
        assert values["cal_sweep_records_missed"] == 1


def test_offsets_span_the_trim_range():
    terms = model()
    rings = startup.rings_for(terms)
    balances = [CODE_MID + (a["mid"] - b["mid"]) / terms.trim_step_hz for a, b in rings]
    assert balances[0] == pytest.approx(31, abs=0.05)
    assert balances[-1] == pytest.approx(1, abs=0.05)
    assert balances == sorted(balances, reverse=True)


LINE = "case 0 delay 100 conversions 7 trim 16 half 0 lo_a 60 lo_b 60 hi_a 70 hi_b 70"


@pytest.mark.parametrize("text", [
    "",
    LINE + "\n",
    "harness: end\n",
    LINE + "\nharness: end\n" + LINE + "\n",
    LINE.replace("delay 100", "delay 110") + "\nharness: end\n",
    LINE.replace("lo_b 60", "lo_b x") + "\nharness: end\n",
    LINE + "\nharness: bad offset line 1 in table\nharness: end\n",
    LINE + "\nharness: watchdog\n",
])
def test_a_garbled_printout_fails(text):
    with pytest.raises(SimulationError):
        startup.parse(text, 1, (100,))


def test_a_whole_printout_is_read():
    text = LINE + "\n" + LINE.replace("delay 100", "delay 110") + "\nharness: end\nrelease_harness.sv:9: $finish called at 5 (1fs)\n"
    assert [item.delay_ns for item in startup.parse(text, 1, (100, 110))] == [100, 110]


@pytest.mark.parametrize("rings, delays", [
    ([], (100,)),
    ([ring(16.0, 1e6)], ()),
    ([ring(16.0, 1e6)], (10,)),
    ([({"mid": 0.0, "lo": 1e8, "hi": 1e8}, {"mid": 1e8, "lo": 1e8, "hi": 1e8})], (100,)),
])
def test_a_bad_table_is_refused(rings, delays):
    with pytest.raises(ValueError):
        startup.table_text(rings, delays, 1e6, 0.5e6)
