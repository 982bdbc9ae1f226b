import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from functools import partial
from itertools import combinations

import klayout.db as db

from ..cells import tech
from . import gds
from .rings import GROUND, SUPPLY

LIMIT = Fraction(tech.GRID)  # nm, largest centroid offset that passes in x and in y

CONDUCTORS = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
LABELS = {
    "li1": ("li1.label",),
    "met1": ("met1.label", "met1.pin"),
    "met2": ("met2.label", "met2.pin"),
    "met3": ("met3.label", "met3.pin"),
    "met4": ("met4.label", "met4.pin"),
    "met5": ("met5.label", "met5.pin"),
}
RAILS = {"n": GROUND, "p": SUPPLY}  # gate labels that hold a finger off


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
    devices: dict           # device name (its other net, or the name given to --match) to Device


@dataclass
class Result:
    name: str
    devices: list = field(default_factory=list)
    dummies: int = 0        # shorted fingers and fingers held off by a rail on the gate
    off: int = 0            # of which held off by a rail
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
        path = [self.sd] + [layers[name] for name in CONDUCTORS]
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

    def labels(self, net):
        """Label texts on a net; KLayout joins several with commas."""
        return set(net.name.split(",")) if net.name else set()

    def place(self, net):
        """Where the diffusion (or poly) of a net starts."""
        box = self.l2n.shapes_of_net(net, self.sd, True).bbox()
        if box.empty():
            box = self.l2n.shapes_of_net(net, self.poly, True).bbox()
        return f"({gds.um(box.left, self.dbu)}, {gds.um(box.bottom, self.dbu)}) um"

    def name(self, net):
        """Label of a net, or where it starts."""
        key = net.cluster_id
        if key not in self.names:
            self.names[key] = net.name or f"net at {self.place(net)}"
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


def _sizes(found, dbu):
    return ", ".join(f"{gds.um(width, dbu)} x {gds.um(height, dbu)}" for width, height in sorted(found.size)) + " um"


def _unique(names, suffix):
    """Add a suffix to every repeated name, where the suffixes tell the repeats apart."""
    keys = {}
    for key, name in names.items():
        keys.setdefault(name, []).append(key)
    renamed = dict(names)
    for name, same in keys.items():
        if len(same) > 1 and len({suffix(key) for key in same}) > 1:
            for key in same:
                renamed[key] = name + suffix(key)
    return renamed


def _members(keys, shared, devices, extraction):
    """Name of every device of a group, by its other net, to its key."""
    others = {key: devices[key].nets[next(net for net in key[2] if net != shared)] for key in keys}
    names = {key: extraction.name(net) for key, net in others.items()}

    # One label can sit on several nets, so a repeated name takes the gate,
    # then the place of the net, then a number, and no member is lost.
    names = _unique(names, lambda key: f" (gate {devices[key].device.gate})")
    names = _unique(names, lambda key: f" at {extraction.place(others[key])}")
    names = _unique(names, lambda key: f" #{keys.index(key) + 1}")
    return {name: key for key, name in sorted(names.items(), key=lambda item: item[1])}


def _reference(members, devices):
    """Diode-connected device of a mirror, or else one of its most common finger size."""
    sizes = Counter(devices[key].size for key in members.values())
    return min(members, key=lambda name: (members[name][1] not in members[name][2],
                                          -sizes[devices[members[name]].size], name))


def _groups(devices, extraction, cell):
    """Mirrors and pairs found on shared source/drain nets, and the problems met on the way."""
    sharing, nets = {}, {}
    for key, found in devices.items():
        nets.update(found.nets)
        for net in key[2]:
            sharing.setdefault((key[0], net), []).append(key)

    groups, problems, seen = [], [], set()
    for polarity, shared in sorted(sharing, key=lambda pair: (pair[0], extraction.name(nets[pair[1]]))):
        keys = sharing[polarity, shared]
        net = extraction.name(nets[shared])
        gates = {}
        for key in keys:
            gates.setdefault(key[1], []).append(key)

        # MIRRORS
        for same in gates.values():
            if len(same) < 2 or frozenset(same) in seen:
                continue
            seen.add(frozenset(same))
            members = _members(same, shared, devices, extraction)
            groups.append(Group(polarity, net, {name: devices[key].device for name, key in members.items()}))
            reference = _reference(members, devices)
            size = devices[members[reference]].size
            for name, key in members.items():
                if devices[key].size != size:
                    problems.append(f"{cell}: {name} of the mirror on net {net} has fingers of another size "
                                    f"({_sizes(devices[key], extraction.dbu)}) than {reference} "
                                    f"({_sizes(devices[members[reference]], extraction.dbu)})")

        # PAIRS
        sizes = {}
        for same in gates.values():
            if len(same) == 1:
                sizes.setdefault(devices[same[0]].size, []).append(same[0])
        for same in sizes.values():
            if len(same) < 2 or frozenset(same) in seen:
                continue
            seen.add(frozenset(same))
            members = _members(same, shared, devices, extraction)
            if len(same) == 2:
                groups.append(Group(polarity, net, {name: devices[key].device for name, key in members.items()}))
            else:
                problems.append(f"{cell}: ambiguous: {len(same)} devices of one finger size share net {net} "
                                f"({', '.join(members)}); name the matched devices with --match")
    return groups, problems


def _named(match, devices, extraction, cell):
    """Groups named on the command line, and the problems met on the way."""
    groups, problems = [], []
    for names in match:
        names = tuple(names)
        if len(names) < 2:
            problems.append(f"{cell}: --match {','.join(names)} names fewer than two devices")
            continue

        chosen = {}
        for name in names:
            found = [key for key, entry in devices.items()
                     if any(name in extraction.labels(net) for net in entry.nets.values())]
            if len(found) == 1:
                chosen[name] = found[0]
            elif found:
                problems.append(f"{cell}: --match names {name}, which {len(found)} devices have")
            else:
                problems.append(f"{cell}: --match names {name}, which no device has")
        if len(chosen) < len(names):
            continue
        if len(set(chosen.values())) < len(chosen):
            problems.append(f"{cell}: --match {','.join(names)} names one device twice")
            continue

        shared = set.intersection(*(set(key[2]) for key in chosen.values()))
        first = chosen[names[0]]
        net = extraction.name(devices[first].nets[shared.pop()]) if len(shared) == 1 else ",".join(names)
        polarity = "".join(sorted({key[0] for key in chosen.values()}))
        groups.append(Group(polarity, net, {name: devices[key].device for name, key in chosen.items()}))
    return groups, problems


def _split_labels(devices, extraction, cell):
    """Labels on two or more unconnected source/drain nets, or gate nets, of the devices of the check.

    Pieces in different roles do not count, so the gate of a dummy or of a
    reference routed on a track of its own under its drain's label passes
    here. LVS judges that open.
    """
    roles = ({net for key in devices for net in key[2]}, {key[1] for key in devices})
    pieces = {}
    for net in extraction.circuit.each_net() if extraction.circuit else []:
        for label in extraction.labels(net):
            pieces.setdefault(label, []).append(net.cluster_id)

    problems = []
    for label, nets in sorted(pieces.items()):
        count = max(len(role.intersection(nets)) for role in roles)
        if count > 1:
            problems.append(f"{cell}: label {label} sits on {count} nets that are not connected")
    return problems


# CELL CHECK
def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def _dummies(result):
    kinds = [f"{count} {word}" for count, word in ((result.dummies - result.off, "shorted"), (result.off, "off"))
             if count]
    return " and ".join(kinds) + " dummy finger" + ("" if result.dummies == 1 else "s")


def check_cell(layout, top, kit, match=None):
    """Result of one top cell; match lists tuples of names that replace the inferred groups."""
    result = Result(top.name)
    try:
        _check(result, layout, top, kit, match)
    except RuntimeError as error:
        result.problems.append(f"{top.name}: net extraction failed ({str(error).splitlines()[0]})")
    except tech.KitError as error:
        result.problems.append(f"{top.name}: cannot map the layers ({error})")
    return result


@dataclass
class _Found:
    polarity: str
    gate: object            # gate net
    nets: dict              # cluster id to source/drain net
    polygons: list = field(default_factory=list)
    size: frozenset = None  # gate bbox widths and heights in database units
    device: Device = None


def _check(result, layout, top, kit, match):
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
        if {label.upper() for label in extraction.labels(gate)} & RAILS[polarity]:
            result.dummies += 1
            result.off += 1
            continue
        key = (polarity, gate.cluster_id, frozenset((source.cluster_id, drain.cluster_id)))
        found = devices.setdefault(key, _Found(polarity, gate, {source.cluster_id: source, drain.cluster_id: drain}))
        found.polygons += polygons

    if count != extraction.count and not extraction.log:
        problems.append(f"{top.name}: {count} transistors extracted from {extraction.count} gates")

    for found in devices.values():
        found.size = frozenset((polygon.bbox().width(), polygon.bbox().height()) for polygon in found.polygons)
        found.device = Device(
            polarity=found.polarity,
            gate=extraction.name(found.gate),
            nets=tuple(sorted(extraction.name(net) for net in found.nets.values())),
            fingers=len(found.polygons),
            centroid=centroid(found.polygons, scale))
        result.devices.append(found.device)

    problems += _split_labels(devices, extraction, top.name)

    # MATCHED GROUPS
    if match:
        result.groups, faults = _named(match, devices, extraction, top.name)
    else:
        result.groups, faults = _groups(devices, extraction, top.name)
    problems += faults
    if not result.groups:
        if faults:
            return
        if extraction.gate.is_empty():
            reason = "no gate (poly over diff) in the cell"
        else:
            reason = _plural(len(devices), "device")
            if result.dummies:
                reason += f" and {_dummies(result)} left out"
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
def check_layout(path, match=None):
    """Results per top cell of one GDS; an unreadable file gives one result named after the file."""
    try:
        layout, tops, kit = gds.read(path)
    except gds.InputError as error:
        return [Result(str(path), problems=[str(error)])]
    return [check_cell(layout, top, kit, match) for top in tops]


def summary(result):
    """Pass line of a cell without problems."""
    first, second, dx, dy = result.worst
    matched = {id(device) for group in result.groups for device in group.devices.values()}
    return (f"{result.name}: centroids coincide ({_plural(len(result.groups), 'group')}, "
            f"{_plural(len(matched), 'device')}, worst {first} and {second}, dx {_nm(dx)} nm, dy {_nm(dy)} nm)")


def check_file(path, match=None):
    return [problem for result in check_layout(path, match) for problem in result.problems]


# COMMAND LINE
PROG = "python3 -m rinprim.checks.centroid"
DESCRIPTION = "Check that the devices of every matched pair or mirror share one gate centroid."


def _names(text):
    names = tuple(text.split(","))
    if len(names) < 2 or "" in names:
        raise argparse.ArgumentTypeError(f"{text!r} is not two or more names joined by commas")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description=DESCRIPTION)
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--match", action="append", type=_names, metavar="NAME,NAME[,...]",
                        help="devices of one matched group, each named by a label on its source or drain; "
                             "repeat for more groups, which then replace the inferred ones in every file")
    arguments = parser.parse_intermixed_args(argv)
    if not arguments.gds:
        parser.print_usage(sys.stderr)
        print("no GDS file given", file=sys.stderr)
        return 1

    # The file list goes after "--", so that a path that starts with a dash
    # is not read as an option a second time.
    return gds.main(["--", *arguments.gds], PROG, DESCRIPTION, partial(check_layout, match=arguments.match), summary)


if __name__ == "__main__":
    sys.exit(main())
