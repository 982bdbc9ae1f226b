import copy

import klayout.db as db
import pytest

from rinprim.cells import tech
from rinprim.cells.capacitors import draw_mim
from rinprim.cells.cell import Box, Capacitor, Cell, Device
from rinprim.cells.devices import draw_mos
from rinprim.cells.rings import draw_ring
from rinprim.cells.route import SPACING, Board, Placement, RouteError, Shape, moved, routed_cell

NETS = {
    "G": ["M1.G", "M2.G", "C1.TOP"],
    "D": ["M1.D", "M2.D"],
    "S": ["M1.S", "M2.S"],
    "VSS": ["M1.VSS", "M2.VSS", "C1.BOT"],
}
CUT_METALS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


@pytest.fixture
def parts():
    nfet = Cell("route_nfet")
    draw_mos(nfet, "nfet", 2000, 500, 1, nets=("D", "G", "S", "VSS"))
    draw_ring(nfet, "ptap", "VSS")
    mim = Cell("route_mim")
    draw_mim(mim, 1075, 1075)
    return nfet, mim


def placed(parts, m2=(4000, 4500), c1=(8000, 8000)):
    nfet, mim = parts
    return [Placement("M1", nfet, 0, 0), Placement("M2", nfet, *m2), Placement("C1", mim, *c1)]


def tab_cell():
    """A met2 pin of 300 by 230 nm."""
    cell = Cell("route_tab")
    pin = cell.add("met2", Box(0, 35, 300, 265))
    cell.port("A", "met2", pin)
    return cell


def wall_cell(gap):
    """met3 and met4 over the whole area, and met2 that leaves a corridor gap from the tab's row."""
    cell = Cell("route_wall")
    area = Box(-1000, -1000, 4300, 1300)
    cell.add("met3", area)
    cell.add("met4", area)
    cell.add("met2", Box(area.x0, 265 + gap, area.x1, area.y1))
    cell.add("met2", Box(area.x0, area.y0, area.x1, 35 - gap))
    return cell


# LAYOUT CHECKS
def metal_nets(path, members, placements):
    """Component of joined metal under every INSTANCE.PORT, from the written GDS.

    Metals are joined through via, via2 and via3. A via3 on a MIM's top
    plate joins met4 to the plate, not to the met3 below it.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    kit = tech.kit()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    polygons = {layer: list(region(layer).each()) for layer in ("met1", "met2", "met3", "met4")}
    parent = {(layer, index): (layer, index) for layer, found in polygons.items() for index in range(len(found))}

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    capm = region("capm")
    for via, metals in CUT_METALS.items():
        for cut in region(via).each():
            cut_region = db.Region(cut)
            layers = metals
            if via == "via3" and not cut_region.interacting(capm).is_empty():
                layers = ("met4",)
            touched = [(layer, index) for layer in layers for index, polygon in enumerate(polygons[layer])
                       if not (db.Region(polygon) & cut_region).is_empty()]
            for node in touched[1:]:
                parent[root(node)] = root(touched[0])

    offsets = {placement.name: (placement.x, placement.y, placement.cell) for placement in placements}
    found = {}
    for member in members:
        instance, _, name = member.partition(".")
        x, y, cell = offsets[instance]
        port = next(port for port in cell.ports if port.name == name)
        box = moved(port.box, x, y)
        point = db.Point((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
        index = next(index for index, polygon in enumerate(polygons[port.layer]) if polygon.inside(point))
        found[member] = root((port.layer, index))
    return found


def spacing_errors(path):
    """Pairs of edges closer than the layer's spacing, between or within merged shapes of each metal."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    kit = tech.kit()
    errors = {}
    for layer in ("met1", "met2", "met3", "met4"):
        merged = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()
        errors[layer] = merged.space_check(SPACING[layer], False, db.Metrics.Euclidian).count()
    return errors


# JOINED EXAMPLE
def test_ports_follow_the_nets(parts):
    cell = routed_cell("route_demo", placed(parts), NETS)
    assert cell.port_names() == list(NETS)
    gate = next(port for port in parts[0].ports if port.name == "G")
    assert (cell.ports[0].layer, cell.ports[0].box) == ("met1", gate.box)
    assert [reference.cell.name for reference in cell.gds.references] == ["route_nfet", "route_nfet", "route_mim"]


def test_devices_are_flattened_and_renamed(parts):
    cell = routed_cell("route_demo", placed(parts), NETS)
    assert [device.name for device in cell.devices] == ["M1_M1", "M2_M1", "C1_C1"]
    assert cell.devices[1] == Device("M2_M1", "sky130_fd_pr__nfet_g5v0d10v5", ("D", "G", "S", "VSS"), 2000, 500, 1)
    assert isinstance(cell.devices[2], Capacitor)
    assert (cell.devices[2].nets, cell.devices[2].w, cell.devices[2].l) == (("G", "VSS"), 1075, 1075)


def test_internal_nets_take_the_instance_name(parts):
    nfet, mim = parts
    nfet.devices[0].nets = ("D", "G", "n1", "VSS")
    cell = routed_cell("route_demo", placed(parts), NETS)
    assert cell.devices[0].nets == ("D", "G", "M1_n1", "VSS")


# Side by side, the gate and drain pins share a row, so one of the two nets
# is joined by a detour.
@pytest.mark.parametrize("m2, c1", [((4000, 4500), (8000, 8000)), ((8000, 0), (4500, 8000))])
def test_every_net_is_joined_and_apart(parts, tmp_path, m2, c1):
    placements = placed(parts, m2, c1)
    cell = routed_cell("route_demo", placements, NETS)
    path = tmp_path / "route_demo.gds"
    cell.write_gds(path)
    found = metal_nets(path, [member for members in NETS.values() for member in members], placements)
    for net, members in NETS.items():
        assert {found[member] for member in members} == {found[members[0]]}, net
    assert len({found[members[0]] for members in NETS.values()}) == len(NETS)
    assert spacing_errors(path) == {"met1": 0, "met2": 0, "met3": 0, "met4": 0}


# REFUSED ROUTES
def test_blocked_route_names_ports_and_blocker(parts):
    nfet, mim = parts
    wall = Cell("route_block")
    wall.add("met2", Box(-1000, -1500, 2000, 3500))
    before = (copy.deepcopy(nfet.boxes), copy.deepcopy(mim.boxes), len(nfet.gds.polygons), len(mim.gds.polygons))
    nets = {"D": NETS["D"], **NETS}
    with pytest.raises(RouteError) as error:
        routed_cell("route_demo", placed(parts) + [Placement("W1", wall, 0, 0)], nets)
    assert str(error.value).startswith("cannot join M1.D to M2.D: met2 pad blocked by met2 of W1 at "
                                       "(-1, -1.5)-(2, 3.5) um")
    assert (nfet.boxes, mim.boxes, len(nfet.gds.polygons), len(mim.gds.polygons)) == before


@pytest.mark.parametrize("change, named", [
    (lambda nets: {**nets, "D": ["M1.D", "M3.D"]}, "M3.D"),
    (lambda nets: {**nets, "D": ["M1.D", "M2.X"]}, "M2.X"),
    (lambda nets: {**nets, "S": ["M1.S"]}, "M2.S"),
    (lambda nets: {**nets, "S": ["M1.S", "M2.S", "M1.S"]}, "M1.S"),
    (lambda nets: {**nets, "X": ["M2.D"]}, "M2.D"),
])
def test_port_list_errors_name_the_port(parts, change, named):
    with pytest.raises(RouteError, match=named.replace(".", r"\.")):
        routed_cell("route_demo", placed(parts), change(NETS))


def test_unknown_kit_is_refused(parts):
    with pytest.raises(tech.KitError, match="nokit"):
        routed_cell("route_demo", placed(parts), NETS, kit="nokit")


# SPACING LIMITS
def tab_row(gap):
    tab = tab_cell()
    return [Placement("P", tab, 0, 0), Placement("Q", tab, 3000, 0), Placement("W", wall_cell(gap), 0, 0)]


def test_strap_exactly_at_the_spacing_is_drawn():
    cell = routed_cell("route_limit", tab_row(SPACING["met2"]), {"N": ["P.A", "Q.A"]})
    assert cell.boxes["met2"][0] == Box(35, 35, 3265, 265)


def test_strap_one_step_inside_the_spacing_is_refused():
    with pytest.raises(RouteError, match=r"cannot join P\.A to Q\.A: met2 strap blocked by met2 of W at"):
        routed_cell("route_limit", tab_row(SPACING["met2"] - tech.GRID), {"N": ["P.A", "Q.A"]})


@pytest.mark.parametrize("layer", list(SPACING))
def test_other_net_at_the_spacing_limit(layer):
    board = Board()
    board.add(Shape(layer, Box(0, 0, 1000, 1000), "A", "X1"))
    space = SPACING[layer]
    assert board.blocker(Shape(layer, Box(1000 + space - 5, 0, 2000, 1000), "B")) is not None
    assert board.blocker(Shape(layer, Box(1000 + space, 0, 2000, 1000), "B")) is None
    assert board.blocker(Shape(layer, Box(1000 + space - 5, 1000 + space - 5, 2000, 2000), "B")) is not None


def test_same_net_overlaps_or_keeps_the_spacing():
    board = Board()
    board.add(Shape("met2", Box(0, 0, 1000, 1000), "A", "X1"))
    assert board.blocker(Shape("met2", Box(995, 0, 2000, 1000), "A")) is None
    assert board.blocker(Shape("met2", Box(1000, 0, 2000, 1000), "A")) is not None
    assert board.blocker(Shape("met2", Box(1135, 0, 2000, 1000), "A")) is not None
    assert board.blocker(Shape("met2", Box(1140, 0, 2000, 1000), "A")) is None


def test_mim_clearances():
    board = Board()
    board.plates.append(Shape("capm", Box(0, 0, 2000, 2000), "BOT", "C1"))
    assert board.blocker(Shape("met3", Box(3335, 0, 4000, 300), "G")) is not None
    assert board.blocker(Shape("met3", Box(3340, 0, 4000, 300), "G")) is None
    assert board.blocker(Shape("met3", Box(2100, 0, 4000, 300), "BOT")) is None
    assert board.blocker(Shape("via2", Box(2135, 0, 2335, 200), "G")) is not None
    assert board.blocker(Shape("via2", Box(2140, 0, 2340, 200), "G")) is None
    assert board.blocker(Shape("via3", Box(500, 500, 700, 700), "TOP")) is None
    assert board.blocker(Shape("via", Box(500, 500, 650, 650), "TOP")) is not None
    assert board.blocker(Shape("met2", Box(2135, 0, 2500, 300), "G")) is not None
