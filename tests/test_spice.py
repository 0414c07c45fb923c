"""Corner table, numbers, bench editing and job running of keep.sim.spice, which the studies share."""

import threading
import tomllib
from pathlib import Path

import pytest

from keep.sim import spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "converter.limits.toml"


# corners

def test_five_corners_are_the_specifications():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    assert [corner["name"] for corner in corners] == list(spice.CORNERS)[:5]
    for corner in corners:
        ours = spice.CORNERS[corner["name"]]
        assert ours.mos == f"mos_{corner['process']}"
        assert (ours.supply, ours.temperature) == (corner["vdd"], corner["temp"])
        assert ours.res == f"res_{corner.get('res', 'typ')}" and ours.cap == f"cap_{corner.get('cap', 'typ')}"


def test_corner_lines():
    assert spice.corner_lines("ss_cold") == [".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                                             ".lib cornerCAP.lib cap_wcs", ".temp -40", ".option seed=1",
                                             ".param vdd=2.97"]


def test_corner_deck_is_the_deck_at_the_corners_sections():
    assert spice.corner_deck("t", "R1 a 0 1", ["op"], "ff_hot") == spice.deck(
        "t", "R1 a 0 1", ["op"], ("mos_ff", "res_bcs", "cap_bcs"), 125)


def test_corner_bench_deck_includes_the_cell_after_the_corner():
    text = spice.corner_bench_deck("bench", "/cells/x.spice", "tt", ["R1 a 0 1", "* $ROOT/x"], ["op"], "/root")
    lines = text.splitlines()
    assert lines[:8] == ["bench", ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
                         ".lib cornerCAP.lib cap_typ", ".temp 27", ".option seed=1", ".param vdd=3.3",
                         ".include /cells/x.spice"]
    assert "* /root/x" in lines


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner nokit; known are tt, ss_cold"):
        spice.corner_lines("nokit")


# numbers

@pytest.mark.parametrize("text, value", [("21.5u", 21.5e-6), ("0.1n", 0.1e-9), ("1meg", 1e6), ("3", 3.0),
                                         ("2.62e7", 2.62e7), ("1.20", 1.2), ("20ns", 20e-9), ("-4m", -4e-3)])
def test_scaled_number(text, value):
    assert spice.scaled(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1..2", "abc", "{vdd}"])
def test_garbled_scaled_number_fails(text):
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        spice.scaled(text)


def test_plain_number():
    assert spice.number(" 1.25e-3 ", "trip") == 1.25e-3


@pytest.mark.parametrize("text, message", [("1.2.3", "trip is not a number: '1.2.3'"),
                                           ("1u", "trip is not a number"), ("nan", "trip is not finite"),
                                           ("-inf", "trip is not finite")])
def test_garbled_plain_number_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.number(text, "trip")
    with pytest.raises(spice.SpiceError, match=r"\(see run/ngspice.log\)"):
        spice.number(text, "trip", "run/ngspice.log")


# bench editing

LINES = ["vring ring 0 sin(3.3 1 50meg 3u 2.62e7)", ".param va = 1.2", ".param ring_start = 3u", "xbit a b keep_bit"]


def test_only_line_and_replace_line():
    assert spice.only_line(LINES, "xbit") == "xbit a b keep_bit"
    replaced = spice.replace_line(LINES, "xbit", ["xbit1 a keep_bit", "xbit2 b keep_bit"])
    assert replaced[-2:] == ["xbit1 a keep_bit", "xbit2 b keep_bit"] and replaced[:3] == LINES[:3]
    assert spice.replace_line(LINES, "vring", "* gone")[0] == "* gone"


@pytest.mark.parametrize("lines, found", [(LINES[:3], 0), (LINES + ["xbit c d keep_bit"], 2)])
def test_missing_or_repeated_line_fails(lines, found):
    for edit in (lambda: spice.only_line(lines, "xbit"), lambda: spice.replace_line(lines, "xbit", "x")):
        with pytest.raises(spice.SpiceError, match=f"exactly one 'xbit' line, found {found}"):
            edit()


def test_parameters_are_read_and_set():
    assert spice.param_text(LINES, "ring_start") == "3u"
    assert spice.set_param(LINES, "va", 0.987654321)[1] == ".param va = 0.987654"


@pytest.mark.parametrize("lines, message", [(LINES[2:], "'.param va' line, found 0"),
                                            (LINES + [".PARAM va = 2"], "'.param va' line, found 2")])
def test_missing_or_repeated_parameter_fails(lines, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.set_param(lines, "va", 1.0)
    with pytest.raises(spice.SpiceError, match=message):
        spice.param_text(lines, "va")


def test_garbled_parameter_fails():
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        spice.param_text([".param va = {vdd}"], "va")


# netlist ports

def test_ports_are_read_from_the_subckt_line_with_continuations():
    text = "* extracted\n.SUBCKT keep_bit Q RST\n+ VSS vddk\n+ VDD params: w=1\nR1 Q RST 1\n.ENDS\n"
    assert spice.subckt_ports(text, "keep_bit") == ["Q", "RST", "VSS", "vddk", "VDD"]


@pytest.mark.parametrize("text, message", [(".subckt other A\n.ends\n", "no .subckt keep_bit"),
                                           (".subckt keep_bit A\n.ends\n.subckt keep_bit A\n.ends\n", "2 times"),
                                           (".subckt keep_bit params: w=1\n.ends\n", "has no ports")])
def test_missing_repeated_or_empty_subckt_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.subckt_ports(text, "keep_bit")


# jobs

def test_timed_run_adds_the_wall_time(tmp_path):
    text = spice.deck("divider", "V1 in 0 dc 1\nR1 in out 1k\nR2 out 0 1k", ["op", "print v(out)"])
    values = spice.timed_run(text, tmp_path, ["v(out)"], kit=False)
    assert values["v(out)"] == pytest.approx(0.5)
    assert 0 < values["seconds"] < 600


def test_run_all_keeps_the_order_of_the_tasks():
    def task(value, wait):
        def work():
            threading.Event().wait(wait)
            return value
        return work
    assert spice.run_all([task(1, 0.05), task(2, 0), task(3, 0.02)], 2) == [1, 2, 3]


def test_run_all_raises_the_first_failure_and_cancels_the_rest():
    started = []

    def fail():
        raise spice.SpiceError("job 0 failed")

    def later(index):
        def work():
            started.append(index)
            threading.Event().wait(0.05)
            return index
        return work
    with pytest.raises(spice.SpiceError, match="job 0 failed"):
        spice.run_all([fail] + [later(index) for index in range(1, 50)], 1)
    assert len(started) < 49


def test_a_transient_that_stops_early_fails():
    stdout = ("doAnalyses: TRAN:  Timestep too small; time = 1.06e-05, timestep = 2.5e-19: trouble with node \"n1\"\n"
              "tran simulation(s) aborted\nq = 3.3\n")
    with pytest.raises(spice.SpiceError, match="aborted"):
        spice.parse(stdout, "", 0, ["q"], "folder")
    assert spice.parse("q = 3.3\n", "", 0, ["q"], "folder") == {"q": 3.3}


def test_run_reads_the_spiceinit_of_userinit(tmp_path):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("echo init_read = 1\n")
    deck = "init\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "run", ["init_read"], kit=False, userinit=init) == {"init_read": 1.0}


def test_run_without_a_spiceinit_in_userinit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .spiceinit in"):
        spice.run("empty\n.end\n", tmp_path / "run", [], kit=False, userinit=tmp_path)
