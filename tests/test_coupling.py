from pathlib import Path

import pytest

from layout import coupling

CASES = Path(__file__).parent / "cases"


def rows_by_net():
    rows = coupling.ring_table(coupling.read_capacitors(CASES / "coupling_ring.spice"))
    return {net: (total, crossing) for net, total, crossing in rows}


def test_wiring_and_crossing_capacitance_per_node():
    rows = rows_by_net()
    assert rows["xva_n1"][0] == pytest.approx(3.51e-15, rel=1e-9)
    assert rows["xva_n1"][1] == pytest.approx(0.01e-15, rel=1e-9)
    assert rows["xvb_n5"][0] == pytest.approx(4.23e-15, rel=1e-9)
    assert rows["xvb_n5"][1] == pytest.approx(0.03e-15, rel=1e-9)
    assert rows["xva_n2"] == pytest.approx((1.5e-15, 0.0), abs=1e-21)


def test_every_ring_node_of_both_channels_is_listed():
    assert len(rows_by_net()) == 2 * len(coupling.RING_NODES)


def test_channel_follows_the_instance_and_port_names():
    assert coupling.channel("xva_n3") == "a"
    assert coupling.channel("xsb_gate") == "b"
    assert coupling.channel("itrim_b") == "b"
    assert coupling.channel("vss") is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_crossing_in_either_order(order):
    rows = [("xva_n1", 2e-15, 0.02e-15), ("xvb_n4", 1e-15, 0.05e-15)][::order]
    assert coupling.worst(rows)[0] == "xvb_n4"


def test_suffixes_scale_the_value():
    assert coupling.value("0.5f") == pytest.approx(0.5e-15)
    assert coupling.value("20a") == pytest.approx(20e-18)


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_short_line.spice",
                                  "coupling_missing_node.spice", "absent.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(coupling.NetlistError):
        coupling.ring_table(coupling.read_capacitors(CASES / name))


def test_main_reports_failure_by_exit_status(capsys):
    assert coupling.main(CASES / "coupling_garbled.spice") == 1
    assert coupling.main(CASES / "coupling_ring.spice") == 0
    assert "worst_ab_ff = 0.0300  (xvb_n5)" in capsys.readouterr().out
