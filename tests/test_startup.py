import pytest

from keep.blocks import startup_layout
from keep.blocks.startup import DEVICES, NETWORKS, PORTS, RESISTORS, Startup, nets
from keep.layout import LayoutError
from keep.primitives.mos import ParameterError


@pytest.fixture(scope="module")
def cell():
    return Startup()


def connections(circuit):
    """{net: number of instance pins on it} over the cell's instances."""
    count = {}
    for instance in circuit.instances:
        for net in instance.nets.values():
            count[net] = count.get(net, 0) + 1
    return count


def test_ports_and_parts(cell):
    assert cell.circuit.ports == PORTS == ["VDD", "VSS", "CLEAR", "RST"]
    names = [instance.name for instance in cell.circuit.instances]
    assert sorted(names) == sorted(list(DEVICES) + list(NETWORKS) + list(RESISTORS))


def test_every_bulk_sits_on_its_source_and_no_well_on_the_raw_supply(cell):
    for instance in cell.circuit.instances:
        if instance.name in DEVICES:
            assert instance.nets["B"] == instance.nets["S"]
            assert "VDD" not in instance.nets.values(), instance.name
    # the raw supply reaches only the rail network
    users = [instance.name for instance in cell.circuit.instances if "VDD" in instance.nets.values()]
    assert users == ["RAIL"]


def test_every_inner_net_has_two_ends(cell):
    count = connections(cell.circuit)
    lone = sorted(net for net, pins in count.items() if pins < 2 and net not in PORTS)
    assert lone == []


def test_rst_is_held_low_by_a_copy_of_the_reference_and_the_driver(cell):
    assert nets("MNPD") == {"D": "RST", "G": "X", "S": "VSS", "B": "VSS"}
    assert nets("MN1") == {"D": "X", "G": "X", "S": "VSS", "B": "VSS"}
    assert nets("MN12") == {"D": "RST", "G": "X2", "S": "VSS", "B": "VSS"}


def test_schmitt_keepers_hold_cfb_from_clr(cell):
    assert nets("MPK") == {"D": "CFB", "G": "CLR", "S": "VDDS", "B": "VDDS"}
    assert nets("MNK") == {"D": "CFB", "G": "CLR", "S": "VSS", "B": "VSS"}
    # each keeper is weaker than the input device it works against
    for keeper, device in (("MPK", "MN8"), ("MNK", "MP8")):
        (w, l, fingers), (w_in, l_in, fingers_in) = DEVICES[keeper][0], DEVICES[device][0]
        assert w * fingers / l < w_in * fingers_in / l_in / 2, keeper


def test_cell_holds_forty_rppd_segments(cell):
    netlist = cell.circuit.netlist("make netlists")
    assert sum(line.split()[-3:-2] == ["rppd"] or " rppd " in line for line in netlist.splitlines()) == 40
    assert sorted(RESISTORS) == ["RREF"]


def test_timer_and_rail_are_rc_networks_to_vss(cell):
    for label, network in cell.networks.items():
        start, end = NETWORKS[label][:2]
        assert network.circuit.ports == [start, end, "VSS"]
        assert [bottom for _, _, bottom in network.capacitors] == ["VSS"]


def test_cell_has_no_multiplier(cell):
    assert " m=" not in cell.circuit.netlist("make netlists").lower()


def test_unknown_device_is_refused():
    with pytest.raises(ParameterError, match=r"start-up sizes name unknown devices \['MP99'\]"):
        Startup(devices={"MP99": (1.0, 0.4, 1)})


def test_size_out_of_range_is_refused():
    with pytest.raises(ParameterError, match="l = 12.0 um is above"):
        Startup(devices={"MPD1": (0.3, 12.0, 1)})


def test_sizes_default_to_the_table():
    cell = Startup(devices={"MN3": (1.0, 2.0, 1)})
    assert cell.devices["MN3"][0] == (1.0, 2.0, 1)
    assert all(cell.devices[device] == entry for device, entry in DEVICES.items() if device != "MN3")


# layout

def test_pins_are_labelled_on_metal_in_the_top_cell(cell):
    labels = sorted(label.text for label in cell.layout.cell.labels)
    assert labels == sorted(PORTS)
    for net in PORTS:
        metal, box = cell.layout.pins[net][0]
        assert any(shape.contains(box) for shape in cell.layout.shapes(metal))


def test_every_transistor_sits_in_its_own_ring_on_its_source(cell):
    cell.layout
    for device, tile in cell.tiles.items():
        expected = "ptap" if device.startswith("MN") or device.startswith("MS") else "nwell"
        assert (tile["ring"].kind, tile["ring"].net) == (expected, nets(device)["S"]), device


def test_drops_closer_than_their_pitch_are_refused(monkeypatch):
    monkeypatch.setattr(startup_layout, "PASSIVE_GAP", 0)
    monkeypatch.setattr(startup_layout, "DROP_PITCH", 10 ** 9)
    with pytest.raises(LayoutError, match="under the 1000000000 nm pitch"):
        Startup(name="keep_startup_crowded").layout


def test_a_passive_that_finds_no_place_for_its_drops_is_refused(monkeypatch, cell):
    # the timer twice, the second on top of the first, so its drops land on the first one's
    ring = cell.networks["TIMER"].ring.outer
    monkeypatch.setattr(startup_layout, "ABOVE", ["TIMER", "TIMER"])
    monkeypatch.setattr(startup_layout, "SLIDE", 0)
    monkeypatch.setattr(startup_layout, "PASSIVE_GAP", -(ring.x1 - ring.x0))
    with pytest.raises(LayoutError, match="find no place within 0 nm"):
        Startup(name="keep_startup_no_room").layout


def test_a_serpentine_below_the_row_is_drawn_there(monkeypatch):
    monkeypatch.setattr(startup_layout, "ABOVE", ["RAIL", "TIMER", "FILTER"])
    monkeypatch.setattr(startup_layout, "BELOW", ["RREF"])
    cell = Startup(name="keep_startup_below")
    box = cell.layout.cell.bounding_box()
    assert box[0][1] < -100  # RREF hangs below the VSS rail
