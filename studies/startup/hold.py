#!/usr/bin/env python3
"""The start-up cell's release after a 1 us ramp at tt, by hand, against the bench's figure.

By hand the release is the time the cell's rail takes after the ramp to reach the rising
trip, plus the hold: the timer node falls from the rail through RT into CT to the
switching level of its inverter, taken as half the rail. RT and CT are the hand formulas
of the serpentine and the MIM array at res_typ and cap_typ; the rail is the RAIL network.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

from keep.blocks.startup import NETWORKS
from keep.sim.hand import MismatchError, hold_time, mim_capacitance, rail_lag, serpentine_resistance

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "converter.sim.startup" / "spec" / "values.csv"
ROW, WHERE = "keep_startup_release", "tt ramp=1u"
RAMP, SUPPLY = 1e-6, 3.3
# rising trip at tt, candidate C of the candidates run (studies/startup, section Detector)
RISING_TRIP = 1.83
# a factor of 2 either way lies far outside; the extracted cell's parasitics stay inside
TOLERANCE = 0.25


class StudyError(RuntimeError):
    pass


def network_rc(label):
    _, _, (w, length, segments), (unit_w, unit_l, rows, columns) = NETWORKS[label]
    return serpentine_resistance(w, length, segments), mim_capacitance(unit_w, unit_l, rows * columns)


def hand_release():
    """(rail lag, hold, release) in seconds at tt after a 1 us ramp."""
    rail_r, rail_c = network_rc("RAIL")
    timer_r, timer_c = network_rc("TIMER")
    lag = rail_lag(RAMP, rail_r * rail_c, SUPPLY, RISING_TRIP)
    hold = hold_time(timer_r, timer_c, SUPPLY, SUPPLY / 2)
    return lag, hold, lag + hold


def read_release(path):
    """The bench's release in seconds from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no values file at {path}: run signoff sim of the startup bench first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: header must name row, where, value and unit")
        found = [line for line in reader if line["row"] == ROW and line["where"] == WHERE]
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} lines for {ROW} at {WHERE}, not one")
    line = found[0]
    if line["unit"] != "us":
        raise StudyError(f"{path}: {ROW} is in {line['unit']!r}, not us")
    try:
        value = float(line["value"])
    except (TypeError, ValueError):
        raise StudyError(f"{path}: {ROW} has no number: {line['value']!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{path}: {ROW} at {WHERE} is {value}, not a release after the ramp")
    return value * 1e-6


def compare(bench, hand, tolerance=TOLERANCE):
    """Relative difference of the bench from the hand value; a MismatchError past the tolerance."""
    difference = bench / hand - 1
    if abs(difference) > tolerance:
        raise MismatchError(f"release: bench {bench * 1e6:.3f} us, hand {hand * 1e6:.3f} us, "
                            f"{difference:+.1%} is past {tolerance:.0%}")
    return difference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    arguments = parser.parse_args(argv)
    try:
        lag, hold, release = hand_release()
        bench = read_release(arguments.values)
        difference = compare(bench, release)
    except (StudyError, MismatchError) as error:
        sys.exit(f"hold: {error}")
    print("| Rail lag (us) | Hold (us) | Release by hand (us) | Bench (us) | Difference |")
    print("|---|---|---|---|---|")
    print(f"| {lag * 1e6:.2f} | {hold * 1e6:.2f} | {release * 1e6:.2f} | {bench * 1e6:.2f} | {difference:+.1%} |")


if __name__ == "__main__":
    main()
