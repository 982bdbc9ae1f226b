from .cell import Box, DrawError
from .geometry import cut_column, cut_row
from . import tech

R = tech.rule
D = tech.DRAWING
CUT = tech.rule("licon.1")
HALF_CUT = CUT // 2
TAP_WIDTH = CUT + 2 * 60
MET1_WIDTH = D["met1_width"]
CORNER_CONTACT = 60 + R("li.5")                  # li.5 and licon.7 at the ring's corners
CORNER_VIA = (TAP_WIDTH - MET1_WIDTH) // 2 + R("met1.5")

# Spacing from each layer inside the ring to the ring's tap
CLEARANCE = {
    "ptap": {"diff": R("diff/tap.15b"), "poly": R("poly.5")},
    "nwell": {"diff": R("diff/tap.3"), "poly": R("poly.5")},
}


def inner_edge(cell, kind):
    """Smallest box that the ring's tap can enclose around what the cell holds."""
    clear = CLEARANCE[kind]
    diff, poly = cell.extent("diff"), cell.extent("poly")
    if diff is None:
        raise DrawError(f"{cell.name}: a ring needs diffusion to guard")
    boxes = [diff.grow(clear["diff"])]
    if poly:
        boxes.append(poly.grow(clear["poly"]))
    npc = cell.extent("npc")
    if npc:
        boxes.append(npc.grow(R("licon.9+psdm.5a") - D["npc_over_contact"]))
    li = cell.extent("li1")
    if li:
        boxes.append(li.grow(R("li.3") - (TAP_WIDTH - CUT) // 2))
    met1 = cell.extent("met1")
    if met1:
        boxes.append(met1.grow(R("met1.2") - (TAP_WIDTH - MET1_WIDTH) // 2))
    inner = boxes[0]
    for box in boxes[1:]:
        inner = inner.union(box)
    return inner


def _sides(inner, width):
    """Four rectangles of a closed ring of the given width outside inner."""
    outer = inner.grow(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def draw_ring(cell, kind, net, inner=None):
    """Draw a ring of kind 'ptap' or 'nwell' around everything in the cell; returns its outer box."""
    inner = inner or inner_edge(cell, kind)
    outer = inner.grow(TAP_WIDTH)

    # TAP AND IMPLANT
    for side in _sides(inner, TAP_WIDTH):
        cell.add("tap", side)
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in _sides(inner.grow(-D["implant_over_diff"]), TAP_WIDTH + 2 * D["implant_over_diff"]):
        cell.add(implant, side)

    # CONTACTS, LI1 AND MET1
    li_inner = inner.grow((TAP_WIDTH - CUT) // 2)
    m1_inner = inner.grow((TAP_WIDTH - MET1_WIDTH) // 2)
    for side in _sides(li_inner, CUT):
        cell.add("li1", side)
    for side in _sides(m1_inner, MET1_WIDTH):
        cell.add("met1", side)
    mid = TAP_WIDTH // 2
    for y in (outer.y0 + mid, outer.y1 - mid):
        cut_row(cell, "licon1", y, outer.x0 + CORNER_CONTACT, outer.x1 - CORNER_CONTACT, CUT, R("licon.2"))
        cut_row(cell, "mcon", y, outer.x0 + CORNER_VIA, outer.x1 - CORNER_VIA, CUT, R("mcon.2"))
    for x in (outer.x0 + mid, outer.x1 - mid):
        low, high = inner.y0 + R("licon.2"), inner.y1 - R("licon.2")
        cut_column(cell, "licon1", x, low, high, CUT, R("licon.2"))
        cut_column(cell, "mcon", x, low, high, CUT, R("mcon.2"))

    # WELL AND THICK-OXIDE MARKER
    if kind == "nwell":
        well = cell.add("nwell", outer.grow(R("diff/tap.19")))
        cell.add("hvi", well)
    else:
        cell.add("hvi", outer.grow(D["hvi_over_tap"]))

    bottom = Box(m1_inner.x0 - MET1_WIDTH, m1_inner.y0 - MET1_WIDTH, m1_inner.x1 + MET1_WIDTH, m1_inner.y0)
    cell.port(net, "met1", bottom)
    return outer
