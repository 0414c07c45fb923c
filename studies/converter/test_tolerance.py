import math

import pytest

import tolerance

CIRCUIT = ["vmark mark 0 pulse(0 1 {ring_start} 0.8n 0.8n 0.8n 3.2n 12)", "rmark mark 0 1meg",
           ".option gmin=1e-15 abstol=1e-16"]


def test_variant_changes_abstol_and_the_ring_marks_only():
    lines = tolerance.variant(CIRCUIT, "1e-12", "1n")
    assert lines == [tolerance.RINGS["1n"], "rmark mark 0 1meg", ".option gmin=1e-15 abstol=1e-12"]
    assert tolerance.variant(CIRCUIT, None, None) == CIRCUIT


@pytest.mark.parametrize("circuit, message", [
    ([CIRCUIT[0], ".option gmin=1e-15"], "gives no abstol"),
    (["vmark mark 0 pulse(0 1 3u 1n 1n 0 2n 5)", CIRCUIT[2]], "not the trip bench's train"),
    ([CIRCUIT[2]], "exactly one 'vmark' line")])
def test_variant_refuses_a_bench_it_cannot_read(circuit, message):
    with pytest.raises(Exception, match=message):
        tolerance.variant(circuit, "1e-12", None)


def test_unknown_ring_step_is_refused():
    with pytest.raises(tolerance.cost.StudyError, match="unknown ring step 2n"):
        tolerance.variant(CIRCUIT, None, "2n")


def run(trip, width=1.0077):
    low = trip / math.sqrt(width)
    return {"trip_pos": trip, "trip_pos_lo": low, "trip_pos_hi": low * width}


def test_moved_counts_intervals_both_ways():
    base = run(1.0)
    up, steps_up = tolerance.moved(base, run(1.0077), "pos")
    down, steps_down = tolerance.moved(base, run(1 / 1.0077), "pos")
    assert up == pytest.approx(0.77, abs=1e-6) and steps_up == pytest.approx(1.0)
    assert steps_down == pytest.approx(-1.0) and down < 0


def test_moved_refuses_a_bracket_that_is_no_interval():
    base = {"trip_pos": 1.0, "trip_pos_lo": 1.01, "trip_pos_hi": 0.99}
    with pytest.raises(tolerance.cost.StudyError, match="is no interval"):
        tolerance.moved(base, run(1.0), "pos")
    with pytest.raises(tolerance.cost.StudyError, match="must be positive"):
        tolerance.moved(run(1.0), {"trip_pos": 0.0}, "pos")
