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
