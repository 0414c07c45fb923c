import math

import gdstk
import klayout.db as db
import pytest

from keep.checks import gds, latchup
from keep.tech import tech

GRID = 5


def rectangles(shapes, offset=(0, 0)):
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = tech().layer(layer)
        corner0 = ((x0 + offset[0]) / 1000, (y0 + offset[1]) / 1000)
        corner1 = ((x1 + offset[0]) / 1000, (y1 + offset[1]) / 1000)
        yield gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype)


def draw(path, shapes, child=(), child_offset=(0, 0)):
    """Boxes in nm, written to the file in the order given; child shapes go into a placed subcell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("keep_case")
    for rectangle in rectangles(shapes):
        top.add(rectangle)
    if child:
        sub = library.new_cell("keep_case_part")
        for rectangle in rectangles(child):
            sub.add(rectangle)
        top.add(gdstk.Reference(sub, (child_offset[0] / 1000, child_offset[1] / 1000)))
    library.write_gds(str(path))
    return path


def tie(box):
    return [("Activ", box), ("pSD", box)]


def nplus(box):
    return [("Activ", box)]


def near(point, expected, tolerance):
    return abs(point[0] - expected[0]) <= tolerance and abs(point[1] - expected[1]) <= tolerance


# limit

@pytest.mark.parametrize("top, figure, verdict", [(21000, 20000, "pass"), (21005, 20005, "fail")])
def test_limit_edges(tmp_path, top, figure, verdict):
    path = draw(tmp_path / "case.gds", tie((0, 0, 40000, 1000)) + nplus((10000, 5000, 30000, top)))
    result = latchup.check(path)
    assert result.distance == figure
    assert result.passed is (verdict == "pass")
    assert near(result.place, (20000, top), GRID)
    assert result.line() == (f"keep_case: LU.b {gds.microns(figure)} um at ({gds.microns(result.place[0])}, "
                             f"{gds.microns(result.place[1])}) um, limit 20 um, {verdict}")


# worst of two

@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("mirrored", [False, True])
def test_farther_area_is_reported(tmp_path, far_first, mirrored):
    def flip(box):
        x0, y0, x1, y1 = box
        return (1000 - x1, y0, 1000 - x0, y1) if mirrored else box

    close = nplus(flip((7000, 2000, 9000, 8000)))
    far = nplus(flip((-13000, 2000, -11000, 8000)))
    areas = far + close if far_first else close + far
    path = draw(tmp_path / "case.gds", tie(flip((0, 0, 1000, 10000))) + areas)
    result = latchup.check(path)
    assert result.distance == 13000
    assert result.passed
    assert near(result.place, (14000 if mirrored else -13000, 5000), GRID)


def test_area_in_subcell_counts(tmp_path):
    path = draw(tmp_path / "case.gds", tie((0, 0, 1000, 10000)), child=nplus((0, 0, 2000, 6000)),
                child_offset=(24000, 2000))
    result = latchup.check(path)
    assert result.distance == 25000
    assert not result.passed


# hand check

def test_diagonal_distance_by_hand(tmp_path):
    # the far corner (9.3, 11.2) um of the N+ is farthest from the tie corner at the origin
    path = draw(tmp_path / "case.gds", tie((-10000, -10000, 0, 0)) + nplus((7000, 9000, 9300, 11200)))
    hand = math.sqrt(9300**2 + 11200**2)
    result = latchup.check(path)
    assert hand <= result.distance <= hand + GRID
    assert near(result.place, (9300, 11200), 3 * GRID)


@pytest.mark.xfail(strict=True, reason="listed miss keep:check:latchup_below_one_nm: the figure is found on the "
                                      "5 nm grid with booleans on the 1 nm database grid, so an excess of a few "
                                      "picometres over 20 um reads as 20.000 um and passes")
def test_corner_a_hair_past_the_limit(tmp_path):
    # the far corner of the N+ lies sqrt(5^2 + 20000^2) = 20000.0006 nm from the tie corner
    path = draw(tmp_path / "case.gds", tie((-2000, -2000, 0, 0)) + nplus((-995, 19000, 5, 20000)))
    assert math.sqrt(5**2 + 20000**2) > latchup.LU_B
    assert not latchup.check(path).passed


@pytest.mark.xfail(strict=True, reason="listed miss keep:check:latchup_near_limit: the disk is drawn inside the "
                                      "circle with its points rounded inwards, so a corner up to about 2 nm inside "
                                      "20 um reads as 20.005 um and fails")
def test_corner_a_hair_inside_the_limit(tmp_path):
    # the far corner of the N+ lies sqrt(6040^2 + 19065^2) = 19998.9 nm from the tie corner
    path = draw(tmp_path / "case.gds", tie((-2000, -2000, 0, 0)) + nplus((5040, 18065, 6040, 19065)))
    assert math.sqrt(6040**2 + 19065**2) < latchup.LU_B
    assert latchup.check(path).passed


def test_centre_of_ring_is_farthest(tmp_path):
    # the farthest point is the middle of the N+, not one of its corners
    sides = [(0, 0, 30000, 1000), (0, 29000, 30000, 30000), (0, 0, 1000, 30000), (29000, 0, 30000, 30000)]
    shapes = [shape for side in sides for shape in tie(side)] + nplus((10000, 10000, 20000, 20000))
    result = latchup.check(draw(tmp_path / "case.gds", shapes))
    assert result.distance == 14000
    assert near(result.place, (15000, 15000), GRID)


def test_convex_corners_only():
    ring = db.Region(db.Box(0, 0, 3000, 3000)) - db.Region(db.Box(1000, 1000, 2000, 2000))
    assert sorted(latchup.corners(ring)) == [(0, 0), (0, 3000), (3000, 0), (3000, 3000)]
    shape = db.Region(db.Polygon([db.Point(0, 0), db.Point(0, 2000), db.Point(1000, 2000), db.Point(1000, 1000),
                                  db.Point(2000, 1000), db.Point(2000, 0)]))
    assert sorted(latchup.corners(shape)) == [(0, 0), (0, 2000), (1000, 2000), (2000, 0), (2000, 1000)]


@pytest.mark.parametrize("larger_first", [False, True])
def test_place_is_on_the_larger_piece(larger_first):
    pieces = [db.Box(0, 0, 10, 400), db.Box(5000, 0, 5020, 400)]
    region = db.Region()
    region.merged_semantics = False
    for box in (pieces[::-1] if larger_first else pieces):
        region.insert(box)
    assert latchup.centre(region) == (5010, 200)


def test_disk_error_stays_below_one_grid_step():
    radius = 40000
    points = [(point.x, point.y) for point in latchup.disk(radius).each_point_hull()]
    assert len(points) == latchup.DISK_VERTICES
    assert max(math.hypot(x, y) for x, y in points) <= radius

    # nearest approach of each side to the centre
    sides = zip(points, points[1:] + points[:1])
    inner = min(abs(x0 * y1 - x1 * y0) / math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in sides)
    assert radius - GRID < inner


# what counts

def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "case.gds", nplus((0, 0, 2000, 2000)))
    result = latchup.check(path)
    assert not result.passed
    assert result.line() == "keep_case: LU.b no substrate tie, fail"


def test_no_nplus_passes(tmp_path):
    path = draw(tmp_path / "case.gds", tie((0, 0, 1000, 1000)))
    result = latchup.check(path)
    assert result.passed
    assert result.distance is None
    assert result.line() == "keep_case: LU.b no N+ area outside a well, pass"


@pytest.mark.parametrize("cover, figure", [(None, 30000), ("NWell", 3000), ("PWell.block", 3000), ("pSD", 3000),
                                           ("nSD.block", 3000)])
def test_far_area_under_cover_is_not_nplus(tmp_path, cover, figure):
    shapes = tie((0, 0, 1000, 10000)) + nplus((3000, 2000, 4000, 8000)) + nplus((30000, 2000, 31000, 8000))
    if cover:
        shapes.append((cover, (29000, 1000, 32000, 9000)))
    result = latchup.check(draw(tmp_path / "case.gds", shapes))
    assert result.distance == figure
    assert result.passed is (figure <= latchup.LU_B)


@pytest.mark.parametrize("cover", ["NWell", "PWell.block"])
def test_tie_inside_well_is_not_a_tie(tmp_path, cover):
    shapes = tie((0, 0, 1000, 10000)) + [(cover, (-500, -500, 1500, 10500))] + nplus((3000, 2000, 4000, 8000))
    result = latchup.check(draw(tmp_path / "case.gds", shapes))
    assert result.note == "no substrate tie"
    assert not result.passed


# command line

def test_main_pass_and_fail(tmp_path, capsys):
    draw(tmp_path / "keep_good.gds", tie((0, 0, 40000, 1000)) + nplus((10000, 5000, 30000, 21000)))
    assert latchup.main(["--gds", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "LU.b: 1 cells, 0 failed"

    draw(tmp_path / "keep_bad.gds", tie((0, 0, 40000, 1000)) + nplus((10000, 5000, 30000, 21005)))
    assert latchup.main(["--gds", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("20.005 um at (20.000, 21.002) um, limit 20 um, fail")
    assert lines[-1] == "LU.b: 2 cells, 1 failed"

    assert latchup.main([str(tmp_path / "keep_good.gds")]) == 0


def test_main_missing_file(tmp_path, capsys):
    missing = tmp_path / "keep_gone.gds"
    assert latchup.main([str(missing)]) == 2
    assert f"{missing}: no such GDS file" in capsys.readouterr().err
    with pytest.raises(gds.GdsError, match="no such GDS file"):
        latchup.check(missing)


def test_main_garbled_file(tmp_path, capsys):
    draw(tmp_path / "keep_good.gds", tie((0, 0, 1000, 1000)) + nplus((2000, 0, 3000, 1000)))
    garbled = tmp_path / "keep_garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n")
    assert latchup.main(["--gds", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert f"{garbled}: not a readable GDS file" in output.err
    assert "keep_case: LU.b 2.000 um" in output.out
    assert output.out.splitlines()[-1] == "LU.b: 1 cells, 0 failed, 1 not readable"


def test_main_empty_and_missing_folder(tmp_path, capsys):
    assert latchup.main(["--gds", str(tmp_path)]) == 2
    assert f"{tmp_path}: holds no .gds file" in capsys.readouterr().err
    assert latchup.main(["--gds", str(tmp_path / "nowhere")]) == 2
    assert "nowhere: no such folder of built layouts" in capsys.readouterr().err
