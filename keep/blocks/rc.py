"""RC networks: a serpentine and cmim arrays in one p+ ring."""

from keep.circuit import Circuit
from keep.layout import Box, Layout
from keep.primitives.capacitor import MimArray
from keep.primitives.mos import ParameterError
from keep.primitives.resistor import Serpentine
from keep.primitives.rings import GuardRing
from keep.primitives.route import pad_size, via_stack
from keep.tech import tech

RING_WIDTH = 300
GAP = 1000


class RcNetwork:
    """A serpentine from port start to port end, and capacitors whose top plates sit on end.

    Each capacitor is (name, MimArray, bottom net), and the bottom net is either the
    start port or VSS. Bottom plates are kept off the end node, so the larger
    parasitic capacitance of the Metal5 plate to the substrate never loads it.
    """

    def __init__(self, name, ports, resistor, capacitors, kit="ihp-sg13g2"):
        self.name, self.kit = name, kit
        self.start, self.end = ports
        if not capacitors:
            raise ParameterError(f"{name}: an RC network needs at least one capacitor")
        for label, _, bottom in capacitors:
            if bottom not in (self.start, "VSS"):
                raise ParameterError(f"{name}: bottom plate of {label} must be on {self.start} or VSS, not {bottom}")
        self.resistor = Serpentine._unringed(*resistor, name=f"{name}_r", kit=kit)
        self.capacitors = [(label, MimArray(*size, name=f"{name}_{label.lower()}", kit=kit), bottom)
                           for label, size, bottom in capacitors]
        self.circuit = self._circuit()
        self.layout = self._draw(tech(kit))

    def _circuit(self):
        circuit = Circuit(self.name, [self.start, self.end, "VSS"])
        circuit.add_instance("R", self.resistor.circuit, {"A": self.start, "B": self.end, "VSS": "VSS"})
        for label, array, bottom in self.capacitors:
            circuit.add_instance(label, array.circuit, {"PLUS": self.end, "MINUS": bottom})
        return circuit

    def _draw(self, t):
        layout = Layout(self.name, self.kit)
        resistor = self.resistor
        layout.place(resistor.layout, 0, 0)
        start_pad = resistor.pads[0][0]
        end_pad = resistor.pads[-1][1 if resistor.segments % 2 else 0]
        metal_space = t.nm("Mn_b")
        top_pad = pad_size("TopMetal1", t.nm("TV1_a"), t)

        # end node: Metal1 from the last head to a stack up to the top plates
        stack_x = resistor.outline.x1 + GAP + top_pad // 2
        stack_y = (end_pad.y0 + end_pad.y1) // 2
        layout.rect("Metal1", Box(end_pad.x0, end_pad.y0, stack_x, end_pad.y1))
        end_stack = via_stack(layout, stack_x, stack_y, "Metal1", "TopMetal1")
        self.end_stack, self.start_pad = end_stack, start_pad

        # capacitors side by side, right of the stack
        x = end_stack["TopMetal1"].x1 + GAP
        plates = []
        for label, array, bottom in self.capacitors:
            offset_x = x - array.bottom.x0
            layout.place(array.layout, offset_x, 0)
            plates.append((array.bottom.shift(offset_x, 0), array.top.shift(offset_x, 0), bottom))
            x = array.bottom.shift(offset_x, 0).x1 + metal_space + GAP

        # TopMetal1 band from the stack across every top plate, as tall as the lowest plate
        tops = [top for _, top, _ in plates]
        band = Box(end_stack["TopMetal1"].x0, max(top.y0 for top in tops), tops[-1].x1, min(top.y1 for top in tops))
        layout.rect("TopMetal1", band)
        sheet = band.union(end_stack["TopMetal1"])
        layout.rect("TopMetal1", Box(sheet.x0, sheet.y0, end_stack["TopMetal1"].x1, sheet.y1))
        for top in tops:
            sheet = sheet.union(top)

        # start node under the start head, on Metal2 below everything
        low = min(box.y0 for box in [resistor.outline, sheet] + [bottom for bottom, _, _ in plates]) - GAP
        ring_inner = Box(resistor.outline.x0 - GAP, low - GAP, x, max(sheet.y1, resistor.outline.y1) + GAP)
        for bottom, _, net in plates:
            if net == self.start:
                self._start_route(layout, start_pad, bottom, low)
            else:
                self._ground_route(layout, bottom, ring_inner)

        ring = GuardRing("ptap", ring_inner, width=RING_WIDTH, net="VSS", name=f"{self.name}_ring", kit=self.kit)
        layout.place(ring.layout, 0, 0)
        self.ring = ring
        layout.pin(self.start, "Metal1", start_pad)
        layout.pin(self.end, "Metal1", end_pad)
        metal, box = ring.layout.pins["VSS"][0]
        layout.pin("VSS", metal, box)
        return layout

    def _start_route(self, layout, start_pad, bottom, low):
        """Metal2 from the start head down to the low track, across, and up to the bottom plate."""
        x = (start_pad.x0 + start_pad.x1) // 2
        first = via_stack(layout, x, (start_pad.y0 + start_pad.y1) // 2, "Metal1", "Metal2")["Metal2"]
        target_x = (bottom.x0 + bottom.x1) // 2
        last = via_stack(layout, target_x, low, "Metal2", "Metal5")
        layout.rect("Metal2", Box(first.x0, low, first.x1, first.y1))
        layout.rect("Metal2", Box(first.x0, last["Metal2"].y0, last["Metal2"].x1, last["Metal2"].y1))
        layout.rect("Metal5", Box(last["Metal5"].x0, last["Metal5"].y0, last["Metal5"].x1, bottom.y0 + 1000))

    def _ground_route(self, layout, bottom, ring_inner):
        """A stack on the ring's right side, under a Metal5 tab from the bottom plate."""
        x = ring_inner.x1 + RING_WIDTH // 2
        y = (bottom.y0 + bottom.y1) // 2
        stack = via_stack(layout, x, y, "Metal1", "Metal5")
        layout.rect("Metal5", Box(bottom.x1 - 1000, stack["Metal5"].y0, stack["Metal5"].x1, stack["Metal5"].y1))


def bit_rc(name="keep_rc_bit", kit="ihp-sg13g2"):
    """RX and CX of the detector bit: about 510 kohm and 2 pF, 1.02 us."""
    return RcNetwork(name, ("VDDK", "VX"), (0.5, 38.5, 26), [("CX", (18.2, 18.2, 2, 2), "VSS")], kit)


def divider_bit4(name="keep_divider_bit4", kit="ihp-sg13g2"):
    """Compensated divider of bit 4: RF4 parallel with C1 from VDD to VDDK, C2 to VSS.

    C1 is one unit and C2 four equal units, so a4 = 0.2, and RF4 (C1 + C2) is 0.5 us.
    """
    return RcNetwork(name, ("VDD", "VDDK"), (0.5, 38.5, 10),
                     [("C1", (18.2, 18.2, 1, 1), "VDD"), ("C2", (18.2, 18.2, 2, 2), "VSS")], kit)
