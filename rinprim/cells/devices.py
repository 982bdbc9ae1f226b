from .cell import Box, Device
from .geometry import cut_column
from . import tech

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

R = tech.rule
D = tech.DRAWING
CUT = R("licon.1")
HALF_CUT = CUT // 2
SHORT_GATE = 1000                            # shorter multi-finger gates get a cut column beside each gate

# Magic reads an array of cuts at exactly licon.2 in both directions as one
# contact with a single node, which extracts higher than separate columns. The
# two columns are placed 10 nm further apart to keep them separate.
STRIP_PITCH = CUT + R("licon.2") + 10
GATE_CONTACT_GAP = 300                       # diffusion edge to gate contact; keeps met1.2 to the columns
BOTTOM_CONTACT_GAP = R("licon.9+psdm.5a")    # diffusion edge to a dummy's gate contact
BUS_GAP = 300                                # diffusion edge to the source bus
GATE_PAD = (290, 350)                        # met1 pad around the gate mcon, large enough for met1.6


def strips(l, nf):
    """Cut columns in each source and drain column.

    A column between two fingers carries the current of both. Where the gate
    is short enough for that to shift the drain current, each finger gets a
    cut column of its own beside its gate.
    """
    return 2 if nf > 1 and l < SHORT_GATE else 1


def column_width(count):
    return CUT + (count - 1) * STRIP_PITCH + 2 * R("licon.5c")


def draw_diffusion(cell, kind, box):
    diff = cell.add("diff", box)
    cell.add("nsdm" if kind == "nfet" else "psdm", diff.grow(D["implant_over_diff"]))
    if kind == "nfet":
        cell.add("hvntm", diff.grow(D["hvntm_over_diff"]))
    return diff


def strip_offsets(count):
    return [(2 * strip - count + 1) * STRIP_PITCH // 2 for strip in range(count)]


def draw_column(cell, x, count, w):
    """Cut columns of one source or drain column; returns the li1 over them, not yet drawn."""
    offsets = strip_offsets(count)
    for offset in offsets:
        contacts = cut_column(cell, "licon1", x + offset, R("licon.5c"), w - R("licon.5c"), CUT, R("licon.2"), odd=True)
    return Box(x + offsets[0] - HALF_CUT, contacts.y0 - R("li.5"), x + offsets[-1] + HALF_CUT, contacts.y1 + R("li.5"))


def draw_strap(cell, x, li):
    """mcon along a column's li1; returns the met1 strap over them, not yet drawn.

    A strap as wide as its li1 halves the drop along a wide finger, where the
    strap carries two fingers to the bus.
    """
    vias = cut_column(cell, "mcon", x, li.y0, li.y1, CUT, R("mcon.2"), odd=True)
    half = max(D["met1_width"], li.width) // 2
    return Box(x - half, vias.y0 - R("met1.5"), x + half, vias.y1 + R("met1.5"))


def tie_dummy(cell, x0, l, left, right, w):
    """Gate contact of a dummy finger below the diffusion, tied by li1 to the column centres left and right.

    Returns the lower edge of the tie, which the li1 of both columns must reach.
    """
    middle = l // (2 * tech.GRID) * tech.GRID
    pad_y1 = -BOTTOM_CONTACT_GAP
    pad_y0 = pad_y1 - CUT
    cell.add("poly", Box(x0, pad_y0 - R("licon.8a"), x0 + l, w + R("poly.8")))
    contact = cell.add("licon1", Box(x0 + middle - HALF_CUT, pad_y0, x0 + middle + HALF_CUT, pad_y1))
    cell.add("npc", contact.grow(D["npc_over_contact"]))
    cell.add("li1", Box(left - HALF_CUT, pad_y0, right + HALF_CUT, pad_y1))
    return pad_y0


def draw_mos(cell, kind, w, l, nf, dummies=False, bus_width=290, nets=("D", "G", "S", "B")):
    """Draw one transistor of nf fingers, each w by l, with its lower-left diffusion corner at 0, 0.

    The source columns are strapped to a bus below the diffusion and the drain
    columns to a bus above it. The gates are joined by a poly bar above the
    diffusion. A dummy finger at each end has its gate and outer column tied
    through li1 to the column next to it, so it carries no current.
    """
    drain, gate, source, body = nets
    count = strips(l, nf)
    sd_width = column_width(count)
    pitch = l + sd_width
    middle = l // (2 * tech.GRID) * tech.GRID
    ends = 1 if dummies else 0
    columns = nf + 1 + 2 * ends

    # DIFFUSION AND IMPLANTS
    draw_diffusion(cell, kind, Box(0, 0, (columns - 1) * pitch + sd_width, w))

    # SOURCE AND DRAIN COLUMNS
    li_columns, m1_columns = {}, {}
    centers = [index * pitch + sd_width // 2 for index in range(columns)]
    for index, x in enumerate(centers):
        li_columns[index] = draw_column(cell, x, count, w)
        outer = index < ends or index >= columns - ends
        if not outer:
            m1_columns[index] = draw_strap(cell, x, li_columns[index])

    # GATES AND GATE BAR
    real = range(ends, ends + nf)
    gate_y0 = w + GATE_CONTACT_GAP
    gate_y1 = gate_y0 + CUT
    bar = Box(ends * pitch + sd_width, gate_y0 - R("licon.8a"),
              (ends + nf - 1) * pitch + sd_width + l, gate_y1 + R("licon.8a"))
    cell.add("poly", bar)
    for finger in real:
        x0 = finger * pitch + sd_width
        cell.add("poly", Box(x0, -R("poly.8"), x0 + l, bar.y0))
        cell.add("licon1", Box(x0 + middle - HALF_CUT, gate_y0, x0 + middle + HALF_CUT, gate_y1))
    first = ends * pitch + sd_width + middle - HALF_CUT
    last = (ends + nf - 1) * pitch + sd_width + middle + HALF_CUT
    cell.add("npc", Box(first, gate_y0, last, gate_y1).grow(D["npc_over_contact"]))
    tap_x = centers[ends]
    cell.add("li1", Box(tap_x - HALF_CUT, gate_y0, last + R("li.5"), gate_y1))
    cell.add("mcon", Box(tap_x - HALF_CUT, gate_y0, tap_x + HALF_CUT, gate_y1))
    pad_center = (gate_y0 + gate_y1) // 2
    gate_pad = cell.add("met1", Box(tap_x - GATE_PAD[0] // 2, pad_center - GATE_PAD[1] // 2,
                                    tap_x + GATE_PAD[0] // 2, pad_center + GATE_PAD[1] // 2))

    # DUMMY FINGERS
    # Each dummy gate ends in a contact below the diffusion, and one li1 bar
    # there ties it to both columns beside it.
    if dummies:
        for finger in (0, columns - 2):
            pad_y0 = tie_dummy(cell, finger * pitch + sd_width, l, centers[finger], centers[finger + 1], w)
            for index in (finger, finger + 1):
                li_columns[index] = Box(li_columns[index].x0, pad_y0, li_columns[index].x1, li_columns[index].y1)
    for li in li_columns.values():
        cell.add("li1", li)

    # STRAPS AND BUSES
    sources = [index for index in m1_columns if (index - ends) % 2 == 0]
    drains = [index for index in m1_columns if (index - ends) % 2 == 1]
    source_bus = Box(m1_columns[sources[0]].x0, -BUS_GAP - bus_width, m1_columns[sources[-1]].x1, -BUS_GAP)
    drain_bus = Box(m1_columns[drains[0]].x0, gate_pad.y0, m1_columns[drains[-1]].x1, gate_pad.y0 + bus_width)
    for index in sources:
        column = m1_columns[index]
        cell.add("met1", Box(column.x0, source_bus.y0, column.x1, column.y1))
    for index in drains:
        column = m1_columns[index]
        cell.add("met1", Box(column.x0, column.y0, column.x1, drain_bus.y1))
    cell.add("met1", source_bus)
    cell.add("met1", drain_bus)

    # PORTS
    cell.port(drain, "met1", drain_bus)
    cell.port(gate, "met1", gate_pad)
    cell.port(source, "met1", source_bus)
    cell.devices.append(Device("M1", MODELS[kind], (drain, gate, source, body), w, l, nf))
