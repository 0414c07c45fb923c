"""Thick-oxide MOS finger arrays with dummies."""

from dataclasses import dataclass

from keep.circuit import Circuit
from keep.layout import Box, Layout, snap
from keep.tech import tech

KINDS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class MosRules:
    """Rule values in nm, named for what the generator does with them."""
    cont: int
    cont_space: int
    active_enclosure: int
    poly_enclosure: int
    cont_to_gate: int
    cont_poly_to_active: int
    grid: int
    endcap: int
    active_space: int
    metal_space: int
    metal_end: int
    metal_area: int
    tgo_over_active: int
    tgo_over_poly: int
    psd_over_active: int
    psd_over_gate: int
    nwell_over_active: int

    @classmethod
    def of(cls, kit):
        t = tech(kit)
        return cls(cont=t.nm("Cnt_a"), cont_space=t.nm("Cnt_b"), active_enclosure=t.nm("Cnt_c"),
                   poly_enclosure=t.nm("Cnt_d"), cont_to_gate=t.nm("Cnt_f"), cont_poly_to_active=t.nm("Cnt_e"),
                   grid=t.grid_nm, endcap=t.nm("Gat_c"), active_space=t.nm("Act_b"),
                   metal_space=t.nm("M1_b"), metal_end=t.nm("M1_c1"),
                   metal_area=round(t.rule("M1_d") * 1e6),
                   tgo_over_active=t.nm("TGO_a"), tgo_over_poly=t.nm("TGO_c"),
                   psd_over_active=t.nm("pSD_c"), psd_over_gate=t.nm("pSD_i1"), nwell_over_active=t.nm("NW_c1"))


def _to_nm(name, value, grid):
    nanometres = value * 1000
    if abs(nanometres - round(nanometres / grid) * grid) > 1e-6:
        raise ParameterError(f"{name} = {value} um is off the {grid} nm grid")
    return round(nanometres)


def check_length(t, device, name, value, lowest, highest):
    """Refuse a length outside the kit's rules lowest and highest, naming the parameter and the rule."""
    minimum, maximum = t.rule(lowest), t.rule(highest)
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} um is below the {device} minimum of {minimum:g} um ({lowest})")
    if value > maximum + 1e-9:
        raise ParameterError(f"{name} = {value} um is above the {device} maximum of {maximum:g} um ({highest})")


def check_parameters(kind, w, l, fingers, dummies, kit="ihp-sg13g2"):
    """Refuse sizes outside the kit's range, naming the parameter and its limit."""
    if kind not in KINDS:
        raise ParameterError(f"kind '{kind}' is not one of {sorted(KINDS)}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} = {value!r} is not a length in um")
    t = tech(kit)
    device = f"{kind}HV"
    for name, value in (("w", w), ("l", l)):
        check_length(t, kind, name, value, f"{device}_min{name.upper()}", f"{device}_max{name.upper()}")

    # each dummy island is one device of its own, so it has the same gate limit
    gate_limit = f"{device}_maxNG"
    most_gates = t.count(gate_limit)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"fingers = {fingers}: at least one finger is needed")
    if fingers > most_gates:
        raise ParameterError(f"fingers = {fingers} is above the {kind} maximum of {most_gates} gates ({gate_limit})")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ParameterError(f"dummies = {dummies}: dummies per side must be zero or more")
    if dummies > most_gates:
        raise ParameterError(f"dummies = {dummies} per side is above the {kind} maximum of {most_gates} gates "
                             f"({gate_limit})")
    return _to_nm("w", w, t.grid_nm), _to_nm("l", l, t.grid_nm)


def _contacts(length, rules):
    """Offsets of a contact row centred in a span of this length."""
    pitch = rules.cont + rules.cont_space
    count = max(1, (length - 2 * rules.active_enclosure + rules.cont_space) // pitch)
    used = count * rules.cont + (count - 1) * rules.cont_space
    start = snap((length - used) // 2, rules.grid)
    return [start + index * pitch for index in range(count)]


class MosArray:
    """One row of fingers sharing diffusion, with dummy islands at both ends.

    Sources are even diffusions and run down to a Metal1 bar; drains run up to another.
    The gates join in a poly bar below the row, whose tail passes under the source bar
    to the gate contact. Each dummy island has gate, source and drain on the bulk net.
    No tap ties the bulk, so the array is placed in a ring and never written alone.
    """

    def __init__(self, kind, w, l, fingers, dummies=1, name=None, kit="ihp-sg13g2"):
        self.w_nm, self.l_nm = check_parameters(kind, w, l, fingers, dummies, kit)
        self.kind, self.w, self.l, self.fingers, self.dummies, self.kit = kind, w, l, fingers, dummies, kit
        self.model = KINDS[kind]
        self.name = name or self.default_name(kind, w, l, fingers, dummies)
        self.rules = MosRules.of(kit)
        self.circuit = self._circuit()
        self.layout = self._draw()
        self.layout.placed_only = ("the array has no tap to tie its bulk B; place it in a ring "
                                   "(rings.ringed_tile, or demo.ringed_array for a cell of its own)")

    @staticmethod
    def default_name(kind, w, l, fingers, dummies):
        def size(value):
            return f"{round(value * 1000)}"
        return f"keep_{kind}_w{size(w)}_l{size(l)}_f{fingers}_d{dummies}"

    def _circuit(self):
        circuit = Circuit(self.name, ["D", "G", "S", "B"])
        circuit.add_device("M1", self.model, {"d": "D", "g": "G", "s": "S", "b": "B"},
                           w=self.w * self.fingers * 1e-6, l=self.l * 1e-6, ng=self.fingers)
        for side in ("L", "R"):
            if self.dummies:
                circuit.add_device(f"DUMMY{side}", self.model, {"d": "B", "g": "B", "s": "B", "b": "B"},
                                   w=self.w * self.dummies * 1e-6, l=self.l * 1e-6, ng=self.dummies)
        return circuit

    # geometry

    def _row(self, layout, x0, fingers):
        """Active, gates and contact columns of one row; returns column and gate x spans."""
        r = self.rules
        end = r.active_enclosure + r.cont + r.cont_to_gate
        inner = r.cont + 2 * r.cont_to_gate
        width = 2 * end + fingers * self.l_nm + (fingers - 1) * inner
        layout.rect("Activ", Box(x0, 0, x0 + width, self.w_nm))
        gates = []
        for index in range(fingers):
            gate_x = x0 + end + index * (self.l_nm + inner)
            gates.append((gate_x, gate_x + self.l_nm))
        columns = [x0 + r.active_enclosure]
        columns += [gate_x1 + r.cont_to_gate for _, gate_x1 in gates]
        for column in columns:
            for offset in _contacts(self.w_nm, r):
                layout.rect("Cont", Box(column, offset, column + r.cont, offset + r.cont))
        return columns, gates, width

    def _draw(self):
        r = self.rules
        layout = Layout(self.name, self.kit)
        contacts = _contacts(self.w_nm, r)
        column_bottom = contacts[0] - r.metal_end
        column_top = contacts[-1] + r.cont + r.metal_end
        poly_bar = (-r.endcap - 2 * r.poly_enclosure - r.cont, -r.endcap)
        bar_height = 2 * r.metal_end + r.cont
        drain_bar_y0 = max(self.w_nm, column_top) + r.metal_space
        source_bar = (poly_bar[0] - bar_height, poly_bar[0])

        # main row
        columns, gates, width = self._row(layout, 0, self.fingers)
        for gate_x0, gate_x1 in gates:
            layout.rect("GatPoly", Box(gate_x0, poly_bar[0], gate_x1, self.w_nm + r.endcap))
        layout.rect("GatPoly", Box(gates[0][0], poly_bar[0], gates[-1][1], poly_bar[1]))
        sources = columns[0::2]
        drains = columns[1::2]
        for column in sources:
            layout.rect("Metal1", Box(column, source_bar[0], column + r.cont, column_top))
        for column in drains:
            layout.rect("Metal1", Box(column, column_bottom, column + r.cont, drain_bar_y0 + bar_height))
        layout.pin("S", "Metal1", Box(sources[0], source_bar[0], sources[-1] + r.cont, source_bar[1]))
        layout.pin("D", "Metal1", Box(drains[0], drain_bar_y0, drains[-1] + r.cont, drain_bar_y0 + bar_height))

        # gate tail and contact below the source bar
        gate_x0, gate_x1 = gates[0]
        pad_top = source_bar[0] - r.metal_space
        contact_x = snap((gate_x0 + gate_x1 - r.cont) // 2, r.grid)
        contact_y = pad_top - r.metal_end - r.cont
        contact = Box(contact_x, contact_y, contact_x + r.cont, contact_y + r.cont)
        poly_pad = contact.grow(r.poly_enclosure)
        poly_pad = Box(min(poly_pad.x0, gate_x0), poly_pad.y0, max(poly_pad.x1, gate_x1), poly_pad.y1)
        layout.rect("GatPoly", Box(gate_x0, poly_pad.y0, gate_x1, poly_bar[0]))
        layout.rect("GatPoly", poly_pad)
        layout.rect("Cont", contact)
        gate_pad = contact.grow(r.metal_end)
        width_for_area = snap(-(-r.metal_area // gate_pad.height), r.grid) + r.grid
        if gate_pad.width < width_for_area:
            gate_pad = Box(gate_pad.x1 - width_for_area, gate_pad.y0, gate_pad.x1, gate_pad.y1)
        layout.pin("G", "Metal1", gate_pad)

        # dummy islands
        self.bulk_pins = []
        active = Box(0, 0, width, self.w_nm)
        if self.dummies:
            island = 2 * (r.active_enclosure + r.cont + r.cont_to_gate) + self.dummies * self.l_nm \
                + (self.dummies - 1) * (r.cont + 2 * r.cont_to_gate)
            for x0 in (-r.active_space - island, width + r.active_space):
                self._dummy(layout, x0, drain_bar_y0, bar_height)
            active = active.grow(r.active_space + island, 0)

        # implants, well and thick oxide
        poly_extent = Box(active.x0, poly_pad.y0, active.x1, self.w_nm + r.endcap)
        tgo = active.grow(r.tgo_over_active).union(poly_extent.grow(0, r.tgo_over_poly))
        if self.kind == "pmos":
            layout.rect("pSD", active.grow(r.psd_over_active, r.psd_over_gate).union(poly_extent))
            tgo = tgo.union(active.grow(r.nwell_over_active))
            layout.rect("NWell", tgo)
        layout.rect("ThickGateOx", tgo)
        self.active = active
        self.outline = tgo
        return layout

    def _dummy(self, layout, x0, bar_y0, bar_height):
        r = self.rules
        columns, gates, width = self._row(layout, x0, self.dummies)
        # gate contacts under the columns, clear of the active
        contact_y1 = min(-r.cont_poly_to_active, -r.endcap - r.poly_enclosure)
        bar = Box(x0, contact_y1 - r.cont - r.poly_enclosure, x0 + width, -r.endcap)
        for gate_x0, gate_x1 in gates:
            layout.rect("GatPoly", Box(gate_x0, bar.y0, gate_x1, self.w_nm + r.endcap))
        layout.rect("GatPoly", bar)
        for column in columns:
            layout.rect("Cont", Box(column, contact_y1 - r.cont, column + r.cont, contact_y1))
            layout.rect("Metal1", Box(column, contact_y1 - r.cont - r.metal_end, column + r.cont, bar_y0 + bar_height))
        bulk = Box(columns[0], bar_y0, columns[-1] + r.cont, bar_y0 + bar_height)
        layout.pin("B", "Metal1", bulk)
        self.bulk_pins.append(bulk)
