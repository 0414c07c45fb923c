"""Demo instances of the primitives, one cell each, as signoff checks them."""

from keep.circuit import Circuit
from keep.layout import Box, Layout
from keep.primitives.mos import MosArray
from keep.primitives.rings import GuardRing, inner_box


def ringed_array(name, kind, w, l, fingers, dummies, ring_width=300, kit="ihp-sg13g2"):
    """A MOS array inside its own ring: p+ for nmos, n-well for pmos, both on net B."""
    array = MosArray(kind, w, l, fingers, dummies, kit=kit)
    ring = GuardRing("ptap" if kind == "nmos" else "nwell", inner_box(array.outline, kit), width=ring_width,
                     net="B", name=f"{name}_ring", kit=kit)
    circuit = Circuit(name, ["D", "G", "S", "B"])
    circuit.add_instance("X1", array.circuit, {"D": "D", "G": "G", "S": "S", "B": "B"})
    layout = Layout(name, kit)
    layout.place(array.layout, 0, 0)
    layout.place(ring.layout, 0, 0)
    step = layout.grid
    for bulk in array.bulk_pins:
        if bulk.x1 <= 0:
            layout.rect("Metal1", Box(ring.inner.x0 - step, bulk.y0, bulk.x0 + step, bulk.y1))
        else:
            layout.rect("Metal1", Box(bulk.x1 - step, bulk.y0, ring.inner.x1 + step, bulk.y1))
    for net in ("D", "G", "S"):
        metal, box = array.layout.pins[net][0]
        layout.pin(net, metal, box)
    metal, box = ring.layout.pins["B"][0]
    layout.pin("B", metal, box)
    return circuit, layout


