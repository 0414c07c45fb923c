"""RC networks: a serpentine and cmim arrays in one p+ ring, and the four filter cells of the converter."""

import math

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

    def __init__(self, name, ports, resistor, capacitors, kit="ihp-sg13g2", under=False):
        self.name, self.kit, self.under = name, kit, under
        self.start, self.end = ports
        if not capacitors:
            raise ParameterError(f"{name}: an RC network needs at least one capacitor")
        for label, _, bottom in capacitors:
            if bottom not in (self.start, "VSS"):
                raise ParameterError(f"{name}: bottom plate of {label} must be on {self.start} or VSS, not {bottom}")
        if under and resistor[2] % 2 == 0:
            raise ParameterError(f"{name}: a serpentine under the plates needs an odd number of segments, so that "
                                 f"its end head sits at the top, away from the start route; {resistor[2]} is even")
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

        if self.under:
            # end node: Metal2 from the top head, over the serpentine, to a stack left of it
            stack_x = resistor.outline.x0 - GAP - top_pad // 2
            stack_y = (end_pad.y0 + end_pad.y1) // 2
            head = via_stack(layout, (end_pad.x0 + end_pad.x1) // 2, stack_y, "Metal1", "Metal2")["Metal2"]
            end_stack = via_stack(layout, stack_x, stack_y, "Metal2", "TopMetal1")
            layout.rect("Metal2", Box(end_stack["Metal2"].x0, head.y0, head.x1, head.y1))
            # capacitors from the serpentine's left edge, over it
            x = resistor.outline.x0
        else:
            # end node: Metal1 from the last head to a stack up to the top plates
            stack_x = resistor.outline.x1 + GAP + top_pad // 2
            stack_y = (end_pad.y0 + end_pad.y1) // 2
            layout.rect("Metal1", Box(end_pad.x0, end_pad.y0, stack_x, end_pad.y1))
            end_stack = via_stack(layout, stack_x, stack_y, "Metal1", "TopMetal1")
            # capacitors side by side, right of the stack
            x = end_stack["TopMetal1"].x1 + GAP
        self.end_stack, self.start_pad = end_stack, start_pad

        plates = []
        for label, array, bottom in self.capacitors:
            offset_x = x - array.bottom.x0
            layout.place(array.layout, offset_x, 0)
            plates.append((array.bottom.shift(offset_x, 0), array.top.shift(offset_x, 0), bottom))
            x = array.bottom.shift(offset_x, 0).x1 + metal_space + GAP
        x = max(x, resistor.outline.x1 + GAP)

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
        left = min(resistor.outline.x0, end_stack["TopMetal1"].x0) - GAP
        top_edge = max(sheet.y1, resistor.outline.y1, end_stack["TopMetal1"].y1) + GAP
        ring_inner = Box(left, low - GAP, x, top_edge)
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


# Filter cells. Bit k draws VDDk from VDD through RFk in parallel with C1k, with C2k
# from VDDk to VSS, so ak = C1k / (C1k + C2k + Cpk) and tauFk = RFk (C1k + C2k + Cpk).
LADDER_FIRST = 0.9
LADDER_RATIO = 1.65
RING_FREQUENCY = 50e6  # Hz, the reference stimulus
TAU_TERM_AIM = 0.025  # (1 - ak) / (ak omega tauFk), half of the plan's 5 %
FILTER_RESISTANCE = (100e3, 250e3)  # ohm, the plan's range for RFk

# Cpk in F, from VDDk to VSS, added by the drawn filter and the extracted keep_bit at tt:
# C1k / ak - C1k - C2k with ak from benches/filter_ratio.sp (studies/filter/sizing.py).
# These are the figures C2k was sized from; the cells as now drawn read within 0.4 fF of them.
PARASITIC = {1: 48.9e-15, 2: 49.8e-15, 3: 54.4e-15, 4: 56.1e-15}

# RFk (w, segment length, segments) and the units (w, l, rows, columns) of C1k and C2k;
# each C2k unit is mim_side() of the ladder with PARASITIC (tests/test_filters.py holds them to it)
FILTERS = {
    1: ((0.5, 38.5, 7), (18.2, 18.2, 2, 3), (13.715, 13.715, 1, 1)),
    2: ((0.5, 38.5, 7), (18.2, 18.2, 2, 2), (16.36, 16.36, 2, 2)),
    3: ((0.5, 38.5, 7), (18.2, 18.2, 1, 3), (18.15, 18.15, 2, 3)),
    4: ((0.5, 38.5, 7), (18.2, 18.2, 1, 2), (18.05, 18.05, 2, 4)),
}


def ladder(bit):
    """Target attenuation of bit k: 0.9 / 1.65^(k - 1)."""
    if bit not in FILTERS:
        raise ParameterError(f"bit {bit!r} has no filter; the filters are {sorted(FILTERS)}")
    return LADDER_FIRST / LADDER_RATIO ** (bit - 1)


def tau_term(attenuation, tau):
    """(1 - a) / (a omega tau): what the low-pass branch adds to the first lobe, per unit of a."""
    if not 0 < attenuation <= 1 or not tau > 0:
        raise ParameterError(f"attenuation {attenuation!r} must lie in (0, 1] and tau {tau!r} must be positive")
    return (1 - attenuation) / (attenuation * 2 * math.pi * RING_FREQUENCY * tau)


def mim_side(capacitance, units, kit="ihp-sg13g2"):
    """Side in um, on the 5 nm grid, of units square cap_cmim that together make capacitance F."""
    if not capacitance > 0 or not isinstance(units, int) or units < 1:
        raise ParameterError(f"{units!r} units of {capacitance!r} F: both must be positive")
    # C(s) = A s^2 + 4 P s in F with s in um, the terms of unit_capacitance
    t = tech(kit)
    area = t.quantity("cmim_caspec") * 1e-12
    perimeter = t.quantity("cmim_cpspec") * 1e-6
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance / units)) / (2 * area)
    return round(round(side / 0.005) * 0.005, 3)


def filter_network(bit, name=None, under=True, kit="ihp-sg13g2"):
    """Filter of bit k: RFk parallel with C1k from VDD to VDDK, C2k from VDDK to VSS, in one p+ ring.

    With under, the serpentine lies below the MIM plates; the kit's deck has no rule
    between a MIM or its Metal5 plate and the layers of an rppd.
    """
    ladder(bit)
    resistor, first, second = FILTERS[bit]
    return RcNetwork(name or f"keep_filter{bit}", ("VDD", "VDDK"), resistor,
                     [("C1", first, "VDD"), ("C2", second, "VSS")], under=under, kit=kit)
