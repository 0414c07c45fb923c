import gdstk
import klayout.db as db
import pytest

from keep import demo
from keep.blocks.latch import Latch
from keep.checks import guard_ring
from keep.layout import Box
from keep.primitives.rings import GuardRing
from keep.tech import tech

RING = "keep_latch_mn2_ring"


@pytest.fixture(scope="module")
def latch_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("latch") / "keep_latch.gds"
    Latch().layout.write(path)
    return path


def edited(source, target, change):
    """A copy of a built layout after one change made through KLayout."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    layout.write(str(target))
    return target


def layer(layout, name):
    return layout.layer(*tech().layer(name))


def ring_box(layout, cell):
    """Outer box of a ring cell, from its Activ."""
    return db.Region(layout.cell(cell).shapes(layer(layout, "Activ"))).bbox()


def cut(cell, names, box):
    def change(layout):
        shapes_cell = layout.cell(cell)
        for name in names:
            index = layer(layout, name)
            region = db.Region(shapes_cell.shapes(index)) - db.Region(box(layout))
            shapes_cell.shapes(index).clear()
            shapes_cell.shapes(index).insert(region)
    return change


def side_gap(side, size=600):
    """A gap across one side of the MN2 ring, in the ring cell's coordinates."""
    def box(layout):
        outer = ring_box(layout, RING)
        middle_x, middle_y = outer.center().x, outer.center().y
        half = size // 2
        if side == "bottom":
            return db.Box(middle_x - half, outer.bottom - 10, middle_x + half, outer.bottom + 400)
        if side == "top":
            return db.Box(middle_x - half, outer.top - 400, middle_x + half, outer.top + 10)
        if side == "left":
            return db.Box(outer.left - 10, middle_y - half, outer.left + 400, middle_y + half)
        if side == "right":
            return db.Box(outer.right - 400, middle_y - half, outer.right + 10, middle_y + half)
        return db.Box(outer.left - 10, outer.bottom - 10, outer.left + 400, outer.bottom + 400)
    return box


def run(path, holds=True):
    lines, good, _ = guard_ring.check(path, holds=holds)
    return lines, good


def line_for(lines, device):
    found = [line for line in lines if f" {device} at " in line]
    assert len(found) == 1, lines
    return found[0]


def test_built_latch_passes(latch_gds):
    lines, good = run(latch_gds)
    assert good
    assert len(lines) == 4
    assert lines[0] == ("keep_latch: latch keep_latch at (0.000, 0.000) um NMOS keep_latch_mn2 at (1.930, 0.150) um: "
                        "p+ ring keep_latch_mn2_ring, closed in Activ and Metal1, pass")
    line = line_for(lines, "keep_latch_mp2")
    assert "PMOS keep_latch_mp2 at (1.930, 7.700) um: n-well ring keep_latch_mp2_ring" in line


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right", "corner"])
def test_cut_ring_is_reported_with_its_gap(latch_gds, tmp_path, side):
    path = edited(latch_gds, tmp_path / "cut.gds", cut(RING, ["Activ", "Metal1", "pSD"], side_gap(side)))
    lines, good = run(path)
    assert not good
    line = line_for(lines, "keep_latch_mn2")
    assert "cut ring keep_latch_mn2_ring, gap in Activ at" in line and line.endswith("fail")
    others = [line for line in lines if "keep_latch_mn2 at" not in line]
    assert all(line.endswith("pass") for line in others)


def test_gap_place_is_where_the_cut_is(latch_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(latch_gds))
    gap = side_gap("left")(layout)
    path = edited(latch_gds, tmp_path / "cut.gds", cut(RING, ["Activ"], side_gap("left")))
    line = line_for(run(path)[0], "keep_latch_mn2")
    # the ring cell sits at x = 840 nm in the latch
    outer = ring_box(layout, RING)
    expected = f"({(outer.left + 840) / 1000:.3f}, {gap.bottom / 1000:.3f}; {(outer.left + 300 + 840) / 1000:.3f}"
    assert expected in line


def test_cut_in_metal_only(latch_gds, tmp_path):
    path = edited(latch_gds, tmp_path / "cut.gds", cut(RING, ["Metal1"], side_gap("top")))
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "cut ring keep_latch_mn2_ring, gap in Metal1 at" in line


def test_cut_n_well_ring(latch_gds, tmp_path):
    path = edited(latch_gds, tmp_path / "cut.gds", cut("keep_latch_mp3_ring", ["Activ"], lambda layout: db.Box(
        ring_box(layout, "keep_latch_mp3_ring").right - 400, 0, ring_box(layout, "keep_latch_mp3_ring").right + 10,
        500)))
    line = line_for(run(path)[0], "keep_latch_mp3")
    assert "cut ring keep_latch_mp3_ring, gap in Activ" in line


def delete_instance(name):
    def change(layout):
        top = layout.top_cell()
        for instance in list(top.each_inst()):
            if layout.cell(instance.cell_index).name == name:
                instance.delete()
        layout.delete_cell(layout.cell(name).cell_index())
    return change


def test_missing_ring(latch_gds, tmp_path):
    path = edited(latch_gds, tmp_path / "missing.gds", delete_instance(RING))
    lines, good = run(path)
    assert not good
    assert line_for(lines, "keep_latch_mn2").endswith("missing p+ ring, fail")


def test_p_plus_ring_around_a_pmos(latch_gds, tmp_path):
    def change(layout):
        cell = layout.cell("keep_latch_mp2_ring")
        cell.shapes(layer(layout, "pSD")).insert(db.Region(cell.shapes(layer(layout, "Activ"))))
    path = edited(latch_gds, tmp_path / "wrong.gds", change)
    line = line_for(run(path)[0], "keep_latch_mp2")
    assert "wrong kind, p+ ring keep_latch_mp2_ring around a PMOS" in line


def test_n_well_ring_around_an_nmos(latch_gds, tmp_path):
    def change(layout):
        layout.cell(RING).shapes(layer(layout, "pSD")).clear()
    path = edited(latch_gds, tmp_path / "wrong.gds", change)
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "wrong kind, n-well ring keep_latch_mn2_ring around an NMOS" in line


def test_ring_moved_off_its_device(latch_gds, tmp_path):
    def change(layout):
        top = layout.top_cell()
        for instance in top.each_inst():
            if layout.cell(instance.cell_index).name == RING:
                height = ring_box(layout, RING).height()
                instance.transform(db.Trans(0, -(height + 1000)))
    path = edited(latch_gds, tmp_path / "moved.gds", change)
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "ring keep_latch_mn2_ring at" in line and "does not surround its device" in line


def test_ring_without_contacts(latch_gds, tmp_path):
    def change(layout):
        layout.cell(RING).shapes(layer(layout, "Cont")).clear()
    path = edited(latch_gds, tmp_path / "bare.gds", change)
    assert "p+ ring keep_latch_mn2_ring has no contacts" in line_for(run(path)[0], "keep_latch_mn2")


def test_every_placement_of_the_latch_is_checked(tmp_path):
    latch = Latch()
    top = gdstk.Cell("keep_pair")
    top.add(gdstk.Reference(latch.layout.cell, (0, 0)), gdstk.Reference(latch.layout.cell, (20, 0)))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = tmp_path / "keep_pair.gds"
    library.write_gds(str(path))
    lines, good = run(path)
    assert good
    assert len(lines) == 8
    assert sum("keep_pair/keep_latch at (20.000, 0.000) um" in line for line in lines) == 4


def test_listed_layout_without_a_latch_fails(tmp_path):
    cell = gdstk.Cell("keep_plain")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "keep_plain.gds"
    library.write_gds(str(path))
    assert run(path, holds=False) == (["keep_plain: no keep_latch"], True)
    lines, good = run(path, holds=True)
    assert not good and "listed as holding one" in lines[0]
    assert guard_ring.main([str(path), "--holding", "keep_plain"]) == 1


def test_command_line(latch_gds, tmp_path, capsys):
    assert guard_ring.main([str(latch_gds), "--holding", "keep_latch"]) == 0
    assert "1 layouts, 4 latch devices, 0 layouts failed" in capsys.readouterr().out
    broken = edited(latch_gds, tmp_path / "keep_latch.gds", delete_instance(RING))
    assert guard_ring.main([str(broken)]) == 1


def test_missing_and_garbled_input(tmp_path, capsys, latch_gds):
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds: no such GDS file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert guard_ring.main([str(garbled)]) == 2
    assert "not a readable GDS file" in capsys.readouterr().err
    assert guard_ring.main(["--gds", str(tmp_path / "nothing")]) == 2
    assert guard_ring.main([]) == 2
    assert guard_ring.main([str(latch_gds), "--holding", "keep_bit"]) == 2
    assert "no layout for keep_bit" in capsys.readouterr().err


def add_ring(kind, name, inner, folder):
    """A second ring drawn by the generator, placed in the latch's top cell."""
    path = folder / f"{name}.gds"
    GuardRing(kind, inner, name=name).layout.write(path)

    def change(layout):
        top = layout.top_cell()
        extra = db.Layout()
        extra.read(str(path))
        target = layout.create_cell(name)
        target.copy_tree(extra.top_cell())
        top.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    return change


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_innermost_of_two_closed_rings_is_named(latch_gds, tmp_path, order):
    layout = db.Layout()
    layout.read(str(latch_gds))
    row = db.Region(layout.top_cell().begin_shapes_rec(layer(layout, "Activ"))).bbox()
    small = Box(row.left - 2000, row.bottom - 2000, row.right + 2000, row.top + 2000)
    large = small.grow(3000)
    rings = [("keep_extra_large", large), ("keep_extra_small", small)]
    if order == "small first":
        rings.reverse()
    path = edited(latch_gds, tmp_path / "missing.gds", delete_instance(RING))
    for step, (name, inner) in enumerate(rings):
        path = edited(path, tmp_path / f"nested{step}.gds", add_ring("ptap", name, inner, tmp_path))

    # both extra rings hold the whole latch; the PMOS keep their own n-well rings
    lines, good = run(path)
    assert good
    assert "p+ ring keep_extra_small, closed" in line_for(lines, "keep_latch_mn2")
    assert "n-well ring keep_latch_mp2_ring, closed" in line_for(lines, "keep_latch_mp2")


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_stray_ring_is_named(latch_gds, tmp_path, order):
    layout = db.Layout()
    layout.read(str(latch_gds))
    bottom = ring_box(layout, RING).bottom
    near = ("keep_stray_near", Box(0, bottom - 6000, 2000, bottom - 4000))
    far = ("keep_stray_far", Box(0, bottom - 16000, 2000, bottom - 14000))
    rings = [near, far] if order == "near first" else [far, near]
    path = edited(latch_gds, tmp_path / "missing.gds", delete_instance(RING))
    for step, (name, inner) in enumerate(rings):
        path = edited(path, tmp_path / f"stray{step}.gds", add_ring("ptap", name, inner, tmp_path))
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "ring keep_stray_near at" in line and "does not surround its device" in line


def test_p_plus_ring_in_an_n_well(latch_gds, tmp_path):
    def change(layout):
        cell = layout.cell(RING)
        activ = db.Region(cell.shapes(layer(layout, "Activ")))
        cell.shapes(layer(layout, "NWell")).insert(activ.sized(310))
    path = edited(latch_gds, tmp_path / "well.gds", change)
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "wrong kind, p+ ring keep_latch_mn2_ring lies in an n-well" in line


def test_n_well_ring_with_taps_outside_the_well(tmp_path):
    circuit, drawn = demo.ringed_array("keep_pmos_alone", "pmos", 1.0, 0.4, 2, 1)
    source = tmp_path / "keep_pmos_alone.gds"
    drawn.write(source)

    def change(layout):
        layout.cell("keep_pmos_alone_ring").shapes(layer(layout, "NWell")).clear()
    path = edited(source, tmp_path / "bare.gds", change)
    assert guard_ring.check(source, latch="keep_pmos_alone")[1]
    lines, good, _ = guard_ring.check(path, latch="keep_pmos_alone")
    assert not good
    assert "wrong kind, n-well ring keep_pmos_alone_ring has taps outside the n-well" in lines[0]


def test_metal_cut_is_seen_inside_a_block_with_a_supply_frame(latch_gds, tmp_path):
    def change(layout):
        cut(RING, ["Metal1"], side_gap("top"))(layout)
        latch = layout.top_cell()
        block = layout.create_cell("keep_block")
        block.insert(db.CellInstArray(latch.cell_index(), db.Trans()))

        # a Metal1 frame around the latch, strapped to the bottom of the MN2 ring
        metal = layer(layout, "Metal1")
        box = db.Region(latch.begin_shapes_rec(layer(layout, "Activ"))).bbox().enlarged(3000, 3000)
        block.shapes(metal).insert(db.Region(box) - db.Region(box.enlarged(-1000, -1000)))
        outer = ring_box(layout, RING)
        block.shapes(metal).insert(db.Box(outer.left + 840, box.bottom, outer.left + 1140, outer.bottom + 100))
    path = edited(latch_gds, tmp_path / "block.gds", change)
    assert "cut ring keep_latch_mn2_ring, gap in Metal1 at" in line_for(run(path)[0], "keep_latch_mn2")


def test_ring_in_another_well_than_its_pmos(latch_gds, tmp_path):
    def change(layout):
        # MP2 keeps its own well, and its ring gets an annulus of well 180 nm away from it
        well = layer(layout, "NWell")
        layout.top_cell().shapes(well).clear()
        ring = layout.cell("keep_latch_mp2_ring")
        outer = db.Region(ring.shapes(well)).bbox()
        device = db.Region(layout.cell("keep_latch_mp2").shapes(well)).bbox()
        ring.shapes(well).clear()
        ring.shapes(well).insert(db.Region(outer) - db.Region(device.enlarged(180, 180)))
    path = edited(latch_gds, tmp_path / "wells.gds", change)
    lines, good = run(path)
    assert not good
    assert "n-well ring keep_latch_mp2_ring is not in the device's own n-well" in line_for(lines, "keep_latch_mp2")


def test_butted_source_tap_keeps_its_ring(latch_gds, tmp_path):
    def change(layout):
        # an n+ finger from the MN2 source down into its ring, clear of the gate
        outer = ring_box(layout, RING)
        layout.cell("keep_latch_mn2").shapes(layer(layout, "Activ")).insert(
            db.Box(0, outer.bottom + 100, 150, 0))
    path = edited(latch_gds, tmp_path / "butted.gds", change)
    assert "p+ ring keep_latch_mn2_ring, closed in Activ and Metal1, pass" in line_for(run(path)[0],
                                                                                    "keep_latch_mn2")


def test_cut_in_the_implant_only(latch_gds, tmp_path):
    path = edited(latch_gds, tmp_path / "implant.gds", cut(RING, ["pSD"], side_gap("right")))
    line = line_for(run(path)[0], "keep_latch_mn2")
    assert "cut ring keep_latch_mn2_ring, gap in its implant at" in line


@pytest.mark.xfail(strict=True, reason="listed miss keep:check:guard_ring_contacts: a ring is judged closed with a "
                                      "single contact, although it then ties its device only at one point")
def test_ring_with_one_contact_left(latch_gds, tmp_path):
    def change(layout):
        contacts = layout.cell(RING).shapes(layer(layout, "Cont"))
        first = next(iter(contacts.each())).polygon
        contacts.clear()
        contacts.insert(first)
    path = edited(latch_gds, tmp_path / "one.gds", change)
    assert line_for(run(path)[0], "keep_latch_mn2").endswith("fail")


def test_unreadable_file_does_not_stop_the_others(tmp_path, capsys, latch_gds):
    garbled = tmp_path / "keep_garbled.gds"
    garbled.write_bytes(b"not a layout")
    broken = edited(latch_gds, tmp_path / "keep_latch.gds", delete_instance(RING))
    assert guard_ring.main([str(garbled), str(broken)]) == 2
    captured = capsys.readouterr()
    assert "missing p+ ring, fail" in captured.out
    assert "1 layouts, 4 latch devices, 1 layouts failed, 1 not readable" in captured.out


def test_several_latch_cells_and_a_cell_that_names_itself(latch_gds, tmp_path, capsys):
    # a cell whose every device holds state, as the start-up cell, is judged whole under its own name
    circuit, drawn = demo.ringed_array("keep_state_alone", "nmos", 1.0, 0.45, 2, 1)
    alone = tmp_path / "keep_state_alone.gds"
    drawn.write(alone)
    lines, good, devices = guard_ring.check(alone, latch=["keep_latch", "keep_state_alone"], holds=True)
    # the device and its two dummy islands
    assert good and devices == 3
    assert all(line.endswith("closed in Activ and Metal1, pass") for line in lines)
    opened = edited(alone, tmp_path / "opened.gds", delete_instance("keep_state_alone_ring"))
    lines, good, _ = guard_ring.check(opened, latch=["keep_latch", "keep_state_alone"], holds=True)
    assert not good and "missing p+ ring" in lines[0]
    # the first name still finds the bit latch, and a layout holding neither is named with both
    assert guard_ring.check(latch_gds, latch=["keep_latch", "keep_state_alone"], holds=True)[2] == 4
    assert guard_ring.main([str(alone), "--latch", "keep_latch", "--latch", "keep_state_alone",
                            "--holding", "keep_state_alone"]) == 0
    assert guard_ring.main([str(opened), "--latch", "keep_latch", "--latch", "keep_state_alone"]) == 1
    capsys.readouterr()
    assert guard_ring.main([str(alone), "--holding", "keep_state_alone"]) == 1
    assert "no keep_latch found, but this layout is listed as holding one" in capsys.readouterr().out


def test_no_latch_name_fails(latch_gds):
    with pytest.raises(Exception, match="no latch cell named"):
        guard_ring.check(latch_gds, latch=[])
