import re

import pytest

from keep.sim import spice

import run
import timing
from run import StudyError

PORTS = ["VDDK", "VDD", "VSS", "RST", "Q"]
NETLIST = "/cells/keep_bit.spice"


@pytest.fixture(scope="module")
def bench():
    return run.read_bench()


def deck_lines(text):
    return [line.strip() for line in text.splitlines()]


def starting(lines, prefix):
    return [line for line in lines if line.split()[:1] == [prefix]]


# four-bit deck

def test_four_bit_deck_holds_exactly_four_instances(bench):
    text, tstop, reads = timing.transient_deck(bench, NETLIST, PORTS, 4, 1.32)
    lines = deck_lines(text)
    bits = [line for line in lines if line.lower().startswith("xbit")]
    assert bits == [f"xbit{bit} ring ring 0 rst q{bit} keep_bit" for bit in range(1, 5)]
    assert starting(lines, "xbit") == []
    assert tstop == pytest.approx(21.5e-6)
    assert list(reads) == ["q_start", "q_late", "q_final"]


def test_four_bit_deck_keeps_the_step_marks_and_tran_line(bench):
    text = timing.transient_deck(bench, NETLIST, PORTS, 4, 1.08)[0]
    _, circuit, control = spice.bench_parts(bench)
    lines = deck_lines(text)
    assert starting(lines, "vmark") == [spice.only_line(circuit, "vmark").strip()]
    assert starting(lines, "tran") == [" ".join(timing.bench_tran(control))]
    assert ".param va = 1.08" in lines
    assert f"stop after {timing.STEP_LIMIT}" in lines
    assert "meas tran q4_late find v(q4) at=18u" in lines
    assert not any(line.startswith("alterparam") for line in lines)


def test_ports_are_placed_in_subckt_order():
    assert timing.instances(["Q", "RST", "VSS", "VDD", "VDDK"], 2) == [
        "xbit1 q1 rst 0 ring ring keep_bit", "xbit2 q2 rst 0 ring ring keep_bit"]


@pytest.mark.parametrize("ports", [["VDDK", "VDD", "VSS", "RST"], ["VDDK", "VDD", "VSS", "RST", "Q", "OUT"],
                                   ["VDDK", "VDDK", "VSS", "RST", "Q"]])
def test_wrong_ports_fail(ports):
    with pytest.raises(StudyError, match="must be VDDK, VDD, VSS, RST and Q"):
        timing.instances(ports, 4)


def test_bench_without_xbit_line_fails(bench):
    text = "\n".join(line for line in bench.splitlines() if not line.startswith("xbit")) + "\n"
    with pytest.raises(spice.SpiceError, match="exactly one 'xbit' line, found 0"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


def test_bench_with_two_xbit_lines_fails(bench):
    line = "xbit ring ring 0 rst q keep_bit"
    text = bench.replace(line, f"{line}\n{line}")
    with pytest.raises(spice.SpiceError, match="found 2"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


def test_bench_without_va_parameter_fails(bench):
    text = bench.replace(".param va = 1", "* no va")
    with pytest.raises(spice.SpiceError, match=r"'.param va' line, found 0"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


def test_bench_without_tran_line_fails(bench):
    text = re.sub(r"^\s*tran .*$", "* no tran", bench, flags=re.MULTILINE)
    with pytest.raises(StudyError, match="exactly one tran line, found 0"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


def test_bench_without_late_read_fails(bench):
    text = bench.replace("meas tran q_late find v(q) at=18u", "* no read")
    with pytest.raises(StudyError, match="must read exactly"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


# power-up deck

def test_power_up_deck_rides_the_ring_on_the_ramp(bench):
    text, tstop, reads = timing.power_up_deck(bench, NETLIST, PORTS, 1.92, 5e-6)
    lines = deck_lines(text)
    assert len([line for line in lines if line.startswith("xbit")]) == 4
    assert "vsupply supply 0 pwl(0 0 0.001 {vdd})" in lines
    assert "vring ring supply sin(0 {va} 50meg {ring_start} 2.62e7)" in lines
    assert "vrst rst 0 pwl(0 0 0.001 {vdd} 0.00101 {vdd} 0.00101001 0)" in lines
    assert ".param ring_start = 0.001035" in lines
    assert len(starting(lines, "vmark")) == 1
    assert "tran 0.1n 0.00105 0 5e-06" in lines
    assert tstop == pytest.approx(1.05e-3)
    assert reads == {"q_before": "0.001035", "q_after": "0.00105"}


def test_power_up_needs_the_bench_ring_form():
    with pytest.raises(StudyError, match="must be 'vring ring 0 sin"):
        timing.riding_ring("vring ring 0 pwl(0 3.3 1u 3.3)")


# numbers and printed values

def test_analysis_time_is_read_from_the_log():
    log = "time_points = 4.4e+03\nTransient analysis time = 1.44436\n\nngspice-45 done\n"
    assert timing.analysis_seconds(log, "folder") == pytest.approx(1.44436)


@pytest.mark.parametrize("log, message", [
    ("ngspice-45 done\n", "0 times"),
    ("Transient analysis time = 1.2\nTransient analysis time = 1.3\n", "2 times"),
    ("Transient analysis time = fast\n", "not a number"),
    ("Transient analysis time = nan\n", "not a time"),
    ("Transient analysis time = \n", "not a number"),
])
def test_missing_or_garbled_analysis_time_fails(log, message):
    with pytest.raises(StudyError, match=message):
        timing.analysis_seconds(log, "folder")


def test_run_stopped_early_fails():
    timing.finished({"time_end": 21.5e-6, "time_points": 4438.0}, 21.5e-6, "folder")
    with pytest.raises(StudyError, match="stopped at"):
        timing.finished({"time_end": 12e-6, "time_points": 200001.0}, 21.5e-6, "folder")


def test_fractional_time_points_fail():
    with pytest.raises(StudyError, match="time points"):
        timing.finished({"time_end": 21.5e-6, "time_points": 12.5}, 21.5e-6, "folder")


def test_read_states_per_bit():
    values = {"q1_late": 3.3, "q2_late": 0.0, "q3_late": 1.6, "q4_late": 2.7}
    assert timing.states(values, {"q_late": "18u"}, 4, 3.3) == {"q_late": ["set", "clear", "between", "set"]}


def test_every_read_of_every_bit_must_be_printed():
    reads = {"q_start": "3u", "q_late": "18u"}
    names = timing.printed_names(reads, 2)
    assert names == ["time_points", "time_end", "q1_start", "q1_late", "q2_start", "q2_late"]
    stdout = "time_points = 4.4e+03\ntime_end = 2.15e-05\nq1_start = 0\nq1_late = 3.3\nq2_start = 0\n"
    with pytest.raises(spice.SpiceError, match="no value for 'q2_late'"):
        spice.parse(stdout, "", 0, names, "folder")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(stdout + "q2_late = high\n", "", 0, names, "folder")


def test_mos_count_reads_only_mos():
    netlist = ("X0 a b VSS rppd l=38.5u w=0.5u\nX1 Q outb VDD VDD sg13_hv_pmos w=2u l=0.4u\n"
               "X2 outb out VSS VSS sg13_hv_nmos w=0.3u l=0.45u\nX3 vx VSS cap_cmim l=18.2u w=18.2u\n")
    assert timing.mos_count(netlist) == 2
    with pytest.raises(StudyError, match="no sg13 MOS"):
        timing.mos_count("X0 a b VSS rppd l=38.5u w=0.5u\n")


# estimate

def test_estimate_scales_by_mos_count():
    rows = timing.estimate(2.0, 12)
    assert [row["mos"] for row in rows] == [48, 58, 68]
    assert rows[0]["run_seconds"] == pytest.approx(2.0 * 56)
    assert rows[1]["run_seconds"] == pytest.approx(2.0 * 58 / 48 * 56)
    assert rows[2]["against_bar"] == pytest.approx(2.0 * 68 / 48 * 56 / 60)


def test_estimate_at_the_bar():
    rows = timing.estimate(60 / 56, 12, startup=())
    assert rows == [{"mos": 48, "seconds_per_transient": pytest.approx(60 / 56), "run_seconds": pytest.approx(60.0),
                     "against_bar": pytest.approx(1.0)}]


@pytest.mark.parametrize("seconds", [0.0, -1.0, float("nan"), float("inf")])
def test_estimate_of_a_bad_time_fails(seconds):
    with pytest.raises(StudyError, match="must be positive"):
        timing.estimate(seconds, 12)


def test_bench_without_control_block_fails(bench):
    text = bench.replace(".control\n", "").replace(".endc\n", "")
    with pytest.raises(spice.SpiceError, match="'.control'"):
        timing.transient_deck(text, NETLIST, PORTS, 4, 1.32)


def test_solver_variants_edit_only_the_solver_and_the_amplitude(bench):
    _, circuit, control = spice.bench_parts(bench)
    same = timing.solver_variant(circuit, control, None)
    assert same == (circuit, control)
    klu_circuit, klu_control = timing.solver_variant(circuit, control, "klu")
    assert [line for line in klu_circuit if line.startswith(".option")] == [".option gmin=1e-15 abstol=1e-16 klu"]
    assert klu_control == control
    _, alter_control = timing.solver_variant(circuit, control, "klu_alter")
    assert not [line for line in alter_control if line.split()[:1] in (["reset"], ["alterparam"])]
    assert [line.strip() for line in alter_control if line.split()[:1] == ["alter"]] == [
        "alter @vring[sin] = [ $&supply $&va_now 50meg 3u 2.62e7 ]"]
    assert len(alter_control) == len(control) - 1


def test_unknown_solver_variant_fails(bench):
    _, circuit, control = spice.bench_parts(bench)
    with pytest.raises(StudyError, match="unknown solver variant"):
        timing.solver_variant(circuit, control, "sparse")
