import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2
import numpy as np
from scipy import integrate, optimize

from bucsize import spice
from bucsize.ngspice import ROOT, SimulationError, kit_root

MODEL = ROOT / "models" / "spiral.spice"

# physical constants
MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SI = 11.9

# modified Wheeler formula, octagon: textbook coefficients, and the fit to Greenhouse sums for each number of turns
K1 = 2.25
K2 = 3.55
WHEELER = {1: (2.5517, 6.305), 2: (2.253, 4.0017), 3: (2.1847, 3.8251), 4: (2.1032, 3.3643)}

# range of the fit, um
FIT_TURNS = (1, 2, 3, 4)
FIT_WIDTH = (8.0, 12.0)
FIT_SPACE = (2.1, 3.0)
FIT_LARGEST = 300.0
FIT_LEAST_ONE_TURN = 150.0

# the inductor2 PCell draws its fill blocker 30 um outside the metal, and no GatPoly:nofill shape may be wider than
# 400 um (SG13G2 Layout Rules, GFil.i)
NOFILL_MARGIN = 30.0
NOFILL_LARGEST = 400.0

# SG13G2 Process Specification, sections 2.13, 2.14, 2.16 and 2.17
RSH_TM1 = 0.018
RSH_TM2 = 0.011
TC_TM1 = 3700e-6
TC_TM2 = 3800e-6
T0 = 27.0
RHO_SUBSTRATE = 0.5
R_TOPVIA2 = 1.1
THICK_TM1 = 2.0e-6
THICK_TM2 = 3.0e-6
GAP_TM1_TM2 = 2.8e-6
C_TM2_TM1 = 13e-6

# Magic extraction rules of the PDK, typical variant
C_AREA_TM2 = 3.233e-6
C_EDGE_TM2 = 31.175e-12
C_AREA_TM1 = 5.649e-6
C_EDGE_TM1 = 37.383e-12
C_SIDE_TM2 = 227.323e-18
SIDE_OFFSET_TM2 = 1.893e-6

SKIN_FREQUENCY = 4e9

# skin ladder fitted to models/spiral_skin.csv by python3 -m bucsize.filament --fit: two sections for each strip,
# each (a0, a1, a2, c0, c1, c2) for a weight a0 + a1 u + a2 u^2 and a corner exp(c0 + c1 u + c2 u^2) GHz, with
# u = (w - 10 um)/2 um
SKIN_LADDER = {
    "tm2": ((0.7635, 0.1028, -0.0231, 1.4246, -0.0208, -0.0137), (20.0, 0.0025, 5.201, 4.3192, -0.0135, 0.1105)),
    "tm2_alone": ((0.4236, 0.1032, -0.0015, 1.3313, -0.0599, 0.0531), (2.196, 0.6365, 0.0335, 3.0062, 0.1889, -0.0181)),
    "tm1": ((0.2558, 0.0213, 0.0028, 0.9829, -0.1957, 0.0375), (0.9331, -0.0011, 0.0205, 2.6385, -0.0931, 0.0386)),
}

OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)
OCTAGON_AREA = 2 * (math.sqrt(2) - 1)

# inductor2 PCell, lengths in um
W_MIN = 2.0
S_MIN = 2.1
GRID = 0.01
KIT_GRID = 0.005
PITCH_EXTRA = 0.01
LEAD = 31.0
VIA_PITCH = 1.96
VIA_SLACK = 0.06

KLAYOUT_LAYERS = {"tm1": (126, 0), "tm2": (134, 0), "tv2": (133, 0), "pin": (27, 2), "text": (27, 25)}


class SpiralError(ValueError):
    pass


def _grid_fix(value):
    return math.floor(value * (1 / KIT_GRID) + 0.001) * KIT_GRID


def minimum_diameter(w, s, turns):
    """Least inner diameter (um) that inductor2 draws for this width, spacing and number of turns."""
    if turns == 1:
        return _grid_fix((s + 2 * w) * (1 + math.sqrt(2)) / 2 + 2 * GRID) * 2
    cross = _grid_fix(w / math.sqrt(2) + s / 2) + _grid_fix(s * 0.4143)
    if turns == 2:
        return _grid_fix((cross + 0.02 + w) * 2 * (1 + math.sqrt(2)) + 0.01)
    return _grid_fix((cross * 2 + 2 * s + 4 * w) * (1 + math.sqrt(2)))


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise SpiralError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _check_strip(w, s):
    if _real("spiral w", w) < W_MIN - 1e-9 or _real("spiral s", s) < S_MIN - 1e-9:
        raise SpiralError(f"inductor2 needs w >= {W_MIN} um and s >= {S_MIN} um, not w = {w}, s = {s}")
    if not _on_grid(w, GRID) or not _on_grid(s, KIT_GRID):
        raise SpiralError(f"inductor2 draws w on a {GRID} um grid and s on {KIT_GRID} um, not w = {w}, s = {s}")


def _outer(w, s, d, turns):
    # every turn pitch is one grid step wider than w + s in the PCell
    return d + 2 * turns * w + 2 * (turns - 1) * (s + PITCH_EXTRA)


def _wheeler(w, s, d, turns, k1=None, k2=None):
    if k1 is None:
        k1, k2 = WHEELER[min(turns, max(FIT_TURNS))]
    outer = _outer(w, s, d, turns)
    fill = (outer - d) / (outer + d)
    return k1 * MU0 * turns ** 2 * (outer + d) / 2 * 1e-6 / (1 + k2 * fill)


@dataclasses.dataclass(frozen=True)
class Geometry:
    """An inductor2 instance: width, spacing and inner diameter in um, and the number of turns."""
    w: float
    s: float
    d: float
    turns: int

    def __post_init__(self):
        _check_strip(self.w, self.s)
        if _real("spiral d", self.d) <= 0 or not _on_grid(self.d, GRID):
            raise SpiralError(f"spiral d must be positive and on the {GRID} um grid, not {self.d} um")
        if isinstance(self.turns, bool) or not isinstance(self.turns, (int, np.integer)) or self.turns < 1:
            raise SpiralError(f"spiral turns must be a whole number of at least 1, not {self.turns!r}")
        least = minimum_diameter(self.w, self.s, self.turns)
        if self.d < least - 1e-6:
            raise SpiralError(f"inductor2 with w = {self.w} um, s = {self.s} um and {self.turns} turns "
                              f"draws d = {least:g} um at least, not {self.d} um")

    @classmethod
    def from_parameters(cls, parameters):
        """From instance parameters as a netlist writes them ({'w': '8u', 's': '2.1u', 'd': '160u', 'nr_r': '2'})."""
        missing = [name for name in ("w", "s", "d", "nr_r") if name not in parameters]
        if missing:
            raise SpiralError(f"spiral instance lacks {', '.join(missing)}")
        lengths = [round(_number(parameters[name]) * 1e6, 9) for name in ("w", "s", "d")]
        turns = _number(parameters["nr_r"])
        if turns != int(turns):
            raise SpiralError(f"spiral nr_r must be whole, not {parameters['nr_r']}")
        return cls(*lengths, int(turns))

    @property
    def outer_diameter(self):
        return _outer(self.w, self.s, self.d, self.turns)

    @property
    def winding_length(self):
        """Centre-line length (um) of the closed octagonal turns."""
        n = self.turns
        return OCTAGON_PERIMETER * n * (self.d + self.w + (n - 1) * (self.w + self.s + PITCH_EXTRA))

    @property
    def lead_length(self):
        return LEAD + (self.turns - 1) * (self.w + self.s) + self.w / 2

    @property
    def crossing(self):
        """Half span (um) of a crossing, from the axis to the middle of its via landing."""
        return self.w / math.sqrt(2) + 0.9143 * self.s + 2 * GRID

    @property
    def attachment(self):
        """Distance (um) of each lead from the axis."""
        if self.turns > 2:
            return self.crossing + self.s + 1.5 * self.w
        return (self.w + self.s) / 2

    @property
    def jog(self):
        return (math.sqrt(2) - 1) * (self.w + self.s)

    @property
    def tm1_length(self):
        """TopMetal1 centre line (um): both leads and the underpass of every crossing."""
        if self.turns == 1:
            return 0.0
        return 2 * self.lead_length + (self.turns - 1) * (2 * self.crossing + self.w + self.jog)

    @property
    def tm2_length(self):
        gap = self.winding_length - 2 * self.attachment
        if self.turns == 1:
            return gap + 2 * self.lead_length
        return gap - (self.turns - 1) * (2 * self.crossing + self.w - self.jog)

    @property
    def via_columns(self):
        return math.floor((self.w + VIA_SLACK) / VIA_PITCH + 1e-6)

    @property
    def via_arrays(self):
        return 0 if self.turns == 1 else 2 * self.turns

    def instance_parameters(self):
        return f"w={self.w:g}u s={self.s:g}u d={self.d:g}u nr_r={self.turns}"


def _number(text):
    try:
        return spice.number(str(text))
    except spice.NetlistError as error:
        raise SpiralError(str(error)) from None


def instances(netlist):
    """{instance name: Geometry} of every spiral (subcircuit inductor) in a SPICE netlist text."""
    found = {}
    try:
        for card in spice.cards(netlist):
            if not card.text.lower().startswith("x"):
                continue
            instance = spice.element(card)
            if instance.model.lower() != "inductor":
                continue
            if len(instance.nodes) != 3:
                raise SpiralError(f"line {card.line}: spiral {instance.name} needs nodes p, m and sub: {card.text}")
            found[instance.name] = Geometry.from_parameters({key.lower(): value for key, value in instance.values.items()})
    except spice.NetlistError as error:
        raise SpiralError(str(error)) from None
    return found


def wheeler_inductance(geometry):
    """Modified Wheeler inductance (H) of the drawn spiral, leads included, with the fitted coefficients."""
    return _wheeler(geometry.w, geometry.s, geometry.d, geometry.turns)


def wheeler_with(geometry, k1, k2):
    return _wheeler(geometry.w, geometry.s, geometry.d, geometry.turns, k1, k2)


def check_fit_range(geometry):
    """Raises unless the geometry lies in the range over which the Wheeler coefficients were fitted."""
    low, high = FIT_WIDTH
    inside = (low - 1e-9 <= geometry.w <= high + 1e-9 and FIT_SPACE[0] - 1e-9 <= geometry.s <= FIT_SPACE[1] + 1e-9
              and geometry.turns in FIT_TURNS and geometry.d <= FIT_LARGEST + 1e-9
              and (geometry.turns > 1 or geometry.d >= FIT_LEAST_ONE_TURN - 1e-9))
    if not inside:
        raise SpiralError(f"w {geometry.w:g} um, s {geometry.s:g} um, d {geometry.d:g} um with {geometry.turns} turns "
                          f"lies outside the fitted range of the inductance (w {low:g} to {high:g} um, s "
                          f"{FIT_SPACE[0]:g} to {FIT_SPACE[1]:g} um, 1 to {max(FIT_TURNS)} turns, d up to "
                          f"{FIT_LARGEST:g} um and from {FIT_LEAST_ONE_TURN:g} um for one turn)")
    return geometry


def skin_depth(rsh, thickness, frequency):
    """Skin depth (m) of a metal given by its sheet resistance (ohm/sq) and thickness (m)."""
    return math.sqrt(rsh * thickness / (math.pi * frequency * MU0))


def skin_factor(rsh, thickness, frequency=SKIN_FREQUENCY):
    """AC over DC resistance of a strip carrying current on both faces: t / (2 delta (1 - exp(-t / (2 delta))))."""
    depth = skin_depth(rsh, thickness, frequency)
    return thickness / (2 * depth * (1 - math.exp(-thickness / (2 * depth))))


def one_sided_skin_factor(rsh, thickness, frequency=SKIN_FREQUENCY):
    """AC over DC resistance of a strip whose current flows in one skin depth under one face."""
    ratio = thickness / skin_depth(rsh, thickness, frequency)
    return ratio / (1 - math.exp(-ratio))


def ladder_branches(coefficients, w):
    """(weight, corner frequency in Hz) of every section of a skin ladder for a strip w um wide (or an array), at the
    typical sheet resistance. Widths beyond the fitted range take the ladder of the nearest edge."""
    low, high = FIT_WIDTH
    u = np.clip((np.asarray(w, dtype=float) - (low + high) / 2) / ((high - low) / 2), -1, 1)
    return [(a0 + a1 * u + a2 * u * u, 1e9 * np.exp(c0 + c1 * u + c2 * u * u))
            for a0, a1, a2, c0, c1, c2 in coefficients]


def ladder_factor(coefficients, w, frequency):
    """AC over DC resistance of a skin ladder at a frequency in Hz, at the typical sheet resistance."""
    total = 1.0
    for weight, corner in ladder_branches(coefficients, w):
        ratio = (np.asarray(frequency, dtype=float) / corner) ** 2
        total = total + weight * ratio / (1 + ratio)
    return total


@dataclasses.dataclass(frozen=True)
class OxideCapacitance:
    total: float
    per_port: float


def oxide_capacitance(geometry):
    """Metal-to-substrate capacitance (F) of the spiral's TopMetal2 and TopMetal1, by the area and edge rules.

    Neighbouring turns shield the edges that face each other, so only the outer edge of the outer turn and the
    inner edge of the inner turn carry the TopMetal2 fringe: 2/n of the winding's edge length.
    """
    w = geometry.w * 1e-6
    tm2, tm1 = geometry.tm2_length * 1e-6, geometry.tm1_length * 1e-6
    total = (C_AREA_TM2 * w + 2 * C_EDGE_TM2 / geometry.turns) * tm2 + (C_AREA_TM1 * w + 2 * C_EDGE_TM1) * tm1
    return OxideCapacitance(total, total / 2)


@dataclasses.dataclass(frozen=True)
class SkinSection:
    """One R || L section of the skin ladder: resistance (ohm) at T0, inductance (H) and temperature coefficient."""
    resistance: float
    inductance: float
    tc: float


def skin_sections(geometry, rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2, ladder=None):
    """Skin ladder of the spiral for the corner's sheet resistances: the winding's sections, then those of the
    TopMetal1 leads and underpasses. A single turn has no TopMetal1, so both halves of its TopMetal2 take a ladder."""
    ladder = SKIN_LADDER if ladder is None else ladder
    if geometry.turns > 1:
        parts = [("tm2", rsh_tm2, RSH_TM2, geometry.tm2_length, TC_TM2),
                 ("tm1", rsh_tm1, RSH_TM1, geometry.tm1_length, TC_TM1)]
    else:
        parts = [("tm2_alone", rsh_tm2, RSH_TM2, geometry.tm2_length / 2, TC_TM2)] * 2

    # resistance and corner frequency both scale with the sheet resistance, so the inductance takes the typical one
    sections = []
    for strip, rsh, typical, length, tc in parts:
        for weight, corner in ladder_branches(ladder[strip], geometry.w):
            weight, corner = float(weight), float(corner)
            if weight <= 0 or corner <= 0:
                raise SpiralError(f"the {strip} skin ladder gives a weight {weight:g} and corner {corner:g} Hz at "
                                  f"w {geometry.w:g} um")
            sections.append(SkinSection(weight * rsh * length / geometry.w,
                                        weight * typical * length / geometry.w / (2 * math.pi * corner), tc))
    return tuple(sections)


@dataclasses.dataclass(frozen=True)
class PiModel:
    """Element values of models/spiral.spice for one instance (H, ohm, F). Shunt values are per port."""
    geometry: Geometry
    temperature: float
    inductance: float
    lmain: float
    rdc0: float
    tc_dc: float
    sections: tuple
    cox: float
    csub: float
    rsub: float
    cp: float

    @property
    def rs_dc(self):
        return self.rdc0 * (1 + self.tc_dc * (self.temperature - T0))

    def series_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        total = self.rs_dc + 1j * omega * self.lmain
        for section in self.sections:
            resistance = section.resistance * (1 + section.tc * (self.temperature - T0))
            total += 1j * omega * section.inductance * resistance / (resistance + 1j * omega * section.inductance)
        return total

    def series_inductance(self, frequency):
        return self.series_impedance(frequency).imag / (2 * math.pi * frequency)

    @property
    def rs_skin(self):
        return self.series_impedance(SKIN_FREQUENCY).real

    def shunt_admittance(self, frequency):
        if self.cox == 0:
            return 0j
        omega = 2 * math.pi * frequency
        return 1 / (1 / (1j * omega * self.cox) + 1 / (1 / self.rsub + 1j * omega * self.csub))

    def admittance(self, frequency):
        """Y matrix (S) between p and m, with sub grounded."""
        through = 1 / self.series_impedance(frequency) + 2j * math.pi * frequency * self.cp
        shunt = self.shunt_admittance(frequency)
        return np.array([[shunt + through, -through], [-through, shunt + through]])

    def quality(self, frequency=SKIN_FREQUENCY):
        """Q at p with m and sub grounded."""
        impedance = 1 / self.admittance(frequency)[0, 0]
        return float(impedance.imag / impedance.real)


def pi_model(geometry, rsh_tm1=RSH_TM1, rsh_tm2=RSH_TM2, temperature=T0, cox=1.0):
    """Pi-model values for the corner's sheet resistances (ohm/sq at T0) and a simulator temperature (C)."""
    rsh_tm1, rsh_tm2 = _real("rsh_tm1", rsh_tm1), _real("rsh_tm2", rsh_tm2)
    temperature, cox = _real("temperature", temperature), _real("cox", cox)
    if rsh_tm1 <= 0 or rsh_tm2 <= 0 or cox < 0:
        raise SpiralError(f"sheet resistances must be positive and cox not negative, not {rsh_tm1}, {rsh_tm2}, {cox}")
    n = geometry.turns
    r_tm2 = rsh_tm2 * geometry.tm2_length / geometry.w
    r_tm1 = rsh_tm1 * geometry.tm1_length / geometry.w
    r_via = geometry.via_arrays * R_TOPVIA2 / geometry.via_columns ** 2
    rdc0 = r_tm2 + r_tm1 + r_via
    inductance = wheeler_inductance(geometry)
    sections = skin_sections(geometry, rsh_tm1, rsh_tm2)

    radius = math.sqrt(OCTAGON_AREA / math.pi) * geometry.outer_diameter * 1e-6
    facing = OCTAGON_PERIMETER * (n - 1) * (geometry.d + geometry.w + (n - 1) * (geometry.w + geometry.s + PITCH_EXTRA))
    sidewall = C_SIDE_TM2 / (geometry.s * 1e-6 + SIDE_OFFSET_TM2) * facing * 1e-6
    return PiModel(
        geometry=geometry,
        temperature=temperature,
        inductance=inductance,
        lmain=inductance - sum(section.inductance for section in sections),
        rdc0=rdc0,
        tc_dc=(r_tm2 * TC_TM2 + r_tm1 * TC_TM1) / rdc0,
        sections=sections,
        cox=cox * oxide_capacitance(geometry).per_port,
        csub=2 * radius * EPS_SI * EPS0,
        rsub=RHO_SUBSTRATE / (2 * radius),
        cp=3 * (n - 1) * (geometry.w * 1e-6) ** 2 * C_TM2_TM1 + sidewall / n ** 2,
    )


@dataclasses.dataclass(frozen=True)
class Synthesis:
    geometry: Geometry
    inductance: float
    quality: float
    target: float

    @property
    def error(self):
        return self.inductance / self.target - 1


def best(candidates):
    """The candidate with the highest Q at the skin frequency."""
    if not candidates:
        raise SpiralError("no candidate spiral to choose from")
    return max(candidates, key=lambda candidate: candidate.quality)


def nofill_extent(geometry):
    """Width (um) of the fill blocker that the PCell draws over a spiral."""
    return geometry.d + 2 * (geometry.turns * geometry.w + (geometry.turns - 1) * geometry.s) + 2 * NOFILL_MARGIN


def synthesize(target, w, s, turns=None):
    """Geometry whose Wheeler inductance is closest to target (H) for w and s (um), with d on the 0.01 um grid.

    Every number of turns of the fitted range is tried unless turns is given, and the one with the highest Q at the
    skin frequency (typical sheet resistances, T0) is returned. A geometry outside the fitted range is never returned.
    """
    target = _real("target inductance", target)
    if target <= 0:
        raise SpiralError(f"target inductance must be positive, not {target} H")
    _check_strip(w, s)
    candidates = []
    for n in [turns] if turns is not None else FIT_TURNS:
        least = math.ceil(round(minimum_diameter(w, s, n) / GRID, 6)) * GRID
        if n == 1:
            least = max(least, FIT_LEAST_ONE_TURN)
        if _wheeler(w, s, least, n) > target or _wheeler(w, s, FIT_LARGEST, n) < target:
            continue
        d = optimize.brentq(lambda d: _wheeler(w, s, d, n) - target, least, FIT_LARGEST, xtol=1e-9)
        options = [Geometry(w, s, round(min(FIT_LARGEST, max(least, step * GRID)), 2), n)
                   for step in (math.floor(d / GRID), math.ceil(d / GRID))]
        geometry = check_fit_range(min(options, key=lambda option: abs(wheeler_inductance(option) - target)))
        if nofill_extent(geometry) > NOFILL_LARGEST + 1e-9:
            continue
        candidates.append(Synthesis(geometry, wheeler_inductance(geometry), pi_model(geometry).quality(), target))
    if not candidates:
        raise SpiralError(f"no inductor2 with w = {w} um and s = {s} um in the fitted range and within the "
                          f"{NOFILL_LARGEST:g} um fill blocker of GFil.i reaches {target * 1e9:.4g} nH")
    return best(candidates)


DRAW_SCRIPT = """
import json
import pya

request = json.loads(open(spec).read())
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("top")
cell = layout.create_cell("inductor2", "SG13_dev", request["parameters"])
if cell is None:
    raise RuntimeError("SG13_dev has no inductor2 PCell")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

def shapes(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [item.shape().polygon.transformed(item.trans()) for item in top.begin_shapes_rec(index) if not item.shape().is_text()]

found = {name: shapes(layer) for name, layer in request["layers"].items() if name != "text"}
vias = pya.Region(found["tv2"])
metals = [("tm1", polygon) for polygon in found["tm1"]] + [("tm2", polygon) for polygon in found["tm2"]]
links = []
for i, (layer_a, a) in enumerate(metals):
    for j in range(i + 1, len(metals)):
        layer_b, b = metals[j]
        if layer_a == layer_b:
            joined = not pya.Region(a).interacting(pya.Region(b)).is_empty()
        else:
            joined = not (pya.Region(a) & pya.Region(b) & vias).is_empty()
        if joined:
            links.append([i, j])

labels = []
index = layout.find_layer(*request["layers"]["text"])
if index is not None:
    for item in top.begin_shapes_rec(index):
        if item.shape().is_text():
            text = item.shape().text.transformed(item.trans())
            labels.append([text.string, text.x * layout.dbu, text.y * layout.dbu])

def points(polygon):
    return [[point.x * layout.dbu, point.y * layout.dbu] for point in polygon.each_point_hull()]

pins = []
for polygon in found["pin"]:
    box = polygon.bbox()
    name = [label[0] for label in labels if box.contains(pya.Point(round(label[1] / layout.dbu), round(label[2] / layout.dbu)))]
    owners = [i for i, (layer, metal) in enumerate(metals) if not (pya.Region(metal) & pya.Region(polygon)).is_empty()]
    pins.append({"name": name[0] if name else "", "box": points(polygon), "metals": owners})

result = {"metals": [{"layer": layer, "points": points(polygon)} for layer, polygon in metals],
          "vias": len(found["tv2"]), "links": links, "pins": pins}
open(output, "w").write(json.dumps(result))
"""


@dataclasses.dataclass(frozen=True)
class Drawing:
    """inductor2 as the PCell draws it: metal polygons (um), TopVia2 count, joined metal pairs and pins."""
    geometry: Geometry | None
    metals: list
    vias: int
    links: list
    pins: list


def draw(geometry, klayout=None):
    """Draws inductor2 with the kit PCell in a KLayout subprocess and returns its TopMetal1 and TopMetal2 shapes."""
    return _draw(geometry, geometry.w, geometry.s, geometry.d, geometry.turns, klayout)


def drawn_minimum_diameter(w, s, turns, klayout=None):
    """Inner diameter (um) that the PCell draws when it is asked for far less than its minimum."""
    return drawn_inner_diameter(_draw(None, w, s, 1.0, turns, klayout))


def _draw(geometry, w, s, d, turns, klayout):
    program = shutil.which(klayout or "klayout")
    if not program:
        raise SpiralError(f"{klayout or 'klayout'} is not on PATH, so the spiral cannot be drawn")
    try:
        technology = kit_root() / "libs.tech" / "klayout"
    except SimulationError as error:
        raise SpiralError(f"the spiral cannot be drawn: {error}") from None
    parameters = {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": int(turns)}
    with tempfile.TemporaryDirectory(prefix="bucsize-spiral-") as folder:
        folder = Path(folder)
        (folder / "spec.json").write_text(json.dumps({"parameters": parameters, "layers": KLAYOUT_LAYERS}))
        (folder / "draw.py").write_text(DRAW_SCRIPT)
        # the kit's PCell library writes a preprocessed module under a fixed name in TMPDIR, so parallel draws
        # each get their own
        env = dict(os.environ, KLAYOUT_PATH=str(technology), TMPDIR=str(folder))
        done = subprocess.run([program, "-zz", "-rd", f"spec={folder / 'spec.json'}", "-rd",
                               f"output={folder / 'drawing.json'}", "-r", str(folder / "draw.py")],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=300)
        output = folder / "drawing.json"
        if done.returncode != 0 or not output.exists():
            raise SpiralError("klayout could not draw inductor2:\n" + "\n".join((done.stdout + done.stderr).splitlines()[-20:]))
        found = json.loads(output.read_text())
    metals = [{"layer": metal["layer"], "points": [tuple(point) for point in metal["points"]]} for metal in found["metals"]]
    return Drawing(geometry, metals, found["vias"], [tuple(link) for link in found["links"]], found["pins"])


def drawn_inner_diameter(drawing):
    """Flat-to-flat inner diameter (um) of the innermost drawn turn, taken level with the middle of the outer flat."""
    corners = [point for metal in drawing.metals if metal["layer"] == "tm2" for point in metal["points"]]
    if not corners:
        raise SpiralError("the drawing holds no TopMetal2")
    right = max(x for x, _ in corners)
    flat = [y for x, y in corners if abs(x - right) < 1e-6]
    middle = (min(flat) + max(flat)) / 2
    crossings = []
    for metal in drawing.metals:
        if metal["layer"] != "tm2":
            continue
        points = metal["points"]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if (y0 - middle) * (y1 - middle) < 0:
                crossings.append(abs(x0 + (middle - y0) * (x1 - x0) / (y1 - y0)))
    if not crossings:
        raise SpiralError("no TopMetal2 edge crosses the middle of the drawing")
    return 2 * min(crossings)


def _ribbon(points, width):
    """Centre line of a polygon drawn as a strip of constant width with two square ends."""
    count = len(points)
    if count < 4 or count % 2:
        raise SpiralError(f"a spiral polygon with {count} points is not a strip")
    half = count // 2
    corners = np.array(points, dtype=float)
    chosen, spread = None, math.inf
    for start in range(half):
        caps = [np.linalg.norm(corners[(start + 1) % count] - corners[start]),
                np.linalg.norm(corners[(start + half + 1) % count] - corners[(start + half) % count])]
        if any(abs(cap - width) > 0.02 for cap in caps):
            continue
        pairs = [(corners[(start + 1 + k) % count], corners[(start - k) % count]) for k in range(half)]
        worst = max(abs(np.linalg.norm(a - b) - width) for a, b in pairs)
        if worst < spread:
            chosen, spread = pairs, worst
    if chosen is None or spread > 0.1 * width:
        raise SpiralError(f"a spiral polygon is not a strip {width} um wide")
    line = [(a + b) / 2 for a, b in chosen]
    return [point for i, point in enumerate(line) if i == 0 or np.linalg.norm(point - line[i - 1]) > 1e-6]


def _order(drawing):
    """Metal polygons from pin LB to pin LA, following the joins."""
    neighbours = {i: set() for i in range(len(drawing.metals))}
    for a, b in drawing.links:
        neighbours[a].add(b)
        neighbours[b].add(a)
    ends = {pin["name"]: pin for pin in drawing.pins}
    if set(ends) != {"LA", "LB"} or any(len(pin["metals"]) != 1 for pin in drawing.pins):
        raise SpiralError(f"the drawing needs pins LA and LB on one metal each, not {sorted(ends)}")
    if any(len(others) > 2 for others in neighbours.values()):
        raise SpiralError("a spiral polygon joins more than two others")
    path = [ends["LB"]["metals"][0]]
    while path[-1] != ends["LA"]["metals"][0]:
        following = neighbours[path[-1]] - set(path)
        if len(following) != 1:
            raise SpiralError("the spiral metal does not run as one strip from LB to LA")
        path.append(following.pop())
    if len(path) != len(drawing.metals):
        raise SpiralError(f"{len(drawing.metals) - len(path)} spiral polygons are off the path from LB to LA")
    return path, np.mean(np.array(ends["LB"]["box"], dtype=float), axis=0)


def _splice(points, layers, chain, layer, reach):
    """Appends a chain to the centre line, replacing the overlap at the join by one corner."""
    if not points:
        return list(chain), [layer] * (len(chain) - 1)
    a0, a1, b0, b1 = points[-2], points[-1], chain[0], chain[1]
    u = (a1 - a0) / np.linalg.norm(a1 - a0)
    v = (b1 - b0) / np.linalg.norm(b1 - b0)
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cross) > 1e-9:
        offset = b0 - a0
        along = (offset[0] * v[1] - offset[1] * v[0]) / cross
        corner = a0 + along * u
        if np.linalg.norm(corner - a1) > reach or np.linalg.norm(corner - b0) > reach:
            raise SpiralError("two joined spiral strips do not meet near their ends")
        return points[:-1] + [corner] + list(chain[1:]), layers + [layer] * (len(chain) - 1)
    side = (b0 - a0)[0] * u[1] - (b0 - a0)[1] * u[0]
    if abs(side) > 1e-3:
        return points + list(chain), layers + [layer] * len(chain)
    if np.dot(u, v) < 0:
        raise SpiralError("two joined spiral strips run back over each other")
    middle = a0 + u * (np.dot(a1 - a0, u) + np.dot(b0 - a0, u)) / 2
    return points[:-1] + [middle] + list(chain[1:]), layers + [layer] * (len(chain) - 1)


@dataclasses.dataclass(frozen=True)
class Segment:
    """A straight piece of the centre line (m), with its strip width and thickness."""
    start: np.ndarray
    end: np.ndarray
    width: float
    thickness: float
    layer: str

    @property
    def length(self):
        return float(np.linalg.norm(self.end - self.start))

    @property
    def direction(self):
        return (self.end - self.start) / self.length


# centre heights above the bottom of TopMetal1
HEIGHT = {"tm1": THICK_TM1 / 2, "tm2": THICK_TM1 + GAP_TM1_TM2 + THICK_TM2 / 2}
THICKNESS = {"tm1": THICK_TM1, "tm2": THICK_TM2}


def centre_line(drawing):
    """Segments along the centre line of the drawn metal, from pin LB to pin LA."""
    if drawing.geometry is None:
        raise SpiralError("a drawing without its geometry has no known strip width")
    path, start = _order(drawing)
    w = drawing.geometry.w
    points, layers = [], []
    for index in path:
        metal = drawing.metals[index]
        chain = _ribbon(metal["points"], w)
        if len(chain) < 2:
            raise SpiralError("a spiral polygon has no length")
        tail = points[-1] if points else start
        if np.linalg.norm(chain[-1] - tail) < np.linalg.norm(chain[0] - tail):
            chain = chain[::-1]
        points, layers = _splice(points, layers, chain, metal["layer"], 2 * w)

    segments = []
    for a, b, layer in zip(points, points[1:], layers):
        if np.linalg.norm(b - a) < 1e-6:
            continue
        height = HEIGHT[layer]
        start3, end3 = np.array([a[0] * 1e-6, a[1] * 1e-6, height]), np.array([b[0] * 1e-6, b[1] * 1e-6, height])
        if segments and segments[-1].layer == layer and np.allclose(segments[-1].direction, (end3 - start3) / np.linalg.norm(end3 - start3)):
            segments[-1] = dataclasses.replace(segments[-1], end=end3)
        else:
            segments.append(Segment(start3, end3, w * 1e-6, THICKNESS[layer], layer))
    return segments


def self_inductance(segment):
    """Partial self inductance (H) of a straight bar of rectangular section."""
    length, girth = segment.length, segment.width + segment.thickness
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def _gmd(distance, width):
    ratio = (width / distance) ** 2
    return distance * math.exp(-ratio / 12 - ratio ** 2 / 60 - ratio ** 3 / 168 - ratio ** 4 / 360)


def mutual_inductance(a, b):
    """Partial mutual inductance (H) of two straight segments, signed by their directions (Neumann integral)."""
    cosine = float(np.dot(a.direction, b.direction))
    if abs(cosine) < 1e-9:
        return 0.0
    ub, lb = b.direction, b.length
    parallel = abs(abs(cosine) - 1) < 1e-9

    def across(point):
        offset = point - b.start
        along = float(np.dot(offset, ub))
        return along, float(np.linalg.norm(offset - along * ub))

    spacing = None
    if parallel:
        spacing = across(a.start)[1]
        # side-by-side strips of one layer meet at their geometric mean distance, not at their centre lines
        if a.layer == b.layer and spacing >= a.width - 1e-12:
            spacing = _gmd(spacing, a.width)

    def inner(s):
        along, distance = across(a.start + a.direction * s)
        if spacing is not None:
            distance = spacing
        if distance > 1e-12:
            return math.asinh((lb - along) / distance) + math.asinh(along / distance)
        if along <= 0:
            return math.log((lb - along) / -along)
        if along >= lb:
            return math.log(along / (along - lb))
        raise SpiralError("two spiral segments overlap")

    value, _ = integrate.quad(inner, 0.0, a.length, limit=200, epsabs=0.0, epsrel=1e-9)
    return MU0 / (4 * math.pi) * cosine * value


def greenhouse(segments):
    """Sum of partial self and mutual inductances (H) of the segments."""
    if not segments:
        raise SpiralError("no segments to sum")
    total = sum(self_inductance(segment) for segment in segments)
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            total += 2 * mutual_inductance(a, b)
    return total


@dataclasses.dataclass(frozen=True)
class Comparison:
    wheeler: float
    greenhouse: float

    @property
    def deviation(self):
        return self.wheeler / self.greenhouse - 1


def agreement(wheeler, greenhouse_sum, tolerance=0.02):
    """Raises unless the Wheeler and Greenhouse inductances agree within tolerance (relative to Greenhouse)."""
    for name, value in (("Wheeler", wheeler), ("Greenhouse", greenhouse_sum)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpiralError(f"{name} inductance must be a positive number, not {value!r}")
    comparison = Comparison(float(wheeler), float(greenhouse_sum))
    if abs(comparison.deviation) > tolerance:
        raise SpiralError(f"Wheeler {wheeler * 1e9:.4f} nH and Greenhouse {greenhouse_sum * 1e9:.4f} nH "
                          f"differ by {comparison.deviation:+.1%}, more than {tolerance:.0%}")
    return comparison


def check_inductance(geometry, drawing=None, tolerance=0.02):
    """Wheeler inductance of the geometry against the Greenhouse sum over the drawn spiral (the geometry's own
    drawing unless another is given)."""
    drawing = drawing or draw(geometry)
    return agreement(wheeler_inductance(geometry), greenhouse(centre_line(drawing)), tolerance)


MODEL_TEMPLATE = """\
* generated by python3 -m bucsize.spiral, do not edit
* inductor2 spiral as a lumped pi model, lengths in m as the kit's symbol writes them
* ngspice keeps the last .param of a name, so a corner's rsh_tm1 and rsh_tm2 must follow this file
.param rsh_tm1={{ rsh_tm1 }} rsh_tm2={{ rsh_tm2 }}

.subckt inductor p m sub w=2u s=2.1u d=15.48u nr_r=1 cox=1

* geometry
.param turns={nr_r}
.param pitch={w + s + {{ pitch_extra }}}
.param outer={d + 2*turns*w + 2*(turns - 1)*(pitch - w)}
.param winding={ {{ octagon_perimeter }}*turns*(d + w + (turns - 1)*pitch)}
.param lead={ {{ lead }} + (turns - 1)*(w + s) + w/2}
.param crossing={w/sqrt(2) + 0.9143*s + {{ two_grid }}}
.param attachment={(turns > 2) ? (crossing + s + 1.5*w) : ((w + s)/2)}
.param jog={(sqrt(2) - 1)*(w + s)}
.param tm1len={(turns > 1) ? (2*lead + (turns - 1)*(2*crossing + w + jog)) : 0}
.param tm2len={(turns > 1) ? (winding - 2*attachment - (turns - 1)*(2*crossing + w - jog)) : (winding - 2*attachment + 2*lead)}
.param columns={floor((w*1e6 + {{ via_slack }})/{{ via_pitch }} + 1e-6)}

* series branch
.param k1={ {{ k1 }} }
.param k2={ {{ k2 }} }
.param lwheeler={k1*{{ mu0 }}*turns*turns*(outer + d)/2/(1 + k2*(outer - d)/(outer + d))}
.param rtm2={rsh_tm2*tm2len/w}
.param rtm1={rsh_tm1*tm1len/w}
.param rvia={(turns > 1) ? (2*turns*{{ r_topvia2 }}/(columns*columns)) : 0}
.param rdc={rtm2 + rtm1 + rvia}
.param tcdc={(rtm2*{{ tc_tm2 }} + rtm1*{{ tc_tm1 }})/rdc}

* skin ladder, sections a on the winding and b on the TopMetal1, or each on half the TopMetal2 of a single turn
.param offset={min(max((w*1e6 - {{ width_centre }})/{{ width_span }}, -1), 1)}
.param lengtha={(turns > 1) ? tm2len : tm2len/2}
.param lengthb={(turns > 1) ? tm1len : tm2len/2}
.param rsha={rsh_tm2}
.param rshb={(turns > 1) ? rsh_tm1 : rsh_tm2}
.param typicala={{ rsh_tm2 }}
.param typicalb={(turns > 1) ? {{ rsh_tm1 }} : {{ rsh_tm2 }}}
.param tcb={(turns > 1) ? {{ tc_tm1 }} : {{ tc_tm2 }}}
{% for section in sections %}
.param weight{{ section.name }}={ {{ section.weight }} }
.param corner{{ section.name }}={ {{ section.corner }} }
.param r{{ section.name }}={weight{{ section.name }}*rsh{{ section.side }}*length{{ section.side }}/w}
.param l{{ section.name }}={weight{{ section.name }}*typical{{ section.side }}*length{{ section.side }}/w/(2*{{ pi }}*corner{{ section.name }})}
{% endfor %}
.param lmain={lwheeler{% for section in sections %} - l{{ section.name }}{% endfor %}}

* shunt branches, per port
.param coxport={(({{ c_area_tm2 }}*w + 2*{{ c_edge_tm2 }}/turns)*tm2len + ({{ c_area_tm1 }}*w + 2*{{ c_edge_tm1 }})*tm1len)/2}
.param radius={sqrt({{ octagon_area }}/{{ pi }})*outer}
.param csub={2*radius*{{ eps_si }}*{{ eps0 }}}
.param rsub={ {{ rho_substrate }}/(2*radius)}
.param cp={3*(turns - 1)*w*w*{{ c_tm2_tm1 }} + {{ c_side_tm2 }}/(s + {{ side_offset_tm2 }})*{{ octagon_perimeter }}*(turns - 1)*(d + w + (turns - 1)*pitch)/(turns*turns)}

Lmain p n1 {lmain}
Rdc n1 n2 spiral_dc r={rdc}
{% for section in sections %}
R{{ section.name }} {{ section.start }} {{ section.end }} spiral_{{ section.side }} r={r{{ section.name }}}
L{{ section.name }} {{ section.start }} {{ section.end }} {l{{ section.name }}}
{% endfor %}
Cp p m {cp}
Coxa p sa {cox*coxport}
Csuba sa sub {csub}
Rsuba sa sub {rsub}
Coxb m sb {cox*coxport}
Csubb sb sub {csub}
Rsubb sb sub {rsub}
.model spiral_dc r tc1={tcdc} tnom={{ t0 }}
.model spiral_a r tc1={{ tc_tm2 }} tnom={{ t0 }}
.model spiral_b r tc1={tcb} tnom={{ t0 }}
.ends inductor
"""


def _polynomial(c0, c1, c2):
    def term(value, power):
        return f" {'-' if value < 0 else '+'} {abs(value)!r}{power}"
    return f"({c0!r}{term(c1, '*offset')}{term(c2, '*offset*offset')})"


def _ladder_sections():
    """Weight and corner expressions of the model's four skin sections, with their nodes."""
    sections = []
    nodes = ["n2", "n3", "n4", "n5", "m"]
    for side, strip in (("a", "tm2"), ("b", "tm1")):
        for index in range(2):
            many, one = SKIN_LADDER[strip][index], SKIN_LADDER["tm2_alone"][index]
            sections.append({
                "name": f"{side}{index + 1}", "side": side,
                "weight": f"(turns > 1) ? {_polynomial(*many[:3])} : {_polynomial(*one[:3])}",
                "corner": f"1e9*exp((turns > 1) ? {_polynomial(*many[3:])} : {_polynomial(*one[3:])})",
                "start": nodes[len(sections)], "end": nodes[len(sections) + 1],
            })
    return sections


def model_text():
    """models/spiral.spice, written from the constants of this module."""
    constants = {
        "rsh_tm1": RSH_TM1, "rsh_tm2": RSH_TM2, "pitch_extra": PITCH_EXTRA * 1e-6, "octagon_perimeter": OCTAGON_PERIMETER,
        "lead": LEAD * 1e-6, "two_grid": 2 * GRID * 1e-6, "via_slack": VIA_SLACK, "via_pitch": VIA_PITCH,
        "mu0": MU0, "r_topvia2": R_TOPVIA2, "pi": math.pi, "tc_tm1": TC_TM1, "tc_tm2": TC_TM2,
        "c_area_tm2": C_AREA_TM2, "c_edge_tm2": C_EDGE_TM2, "c_area_tm1": C_AREA_TM1, "c_edge_tm1": C_EDGE_TM1,
        "octagon_area": OCTAGON_AREA, "eps_si": EPS_SI, "eps0": EPS0, "rho_substrate": RHO_SUBSTRATE,
        "c_tm2_tm1": C_TM2_TM1, "c_side_tm2": C_SIDE_TM2, "side_offset_tm2": SIDE_OFFSET_TM2, "t0": T0,
        "width_centre": sum(FIT_WIDTH) / 2, "width_span": (FIT_WIDTH[1] - FIT_WIDTH[0]) / 2,
    }
    values = {name: repr(float(value)) for name, value in constants.items()}
    for index, name in enumerate(("k1", "k2")):
        # one coefficient for each number of turns, the last one beyond the fitted range
        choice = repr(WHEELER[max(FIT_TURNS)][index])
        for turns in sorted(FIT_TURNS, reverse=True)[1:]:
            choice = f"(turns == {turns}) ? {WHEELER[turns][index]!r} : ({choice})"
        values[name] = choice
    values["sections"] = _ladder_sections()
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True)
    return environment.from_string(MODEL_TEMPLATE).render(values)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--check"]):
        print("usage: python3 -m bucsize.spiral [--check]", file=sys.stderr)
        return 2
    text = model_text()
    if arguments == ["--check"]:
        if not MODEL.exists() or MODEL.read_text() != text:
            print(f"{MODEL.relative_to(ROOT)} is not what bucsize.spiral writes", file=sys.stderr)
            return 1
        return 0
    MODEL.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
