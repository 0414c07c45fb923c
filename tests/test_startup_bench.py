import re
from pathlib import Path

import pytest

from keep.sim import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "startup.sp"
MARK = re.compile(r"^(vm\d+)\s+\S+\s+0\s+pulse\((.*)\)\s*$")


def marks(text):
    """{name: [the eight pulse arguments]} of every step mark vmN in the bench."""
    found = {}
    for line in text.splitlines():
        if line.startswith("vm"):
            match = MARK.match(line)
            assert match, f"step mark not understood: {line!r}"
            arguments = match.group(2).split()
            assert len(arguments) == 8, f"{match.group(1)} must give all eight pulse arguments"
            found[match.group(1)] = arguments
    assert found, "the bench holds no step marks"
    return found


def window_points(tmp_path, pulse):
    """Time points that a mark sets in its 30 us window, with a 1 us ceiling."""
    text = "\n".join(["mark train", f"vm m 0 pulse({pulse})", "rm m 0 1meg", ".control",
                      "tran 1n 40u 0 1u", "let window = (time ge 2u) * (time le 32u)",
                      "let points = mean(window) * length(time)", "print points", ".endc", ".end"]) + "\n"
    return spice.run(text, tmp_path, ["points"], kit=False)["points"]


def test_every_mark_has_equal_rise_top_and_fall():
    for name, (_, _, _, rise, fall, top, _, _) in marks(BENCH.read_text()).items():
        assert rise == fall == top != "0", f"{name}: rise, fall and top must be equal and not 0"


def test_mark_with_a_top_sets_a_train(tmp_path):
    # 300 breakpoints 100 ns apart: about four steps between two
    assert window_points(tmp_path, "0 1 2u 100n 100n 100n 400n 75") > 1000


def test_mark_without_a_top_sets_no_train(tmp_path):
    # the earlier form: 150 pulses 200 ns apart give no more points than the 1 us ceiling
    assert window_points(tmp_path, "0 1 2u 100n 100n 0 200n 150") < 60


@pytest.mark.parametrize("line", ["vm1 m1 0 pulse(0 1 {t0} {ramp/80} {ramp/80} {ramp/80} {ramp/20})",
                                  "vm1 m1 0 sin(0 1 50meg)"])
def test_garbled_mark_is_refused(line):
    with pytest.raises(AssertionError):
        marks(line + "\n")


def test_bench_without_marks_is_refused():
    with pytest.raises(AssertionError, match="no step marks"):
        marks("xdut vdd 0 clear rst keep_startup\n")
