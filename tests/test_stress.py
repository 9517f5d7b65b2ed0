import math
import re

import pytest

from bucsize import classe, ngspice, stress

NETLIST = (ngspice.ROOT / "cells/uwb_driver.spice").read_text()
PERIOD = 0.25e-9


@pytest.fixture(scope="module")
def ff():
    return classe.corners()["ff"]


@pytest.fixture(scope="module")
def table():
    return stress.stress_table(NETLIST)


def device(name, vds, vgs=0.5, vgd=0.5):
    return stress.Device(name, "sg13_lv_nmos", "d", "g", "s", vds, vgs, vgd)


def with_line(name, replacement):
    lines = NETLIST.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(found) == 1, name
    lines[found[0]] = replacement(lines[found[0]])
    return "\n".join(lines) + "\n"


def by_name(rows):
    return {row.name: row for row in rows}


# drive

def test_source_amplitude_against_the_hand_figure():
    # -5 dBm is 316.2 uW, and 8 * 50 ohm * 316.2 uW is 0.1265 V2
    assert stress.source_amplitude(-5.0) == pytest.approx(0.3557, abs=0.00005)
    assert stress.source_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)


def test_deck_drives_rf_in_with_the_hand_amplitude(ff):
    deck = stress.stress_deck(NETLIST, ff)
    source = re.search(r"^Vsource source 0 dc 0 sin\(0 (\S+) (\S+)\)$", deck, re.M)
    assert source, "the deck has no sine source"
    assert float(source[1]) == pytest.approx(0.3557, abs=0.00005)
    assert float(source[2]) == 4.0e9
    assert re.search(r"^Rsource source rf_in 50(\.0)?$", deck, re.M)
    assert re.search(r"^Rload rf_out 0 50(\.0)?$", deck, re.M)
    for enable in ("en_bias", "en_casc", "en_rf"):
        assert re.search(rf"^V\w+ {enable} 0 {ff['vdd']}$", deck, re.M), enable


def test_source_into_a_matched_load_gives_half_its_amplitude(ff):
    # the deck's own source lines, with a 50 ohm resistor in place of the driver
    deck = stress.stress_deck(NETLIST, ff)
    lines = [line for line in deck.splitlines() if line.startswith(("Vsource ", "Rsource "))]
    assert len(lines) == 2
    figures = ngspice.run("matched source\n" + "\n".join(lines) + f"""
Rmatch rf_in 0 50
.control
tran {PERIOD / 200} {20 * PERIOD} {10 * PERIOD}
meas tran top max v(rf_in)
print top
.endc
.end
""")
    assert figures["top"] == pytest.approx(0.3557 / 2, rel=0.002)


@pytest.mark.parametrize("power", [math.nan, math.inf, None, "-5"])
def test_a_drive_that_is_no_power_fails(power):
    with pytest.raises(stress.StressError, match="power in dBm"):
        stress.source_amplitude(power)


# table on the driver

def test_table_has_every_mos_and_every_net(table):
    cell = stress.read_cell(NETLIST)
    mos = {element.name for element in cell.elements if element.model in stress.MOS}
    assert {"XM2", "XM4", "XMbp", "XMsw", "XMr1", "XMcl"} <= mos
    assert set(by_name(table.devices)) == mos
    nets = {node for element in cell.elements for node in element.nodes} | set(cell.ports)
    assert set(by_name(table.nodes)) == nets - {"vdd", "vss"}


def test_table_rows_worst_first(table):
    peaks = [row.vds for row in table.devices]
    assert peaks == sorted(peaks, reverse=True)
    assert peaks[0] > peaks[-1]
    assert stress.worst(table.devices) is table.devices[0]
    assert stress.worst(reversed(table.devices)) is table.devices[0]
    swings = [row.swing for row in table.nodes]
    assert swings == sorted(swings, reverse=True)


def test_enable_inverter_pmos_holds_the_supply(table, ff):
    # en_bias is high, so enb_b sits near vss and XMbp carries vdd from source to drain; en_bias comes from the
    # supply ahead of the bond wire, so its gate-source voltage is the excursion of vdd behind it
    row = by_name(table.devices)["XMbp"]
    assert row.vds == pytest.approx(ff["vdd"], abs=0.02)
    assert 0 < row.vgs < 0.03


def test_peaks_against_a_second_transient(table, ff):
    # a transient of its own with a finer step and ngspice's max measure over the same last four periods
    stop, start = stress.PERIODS * PERIOD, (stress.PERIODS - 4) * PERIOD
    figures = ngspice.run(f"""uwb_driver peak check
{classe.stage_header(ff)}
{NETLIST}
Vsupply supply 0 {ff['vdd']}
Rbond supply bond 0.1
Lbond bond vdd 1n
Venable enable 0 {ff['vdd']}
Vdrive drive 0 sin(0 0.35566 4e9)
Rdrive drive rf_in 50
Rout rf_out 0 50
Xdut rf_in rf_out enable enable enable 0 vdd 0 uwb_driver
.control
tran {PERIOD / 64} {stop} {start - 2 * PERIOD} {PERIOD / 64}
let vds4 = abs(v(xdut.d4) - v(xdut.d3))
let vds2 = abs(v(xdut.d2) - v(xdut.s2))
let gate3 = abs(v(xdut.g3))
meas tran peak4 max vds4 from={start} to={stop}
meas tran peak2 max vds2 from={start} to={stop}
meas tran peak3 max gate3 from={start} to={stop}
print peak4 peak2 peak3
.endc
.end
""")
    rows = by_name(table.devices)
    assert rows["XM4"].vds == pytest.approx(figures["peak4"], rel=0.02)
    assert rows["XM2"].vds == pytest.approx(figures["peak2"], rel=0.02)
    assert rows["XM3"].vgs == pytest.approx(figures["peak3"], rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss miss:stress:ncasc_settling in signoff/pending")
def test_a_longer_run_moves_no_peak_by_1_percent(table):
    longer = stress.stress_table(NETLIST, periods=stress.PERIODS * 3 // 2)
    rows = by_name(longer.devices)
    for row in table.devices:
        again = rows[row.name]
        # peaks of a few tens of mV are held to 2 mV instead
        for name in ("vds", "vgs", "vgd"):
            assert getattr(again, name) == pytest.approx(getattr(row, name), rel=0.01, abs=0.002), (row.name, name)
    nodes = by_name(longer.nodes)
    for node in table.nodes:
        assert nodes[node.name].peak == pytest.approx(node.peak, rel=0.01, abs=0.002), node.name


def test_table_text_lists_every_device_and_node_once(table):
    text = stress.table_text(table)
    lines = text.splitlines()
    assert lines[0] == "* generated by bucsize (python3 -m bucsize size)"
    for row in table.devices + table.nodes:
        assert sum(line.split()[0] == row.name for line in lines[1:]) == 1, row.name
    worst = next(line for line in lines if line.split()[0] == table.devices[0].name)
    assert f"{table.devices[0].vds:.3f}" in worst.split()


# worst and over

def test_worst_in_both_orders():
    low, high = device("XM3", 1.20), device("XM4", 1.34)
    assert stress.worst([low, high]) is high
    assert stress.worst([high, low]) is high


def test_worst_of_nothing_fails():
    with pytest.raises(stress.StressError, match="no device"):
        stress.worst([])


def test_worst_with_a_peak_that_is_no_number_fails():
    with pytest.raises(stress.StressError, match="XM4"):
        stress.worst([device("XM3", 1.2), device("XM4", math.nan)])


def test_over_just_above_and_just_below_the_drain_rating():
    above, below = device("XM2", 1.501), device("XM4", 1.499)
    assert stress.over([above, below]) == [above]
    assert stress.over([below, above]) == [above]
    assert stress.over([above, below], limit=1.51) == []


@pytest.mark.parametrize("vgs, vgd", [(1.651, 0.5), (0.5, 1.651)])
def test_over_just_above_the_gate_rating(vgs, vgd):
    assert stress.over([device("XM3", 1.2, vgs, vgd)]) != []
    assert stress.over([device("XM3", 1.2, 1.649, 1.649)]) == []


def test_over_marks_the_text_line(table):
    # the flag in the text follows over(), whatever the present peaks
    marked = {line.split()[0] for line in stress.table_text(table).splitlines() if line.endswith("  over")}
    assert marked == {row.name for row in stress.over(table.devices)}


# missing or garbled netlists

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.stress_table(tmp_path / "absent.spice")


def test_a_netlist_without_uwb_driver_fails():
    other = (ngspice.ROOT / "cells/pa_stage.spice").read_text()
    with pytest.raises(stress.StressError, match=r"no \.subckt uwb_driver"):
        stress.stress_table(other)


def test_a_mos_line_without_a_model_fails():
    netlist = with_line("XM4", lambda line: line.replace(" sg13_lv_nmos", ""))
    with pytest.raises(stress.StressError, match="XM4 has no model"):
        stress.stress_table(netlist)


def test_a_mos_line_short_of_a_node_fails():
    netlist = with_line("XM4", lambda line: line.replace(" d3 vss sg13_lv_nmos", " d3 sg13_lv_nmos"))
    with pytest.raises(stress.StressError, match=r"XM4 \(sg13_lv_nmos\) has 3 nodes, not 4"):
        stress.stress_table(netlist)


def test_a_garbled_instance_fails_naming_its_line():
    netlist = with_line("XM4", lambda line: line.replace("XM4 d4", "XM4 w=160u d4"))
    with pytest.raises(stress.StressError, match=r"line \d+: cannot read the instance"):
        stress.stress_table(netlist)


def test_a_driver_without_its_enable_port_fails():
    netlist = NETLIST.replace(" en_rf en_win vdd vss\n", " en_rf vdd vss\n", 1)
    assert netlist != NETLIST
    with pytest.raises(stress.StressError, match="ports"):
        stress.stress_table(netlist)


def test_an_unknown_corner_fails():
    with pytest.raises(stress.StressError, match="no corner hot"):
        stress.stress_table(NETLIST, corner="hot")


@pytest.mark.parametrize("text, message", [
    ("", "no waveform"),
    (" time v(d4)\n 1e-9 1.2\n 2e-9 garbled\n", "not numbers"),
    (" time v(d4)\n 1e-9 1.2\n 2e-9\n", "ragged"),
    (" time v(d4)\n 1e-9 1.2\n 2e-9 nan\n", "not a number"),
])
def test_a_garbled_waveform_fails(text, message):
    with pytest.raises(stress.StressError, match=message):
        stress.waveforms(text)
