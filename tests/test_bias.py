import math

import numpy as np
import pytest

from bucsize import bias, classe, driver, ngspice
from bucsize.bias import BiasError

NETLIST = (ngspice.ROOT / "cells/uwb_driver.spice").read_text()
TARGET = ngspice.ROOT / "design/uwb_driver.toml"


# enabled operating point

@pytest.mark.parametrize("name", list(bias.CASES))
def test_enabled_vbrf_stays_within_2_mv_of_vref(name):
    figures = bias.operating_point(NETLIST, name)
    assert bias.offset_holds(figures), f"{name}: vbrf {figures['vbrf']:.5f} V, vref {figures['vref']:.5f} V"
    for gate in ("g1", "g3"):
        assert figures[gate] == pytest.approx(figures["vref"], abs=bias.REFERENCE_OFFSET), gate


@pytest.mark.parametrize("vbrf, holds", [(0.7019, True), (0.69801, True), (0.70201, False), (0.69799, False)])
def test_offset_just_inside_and_past_2_mv_in_both_signs(vbrf, holds):
    assert bias.offset_holds({"vref": 0.7, "vbrf": vbrf}) is holds


@pytest.mark.parametrize("figures", [{"vref": 0.7}, {"vbrf": 0.7}, {}, {"vref": float("nan"), "vbrf": 0.7},
                                     {"vref": 0.7, "vbrf": "0.7"}])
def test_missing_or_garbled_operating_point_fails(figures):
    with pytest.raises(BiasError):
        bias.offset_holds(figures)


def test_unknown_case_fails():
    with pytest.raises(BiasError, match="no case"):
        bias.case("nokit")


def test_crossings_take_the_other_extreme():
    assert bias.case("ss -40 C 1.26 V") == classe.corners()["ss"] | {"temp": -40, "vdd": 1.26}
    assert bias.case("ff 85 C 1.14 V")["process"] == "ff"


# window time constant

def test_time_constant_of_an_exponential_by_hand():
    time = np.linspace(0, 10e-9, 2001)
    values = 0.7 - 0.03 * np.exp(-time / 1.3e-9)
    assert bias.time_constant(time, values) == pytest.approx(1.3e-9, rel=2e-3)
    assert bias.time_constant(time, 1.4 - values) == pytest.approx(1.3e-9, rel=2e-3)


@pytest.mark.parametrize("time, values, message", [
    ([0, 1e-9], [0.6, 0.7], "three points"),
    ([0, 1e-9, 2e-9], [0.7, 0.7, 0.7], "no step"),
    ([0, 2e-9, 1e-9], [0.6, 0.65, 0.7], "rise"),
    ([0, 1e-9, 2e-9], [0.6, float("nan"), 0.7], "number"),
])
def test_garbled_step_fails(time, values, message):
    with pytest.raises(BiasError, match=message):
        bias.time_constant(time, values)


@pytest.fixture(scope="module")
def sized():
    return driver.size_driver(TARGET)


@pytest.fixture(scope="module")
def stepped():
    return bias.window_step(NETLIST, "ss")


# miss:window:g3_step_hand: g3's step from its copy is slower than the hand time constant by more than 20 %
@pytest.mark.parametrize("name", [
    "g1", pytest.param("g3", marks=pytest.mark.xfail(strict=True, reason="miss:window:g3_step_hand"))])
def test_window_step_at_ss_against_the_hand_time_constant(sized, stepped, name):
    gate = next(gate for gate in sized.window.gates if gate.name == name)
    assert stepped[name] <= driver.read_target(TARGET)["window"]["largest_time_constant"], name
    assert stepped[name] == pytest.approx(sized.window.time_constant(gate), rel=0.2), f"{name}: {stepped[name]:.3e} s"


# time-constant limits of the bias nodes

def c1_for(sized, time_constant):
    """C1 that puts g1 at a time constant, from the capacitance on g1 that is not C1, at the slow corner's MIM."""
    node = sized.nodes[0]
    c1 = driver.CMIM_SLOW * classe.cmim_capacitance(sized.values["c1"], sized.values["c1"])
    return (time_constant / node.resistance - (node.capacitance - c1)) / driver.CMIM_SLOW


def lifted(tmp_path, prefix, value):
    """The target with one limit lifted, so that another is the one that refuses."""
    text = TARGET.read_text()
    line = next(line for line in text.splitlines() if line.startswith(prefix))
    target = tmp_path / "target.toml"
    target.write_text(text.replace(line, f"{prefix}{value}").replace(
        'main_stage = "design/pa_stage.toml"', f'main_stage = "{ngspice.ROOT / "design/pa_stage.toml"}"'))
    return target


@pytest.mark.parametrize("share, refused", [(1.01, True), (0.99, False)])
def test_c1_just_over_and_under_the_largest_time_constant_of_g1(sized, tmp_path, share, refused):
    target = lifted(tmp_path, "largest_time_constant = ", 1.0)
    largest = driver.read_target(TARGET)["time_constant"]["g1"]
    tuning = {"c1": c1_for(sized, share * largest)}
    if refused:
        with pytest.raises(classe.TargetError, match="time_constant.g1"):
            driver.size_driver(target, tuning=tuning, stage=sized.stage)
    else:
        assert driver.size_driver(target, tuning=tuning, stage=sized.stage).nodes[0].time_constant < largest


@pytest.mark.parametrize("share, refused", [(1.02, True), (0.98, False)])
def test_c1_just_over_and_under_the_window_time_constant(sized, tmp_path, share, refused):
    target = lifted(tmp_path, "g1 = ", 1.0)
    window = sized.window
    g1, g3 = window.gates
    largest = driver.read_target(TARGET)["window"]["largest_time_constant"]
    # the window's time constant of g1 grows with its capacitance as (R_s + R_sw) C_g1, R_s that of g1's own copy
    extra = (share * largest - window.time_constant(g1)) / (window.source_resistance + window.switch_resistance)
    c1 = classe.cmim_capacitance(sized.values["c1"], sized.values["c1"]) + extra / driver.CMIM_SLOW
    if refused:
        with pytest.raises(classe.TargetError, match="window.largest_time_constant: g1"):
            driver.size_driver(target, tuning={"c1": c1}, stage=sized.stage)
    else:
        driver.size_driver(target, tuning={"c1": c1}, stage=sized.stage)


def test_time_constants_are_checked_in_either_order():
    fast, slow = driver.BiasNode("g1", 1e3, 1e-12), driver.BiasNode("g3", 1e3, 9e-12)
    limits = {"g1": 5e-9, "g3": 5e-9}
    for nodes in ((fast, slow), (slow, fast)):
        with pytest.raises(classe.TargetError, match="time_constant.g3"):
            driver.check_time_constants(nodes, limits)


@pytest.mark.parametrize("order", [1, -1])
def test_window_time_constant_over_its_largest_names_the_gate(order):
    gates = (driver.BiasNode("g1", 1e3, 2e-12), driver.BiasNode("g3", 1e3, 3e-12))[::order]
    window = driver.Window(3, 2e-9, 1e-3, 100.0, 400.0, gates)
    # each gate's own copy of 100 ohm and its stack of 400 ohm over the gate alone, the other gate not on its node
    slow = next(gate for gate in gates if gate.name == "g3")
    assert window.time_constant(slow) == pytest.approx(100 * 3e-12 + 400 * 3e-12)
    with pytest.raises(classe.TargetError, match="g3 settles"):
        driver.check_time_constants(gates, {"g1": 1, "g3": 1}, window, 1.45e-9)
    driver.check_time_constants(gates, {"g1": 1, "g3": 1}, window, 1.55e-9)


def test_missing_time_constant_fails(tmp_path):
    text = TARGET.read_text()
    path = tmp_path / "target.toml"
    path.write_text(text.replace("\ng2 = ", "\nunused = ", 1))
    with pytest.raises(classe.TargetError, match="time_constant.g2"):
        driver.size_driver(path)


@pytest.mark.parametrize("copy", ["vwin1", "vwin3"])
def test_source_resistance_of_the_copy_against_a_simulation(sized, copy):
    # 10 uA drawn from a copy's node at tt, g1 and g3 switched off the copies, against the gm/ID table's figure
    netlist = NETLIST.replace("XMw1c ", "*XMw1c ").replace("XMw1d ", "*XMw1d ")
    netlist = netlist.replace("XMw3c ", "*XMw3c ").replace("XMw3d ", "*XMw3d ")
    corner = bias.case("tt")
    figures = {}
    for drawn in (0.0, 10e-6):
        deck = "\n".join(["copy source resistance", classe.stage_header(corner), netlist,
                          bias.supply_lines(corner, (1, 1, 1), window=1), f"Idraw xdut.{copy} 0 {drawn!r}",
                          ".control", "op", "let vwin1 = v(xdut.vwin1)", "let vwin3 = v(xdut.vwin3)", "print vwin1 vwin3",
                          ".endc", ".end", ""])
        figures[drawn] = ngspice.run(deck)
    simulated = (figures[0.0][copy] - figures[10e-6][copy]) / 10e-6
    assert sized.window.source_resistance == pytest.approx(simulated, rel=0.15)
    # the other copy holds: the two gates share no node while the window is open
    other = "vwin3" if copy == "vwin1" else "vwin1"
    assert abs(figures[0.0][other] - figures[10e-6][other]) < 0.05 * abs(figures[0.0][copy] - figures[10e-6][copy])
    assert math.isclose(sized.values["mw"]["width"] / sized.values["mb"]["width"],
                        driver.read_target(TARGET)["window"]["copy_ratio"])


# crossing study

def test_crossing_study_runs_the_two_crossings_and_refuses_a_missing_netlist(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(ngspice.ROOT / "scripts/crossings.py"), "--work", str(tmp_path / "runs"),
                           "--netlist", str(tmp_path / "absent.spice")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "no netlist" in done.stderr
    sys.path.insert(0, str(ngspice.ROOT / "scripts"))
    import crossings
    assert [bias.case(name)["temp"] for name in crossings.CROSSINGS] == [85, -40]
    assert [bias.case(name)["process"] for name in crossings.CROSSINGS] == ["ff", "ss"]


def test_crossing_window_deck_against_hand_values(tmp_path):
    import sys
    sys.path.insert(0, str(ngspice.ROOT / "scripts"))
    import crossings
    from test_benches import WINDOW_CASE, WINDOW_FIGURES, amplifier, stability
    from bucsize import wake
    header = wake.header_file(tmp_path / "header.spice", bias.case("ff 85 C 1.14 V"))
    header.write_text(header.read_text() + ".param " + " ".join(f"{name}={value}" for name, value in WINDOW_CASE) + "\n")
    figures = ngspice.run(crossings.window_deck(header, ngspice.ROOT / "tests/cases/bench_window.spice"))
    gm, input_r, output_r, feedback_r = (value for _, value in WINDOW_CASE)
    hand = stability(amplifier(gm, input_r, output_r, 1 / (1 / feedback_r + 1e-6), 0, 1e30))
    assert all(figures[name] == pytest.approx(hand[name], rel=1e-4) for name in WINDOW_FIGURES)


# switches sized from their on-resistance at ss

@pytest.mark.parametrize("resistance", [200.0, 500.0])
def test_switch_meets_its_resistance_and_one_finger_less_does_not(resistance):
    found = driver.gate_for(resistance, "ss", 0.7)
    assert found["resistance"] <= resistance
    assert driver.gate_resistance("ss", 0.7, found["width"] - 2e-6) > resistance


def test_stacked_switch_against_two_gates_in_series():
    one = driver.gate_resistance("ss", 0.7, 20e-6)
    assert driver.gate_resistance("ss", 0.7, 20e-6, stack=2) == pytest.approx(2 * one, rel=0.05)


@pytest.mark.parametrize("resistance", [0.0, -100.0, float("nan")])
def test_garbled_switch_resistance_fails(resistance):
    with pytest.raises(classe.TargetError):
        driver.gate_for(resistance, "ss", 0.7)


@pytest.mark.parametrize("density", [1e-9, 1e9])
def test_density_outside_the_table_fails(density):
    with pytest.raises(classe.TargetError, match="outside the tt gm/ID table"):
        driver.operating_row(density)


# cascode pull-down, sized at ss to hold vcasc while en_casc is low

def test_pulldown_holds_vcasc_and_one_finger_less_does_not():
    found = driver.held_pulldown(0.08, "ss", 2e3, 22e3)
    vsw = classe.corners()["ss"]["vdd"]
    # Rd1 against the stack in parallel with Rd2: R <= 1 / ((vsw - v) / (Rd1 v) - 1 / Rd2)
    largest = 1 / ((vsw - 0.08) / (2e3 * 0.08) - 1 / 22e3)
    assert found["resistance"] <= largest and found["held"] <= 0.08
    assert driver.gate_resistance("ss", 0.08, found["width"] - 2e-6, stack=2, kinds="n") > largest


def test_nmos_stack_against_two_in_series():
    one = driver.gate_resistance("ss", 0.05, 10e-6, kinds="n")
    assert driver.gate_resistance("ss", 0.05, 10e-6, stack=2, kinds="n") == pytest.approx(2 * one, rel=0.05)


@pytest.mark.parametrize("held, message", [(0.0, "between 0 and vdd"), (-0.05, "between 0 and vdd"),
                                           (1.2, "between 0 and vdd"), (float("nan"), "between 0 and vdd"),
                                           (1.1, "divider alone")])
def test_garbled_or_unreachable_hold_fails(held, message):
    with pytest.raises(classe.TargetError, match=message):
        driver.held_pulldown(held, "ss", 2e3, 22e3)


def test_held_vcasc_against_the_hand_figure(sized):
    # bias alone at ss: the table's figure takes vsw at vdd and is a bound; the simulated vcasc lies under it
    corner = bias.case("ss")
    deck = "\n".join(["bias alone", classe.stage_header(corner), NETLIST, bias.supply_lines(corner, (1, 0, 0)),
                      ".control", "op", "let vcasc = v(xdut.vcasc)", "print vcasc", ".endc", ".end", ""])
    simulated = ngspice.run(deck)["vcasc"]
    hand = sized.values["casc_pulldown"]["held"]
    assert 0.6 * hand < simulated <= hand
