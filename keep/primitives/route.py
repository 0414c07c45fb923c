"""Via stacks between Metal1 and TopMetal1."""

from keep.layout import Box, LayoutError, square

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def _ceil(value, grid):
    return -(-value // grid) * grid


def pad_size(metal, via, t):
    """Square pad of one metal around one via: end enclosure on every side, area rule met."""
    grid = t.grid_nm
    if metal == "TopMetal1":
        return max(via + 2 * t.nm("TV1_d"), t.nm("TM1_a"))
    if via == t.nm("TV1_a"):
        enclosure, area = t.nm("TV1_c"), t.rule("Mn_d")
    else:
        enclosure = t.nm("V1_c1") if metal in ("Metal1", "Metal2") else t.nm("Vn_c1")
        area = t.rule("M1_d") if metal == "Metal1" else t.rule("Mn_d")
    side = via + 2 * enclosure
    while (side / 1000) ** 2 < area - 1e-9:
        side += 2 * grid
    return _ceil(side, grid)


def via_stack(layout, x, y, lower, upper):
    """One via on each level from lower to upper metal, centred near (x, y); returns the pads by metal."""
    if lower not in METALS or upper not in METALS or METALS.index(lower) >= METALS.index(upper):
        raise LayoutError(f"{layout.name}: no via stack from {lower} to {upper}")
    t = layout.tech
    pads = {}
    for level in range(METALS.index(lower), METALS.index(upper)):
        via_name = VIAS[level]
        via = t.nm("TV1_a") if via_name == "TopVia1" else t.nm("V1_a" if via_name == "Via1" else "Vn_a")
        cut = square(x, y, via, layout.grid)
        layout.rect(via_name, cut)
        for metal in METALS[level:level + 2]:
            side = pad_size(metal, via, t)
            pad = Box(cut.x0 - (side - via) // 2, cut.y0 - (side - via) // 2,
                      cut.x1 + (side - via) // 2, cut.y1 + (side - via) // 2)
            pads[metal] = pads[metal].union(pad) if metal in pads else pad
    for metal, pad in pads.items():
        layout.rect(metal, pad)
    return pads
