import dataclasses
import itertools
import math
import sys
import warnings
from collections import Counter
from pathlib import Path

import klayout.db as db
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import spiral  # noqa: E402
from bucsize.spice import NetlistError  # noqa: E402
from layout import netlist, tech, trunk_check  # noqa: E402

LIMIT = 0.02
METALS = ("tm1", "tm2")
TOP_METALS = ("TopMetal1", "TopMetal2")


class CouplingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    """Two spirals, their partial mutual inductance and the Greenhouse sum of each (H)."""
    first: str
    second: str
    mutual: float
    self_first: float
    self_second: float

    @property
    def k(self):
        return self.mutual / math.sqrt(self.self_first * self.self_second)


def read_spirals(path, cell):
    """{name: Geometry} of the spirals in the cell's schematic."""
    try:
        subckt = netlist.read(path, cell)
    except OSError as error:
        raise CouplingError(f"no netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CouplingError(f"{path} is not a SPICE netlist") from None
    except NetlistError as error:
        raise CouplingError(f"{path}: {error}") from None
    devices = {name: device for name, device in subckt.devices.items() if device.model == "inductor"}
    if not devices:
        raise CouplingError(f"{cell} holds no spiral")
    try:
        return {name: spiral.Geometry.from_parameters(device.params) for name, device in devices.items()}
    except spiral.SpiralError as error:
        raise CouplingError(f"{path}: {error}") from None


def placed_instances(layout, top):
    """{origin in dbu: instance} of the spirals placed in the top cell, found as trunk_check finds them."""
    marker, text = layout.find_layer(*tech.IND), layout.find_layer(tech.IND[0], tech.TEXT)
    found = {}
    for instance in top.each_inst():
        cell = instance.cell
        if marker is None or cell.shapes(marker).is_empty() or text is None:
            continue
        names = {shape.text_string for shape in cell.shapes(text).each(db.Shapes.STexts)}
        if not set(trunk_check.LEADS) <= names:
            continue
        origin = instance.cplx_trans.disp
        if instance.size() != 1:
            raise CouplingError(f"the spiral at {where(origin.x, origin.y, layout.dbu)} is placed as an array")
        if (origin.x, origin.y) in found:
            raise CouplingError(f"two spirals are placed at {where(origin.x, origin.y, layout.dbu)}")
        found[(origin.x, origin.y)] = instance
    return found


def where(x, y, dbu):
    return f"({x * dbu:g}, {y * dbu:g})"


def name_spirals(layout, top, routing, names):
    """{name: instance}: each placed spiral named by the device whose metal, as the routing file lists it, the
    generator drew at the spiral's pins."""
    try:
        leads = trunk_check.spiral_leads(layout, top)
    except trunk_check.TrunkError as error:
        raise CouplingError(str(error)) from None
    instances = placed_instances(layout, top)
    if sorted(instances) != sorted(origin for origin, _ in leads):
        raise CouplingError("the spirals with pins under LA and LB are not those with an IND marker")

    drawn = {}
    for metal in TOP_METALS:
        index = layout.find_layer(tech.metal(metal).layer, tech.DRAWING)
        drawn[metal] = db.Region(top.shapes(index)) if index is not None else db.Region()
    pieces = [piece for piece in routing["pieces"] if piece["kind"] == "device" and piece["layer"] in TOP_METALS]
    named = {}
    for origin, pads in leads:
        place = where(*origin, layout.dbu)
        claims = set()
        for piece in pieces:
            if not any(trunk_check.touches(piece["box"], pad) for pad in pads.values()):
                continue
            box = db.Region(db.Box(*piece["box"]))
            if not (box - drawn[piece["layer"]]).is_empty():
                raise CouplingError(f"the routing file puts {piece.get('device')} metal at {piece['box']} beside "
                                    f"the spiral at {place}, which {top.name} does not hold")
            claims.add(piece.get("device"))
        if len(claims) != 1:
            owners = " and ".join(sorted(str(claim) for claim in claims)) or "no device"
            raise CouplingError(f"the routing file puts metal of {owners} at the pins of the spiral at {place}, "
                                "so it cannot be named")
        name = claims.pop()
        if name not in names:
            raise CouplingError(f"the spiral at {place} belongs to {name}, which is no spiral of the schematic")
        if name in named:
            raise CouplingError(f"{name} is placed twice, the second time at {place}")
        named[name] = instances[origin]
    missing = sorted(set(names) - set(named))
    if missing:
        raise CouplingError(f"the layout places no spiral for {', '.join(missing)}")
    return named


def drawing(layout, instance, geometry):
    """The spiral's TopMetal1 and TopMetal2 polygons in the top cell (um), the TopMetal2 to TopMetal1 joins and
    the pins, as spiral.draw gives them for the kit PCell."""
    layers = {name: layout.find_layer(*spiral.KLAYOUT_LAYERS[name]) for name in spiral.KLAYOUT_LAYERS}
    place = instance.cplx_trans

    def polygons(name):
        if layers[name] is None:
            return []
        return [item.shape().polygon.transformed(item.trans()).transformed(place)
                for item in instance.cell.begin_shapes_rec(layers[name]) if not item.shape().is_text()]

    metals = [(name, polygon) for name in METALS for polygon in polygons(name)]
    vias = db.Region(polygons("tv2"))
    links = []
    for (i, (layer_a, a)), (j, (layer_b, b)) in itertools.combinations(enumerate(metals), 2):
        if layer_a == layer_b:
            joined = not db.Region(a).interacting(db.Region(b)).is_empty()
        else:
            joined = not (db.Region(a) & db.Region(b) & vias).is_empty()
        if joined:
            links.append((i, j))

    texts = []
    if layers["text"] is not None:
        for item in instance.cell.begin_shapes_rec(layers["text"]):
            if item.shape().is_text():
                label = item.shape().text.transformed(item.trans()).transformed(place)
                texts.append((label.string, db.Point(label.x, label.y)))
    pins = []
    for polygon in polygons("pin"):
        names = [name for name, point in texts if polygon.bbox().contains(point)]
        owners = [index for index, (_, metal) in enumerate(metals)
                  if not (db.Region(metal) & db.Region(polygon)).is_empty()]
        pins.append({"name": names[0] if names else "", "box": microns(polygon, layout.dbu), "metals": owners})
    shapes = [{"layer": name, "points": [tuple(point) for point in microns(polygon, layout.dbu)]}
              for name, polygon in metals]
    return spiral.Drawing(geometry, shapes, vias.count(), links, pins)


def microns(polygon, dbu):
    return [[point.x * dbu, point.y * dbu] for point in polygon.each_point_hull()]


def couplings(lines):
    """[Pair] of every two spirals, from {name: centre-line segments}, in the order of the names given."""
    with warnings.catch_warnings():
        warnings.simplefilter("error", integrate.IntegrationWarning)
        try:
            selfs = {name: spiral.greenhouse(segments) for name, segments in lines.items()}
            pairs = []
            for first, second in itertools.combinations(lines, 2):
                mutual = sum(spiral.mutual_inductance(a, b) for a in lines[first] for b in lines[second])
                pairs.append(Pair(first, second, mutual, selfs[first], selfs[second]))
        except (spiral.SpiralError, integrate.IntegrationWarning, ZeroDivisionError) as error:
            raise CouplingError(f"the partial inductances cannot be summed: {error}") from None
    for pair in pairs:
        if not all(math.isfinite(value) for value in (pair.mutual, pair.self_first, pair.self_second)) or \
                min(pair.self_first, pair.self_second) <= 0:
            raise CouplingError(f"{pair.first} and {pair.second} have no finite coupling")
    return pairs


def check(gds, cell, netlist_path, routing_path):
    """[Pair] of every two spirals of the cell, named from the schematic."""
    geometries = read_spirals(netlist_path, cell)
    try:
        layout, top = trunk_check.read_layout(gds, cell)
        routing = trunk_check.read_routing(routing_path, cell)
    except trunk_check.TrunkError as error:
        raise CouplingError(str(error)) from None
    named = name_spirals(layout, top, routing, geometries)
    lines = {}
    for name in sorted(named):
        try:
            lines[name] = spiral.centre_line(drawing(layout, named[name], geometries[name]))
        except spiral.SpiralError as error:
            raise CouplingError(f"the drawn metal of {name} has no centre line: {error}") from None
        counted = Counter(segment.layer for segment in lines[name])
        if not counted["tm2"] or (geometries[name].turns > 1 and not counted["tm1"]):
            raise CouplingError(f"the drawn metal of {name} lacks TopMetal1 or TopMetal2")
    return couplings(lines)


def report(cell, pairs, out=None, err=None):
    """Prints one line a pair and the verdict, and returns the exit code."""
    out = sys.stdout if out is None else out
    err = sys.stderr if err is None else err
    for pair in pairs:
        verdict = "fail" if abs(pair.k) > LIMIT else "pass"
        print(f"{pair.first} {pair.second}: k {pair.k:+.4f}, M {pair.mutual * 1e12:+.2f} pH "
              f"({pair.self_first * 1e9:.4f} and {pair.self_second * 1e9:.4f} nH), {verdict}", file=out)
    if not pairs:
        print(f"coupling check of {cell} passes, one spiral and no pair", file=out)
        return 0
    worst = max(pairs, key=lambda pair: abs(pair.k))
    failed = [f"{pair.first} {pair.second}" for pair in pairs if abs(pair.k) > LIMIT]
    if failed:
        print(f"coupling check of {cell} fails on {', '.join(failed)}, above |k| = {LIMIT}", file=err)
        return 1
    print(f"coupling check of {cell} passes, worst pair {worst.first} {worst.second} at |k| {abs(worst.k):.4f} "
          f"against {LIMIT}", file=out)
    return 0


def main(arguments=None):
    args, routing = trunk_check.layout_arguments("Coupling factor of every two spirals of a drawn cell.", arguments)
    try:
        pairs = check(args.gds, args.cell, args.netlist, routing)
    except CouplingError as error:
        print(f"coupling_check.py: {args.cell}: {error}", file=sys.stderr)
        return 1
    return report(args.cell, pairs)


if __name__ == "__main__":
    sys.exit(main())
