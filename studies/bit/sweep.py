#!/usr/bin/env python3
"""Trip of the extracted keep_bit by a plain amplitude sweep, against the trip bench's last interval."""

import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

from keep.sim import spice, threshold
from keep.sim.spice import CORNERS

from run import DAMPING, FREQUENCY, PARALLEL, POLARITIES, StudyError, mean, split, table

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
COMMAND = "studies/bit/sweep.py"
NETLIST = ROOT / "build" / "extracted" / "keep_bit.spice"
TYPICAL = ROOT / "benches" / "bit_typical.sp"
BENCH_RUNS = ROOT / "build" / "signoff" / "converter.sim.bit_trip" / "spec" / "bit_trip"

CELL = "keep_bit"
PORTS = ["VDDK", "VDD", "VSS", "RST", "Q"]

# ring of eq. (1) on VDD and VDDK together, after RST has let go, at the trip study's frequency and damping
RING_START = 3e-6
RESET_FALL = 1e-6
RESET_EDGE = 10e-9
TSTOP = 3.5e-6
TMAX = 0.1e-9
# about 35000 time points at the 0.1 ns step
STEP_LIMIT = 100000
OPTIONS = ".option gmin=1e-15 abstol=1e-16"

POINTS = 20
LOWEST, HIGHEST = 0.6, 1.6
SET_SHARE, CLEAR_SHARE = 0.8, 0.2

VALUES = ["steps", "time_end", "q_start", "q_end"]
BENCH_LINE = re.compile(r"^\s*(trip_(?:pos|neg)(?:_lo|_hi)?)\s*=\s*(.*?)\s*$")


# Inputs

def read_typical(path):
    """{'pos': V, 'neg': V}: the typical trips as keep.sim.threshold reads them."""
    try:
        trips = threshold.read_typical(path)
    except threshold.ThresholdError as error:
        raise StudyError(str(error)) from None
    return {polarity: trips[sign] for polarity, sign in POLARITIES.items()}


def read_bench(path):
    """{'pos': {'trip', 'lo', 'hi'}, 'neg': ...} from a run log of the trip bench."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"bench log {path} not found")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = BENCH_LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    bench = {}
    for polarity in POLARITIES:
        figures = {}
        for key, suffix in (("trip", ""), ("lo", "_lo"), ("hi", "_hi")):
            name = f"trip_{polarity}{suffix}"
            found = printed.get(name, [])
            if len(found) != 1:
                raise StudyError(f"{path}: {name} appears {len(found)} times, expected once")
            figures[key] = spice.number(found[0], f"{name} in {path}")
        if not 0 < figures["lo"] <= figures["trip"] <= figures["hi"]:
            raise StudyError(f"{path}: {polarity} interval {figures['lo']:g} to {figures['hi']:g} around "
                             f"{figures['trip']:g} is not ordered and positive")
        bench[polarity] = figures
    return bench


def cell_block(text, path):
    """Lines of .subckt keep_bit to its .ends, stripped and without comments."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise StudyError(f"{path}: .subckt {CELL} is defined {len(starts)} times")
    for index in range(starts[0], len(lines)):
        if lines[index].lower().split()[:1] == [".ends"]:
            return lines[starts[0]:index + 1]
    raise StudyError(f"{path}: .subckt {CELL} has no .ends")


def run_line(corner):
    """First line of signoff's deck for a corner, as in '* run at ff, 3.63 V, 125 C, res bcs, cap bcs'."""
    mos, supply, temperature, res, cap = CORNERS[corner]
    line = f"* run at {mos.split('_')[1]}, {supply:g} V, {temperature:g} C"
    passives = [f"{kind} {section.split('_')[1]}" for kind, section in (("res", res), ("cap", cap))
                if not section.endswith("_typ")]
    return ", ".join([line, *passives])


def check_bench_run(log, corner, netlist):
    """The bench log must come from a run at corner on the same cell as netlist (text of the cell)."""
    folder = Path(log).parent
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise StudyError(f"{path} not found beside the bench log")
    first = deck.read_text(errors="replace").splitlines()[:1]
    if not first or first[0].strip() != run_line(corner):
        raise StudyError(f"{deck} is not a run at {corner}: {first[0] if first else 'empty'!r}")
    if cell_block(cells.read_text(errors="replace"), cells) != cell_block(netlist, "the netlist"):
        raise StudyError(f"{cells} holds another {CELL} than the netlist of the sweep")


def check_ports(text, path):
    try:
        ports = spice.subckt_ports(text, CELL)
    except spice.SpiceError as error:
        raise StudyError(f"{path}: {error}") from None
    if [port.upper() for port in ports] != PORTS:
        raise StudyError(f"{path}: {CELL} ports are {' '.join(ports)}, the deck needs {' '.join(PORTS)}")


# One transient

def amplitudes(typical):
    ratio = HIGHEST / LOWEST
    return [typical * LOWEST * ratio ** (index / (POINTS - 1)) for index in range(POINTS)]


def sweep_deck(corner, amplitude, netlist):
    supply = CORNERS[corner].supply
    body = "\n".join([
        OPTIONS,
        f".include {netlist}",
        f"vring ring 0 sin({supply:g} {amplitude:.9g} {FREQUENCY:g} {RING_START:g} {DAMPING:g})",
        f"vrst rst 0 pwl(0 {supply:g} {RESET_FALL:g} {supply:g} {RESET_FALL + RESET_EDGE:g} 0)",
        f"xbit ring ring 0 rst q {CELL}",
    ])
    control = [
        f"stop after {STEP_LIMIT}",
        f"tran {TMAX:g} {TSTOP:g} 0 {TMAX:g}",
        "let steps = length(time)",
        "let time_end = time[steps - 1]",
        f"meas tran q_start find v(q) at={RING_START:g}",
        "let q_end = v(q)[steps - 1]",
        "print steps time_end q_end",
    ]
    title = f"keep_bit trip sweep, corner {corner}, Va = {amplitude:+.4f} V"
    return spice.corner_deck(title, body, control, corner)


def state(values, supply, folder):
    """'set' or 'clear' at the stop time, and StudyError for anything else."""
    if values["time_end"] < TSTOP * (1 - 1e-9):
        raise StudyError(f"transient stopped at {values['time_end']:.4g} s before {TSTOP:g} s in {folder}")
    if not values["q_start"] < CLEAR_SHARE * supply:
        raise StudyError(f"bit not clear at the ring start (Q {values['q_start']:.3g} V) in {folder}")
    if values["q_end"] > SET_SHARE * supply:
        return "set"
    if values["q_end"] < CLEAR_SHARE * supply:
        return "clear"
    raise StudyError(f"bit neither set nor clear at {TSTOP:g} s (Q {values['q_end']:.3g} V) in {folder}")


def transient(corner, amplitude, folder):
    # run folders sit at <polarity>/<index>_<amplitude>, two below the netlist copy
    values = spice.timed_run(sweep_deck(corner, amplitude, Path("..") / ".." / f"{CELL}.spice"), folder, VALUES)
    outcome = state(values, CORNERS[corner].supply, folder)
    return {"va": amplitude, "state": outcome, "folder": str(folder), **values}


# Comparison

def compare(magnitudes, states, bench):
    """Grid interval around the single clear-to-set change and whether it overlaps the bench's.

    Both intervals hold the trip as (clear, set], so they overlap when each starts below the other's end.
    """
    if any(later <= earlier for earlier, later in zip(magnitudes, magnitudes[1:])):
        raise StudyError("amplitudes must increase along the grid")
    unknown = sorted(set(states) - {"set", "clear"})
    if unknown or len(states) != len(magnitudes):
        raise StudyError(f"states {states} must be set or clear, one per amplitude")
    result = {"grid": None, "bench": [bench["lo"], bench["hi"]], "trip": bench["trip"], "passed": False}

    changes = [index for index in range(len(states) - 1) if states[index] != states[index + 1]]
    if not changes:
        result["reason"] = f"no change, every amplitude reads {states[0]}"
        return result
    if len(changes) > 1:
        places = ", ".join(f"{magnitudes[index]:.4f} V" for index in changes)
        result["reason"] = f"{len(changes)} changes, after {places}"
        return result
    index = changes[0]
    if states[index] != "clear":
        result["reason"] = f"changes from set to clear after {magnitudes[index]:.4f} V"
        return result

    low, high = magnitudes[index], magnitudes[index + 1]
    result["grid"] = [low, high]
    if low < bench["hi"] and bench["lo"] < high:
        result["passed"], result["reason"] = True, "intervals overlap"
    else:
        side = "above" if bench["lo"] >= high else "below"
        result["reason"] = f"bench interval lies {side} the grid interval"
    return result


# Report

def interval(pair):
    return "none" if pair is None else f"{pair[0]:.4f} to {pair[1]:.4f}"


def amplitude_table(polarities, runs):
    header = ["Index"] + [label for polarity in polarities for label in (f"Va {polarity} (V)", f"State {polarity}")]
    rows = []
    for index in range(POINTS):
        row = [str(index)]
        for polarity in polarities:
            entry = runs[polarity][index]
            row += [f"{entry['va']:+.4f}", entry["state"]]
        rows.append(row)
    return table(header, rows)


def comparison_table(polarities, comparisons):
    header = ["Polarity", "Grid interval (V)", "Bench interval (V)", "Bench trip (V)", "Check"]
    rows = [[polarity, interval(result["grid"]), interval(result["bench"]), f"{result['trip']:.4f}",
             "pass" if result["passed"] else f"fail, {result['reason']}"]
            for polarity, result in comparisons.items()]
    return table(header, rows)


def write_report(root, options, polarities, typical, runs, comparisons, wall, loads):
    command = " ".join([COMMAND] + sys.argv[1:])
    timings = [entry["seconds"] for polarity in polarities for entry in runs[polarity]]
    points = [entry["steps"] for polarity in polarities for entry in runs[polarity]]
    text = "\n".join([
        f"# keep_bit trip sweep, run {root.name}", "",
        f"Command `{command}` on {options.netlist} at corner {options.corner}, against the bench log "
        f"{options.bench_log}. The grid holds {POINTS} amplitudes from {LOWEST:g} to {HIGHEST:g} times the typical "
        f"trips of {options.typical} ({', '.join(f'{polarity} {typical[polarity]:g} V' for polarity in polarities)}).",
        "",
        f"{len(timings)} transients of {span(points)} time points took {mean(timings):.2f} s "
        f"each on average and {max(timings):.2f} s at most, and the run took {wall:.0f} s with {options.parallel} "
        f"in parallel. The 1-minute load average was {loads[0]:.2f} at the start and {loads[1]:.2f} at the end.",
        "",
        "## Comparison", "", comparison_table(polarities, comparisons), "",
        "## Amplitudes", "", amplitude_table(polarities, runs), "",
    ])
    (root / "results.md").write_text(text)
    data = {
        "command": command,
        "netlist": str(options.netlist),
        "corner": options.corner,
        "bench_log": str(options.bench_log),
        "typical": {polarity: typical[polarity] for polarity in polarities},
        "polarities": {polarity: {"runs": runs[polarity], **comparisons[polarity]} for polarity in polarities},
        "passed": all(result["passed"] for result in comparisons.values()),
        "transients": len(timings),
        "seconds_per_transient": {"mean": mean(timings), "max": max(timings)},
        "wall_seconds": wall,
        "load_average": {"start": loads[0], "end": loads[1]},
    }
    (root / "results.json").write_text(json.dumps(data, indent=1) + "\n")
    return text


def span(values):
    low, high = min(values), max(values)
    return f"{low:.0f}" if low == high else f"{low:.0f} to {high:.0f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="keep_bit trip by an amplitude sweep, against the trip bench")
    parser.add_argument("--name", default="sweep", help="run folder under studies/bit/runs")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--polarities", default="pos,neg")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--typical", type=Path, default=TYPICAL)
    parser.add_argument("--bench-log", type=Path, help="run log of bit_trip (default: the signoff sim run of the corner)")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    options = parser.parse_args(arguments)

    polarities = split(options.polarities, POLARITIES, "polarity")
    if not 1 <= options.parallel <= PARALLEL:
        parser.error(f"--parallel must be 1 to {PARALLEL}")
    if not re.fullmatch(r"[\w.-]+", options.name) or options.name in (".", ".."):
        parser.error(f"--name {options.name!r} must be a plain folder name")
    if options.bench_log is None:
        options.bench_log = BENCH_RUNS / options.corner / "run.log"
    if not options.netlist.is_file():
        raise StudyError(f"netlist {options.netlist} not found")

    # inputs before any transient
    typical = read_typical(options.typical)
    bench = read_bench(options.bench_log)
    netlist = options.netlist.read_text()
    check_ports(netlist, options.netlist)
    check_bench_run(options.bench_log, options.corner, netlist)

    root = HERE / "runs" / options.name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    (root / f"{CELL}.spice").write_text(netlist)

    # sweep
    grid = {polarity: amplitudes(typical[polarity]) for polarity in polarities}
    keys = [(polarity, index) for polarity in polarities for index in range(POINTS)]
    loads = [os.getloadavg()[0]]
    started = time.perf_counter()
    outcomes = spice.run_all([lambda polarity=polarity, index=index: transient(
        options.corner, POLARITIES[polarity] * grid[polarity][index],
        root / polarity / f"{index:02d}_{grid[polarity][index]:.4f}V") for polarity, index in keys], options.parallel)
    wall = time.perf_counter() - started
    loads.append(os.getloadavg()[0])
    runs = {polarity: [outcome for (key, _), outcome in zip(keys, outcomes) if key == polarity]
            for polarity in polarities}

    comparisons = {polarity: compare(grid[polarity], [entry["state"] for entry in runs[polarity]], bench[polarity])
                   for polarity in polarities}
    print(write_report(root, options, polarities, typical, runs, comparisons, wall, loads))
    failed = [polarity for polarity, result in comparisons.items() if not result["passed"]]
    if failed:
        print(f"comparison failed for {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError) as error:
        sys.exit(f"sweep stopped: {error}")
