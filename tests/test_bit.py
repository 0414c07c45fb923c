import pytest

from keep.blocks.bit import PORTS, SIZES, Bit
from keep.blocks.bit_layout import COLUMN_PITCH, RAIL, Wiring, strap_end
from keep.layout import Box, Layout, LayoutError
from keep.primitives.mos import ParameterError


@pytest.fixture(scope="module")
def bit():
    return Bit()


def nets_of(circuit):
    return {instance.name: instance.nets for instance in circuit.instances}


def test_bit_is_wired_as_the_detector(bit):
    nets = nets_of(bit.circuit)
    assert bit.circuit.ports == PORTS == ["VDDK", "VDD", "VSS", "RST", "Q"]
    assert nets["RC"] == {"VDDK": "VDDK", "VX": "VX", "VSS": "VSS"}
    assert nets["MP1"] == {"D": "VG", "G": "VX", "S": "VDDK", "B": "VDDK"}
    assert nets["PD"] == {"A": "VG", "B": "VSS", "VSS": "VSS"}
    assert nets["MPD"] == {"D": "VA", "G": "VG", "S": "VSS", "B": "VSS"}
    assert nets["MR"] == {"D": "OUT", "G": "RST", "S": "VSS", "B": "VSS"}
    assert nets["LATCH"] == {"VA": "VA", "OUT": "OUT", "VDD": "VDDK", "VSS": "VSS"}


def test_buffer_runs_on_the_global_supply(bit):
    nets = nets_of(bit.circuit)
    for device in ("MPB1", "MPB2"):
        assert nets[device]["S"] == nets[device]["B"] == "VDD"
    assert nets["MPB1"]["G"] == nets["MNB1"]["G"] == "OUT"
    assert nets["MPB2"]["G"] == nets["MNB2"]["G"] == nets["MPB1"]["D"] == nets["MNB1"]["D"]
    assert nets["MPB2"]["D"] == nets["MNB2"]["D"] == "Q"


def test_nmos_pull_down_is_gated_by_vx():
    nets = nets_of(Bit(name="keep_bit_nmos", pull_down=("nmos", 0.3, 2.0, 1)).circuit)
    assert nets["PD"] == {"D": "VG", "G": "VX", "S": "VSS", "B": "VSS"}


def test_bit_has_no_multiplier(bit):
    assert " m=" not in bit.circuit.netlist("make netlists").lower()


def test_unknown_device_is_refused():
    with pytest.raises(ParameterError, match=r"bit sizes name unknown devices \['MP9'\]"):
        Bit(sizes={"MP9": (1.0, 0.45, 1)})


@pytest.mark.parametrize("pull_down", [("pmos", 0.3, 2.0, 1), ("rppd", 0.5, 10.0), "rppd", None])
def test_garbled_pull_down_is_refused(pull_down):
    with pytest.raises(ParameterError, match="pull-down .* must be \\(kind, w, l, count\\)"):
        Bit(pull_down=pull_down)


def test_size_out_of_range_is_refused():
    with pytest.raises(ParameterError, match="l = 0.4 um is below the nmos minimum of 0.45 um"):
        Bit(sizes={"MPD": (1.0, 0.4, 1)})


def test_sizes_default_to_the_table():
    bit = Bit(sizes={"MPD": (0.3, 6.0, 1)})
    assert bit.sizes["MPD"] == (0.3, 6.0, 1)
    assert all(bit.sizes[device] == size for device, size in SIZES.items() if device != "MPD")


# layout

def test_pins_are_labelled_on_metal_in_the_top_cell(bit):
    labels = {label.text: label for label in bit.layout.cell.labels}
    assert sorted(labels) == sorted(PORTS)
    for net in PORTS:
        metal, box = bit.layout.pins[net][0]
        assert metal in ("Metal1", "Metal3")
        assert any(shape.contains(box) for shape in bit.layout.shapes(metal))


def test_every_transistor_sits_in_its_own_ring(bit):
    bit.layout
    rings = {device: (tile["ring"].kind, tile["ring"].net) for device, tile in bit.tiles.items()}
    assert rings == {"MPD": ("ptap", "VSS"), "MR": ("ptap", "VSS"), "MNB1": ("ptap", "VSS"),
                     "MNB2": ("ptap", "VSS"), "MP1": ("nwell", "VDDK"), "MPB1": ("nwell", "VDD"),
                     "MPB2": ("nwell", "VDD")}
    assert bit.pull_down_cell.ring.kind == "ptap"


def test_nmos_pull_down_layout_is_drawn():
    bit = Bit(name="keep_bit_nmos", pull_down=("nmos", 0.3, 2.0, 1))
    assert bit.layout.bbox().width > 0
    assert bit.tiles["PD"]["ring"].kind == "ptap"


@pytest.mark.parametrize("offset, fails", [(COLUMN_PITCH - 5, True), (COLUMN_PITCH, False)])
def test_metal2_columns_of_two_nets_keep_their_pitch(offset, fails):
    wiring = Wiring(Layout("keep_test_wiring"))
    wiring.column("VA", Box(0, 0, 190, 190), 2000, "MPD drain")
    via = Box(offset, 500, offset + 190, 690)
    if fails:
        with pytest.raises(LayoutError, match=f"Metal2 column of VG from MP1 drain at x = {offset + 95} nm runs "
                                              f"{offset} nm beside VA from MPD drain at x = 95 nm, under the "
                                              f"{COLUMN_PITCH} nm pitch; change the finger width or count of "
                                              "MP1 or MPD"):
            wiring.column("VG", via, 3000, "MP1 drain")
    else:
        wiring.column("VG", via, 3000, "MP1 drain")


def test_refusal_within_one_device_asks_for_a_longer_gate():
    wiring = Wiring(Layout("keep_test_wiring"), {"MNB1": (1.0, 0.45, 1)})
    wiring.column("OUT", Box(0, 0, 190, 190), 2000, "MNB1 gate")
    with pytest.raises(LayoutError, match=r"from MNB1 drain .* beside OUT from MNB1 gate .*; lengthen MNB1 "
                                          r"\(l = 0.45 um\)"):
        wiring.column("OUTB", Box(300, 500, 490, 690), 3000, "MNB1 drain")


def test_metal2_columns_may_share_a_place_at_different_heights():
    wiring = Wiring(Layout("keep_test_wiring"))
    wiring.column("VA", Box(0, 0, 190, 190), 1000, "MPD drain")
    wiring.column("VG", Box(0, 5000, 190, 5190), 3000, "MP1 drain")
    assert len(wiring.columns) == 2


def metal2_and_via2(layout):
    return len(list(layout.shapes("Metal2"))), len(list(layout.shapes("Via2")))


@pytest.mark.parametrize("offset, vias", [(405, 1), (410, 2)])
def test_metal2_columns_of_one_net_are_joined(offset, vias):
    layout = Layout("keep_test_wiring")
    wiring = Wiring(layout)
    wiring.column("VG", Box(0, 0, 190, 190), 2000, "MPD gate")
    wiring.column("VG", Box(offset, 4000, offset + 190, 4190), 2000, "MP1 drain")
    metal2, via2 = metal2_and_via2(layout)
    # two columns and a join across their common height; a Via2 too close to the first is left out
    assert (metal2, via2) == (3, vias)
    join = list(layout.shapes("Metal2"))[-1]
    assert (join.x0, join.x1) == (-100 + 95, offset + 95 + 100)
    assert (join.y0, join.y1) == (2000 - 95 - 50, 2000 + 95 + 50)


@pytest.mark.parametrize("slit, end", [(175, 5000), (180, RAIL), (0, 5000), (2000, RAIL)])
def test_ring_joins_its_rail_across_a_slit_under_the_metal1_space(slit, end):
    # M1.b is 180 nm
    assert strap_end(Box(0, 0, 5000, 3000), slit, 180) == end
