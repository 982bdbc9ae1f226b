import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import gds

GROUND = {"VSS", "VGND", "VNB", "VSUB", "GND"}
SUPPLY = {"VDD", "VPWR", "VPB", "VCC"}
WELL = SUPPLY | {"BULK"}     # a resistor's well may follow its own bulk port


@dataclass
class Result:
    name: str
    rings: int = 0
    problems: list = field(default_factory=list)


# LAYERS
class _Layers:
    def __init__(self, layout, top, kit):
        self.layout, self.top, self.kit = layout, top, kit

    def _index(self, name):
        return self.layout.find_layer(*self.kit.layer(name))

    def region(self, name):
        index = self._index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def texts(self, *names):
        found = db.Texts()
        for name in names:
            index = self._index(name)
            if index is not None:
                found += db.Texts(self.top.begin_shapes_rec(index))
        return found


# CONNECTIVITY
def _tie(ring, layers):
    """Flood the ring's net up to met1; returns the met1 reached and where the path stopped."""
    licon, li1, mcon, met1 = layers["licon1"], layers["li1"], layers["mcon"], layers["met1"]
    taps, lis, metals = ring.dup(), db.Region(), db.Region()
    stop = None
    while True:
        size = (taps.area(), lis.area(), metals.area())
        lis = lis | li1.overlapping(licon.overlapping(taps))
        metals = metals | met1.overlapping(mcon.overlapping(lis))
        lis = lis | li1.overlapping(mcon.overlapping(metals))
        taps = taps | layers["tap"].overlapping(licon.overlapping(lis))
        if (taps.area(), lis.area(), metals.area()) == size:
            break
    if licon.overlapping(ring).is_empty():
        stop = "no licon1 on its tap"
    elif lis.is_empty():
        stop = "no li1 over its licon1"
    elif metals.is_empty():
        stop = "no mcon up to met1"
    return metals, stop


# POLARITY
def _kind(ring, layers):
    psdm, nsdm, nwell = layers["psdm"], layers["nsdm"], layers["nwell"]
    if (ring - psdm).is_empty() and (ring & nsdm).is_empty() and (ring & nwell).is_empty():
        return "p+ substrate"
    if (ring - nsdm).is_empty() and (ring - nwell).is_empty() and (ring & psdm).is_empty():
        return "n-well"
    return None


# CELL CHECK
def check_cell(layout, top, kit):
    result = Result(top.name)
    problems = result.problems
    dbu = layout.dbu
    source = _Layers(layout, top, kit)
    layers = {name: source.region(name).merged()
              for name in ("diff", "licon1", "li1", "mcon", "met1", "psdm", "nsdm", "nwell")}

    # Merge the tap with minimum coherence to avoid counting a ring that
    # closes only at a corner.
    layers["tap"] = source.region("tap").merged(True, 0)
    labels = source.texts("met1.label", "met1.pin")

    diff = layers["diff"]
    if diff.is_empty():
        problems.append(f"{top.name}: no guarded diffusion, the cell holds no diff shapes")
        return result

    # RINGS AND HOLES
    holes = db.Region()
    rings = []
    for polygon in layers["tap"].each():
        inside = db.Region()
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            holes += hole
            inside += diff.inside(hole)
        if not inside.is_empty():
            rings.append(polygon)

    for polygon in diff.not_inside(holes.merged()).each():
        problems.append(f"{top.name}: open ring or no ring around diffusion at {gds.where(polygon.bbox(), dbu)}")

    # EACH RING
    for polygon in rings:
        where = gds.where(polygon.bbox(), dbu)
        ring = db.Region(db.Polygon(polygon))
        if polygon.holes() > 1:
            problems.append(f"{top.name}: ring at {where} has {polygon.holes()} holes")

        kind = _kind(ring, layers)
        if kind is None:
            problems.append(f"{top.name}: ring at {where} is neither p+ substrate (tap under psdm) "
                            f"nor n-well (tap under nsdm in nwell)")

        metals, stop = _tie(ring, layers)
        names = sorted({text.string for text in labels.interacting(metals).each()})
        if not names:
            reason = stop or "its met1 carries no label"
            problems.append(f"{top.name}: untied ring at {where}, {reason}")
            continue
        if kind is None:
            continue
        wanted, word = (GROUND, "ground") if kind == "p+ substrate" else (WELL, "supply or bulk")
        wrong = [name for name in names if name.upper() not in wanted]
        for name in wrong:
            problems.append(f"{top.name}: {kind} ring at {where} is labelled {name}, not a {word} name")

    result.rings = len(rings)
    return result


# FILE CHECK
def check_layout(path):
    """Results per top cell of one GDS; an unreadable file gives one result named after the file."""
    try:
        layout, tops, kit = gds.read(path)
    except gds.InputError as error:
        return [Result(str(path), problems=[str(error)])]
    return [check_cell(layout, top, kit) for top in tops]


def check_file(path):
    return [problem for result in check_layout(path) for problem in result.problems]


# COMMAND LINE
def main(argv=None):
    return gds.main(argv, "python3 -m rinprim.checks.rings",
                    "Check that every diffusion is inside a closed, tied guard ring.",
                    check_layout, lambda result: f"{result.name}: rings closed and tied ({result.rings})")


if __name__ == "__main__":
    sys.exit(main())
