"""Guard rings around every latch device, judged on the built GDS."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from keep.checks import gds
from keep.tech import tech

LATCH_CELL = "keep_latch"

# ring kinds: the tap implant each transistor kind needs around it
RING_FOR = {"NMOS": "p+", "PMOS": "n-well"}
RING_NAMES = {"p+": "p+ ring", "n-well": "n-well ring"}


@dataclass
class Device:
    name: str
    kind: str
    activ: db.Region


@dataclass
class Finding:
    device: Device
    status: str
    problem: bool

    def line(self):
        centre = self.device.activ.bbox().center()
        place = f"({gds.microns(centre.x)}, {gds.microns(centre.y)}) um"
        return f"{self.device.kind} {self.device.name} at {place}: {self.status}"


def article(kind):
    return f"an {kind}" if kind.startswith("N") else f"a {kind}"


def box_text(box):
    return f"({gds.microns(box.left)}, {gds.microns(box.bottom)}; {gds.microns(box.right)}, {gds.microns(box.top)}) um"


def pieces(region):
    return [db.Region(polygon) for polygon in region.merged().each()]


class Shapes:
    """Merged layers of the whole layout, and the cell that drew each Activ shape.

    Diffusion is split by its implant before devices and taps are told apart, so
    a tap butted against a source stays a tap.
    """

    def __init__(self, layout, top, kit="ihp-sg13g2"):
        self.layout, self.top, self.kit = layout, top, kit
        layer = {name: gds.region(layout, top, name, kit) for name in
                 ("Activ", "pSD", "nSD.block", "NWell", "GatPoly", "Cont", "Metal1")}
        self.activ, self.nwell = layer["Activ"], layer["NWell"]
        self.contacts, self.metal = layer["Cont"], layer["Metal1"]
        self.wells = pieces(self.nwell)
        channels = self.activ & layer["GatPoly"]
        p_diffusion = (self.activ & layer["pSD"]).merged()
        n_diffusion = (self.activ - layer["pSD"] - layer["nSD.block"]).merged()
        self.devices = {"PMOS": p_diffusion.interacting(channels), "NMOS": n_diffusion.interacting(channels)}
        taps = {"p+": p_diffusion.not_interacting(channels), "n-well": n_diffusion.not_interacting(channels)}
        self.rings = {kind: pieces(region) for kind, region in taps.items()}
        self.owners = self._owners(tech(kit).layer("Activ"))

    def _owners(self, layer):
        """(cell name, region in top coordinates) for every cell that draws Activ."""
        index = self.layout.find_layer(*layer)
        owners = {}
        if index is None:
            return []
        iterator = self.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(iterator.trans())
                owners.setdefault(iterator.cell().name, db.Region()).insert(polygon)
            iterator.next()
        return list(owners.items())

    def owner(self, region):
        """The cell whose Activ covers most of the region."""
        shares = [((shapes & region).area(), name) for name, shapes in self.owners]
        area, name = max(shares, default=(0, ""))
        return name if area else "unnamed"


def encloses(ring, target):
    """True when the ring region separates every part of the target from the outside.

    The free space is grown by 1 nm so that ring pieces meeting only at a
    corner point count as a gap.
    """
    free_target = target - ring
    if free_target.is_empty():
        return True
    frame = ring.bbox().enlarged(1000, 1000)
    free = (db.Region(frame) - ring).sized(1).merged()
    border = db.Region(frame) - db.Region(frame.enlarged(-2, -2))
    outside = free.interacting(border)
    return free_target.interacting(outside).is_empty()


def thickness(ring):
    """Width of a rectangular ring band, the largest of its four sides at their middles."""
    outer = ring.bbox()
    middle = outer.center()
    strips = (db.Box(outer.left, middle.y, middle.x, middle.y + 1),
              db.Box(middle.x, middle.y, outer.right, middle.y + 1),
              db.Box(middle.x, outer.bottom, middle.x + 1, middle.y),
              db.Box(middle.x, middle.y, middle.x + 1, outer.top))
    widths = [1]
    for strip in strips:
        for polygon in (ring & db.Region(strip)).each():
            box = polygon.bbox()
            if box.left == outer.left or box.right == outer.right:
                widths.append(box.width())
            if box.bottom == outer.bottom or box.top == outer.top:
                widths.append(box.height())
    return max(widths)


def gap(ring, cover):
    """Where the band of a rectangular ring is not covered.

    The band is taken from the ring's outline and its widest side, so on a ring
    of another shape the place is only a hint.
    """
    outer = ring.bbox()
    thickness_nm = thickness(ring)
    band = db.Region(outer) - db.Region(outer.enlarged(-thickness_nm, -thickness_nm))
    return (band - cover).merged()


def places(region):
    found = [box_text(polygon.bbox()) for polygon in region.each()]
    return ", ".join(found) if found else "an unknown place"


class PlacedLatch:
    """One placement of the latch cell and the findings for its devices."""

    def __init__(self, shapes, path, trans, cell):
        self.shapes, self.path = shapes, path
        self.activ = gds.region(shapes.layout, cell, "Activ", shapes.kit).transformed(trans)
        self.origin = trans.disp
        self.devices = self._devices()

    def _devices(self):
        devices = []
        for kind in ("NMOS", "PMOS"):
            for piece in pieces(self.shapes.devices[kind].interacting(self.activ)):
                devices.append(Device(self.shapes.owner(piece), kind, piece))
        return devices

    @property
    def name(self):
        return f"{self.path} at ({gds.microns(self.origin.x)}, {gds.microns(self.origin.y)}) um"

    def around(self, kind, device):
        """Ring pieces of one kind whose outline holds the device, smallest first."""
        box = device.activ.bbox()
        found = [ring for ring in self.shapes.rings[kind] if box.inside(ring.bbox())]
        return sorted(found, key=lambda ring: ring.bbox().area())

    def judge(self, device):
        want = RING_FOR[device.kind]
        other = "n-well" if want == "p+" else "p+"
        around = self.around(want, device)
        closed = [ring for ring in around if encloses(ring, device.activ)]
        if closed:
            return self._closed(device, want, closed[0])

        for ring in self.around(other, device):
            if encloses(ring, device.activ):
                name = self.shapes.owner(ring)
                return Finding(device, f"wrong kind, {RING_NAMES[other]} {name} around {article(device.kind)}", True)

        if around:
            ring = around[0]
            name = self.shapes.owner(ring)
            missing = gap(ring, ring)
            layer = "Activ" if missing.is_empty() or not (missing - self.shapes.activ).is_empty() else "its implant"
            return Finding(device, f"cut ring {name}, gap in {layer} at {places(missing)}", True)

        stray = self._stray(want, device)
        if stray is not None:
            name = self.shapes.owner(stray)
            return Finding(device, f"ring {name} at {box_text(stray.bbox())} does not surround its device",
                           True)
        return Finding(device, f"missing {RING_NAMES[want]}", True)

    def _closed(self, device, kind, ring):
        name = self.shapes.owner(ring)
        label = RING_NAMES[kind]
        if kind == "p+" and not (ring & self.shapes.nwell).is_empty():
            return Finding(device, f"wrong kind, {label} {name} lies in an n-well", True)
        if kind == "n-well":
            if not (ring - self.shapes.nwell).is_empty():
                return Finding(device, f"wrong kind, {label} {name} has taps outside the n-well", True)
            shared = any((ring - well).is_empty() and (device.activ - well).is_empty() for well in self.shapes.wells)
            if not shared:
                return Finding(device, f"{label} {name} is not in the device's own n-well", True)

        if (self.shapes.contacts & ring).is_empty():
            return Finding(device, f"{label} {name} has no contacts", True)

        # only Metal1 on the band counts, because the ring's net may close a loop elsewhere
        metal = self.shapes.metal & ring
        if not encloses(metal, device.activ):
            return Finding(device, f"cut ring {name}, gap in Metal1 at {places(gap(ring, metal))}", True)
        return Finding(device, f"{label} {name}, closed in Activ and Metal1", False)

    def _stray(self, kind, device):
        """A closed ring of the latch that holds no device at all, nearest first."""
        centre = device.activ.bbox().center()
        stray = []
        for ring in self.shapes.rings[kind]:
            if (ring & self.activ).is_empty():
                continue
            if not any(polygon.holes() for polygon in ring.each()):
                continue
            devices = self.shapes.devices["NMOS"] + self.shapes.devices["PMOS"]
            inside = [piece for piece in pieces(devices)
                      if piece.bbox().inside(ring.bbox()) and encloses(ring, piece)]
            if not inside:
                stray.append(ring)
        return min(stray, key=lambda ring: ring.bbox().center().distance(centre)) if stray else None

    def findings(self):
        return [self.judge(device) for device in self.devices]


def placements(layout, cell, target, path="", trans=None):
    """Every placement of the target cell below and including cell: (path, transformation, cell)."""
    trans = trans or db.ICplxTrans()
    path = f"{path}/{cell.name}" if path else cell.name
    if cell.name == target:
        yield path, trans, cell
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for member in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, target, path, trans * member)


def check(path, latch=LATCH_CELL, holds=False, kit="ihp-sg13g2"):
    """Lines to print, whether the file passes, and the number of latch devices judged.

    latch names the latch cell, or a list of cells each of which counts as one; a cell
    whose every device holds state, such as the start-up cell, names itself.
    """
    layout, top = gds.read(path)
    names = [latch] if isinstance(latch, str) else list(latch)
    if not names:
        raise gds.GdsError("no latch cell named")
    found = [placement for name in names for placement in placements(layout, top, name)]
    wanted = " or ".join(names)
    if not found:
        if holds:
            return [f"{top.name}: no {wanted} found, but this layout is listed as holding one"], False, 0
        return [f"{top.name}: no {wanted}"], True, 0

    shapes = Shapes(layout, top, kit)
    lines, good, devices = [], True, 0
    for where, trans, cell in found:
        placed = PlacedLatch(shapes, where, trans, cell)
        if not placed.devices:
            lines.append(f"{top.name}: latch {placed.name} holds no transistor, fail")
            good = False
        for finding in placed.findings():
            verdict = "fail" if finding.problem else "pass"
            lines.append(f"{top.name}: latch {placed.name} {finding.line()}, {verdict}")
            good = good and not finding.problem
            devices += 1
    return lines, good, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard rings around every latch device in built GDS files")
    parser.add_argument("layouts", nargs="*", help="GDS files (default: every .gds under --gds)")
    parser.add_argument("--gds", help="folder of built layouts")
    parser.add_argument("--latch", action="append", default=None,
                        help=f"a cell that counts as a latch (repeat; default {LATCH_CELL})")
    parser.add_argument("--holding", action="append", default=[],
                        help="a top cell that must hold the latch (repeat)")
    arguments = parser.parse_args(argv)
    arguments.latch = arguments.latch or [LATCH_CELL]

    try:
        paths = gds.layouts(arguments.layouts, arguments.gds)
        absent = sorted(set(arguments.holding) - {path.stem for path in paths})
        if absent:
            raise gds.GdsError(f"no layout for {', '.join(absent)}, listed as holding {' or '.join(arguments.latch)}")
    except gds.GdsError as error:
        print(f"guard rings: error: {error}", file=sys.stderr)
        return 2

    devices = 0

    def judge(path):
        nonlocal devices
        lines, passed, judged = check(path, arguments.latch, path.stem in arguments.holding)
        devices += judged
        return lines, passed

    judged, failed, broken = gds.judge_all(paths, judge, "guard rings: error: ")
    print(f"guard rings: {judged} layouts, {devices} latch devices, {failed} layouts failed{gds.unreadable(broken)}")
    return gds.exit_code(failed, broken)


if __name__ == "__main__":
    sys.exit(main())
