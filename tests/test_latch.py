import re

import pytest

from keep.blocks.latch import SIZES, Latch
from keep.primitives.mos import ParameterError


def test_latch_is_cross_coupled():
    circuit = Latch().circuit
    nets = {instance.name: instance.nets for instance in circuit.instances}
    assert nets["MP2"]["G"] == nets["MN2"]["G"] == "VA"
    assert nets["MP2"]["D"] == nets["MN2"]["D"] == "OUT"
    assert nets["MP3"]["G"] == nets["MN3"]["G"] == "OUT"
    assert nets["MP3"]["D"] == nets["MN3"]["D"] == "VA"
    assert circuit.ports == ["VA", "OUT", "VDD", "VSS"]


def test_latch_has_no_multiplier():
    text = Latch().circuit.netlist("make netlists")
    assert " m=" not in text.lower()


def test_study_deck_has_the_drawn_sizes(request):
    deck = (request.path.parents[1] / "studies" / "latch" / "latch.cir").read_text()
    parameters = dict(re.findall(r"(\w+)=([0-9.]+)u?", " ".join(
        line for line in deck.splitlines() if line.startswith(".param"))))
    names = {"MP2": "inv2_pmos", "MN2": "inv2_nmos", "MP3": "inv3_pmos", "MN3": "inv3_nmos"}
    for device, (width, length, fingers) in SIZES.items():
        prefix = names[device]
        assert float(parameters[f"{prefix}_w"]) == pytest.approx(width * fingers)
        assert float(parameters[f"{prefix}_l"]) == pytest.approx(length)
        assert int(parameters[f"{prefix}_ng"]) == fingers


def test_latch_sizes_must_name_every_device():
    sizes = dict(SIZES)
    del sizes["MN3"]
    with pytest.raises(ParameterError, match="latch sizes must name exactly"):
        Latch(sizes=sizes)


def test_latch_size_out_of_range_is_refused():
    sizes = dict(SIZES, MN2=(0.3, 0.4, 1))
    with pytest.raises(ParameterError, match="l = 0.4 um is below the nmos minimum of 0.45 um"):
        Latch(sizes=sizes)
