"""cap_cmim arrays: equal units in parallel between a Metal5 and a TopMetal1 plate."""

from keep.circuit import Circuit
from keep.layout import Box, Layout, snap
from keep.primitives.mos import ParameterError, _to_nm, check_length
from keep.tech import tech

# the kit's cmim PCell keeps its Vmim cuts two TopVia1 spaces apart
VIA_SPACES = 2


def unit_capacitance(w, l, kit="ihp-sg13g2", widen=0.0):
    """Area and perimeter terms of one unit at the kit's typical values, in F; each side grown by widen um."""
    t = tech(kit)
    area = t.quantity("cmim_caspec")
    perimeter = t.quantity("cmim_cpspec")
    w, l = w + widen, l + widen
    return area * w * l * 1e-12 + perimeter * 2 * (w + l) * 1e-6


def check_parameters(w, l, rows, columns, kit="ihp-sg13g2"):
    """Refuse units outside the kit's cmim range, naming the parameter and its limit."""
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} = {value!r} is not a length in um")
    t = tech(kit)
    for name, value in (("w", w), ("l", l)):
        check_length(t, "cmim", name, value, "cmim_minLW", "cmim_maxLW")
    smallest, largest = t.rule("Mim_f"), t.rule("Mim_g")
    if w * l < smallest - 1e-9:
        raise ParameterError(f"unit area {w * l:g} um2 is below the MIM minimum of {smallest:g} um2 (Mim_f)")
    if w * l > largest + 1e-9:
        raise ParameterError(f"unit area {w * l:g} um2 is above the MIM maximum of {largest:g} um2 (Mim_g)")

    # the kit's PCell holds its limit on sides grown by cmim_lwd, which the ngspice model leaves out
    most = t.quantity("cmim_maxC")
    largest = unit_capacitance(w, l, kit, widen=t.rule("cmim_lwd"))
    if largest > most * (1 + 1e-9):
        raise ParameterError(f"unit of {w} x {l} um is {largest * 1e12:.4f} pF by the kit's PCell formula, above the "
                             f"cmim maximum of {most * 1e12:g} pF (cmim_maxC)")
    for name, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParameterError(f"{name} = {value!r}: at least one is needed")
    return _to_nm("w", w, t.grid_nm), _to_nm("l", l, t.grid_nm)


def _half_shortfall(size, least, grid):
    """Growth per side, on the grid, that brings size up to least."""
    if size >= least:
        return 0
    return -(-(least - size) // (2 * grid)) * grid


class MimArray:
    """rows x columns units at the kit's MIM spacing.

    One Metal5 sheet under every unit is the bottom plate (MINUS) and one TopMetal1
    sheet over every Vmim array is the top plate (PLUS).
    """

    def __init__(self, w, l, rows, columns, name=None, kit="ihp-sg13g2"):
        self.w_nm, self.l_nm = check_parameters(w, l, rows, columns, kit)
        self.w, self.l, self.rows, self.columns, self.kit = w, l, rows, columns, kit
        self.name = name or f"keep_cmim_w{self.w_nm}_l{self.l_nm}_r{rows}_c{columns}"
        self.circuit = self._circuit()
        self.layout = self._draw(tech(kit))

    @property
    def capacitance(self):
        return self.rows * self.columns * unit_capacitance(self.w, self.l, self.kit)

    def _circuit(self):
        circuit = Circuit(self.name, ["PLUS", "MINUS"])
        for index in range(self.rows * self.columns):
            circuit.add_device(f"C{index + 1}", "cap_cmim", {"PLUS": "PLUS", "MINUS": "MINUS"},
                               w=self.w * 1e-6, l=self.l * 1e-6)
        return circuit

    def _vias(self, layout, unit, t):
        """Vmim cuts centred in a unit, at least Mim_d inside it; returns their extent."""
        via, inside = t.nm("TV1_a"), t.nm("Mim_d")
        pitch = via + VIA_SPACES * t.nm("TV1_b")
        across = (unit.width - 2 * inside + pitch - via) // pitch
        up = (unit.height - 2 * inside + pitch - via) // pitch
        x0 = unit.x0 + snap((unit.width - (across - 1) * pitch - via) // 2, layout.grid)
        y0 = unit.y0 + snap((unit.height - (up - 1) * pitch - via) // 2, layout.grid)
        for column in range(across):
            for row in range(up):
                x, y = x0 + column * pitch, y0 + row * pitch
                layout.rect("Vmim", Box(x, y, x + via, y + via))
        return Box(x0, y0, x0 + (across - 1) * pitch + via, y0 + (up - 1) * pitch + via)

    def _draw(self, t):
        layout = Layout(self.name, self.kit)
        space = t.nm("Mim_b")
        units, cuts = [], []
        for row in range(self.rows):
            for column in range(self.columns):
                x0, y0 = column * (self.w_nm + space), row * (self.l_nm + space)
                unit = layout.rect("MIM", Box(x0, y0, x0 + self.w_nm, y0 + self.l_nm))
                units.append(unit)
                cuts.append(self._vias(layout, unit, t))
        extent = units[0]
        for unit in units[1:]:
            extent = extent.union(unit)

        # plates
        bottom = extent.grow(t.nm("Mim_c"))
        layout.rect("Metal5", bottom)
        top = cuts[0]
        for cut in cuts[1:]:
            top = top.union(cut)
        top = top.grow(t.nm("TV1_d"))

        # a single small unit still needs a TopMetal1 plate of the minimum width
        narrowest = t.nm("TM1_a")
        top = top.grow(_half_shortfall(top.width, narrowest, layout.grid),
                       _half_shortfall(top.height, narrowest, layout.grid))
        layout.rect("TopMetal1", top)
        layout.pin("PLUS", "TopMetal1", top)
        layout.pin("MINUS", "Metal5", Box(bottom.x0, bottom.y0, bottom.x1, extent.y0))
        self.units, self.top, self.bottom = units, top, bottom
        return layout
