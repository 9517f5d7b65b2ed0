import tomllib

import numpy as np
import pytest
from scipy.linalg import expm

from bucsize import ngspice as ngspice_run
from test_benches import (LIMITS, ROOT, SETTLE_FIGURES, BenchError, bond_wire, pick, printed_figures, run, signoff_deck,
                          simulate)

TRAN = "tran 5p 60n 0 5p"
WINDOW = (30e-9, 60e-9)
EDGES = {"en_bias": 2e-9, "en_casc": 4e-9, "en_rf": 6e-9}
RISE = 50e-12
VDD = 1.2

# the rows that sign-off will hold the bench to
VDD_PP_MAX = 20.0
RF_OUT_PP_MAX = 10.0


def settle_deck(cell, parameters=(), tran=None):
    deck = signoff_deck("settle.sp", cell, VDD, parameters)
    if tran:
        assert TRAN in deck, f"settle.sp has no line '{TRAN}'"
        deck = deck.replace(TRAN, tran)
    return deck


def settle(cell, parameters=(), tran=None):
    return pick(run(settle_deck(cell, parameters, tran)), SETTLE_FIGURES)


def meets_rows(figures):
    return figures["vdd_pp_mv"] <= VDD_PP_MAX and figures["rf_out_pp_mv"] <= RF_OUT_PP_MAX


def window_times(step=10e-15):
    return np.arange(WINDOW[0], WINDOW[1] + step / 2, step)


# deck

def test_settle_deck_steps_and_window():
    lines = (ROOT / "benches/settle.sp").read_text().splitlines()
    assert TRAN in lines
    assert "meas tran vdd_swing pp v(vdd) from=30n to=60n" in [line.strip() for line in lines]
    assert "meas tran rf_out_swing pp v(rf_out) from=30n to=60n" in [line.strip() for line in lines]
    assert "rsource rf_in 0 50" in lines and "rload rf_out 0 50" in lines


def test_settle_deck_enables_start_low_in_order():
    sources = {words[1]: " ".join(words[3:]) for words in map(str.split, (ROOT / "benches/settle.sp").read_text().splitlines())
               if words and words[0].lower().startswith("v")}
    for net, edge in EDGES.items():
        assert sources[net] == f"pwl(0 0 {edge * 1e9:g}n 0 {(edge + RISE) * 1e9:g}n {{vdd}})"


def test_settle_deck_opens_the_window_with_en_rf_for_the_targets_periods():
    window = tomllib.loads((ROOT / "design/uwb_driver.toml").read_text())["window"]
    close = EDGES["en_rf"] + window["periods"] * window["clock"]
    sources = {words[1]: " ".join(words[3:]) for words in map(str.split, (ROOT / "benches/settle.sp").read_text().splitlines())
               if words and words[0].lower().startswith("v")}
    assert sources["en_win"] == (f"pwl(0 0 {EDGES['en_rf'] * 1e9:g}n 0 {(EDGES['en_rf'] + RISE) * 1e9:g}n {{vdd}} "
                                 f"{close * 1e9:g}n {{vdd}} {(close + RISE) * 1e9:g}n 0)")


def test_settle_deck_has_no_random_element_or_initial_condition():
    text = (ROOT / "benches/settle.sp").read_text().lower()
    for word in ("uic", ".ic", "trrandom", "trnoise", "gauss", "unif", "sgauss", "aunif"):
        assert word not in text


# rings from behavioural stand-ins

def ring(times, amplitude, frequency, decay):
    elapsed = times - EDGES["en_rf"]
    return amplitude * np.exp(-elapsed / decay) * np.sin(2 * np.pi * frequency * elapsed)


def ring_parameters(vdd_ring, out_ring):
    return (("vdd_ring", vdd_ring[0]), ("vdd_frequency", vdd_ring[1]), ("vdd_decay", vdd_ring[2]),
            ("out_ring", out_ring[0]), ("out_frequency", out_ring[1]), ("out_decay", out_ring[2]))


def ring_by_hand(vdd_ring, out_ring):
    times = window_times()
    return {"vdd_pp_mv": 1e3 * np.ptp(ring(times, *vdd_ring)), "rf_out_pp_mv": 1e3 * np.ptp(ring(times, *out_ring))}


SUPPLY_RING = 2.67e9
OUTPUT_RING = 2.3e9
SUSTAINED = 1.0

RING_CASES = {
    "decayed": ((0.2, SUPPLY_RING, 2e-9), (0.1, OUTPUT_RING, 2e-9), True),
    "sustained": ((0.05, SUPPLY_RING, SUSTAINED), (0.03, OUTPUT_RING, SUSTAINED), False),
    "slow_decay": ((0.1, SUPPLY_RING, 20e-9), (0.05, OUTPUT_RING, 20e-9), False),
    "vdd_19mv": ((9.5e-3, SUPPLY_RING, SUSTAINED), (1e-3, OUTPUT_RING, SUSTAINED), True),
    "vdd_21mv": ((10.5e-3, SUPPLY_RING, SUSTAINED), (1e-3, OUTPUT_RING, SUSTAINED), False),
    "rf_out_9mv": ((1e-3, SUPPLY_RING, SUSTAINED), (4.5e-3, OUTPUT_RING, SUSTAINED), True),
    "rf_out_11mv": ((1e-3, SUPPLY_RING, SUSTAINED), (5.5e-3, OUTPUT_RING, SUSTAINED), False),
}


@pytest.mark.parametrize("case", RING_CASES)
def test_ring_against_hand_values_and_rows(case):
    vdd_ring, out_ring, meets = RING_CASES[case]
    measured = settle("bench_ring.spice", ring_parameters(vdd_ring, out_ring))
    hand = ring_by_hand(vdd_ring, out_ring)
    assert measured == pytest.approx(hand, rel=0.005, abs=1e-4)
    assert meets_rows(measured) == meets


@pytest.mark.parametrize("case, figure, bar", [
    ("vdd_19mv", "vdd_pp_mv", VDD_PP_MAX),
    ("vdd_21mv", "vdd_pp_mv", VDD_PP_MAX),
    ("rf_out_9mv", "rf_out_pp_mv", RF_OUT_PP_MAX),
    ("rf_out_11mv", "rf_out_pp_mv", RF_OUT_PP_MAX),
])
def test_just_inside_and_just_past_each_row(case, figure, bar):
    vdd_ring, out_ring, meets = RING_CASES[case]
    ring_amplitude = (vdd_ring if figure == "vdd_pp_mv" else out_ring)[0]
    measured = settle("bench_ring.spice", ring_parameters(vdd_ring, out_ring))[figure]
    assert measured == pytest.approx(2e3 * ring_amplitude, rel=0.005)
    assert (measured <= bar) == meets


@pytest.mark.parametrize("vdd_ring, out_ring", [
    ((6e-3, SUPPLY_RING, SUSTAINED), (2e-3, OUTPUT_RING, SUSTAINED)),
    ((2e-3, SUPPLY_RING, SUSTAINED), (6e-3, OUTPUT_RING, SUSTAINED)),
])
def test_unequal_rings_keep_to_their_own_nodes(vdd_ring, out_ring):
    measured = settle("bench_ring.spice", ring_parameters(vdd_ring, out_ring))
    assert measured["vdd_pp_mv"] == pytest.approx(2e3 * vdd_ring[0], rel=0.005)
    assert measured["rf_out_pp_mv"] == pytest.approx(2e3 * out_ring[0], rel=0.005)


# enables and the starting point

def rc_after_ramp(time, edge, tau=10e-9):
    """An rc filter's output after a ramp from 0 to VDD that starts at edge and lasts RISE."""
    return VDD * (1 - tau / RISE * np.expm1(RISE / tau) * np.exp(-(time - edge) / tau))


def test_run_starts_disabled_and_enables_rise_in_order():
    def swing(weights):
        return 1e3 * sum(weight * 0.01 * (rc_after_ramp(WINDOW[1], edge) - rc_after_ramp(WINDOW[0], edge))
                         for weight, edge in zip(weights, EDGES.values()))

    measured = settle("bench_enable_charge.spice")
    assert measured == pytest.approx({"vdd_pp_mv": swing((4, 2, 1)), "rf_out_pp_mv": swing((1, 2, 4))}, rel=1e-3)
    assert measured["vdd_pp_mv"] > 5 and measured["rf_out_pp_mv"] > 5


# a load step on the bond wire and the decoupling

def supply_loop_vdd(times, load, resistance, capacitance):
    """vdd less the supply with a load current that ramps up with en_rf, from the loop's state equations."""
    inductance, bond_resistance = bond_wire()
    loop = np.array([[-(bond_resistance + resistance) / inductance, -1 / inductance], [1 / capacitance, 0.0]])
    drive = np.array([resistance / inductance, -1 / capacitance])

    # state (inductor current, capacitor voltage less the supply) at the end of the ramp
    ramp = np.zeros((4, 4))
    ramp[:2, :2], ramp[:2, 2], ramp[2, 3] = loop, drive, load / RISE
    start = (expm(ramp * RISE) @ np.array([0.0, 0.0, 0.0, 1.0]))[:2]

    final = np.array([load, -bond_resistance * load])
    values, vectors = np.linalg.eig(loop)
    weights = np.linalg.solve(vectors, start - final)
    elapsed = times - EDGES["en_rf"] - RISE
    state = final[:, None] + (vectors @ (weights[:, None] * np.exp(np.outer(values, elapsed)))).real
    return state[1] + resistance * (state[0] - load)


@pytest.mark.parametrize("resistance, capacitance, meets", [(1e-3, 4e-12, False), (3.0, 100e-12, True)])
def test_load_step_rings_on_the_bond_wire(resistance, capacitance, meets):
    load = 10e-3
    parameters = (("load_current", load), ("decoupling_r", resistance), ("decoupling_c", capacitance))
    measured = settle("bench_supply_loop.spice", parameters)
    hand = 1e3 * np.ptp(supply_loop_vdd(window_times(), load, resistance, capacitance))
    assert measured["vdd_pp_mv"] == pytest.approx(hand, rel=0.01, abs=1e-3)
    assert measured["rf_out_pp_mv"] < 1e-6
    assert meets_rows(measured) == meets


# runs that must print no figure

def test_run_that_ends_before_the_window_prints_nothing():
    deck = settle_deck("bench_ring.spice", ring_parameters((0.01, SUPPLY_RING, 2e-9), (0.01, OUTPUT_RING, 2e-9)),
                       tran="tran 5p 45n 0 5p")
    returncode, text = simulate(deck)
    assert returncode == 0 and "the run ended before 60 ns" in text
    assert not set(SETTLE_FIGURES) & set(printed_figures(text))
    with pytest.raises(BenchError, match="vdd_pp_mv printed 0 times, rf_out_pp_mv printed 0 times"):
        pick(run(deck), SETTLE_FIGURES)


@pytest.mark.parametrize("cell, message", [
    ("bench_ring_without_supply.spice", "Too many parameters"),
    ("bench_other_cell.spice", "unknown subckt"),
    ("bench_absent.spice", "Could not find include file"),
])
def test_stand_in_without_its_nodes_prints_nothing(cell, message):
    deck = settle_deck(cell)
    _, text = simulate(deck)
    assert not set(SETTLE_FIGURES) & set(printed_figures(text))
    with pytest.raises(BenchError, match=message):
        run(deck)


def test_ring_without_its_values_fails():
    with pytest.raises(BenchError, match=r"Undefined parameter \[out_decay\]"):
        settle("bench_ring.spice", ring_parameters((0.01, SUPPLY_RING, 2e-9), (0.01, OUTPUT_RING, 2e-9))[:-1])


# second simulation: the schematic at ff, at the bench's step and at a step four times finer

def schematic_deck(corner_name, tran=None):
    corner = next(entry for entry in LIMITS["corner"] if entry["name"] == corner_name)
    lines = (ROOT / "benches/settle.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    if tran:
        assert TRAN in lines
        body = body.replace(TRAN, tran)
    header = [f"* settle.sp on the schematic at {corner_name}",
              ngspice_run.corner_lines(corner["process"], corner["res"], corner["cap"]),
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              *(f".param {name}={value}" for name, value in corner["params"].items()),
              f'.include "{ROOT / "models/spiral.spice"}"', f'.include "{ROOT / "cells/uwb_driver.spice"}"']
    return "\n".join([*header, body])


def test_second_simulation_of_the_schematic_at_ff():
    bench_step = pick(run(schematic_deck("ff")), SETTLE_FIGURES)["vdd_pp_mv"]
    finer = pick(run(schematic_deck("ff", tran="tran 1.25p 60n 0 1.25p")), SETTLE_FIGURES)["vdd_pp_mv"]
    assert abs(bench_step - finer) <= max(0.1 * finer, 1.0), f"vdd_pp_mv {bench_step} at 5 ps, {finer} at 1.25 ps"
