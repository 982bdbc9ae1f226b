import math
from dataclasses import dataclass, replace

import gdstk

from .cell import Box, Capacitor, Cell, DrawError
from . import tech

R = tech.rule


class RouteError(DrawError):
    pass


@dataclass
class Placement:
    name: str        # instance name
    cell: Cell       # a drawn primitive
    x: int           # nm offset of the primitive's origin
    y: int


# LAYERS AND RULES
METALS = ("met1", "met2", "met3", "met4")
PAIRS = (("met2", "met3"), ("met3", "met4"))     # strap layers, lower first
STRAP_WIDTH = {"met2": 230, "met3": 300, "met4": 300}
SPACING = {
    "met1": R("met1.2"), "met2": R("m2.2"), "met3": R("met3.2"), "met4": R("met4.2"),
    "via": R("via.2"), "via2": R("via2.2"), "via3": R("via3.2"),
}
AREA = {"met1": R("met1.6"), "met2": R("m2.6"), "met3": R("met3.6"), "met4": R("met4.4a")}

# Via above each metal: its size, then the enclosure by the metal below and
# by the metal above, each as (all sides, two opposite sides).
CUTS = {
    "met1": ("via", R("via.1a"), (R("via.4a"), R("via.5a")), (R("m2.4"), R("m2.5"))),
    "met2": ("via2", R("via2.1a"), (R("via2.4"), R("via2.4a")), (R("met3.4"), R("met3.4"))),
    "met3": ("via3", R("via3.1"), (R("via3.4"), R("via3.5")), (R("met4.3"), R("met4.3"))),
}
VIAS = tuple(cut[0] for cut in CUTS.values())

# MIM clearances
CAPM_TO_MET3 = R("capm.11")                    # met3 of any net but the MIM's bottom plate
CAPM_TO_MET2 = 140                             # met2 of any net
CAPM_TO_CUT = {"via": R("capm.8"), "via2": R("capm.5"), "via3": R("capm.5")}

DIRECTIONS = ((0, -1), (0, 1), (-1, 0), (1, 0))


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str = None
    owner: str = ""
    kind: str = ""     # pad, strap or cut, for route shapes


@dataclass(frozen=True)
class Pin:
    member: str        # INSTANCE.PORT
    layer: str
    box: Box
    outward: tuple     # from the primitive's centre to the pin's centre
    extent: Box        # of the placed primitive
    used: tuple = ()   # landings of connections already planned at this pin


# GEOMETRY
def separation(a, b):
    """Largest per-axis gap between two boxes; negative when they overlap with positive area."""
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def connected(a, b):
    """True where two boxes overlap or share an edge of positive length."""
    across = min(a.x1, b.x1) - max(a.x0, b.x0)
    up = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (across > 0 and up >= 0) or (across >= 0 and up > 0)


def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def moved(box, dx, dy):
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


def centred(point, size):
    width, height = size
    return Box(point[0] - width // 2, point[1] - height // 2, point[0] + width // 2, point[1] + height // 2)


def microns(box):
    return f"({box.x0 / 1000:g}, {box.y0 / 1000:g})-({box.x1 / 1000:g}, {box.y1 / 1000:g}) um"


def up_to_step(value):
    step = 2 * tech.GRID
    return -(-value // step) * step


def pad_size(metal, cuts, axis):
    """Width and height of a pad on metal holding the cuts above the metals in cuts.

    The two-sided enclosure is taken on the ends along axis, the direction of
    the strap that meets the pad. A pad short of the metal's minimum area is
    grown to a square.
    """
    along = across = 0
    for below in cuts:
        _, size, lower, upper = CUTS[below]
        sides, ends = lower if below == metal else upper
        along = max(along, size + 2 * ends)
        across = max(across, size + 2 * sides)
    along, across = up_to_step(along), up_to_step(across)
    if along * across < AREA[metal]:
        side = up_to_step(math.isqrt(AREA[metal] - 1) + 1)
        along, across = max(along, side), max(across, side)
    return (along, across) if axis == "x" else (across, along)


def cuts_at(metal, low, high):
    """Vias that a stack from metal low to metal high lands on metal."""
    index = METALS.index(metal)
    cuts = []
    if index > METALS.index(low):
        cuts.append(METALS[index - 1])
    if index < METALS.index(high):
        cuts.append(metal)
    return cuts


def stack(point, start, end, net, axis, end_axis=None):
    """Pads and cuts at point joining metal start to metal end, in order from start.

    Every pad lies along axis except the one on metal end, which lies along
    end_axis where it is given.
    """
    low, high = sorted((start, end), key=METALS.index)
    if low == high:
        return []
    owner = f"route of {net}"
    span = list(METALS[METALS.index(low):METALS.index(high) + 1])
    if start != low:
        span.reverse()
    shapes = []
    for index, metal in enumerate(span):
        direction = end_axis if metal == end and end_axis else axis
        size = pad_size(metal, cuts_at(metal, low, high), direction)
        shapes.append(Shape(metal, centred(point, size), net, owner, "pad"))
        if index + 1 < len(span):
            below = min(metal, span[index + 1], key=METALS.index)
            via, cut = CUTS[below][:2]
            shapes.append(Shape(via, centred(point, (cut, cut)), net, owner, "cut"))
    return shapes


def strap(layer, start, end, net):
    half = STRAP_WIDTH[layer] // 2
    box = Box(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
              max(start[0], end[0]) + half, max(start[1], end[1]) + half)
    return Shape(layer, box, net, f"route of {net}", "strap")


# LANDING POSITIONS
def slide(low, high, length, sign):
    """Centre of a pad of the given length moved as far as it goes toward sign along one axis.

    A pad that fits the pin stays inside it at that end. A longer pad keeps
    its far edge on the pin's far edge, so that it covers the pin and
    overhangs toward sign.
    """
    half = length // 2
    if length <= high - low:
        return high - half if sign > 0 else low + half
    return low + half if sign > 0 else high - half


def landings(pin, size):
    """Pad centres on a pin, in the order tried.

    A landing already used at the pin comes first, because a second via stack
    beside it would break the via spacing. Then come the pin's centre and the
    pad moved to each side, outward sides first.
    """
    x, y = pin.box.center
    points = list(pin.used)
    if (x, y) not in points:
        points.append((x, y))
    order = sorted(DIRECTIONS, key=lambda d: -(d[0] * pin.outward[0] + d[1] * pin.outward[1]))
    for ux, uy in order:
        if ux:
            point = (slide(pin.box.x0, pin.box.x1, size[0], ux), y)
        else:
            point = (x, slide(pin.box.y0, pin.box.y1, size[1], uy))
        if point not in points:
            points.append(point)
    return points


def landing_size(pin, layer, axis):
    """Size of what lands on the pin's layer for a strap on layer along axis."""
    if pin.layer == layer:
        return (STRAP_WIDTH[layer], STRAP_WIDTH[layer])
    low, high = sorted((pin.layer, layer), key=METALS.index)
    return pad_size(pin.layer, cuts_at(pin.layer, low, high), axis)


def middle(low, high):
    return (low + high) // (2 * tech.GRID) * tech.GRID


# CANDIDATES
# The pads of the stack at each end lie along the strap that meets them, or
# else across it. A pin beside a ring has room for the pad one way only.
ACROSS = {"x": "y", "y": "x"}
TRACK_MARGIN = 600   # primitive extent to a detour track; clears a met3 pad at met3.2
TRACK_STEP = 1000    # track to track; keeps their corner pads met3.2 apart
TRACKS = 4           # on each side of the two primitives
DETOUR_LANDINGS = 3  # tried at each end of a detour
SHORT_PIN = 1000     # longest met1 pin whose stack space is kept for its own net


def pad_directions(first, last):
    """Pad directions at both ends: along the straps that meet them first, then across."""
    return ((first, last), (ACROSS[first], last), (first, ACROSS[last]), (ACROSS[first], ACROSS[last]))


def leg_axis(start, end):
    return "x" if start[1] == end[1] else "y"


def straight(a, b, net):
    """Single straps where the two pins share a column or a row."""
    columns = (max(a.box.x0, b.box.x0), min(a.box.x1, b.box.x1))
    rows = (max(a.box.y0, b.box.y0), min(a.box.y1, b.box.y1))
    for layer in ("met2", "met3", "met4"):
        for axis, shared in (("y", columns), ("x", rows)):
            if shared[1] <= shared[0]:
                continue
            line = middle(*shared)
            for ends in pad_directions(axis, axis):
                for start in landings(a, landing_size(a, layer, ends[0])):
                    for end in landings(b, landing_size(b, layer, ends[1])):
                        if axis == "y":
                            start, end = (line, start[1]), (line, end[1])
                        else:
                            start, end = (start[0], line), (end[0], line)
                        if start != end:
                            yield route(a, b, net, [start, end], [layer], ends)


def bends(a, b, net):
    """L routes, nearest landings first.

    Each pair of landings is tried on both layer pairs, with either layer
    first, with either corner and with the end pads in both directions.
    """
    choices = [(first, second) for lower, upper in PAIRS for first, second in ((lower, upper), (upper, lower))]
    count = 5 + max(len(a.used), len(b.used))
    pairs = sorted(((i, j) for i in range(count) for j in range(count)), key=lambda pair: (sum(pair), pair))
    for i, j in pairs:
        for first, second in choices:
            for axis in ("x", "y"):
                for ends in pad_directions(axis, ACROSS[axis]):
                    starts = landings(a, landing_size(a, first, ends[0]))
                    finishes = landings(b, landing_size(b, second, ends[1]))
                    if i >= len(starts) or j >= len(finishes):
                        continue
                    start, end = starts[i], finishes[j]
                    if start[0] == end[0] or start[1] == end[1]:
                        continue
                    corner = (end[0], start[1]) if axis == "x" else (start[0], end[1])
                    yield route(a, b, net, [start, corner, end], [first, second], ends)


def detours(a, b, net):
    """Three straps: out from both pins to a track beyond both primitives, and along it.

    The tracks are rows above and below and columns left and right of the two
    primitives, shortest detour first. The two outer straps share a layer and
    the track takes the layer next to it.
    """
    extent = a.extent.union(b.extent)
    (ax, ay), (bx, by) = a.box.center, b.box.center
    tracks = []
    for step in range(TRACKS):
        offset = TRACK_MARGIN + step * TRACK_STEP
        tracks += [("y", extent.y1 + offset), ("y", extent.y0 - offset),
                   ("x", extent.x0 - offset), ("x", extent.x1 + offset)]
    tracks.sort(key=lambda track: abs(track[1] - (ay if track[0] == "y" else ax))
                + abs(track[1] - (by if track[0] == "y" else bx)))
    choices = [(outer, inner) for lower, upper in PAIRS for outer, inner in ((lower, upper), (upper, lower))]
    for axis, track in tracks:
        for outer, inner in choices:
            for ends in pad_directions(axis, axis):
                starts = landings(a, landing_size(a, outer, ends[0]))[:DETOUR_LANDINGS]
                finishes = landings(b, landing_size(b, outer, ends[1]))[:DETOUR_LANDINGS]
                for start in starts:
                    for end in finishes:
                        if axis == "y":
                            corners = [(start[0], track), (end[0], track)]
                        else:
                            corners = [(track, start[1]), (track, end[1])]
                        if corners[0] == corners[1]:
                            continue
                        yield route(a, b, net, [start, *corners, end], [outer, inner, outer], ends)


def route(a, b, net, points, layers, ends):
    """Landing points, shapes of one connection: stack at a, the straps with a stack at each corner, stack at b.

    points holds the landings and the corners in order, layers the layer of
    each strap and ends the direction of the pads at a and at b.
    """
    shapes = stack(points[0], a.layer, layers[0], net, ends[0])
    for index, layer in enumerate(layers):
        start, end = points[index], points[index + 1]
        if index:
            shapes += stack(start, layers[index - 1], layer, net, leg_axis(points[index - 1], start),
                            leg_axis(start, end))
        shapes.append(strap(layer, start, end, net))
    shapes += stack(points[-1], layers[-1], b.layer, net, ends[1])
    return points[0], points[-1], shapes


def candidates(a, b, net):
    yield from straight(a, b, net)
    yield from bends(a, b, net)
    yield from detours(a, b, net)


# LEGALITY
class Board:
    """Every shape placed so far, by layer, and the MIM top plates."""

    def __init__(self):
        self.shapes = {}
        self.plates = []     # capm shapes, net set to the MIM's bottom-plate net
        self.reserved = []   # metal over the pins of nets not yet routed

    def add(self, shape):
        self.shapes.setdefault(shape.layer, []).append(shape)

    def release(self, net):
        self.reserved = [shape for shape in self.reserved if shape.net != net]

    def blocker(self, shape, extra=()):
        """First shape that forbids placing shape, or None."""
        space = SPACING[shape.layer]
        others = self.shapes.get(shape.layer, [])
        for other in [*others, *(item for item in extra if item.layer == shape.layer)]:
            gap = separation(shape.box, other.box)
            if gap >= space:
                continue
            if shape.layer in VIAS:
                if other.net == shape.net and other.box == shape.box:
                    continue
                return other
            if other.net is not None and other.net == shape.net and gap < 0:
                continue
            return other
        for other in self.reserved:
            if other.layer == shape.layer and other.net != shape.net and separation(shape.box, other.box) < space:
                return other
        for plate in self.plates:
            gap = separation(shape.box, plate.box)
            if shape.layer == "met3" and shape.net != plate.net and gap < CAPM_TO_MET3:
                return plate
            if shape.layer == "met2" and gap < CAPM_TO_MET2:
                return plate
            if shape.layer in CAPM_TO_CUT and gap < CAPM_TO_CUT[shape.layer]:
                if shape.layer != "via" and inside(shape.box, plate.box):
                    continue
                return plate
        return None

    def check(self, shapes):
        """(shape, blocker) of the first shape that cannot be placed, or None."""
        for index, shape in enumerate(shapes):
            found = self.blocker(shape, shapes[:index])
            if found:
                return shape, found
        return None


# PRIMITIVES
def member_nets(placements, nets):
    """Net of every INSTANCE.PORT, each port of every placement in exactly one net."""
    instances = {}
    for placement in placements:
        if placement.name in instances:
            raise RouteError(f"instance {placement.name} is placed twice")
        if placement.x % tech.GRID or placement.y % tech.GRID:
            raise RouteError(f"{placement.name} is placed off the {tech.GRID} nm grid")
        instances[placement.name] = placement
    found = {}
    for net, members in nets.items():
        if not members:
            raise RouteError(f"net {net} lists no port")
        for member in members:
            instance, _, port = member.partition(".")
            if instance not in instances:
                raise RouteError(f"{member} in net {net}: no instance {instance}")
            if port not in instances[instance].cell.port_names():
                raise RouteError(f"{member} in net {net}: {instance} has no port {port}")
            if member in found:
                raise RouteError(f"{member} is listed twice, in net {found[member]} and in net {net}")
            found[member] = net
    for placement in placements:
        for port in placement.cell.port_names():
            if f"{placement.name}.{port}" not in found:
                raise RouteError(f"{placement.name}.{port} is in no net")
    return found


def primitive_shapes(placement, found):
    """Shapes of one placed primitive with the net of each metal that is joined to a pin."""
    cell, dx, dy = placement.cell, placement.x, placement.y
    nets = {port: found[f"{placement.name}.{port}"] for port in cell.port_names()}
    boxes = {layer: [moved(box, dx, dy) for box in cell.boxes.get(layer, [])]
             for layer in METALS + VIAS + ("capm",)}
    owned = {layer: [None] * len(boxes[layer]) for layer in METALS}

    # PIN NETS
    for port in cell.ports:
        pin = moved(port.box, dx, dy)
        for index, box in enumerate(boxes.get(port.layer, [])):
            if owned[port.layer][index] is None and separation(box, pin) < 0:
                owned[port.layer][index] = nets[port.name]

    # MIM BOTTOM PLATES
    # A plate that no pin reaches takes the bottom net of the primitive's one
    # capacitor.
    bottoms = [device.nets[1] for device in cell.devices
               if isinstance(device, Capacitor) and device.nets[1] in nets]
    for plate in boxes["capm"]:
        for index, box in enumerate(boxes["met3"]):
            if owned["met3"][index] is None and separation(box, plate) < 0 and len(bottoms) == 1:
                owned["met3"][index] = nets[bottoms[0]]

    # NETS ALONG JOINED METAL
    for layer in METALS:
        changed = True
        while changed:
            changed = False
            for index, box in enumerate(boxes[layer]):
                if owned[layer][index] is not None:
                    continue
                for other, net in zip(boxes[layer], owned[layer]):
                    if net is not None and connected(box, other):
                        owned[layer][index] = net
                        changed = True
                        break

    shapes = []
    for layer in METALS:
        shapes += [Shape(layer, box, net, placement.name) for box, net in zip(boxes[layer], owned[layer])]
    for layer in VIAS:
        shapes += [Shape(layer, box, None, placement.name) for box in boxes[layer]]
    plates = []
    for plate in boxes["capm"]:
        net = next((owner for box, owner in zip(boxes["met3"], owned["met3"])
                    if owner is not None and inside(plate, box)), None)
        plates.append(Shape("capm", plate, net, placement.name))
    return shapes, plates


def pins(placement, found):
    cell = placement.cell
    extent = cell.extent(*cell.boxes)
    cx, cy = extent.center
    result = {}
    for port in cell.ports:
        member = f"{placement.name}.{port.name}"
        if member in result:
            continue
        box = moved(port.box, placement.x, placement.y)
        x, y = port.box.center
        result[member] = Pin(member, port.layer, box, (x - cx, y - cy), moved(extent, placement.x, placement.y))
    return result


def flat_devices(placement, found):
    nets = {port: found[f"{placement.name}.{port}"] for port in placement.cell.port_names()}
    devices = []
    for device in placement.cell.devices:
        mapped = tuple(nets.get(net, f"{placement.name}_{net}") for net in device.nets)
        devices.append(replace(device, name=f"{placement.name}_{device.name}", nets=mapped))
    return devices


# ROUTED CELL
def routed_cell(name, placements, nets, kit=None):
    """Place the primitives and join the ports of every net as a chain, in listed order.

    Every connection is planned before anything is drawn, so that a refused
    cell draws nothing.
    """
    if kit is None:
        cell = Cell(name)
    else:
        cell = Cell(name, kit=tech.kit(kit) if isinstance(kit, str) else kit)
    found = member_nets(placements, nets)
    names = {}
    for placement in placements:
        if placement.cell.name == name:
            raise RouteError(f"{placement.name}: its cell has the routed cell's name {name}")
        if names.setdefault(placement.cell.name, placement.cell) is not placement.cell:
            raise RouteError(f"{placement.name}: another placed cell is named {placement.cell.name} too")

    # SHAPES ALREADY THERE
    board = Board()
    pin_of = {}
    for placement in placements:
        shapes, plates = primitive_shapes(placement, found)
        for shape in shapes:
            board.add(shape)
        board.plates += plates
        pin_of.update(pins(placement, found))

    # PIN ACCESS
    # The met2 and met3 over every short met1 pin are kept free of other nets
    # until the pin's own net is routed. Without it, an early strap that
    # passes over a later net's pin leaves that pin no room for its stack. A
    # long pin (a ring side) is left open, because it can be reached further
    # along.
    for member, pin in pin_of.items():
        if pin.layer == "met1" and max(pin.box.width, pin.box.height) <= SHORT_PIN:
            for layer in ("met2", "met3"):
                board.reserved.append(Shape(layer, pin.box, found[member], member))

    # PLAN
    planned = []
    landed = {}
    for net, members in nets.items():
        board.release(net)
        for start, end in zip(members, members[1:]):
            a = replace(pin_of[start], used=tuple(landed.get(start, ())))
            b = replace(pin_of[end], used=tuple(landed.get(end, ())))
            first = None
            for start_point, end_point, shapes in candidates(a, b, net):
                refusal = board.check(shapes)
                if refusal is None:
                    break
                first = first or refusal
            else:
                if first is None:
                    raise RouteError(f"cannot join {start} to {end}: no candidate route")
                shape, blocker = first
                raise RouteError(f"cannot join {start} to {end}: {shape.layer} {shape.kind} blocked by "
                                 f"{blocker.layer} of {blocker.owner} at {microns(blocker.box)}")
            for shape in shapes:
                board.add(shape)
            planned += shapes
            landed.setdefault(start, []).append(start_point)
            landed.setdefault(end, []).append(end_point)

    # DRAW
    for placement in placements:
        cell.gds.add(gdstk.Reference(placement.cell.gds, (placement.x / 1000, placement.y / 1000)))
        cell.devices += flat_devices(placement, found)
    drawn = set()
    for shape in planned:
        if (shape.layer, shape.box) not in drawn:
            drawn.add((shape.layer, shape.box))
            cell.add(shape.layer, shape.box)
    for net, members in nets.items():
        pin = pin_of[members[0]]
        cell.add(pin.layer, pin.box)
        cell.port(net, pin.layer, pin.box)
    return cell
