"""Closed p+ substrate rings and n-well rings, sized from an inner box."""

import klayout.db as db

from keep.circuit import Circuit
from keep.layout import Box, Layout, snap, square
from keep.primitives.mos import ParameterError
from keep.tech import tech

KINDS = ("ptap", "nwell")


def inner_box(outline, kit="ihp-sg13g2"):
    """Inner box of a ring around a thick-oxide outline, at the kit's oxide spacing."""
    return outline.grow(tech(kit).nm("TGO_b"))


def ring_boxes(inner, width):
    """Bottom, top, left and right sides; the corners belong to bottom and top."""
    outer = inner.grow(width)
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


class GuardRing:
    """Activ, contacts and Metal1 around an inner box, on one net.

    The n-well ring's NWell covers the inner box as well, so PMOS devices placed
    inside sit in the ring's own well.
    """

    def __init__(self, kind, inner, width=300, net="B", name=None, kit="ihp-sg13g2"):
        t = tech(kit)
        if kind not in KINDS:
            raise ParameterError(f"ring kind '{kind}' is not one of {list(KINDS)}")
        minimum = t.nm("Cnt_a") + 2 * t.nm("Cnt_c")
        if width < minimum:
            raise ParameterError(f"ring width = {width} nm is below the {minimum} nm a contact row needs")
        if inner.width <= 0 or inner.height <= 0:
            raise ParameterError(f"ring inner box {inner} is empty")
        self.kind, self.inner, self.width, self.net, self.kit = kind, inner, width, net, kit
        self.outer = inner.grow(width)
        self.name = name or f"keep_ring_{kind}_{inner.width}x{inner.height}"
        self.circuit = Circuit(self.name, [net])
        self.layout = self._draw(t)

    def _draw(self, t):
        layout = Layout(self.name, self.kit)
        cont, space = t.nm("Cnt_a"), t.nm("Cnt_b")
        pitch = cont + space
        sides = ring_boxes(self.inner, self.width)
        for side in sides:
            layout.rect("Activ", side)
            layout.rect("Metal1", side)

        # contact rows on the centre line of each side, the side rows clear of the corners
        offset = snap((self.width - cont) // 2, layout.grid)
        clearance = max(space - offset, 0)
        for index, side in enumerate(sides):
            horizontal = index < 2
            if horizontal:
                start, stop, fixed = side.x0 + offset, side.x1 - offset - cont, side.y0 + offset
            else:
                start, stop, fixed = side.y0 + clearance, side.y1 - clearance - cont, side.x0 + offset
            count = (stop - start) // pitch + 1 if stop >= start else 0
            spare = snap((stop - start - (count - 1) * pitch) // 2, layout.grid) if count else 0
            for step in range(count):
                along = start + spare + step * pitch
                if horizontal:
                    layout.rect("Cont", Box(along, fixed, along + cont, fixed + cont))
                else:
                    layout.rect("Cont", Box(fixed, along, fixed + cont, along + cont))

        if self.kind == "ptap":
            grow = t.nm("pSD_c1")
            outer, inner = self.outer.grow(grow), self.inner.grow(-grow)
            for side in ring_boxes(inner, (outer.x1 - inner.x1)):
                layout.rect("pSD", side)
        else:
            layout.rect("NWell", self.outer.grow(t.nm("NW_e")))
        bottom = sides[0]
        label = Box(bottom.x0 + self.width, bottom.y0, bottom.x0 + 2 * self.width, bottom.y1)
        layout.pin(self.net, "Metal1", label)
        return layout


def closed_around(boxes, inner, band=150):
    """True when the merged boxes form a ring, at least band nm wide, whose hole holds the inner box.

    The region is shrunk first, so that sides meeting only at a point or along a
    sliver do not count as a closed ring.
    """
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    shrink = band // 2 - 1
    region = region.merged().sized(-shrink)
    target = db.Region(db.Box(inner.x0, inner.y0, inner.x1, inner.y1))
    for polygon in region.each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index)))).sized(-shrink)
            if (target - hole).is_empty():
                return True
    return False


def tile_vias(array, x, y, step, kit="ihp-sg13g2"):
    """Via1 on the gate pad's left end and on the last drain column of an array placed at (x, y)."""
    t = tech(kit)
    gate = array.layout.pins["G"][0][1].shift(x, y)
    drain = array.layout.pins["D"][0][1].shift(x, y)
    via = t.nm("V1_a")
    gate_via = square(gate.x0 + t.nm("V1_c1") + via // 2, (gate.y0 + gate.y1) // 2, via, step)
    drain_via = square(drain.x1 - t.nm("Cnt_a") // 2, (drain.y0 + drain.y1) // 2, via, step)
    return gate_via, drain_via


def ringed_tile(layout, array, x, y, net, name, width=300, kit="ihp-sg13g2"):
    """Place a MOS array in its own ring at (x, y), tie its source to the ring, and put Via1 on gate and drain.

    The ring is p+ for an NMOS and n-well for a PMOS, on net. Returns the two vias,
    the ring's outer box, the ring and the offset.
    """
    t = tech(kit)
    kind = "ptap" if array.kind == "nmos" else "nwell"
    ring = GuardRing(kind, inner_box(array.outline, kit), width=width, net=net, name=name, kit=kit)
    layout.place(array.layout, x, y)
    layout.place(ring.layout, x, y)
    source = array.layout.pins["S"][0][1].shift(x, y)
    step = layout.grid
    layout.rect("Metal1", Box(ring.inner.x0 + x - step, source.y0, source.x0 + step, source.y1))
    drain = array.layout.pins["D"][0][1].shift(x, y)
    enclosure = t.nm("V1_c1")
    gate_via, drain_via = tile_vias(array, x, y, step, kit)
    layout.rect("Metal1", Box(drain_via.x0 - enclosure, drain.y0, drain_via.x1 + enclosure, drain.y1))
    for box in (gate_via, drain_via):
        layout.rect("Via1", box)
    return {"gate": gate_via, "drain": drain_via, "outer": ring.outer.shift(x, y), "ring": ring, "x": x, "y": y}
