#!/usr/bin/env python3
"""The trip bench on signoff's extracted keep_bit with its own settings, with abstol at 1 pA (what
the converter's operating point needs) and with the ring's step at 1 ns, to show what either does
to the bisected trips."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from keep.sim import spice

import cost

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
COMMAND = "studies/converter/tolerance.py"
BENCH = ROOT / "benches" / "bit_trip.sp"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = ["trip_pos", "trip_pos_lo", "trip_pos_hi", "trip_neg", "trip_neg_lo", "trip_neg_hi", "codes_wrong",
           "transients"]
MARK = re.compile(r"^vmark mark 0 pulse\(0 1 \{ring_start\} (\S+) (\S+) (\S+) (\S+) (\d+)\)$")
OPTION = re.compile(r"^\.option (.*)\babstol=(\S+)(.*)$")

# the bench's marks, one every 0.8 ns with four steps between two, become one every 2 ns or 4 ns
# over 48 ns (the same two ring periods and a little more): steps of 0.5 ns and 1 ns
RINGS = {"0.5n": "vmark mark 0 pulse(0 1 {ring_start} 2n 2n 2n 8n 6)",
         "1n": "vmark mark 0 pulse(0 1 {ring_start} 4n 4n 4n 16n 3)"}
VARIANTS = {"bench": (None, None), "abstol_1p": ("1e-12", None), "ring_0.5n": (None, "0.5n"),
            "ring_1n": (None, "1n"), "abstol_1p_ring_1n": ("1e-12", "1n")}


def variant(circuit, abstol, ring):
    """The bench's circuit lines with abstol and the ring marks changed as asked."""
    lines = list(circuit)
    option = spice.only_line(lines, ".option")
    match = OPTION.match(option.strip())
    if not match:
        raise cost.StudyError(f"bench option line '{option}' gives no abstol")
    if abstol is not None:
        spice.scaled(abstol)
        lines = spice.replace_line(lines, ".option", f".option {match.group(1)}abstol={abstol}{match.group(3)}")
    mark = spice.only_line(lines, "vmark")
    if not MARK.match(mark.strip()):
        raise cost.StudyError(f"bench mark line '{mark}' is not the trip bench's train")
    if ring is not None:
        if ring not in RINGS:
            raise cost.StudyError(f"unknown ring step {ring}; known are {', '.join(RINGS)}")
        lines = spice.replace_line(lines, "vmark", RINGS[ring])
    return lines


def interval(values, polarity):
    """Width of the last bisection interval, as a share of its centre."""
    low, high = values[f"trip_{polarity}_lo"], values[f"trip_{polarity}_hi"]
    if not 0 < low <= high:
        raise cost.StudyError(f"bracket {low!r} to {high!r} of trip_{polarity} is no interval")
    return high / low - 1


def moved(base, other, polarity):
    """other's trip against base's, in per cent, and the number of base's intervals it lies away."""
    if not base[f"trip_{polarity}"] > 0 or not other[f"trip_{polarity}"] > 0:
        raise cost.StudyError(f"trip_{polarity} must be positive in both runs")
    change = math.log(other[f"trip_{polarity}"] / base[f"trip_{polarity}"])
    return 100 * (math.exp(change) - 1), change / math.log(1 + interval(base, polarity))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="tolerance")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--parallel", type=int, default=cost.PARALLEL)
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    for corner in corners:
        spice.corner(corner)
    if not 1 <= options.parallel <= 8:
        parser.error("--parallel must be 1 to 8")
    command = " ".join([COMMAND, *(sys.argv[1:] if arguments is None else arguments)])

    root = HERE / "runs" / options.name
    root.mkdir(parents=True, exist_ok=True)
    netlist = cost.extract(cells=["keep_bit"])[0]
    local = root / "keep_bit.spice"
    local.write_text(netlist.read_text())
    title, circuit, control = spice.bench_parts(BENCH.read_text())

    jobs, keys = [], []
    for corner in corners:
        for name, (abstol, ring) in VARIANTS.items():
            text = spice.corner_bench_deck(f"{title}, {name}", local, corner, variant(circuit, abstol, ring),
                                           control, ROOT)
            folder = root / corner / name
            jobs.append(lambda text=text, folder=folder: run(text, folder))
            keys.append((corner, name))
    results = dict(zip(keys, spice.run_all(jobs, options.parallel)))

    rows = []
    for corner in corners:
        base = results[corner, "bench"]
        for name in VARIANTS:
            values = results[corner, name]
            cells = [corner, name]
            for polarity in ("pos", "neg"):
                change, steps = moved(base, values, polarity)
                cells += [f"{values[f'trip_{polarity}']:.4f}", f"{change:+.2f} ({steps:+.1f})"]
            cells += [f"{values['codes_wrong']:g}"]
            rows.append(cells)
    table = "\n".join(["| Corner | Setting | trip_pos (V) | Against the bench, % (intervals) | trip_neg (V) "
                       "| Against the bench, % (intervals) | Codes wrong |", "|---|---|---|---|---|---|---|"]
                      + ["| " + " | ".join(cells) + " |" for cells in rows])
    summary = "\n".join([f"# Trip bench settings on the extracted keep_bit", "", f"Command `{command}`.", "",
                         table, ""])
    (root / "results.md").write_text(summary)
    (root / "results.json").write_text(json.dumps(
        {"command": command, "runs": [dict(values, corner=corner, setting=name)
                                      for (corner, name), values in results.items()]}, indent=1) + "\n")
    print(summary)
    return 0


def run(text, folder):
    return spice.run(text, folder, FIGURES, kit=False, userinit=cost.signoff_init(folder))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cost.StudyError, spice.SpiceError) as error:
        sys.exit(f"study stopped: {error}")
