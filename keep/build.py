"""Writes every layout into build/gds and every netlist into netlist/."""

import argparse
from pathlib import Path

from keep import demo
from keep.latch import Latch

COMMAND = "make netlists"


def cells():
    return {
        "keep_nmos_demo": lambda: demo.ringed_array("keep_nmos_demo", "nmos", 1.0, 0.45, 2, 1),
        "keep_pmos_demo": lambda: demo.ringed_array("keep_pmos_demo", "pmos", 1.0, 0.4, 2, 1),
        "keep_ptap_ring_demo": lambda: demo.ringed_array("keep_ptap_ring_demo", "nmos", 0.3, 0.45, 1, 0, 500),
        "keep_nwell_ring_demo": lambda: demo.ringed_array("keep_nwell_ring_demo", "pmos", 0.3, 0.4, 1, 0, 500),
        "keep_latch": lambda: (lambda latch: (latch.circuit, latch.layout))(Latch("keep_latch")),
    }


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
