"""The detector bit: RX and CX, INV1, the set device MPD, the latch, the reset device MR and the output buffer."""

from functools import cached_property

from keep.blocks.bit_layout import draw
from keep.blocks.latch import Latch
from keep.blocks.rc import bit_rc
from keep.circuit import Circuit
from keep.primitives.mos import MosArray, ParameterError
from keep.primitives.resistor import Serpentine

# (w per finger, l, fingers) in um. MP1 is INV1's PMOS on VDDK. MPD must beat the
# latch's MP3 when the rail peaks, and MR must beat MP2 while MPD still holds VA low.
# The buffer runs on the global VDD, so a load on the pin never reaches the latch.
SIZES = {
    "MP1": (2.0, 0.45, 1),
    "MPD": (1.0, 0.45, 1),
    "MR": (1.0, 0.45, 2),
    "MPB1": (0.6, 0.4, 1),
    "MNB1": (0.3, 0.45, 1),
    "MPB2": (2.0, 0.4, 1),
    "MNB2": (1.0, 0.45, 1),
}

# INV1's pull-down from VG to VSS: ("rppd", w, segment length, segments) or ("nmos", w, l, fingers)
PULL_DOWN = ("rppd", 0.5, 25.0, 5)
PULL_DOWN_KINDS = ("rppd", "nmos")

# drain, gate, source and bulk of each transistor
NETS = {
    "MP1": {"D": "VG", "G": "VX", "S": "VDDK", "B": "VDDK"},
    "MPD": {"D": "VA", "G": "VG", "S": "VSS", "B": "VSS"},
    "MR": {"D": "OUT", "G": "RST", "S": "VSS", "B": "VSS"},
    "MPB1": {"D": "OUTB", "G": "OUT", "S": "VDD", "B": "VDD"},
    "MNB1": {"D": "OUTB", "G": "OUT", "S": "VSS", "B": "VSS"},
    "MPB2": {"D": "Q", "G": "OUTB", "S": "VDD", "B": "VDD"},
    "MNB2": {"D": "Q", "G": "OUTB", "S": "VSS", "B": "VSS"},
}
PULL_DOWN_NETS = {
    "nmos": {"D": "VG", "G": "VX", "S": "VSS", "B": "VSS"},
    "rppd": {"A": "VG", "B": "VSS", "VSS": "VSS"},
}

PORTS = ["VDDK", "VDD", "VSS", "RST", "Q"]


def check_pull_down(pull_down):
    if not isinstance(pull_down, tuple) or len(pull_down) != 4 or pull_down[0] not in PULL_DOWN_KINDS:
        raise ParameterError(f"pull-down {pull_down!r} must be (kind, w, l, count) with kind one of "
                             f"{list(PULL_DOWN_KINDS)}")
    return pull_down


class Bit:
    def __init__(self, name="keep_bit", sizes=None, pull_down=PULL_DOWN, kit="ihp-sg13g2"):
        self.name, self.kit = name, kit
        self.sizes = dict(SIZES)
        unknown = sorted(set(sizes or {}) - set(SIZES))
        if unknown:
            raise ParameterError(f"bit sizes name unknown devices {unknown}; known are {sorted(SIZES)}")
        self.sizes.update(sizes or {})
        self.nets = dict(NETS)
        self.pull_down = check_pull_down(pull_down)
        self.arrays = {device: MosArray("pmos" if NETS[device]["B"] != "VSS" else "nmos", *size, dummies=0,
                                        name=f"{name}_{device.lower()}", kit=kit)
                       for device, size in self.sizes.items()}
        kind, *size = self.pull_down
        if kind == "nmos":
            self.pull_down_cell = MosArray("nmos", *size, dummies=0, name=f"{name}_pd", kit=kit)
        else:
            self.pull_down_cell = Serpentine(*size, name=f"{name}_pd", kit=kit)
        self.latch = Latch(kit=kit)
        self.rc = bit_rc(kit=kit)
        self.circuit = self._circuit()

    def _circuit(self):
        circuit = Circuit(self.name, list(PORTS))
        circuit.add_instance("RC", self.rc.circuit, {"VDDK": "VDDK", "VX": "VX", "VSS": "VSS"})
        circuit.add_instance("MP1", self.arrays["MP1"].circuit, NETS["MP1"])
        circuit.add_instance("PD", self.pull_down_cell.circuit, PULL_DOWN_NETS[self.pull_down[0]])
        for device in ("MPD", "MR"):
            circuit.add_instance(device, self.arrays[device].circuit, NETS[device])
        circuit.add_instance("LATCH", self.latch.circuit, {"VA": "VA", "OUT": "OUT", "VDD": "VDDK", "VSS": "VSS"})
        for device in ("MPB1", "MNB1", "MPB2", "MNB2"):
            circuit.add_instance(device, self.arrays[device].circuit, NETS[device])
        return circuit

    @cached_property
    def layout(self):
        return draw(self)
