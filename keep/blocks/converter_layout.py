"""Floorplan and wiring of keep_converter.

keep_startup sits at the left end. Four columns follow, each a keep_filterK drawn
upside down above its keep_bit, so that the filter's VDDK head faces the bit and its
VDD head faces the top. VDD runs on Metal2 along the top and VSS on Metal2 along the
bottom, with Metal3 straps up to the bits' VDD pins and to the filters' rings. RST
runs on Metal3 below the VSS rail, and each OUT leaves its bit on Metal4 to the
bottom edge.
"""

from keep.layout import Box, Layout, LayoutError
from keep.primitives.route import via_stack

CHANNEL = 6000
FILTER_GAP = 4000
RAIL_WIDTH = 3000
LINE = 300
# heights below the row: VSS rail, RST bus, the OUT pins' bottom edge
VSS_TOP = -5000
RST_Y = -10500
BOTTOM = -14000
# the top: VDD rail above the start-up cell, and the CLEAR pin above the rail
TOP_GAP = 6000
PIN_LENGTH = 1000
# the VDDK column leaves the bit's VDDK pin this far from the pin's left end, clear of the Metal2
# to its right
VDDK_INSET = 330
# the filter's VDD stub leaves its start route at this x (filter coordinates)
FILTER_VDD_X = 14000
# vias between a rail and a strap or pin
RAIL_VIAS = 3
RAIL_VIA_PITCH = 800


def pin_box(cell_layout, net):
    pins = cell_layout.pins.get(net)
    if not pins or len(pins) != 1:
        raise LayoutError(f"{cell_layout.name} has {len(pins or [])} pins named {net}, not one")
    return pins[0]


def draw(cell):
    layout = Layout(cell.name, cell.kit)
    half = LINE // 2

    def line(metal, x0, y0, x1, y1):
        return layout.rect(metal, Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def vertical(metal, x, y0, y1):
        return line(metal, x - half, y0, x + half, y1)

    def horizontal(metal, y, x0, x1):
        return line(metal, x0, y - half, x1, y + half)

    def down_to_vss(pin):
        """Metal1 from a VSS pin down to the rail, with a via stack onto it."""
        line("Metal1", pin.x0, vss_rail.y0, pin.x1, pin.y0)
        via_stack(layout, *Box(pin.x0, vss_rail.y0, pin.x1, vss_rail.y1).centre, "Metal1", "Metal2")

    def rail_vias(x, y, lower, upper):
        """A short row of via stacks on a rail, centred on x."""
        for index in range(RAIL_VIAS):
            via_stack(layout, x + (index - RAIL_VIAS // 2) * RAIL_VIA_PITCH, y, lower, upper)

    # start-up cell at the left, bottom at the row's
    startup = cell.startup.layout
    layout.place(startup, 0, 0)
    startup_box = startup.bbox()

    # columns: filter origin and bit origin share x; the filter is mirrored above the bit, and
    # every filter sits at one height
    row_top = max(cell.bits[bit].layout.bbox().y1 for bit in cell.bits)
    columns = {}
    left = startup_box.x1 + CHANNEL
    for bit in sorted(cell.filters):
        filter_layout = cell.filters[bit].layout
        bit_box = cell.bits[bit].layout.bbox()
        filter_box = filter_layout.bbox()
        x = left - min(filter_box.x0, bit_box.x0)
        filter_y = row_top + FILTER_GAP + filter_box.y1
        layout.place(cell.bits[bit].layout, x, 0)
        layout.place(filter_layout, x, filter_y, mirror=True)
        right = x + max(filter_box.x1, bit_box.x1)
        columns[bit] = {"left": left, "x": x, "filter_y": filter_y, "right": right,
                        "filter_top": filter_y - filter_box.y0}
        left = right + CHANNEL
    right_edge = left - CHANNEL + CHANNEL // 2
    left_edge = startup_box.x0 - CHANNEL

    def in_filter(bit, box):
        """A filter box in converter coordinates."""
        column = columns[bit]
        return Box(column["x"] + box.x0, column["filter_y"] - box.y1, column["x"] + box.x1,
                   column["filter_y"] - box.y0)

    def in_bit(bit, box):
        return box.shift(columns[bit]["x"], 0)

    # rails
    vss_rail = line("Metal2", left_edge, VSS_TOP - RAIL_WIDTH, right_edge, VSS_TOP)
    vss_y = VSS_TOP - RAIL_WIDTH // 2
    vdd_bottom = max(startup_box.y1, max(column["filter_top"] for column in columns.values())) + TOP_GAP
    vdd_rail = line("Metal2", left_edge, vdd_bottom, right_edge, vdd_bottom + RAIL_WIDTH)
    vdd_y = vdd_bottom + RAIL_WIDTH // 2
    top_edge = vdd_rail.y1 + TOP_GAP

    # start-up cell: VSS down to the rail, VDD out to the left and up, RST down to the bus,
    # CLEAR up through the gap between its timer and its CLEAR filter
    down_to_vss(pin_box(startup, "VSS")[1])

    _, box = pin_box(startup, "VDD")
    x, y = box.centre
    via_stack(layout, x, y, "Metal1", "Metal2")
    riser = left_edge + CHANNEL // 2
    horizontal("Metal2", y, riser - half, x)
    vertical("Metal2", riser, y - half, vdd_rail.y0)

    _, box = pin_box(startup, "RST")
    rst_x, y = box.centre
    via_stack(layout, rst_x, y, "Metal3", "Metal4")
    vertical("Metal4", rst_x, RST_Y, y)
    via_stack(layout, rst_x, RST_Y, "Metal3", "Metal4")

    _, box = pin_box(startup, "CLEAR")
    x, y = box.centre
    rings = cell.startup.rings
    clear_x = (rings["TIMER"].x1 + rings["FILTER"].x0) // 2
    via_stack(layout, x, y, "Metal1", "Metal2")
    horizontal("Metal2", y, clear_x - half, x)
    turn = startup_box.y1 + TOP_GAP // 2
    vertical("Metal2", clear_x, y - half, turn)
    via_stack(layout, clear_x, turn, "Metal2", "Metal3")
    vertical("Metal3", clear_x, turn, top_edge)
    layout.pin("CLEAR", "Metal3", Box(clear_x - half, top_edge - PIN_LENGTH, clear_x + half, top_edge))

    # columns
    rst_right = rst_x
    for bit, column in columns.items():
        bit_cell = cell.bits[bit].layout
        filter_cell = cell.filters[bit].layout

        # bit VSS: Metal1 from its pin down to the rail
        down_to_vss(in_bit(bit, pin_box(bit_cell, "VSS")[1]))

        # bit RST: Metal3 from its pin down to the bus
        _, box = pin_box(bit_cell, "RST")
        box = in_bit(bit, box)
        line("Metal3", box.x0, RST_Y - half, box.x1, box.y0)
        rst_right = max(rst_right, box.x1)

        # bit Q: Metal4 to the bottom edge, the OUT pin there
        _, box = pin_box(bit_cell, "Q")
        x, y = in_bit(bit, box).centre
        via_stack(layout, x, y, "Metal3", "Metal4")
        vertical("Metal4", x, BOTTOM, y)
        layout.pin(f"OUT{bit}", "Metal4", Box(x - half, BOTTOM, x + half, BOTTOM + PIN_LENGTH))

        # bit VDD: a Metal3 strap from its pin to the VDD rail
        _, box = pin_box(bit_cell, "VDD")
        box = in_bit(bit, box)
        x, y = box.centre
        via_stack(layout, x, y, "Metal1", "Metal3")
        vertical("Metal3", x, y, vdd_y)
        rail_vias(x, vdd_y, "Metal2", "Metal3")

        # VDDK: Metal2 from the bit's pin up to the filter's VDDK run
        _, box = pin_box(bit_cell, "VDDK")
        box = in_bit(bit, box)
        x, y = box.x0 + VDDK_INSET, (box.y0 + box.y1) // 2
        via_stack(layout, x, y, "Metal1", "Metal2")
        _, head = pin_box(filter_cell, "VDDK")
        head = in_filter(bit, head)
        head_x, head_y = head.centre
        vertical("Metal2", x, y, head_y + half)
        horizontal("Metal2", head_y, head_x, x + half)
        via_stack(layout, head_x, head_y, "Metal1", "Metal2")

        # filter VDD: a Metal2 stub from its start route up to the rail
        _, head = pin_box(filter_cell, "VDD")
        head = in_filter(bit, head)
        x = column["x"] + FILTER_VDD_X
        head_x, head_y = head.centre
        via_stack(layout, head_x, head_y, "Metal1", "Metal2")
        horizontal("Metal2", head_y, head_x, x + half)
        vertical("Metal2", x, head_y - half, vdd_rail.y0)

        # filter VSS: a Metal3 strap in the channel from the rail to the ring's left side
        ring = in_filter(bit, cell.filters[bit].ring.outer)
        strap_x = column["left"] - CHANNEL // 2
        ring_x = ring.x0 + cell.filters[bit].ring.width // 2
        ring_y = (ring.y0 + ring.y1) // 2
        via_stack(layout, ring_x, ring_y, "Metal1", "Metal3")
        horizontal("Metal3", ring_y, strap_x - half, ring_x)
        vertical("Metal3", strap_x, vss_y, ring_y + half)
        rail_vias(strap_x, vss_y, "Metal2", "Metal3")

    # RST bus
    horizontal("Metal3", RST_Y, rst_x - half, rst_right)

    # supply pins on the rails' left ends
    layout.pin("VDD", "Metal2", Box(left_edge, vdd_rail.y0, left_edge + 2 * RAIL_WIDTH, vdd_rail.y1))
    layout.pin("VSS", "Metal2", Box(left_edge, vss_rail.y0, left_edge + 2 * RAIL_WIDTH, vss_rail.y1))
    cell.columns = columns
    return layout
