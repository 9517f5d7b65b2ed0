import functools
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from bucsize import ngspice as ngspice_run
from bucsize import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
KIT = "ihp-sg13g2"
LIMITS = tomllib.loads((ROOT / "signoff/uwb_driver.limits.toml").read_text())
TARGET = ROOT / "design/uwb_driver.toml"

Z0 = 50.0
SWEEP = "sp lin 1101 1e9 12e9"
GRID = np.linspace(1e9, 12e9, 1101)
AT_4G = 300
BAND = slice(210, 381)
SP_FIGURES = ("s21_4g_db", "s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max", "gd_var_ps")
SUPPLY_FIGURES = ("idd_on_ma", "idd_held_ma", "idd_off_ua")
SETTLE_FIGURES = ("vdd_pp_mv", "rf_out_pp_mv")
WINDOW_FIGURES = ("s21_4g_db", "k_min", "delta_max")
FIGURES = {"sp.sp": SP_FIGURES, "sp_window.sp": WINDOW_FIGURES, "supply.sp": SUPPLY_FIGURES, "settle.sp": SETTLE_FIGURES}
SIGNOFF_BENCHES = tomllib.loads((ROOT / "signoff/uwb_driver.toml").read_text())["bench"]
# the decks that sign-off runs as they are; the wake deck is run by its own command and has tests of its own
BENCHES = sorted(Path(entry["deck"]).name for entry in SIGNOFF_BENCHES if "deck" in entry)
ENABLES = ("en_bias", "en_casc", "en_rf")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|no such (command|vector)|"
                     r"not a valid|undefined parameter|unable to open|could not find|too (few|many) parameters|"
                     r"unknown subckt|failed!|warning from checkvalid", re.I)


class BenchError(RuntimeError):
    pass


class Case(NamedTuple):
    cell: str
    parameters: tuple
    scattering: object
    delay: object


# the supply feed

def bond_wire(text=None):
    """Inductance and resistance of the bond wire, from the [supply] table of the target."""
    supply = tomllib.loads(TARGET.read_text() if text is None else text).get("supply")
    if supply is None:
        raise BenchError("design/uwb_driver.toml has no [supply] table, which states the bond wire of every bench")
    missing = [key for key in ("bond_inductance", "bond_resistance") if key not in supply]
    if missing:
        raise BenchError(f"the [supply] table of design/uwb_driver.toml has no {' or '.join(missing)}")
    return float(supply["bond_inductance"]), float(supply["bond_resistance"])


def terminals(words):
    if words[0][0] in "Xx":
        return [word.lower() for word in words[1:] if "=" not in word][:-1]
    return [word.lower() for word in words[1:3]]


def supply_feed(text):
    """{"lbond": henry, "rbond": ohm} of a deck whose vsupply reaches vdd only through rbond and lbond in series."""
    netlist = text.split("\n", 1)[1].split("\n.control")[0]
    elements = {card.text.split()[0].lower(): card.text.split() for card in spice.cards(netlist)
                if not card.text.startswith(".")}
    source = elements.get("vsupply")
    if source is None or [word.lower() for word in source[2:]] != ["0", "{vdd}"] or source[1].lower() in ("0", "vdd"):
        raise BenchError("the deck has no line 'vsupply NODE 0 {vdd}' with NODE other than vdd")
    node, passed, values = source[1].lower(), ["vsupply"], {}
    for _ in range(2):
        touching = [name for name, words in elements.items() if name not in passed and node in terminals(words)]
        if len(touching) != 1 or touching[0] not in ("lbond", "rbond"):
            raise BenchError(f"node {node} of the supply feed reaches {', '.join(touching) or 'nothing'}, "
                             "not the bond wire alone")
        name = touching[0]
        words = elements[name]
        if len(words) != 4:
            raise BenchError(f"cannot read the bond wire element '{' '.join(words)}'")
        values[name] = spice.number(words[3])
        node = next(end for end in terminals(words) if end != node)
        passed.append(name)
    on_vdd = sorted(name for name, words in elements.items() if "vdd" in terminals(words))
    if node != "vdd" or on_vdd != sorted([passed[-1], "xdut"]):
        raise BenchError(f"the bond wire ends at {node}, and vdd holds {', '.join(on_vdd)} besides")
    return values


# sign-off's run of a deck

def signoff_deck(bench, cell, vdd=1.2, parameters=(), sweep=None):
    """The bench as sign-off runs it, with models, temperature, vdd and the cell in place of its title."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    if sweep:
        assert SWEEP in body, f"{bench} has no line '{SWEEP}'"
        body = body.replace(SWEEP, sweep)
    header = [f"* {bench} on {cell}", ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".param vdd={vdd}",
              *(f".param {name}={value}" for name, value in parameters), f'.include "{CASES / cell}"']
    return "\n".join([*header, body, ".end", ""])


def simulate(deck):
    """Runs a deck in batch mode on one thread and returns its exit code and its whole output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    try:
        # sign-off's own start-up file sets one thread and ten printed digits
        init = ngspice_run.spiceinit("set numdgt=10")
    except ngspice_run.SimulationError as error:
        raise BenchError(str(error)) from None
    with tempfile.TemporaryDirectory(prefix="bench-") as folder:
        (Path(folder) / ".spiceinit").write_text(init)
        (Path(folder) / "deck.sp").write_text(deck)
        try:
            done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                                  env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
        except subprocess.TimeoutExpired as error:
            raise BenchError("ngspice timed out") from error
    return done.returncode, done.stdout + done.stderr


def printed_figures(text):
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name.lower(), []).append(float(value))
    return printed


def run(deck):
    """Runs a deck and returns {name: [values]} of every 'name = number' line, or fails on any ngspice trouble."""
    returncode, text = simulate(deck)
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if returncode or trouble:
        raise BenchError(f"ngspice exited with {returncode}:\n" + "\n".join(trouble[:10] or text.splitlines()[-10:]))
    return printed_figures(text)


def pick(printed, names):
    """{name: value} of the figures, each of which must be printed exactly once."""
    wrong = [f"{name} printed {len(printed.get(name, []))} times" for name in names if len(printed.get(name, [])) != 1]
    if wrong:
        raise BenchError(", ".join(wrong))
    return {name: printed[name][0] for name in names}


@functools.cache
def measure(bench, cell, vdd=1.2, parameters=(), sweep=None):
    return pick(run(signoff_deck(bench, cell, vdd, parameters, sweep)), FIGURES[bench])


# stand-ins and their hand values

def series(r, l, c):
    def scattering(f):
        z = (r + 2j * np.pi * f * l + 1 / (2j * np.pi * f * c)) / Z0
        return z / (z + 2), 2 / (z + 2), 2 / (z + 2), z / (z + 2)
    return scattering


def series_delay(r, l, c):
    def delay(f):
        omega = 2 * np.pi * f
        total = 2 * Z0 + r
        reactance = omega * l - 1 / (omega * c)
        return (l + 1 / (omega ** 2 * c)) / total / (1 + (reactance / total) ** 2)
    return delay


def amplifier(gm, input_r, output_r, feedback_r, feedback_l, feedback_c):
    def scattering(f):
        omega = 2 * np.pi * f
        feedback = 1 / (feedback_r + 1j * omega * feedback_l + 1 / (1j * omega * feedback_c))
        y11, y12, y21, y22 = (Z0 * y for y in (1 / input_r + feedback, -feedback, gm - feedback, 1 / output_r + feedback))
        d = (1 + y11) * (1 + y22) - y12 * y21
        return ((1 - y11) * (1 + y22) + y12 * y21) / d, -2 * y12 / d, -2 * y21 / d, ((1 + y11) * (1 - y22) + y12 * y21) / d
    return scattering


def attenuator(f):
    zero, half = np.zeros_like(f), np.full_like(f, 0.5)
    return zero, half, half, zero


def delay_by_difference(scattering):
    def delay(f):
        step = 1e3
        return -np.angle(scattering(f + step)[2] / scattering(f - step)[2]) / (4 * np.pi * step)
    return delay


def series_case(r, l, c):
    return Case("bench_series.spice", (("series_r", r), ("series_l", l), ("series_c", c)), series(r, l, c), series_delay(r, l, c))


def supply_arm(r):
    def scattering(f):
        inductance, resistance = bond_wire()
        arm = (resistance + 2j * np.pi * f * inductance) / Z0
        z11 = z22 = r / Z0 + arm
        d = (z11 + 1) * (z22 + 1) - arm ** 2
        return ((z11 - 1) * (z22 + 1) - arm ** 2) / d, 2 * arm / d, 2 * arm / d, ((z11 + 1) * (z22 - 1) - arm ** 2) / d
    return scattering


def amplifier_case(*values):
    names = ("amplifier_gm", "input_r", "output_r", "feedback_r", "feedback_l", "feedback_c")
    return Case("bench_amplifier.spice", tuple(zip(names, values)), amplifier(*values), delay_by_difference(amplifier(*values)))


SP_CASES = {
    "attenuator": Case("bench_attenuator.spice", (), attenuator, np.zeros_like),
    "series_rl": series_case(0.3, 4e-9, 1e-6),
    "series_rc": series_case(20, 1e-15, 0.5e-12),
    "series_rlc_6g": series_case(20, 4e-9, 0.176e-12),
    "series_rlc_4g": series_case(20, 10.3e-9, 0.154e-12),
    "amplifier_rc": amplifier_case(0.12, 60, 40, 300, 1e-15, 0.3e-12),
    "amplifier_rl": amplifier_case(0.12, 60, 40, 300, 6e-9, 1e-6),
    "amplifier_12db": amplifier_case(0.2751, 39.9, 39.9, 500, 1e-15, 1e-6),
    "amplifier_10db": amplifier_case(0.2086, 39.9, 39.9, 500, 1e-15, 1e-6),
    "supply_arm": Case("bench_supply_arm.spice", (("arm_r", 50),), supply_arm(50), delay_by_difference(supply_arm(50))),
}
# a transconductor whose feedback resistor conducts only with en_win at the supply: the window deck sees the
# feedback, the sp deck does not
WINDOW_CASE = (("amplifier_gm", 0.12), ("input_r", 60), ("output_r", 40), ("feedback_r", 300))


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def hand_figures(case):
    s11, s12, s21, s22 = SP_CASES[case].scattering(GRID)
    delta = s11 * s22 - s12 * s21
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    band_delay = SP_CASES[case].delay(GRID[BAND])
    return {
        "s21_4g_db": db(s21[AT_4G]),
        "s21_min_db": db(s21[BAND]).min(),
        "s11_max_db": db(s11[BAND]).max(),
        "s22_max_db": db(s22[BAND]).max(),
        "k_min": rollett.min(),
        "delta_max": abs(delta).max(),
        "gd_var_ps": 1e12 * (band_delay.max() - band_delay.min()) / 2,
    }


def worst_by_hand(case, name, frequencies):
    s11, s12, s21, s22 = SP_CASES[case].scattering(frequencies)
    delta = s11 * s22 - s12 * s21
    return {
        "s21_min_db": db(s21),
        "s11_max_db": db(s11),
        "s22_max_db": db(s22),
        "k_min": (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)),
        "delta_max": abs(delta),
    }[name]


def measure_case(case, vdd=1.2, sweep=None, bench="sp.sp"):
    return measure(bench, SP_CASES[case].cell, vdd, SP_CASES[case].parameters, sweep)


def close(measured, hand, name):
    if name.endswith("_db"):
        return measured < -100 if hand < -200 else abs(measured - hand) < 0.005
    return measured == pytest.approx(hand, rel=1e-3, abs=0.005 if name == "gd_var_ps" else 1e-6)


# the decks as sign-off reads them

@pytest.mark.parametrize("bench", BENCHES)
def test_deck_leaves_models_cells_and_temperature_to_signoff(bench):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    assert lines[0].strip() and lines[0][0] not in ".*"
    assert lines[-1] == ".end"
    assert not [line for line in lines if re.match(r"(?i)\s*\.(lib|inc\w*|temp|subckt|options?\b.*\btemp)\b", line)]
    assert "Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver" in lines
    sources = {words[1]: words[2:] for words in map(str.split, lines) if words and words[0].lower().startswith("v")}
    assert sources["supply"] == ["0", "{vdd}"]
    assert "vdd" not in sources and all(net in sources for net in ENABLES + ("en_win",))


@pytest.mark.parametrize("bench, window", [("sp.sp", "0"), ("supply.sp", "0"), ("sp_window.sp", "{vdd}")])
def test_enables_are_held_at_the_supply(bench, window):
    sources = {words[1]: words[2:] for words in map(str.split, (ROOT / "benches" / bench).read_text().splitlines())
               if words and words[0].lower().startswith("v")}
    assert all(sources[net] == ["0", "{vdd}"] for net in ENABLES)
    # the wake window is closed in a steady state, and open in the window deck
    assert sources["en_win"] == ["0", window]


# bond wire

def test_target_states_the_bond_wire():
    assert bond_wire() == (1.0e-9, 0.1)


@pytest.mark.parametrize("bench", BENCHES)
def test_bond_wire_of_every_bench_is_the_targets(bench):
    inductance, resistance = bond_wire()
    feed = supply_feed((ROOT / "benches" / bench).read_text())
    assert feed == {"lbond": pytest.approx(inductance, rel=1e-12), "rbond": pytest.approx(resistance, rel=1e-12)}


def test_every_bench_is_checked():
    assert {"sp.sp", "supply.sp", "settle.sp"} <= set(BENCHES)
    commands = " ".join(entry["command"] for entry in SIGNOFF_BENCHES if "command" in entry)
    assert all(name in BENCHES or f"benches/{name}" in commands.split() for name in (path.name for path in (ROOT / "benches").glob("*.sp")))


FEED = "vsupply supply 0 {vdd}\nrbond supply bond 0.1\nlbond bond vdd 1n\n"


def sp_deck_with_feed(feed):
    text = (ROOT / "benches/sp.sp").read_text()
    assert FEED in text
    return text.replace(FEED, feed)


@pytest.mark.parametrize("feed, values", [
    ("vsupply supply 0 {vdd}\nrbond supply bond 0.25\nlbond bond vdd 1.5n\n", {"rbond": 0.25, "lbond": 1.5e-9}),
    ("vsupply supply 0 {vdd}\nlbond supply bond 1.5n\nrbond bond vdd 0.25\n", {"rbond": 0.25, "lbond": 1.5e-9}),
])
def test_bond_wire_read_in_either_order(feed, values):
    assert supply_feed(sp_deck_with_feed(feed)) == pytest.approx(values, rel=1e-12)


@pytest.mark.parametrize("feed, message", [
    ("vsupply vdd 0 {vdd}\n", "no line 'vsupply NODE 0"),
    ("vsupply supply 0 1.2\nrbond supply bond 0.1\nlbond bond vdd 1n\n", "no line 'vsupply NODE 0"),
    ("vsupply supply 0 {vdd}\nrbond supply bond 0.1\nlbond bond vdd 1n\nrshort supply vdd 1m\n", "reaches rbond, rshort"),
    ("vsupply supply 0 {vdd}\nrbond supply bond 0.1\nlbond bond vdd 1n\ncextra bond 0 1p\n", "reaches lbond, cextra"),
    ("vsupply supply 0 {vdd}\nrbond supply bond 0.1\nlbond bond vdd 1n\nvextra vdd 0 {vdd}\n", "vdd holds lbond, vextra"),
    ("vsupply supply 0 {vdd}\nrbond supply vdd 0.1\n", "reaches xdut"),
    ("vsupply supply 0 {vdd}\nrbond supply bond 0.1\nlbond bond vdd\n", "cannot read the bond wire"),
])
def test_feed_that_is_not_the_bond_wire_alone_fails(feed, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        supply_feed(sp_deck_with_feed(feed))


@pytest.mark.parametrize("target, message", [
    ('cell = "uwb_driver"\n[bias]\nrg1 = 5.0e3\n', "has no [supply] table"),
    ("[supply]\nbond_inductance = 1.0e-9\n", "has no bond_resistance"),
    ("[supply]\ndecoupling = 100e-12\n", "has no bond_inductance or bond_resistance"),
])
def test_target_without_the_bond_wire_fails(target, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        bond_wire(target)


def test_sp_sees_the_bond_wire():
    inductance, _ = bond_wire()
    hand = hand_figures("supply_arm")["s21_4g_db"]
    assert 2 * np.pi * 4e9 * inductance > 20 and hand > -20
    assert measure_case("supply_arm")["s21_4g_db"] == pytest.approx(hand, abs=0.005)


@pytest.mark.parametrize("bench", ["sp.sp", "sp_window.sp"])
def test_sp_ports_are_50_ohm(bench):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    assert "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert "vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50" in lines
    assert SWEEP in lines


# sp bench

@pytest.mark.parametrize("case", SP_CASES)
def test_sp_figures_against_hand_values(case):
    measured, hand = measure_case(case), hand_figures(case)
    wrong = {name: (measured[name], round(float(hand[name]), 6)) for name in SP_FIGURES if not close(measured[name], hand[name], name)}
    assert not wrong


@pytest.mark.parametrize("case", ["series_rl", "amplifier_rc", "amplifier_rl", "supply_arm"])
def test_window_stability_against_hand_values(case):
    measured, hand = measure_case(case, bench="sp_window.sp"), hand_figures(case)
    assert all(close(measured[name], hand[name], name) for name in WINDOW_FIGURES)


@pytest.mark.parametrize("case, name, at, other", [
    ("amplifier_rc", "k_min", 12e9, 1e9),
    ("amplifier_rl", "k_min", 1e9, 12e9),
    ("series_rl", "delta_max", 12e9, 1e9),
    ("series_rc", "delta_max", 1e9, 12e9),
])
def test_window_worst_is_found_at_either_end(case, name, at, other):
    hand = worst_by_hand(case, name, np.array([at, other]))
    measured = measure_case(case, bench="sp_window.sp")[name]
    assert close(measured, hand[0], name) and not close(measured, hand[1], name)


def stability(scattering):
    s11, s12, s21, s22 = scattering(GRID)
    delta = s11 * s22 - s12 * s21
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return {"s21_4g_db": db(s21[AT_4G]), "k_min": rollett.min(), "delta_max": abs(delta).max()}


def test_window_deck_opens_the_window():
    gm, input_r, output_r, feedback_r = (value for _, value in WINDOW_CASE)
    opened = stability(amplifier(gm, input_r, output_r, 1 / (1 / feedback_r + 1e-6), 0, 1e30))
    closed = stability(amplifier(gm, input_r, output_r, 1e6, 0, 1e30))
    assert opened["s21_4g_db"] < closed["s21_4g_db"] - 1
    measured = measure("sp_window.sp", "bench_window.spice", 1.2, WINDOW_CASE)
    assert all(measured[name] == pytest.approx(opened[name], rel=1e-4) for name in WINDOW_FIGURES)
    assert measure("sp.sp", "bench_window.spice", 1.2, WINDOW_CASE)["s21_4g_db"] == pytest.approx(closed["s21_4g_db"], abs=0.005)


def test_attenuator_by_hand():
    measured = measure_case("attenuator")
    assert measured["s21_4g_db"] == pytest.approx(-6.0206, abs=0.0005)
    assert measured["s21_min_db"] == pytest.approx(-6.0206, abs=0.0005)
    assert measured["s11_max_db"] < -100 and measured["s22_max_db"] < -100
    assert measured["k_min"] == pytest.approx((1 + 0.25 ** 2) / (2 * 0.25), rel=1e-6)
    assert measured["delta_max"] == pytest.approx(0.25, rel=1e-6)
    assert measured["gd_var_ps"] == pytest.approx(0, abs=0.001)


@pytest.mark.parametrize("case, name, at, other", [
    ("series_rl", "s21_min_db", 4.8e9, 3.1e9),
    ("series_rc", "s21_min_db", 3.1e9, 4.8e9),
    ("series_rl", "s11_max_db", 4.8e9, 3.1e9),
    ("series_rc", "s11_max_db", 3.1e9, 4.8e9),
    ("amplifier_rc", "s22_max_db", 4.8e9, 3.1e9),
    ("amplifier_rl", "s22_max_db", 3.1e9, 4.8e9),
    ("amplifier_rc", "k_min", 12e9, 1e9),
    ("amplifier_rl", "k_min", 1e9, 12e9),
    ("series_rl", "delta_max", 12e9, 1e9),
    ("series_rc", "delta_max", 1e9, 12e9),
])
def test_worst_is_found_at_either_end(case, name, at, other):
    hand, elsewhere = worst_by_hand(case, name, np.array([at, other]))
    measured = measure_case(case)[name]
    assert close(measured, hand, name) and not close(measured, elsewhere, name)


@pytest.mark.parametrize("case, high, low", [("series_rl", 3.1e9, 4.8e9), ("series_rlc_6g", 4.8e9, 3.1e9)])
def test_group_delay_spread_in_either_order(case, high, low):
    delay = SP_CASES[case].delay
    hand = 1e12 * (delay(high) - delay(low)) / 2
    assert hand > 3
    assert measure_case(case)["gd_var_ps"] == pytest.approx(hand, rel=1e-3)


def test_group_delay_peak_inside_the_band():
    delay = SP_CASES["series_rlc_4g"].delay(GRID[BAND])
    assert 0 < delay.argmax() < len(delay) - 1 and delay.argmin() == len(delay) - 1
    assert measure_case("series_rlc_4g")["gd_var_ps"] == pytest.approx(1e12 * (delay.max() - delay[-1]) / 2, rel=1e-3)


@pytest.mark.parametrize("case, name, edge", [
    ("series_rl", "s21_min_db", 4.8e9),
    ("series_rc", "s21_min_db", 3.1e9),
    ("series_rl", "s11_max_db", 4.8e9),
    ("series_rc", "s11_max_db", 3.1e9),
    ("series_rl", "s22_max_db", 4.8e9),
    ("series_rc", "s22_max_db", 3.1e9),
])
def test_band_edge_is_interpolated_on_a_coarse_grid(case, name, edge):
    below, above = math.floor(edge / 1e9) * 1e9, math.ceil(edge / 1e9) * 1e9
    scattering = SP_CASES[case].scattering(np.array([below, above]))
    values = db(scattering[{"s21_min_db": 2, "s11_max_db": 0, "s22_max_db": 3}[name]])
    hand = values[0] + (values[1] - values[0]) * (edge - below) / (above - below)
    outside = values[1] if edge > 4e9 else values[0]
    assert abs(hand - outside) > 0.05
    assert measure_case(case, sweep="sp lin 12 1e9 12e9")[name] == pytest.approx(hand, abs=0.001)


@pytest.mark.parametrize("case", ["series_rc", "series_rlc_6g"])
def test_group_delay_edges_between_grid_points(case):
    delay = SP_CASES[case].delay
    hand = 1e12 * abs(delay(4.8e9) - delay(3.1e9)) / 2
    inside = 1e12 * abs(delay(4.795e9) - delay(3.105e9)) / 2
    assert abs(hand - inside) > 0.02
    assert measure_case(case, sweep="sp lin 1100 1.005e9 11.995e9")["gd_var_ps"] == pytest.approx(hand, abs=0.005)


def test_enables_and_supply_follow_vdd():
    hand = hand_figures("amplifier_rc")["s21_4g_db"]
    assert measure_case("amplifier_rc", vdd=1.14)["s21_4g_db"] == pytest.approx(hand, abs=0.005)


# supply bench

def supply_by_hand(vdd):
    _, resistance = bond_wire()
    leak, drop = 238e3, 1 + resistance / 238e3
    on = (vdd * (1e-3 + 2e-3 + 9.6e-3) + vdd / leak) / drop
    held = (vdd * 1e-3 + vdd / leak) / drop
    return {"idd_on_ma": 1e3 * on, "idd_held_ma": 1e3 * held, "idd_off_ua": 1e6 * vdd / leak / drop}


@pytest.mark.parametrize("vdd", [1.2, 1.14])
def test_supply_against_hand_values(vdd):
    measured = measure("supply.sp", "bench_supply.spice", vdd)
    assert measured == pytest.approx(supply_by_hand(vdd), rel=1e-6)


def test_supply_through_a_kit_switch():
    measured = measure("supply.sp", "bench_supply_switch.spice")
    assert measured["idd_on_ma"] == pytest.approx(1.2 / 1.2e3 * 1e3, rel=0.02)
    assert measured["idd_held_ma"] == pytest.approx(1.2 / 1.2e6 * 1e3, rel=0.01)
    assert measured["idd_off_ua"] == pytest.approx(1.2 / 1.2e6 * 1e6, rel=0.01)


# limits

def row(name):
    """A row of the specification or one of the project's own, in signoff/uwb_driver.toml."""
    own = tomllib.loads((ROOT / "signoff/uwb_driver.toml").read_text()).get("spec", [])
    return next(entry for entry in LIMITS["spec"] + own if entry["name"] == name)


@pytest.mark.parametrize("name, case", [
    ("s21_4g", "amplifier_12db"),
    ("s21_band", "amplifier_10db"),
    ("s11_band", "amplifier_12db"),
    ("s22_band", "amplifier_12db"),
    ("k_min", "series_rl"),
    ("delta_max", "series_rl"),
    ("k_min_window", "series_rl"),
    ("delta_max_window", "series_rl"),
    ("gd_var", "series_rlc_4g"),
    ("idd_on", None),
    ("idd_casc_held", None),
    ("idd_off", None),
])
def test_just_past_each_limit(name, case):
    entry = row(name)
    bench, figure = entry["figure"].split(".")
    if bench == "supply":
        measured, hand = measure("supply.sp", "bench_supply.spice")[figure], supply_by_hand(1.2)[figure]
    else:
        measured, hand = measure_case(case, bench=f"{bench}.sp")[figure], hand_figures(case)[figure]
    bar = entry.get("min", entry.get("max"))
    assert close(measured, hand, figure)
    assert (measured < bar) if "min" in entry else (measured > bar)
    assert abs(measured - bar) < 0.02 * abs(bar)


# inputs that must fail

@pytest.mark.parametrize("bench", BENCHES)
def test_stand_in_without_the_driver_fails(bench):
    with pytest.raises(BenchError, match="unknown subckt"):
        measure(bench, "bench_other_cell.spice")


@pytest.mark.parametrize("bench", BENCHES)
def test_stand_in_with_six_ports_fails(bench):
    with pytest.raises(BenchError, match="Too many parameters"):
        measure(bench, "bench_six_ports.spice")


def test_stand_in_without_its_values_fails():
    case = SP_CASES["series_rl"]
    with pytest.raises(BenchError, match=r"Undefined parameter \[series_c\]"):
        measure("sp.sp", case.cell, 1.2, case.parameters[:2])


def test_absent_stand_in_fails():
    with pytest.raises(BenchError, match="Could not find include file"):
        measure("supply.sp", "bench_absent.spice")


def test_a_figure_missing_or_printed_twice_fails():
    with pytest.raises(BenchError, match="idd_off_ua printed 0 times"):
        pick({"idd_on_ma": [8.4]}, SUPPLY_FIGURES)
    with pytest.raises(BenchError, match="idd_on_ma printed 2 times"):
        pick({"idd_on_ma": [8.4, 8.4], "idd_off_ua": [1.0]}, SUPPLY_FIGURES)
