"""Space beside wide metal lines, measured on the built GDS."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from keep.checks import gds


@dataclass(frozen=True)
class Rule:
    row: str
    names: dict
    width: float
    run: float
    space: float

    @property
    def width_nm(self):
        return round(self.width * 1000)

    @property
    def run_nm(self):
        return round(self.run * 1000)

    @property
    def space_nm(self):
        return round(self.space * 1000)

    @property
    def search_nm(self):
        return 2 * self.space_nm


# kit rows in um, for lines wider than width beside a parallel run above run
RULES = (
    Rule("M1.e", {"Metal1": "M1.e"}, 0.3, 1.0, 0.22),
    Rule("M1.f", {"Metal1": "M1.f"}, 10.0, 10.0, 0.6),
    Rule("Mn.e", {f"Metal{n}": f"M{n}.e" for n in range(2, 6)}, 0.39, 1.0, 0.24),
    Rule("Mn.f", {f"Metal{n}": f"M{n}.f" for n in range(2, 6)}, 10.0, 10.0, 0.6),
    Rule("TM2.bR", {"TopMetal2": "TM2.bR"}, 5.0, 50.0, 5.0),
)


@dataclass
class Result:
    cell: str
    name: str
    layer: str
    rule: Rule
    status: str
    space: int | None = None
    place: tuple | None = None

    @property
    def passed(self):
        return self.space is None or self.space >= self.rule.space_nm

    def line(self):
        if self.space is None:
            return f"{self.cell}: {self.name} {self.status}, pass"
        x, y = self.place
        verdict = "pass" if self.passed else "fail"
        return (f"{self.cell}: {self.name} smallest space {gds.microns(self.space)} um at "
                f"({gds.microns(x)}, {gds.microns(y)}) um, rule {self.rule.space:g} um, {verdict}")


def wide_part(metal, width_nm):
    """The parts of the metal wider than width_nm; a line of exactly that width drops out."""
    return metal.sized(-width_nm // 2).sized(width_nm // 2)


def facing(metal, wide, search):
    """Edge pairs between wide parts and any metal, with their spaces, closest first.

    Projection metrics and no run limit here, so that a line drawn in pieces or
    with small jogs still forms one run when the pairs are joined.
    """
    pairs = metal.separation_check(
        wide, search, False, db.Metrics.Projection, None, None, None, False,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.PropertyConstraint.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)
    return sorted(((pair.distance(), pair) for pair in pairs.each()), key=lambda item: item[0])


def longest_run(pairs):
    """The longest joined stretch of edge pairs: (length in nm, its box)."""
    region = db.Region()
    for _, pair in pairs:
        region.insert(pair.polygon(0))
    runs = [(max(box.width(), box.height()), box) for box in (polygon.bbox() for polygon in region.merged().each())]
    return max(runs, key=lambda run: (run[0], -run[1].left, -run[1].bottom), default=(0, None))


def smallest_space(metal, rule):
    """(space in nm, (x, y) centre in nm) of the closest neighbour of a wide line over a long run, or None.

    The figure is the smallest space s for which the pairs no farther apart than s
    join into a run above the limit, found by bisection over the spaces seen.
    Unshielded, so a notch inside one wide shape is measured too, which the kit's
    shielded check does not see.
    """
    metal = metal.merged()
    pairs = facing(metal, wide_part(metal, rule.width_nm), rule.search_nm)
    if not pairs or longest_run(pairs)[0] <= rule.run_nm:
        return None

    spaces = sorted({space for space, _ in pairs})
    low, high = -1, len(spaces) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if longest_run([item for item in pairs if item[0] <= spaces[middle]])[0] > rule.run_nm:
            high = middle
        else:
            low = middle
    space = spaces[high]
    _, box = longest_run([item for item in pairs if item[0] <= space])
    return space, ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def measure(cell_name, metal, rule, layer):
    name = rule.names[layer]
    if metal.is_empty():
        return Result(cell_name, name, layer, rule, f"no {layer}")
    if wide_part(metal.merged(), rule.width_nm).is_empty():
        return Result(cell_name, name, layer, rule, f"no line wider than {rule.width:g} um")
    found = smallest_space(metal, rule)
    if found is None:
        status = (f"no wide line with a neighbour within {gds.microns(rule.search_nm)} um "
                  f"over a run above {rule.run:g} um")
        return Result(cell_name, name, layer, rule, status)
    space, place = found
    return Result(cell_name, name, layer, rule, "measured", space, place)


def check(path, kit="ihp-sg13g2"):
    """Results for every rule and layer of one GDS file's top cell."""
    layout, top = gds.read(path)
    results = []
    metals = {}
    for rule in RULES:
        for layer in rule.names:
            if layer not in metals:
                metals[layer] = gds.region(layout, top, layer, kit)
            results.append(measure(top.name, metals[layer], rule, layer))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Space beside wide metal lines in built GDS files")
    parser.add_argument("layouts", nargs="*", help="GDS files (default: every .gds under --gds)")
    parser.add_argument("--gds", help="folder of built layouts")
    arguments = parser.parse_args(argv)

    try:
        paths = gds.layouts(arguments.layouts, arguments.gds)
    except gds.GdsError as error:
        print(f"wide-metal spacing: error: {error}", file=sys.stderr)
        return 2

    def judge(path):
        results = check(path)
        return [result.line() for result in results], all(result.passed for result in results)

    judged, failed, broken = gds.judge_all(paths, judge, "wide-metal spacing: error: ")
    print(f"wide-metal spacing: {judged} cells, {failed} failed{gds.unreadable(broken)}")
    return gds.exit_code(failed, broken)


if __name__ == "__main__":
    sys.exit(main())
