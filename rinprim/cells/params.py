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
}


def mirror_form(values):
    """A mirror gives ratios, with or without its reference, or the fingers of every device."""
    if values["ratios"] and values["outputs"]:
        return "outputs", "give ratios or outputs, not both"
    if values["outputs"] and values["reference"] is None:
        return "reference", "missing; outputs give finger counts, so the reference needs its own"
    if not values["ratios"] and not values["outputs"]:
        return "ratios", "missing (or give the reference and the outputs in fingers)"
    return None


FORMS = {"mirrors": mirror_form}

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
