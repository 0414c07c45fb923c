import klayout.db as db
import pytest

from keep.blocks.rc import RcNetwork, bit_rc, filter_network
from keep.layout import LayoutError
from keep.primitives.capacitor import MimArray, check_parameters as check_mim
from keep.primitives.mos import ParameterError
from keep.primitives.resistor import Serpentine, check_parameters as check_serpentine
from keep.primitives.rings import closed_around
from keep.sim.hand import mim_capacitance, serpentine_resistance


# serpentine range

def test_serpentine_takes_the_kit_minimum():
    assert check_serpentine(0.5, 0.5, 1) == (500, 500)


@pytest.mark.parametrize("w, length, message", [
    (0.495, 10.0, r"w = 0.495 um is below the rppd minimum of 0.5 um \(rppd_minW\)"),
    (0.5, 0.495, r"length = 0.495 um is below the rppd minimum of 0.5 um \(rppd_minL\)"),
    (1000.005, 10.0, r"w = 1000.005 um is above the rppd maximum of 1000 um \(rppd_maxW\)"),
    (0.5, 1000.005, r"length = 1000.005 um is above the rppd maximum of 1000 um \(rppd_maxL\)"),
    (0.5025, 10.0, r"w = 0.5025 um is off the 5 nm grid"),
    ("0.5", 10.0, r"w = '0.5' is not a length in um"),
])
def test_serpentine_outside_the_kit_range_is_refused(w, length, message):
    with pytest.raises(ParameterError, match=message):
        Serpentine(w, length, 2)


@pytest.mark.parametrize("segments", [0, -1, 2.0, True])
def test_serpentine_needs_whole_segments(segments):
    with pytest.raises(ParameterError, match="at least one segment"):
        Serpentine(0.5, 10.0, segments)


@pytest.mark.parametrize("segments, end", [(1, 1), (4, 0), (5, 1)])
def test_serpentine_runs_in_series_from_a_to_b(segments, end):
    cell = Serpentine(0.5, 10.0, segments)
    nets = [(device.nets["1"], device.nets["2"]) for device in cell.circuit.devices]
    assert nets[0][0] == "A" and nets[-1][1] == "B"
    assert all(first[1] == second[0] for first, second in zip(nets, nets[1:]))
    assert {device.nets["bn"] for device in cell.circuit.devices} == {"VSS"}
    assert all(device.params == pytest.approx({"w": 0.5e-6, "l": 10e-6}) for device in cell.circuit.devices)
    assert cell.layout.pins["B"][0][1] == cell.pads[-1][end]


def test_serpentine_heads_keep_the_salicide_spacing():
    cell = Serpentine(0.5, 10.0, 3)
    block = cell.layout.shapes("SalBlock")
    assert len(block) == 1
    contacts = cell.layout.shapes("Cont")
    resistor_contacts = [box for box in contacts if cell.outline.contains(box)]
    assert len(resistor_contacts) == 6
    for box in resistor_contacts:
        assert min(abs(box.y1 - block[0].y0), abs(box.y0 - block[0].y1)) == 200


def test_serpentine_ring_is_closed_around_the_implant():
    cell = Serpentine(0.5, 10.0, 3)
    assert closed_around(cell.ring.layout.shapes("Activ"), cell.outline.grow(310))


# the first serpentine of the second review's draw, which failed drawn without its ring

def test_serpentine_has_no_unringed_form():
    with pytest.raises(TypeError, match="ring"):
        Serpentine(1.075, 76.775, 6, ring=False)


def test_serpentine_ties_vss_in_its_own_top_cell():
    cell = Serpentine(1.075, 76.775, 6)
    assert {label.text for label in cell.layout.cell.labels} == set(cell.circuit.ports) == {"A", "B", "VSS"}
    assert closed_around(cell.ring.layout.shapes("Activ"), cell.outline.grow(310))


def test_unringed_serpentine_is_not_written_alone(tmp_path):
    part = Serpentine._unringed(1.075, 76.775, 6, name="keep_review_r")
    assert part.ring is None
    with pytest.raises(LayoutError, match="keep_review_r is not written as a cell of its own: "
                                          "the serpentine has no ring to tie its VSS port"):
        part.layout.write(tmp_path / "part.gds")
    assert not (tmp_path / "part.gds").exists()


def test_rc_network_writes_its_serpentine_inside_its_ring(tmp_path):
    network = filter_network(4)
    assert network.resistor.layout.placed_only
    network.layout.write(tmp_path / "filter.gds")
    assert (tmp_path / "filter.gds").stat().st_size > 0


# cmim range

def test_mim_unit_takes_the_kit_minimum_side():
    assert check_mim(1.14, 1.145, 1, 1) == (1140, 1145)


@pytest.mark.parametrize("w, l, message", [
    (1.135, 2.0, r"w = 1.135 um is below the cmim minimum of 1.14 um \(cmim_minLW\)"),
    (2.0, 1.135, r"l = 1.135 um is below the cmim minimum of 1.14 um \(cmim_minLW\)"),
    (1.14, 1.14, r"unit area 1.2996 um2 is below the MIM minimum of 1.3 um2 \(Mim_f\)"),
    (200.0, 28.15, r"unit area 5630 um2 is above the MIM maximum of 5625 um2 \(Mim_g\)"),
    (1000.005, 1.3, r"w = 1000.005 um is above the cmim maximum of 1000 um \(cmim_maxLW\)"),
    (1.3, 1000.005, r"l = 1000.005 um is above the cmim maximum of 1000 um \(cmim_maxLW\)"),
    (72.97, 72.97, r"unit of 72.97 x 72.97 um is 8.0008 pF by the kit's PCell formula, above the cmim maximum "
                   r"of 8 pF \(cmim_maxC\)"),
    (10.0025, 10.0, r"w = 10.0025 um is off the 5 nm grid"),
    (None, 10.0, r"w = None is not a length in um"),
])
def test_mim_unit_outside_the_kit_range_is_refused(w, l, message):
    with pytest.raises(ParameterError, match=message):
        MimArray(w, l, 1, 1)


def test_mim_unit_just_under_the_largest_capacitance_passes():
    assert check_mim(72.965, 72.965, 1, 1) == (72965, 72965)
    assert MimArray(72.9, 72.9, 1, 1).capacitance < 8e-12


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0), (1.0, 2)])
def test_mim_array_needs_whole_rows_and_columns(rows, columns):
    with pytest.raises(ParameterError, match="at least one is needed"):
        MimArray(5.0, 5.0, rows, columns)


def test_mim_units_are_in_parallel_with_the_top_plate_first():
    cell = MimArray(6.0, 5.0, 2, 3)
    assert len(cell.circuit.devices) == 6
    assert {(device.nets["PLUS"], device.nets["MINUS"]) for device in cell.circuit.devices} == {("PLUS", "MINUS")}
    assert cell.layout.pins["PLUS"][0][0] == "TopMetal1"
    assert cell.layout.pins["MINUS"][0][0] == "Metal5"
    assert cell.capacitance == pytest.approx(mim_capacitance(6.0, 5.0, 6), rel=1e-9)


def test_every_mim_unit_has_vias_under_the_top_plate():
    cell = MimArray(6.0, 5.0, 2, 3)
    vias = db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in cell.layout.shapes("Vmim")])
    for unit in cell.units:
        inside = vias & db.Region(db.Box(unit.x0 + 360, unit.y0 + 360, unit.x1 - 360, unit.y1 - 360))
        assert inside.count() == vias.interacting(db.Region(db.Box(unit.x0, unit.y0, unit.x1, unit.y1))).count() > 0
    assert all(cell.top.contains(box.grow(420)) for box in cell.layout.shapes("Vmim"))


def test_smallest_unit_gets_a_plate_of_the_least_width():
    cell = MimArray(1.14, 1.145, 1, 1)
    assert cell.top.width >= 1640 and cell.top.height >= 1640
    assert cell.bottom.contains(cell.top)


# RC networks

def test_bit_rc_time_constant_is_near_1_us():
    cell = bit_rc()
    resistance = serpentine_resistance(cell.resistor.w, cell.resistor.length, cell.resistor.segments)
    capacitance = cell.capacitors[0][1].capacitance
    assert resistance == pytest.approx(512e3, rel=0.01)
    assert capacitance == pytest.approx(2e-12, rel=0.01)
    assert resistance * capacitance == pytest.approx(1.02e-6, rel=0.01)
    nets = {instance.name: instance.nets for instance in cell.circuit.instances}
    assert nets["R"] == {"A": "VDDK", "B": "VX", "VSS": "VSS"}
    assert nets["CX"] == {"PLUS": "VX", "MINUS": "VSS"}


def test_rc_network_refuses_a_bottom_plate_on_its_end_node():
    with pytest.raises(ParameterError, match="bottom plate of CX must be on VDDK or VSS, not VX"):
        RcNetwork("keep_rc_wrong", ("VDDK", "VX"), (0.5, 10.0, 2), [("CX", (5.0, 5.0, 1, 1), "VX")])
    with pytest.raises(ParameterError, match="at least one capacitor"):
        RcNetwork("keep_rc_empty", ("VDDK", "VX"), (0.5, 10.0, 2), [])
