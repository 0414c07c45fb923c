from keep.latch import Latch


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
