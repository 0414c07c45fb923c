"""Floorplan and wiring of keep_startup.

One row of ringed devices, NMOS on the left and PMOS on the right, with Metal3
tracks above it, one per net. Gate, drain and well columns rise on Metal2 to the
tracks. The RC networks and the ringed serpentine RREF sit above the tracks (a list of
serpentines below the row is drawn there); their terminals drop to the tracks on Metal4,
which nothing else in the cell uses.
"""

from keep.blocks.bit_layout import Wiring, clashes
from keep.layout import Box, Layout, LayoutError, square
from keep.primitives.rings import inner_box, ringed_tile
from keep.primitives.route import via_stack

RING_WIDTH = 300
# between two NMOS rings on VSS, and beside any n-well ring (wells of other nets sit 1.8 um apart)
TILE_GAP = 600
WELL_GAP = 2500
RAIL = 1000
TRACK_PITCH = 600
TRACK_GAP = 1500
PASSIVE_GAP = 3000
# Metal4 drops closer than this are refused, and a passive moves at most this far to clear them
DROP_PITCH = 1000
SLIDE = 100000

NMOS_ORDER = ["MN1", "MN2", "MS3", "MS1", "MN3", "MN4", "MN5", "MN6", "MN7", "MNF", "MN13", "MN8", "MNK", "MN9",
              "MN10", "MN11", "MN12", "MNPD"]
PMOS_ORDER = ["MP1", "MP2", "MCK", "MP4", "MPD1", "MPD2", "MPH", "MP5", "MP6", "MP7", "MP13", "MP8", "MPK", "MP9",
              "MP10", "MP11", "MP12"]
TRACK_ORDER = ["VSS", "X", "Y", "SU", "RS", "VDDS", "A", "DET", "PGB", "PG", "TR", "VT", "TD", "TDB", "CF", "CFB",
               "CLR", "M", "X2", "RST"]
# passives above the tracks and below the row, left to right
ABOVE = ["RAIL", "TIMER", "FILTER", "RREF"]
BELOW = []


def draw(cell):
    layout = Layout(cell.name, cell.kit)
    t = layout.tech
    step = layout.grid
    tiles = {}

    def outline(device):
        return inner_box(cell.arrays[device].outline, cell.kit).grow(RING_WIDTH)

    order = NMOS_ORDER + PMOS_ORDER
    missing = sorted(set(cell.arrays) ^ set(order))
    if missing:
        raise LayoutError(f"{cell.name}: floorplan and devices differ in {missing}")

    # the row, ring bottoms at y = 0
    x = 0
    previous = None
    for device in order:
        box = outline(device)
        if previous is not None:
            x += TILE_GAP if cell.arrays[device].kind == cell.arrays[previous].kind == "nmos" else WELL_GAP
        net = cell.nets[device]["S"]
        tiles[device] = ringed_tile(layout, cell.arrays[device], x - box.x0, -box.y0, net,
                                    f"{cell.name}_{device.lower()}_ring", width=RING_WIDTH, kit=cell.kit)
        x = tiles[device]["outer"].x1
        previous = device
    row_top = max(tile["outer"].y1 for tile in tiles.values())
    row_left = tiles[order[0]]["outer"].x0
    nmos_right = tiles[NMOS_ORDER[-1]]["outer"].x1

    # VSS rail under the NMOS rings, and a column from its left end to the VSS track
    track = {net: row_top + TRACK_GAP + index * TRACK_PITCH for index, net in enumerate(TRACK_ORDER)}
    rail = layout.rect("Metal1", Box(row_left - 2 * RAIL, -RAIL, nmos_right, RING_WIDTH))
    wiring = Wiring(layout)
    via = t.nm("V1_a")
    rail_via = square(row_left - RAIL, -RAIL // 2, via, step)
    layout.rect("Via1", rail_via)
    wiring.column("VSS", rail_via, track["VSS"], "VSS rail")

    # gate and drain columns, then a column from each n-well ring to its net
    for device in order:
        device_nets = cell.nets[device]
        for pin, name in (("G", "gate"), ("D", "drain")):
            wiring.column(device_nets[pin], tiles[device][name], track[device_nets[pin]], f"{device} {name}")
    for device in PMOS_ORDER:
        ring = tiles[device]["outer"]
        net = cell.nets[device]["S"]
        y = ring.y1 - RING_WIDTH // 2
        tried = []
        for x in (ring.x0 + RING_WIDTH, ring.x1 - RING_WIDTH, (ring.x0 + ring.x1) // 2):
            candidate = square(x, y, via, step)
            planned = wiring.plan(net, candidate, track[net], f"{device} ring")
            if not clashes([planned], wiring.columns):
                layout.rect("Via1", candidate)
                wiring.column(net, candidate, track[net], f"{device} ring")
                break
            tried.append(x)
        else:
            raise LayoutError(f"{cell.name}: no place on the ring of {device} for its {net} column (tried x = {tried})")

    # passives: RC networks above the tracks, serpentines below the rail
    drops = []
    half = t.nm("Mn_a") // 2
    cut = t.nm("Vn_a")
    end = t.nm("Mn_c1")

    def crowding(x):
        """The drop placed closer to x than the pitch, or None."""
        return next((other for other in drops if abs(other - x) < DROP_PITCH), None)

    def drop(net, x, y, lower):
        """Metal4 from a stack at (x, y), whose lowest metal is lower, to net's track."""
        other = crowding(x)
        if other is not None:
            raise LayoutError(f"{cell.name}: Metal4 drop of {net} at x = {x} nm is {abs(other - x)} nm from "
                              f"another, under the {DROP_PITCH} nm pitch")
        drops.append(x)
        if lower == "Metal4":
            stack = square(x, y, cut + 2 * end, step)
        else:
            stack = via_stack(layout, x, y, lower, "Metal4")["Metal4"]
        target = track[net]
        layout.rect("Metal4", Box(x - half, min(stack.y0, target - cut // 2 - end), x + half,
                                  max(stack.y1, target + cut // 2 + end)))
        layout.rect("Via3", square(x, target, cut, step))
        wiring.reach(net, target, x)

    def place_passive(child, ring, left, y_of, planned):
        """Place child with its ring's left side at left or, moved right in 100 nm steps, where its
        drops clear the others; planned gives (net, box, lowest metal) of each drop in child coordinates."""
        dx = left - ring.x0
        while any(crowding(box.centre[0] + dx) is not None for _, box, _ in planned):
            dx += 100
            if dx > left - ring.x0 + SLIDE:
                raise LayoutError(f"{cell.name}: the Metal4 drops of {child.name} find no place within {SLIDE} nm")
        dy = y_of(ring)
        layout.place(child, dx, dy)
        for net, box, lower in planned:
            drop(net, *box.shift(dx, dy).centre, lower)
        return ring.shift(dx, dy), dx, dy

    def place_serpentine(label, left, y_of, tie):
        """A ringed serpentine with its VSS drop from the middle of its ring's side that faces the tracks."""
        serpentine = cell.resistors[label]
        a, b = cell.resistor_nets[label]
        ring = serpentine.ring.outer
        first = serpentine.pads[0][0]
        last = serpentine.pads[-1][1 if serpentine.segments % 2 else 0]
        middle = (ring.x0 + ring.x1) // 2
        side = Box(middle, ring.y1 - RING_WIDTH, middle, ring.y1) if tie == "top" else \
            Box(middle, ring.y0, middle, ring.y0 + RING_WIDTH)
        planned = [(a, first, "Metal1"), (b, last, "Metal1"), ("VSS", side, "Metal1")]
        shifted, _, _ = place_passive(serpentine.layout, ring, left, y_of, planned)
        return shifted

    top_of_tracks = track[TRACK_ORDER[-1]] + TRACK_GAP
    x = row_left
    pins = {}
    rings = {}
    for label in ABOVE:
        if label in cell.resistors:
            shifted = place_serpentine(label, x, lambda box: top_of_tracks - box.y0, "bottom")
            rings[label] = shifted
            x = shifted.x1 + PASSIVE_GAP
            continue
        network = cell.networks[label]
        start, finish = network.start, network.end
        ring = network.ring.outer
        planned = [(finish, network.end_stack["Metal4"], "Metal4"),
                   ("VSS", Box(ring.x1 - 3 * RING_WIDTH, ring.y0, ring.x1 - 3 * RING_WIDTH, ring.y0 + RING_WIDTH),
                    "Metal1")]
        if start not in ("VDD", "CLEAR"):
            planned.append((start, network.start_pad, "Metal1"))
        shifted, dx, dy = place_passive(network.layout, ring, x, lambda box: top_of_tracks - box.y0, planned)
        if start in ("VDD", "CLEAR"):
            pins[start] = network.start_pad.shift(dx, dy)
        rings[label] = shifted
        x = shifted.x1 + PASSIVE_GAP

    below = -RAIL - PASSIVE_GAP
    x = row_left
    for label in BELOW:
        shifted = place_serpentine(label, x, lambda box: below - box.y1, "top")
        rings[label] = shifted
        x = shifted.x1 + PASSIVE_GAP

    boxes = wiring.draw_tracks()

    # pins on metal in the top cell
    layout.pin("VSS", "Metal1", Box(rail.x0, rail.y0, rail.x0 + 2 * RAIL, rail.y1))
    layout.pin("VDD", "Metal1", pins["VDD"])
    layout.pin("CLEAR", "Metal1", pins["CLEAR"])
    rst = boxes["RST", track["RST"]]
    layout.pin("RST", "Metal3", Box(rst.x1 - 400, rst.y0, rst.x1, rst.y1))
    cell.tiles, cell.track, cell.rings = tiles, track, rings
    return layout
