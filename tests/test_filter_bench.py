from pathlib import Path

import pytest

from keep.blocks.rc import FILTERS
from keep.sim import spice
from keep.sim.hand import serpentine_resistance

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "filter_ratio.sp"
FAULT = ROOT / "tests" / "faults" / "filter_rst_tied.patch"
CELLS = ["keep_bit", "keep_filter1", "keep_filter2", "keep_filter3", "keep_filter4"]
STATE = [f"drop{bit}_mv" for bit in FILTERS] + ["idd_na"] + [f"set{bit}" for bit in FILTERS] + ["bits_set"]
FIGURES = STATE + [f"a{bit}" for bit in FILTERS]
SUPPLY = 3.3


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))


def patched(text, patch):
    """text with the one-line changes of a unified diff applied; each removed line must occur once."""
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert removed and len(removed) == len(added), "the patch must change lines one for one"
    lines = text.splitlines()
    for old, new in zip(removed, added):
        assert lines.count(old) == 1, f"patch line not found once in the bench: {old!r}"
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def bench(folder, text=None, extra=(), cells=CELLS):
    """Figures of the filter bench on the schematic cells at tt."""
    title, circuit, control = spice.bench_parts(text or BENCH.read_text())
    header = [*spice.corner_lines("tt"), *(f".include {ROOT / 'netlist' / (cell + '.spice')}" for cell in cells)]
    deck = spice.bench_deck(title, header, [*circuit, *extra], control, ROOT)
    return spice.run(deck, folder, FIGURES)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("planted"), patched(BENCH.read_text(), FAULT.read_text()))


def test_bits_are_clear_and_quiet_at_the_ac_point(clean):
    assert clean["bits_set"] == 0
    for bit in FILTERS:
        assert clean[f"set{bit}"] == 0
        assert 0 <= clean[f"drop{bit}_mv"] < 0.1
    assert 0 <= clean["idd_na"] < 10


def test_attenuations_follow_the_ladder(clean):
    for bit in FILTERS:
        assert clean[f"a{bit}"] == pytest.approx(0.9 / 1.65 ** (bit - 1), rel=0.02)


@pytest.mark.parametrize("load", [36.0e6, 48.0e6])
def test_rail_drop_follows_a_load_on_one_rail(tmp_path, load):
    # 36 Mohm on VDDK2 draws about 92 nA through RF2, a drop just past the 10 mV bar; 48 Mohm stays under it
    values = bench(tmp_path, extra=[f"rload vddk2 0 {load:g}"])
    resistance = serpentine_resistance(*FILTERS[2][0])
    drop = 1000 * SUPPLY * resistance / (resistance + load)
    assert values["drop2_mv"] == pytest.approx(drop, rel=0.02)
    assert (values["drop2_mv"] > 10) == (load < 40e6)
    for bit in (1, 3, 4):
        assert values[f"drop{bit}_mv"] < 0.1
    assert values["bits_set"] == 0


@pytest.mark.parametrize("load", [2.7e6, 3.6e6])
def test_supply_current_follows_a_load_on_vdd(tmp_path, load):
    # 2.7 Mohm draws 1.22 uA, just past the 1 uA bar; 3.6 Mohm draws 0.92 uA
    values = bench(tmp_path, extra=[f"rload vdd 0 {load:g}"])
    assert values["idd_na"] == pytest.approx(1e9 * SUPPLY / load, rel=0.01)
    assert (values["idd_na"] > 1000) == (load < 3e6)


def test_bits_power_up_set_without_the_reset_pulse(tmp_path):
    text = BENCH.read_text().replace("ckick kick rst 10p", "ckick kick 0 10p")
    values = bench(tmp_path, text)
    assert values["bits_set"] == 4
    assert all(values[f"drop{bit}_mv"] < 10 for bit in FILTERS)


def test_planted_rst_patch_sets_bit_two(planted):
    assert [planted[f"set{bit}"] for bit in FILTERS] == [0, 1, 0, 0]
    assert planted["bits_set"] == 1


@pytest.mark.xfail(strict=True, reason="listed miss keep:fault:filter_rst_tied_rail: the undriven latch of bit 2 "
                                       "powers up set, not at its balance point, so VDD - VDDK2 stays under 10 mV")
def test_planted_rst_patch_fails_the_rail_row_of_bit_two(planted):
    assert planted["drop2_mv"] > 10


def test_patch_with_a_line_missing_from_the_bench_is_refused():
    with pytest.raises(AssertionError, match="not found once"):
        patched(BENCH.read_text(), "--- a/x\n+++ b/x\n-xbit9 vddk9 vdd 0 rst q9 keep_bit\n"
                                   "+xbit9 vddk9 vdd 0 0 q9 keep_bit\n")


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, cells=CELLS[:-1])
