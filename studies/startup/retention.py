#!/usr/bin/env python3
"""Lowest supply at which the bit's latch keeps its state, for the detector's falling trip.

The drawn keep_latch starts set or clear on a 3 us ramp (held clear by a reset device
on OUT while it rises), then its supply falls in 20 us to a dip level, stays there for
20 us and rises back in 20 us. The state read 20 us later is compared with the one before.
"""

import argparse
import sys
from functools import partial
from pathlib import Path

from keep.sim.spice import SpiceError, bench_deck, corner_lines, run, run_all

ROOT = Path(__file__).resolve().parents[2]
FIVE = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
DIPS = [1.2, 1.0, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2]


def deck(corner, state, dip, netlist):
    # clear: a reset NMOS on OUT, gated high during the first ramp; set: a pull-down NMOS on VA
    node = "out" if state == "clear" else "va"
    body = [
        f".include {netlist}",
        ".option gmin=1e-15 abstol=1e-14",
        f"vdd vdd 0 pwl(0 0 3u {{vdd}} 10u {{vdd}} 30u {dip} 50u {dip} 70u {{vdd}})",
        "vhold hold 0 pwl(0 0 0.5u 3.3 6u 3.3 6.1u 0)",
        f"xforce {node} hold 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "xlatch va out vdd 0 keep_latch",
    ]
    control = ["tran 10n 90u 0 20n", "meas tran before find v(out) at=9u", "meas tran after find v(out) at=89u",
               "meas tran supply find v(vdd) at=9u",
               "let kept = (before gt 0.5 * supply) eq (after gt 0.5 * supply)", "echo kept = $&kept"]
    return bench_deck(f"latch retention {state} at {dip} V, {corner}", corner_lines(corner), body, control, ROOT)


def lowest_kept(kept):
    """The lowest dip down to which every dip kept the state, taking dips from the highest; None when the
    highest did not."""
    lowest = None
    for dip in sorted(kept, reverse=True):
        if not kept[dip]:
            break
        lowest = dip
    return lowest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist" / "keep_latch.spice")
    parser.add_argument("--parallel", type=int, default=6)
    arguments = parser.parse_args(argv)
    jobs = [(corner, state, dip) for corner in FIVE for state in ("set", "clear") for dip in DIPS]
    try:
        results = run_all([partial(run, deck(corner, state, dip, arguments.netlist.resolve()),
                                   arguments.run / f"{corner}_{state}_{dip}", ["kept"])
                           for corner, state, dip in jobs], arguments.parallel)
    except SpiceError as error:
        sys.exit(f"retention: {error}")
    kept = {job: bool(values["kept"]) for job, values in zip(jobs, results)}
    lines = ["| Corner | Lowest dip a set latch survives (V) | Lowest dip a clear latch survives (V) |",
             "|---|---|---|"]
    for corner in FIVE:
        cells = []
        for state in ("set", "clear"):
            # the lowest dip above which every dip was survived
            lowest = lowest_kept({dip: kept[corner, state, dip] for dip in DIPS})
            cells.append("none" if lowest is None else f"{lowest:.1f}")
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    table = "\n".join(lines) + "\n"
    (arguments.run / "results.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
