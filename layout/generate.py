import json
import os
import sys

import pya

# the -rd values, read before the imports below take their names
ARGUMENTS = {name: globals().get(name) for name in ("cell", "netlist", "floorplan", "out")}

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import devices, floorplan, netlist, route, tech  # noqa: E402

ORIENT_CODES = {"r0": pya.Trans.R0, "r90": pya.Trans.R90, "r180": pya.Trans.R180, "r270": pya.Trans.R270,
                "m0": pya.Trans.M0, "m45": pya.Trans.M45, "m90": pya.Trans.M90, "m135": pya.Trans.M135}


METAL_LAYERS = {metal.layer: metal.name for metal in tech.METALS}
ROUTING_KINDS = {"trunk", "stub", "tab", "landing"}


class LayoutError(ValueError):
    pass


class Placed:
    """A drawn device moved into the top cell."""

    def __init__(self, drawn, placement):
        self.drawn = drawn
        self.orient = floorplan.ORIENTS[placement.orient]
        turned = route.transform_box(self.orient, (0.0, 0.0), drawn.extent)
        fraction = floorplan.ANCHORS[placement.anchor]
        self.shift = (tech.snap(placement.at[0] - turned[0] - fraction[0] * (turned[2] - turned[0])),
                      tech.snap(placement.at[1] - turned[1] - fraction[1] * (turned[3] - turned[1])))
        self.trans = pya.DCplxTrans(pya.DTrans(ORIENT_CODES[placement.orient], pya.DVector(*self.shift)))
        self.extent = self.box(drawn.extent)
        self.pins = {terminal: [route.Pin(pin.device, pin.terminal, pin.layer, self.box(pin.box),
                                          route.transform_direction(self.orient, pin.exit), pin.depth, pin.clear)
                                for pin in pins] for terminal, pins in drawn.pins.items()}

    def box(self, box):
        return route.transform_box(self.orient, self.shift, box)


class Canvas:
    """The top cell, with the net and the kind of every metal shape that the generator draws."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.tagged = {}
        self.routing = []
        self.pieces = []
        self.stacks = []
        self.labels = []

    def index(self, layer):
        return self.layout.layer(layer[0], layer[1])

    def box(self, layer, box, net=None, kind=None, axis=None, device=None):
        shape = pya.DBox(*box)
        self.top.shapes(self.index(layer)).insert(shape)
        if layer[0] not in METAL_LAYERS or layer[1] != tech.DRAWING:
            return
        if net is not None:
            self.tagged.setdefault((layer[0], net), pya.Region()).insert(shape.to_itype(self.layout.dbu))
        if kind in ROUTING_KINDS:
            self.routing.append((layer, box, net))
        piece = {"kind": kind, "net": net, "layer": METAL_LAYERS[layer[0]], "box": self.units(box)}
        if axis:
            piece["axis"] = axis
        if device:
            piece["device"] = device
        self.pieces.append(piece)

    def units(self, box):
        return [round(value / self.layout.dbu) for value in box]

    def metal(self, name, box, net, kind, axis=None):
        self.box((tech.metal(name).layer, tech.DRAWING), box, net, kind, axis)

    def run(self, name, points, width, net, kind):
        for (a, b), box in zip(zip(points, points[1:]), route.path_boxes(points, width)):
            self.metal(name, box, net, kind, "x" if a[1] == b[1] else "y")

    def stack(self, box, lower, upper, net):
        """Every metal from lower to upper over box, with cut arrays between them. Two stubs that meet their trunk at
        one place from either side share one stack."""
        cuts = {cut.name for cut in tech.between(lower, upper)}
        if (box, net, cuts) in self.stacks:
            return
        low, high = sorted((tech.LEVEL[lower], tech.LEVEL[upper]))
        for level in range(low, high + 1):
            self.metal(tech.METALS[level].name, box, net, "landing")
        for cut in tech.between(lower, upper):
            for square in route.cut_array(box, cut):
                self.box((cut.layer, tech.DRAWING), square)
        self.pieces.append({"kind": "stack", "net": net, "lower": tech.METALS[low].name,
                            "upper": tech.METALS[high].name, "box": self.units(box)})
        self.stacks.append((box, net, cuts))

    def write(self, path, cell):
        with open(path, "w") as file:
            json.dump({"cell": cell, "dbu": self.layout.dbu, "pieces": self.pieces}, file, indent=1)
            file.write("\n")

    def text(self, layer_name, net, where):
        layer = (tech.metal(layer_name).layer, tech.TEXT)
        self.top.shapes(self.index(layer)).insert(pya.DText(net, pya.DTrans(pya.DVector(*where))))
        self.labels.append((layer_name, where))


def place_devices(layout, canvas, subckt, plan):
    placed = {}
    for name, device in subckt.devices.items():
        drawn = devices.build(layout, device)
        one = Placed(drawn, plan.placements[name])
        for cell, origin in drawn.instances:
            local = pya.DCplxTrans(pya.DVector(*origin))
            canvas.top.insert(pya.DCellInstArray(cell.cell_index(), one.trans * local))
        for layer, box, net in drawn.shapes:
            canvas.box(layer, one.box(box), net, "device", device=name)
        placed[name] = one
    return placed


def route_nets(canvas, subckt, plan, placed):
    ends = route.connections(subckt)
    labelled = {}
    for net in route.routed(subckt):
        trunk = plan.trunks[net]
        for run in [trunk] + trunk.lanes:
            for points in run.paths:
                canvas.run(run.layer, points, run.width, net, "trunk")
        for lane in trunk.lanes:
            canvas.stack(route.joint(trunk, lane), lane.layer, trunk.layer, net)
        for device, terminal in ends[net]:
            layer, width = trunk.stub(device)
            stub, run = route.reach(net, placed[device].pins[terminal], trunk, layer, width)
            canvas.run(stub.layer, stub.points, stub.width, net, "stub")
            if stub.tab:
                canvas.metal(stub.pin.layer, stub.tab, net, "tab", "x" if stub.pin.exit[0] else "y")
                canvas.stack(stub.cuts, stub.pin.layer, stub.layer, net)
            if stub.junction:
                canvas.stack(stub.junction, stub.layer, run.layer, net)
        first = route.path_boxes(trunk.paths[0][:2], trunk.width)[0]
        where = ((first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
        canvas.text(trunk.layer, net, where)
        if net in subckt.ports:
            canvas.box((tech.metal(trunk.layer).layer, tech.PIN), first)
        labelled[net] = trunk.layer
    for net, found in ends.items():
        if net in labelled:
            continue
        if not found:
            raise LayoutError(f"the port {net} reaches no device terminal")
        device, terminal = found[0]
        pin = placed[device].pins[terminal][0]
        canvas.text(pin.layer, net, ((pin.box[0] + pin.box[2]) / 2, (pin.box[1] + pin.box[3]) / 2))
        labelled[net] = pin.layer
        print(f"note: net {net} has one terminal ({device}.{terminal}) and is left unrouted")
    return labelled


def slit_trunks(canvas, subckt, plan, placed):
    """Slits in every trunk wider than its metal may be without them, clear of via stacks, labels, capacitors
    (Slt.e1) and the metal that the generator draws with a device."""
    capacitors = [route.grow(placed[name].extent, tech.SLIT_CLEAR) for name, device in subckt.devices.items()
                  if device.kind.pcell == "cmim"]
    for net in route.routed(subckt):
        for trunk in [plan.trunks[net]] + plan.trunks[net].lanes:
            if trunk.width <= tech.SLIT_LIMIT:
                continue
            metal = tech.metal(trunk.layer)
            keepouts = capacitors + [route.grow(box, tech.SLIT_CLEAR) for box, _, _ in canvas.stacks]
            keepouts += [route.grow(point + point, 2 * tech.SLIT_CLEAR) for layer, point in canvas.labels
                         if layer == trunk.layer]
            keepouts += [route.grow([value * canvas.layout.dbu for value in piece["box"]], tech.SLIT_CLEAR)
                         for piece in canvas.pieces if piece["kind"] == "device" and piece["layer"] == trunk.layer]
            for points in trunk.paths:
                for (a, b), box in zip(zip(points, points[1:]), route.path_boxes(points, trunk.width)):
                    for slit in route.slits(box, a[1] == b[1], keepouts):
                        canvas.box((metal.layer, tech.SLIT), slit)


def check_placement(plan, placed):
    """Fails on a device off the die or on a spiral's marker."""
    keepouts = [(name, one.box(box)) for name, one in placed.items() for box in one.drawn.keepout]
    for name, one in placed.items():
        if not inside(one.extent, (0.0, 0.0) + plan.die):
            raise LayoutError(f"{name} at {route.box_text(one.extent)} leaves the die")
        for other, area in keepouts:
            if other != name and overlap(one.extent, area):
                raise LayoutError(f"{name} at {route.box_text(one.extent)} stands on the marker of {other}")


def check_drawing(canvas, plan, placed):
    """Fails on shorts between the generator's own shapes, on via stacks that overlap, on top metal that touches the pin
    of a spiral lead on another net, on routing over a spiral, and on routing off the die."""
    by_layer = {}
    for (layer, net), region in canvas.tagged.items():
        by_layer.setdefault(layer, []).append((net, region.merged()))
    for layer, nets in by_layer.items():
        for index, (net, region) in enumerate(nets):
            for other, other_region in nets[index + 1:]:
                touching = region.interacting(other_region)
                if not touching.is_empty():
                    box = touching.bbox().to_dtype(canvas.layout.dbu)
                    raise LayoutError(f"{net} and {other} touch on layer {layer} near ({box.center().x:g}, "
                                      f"{box.center().y:g}); move the trunks or the devices in the floorplan")
    for index, (box, net, cuts) in enumerate(canvas.stacks):
        for other, other_net, other_cuts in canvas.stacks[index + 1:]:
            if cuts & other_cuts and overlap(box, other):
                raise LayoutError(f"via stacks of {net} at {route.box_text(box)} and of {other_net} at "
                                  f"{route.box_text(other)} overlap, and their cut arrays would not line up")
    # the kit's LVS deck joins the top metal that touches a spiral's pin to that lead
    leads = [(name, lead, one.box(pad), net) for name, one in placed.items() for lead, pad, net in one.drawn.leads]
    for layer, box, net in canvas.routing:
        if layer[0] not in (tech.metal("TopMetal1").layer, tech.metal("TopMetal2").layer):
            continue
        for name, lead, pad, lead_net in leads:
            if net != lead_net and meets(box, pad):
                raise LayoutError(f"a route of {net} on layer {layer[0]} touches the pin of lead {lead} of {name}, "
                                  f"which is on {lead_net}, at {route.box_text(box)}")
    keepouts = [(name, one.box(box)) for name, one in placed.items() for box in one.drawn.keepout]
    die = (0.0, 0.0) + plan.die
    for layer, box, net in canvas.routing:
        for name, area in keepouts:
            if overlap(box, area):
                raise LayoutError(f"a route of {net} on layer {layer[0]} runs into {name} at {route.box_text(box)}")
        if not inside(box, die):
            raise LayoutError(f"a route of {net} leaves the die at {route.box_text(box)}")


def overlap(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


def meets(box, other):
    return box[0] <= other[2] and other[0] <= box[2] and box[1] <= other[3] and other[1] <= box[3]


def inside(box, outer):
    return box[0] >= outer[0] - route.EPSILON and box[1] >= outer[1] - route.EPSILON and \
        box[2] <= outer[2] + route.EPSILON and box[3] <= outer[3] + route.EPSILON


def routing_path(out_path):
    return os.path.splitext(out_path)[0] + ".routing.json"


def generate(cell_name, netlist_path, floorplan_path, out_path):
    # a failed build must not leave an older layout behind to be signed off
    for path in (out_path, routing_path(out_path)):
        if os.path.exists(path):
            os.remove(path)
    subckt = netlist.read(netlist_path, cell_name)
    route.substrate(subckt)
    plan = floorplan.load(floorplan_path)
    floorplan.check(plan, subckt, route.routed(subckt))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(subckt.name)
    canvas = Canvas(layout, top)
    placed = place_devices(layout, canvas, subckt, plan)
    check_placement(plan, placed)
    labelled = route_nets(canvas, subckt, plan, placed)
    check_drawing(canvas, plan, placed)
    slit_trunks(canvas, subckt, plan, placed)
    canvas.box(tech.BOUNDARY, (0.0, 0.0) + plan.die)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    canvas.write(routing_path(out_path), subckt.name)
    layout.write(out_path)
    print(f"wrote {out_path}: {subckt.name}, {len(subckt.devices)} devices, {len(labelled)} nets, "
          f"die {plan.die[0]:g} x {plan.die[1]:g} um")


def main():
    arguments = ARGUMENTS
    missing = [name for name, value in arguments.items() if not value]
    if missing:
        sys.stderr.write("generate.py: give " + ", ".join(f"-rd {name}=..." for name in missing) + "\n")
        sys.exit(2)
    try:
        generate(arguments["cell"], arguments["netlist"], arguments["floorplan"], arguments["out"])
    except (OSError, netlist.NetlistError, floorplan.FloorplanError, route.RouteError, devices.DeviceError,
            LayoutError) as error:
        sys.stderr.write(f"generate.py: {error}\n")
        sys.exit(1)


main()
