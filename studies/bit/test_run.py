import math

import pytest

import run
from run import CORNERS, StudyError

SUPPLY = 3.3
TSTOP = 600e-9
EPSILON = 1e-6


def reading(**changes):
    values = dict(time_end=TSTOP, q_start=0.0, out_start=0.0, q_end=SUPPLY, out_end=SUPPLY)
    values.update(changes)
    return values


def state(**changes):
    return run.state(reading(**changes), SUPPLY, TSTOP, "folder")


# set and clear limits

def test_just_above_the_set_limit_reads_set():
    high = 0.9 * SUPPLY + EPSILON
    assert state(q_end=high, out_end=high) == "set"


@pytest.mark.parametrize("node", ["q_end", "out_end"])
def test_just_below_the_set_limit_is_an_error(node):
    with pytest.raises(StudyError, match="neither set nor clear"):
        state(**{node: 0.9 * SUPPLY - EPSILON})


def test_just_below_the_clear_limit_reads_clear():
    low = 0.1 * SUPPLY - EPSILON
    assert state(q_end=low, out_end=low) == "clear"


@pytest.mark.parametrize("node", ["q_end", "out_end"])
def test_just_above_the_clear_limit_is_an_error(node):
    values = {"q_end": 0.1 * SUPPLY - EPSILON, "out_end": 0.1 * SUPPLY - EPSILON, node: 0.1 * SUPPLY + EPSILON}
    with pytest.raises(StudyError, match="neither set nor clear"):
        state(**values)


@pytest.mark.parametrize("node", ["q_start", "out_start"])
def test_start_must_be_clear(node):
    assert state(**{node: 0.1 * SUPPLY - EPSILON}) == "set"
    with pytest.raises(StudyError, match="not clear at the start"):
        state(**{node: 0.1 * SUPPLY + EPSILON})


def test_run_that_stopped_early_is_an_error():
    with pytest.raises(StudyError, match="stopped at"):
        state(time_end=TSTOP * 0.99)


def test_missing_value_is_an_error():
    values = reading()
    del values["out_end"]
    with pytest.raises(StudyError, match="no value for out_end"):
        run.state(values, SUPPLY, TSTOP, "folder")


def test_value_that_is_not_a_number_is_an_error():
    with pytest.raises(StudyError, match="not a number"):
        state(q_end=math.nan)


# bisection

def threshold(level, calls):
    def decide(magnitude):
        calls.append(magnitude)
        return "set" if magnitude >= level else "clear"
    return decide


def test_bisection_finds_the_threshold_in_twelve_runs():
    calls = []
    result = run.bisect(threshold(1.789, calls))
    assert len(calls) == 12 and calls[:2] == [0.5, 6.0]
    assert result["outside"] is None and result["trip"] == 1.79
    assert result["low"] < 1.789 <= result["high"]
    assert result["high"] / result["low"] == pytest.approx(12 ** (1 / 1024))
    assert result["centre"] == pytest.approx(1.789, rel=2e-3)


def test_bracket_low_end_that_sets_is_reported_below():
    calls = []
    result = run.bisect(threshold(0.3, calls))
    assert calls == [0.5]
    assert result["trip"] is None and result["outside"] == "below"


def test_bracket_high_end_that_stays_clear_is_reported_above():
    calls = []
    result = run.bisect(threshold(7.0, calls))
    assert calls == [0.5, 6.0]
    assert result["trip"] is None and result["outside"] == "above"


# choice of sizing

def trips(typical_pos, typical_neg, worst):
    """Seven corners with every deviation at most worst per cent, and exactly worst at ff_hot."""
    result = {}
    for corner in CORNERS:
        share = worst / 100 if corner == "ff_hot" else 0.0
        result[(corner, "pos")] = typical_pos * (1 + share)
        result[(corner, "neg")] = typical_neg * (1 - share)
    return result


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_lower_trip_outside_the_limit_loses_to_a_higher_one_inside(order):
    candidates = {"low": trips(1.5, 1.3, 16.0), "high": trips(1.8, 1.5, 10.0)}
    assert run.choose({name: candidates[name] for name in order})[0] == "high"


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_lowest_trip_wins_when_both_are_inside(order):
    candidates = {"low": trips(1.5, 1.3, 14.9), "high": trips(1.8, 1.5, 5.0)}
    assert run.choose({name: candidates[name] for name in order})[0] == "low"


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_smallest_spread_wins_when_none_is_inside(order):
    candidates = {"wide": trips(1.5, 1.3, 25.0), "narrow": trips(1.8, 1.5, 16.0)}
    chosen, reason = run.choose({name: candidates[name] for name in order})
    assert chosen == "narrow" and "smallest spread" in reason


def test_trip_outside_the_bracket_is_never_inside_the_limit():
    missing = trips(1.2, 1.0, 1.0)
    missing[("ss_cold", "neg")] = None
    assert run.spread(missing) == math.inf
    assert run.choose({"missing": missing, "other": trips(1.8, 1.5, 12.0)})[0] == "other"
    assert run.choose({"missing": missing})[0] is None


def test_choice_needs_every_corner_and_polarity():
    incomplete = trips(1.5, 1.3, 5.0)
    del incomplete[("fs", "neg")]
    with pytest.raises(StudyError, match="lacks"):
        run.choose({"incomplete": incomplete})


def test_deviation_is_against_tt_of_the_same_polarity():
    deviation = run.deviations(trips(2.0, 1.0, 10.0))
    assert deviation[("ff_hot", "pos")] == pytest.approx(10.0)
    assert deviation[("ff_hot", "neg")] == pytest.approx(-10.0)
    assert deviation[("tt", "neg")] == 0.0


# weak MPD and clamp

def test_weak_mpd_flags():
    assert run.weak_mpd_flags({"centre": 2.0, "outside": None}, 1.6) == (False, False)
    assert run.weak_mpd_flags({"centre": 2.1, "outside": None}, 1.6) == (True, False)
    assert run.weak_mpd_flags({"centre": 2.6, "outside": None}, 1.6) == (True, True)
    assert run.weak_mpd_flags({"centre": 0.9, "outside": None}, 1.6) == (False, True)
    assert run.weak_mpd_flags({"centre": None, "outside": "above"}, 1.6) == (True, True)
    assert run.weak_mpd_flags({"centre": None, "outside": "below"}, 1.6) == (False, True)


def test_clamp_voltage():
    assert run.clamp_voltage(1.6) == pytest.approx(3.63 + 0.88 * 1.25 * 8.0)


# netlist ports

def test_source_places_the_ports_in_subckt_order():
    text = "* extracted\n.SUBCKT keep_bit Q RST\n+ VSS vddk\n+ VDD params: w=1\nR1 Q RST 1\n.ENDS\n"
    source = run.Source("extracted", text, "keep_bit")
    assert source.instance() == "xbit q rst vss ring ring keep_bit"


def test_unknown_or_missing_port_is_an_error():
    with pytest.raises(StudyError, match="missing \\['RST'\\], unknown \\['SUB'\\]"):
        run.Source("extracted", ".subckt keep_bit VDDK VDD VSS SUB Q\n.ends\n", "keep_bit")
