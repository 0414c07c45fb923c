"""The start-up cell: its own rail, a referenced level detector, the hold timer, the CLEAR filter and the RST driver."""

from functools import cached_property

from keep.blocks.rc import RcNetwork
from keep.blocks.startup_layout import draw
from keep.circuit import Circuit
from keep.primitives.mos import MosArray, ParameterError
from keep.primitives.resistor import Serpentine

PORTS = ["VDD", "VSS", "CLEAR", "RST"]

# (w per finger, l, fingers) in um, then drain, gate and source. Every bulk sits on its
# source: NMOS on VSS, PMOS on VDDS or, in a stack, on a well of its own (A, RS, M).
DEVICES = {
    # reference: a beta multiplier in weak inversion, I = n Vt ln(4) / RREF, about 50 nA
    "MN1": ((1.0, 2.0, 1), "X", "X", "VSS"),
    "MN2": ((1.0, 2.0, 1), "Y", "X", "VSS"),
    "MP1": ((2.0, 2.0, 1), "Y", "Y", "VDDS"),
    "MP2": ((2.0, 2.0, 4), "X", "Y", "RS"),
    # start-up: a step of VDDS couples SU up through MCK, and MS1 pulls Y down until
    # the reference runs and MS3 holds SU low
    "MCK": ((5.0, 10.0, 1), "VDDS", "SU", "VDDS"),
    "MS1": ((0.3, 0.45, 1), "Y", "SU", "VSS"),
    "MS3": ((1.0, 2.0, 1), "SU", "X", "VSS"),
    # detector: a long and a short PMOS diode into the mirrored sink MN3; MPH shorts the
    # short diode once the supply is good, which sets the falling trip below the rising one
    "MPD1": ((0.3, 10.0, 1), "A", "A", "VDDS"),
    "MPD2": ((2.0, 0.4, 1), "DET", "DET", "A"),
    "MPH": ((1.0, 0.4, 1), "DET", "PGB", "A"),
    "MN3": ((0.5, 2.0, 1), "DET", "X", "VSS"),
    # sense: MN4 on DET against the mirrored load MP4; PG is high when the supply is good
    "MN4": ((1.0, 0.45, 1), "PGB", "DET", "VSS"),
    "MP4": ((0.5, 2.0, 1), "PGB", "Y", "VDDS"),
    "MP5": ((0.3, 2.0, 1), "PG", "PGB", "VDDS"),
    "MN5": ((0.3, 2.0, 1), "PG", "PGB", "VSS"),
    # hold timer: MP6 charges CT while the supply is low; RT discharges it through MN6
    # once it is good; INV7 with the feedback MNF snaps TD when VT crosses its threshold
    "MP6": ((1.0, 0.4, 1), "VT", "PG", "VDDS"),
    "MN6": ((0.3, 0.45, 1), "TR", "PG", "VSS"),
    "MP7": ((0.3, 10.0, 1), "TD", "VT", "VDDS"),
    "MN7": ((0.3, 10.0, 1), "TD", "VT", "VSS"),
    "MNF": ((0.3, 2.0, 1), "VT", "TD", "VSS"),
    "MP13": ((0.3, 2.0, 1), "TDB", "TD", "VDDS"),
    "MN13": ((0.3, 2.0, 1), "TDB", "TD", "VSS"),
    # CLEAR: RC filter into a Schmitt trigger, INV8 and INV9 with the keepers MPK and MNK on
    # CFB, switched by CLR: the keeper that holds CFB's state moves the input's trip away from it
    "MP8": ((0.6, 2.0, 1), "CFB", "CF", "VDDS"),
    "MN8": ((0.3, 2.0, 1), "CFB", "CF", "VSS"),
    "MPK": ((0.3, 10.0, 1), "CFB", "CLR", "VDDS"),
    "MNK": ((0.3, 10.0, 1), "CFB", "CLR", "VSS"),
    "MP9": ((0.3, 0.4, 1), "CLR", "CFB", "VDDS"),
    "MN9": ((0.3, 0.45, 1), "CLR", "CFB", "VSS"),
    # RST = TDB or CLR: NOR into the driver
    "MP10": ((0.3, 0.4, 1), "M", "TDB", "VDDS"),
    "MP11": ((0.3, 0.4, 1), "X2", "CLR", "M"),
    "MN10": ((0.3, 0.45, 1), "X2", "TDB", "VSS"),
    "MN11": ((0.3, 0.45, 1), "X2", "CLR", "VSS"),
    "MP12": ((0.3, 0.4, 1), "RST", "X2", "VDDS"),
    "MN12": ((0.3, 0.45, 1), "RST", "X2", "VSS"),
    # RST pull-down beside the driver: a copy of the reference current, on while the reference runs
    "MNPD": ((1.0, 2.0, 1), "RST", "X", "VSS"),
}

# RC networks, each (start, end, serpentine (w, segment length, segments), capacitor units (w, l, rows, columns))
# with the capacitor from end to VSS and the serpentine under the plates (odd segments)
# The segments are long, because the extraction gives each segment a device of its own and
# the simulation's cost grows with their count.
NETWORKS = {
    "RAIL": ("VDD", "VDDS", (0.5, 192.5, 1), (55.0, 55.0, 1, 2)),
    "TIMER": ("TR", "VT", (0.5, 192.5, 21), (64.0, 64.0, 1, 1)),
    "FILTER": ("CLEAR", "CF", (0.5, 166.85, 3), (30.0, 30.0, 1, 1)),
}

# ringed serpentines: (A, B, (w, segment length, segments))
RESISTORS = {
    "RREF": ("VDDS", "RS", (0.5, 192.5, 15)),
}


def kind(device):
    return "pmos" if device.startswith(("MP", "MC")) else "nmos"


def nets(device):
    """Drain, gate, source and bulk nets of a device; the bulk is the source."""
    _, drain, gate, source = DEVICES[device]
    return {"D": drain, "G": gate, "S": source, "B": source}


class Startup:
    def __init__(self, name="keep_startup", devices=None, kit="ihp-sg13g2"):
        self.name, self.kit = name, kit
        self.devices = dict(DEVICES)
        unknown = sorted(set(devices or {}) - set(DEVICES))
        if unknown:
            raise ParameterError(f"start-up sizes name unknown devices {unknown}; known are {sorted(DEVICES)}")
        for device, size in (devices or {}).items():
            self.devices[device] = (size,) + DEVICES[device][1:]
        self.arrays = {device: MosArray(kind(device), *entry[0], dummies=0, name=f"{name}_{device.lower()}", kit=kit)
                       for device, entry in self.devices.items()}
        self.networks = {label: RcNetwork(f"{name}_{label.lower()}", (start, end), resistor,
                                          [("C", capacitor, "VSS")], kit=kit, under=True)
                         for label, (start, end, resistor, capacitor) in NETWORKS.items()}
        self.resistors = {label: Serpentine(*size, name=f"{name}_{label.lower()}", kit=kit)
                          for label, (_, _, size) in RESISTORS.items()}
        self.resistor_nets = {label: (a, b) for label, (a, b, _) in RESISTORS.items()}
        self.nets = {device: nets(device) for device in self.devices}
        self.circuit = self._circuit()

    def _circuit(self):
        circuit = Circuit(self.name, list(PORTS))
        for label, network in self.networks.items():
            circuit.add_instance(label, network.circuit, {network.start: network.start, network.end: network.end,
                                                          "VSS": "VSS"})
        for label, serpentine in self.resistors.items():
            a, b = self.resistor_nets[label]
            circuit.add_instance(label, serpentine.circuit, {"A": a, "B": b, "VSS": "VSS"})
        for device, array in self.arrays.items():
            circuit.add_instance(device, array.circuit, self.nets[device])
        return circuit

    @cached_property
    def layout(self):
        return draw(self)
