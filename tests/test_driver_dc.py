import pytest

from bucsize import bias, classe, ngspice, probes, spice

NETLIST = (ngspice.ROOT / "cells/uwb_driver.spice").read_text()


def operating_point(corner_name, enabled=True):
    corner = classe.corners()[corner_name]
    level = 1 if enabled else 0
    deck = f"""uwb_driver operating point
{classe.stage_header(corner)}
{NETLIST}
{bias.supply_lines(corner, (level, level, level))}
.control
op
let vref = v(xdut.vref)
let vbrf = v(xdut.vbrf)
let g1 = v(xdut.g1)
let g3 = v(xdut.g3)
let g2 = v(xdut.g2)
let g4 = v(xdut.g4)
let n6 = v(xdut.n6)
print vref vbrf g1 g3 g2 g4 n6
.endc
.end
"""
    return ngspice.run(deck)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_rf_gates_sit_at_their_bias_when_enabled(corner):
    figures = operating_point(corner)
    for gate in ("g1", "g3"):
        assert figures[gate] == pytest.approx(figures["vref"], rel=0.05), gate
    # n6 sits at vdd through L4 and L6, and Cc3 keeps it from g3
    assert figures["n6"] > 0.95 * classe.corners()[corner]["vdd"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_keep_alive_holds_the_rf_gates_near_bias_when_disabled(corner):
    enabled, disabled = operating_point(corner), operating_point(corner, enabled=False)
    for gate in ("g1", "g3"):
        assert disabled[gate] == pytest.approx(enabled[gate], abs=0.08), gate
    for gate in ("g2", "g4"):
        assert disabled[gate] < 0.05, gate


def test_no_gate_hangs_from_vdd_through_spirals():
    assert probes.inductive_gates(NETLIST, "uwb_driver") == []


def test_a_missing_interstage_block_is_found():
    # a deliberate test bug: Cc3 left out, so g3 hangs from vdd through L4 and L6
    shorted = NETLIST.replace("XCc3 n6 g3 ", "XCc3 n6x g3 ").replace("XL6 d2 n6 ", "XL6 d2 g3 ")
    assert shorted != NETLIST
    assert ("XM3", "g3") in probes.inductive_gates(shorted, "uwb_driver")


def test_inductive_gates_of_a_garbled_netlist_fail():
    with pytest.raises(spice.NetlistError):
        probes.inductive_gates(".subckt uwb_driver a b\nXL1 a b inductor\n", "other")


def test_a_gate_behind_the_low_value_feed_resistor_is_found():
    # a deliberate test bug: the interstage fed from vdd4, which hangs from vdd through the 5 ohm rsil
    shorted = NETLIST.replace("XCc3 n6 g3 ", "XCc3 n6x g3 ").replace("XL6 d2 n6 ", "XL6 vdd4 g3 ")
    assert shorted != NETLIST
    assert ("XM3", "g3") in probes.inductive_gates(shorted, "uwb_driver")


def test_a_gate_behind_a_bias_resistor_is_not_reported():
    netlist = (".subckt uwb_driver vdd vss\nXR1 vdd g vss rppd w=1u l=10u m=1 b=0\n"
               "XM1 d g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends uwb_driver\n")
    assert probes.inductive_gates(netlist, "uwb_driver") == []
    assert probes.inductive_gates(netlist.replace("rppd", "rsil"), "uwb_driver") == [("XM1", "g")]
