import pytest

from model import spice


def test_figures_are_read_by_name():
    text = "noise line\nfa_hz = 3.01e+08\nfb_hz = 2.99e8\nother = 4\n"
    assert spice.parse_figures(text, ["fa_hz", "fb_hz"]) == {"fa_hz": 3.01e8, "fb_hz": 2.99e8}


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("fa_hz = 3e8\n", ["fa_hz", "fb_hz"])


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf", "3e8x"])
def test_garbled_figure_fails(value):
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(f"fa_hz = {value}\nfb_hz = 3e8\n", ["fa_hz", "fb_hz"])


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()


@pytest.mark.parametrize("line", ["Error: measure  period_a  trig(TARG) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "ngspice.c: simulation(s) aborted",
                                  "Warning : IC on non-existent node - xafe.xcore.xva.n1, ignored",
                                  "Note: Transient op started"])
def test_failure_lines_are_found(line):
    assert spice.find_failures(f"Circuit: offset\n{line}\nNote: done\n") == [line]


def test_clean_log_has_no_failures():
    assert spice.find_failures("Warning: singular matrix recovered\nfa_hz = 3e8\n") == []
