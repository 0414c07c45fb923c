import pytest
from klayout import db

from keep.blocks import rc
from keep.blocks.rc import (FILTER_RESISTANCE, FILTERS, PARASITIC, TAU_TERM_AIM, RcNetwork, filter_network, ladder,
                            mim_side, tau_term)
from keep.primitives.capacitor import unit_capacitance
from keep.primitives.mos import ParameterError
from keep.sim.threshold import filter_values


def region(boxes):
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in boxes])


# sizing

def test_ladder_targets():
    assert [round(ladder(bit), 3) for bit in (1, 2, 3, 4)] == [0.9, 0.545, 0.331, 0.2]


@pytest.mark.parametrize("bit", [0, 5, "1", None])
def test_ladder_refuses_a_bit_with_no_filter(bit):
    with pytest.raises(ParameterError, match="has no filter"):
        ladder(bit)


@pytest.mark.parametrize("bit", sorted(FILTERS))
def test_filter_meets_its_ladder_with_the_measured_parasitic(bit):
    values = filter_values(bit)
    assert values["a"] == pytest.approx(ladder(bit), rel=0.001)
    assert tau_term(values["a"], values["tau"]) <= TAU_TERM_AIM
    assert FILTER_RESISTANCE[0] <= values["rf"] <= FILTER_RESISTANCE[1]


@pytest.mark.parametrize("bit", sorted(FILTERS))
def test_second_capacitor_is_the_sizing_of_the_measured_parasitic(bit):
    _, first, second = FILTERS[bit]
    c1 = first[2] * first[3] * unit_capacitance(first[0], first[1])
    target = ladder(bit)
    side = mim_side(c1 * (1 - target) / target - PARASITIC[bit], second[2] * second[3])
    assert (side, side) == second[:2]


def test_parasitic_lowers_the_ratio():
    assert filter_values(1, parasitic=0.0)["a"] > filter_values(1)["a"]
    assert filter_values(1, parasitic=0.2e-12)["a"] < 0.9 * 0.96


def test_tau_term_just_past_the_aim():
    # a = 0.2: (1 - a) / (a omega tau) = 0.025 at tau = 509.3 ns
    assert tau_term(0.2, 510e-9) < TAU_TERM_AIM < tau_term(0.2, 509e-9)


@pytest.mark.parametrize("attenuation, tau", [(0.0, 1e-6), (1.2, 1e-6), (0.5, 0.0), (0.5, -1e-6)])
def test_tau_term_refuses_values_out_of_range(attenuation, tau):
    with pytest.raises(ParameterError, match="must lie in"):
        tau_term(attenuation, tau)


def test_mim_side_inverts_the_unit_formula():
    side = mim_side(4 * unit_capacitance(18.2, 18.2), 4)
    assert side == 18.2
    assert mim_side(unit_capacitance(10.005, 10.005), 1) == 10.005
    assert mim_side(unit_capacitance(10.0035, 10.0035), 1) == 10.005


@pytest.mark.parametrize("capacitance, units", [(0.0, 1), (-1e-12, 1), (1e-12, 0), (1e-12, 1.5)])
def test_mim_side_refuses_bad_input(capacitance, units):
    with pytest.raises(ParameterError, match="both must be positive"):
        mim_side(capacitance, units)


# cells

@pytest.mark.parametrize("bit", sorted(FILTERS))
def test_filter_plates_sit_on_vddk_and_never_bottom(bit):
    cell = filter_network(bit)
    assert cell.circuit.ports == ["VDD", "VDDK", "VSS"]
    nets = {instance.name: instance.nets for instance in cell.circuit.instances}
    assert nets["R"] == {"A": "VDD", "B": "VDDK", "VSS": "VSS"}
    assert nets["C1"] == {"PLUS": "VDDK", "MINUS": "VDD"}
    assert nets["C2"] == {"PLUS": "VDDK", "MINUS": "VSS"}


@pytest.mark.parametrize("bit", sorted(FILTERS))
def test_serpentine_lies_under_the_plates(bit):
    cell = filter_network(bit)
    bodies = region(cell.layout.shapes("PolyRes"))
    arrays = {array.layout.name: array for _, array, _ in cell.capacitors}
    plates = region([arrays[child.name].bottom.shift(x, y) for child, x, y in cell.layout.children
                     if child.name in arrays]).bbox()
    assert plates.left <= bodies.bbox().left and bodies.bbox().right <= plates.right
    beside = filter_network(bit, under=False)
    assert (region(beside.layout.shapes("PolyRes")) & region(beside.layout.shapes("Metal5"))).is_empty()
    assert cell.layout.bbox().width < beside.layout.bbox().width
    assert cell.layout.bbox().height == beside.layout.bbox().height


def test_filter_names_and_pins():
    cell = filter_network(2)
    assert cell.name == "keep_filter2"
    assert set(cell.layout.pins) == {"VDD", "VDDK", "VSS"}


def test_serpentine_under_the_plates_needs_an_odd_count():
    with pytest.raises(ParameterError, match="needs an odd number of segments.*8 is even"):
        RcNetwork("keep_rc_even", ("VDD", "VDDK"), (0.5, 20.0, 8), [("C1", (10.0, 10.0, 1, 1), "VDD")], under=True)


def test_filter_sizes_are_whole_units():
    for resistor, first, second in FILTERS.values():
        assert isinstance(resistor[2], int) and resistor[2] % 2 == 1
        assert all(isinstance(count, int) for count in first[2:] + second[2:])
    assert rc.LADDER_RATIO ** 3 == pytest.approx(4.49, abs=0.005)
