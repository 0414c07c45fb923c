import re
import stat

import pytest

from keep.circuit import Circuit, CircuitError
from keep.primitives.capacitor import MimArray
from keep.primitives.resistor import Serpentine
from keep.sim import hand, spice

SERPENTINES = [(0.5, 20, 10), (2, 50, 6)]
ARRAYS = [(10, 10, 2, 2), (20, 14, 1, 3)]


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))


def divider_deck(control):
    body = "R1 in out 3k\nR2 out 0 1k\nV1 in 0 dc 4"
    return spice.deck("divider", body, ["op", *control])


def stand_in(folder, script):
    """A fake ngspice that prints script, so the parser sees output we choose."""
    program = folder / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


# Runner without the kit

def test_runner_returns_printed_values(tmp_path):
    text = divider_deck(["print v(out)", "let current = -i(v1)", "print current"])
    values = spice.run(text, tmp_path / "run", ["v(out)", "current"], kit=False)
    assert values == {"v(out)": pytest.approx(1.0), "current": pytest.approx(1e-3)}
    written = (tmp_path / "run" / "deck.cir").read_text()
    assert written.startswith("* divider\n")
    assert "set num_threads=1" in written
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_runner_copies_the_kit_spiceinit(tmp_path):
    spice.run(divider_deck(["print v(out)"]), tmp_path, ["v(out)"])
    assert (tmp_path / ".spiceinit").read_text() == spice.spiceinit().read_text()


def test_value_not_printed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no value for 'current'"):
        spice.run(divider_deck(["print v(out)"]), tmp_path, ["current"], kit=False)


def test_error_line_fails(tmp_path):
    text = divider_deck(["let ratio = 1 / 0", "print v(out)"])
    with pytest.raises(spice.SpiceError, match="ngspice reported 'Error"):
        spice.run(text, tmp_path, ["v(out)"], kit=False)


def test_broken_netlist_fails(tmp_path):
    text = spice.deck("broken", "X1 in 0 nosuchcell\nV1 in 0 dc 1", ["op", "print v(in)"])
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(text, tmp_path, ["v(in)"], kit=False)


def test_garbled_value_fails(tmp_path):
    program = stand_in(tmp_path, "echo 'resistance = 1.2.3e+04'")
    with pytest.raises(spice.SpiceError, match="'resistance' is not a number: '1.2.3e\\+04'"):
        spice.run("* garbled\n.end\n", tmp_path, ["resistance"], kit=False, executable=program)


def test_complex_or_infinite_value_fails(tmp_path):
    program = stand_in(tmp_path, "echo 'current = -9.9e-14,-1.9e-06'; echo 'resistance = inf'")
    with pytest.raises(spice.SpiceError, match="'current' is not a number"):
        spice.run("* complex\n.end\n", tmp_path, ["current"], kit=False, executable=program)
    with pytest.raises(spice.SpiceError, match="'resistance' is not finite"):
        spice.run("* complex\n.end\n", tmp_path, ["resistance"], kit=False, executable=program)


def test_value_printed_twice_fails(tmp_path):
    program = stand_in(tmp_path, "echo 'resistance = 1'; echo 'resistance = 2'")
    with pytest.raises(spice.SpiceError, match="printed 'resistance' 2 times"):
        spice.run("* twice\n.end\n", tmp_path, ["resistance"], kit=False, executable=program)


def test_nonzero_exit_fails(tmp_path):
    program = stand_in(tmp_path, "echo 'resistance = 1'; exit 3")
    with pytest.raises(spice.SpiceError, match="exited with status 3"):
        spice.run("* exit\n.end\n", tmp_path, ["resistance"], kit=False, executable=program)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="'ngspice' not found: ngspice must be on PATH"):
        spice.run(divider_deck(["print v(out)"]), tmp_path / "run", ["v(out)"], kit=False)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="kit .spiceinit not found"):
        spice.run(divider_deck(["print v(out)"]), tmp_path / "run", ["v(out)"])


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="corner 'nokit_typ' names no kit library"):
        spice.deck("corner", "", [], ["nokit_typ"])
    assert spice.library_lines(["mos_tt", "res_typ", "cap_typ"]) == [
        ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


# Hand formulas against the kit

def kit_value(path, pattern):
    match = re.search(pattern, path.read_text(), re.IGNORECASE | re.DOTALL)
    assert match, f"{pattern} not found in {path}"
    return float(match.group(1))


def test_hand_constants_are_the_kit_values():
    models = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / "models"
    sheet = kit_value(models / "cornerRES.lib", r"\.LIB res_typ\s.*?rsh_rppd\s*=\s*([0-9.eE+-]+)")
    head = kit_value(models / "resistors_mod.lib", r"\.subckt rppd\s.*?rzspec=([0-9.eE+-]+)")
    subckt_gain = kit_value(models / "resistors_mod.lib", r"\.subckt rppd\s.*?weff=w\+([0-9.eE+-]+)")
    model_gain = kit_value(models / "resistors_mod.lib", r"\.model res_rppd r3_cmc.*?xw=([0-9.eE+-]+)")
    area = kit_value(models / "cornerCAP.lib", r"\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+)")
    edge = kit_value(models / "capacitors_mod.lib", r"\.model cmim_core C\s*\(.*?CJSW=([0-9.eE+-]+)")
    assert hand.RPPD_SHEET == sheet
    assert hand.RPPD_HEAD == head
    assert hand.RPPD_WIDTH_GAIN == pytest.approx(subckt_gain * 1e6 + model_gain)
    assert hand.CMIM_AREA == area
    assert hand.CMIM_EDGE == edge


@pytest.mark.parametrize("w, length, segments", SERPENTINES)
def test_serpentine_resistance_matches_hand(tmp_path, w, length, segments):
    simulated = hand.simulate_resistance(Serpentine(w, length, segments).circuit, tmp_path)
    expected = hand.serpentine_resistance(w, length, segments)
    assert abs(hand.compare_resistance(simulated, expected)) < hand.RESISTANCE_TOLERANCE


@pytest.mark.parametrize("w, l, rows, columns", ARRAYS)
def test_mim_capacitance_matches_hand(tmp_path, w, l, rows, columns):
    simulated = hand.simulate_capacitance(MimArray(w, l, rows, columns).circuit, tmp_path)
    expected = hand.mim_capacitance(w, l, rows * columns)
    assert abs(hand.compare_capacitance(simulated, expected)) < hand.CAPACITANCE_TOLERANCE


def test_hand_formulas_by_hand():
    # 10 x 40 squares on 0.512 um plus 20 heads of 70 ohm
    assert hand.serpentine_resistance(0.5, 20, 10) == pytest.approx(260 * 200 / 0.512 + 20 * 70)
    # 100 um2 and 40 um of edge per unit
    assert hand.mim_capacitance(10, 10, 4) == pytest.approx(4 * (150e-15 + 1.6e-15))


# Mismatches

COMPARISONS = [
    (hand.compare_resistance, hand.serpentine_resistance(0.5, 20, 10), hand.RESISTANCE_TOLERANCE),
    (hand.compare_capacitance, hand.mim_capacitance(10, 10, 4), hand.CAPACITANCE_TOLERANCE),
]


@pytest.mark.parametrize("compare, expected, tolerance", COMPARISONS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(compare, expected, tolerance, factor):
    with pytest.raises(hand.MismatchError, match="is past"):
        compare(expected * factor, expected)


@pytest.mark.parametrize("compare, expected, tolerance", COMPARISONS)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(compare, expected, tolerance, sign):
    assert compare(expected * (1 + sign * tolerance * 0.99), expected) == pytest.approx(sign * tolerance * 0.99)
    with pytest.raises(hand.MismatchError, match="is past"):
        compare(expected * (1 + sign * tolerance * 1.01), expected)


@pytest.mark.parametrize("compare, expected, tolerance", COMPARISONS)
@pytest.mark.parametrize("simulated", [None, "2.06e4", float("nan"), 0.0, -1.0])
def test_missing_or_garbled_value_fails(compare, expected, tolerance, simulated):
    with pytest.raises(hand.MismatchError, match="simulated value .* is not a positive number"):
        compare(simulated, expected)


def test_bench_fails_on_garbled_ngspice(tmp_path, monkeypatch):
    program = stand_in(tmp_path, "echo 'resistance = 2.06e4ohm'")
    monkeypatch.setattr(spice.shutil, "which", lambda name: program)
    with pytest.raises(spice.SpiceError, match="'resistance' is not a number"):
        hand.simulate_resistance(Serpentine(0.5, 20, 10).circuit, tmp_path / "run")


def test_bench_fails_on_missing_ngspice_output(tmp_path, monkeypatch):
    program = stand_in(tmp_path, "echo 'No. of Data Rows : 1'")
    monkeypatch.setattr(spice.shutil, "which", lambda name: program)
    with pytest.raises(spice.SpiceError, match="printed no value for 'capacitance'"):
        hand.simulate_capacitance(MimArray(10, 10, 2, 2).circuit, tmp_path / "run")


def test_bench_names_an_unconnected_port(tmp_path):
    cell = Circuit("three_pins", ["PLUS", "MINUS", "BULK"])
    cell.add_device("C1", "cap_cmim", {"PLUS": "PLUS", "MINUS": "MINUS"}, w=10e-6, l=10e-6)
    with pytest.raises(CircuitError, match=r"ports \['BULK'\] unconnected"):
        hand.simulate_capacitance(cell, tmp_path)
