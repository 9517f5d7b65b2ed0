import tomllib
from dataclasses import dataclass, field

from . import tech

ANCHORS = {"sw": (0, 0), "s": (0.5, 0), "se": (1, 0), "w": (0, 0.5), "c": (0.5, 0.5), "e": (1, 0.5),
           "nw": (0, 1), "n": (0.5, 1), "ne": (1, 1)}
# x' = a x + b y, y' = c x + d y, as KLayout names the eight orientations
ORIENTS = {"r0": (1, 0, 0, 1), "r90": (0, -1, 1, 0), "r180": (-1, 0, 0, -1), "r270": (0, 1, -1, 0),
           "m0": (1, 0, 0, -1), "m45": (0, 1, 1, 0), "m90": (-1, 0, 0, 1), "m135": (0, -1, -1, 0)}
KEYS = {"die", "device", "net"}
DEVICE_KEYS = {"at", "anchor", "orient"}
NET_KEYS = {"layer", "width", "path", "paths", "stub_layer", "stub_width", "stub", "lanes"}
STUB_KEYS = {"width", "layer"}
LANE_KEYS = {"layer", "width", "path", "paths"}


class FloorplanError(ValueError):
    pass


@dataclass
class Placement:
    device: str
    at: tuple
    anchor: str = "sw"
    orient: str = "r0"


@dataclass
class Trunk:
    net: str
    layer: str
    width: float
    paths: list
    stub_layer: str
    stub_width: float
    stubs: dict = field(default_factory=dict)
    lanes: list = field(default_factory=list)

    def segments(self):
        return [segment for points in self.paths for segment in zip(points, points[1:])]

    def stub(self, device):
        """(layer, width) of the stub from a terminal of device."""
        own = self.stubs.get(device, {})
        return own.get("layer", self.stub_layer), own.get("width", self.stub_width)


@dataclass
class Floorplan:
    die: tuple
    placements: dict
    trunks: dict


def on_grid(value, what, double=False):
    step = tech.GRID * (2 if double else 1)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FloorplanError(f"{what} is not a number: {value!r}")
    if abs(value / step - round(value / step)) > 1e-6:
        raise FloorplanError(f"{what} = {value} is off the {step * 1000:g} nm grid")
    return round(float(value), 6)


def point(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise FloorplanError(f"{what} is not a point [x, y]: {value!r}")
    return on_grid(value[0], what + " x"), on_grid(value[1], what + " y")


def unknown(table, allowed, what):
    extra = sorted(set(table) - allowed)
    if extra:
        raise FloorplanError(f"{what} has the unknown key {extra[0]!r}")


def layer(name, what):
    try:
        return tech.metal(name).name
    except KeyError as error:
        raise FloorplanError(f"{what}: {error.args[0]}") from None


def width(value, layer_name, what):
    value = on_grid(value, what, double=True)
    least = tech.metal(layer_name).width
    if value < least:
        raise FloorplanError(f"{what} = {value} is under the {layer_name} minimum of {least}")
    return value


def polyline(run, what):
    if not isinstance(run, list) or len(run) < 2:
        raise FloorplanError(f"{what} needs at least two points")
    points = [point(value, f"{what} point {index}") for index, value in enumerate(run)]
    for index, (start, end) in enumerate(zip(points, points[1:])):
        if start == end or (start[0] != end[0] and start[1] != end[1]):
            raise FloorplanError(f"{what}: segment {index} is not a horizontal or vertical run")
    return points


def runs(table, what):
    """The layer and the paths of a trunk or a lane."""
    for key in ("layer", "width"):
        if key not in table:
            raise FloorplanError(f"{what} has no {key}")
    if ("path" in table) == ("paths" in table):
        raise FloorplanError(f"{what} needs a path or a list of paths, and not both")
    layer_name = layer(table["layer"], what)
    found = [table["path"]] if "path" in table else table["paths"]
    if not isinstance(found, list) or not found:
        raise FloorplanError(f"{what}: paths is not a list of paths")
    return layer_name, [polyline(run, f"{what} path {number}") for number, run in enumerate(found)]


def trunk(net, table):
    what = f"net {net}"
    if not isinstance(table, dict):
        raise FloorplanError(f"{what} is not a table")
    unknown(table, NET_KEYS, what)
    layer_name, paths = runs(table, what)
    stub_layer = layer(table.get("stub_layer", layer_name), what)
    stub_width = width(table.get("stub_width", table["width"]), stub_layer, f"{what} stub_width")
    stubs = {}
    for device, own in table.get("stub", {}).items():
        if not isinstance(own, dict):
            raise FloorplanError(f"{what} stub {device} is not a table")
        unknown(own, STUB_KEYS, f"{what} stub {device}")
        entry = {}
        if "layer" in own:
            entry["layer"] = layer(own["layer"], f"{what} stub {device}")
        if "width" in own:
            entry["width"] = width(own["width"], entry.get("layer", stub_layer), f"{what} stub {device} width")
        stubs[device] = entry
    lanes = []
    found = table.get("lanes", [])
    if not isinstance(found, list):
        raise FloorplanError(f"{what}: lanes is not a list of tables")
    for number, own in enumerate(found):
        where = f"{what} lane {number}"
        if not isinstance(own, dict):
            raise FloorplanError(f"{where} is not a table")
        unknown(own, LANE_KEYS, where)
        lane_layer, lane_paths = runs(own, where)
        if lane_layer == layer_name:
            raise FloorplanError(f"{where} is on the trunk's own layer {layer_name}; make it a path of the trunk")
        lanes.append(Trunk(net, lane_layer, width(own["width"], lane_layer, f"{where} width"), lane_paths, stub_layer,
                           stub_width, stubs))
    return Trunk(net, layer_name, width(table["width"], layer_name, f"{what} width"), paths, stub_layer,
                 stub_width, stubs, lanes)


def placement(device, table):
    what = f"device {device}"
    if not isinstance(table, dict):
        raise FloorplanError(f"{what} is not a table")
    unknown(table, DEVICE_KEYS, what)
    if "at" not in table:
        raise FloorplanError(f"{what} has no position (at)")
    anchor = str(table.get("anchor", "sw")).lower()
    orient = str(table.get("orient", "r0")).lower()
    if anchor not in ANCHORS:
        raise FloorplanError(f"{what}: the anchor {anchor!r} is not one of {', '.join(ANCHORS)}")
    if orient not in ORIENTS:
        raise FloorplanError(f"{what}: the orientation {orient!r} is not one of {', '.join(ORIENTS)}")
    return Placement(device, point(table["at"], f"{what} at"), anchor, orient)


def parse(data):
    unknown(data, KEYS, "the floorplan")
    die = data.get("die")
    if not isinstance(die, dict) or "size" not in die:
        raise FloorplanError("the floorplan has no [die] size")
    unknown(die, {"size"}, "die")
    size = point(die["size"], "die size")
    if min(size) <= 0:
        raise FloorplanError("the die size must be positive")
    placements = {name: placement(name, table) for name, table in data.get("device", {}).items()}
    trunks = {name: trunk(name, table) for name, table in data.get("net", {}).items()}
    return Floorplan(size, placements, trunks)


def load(path):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{path}: {error}") from None
    return parse(data)


def check(plan, subckt, routed):
    """Holds the floorplan to the netlist: every device placed, a trunk for each routed net and for nothing else."""
    nets = set(subckt.nets())
    for name in plan.placements:
        if name not in subckt.devices:
            raise FloorplanError(f"the floorplan places {name}, which {subckt.name} does not hold")
    for name in subckt.devices:
        if name not in plan.placements:
            raise FloorplanError(f"{name} of {subckt.name} has no place in the floorplan")
    for net, trunk_ in plan.trunks.items():
        if net not in nets:
            raise FloorplanError(f"the floorplan has a trunk for {net}, which is no net of {subckt.name}")
        for device in trunk_.stubs:
            if device not in subckt.devices or net not in subckt.devices[device].nets.values():
                raise FloorplanError(f"net {net} sets a stub for {device}, which has no terminal on {net}")
    for net in routed:
        if net not in plan.trunks:
            raise FloorplanError(f"net {net} has no trunk in the floorplan")
