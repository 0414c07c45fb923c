import pytest

import candidates
import retention
from keep.sim.spice import SpiceError, run

# a stand-in detector: PG follows VDDS above 1.6 V on the way up and above 1.2 V on the way down
STAND_IN = ["vsup vdds 0 pwl(0 0 1m {vdd} 1.1m {vdd} 2.1m 0)",
            "bpg pg 0 v = v(vdds) * ((v(vdds) > 1.6) + (time > 1.1m) * (v(vdds) > 1.2) > 0)",
            "rload vdds 0 33meg"]


def test_trips_and_current_of_a_stand_in(tmp_path):
    values = run(candidates.measure_deck("stand-in", STAND_IN, "tt"), tmp_path, candidates.NAMES)
    # 20 ns steps on a 3.3 V/ms ramp place a trip within a few mV
    assert values["rise"] == pytest.approx(1.6, abs=0.01)
    assert values["fall"] == pytest.approx(1.2, abs=0.01)
    assert values["idd_na"] == pytest.approx(100, rel=0.01)
    assert values["good"] == 1


def test_a_stand_in_that_never_says_good(tmp_path):
    never = [line.replace("1.6", "9").replace("1.2", "9") for line in STAND_IN]
    values = run(candidates.measure_deck("never", never, "tt"), tmp_path, candidates.NAMES)
    assert values["good"] == 0
    assert candidates.row("A", "tt", values) == f"| A | tt | never | - | {values['idd_na']:.1f} |"


def test_a_deck_that_fails_stops_the_study(tmp_path):
    broken = STAND_IN[:1] + ["bpg pg 0 v = v(nowhere)"]
    with pytest.raises(SpiceError):
        run(candidates.measure_deck("broken", broken, "tt"), tmp_path, candidates.NAMES)


@pytest.mark.parametrize("kept, lowest", [
    ({1.2: True, 1.0: True, 0.8: False, 0.6: True}, 1.0),
    ({0.6: True, 0.8: False, 1.0: True, 1.2: True}, 1.0),
    ({1.2: False, 1.0: True}, None),
    ({1.2: True, 1.0: True}, 1.0),
])
def test_lowest_kept_dip_in_either_order(kept, lowest):
    assert retention.lowest_kept(kept) == lowest
