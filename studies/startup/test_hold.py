import pytest

from keep.sim.hand import MismatchError, hold_time, rail_lag
import hold

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_hand_release_at_tt():
    lag, held, release = hold.hand_release()
    # RT 2.0558 Mohm (21 segments of 0.5/192.5 um) and CT 6.154 pF give 12.65 us, ln 2 of it
    # 8.77 us; the rail (97.9 kohm, 9.09 pF) lags 0.266 us
    assert held == pytest.approx(8.7695e-6, rel=1e-3)
    assert lag == pytest.approx(0.266e-6, rel=1e-2)
    assert release == pytest.approx(lag + held)


def test_rail_lag_and_hold_by_formula():
    # a level reached long after the ramp: the lag tends to tau ln(supply / (supply - level)) less half the ramp
    assert rail_lag(1e-9, 1e-6, 1.0, 0.5) == pytest.approx(1e-6 * 0.6931 - 0.5e-9, rel=1e-3)
    # a level passed during a slow ramp comes out negative
    assert rail_lag(1e-3, 1e-6, 3.3, 1.83) < 0
    assert hold_time(1e6, 1e-12, 3.3, 3.3 / 2) == pytest.approx(0.6931e-6, rel=1e-3)


@pytest.mark.parametrize("call", [lambda: hold_time(0, 1e-12, 3.3, 1.0), lambda: hold_time(1e6, 1e-12, 3.3, 3.3),
                                  lambda: rail_lag(1e-6, 1e-6, 3.3, 3.4), lambda: rail_lag(1e-6, -1, 3.3, 1.0),
                                  lambda: hold_time(1e6, float("nan"), 3.3, 1.0)])
def test_bad_hand_input_fails(call):
    with pytest.raises(MismatchError):
        call()


@pytest.mark.parametrize("bench, fails", [(1.2501, True), (1.2499, False), (0.7499, True), (0.7501, False),
                                          (2.0, True), (0.5, True)])
def test_bench_just_past_the_tolerance_either_way(bench, fails):
    if fails:
        with pytest.raises(MismatchError, match="is past 25%"):
            hold.compare(bench, 1.0)
    else:
        assert hold.compare(bench, 1.0) == pytest.approx(bench - 1)


def test_release_is_read_from_the_values_file(tmp_path):
    path = values(tmp_path, HEADER + "keep_startup_release,tt ramp=1m,-387.65,us,layout\n"
                                      "keep_startup_release,tt ramp=1u,11.0065,us,layout\n")
    assert hold.read_release(path) == pytest.approx(11.0065e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no values file"),
    ("row,value\nkeep_startup_release,1\n", "header must name"),
    (HEADER, "0 lines for keep_startup_release"),
    (HEADER + "keep_startup_release,tt ramp=1u,11,us,layout\n" * 2, "2 lines"),
    (HEADER + "keep_startup_release,tt ramp=1u,eleven,us,layout\n", "has no number"),
    (HEADER + "keep_startup_release,tt ramp=1u,11,ms,layout\n", "not us"),
    (HEADER + "keep_startup_release,tt ramp=1u,-3,us,layout\n", "not a release after the ramp"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv" if text is None else values(tmp_path, text)
    with pytest.raises(hold.StudyError, match=message):
        hold.read_release(path)
