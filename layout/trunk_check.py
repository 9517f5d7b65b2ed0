import argparse
import json
import math
import sys
import warnings
from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import spiral  # noqa: E402
from bucsize.spice import NetlistError  # noqa: E402
from layout import netlist, tech  # noqa: E402

LIMIT = 0.02
# the supply feeds and their decoupling belong to the whole driver, so these nets are AC ground here; vdd4 is the
# isolated feed of L4 on its own plates
GROUNDS = ("vdd", "vdd4", "vss")
BARS = {"trunk", "stub", "tab"}
KINDS = BARS | {"landing", "stack", "device"}
LEAD_METAL = "TopMetal1"
LEADS = {"LA": "plus", "LB": "minus"}

# isolator under each metal and its thickness in um (SG13G2 Process Specification, section 2.16)
STACK = [("Metal1", 0.64, 0.42), ("Metal2", 0.54, 0.49), ("Metal3", 0.54, 0.49), ("Metal4", 0.54, 0.49),
         ("Metal5", 0.54, 0.49), ("TopMetal1", 0.85, spiral.THICK_TM1 * 1e6),
         ("TopMetal2", spiral.GAP_TM1_TM2 * 1e6, spiral.THICK_TM2 * 1e6)]


class TrunkError(ValueError):
    pass


def metal_heights():
    """{metal: (height of its middle, thickness)} in um above the substrate."""
    found, top = {}, 0.0
    for name, isolator, thickness in STACK:
        bottom = top + isolator
        found[name] = (bottom + thickness / 2, thickness)
        top = bottom + thickness
    return found


HEIGHTS = metal_heights()


def bar(piece, dbu):
    """A drawn piece as a straight bar (spiral.Segment, m): along its axis for a run or a tab, and upright from
    the middle of the lower metal to the middle of the upper one for a via stack."""
    x0, y0, x1, y1 = (value * dbu for value in piece["box"])
    if x1 <= x0 or y1 <= y0:
        raise TrunkError(f"a piece of {piece['net']} has no area: {piece['box']}")
    if piece["kind"] == "stack":
        low, high = HEIGHTS[piece["lower"]][0], HEIGHTS[piece["upper"]][0]
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        return spiral.Segment(np.array([*middle, low]) * 1e-6, np.array([*middle, high]) * 1e-6, (x1 - x0) * 1e-6,
                              (y1 - y0) * 1e-6, "via")
    height, thickness = HEIGHTS[piece["layer"]]
    if piece.get("axis") == "x":
        start, end, width = (x0, (y0 + y1) / 2), (x1, (y0 + y1) / 2), y1 - y0
    elif piece.get("axis") == "y":
        start, end, width = ((x0 + x1) / 2, y0), ((x0 + x1) / 2, y1), x1 - x0
    else:
        raise TrunkError(f"a {piece['kind']} of {piece['net']} has no axis x or y: {piece.get('axis')!r}")
    return spiral.Segment(np.array([*start, height]) * 1e-6, np.array([*end, height]) * 1e-6, width * 1e-6,
                          thickness * 1e-6, piece["layer"])


def mutual_magnitude(a, b, self_a, self_b):
    """|M| of two bars: the filament value, held to sqrt(La Lb), which bounds any pair, and taken at that bound
    where the filaments overlap and the integral has no value."""
    bound = math.sqrt(self_a * self_b)
    with warnings.catch_warnings():
        warnings.simplefilter("error", integrate.IntegrationWarning)
        try:
            value = abs(spiral.mutual_inductance(a, b))
        except (spiral.SpiralError, integrate.IntegrationWarning, ZeroDivisionError):
            return bound
    return bound if not math.isfinite(value) else min(value, bound)


def inductance(segments):
    """Sum of the partial self inductances and twice every mutual term at its magnitude (H)."""
    selfs = [spiral.self_inductance(segment) for segment in segments]
    total = sum(selfs)
    for i, a in enumerate(segments):
        for j in range(i + 1, len(segments)):
            total += 2 * mutual_magnitude(a, segments[j], selfs[i], selfs[j])
    return total


def read_routing(path, cell):
    try:
        with open(path) as file:
            data = json.load(file)
    except OSError as error:
        raise TrunkError(f"no routing file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TrunkError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("pieces"), list) or "dbu" not in data:
        raise TrunkError(f"{path} holds no pieces and dbu")
    if data.get("cell") != cell:
        raise TrunkError(f"{path} is written for the cell {data.get('cell')!r}, not {cell}")
    for index, piece in enumerate(data["pieces"]):
        if not isinstance(piece, dict) or piece.get("kind") not in KINDS:
            raise TrunkError(f"{path}: piece {index} is of no known kind: {piece!r}")
        box = piece.get("box")
        if not isinstance(box, list) or len(box) != 4 or not all(isinstance(value, int) for value in box):
            raise TrunkError(f"{path}: piece {index} has no box of four integers: {piece!r}")
        layers = [piece.get("lower"), piece.get("upper")] if piece["kind"] == "stack" else [piece.get("layer")]
        if any(layer not in tech.LEVEL for layer in layers):
            raise TrunkError(f"{path}: piece {index} is on no routing metal: {piece!r}")
        if piece["kind"] != "device" and not piece.get("net"):
            raise TrunkError(f"{path}: piece {index} carries no net: {piece!r}")
    return data


def read_layout(path, cell):
    if not Path(path).is_file():
        raise TrunkError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TrunkError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise TrunkError(f"{path} has no cell {cell}")
    return layout, top


def drawn_boxes(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each():
        if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
            box = shape.bbox()
            found.append((box.left, box.bottom, box.right, box.top))
        elif not shape.is_text():
            raise TrunkError(f"{top.name} holds a shape on {layer}/{datatype} that is not a rectangle, which the "
                             "generator never draws")
    return found


def check_pieces(layout, top, data):
    """Holds the routing file to the top cell: every metal rectangle drawn there, and nothing else, and the cuts of
    every via stack."""
    scale = round(data["dbu"] / layout.dbu, 9)
    if scale != 1:
        raise TrunkError(f"the routing file is in units of {data['dbu']} um, the layout in {layout.dbu} um")
    listed = Counter((piece["layer"], tuple(piece["box"])) for piece in data["pieces"] if piece["kind"] != "stack")
    drawn = Counter((metal.name, box) for metal in tech.METALS
                    for box in drawn_boxes(layout, top, metal.layer, tech.DRAWING))
    if drawn - listed:
        layer, box = next(iter(drawn - listed))
        raise TrunkError(f"{top.name} has a {layer} rectangle {box} that the routing file does not list")
    if listed - drawn:
        layer, box = next(iter(listed - drawn))
        raise TrunkError(f"the routing file lists a {layer} rectangle {box} that {top.name} does not hold")
    for piece in data["pieces"]:
        if piece["kind"] != "stack":
            continue
        area = db.Box(*piece["box"])
        for cut in tech.between(piece["lower"], piece["upper"]):
            index = layout.find_layer(cut.layer, tech.DRAWING)
            cuts = db.Region(top.shapes(index)) if index is not None else db.Region()
            if cuts.inside(db.Region(area)).is_empty():
                raise TrunkError(f"the via stack of {piece['net']} at {piece['box']} has no {cut.name}")


def touches(box, other):
    across = min(box[2], other[2]) - max(box[0], other[0])
    along = min(box[3], other[3]) - max(box[1], other[1])
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def labels(layout, top, data):
    """{net: count of labels on its own metal}; a label on another net's metal fails."""
    found = Counter()
    for metal in tech.METALS:
        index = layout.find_layer(metal.layer, tech.TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            nets = {piece["net"] for piece in data["pieces"] if piece["kind"] != "stack" and
                    piece["layer"] == metal.name and inside((point.x, point.y), piece["box"])}
            name = shape.text_string.lower()
            if nets - {name}:
                others = ", ".join(sorted(nets - {name}))
                raise TrunkError(f"the label {shape.text_string} lies on {metal.name} of {others}")
            if nets:
                found[name] += 1
    return found


def spiral_leads(layout, top):
    """[(position, {'plus': pad box, 'minus': pad box})] of the spirals placed in the top cell, in dbu."""
    marker, pin, text = ((layout.find_layer(tech.IND[0], datatype)) for datatype in (0, tech.PIN, tech.TEXT))
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        names = {} if text is None else {shape.text_string: (shape.text.trans.disp.x, shape.text.trans.disp.y)
                                         for shape in cell.shapes(text).each(db.Shapes.STexts)}
        if marker is None or cell.shapes(marker).is_empty() or not set(LEADS) <= set(names):
            continue
        pads = [shape.bbox() for shape in cell.shapes(pin).each()] if pin is not None else []
        leads = {}
        for name, terminal in LEADS.items():
            pad = next((box for box in pads if inside(names[name], (box.left, box.bottom, box.right, box.top))), None)
            if pad is None:
                raise TrunkError(f"the spiral {cell.name} has no pin under its lead {name}")
            moved = pad.transformed(instance.cplx_trans)
            leads[terminal] = (moved.left, moved.bottom, moved.right, moved.top)
        origin = instance.cplx_trans.disp
        found.append(((origin.x, origin.y), leads))
    return found


def lead_nets(spirals, data, dbu):
    """[(plus net, minus net)] of the placed spirals, read from the routing that touches each lead."""
    routing = [piece for piece in data["pieces"]
               if piece["kind"] in BARS | {"landing"} and piece["layer"] == LEAD_METAL]
    found = []
    for origin, leads in spirals:
        nets = {}
        for terminal, pad in leads.items():
            attached = {piece["net"] for piece in routing if touches(piece["box"], pad)}
            where = f"({origin[0] * dbu:g}, {origin[1] * dbu:g})"
            if not attached:
                raise TrunkError(f"the {terminal} lead of the spiral at {where} has no routing attached")
            if len(attached) > 1:
                raise TrunkError(f"the {terminal} lead of the spiral at {where} touches {', '.join(sorted(attached))}")
            nets[terminal] = attached.pop()
        found.append((nets["plus"], nets["minus"]))
    return found


def check(gds, cell, netlist_path, routing_path):
    """[(net, routing inductance, bound, smallest spiral, its inductance)] of every net with a spiral terminal, but
    the grounds."""
    try:
        subckt = netlist.read(netlist_path, cell)
    except OSError as error:
        raise TrunkError(f"no netlist {netlist_path}: {error.strerror}") from None
    except NetlistError as error:
        raise TrunkError(f"{netlist_path}: {error}") from None
    spirals = {name: device for name, device in subckt.devices.items() if device.model == "inductor"}
    if not spirals:
        raise TrunkError(f"{cell} holds no spiral")
    try:
        wheeler = {name: spiral.wheeler_inductance(spiral.Geometry.from_parameters(device.params))
                   for name, device in spirals.items()}
    except spiral.SpiralError as error:
        raise TrunkError(f"{netlist_path}: {error}") from None

    layout, top = read_layout(gds, cell)
    data = read_routing(routing_path, cell)
    check_pieces(layout, top, data)
    named = labels(layout, top, data)
    placed = lead_nets(spiral_leads(layout, top), data, layout.dbu)
    wanted = Counter((device.nets["plus"], device.nets["minus"]) for device in spirals.values())
    if Counter(placed) != wanted:
        raise TrunkError("the spirals of the layout, by the nets at their leads (plus, minus), are "
                         f"{sorted(placed)}, and those of the netlist are {sorted(wanted.elements())}")

    results = []
    nets = sorted({device.nets[terminal] for device in spirals.values() for terminal in LEADS.values()} -
                  set(GROUNDS))
    for net in nets:
        if not named[net]:
            raise TrunkError(f"the routing of {net} carries no label {net}")
        pieces = [piece for piece in data["pieces"] if piece["net"] == net and piece["kind"] in BARS | {"stack"}]
        value = inductance([bar(piece, layout.dbu) for piece in pieces])
        smallest = min((name for name, device in spirals.items() if net in (device.nets["plus"],
                        device.nets["minus"])), key=lambda name: (wheeler[name], name))
        results.append((net, value, LIMIT * wheeler[smallest], smallest, wheeler[smallest]))
    return results


def layout_arguments(description, arguments=None):
    """The arguments of a layout check, and the routing file: --routing, or the one beside the GDS."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--routing", help="the generator's routing file (default: beside the GDS, .routing.json)")
    args = parser.parse_args(arguments)
    return args, args.routing or str(Path(args.gds).with_suffix(".routing.json"))


def main(arguments=None):
    args, routing = layout_arguments("Partial inductance of the routing in series with each spiral.", arguments)
    try:
        results = check(args.gds, args.cell, args.netlist, routing)
    except TrunkError as error:
        print(f"trunk_check.py: {args.cell}: {error}", file=sys.stderr)
        return 1

    for net, value, bound, name, wheeler in results:
        verdict = "pass" if value <= bound else "fail"
        print(f"{net}: {value * 1e12:.2f} pH of routing, bound {bound * 1e12:.2f} pH "
              f"({LIMIT:.0%} of {name}, {wheeler * 1e9:.3f} nH), {verdict}")
    worst = max(results, key=lambda result: (result[1] / result[2], result[0]))
    failed = [result[0] for result in results if result[1] > result[2]]
    if failed:
        print(f"trunk check of {args.cell} fails on {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"trunk check of {args.cell} passes, worst net {worst[0]} at {worst[1] / worst[2]:.0%} of its bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
