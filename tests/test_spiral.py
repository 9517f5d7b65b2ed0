import dataclasses
import math
import tomllib

import numpy as np
import pytest

from bucsize import filament, ngspice, spiral
from bucsize.ngspice import ROOT

CASES = spiral.instances((ROOT / "tests/cases/spiral_instances.spice").read_text())
REFERENCE = CASES["XLref"]
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff/uwb_driver.limits.toml").read_text())["corner"]}


@pytest.fixture(scope="module")
def drawings():
    return {name: spiral.draw(geometry) for name, geometry in CASES.items()}


def simulate(geometry, lines, analysis, before="", after="", temperature=27, cox=1):
    """Runs the model in a deck and returns its printed figures."""
    deck = "\n".join([
        "spiral model test",
        before,
        f".include {spiral.MODEL}",
        after,
        f".temp {temperature}",
        *(line.format(parameters=f"{geometry.instance_parameters()} cox={cox}") for line in lines),
        ".control",
        "set numdgt=12",
        *analysis,
        ".endc",
        ".end",
    ])
    return ngspice.run(deck)


def corner_param(name):
    params = CORNERS[name]["params"]
    return f".param rsh_tm1={params['rsh_tm1']} rsh_tm2={params['rsh_tm2']}"


def model_at(name, geometry=REFERENCE, temperature=None, cox=1.0):
    corner = CORNERS[name]
    temperature = corner["temp"] if temperature is None else temperature
    return spiral.pi_model(geometry, corner["params"]["rsh_tm1"], corner["params"]["rsh_tm2"], temperature, cox)


DC = ["X1 p 0 0 inductor {parameters}", "V1 p 0 dc 1"]
DC_RUN = ["op", "let rdc = -1/i(V1)", "print rdc"]


def ac_run(frequency):
    return [f"ac lin 1 {frequency} {frequency}", "let yr = real(-i(V1))", "let yi = imag(-i(V1))", "print yr yi"]


# inductance

def test_wheeler_agrees_with_greenhouse_sum_over_drawn_spiral(drawings):
    for name, geometry in CASES.items():
        comparison = spiral.check_inductance(geometry, drawings[name])
        assert abs(comparison.deviation) <= 0.02, name


def test_halved_or_doubled_diameter_fails_greenhouse_comparison(drawings):
    for d in (REFERENCE.d / 2, REFERENCE.d * 2):
        with pytest.raises(spiral.SpiralError, match="differ"):
            spiral.check_inductance(dataclasses.replace(REFERENCE, d=d), drawings["XLref"])


def test_doubled_or_textbook_wheeler_fails_greenhouse_comparison(drawings):
    segments = spiral.centre_line(drawings["XLref"])
    with pytest.raises(spiral.SpiralError, match="differ"):
        spiral.agreement(2 * spiral.wheeler_inductance(REFERENCE), spiral.greenhouse(segments))
    textbook = spiral.wheeler_with(REFERENCE, spiral.K1, spiral.K2)
    with pytest.raises(spiral.SpiralError, match="differ"):
        spiral.agreement(textbook, spiral.greenhouse(segments))


def test_agreement_limit_on_both_sides():
    spiral.agreement(1.0199e-9, 1e-9)
    spiral.agreement(0.9801e-9, 1e-9)
    with pytest.raises(spiral.SpiralError):
        spiral.agreement(1.0201e-9, 1e-9)
    with pytest.raises(spiral.SpiralError):
        spiral.agreement(0.9799e-9, 1e-9)


@pytest.mark.parametrize("wheeler, greenhouse", [(math.nan, 1e-9), (1e-9, 0.0), (-1e-9, 1e-9), (None, 1e-9)])
def test_agreement_refuses_garbled_values(wheeler, greenhouse):
    with pytest.raises(spiral.SpiralError):
        spiral.agreement(wheeler, greenhouse)


def test_greenhouse_matches_closed_forms():
    length, spacing = 100e-6, 10e-6
    a = spiral.Segment(np.array([0.0, 0.0, 0.0]), np.array([length, 0.0, 0.0]), 1e-9, 1e-9, "tm1")
    b = spiral.Segment(np.array([0.0, spacing, 0.0]), np.array([length, spacing, 0.0]), 1e-9, 1e-9, "tm2")
    ratio = length / spacing
    parallel = 2e-7 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert spiral.mutual_inductance(a, b) == pytest.approx(parallel, rel=1e-8)

    turned = math.radians(45)
    other = 60e-6
    c = spiral.Segment(a.end, a.end + other * np.array([math.cos(turned), math.sin(turned), 0.0]), 1e-9, 1e-9, "tm1")
    far = math.dist(a.start, c.end)
    meeting = 2e-7 * math.cos(turned) * (length * math.atanh(other / (length + far)) + other * math.atanh(length / (other + far)))
    assert spiral.mutual_inductance(a, c) == pytest.approx(meeting, rel=1e-8)


def through_inductance(geometry, frequency):
    """Inductance (H) between p and m from the simulated model, with m and sub at ground."""
    lines = ["X1 p m 0 inductor {parameters}", "V1 p 0 dc 0 ac 1", "Vm m 0 dc 0"]
    analysis = [f"ac lin 1 {frequency} {frequency}", "let zr = real(1/i(Vm))", "let zi = imag(1/i(Vm))", "print zr zi"]
    figures = simulate(geometry, lines, analysis)
    return figures["zi"] / (2 * math.pi * frequency)


@pytest.mark.parametrize("case", ["XLone", "XLref", "XLthree"])
def test_model_inductance_against_greenhouse_sum(drawings, case):
    geometry = CASES[case]
    drawn = spiral.greenhouse(spiral.centre_line(drawings[case]))
    low, high = through_inductance(geometry, 0.1e9), through_inductance(geometry, 4e9)
    assert low == pytest.approx(drawn, rel=0.02)
    assert high == pytest.approx(drawn, rel=0.03)
    assert abs(high / low - 1) < 0.02


@pytest.mark.parametrize("case", ["XLone", "XLref", "XLthree"])
def test_series_inductance_flat_to_skin_frequency(case):
    model = spiral.pi_model(CASES[case])
    assert model.series_inductance(1e3) == pytest.approx(model.inductance, rel=1e-6)
    assert model.series_inductance(0.1e9) / model.inductance - 1 > -0.001
    low = model.series_inductance(0.1e9)
    for frequency in (1e9, 2e9, 3e9, spiral.SKIN_FREQUENCY):
        assert abs(model.series_inductance(frequency) / low - 1) < 0.02, frequency


# drawn geometry

def test_drawn_metal_matches_model_lengths(drawings):
    for name, geometry in CASES.items():
        segments = spiral.centre_line(drawings[name])
        tm2 = sum(segment.length for segment in segments if segment.layer == "tm2") * 1e6
        tm1 = sum(segment.length for segment in segments if segment.layer == "tm1") * 1e6
        assert tm2 == pytest.approx(geometry.tm2_length, abs=0.1), name
        assert tm1 == pytest.approx(geometry.tm1_length, abs=0.1), name
        assert drawings[name].vias == geometry.via_arrays * geometry.via_columns ** 2, name
        assert spiral.drawn_inner_diameter(drawings[name]) == pytest.approx(geometry.d, abs=0.005), name


@pytest.mark.parametrize("w, s, turns", [(8, 2.1, 1), (8, 2.1, 2), (8, 2.1, 3), (12, 2.1, 2)])
def test_minimum_diameter_is_the_pcell_clamp(w, s, turns):
    assert spiral.drawn_minimum_diameter(w, s, turns) == pytest.approx(spiral.minimum_diameter(w, s, turns), abs=0.006)


def test_broken_drawing_does_not_give_segments(drawings):
    drawing = drawings["XLref"]
    with pytest.raises(spiral.SpiralError):
        spiral.centre_line(dataclasses.replace(drawing, links=drawing.links[1:]))
    with pytest.raises(spiral.SpiralError):
        spiral.centre_line(dataclasses.replace(drawing, pins=drawing.pins[:1]))
    triangle = {"layer": "tm2", "points": [(0.0, 0.0), (8.0, 0.0), (0.0, 8.0)]}
    with pytest.raises(spiral.SpiralError):
        spiral.centre_line(dataclasses.replace(drawing, metals=[triangle] + drawing.metals[1:]))
    with pytest.raises(spiral.SpiralError):
        spiral.greenhouse([])


def test_drawing_without_klayout_or_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(spiral.SpiralError, match="not on PATH"):
        spiral.draw(REFERENCE, klayout=str(tmp_path / "klayout"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spiral.SpiralError, match="ihp-sg13g2"):
        spiral.draw(REFERENCE)


# geometry and synthesis

@pytest.mark.parametrize("w, s, d, turns", [
    (0, 2.1, 160, 2), (-8, 2.1, 160, 2), (8, 2.1, -160, 2), (8, 0, 160, 2), (math.nan, 2.1, 160, 2),
    (8, 2.1, math.inf, 2), (8, 2.1, 160, 0), (8, 2.1, 160, 2.5), (8, 2.1, 160, True), ("8", 2.1, 160, 2),
    (None, 2.1, 160, 2), (1.99, 2.1, 160, 2), (8, 2.095, 160, 2), (8.003, 2.1, 160, 2), (8, 2.1, 75.3, 2),
])
def test_garbled_geometry_is_refused(w, s, d, turns):
    with pytest.raises(spiral.SpiralError):
        spiral.Geometry(w, s, d, turns)


def test_least_diameter_is_accepted_and_one_step_less_is_not():
    least = math.ceil(spiral.minimum_diameter(8, 2.1, 2) / spiral.GRID - 1e-6) * spiral.GRID
    spiral.Geometry(8, 2.1, round(least, 2), 2)
    with pytest.raises(spiral.SpiralError, match="at least"):
        spiral.Geometry(8, 2.1, round(least - 2 * spiral.GRID, 2), 2)


@pytest.mark.parametrize("line", [
    "XL1 a b vss inductor w=8u s=2.1u nr_r=2",
    "XL1 a b inductor w=8u s=2.1u d=160u nr_r=2",
    "XL1 a b vss inductor w=8x s=2.1u d=160u nr_r=2",
    "XL1 a b vss inductor w=8u s=2.1u d=160u nr_r=1.5",
])
def test_garbled_instance_is_refused(line):
    with pytest.raises(spiral.SpiralError):
        spiral.instances(line)


@pytest.mark.parametrize("target", [1.452e-9, 2.049e-9])
def test_synthesis_reaches_target(target):
    result = spiral.synthesize(target, 8, 2.1)
    geometry = result.geometry
    assert abs(spiral.wheeler_inductance(geometry) / target - 1) < 0.01
    assert result.inductance == spiral.wheeler_inductance(geometry)
    assert geometry.d >= spiral.minimum_diameter(geometry.w, geometry.s, geometry.turns)
    assert geometry.d == pytest.approx(round(geometry.d, 2), abs=1e-9)
    for turns in range(1, 4):
        try:
            other = spiral.synthesize(target, 8, 2.1, turns=turns)
        except spiral.SpiralError:
            continue
        assert other.quality <= result.quality


@pytest.mark.parametrize("target", [math.nan, 0.0, -1e-9, 1e-12, 1e-6, "1n"])
def test_synthesis_refuses_unreachable_or_garbled_target(target):
    with pytest.raises(spiral.SpiralError):
        spiral.synthesize(target, 8, 2.1)


def test_best_takes_highest_quality_in_either_order():
    low = spiral.Synthesis(REFERENCE, 1e-9, 7.0, 1e-9)
    high = spiral.Synthesis(REFERENCE, 1e-9, 7.5, 1e-9)
    assert spiral.best([low, high]) is high
    assert spiral.best([high, low]) is high
    with pytest.raises(spiral.SpiralError):
        spiral.best([])


# pi model against ngspice

def test_model_file_is_generated_from_module():
    assert spiral.MODEL.read_text() == spiral.model_text()
    assert spiral.main(["--check"]) == 0


def test_defaults_are_the_typical_corner():
    assert (spiral.RSH_TM1, spiral.RSH_TM2) == (CORNERS["tt"]["params"]["rsh_tm1"], CORNERS["tt"]["params"]["rsh_tm2"])


def test_design_run_without_corner_uses_defaults():
    figures = simulate(REFERENCE, DC, DC_RUN)
    assert figures["rdc"] == pytest.approx(spiral.pi_model(REFERENCE).rs_dc, rel=1e-9)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_corner_after_model_sets_rs_dc_with_temperature(name):
    figures = simulate(REFERENCE, DC, DC_RUN, after=corner_param(name), temperature=CORNERS[name]["temp"])
    assert figures["rdc"] == pytest.approx(model_at(name).rs_dc, rel=1e-9)


def test_corner_before_model_is_overridden_by_default():
    figures = simulate(REFERENCE, DC, DC_RUN, before=corner_param("ss"))
    assert figures["rdc"] == pytest.approx(spiral.pi_model(REFERENCE).rs_dc, rel=1e-9)
    assert figures["rdc"] != pytest.approx(model_at("ss", temperature=27).rs_dc, rel=1e-3)


def test_corner_before_and_after_model_takes_the_last():
    for name in ("ss", "ff"):
        figures = simulate(REFERENCE, DC, DC_RUN, before=corner_param(name), after=corner_param(name))
        assert figures["rdc"] == pytest.approx(model_at(name, temperature=27).rs_dc, rel=1e-9)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_admittance_at_skin_frequency(name):
    lines = ["X1 p 0 0 inductor {parameters}", "V1 p 0 dc 0 ac 1"]
    for geometry in (REFERENCE, CASES["XLone"]):
        figures = simulate(geometry, lines, ac_run(spiral.SKIN_FREQUENCY), after=corner_param(name),
                           temperature=CORNERS[name]["temp"])
        expected = model_at(name, geometry).admittance(spiral.SKIN_FREQUENCY)[0, 0]
        assert figures["yr"] == pytest.approx(expected.real, rel=1e-8)
        assert figures["yi"] == pytest.approx(expected.imag, rel=1e-8)

        series = 1 / (complex(figures["yr"], figures["yi"]) - 1j * 2 * math.pi * spiral.SKIN_FREQUENCY *
                      model_at(name, geometry).cp - model_at(name, geometry).shunt_admittance(spiral.SKIN_FREQUENCY))
        assert series.real == pytest.approx(model_at(name, geometry).rs_skin, rel=1e-6)


def two_sided(rsh, thickness, frequency):
    depth = math.sqrt(rsh * thickness / (math.pi * frequency * 4e-7 * math.pi))
    return thickness / (2 * depth * (1 - math.exp(-thickness / (2 * depth))))


def simulated_series_resistance(geometry, frequency):
    """Series resistance of the simulated model: the admittance at p, m and sub grounded, less Cp and the shunt."""
    lines = ["X1 p 0 0 inductor {parameters}", "V1 p 0 dc 0 ac 1"]
    figures = simulate(geometry, lines, ac_run(frequency))
    model = spiral.pi_model(geometry)
    through = complex(figures["yr"], figures["yi"]) - model.shunt_admittance(frequency)
    return (1 / (through - 2j * math.pi * frequency * model.cp)).real


@pytest.mark.parametrize("frequency", [2e9, 4e9, 8e9])
def test_simulated_series_resistance_against_skin_table(frequency):
    table = filament.read_table()
    solve = filament.table_resistance(REFERENCE, frequency, table)
    simulated = simulated_series_resistance(REFERENCE, frequency)
    assert simulated == pytest.approx(spiral.pi_model(REFERENCE).series_impedance(frequency).real, rel=1e-6)
    filament.series_agreement(solve, simulated)

    tm2 = 0.011 * REFERENCE.tm2_length / REFERENCE.w * two_sided(0.011, 3e-6, frequency)
    tm1 = 0.018 * REFERENCE.tm1_length / REFERENCE.w * two_sided(0.018, 2e-6, frequency)
    vias = REFERENCE.via_arrays * 1.1 / REFERENCE.via_columns ** 2
    with pytest.raises(filament.FilamentError, match="differs from the solve"):
        filament.series_agreement(solve, tm2 + tm1 + vias)


@pytest.mark.parametrize("case", ["XLone", "XLthree"])
def test_other_turn_counts_follow_the_skin_table(case):
    geometry = CASES[case]
    table = filament.read_table()
    for frequency in (2e9, 4e9, 8e9):
        filament.series_agreement(filament.table_resistance(geometry, frequency, table),
                                  spiral.pi_model(geometry).series_impedance(frequency).real)


def test_skin_sections_of_one_and_two_turns():
    several = spiral.skin_sections(REFERENCE)
    assert [section.tc for section in several] == [spiral.TC_TM2] * 2 + [spiral.TC_TM1] * 2
    single = spiral.skin_sections(CASES["XLone"])
    assert [section.tc for section in single] == [spiral.TC_TM2] * 4
    assert single[:2] == single[2:]
    resistance = spiral.RSH_TM2 * CASES["XLone"].tm2_length / CASES["XLone"].w
    ladder = sum(section.resistance for section in single)
    assert ladder == pytest.approx(resistance * sum(weight for weight, _ in
                                                    spiral.ladder_branches(spiral.SKIN_LADDER["tm2_alone"], 8.0)))


def test_skin_ladder_beyond_fitted_widths_takes_the_edge():
    for inside, outside in ((8.0, 6.0), (12.0, 14.0)):
        assert spiral.ladder_branches(spiral.SKIN_LADDER["tm2"], outside) == spiral.ladder_branches(
            spiral.SKIN_LADDER["tm2"], inside)
    narrow = spiral.pi_model(spiral.Geometry(2, 2.1, 160, 2))
    assert all(section.resistance > 0 and section.inductance > 0 for section in narrow.sections)
    assert narrow.lmain > 0


def test_skin_sections_keep_their_inductance_at_every_corner():
    typical = spiral.skin_sections(REFERENCE)
    for name in ("ss", "ff"):
        params = CORNERS[name]["params"]
        corner = spiral.skin_sections(REFERENCE, params["rsh_tm1"], params["rsh_tm2"])
        for first, second in zip(typical, corner):
            assert second.inductance == pytest.approx(first.inductance, rel=1e-12)
            if first.tc == spiral.TC_TM2:
                scale = params["rsh_tm2"] / spiral.RSH_TM2
            else:
                scale = params["rsh_tm1"] / spiral.RSH_TM1
            assert second.resistance == pytest.approx(first.resistance * scale, rel=1e-12)


def test_rs_follows_corner_and_temperature():
    assert model_at("ss").rs_skin > model_at("tt").rs_skin > model_at("ff").rs_skin
    at_27 = spiral.pi_model(REFERENCE, temperature=27)
    at_85 = spiral.pi_model(REFERENCE, temperature=85)
    assert at_85.rs_dc / at_27.rs_dc == pytest.approx(1 + at_27.tc_dc * 58)
    assert at_85.rs_skin > at_27.rs_skin
    assert at_27.tc_dc < spiral.TC_TM1


@pytest.mark.parametrize("name", ["ss", "ff"])
def test_simulated_ladder_follows_corner_and_temperature(name):
    lines = ["X1 p 0 0 inductor {parameters}", "V1 p 0 dc 0 ac 1"]
    for frequency in (2e9, 8e9):
        figures = simulate(REFERENCE, lines, ac_run(frequency), after=corner_param(name),
                           temperature=CORNERS[name]["temp"])
        expected = model_at(name).admittance(frequency)[0, 0]
        assert figures["yr"] == pytest.approx(expected.real, rel=1e-8)
        assert figures["yi"] == pytest.approx(expected.imag, rel=1e-8)


def test_oxide_capacitance_from_low_frequency_admittance():
    lines = ["X1 0 0 sub inductor {parameters}", "V1 sub 0 dc 0 ac 1"]
    frequency = 1e6
    figures = simulate(REFERENCE, lines, ac_run(frequency))
    model = spiral.pi_model(REFERENCE)
    expected = 2 * model.shunt_admittance(frequency)
    assert figures["yi"] == pytest.approx(expected.imag, rel=1e-8)
    assert figures["yi"] / (2 * math.pi * frequency) / 2 == pytest.approx(model.cox, rel=1e-5)
    assert model.cox == spiral.oxide_capacitance(REFERENCE).per_port == spiral.oxide_capacitance(REFERENCE).total / 2


def test_cox_zero_keeps_substrate_loss_under_a_probe():
    model = spiral.pi_model(REFERENCE)
    lines = ["X1 0 0 0 inductor {parameters}", f"Cprobe probe x1.sa {model.cox!r}", "V1 probe 0 dc 0 ac 1"]
    figures = simulate(REFERENCE, lines, ac_run(spiral.SKIN_FREQUENCY), cox=0)
    expected = model.shunt_admittance(spiral.SKIN_FREQUENCY)
    assert expected.real > 0
    assert figures["yr"] == pytest.approx(expected.real, rel=1e-8)
    assert figures["yi"] == pytest.approx(expected.imag, rel=1e-8)


def test_wiring_capacitance_on_substrate_nodes_equals_oxide_capacitors():
    wiring = spiral.oxide_capacitance(REFERENCE).per_port
    drive = ["V1 p 0 dc 0 ac 1"]
    with_cox = simulate(REFERENCE, ["X1 p 0 0 inductor {parameters}", *drive], ac_run(spiral.SKIN_FREQUENCY))
    moved = simulate(REFERENCE, ["X1 p 0 0 inductor {parameters}", f"Cwa p x1.sa {wiring!r}", f"Cwb 0 x1.sb {wiring!r}",
                                 *drive], ac_run(spiral.SKIN_FREQUENCY), cox=0)
    bare = simulate(REFERENCE, ["X1 p 0 0 inductor {parameters}", *drive], ac_run(spiral.SKIN_FREQUENCY), cox=0)
    assert moved["yr"] == pytest.approx(with_cox["yr"], rel=1e-9)
    assert moved["yi"] == pytest.approx(with_cox["yi"], rel=1e-9)
    assert bare["yr"] < with_cox["yr"]


@pytest.mark.parametrize("arguments", [(-0.018, 0.011, 27, 1), (0.018, math.nan, 27, 1), (0.018, 0.011, None, 1),
                                       (0.018, 0.011, 27, -1)])
def test_pi_model_refuses_garbled_corner(arguments):
    with pytest.raises(spiral.SpiralError):
        spiral.pi_model(REFERENCE, *arguments)


# fill blocker of the drawn spiral (GFil.i)

def test_fill_blocker_by_hand():
    # four turns of 8 um with 2.1 um spaces on either side of a 263.17 um opening, and 30 um of blocker beyond
    assert spiral.nofill_extent(spiral.Geometry(8, 2.1, 263.17, 4)) == pytest.approx(263.17 + 2 * (32 + 6.3) + 60)


@pytest.mark.parametrize("target, fits", [(8.93e-9, True), (8.94e-9, False)])
def test_synthesis_keeps_the_fill_blocker_within_400_um(target, fits):
    if fits:
        assert spiral.nofill_extent(spiral.synthesize(target, 8, 2.1).geometry) <= spiral.NOFILL_LARGEST
    else:
        with pytest.raises(spiral.SpiralError, match="GFil.i"):
            spiral.synthesize(target, 8, 2.1)
