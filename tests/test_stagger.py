import math

import numpy as np
import pytest

from bucsize import classe, ngspice, stagger

NETLIST = (ngspice.ROOT / "cells/uwb_driver.spice").read_text()
BAND = (3.1e9, 4.8e9)


def rows(s21, s11=None, k=None, delta=None):
    frequency = np.linspace(1e9, 12e9, 111)
    flat = np.zeros_like(frequency)
    return np.column_stack([frequency, s21(frequency), (s11 or (lambda f: flat - 20))(frequency),
                            (k or (lambda f: flat + 5))(frequency), (delta or (lambda f: flat + 0.5))(frequency)])


def test_band_figures_take_the_interpolated_edges_in_either_slope():
    rising = stagger.response_of(rows(lambda f: f / 1e9), BAND)
    falling = stagger.response_of(rows(lambda f: 20 - f / 1e9), BAND)
    assert rising.s21_min == pytest.approx(3.1, abs=1e-9)
    assert falling.s21_min == pytest.approx(20 - 4.8, abs=1e-9)
    assert rising.s21_4g == pytest.approx(4.0, abs=1e-9)
    worst_low = stagger.response_of(rows(lambda f: f * 0, s11=lambda f: -f / 1e9), BAND)
    worst_high = stagger.response_of(rows(lambda f: f * 0, s11=lambda f: f / 1e9 - 20), BAND)
    assert worst_low.s11_max == pytest.approx(-3.1, abs=1e-9)
    assert worst_high.s11_max == pytest.approx(4.8 - 20, abs=1e-9)


def test_k_and_delta_over_the_whole_sweep():
    figures = stagger.response_of(rows(lambda f: f * 0, k=lambda f: 1 + f / 1e10, delta=lambda f: 1 - f / 2e10), BAND)
    assert figures.k_min == pytest.approx(1.1, abs=1e-9)
    assert figures.delta_max == pytest.approx(0.95, abs=1e-9)


@pytest.mark.parametrize("damage", ["nan", "short", "narrow", "columns"])
def test_garbled_response_fails(damage):
    table = rows(lambda f: f * 0)
    if damage == "nan":
        table[5, 1] = math.nan
    elif damage == "short":
        table = table[:2]
    elif damage == "narrow":
        table = table[table[:, 0] < 4.5e9]
    else:
        table = table[:, :3]
    with pytest.raises(classe.TargetError):
        stagger.response_of(table, BAND)


def figures(**changes):
    base = dict(s21_4g=15.0, s21_min=14.0, s11_max=-12.0, k_min=5.0, delta_max=0.5)
    return stagger.Response(**(base | changes))


@pytest.mark.parametrize("changes, expected", [
    ({"s21_4g": 12.99, "s21_min": 12.9}, -0.01),
    ({"s21_min": 10.99, "s21_4g": 13.0}, -0.01),
    ({"s11_max": -10.99}, -0.01),
    ({"k_min": 1.1}, 10 * (1.1 - 1.001) - 1),
    ({"s21_4g": 16.01}, -0.01),
])
def test_margin_just_past_each_guarded_bar(changes, expected):
    assert stagger.margin([figures(**changes)]) == pytest.approx(expected, abs=1e-9)


def test_margin_takes_the_worst_corner_in_either_order():
    good, bad = figures(), figures(s11_max=-10.5)
    assert stagger.margin([good, bad]) == stagger.margin([bad, good]) == pytest.approx(-0.5)
    with pytest.raises(classe.TargetError):
        stagger.margin([])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tuning_keeps_the_band_within_two_db_of_4ghz(corner):
    figures = stagger.response(NETLIST, corner, BAND)
    assert figures.s21_4g - figures.s21_min <= stagger.FLATNESS_DB
    assert figures.s21_min >= stagger.BARS["s21_min"] and figures.s21_4g >= stagger.BARS["s21_4g"]


def test_search_raises_the_least_margin_of_a_detuned_target(tmp_path):
    text = (ngspice.ROOT / "design/uwb_driver.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith("l4 = "))
    detuned = tmp_path / "target.toml"
    detuned.write_text(text.replace(line, f"l4 = {float(line.split('=')[1]) * 0.8:.4g}").replace(
        'main_stage = "design/pa_stage.toml"', f'main_stage = "{ngspice.ROOT / "design/pa_stage.toml"}"'))
    start = stagger.search(detuned, 1)
    best = stagger.search(detuned, 24)
    assert best["margin"] > start["margin"]
    assert set(best["tuning"]) == set(stagger.driver.TUNING)


def test_feed_of_the_search_and_the_stress_deck_is_the_targets_bond_wire():
    from test_benches import bond_wire, supply_feed
    inductance, resistance = bond_wire()
    # the same reader as the benches', on a deck of the feed and one instance on vdd
    feed = supply_feed("\n".join(["feed", stagger.feed_lines("{vdd}"), "Xdut rf_in vdd uwb_driver"]))
    assert feed == {"lbond": pytest.approx(inductance, rel=1e-12), "rbond": pytest.approx(resistance, rel=1e-12)}
