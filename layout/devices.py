import math
from dataclasses import dataclass, field

import pya

from . import route, tech

LIBRARY = "SG13_dev"
MOS_TAB = 3.0
RING_MARGIN = MOS_TAB + 1.0
RING_WIDTH = 1.0
GATE_PAD = 1.2
BUS = 2.0
# one Via1 column on each drain strip, so V1.b holds and not the array spacing
VIA1_PITCH = tech.CUTS[0].size + 0.22
METAL1_AREA = 0.09
PLATE_TAB, PLATE_CLEAR = 4.0, 1.5
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}
# the NWell that the ntap1 PCell draws around its Activ
WELL_MARGIN = 0.24


class DeviceError(ValueError):
    pass


@dataclass
class Drawn:
    """A device in its own frame (um): the PCell instances, the shapes the generator adds for it with the net
    of each, its pins, its extent, the area that routing must keep out of and, for a spiral, the pin of each lead
    with its net."""
    name: str
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    extent: tuple = None
    keepout: list = field(default_factory=list)
    leads: list = field(default_factory=list)

    def add(self, layer, box, net):
        self.shapes.append((layer, box, net))

    def pin(self, terminal, layer, box, direction, depth=MOS_TAB, clear=0.0):
        self.pins.setdefault(terminal, []).append(
            route.Pin(self.name, terminal, layer, box, route.DIRECTIONS[direction], depth, clear))


def variant(layout, pcell, params):
    cell = layout.create_cell(pcell, LIBRARY, params)
    if cell is None:
        raise DeviceError(f"the kit library {LIBRARY} has no PCell {pcell}; is KLAYOUT_PATH set to the kit?")
    return cell


def boxes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    found = [shape.dbbox() for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()]
    return sorted(((box.left, box.bottom, box.right, box.top) for box in found), key=lambda box: (box[0], box[1]))


def texts(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.dtext.x, shape.dtext.y) for shape in cell.each_shape(index) if shape.is_text()]


def merged_box(found):
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


def grow(box, margin):
    return box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin


def metal1():
    return (tech.metal("Metal1").layer, tech.DRAWING)


def metal2():
    return (tech.metal("Metal2").layer, tech.DRAWING)


def mos(layout, device):
    pcell = device.kind.pcell
    cell = variant(layout, pcell, device.pcell_params())
    drawn = Drawn(device.name, [(cell, (0.0, 0.0))])
    nets = device.nets
    # the pmos PCell draws its first strip and gate twice
    strips = sorted(set(boxes(cell, metal1())), key=lambda box: (box[0], box[1]))
    fingers = sorted(set(boxes(cell, tech.GATPOLY)), key=lambda box: (box[0], box[1]))
    activ = merged_box(boxes(cell, tech.ACTIV))
    if len(strips) != len(fingers) + 1 or not fingers:
        raise DeviceError(f"{device.name}: the {pcell} PCell drew {len(fingers)} gates and {len(strips)} strips")
    sources, drains = strips[0::2], strips[1::2]
    top = max(finger[3] for finger in fingers)

    # gate strap above the channel, contacted on every finger
    drawn.add(tech.GATPOLY, (fingers[0][0] - 0.1, top, fingers[-1][2] + 0.1, top + 0.5), nets["g"])
    for finger in fingers:
        middle = tech.snap((finger[0] + finger[2]) / 2)
        drawn.add(tech.CONT, (middle - 0.08, top + 0.17, middle + 0.08, top + 0.33), None)
    gate = (activ[0] - GATE_PAD, top + 0.12, activ[2] + GATE_PAD, top + 0.52)
    drawn.add(metal1(), gate, nets["g"])
    drawn.pin("g", "Metal1", (gate[0], gate[1], gate[0] + 0.5, gate[3]), "left")
    drawn.pin("g", "Metal1", (gate[2] - 0.5, gate[1], gate[2], gate[3]), "right")

    # sources down to a bar below the channel
    bar_top = activ[1] - 0.3
    for strip in sources:
        drawn.add(metal1(), (strip[0], bar_top, strip[2], strip[1] + 0.01), nets["s"])
    source = (sources[0][0], bar_top - BUS, sources[-1][2], bar_top)
    drawn.add(metal1(), source, nets["s"])
    drawn.pin("s", "Metal1", source, "down")

    # drains up through Metal2 over the gate strap to a bus
    bus_bottom = gate[3] + 0.5
    finger_width = activ[3] - activ[1]
    size = tech.CUTS[0].size
    # a finger too narrow for the column's margins still takes one Via1, centred on its contact
    count = max(1, int((finger_width - 2 * 0.1 + VIA1_PITCH - size) / VIA1_PITCH + route.EPSILON))
    first = tech.snap(activ[1] + (finger_width - (count * VIA1_PITCH - (VIA1_PITCH - size))) / 2)
    last = first + (count - 1) * VIA1_PITCH + size
    for strip in drains:
        middle = tech.snap((strip[0] + strip[2]) / 2)
        # the PCell strips are only as wide as a contact, so widen them under the Via1 column, and where the strip
        # is short carry it past the column's ends (V1.c1) and to the least Metal1 area (M1.d)
        low, high = min(strip[1], tech.snap(first - 0.05)), max(strip[3], tech.snap(last + 0.05))
        short = METAL1_AREA / 0.26 - (high - low)
        if short > 0:
            extra = math.ceil(short / 2 / tech.GRID - route.EPSILON) * tech.GRID
            low, high = tech.snap(low - extra), tech.snap(high + extra)
        drawn.add(metal1(), (middle - 0.13, low, middle + 0.13, high), nets["d"])
        for row in range(count):
            bottom = tech.snap(first + row * VIA1_PITCH)
            drawn.add((tech.CUTS[0].layer, tech.DRAWING), (middle - size / 2, bottom, middle + size / 2, bottom + size),
                      None)
        drawn.add(metal2(), (middle - 0.13, first - 0.05, middle + 0.13, bus_bottom), nets["d"])
    drain = (drains[0][0], bus_bottom, drains[-1][2], bus_bottom + BUS)
    if len(drains) == 1:
        # a lone strip is narrower than Metal2 may be (M2.a), so its bus takes the width of the riser
        middle = tech.snap((drains[0][0] + drains[0][2]) / 2)
        drain = (middle - 0.13, bus_bottom, middle + 0.13, bus_bottom + BUS)
    drawn.add(metal2(), drain, nets["d"])
    drawn.pin("d", "Metal2", drain, "up")

    # ring of ptap1 bars in the substrate, or of ntap1 bars in the NWell of a pmos
    core = (gate[0], source[1], gate[2], drain[3])
    inner = grow(core, RING_MARGIN)
    outer = grow(inner, RING_WIDTH)
    bars = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    tap_cell = TAPS[pcell]
    for bar in bars:
        tap = variant(layout, tap_cell, {"w": f"{bar[2] - bar[0]:.6g}u", "l": f"{bar[3] - bar[1]:.6g}u"})
        drawn.instances.append((tap, (bar[0], bar[1])))
    edge = 0.08
    sides = {"down": (outer[0] + edge, outer[1] + edge, outer[2] - edge, inner[1] - edge),
             "up": (outer[0] + edge, inner[3] + edge, outer[2] - edge, outer[3] - edge),
             "left": (outer[0] + edge, outer[1] + edge, inner[0] - edge, outer[3] - edge),
             "right": (inner[2] + edge, outer[1] + edge, outer[2] - edge, outer[3] - edge)}
    for direction, box in sides.items():
        drawn.add(metal1(), box, nets["b"])
        drawn.pin("b", "Metal1", box, direction)
    drawn.extent = outer
    if pcell == "pmos":
        # one well under the device and the ring, level with the wells that the ntap1 bars draw
        well = grow(outer, WELL_MARGIN)
        drawn.add(tech.NWELL, well, None)
        drawn.extent = well
    return drawn


def inductor(layout, device):
    params = device.pcell_params()
    cell = variant(layout, "inductor2", params)
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

    # the PCell draws a spiral under its minimum diameter at that minimum, silently and off the grid
    width, space, diameter = (device.value(name) * 1e6 for name in ("w", "s", "d"))
    least = inductor_minD(width, space, params["nr_r"], 0.01)
    if diameter < least - 1e-6:
        raise DeviceError(f"{device.name}: d = {diameter:g} um is under the inductor2 minimum of {least:g} um for "
                          f"{params['nr_r']} turns of w = {width:g} um, s = {space:g} um, so the PCell would draw "
                          "another spiral")
    drawn = Drawn(device.name, [(cell, (0.0, 0.0))])
    marker = merged_box(boxes(cell, tech.IND))
    leads = {name: (x, y) for name, x, y in texts(cell, (tech.IND[0], tech.TEXT))}
    pads = boxes(cell, (tech.IND[0], tech.PIN))
    for terminal, name in (("plus", "LA"), ("minus", "LB")):
        if name not in leads:
            raise DeviceError(f"{device.name}: the inductor2 PCell has no lead {name}")
        x, y = leads[name]
        pad = next((box for box in pads if box[0] <= x <= box[2] and box[1] <= y <= box[3]), None)
        if pad is None:
            raise DeviceError(f"{device.name}: no pin under the lead {name}")
        lead = (pad[0], pad[1], pad[2], marker[1])
        drawn.add((tech.metal("TopMetal1").layer, tech.DRAWING), lead, device.nets[terminal])
        drawn.pin(terminal, "TopMetal1", lead, "down")
        drawn.leads.append((name, pad, device.nets[terminal]))
    drawn.extent = merged_box([marker] + pads)
    drawn.keepout.append(marker)
    return drawn


def cmim(layout, device):
    cell = variant(layout, "cmim", device.pcell_params())
    drawn = Drawn(device.name, [(cell, (0.0, 0.0))])
    top = merged_box(boxes(cell, (tech.metal("TopMetal1").layer, tech.DRAWING)))
    bottom = merged_box(boxes(cell, (tech.metal("Metal5").layer, tech.DRAWING)))
    drawn.add((tech.metal("TopMetal1").layer, tech.DRAWING), top, device.nets["plus"])
    drawn.add((tech.metal("Metal5").layer, tech.DRAWING), bottom, device.nets["minus"])
    for terminal, layer, box in (("plus", "TopMetal1", top), ("minus", "Metal5", bottom)):
        for direction in route.DIRECTIONS:
            drawn.pin(terminal, layer, box, direction, PLATE_TAB, PLATE_CLEAR)
    drawn.extent = bottom
    return drawn


def resistor(layout, device):
    pcell = device.kind.pcell
    cell = variant(layout, pcell, device.pcell_params())
    drawn = Drawn(device.name, [(cell, (0.0, 0.0))])
    pads = sorted(boxes(cell, metal1()), key=lambda box: box[1])
    if len(pads) != 2:
        raise DeviceError(f"{device.name}: the {pcell} PCell drew {len(pads)} contact heads, not two")
    for terminal, pad, direction in (("plus", pads[0], "down"), ("minus", pads[1], "up")):
        drawn.add(metal1(), pad, device.nets[terminal])
        drawn.pin(terminal, "Metal1", pad, direction)
    bounds = cell.dbbox()
    drawn.extent = (bounds.left, bounds.bottom, bounds.right, bounds.top)
    return drawn


BUILDERS = {"nmos": mos, "pmos": mos, "inductor2": inductor, "cmim": cmim, "rppd": resistor,
            "rhigh": resistor, "rsil": resistor}


def build(layout, device):
    return BUILDERS[device.kind.pcell](layout, device)
