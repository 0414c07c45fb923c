"""LU.b measured on our own layouts: the farthest any point of N+ outside a well lies from a substrate tie."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from keep.checks import gds
from keep.tech import tech

KIT = "ihp-sg13g2"
LU_B = 20000  # nm, and exactly 20 um passes
DISK_VERTICES = 256


@dataclass
class Result:
    cell: str
    distance: int = None
    place: tuple = None
    note: str = ""
    passed: bool = True

    def line(self):
        verdict = "pass" if self.passed else "fail"
        if self.note:
            return f"{self.cell}: LU.b {self.note}, {verdict}"
        x, y = self.place
        return (f"{self.cell}: LU.b {gds.microns(self.distance)} um at ({gds.microns(x)}, {gds.microns(y)}) um,"
                f" limit {LU_B // 1000} um, {verdict}")


def areas(layout, cell):
    """N+ outside a well and the substrate ties, as the kit deck derives them."""
    def layer(name):
        return gds.region(layout, cell, name, KIT)

    active = layer("Activ")
    well = layer("NWell") + layer("PWell.block")
    nplus = active - (layer("pSD") + layer("nSD.block")) - well
    ties = (active & layer("pSD")) - well
    return nplus.merged(), ties.merged()


def disk(radius):
    """Polygon inside a circle of this radius, every vertex rounded toward the centre."""
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def corners(region):
    """Convex corners of every outline, the only places where the growth is rounder than a sizing."""
    points = []
    for polygon in region.each():
        outlines = [list(polygon.each_point_hull())]
        outlines += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]

        # hulls run clockwise and holes the other way, so a right turn is convex in both
        for outline in outlines:
            for before, point, after in zip(outline[-1:] + outline[:-1], outline, outline[1:] + outline[:1]):
                turn = (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x)
                if turn < 0:
                    points.append((point.x, point.y))
    return points


def markers(points):
    """A small box on every point, kept apart so that each one stays a point of its own."""
    region = db.Region()
    region.merged_semantics = False
    for x, y in points:
        region.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    return region


def uncovered(nplus, ties, marks, radius):
    """N+ left over when the ties grow by a radius in the plane.

    Every tie edge is shifted out by a chamfered sizing, and a disk is put on each convex corner near what the
    sizing left. Together they cover the same area as a Minkowski sum with the disk at a small part of its cost.
    The disk lies inside the true circle, so the figure can come out high, by at most
    radius * (1 - cos(pi / 256)) + 1.5 nm (4.5 nm at 40 um), which is below one grid step. It can also read low
    by a small fraction of a nm, because the booleans snap to the 1 nm database grid and drop thinner slivers.
    Slanted tie edges are shifted to that grid as well.
    """
    rest = nplus - ties.sized(radius, radius, 0)
    if rest.is_empty() or radius == 0:
        return rest

    # boxes around the rest find every corner whose disk can reach it
    circle = disk(radius)
    near = marks.interacting(rest.extents(radius))
    disks = [circle.moved(db.Vector(mark.bbox().center())) for mark in near.each()]
    return rest - db.Region(disks)


def reach(nplus, ties, grid):
    """A growth on the grid that surely covers every N+ point: the diagonal of everything, plus the disk error."""
    box = (nplus + ties).bbox()
    diagonal = math.hypot(box.width(), box.height())
    radius = (diagonal + 2) / math.cos(math.pi / DISK_VERTICES)
    return (math.ceil(radius / grid) + 1) * grid


def farthest(nplus, ties, grid):
    """Smallest growth of the ties on the grid that covers the N+, and the N+ left over one step below it."""
    marks = markers(corners(ties))

    def left_over(radius):
        return uncovered(nplus, ties, marks, radius)

    # probe at the limit first, so a passing cell needs only a dozen steps
    low, left = 0, left_over(0)
    high = LU_B
    rest = left_over(high)
    if not rest.is_empty():
        # double the growth until it covers, so one far area does not cost a growth by the whole diagonal
        limit = reach(nplus, ties, grid)
        while not rest.is_empty():
            if high >= limit:
                raise RuntimeError(f"ties grown by {high} nm still leave N+ uncovered")
            low, left = high, rest
            high = min(2 * high, limit)
            rest = left_over(high)

    # bisection keeps low uncovered and high covered
    while high - low > grid:
        middle = low + (high - low) // grid // 2 * grid
        rest = left_over(middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high, left


def centre(region):
    """Box centre of the largest piece, lowest and leftmost among equals."""
    def order(polygon):
        box = polygon.bbox()
        return (-polygon.area(), box.bottom, box.left)

    piece = min(region.each(), key=order)
    point = piece.bbox().center()
    if not piece.inside(point):
        # an L-shaped piece has its box centre outside; take its lowest, leftmost corner instead
        point = min(piece.each_point_hull(), key=lambda corner: (corner.y, corner.x))
    return point.x, point.y


def measure(layout, cell):
    nplus, ties = areas(layout, cell)
    if nplus.is_empty():
        return Result(cell.name, note="no N+ area outside a well")
    if ties.is_empty():
        return Result(cell.name, place=centre(nplus), note="no substrate tie", passed=False)
    distance, left = farthest(nplus, ties, tech(KIT).grid_nm)
    return Result(cell.name, distance, centre(left), passed=distance <= LU_B)


def check(path):
    layout, cell = gds.read(path)
    return measure(layout, cell)


def inputs(arguments):
    paths = []
    if arguments.gds or not arguments.paths:
        paths += gds.files(arguments.gds or "build/gds")
    for name in arguments.paths:
        path = Path(name)
        paths += gds.files(path) if path.is_dir() else [path]
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b (N+ to substrate tie, at most 20 um) on built layouts.")
    parser.add_argument("--gds", help="folder of built layouts (build/gds when no file is named)")
    parser.add_argument("paths", nargs="*", metavar="GDS", help="layout files or folders")
    arguments = parser.parse_args(argv)

    try:
        paths = inputs(arguments)
    except gds.GdsError as error:
        print(f"LU.b: {error}", file=sys.stderr)
        return 2

    def judge(path):
        result = check(path)
        return [result.line()], result.passed

    judged, failed, broken = gds.judge_all(paths, judge, "LU.b: ")
    print(f"LU.b: {judged} cells, {failed} failed{gds.unreadable(broken)}")
    return gds.exit_code(failed, broken)


if __name__ == "__main__":
    sys.exit(main())
