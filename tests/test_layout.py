import struct

import pytest

from keep.layout import Box, Layout, LayoutError


def test_off_grid_shape_is_refused():
    layout = Layout("cell")
    layout.rect("Metal1", Box(0, 0, 200, 200))
    with pytest.raises(LayoutError, match="202 nm is off the 5 nm grid"):
        layout.rect("Metal1", Box(0, 0, 202, 200))


def test_empty_shape_is_refused():
    with pytest.raises(LayoutError, match="empty Metal1 box"):
        Layout("cell").rect("Metal1", Box(0, 0, 0, 200))


def test_pin_has_shape_and_text(tmp_path):
    layout = Layout("cell")
    layout.pin("VDD", "Metal1", Box(0, 0, 400, 200))
    assert layout.shapes("Metal1.pin") == [Box(0, 0, 400, 200)]
    labels = [(label.text, label.layer, label.texttype) for label in layout.cell.labels]
    assert labels == [("VDD", 8, 25)]
    layout.write(tmp_path / "cell.gds")
    assert (tmp_path / "cell.gds").stat().st_size > 0


def test_gds_date_is_fixed(tmp_path):
    layout = Layout("cell")
    layout.rect("Metal1", Box(0, 0, 400, 200))
    layout.write(tmp_path / "one.gds")
    layout.write(tmp_path / "two.gds")
    data = (tmp_path / "one.gds").read_bytes()
    assert data == (tmp_path / "two.gds").read_bytes()
    # HEADER, then BGNLIB: modified and accessed dates, six 2-byte fields each
    length, record = struct.unpack(">HH", data[6:10])
    assert (length, record) == (28, 0x0102)
    # gdstk counts the year from 1900
    assert struct.unpack(">12h", data[10:34]) == (100, 1, 1, 0, 0, 0) * 2
