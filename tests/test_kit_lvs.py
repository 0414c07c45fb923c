import os
import re
import textwrap

import pytest

from keep.build import cells
from keep.checks import kit_lvs
from keep.checks.kit_lvs import EXTRACTED, PASS, DeckRun, KitLvsError, compare, extract, judge, kit_view
from keep.circuit import Circuit, CircuitError

FAIL = "Comparison mode: FAIL (netlists do not match)."
UNKNOWN = "Comparison mode: outcome unknown (layout log not found)."


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def summary(outcome):
    """The tail of a run_lvs.py log with this outcome in its table."""
    rows = [("Status", "FAIL"), ("Mode", "COMPARE"), ("Outcome", outcome), ("Top Cell", "keep_nmos_demo")]
    width = max(60, len(outcome))
    lines = ["24-Dec-2026 06:15:36 | INFO    | Important Summary"]
    for key, value in rows:
        lines.append(f"24-Dec-2026 06:15:36 | INFO    | | {key.ljust(16)} | {value.ljust(width)} |")
    return "\n".join(lines) + "\n"


def small_circuit():
    filter_cell = Circuit("rc", ["A", "B", "VSS"])
    filter_cell.add_device("R1", "rppd", {"1": "A", "2": "N1", "bn": "VSS"}, w=0.5e-6, l=10e-6)
    filter_cell.add_device("C1", "cap_cmim", {"PLUS": "N1", "MINUS": "B"}, w=6e-6, l=5e-6)
    array = Circuit("array", ["D", "G", "S", "B"])
    array.add_device("M1", "sg13_hv_nmos", {"d": "D", "g": "G", "s": "S", "b": "B"}, w=2e-6, l=0.45e-6, ng=2)
    array.add_device("DUMMYL", "sg13_hv_nmos", {"d": "B", "g": "B", "s": "B", "b": "B"}, w=1e-6, l=0.45e-6, ng=1)
    top = Circuit("top", ["IN", "OUT", "VSS"])
    top.add_instance("X1", array, {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"})
    top.add_instance("F", filter_cell, {"A": "IN", "B": "OUT", "VSS": "VSS"})
    return top


def fake_kit(root, output, code=0, writes_netlist=True):
    """A stand-in run_lvs.py under root that prints output and exits with code."""
    folder = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    folder.mkdir(parents=True)
    (folder / "run_lvs.py").write_text(textwrap.dedent(f"""\
        import pathlib, sys
        options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
        stem = pathlib.Path(options["layout"]).name.split(".")[0]
        if {writes_netlist!r}:
            (pathlib.Path(options["run_dir"]) / f"{{stem}}_extracted.cir").write_text(
                "* extracted " + " ".join(sys.argv[1:]) + "\\n")
        sys.stdout.write({output!r})
        sys.exit({code})
        """))
    return root


def layout_and_view(tmp_path, name="keep_nmos_demo"):
    circuit, layout = cells()[name]()
    gds = tmp_path / f"{name}.gds"
    layout.write(gds)
    return circuit, gds


# kit view

def test_kit_view_writes_kit_elements_flat():
    view = kit_view(small_circuit())
    body = [line for line in view.splitlines() if line and not line.startswith("*")]
    assert body == [
        ".subckt top IN OUT VSS",
        "MX1.M1 OUT IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2",
        "MX1.DUMMYL VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1",
        "RF.R1 IN F.N1 VSS rppd w=0.5u l=10u",
        "CF.C1 F.N1 OUT cap_cmim w=6u l=5u",
        ".ends top",
    ]
    assert not re.search(r"^X", view, re.MULTILINE)


def test_kit_view_keeps_every_dummy_of_a_built_array():
    circuit, _ = cells()["keep_size_nmos_odd"]()
    view = kit_view(circuit)
    assert "MX1.DUMMYL B B B B sg13_hv_nmos w=0.6u l=0.45u ng=2" in view
    assert "MX1.DUMMYR B B B B sg13_hv_nmos w=0.6u l=0.45u ng=2" in view
    assert "MX1.M1 D G S B sg13_hv_nmos w=0.9u l=0.45u ng=3" in view


def test_kit_view_refuses_an_incomplete_device():
    circuit = Circuit("top", ["A", "B"])
    circuit.add_device("R1", "rppd", {"1": "A", "2": "B"}, w=0.5e-6, l=10e-6)
    with pytest.raises(CircuitError, match="R1"):
        kit_view(circuit)


def test_kit_view_refuses_an_unconnected_instance():
    inner = Circuit("inner", ["A", "B"])
    top = Circuit("top", ["A"])
    top.add_instance("X1", inner, {"A": "A"})
    with pytest.raises(CircuitError, match="X1"):
        kit_view(top)


# outcome

def test_pass_line_passes():
    assert judge(summary(PASS), PASS) is None


@pytest.mark.parametrize("outcome", [
    FAIL, UNKNOWN, "Comparison mode: completed (no explicit PASS/FAIL signature found)."])
def test_other_outcomes_fail(outcome):
    assert judge(summary(outcome), PASS) == outcome


def test_log_without_outcome_fails():
    text = summary(PASS).replace("Outcome", "Result")
    assert "no outcome line" in judge(text, PASS)


def test_conflicting_outcomes_fail():
    assert "conflicting" in judge(summary(PASS) + summary(FAIL), PASS)


def test_extraction_is_not_a_pass():
    assert judge(summary(EXTRACTED), PASS) == EXTRACTED


# runner, with a stand-in script

def test_runner_passes_on_the_pass_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", summary(PASS))))
    (tmp_path / "cell.gds").write_bytes(b"")
    (tmp_path / "cell.cir").write_text("")
    result = compare(tmp_path / "cell.gds", tmp_path / "cell.cir", "cell", tmp_path / "run")
    assert result.passed, result.message
    assert result.extracted == tmp_path / "run" / "cell_extracted.cir"


@pytest.mark.parametrize("output, code, writes_netlist, reason", [
    (summary(FAIL), 0, True, "FAIL"),
    (summary(UNKNOWN), 0, True, "outcome unknown"),
    ("KLayout crashed\n", 0, True, "no outcome line"),
    (summary(PASS), 1, True, "exited with 1"),
    (summary(PASS), 0, False, "no extracted netlist"),
])
def test_runner_fails_without_a_clean_pass(tmp_path, monkeypatch, output, code, writes_netlist, reason):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", output, code, writes_netlist)))
    (tmp_path / "cell.gds").write_bytes(b"")
    (tmp_path / "cell.cir").write_text("")
    result = compare(tmp_path / "cell.gds", tmp_path / "cell.cir", "cell", tmp_path / "run")
    assert not result.passed
    assert reason in result.message and result.message.startswith("cell:")


def test_stale_extraction_is_not_reused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", summary(EXTRACTED), writes_netlist=False)))
    (tmp_path / "cell.gds").write_bytes(b"")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "cell_extracted.cir").write_text("* old\n")
    with pytest.raises(KitLvsError, match="cell: no extracted netlist"):
        extract(tmp_path / "cell.gds", "cell", tmp_path / "run")


def test_extraction_keeps_every_device_on_request(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", summary(EXTRACTED))))
    (tmp_path / "cell.gds").write_bytes(b"")
    plain = extract(tmp_path / "cell.gds", "cell", tmp_path / "plain").read_text().split()
    separate = extract(tmp_path / "cell.gds", "cell", tmp_path / "separate", simplify=False).read_text().split()
    assert "--net_only" in plain and "--no_simplify" not in plain
    assert "--net_only" in separate and "--no_simplify" in separate


def test_missing_gds_is_named(tmp_path):
    result = compare(tmp_path / "absent.gds", tmp_path / "absent.cir", "keep_nmos_demo", tmp_path)
    assert not result.passed
    assert "keep_nmos_demo" in result.message and "absent.gds is missing" in result.message


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    (tmp_path / "cell.gds").write_bytes(b"")
    with pytest.raises(KitLvsError, match="cell: PDK_ROOT is not set"):
        extract(tmp_path / "cell.gds", "cell", tmp_path)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "cell.gds").write_bytes(b"")
    with pytest.raises(KitLvsError, match="cell: kit LVS script missing"):
        extract(tmp_path / "cell.gds", "cell", tmp_path)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", summary(PASS))))
    monkeypatch.setattr(kit_lvs, "KLAYOUT_FOLDER", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "cell.gds").write_bytes(b"")
    result = DeckRun(tmp_path / "cell.gds", "cell", tmp_path / "run").result()
    assert not result.passed and "klayout is not on PATH" in result.message


# command line

def test_unknown_cell_fails(tmp_path, capsys):
    assert kit_lvs.main(["--gds", str(tmp_path), "--run", str(tmp_path / "run"), "keep_nocell"]) == 1
    assert "keep_nocell  FAIL: not a cell of keep.build" in capsys.readouterr().out


def test_cell_without_gds_fails(tmp_path, capsys):
    assert kit_lvs.main(["--gds", str(tmp_path), "--run", str(tmp_path / "run"), "keep_nmos_demo"]) == 1
    out = capsys.readouterr().out
    assert "keep_nmos_demo  FAIL: layout" in out and "keep_nmos_demo.gds is missing" in out
    assert (tmp_path / "run" / "keep_nmos_demo" / "keep_nmos_demo.cir").is_file()


# the real deck

def test_deck_passes_a_built_cell(tmp_path):
    circuit, gds = layout_and_view(tmp_path)
    view = tmp_path / "keep_nmos_demo.cir"
    view.write_text(kit_view(circuit))
    result = compare(gds, view, "keep_nmos_demo", tmp_path / "run")
    assert result.passed, result.message


def test_deck_fails_a_wrong_length(tmp_path):
    circuit, gds = layout_and_view(tmp_path)
    device = circuit.instances[0].circuit.devices[0]
    device.params["l"] += 0.05e-6
    view = tmp_path / "keep_nmos_demo.cir"
    view.write_text(kit_view(circuit))
    result = compare(gds, view, "keep_nmos_demo", tmp_path / "run")
    assert not result.passed
    assert result.message.startswith("keep_nmos_demo: Comparison mode: FAIL")
    assert re.search(r"In keep_nmos_demo, \d+ devices and \d+ nets are unmatched", result.message)


def test_deck_extracts_a_built_cell(tmp_path):
    _, gds = layout_and_view(tmp_path)
    extracted = extract(gds, "keep_nmos_demo", tmp_path / "run")
    assert extracted == tmp_path / "run" / "keep_nmos_demo_extracted.cir"
    text = extracted.read_text()
    assert ".SUBCKT keep_nmos_demo D G S B" in text
    assert "sg13_hv_nmos L=0.45u W=2u" in text
