import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from keep.build import cells
from keep.checks import kit_lvs
from keep.checks import pcell_compare as pc
from keep.checks.pcell_compare import CompareError
from keep.circuit import Circuit

CASES = Path(__file__).parent / "cases"
STEP = Decimal("5e-9")


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def demo_circuit():
    array = Circuit("pc_array", ["D", "G", "S", "B"])
    array.add_device("M1", "sg13_hv_nmos", {"d": "D", "g": "G", "s": "S", "b": "B"}, w=2e-6, l=0.45e-6, ng=2)
    for side in ("L", "R"):
        array.add_device(f"DUMMY{side}", "sg13_hv_nmos", {"d": "B", "g": "B", "s": "B", "b": "B"},
                         w=1e-6, l=0.45e-6, ng=1)
    top = Circuit("pc_demo", ["D", "G", "S", "B", "P", "N"])
    top.add_device("R1", "rppd", {"1": "P", "2": "N", "bn": "B"}, w=0.5e-6, l=2e-6)
    top.add_device("C1", "cap_cmim", {"PLUS": "P", "MINUS": "N"}, w=5e-6, l=4e-6)
    top.add_instance("X1", array, {"D": "D", "G": "G", "S": "S", "B": "B"})
    return top


def chain_circuit():
    resistor = Circuit("pc_chain_r", ["A", "B", "VSS"])
    nets = ["A", "N1", "N2", "N3", "B"]
    for index in range(4):
        resistor.add_device(f"R{index + 1}", "rppd", {"1": nets[index], "2": nets[index + 1], "bn": "VSS"},
                            w=0.5e-6, l=10e-6)
    capacitor = Circuit("pc_chain_c", ["PLUS", "MINUS"])
    for index in range(3):
        capacitor.add_device(f"C{index + 1}", "cap_cmim", {"PLUS": "PLUS", "MINUS": "MINUS"}, w=6e-6, l=5e-6)
    top = Circuit("pc_chain", ["A", "B", "VSS"])
    top.add_instance("R", resistor, {"A": "A", "B": "B", "VSS": "VSS"})
    top.add_instance("C", capacitor, {"PLUS": "B", "MINUS": "VSS"})
    return top


def texts():
    return {name: (CASES / f"pcell_{name}.cir").read_text() for name in ("layout_combined", "layout_fingers", "twins")}


def run_compare(text, circuit=None, top="pc_demo"):
    ours = pc.flatten(circuit or demo_circuit())
    found = pc.layout_devices(pc.parse_netlist(text["layout_combined"], "combined"),
                              pc.parse_netlist(text["layout_fingers"], "fingers"), top)
    spec = pc.twin_spec(f"{top}_twins", ours)
    twins, extra = pc.twin_devices(pc.parse_netlist(text["twins"], "twins"), spec,
                                   {device.path: device.model for device in ours})
    return pc.compare(top, ours, found, twins, extra)


def shifted(text, subckt, elements, name, step):
    """The netlist with parameter name of the listed elements of one subcircuit moved by step."""
    lines = text.replace("\n+", " +").splitlines()
    inside = False
    for index, line in enumerate(lines):
        if line.startswith(".SUBCKT"):
            inside = line.split()[1] == subckt
        elif inside and line.split(" ", 1)[0] in elements:
            def move(match):
                value = pc.parse_value(match.group(2)) + step
                return f"{match.group(1)}{pc.length_text(value)}"
            lines[index], count = re.subn(rf"(\b{name}=)(\S+)", move, line, flags=re.IGNORECASE)
            assert count == 1, line
    return "\n".join(lines).replace(" +", "\n+") + "\n"


def line_of(lines, path):
    found = [line for line in lines if line.split()[1] == path]
    assert len(found) == 1, lines
    return found[0]


# the drawn netlists' twin cells are named in the order of our devices
def test_twin_cells_follow_our_devices():
    spec = pc.twin_spec("pc_demo_twins", pc.flatten(demo_circuit()))
    assert [twin["cell"] for twin in spec["twins"]] == ["twin1_R1", "twin2_C1", "twin3_X1_M1", "twin4_X1_DUMMYL",
                                                         "twin5_X1_DUMMYR"]
    assert spec["twins"][2]["pcell"] == "nmosHV"
    assert spec["twins"][2]["params"] == {"w": "2u", "l": "0.45u", "ng": "2"}
    assert spec["twins"][0]["params"] == {"w": "0.5u", "l": "2u", "b": "0"}
    assert spec["twins"][1] | {"params": None} == {"cell": "twin2_C1", "device": "C1", "pcell": "cmim", "params": None}


def test_matching_pair_passes():
    lines, failures = run_compare(texts())
    assert failures == 0, lines
    assert lines == [
        "pc_demo R1 rppd w 0.5u/0.5u l 2u/2u match",
        "pc_demo C1 cap_cmim w 5u/5u l 4u/4u match",
        "pc_demo X1.M1 sg13_hv_nmos w 2u/2u l 0.45u/0.45u ng 2/2 match",
        "pc_demo X1.DUMMYL sg13_hv_nmos w 1u/1u l 0.45u/0.45u ng 1/1 match",
        "pc_demo X1.DUMMYR sg13_hv_nmos w 1u/1u l 0.45u/0.45u ng 1/1 match",
    ]


# (our device, name) -> the elements that carry it, per netlist
LAYOUT_EDITS = {
    ("X1.M1", "w"): {"layout_combined": ("pc_array", ["M$2"]), "layout_fingers": ("pc_array", ["M$2"])},
    ("X1.M1", "l"): {"layout_combined": ("pc_array", ["M$2"]), "layout_fingers": ("pc_array", ["M$2", "M$3"])},
    ("R1", "w"): {"layout_fingers": ("pc_demo", ["R$1"])},
    ("R1", "l"): {"layout_fingers": ("pc_demo", ["R$1"])},
    ("C1", "w"): {"layout_fingers": ("pc_demo", ["C$1"])},
    ("C1", "l"): {"layout_fingers": ("pc_demo", ["C$1"])},
}
TWIN_EDITS = {
    ("X1.M1", "w"): {"twins": ("twin3_X1_M1", ["M$1"])},
    ("X1.M1", "l"): {"twins": ("twin3_X1_M1", ["M$1", "M$2"])},
    ("R1", "w"): {"twins": ("twin1_R1", ["R$1"])},
    ("R1", "l"): {"twins": ("twin1_R1", ["R$1"])},
    ("C1", "w"): {"twins": ("twin2_C1", ["C$1"])},
    ("C1", "l"): {"twins": ("twin2_C1", ["C$1"])},
}


@pytest.mark.parametrize("step", [STEP, -STEP], ids=["larger", "smaller"])
@pytest.mark.parametrize("side", ["layout", "twin"])
@pytest.mark.parametrize("device, name", list(LAYOUT_EDITS))
def test_one_grid_step_is_flagged(device, name, side, step):
    text = texts()
    for netlist, (subckt, elements) in (LAYOUT_EDITS if side == "layout" else TWIN_EDITS)[device, name].items():
        text[netlist] = shifted(text[netlist], subckt, elements, name, step)
    lines, failures = run_compare(text)
    assert failures == 1, lines
    line = line_of(lines, device)
    assert f"differ in {name}" in line
    base = {"w": {"X1.M1": 2, "R1": 0.5, "C1": 5}, "l": {"X1.M1": 0.45, "R1": 2, "C1": 4}}[name][device]
    moved = pc.length_text(Decimal(str(base)) * Decimal("1e-6") + step)
    expected = f"{moved}/{base:g}u" if side == "layout" else f"{base:g}u/{moved}"
    assert f" {name} {expected} " in line
    if side == "twin":
        assert "twin drawn with" in line


def test_fingers_counted_on_both_sides():
    text = texts()
    # a third finger of M1 in the twin
    text["twins"] = text["twins"].replace(".ENDS twin3_X1_M1", "M$3 \\$3 \\$8 \\$5 \\$4 sg13_hv_nmos L=0.45u W=1u\n"
                                          ".ENDS twin3_X1_M1")
    lines, failures = run_compare(text)
    assert failures == 1
    assert "ng 2/3" in line_of(lines, "X1.M1") and "differ in w, ng" in line_of(lines, "X1.M1")


def test_missing_in_layout_is_flagged():
    text = texts()
    for netlist in ("layout_combined", "layout_fingers"):
        text[netlist] = re.sub(r"M\$4 .*\n\+.*\n", "", text[netlist])
    lines, failures = run_compare(text)
    assert failures == 1, lines
    missing = [line for line in lines if "missing in layout" in line]
    assert len(missing) == 1 and "DUMMY" in missing[0]


def test_missing_passive_in_layout_is_flagged():
    text = texts()
    text["layout_fingers"] = re.sub(r"R\$1 .*\n", "", text["layout_fingers"])
    lines, failures = run_compare(text)
    assert failures == 1
    assert line_of(lines, "R1") == "pc_demo R1 rppd w -/0.5u l -/2u missing in layout"


def test_missing_twin_is_flagged():
    text = texts()
    text["twins"] = re.sub(r"\.SUBCKT twin2_C1\n.*\n\.ENDS twin2_C1\n", "", text["twins"])
    lines, failures = run_compare(text)
    assert failures == 1
    assert line_of(lines, "C1") == "pc_demo C1 cap_cmim w 5u/- l 4u/- twin twin2_C1 extracts as no device"


def test_twin_of_another_kind_is_flagged():
    text = texts()
    text["twins"] = text["twins"].replace("C$1 \\$3 \\$2 cap_cmim", "C$1 \\$3 \\$2 cap_rfcmim")
    lines, failures = run_compare(text)
    assert failures == 1
    assert line_of(lines, "C1").endswith("twin twin2_C1 extracts as cap_rfcmim")


def test_extra_devices_are_flagged():
    text = texts()
    text["layout_fingers"] = text["layout_fingers"].replace(
        ".ENDS pc_demo", "R$2 P N B rppd w=0.5u l=2u ps=0u b=0 m=1\nD$1 B P dantenna A=0.1p P=1.2u m=1\n.ENDS pc_demo")
    text["twins"] += ".SUBCKT stray\nR$1 \\$1 \\$2 \\$3 rppd w=0.5u l=2u ps=0u b=0 m=1\n.ENDS stray\n"
    with pytest.raises(CompareError, match="fingers:.*element not understood: D\\$1"):
        run_compare(text)
    text["layout_fingers"] = text["layout_fingers"].replace("D$1 B P dantenna A=0.1p P=1.2u m=1\n", "")
    lines, failures = run_compare(text)
    assert failures == 2, lines
    assert "pc_demo R$2 rppd w 0.5u/- l 2u/- extra in layout" in lines
    assert "pc_demo stray (rppd) extra in twins" in lines


def test_chain_and_parallel_units_are_paired_by_nets():
    ours = pc.flatten(chain_circuit())
    fingers = pc.parse_netlist((CASES / "pcell_chain_fingers.cir").read_text(), "chain")
    found = pc.layout_devices({}, fingers, "pc_chain")
    paired = {path: device.path for path, device in pc.match(ours, found).items()}
    assert paired == {"R.R1": "X$1.R$2", "R.R2": "X$1.R$4", "R.R3": "X$1.R$1", "R.R4": "X$1.R$3",
                      "C.C1": "X$2.C$1", "C.C2": "X$2.C$2", "C.C3": "X$2.C$3"}


def test_broken_chain_leaves_a_device_unpaired():
    ours = pc.flatten(chain_circuit())
    text = (CASES / "pcell_chain_fingers.cir").read_text().replace("R$4 \\$3 \\$8", "R$4 \\$3 \\$7")
    found = pc.layout_devices({}, pc.parse_netlist(text, "chain"), "pc_chain")
    paired = pc.match(ours, found)
    assert len(paired) == 6
    assert not ({"R.R1", "R.R2"} <= set(paired))


def test_matching_gives_up_by_count():
    ours = pc.flatten(chain_circuit())
    found = pc.layout_devices({}, pc.parse_netlist((CASES / "pcell_chain_fingers.cir").read_text(), "chain"),
                              "pc_chain")
    with pytest.raises(CompareError, match="gave up after 3 steps"):
        pc.match(ours, found, limit=3)


def test_kit_combination_must_agree_with_the_fingers():
    text = texts()
    text["layout_combined"] = text["layout_combined"].replace("W=2u AS=0.53p", "W=2.005u AS=0.53p")
    with pytest.raises(CompareError, match="combines M\\$2 to w=2.005u, its 2 fingers add up to 2u"):
        run_compare(text)


def test_renumbered_unnamed_nets_still_pair():
    # the kit deck numbers unnamed nets afresh on each run, and a second label gets '$1'
    text = texts()
    combined = text["layout_combined"].replace("\\$6", "\\$7")
    combined = combined.replace("B$1 B$1 B$1", "swap").replace("B B B", "B$1 B$1 B$1").replace("swap", "B B B")
    assert combined != text["layout_combined"]
    text["layout_combined"] = combined
    lines, failures = run_compare(text)
    assert failures == 0, lines


def unnamed_pair(swap_combined, swap_fingers):
    """Two MOS apart only in unnamed nets, numbered one way in each netlist, in the given orders."""
    def netlist(name, swap):
        text = (CASES / f"pcell_unnamed_{name}.cir").read_text()
        if swap:
            lines = text.replace("\n+", " +").splitlines()
            devices = [index for index, line in enumerate(lines) if line.startswith("M$")]
            first, last = devices[0], devices[-1]
            lines[first], lines[last] = lines[last], lines[first]
            text = "\n".join(lines).replace(" +", "\n+") + "\n"
        return pc.parse_netlist(text, name)
    return netlist("combined", swap_combined), netlist("fingers", swap_fingers)


@pytest.mark.parametrize("swap_fingers", [False, True], ids=["fingers_in_order", "fingers_swapped"])
@pytest.mark.parametrize("swap_combined", [False, True], ids=["combined_in_order", "combined_swapped"])
def test_unnamed_nets_pair_by_width(swap_combined, swap_fingers):
    combined, fingers = unnamed_pair(swap_combined, swap_fingers)
    found = pc.layout_devices(combined, fingers, "pc_pair")
    # a group is named by its first finger in netlist order
    drains = [({device.nets[0], device.nets[2]} - {"S"}).pop() for device in found]
    assert sorted(zip((pc.length_text(device.w) for device in found), (device.ng for device in found), drains)) \
        == [("2u", 2, "X$1.$6"), ("3u", 1, "X$1.$7")]


@pytest.mark.parametrize("swap_combined", [False, True], ids=["in_order", "swapped"])
def test_unnamed_nets_width_disagreement_fails(swap_combined):
    combined, fingers = unnamed_pair(swap_combined, False)
    for element in combined["pc_pair_array"].elements:
        if element.params["w"] > 2.5e-6:
            element.params["w"] += STEP
    with pytest.raises(CompareError, match="combines M\\$3 to w=3.005u, its 1 fingers add up to 3u"):
        pc.layout_devices(combined, fingers, "pc_pair")


def test_unnamed_nets_count_disagreement_fails():
    combined, fingers = unnamed_pair(False, False)
    del combined["pc_pair_array"].elements[0]
    with pytest.raises(CompareError, match="1 devices of the default extraction stand for the fingers of "
                                           "M\\$1, M\\$3, 2 were expected"):
        pc.layout_devices(combined, fingers, "pc_pair")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(CompareError, match="extracted netlist .*none_extracted.cir is missing"):
        pc.read_netlist(tmp_path / "none_extracted.cir")


def test_garbled_extraction_fails():
    with pytest.raises(CompareError, match="pcell_garbled.cir: subcircuit pc_array has no .ENDS"):
        pc.read_netlist(CASES / "pcell_garbled.cir")


@pytest.mark.parametrize("line, reason", [
    ("M$2 S G D sg13_hv_nmos L=0.45u W=1u", "M element with 3 terminals"),
    ("M$2 S G D \\$6 sg13_hv_nmos L=0.45u W=1x", "parameter 'W=1x' not understood"),
    ("M$2 S G D \\$6 sg13_hv_nmos L=0.45u W", "parameter 'W' not understood"),
    ("Q$1 C B E S npn13G2 we=0.07u", "element not understood"),
    ("X$1 S D pc_array m=2", "subcircuit call not understood"),
    (".ENDS pc_other", "misplaced .ENDS"),
])
def test_unparsed_line_fails(line, reason):
    text = f".SUBCKT pc_array S D G \\$6\n{line}\n.ENDS pc_array\n"
    with pytest.raises(CompareError, match=re.escape(f"case:2: {reason}")):
        pc.parse_netlist(text, "case")


def test_device_without_compared_parameter_fails():
    text = texts()
    text["layout_fingers"] = text["layout_fingers"].replace("L=0.45u W=1u AS=0.19p", "L=0.45u AS=0.19p")
    with pytest.raises(CompareError, match="M\\$3 \\(sg13_hv_nmos\\) has no w"):
        run_compare(text)


def test_multiplied_device_fails():
    text = texts()
    text["twins"] = text["twins"].replace("l=2u ps=0u b=0 m=1", "l=2u ps=0u b=0 m=2")
    with pytest.raises(CompareError, match="R\\$1 \\(rppd\\) has m=2"):
        run_compare(text)


@pytest.mark.parametrize("text, metres", [("0.45u", "4.5e-7"), ("2.145u", "2.145e-6"), ("20p", "2e-11"),
                                          ("1meg", "1e6"), ("0", "0"), ("1e-6", "1e-6")])
def test_values(text, metres):
    assert pc.parse_value(text) == Decimal(metres)


@pytest.mark.parametrize("text", ["abc", "1x", "", "u"])
def test_garbled_value_fails(text):
    with pytest.raises(CompareError, match="is not a SPICE number"):
        pc.parse_value(text)


# the kit's PCell traps, each at its edge
@pytest.mark.parametrize("pcell, drawn, broken", [
    ("nmosHV", {"w": "0.285u", "ng": "1"}, True),
    ("nmosHV", {"w": "0.29u", "ng": "1"}, False),
    ("pmosHV", {"w": "0.57u", "ng": "2"}, True),
    ("nmosHV", {"w": "0.305u", "ng": "1"}, False),
    ("rppd", {"b": "0", "ps": "0.4u", "NumberOfSegments": 1}, True),
    ("rppd", {"b": "2", "ps": "0.4u", "NumberOfSegments": 1}, True),
    ("rppd", {"b": "0", "ps": "0.395u", "NumberOfSegments": 1}, False),
    ("rppd", {"b": "1", "ps": "0.4u", "NumberOfSegments": 1}, False),
    ("rppd", {"b": "0", "ps": "0.18u", "NumberOfSegments": 2}, True),
    ("rppd", {"b": "0", "NumberOfSegments": 1}, True),
])
def test_kit_traps(pcell, drawn, broken):
    assert (pc.kit_trap(pcell, drawn) is not None) == broken


def test_drawn_twins_are_checked():
    spec = pc.twin_spec("t", pc.flatten(demo_circuit()))
    report = [{"cell": twin["cell"], "pcell": twin["pcell"], "empty": False,
               "drawn": dict(twin["params"], ps="0.18u", NumberOfSegments=1)} for twin in spec["twins"]]
    assert pc.check_drawn(spec, report) == []
    report[0]["empty"] = True
    report[1]["drawn"]["w"] = "6u"
    del report[4]
    problems = pc.check_drawn(spec, report)
    assert problems == ["twin of R1: rppd drew nothing for {'w': '0.5u', 'l': '2u', 'b': '0'}",
                        "twin of C1: cmim took {'w': '6u'} for {'w': '5u', 'l': '4u'}",
                        "twin of X1.DUMMYR was not drawn"]


# run failures

def test_each_drawing_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    seen = {}

    def fake_run(command, cwd, env, **options):
        seen.update(env)
        return subprocess.CompletedProcess(command, 1, stdout="stopped\n")

    monkeypatch.setattr(pc.subprocess, "run", fake_run)
    with pytest.raises(CompareError, match="drawing the twins failed with exit 1"):
        pc.draw_twins(pc.twin_spec("t", pc.flatten(demo_circuit())), tmp_path / "draw")
    assert seen["TMPDIR"] == str((tmp_path / "draw" / "tmp").resolve())
    assert (tmp_path / "draw" / "tmp").is_dir()


def test_missing_kit_fails(tmp_path, monkeypatch):
    spec = pc.twin_spec("t", pc.flatten(demo_circuit()))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CompareError, match="PDK_ROOT is not set"):
        pc.draw_twins(spec, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CompareError, match="kit KLayout folder missing"):
        pc.draw_twins(spec, tmp_path)


def test_command_line_refuses_unknown_cell(capsys):
    assert pc.main(["--run", "unused", "keep_no_such_cell"]) == 2
    assert "unknown cell keep_no_such_cell" in capsys.readouterr().err


def test_command_line_fails_on_missing_layout(tmp_path, capsys):
    assert pc.main(["--gds", str(tmp_path / "gds"), "--run", str(tmp_path / "run"), "keep_nmos_demo"]) == 1
    output = capsys.readouterr().out
    assert "keep_nmos_demo FAIL: layout" in output and "is missing" in output
    assert "1 cells in" in output and "1 failed" in output
    # the failure is repeated just above the count line
    tail = output.strip().splitlines()[-2]
    assert tail.startswith("failed: keep_nmos_demo FAIL: layout")


# real runs of KLayout and the kit deck

def test_kit_draws_passive_and_pmos_twins(tmp_path):
    ours = [pc.Device("R1", "rppd", [], Decimal("0.5e-6"), Decimal("12.5e-6")),
            pc.Device("C1", "cap_cmim", [], Decimal("7.2e-6"), Decimal("6.1e-6")),
            pc.Device("M1", "sg13_hv_pmos", [], Decimal("2.145e-6"), Decimal("0.405e-6"), 3)]
    spec = pc.twin_spec("kit_twins", ours)
    gds, problems = pc.draw_twins(spec, tmp_path / "draw")
    assert problems == []
    kit_python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    assert not list(kit_python.rglob("__pycache__"))
    netlist = pc.read_netlist(kit_lvs.extract(gds, spec["top"], tmp_path / "extract"))
    twins, extra = pc.twin_devices(netlist, spec, {device.path: device.model for device in ours})
    assert extra == []
    for device in ours:
        twin = twins[device.path]
        assert (twin.model, twin.w, twin.l, twin.ng) == (device.model, device.w, device.l, device.ng)


def test_kit_script_refuses_an_undeclared_parameter(tmp_path):
    spec = {"top": "t", "twins": [{"cell": "twin1_R1", "device": "R1", "pcell": "rppd",
                                   "params": {"w": "0.5u", "l": "2u", "bends": "0"}}]}
    with pytest.raises(CompareError, match="rppd declares no parameter bends"):
        pc.draw_twins(spec, tmp_path)


def test_built_cell_matches_its_twins(tmp_path):
    circuit, layout = cells()["keep_nmos_demo"]()
    layout.write(tmp_path / "keep_nmos_demo.gds")
    report = pc.run_cell("keep_nmos_demo", pc.flatten(circuit), tmp_path, tmp_path / "run")
    assert report.failures == 0, report.lines
    assert report.lines == [
        "keep_nmos_demo X1.M1 sg13_hv_nmos w 2u/2u l 0.45u/0.45u ng 2/2 match",
        "keep_nmos_demo X1.DUMMYL sg13_hv_nmos w 1u/1u l 0.45u/0.45u ng 1/1 match",
        "keep_nmos_demo X1.DUMMYR sg13_hv_nmos w 1u/1u l 0.45u/0.45u ng 1/1 match",
    ]
