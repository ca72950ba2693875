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


def test_node_voltages_leave_out_device_nodes_and_branches():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "vddq = 3.300000e+00\nxafe.xcore.xva_n1 = 1.833939e-01\n"
            "n.xafe.xcore.x12.nsg13_hv_nmos#bi = 1.2e-11\nvq#branch = -2.1e-04\n")
    assert spice.node_voltages(text) == {"vddq": 3.3, "xafe.xcore.xva_n1": 0.1833939}


@pytest.mark.parametrize("text", ["", "vq#branch = 1e-3\n", "vddq = 3.3\nxafe.run = -nan\n",
                                  "vddq = 3.3\nxafe.run = 1.2x\n"])
def test_garbled_or_empty_node_listing_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.node_voltages(text)


def test_nodeset_lines_keep_each_value():
    assert spice.nodeset({"b": 1.875908, "a": -2e-12}) == ".nodeset v(a)=-2e-12\n.nodeset v(b)=1.875908\n"


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("returncode, stdout, kind", [
    (0, "Note: Transient op started\nNote: Transient op finished successfully\n", spice.OperatingPointError),
    (1, "Note: Transient op started\nError: Transient op failed, timestep too small\n", spice.OperatingPointError),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", spice.SimulationError),
    (1, "Error: incomplete or empty netlist\n", spice.SimulationError)])
def test_failed_runs_are_told_apart(monkeypatch, tmp_path, returncode, stdout, kind):
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Finished(returncode, stdout))
    with pytest.raises(kind) as failure:
        spice.run("* deck\n", tmp_path, "deck", [])
    assert (kind is spice.OperatingPointError) == isinstance(failure.value, spice.OperatingPointError)


def test_starting_point_takes_the_fallback_values(monkeypatch, tmp_path):
    listing = "Note: Transient op started\nxafe.xcore.xva_vp = 1.9\n"
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Finished(0, listing))
    assert spice.starting_point("* deck\n", tmp_path, "start") == {"xafe.xcore.xva_vp": 1.9}
