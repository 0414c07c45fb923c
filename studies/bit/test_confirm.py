import pytest

import confirm
from run import StudyError


def results(pos=1.1676, neg=1.5101, chosen="F"):
    return {"chosen": chosen, "variants": {"F": {"trips": {"tt/pos": {"centre": pos}, "tt/neg": {"centre": neg}}}}}


def test_plan_brackets_both_polarities():
    chosen, jobs = confirm.plan(results(), ["tt"])
    assert chosen == "F"
    positive = [job[3] for job in jobs if job[0] == "pos"]
    negative = [job[3] for job in jobs if job[0] == "neg"]
    assert positive == pytest.approx([factor * 1.1676 for factor in confirm.FACTORS])
    assert negative == pytest.approx([-factor * 1.5101 for factor in confirm.FACTORS])


@pytest.mark.parametrize("factor, state", [(0.99, "clear"), (1.01, "set"), (0.95, "clear"), (1.05, "set")])
def test_expected_side(factor, state):
    assert confirm.expected(factor) == state


def test_missing_chosen_variant_fails():
    with pytest.raises(StudyError, match="no chosen variant"):
        confirm.plan(results(chosen="Z"), ["tt"])


def test_missing_corner_fails():
    with pytest.raises(StudyError, match="no pos trip of F at ff_hot"):
        confirm.plan(results(), ["ff_hot"])


def test_trip_outside_the_bracket_fails():
    with pytest.raises(StudyError, match="neg trip of F at tt is None"):
        confirm.plan(results(neg=None), ["tt"])


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        confirm.read_results(tmp_path / "results.json")
    (tmp_path / "results.json").write_text("{chosen: F")
    with pytest.raises(StudyError, match="are not JSON"):
        confirm.read_results(tmp_path / "results.json")
