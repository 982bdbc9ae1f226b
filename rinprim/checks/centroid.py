import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations

import klayout.db as db

from .. import tech
from . import gds

LIMIT = Fraction(tech.GRID)  # nm, largest centroid offset that passes in x and in y

CONDUCTORS = ("licon1", "li1", "mcon", "met1", "via", "met2")
LABELS = {
    "li1": ("li1.label",),
    "met1": ("met1.label", "met1.pin"),
    "met2": ("met2.label", "met2.pin"),
}


@dataclass
class Device:
    polarity: str           # n or p
    gate: str
    nets: tuple             # names of the two source/drain nets
    fingers: int
    centroid: tuple         # x and y in nm, exact fractions


@dataclass
class Group:
    polarity: str
    net: str                # the source/drain net that every device of the group has
    devices: dict           # device name (its other net) to Device


@dataclass
class Result:
    name: str
    devices: list = field(default_factory=list)
    dummies: int = 0
    groups: list = field(default_factory=list)
    worst: tuple = None     # first and second device name, |dx| and |dy| in nm
    problems: list = field(default_factory=list)


def _nm(value):
    return f"{float(value):.1f}"


# CENTROIDS
def _contour(points):
    """Twice the signed area and six times the first moments of one closed contour."""
    area = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    sign = -1 if area < 0 else 1
    return sign * area, sign * moment_x, sign * moment_y


def moments(polygon):
    """Twice the area and six times the first moments of a polygon, in integer database units."""
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    area, moment_x, moment_y = _contour(hull)
    for index in range(polygon.holes()):
        hole = _contour([(point.x, point.y) for point in polygon.each_point_hole(index)])
        area, moment_x, moment_y = area - hole[0], moment_x - hole[1], moment_y - hole[2]
    return area, moment_x, moment_y


def centroid(polygons, scale=1):
    """Area-weighted centroid of polygons, exact, multiplied by scale."""
    area = moment_x = moment_y = 0
    for polygon in polygons:
        parts = moments(polygon)
        area, moment_x, moment_y = area + parts[0], moment_x + parts[1], moment_y + parts[2]
    return Fraction(moment_x, 3 * area) * scale, Fraction(moment_y, 3 * area) * scale


# EXTRACTION
class _Extraction:
    """Nets and MOS fingers of one top cell, flattened into a layout of its own."""

    def __init__(self, layout, top, kit):
        self.kit = kit
        self.dbu = layout.dbu
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.top = self.layout.create_cell(top.name)
        self.top.copy_tree(top)
        self.top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.log = []

        layers = {name: self._polygons(name) for name in ("diff", "poly", "nsdm", "psdm") + CONDUCTORS}
        self.poly = layers["poly"]

        # GATES AND DIFFUSION
        diff, nsdm, psdm = layers["diff"], layers["nsdm"], layers["psdm"]
        self.gate = self.poly & diff
        self.sd = diff - self.poly
        self.gates = {
            "n": self.gate.inside(nsdm).not_overlapping(psdm),
            "p": self.gate.inside(psdm).not_overlapping(nsdm),
        }
        self.mixed = self.gate - self.gates["n"] - self.gates["p"]

        # Count the gates now, because the extractor adds its terminal shapes
        # to the gate layers.
        self.count = sum(region.count() for region in self.gates.values())
        self.l2n.register(self.sd, "sd")
        for polarity, region in self.gates.items():
            self.l2n.register(region, f"gate_{polarity}")

        # DEVICES
        for polarity, region in self.gates.items():
            extractor = db.DeviceExtractorMOS3Transistor(f"{polarity.upper()}MOS")
            self.l2n.extract_devices(extractor, {"SD": self.sd, "G": region})

        # CONNECTIVITY
        path = [self.sd, layers["licon1"], layers["li1"], layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
        for region in path + [self.poly] + list(self.gates.values()):
            self.l2n.connect(region)
        for lower, upper in zip(path, path[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(self.poly, layers["licon1"])
        for region in self.gates.values():
            self.l2n.connect(region, self.poly)

        # LABELS
        for conductor, names in LABELS.items():
            for name in names:
                index = self._index(name)
                if index is not None:
                    self.l2n.connect(layers[conductor], self.l2n.make_text_layer(index, name))

        self.l2n.extract_netlist()

        # The MOS extractor drops a gate that does not touch exactly two
        # source/drain polygons with only a warning, so warnings count as
        # problems as well.
        for entry in self.l2n.each_log_entry():
            if entry.severity in (db.Severity.Warning, db.Severity.Error):
                box = entry.geometry.bbox().to_itype(self.dbu)
                self.log.append((None if box.empty() else box, entry.message))
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.polarity = {self.l2n.layer_of(region): polarity for polarity, region in self.gates.items()}
        self.names = {}

    def _index(self, name):
        return self.layout.find_layer(*self.kit.layer(name))

    def _polygons(self, name):
        index = self._index(name)
        if index is None:
            return self.l2n.make_layer(name)
        return self.l2n.make_polygon_layer(index, name)

    def fingers(self):
        """Polarity, source, gate and drain net and gate polygons of every finger."""
        for device in self.circuit.each_device() if self.circuit else []:
            kind = device.device_class()
            nets = [device.net_for_terminal(kind.terminal_id(terminal)) for terminal in ("S", "G", "D")]
            terminal = device.terminal_ref(kind.terminal_id("G"))
            polarity, polygons = None, []
            for index, region in self.l2n.shapes_of_terminal(terminal).items():
                if index in self.polarity:
                    polarity = self.polarity[index]
                    polygons += list(region.each())
            yield device, polarity, nets, polygons

    def name(self, net):
        """Label of a net, or where its diffusion (or poly) starts."""
        key = net.cluster_id
        if key not in self.names:
            if net.name:
                self.names[key] = net.name
            else:
                box = self.l2n.shapes_of_net(net, self.sd, True).bbox()
                if box.empty():
                    box = self.l2n.shapes_of_net(net, self.poly, True).bbox()
                self.names[key] = f"net at ({gds.um(box.left, self.dbu)}, {gds.um(box.bottom, self.dbu)}) um"
        return self.names[key]


# GROUPS
def _offset(first, second):
    return abs(first.centroid[0] - second.centroid[0]), abs(first.centroid[1] - second.centroid[1])


def _worst(group):
    """Names, |dx| and |dy| of the device pair of a group that lies furthest apart."""
    worst = None
    for (first, one), (second, other) in combinations(sorted(group.devices.items()), 2):
        dx, dy = _offset(one, other)
        if worst is None or max(dx, dy) > max(worst[2], worst[3]):
            worst = (first, second, dx, dy)
    return worst


def _groups(devices, extraction):
    """Devices of one polarity and one finger size that share a source/drain net, each named by its other net."""
    sharing = {}
    for key, entry in devices.items():
        for net in key[2]:
            sharing.setdefault((key[0], net, entry["size"]), []).append(key)

    groups, seen = [], set()
    for (polarity, shared, _), keys in sharing.items():
        if len(keys) < 2 or frozenset(keys) in seen:
            continue
        seen.add(frozenset(keys))
        others = {key: next(net for net in key[2] if net != shared) for key in keys}
        names = {key: extraction.name(devices[key]["nets"][other]) for key, other in others.items()}
        repeated = {name for name in names.values() if list(names.values()).count(name) > 1}
        members = {}
        for key in keys:
            name = names[key]
            if name in repeated:
                name = f"{name} (gate {devices[key]['device'].gate})"
            members[name] = devices[key]["device"]
        groups.append(Group(polarity, extraction.name(devices[keys[0]]["nets"][shared]), members))
    return groups


# CELL CHECK
def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def check_cell(layout, top, kit):
    result = Result(top.name)
    try:
        _check(result, layout, top, kit)
    except RuntimeError as error:
        result.problems.append(f"{top.name}: net extraction failed ({str(error).splitlines()[0]})")
    return result


def _check(result, layout, top, kit):
    problems = result.problems
    scale = Fraction(repr(layout.dbu)) * 1000
    extraction = _Extraction(layout, top, kit)

    for polygon in extraction.mixed.each():
        problems.append(f"{top.name}: gate at {gds.where(polygon.bbox(), layout.dbu)} is not under exactly one "
                        f"implant (nsdm or psdm)")
    for box, message in extraction.log:
        if box is None:
            problems.append(f"{top.name}: device extraction failed ({message})")
        else:
            problems.append(f"{top.name}: gate at {gds.where(box, layout.dbu)} not extracted ({message})")

    # FINGERS TO DEVICES
    devices, count = {}, 0
    for device, polarity, nets, polygons in extraction.fingers():
        count += 1
        if None in nets or len(polygons) != 1:
            problems.append(f"{top.name}: finger {device.expanded_name()} has {len(polygons)} gate shapes "
                            f"or an open terminal")
            continue
        source, gate, drain = nets
        if source.cluster_id == drain.cluster_id:
            result.dummies += 1
            continue
        key = (polarity, gate.cluster_id, frozenset((source.cluster_id, drain.cluster_id)))
        entry = devices.setdefault(key, {"nets": {source.cluster_id: source, drain.cluster_id: drain},
                                         "gate": gate, "polygons": []})
        entry["polygons"] += polygons

    if count != extraction.count and not extraction.log:
        problems.append(f"{top.name}: {count} transistors extracted from {extraction.count} gates")

    for (polarity, _, _), entry in devices.items():
        entry["size"] = frozenset((polygon.bbox().width(), polygon.bbox().height()) for polygon in entry["polygons"])
        entry["device"] = Device(
            polarity=polarity,
            gate=extraction.name(entry["gate"]),
            nets=tuple(sorted(extraction.name(net) for net in entry["nets"].values())),
            fingers=len(entry["polygons"]),
            centroid=centroid(entry["polygons"], scale))
        result.devices.append(entry["device"])

    # MATCHED GROUPS
    result.groups = _groups(devices, extraction)
    if not result.groups:
        if extraction.gate.is_empty():
            reason = "no gate (poly over diff) in the cell"
        else:
            reason = _plural(len(devices), "device")
            if result.dummies:
                reason += f" and {_plural(result.dummies, 'shorted dummy finger')} left out"
            reason += ", no two of one polarity and finger size share a source or drain net"
        problems.append(f"{top.name}: no matched pair, {reason}")
        return

    # JUDGEMENT
    for group in result.groups:
        first, second, dx, dy = _worst(group)
        if dx > LIMIT or dy > LIMIT:
            problems.append(f"{top.name}: off centroid: {first} and {second} on net {group.net} are {_nm(dx)} nm "
                            f"apart in x and {_nm(dy)} nm in y (limit {LIMIT} nm)")
        if result.worst is None or max(dx, dy) > max(result.worst[2], result.worst[3]):
            result.worst = (first, second, dx, dy)


# FILE CHECK
def check_layout(path):
    """Results per top cell of one GDS; an unreadable file gives one result named after the file."""
    try:
        layout, tops, kit = gds.read(path)
    except gds.InputError as error:
        return [Result(str(path), problems=[str(error)])]
    return [check_cell(layout, top, kit) for top in tops]


def summary(result):
    """Pass line of a cell without problems."""
    first, second, dx, dy = result.worst
    matched = {id(device) for group in result.groups for device in group.devices.values()}
    return (f"{result.name}: centroids coincide ({_plural(len(result.groups), 'group')}, "
            f"{_plural(len(matched), 'device')}, worst {first} and {second}, dx {_nm(dx)} nm, dy {_nm(dy)} nm)")


def check_file(path):
    return [problem for result in check_layout(path) for problem in result.problems]


# COMMAND LINE
def main(argv=None):
    return gds.main(argv, "python3 -m rinprim.checks.centroid",
                    "Check that the devices of every matched pair or mirror share one gate centroid.",
                    check_layout, summary)


if __name__ == "__main__":
    sys.exit(main())
