import math
import tomllib

import numpy as np
import pytest

from bucsize import filament, spiral
from bucsize.filament import FilamentError
from bucsize.ngspice import ROOT

GARBLED = [None, float("nan"), float("inf"), -float("inf"), 0, 0.0, -1e-6, "8e-6", True]
RHO = 3.3e-8
RADIUS = 10e-6
RINGS = 16
BESSEL_TERMS = 40


def bessel(order, z):
    """Bessel function of the first kind of a complex argument from its power series."""
    term = (z / 2) ** order / math.factorial(order)
    total = 0
    for m in range(BESSEL_TERMS):
        total += term
        term *= -(z / 2) ** 2 / ((m + 1) * (m + 1 + order))
    return total


def wire_impedance(ratio):
    """Internal impedance of a round wire over its DC resistance, for a radius of ratio skin depths."""
    z = (1 - 1j) * ratio
    return z / 2 * bessel(0, z) / bessel(1, z)


def wire_filaments(radius, rings):
    """Round wire cut into rings of equal depth and each ring into nearly square sectors, each taken as a square
    of the sector's own area at the sector's centroid."""
    edges = np.linspace(0, radius, rings + 1)
    x, y, side = [], [], []
    for inner, outer in zip(edges[:-1], edges[1:]):
        count = max(1, round(math.pi * (inner + outer) / (outer - inner)))
        angle = 2 * math.pi * (np.arange(count) + 0.5) / count
        centroid = 0.0
        if count > 1:
            half = math.pi / count
            centroid = 2 / 3 * (outer ** 3 - inner ** 3) / (outer ** 2 - inner ** 2) * math.sin(half) / half
        x.append(centroid * np.cos(angle))
        y.append(centroid * np.sin(angle))
        side.append(np.full(count, math.sqrt(math.pi * (outer ** 2 - inner ** 2) / count)))
    x, y, side = (np.concatenate(parts) for parts in (x, y, side))
    return filament.Filaments(x, y, side, side, np.zeros(len(x), dtype=int))


def wire_frequency(ratio):
    depth = RADIUS / ratio
    return RHO / (math.pi * spiral.MU0 * depth ** 2)


@pytest.fixture(scope="module")
def wire():
    filaments = wire_filaments(RADIUS, RINGS)
    return filaments, filament.partial_inductance(filaments)


# rectangle integrals

def test_self_gmd_of_rectangles():
    assert math.exp(filament.log_gmd(0, 0, 1.0, 1.0, 0, 0, 1.0, 1.0)) == pytest.approx(0.44705, abs=1e-5)
    assert math.exp(filament.log_gmd(0, 0, 1.0, 1e-4, 0, 0, 1.0, 1e-4)) == pytest.approx(math.exp(-1.5), rel=1e-3)
    for a, b in ((3e-6, 1e-6), (1e-6, 3e-6), (8e-6, 0.05e-6)):
        assert math.exp(filament.log_gmd(0, 0, a, b, 0, 0, a, b)) == pytest.approx(0.2235 * (a + b), rel=0.01)


def test_mutual_gmd_against_sampling():
    generator = np.random.default_rng(7)
    count = 400_000
    first = generator.random((count, 2)) * [1.0, 0.3]
    second = generator.random((count, 2)) * [0.5, 0.8] + [0.95, 0.1]
    sampled = np.mean(np.log(np.hypot(*(first - second).T)))
    exact = filament.log_gmd(0.5, 0.15, 1.0, 0.3, 1.2, 0.5, 0.5, 0.8)
    assert exact == pytest.approx(sampled, abs=2e-3)


def test_near_and_far_pairs_meet():
    a1, b1, a2, b2 = 0.05e-6, 0.4e-6, 0.3e-6, 0.1e-6
    reach = filament.NEAR * (math.hypot(a1, b1) + math.hypot(a2, b2))
    for dx, dy in ((reach, 0.0), (0.0, reach), (0.6 * reach, 0.8 * reach)):
        pair = filament.Filaments(np.array([0.0, dx]), np.array([0.0, dy]), np.array([a1, a2]),
                                  np.array([b1, b2]), np.array([0, 0]))
        inductance = filament.partial_inductance(pair)
        exact = filament.log_gmd(0.0, 0.0, a1, b1, dx, dy, a2, b2)
        assert inductance[0, 1] == pytest.approx(-spiral.MU0 / (2 * math.pi) * exact, rel=1e-7)
        assert inductance[0, 1] == inductance[1, 0]


def test_filaments_refuse_bad_arrays():
    one = np.array([1e-6])
    with pytest.raises(FilamentError):
        filament.Filaments(one, one, one, np.array([-1e-6]), np.array([0]))
    with pytest.raises(FilamentError):
        filament.Filaments(one, one, one, np.array([np.nan]), np.array([0]))
    with pytest.raises(FilamentError):
        filament.Filaments(one, np.array([0.0, 1e-6]), one, one, np.array([0]))
    with pytest.raises(FilamentError):
        filament.Filaments(np.array([0.0, 2e-6]), np.zeros(2), np.ones(2) * 1e-6, np.ones(2) * 1e-6, np.array([0, 2]))
    with pytest.raises(FilamentError):
        filament.Filaments(np.array([0.0, 2e-6]), np.zeros(2), np.ones(2) * 1e-6, np.ones(2) * 1e-6, np.array([-1, 0]))
    with pytest.raises(FilamentError):
        filament.Filaments(one, one, one, one, np.array([0.0]))
    with pytest.raises(FilamentError):
        filament.Filaments(one + 0j, one, one, one, np.array([0]))
    with pytest.raises(FilamentError):
        filament.Filaments(np.array([]), np.array([]), np.array([]), np.array([]), np.array([], dtype=int))


# solver against the round wire

@pytest.mark.parametrize("ratio", [1, 2, 4, 6])
def test_round_wire_against_bessel(wire, ratio):
    filaments, inductance = wire
    solution = filament.solve(filaments, RHO, wire_frequency(ratio), inductance)[0]
    exact = wire_impedance(ratio)
    internal = 1 + solution.inductance_change / (spiral.MU0 / (8 * math.pi))
    assert solution.factor == pytest.approx(exact.real, rel=0.03)
    assert internal == pytest.approx(4 * exact.imag / ratio ** 2, rel=0.03)


def test_dc_limit(wire):
    filaments, inductance = wire
    assert filament.solve(filaments, RHO, wire_frequency(0.05), inductance)[0].factor == pytest.approx(1, abs=1e-5)
    for neighbour in (True, False):
        solution = filament.strip_solution(1e6, neighbour=neighbour)
        assert solution.factor == pytest.approx(1, abs=1e-3)
        assert abs(solution.inductance_change) < 1e-3 * spiral.MU0 / (8 * math.pi)


def test_bessel_series_converges():
    assert wire_impedance(0.01).real == pytest.approx(1, abs=1e-6)
    assert bessel(0, 2.404825557695773) == pytest.approx(0, abs=1e-12)
    assert bessel(1, 3.831705970207512) == pytest.approx(0, abs=1e-12)


# strip beside its neighbour

def test_mesh_convergence():
    coarse = filament.strip_solution(8e9).factor
    fine = filament.strip_solution(8e9, cells=tuple(2 * count for count in filament.MESH)).factor
    assert abs(fine / coarse - 1) < 0.02


@pytest.mark.parametrize("cells", [(12, 8), (13, 7)])
@pytest.mark.parametrize("neighbour", [True, False])
def test_folded_strip_matches_full_solve(cells, neighbour):
    filaments = filament.strip_filaments(filament.WIDTH, spiral.THICK_TM2, filament.SPACING, cells, neighbour)
    full = filament.solve(filaments, spiral.RSH_TM2 * spiral.THICK_TM2, 2e9)
    folded = filament.strip_solution(2e9, cells=cells, neighbour=neighbour)
    for solution in full:
        assert solution.factor == pytest.approx(folded.factor, rel=1e-9)
        assert solution.inductance_change == pytest.approx(folded.inductance_change, rel=1e-7)
        assert solution.filaments == folded.filaments == cells[0] * cells[1]


def test_neighbour_raises_loss():
    assert filament.strip_solution(8e9).factor > filament.strip_solution(8e9, neighbour=False).factor > 1


@pytest.mark.parametrize("frequency", [2e9, 4e9, 8e9])
def test_two_sided_form_fails(frequency):
    with pytest.raises(FilamentError, match="differs from the filament solve"):
        filament.check_skin_factor(frequency, spiral.skin_factor)


@pytest.mark.parametrize("frequency", [4e9, 8e9])
def test_one_sided_form_fails(frequency):
    with pytest.raises(FilamentError, match="differs from the filament solve"):
        filament.check_skin_factor(frequency, spiral.one_sided_skin_factor)


# comparison limits

@pytest.mark.parametrize("filament_factor", [1.5, 2.0])
@pytest.mark.parametrize("deviation", [0.0999, -0.0999])
def test_agreement_just_inside(filament_factor, deviation):
    comparison = filament.agreement(filament_factor, filament_factor * (1 + deviation))
    assert comparison.deviation == pytest.approx(deviation, rel=1e-9)


@pytest.mark.parametrize("filament_factor", [1.5, 2.0])
@pytest.mark.parametrize("deviation", [0.1001, -0.1001])
def test_agreement_just_outside(filament_factor, deviation):
    with pytest.raises(FilamentError, match="more than 10%"):
        filament.agreement(filament_factor, filament_factor * (1 + deviation))


def test_agreement_factors_below_one():
    filament.agreement(1.0, 1.05)
    filament.agreement(1.05, 1.0)
    for first, second in ((1 - 1e-6, 1.05), (1.05, 1 - 1e-6)):
        with pytest.raises(FilamentError, match="at least 1"):
            filament.agreement(first, second)


def test_agreement_tolerance_is_used():
    filament.agreement(1.5, 1.7999, tolerance=0.2)
    with pytest.raises(FilamentError):
        filament.agreement(1.5, 1.5751, tolerance=0.05)


@pytest.mark.parametrize("value", GARBLED + [0.5])
def test_agreement_refuses_garbled(value):
    with pytest.raises(FilamentError):
        filament.agreement(value, 1.5)
    with pytest.raises(FilamentError):
        filament.agreement(1.5, value)
    if value != 0.5:
        with pytest.raises(FilamentError):
            filament.agreement(1.5, 1.5, tolerance=value)


def test_check_refuses_garbled_closed_form():
    with pytest.raises(FilamentError):
        filament.check_skin_factor(4e9, closed_form=1.6)
    with pytest.raises(FilamentError):
        filament.check_skin_factor(4e9, closed_form=lambda rsh, thickness, frequency: float("nan"))


# refused inputs

@pytest.mark.parametrize("name", ["frequency", "width", "thickness", "rsh", "spacing"])
@pytest.mark.parametrize("value", GARBLED)
def test_strip_refuses_garbled(name, value):
    arguments = {"frequency": 4e9, "width": filament.WIDTH, "thickness": spiral.THICK_TM2, "rsh": spiral.RSH_TM2,
                 "spacing": filament.SPACING}
    arguments[name] = value
    with pytest.raises(FilamentError):
        filament.strip_solution(**arguments)
    with pytest.raises(FilamentError):
        filament.strip_solution(**arguments, neighbour=False)


@pytest.mark.parametrize("cells", [(0, 12), (24, -1), (24.0, 12), (24, True), ("24", 12), (24,), (24, 12, 6), None])
def test_strip_refuses_garbled_cells(cells):
    with pytest.raises(FilamentError):
        filament.strip_solution(4e9, cells=cells)


def test_solve_refuses_garbled():
    filaments = filament.strip_filaments(filament.WIDTH, spiral.THICK_TM2, filament.SPACING, (4, 2))
    for value in GARBLED:
        with pytest.raises(FilamentError):
            filament.solve(filaments, value, 1e6)
        with pytest.raises(FilamentError):
            filament.solve(filaments, RHO, value)
    with pytest.raises(FilamentError):
        filament.solve(filaments, RHO, 1e6, np.zeros((3, 3)))


# mesh against the skin depth

def test_strip_refuses_coarse_mesh():
    depth = spiral.skin_depth(spiral.RSH_TM2, spiral.THICK_TM2, 8e9)
    assert 0.95e-6 < depth < 1.05e-6
    with pytest.raises(FilamentError, match="mesh too coarse"):
        filament.strip_solution(8e9, cells=(24, 2))
    with pytest.raises(FilamentError, match="mesh too coarse"):
        filament.strip_solution(8e9, cells=(6, 12))
    assert filament.strip_solution(1e6, cells=(6, 2)).factor == pytest.approx(1, abs=1e-3)


def test_mesh_limit_at_the_faces():
    def edges(bottom, top):
        return [0.0, 0.25, 0.5, 0.75, bottom, 1.7, 2.3, 4.0 - top, 3.25, 3.5, 3.75, 4.0]

    filament.check_mesh(edges(1.0, 1.0), 1.0)
    filament.check_mesh(edges(1.0 - 1e-6, 1.0 - 1e-6), 1.0)
    for bottom, top in ((1.0 + 1e-6, 1.0), (1.0, 1.0 + 1e-6)):
        with pytest.raises(FilamentError, match="mesh too coarse"):
            filament.check_mesh(edges(bottom, top), 1.0)


def test_mesh_limit_on_the_largest_cell():
    def edges(first, second):
        top = 0.4 + first + second
        return [0.0, 0.1, 0.2, 0.3, 0.4, 0.4 + first, top, top + 0.1, top + 0.2, top + 0.3, top + 0.4]

    filament.check_mesh(edges(1.0, 0.5), 1.0)
    filament.check_mesh(edges(0.5, 1.0), 1.0)
    for first, second in ((1.0 + 1e-6, 0.5), (0.5, 1.0 + 1e-6)):
        with pytest.raises(FilamentError, match="mesh too coarse"):
            filament.check_mesh(edges(first, second), 1.0)


def test_mesh_refuses_garbled():
    for edges in ([0.0], [0.0, 0.5, 0.4, 1.0], [0.0, float("nan"), 1.0]):
        with pytest.raises(FilamentError):
            filament.check_mesh(edges, 1.0)
    for depth in GARBLED:
        with pytest.raises(FilamentError):
            filament.check_mesh([0.0, 0.5, 1.0], depth)


def spiral_resistance(geometry, factor_tm2, factor_tm1):
    r_tm2 = spiral.RSH_TM2 * geometry.tm2_length / geometry.w
    r_tm1 = spiral.RSH_TM1 * geometry.tm1_length / geometry.w
    return factor_tm2 * r_tm2 + factor_tm1 * r_tm1 + geometry.via_arrays * spiral.R_TOPVIA2 / geometry.via_columns ** 2


def filament_resistance(geometry, frequency, rsh_tm1=spiral.RSH_TM1, rsh_tm2=spiral.RSH_TM2):
    """Series resistance of a spiral of two or more turns from a fresh solve of both strips."""
    tm2 = filament.strip_solution(frequency, width=geometry.w * 1e-6, rsh=rsh_tm2, spacing=filament.SPACING)
    tm1 = filament.strip_solution(frequency, width=geometry.w * 1e-6, thickness=spiral.THICK_TM1, rsh=rsh_tm1,
                                  spacing=filament.SPACING)
    r_tm2 = rsh_tm2 * geometry.tm2_length / geometry.w
    r_tm1 = rsh_tm1 * geometry.tm1_length / geometry.w
    return tm2.factor * r_tm2 + tm1.factor * r_tm1 + geometry.via_arrays * spiral.R_TOPVIA2 / geometry.via_columns ** 2


REFERENCE = spiral.Geometry(8, 2.1, 160, 2)
TABLE = filament.read_table()
TABLE_TEXT = filament.TABLE.read_text()
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff/uwb_driver.limits.toml").read_text())["corner"]}


def test_spiral_resistance_at_dc_is_the_model_rdc():
    assert spiral_resistance(REFERENCE, 1, 1) == pytest.approx(spiral.pi_model(REFERENCE).rs_dc, rel=1e-12)


# skin table against the solve

@pytest.mark.parametrize("strip", list(filament.STRIPS))
@pytest.mark.parametrize("frequency", [2e9, 4e9, 8e9])
def test_table_equals_solve_at_one_width(strip, frequency):
    thickness, rsh, neighbour = filament.STRIPS[strip]
    solution = filament.strip_solution(frequency, 8e-6, thickness, rsh, filament.SPACING, neighbour=neighbour)
    assert TABLE.factor(strip, 8.0, frequency) == pytest.approx(solution.factor, abs=1e-6)


@pytest.mark.parametrize("strip", list(filament.STRIPS))
def test_table_equals_solve_at_every_width(strip):
    thickness, rsh, neighbour = filament.STRIPS[strip]
    for w in filament.TABLE_WIDTHS:
        solution = filament.strip_solution(4e9, w * 1e-6, thickness, rsh, filament.SPACING, neighbour=neighbour)
        assert TABLE.factor(strip, w, 4e9) == pytest.approx(solution.factor, abs=1e-6), w


def test_table_grid():
    assert filament.TABLE_WIDTHS == (8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0)
    assert filament.TABLE_FREQUENCIES[0] == 0.1 and filament.TABLE_FREQUENCIES[-1] == 12.0
    assert {2.0, 4.0, 8.0} <= set(filament.TABLE_FREQUENCIES)
    assert TABLE_TEXT.splitlines()[0] == filament.TABLE_HEADER
    assert TABLE_TEXT.startswith("# generated by python3 -m bucsize.filament --write")
    assert len(TABLE_TEXT.splitlines()) == 2 + len(filament.STRIPS) * len(filament.TABLE_WIDTHS) * len(
        filament.TABLE_FREQUENCIES)


def test_table_text_is_what_the_generator_writes_for_the_rows():
    rows = [(strip, w, frequency, TABLE.factors[strip][i, j]) for strip in filament.STRIPS
            for i, w in enumerate(filament.TABLE_WIDTHS) for j, frequency in enumerate(filament.TABLE_FREQUENCIES)]
    assert filament.table_text(rows) == TABLE_TEXT


def test_table_is_linear_between_grid_points():
    low, high = TABLE.factor("tm2", 8.0, 4e9), TABLE.factor("tm2", 8.5, 4e9)
    assert TABLE.factor("tm2", 8.25, 4e9) == pytest.approx((low + high) / 2, rel=1e-12)
    low, high = TABLE.factor("tm1", 10.0, 4e9), TABLE.factor("tm1", 10.0, 4.5e9)
    assert TABLE.factor("tm1", 10.0, 4.25e9) == pytest.approx((low + high) / 2, rel=1e-12)
    assert low < high


@pytest.mark.parametrize("strip, w, frequency, message", [
    ("tm2", 7.99, 4e9, "outside the skin table"),
    ("tm2", 12.01, 4e9, "outside the skin table"),
    ("tm1", 6.0, 4e9, "outside the skin table"),
    ("tm2", 8.0, 0.099e9, "outside the skin table"),
    ("tm2", 8.0, 12.01e9, "outside the skin table"),
    ("tm3", 8.0, 4e9, "no strip"),
    ("tm2", float("nan"), 4e9, "finite"),
    ("tm2", "8", 4e9, "number"),
    ("tm2", 8.0, None, "number"),
])
def test_table_lookup_refuses(strip, w, frequency, message):
    with pytest.raises(FilamentError, match=message):
        TABLE.factor(strip, w, frequency)


def test_table_lookup_at_the_edges():
    assert TABLE.factor("tm2", 8.0, 0.1e9) == TABLE.factors["tm2"][0, 0]
    assert TABLE.factor("tm2", 12.0, 12e9) == TABLE.factors["tm2"][-1, -1]


def garble(old, new):
    assert old in TABLE_TEXT
    return TABLE_TEXT.replace(old, new, 1)


def without(start):
    lines = TABLE_TEXT.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    return "".join(kept)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "generator's line"),
    (TABLE_TEXT.split("\n", 1)[1], "generator's line"),
    (garble("strip,w_um,f_ghz,factor", "strip,w_um,factor"), "columns"),
    (without("tm2,9.5,4,"), "lacks 1 rows: tm2 at w 9.5 um, 4 GHz"),
    ("\n".join(TABLE_TEXT.splitlines()[:-1]) + "\n", "lacks 1 rows: tm1 at w 12 um, 12 GHz"),
    (garble("tm2,8,4,1.", "tm2,8,4,1.x"), "line .*: cannot read a number"),
    (garble("tm2,8,4,", "tm2,8,4,nan,"), "fields"),
    (garble("tm2,8,4,1.", "tm2,8,4,0."), "at least 1"),
    (garble("tm2,8,4,", "tm2,8,inf,"), "finite"),
    (garble("tm2,12,4,", "tm2,13,4,"), "w 13 um is not on the table's widths"),
    (garble("tm2,12,4,", "tm2,7.5,4,"), "w 7.5 um is not on the table's widths"),
    (garble("tm2,8,4,", "tm2,8,4.25,"), "4.25 GHz is not on the table's frequencies"),
    (garble("tm2,8,4,", "tm2,8,2,"), "given twice"),
    (garble("tm1,8,4,", "tm3,8,4,"), "unknown strip"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "spiral_skin.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FilamentError, match=message):
        filament.read_table(path)


# skin ladder against the table

LADDER_WORST = {"tm2": 0.066, "tm2_alone": 0.015, "tm1": 0.003}


def test_committed_ladder_is_the_fit_of_the_committed_table():
    assert filament.fit_ladder(TABLE) == spiral.SKIN_LADDER


def test_ladder_within_its_stated_worst_residual():
    for strip, residual in filament.ladder_residuals(TABLE).items():
        assert abs(residual.worst) <= LADDER_WORST[strip], strip
    errors = filament.ladder_errors(TABLE, spiral.SKIN_LADDER)
    at_eight = errors["tm2"][0, [filament.TABLE_FREQUENCIES.index(f) for f in (2.0, 4.0, 8.0)]]
    assert np.all(np.abs(at_eight) < 0.025)
    for strip, error in errors.items():
        assert np.all(np.abs(error[:, filament.TABLE_FREQUENCIES.index(4.0)]) < 0.01), strip


def test_ladder_residuals_take_the_worst_in_either_order():
    width, frequency = np.meshgrid(filament.TABLE_WIDTHS, filament.TABLE_FREQUENCIES, indexing="ij")
    exact = {strip: spiral.ladder_factor(spiral.SKIN_LADDER[strip], width, frequency * 1e9)
             for strip in filament.STRIPS}
    for first, second in ((0.01, -0.03), (-0.03, 0.01)):
        factors = {strip: grid.copy() for strip, grid in exact.items()}
        factors["tm1"][2, 5] /= 1 + first
        factors["tm1"][6, 11] /= 1 + second
        residual = filament.ladder_residuals(filament.SkinTable(factors))["tm1"]
        assert residual.worst == pytest.approx(-0.03, rel=1e-9)
        assert (residual.w, residual.frequency) == ((9.0, 2.5) if first < 0 else (11.0, 5.5))
        assert abs(filament.ladder_residuals(filament.SkinTable(factors))["tm2"].worst) < 1e-12


@pytest.fixture(scope="module")
def drift_set():
    return filament.drift_geometries()


def test_inductance_drift_within_limit_over_fitted_range(drift_set):
    drift = filament.drifts(spiral.SKIN_LADDER, drift_set)
    assert len(drift) > 800
    assert drift.min() >= -filament.DRIFT_LIMIT
    assert drift.max() < 0


@pytest.mark.parametrize("index", [0, 100, 400, -1])
def test_drift_equals_the_pi_model(drift_set, index):
    geometry = drift_set.geometries[index]
    model = spiral.pi_model(geometry)
    expected = model.series_inductance(spiral.SKIN_FREQUENCY) / model.series_inductance(0.1e9) - 1
    assert filament.drifts(spiral.SKIN_LADDER, drift_set)[index] == pytest.approx(expected, rel=1e-9)


def test_ladder_true_to_the_solve_breaks_the_drift_limit(drift_set, monkeypatch):
    monkeypatch.setattr(filament, "DRIFT_AIM", 1.0)
    ladder = filament.fit_ladder(TABLE, drift_set)
    assert all(abs(residual.worst) < 0.01 for residual in filament.ladder_residuals(TABLE, ladder).values())
    assert filament.drifts(ladder, drift_set).min() < -0.03


# model series resistance against the solve

@pytest.mark.parametrize("frequency", [2e9, 4e9, 8e9])
def test_model_series_resistance_against_table(frequency):
    model = spiral.pi_model(REFERENCE).series_impedance(frequency).real
    solve = filament.table_resistance(REFERENCE, frequency, TABLE)
    assert abs(filament.series_agreement(solve, model).deviation) <= filament.SERIES_TOLERANCE
    assert solve == pytest.approx(filament_resistance(REFERENCE, frequency), rel=1e-6)


@pytest.mark.parametrize("frequency", [2e9, 4e9, 8e9])
def test_two_sided_model_fails_the_same_comparison(frequency):
    two_sided = spiral_resistance(REFERENCE, spiral.skin_factor(spiral.RSH_TM2, spiral.THICK_TM2, frequency),
                                  spiral.skin_factor(spiral.RSH_TM1, spiral.THICK_TM1, frequency))
    with pytest.raises(FilamentError, match="differs from the solve"):
        filament.series_agreement(filament.table_resistance(REFERENCE, frequency, TABLE), two_sided)


@pytest.mark.parametrize("name, frequency", [("ss", 2e9), ("ss", 4e9), ("ss", 8e9), ("ff", 2e9), ("ff", 4e9)])
def test_model_follows_the_solve_at_corner_and_temperature(name, frequency):
    corner = CORNERS[name]
    rsh_tm1, rsh_tm2 = corner["params"]["rsh_tm1"], corner["params"]["rsh_tm2"]
    heated = corner["temp"] - spiral.T0
    solve = filament_resistance(REFERENCE, frequency, rsh_tm1 * (1 + spiral.TC_TM1 * heated),
                                rsh_tm2 * (1 + spiral.TC_TM2 * heated))
    vias = REFERENCE.via_arrays * spiral.R_TOPVIA2 / REFERENCE.via_columns ** 2
    model = spiral.pi_model(REFERENCE, rsh_tm1, rsh_tm2, corner["temp"]).series_impedance(frequency).real
    filament.series_agreement(solve, model)
    assert solve > vias


def test_table_resistance_at_a_corner_scales_the_frequency():
    scaled = filament.table_resistance(REFERENCE, 4e9, TABLE, rsh_tm1=2 * spiral.RSH_TM1, rsh_tm2=2 * spiral.RSH_TM2)
    typical = filament.table_resistance(REFERENCE, 2e9, TABLE)
    vias = REFERENCE.via_arrays * spiral.R_TOPVIA2 / REFERENCE.via_columns ** 2
    assert scaled - vias == pytest.approx(2 * (typical - vias), rel=1e-12)


def test_table_resistance_refuses_width_outside_table():
    with pytest.raises(FilamentError, match="outside the skin table"):
        filament.table_resistance(spiral.Geometry(6, 2.1, 160, 2), 4e9, TABLE)
    with pytest.raises(FilamentError):
        filament.table_resistance(REFERENCE, 4e9, TABLE, rsh_tm2=0)


@pytest.mark.parametrize("solve", [2.0, 3.0])
@pytest.mark.parametrize("deviation", [0.0499, -0.0499])
def test_series_agreement_just_inside(solve, deviation):
    assert filament.series_agreement(solve, solve * (1 + deviation)).deviation == pytest.approx(deviation, rel=1e-9)


@pytest.mark.parametrize("solve", [2.0, 3.0])
@pytest.mark.parametrize("deviation", [0.0501, -0.0501])
def test_series_agreement_just_outside(solve, deviation):
    with pytest.raises(FilamentError, match="more than 5%"):
        filament.series_agreement(solve, solve * (1 + deviation))


@pytest.mark.parametrize("value", GARBLED)
def test_series_agreement_refuses_garbled(value):
    with pytest.raises(FilamentError):
        filament.series_agreement(value, 2.0)
    with pytest.raises(FilamentError):
        filament.series_agreement(2.0, value)
    with pytest.raises(FilamentError):
        filament.series_agreement(2.0, 2.0, tolerance=value)


def test_check_mode_finds_a_changed_table(tmp_path, monkeypatch):
    changed = tmp_path / "spiral_skin.csv"
    changed.write_text(garble("tm2,8,4,1.", "tm2,8,4,2."))
    monkeypatch.setattr(filament, "TABLE", changed)
    monkeypatch.setattr(filament, "table_text", lambda rows=None: TABLE_TEXT)
    assert filament.main(["--check"]) == 1
    changed.write_text(TABLE_TEXT)
    assert filament.main(["--check"]) == 0
    changed.unlink()
    assert filament.main(["--check"]) == 1


def test_fit_mode_holds_ladder_and_drift(tmp_path, monkeypatch, capsys):
    assert filament.main(["--fit"]) == 0
    assert "-1.88% at 2 GHz, -0.13% at 4 GHz, +0.00% at 8 GHz" in capsys.readouterr().out
    monkeypatch.setattr(filament, "DRIFT_LIMIT", 0.015)
    assert filament.main(["--fit"]) == 1
    monkeypatch.setattr(filament, "DRIFT_LIMIT", 0.02)
    ladder = spiral.SKIN_LADDER
    monkeypatch.setattr(spiral, "SKIN_LADDER", dict(ladder, tm1=ladder["tm2"]))
    assert filament.main(["--fit"]) == 1
    monkeypatch.setattr(spiral, "SKIN_LADDER", ladder)
    capsys.readouterr()
    monkeypatch.setattr(filament, "TABLE", tmp_path / "missing.csv")
    assert filament.main(["--fit"]) == 1
    assert "cannot read the skin table" in capsys.readouterr().err
