import math
from dataclasses import dataclass

from . import tech

DIRECTIONS = {"up": (0, 1), "down": (0, -1), "left": (-1, 0), "right": (1, 0)}
EPSILON = 1e-6


class RouteError(ValueError):
    pass


@dataclass
class Pin:
    """A terminal's metal (box in um) and the side a stub leaves it by. A layer change is made in a tab of the
    pin's metal that reaches depth beyond that side, and its cuts start clear beyond it."""
    device: str
    terminal: str
    layer: str
    box: tuple
    exit: tuple
    depth: float = 3.0
    clear: float = 0.0


@dataclass
class Stub:
    net: str
    pin: Pin
    layer: str
    width: float
    points: list
    tab: tuple = None
    cuts: tuple = None
    junction: tuple = None


def connections(subckt):
    """{net: [(device, terminal)]} of the terminals that get a stub."""
    found = {net: [] for net in subckt.nets()}
    for device in subckt.devices.values():
        for terminal in device.kind.routed():
            found[device.nets[terminal]].append((device.name, terminal))
    return found


def substrate(subckt):
    """The one net that every substrate terminal is on, or None when no device has one."""
    nets = {device.nets[terminal]: f"{device.name}.{terminal}" for device in subckt.devices.values()
            for terminal in device.kind.substrate}
    if len(nets) > 1:
        raise RouteError("substrate terminals are on more than one net (" +
                         ", ".join(f"{where} on {net}" for net, where in sorted(nets.items())) +
                         "), but the substrate is one node")
    if nets and not any(device.kind.ringed for device in subckt.devices.values()):
        raise RouteError(f"the substrate net {next(iter(nets))} has no tap ring to tie it")
    return next(iter(nets), None)


def routed(subckt):
    """The nets that are routed: those with two or more connections, a port counting as one."""
    return [net for net, ends in connections(subckt).items() if len(ends) + (net in subckt.ports) >= 2]


def path_length(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


def path_boxes(points, width):
    """Rectangles that draw a path with flat ends and full corners."""
    half = width / 2
    boxes = []
    for index, (a, b) in enumerate(zip(points, points[1:])):
        start_extension = half if index > 0 else 0.0
        end_extension = half if index < len(points) - 2 else 0.0
        if a[1] == b[1]:
            sign = 1 if b[0] > a[0] else -1
            x0, x1 = a[0] - sign * start_extension, b[0] + sign * end_extension
            boxes.append((min(x0, x1), a[1] - half, max(x0, x1), a[1] + half))
        else:
            sign = 1 if b[1] > a[1] else -1
            y0, y1 = a[1] - sign * start_extension, b[1] + sign * end_extension
            boxes.append((a[0] - half, min(y0, y1), a[0] + half, max(y0, y1)))
    return boxes


def exit_edge(pin):
    """(along, low, high): the coordinate of the exit side along the exit direction, and its span across it."""
    x0, y0, x1, y1 = pin.box
    dx, dy = pin.exit
    if dx:
        return (x1 if dx > 0 else x0), y0, y1
    return (y1 if dy > 0 else y0), x0, x1


def span(low, high, width):
    """The range of centres for a stub of width on an edge from low to high."""
    if high - low >= width:
        return low + width / 2, high - width / 2
    middle = (low + high) / 2
    return middle, middle


def trunk_boxes(trunk):
    return [box for points in trunk.paths for box in path_boxes(points, trunk.width)]


def direct(pin, trunk, width, change):
    """Stubs of no length, for a pin that the trunk already reaches: on the pin's metal the trunk touches the exit
    side, and on another metal it covers the whole tab, so that the via stack stands under the trunk."""
    along, low, high = exit_edge(pin)
    horizontal = bool(pin.exit[0])
    sign = pin.exit[0] or pin.exit[1]
    contact = width if change else min(width, high - low)
    first, last = span(low, high, contact)
    middle = (low + high) / 2
    found = []
    for box in trunk_boxes(trunk):
        near, far = (box[0], box[2]) if horizontal else (box[1], box[3])
        side_low, side_high = (box[1], box[3]) if horizontal else (box[0], box[2])
        if change:
            reach = sorted((along, along + sign * pin.depth))
            if reach[0] < near - EPSILON or reach[1] > far + EPSILON:
                continue
        elif sign > 0 and not near - EPSILON <= along < far - EPSILON:
            continue
        elif sign < 0 and not near + EPSILON < along <= far + EPSILON:
            continue
        low_end, high_end = max(side_low + contact / 2, first), min(side_high - contact / 2, last)
        if low_end > high_end + EPSILON:
            continue
        across = tech.snap(min(max(middle, low_end), high_end))
        found.append([(along, across) if horizontal else (across, along)])
    return found


def candidates(pin, trunk, width, lead, start_offset, meets=False):
    """Stub centre lines from pin to the trunk: a straight run into a crossing segment, or one bend onto a
    parallel one. A straight stub on the trunk's metal (meets) stops at the near side of the trunk."""
    along, low, high = exit_edge(pin)
    horizontal = bool(pin.exit[0])
    sign = pin.exit[0] or pin.exit[1]
    begin = along + sign * start_offset
    first, last = span(low, high, width)
    middle = (low + high) / 2
    half = width / 2

    def place(position, across):
        position, across = tech.snap(position), tech.snap(across)
        return (position, across) if horizontal else (across, position)

    found = []
    for a, b in trunk.segments():
        segment_horizontal = a[1] == b[1]
        if segment_horizontal == horizontal:
            # parallel to the exit: run out, bend, and meet it from the side
            line = a[1] if horizontal else a[0]
            stretch_low, stretch_high = sorted((a[0], b[0]) if horizontal else (a[1], b[1]))
            stretch_low, stretch_high = stretch_low + half, stretch_high - half
            if stretch_low > stretch_high + EPSILON:
                continue
            turn = min(max(begin + sign * lead, stretch_low), stretch_high)
            if (turn - begin) * sign < lead - EPSILON:
                continue
            across = min(max(line, first), last)
            if abs(across - line) < EPSILON:
                found.append([place(begin, across), place(turn, across)])
            else:
                found.append([place(begin, across), place(turn, across), place(turn, line)])
        else:
            # crossing the exit: run straight into it
            line = a[0] if horizontal else a[1]
            if (line - begin) * sign <= EPSILON:
                continue
            stretch_low, stretch_high = sorted((a[1], b[1]) if horizontal else (a[0], b[0]))
            low_end, high_end = max(stretch_low + half, first), min(stretch_high - half, last)
            if low_end > high_end + EPSILON:
                continue
            across = min(max(middle, low_end), high_end)
            end = line - sign * trunk.width / 2 if meets else line
            if (end - begin) * sign <= EPSILON:
                end = line
            found.append([place(begin, across), place(end, across)])
    return found


def stub(net, pins, trunk, layer, width):
    """The shortest stub from any of a terminal's pins to its net's trunk."""
    best = None
    meets = layer == trunk.layer
    for pin in pins:
        change = pin.layer != layer
        offset = pin.clear if change else 0.0
        lead = max(pin.depth - pin.clear, width) if change else width
        found = candidates(pin, trunk, width, lead, offset, meets)
        if meets:
            found += direct(pin, trunk, width, change)
        for points in found:
            length = path_length(points)
            if best is None or length < best[0] - EPSILON:
                best = (length, pin, points, change)
    if best is None:
        terminal = f"{pins[0].device}.{pins[0].terminal}" if pins else "a terminal"
        raise RouteError(f"net {net}: {terminal} cannot reach its trunk from any side")
    _, pin, points, change = best
    result = Stub(net, pin, layer, width, points)
    sign = pin.exit[0] or pin.exit[1]
    begin = points[0]
    if change:
        along, _, _ = exit_edge(pin)
        reach = along + sign * pin.depth
        result.tab = aligned(pin.exit, begin, along, reach, width)
        result.cuts = aligned(pin.exit, begin, along + sign * pin.clear, reach, width)
    if not meets:
        end, before = points[-1], points[-2]
        vertical = end[0] == before[0]
        result.junction = centred(end, width if vertical else trunk.width, trunk.width if vertical else width)
    return result


def reach(net, pins, trunk, layer, width):
    """The shortest stub to the trunk or to one of its lanes, and the run that it meets. The trunk wins a tie."""
    best, failure = None, None
    for run in [trunk] + trunk.lanes:
        try:
            found = stub(net, pins, run, layer, width)
        except RouteError as error:
            failure = failure or error
            continue
        if best is None or path_length(found.points) < path_length(best[0].points) - EPSILON:
            best = (found, run)
    if best is None:
        raise failure
    return best


def joint(trunk, lane):
    """The via stack that joins a lane to its trunk, a square of the lane's width on the first point of its first
    path, which must lie on the trunk."""
    point = lane.paths[0][0]
    if not any(box[0] - EPSILON <= point[0] <= box[2] + EPSILON and box[1] - EPSILON <= point[1] <= box[3] + EPSILON
               for box in trunk_boxes(trunk)):
        raise RouteError(f"net {trunk.net}: the {lane.layer} lane starts at ({point[0]:g}, {point[1]:g}), off its "
                         f"{trunk.layer} trunk")
    return centred(point, lane.width, lane.width)


def aligned(direction, begin, start, stop, width):
    """The box that runs from start to stop along direction, width wide around begin."""
    low, high = sorted((start, stop))
    if direction[0]:
        return (low, begin[1] - width / 2, high, begin[1] + width / 2)
    return (begin[0] - width / 2, low, begin[0] + width / 2, high)


def centred(point, width, height):
    return (point[0] - width / 2, point[1] - height / 2, point[0] + width / 2, point[1] + height / 2)


def slits(box, along_x, keepouts=()):
    """Slit boxes in a trunk box, none when it is narrow enough: rows along the current, evenly across its width, each
    row filled up to the keepouts that cross it with slits at most SLIT_LENGTH long."""
    x0, y0, x1, y1 = box
    low, high, start, stop = (y0, y1, x0, x1) if along_x else (x0, x1, y0, y1)
    width = high - low
    if width <= tech.SLIT_LIMIT + EPSILON:
        return []
    rows = math.ceil(width / tech.SLIT_PITCH - EPSILON)
    found = []
    for row in range(rows):
        middle = low + width * (row + 0.5) / rows
        side = (tech.snap(middle - tech.SLIT_WIDTH / 2), tech.snap(middle + tech.SLIT_WIDTH / 2))
        free = [(start + tech.SLIT_END, stop - tech.SLIT_END)]
        for area in keepouts:
            near, far, before, after = (area[1], area[3], area[0], area[2]) if along_x else area
            if near < side[1] and side[0] < far:
                free = [piece for begin, end in free for piece in ((begin, min(end, before)), (max(begin, after), end))
                        if piece[1] - piece[0] >= tech.SLIT_WIDTH - EPSILON]
        for begin, end in free:
            count = math.ceil((end - begin + tech.SLIT_BRIDGE) / (tech.SLIT_LENGTH + tech.SLIT_BRIDGE) - EPSILON)
            length = (end - begin - (count - 1) * tech.SLIT_BRIDGE) / count
            for index in range(count):
                first = begin + index * (length + tech.SLIT_BRIDGE)
                run = (tech.snap(first), tech.snap(first + length))
                found.append((run[0], side[0], run[1], side[1]) if along_x else (side[0], run[0], side[1], run[1]))
    return found


def grow(box, margin):
    return box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin


def cut_array(box, cut):
    """Cut boxes filling box with the cut's size, spacing and the larger enclosure of its two metals."""
    inset = max(cut.below, cut.above)
    x0, y0, x1, y1 = box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset
    pitch = cut.size + cut.space
    columns = int((x1 - x0 + cut.space) / pitch + EPSILON)
    rows = int((y1 - y0 + cut.space) / pitch + EPSILON)
    if columns < 1 or rows < 1:
        raise RouteError(f"{cut.name} does not fit in {box_text(box)}")
    left = tech.snap((x0 + x1 - (columns * pitch - cut.space)) / 2)
    bottom = tech.snap((y0 + y1 - (rows * pitch - cut.space)) / 2)
    return [(left + column * pitch, bottom + row * pitch, left + column * pitch + cut.size,
             bottom + row * pitch + cut.size) for column in range(columns) for row in range(rows)]


def box_text(box):
    return "(" + ", ".join(f"{value:g}" for value in box) + ")"


def transform(orient, shift, point):
    a, b, c, d = orient
    return a * point[0] + b * point[1] + shift[0], c * point[0] + d * point[1] + shift[1]


def transform_box(orient, shift, box):
    corners = [transform(orient, shift, (x, y)) for x in (box[0], box[2]) for y in (box[1], box[3])]
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    return min(xs), min(ys), max(xs), max(ys)


def transform_direction(orient, direction):
    a, b, c, d = orient
    return a * direction[0] + b * direction[1], c * direction[0] + d * direction[1]
