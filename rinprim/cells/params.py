import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import tech


class ParamError(Exception):
    def __init__(self, path, cell, key, problem):
        self.path, self.cell, self.key = path, cell, key
        super().__init__(f"{path}: cell {cell}: key {key}: {problem}")


@dataclass(frozen=True)
class Length:
    """A length in um, stored in nm, on the grid and at least a rule's value."""

    rule: str = None

    def parse(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return None, f"{value!r} is not a length in um"
        nm = round(value * 1000)
        if abs(value * 1000 - nm) > 1e-6 or nm % tech.GRID:
            return None, f"{value} um is off the {tech.GRID} nm grid (x.1b)"
        if self.rule and nm < tech.rule(self.rule):
            return None, f"{value} um is below {tech.rule(self.rule) / 1000:g} um ({self.rule})"
        return nm, None


@dataclass(frozen=True)
class Count:
    least: int = 1
    even: bool = False

    def parse(self, value):
        if isinstance(value, bool) or not isinstance(value, int):
            return None, f"{value!r} is not a whole number"
        if self.even and (value < self.least or value % 2):
            return None, f"{value} is not an even number of at least {self.least}"
        if value < self.least:
            return None, f"{value} is below {self.least}"
        return value, None


@dataclass(frozen=True)
class Choice:
    options: tuple

    def parse(self, value):
        if value not in self.options:
            return None, f"{value!r} is not one of {', '.join(map(str, self.options))}"
        return value, None


@dataclass(frozen=True)
class Flag:
    def parse(self, value):
        if not isinstance(value, bool):
            return None, f"{value!r} is not true or false"
        return value, None


@dataclass(frozen=True)
class Outputs:
    """One whole number of at least 1 for each mirror output."""

    noun: str
    most: int = 7

    def parse(self, value):
        if not isinstance(value, list) or not value:
            return None, f"{value!r} is not a list of whole-number {self.noun}s"
        if len(value) > self.most:
            return None, f"{len(value)} outputs, at most {self.most}"
        for item in value:
            if isinstance(item, bool) or not isinstance(item, int) or item < 1:
                return None, f"{self.noun} {item!r} is not a whole number of at least 1"
        return tuple(value), None


@dataclass(frozen=True)
class Voltage:
    """A bias in V, above 0 and at most the supply."""

    most: float = 3.3

    def parse(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return None, f"{value!r} is not a voltage in V"
        if not 0 < value <= self.most:
            return None, f"{value} V is not above 0 V and at most {self.most:g} V"
        return float(value), None


METALS = ("met1", "met2", "met3")


@dataclass(frozen=True)
class Layers:
    """Adjacent metals from met1 to met3, lowest first."""

    def parse(self, value):
        if not isinstance(value, list) or not value:
            return None, f"{value!r} is not a list of metals ({', '.join(METALS)})"
        for item in value:
            if item not in METALS:
                return None, f"{item!r} is not one of {', '.join(METALS)}"
        start = METALS.index(value[0])
        if list(value) != list(METALS[start:start + len(value)]):
            return None, f"{', '.join(value)} are not adjacent metals, lowest first"
        return tuple(value), None


PORT_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
MEMBER = re.compile(r"^[A-Za-z][A-Za-z0-9_]*\.[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Placements:
    """Placed primitives: instance name, cell name and origin in um."""

    def parse(self, value):
        if not isinstance(value, list) or not value:
            return None, f"{value!r} is not a list of placements"
        placed, names = [], set()
        for item in value:
            if not isinstance(item, dict) or set(item) != {"name", "cell", "x", "y"}:
                return None, f"{item!r} is not a placement with exactly name, cell, x and y"
            if not isinstance(item["name"], str) or not PORT_NAME.match(item["name"]) or item["name"] in names:
                return None, f"instance name {item['name']!r} is not a new name of letters, digits and _"
            names.add(item["name"])
            if not isinstance(item["cell"], str) or not CELL_NAME.match(item["cell"]):
                return None, f"{item['cell']!r} is not a cell name"
            origin = []
            for axis in ("x", "y"):
                nm, problem = Length().parse(item[axis]) if item[axis] != 0 else (0, None)
                if problem:
                    return None, f"{item['name']}: {axis}: {problem}"
                origin.append(nm)
            placed.append((item["name"], item["cell"], *origin))
        return tuple(placed), None


@dataclass(frozen=True)
class Nets:
    """Net name to the instance ports that it joins, in order."""

    def parse(self, value):
        if not isinstance(value, dict) or not value:
            return None, f"{value!r} is not a mapping of nets to instance ports"
        nets = {}
        for net, members in value.items():
            if not isinstance(net, str) or not PORT_NAME.match(net):
                return None, f"net name {net!r} is not letters, digits and _"
            if not isinstance(members, list) or not members:
                return None, f"net {net}: {members!r} is not a list of instance ports"
            for member in members:
                if not isinstance(member, str) or not MEMBER.match(member):
                    return None, f"net {net}: {member!r} is not INSTANCE.PORT"
            nets[net] = tuple(members)
        return nets, None


@dataclass(frozen=True)
class Roles:
    """Each net's place in the family deck."""

    options: tuple

    def parse(self, value):
        if not isinstance(value, dict) or not value:
            return None, f"{value!r} is not a mapping of nets to deck roles"
        for net, role in value.items():
            if role not in self.options:
                return None, f"net {net}: {role!r} is not one of {', '.join(self.options)}"
        return dict(value), None


ROLES = {"devices": ("drain", "gate", "source"), "resistors": ("end", "low", "gate", "node")}

REQUIRED = object()

# PARAMETER SETS BY FAMILY
FAMILIES = {
    "devices": {
        "device": (Choice(("nfet", "pfet")), REQUIRED),
        "w": (Length("diff/tap.2"), REQUIRED),
        "l": (Length("poly.1b"), REQUIRED),
        "nf": (Count(1), 1),
        "dummies": (Flag(), False),
    },
    "pairs": {
        "device": (Choice(("nfet", "pfet")), REQUIRED),
        "pattern": (Choice(("interdigitated", "common_centroid")), REQUIRED),
        "w": (Length("diff/tap.2"), REQUIRED),
        "l": (Length("poly.1b"), REQUIRED),
        "fingers": (Count(2, even=True), REQUIRED),
    },
    "mirrors": {
        "device": (Choice(("nfet", "pfet")), REQUIRED),
        "w": (Length("diff/tap.2"), REQUIRED),
        "l": (Length("poly.1b"), REQUIRED),
        "reference": (Count(1), None),
        "ratios": (Outputs("ratio"), None),
        "outputs": (Outputs("finger count"), None),
    },
    "resistors": {
        "device": (Choice(("nfet", "pfet")), REQUIRED),
        "w": (Length("diff/tap.2"), REQUIRED),
        "l": (Length("poly.1b"), REQUIRED),
        "vgs": (Voltage(), REQUIRED),
    },
    "capacitors": {
        "kind": (Choice(("mim", "mom")), REQUIRED),
        "w": (Length("capm.1"), None),
        "l": (Length("capm.1"), None),
        "layers": (Layers(), None),
        "fingers": (Count(2), None),
        "finger_w": (Length("met1.1"), None),
        "finger_s": (Length("met1.2"), None),
        "length": (Length(), None),
    },
    "routed": {
        "bench": (Choice(tuple(ROLES)), REQUIRED),
        "place": (Placements(), REQUIRED),
        "nets": (Nets(), REQUIRED),
        "bias": (Roles(tuple(sorted({role for roles in ROLES.values() for role in roles}))), REQUIRED),
        "vgs": (Voltage(), None),
    },
}

MIM_KEYS = ("w", "l")
MOM_KEYS = ("layers", "fingers", "finger_w", "finger_s", "length")
MOM_LEAST_LENGTH = 1000     # nm; shorter fingers leave the tips a large share of the value
LAYER_RULES = {"met1": ("met1.1", "met1.2"), "met2": ("m2.1", "m2.2"), "met3": ("met3.1", "met3.2")}


def mirror_form(values):
    """A mirror gives ratios, with or without its reference, or the fingers of every device."""
    if values["ratios"] and values["outputs"]:
        return "outputs", "give ratios or outputs, not both"
    if values["outputs"] and values["reference"] is None:
        return "reference", "missing; outputs give finger counts, so the reference needs its own"
    if not values["ratios"] and not values["outputs"]:
        return "ratios", "missing (or give the reference and the outputs in fingers)"
    return None


def capacitor_form(values):
    """A MIM gives w and l, a MOM its layers and fingers, and each only its own keys."""
    own, other = (MIM_KEYS, MOM_KEYS) if values["kind"] == "mim" else (MOM_KEYS, MIM_KEYS)
    for key in own:
        if values[key] is None:
            return key, f"missing for a {values['kind'].upper()} capacitor"
    for key in other:
        if values[key] is not None:
            return key, f"not a key of a {values['kind'].upper()} capacitor"
    if values["kind"] == "mim":
        for key in MIM_KEYS:
            if values[key] > tech.rule("capm.6"):
                return key, f"{values[key] / 1000:g} um is above {tech.rule('capm.6') / 1000:g} um (capm.6)"
        return None
    for layer in values["layers"]:
        width, space = LAYER_RULES[layer]
        if values["finger_w"] < tech.rule(width):
            return "finger_w", f"{values['finger_w'] / 1000:g} um is below {tech.rule(width) / 1000:g} um on {layer} ({width})"
        if values["finger_s"] < tech.rule(space):
            return "finger_s", f"{values['finger_s'] / 1000:g} um is below {tech.rule(space) / 1000:g} um on {layer} ({space})"
    if values["length"] < MOM_LEAST_LENGTH:
        return "length", f"{values['length'] / 1000:g} um is below {MOM_LEAST_LENGTH / 1000:g} um"
    return None


# The kit's thick-oxide models are binned up to l = 20.2 um (models_fet.spice of
# the combined library), so a longer resistor is a stack of equal units.
LONGEST_L = 20000


def resistor_units(l):
    """Number of equal series units of a resistor of total length l (nm)."""
    return -(-l // LONGEST_L)


def resistor_form(values):
    units = resistor_units(values["l"])
    if values["l"] % (units * tech.GRID):
        return "l", (f"{values['l'] / 1000:g} um does not split into {units} units of at most "
                     f"{LONGEST_L / 1000:g} um on the {tech.GRID} nm grid")
    return None


def routed_form(values):
    """Every net has a role of the deck that the cell names, and a resistor deck needs its gate bias."""
    roles = ROLES[values["bench"]]
    for net in values["nets"]:
        if net not in values["bias"]:
            return "bias", f"net {net} has no role"
    for net, role in values["bias"].items():
        if net not in values["nets"]:
            return "bias", f"{net} is not a net of the cell"
        if role not in roles:
            return "bias", f"net {net}: {role} is not a role of the {values['bench']} deck ({', '.join(roles)})"
    measured = "drain" if values["bench"] == "devices" else "end"
    if list(values["bias"].values()).count(measured) != 1:
        return "bias", f"the {values['bench']} deck measures exactly one {measured} net"
    if (values["vgs"] is None) != (values["bench"] != "resistors"):
        return "vgs", "the resistors deck needs it, and no other deck takes it"
    return None


FORMS = {"mirrors": mirror_form, "capacitors": capacitor_form, "resistors": resistor_form, "routed": routed_form}

CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def family_of(path):
    family = Path(path).stem
    if family not in FAMILIES:
        raise ParamError(path, "-", "-", f"no primitive family '{family}' (known: {', '.join(FAMILIES)})")
    return family


def load(path):
    """Every parameter set of one case file, checked, with lengths in nm."""
    path = Path(path)
    family = family_of(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(path, "-", "-", f"cannot be read ({error.strerror})") from None
    try:
        entries = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "somewhere"
        raise ParamError(path, "-", "-", f"not valid YAML at {where}") from None
    if not isinstance(entries, list) or not entries:
        raise ParamError(path, "-", "-", "must be a list of parameter sets")

    schema = FAMILIES[family]
    sets, names = [], set()
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise ParamError(path, f"#{index + 1}", "-", "a parameter set must be a mapping")
        name = entry.get("cell")
        if not isinstance(name, str) or not CELL_NAME.match(name):
            raise ParamError(path, f"#{index + 1}", "cell", f"{name!r} is not a cell name of lower-case letters, digits and _")
        if name in names:
            raise ParamError(path, name, "cell", "the name is used twice")
        names.add(name)
        unknown = sorted(set(entry) - set(schema) - {"cell"})
        if unknown:
            raise ParamError(path, name, unknown[0], f"unknown key (known: cell, {', '.join(schema)})")
        values = {"cell": name, "family": family}
        for key, (kind, default) in schema.items():
            if key not in entry:
                if default is REQUIRED:
                    raise ParamError(path, name, key, "missing")
                values[key] = default
                continue
            value, problem = kind.parse(entry[key])
            if problem:
                raise ParamError(path, name, key, problem)
            values[key] = value
        problem = FORMS[family](values) if family in FORMS else None
        if problem:
            raise ParamError(path, name, *problem)
        sets.append(values)
    return sets
