"""gdstk cells drawn in integer nanometres on the kit's grid."""

from dataclasses import dataclass
from datetime import datetime

import gdstk

from keep.tech import tech


# the GDS library date, fixed so that two builds of the same source are equal byte for byte
GDS_DATE = datetime(2000, 1, 1)


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1


def snap(value, grid):
    """Down to the grid."""
    return value // grid * grid


def square(x, y, size, grid):
    """A size x size box near centre (x, y), its corner on the grid."""
    x0 = snap(x - size // 2, grid)
    y0 = snap(y - size // 2, grid)
    return Box(x0, y0, x0 + size, y0 + size)


def unique_cells(top):
    """top's cells below it, each name once. Two generator objects may draw the same child under
    one name (a bit and its copy each draw keep_latch); they must then be equal."""
    found, walked = {}, set()
    waiting = [reference.cell for reference in top.references]
    while waiting:
        cell = waiting.pop()
        if id(cell) in walked:
            continue
        walked.add(id(cell))
        known = found.setdefault(cell.name, cell)
        if known is not cell and signature(known) != signature(cell):
            raise LayoutError(f"{top.name}: two different cells are named {cell.name}")
        # the children of an equal copy are walked too, since a signature names them only
        waiting.extend(reference.cell for reference in cell.references)
    # gdstk keeps one cell a name, in its own order
    return top.dependencies(True)


def signature(cell):
    """Polygons, labels and references of one cell, in a comparable form."""
    polygons = sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
                      for polygon in cell.polygons)
    labels = sorted((label.text, label.layer, label.texttype, tuple(label.origin)) for label in cell.labels)
    references = sorted((reference.cell.name, tuple(reference.origin), reference.x_reflection)
                        for reference in cell.references)
    return polygons, labels, references


class Layout:
    def __init__(self, name, kit="ihp-sg13g2"):
        self.tech = tech(kit)
        self.grid = self.tech.grid_nm
        self.cell = gdstk.Cell(name)
        self.name = name
        self.pins = {}
        self.children = []
        # why this cell may only be placed inside another, or None when it stands alone
        self.placed_only = None

    def _check_grid(self, *values):
        for value in values:
            if value % self.tech.grid_nm:
                raise LayoutError(f"{self.name}: coordinate {value} nm is off the {self.tech.grid_nm} nm grid")

    def rect(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self._check_grid(box.x0, box.y0, box.x1, box.y1)
        number, datatype = self.tech.layer(layer)
        self.cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                      layer=number, datatype=datatype))
        return box

    def pin(self, net, metal, box):
        """Drawn metal, a pin shape, and the net name on the metal's text purpose."""
        self.rect(metal, box)
        self.rect(f"{metal}.pin", box)
        number, datatype = self.tech.layer(f"{metal}.text")
        centre = ((box.x0 + box.x1) / 2000, (box.y0 + box.y1) / 2000)
        self.cell.add(gdstk.Label(net, centre, layer=number, texttype=datatype))
        self.pins.setdefault(net, []).append((metal, box))

    def place(self, child, x, y, mirror=False):
        """child with its origin at (x, y); mirror flips it top to bottom (y to -y) first."""
        self._check_grid(x, y)
        self.cell.add(gdstk.Reference(child.cell, (x / 1000, y / 1000), x_reflection=mirror))
        self.children.append((child, x, y))

    def shapes(self, layer):
        """Boxes of one layer in this cell and below, in nm."""
        number, datatype = self.tech.layer(layer)
        boxes = []
        for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
            xs = [round(point[0] * 1000) for point in polygon.points]
            ys = [round(point[1] * 1000) for point in polygon.points]
            boxes.append(Box(min(xs), min(ys), max(xs), max(ys)))
        return boxes

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))

    def write(self, path):
        if self.placed_only:
            raise LayoutError(f"{self.name} is not written as a cell of its own: {self.placed_only}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *unique_cells(self.cell))
        library.write_gds(str(path), timestamp=GDS_DATE)
