import math

import pytest

import cost

RUSAGE_LOG = """Total iterations = 1700
Transient iterations = 1684
Circuit Equations = 2046
Transient timepoints = 420
Accepted timepoints = 385
Rejected timepoints = 35
Transient analysis time = 1.231
"""

THRESHOLDS = {(1, 1): 1.3, (2, 1): 2.2, (3, 1): 3.6, (4, 1): 6.0,
              (1, -1): 1.7, (2, -1): 2.8, (3, -1): 4.7, (4, -1): 7.7}


def reads(start, late, final):
    return {"start": start, "late": late, "final": final}


# rusage

def test_rusage_reads_every_line():
    found = cost.rusage(RUSAGE_LOG)
    assert found == {"total": 1700, "transient": 1684, "points": 385, "rejected": 35, "equations": 2046,
                     "analysis": 1.231}


def test_rusage_missing_line_fails():
    with pytest.raises(cost.StudyError, match="'Accepted timepoints' 0 times"):
        cost.rusage(RUSAGE_LOG.replace("Accepted timepoints = 385\n", ""))


def test_rusage_twice_printed_line_fails():
    with pytest.raises(cost.StudyError, match="'Total iterations' 2 times"):
        cost.rusage(RUSAGE_LOG + "Total iterations = 1800\n")


def test_rusage_garbled_number_fails():
    with pytest.raises(cost.spice.SpiceError, match="not a number"):
        cost.rusage(RUSAGE_LOG.replace("= 1.231", "= 1.2.31"))


def test_rusage_more_transient_than_total_iterations_fails():
    with pytest.raises(cost.StudyError, match="exceed"):
        cost.rusage(RUSAGE_LOG.replace("Total iterations = 1700", "Total iterations = 1683"))


def test_fallbacks_and_stops_are_read():
    log = "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
    assert cost.fallbacks(log) == ["dynamic gmin stepping", "Transient op started"]
    assert cost.fallbacks("Total iterations = 16\n") == []
    assert cost.stopped("doAnalyses: TRAN:  Timestep too small; time = 7.2e-07, timestep = 1e-18") == 7.2e-07
    assert cost.stopped(RUSAGE_LOG) is None


# the budget

def test_budget_just_met_and_just_missed():
    assert cost.verdict(1.0) == "met"
    assert cost.verdict(1.0001) == "over"
    assert cost.verdict(0.9999) == "met"


@pytest.mark.parametrize("seconds", [0, -1.0, math.nan, math.inf, "1.2"])
def test_budget_refuses_what_is_no_time(seconds):
    with pytest.raises(cost.StudyError, match="is not a time"):
        cost.verdict(seconds)


# codes

def test_expected_code_between_two_thresholds():
    assert cost.expected(THRESHOLDS, 2.5) == ["set", "set", "clear", "clear"]
    assert cost.expected(THRESHOLDS, -6.0) == ["set", "set", "set", "clear"]
    # just past a threshold sets that bit, just short of it does not
    assert cost.expected(THRESHOLDS, 3.6001) == ["set", "set", "set", "clear"]
    assert cost.expected(THRESHOLDS, 3.5999) == ["set", "set", "clear", "clear"]


def test_amplitude_is_the_geometric_mean_with_the_sign():
    assert cost.amplitude(THRESHOLDS, 1, 2) == pytest.approx(math.sqrt(2.2 * 3.6))
    assert cost.amplitude(THRESHOLDS, -1, 3) == pytest.approx(-math.sqrt(4.7 * 7.7))
    with pytest.raises(cost.StudyError, match="below must be 1 to 3"):
        cost.amplitude(THRESHOLDS, 1, 4)


def test_right_code_and_each_kind_of_wrong_read():
    supply = 3.3
    clear, set_ = [0.0] * 4, [3.3, 3.3, 0.0, 0.0]
    code = ["set", "set", "clear", "clear"]
    assert cost.right(reads(clear, set_, clear), supply, code)
    # a bit set before the ring, a bit left set after the final CLEAR, a wrong late code
    assert not cost.right(reads([0.0, 3.3, 0.0, 0.0], set_, clear), supply, code)
    assert not cost.right(reads(clear, set_, [0.0, 0.0, 0.0, 3.3]), supply, code)
    assert not cost.right(reads(clear, [3.3, 3.3, 3.3, 0.0], clear), supply, code)
    # a read between the levels is neither set nor clear
    assert not cost.right(reads(clear, [3.3, 1.65, 0.0, 0.0], clear), supply, code)


def test_read_levels_just_past_each_share():
    assert cost.level(0.8 * 3.3 + 1e-6, 3.3) == "set"
    assert cost.level(0.8 * 3.3 - 1e-6, 3.3) == "between"
    assert cost.level(0.2 * 3.3 - 1e-6, 3.3) == "clear"
    assert cost.level(0.2 * 3.3 + 1e-6, 3.3) == "between"
    with pytest.raises(cost.StudyError, match="not a number"):
        cost.level(math.nan, 3.3)


def test_read_with_a_bit_missing_fails():
    with pytest.raises(cost.StudyError, match="holds 3 bits"):
        cost.right(reads([0.0] * 4, [0.0] * 3, [0.0] * 4), 3.3, ["clear"] * 4)


# the deck

def test_deck_holds_the_converter_and_the_setting(tmp_path):
    netlists = [tmp_path / f"{cell}.spice" for cell in cost.CELLS]
    text, stop = cost.deck(netlists, "tt", "nodeset_1u_ring1n_clear50n", 2.8)
    lines = text.splitlines()
    assert stop == pytest.approx(cost.STOP)
    assert [line for line in lines if line.startswith("xsu ")] == ["xsu vdd 0 clear rst keep_startup"]
    assert sum(line.startswith("xb") for line in lines) == 4
    assert sum(line.startswith("xf") for line in lines) == 4
    assert any(line.startswith(".nodeset ") and "v(xsu.x)=0.570" in line for line in lines)
    assert f"tran 0.1n {cost.STOP:.6g} 0 1e-06" in lines
    assert not any(" uic" in line for line in lines)


def test_deck_from_zero_volts_has_no_nodeset_and_a_later_ring(tmp_path):
    netlists = [tmp_path / f"{cell}.spice" for cell in cost.CELLS]
    text, stop = cost.deck(netlists, "tt", "uic_500n", -6.0)
    assert ".nodeset" not in text
    assert stop == pytest.approx(cost.STOP + cost.POWER_UP_SHIFT)
    assert f"sin(0 -6 5e+07 {cost.RING + cost.POWER_UP_SHIFT:.6g} 2.62e+07)" in text


def test_nodesets_take_the_nearest_temperature():
    cold = cost.nodesets("ss_cold")[0]
    hot = cost.nodesets("ff_hot")[0]
    assert "v(xsu.x)=0.670" in cold and "v(xsu.x)=0.440" in hot
    assert "v(xsu.vdds)=2.970" in cold and "v(xsu.vdds)=3.630" in hot


def test_unknown_setting_and_corner_are_refused(tmp_path):
    with pytest.raises(cost.StudyError, match="unknown setting"):
        cost.deck([], "tt", "op_2u", 1.0)
    with pytest.raises(cost.spice.SpiceError, match="unknown corner"):
        cost.deck([], "nokit_corner", "op_100n", 1.0)


def test_device_counts_of_a_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("X0 a b VSS rppd l=38.5u w=0.5u\nX1 d g s b sg13_hv_nmos w=1u l=1u\n"
                    "X2 d g s b sg13_hv_pmos w=1u l=1u\nCw0 a b 1f\n")
    assert cost.devices(path) == (1, 2)


# the diagnostic with ideal resistors

def test_ideal_resistor_by_hand():
    text = cost.ideal_resistors("* cell\nX3 a b VSS rppd l=192.5u w=0.5u\nX4 d g s b sg13_hv_nmos w=1u l=1u\n")
    lines = text.splitlines()
    assert lines[0] == "* cell" and lines[2].startswith("X4 ")
    name, a, b, value = lines[1].split()
    assert (name, a, b) == ("RX3", "a", "b")
    # 260 ohm/sq over 192.5 / 0.506 squares and 70 ohm at each head
    assert float(value) == pytest.approx(260 * 192.5 / 0.506 + 140, rel=1e-5)


@pytest.mark.parametrize("line, message", [("X1 a b VSS rppd l=1u", "l and w only"),
                                           ("X1 a b VSS rppd l=0u w=0.5u", "no positive size"),
                                           ("X1 a rppd", "not understood"),
                                           ("X1 a b VSS sg13_hv_nmos w=1u l=1u", "no rppd")])
def test_ideal_resistor_refuses_what_it_cannot_read(line, message):
    with pytest.raises(cost.StudyError, match=message):
        cost.ideal_resistors(line + "\n")


def test_sweep_covers_every_bracket_and_near_reads_are_not_judged():
    amplitudes = cost.sweep(THRESHOLDS)
    assert len(amplitudes) == 4 * 2 * 3
    assert amplitudes[:3] == pytest.approx([0.78, 1.3, 2.08])
    assert amplitudes[3:6] == pytest.approx([-1.02, -1.7, -2.72])
    # 4.9 % from T3 is near, 5.1 % is not; the sign picks the polarity
    assert cost.near(THRESHOLDS, 3.6 * 1.049)
    assert not cost.near(THRESHOLDS, 3.6 * 1.051)
    assert cost.near(THRESHOLDS, -4.7 * 0.951)
    assert not cost.near(THRESHOLDS, -3.6)
