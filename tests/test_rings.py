import klayout.db as db
import pytest

from keep.blocks.latch import Latch
from keep.layout import Box
from keep.primitives.mos import ParameterError
from keep.primitives.rings import GuardRing, closed_around

INNER = Box(0, 0, 4000, 3000)


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return result


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_is_closed(kind, layer):
    ring = GuardRing(kind, INNER)
    assert closed_around(ring.layout.shapes(layer), INNER)


@pytest.mark.parametrize("corner", ["lower left", "lower right", "upper left", "upper right"])
def test_missing_corner_is_caught(corner):
    ring = GuardRing("ptap", INNER)
    outer = ring.outer
    x = outer.x0 if "left" in corner else INNER.x1
    y = outer.y0 if "lower" in corner else INNER.y1
    cut = region(ring.layout.shapes("Activ")) - db.Region(db.Box(x, y, x + ring.width, y + ring.width))
    pieces = [polygon.bbox() for polygon in cut.decompose_trapezoids_to_region().each()]
    boxes = [Box(piece.left, piece.bottom, piece.right, piece.top) for piece in pieces]
    assert not closed_around(boxes, INNER)


def test_ring_too_small_for_its_devices_is_caught():
    ring = GuardRing("ptap", INNER)
    assert not closed_around(ring.layout.shapes("Activ"), INNER.grow(10))


def test_no_shapes_is_not_a_ring():
    assert not closed_around([], INNER)


def test_nwell_ring_well_covers_inside():
    ring = GuardRing("nwell", INNER)
    assert any(box.contains(ring.outer) for box in ring.layout.shapes("NWell"))


def test_ring_width_limit():
    GuardRing("ptap", INNER, width=300)
    with pytest.raises(ParameterError, match="ring width = 295 nm is below the 300 nm"):
        GuardRing("ptap", INNER, width=295)


def test_unknown_ring_kind():
    with pytest.raises(ParameterError, match="ring kind 'deepn'"):
        GuardRing("deepn", INNER)


def test_latch_devices_sit_inside_their_rings():
    latch = Latch()
    for device, tile in latch.tiles.items():
        array = latch.arrays[device]
        ring = tile["ring"]
        active = array.active.shift(tile["x"], tile["y"])
        inner = ring.inner.shift(tile["x"], tile["y"])
        assert inner.contains(active)
        shapes = [box.shift(tile["x"], tile["y"]) for box in ring.layout.shapes("Activ")]
        assert closed_around(shapes, inner)
        assert ring.kind == ("ptap" if device.startswith("MN") else "nwell")


def test_band_at_and_past_the_ring_width():
    ring = GuardRing("ptap", INNER, width=300)
    assert closed_around(ring.layout.shapes("Activ"), INNER, band=300)
    assert not closed_around(ring.layout.shapes("Activ"), INNER, band=310)


def test_empty_inner_box_is_refused():
    with pytest.raises(ParameterError, match="inner box .* is empty"):
        GuardRing("ptap", Box(0, 0, 0, 3000))
