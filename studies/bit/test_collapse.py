import pytest

import collapse

SUPPLY = 3.3


def values(**changes):
    base = dict(tstop=2.121e-6, time_end=2.121e-6, out_end=3.3, va_end=0.0, q_end=3.3, margin=0.2)
    base.update(changes)
    return base


def test_set_state():
    assert collapse.state(values(), SUPPLY) == "set"


@pytest.mark.parametrize("name, value, expected", [
    ("out_end", 0.9 * SUPPLY + 1e-3, "set"),
    ("out_end", 0.9 * SUPPLY - 1e-3, "undecided"),
    ("va_end", 0.1 * SUPPLY - 1e-3, "set"),
    ("va_end", 0.1 * SUPPLY + 1e-3, "undecided"),
    ("q_end", 0.9 * SUPPLY - 1e-3, "undecided"),
])
def test_limits_of_the_set_state(name, value, expected):
    assert collapse.state(values(**{name: value}), SUPPLY) == expected


def test_clear_state_needs_all_three_nodes():
    assert collapse.state(values(out_end=0.0, va_end=3.3, q_end=0.0), SUPPLY) == "clear"
    assert collapse.state(values(out_end=0.0, va_end=3.3, q_end=3.3), SUPPLY) == "undecided"


def test_run_that_stopped_early_is_incomplete():
    assert collapse.state(values(time_end=2.0e-6), SUPPLY) == "incomplete"


def test_missing_value_fails():
    broken = values()
    del broken["q_end"]
    with pytest.raises(KeyError):
        collapse.state(broken, SUPPLY)
