"""The 4-bit converter: four filters, four detector bits on them, and the start-up cell driving every RST."""

from functools import cached_property

from keep.blocks.bit import Bit
from keep.blocks.converter_layout import draw
from keep.blocks.rc import FILTERS, filter_network
from keep.blocks.startup import Startup
from keep.circuit import Circuit

PORTS = ["VDD", "VSS", "CLEAR", "OUT1", "OUT2", "OUT3", "OUT4"]
BITS = tuple(sorted(FILTERS))


class Converter:
    def __init__(self, name="keep_converter", kit="ihp-sg13g2"):
        self.name, self.kit = name, kit
        self.filters = {bit: filter_network(bit, kit=kit) for bit in BITS}
        shared = Bit(kit=kit)
        self.bits = {bit: shared for bit in BITS}
        self.startup = Startup(kit=kit)
        self.circuit = self._circuit()

    def _circuit(self):
        circuit = Circuit(self.name, list(PORTS))
        for bit in BITS:
            circuit.add_instance(f"F{bit}", self.filters[bit].circuit,
                                 {"VDD": "VDD", "VDDK": f"VDDK{bit}", "VSS": "VSS"})
        for bit in BITS:
            circuit.add_instance(f"B{bit}", self.bits[bit].circuit,
                                 {"VDDK": f"VDDK{bit}", "VDD": "VDD", "VSS": "VSS", "RST": "RST", "Q": f"OUT{bit}"})
        circuit.add_instance("SU", self.startup.circuit, {"VDD": "VDD", "VSS": "VSS", "CLEAR": "CLEAR", "RST": "RST"})
        return circuit

    @cached_property
    def layout(self):
        return draw(self)
