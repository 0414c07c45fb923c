#!/usr/bin/env python3
"""Trip bench on the schematic keep_bit with MPD as drawn and narrowed to 0.3/6 um."""

import argparse
import json
import sys
import time

from keep.blocks.bit import Bit
from keep.sim import spice

import run

COMMAND = "studies/bit/narrowed.py"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
NARROWED = (0.3, 6.0, 1)
FIGURES = ["trip_pos", "trip_pos_lo", "trip_pos_hi", "trip_pos_dev", "trip_neg", "trip_neg_dev", "codes_wrong",
           "transients"]
SPREAD_LIMIT = 25.0

# the bench instantiates keep_bit, so both netlists keep that name
VERSIONS = {"drawn": None, "narrowed": {"MPD": NARROWED}}


def netlist(version):
    return Bit("keep_bit", sizes=VERSIONS[version]).circuit.netlist(COMMAND)


def simulate(text, path, corner, folder):
    title, circuit, control = spice.bench_parts(text)
    return spice.run(run.bench_deck(path, corner, circuit, control, title), folder, FIGURES)


def fails_spread(values):
    """True where the positive trip leaves the specification's 25 % window."""
    return abs(values["trip_pos_dev"]) > SPREAD_LIMIT


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="narrowed")
    parser.add_argument("--parallel", type=int, default=run.PARALLEL)
    options = parser.parse_args(arguments)
    if not 1 <= options.parallel <= run.PARALLEL:
        parser.error(f"--parallel must be 1 to {run.PARALLEL}")

    root = run.HERE / "runs" / options.name
    root.mkdir(parents=True, exist_ok=True)
    paths = {}
    for version in VERSIONS:
        paths[version] = (root / f"keep_bit_{version}.spice").resolve()
        paths[version].write_text(netlist(version))
    text = run.read_bench()

    jobs = [(version, corner) for version in VERSIONS for corner in CORNERS]
    start = time.perf_counter()
    outcomes = spice.run_all([lambda job=job: simulate(text, paths[job[0]], job[1], root / job[0] / job[1])
                            for job in jobs], options.parallel)
    wall = time.perf_counter() - start
    results = dict(zip(jobs, outcomes))

    rows = []
    for corner in CORNERS:
        drawn, narrowed = results[("drawn", corner)], results[("narrowed", corner)]
        rows.append([corner, f"{drawn['trip_pos']:.4f}", f"{drawn['trip_pos_dev']:+.1f}", f"{narrowed['trip_pos']:.4f}",
                     f"{narrowed['trip_pos_dev']:+.1f}", "fails" if fails_spread(narrowed) else "holds",
                     f"{drawn['codes_wrong']:g} / {narrowed['codes_wrong']:g}"])
    summary = run.table(["Corner", "Drawn trip pos (V)", "Deviation (%)", "Narrowed trip pos (V)", "Deviation (%)",
                         "25 % window", "Codes wrong"], rows)
    (root / "results.md").write_text(f"# Narrowed pull-down on the trip bench\n\nCommand: `{COMMAND} "
                                     f"{' '.join(arguments or sys.argv[1:])}`\n\n{summary}\n\n"
                                     f"{len(jobs)} bench runs in {wall:.0f} s.\n")
    (root / "results.json").write_text(json.dumps(
        {"command": COMMAND, "wall_seconds": wall,
         "runs": {f"{version}/{corner}": values for (version, corner), values in results.items()}}, indent=1))
    print(summary)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.StudyError, spice.SpiceError) as error:
        sys.exit(f"study stopped: {error}")
