#!/usr/bin/env python3
"""Level detector candidates on the schematic: trips on a slow ramp up and down, and static current.

Each candidate sees its supply VDDS rise from 0 V to the corner supply in 1 ms, hold for
100 us and fall to 0 V in 1 ms. The rising trip is VDDS where PG last crosses half of VDDS
on the way up, the falling trip where it first crosses on the way down, and the static
current is the mean over the last 50 us of the hold.
"""

import argparse
import sys
from functools import partial
from pathlib import Path

from keep.sim.spice import SpiceError, bench_deck, corner_lines, run, run_all

ROOT = Path(__file__).resolve().parents[2]
FIVE = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
NAMES = ["rise", "fall", "idd_na", "good"]


def serpentine(a, b, segments, tag):
    nets = [a] + [f"{tag}{index}" for index in range(1, segments)] + [b]
    return [f"x{tag}{index} {nets[index]} {nets[index + 1]} 0 rppd w=0.5u l=38.5u" for index in range(segments)]


# A: a long and a short PMOS diode into a long-channel NMOS sink with its gate on VDDS, then two inverters
STACK_SINK = [
    "xpd1 a a vdds vdds sg13_hv_pmos w=0.3u l=10u ng=1",
    "xpd2 det det a a sg13_hv_pmos w=2u l=0.4u ng=1",
    "xns det vdds 0 0 sg13_hv_nmos w=0.3u l=10u ng=1",
    "xpa pgb det vdds vdds sg13_hv_pmos w=0.3u l=2u ng=1",
    "xna pgb det 0 0 sg13_hv_nmos w=0.3u l=2u ng=1",
    "xpb pg pgb vdds vdds sg13_hv_pmos w=0.3u l=2u ng=1",
    "xnb pg pgb 0 0 sg13_hv_nmos w=0.3u l=2u ng=1",
]

# B: a long PMOS diode against a sink that PGB switches through 2 Mohm, a leak, and two inverters;
# once good the sink is off and no current flows
FEEDBACK = [
    "xpd det det vdds vdds sg13_hv_pmos w=0.3u l=10u ng=1",
    *serpentine("det", "nbd", 104, "rb"),
    "xnb nbd pgb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
    "xnl det 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1",
    "xpa pgb det vdds vdds sg13_hv_pmos w=0.3u l=10u ng=1",
    "xna pgb det 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
    "xpg pg pgb vdds vdds sg13_hv_pmos w=1u l=0.4u ng=1",
    "xng pg pgb 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1",
]

CONTROL = [
    "let stop = 2.1m",
    "save v(vdds) v(pg) i(vsup)",
    "tran 1n $&stop 0 20n",
    "let half = 0.5 * v(vdds)",
    "let up = (time le 1.05m)",
    "let crossing = (v(pg) - half)",
    "* VDDS moves one way on each ramp: the highest VDDS with PG low on the way up is the",
    "* rising trip, and on the way down the falling trip",
    "let above = (crossing gt 0)",
    "let down = (time ge 1.1m)",
    "let rise_at = vecmax(up * (1 - above) * v(vdds))",
    "let fall_at = vecmax(down * (1 - above) * v(vdds))",
    "meas tran idd avg i(vsup) from=1.05m to=1.1m",
    "let idd_na = -1e9 * idd",
    "* PG high at the end of the hold, or the detector never said good",
    "meas tran pg_hold find v(pg) at=1.09m",
    "meas tran vdds_hold find v(vdds) at=1.09m",
    "let good = pg_hold gt 0.5 * vdds_hold",
    "echo good = $&good",
    "echo rise = $&rise_at",
    "echo fall = $&fall_at",
    "echo idd_na = $&idd_na",
]

SOURCE = ["vsup vdds 0 pwl(0 0 1m {vdd} 1.1m {vdd} 2.1m 0)"]


def chosen(netlist):
    """C, the drawn cell: its VDD ramps and its own rail VDDS and good signal PG are probed."""
    return [f".include {netlist}", "vsup vdd 0 pwl(0 0 1m {vdd} 1.1m {vdd} 2.1m 0)",
            "xdut vdd 0 0 rst keep_startup"]


def measure_deck(title, body, corner, probes=("v(vdds)", "v(pg)")):
    """The slow ramp up and down at a corner around body, with VDDS and PG read from probes."""
    vdds, pg = probes
    control = [line.replace("v(vdds)", vdds).replace("v(pg)", pg) for line in CONTROL]
    return bench_deck(title, corner_lines(corner), [".option gmin=1e-15 abstol=1e-14", *body], control, ROOT)


def deck(candidate, corner, netlist):
    title = f"level detector {candidate} at {corner}"
    if candidate == "C":
        return measure_deck(title, chosen(netlist), corner, ("v(xdut.vdds)", "v(xdut.pg)"))
    return measure_deck(title, SOURCE + (STACK_SINK if candidate == "A" else FEEDBACK), corner)


def row(candidate, corner, values):
    """One table line; a detector that never said good has no trips."""
    rise, fall = (f"{values['rise']:.2f}", f"{values['fall']:.2f}") if values["good"] else ("never", "-")
    return f"| {candidate} | {corner} | {rise} | {fall} | {values['idd_na']:.1f} |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="folder for this run's decks and logs")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist" / "keep_startup.spice")
    parser.add_argument("--parallel", type=int, default=5)
    arguments = parser.parse_args(argv)
    jobs = [(candidate, corner) for candidate in "ABC" for corner in FIVE]
    try:
        results = run_all([partial(run, deck(candidate, corner, arguments.netlist.resolve()),
                                   arguments.run / f"{candidate}_{corner}", NAMES) for candidate, corner in jobs],
                          arguments.parallel)
    except SpiceError as error:
        sys.exit(f"candidates: {error}")
    lines = ["| Candidate | Corner | Rising trip (V) | Falling trip (V) | Static current (nA) |",
             "|---|---|---|---|---|"]
    for (candidate, corner), values in zip(jobs, results):
        lines.append(row(candidate, corner, values))
    table = "\n".join(lines) + "\n"
    (arguments.run / "results.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
