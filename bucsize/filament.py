import argparse
import csv
import dataclasses
import math
import sys

import numpy as np
from scipy import optimize

from bucsize import spiral, spiral_fit
from bucsize.ngspice import ROOT
from bucsize.spiral import MU0, RSH_TM1, RSH_TM2, S_MIN, THICK_TM1, THICK_TM2, skin_depth, skin_factor

LAYERS = {"TopMetal2": (RSH_TM2, THICK_TM2), "TopMetal1": (RSH_TM1, THICK_TM1)}
WIDTH = 8e-6
SPACING = S_MIN * 1e-6
TOLERANCE = 0.10

# cells across the width and through the thickness of one strip
MESH = (24, 12)
CELLS_PER_DEPTH = 4

# pairs closer than this many summed diagonals take the exact rectangle integral
NEAR = 3.0


class FilamentError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise FilamentError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise FilamentError(f"{name} must be finite and positive, not {value!r}")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise FilamentError(f"{name} must be a positive whole number, not {value!r}")
    return int(value)


@dataclasses.dataclass(frozen=True, eq=False)
class Filaments:
    """Axis-aligned rectangular filaments (m) and the conductor each belongs to, numbered from 0."""
    x: np.ndarray
    y: np.ndarray
    width: np.ndarray
    height: np.ndarray
    conductor: np.ndarray

    def __post_init__(self):
        arrays = [np.asarray(getattr(self, field.name)) for field in dataclasses.fields(self)]
        if any(array.ndim != 1 or len(array) != len(arrays[0]) for array in arrays) or not len(arrays[0]):
            raise FilamentError("filament arrays must be one-dimensional, of one length and not empty")
        for array in arrays[:4]:
            if array.dtype.kind not in "iuf" or not np.all(np.isfinite(array)):
                raise FilamentError("filament positions and sizes must be finite real numbers")
        if np.any(arrays[2] <= 0) or np.any(arrays[3] <= 0):
            raise FilamentError("filament sizes must be positive")
        conductor = arrays[4]
        if conductor.dtype.kind not in "iu" or not np.array_equal(np.unique(conductor), np.arange(conductor.max() + 1)):
            raise FilamentError("conductors must be numbered 0, 1, ... without a gap")
        for field, array in zip(dataclasses.fields(self), arrays):
            object.__setattr__(self, field.name, array)

    @property
    def area(self):
        return self.width * self.height

    @property
    def conductors(self):
        return int(self.conductor.max()) + 1


def graded_edges(length, cells):
    """Cell edges (m) across a length, finest at both faces (cosine spacing)."""
    return length / 2 * (1 - np.cos(np.pi * np.arange(cells + 1) / cells))


def check_mesh(edges, depth):
    """Raises unless every face has CELLS_PER_DEPTH cells within one skin depth and no cell exceeds a skin depth."""
    edges = np.asarray(edges, dtype=float)
    depth = _positive("skin depth", depth)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FilamentError("mesh edges must be finite and rising")
    reach = min(CELLS_PER_DEPTH, len(edges) - 1)
    inner = max(edges[reach] - edges[0], edges[-1] - edges[-1 - reach])
    largest = float(np.diff(edges).max())
    if inner > depth * (1 + 1e-9) or largest > depth * (1 + 1e-9):
        raise FilamentError(f"mesh too coarse for a skin depth of {depth * 1e6:.3f} um: the first {reach} cells "
                            f"reach {inner * 1e6:.3f} um and the largest is {largest * 1e6:.3f} um")


def _corner(u, v):
    # ln sqrt(u^2 + v^2) integrated twice in u and twice in v
    r2 = u * u + v * v
    log = np.log(np.where(r2 > 0, r2, 1.0))
    along_v = np.arctan(v / np.where(u != 0, u, 1.0)) * (u != 0)
    along_u = np.arctan(u / np.where(v != 0, v, 1.0)) * (v != 0)
    u2, v2 = u * u, v * v
    return ((u2 * v2 / 4 - u2 * u2 / 24 - v2 * v2 / 24) * log + u2 * u * v / 3 * along_v
            + u * v2 * v / 3 * along_u - 25 / 24 * u2 * v2) / 2


def log_gmd(x1, y1, a1, b1, x2, y2, a2, b2):
    """Logarithm of the geometric mean distance (m) between rectangles a x b centred at (x, y), exact."""
    scale = np.hypot(a1, b1) + np.hypot(a2, b2)
    dx, dy = (x1 - x2) / scale, (y1 - y2) / scale
    a1, b1, a2, b2 = a1 / scale, b1 / scale, a2 / scale, b2 / scale
    across = ((1, dx + (a1 + a2) / 2), (1, dx - (a1 + a2) / 2), (-1, dx + (a1 - a2) / 2), (-1, dx - (a1 - a2) / 2))
    through = ((1, dy + (b1 + b2) / 2), (1, dy - (b1 + b2) / 2), (-1, dy + (b1 - b2) / 2), (-1, dy - (b1 - b2) / 2))
    total = 0.0
    for sign_u, u in across:
        for sign_v, v in through:
            total = total + sign_u * sign_v * _corner(u, v)
    return total / (a1 * b1 * a2 * b2) + np.log(scale)


def partial_inductance(filaments, sources=None):
    """Partial self and mutual inductance per length (H/m), -mu0/(2 pi) ln GMD, between every filament (rows) and
    every source filament (columns, the filaments themselves unless given)."""
    sources = filaments if sources is None else sources
    x, y, a, b = filaments.x, filaments.y, filaments.width, filaments.height
    xs, ys, as_, bs = sources.x, sources.y, sources.width, sources.height
    dx = x[:, None] - xs[None, :]
    dy = y[:, None] - ys[None, :]
    distance2 = dx * dx + dy * dy
    near = distance2 < (NEAR * (np.hypot(a, b)[:, None] + np.hypot(as_, bs)[None, :])) ** 2

    # far pairs, centre distance with the second-moment term of both rectangles
    spread = (a * a - b * b)[:, None] + (as_ * as_ - bs * bs)[None, :]
    safe = np.where(near, 1.0, distance2)
    log = 0.5 * np.log(safe) + spread / 24 * (dy * dy - dx * dx) / (safe * safe)

    i, j = np.nonzero(near)
    log[i, j] = log_gmd(x[i], y[i], a[i], b[i], xs[j], ys[j], as_[j], bs[j])
    return -MU0 / (2 * math.pi) * log


@dataclasses.dataclass(frozen=True)
class Solution:
    frequency: float
    resistance: float
    dc_resistance: float
    inductance_change: float
    filaments: int

    @property
    def factor(self):
        return self.resistance / self.dc_resistance


def _solutions(area, inductance, membership, weight, rho, frequency):
    # membership marks the conductor whose voltage each row sees, weight counts the filaments each column stands for
    resistance = rho / area
    impedance = 2j * math.pi * frequency * inductance
    impedance[np.diag_indices(len(area))] += resistance
    response = np.linalg.solve(impedance, membership)
    voltage = np.linalg.solve(weight.T @ response, np.ones(membership.shape[1]))
    current = response @ voltage

    # uniform current density at DC
    conductor_area = weight.T @ area
    dc_current = area * (membership @ (1 / conductor_area))
    flux = inductance @ current
    dc_flux = inductance @ dc_current

    solutions = []
    for index in range(membership.shape[1]):
        share = weight[:, index]
        power = float(np.sum(share * resistance * np.abs(current) ** 2))
        stored = float(np.real(np.sum(share * np.conj(current) * flux)))
        dc_stored = float(np.sum(share * dc_current * dc_flux))
        solutions.append(Solution(frequency, power, float(rho / conductor_area[index]), stored - dc_stored,
                                  int(round(share.sum()))))
    return tuple(solutions)


def solve(filaments, rho, frequency, inductance=None):
    """Resistance and internal inductance change per length of every conductor, each carrying 1 A, with one
    voltage per length across the filaments of a conductor."""
    rho = _positive("resistivity", rho)
    frequency = _positive("frequency", frequency)
    if inductance is None:
        inductance = partial_inductance(filaments)
    count = len(filaments.x)
    if np.shape(inductance) != (count, count) or not np.all(np.isfinite(inductance)):
        raise FilamentError(f"inductance matrix must be finite and {count} x {count}")
    incidence = (filaments.conductor[:, None] == np.arange(filaments.conductors)[None, :]).astype(float)
    return _solutions(filaments.area, inductance, incidence, incidence, rho, frequency)


def strip_filaments(width, thickness, spacing, cells=MESH, neighbour=True):
    """Filaments of a strip at x from 0 to width, with its neighbouring turn (conductor 1) beyond the spacing."""
    across = graded_edges(width, cells[0])
    through = graded_edges(thickness, cells[1])
    x, y = np.meshgrid((across[:-1] + across[1:]) / 2, (through[:-1] + through[1:]) / 2, indexing="ij")
    dx, dy = np.meshgrid(np.diff(across), np.diff(through), indexing="ij")
    x, y, dx, dy = x.ravel(), y.ravel(), dx.ravel(), dy.ravel()
    conductor = np.zeros(len(x), dtype=int)
    if neighbour:
        x = np.concatenate([x, x + width + spacing])
        y, dx, dy = np.tile(y, 2), np.tile(dx, 2), np.tile(dy, 2)
        conductor = np.concatenate([conductor, conductor + 1])
    return Filaments(x, y, dx, dy, conductor)


def _strip_orbits(cells, neighbour):
    # the strip is mirrored top to bottom, and left to right onto its neighbour (or onto itself when alone)
    across, through = cells
    column, row = np.meshgrid(np.arange(across), np.arange(through), indexing="ij")
    column, row = column.ravel(), row.ravel()
    flipped = (across - 1 - column) * through + row
    if neighbour:
        column, row = np.concatenate([column, column]), np.concatenate([row, row])
        flipped = np.concatenate([flipped + across * through, flipped])
    index = np.arange(len(column))
    turned = index - row + (through - 1 - row)
    return np.minimum.reduce([index, turned, flipped, turned[flipped]])


def strip_solution(frequency, width=WIDTH, thickness=THICK_TM2, rsh=RSH_TM2, spacing=SPACING, cells=MESH,
                   neighbour=True):
    """Filament solve of one strip beside its neighbouring turn, both carrying 1 A the same way (or alone)."""
    frequency = _positive("frequency", frequency)
    width = _positive("strip width", width)
    thickness = _positive("strip thickness", thickness)
    rsh = _positive("sheet resistance", rsh)
    spacing = _positive("strip spacing", spacing)
    if not isinstance(cells, (tuple, list)) or len(cells) != 2:
        raise FilamentError(f"cells must give counts across and through the strip, not {cells!r}")
    cells = (_count("cells across", cells[0]), _count("cells through", cells[1]))

    depth = skin_depth(rsh, thickness, frequency)
    check_mesh(graded_edges(width, cells[0]), depth)
    check_mesh(graded_edges(thickness, cells[1]), depth)

    # solve one quarter of the filaments, each standing for its mirror images
    filaments = strip_filaments(width, thickness, spacing, cells, neighbour)
    orbit = _strip_orbits(cells, neighbour)
    kept, orbit = np.unique(orbit, return_inverse=True)
    images = np.zeros((len(orbit), len(kept)))
    images[np.arange(len(orbit)), orbit] = 1
    quarter = Filaments(filaments.x[kept], filaments.y[kept], filaments.width[kept], filaments.height[kept],
                        filaments.conductor[kept])
    inductance = partial_inductance(quarter, filaments) @ images
    weight = images[filaments.conductor == 0].sum(axis=0)[:, None]
    return _solutions(quarter.area, inductance, np.ones_like(weight), weight, rsh * thickness, frequency)[0]


@dataclasses.dataclass(frozen=True)
class Comparison:
    filament: float
    closed_form: float

    @property
    def deviation(self):
        return self.closed_form / self.filament - 1


def agreement(filament_factor, closed_factor, tolerance=TOLERANCE):
    """Raises unless a closed-form skin factor lies within tolerance of the filament solve (relative to it)."""
    tolerance = _positive("tolerance", tolerance)
    for name, value in (("filament", filament_factor), ("closed-form", closed_factor)):
        if _positive(f"{name} skin factor", value) < 1:
            raise FilamentError(f"{name} skin factor must be at least 1, not {value!r}")
    comparison = Comparison(float(filament_factor), float(closed_factor))
    if abs(comparison.deviation) > tolerance:
        raise FilamentError(f"closed-form skin factor {closed_factor:.4f} differs from the filament solve "
                            f"{filament_factor:.4f} by {comparison.deviation:+.1%}, more than {tolerance:.0%}")
    return comparison


def check_skin_factor(frequency, closed_form=skin_factor, tolerance=TOLERANCE, width=WIDTH, thickness=THICK_TM2,
                      rsh=RSH_TM2, spacing=SPACING, cells=MESH, neighbour=True):
    """Filament solve of the strip against a closed-form skin factor, closed_form(rsh, thickness, frequency)."""
    if not callable(closed_form):
        raise FilamentError(f"closed form must be a function of (rsh, thickness, frequency), not {closed_form!r}")
    solution = strip_solution(frequency, width, thickness, rsh, spacing, cells, neighbour)
    return agreement(solution.factor, closed_form(rsh, thickness, frequency), tolerance)


TABLE = ROOT / "models" / "spiral_skin.csv"
TABLE_HEADER = "# generated by python3 -m bucsize.filament --write: filament solve of the spiral strips"
COLUMNS = ["strip", "w_um", "f_ghz", "factor"]

# thickness, typical sheet resistance and neighbouring strip of each strip the spiral model uses
STRIPS = {
    "tm2": (THICK_TM2, RSH_TM2, True),
    "tm2_alone": (THICK_TM2, RSH_TM2, False),
    "tm1": (THICK_TM1, RSH_TM1, True),
}
WIDTH_STEP = 0.5
TABLE_WIDTHS = tuple(round(spiral.FIT_WIDTH[0] + WIDTH_STEP * step, 2) for step in
                     range(round((spiral.FIT_WIDTH[1] - spiral.FIT_WIDTH[0]) / WIDTH_STEP) + 1))
TABLE_FREQUENCIES = (0.1,) + tuple(0.5 * step for step in range(1, 25))

SERIES_TOLERANCE = 0.05
AGREEMENT_FREQUENCIES = (2e9, 4e9, 8e9)
REFERENCE = spiral.Geometry(8, 2.1, 160, 2)

# most fall of the series inductance from 0.1 to 4 GHz, and the fit's own aim below it
DRIFT_LIMIT = 0.02
DRIFT_AIM = 0.019
DRIFT_FREQUENCIES = (0.1e9, spiral.SKIN_FREQUENCY)
DRIFT_PENALTY = 100.0
LADDER_START = ((0.3, 0.0, 0.0, math.log(3.0), 0.0, 0.0), (1.5, 0.0, 0.0, math.log(20.0), 0.0, 0.0))
LADDER_WEIGHT_MOST = 20.0
LADDER_CORNERS = (0.5, 100.0)


@dataclasses.dataclass(frozen=True)
class SkinTable:
    """Skin factor of every strip on the grid of widths (um) and frequencies (GHz), at the typical sheet resistance."""
    factors: dict

    def factor(self, strip, w, frequency):
        """Skin factor of a strip w um wide at a frequency in Hz, linear between the grid points."""
        if strip not in self.factors:
            raise FilamentError(f"the skin table holds no strip {strip!r}, only {', '.join(self.factors)}")
        w = _positive("strip width", w)
        frequency = _positive("frequency", frequency) / 1e9
        widths, frequencies = TABLE_WIDTHS, TABLE_FREQUENCIES
        if not widths[0] - 1e-9 <= w <= widths[-1] + 1e-9:
            raise FilamentError(f"w {w:g} um lies outside the skin table ({widths[0]:g} to {widths[-1]:g} um)")
        if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
            raise FilamentError(f"{frequency:g} GHz lies outside the skin table ({frequencies[0]:g} to "
                                f"{frequencies[-1]:g} GHz)")
        across = [np.interp(frequency, frequencies, row) for row in self.factors[strip]]
        return float(np.interp(w, widths, across))


def solve_table():
    """Rows (strip, w in um, f in GHz, skin factor) of the filament solve over the table grid."""
    rows = []
    for strip, (thickness, rsh, neighbour) in STRIPS.items():
        for w in TABLE_WIDTHS:
            for frequency in TABLE_FREQUENCIES:
                solution = strip_solution(frequency * 1e9, w * 1e-6, thickness, rsh, SPACING, neighbour=neighbour)
                rows.append((strip, w, frequency, solution.factor))
    return rows


def table_text(rows=None):
    rows = solve_table() if rows is None else rows
    lines = [TABLE_HEADER, ",".join(COLUMNS)]
    lines += [f"{strip},{w:g},{frequency:g},{factor:.6f}" for strip, w, frequency, factor in rows]
    return "\n".join(lines) + "\n"


def _grid_index(grid, value):
    for index, point in enumerate(grid):
        if abs(value - point) <= 1e-9 * max(1.0, point):
            return index
    return None


def read_table(path=TABLE):
    """SkinTable from the committed table, which must hold every strip, width and frequency of the grid once."""
    try:
        lines = open(path).read().splitlines()
    except (OSError, TypeError) as error:
        raise FilamentError(f"cannot read the skin table {path}: {getattr(error, 'strerror', error)}") from None
    if not lines or lines[0] != TABLE_HEADER:
        raise FilamentError(f"{path} does not begin with the generator's line: {TABLE_HEADER}")
    if len(lines) < 2 or lines[1].split(",") != COLUMNS:
        raise FilamentError(f"{path} line 2 must name the columns {','.join(COLUMNS)}")

    factors = {strip: np.full((len(TABLE_WIDTHS), len(TABLE_FREQUENCIES)), np.nan) for strip in STRIPS}
    for number, row in enumerate(csv.reader(lines[2:]), 3):
        if len(row) != len(COLUMNS):
            raise FilamentError(f"{path} line {number}: {len(row)} fields, not {len(COLUMNS)}: {','.join(row)}")
        strip = row[0]
        if strip not in STRIPS:
            raise FilamentError(f"{path} line {number}: unknown strip {strip!r}")
        try:
            w, frequency, factor = (float(field) for field in row[1:])
        except ValueError:
            raise FilamentError(f"{path} line {number}: cannot read a number in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in (w, frequency, factor)) or factor < 1:
            raise FilamentError(f"{path} line {number}: w, f must be finite and the factor at least 1: {','.join(row)}")
        column, place = _grid_index(TABLE_WIDTHS, w), _grid_index(TABLE_FREQUENCIES, frequency)
        if column is None:
            raise FilamentError(f"{path} line {number}: w {w:g} um is not on the table's widths "
                                f"({TABLE_WIDTHS[0]:g} to {TABLE_WIDTHS[-1]:g} um in {WIDTH_STEP:g} um steps)")
        if place is None:
            raise FilamentError(f"{path} line {number}: {frequency:g} GHz is not on the table's frequencies")
        if not np.isnan(factors[strip][column, place]):
            raise FilamentError(f"{path} line {number}: {strip} at w {w:g} um and {frequency:g} GHz is given twice")
        factors[strip][column, place] = factor

    missing = [(strip, TABLE_WIDTHS[column], TABLE_FREQUENCIES[place]) for strip, grid in factors.items()
               for column, place in zip(*np.nonzero(np.isnan(grid)))]
    if missing:
        listed = "; ".join(f"{strip} at w {w:g} um, {frequency:g} GHz" for strip, w, frequency in missing[:3])
        raise FilamentError(f"{path} lacks {len(missing)} rows: {listed}")
    return SkinTable(factors)


def table_resistance(geometry, frequency, table, rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2):
    """Series resistance (ohm) of a spiral from the table's skin factors of its strips, at T0. Another sheet
    resistance takes the factor of the frequency scaled by the typical over its own value, as the solve does."""
    r_tm2 = _positive("rsh_tm2", rsh_tm2) * geometry.tm2_length / geometry.w
    r_tm1 = _positive("rsh_tm1", rsh_tm1) * geometry.tm1_length / geometry.w
    r_via = geometry.via_arrays * spiral.R_TOPVIA2 / geometry.via_columns ** 2
    frequency = _positive("frequency", frequency)
    if geometry.turns == 1:
        return table.factor("tm2_alone", geometry.w, frequency * RSH_TM2 / rsh_tm2) * r_tm2 + r_via
    return (table.factor("tm2", geometry.w, frequency * RSH_TM2 / rsh_tm2) * r_tm2
            + table.factor("tm1", geometry.w, frequency * RSH_TM1 / rsh_tm1) * r_tm1 + r_via)


@dataclasses.dataclass(frozen=True)
class SeriesComparison:
    solve: float
    model: float

    @property
    def deviation(self):
        return self.model / self.solve - 1


def series_agreement(solve, model, tolerance=SERIES_TOLERANCE):
    """Raises unless the model's series resistance lies within tolerance of the solve's (relative to the solve)."""
    tolerance = _positive("tolerance", tolerance)
    comparison = SeriesComparison(_positive("solved series resistance", solve),
                                  _positive("model series resistance", model))
    if abs(comparison.deviation) > tolerance:
        raise FilamentError(f"model series resistance {model:.4f} ohm differs from the solve {solve:.4f} ohm by "
                            f"{comparison.deviation:+.1%}, more than {tolerance:.0%}")
    return comparison


# skin ladder fit

@dataclasses.dataclass(frozen=True)
class DriftGeometries:
    """Every geometry of the fitted range at the table's widths, as arrays for the inductance drift."""
    geometries: list
    w: np.ndarray
    winding: np.ndarray
    underpass: np.ndarray
    alone: np.ndarray
    inductance: np.ndarray


def drift_geometries():
    found = []
    for w in TABLE_WIDTHS:
        for s in spiral_fit.SPACES:
            for turns in spiral.FIT_TURNS:
                least = max(math.ceil(round(spiral.minimum_diameter(w, s, turns) / spiral.GRID, 6)) * spiral.GRID,
                            spiral.FIT_LEAST_ONE_TURN if turns == 1 else 0.0)
                for d in sorted({round(least, 2), *(d for d in spiral_fit.DIAMETERS if d > least)}):
                    found.append(spiral.Geometry(w, s, d, turns))
    several = np.array([geometry.turns > 1 for geometry in found])
    tm2 = np.array([RSH_TM2 * geometry.tm2_length / geometry.w for geometry in found])
    tm1 = np.array([RSH_TM1 * geometry.tm1_length / geometry.w for geometry in found])
    return DriftGeometries(found, np.array([geometry.w for geometry in found]), np.where(several, tm2, 0.0),
                           np.where(several, tm1, 0.0), np.where(several, 0.0, tm2),
                           np.array([spiral.wheeler_inductance(geometry) for geometry in found]))


def drifts(ladder, geometries):
    """Change of the series inductance from 0.1 to 4 GHz of every geometry, at the typical corner and T0."""
    low, high = np.zeros(len(geometries.w)), np.zeros(len(geometries.w))
    for strip, resistance in (("tm2", geometries.winding), ("tm1", geometries.underpass),
                              ("tm2_alone", geometries.alone)):
        for weight, corner in spiral.ladder_branches(ladder[strip], geometries.w):
            inductance = weight * resistance / (2 * math.pi * corner)
            for total, frequency in ((low, DRIFT_FREQUENCIES[0]), (high, DRIFT_FREQUENCIES[1])):
                ratio = (frequency / corner) ** 2
                total += inductance * ratio / (1 + ratio)
    return (geometries.inductance - high) / (geometries.inductance - low) - 1


def ladder_errors(table, ladder):
    """Relative error of the ladder's skin factor against the table, {strip: array over widths x frequencies}."""
    width, frequency = np.meshgrid(TABLE_WIDTHS, TABLE_FREQUENCIES, indexing="ij")
    return {strip: spiral.ladder_factor(ladder[strip], width, frequency * 1e9) / table.factors[strip] - 1
            for strip in STRIPS}


def fit_ladder(table, geometries=None):
    """Ladder coefficients nearest the table (least squares of the relative skin factor), rounded to 4 places.

    TopMetal1 is fitted first and alone. Each TopMetal2 strip is then held to a fall of the series inductance from
    0.1 to 4 GHz of no more than DRIFT_AIM on every geometry of the fitted range that uses it.
    """
    geometries = drift_geometries() if geometries is None else geometries
    single = np.array([geometry.turns == 1 for geometry in geometries.geometries])
    shape = np.shape(LADDER_START)
    low = np.full(shape, -np.inf)
    high = np.full(shape, np.inf)
    low[:, 0], high[:, 0] = 0.0, LADDER_WEIGHT_MOST
    low[:, 3], high[:, 3] = np.log(LADDER_CORNERS[0]), np.log(LADDER_CORNERS[1])

    ladder = {}
    for strip, chosen in (("tm1", None), ("tm2_alone", single), ("tm2", ~single)):
        def residuals(vector):
            trial = dict(ladder, **{strip: np.reshape(vector, shape)})
            width, frequency = np.meshgrid(TABLE_WIDTHS, TABLE_FREQUENCIES, indexing="ij")
            errors = (spiral.ladder_factor(trial[strip], width, frequency * 1e9) / table.factors[strip] - 1).ravel()
            if chosen is None:
                return errors
            trial.setdefault("tm2", trial[strip])
            excess = np.maximum(-drifts(trial, geometries)[chosen] - DRIFT_AIM, 0)
            return np.concatenate([errors, DRIFT_PENALTY * excess])

        found = optimize.least_squares(residuals, np.ravel(LADDER_START), bounds=(low.ravel(), high.ravel()),
                                       method="trf", max_nfev=2000, xtol=1e-10, ftol=1e-10)
        if found.status <= 0:
            raise FilamentError(f"the {strip} skin ladder fit did not converge: {found.message}")
        branches = np.reshape(found.x, shape)
        ladder[strip] = tuple(tuple(round(float(value), 4) for value in branch) for branch in branches)
    return {strip: ladder[strip] for strip in STRIPS}


@dataclasses.dataclass(frozen=True)
class LadderResidual:
    strip: str
    worst: float
    w: float
    frequency: float


def ladder_residuals(table, ladder=None):
    """Worst relative error (signed) of the ladder's skin factor against the table, with where, for every strip."""
    ladder = spiral.SKIN_LADDER if ladder is None else ladder
    found = {}
    for strip, error in ladder_errors(table, ladder).items():
        column, place = np.unravel_index(int(np.argmax(np.abs(error))), error.shape)
        found[strip] = LadderResidual(strip, float(error[column, place]), TABLE_WIDTHS[column],
                                      TABLE_FREQUENCIES[place])
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucsize.filament")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help="solve every strip and write the skin table")
    action.add_argument("--check", action="store_true", help="compare the committed table with a fresh solve")
    action.add_argument("--fit", action="store_true", help="fit the skin ladder to the committed table")
    options = parser.parse_args(arguments)
    try:
        if options.write:
            TABLE.write_text(table_text())
            return 0
        if options.check:
            if not TABLE.exists() or TABLE.read_text() != table_text():
                print(f"{TABLE} is not what bucsize.filament writes", file=sys.stderr)
                return 1
            return 0
        table = read_table(TABLE)
        geometries = drift_geometries()
        ladder = fit_ladder(table, geometries)
    except FilamentError as error:
        print(f"filament: {error}", file=sys.stderr)
        return 1
    print("strip      branch  a0       a1       a2       c0       c1       c2")
    for strip, branches in ladder.items():
        for index, branch in enumerate(branches, 1):
            print(f"{strip:10s} {index:6d}  " + "  ".join(f"{value:+.4f}" for value in branch))
    for residual in ladder_residuals(table, ladder).values():
        print(f"{residual.strip}: worst {residual.worst:+.2%} at w {residual.w:g} um, {residual.frequency:g} GHz")
    drift = drifts(ladder, geometries)
    worst = int(np.argmin(drift))
    geometry = geometries.geometries[worst]
    print(f"series inductance from 0.1 to 4 GHz: worst {drift[worst]:+.2%} at w {geometry.w:g}, s {geometry.s:g}, "
          f"d {geometry.d:g} um, {geometry.turns} turns")
    if drift[worst] < -DRIFT_LIMIT:
        print(f"the series inductance falls by more than {DRIFT_LIMIT:.0%}", file=sys.stderr)
        return 1
    if ladder != spiral.SKIN_LADDER:
        print(f"bucsize.spiral.SKIN_LADDER differs from this fit: {ladder}", file=sys.stderr)
        return 1

    model = spiral.pi_model(REFERENCE)
    deviations = [model.series_impedance(frequency).real / table_resistance(REFERENCE, frequency, table) - 1
                  for frequency in AGREEMENT_FREQUENCIES]
    figures = ", ".join(f"{deviation:+.2%} at {frequency / 1e9:g} GHz"
                        for deviation, frequency in zip(deviations, AGREEMENT_FREQUENCIES))
    print(f"model series resistance of w {REFERENCE.w:g}, s {REFERENCE.s:g}, d {REFERENCE.d:g} um, {REFERENCE.turns} "
          f"turns against the table: {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
