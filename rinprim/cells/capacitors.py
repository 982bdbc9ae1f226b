import re

from .cell import Box, Capacitor, DrawError
from .geometry import cut_positions, cut_row
from . import tech

R = tech.rule
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
VIA3 = R("via3.1")
BOTTOM_TAB = 600     # met3 beside the plate that carries the bottom-plate port

# Sizes of the via between each metal and the next one up, their spacing and
# the enclosures on the metal below and above (in one direction, on two
# opposite sides).
VIAS = {
    "met1": ("via", R("via.1a"), R("via.2"), R("via.5a"), R("m2.5")),
    "met2": ("via2", R("via2.1a"), R("via2.2"), R("via2.4a"), R("met3.4")),
}
MOM_BUS = 400        # holds a via2 with via2.4a on met2 and met3.4 on met3
UPPER = {"met1": "met2", "met2": "met3"}


# KIT COEFFICIENTS
def magic_tech(kit_name="sky130A"):
    path = tech.pdk_root() / kit_name / "libs.tech" / "magic" / f"{kit_name}.tech"
    if not path.is_file():
        raise tech.KitError(f"kit {kit_name}: no Magic technology file at {path}")
    return path.read_text()


def sidewall_coefficients(text):
    """Nominal sidewall coupling of each metal from the extract section: (aF/um, offset um).

    Magic gives two parallel edges of one metal, d um apart and facing over a
    length L um, cap * L / (d + offset) aF. The first statement of each metal
    is the nominal variant, which is the one that extraction uses here.
    """
    section = re.search(r"^extract\b(.*?)^end\b", text, re.S | re.M)
    if not section:
        raise tech.KitError("the Magic technology file has no extract section")
    found = {}
    for number, cap, offset in re.findall(r"^\s*defaultsidewall\s+allm(\d)\s+metal\d\s+([\d.]+)\s+([\d.]+)",
                                          section.group(1), re.M):
        found.setdefault(f"met{number}", (float(cap), float(offset)))
    missing = [layer for layer in ("met1", "met2", "met3") if layer not in found]
    if missing:
        raise tech.KitError(f"the Magic technology file states no sidewall coupling for {', '.join(missing)}")
    return found


def mim_coefficients(text):
    """Area capacitance (F/um2) and edge bias (um) of the MIM from the kit's nominal parameters."""
    number = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"
    area = re.search(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{" + number, text, re.M)
    bias = re.search(r"^\.param\s+sw_cap_mim_dw\s*=\s*\{" + number, text, re.M)
    if not area or not bias:
        raise tech.KitError("the kit's capacitor parameters state no sw_cap_mim_ca or sw_cap_mim_dw")
    return float(area.group(1)), float(bias.group(1)) * 1e6


def mim_parameters(kit_name="sky130A"):
    path = (tech.pdk_root() / kit_name / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice")
    if not path.is_file():
        raise tech.KitError(f"kit {kit_name}: no nominal capacitor parameters at {path}")
    return path.read_text()


# STATED VALUES
def mom_value(values, coefficients):
    """Expected plate-to-plate capacitance of a MOM in fF.

    On each layer the facing sides of neighbouring fingers overlap over the
    finger length less the tip gap, and each finger tip faces the other
    plate's bus across the same gap as the fingers.
    """
    fingers, width, space, length = (values["fingers"], values["finger_w"] / 1000,
                                     values["finger_s"] / 1000, values["length"] / 1000)
    facing = (fingers - 1) * (length - space) + fingers * width
    total = 0.0
    for layer in values["layers"]:
        cap, offset = coefficients[layer]
        total += cap * facing / (space + offset)
    return total / 1000


def mim_value(w, l, area, bias):
    """The kit's MIM capacitance in fF for a top plate w by l um."""
    return area * (w + bias) * (l + bias) * 1e15


# MIM
def draw_mim(cell, w, l, nets=("TOP", "BOT")):
    """cap_mim_m3_1 with its top plate (capm) w by l from 0, 0.

    The met3 bottom plate encloses the top plate by capm.3 and runs out to the
    left into a tab that carries its port. Via3 cuts inside the top plate join
    it to a met4 plate that carries the top-plate port.
    """
    top, bottom = nets
    plate = cell.add("capm", Box(0, 0, w, l))
    lower = plate.grow(R("capm.3"))
    cell.add("met3", lower)
    tab = cell.add("met3", Box(lower.x0 - BOTTOM_TAB, lower.y0, lower.x0, lower.y1))

    # VIA3 ARRAY
    inner = plate.grow(-R("capm.4"))
    xs = cut_positions(inner.x0, inner.x1, VIA3, R("via3.2"))
    ys = cut_positions(inner.y0, inner.y1, VIA3, R("via3.2"))
    for x in xs:
        for y in ys:
            cell.add("via3", Box(x, y, x + VIA3, y + VIA3))
    upper = cell.add("met4", plate.grow(R("met4.3") - R("capm.4")))

    cell.port(top, "met4", upper)
    cell.port(bottom, "met3", tab)
    cell.devices.append(Capacitor("C1", MIM_MODEL, (top, bottom), w, l))


# MOM
def draw_mom(cell, values, nets=("A", "B")):
    """Interdigitated fingers, the same on every layer, with a bus for each plate.

    Plate A's fingers rise from a bus below and plate B's hang from a bus
    above, each stopping one finger spacing short of the other bus. Rows of
    vias on both buses join the layers. Both ports are on the lowest layer.
    """
    a, b = nets
    fingers, width, space, length = values["fingers"], values["finger_w"], values["finger_s"], values["length"]
    pitch = width + space
    span = fingers * width + (fingers - 1) * space
    below = Box(0, -MOM_BUS, span, 0)
    above = Box(0, length + space, span, length + space + MOM_BUS)
    for layer in values["layers"]:
        cell.add(layer, below)
        cell.add(layer, above)
        for finger in range(fingers):
            x = finger * pitch
            if finger % 2 == 0:
                cell.add(layer, Box(x, 0, x + width, length))
            else:
                cell.add(layer, Box(x, space, x + width, length + space))

    # VIAS ON THE BUSES
    for layer in values["layers"][:-1]:
        via, size, gap, lower, upper = VIAS[layer]
        if MOM_BUS < size + 2 * max(lower, upper):
            raise DrawError(f"{cell.name}: a {MOM_BUS} nm bus cannot hold a {via}")
        end = max(lower, upper)
        for bus in (below, above):
            cut_row(cell, via, (bus.y0 + bus.y1) // 2 // tech.GRID * tech.GRID, bus.x0 + end, bus.x1 - end, size, gap)

    lowest = values["layers"][0]
    cell.port(a, lowest, below)
    cell.port(b, lowest, above)
