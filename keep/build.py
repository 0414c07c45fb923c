"""Writes every layout into build/gds and every netlist into build/netlist."""

import argparse
from pathlib import Path

from keep import demo
from keep.blocks.bit import Bit
from keep.blocks.converter import Converter
from keep.blocks.latch import Latch
from keep.blocks.rc import FILTERS, bit_rc, filter_network
from keep.blocks.startup import Startup
from keep.primitives.capacitor import MimArray
from keep.primitives.resistor import Serpentine

COMMAND = "make netlists"


# ringed arrays at the edges of the generator's range: (kind, w, l, fingers, dummies, ring width)
SIZE_CELLS = {
    "keep_size_nmos_minimum": ("nmos", 0.3, 0.45, 1, 0, 300),
    "keep_size_nmos_odd": ("nmos", 0.3, 0.45, 3, 2, 300),
    "keep_size_nmos_wide": ("nmos", 5.0, 2.0, 4, 1, 300),
    "keep_size_nmos_grid": ("nmos", 0.305, 0.455, 2, 1, 350),
    "keep_size_nmos_largest": ("nmos", 10.0, 10.0, 2, 1, 300),
    "keep_size_pmos_minimum": ("pmos", 0.3, 0.4, 1, 1, 300),
    "keep_size_pmos_five": ("pmos", 2.5, 0.4, 5, 2, 1000),
    "keep_size_pmos_wide": ("pmos", 10.0, 1.0, 2, 1, 300),
    "keep_size_pmos_grid": ("pmos", 0.715, 0.405, 3, 3, 355),
    "keep_size_pmos_most": ("pmos", 0.3, 0.4, 100, 1, 300),
}

# passives: serpentines (w, segment length, segments) and cmim arrays (unit w, unit l, rows, columns)
SERPENTINES = {
    "keep_rppd_serpentine_demo": (0.5, 10.0, 6),
    "keep_size_rppd_shortest": (0.5, 0.5, 1),
    "keep_size_rppd_wide": (2.0, 5.0, 3),
    "keep_size_rppd_grid": (0.505, 20.005, 5),
}
MIM_ARRAYS = {
    "keep_cmim_array_demo": (6.0, 5.0, 2, 3),
    "keep_size_cmim_smallest": (1.14, 1.145, 1, 1),
    "keep_size_cmim_largest": (72.9, 72.9, 1, 1),
    "keep_size_cmim_row": (2.005, 10.0, 1, 4),
}


def parts(cell):
    return cell.circuit, cell.layout


def latch(name):
    return parts(Latch(name))


def cells():
    makers = {
        "keep_nmos_demo": lambda: demo.ringed_array("keep_nmos_demo", "nmos", 1.0, 0.45, 2, 1),
        "keep_pmos_demo": lambda: demo.ringed_array("keep_pmos_demo", "pmos", 1.0, 0.4, 2, 1),
        "keep_ptap_ring_demo": lambda: demo.ringed_array("keep_ptap_ring_demo", "nmos", 0.3, 0.45, 1, 0, 500),
        "keep_nwell_ring_demo": lambda: demo.ringed_array("keep_nwell_ring_demo", "pmos", 0.3, 0.4, 1, 0, 500),
        "keep_latch": lambda: latch("keep_latch"),
    }
    for name, size in SIZE_CELLS.items():
        makers[name] = lambda name=name, size=size: demo.ringed_array(name, *size)
    for name, size in SERPENTINES.items():
        makers[name] = lambda name=name, size=size: parts(Serpentine(*size, name=name))
    for name, size in MIM_ARRAYS.items():
        makers[name] = lambda name=name, size=size: parts(MimArray(*size, name=name))
    makers["keep_rc_bit"] = lambda: parts(bit_rc())
    for bit in FILTERS:
        makers[f"keep_filter{bit}"] = lambda bit=bit: parts(filter_network(bit))
    makers["keep_bit"] = lambda: parts(Bit())
    makers["keep_startup"] = lambda: parts(Startup())
    makers["keep_converter"] = lambda: parts(Converter())
    return makers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    arguments = parser.parse_args()
    Path(arguments.gds).mkdir(parents=True, exist_ok=True)
    Path(arguments.netlist).mkdir(parents=True, exist_ok=True)
    for name, make in cells().items():
        circuit, layout = make()
        layout.write(Path(arguments.gds) / f"{name}.gds")
        (Path(arguments.netlist) / f"{name}.spice").write_text(circuit.netlist(COMMAND))
        print(f"{name}: {Path(arguments.gds) / (name + '.gds')}, {Path(arguments.netlist) / (name + '.spice')}")


if __name__ == "__main__":
    main()
