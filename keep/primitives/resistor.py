"""Serpentine rppd arrays: straight segments in series, joined on Metal1."""

from keep.circuit import Circuit
from keep.layout import Box, Layout
from keep.primitives.mos import ParameterError, _to_nm, check_length
from keep.primitives.rings import GuardRing
from keep.tech import tech


def check_parameters(w, length, segments, kit="ihp-sg13g2"):
    """Refuse sizes outside the kit's rppd range, naming the parameter and its limit."""
    for name, value in (("w", w), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} = {value!r} is not a length in um")
    t = tech(kit)
    for name, value, rule in (("w", w, "W"), ("length", length, "L")):
        check_length(t, "rppd", name, value, f"rppd_min{rule}", f"rppd_max{rule}")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ParameterError(f"segments = {segments!r}: at least one segment is needed")
    return _to_nm("w", w, t.grid_nm), _to_nm("length", length, t.grid_nm)


class Serpentine:
    """Segments side by side, each a straight rppd with a contact head at both ends.

    Heads are joined on Metal1, alternately at the top and the bottom, so LVS sees
    resistors in series and no bend rule applies. One salicide block, pSD and
    EXTBlock cover every body. A p+ ring on VSS ties the body net, so the cell
    stands alone.
    """

    def __init__(self, w, length, segments, name=None, kit="ihp-sg13g2"):
        self._make(w, length, segments, name, kit, ring=True)

    @classmethod
    def _unringed(cls, w, length, segments, name=None, kit="ihp-sg13g2"):
        """The serpentine without its ring, for a cell of ours that draws one ring around it and more.

        Nothing in it ties VSS, so its layout refuses to be written on its own.
        """
        serpentine = cls.__new__(cls)
        serpentine._make(w, length, segments, name, kit, ring=False)
        serpentine.layout.placed_only = "the serpentine has no ring to tie its VSS port; place it inside a p+ ring"
        return serpentine

    def _make(self, w, length, segments, name, kit, ring):
        self.w_nm, self.length_nm = check_parameters(w, length, segments, kit)
        self.w, self.length, self.segments, self.kit = w, length, segments, kit
        self.name = name or f"keep_rppd_w{self.w_nm}_l{self.length_nm}_s{segments}"
        t = tech(kit)
        self.space = max(t.nm("rppd_minPS"), t.nm("Gat_b"))
        self.pitch = self.w_nm + self.space
        self.circuit = self._circuit()
        self.ring = None
        self.layout = self._draw(t, ring)

    def _circuit(self):
        circuit = Circuit(self.name, ["A", "B", "VSS"])
        nets = ["A"] + [f"N{index}" for index in range(1, self.segments)] + ["B"]
        for index in range(self.segments):
            circuit.add_device(f"R{index + 1}", "rppd", {"1": nets[index], "2": nets[index + 1], "bn": "VSS"},
                               w=self.w * 1e-6, l=self.length * 1e-6)
        return circuit

    def _draw(self, t, ring):
        layout = Layout(self.name, self.kit)
        cont = t.nm("Cnt_a")
        to_body = t.nm("rppd_cont_to_body")
        metal_end = t.nm("rppd_met_over_cont")

        # one contact bar across each head and Metal1 just past its ends, as the kit's PCell draws them
        bar_inset = t.nm("CntB_d")
        metal_inset = bar_inset - t.nm("CntB_h1")
        head = to_body + cont + t.nm("Cnt_d")
        length = self.length_nm

        # bodies and heads
        pads = []
        for index in range(self.segments):
            x0 = index * self.pitch
            x1 = x0 + self.w_nm
            layout.rect("PolyRes", Box(x0, 0, x1, length))
            bottom = Box(x0, -head, x1, 0)
            top = Box(x0, length, x1, length + head)
            segment_pads = []
            for poly, y0 in ((bottom, -to_body - cont), (top, length + to_body)):
                layout.rect("GatPoly", poly)
                layout.rect("Cont", Box(x0 + bar_inset, y0, x1 - bar_inset, y0 + cont))
                pad = Box(x0 + metal_inset, y0 - metal_end, x1 - metal_inset, y0 + cont + metal_end)
                layout.rect("Metal1", pad)
                segment_pads.append(pad)
            pads.append(segment_pads)

        # Metal1 joins: tops of 0-1, 2-3 ..., bottoms of 1-2, 3-4 ...
        for index in range(self.segments - 1):
            end = 1 if index % 2 == 0 else 0
            left, right = pads[index][end], pads[index + 1][end]
            layout.rect("Metal1", Box(left.x0, left.y0, right.x1, left.y1))
        layout.pin("A", "Metal1", pads[0][0])
        layout.pin("B", "Metal1", pads[-1][1 if self.segments % 2 else 0])

        # salicide block over the bodies only, implant and EXTBlock over all
        right = (self.segments - 1) * self.pitch + self.w_nm
        side = max(t.nm("Sal_c"), t.nm("Rppd_b"), t.nm("Rppd_d"))
        end = max(t.nm("Rppd_b"), t.nm("Rppd_d"))
        layout.rect("SalBlock", Box(-side, 0, right + side, length))
        outline = Box(-side, -head - end, right + side, length + head + end)
        layout.rect("pSD", outline)
        layout.rect("EXTBlock", outline)
        self.outline = outline
        self.pads = pads

        if ring:
            # the ring's own pSD keeps the EXTBlock spacing
            inner = outline.grow(t.nm("EXTB_c") + t.nm("pSD_c1"))
            self.ring = GuardRing("ptap", inner, net="VSS", name=f"{self.name}_ring", kit=self.kit)
            layout.place(self.ring.layout, 0, 0)
            metal, box = self.ring.layout.pins["VSS"][0]
            layout.pin("VSS", metal, box)
        return layout
