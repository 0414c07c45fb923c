#!/usr/bin/env python3
"""Supply collapse of a set keep_bit, schematic and extracted, at the seven corners."""

import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from keep.blocks.bit import Bit  # noqa: E402
from keep.sim import spice  # noqa: E402
from keep.sim.spice import CORNERS  # noqa: E402
from run import CLEAR_SHARE, SET_SHARE, table  # noqa: E402

# bottom voltage, fall, dwell and rise, as in the latch study's fast cases
CASES = {"zero": (0.0, 1e-9, 10e-9, 10e-9), "negative": (-1.2, 1e-9, 10e-9, 10e-9)}
DELAY = 100e-9
HOLD = 2e-6
WORKERS = 3
NAMES = ["tstop", "time_end", "out_end", "va_end", "q_end", "margin"]


def body(netlist, supply, case):
    bottom, fall, dwell, rise = CASES[case]
    points = [(0, supply), (DELAY, supply), (DELAY + fall, bottom), (DELAY + fall + dwell, bottom),
              (DELAY + fall + dwell + rise, supply)]
    pwl = " ".join(f"{t:g} {v:g}" for t, v in points)
    return "\n".join([
        f".include {netlist}",
        f"vsupply supply 0 pwl({pwl})",
        "vreset reset 0 0",
        "xbit supply supply 0 reset q keep_bit",
        "bdifference difference 0 v=v(xbit.out)-v(xbit.va)",
        f".ic v(xbit.out)={supply:g} v(xbit.va)=0",
    ])


def control(case):
    _, fall, dwell, rise = CASES[case]
    rise_start = DELAY + fall + dwell
    stop = rise_start + rise + HOLD
    tmax = min(fall, rise) / 20
    return [
        f"let tstop = {stop:g}",
        "stop after 2000000",
        f"tran {tmax:g} {stop:g} 0 {tmax:g}",
        f"meas tran worst min v(difference) from={rise_start:g} to={stop:g}",
        "let margin = worst",
        "let last = length(time) - 1",
        "let time_end = time[last]",
        "let out_end = v(xbit.out)[last]",
        "let va_end = v(xbit.va)[last]",
        "let q_end = v(q)[last]",
        *[f"echo {name} = $&{name}" for name in NAMES],
    ]


def state(values, supply):
    if values["time_end"] < values["tstop"] * (1 - 1e-9):
        return "incomplete"
    high, low = SET_SHARE * supply, CLEAR_SHARE * supply
    set_state = values["out_end"] > high and values["va_end"] < low and values["q_end"] > high
    clear_state = values["out_end"] < low and values["va_end"] > high and values["q_end"] < low
    return "set" if set_state else "clear" if clear_state else "undecided"


def simulate(job):
    view, netlist, corner, case, folder = job
    text = spice.corner_deck(f"keep_bit {view} collapse {case} at {corner}",
                             body(netlist, CORNERS[corner].supply, case), control(case), corner)
    return spice.timed_run(text, folder, NAMES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(HERE / "runs" / "collapse"))
    arguments = parser.parse_args()
    root = Path(arguments.run)
    root.mkdir(parents=True, exist_ok=True)

    schematic = root / "keep_bit_schematic.spice"
    schematic.write_text(Bit().circuit.netlist("studies/bit/collapse.py"))
    subprocess.run(["signoff", "extract", "signoff/converter.toml", "keep_bit"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    extracted = ROOT / "build" / "extracted" / "keep_bit.spice"
    if not extracted.is_file():
        sys.exit(f"no extracted netlist at {extracted}")
    views = {"schematic": schematic, "extracted": root / "keep_bit_extracted.spice"}
    views["extracted"].write_text(extracted.read_text())

    jobs = [(view, netlist.resolve(), corner, case, root / view / f"{corner}_{case}")
            for view, netlist in views.items() for corner in CORNERS for case in CASES]
    results = spice.run_all([lambda job=job: simulate(job) for job in jobs], WORKERS)
    outcomes = dict(zip(((view, corner, case) for view, _, corner, case, _ in jobs), results))

    rows = []
    failed = 0
    for view in views:
        for corner in CORNERS:
            cells = []
            for case in CASES:
                values = outcomes[view, corner, case]
                result = state(values, CORNERS[corner].supply)
                failed += result != "set"
                cells.append(f"{result} ({values['margin']:.2f} V, {values['seconds']:.0f} s)")
            rows.append([view, corner] + cells)
    text = table(["View", "Corner"] + [f"To {CASES[case][0]:g} V" for case in CASES], rows) + "\n"
    (root / "results.md").write_text(text)
    print(text)
    print(f"{failed} runs did not end set")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"study stopped: {error}")
