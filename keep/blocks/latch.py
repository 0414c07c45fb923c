"""The bit's latch: INV2 (VA to OUT) and INV3 (OUT to VA), each device in its own ring."""

from keep.circuit import Circuit
from keep.layout import Box, Layout, snap, square
from keep.primitives.mos import MosArray, ParameterError
from keep.primitives.rings import inner_box, ringed_tile
from keep.tech import tech

# Skewed so that a supply that collapses and recovers brings the latch back set
# (OUT high). INV2's PMOS has 25 times the W/L of INV3's, so OUT rises first on a
# ramp from 0 V, and INV3's NMOS (11 times INV2's W/L) then holds VA low. INV3's
# weak PMOS is also the device that MPD has to beat. A stronger skew lets 2 V of
# ringing set a clear latch at the hot corners (studies/latch). Sizes are
# (w per finger, l, fingers), in um.
SIZES = {
    "MP2": (1.0, 0.4, 1),
    "MN2": (0.3, 1.5, 1),
    "MP3": (0.3, 3.0, 1),
    "MN3": (1.0, 0.45, 1),
}

RING_WIDTH = 300
ROW_GAP = 3000
COLUMN_GAP = 600


class Latch:
    def __init__(self, name="keep_latch", sizes=None, kit="ihp-sg13g2"):
        self.name, self.kit = name, kit
        self.sizes = dict(SIZES if sizes is None else sizes)
        if sorted(self.sizes) != sorted(SIZES):
            raise ParameterError(f"latch sizes must name exactly {sorted(SIZES)}, not {sorted(self.sizes)}")
        self.tech = tech(kit)
        self.arrays = {device: MosArray("pmos" if device.startswith("MP") else "nmos", *size, dummies=0,
                                        name=f"{name}_{device.lower()}", kit=kit)
                       for device, size in self.sizes.items()}
        self.circuit = self._circuit()
        self.layout = self._draw()

    def _circuit(self):
        circuit = Circuit(self.name, ["VA", "OUT", "VDD", "VSS"])
        nets = {
            "MP2": {"D": "OUT", "G": "VA", "S": "VDD", "B": "VDD"},
            "MN2": {"D": "OUT", "G": "VA", "S": "VSS", "B": "VSS"},
            "MP3": {"D": "VA", "G": "OUT", "S": "VDD", "B": "VDD"},
            "MN3": {"D": "VA", "G": "OUT", "S": "VSS", "B": "VSS"},
        }
        for device, array in self.arrays.items():
            circuit.add_instance(device, array.circuit, nets[device])
        return circuit

    # geometry

    def _tile(self, layout, device, x, y):
        net = "VSS" if self.arrays[device].kind == "nmos" else "VDD"
        return ringed_tile(layout, self.arrays[device], x, y, net, f"{self.name}_{device.lower()}_ring",
                           width=RING_WIDTH, kit=self.kit)

    def _vertical(self, layout, lower, upper, jog_y):
        """Metal2 from a via in the NMOS row to one in the PMOS row, with one jog."""
        half = self.tech.nm("Mn_a") // 2
        end = self.tech.nm("Mn_c1")
        x_low = (lower.x0 + lower.x1) // 2
        x_high = (upper.x0 + upper.x1) // 2
        layout.rect("Metal2", Box(x_low - half, lower.y0 - end, x_low + half, jog_y + half))
        layout.rect("Metal2", Box(min(x_low, x_high) - half, jog_y - half, max(x_low, x_high) + half, jog_y + half))
        layout.rect("Metal2", Box(x_high - half, jog_y - half, x_high + half, upper.y1 + end))
        return x_low

    def _draw(self):
        layout = Layout(self.name, self.kit)

        # rows: NMOS below, PMOS above; INV2 left, INV3 right
        arrays = self.arrays

        def outer(device):
            return inner_box(arrays[device].outline, self.kit).grow(RING_WIDTH)

        nmos_top = max(outer(d).y1 for d in ("MN2", "MN3"))
        pmos_bottom = nmos_top + ROW_GAP
        tiles = {}
        x = 0
        for device in ("MN2", "MN3"):
            tiles[device] = self._tile(layout, device, x - outer(device).x0, 0)
            x = tiles[device]["outer"].x1 + COLUMN_GAP
        for device, below in (("MP2", "MN2"), ("MP3", "MN3")):
            outline = outer(device)
            gate_offset = arrays[device].layout.pins["G"][0][1].x0 - arrays[below].layout.pins["G"][0][1].x0
            x = tiles[below]["x"] - gate_offset
            if device == "MP3":
                x = max(x, tiles["MP2"]["outer"].x1 + COLUMN_GAP - outline.x0)
            tiles[device] = self._tile(layout, device, x, pmos_bottom - outline.y0)

        # rings of one net joined, one label each
        for left, right in (("MN2", "MN3"), ("MP2", "MP3")):
            a, b = tiles[left]["outer"], tiles[right]["outer"]
            y0 = max(a.y0, b.y0)
            layout.rect("Metal1", Box(a.x1 - layout.grid, y0, b.x0 + layout.grid, y0 + RING_WIDTH))
        # one well under both PMOS rings, because the gap between them is below NW.b
        layout.rect("NWell", tiles["MP2"]["outer"].union(tiles["MP3"]["outer"]).grow(self.tech.nm("NW_e")))
        for device, net in (("MN2", "VSS"), ("MP2", "VDD")):
            metal, box = tiles[device]["ring"].layout.pins[net][0]
            layout.pin(net, metal, box.shift(tiles[device]["x"], tiles[device]["y"]))

        # Metal2 columns, Metal3 cross-coupling in the row gap
        gap_low = nmos_top
        pitch = 600
        self.lines = {}
        out_left = self._vertical(layout, tiles["MN2"]["drain"], tiles["MP2"]["drain"], gap_low + 3 * pitch)
        va_left = self._vertical(layout, tiles["MN2"]["gate"], tiles["MP2"]["gate"], gap_low + 4 * pitch)
        va_right = self._vertical(layout, tiles["MN3"]["drain"], tiles["MP3"]["drain"], gap_low + 3 * pitch)
        out_right = self._vertical(layout, tiles["MN3"]["gate"], tiles["MP3"]["gate"], gap_low + 4 * pitch)
        via = self.tech.nm("Vn_a")
        end = self.tech.nm("Mn_c1")
        half = self.tech.nm("Mn_a") // 2
        for net, (x_a, x_b), y in (("OUT", (out_left, out_right), gap_low + pitch),
                                   ("VA", (va_left, va_right), gap_low + 2 * pitch)):
            for x_via in (x_a, x_b):
                layout.rect("Via2", square(x_via, y, via, layout.grid))
            reach = snap(via // 2, layout.grid) + end
            line = Box(min(x_a, x_b) - reach, y - half, max(x_a, x_b) + reach, y + half)
            layout.rect("Metal3", line)
            layout.pin(net, "Metal3", Box(line.x0, line.y0, line.x0 + 400, line.y1))
            self.lines[net] = line
        self.tiles = tiles
        self.gap_low = gap_low
        return layout
