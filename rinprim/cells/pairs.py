import math
from dataclasses import dataclass
from fractions import Fraction

from .cell import Box, Device, DrawError
from .geometry import cut_row
from .devices import (BUS_GAP, CUT, GATE_CONTACT_GAP, HALF_CUT, MODELS, column_width, draw_column,
                      draw_diffusion, draw_strap, strips, tie_dummy)
from . import tech

R = tech.rule
D = tech.DRAWING
SOURCE = "S"
DUMMY = "d"
VIA = R("via.1a")
HALF_VIA = VIA // 2
VIA_PAD = VIA + 2 * max(R("via.5a"), R("m2.5"))   # met1 landing and met2 bus height
BUS_PITCH = VIA_PAD + R("m2.2")
BUS_START = R("met1.5") + R("m2.2")                # gate contact to the first met2 bus
SOURCE_BUS = 1000
SWAP = str.maketrans("AB", "BA")


@dataclass(frozen=True)
class Member:
    name: str
    drain: str
    gate: str
    fingers: int


# FINGER PATTERNS
def interdigitated(fingers):
    """One row of ABBA, repeated."""
    return ["ABBA" * (fingers // 2)]


def common_centroid(fingers):
    """Two rows, ABBA over BAAB, each holding half of every device."""
    row = ("ABBA" * fingers)[:fingers]
    return [row, row.translate(SWAP)]


PATTERNS = {"interdigitated": interdigitated, "common_centroid": common_centroid}


def symmetric_row(counts):
    """One row that is its own mirror image, for devices of the given finger counts, or None.

    Fingers pair up around a drain column, so a row is a run of two-finger units
    with, where needed, one finger of a single device at each end. A row reads the
    same both ways when at most one device has an odd number of units, which then
    sits at the middle. Each device's units are spread evenly over the half row,
    so that a reference of several units sees the same source drop along the
    row as its outputs.
    """
    for ends in [None] + list(counts):
        rest = dict(counts)
        if ends:
            if rest[ends] < 2:
                continue
            rest[ends] -= 2
        if any(count % 2 for count in rest.values()):
            continue
        units = {letter: count // 2 for letter, count in rest.items()}
        odd = [letter for letter, count in units.items() if count % 2]
        if len(odd) > 1:
            continue
        half = {letter: count // 2 for letter, count in units.items()}
        places = sorted((Fraction(2 * index + 1, 2 * number), order, letter)
                        for order, (letter, number) in enumerate(half.items()) for index in range(number))
        left = [letter * 2 for _, _, letter in places]
        middle = odd[0] * 2 if odd else ""
        side = "".join(left)
        return (ends or "") + side + middle + side[::-1] + (ends or "")
    return None


def mirror_row(counts):
    """The symmetric row of the given finger counts.

    A set that has none is refused with the smallest set of the same ratios
    that has one. Four times any set has one, because every device then has an
    even number of units.
    """
    row = symmetric_row(counts)
    if row:
        return row
    sizes = ", ".join(str(count) for count in counts.values())
    least = {letter: count // math.gcd(*counts.values()) for letter, count in counts.items()}
    scaled = next(factor for factor in (1, 2, 3, 4)
                  if symmetric_row({letter: factor * count for letter, count in least.items()}))
    drawn = ", ".join(str(scaled * count) for count in least.values())
    raise DrawError(f"no symmetric row holds devices of {sizes} fingers; {drawn} fingers draw the same ratios")


def smallest_reference(ratios):
    """Fewest reference fingers that draw the ratios in one symmetric row."""
    for reference in range(1, 5):
        counts = {"A": reference, **{f"OUT{index}": ratio * reference for index, ratio in enumerate(ratios)}}
        if symmetric_row(counts):
            return reference


def mirror_fingers(values):
    """Finger counts of a mirror's reference and of each output."""
    if values.get("outputs"):
        return values["reference"], tuple(values["outputs"])
    reference = values.get("reference") or smallest_reference(values["ratios"])
    return reference, tuple(ratio * reference for ratio in values["ratios"])


# COLUMN NETS
def column_nets(slots, members):
    """Net of every column of a row, left to right.

    Each conducting finger has the common source on one side and its own drain
    on the other, and a dummy has one net on both sides.
    """
    first = next((slot for slot in slots if slot != DUMMY), None)
    if first is None:
        raise DrawError(f"row {slots} has no conducting finger")
    for start in (SOURCE, members[first].drain):
        nets = [start]
        for slot in slots:
            left = nets[-1]
            if slot == DUMMY:
                nets.append(left)
                continue
            sides = (SOURCE, members[slot].drain)
            if left not in sides:
                break
            nets.append(sides[1] if left == SOURCE else SOURCE)
        else:
            return nets
    raise DrawError(f"row {slots}: fingers of two devices would share a drain column")


# FRAMES
class Frame:
    """Draws into a cell in axes moved up by base, and mirrored about it when flip is set."""

    def __init__(self, cell, base=0, flip=False):
        self.cell, self.base, self.flip = cell, base, flip
        self.name = cell.name

    def place(self, box):
        if self.flip:
            return Box(box.x0, self.base - box.y1, box.x1, self.base - box.y0)
        return Box(box.x0, self.base + box.y0, box.x1, self.base + box.y1)

    def add(self, layer, box):
        self.cell.add(layer, self.place(box))
        return box


def landing(frame, x, y):
    """Via from a met1 stub up to a met2 bus; returns the met1 pad."""
    frame.add("via", Box(x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA))
    half = VIA_PAD // 2
    return frame.add("met1", Box(x - half, y - half, x + half, y + half))


# ONE ROW
def draw_row(frame, kind, w, l, slots, members, buses):
    """Draw one row of fingers with its source bus below and its met2 buses above.

    Returns the source bus and each met2 bus by net, in the frame's axes. Every
    bus runs between the outermost stubs that land on it, and nothing of the
    buses is drawn yet, so that a caller can lengthen them.
    """
    real = [slot for slot in slots if slot != DUMMY]
    count = strips(l, len(real))
    sd_width = column_width(count)
    pitch = l + sd_width
    middle = l // (2 * tech.GRID) * tech.GRID
    nets = column_nets(slots, members)
    centers = [index * pitch + sd_width // 2 for index in range(len(slots) + 1)]
    gate_y0 = w + GATE_CONTACT_GAP
    gate_y1 = gate_y0 + CUT
    bus_y = {net: gate_y1 + BUS_START + index * BUS_PITCH + VIA_PAD // 2 for index, net in enumerate(buses)}
    spans = {}

    def land(x, net):
        pad = landing(frame, x, bus_y[net])
        low, high = spans.get(net, (pad.x0, pad.x1))
        spans[net] = (min(low, pad.x0), max(high, pad.x1))
        return pad

    # DIFFUSION AND IMPLANTS
    draw_diffusion(frame, kind, Box(0, 0, len(slots) * pitch + sd_width, w))

    # SOURCE AND DRAIN COLUMNS
    # The cut rule is one for the whole row, because a column between two
    # conducting fingers carries both, whichever device they belong to.
    li_columns, straps = {}, {}
    for index, x in enumerate(centers):
        li_columns[index] = draw_column(frame, x, count, w)
        beside = slots[max(index - 1, 0):index + 1]
        if beside.strip(DUMMY):
            straps[index] = draw_strap(frame, x, li_columns[index])

    # GATES
    contacts = []
    for slot, member in enumerate(slots):
        if member == DUMMY:
            continue
        x0 = slot * pitch + sd_width
        x = x0 + middle
        frame.add("poly", Box(x0, -R("poly.8"), x0 + l, gate_y1 + R("licon.8a")))
        contacts.append(frame.add("licon1", Box(x - HALF_CUT, gate_y0, x + HALF_CUT, gate_y1)))
        frame.add("li1", Box(x - HALF_CUT, gate_y0 - R("li.5"), x + HALF_CUT, gate_y1 + R("li.5") + 10))
        frame.add("mcon", Box(x - HALF_CUT, gate_y0, x + HALF_CUT, gate_y1))
        net = members[member].gate
        pad = land(x, net)
        half = D["met1_width"] // 2
        frame.add("met1", Box(x - half, gate_y0 - R("met1.5"), x + half, pad.y0))
    frame.add("npc", contacts[0].union(contacts[-1]).grow(D["npc_over_contact"]))

    # DUMMY FINGERS
    for slot, member in enumerate(slots):
        if member != DUMMY:
            continue
        pad_y0 = tie_dummy(frame, slot * pitch + sd_width, l, centers[slot], centers[slot + 1], w)
        for index in (slot, slot + 1):
            li_columns[index] = Box(li_columns[index].x0, pad_y0, li_columns[index].x1, li_columns[index].y1)
    for li in li_columns.values():
        frame.add("li1", li)

    # STRAPS
    source_bus = None
    for index, strap in straps.items():
        if nets[index] == SOURCE:
            bus = Box(strap.x0, -BUS_GAP - SOURCE_BUS, strap.x1, -BUS_GAP)
            source_bus = bus if source_bus is None else source_bus.union(bus)
            frame.add("met1", Box(strap.x0, bus.y0, strap.x1, strap.y1))
        else:
            pad = land(centers[index], nets[index])
            frame.add("met1", Box(strap.x0, strap.y0, strap.x1, pad.y0))

    if source_bus.width < VIA_PAD:
        source_bus = source_bus.grow((VIA_PAD - source_bus.width + 2 * tech.GRID - 1) // (2 * tech.GRID) * tech.GRID, 0)

    # SOURCE STRAP
    # A mirror of large ratio carries milliamperes along its source bus at the
    # deck's bias, so the bus is 1 um wide on met1 and again on met2.
    frame.add("met2", source_bus)
    middle_y = (source_bus.y0 + source_bus.y1) // 2
    cut_row(frame, "via", middle_y, source_bus.x0 + R("via.5a"), source_bus.x1 - R("via.5a"), VIA, R("via.2"))

    half = VIA_PAD // 2
    lines = {net: Box(low, bus_y[net] - half, high, bus_y[net] + half) for net, (low, high) in spans.items()}
    return source_bus, lines


# MATCHED CELLS
def draw_matched(cell, kind, w, l, rows, members, buses, left, right, body):
    """Draw one row, or two with the second mirrored above the first, and join them.

    With two rows each row keeps its own set of met2 buses, and the two sets
    meet between the rows. A met1 joiner beyond the rows ties each net's two
    buses, nets of left on the left side and of right on the right. The two
    source buses are tied on both sides, so that both rows see the same source
    resistance.
    """
    frames = [Frame(cell)]
    source, lines = draw_row(frames[0], kind, w, l, DUMMY + rows[0] + DUMMY, members, buses)
    sources, sets = [source], [lines]
    if len(rows) > 1:
        top = max(box.y1 for box in lines.values())
        frames.append(Frame(cell, top * 2 + R("m2.2"), flip=True))
        # The second row takes its buses in the first row's order with A and
        # B exchanged, which gives both drains the same neighbours.
        swapped = [bus.translate(SWAP) for bus in buses]
        source, lines = draw_row(frames[1], kind, w, l, DUMMY + rows[1] + DUMMY, members, swapped)
        sources.append(source)
        sets.append(lines)
        join_rows(cell, frames, sources, sets, left, right)
    else:
        for net, line in lines.items():
            cell.add("met2", line)
        cell.add("met1", source)

    # PORTS
    placed = [{net: frames[0].place(line) for net, line in sets[0].items()}]
    for member in members.values():
        if member.drain not in [port.name for port in cell.ports]:
            cell.port(member.drain, "met2", placed[0][member.drain])
    for member in members.values():
        if member.gate not in [port.name for port in cell.ports]:
            cell.port(member.gate, "met2", placed[0][member.gate])
    cell.port(SOURCE, "met1", frames[0].place(sources[0]))
    for member in members.values():
        cell.devices.append(Device(member.name, MODELS[kind], (member.drain, member.gate, SOURCE, body),
                                   w, l, member.fingers))


def join_rows(cell, frames, sources, sets, left, right):
    placed = [{net: frame.place(line) for net, line in lines.items()} for frame, lines in zip(frames, sets)]
    placed_sources = [frame.place(source) for frame, source in zip(frames, sources)]
    edge_left = min(cell.extent("met1").x0, *(line.x0 for lines in placed for line in lines.values()))
    edge_right = max(cell.extent("met1").x1, *(line.x1 for lines in placed for line in lines.values()))
    step = VIA_PAD + R("met1.2")
    half = VIA_PAD // 2

    # BUS JOINERS
    lines = [dict(set_) for set_ in placed]
    for side, nets in ((-1, left), (1, right)):
        for order, net in enumerate(nets):
            edge = edge_left if side < 0 else edge_right
            x = edge + side * (R("met1.2") + half + order * step)
            low, high = placed[0][net], placed[1][net]
            frame = Frame(cell)
            pads = [landing(frame, x, (line.y0 + line.y1) // 2) for line in (low, high)]
            cell.add("met1", pads[0].union(pads[1]))
            for set_ in lines:
                set_[net] = set_[net].union(Box(x - half, set_[net].y0, x + half, set_[net].y1))
    for set_ in lines:
        for line in set_.values():
            cell.add("met2", line)

    # SOURCE JOINERS
    width = SOURCE_BUS
    outer = max(len(left), len(right))
    x_left = edge_left - R("met1.2") - outer * step - width
    x_right = edge_right + R("met1.2") + outer * step
    low, high = placed_sources
    for x in (x_left, x_right):
        cell.add("met1", Box(x, low.y0, x + width, high.y1))
    for source in placed_sources:
        cell.add("met1", Box(x_left, source.y0, x_right + width, source.y1))


# FAMILIES
def draw_pair(cell, kind, w, l, fingers, pattern, body):
    if fingers % 2:
        raise DrawError(f"{cell.name}: a pair needs an even number of fingers per device, not {fingers}")
    members = {"A": Member("MA", "DA", "GA", fingers), "B": Member("MB", "DB", "GB", fingers)}
    draw_matched(cell, kind, w, l, PATTERNS[pattern](fingers), members,
                 ["GA", "GB", "DA", "DB"], ["DA", "GA"], ["DB", "GB"], body)


def draw_mirror(cell, kind, w, l, reference, outputs, body):
    letters = "ABCDEFGH"
    if len(outputs) >= len(letters):
        raise DrawError(f"{cell.name}: at most {len(letters) - 1} outputs")
    members = {"A": Member("MREF", "REF", "REF", reference)}
    for index, fingers in enumerate(outputs, 1):
        members[letters[index]] = Member(f"MOUT{index}", f"OUT{index}", "REF", fingers)
    try:
        row = mirror_row({letter: member.fingers for letter, member in members.items()})
    except DrawError as error:
        raise DrawError(f"{cell.name}: {error}") from None
    buses = [member.drain for member in members.values()]
    draw_matched(cell, kind, w, l, [row], members, buses, [], [], body)
