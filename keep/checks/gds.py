"""Built GDS files read back with KLayout, for the layout checks."""

import sys
from pathlib import Path

import klayout.db as db

from keep.tech import tech


class GdsError(ValueError):
    pass


def read(path):
    """The layout and its one top cell; a missing, unreadable or many-topped file is an error."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: not a readable GDS file ({error})") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = [layout.cell(index).name for index in tops]
        raise GdsError(f"{path}: expected one top cell, found {len(tops)} {names}")
    if layout.dbu != 0.001:
        raise GdsError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")
    return layout, layout.cell(tops[0])


def region(layout, cell, name, kit="ihp-sg13g2"):
    """Merged shapes of one kit layer ('Activ', 'nSD.block') in a cell and below, in nm."""
    number, datatype = tech(kit).layer(name)
    index = layout.find_layer(number, datatype)
    result = db.Region()
    if index is not None:
        result = db.Region(cell.begin_shapes_rec(index))
    return result.merged()


def files(folder):
    """Every .gds in a folder, sorted; an empty or missing folder is an error."""
    folder = Path(folder)
    if not folder.is_dir():
        raise GdsError(f"{folder}: no such folder of built layouts")
    paths = sorted(folder.glob("*.gds"))
    if not paths:
        raise GdsError(f"{folder}: holds no .gds file")
    return paths


def layouts(named, folder):
    """The named files and every .gds in the folder; naming none at all is an error."""
    paths = [Path(path) for path in named]
    if folder:
        paths += files(folder)
    if not paths:
        raise GdsError("no layouts given: name GDS files or --gds FOLDER")
    return paths


def judge_all(paths, judge, prefix):
    """Print judge(path)'s lines for every file: (files judged, files failed, files unreadable).

    A file that cannot be read is reported on stderr after the prefix, and the
    others are still judged.
    """
    judged = failed = broken = 0
    for path in paths:
        try:
            lines, passed = judge(path)
        except ValueError as error:
            print(f"{prefix}{error}", file=sys.stderr)
            broken += 1
            continue
        print("\n".join(lines), flush=True)
        judged += 1
        failed += not passed
    return judged, failed, broken


def exit_code(failed, broken):
    """2 when a file could not be read, 1 when one failed, else 0."""
    return 2 if broken else 1 if failed else 0


def unreadable(broken):
    return f", {broken} not readable" if broken else ""


def microns(value):
    """nm -> um text with three decimals."""
    return f"{value / 1000:.3f}"
