#!/usr/bin/env python3
"""Filter sizing from the extracted ratios: Cpk at tt, ak at the corners, and each filter's area."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

from keep.blocks.rc import FILTERS, filter_network, ladder, mim_side, tau_term
from keep.sim.threshold import filter_values

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/converter.toml"
BENCH = "filter_ratio"
VALUES = ROOT / "build" / "signoff" / "converter.sim.filter_ratio" / "spec" / "values.csv"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
RATIOS = [(2, 1), (3, 2), (4, 3)]


class StudyError(RuntimeError):
    pass


def read_values(path, corner):
    """{row: value} of one corner from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no values file at {path}: run signoff sim first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: header must name row, where and value")
        for line in reader:
            if None in line or None in line.values():
                raise StudyError(f"{path}: line {reader.line_num} does not have the header's fields")
            if line["where"] != corner:
                raise StudyError(f"{path}: row {line['row']} is from {line['where']}, not {corner}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {line['row']} is {value}")
            values[line["row"]] = value
    return values


def attenuations(values):
    """ak of each filter from its deviation row, and the adjacent ratios."""
    result = {}
    for bit in sorted(FILTERS):
        row = f"keep_filter{bit}_attenuation"
        if row not in values:
            raise StudyError(f"values lack {row}")
        result[bit] = ladder(bit) * (1 + values[row] / 100)
    return result


def parasitic(bit, attenuation):
    """Cpk in F that makes the hand C1k and C2k give the extracted ak: C1k / ak - C1k - C2k."""
    if not 0 < attenuation < 1:
        raise StudyError(f"a{bit} = {attenuation!r} must lie between 0 and 1")
    values = filter_values(bit)
    return values["c1"] / attenuation - values["c1"] - values["c2"]


def simulate(corner):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0"]
    finished = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if finished.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited {finished.returncode}: {finished.stdout[-400:]}"
                         f"{finished.stderr[-400:]}")
    return read_values(VALUES, corner)


def sizing_table(measured):
    lines = ["| Bit | RF | C1 | C2 | Cp (fF) | Cp / C2 | a (hand, with Cp) | a target | tauF (ns) | "
             "tauF term | C2 side for this Cp (um) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for bit in sorted(FILTERS):
        resistor, first, second = FILTERS[bit]
        cp = parasitic(bit, measured[bit])
        values = filter_values(bit, parasitic=cp)
        target = ladder(bit)
        side = mim_side(values["c1"] * (1 - target) / target - cp, second[2] * second[3])
        lines.append(
            f"| {bit} | {values['rf'] / 1e3:.1f} kohm, {resistor[2]} x {resistor[0]}/{resistor[1]} um "
            f"| {first[2] * first[3]} x {first[0]} um, {values['c1'] * 1e12:.3f} pF "
            f"| {second[2] * second[3]} x {second[0]} um, {values['c2'] * 1e12:.3f} pF "
            f"| {cp * 1e15:.1f} | {cp / values['c2']:.1%} | {values['a']:.4f} | {target:.4f} "
            f"| {values['tau'] * 1e9:.0f} | {tau_term(values['a'], values['tau']):.2%} | {side:g} |")
    return lines


def corner_table(by_corner):
    lines = ["| Corner | " + " | ".join(f"a{bit} (dev)" for bit in sorted(FILTERS)) + " | "
             + " | ".join(f"a{low}/a{high}" for high, low in RATIOS) + " |",
             "|---|" + "---|" * (len(FILTERS) + len(RATIOS))]
    for corner, values in by_corner.items():
        measured = attenuations(values)
        cells = [f"{measured[bit]:.4f} ({values[f'keep_filter{bit}_attenuation']:+.2f} %)" for bit in sorted(FILTERS)]
        cells += [f"{values[f'keep_filter_ratio_{high}{low}']:.4f}" for high, low in RATIOS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def area_table():
    lines = ["| Cell | Serpentine under the plates (um2) | Serpentine beside them (um2) | Saved |", "|---|---|---|---|"]
    for bit in sorted(FILTERS):
        under, beside = (filter_network(bit, under=flag).layout.bbox() for flag in (True, False))
        area_under, area_beside = under.width * under.height / 1e6, beside.width * beside.height / 1e6
        lines.append(f"| keep_filter{bit} | {area_under:.0f} | {area_beside:.0f} | {1 - area_under / area_beside:.1%} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    arguments = parser.parse_args(argv)
    if "tt" not in arguments.corners:
        parser.error("the sizing needs tt")
    by_corner = {corner: simulate(corner) for corner in arguments.corners}
    print("\n".join(sizing_table(attenuations(by_corner["tt"]))))
    print()
    print("\n".join(corner_table(by_corner)))
    print()
    print("\n".join(area_table()))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"error: {error}")
