import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import spiral  # noqa: E402
from bucsize.spice import NetlistError  # noqa: E402
from layout import netlist, tech  # noqa: E402
from layout.trunk_check import TrunkError, layout_arguments, read_layout, read_routing, touches  # noqa: E402

# a drawn value a whole grid step or more from the netlist's fails
LIMIT = spiral.GRID
TM1, TM2 = (tech.metal(name).layer for name in ("TopMetal1", "TopMetal2"))
QUANTITIES = (("turns", "turns", ""), ("w", "width", " um"), ("s", "spacing", " um"), ("d", "inner diameter", " um"))
# rotations that bring leads found left, right, above or below the axis to below it
UPRIGHT = {"left": db.ICplxTrans.R90, "right": db.ICplxTrans.R270, "up": db.ICplxTrans.R180,
         "down": db.ICplxTrans.R0}


class SpiralCheckError(ValueError):
    pass


@dataclass
class Placed:
    """A spiral instance of the GDS: its origin (um) and its cell's own marker, pins and top metals, moved into
    the top cell (dbu)."""
    origin: tuple
    marker: db.Region
    pins: list
    tm1: db.Region
    tm2: db.Region

    @property
    def where(self):
        return f"({self.origin[0]:g}, {self.origin[1]:g})"


@dataclass
class Measured:
    """Turns, inner diameter, and every strip width and turn spacing read off a drawn spiral (um)."""
    turns: int
    widths: list
    spaces: list
    diameter: float


def own_region(cell, layer, trans):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans)


def placements(cell, trans=db.ICplxTrans()):
    """(cell, transformation into the top cell) of every instance, array members one by one, that holds an IND
    marker of its own; the cells under it are not searched."""
    marker = cell.layout().find_layer(*tech.IND)
    for instance in cell.each_inst():
        child = instance.cell
        for member in instance.cell_inst.each_cplx_trans():
            moved = trans * member
            if marker is not None and not child.shapes(marker).is_empty():
                yield child, moved
            else:
                yield from placements(child, moved)


def drawn_spirals(layout, top):
    found = []
    for cell, trans in placements(top):
        origin = trans.disp
        pins = [polygon.bbox() for polygon in own_region(cell, (tech.IND[0], tech.PIN), trans).each()]
        placed = Placed((origin.x * layout.dbu, origin.y * layout.dbu), own_region(cell, tech.IND, trans), pins,
                        own_region(cell, (TM1, tech.DRAWING), trans), own_region(cell, (TM2, tech.DRAWING), trans))
        if not trans.is_ortho() or trans.is_mag():
            raise SpiralCheckError(f"the spiral at {placed.where} is placed at {trans.angle:g} degrees and "
                                   f"magnification {trans.mag:g}, which the check does not measure")
        if len(placed.pins) != 2:
            raise SpiralCheckError(f"the spiral at {placed.where} has {len(placed.pins)} lead pins, not two")
        found.append(placed)
    marker = layout.find_layer(*tech.IND)
    if marker is not None and not top.shapes(marker).is_empty():
        raise SpiralCheckError(f"{top.name} holds an IND marker of its own, outside any spiral instance")
    return found


def intervals(region, box):
    """[(left, right)] of the separate pieces of region inside box, by x."""
    return sorted((piece.bbox().left, piece.bbox().right) for piece in (region & db.Region(box)).merged().each())


def facing(placed):
    """The rotation that turns the spiral so that its leads point down."""
    centre = placed.marker.bbox().center()
    x = sum(pin.center().x for pin in placed.pins) / 2 - centre.x
    y = sum(pin.center().y for pin in placed.pins) / 2 - centre.y
    side = ("down" if y < 0 else "up") if abs(y) > abs(x) else ("left" if x < 0 else "right")
    return UPRIGHT[side]


def measure(placed, metal, dbu):
    """Reads the spiral on a line across its side flats, level with the middle of the outer flat on the right,
    and on a line across its leads, level with their pins. metal is the TopMetal2 of the whole top cell."""
    upright = facing(placed)
    own = placed.tm2.transformed(upright)
    if own.is_empty():
        raise SpiralCheckError(f"the spiral at {placed.where} holds no TopMetal2")
    area = placed.marker.transformed(upright).bbox()
    right = own.bbox().right
    flat = [y for edge in own.edges().each() if edge.p1.x == right and edge.p2.x == right
            for y in (edge.p1.y, edge.p2.y)]
    if not flat:
        raise SpiralCheckError(f"the spiral at {placed.where} has no upright outer flat of TopMetal2")
    middle = (min(flat) + max(flat)) // 2
    pieces = intervals(metal.transformed(upright), db.Box(area.left, middle, area.right, middle + 1))
    axis = area.center().x
    left = [piece for piece in pieces if piece[0] + piece[1] < 2 * axis]
    right = [piece for piece in pieces if piece[0] + piece[1] >= 2 * axis]
    if not left or not right:
        raise SpiralCheckError(f"the spiral at {placed.where} has no TopMetal2 on both sides of its axis")
    if len(left) != len(right):
        raise SpiralCheckError(f"the spiral at {placed.where} crosses its middle line {len(left)} times left of "
                               f"its axis and {len(right)} times right of it")
    widths = [(high - low) * dbu for low, high in pieces]
    spaces = [(following[0] - previous[1]) * dbu - spiral.PITCH_EXTRA
              for side in (left, right) for previous, following in zip(side, side[1:])]
    diameter = (right[0][0] - left[-1][1]) * dbu

    level = round(sum(pin.transformed(upright).center().y for pin in placed.pins) / 2)
    leads = intervals((placed.tm1 + placed.tm2).transformed(upright),
                      db.Box(area.left, level, area.right, level + 1))
    if len(leads) != 2:
        raise SpiralCheckError(f"the spiral at {placed.where} has {len(leads)} strips of top metal at its pins, "
                               "not two leads")
    widths += [(high - low) * dbu for low, high in leads]
    if len(right) == 1:
        # one turn leaves no gap between windings, and the PCell then draws its two leads s apart
        spaces.append((leads[1][0] - leads[0][1]) * dbu)
    return Measured(len(right), [round(value, 6) for value in widths], [round(value, 6) for value in spaces],
                    round(diameter, 6))


def claimants(placed, pieces, top, dbu):
    """Names of the devices whose generator metal touches a pin of the spiral."""
    metals = {name: top.layout().find_layer(tech.metal(name).layer, tech.DRAWING) for name in ("TopMetal1",
                                                                                              "TopMetal2")}
    names = set()
    for piece in pieces:
        if piece["kind"] != "device" or piece["layer"] not in metals:
            continue
        if not any(touches(piece["box"], (pin.left, pin.bottom, pin.right, pin.top)) for pin in placed.pins):
            continue
        index = metals[piece["layer"]]
        drawn = db.Region(top.shapes(index)) if index is not None else db.Region()
        box = db.Box(*piece["box"])
        if drawn.interacting(db.Region(box)).is_empty() or not (db.Region(box) - drawn).is_empty():
            scaled = ", ".join(f"{value * dbu:g}" for value in piece["box"])
            raise SpiralCheckError(f"the routing file puts {piece['device']} metal at ({scaled}), which "
                                   f"{top.name} does not hold")
        names.add(piece.get("device"))
    return names


def compare(name, drawn, device):
    """[(quantity, drawn, netlist, unit)] of every quantity that lies a whole grid step or more off the
    netlist's; for the widths and spacings the strip furthest off is given."""
    wanted = {"turns": device.value("nr_r"), **{key: round(device.value(key) * 1e6, 9) for key in ("w", "s", "d")}}
    found = {"turns": [drawn.turns], "w": drawn.widths, "s": drawn.spaces, "d": [drawn.diameter]}
    failures = []
    for key, quantity, unit in QUANTITIES:
        if not found[key]:
            raise SpiralCheckError(f"{name}: no {quantity} could be measured")
        worst = max(found[key], key=lambda value: abs(value - wanted[key]))
        off = abs(worst - wanted[key])
        if (key == "turns" and worst != wanted[key]) or (key != "turns" and round(off, 6) >= LIMIT):
            failures.append((quantity, worst, wanted[key], unit))
    return failures


def check(gds, cell, netlist_path, routing_path):
    """[(name, Measured, failures)] of every spiral of the netlist, in the netlist's order."""
    try:
        subckt = netlist.read(netlist_path, cell)
    except OSError as error:
        raise SpiralCheckError(f"no netlist {netlist_path}: {error.strerror}") from None
    except NetlistError as error:
        raise SpiralCheckError(f"{netlist_path}: {error}") from None
    devices = {name: device for name, device in subckt.devices.items() if device.model == "inductor"}

    try:
        layout, top = read_layout(gds, cell)
        data = read_routing(routing_path, cell)
    except TrunkError as error:
        raise SpiralCheckError(str(error)) from None
    if round(data["dbu"] / layout.dbu, 9) != 1:
        raise SpiralCheckError(f"the routing file is in units of {data['dbu']} um, the layout in {layout.dbu} um")
    spirals = drawn_spirals(layout, top)
    if not devices and not spirals:
        raise SpiralCheckError(f"{cell} holds no spiral in the netlist or the layout")

    claimed, unclaimed = {}, []
    for placed in spirals:
        names = claimants(placed, data["pieces"], top, layout.dbu)
        if len(names) > 1:
            raise SpiralCheckError(f"the spiral at {placed.where} is claimed by {', '.join(sorted(names))}")
        name = next(iter(names), None)
        if name not in devices:
            unclaimed.append(f"{placed.where}" + (f" (placed for {name})" if name else ""))
        elif name in claimed:
            raise SpiralCheckError(f"{name} is claimed by the spirals at {claimed[name].where} and {placed.where}")
        else:
            claimed[name] = placed
    if unclaimed:
        raise SpiralCheckError(f"no spiral of the netlist claims the drawn spiral at {', '.join(unclaimed)}")
    missing = [name for name in devices if name not in claimed]
    if missing:
        raise SpiralCheckError(f"the netlist's {', '.join(missing)} {'is' if len(missing) == 1 else 'are'} "
                               f"missing from {gds}")

    index = layout.find_layer(TM2, tech.DRAWING)
    metal = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    results = []
    for name, device in devices.items():
        drawn = measure(claimed[name], metal, layout.dbu)
        results.append((name, drawn, compare(name, drawn, device)))
    return results


def spread(values):
    low, high = min(values), max(values)
    return f"{low:.3f}" if round(high - low, 6) == 0 else f"{low:.3f} to {high:.3f}"


def value_text(value, unit):
    return f"{value:g}" if not unit else f"{value:.3f}{unit}"


def main(arguments=None):
    args, routing = layout_arguments("Turns, width, spacing and inner diameter of every drawn spiral against its "
                                     "instance in the schematic netlist.", arguments)
    try:
        results = check(args.gds, args.cell, args.netlist, routing)
    except SpiralCheckError as error:
        print(f"spiral_check.py: {args.cell}: {error}", file=sys.stderr)
        return 1

    for name, drawn, failures in results:
        print(f"{name}: {drawn.turns} turn{'s' if drawn.turns != 1 else ''}, w {spread(drawn.widths)} um, "
              f"s {spread(drawn.spaces)} um, d {drawn.diameter:.3f} um, {'fail' if failures else 'pass'}")
    failed = [(name, failure) for name, _, failures in results for failure in failures]
    for name, (quantity, drawn, wanted, unit) in failed:
        print(f"spiral_check.py: {args.cell}: {name} {quantity}: drawn {value_text(drawn, unit)}, netlist "
              f"{value_text(wanted, unit)}", file=sys.stderr)
    if failed:
        names = sorted({name for name, _ in failed})
        print(f"spiral check of {args.cell} fails on {', '.join(names)}", file=sys.stderr)
        return 1
    print(f"spiral check of {args.cell} passes, {len(results)} spirals drawn as the netlist within {LIMIT:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
