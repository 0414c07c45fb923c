"""Floorplan and wiring of keep_bit."""

from typing import NamedTuple

from keep.layout import Box, Layout, LayoutError, snap, square
from keep.primitives.resistor import Serpentine
from keep.primitives.rings import inner_box, ringed_tile, tile_vias
from keep.primitives.route import via_stack

RING_WIDTH = 300
TILE_GAP = 600
# wider gaps where wells of different rings meet, and beside the latch
COLUMN_GAP = 2500
RAIL = 1000
# Metal3 tracks above the NMOS row, at the latch's own OUT and VA heights
TRACKS = {"OUT": 600, "VA": 1200, "VG": 1800, "VX": 2400, "OUTB": 1200, "Q": 1800}
ROW_GAP = 3000
RC_GAP = 2500
# Metal2 columns of different nets closer than this must not share a height
COLUMN_PITCH = 450


class Column(NamedTuple):
    """A Metal2 column: its net, the device pin it leaves from, its x and its y span, and its track."""
    net: str
    owner: str
    x: int
    low: int
    high: int
    track_y: int

    def beside(self, other):
        """True when the two columns are closer than the pitch and overlap in height."""
        return abs(other.x - self.x) < COLUMN_PITCH and self.low < other.high and other.low < self.high


def clashes(planned, placed):
    """Pairs (planned, placed) of different nets that run beside each other."""
    return [(new, old) for new in planned for old in placed if new.net != old.net and new.beside(old)]


class Wiring:
    """Metal2 columns from Via1 to Metal3 tracks, checked against each other as they are drawn.

    Two columns of one net that run beside each other are joined on Metal2 over
    their common height. Two columns of different nets are refused, naming both
    device pins and the size to change; the floorplan moves tiles clear first.
    """

    def __init__(self, layout, sizes=None):
        self.layout = layout
        self.tech = layout.tech
        self.sizes = sizes or {}
        self.columns = []
        self.spans = {}

    def plan(self, net, via, track_y, owner):
        """The column from a Via1 to the track at track_y, not drawn."""
        cut = self.tech.nm("Vn_a")
        end = self.tech.nm("Mn_c1")
        x = (via.x0 + via.x1) // 2
        return Column(net, owner, x, min(via.y0, track_y - cut // 2) - end, max(via.y1, track_y + cut // 2) + end,
                      track_y)

    def refusal(self, new, old):
        devices = [column.owner.split()[0] for column in (new, old)]
        if devices[0] == devices[1]:
            size = self.sizes.get(devices[0])
            given = f" (l = {size[1]} um)" if size else ""
            advice = f"lengthen {devices[0]}{given}, which moves its gate and drain apart"
        else:
            advice = f"change the finger width or count of {devices[0]} or {devices[1]}"
        return (f"{self.layout.name}: Metal2 column of {new.net} from {new.owner} at x = {new.x} nm runs "
                f"{abs(new.x - old.x)} nm beside {old.net} from {old.owner} at x = {old.x} nm, under the "
                f"{COLUMN_PITCH} nm pitch; {advice}")

    def column(self, net, via, track_y, owner):
        """Metal2 from a Via1 to the track at track_y, with Via2 on the track; owner names the device pin."""
        t = self.tech
        half = t.nm("Mn_a") // 2
        cut = t.nm("Vn_a")
        new = self.plan(net, via, track_y, owner)
        found = clashes([new], self.columns)
        if found:
            raise LayoutError(self.refusal(*found[0]))
        joined = [old for old in self.columns if old.beside(new)]
        self.columns.append(new)
        self.layout.rect("Metal2", Box(new.x - half, new.low, new.x + half, new.high))
        # a column of the same net alongside: Metal2 across their common height
        for old in joined:
            self.layout.rect("Metal2", Box(min(old.x, new.x) - half, max(old.low, new.low),
                                           max(old.x, new.x) + half, min(old.high, new.high)))
        # a Via2 too close to a joined one's is left out; the join carries the net to it
        if not any(old.track_y == track_y and abs(old.x - new.x) < cut + t.nm("Vn_b") for old in joined):
            self.layout.rect("Via2", square(new.x, track_y, cut, self.layout.grid))
        self.reach(net, track_y, new.x)
        return new.x

    def reach(self, net, track_y, x):
        """Widen the span of net's track at track_y to cover x."""
        key = (net, track_y)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def draw_tracks(self):
        t = self.tech
        half = t.nm("Mn_a") // 2
        reach = snap(t.nm("Vn_a") // 2, self.layout.grid) + t.nm("Mn_c1")
        boxes = {}
        for (net, y), (low, high) in self.spans.items():
            boxes[net, y] = self.layout.rect("Metal3", Box(low - reach, y - half, high + reach, y + half))
        return boxes


def strap_end(ring, slit, space):
    """Right end of the Metal1 strap from a ring to its rail: RAIL wide at the ring's left, or the ring's
    whole width where the slit between ring and rail would be narrower than the Metal1 space."""
    return ring.x1 if slit < space else ring.x0 + RAIL


def draw(bit):
    layout = Layout(bit.name, bit.kit)
    t = layout.tech
    step = layout.grid
    tiles = {}

    def tile(device, array, x, y, net):
        tiles[device] = ringed_tile(layout, array, x, y, net, f"{bit.name}_{device.lower()}_ring",
                                    width=RING_WIDTH, kit=bit.kit)
        return tiles[device]

    def ring_outline(array):
        return inner_box(array.outline, bit.kit).grow(RING_WIDTH)

    def place_nmos(device, array, x):
        """Ring bottom at y = 0, ring left side at x."""
        outline = ring_outline(array)
        return tile(device, array, x - outline.x0, -outline.y0, "VSS")

    # pull-down column: a serpentine with its own ring, or an NMOS tile
    pull_down = bit.pull_down_cell
    if isinstance(pull_down, Serpentine):
        ring = pull_down.ring.outer
        x, y = -ring.x0, -ring.y0
        layout.place(pull_down.layout, x, y)
        pull_down_box = ring.shift(x, y)
        pads = [[pad.shift(x, y) for pad in pair] for pair in pull_down.pads]
        end = pads[-1][1 if pull_down.segments % 2 else 0]
        inner = pull_down.ring.inner.shift(x, y)
        # B to the ring on Metal1, straight out of the row
        if pull_down.segments % 2:
            layout.rect("Metal1", Box(end.x0, end.y1 - step, end.x1, inner.y1 + step))
        else:
            layout.rect("Metal1", Box(end.x0, inner.y0 - step, end.x1, end.y0 + step))
        start = pads[0][0]
        via = t.nm("V1_a")
        pull_down_via = square((start.x0 + start.x1) // 2, (start.y0 + start.y1) // 2, via, step)
        layout.rect("Via1", pull_down_via)
        nmos_boxes = []
    else:
        pull_down_tile = place_nmos("PD", pull_down, 0)
        pull_down_box = pull_down_tile["outer"]
        nmos_boxes = [pull_down_box]

    # second column: MPD and MR below, MP1 above
    column = pull_down_box.x1 + COLUMN_GAP
    x = column
    for device in ("MPD", "MR"):
        placed = place_nmos(device, bit.arrays[device], x)
        nmos_boxes.append(placed["outer"])
        x = placed["outer"].x1 + TILE_GAP
    left_nmos_right = x - TILE_GAP

    # the latch, its gap level with the track base
    latch = bit.latch
    latch_nmos = [latch.tiles[device]["outer"] for device in ("MN2", "MN3")]
    latch_pmos = [latch.tiles[device]["outer"] for device in ("MP2", "MP3")]
    buffer_arrays = {device: bit.arrays[device] for device in ("MNB1", "MNB2")}
    base = max([box.y1 for box in nmos_boxes] + [ring_outline(array).y1 - ring_outline(array).y0
                                                 for array in buffer_arrays.values()]
               + [latch.gap_low - min(box.y0 for box in latch_nmos)])
    latch_left = min(box.x0 for box in latch_nmos + latch_pmos)

    # Metal2 columns rise from the NMOS row and fall from the PMOS row to these tracks
    wiring = Wiring(layout, bit.sizes)
    track = {net: base + offset for net, offset in TRACKS.items()}
    pmos_bottom = base + ROW_GAP

    def rising(device):
        """The gate and drain columns of a placed NMOS tile that rise to their tracks."""
        nets = bit.nets[device]
        return [wiring.plan(nets[pin], tiles[device][name], track[nets[pin]], f"{device} {name}")
                for pin, name in (("G", "gate"), ("D", "drain")) if nets[pin] in track]

    def slide(device, x, below):
        """Ring left of a PMOS tile at x or, moved right in 100 nm steps, where its columns clear those below."""
        array = bit.arrays[device]
        outline = ring_outline(array)
        while True:
            vias = tile_vias(array, x - outline.x0, pmos_bottom - outline.y0, step, bit.kit)
            nets = bit.nets[device]
            ours = [wiring.plan(nets[pin], via, track[nets[pin]], f"{device} {name}")
                    for (pin, name), via in zip((("G", "gate"), ("D", "drain")), vias)]
            if not clashes(ours, below):
                return x
            x += 100

    # MP1 above the second column, ring bottom level with the latch's PMOS rings
    mp1_outline = ring_outline(bit.arrays["MP1"])
    mp1_x = slide("MP1", column, rising("MPD") + rising("MR"))
    mp1 = tile("MP1", bit.arrays["MP1"], mp1_x - mp1_outline.x0, pmos_bottom - mp1_outline.y0, "VDDK")
    latch_x = max(left_nmos_right, mp1["outer"].x1) + COLUMN_GAP - latch_left
    latch_y = base - latch.gap_low
    layout.place(latch.layout, latch_x, latch_y)
    latch_rings = {device: latch.tiles[device]["outer"].shift(latch_x, latch_y) for device in latch.tiles}
    latch_right = max(box.x1 for box in latch_rings.values())

    # buffer: MNB1, MNB2 below and MPB1, MPB2 above, right of the latch
    x = latch_right + COLUMN_GAP
    for device in ("MNB1", "MNB2"):
        placed = place_nmos(device, bit.arrays[device], x)
        x = placed["outer"].x1 + TILE_GAP

    # each PMOS slides right until its columns clear those of the NMOS below
    x = latch_right + COLUMN_GAP
    buffer_below = rising("MNB1") + rising("MNB2")
    for device, below in (("MPB1", "MNB1"), ("MPB2", "MNB2")):
        array = bit.arrays[device]
        outline = ring_outline(array)
        x = slide(device, max(x, tiles[below]["outer"].x0), buffer_below)
        placed = tile(device, array, x - outline.x0, pmos_bottom - outline.y0, "VDD")
        x = placed["outer"].x1 + TILE_GAP
    layout.rect("NWell", tiles["MPB1"]["outer"].union(tiles["MPB2"]["outer"]).grow(t.nm("NW_e")))

    # rails: VSS below every NMOS ring, VDDK and VDD above the PMOS rings
    nmos_rings = [pull_down_box] + [tiles[device]["outer"] for device in ("MPD", "MR", "MNB1", "MNB2")] \
        + [latch_rings["MN2"], latch_rings["MN3"]]
    vddk_rings = [tiles["MP1"]["outer"], latch_rings["MP2"], latch_rings["MP3"]]
    vdd_rings = [tiles["MPB1"]["outer"], tiles["MPB2"]["outer"]]
    low = min(box.y0 for box in nmos_rings)
    high = max(box.y1 for box in vddk_rings + vdd_rings)
    left = pull_down_box.x0
    right = max(box.x1 for box in nmos_rings + vdd_rings)
    space = t.nm("M1_b")
    vss_rail = layout.rect("Metal1", Box(left, low - RAIL, right, low + RING_WIDTH))
    for box in nmos_rings:
        if box.y0 > low:
            layout.rect("Metal1", Box(box.x0, low, strap_end(box, box.y0 - (low + RING_WIDTH), space),
                                      box.y0 + RING_WIDTH))
    rails = {}
    for net, rings in (("VDDK", vddk_rings), ("VDD", vdd_rings)):
        rails[net] = Box(min(box.x0 for box in rings), high - RING_WIDTH, max(box.x1 for box in rings), high + RAIL)
        for box in rings:
            if box.y1 < high:
                layout.rect("Metal1", Box(box.x0, box.y1 - RING_WIDTH, strap_end(box, (high - RING_WIDTH) - box.y1,
                                                                                 space), high))

    # RC network above the rails, right of the pull-down column
    rc = bit.rc
    rc_ring = rc.ring.outer
    rc_x = column - COLUMN_GAP // 2 - RING_WIDTH // 2 - rc_ring.x0
    rc_y = high + RAIL + RC_GAP - rc_ring.y0
    layout.place(rc.layout, rc_x, rc_y)
    rc_ring = rc_ring.shift(rc_x, rc_y)

    # VDDK: start head down to the VDDK rail on Metal2
    start = rc.start_pad.shift(rc_x, rc_y)
    start_x = (start.x0 + start.x1) // 2
    stack = via_stack(layout, start_x, (start.y0 + start.y1) // 2, "Metal1", "Metal2")
    rails["VDDK"] = rails["VDDK"].union(Box(start_x - RAIL // 2, rails["VDDK"].y0, start_x + RAIL // 2,
                                            rails["VDDK"].y1))
    landing = via_stack(layout, start_x, (rails["VDDK"].y0 + rails["VDDK"].y1) // 2, "Metal1", "Metal2")
    half = t.nm("Mn_a") // 2
    layout.rect("Metal2", Box(start_x - half, landing["Metal2"].y0, start_x + half, stack["Metal2"].y1))
    for box in rails.values():
        layout.rect("Metal1", box)

    # VSS: RC ring down to the VSS rail on Metal2, in the gap left of the second column
    vss_x = rc_ring.x0 + RING_WIDTH // 2
    top = via_stack(layout, vss_x, rc_ring.y0 + RING_WIDTH * 3, "Metal1", "Metal2")
    bottom = via_stack(layout, vss_x, (vss_rail.y0 + vss_rail.y1) // 2, "Metal1", "Metal2")
    layout.rect("Metal2", Box(vss_x - half, bottom["Metal2"].y0, vss_x + half, top["Metal2"].y1))

    # signal columns and tracks
    rst_y = low - RAIL - 600
    if isinstance(pull_down, Serpentine):
        wiring.column("VG", pull_down_via, track["VG"], "PD end")
    else:
        wiring.column("VG", pull_down_tile["drain"], track["VG"], "PD drain")
        wiring.column("VX", pull_down_tile["gate"], track["VX"], "PD gate")
    wiring.column("VG", tiles["MPD"]["gate"], track["VG"], "MPD gate")
    wiring.column("VA", tiles["MPD"]["drain"], track["VA"], "MPD drain")
    wiring.column("OUT", tiles["MR"]["drain"], track["OUT"], "MR drain")
    wiring.column("RST", tiles["MR"]["gate"], rst_y, "MR gate")
    wiring.column("VX", tiles["MP1"]["gate"], track["VX"], "MP1 gate")
    wiring.column("VG", tiles["MP1"]["drain"], track["VG"], "MP1 drain")

    # OUT and VA join the latch's own lines
    lines = {net: box.shift(latch_x, latch_y) for net, box in latch.lines.items()}
    for net in ("OUT", "VA"):
        if lines[net].y0 + t.nm("Mn_a") // 2 != track[net]:
            raise LayoutError(f"{bit.name}: latch line {net} is off its track")
    wiring.reach("VA", track["VA"], lines["VA"].x0 + t.nm("Mn_a"))

    # VX from the RC's end stack down on Metal4
    end = rc.end_stack["Metal4"].shift(rc_x, rc_y)
    end_x = (end.x0 + end.x1) // 2
    cut = t.nm("Vn_a")
    layout.rect("Metal4", Box(end_x - half, track["VX"] - cut // 2 - t.nm("Mn_c1"), end_x + half, end.y1))
    layout.rect("Via3", square(end_x, track["VX"], cut, step))
    wiring.reach("VX", track["VX"], end_x)
    wiring.reach("RST", rst_y, left + 200)

    # buffer; OUT runs on over the latch's own line
    for device in ("MNB1", "MPB1"):
        wiring.column("OUT", tiles[device]["gate"], track["OUT"], f"{device} gate")
        wiring.column("OUTB", tiles[device]["drain"], track["OUTB"], f"{device} drain")
    for device in ("MNB2", "MPB2"):
        wiring.column("OUTB", tiles[device]["gate"], track["OUTB"], f"{device} gate")
        wiring.column("Q", tiles[device]["drain"], track["Q"], f"{device} drain")
    wiring.reach("Q", track["Q"], right + 200)
    boxes = wiring.draw_tracks()

    # pins
    rst = boxes["RST", rst_y]
    layout.pin("RST", "Metal3", Box(rst.x0, rst.y0, rst.x0 + 400, rst.y1))
    q = boxes["Q", track["Q"]]
    layout.pin("Q", "Metal3", Box(q.x1 - 400, q.y0, q.x1, q.y1))
    layout.pin("VSS", "Metal1", Box(vss_rail.x0, vss_rail.y0, vss_rail.x0 + 2 * RAIL, vss_rail.y1))
    for net, box in rails.items():
        layout.pin(net, "Metal1", Box(box.x1 - 2 * RAIL, box.y0, box.x1, box.y1))
    bit.tiles = tiles
    return layout
