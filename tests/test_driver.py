import math
import subprocess
import sys

import pytest

from bucsize import classe, driver, ngspice, spice

TARGET = ngspice.ROOT / "design/uwb_driver.toml"
NETLIST = ngspice.ROOT / "cells/uwb_driver.spice"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "bucsize", *arguments], cwd=ngspice.ROOT, capture_output=True,
                          text=True, timeout=600)


def target_with(tmp_path, old, new):
    text = TARGET.read_text()
    assert old in text, old
    path = tmp_path / "target.toml"
    path.write_text(text.replace(old, new))
    return path


def failed(tmp_path, path, key):
    out = tmp_path / "out"
    done = run("size", str(path), "--out", str(out))
    assert done.returncode == 2, done.stdout
    assert key in done.stderr, done.stderr
    assert not out.exists()


def test_missing_and_garbled_targets_fail_and_write_nothing(tmp_path):
    failed(tmp_path, tmp_path / "absent.toml", "cannot read")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("vdd = = 1.2\n")
    failed(tmp_path, garbled, "not valid TOML")


@pytest.mark.parametrize("old, new, key", [
    ("first = 4.5e-3", "first = -4.5e-3", "current.first"),
    ("reference = 0.4e-3\n", "", "current.reference"),
    ("m2_gm_over_id = 9.0", 'm2_gm_over_id = "nine"', "devices.m2_gm_over_id"),
    ("m2_gm_over_id = 9.0", "m2_gm_over_id = 40.0", "devices.m2_gm_over_id"),
    ("vcasc = 1.10", "vcasc = 1.2", "bias.vcasc"),
    ("l3 = 8.93e-09", "l3 = nan", "tuning.l3"),
    ("copy_ratio = 3", "copy_ratio = 2.5", "window.copy_ratio"),
    ("periods = 3", "periods = 0", "window.periods"),
    ("source_resistance = 140.0", "source_resistance = 80.0", "window.source_resistance"),
    ("[window]", "[windows]", "[window]"),
    ("[time_constant]", "[time_constants]", "[time_constant]"),
    ("[tuning]", "[tune]", "[tuning]"),
    ("band = [3.1e9, 4.8e9]", "band = [4.8e9, 3.1e9]", "band"),
    ('main_stage = "design/pa_stage.toml"', "main_stage = 3", "main_stage"),
])
def test_garbled_or_out_of_range_key_is_named(tmp_path, old, new, key):
    failed(tmp_path, target_with(tmp_path, old, new), key)


def test_current_split_just_over_the_supply_row_fails(tmp_path):
    # 7.8 mA in the main stage, 0.4 mA in the reference and 51 uA in the divider and keep-alive, so 6.85 mA more in
    # the first stage passes the 15 mA of idd_on by 0.1 mA
    failed(tmp_path, target_with(tmp_path, "first = 4.5e-3", "first = 6.85e-3"), "15 mA")


def instances():
    return {element.name: element for element in spice.subcircuit(NETLIST.read_text(), "uwb_driver", strict=True).elements}


def width(element):
    return spice.number(element.values["w"])


def test_mirror_devices_at_the_current_density_of_m3():
    devices = instances()
    assert width(devices["XM1"]) == pytest.approx(width(devices["XM3"]) * 4.5 / 7.8, rel=0.01)
    # Mb takes whole fingers of M3's 2 um: 0.4 / 7.8 of 160 um is 4.1 fingers, so 4 of them
    assert width(devices["XMb"]) == pytest.approx(8e-6, rel=1e-9) and devices["XMb"].values["ng"] == "4"
    # each gate's copy is three times Mb, finger for finger
    for copy in ("XMwc1", "XMwc3"):
        assert width(devices[copy]) == pytest.approx(3 * 8e-6, rel=1e-9) and devices[copy].values["ng"] == "12"


def test_cascode_pulldown_is_a_stack_of_two_equal_devices():
    devices = instances()
    upper, lower = devices["XMcu"], devices["XMcl"]
    assert upper.nodes[2] == lower.nodes[0] == "ncasc" and upper.nodes[1] == "vdd" and lower.nodes[1] == "enc_b"
    # 14 um at ss holds vcasc under 80 mV against Rd1 (tests/test_bias.py holds the sizing)
    assert width(upper) == width(lower) == pytest.approx(14e-6, rel=1e-9) and upper.values["ng"] == lower.values["ng"] == "7"


def test_bias_resistors_against_hand_values():
    table = (ngspice.ROOT / "cells/uwb_driver.table").read_text()
    vref = float(table.split("reference at ")[1].split()[0])
    reference = 7.8e-3 / 160 * 8
    for name, ohms in (("Rb1", (1.2 - vref) / reference), ("Rd1", (1.2 - 1.10) / 50e-6), ("Rd2", 1.10 / 50e-6)):
        row = next(line for line in table.splitlines() if line.startswith(name + " "))
        assert float(row.split()[1]) * 1e3 == pytest.approx(ohms, rel=0.002), name
    rka = next(line for line in table.splitlines() if line.startswith("Rka "))
    assert float(rka.split()[1]) * 1e3 == pytest.approx((1.2 - vref) / 1e-6, rel=0.002)


def test_rhigh_length_against_sheet_and_heads():
    length = driver.rhigh_length(500e3, 0.5e-6)
    assert 1360 * length / (0.5e-6 - 0.04e-6) + 2 * 80e-6 / 0.5e-6 == pytest.approx(500e3, rel=1e-4)
    with pytest.raises(classe.TargetError, match="heads"):
        driver.rhigh_length(300, 0.5e-6)


def test_finger_split_just_inside_and_outside_the_least_finger():
    assert driver.mos(0.15e-6, 0.13e-6, 2e-6)["fingers"] == 1
    with pytest.raises(classe.TargetError, match="least finger"):
        driver.mos(0.14e-6, 0.13e-6, 2e-6)
    split = driver.mos(82.05e-6, 0.13e-6, 2e-6)
    assert split["fingers"] == 42 and split["width"] == pytest.approx(42 * 1.95e-6, rel=1e-9)


def test_sizing_notes_carry_the_element_table_as_written():
    notes = (ngspice.ROOT / "doc/sizing.md").read_text()
    table = (ngspice.ROOT / "cells/uwb_driver.table").read_text()
    assert f"```\n{table}```" in notes


# supply feed

SUPPLY = {"bond_inductance": 1.0e-9, "bond_resistance": 0.1, "decoupling": 100e-12, "damping_resistance": 1.0,
          "least_damping": 0.15, "isolation_resistance": 5.0, "isolated_decoupling": 50e-12}


def test_damping_against_the_hand_figure():
    found = driver.damping(SUPPLY)
    assert found.plates == 12 and found.isolated_plates == 6
    assert found.capacitance == pytest.approx(100e-12, rel=2e-3)
    # the characteristic impedance of the bond wire with 100 pF is sqrt(1 nH / 100 pF) = 3.162 ohm
    assert found.impedance == pytest.approx(3.1623, rel=2e-3)
    assert found.damping == pytest.approx((0.1 + 1.0) / (2 * 3.1623), rel=5e-3)
    assert found.resistance == pytest.approx(1.0, rel=5e-3)
    assert found.isolation == pytest.approx(5.0, rel=5e-3)


def test_rsil_resistance_against_a_second_simulation():
    found = driver.damping(SUPPLY)
    figures = ngspice.run(f"""rsil
.lib cornerRES.lib res_typ
.temp 27
Vd a 0 1
XRd a 0 0 rsil w={found.width!r} l={found.length!r} m=1 b=0
Vi b 0 1
XRi b 0 0 rsil w={found.isolation_width!r} l={found.isolation_length!r} m=1 b=0
.control
op
let damping = -1 / i(Vd)
let isolation = -1 / i(Vi)
print damping isolation
.endc
.end
""")
    assert figures["damping"] == pytest.approx(found.resistance, rel=0.01)
    assert figures["isolation"] == pytest.approx(found.isolation, rel=0.01)


@pytest.mark.parametrize("least, fails", [(0.1740, True), (0.1730, False)])
def test_least_damping_just_over_and_under_the_design(least, fails):
    supply = dict(SUPPLY, least_damping=least)
    if fails:
        with pytest.raises(classe.TargetError, match="supply.least_damping"):
            driver.damping(supply)
    else:
        assert driver.damping(supply).damping > least


@pytest.mark.parametrize("key, value", [("decoupling", None), ("bond_inductance", "1n"), ("bond_resistance", -0.1),
                                        ("damping_resistance", 0.0), ("isolated_decoupling", float("nan"))])
def test_a_missing_or_garbled_supply_key_is_named(key, value):
    supply = dict(SUPPLY)
    if value is None:
        del supply[key]
    else:
        supply[key] = value
    with pytest.raises(classe.TargetError, match=f"supply.{key}"):
        driver.damping(supply)


def test_a_target_without_the_supply_table_names_it(tmp_path):
    text = TARGET.read_text()
    failed(tmp_path, target_with(tmp_path, text[text.index("[supply]"):], ""), "[supply]")
