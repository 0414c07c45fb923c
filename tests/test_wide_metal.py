import json

import klayout.db as db
import pytest

from keep.checks import gds, wide_metal
from keep.checks.wide_metal import RULES, check, main
from keep.tech import kit_root, tech

GRID = 5
CASES = [(rule, layer) for rule in RULES for layer in rule.names]


def draw(path, shapes, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*tech().layer(layer))).insert(db.Box(*box))
    layout.write(str(path))
    return path


def result(path, name):
    found = [item for item in check(path) if item.name == name]
    assert len(found) == 1
    return found[0]


def pair(layer, width, run, space, length=None):
    """A line and a narrow neighbour to its right over run, centred on the line's length."""
    length = length or run
    start = (length - run) // 2
    return [(layer, (0, 0, width, length)), (layer, (width + space, start, width + space + 200, start + run))]


# kit table

def test_table_matches_kit_deck():
    path = kit_root("ihp-sg13g2") / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    values = json.loads(path.read_text())["drc_rules"]
    for rule in RULES:
        key = rule.row.replace(".", "_")
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == (rule.space, rule.width, rule.run), rule.row


def test_widths_halve_on_whole_nm():
    # An odd width would leave a line of exactly the limit in the wide part.
    assert all(rule.width_nm % 2 == 0 for rule in RULES)


# limits

@pytest.mark.parametrize("rule, layer", CASES, ids=[rule.names[layer] for rule, layer in CASES])
@pytest.mark.parametrize("closer", [0, GRID], ids=["at_rule", "one_step_closer"])
def test_space_at_rule_passes_and_closer_fails(tmp_path, rule, layer, closer):
    space = rule.space_nm - closer
    shapes = pair(layer, rule.width_nm + GRID, rule.run_nm + GRID, space)
    found = result(draw(tmp_path / "pair.gds", shapes), rule.names[layer])
    assert found.space == space
    assert found.passed is (closer == 0)
    assert found.line().endswith(", pass" if closer == 0 else ", fail")


@pytest.mark.parametrize("rule", RULES, ids=[rule.row for rule in RULES])
def test_line_at_width_limit_is_not_ours(tmp_path, rule):
    layer = next(iter(rule.names))
    shapes = pair(layer, rule.width_nm, rule.run_nm + GRID, rule.space_nm - GRID)
    found = result(draw(tmp_path / "narrow.gds", shapes), rule.names[layer])
    assert found.passed and found.space is None
    assert found.status == f"no line wider than {rule.width:g} um"


@pytest.mark.parametrize("rule", RULES, ids=[rule.row for rule in RULES])
def test_run_at_limit_is_not_ours(tmp_path, rule):
    layer = next(iter(rule.names))
    # The line must be longer than its width to have a wide part at all.
    shapes = pair(layer, rule.width_nm + GRID, rule.run_nm, rule.space_nm - GRID,
                  length=rule.run_nm + 2 * rule.width_nm)
    found = result(draw(tmp_path / "short.gds", shapes), rule.names[layer])
    assert found.passed and found.space is None
    assert found.status.startswith(f"no wide line with a neighbour within {gds.microns(2 * rule.space_nm)} um")
    assert found.status.endswith(f"over a run above {rule.run:g} um")


# smallest of several

@pytest.mark.parametrize("spaces", [(300, 250), (250, 300)])
@pytest.mark.parametrize("backwards", [False, True])
def test_smaller_space_reported_with_its_place(tmp_path, spaces, backwards):
    shapes = []
    for offset, space in zip((0, 10000), spaces):
        shapes += [("Metal2", (offset, 0, offset + 400, 3000)),
                   ("Metal2", (offset + 400 + space, 0, offset + 600 + space, 3000))]
    if backwards:
        shapes.reverse()
    found = result(draw(tmp_path / "two.gds", shapes), "M2.e")
    left = 10400 if spaces[1] < spaces[0] else 400
    assert found.space == 250
    assert found.place == (left + 125, 1500)


@pytest.mark.parametrize("notch, passed", [(220, True), (215, False)])
def test_notch_inside_one_wide_shape(tmp_path, notch, passed):
    shapes = [("Metal1", (0, 0, 1000 + notch, 400)), ("Metal1", (0, 0, 500, 3000)),
              ("Metal1", (500 + notch, 0, 1000 + notch, 3000))]
    found = result(draw(tmp_path / "u.gds", shapes), "M1.e")
    assert found.space == notch
    assert found.passed is passed
    assert found.place == (500 + notch / 2, 1700)


def test_own_line_is_no_neighbour(tmp_path):
    # a T and an L: wide parts meet their own narrower metal at corners and coincident edges
    shapes = [("Metal3", (0, 0, 2000, 2000)), ("Metal3", (900, 2000, 1100, 5000)),
              ("Metal3", (5000, 0, 7000, 400)), ("Metal3", (5000, 0, 5400, 3000))]
    found = result(draw(tmp_path / "own.gds", shapes), "M3.e")
    assert found.passed and found.space is None


def test_corner_to_corner_is_no_run(tmp_path):
    shapes = [("Metal1", (0, 0, 400, 3000)), ("Metal1", (500, 3100, 900, 6000))]
    found = result(draw(tmp_path / "corner.gds", shapes), "M1.e")
    assert found.space is None and found.status.startswith("no wide line with a neighbour")


def test_hand_worked_space(tmp_path):
    wide_right, neighbour_left = 400, 660
    shapes = [("Metal2", (0, 0, wide_right, 3000)), ("Metal2", (neighbour_left, 0, 860, 3000))]
    found = result(draw(tmp_path / "hand.gds", shapes, top="hand"), "M2.e")
    assert found.space == neighbour_left - wide_right == 260
    assert found.line() == "hand: M2.e smallest space 0.260 um at (0.530, 1.500) um, rule 0.24 um, pass"


def test_absent_layer_passes_plainly(tmp_path):
    found = result(draw(tmp_path / "m1.gds", [("Metal1", (0, 0, 400, 3000))]), "M3.e")
    assert found.passed
    assert found.line() == "case: M3.e no Metal3, pass"


# command line

def test_main_counts_failed_cells(tmp_path, capsys):
    draw(tmp_path / "good.gds", pair("Metal4", 400, 3000, 240), top="good")
    draw(tmp_path / "bad.gds", pair("Metal4", 400, 3000, 235), top="bad")
    assert main(["--gds", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "bad: M4.e smallest space 0.235 um" in output and output.count(", fail") == 1
    assert output.rstrip().endswith("wide-metal spacing: 2 cells, 1 failed")
    assert main([str(tmp_path / "good.gds")]) == 0


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(gds.GdsError, match="absent.gds: no such GDS file"):
        check(path)
    assert main([str(path)]) == 2
    assert "absent.gds: no such GDS file" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(gds.GdsError, match="garbled.gds: not a readable GDS file"):
        check(path)
    assert main([str(path)]) == 2
    assert "garbled.gds: not a readable GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("folder, message", [("empty", "holds no .gds file"), ("gone", "no such folder")])
def test_bad_folder(tmp_path, capsys, folder, message):
    (tmp_path / "empty").mkdir()
    assert main(["--gds", str(tmp_path / folder)]) == 2
    error = capsys.readouterr().err
    assert folder in error and message in error


def test_nothing_to_check(capsys):
    assert main([]) == 2
    assert "no layouts given" in capsys.readouterr().err


def test_rules_report_per_layer():
    assert [name for rule in RULES for name in rule.names.values()] == [
        "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]
    assert wide_metal.RULES[-1].search_nm == 10000


@pytest.mark.parametrize("steps_on", ["wide line", "neighbour"])
def test_run_split_by_a_jog_still_counts(tmp_path, steps_on):
    # two 1 um pieces, 5 nm apart in x, make one 2 um run at 200 nm and 195 nm
    if steps_on == "wide line":
        shapes = [("Metal1", (0, 0, 400, 1000)), ("Metal1", (0, 1000, 405, 2000)), ("Metal1", (600, 0, 800, 2000))]
    else:
        shapes = [("Metal1", (0, 0, 400, 2000)), ("Metal1", (600, 0, 800, 1000)), ("Metal1", (595, 1000, 800, 2000))]
    found = result(draw(tmp_path / "jog.gds", shapes), "M1.e")
    assert found.space == 200 and not found.passed


def test_wide_beside_wide(tmp_path):
    shapes = [("Metal1", (0, 0, 500, 3000)), ("Metal1", (715, 0, 1215, 3000))]
    found = result(draw(tmp_path / "two.gds", shapes), "M1.e")
    assert found.space == 215 and not found.passed


def test_unreadable_file_does_not_stop_the_others(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    failing = draw(tmp_path / "close.gds", [("Metal1", (0, 0, 400, 3000)), ("Metal1", (615, 0, 815, 3000))])
    assert main([str(garbled), str(failing)]) == 2
    captured = capsys.readouterr()
    assert "M1.e smallest space 0.215 um" in captured.out
    assert "wide-metal spacing: 1 cells, 1 failed, 1 not readable" in captured.out
