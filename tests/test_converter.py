import gdstk
import pytest

from keep.blocks.converter import BITS, PORTS, Converter
from keep.layout import Box, Layout, LayoutError, unique_cells


@pytest.fixture(scope="module")
def converter():
    cell = Converter()
    cell.layout
    return cell


def instance_nets(circuit):
    return {instance.name: instance.nets for instance in circuit.instances}


def test_each_bit_sits_on_its_own_filter(converter):
    nets = instance_nets(converter.circuit)
    for bit in BITS:
        assert nets[f"F{bit}"] == {"VDD": "VDD", "VDDK": f"VDDK{bit}", "VSS": "VSS"}
        assert nets[f"B{bit}"] == {"VDDK": f"VDDK{bit}", "VDD": "VDD", "VSS": "VSS", "RST": "RST",
                                   "Q": f"OUT{bit}"}
    assert nets["SU"] == {"VDD": "VDD", "VSS": "VSS", "CLEAR": "CLEAR", "RST": "RST"}


def test_ports_and_cells_written_once(converter):
    assert converter.circuit.ports == PORTS
    text = converter.circuit.netlist("test")
    assert text.count(".subckt keep_bit ") == 1
    assert text.count(".subckt keep_latch ") == 1
    assert text.splitlines()[-1] == ".ends keep_converter"


def test_pins_on_metal_in_the_top_cell(converter):
    pins = converter.layout.pins
    assert sorted(pins) == sorted(PORTS)
    assert all(len(boxes) == 1 for boxes in pins.values())
    box = converter.layout.bbox()
    # OUT pins on the bottom edge, CLEAR on the top edge
    for bit in BITS:
        metal, pin = pins[f"OUT{bit}"][0]
        assert metal == "Metal4" and pin.y0 == box.y0
    metal, pin = pins["CLEAR"][0]
    assert metal == "Metal3" and pin.y1 == box.y1
    assert pins["VDD"][0][1].y0 > pins["VSS"][0][1].y1


def test_floorplan_columns_in_bit_order_right_of_the_startup(converter):
    startup = converter.startup.layout.bbox()
    lefts = [converter.columns[bit]["left"] for bit in BITS]
    assert lefts == sorted(lefts)
    assert lefts[0] > startup.x1
    for bit in BITS:
        column = converter.columns[bit]
        bit_top = converter.bits[bit].layout.bbox().y1
        filter_bottom = column["filter_y"] - converter.filters[bit].layout.bbox().y1
        assert filter_bottom > bit_top


def test_mirrored_child_lands_upside_down():
    child = Layout("test_child")
    child.rect("Metal1", Box(0, 1000, 500, 2000))
    top = Layout("test_top")
    top.place(child, 0, 5000, mirror=True)
    assert top.shapes("Metal1") == [Box(0, 3000, 500, 4000)]


def test_two_equal_cells_of_one_name_are_written_once():
    top = Layout("test_top")
    for x in (0, 1000):
        child = Layout("test_same")
        child.rect("Metal1", Box(0, 0, 500, 500))
        top.place(child, x, 0)
    assert [cell.name for cell in unique_cells(top.cell)] == ["test_same"]


def test_two_different_cells_of_one_name_are_refused():
    top = Layout("test_top")
    for size in (500, 600):
        child = Layout("test_same")
        child.rect("Metal1", Box(0, 0, size, 500))
        top.place(child, 0, 0)
    with pytest.raises(LayoutError, match="two different cells are named test_same"):
        unique_cells(top.cell)


def test_written_converter_reads_back_with_every_pin_label(converter, tmp_path):
    path = tmp_path / "keep_converter.gds"
    converter.layout.write(path)
    library = gdstk.read_gds(str(path))
    names = [cell.name for cell in library.cells]
    assert len(names) == len(set(names))
    top = next(cell for cell in library.cells if cell.name == "keep_converter")
    assert sorted(label.text for label in top.labels) == sorted(PORTS)


def test_a_difference_below_two_equal_parents_is_refused():
    top = Layout("test_top")
    for size in (500, 600):
        leaf = Layout("test_leaf")
        leaf.rect("Metal1", Box(0, 0, size, 500))
        parent = Layout("test_parent")
        parent.place(leaf, 0, 0)
        top.place(parent, 0, 0)
    with pytest.raises(LayoutError, match="two different cells are named test_leaf"):
        unique_cells(top.cell)


def test_box_centre():
    assert Box(0, 10, 100, 31).centre == (50, 20)
