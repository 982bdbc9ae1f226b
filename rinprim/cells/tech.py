import os
import re
from pathlib import Path


class KitError(Exception):
    pass


GRID = 5  # nm, manufacturing grid (x.1b)

# THICK-OXIDE RULES
# Values in nm, keyed by the kit's rule names. A few are sums that the kit
# states as such, and the name says so.
RULES = {
    "diff/tap.2": (420, "transistor width"),
    "diff/tap.14": (290, "MV diffusion width"),
    "diff/tap.15a": (300, "MV diffusion spacing"),
    "diff/tap.15b": (370, "MV n-diffusion to MV p-tap spacing"),
    "diff/tap.3": (270, "MV diffusion to MV tap spacing"),
    "diff/tap.17": (330, "n-well overlap of MV p-diffusion"),
    "diff/tap.19": (330, "n-well overlap of MV n-tap"),
    "diff/tap.9": (340, "n-diffusion spacing to n-well"),
    "diff/tap.11": (130, "p-tap spacing to n-well"),
    "poly.1b": (500, "thick-oxide gate length"),
    "poly.2": (210, "poly spacing"),
    "poly.4": (75, "poly spacing to diffusion"),
    "poly.5": (55, "poly spacing to tap"),
    "poly.7": (250, "diffusion overhang of gate"),
    "poly.8": (130, "poly overhang of gate"),
    "licon.1": (170, "contact size"),
    "licon.2": (170, "contact spacing"),
    "licon.5a": (40, "diffusion overlap of contact"),
    "licon.5c": (60, "diffusion overlap of contact in one direction"),
    "licon.7": (120, "tap overlap of contact in one direction"),
    "licon.8": (50, "poly overlap of contact"),
    "licon.8a": (80, "poly overlap of contact in one direction"),
    "licon.11": (55, "diffusion contact to gate"),
    "licon.14": (190, "poly contact to diffusion"),
    "licon.9+psdm.5a": (235, "poly contact to p-diffusion"),
    "li.1": (170, "li1 width"),
    "li.3": (170, "li1 spacing"),
    "li.5": (80, "li1 overlap of contact in one direction"),
    "li.6": (56100, "li1 minimum area, nm2 / 1000"),
    "mcon.1": (170, "mcon size"),
    "mcon.2": (190, "mcon spacing"),
    "met1.1": (140, "met1 width"),
    "met1.2": (140, "met1 spacing"),
    "met1.3b": (280, "met1 spacing beside metal wider than 3 um"),
    "met1.4": (30, "met1 overlap of mcon"),
    "met1.5": (60, "met1 overlap of mcon in one direction"),
    "met1.6": (83000, "met1 minimum area, nm2 / 1000"),
    "via.1a": (150, "via size"),
    "via.2": (170, "via spacing"),
    "via.4a": (55, "met1 overlap of via"),
    "via.5a": (85, "met1 overlap of via on two opposite edges"),
    "m2.1": (140, "met2 width"),
    "m2.2": (140, "met2 spacing"),
    "m2.4": (55, "met2 overlap of via"),
    "m2.5": (85, "met2 overlap of via on two opposite edges"),
    "m2.6": (67600, "met2 minimum area, nm2 / 1000"),
    "via2.1a": (200, "via2 size"),
    "via2.2": (200, "via2 spacing"),
    "via2.4": (40, "met2 overlap of via2"),
    "via2.4a": (85, "met2 overlap of via2 in one direction"),
    "met3.1": (300, "met3 width"),
    "met3.2": (300, "met3 spacing"),
    "met3.4": (65, "met3 overlap of via2"),
    "met3.6": (240000, "met3 minimum area, nm2 / 1000"),
    "via3.1": (200, "via3 size"),
    "via3.2": (200, "via3 spacing"),
    "via3.4": (60, "met3 overlap of via3"),
    "via3.5": (90, "met3 overlap of via3 in one direction"),
    "met4.1": (300, "met4 width"),
    "met4.2": (300, "met4 spacing"),
    "met4.3": (65, "met4 overlap of via3"),
    "met4.4a": (240000, "met4 minimum area, nm2 / 1000"),
    "capm.1": (1000, "MIM top plate width"),
    "capm.2a": (840, "MIM top plate spacing"),
    "capm.3": (140, "met3 overlap of the MIM top plate"),
    "capm.4": (140, "MIM top plate overlap of via3"),
    "capm.5": (140, "MIM top plate spacing to via3 and via2"),
    "capm.6": (20000, "MIM top plate length"),
    "capm.8": (140, "MIM top plate spacing to via"),
    "capm.11": (1340, "MIM top plate spacing to unrelated met3, as Magic's rule deck states it"),
    "hvntm.1": (700, "hvntm width"),
    "hvntm.3": (185, "hvntm overlap of MV n+ diffusion"),
    "hvi.1": (600, "hvi width"),
    "hvi.2a": (700, "hvi spacing"),
}

# DRAWING VALUES
# Enclosures and spacings that the kit's own thick-oxide generators use where
# the rule deck states none or states it only through a derived layer.
DRAWING = {
    "npc_over_contact": 100,
    "implant_over_diff": 125,
    "hvi_over_tap": 185,
    "hvntm_over_diff": 185,
    "met1_width": 230,
}


def rule(name):
    return RULES[name][0]


def snap(value):
    """Round a length in nm up to the next grid step."""
    return -(-int(round(value)) // GRID) * GRID


# LAYER MAP
_NAME = re.compile(r"^\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*$")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


class Kit:
    """Layer numbers of one process kit, read from its KLayout layer properties."""

    def __init__(self, name="sky130A"):
        self.name = name
        path = pdk_root() / name / "libs.tech" / "klayout" / "tech" / f"{name}.lyp"
        if not path.is_file():
            raise KitError(f"kit {name}: no layer properties at {path}")
        self.layers = {}
        for match in re.finditer(r"<name>(.*?)</name>", path.read_text()):
            found = _NAME.match(match.group(1))
            if found:
                layer, purpose, number, datatype = found.groups()
                self.layers[f"{layer}.{purpose}"] = (int(number), int(datatype))
        if "diff.drawing" not in self.layers:
            raise KitError(f"kit {name}: {path} holds no diff.drawing layer")

    def layer(self, name):
        """(layer, datatype) of 'met1' (drawing) or 'met1.pin'."""
        key = name if "." in name else f"{name}.drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name}: no layer {key}") from None


_KITS = {}


def kit(name="sky130A"):
    if name not in _KITS:
        _KITS[name] = Kit(name)
    return _KITS[name]
