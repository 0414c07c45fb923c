import pytest

import narrowed
import steps
from keep.sim import spice
import run
from run import StudyError


def values(pos, neg, width=1.0077):
    return {"trip_pos": pos, "trip_pos_lo": pos / width ** 0.5, "trip_pos_hi": pos * width ** 0.5,
            "trip_neg": neg, "trip_neg_lo": neg / width ** 0.5, "trip_neg_hi": neg * width ** 0.5}


def test_mark_line_counts_pulses_over_the_window():
    assert steps.mark_line(0.8, 150) == "vmark mark 0 pulse(0 1 {ring_start} 0.8n 0.8n 0.8n 3.2n 47)"
    assert steps.mark_line(0.4, 300) == "vmark mark 0 pulse(0 1 {ring_start} 0.4n 0.4n 0.4n 1.6n 188)"
    assert steps.mark_line(None, 300).startswith("*")


@pytest.mark.parametrize("spacing, window", [(0, 150), (-0.4, 150), (0.8, 0), (100, 150)])
def test_bad_marks_fail(spacing, window):
    with pytest.raises(StudyError):
        steps.mark_line(spacing, window)


def test_committed_bench_matches_a_setting():
    title, circuit, control = spice.bench_parts(run.read_bench())
    marks = [line for line in circuit if line.startswith("vmark")]
    trans = [line.split() for line in control if line.split()[:1] == ["tran"]]
    committed = [name for name, (spacing, window, coarse) in steps.SETTINGS.items()
                 if spacing and [steps.mark_line(spacing, window)] == marks and trans == [["tran", "0.1n", "21.5u", "0", f"{coarse:g}n"]]]
    assert committed == ["mark_0.8_40ns_tmax_500"]


def test_setting_deck_replaces_marks_and_step(tmp_path):
    text = steps.setting_deck(run.read_bench(), tmp_path / "cell.spice", "tt", "mark_1.6")
    assert "pulse(0 1 {ring_start} 1.6n 1.6n 1.6n 6.4n 47)" in text
    assert "tran 0.1n 21.5u 0 20n" in text
    assert "$ROOT" not in text


def test_unknown_setting_fails(tmp_path):
    with pytest.raises(StudyError, match="unknown setting"):
        steps.setting_deck(run.read_bench(), tmp_path / "cell.spice", "tt", "mark_9")


@pytest.mark.parametrize("order", [1, -1])
def test_compare_shift_and_overlap_in_both_orders(order):
    finer, coarser = values(1.2, 1.55), values(1.2 * 1.0077, 1.55 * 1.02)
    results = dict([(("fine", "tt"), finer), (("coarse", "tt"), coarser)][::order])
    table = steps.compare(results, "fine")
    assert table[("coarse", "tt", "pos")][0] == pytest.approx(0.77)
    assert table[("coarse", "tt", "pos")][1] is True
    assert table[("coarse", "tt", "neg")] == (pytest.approx(2.0), False)
    assert table[("fine", "tt", "pos")] == (0.0, True)


def test_compare_without_reference_fails():
    with pytest.raises(StudyError, match="no fine run at ff_hot"):
        steps.compare({("fine", "tt"): values(1.2, 1.55), ("coarse", "ff_hot"): values(1.0, 1.3)}, "fine")


@pytest.mark.parametrize("deviation, fails", [(25.01, True), (24.99, False), (-25.01, True), (-24.99, False)])
def test_narrowed_spread_window(deviation, fails):
    assert narrowed.fails_spread({"trip_pos_dev": deviation}) is fails


def test_bisection_steps_are_set_once():
    _, _, control = spice.bench_parts(run.read_bench())
    changed = steps.bisection_line(control, 12)
    assert [line for line in changed if "bisection_steps =" in line] == ["let bisection_steps = 12"]
    with pytest.raises(StudyError, match="positive whole number"):
        steps.bisection_line(control, 0)
    with pytest.raises(StudyError, match="exactly once"):
        steps.bisection_line([line for line in control if "bisection_steps =" not in line], 12)
