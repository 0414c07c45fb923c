#!/usr/bin/env python3
"""Second look at the bisected trips: single transients just below and just above each one."""

import argparse
import json
import sys
from pathlib import Path

from keep.sim import spice

import run

FACTORS = [0.95, 0.99, 1.01, 1.05]


def expected(factor):
    return "clear" if factor < 1 else "set"


def plan(results, corners):
    """(polarity, corner, factor, amplitude) for the chosen variant, from a run's results.json."""
    chosen = results.get("chosen")
    if chosen not in results.get("variants", {}):
        raise run.StudyError(f"results name no chosen variant with trips (chosen = {chosen!r})")
    trips = results["variants"][chosen]["trips"]
    jobs = []
    for corner in corners:
        for polarity, sign in run.POLARITIES.items():
            try:
                centre = trips[f"{corner}/{polarity}"]["centre"]
            except KeyError:
                raise run.StudyError(f"results hold no {polarity} trip of {chosen} at {corner}") from None
            if not isinstance(centre, float):
                raise run.StudyError(f"{polarity} trip of {chosen} at {corner} is {centre!r}, not a number")
            jobs += [(polarity, corner, factor, sign * factor * centre) for factor in FACTORS]
    return chosen, jobs


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise run.StudyError(f"results {path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise run.StudyError(f"results {path} are not JSON: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=str(run.HERE / "runs" / "schematic" / "results.json"))
    parser.add_argument("--corners", default="tt,ff_hot_low,ss_cold_high")
    parser.add_argument("--name", default="confirm")
    options = parser.parse_args(arguments)

    results = read_results(options.results)
    corners = options.corners.split(",")
    chosen, jobs = plan(results, corners)
    source = run.schematic_source(chosen)
    root = run.HERE / "runs" / options.name
    bench = run.Bench()
    bench.place(source, root)

    def simulate(job):
        polarity, corner, factor, amplitude = job
        folder = root / corner / polarity / f"x{factor:.2f}"
        return bench.transient(source, corner, amplitude, folder)[0]

    outcomes = spice.run_all([lambda job=job: simulate(job) for job in jobs], run.PARALLEL)

    rows = []
    wrong = sum(outcome != expected(job[2]) for job, outcome in zip(jobs, outcomes))
    for index in range(0, len(jobs), len(FACTORS)):
        polarity, corner = jobs[index][:2]
        rows.append([corner, polarity] + outcomes[index:index + len(FACTORS)])
    header = ["Corner", "Polarity"] + [f"{factor:g} x trip" for factor in FACTORS]
    text = f"Variant {chosen}, trips from {options.results}\n\n" + run.table(header, rows) + "\n"
    (root / "results.md").write_text(text)
    print(text)
    print(f"{wrong} transients on the wrong side of their trip")
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.StudyError, spice.SpiceError) as error:
        sys.exit(f"study stopped: {error}")
