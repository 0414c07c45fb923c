"""The trip bench as a stand-alone ngspice deck, for studies that run it outside signoff."""

from pathlib import Path

from keep.sim import spice

import run

ROOT = run.HERE.parent.parent
BENCH = ROOT / "benches" / "bit_trip.sp"


def read_bench(path=BENCH):
    path = Path(path)
    if not path.is_file():
        raise run.StudyError(f"bench {path} not found")
    return path.read_text()


def header(netlist, corner):
    """Kit libraries, temperature, seed and supply of a corner, then the cell netlist."""
    if corner not in run.CORNERS:
        raise run.StudyError(f"unknown corner {corner}; known are {', '.join(run.CORNERS)}")
    mos, supply, temperature, res, cap = run.CORNERS[corner]
    return [*spice.library_lines((mos, res, cap)), f".temp {temperature:g}", ".option seed=1",
            f".param vdd={supply:g}", f".include {netlist}"]


def deck(netlist, corner, circuit, control, title):
    return spice.bench_deck(title, header(netlist, corner), circuit, control, ROOT)
