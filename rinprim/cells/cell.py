from dataclasses import dataclass, field

import gdstk

from . import tech


class DrawError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        """Middle of the box, rounded down to the grid."""
        half = 2 * tech.GRID
        return ((self.x0 + self.x1) // half * tech.GRID, (self.y0 + self.y1) // half * tech.GRID)


@dataclass
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Device:
    name: str
    model: str
    nets: tuple  # drain gate source body
    w: int       # one finger
    l: int
    nf: int


@dataclass
class Capacitor:
    name: str
    model: str
    nets: tuple  # top plate first, then bottom plate
    w: int
    l: int


@dataclass
class Cell:
    name: str
    kit: object = field(default_factory=tech.kit)
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    notes: list = field(default_factory=list)   # comment lines for the netlist

    def __post_init__(self):
        self.gds = gdstk.Cell(self.name)
        self.boxes = {}

    def add(self, layer, box):
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % tech.GRID:
                raise DrawError(f"{self.name}: {layer} edge at {value} nm is off the {tech.GRID} nm grid (x.1b)")
        if box.width <= 0 or box.height <= 0:
            raise DrawError(f"{self.name}: empty {layer} shape {box}")
        number, datatype = self.kit.layer(layer)
        self.gds.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=number, datatype=datatype))
        self.boxes.setdefault(layer, []).append(box)
        return box

    def extent(self, *layers):
        found = [box for layer in layers for box in self.boxes.get(layer, [])]
        if not found:
            return None
        total = found[0]
        for box in found[1:]:
            total = total.union(box)
        return total

    def port(self, name, layer, box):
        """Pin shape and label of a port on metal, in the top cell."""
        self.add(f"{layer}.pin", box)
        number, texttype = self.kit.layer(f"{layer}.label")
        x, y = box.center
        self.gds.add(gdstk.Label(name, (x / 1000, y / 1000), layer=number, texttype=texttype))
        self.ports.append(Port(name, layer, box))

    def port_names(self):
        names = []
        for port in self.ports:
            if port.name not in names:
                names.append(port.name)
        return names

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds, *self.gds.dependencies(True))
        library.write_gds(str(path))
