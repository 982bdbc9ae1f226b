from .cell import Box, Device
from .devices import (BUS_GAP, CUT, GATE_CONTACT_GAP, GATE_PAD, HALF_CUT, MODELS, column_width, draw_column,
                      draw_diffusion, draw_strap)
from . import tech

R = tech.rule
D = tech.DRAWING
END_PAD = 400        # met1 pad of each end, large enough to land a via on


def draw_resistor(cell, kind, w, l, units, nets=("A", "G", "B", "BULK")):
    """Draw a resistor transistor of total gate length l as units equal gates in series.

    The units share one diffusion, and each inner column is contacted on li1
    alone, so that it is a node of the stack and nothing else. The two end
    columns are strapped on met1 to a pad below the diffusion, end A on the
    left and end B on the right. The gates are joined by a poly bar above the
    diffusion, contacted over every gate, with the gate pad above column A.
    """
    a, gate, b, body = nets
    unit = l // units
    sd_width = column_width(1)
    pitch = unit + sd_width
    middle = unit // (2 * tech.GRID) * tech.GRID
    centers = [index * pitch + sd_width // 2 for index in range(units + 1)]

    # DIFFUSION AND IMPLANTS
    draw_diffusion(cell, kind, Box(0, 0, units * pitch + sd_width, w))

    # COLUMNS
    ends = {}
    for index, x in enumerate(centers):
        li = draw_column(cell, x, 1, w)
        cell.add("li1", li)
        if index in (0, units):
            ends[index] = draw_strap(cell, x, li)

    # GATES AND GATE BAR
    gate_y0 = w + GATE_CONTACT_GAP
    gate_y1 = gate_y0 + CUT
    bar = cell.add("poly", Box(sd_width, gate_y0 - R("licon.8a"), units * pitch, gate_y1 + R("licon.8a")))
    for index in range(units):
        x0 = index * pitch + sd_width
        cell.add("poly", Box(x0, -R("poly.8"), x0 + unit, bar.y0))
        cell.add("licon1", Box(x0 + middle - HALF_CUT, gate_y0, x0 + middle + HALF_CUT, gate_y1))
    first = sd_width + middle - HALF_CUT
    last = (units - 1) * pitch + sd_width + middle + HALF_CUT
    cell.add("npc", Box(first, gate_y0, last, gate_y1).grow(D["npc_over_contact"]))
    tap_x = centers[0]
    cell.add("li1", Box(tap_x - HALF_CUT, gate_y0, last + R("li.5"), gate_y1))
    cell.add("mcon", Box(tap_x - HALF_CUT, gate_y0, tap_x + HALF_CUT, gate_y1))
    pad_center = (gate_y0 + gate_y1) // 2
    gate_pad = cell.add("met1", Box(tap_x - GATE_PAD[0] // 2, pad_center - GATE_PAD[1] // 2,
                                    tap_x + GATE_PAD[0] // 2, pad_center + GATE_PAD[1] // 2))

    # END PADS
    pads = {}
    for index, strap in ends.items():
        x = centers[index]
        pad = cell.add("met1", Box(x - END_PAD // 2, -BUS_GAP - END_PAD, x + END_PAD // 2, -BUS_GAP))
        cell.add("met1", Box(strap.x0, pad.y1 - tech.GRID, strap.x1, strap.y1))
        pads[index] = pad

    # PORTS
    cell.port(a, "met1", pads[0])
    cell.port(gate, "met1", gate_pad)
    cell.port(b, "met1", pads[units])
    inner = [f"n{index}" for index in range(1, units)]
    chain = [a] + inner + [b]
    for index in range(units):
        cell.devices.append(Device(f"M{index + 1}", MODELS[kind], (chain[index], gate, chain[index + 1], body),
                                   w, unit, 1))
