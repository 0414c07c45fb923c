import pytest

import sweep
from keep.sim.spice import SpiceError
from run import StudyError

TYPICAL = {"pos": 1.20, "neg": 1.54}
BENCH = {"pos": {"trip": 1.1985, "lo": 1.19391, "hi": 1.2031}, "neg": {"trip": 1.5499, "lo": 1.54397, "hi": 1.55585}}
HAIR = 1e-9

LOG = """\
Circuit: keep_bit trip
trip_pos = 1.1985
trip_pos_lo = 1.19391
trip_pos_hi = 1.2031
trip_pos_dev = -0.125339
trip_neg = 1.5499
trip_neg_lo = 1.54397
trip_neg_hi = 1.55585
codes_wrong = 0
"""


def grid(polarity):
    magnitudes = sweep.amplitudes(TYPICAL[polarity])
    states = ["set" if magnitude >= BENCH[polarity]["trip"] else "clear" for magnitude in magnitudes]
    return magnitudes, states


def bench(lo, hi):
    return {"trip": (lo * hi) ** 0.5, "lo": lo, "hi": hi}


# comparison

def test_grid_steps_are_five_per_cent():
    magnitudes = sweep.amplitudes(1.20)
    assert magnitudes[0] == pytest.approx(0.72) and magnitudes[-1] == pytest.approx(1.92)
    assert magnitudes[1] / magnitudes[0] == pytest.approx(1.053, abs=5e-4)


@pytest.mark.parametrize("polarity", ["pos", "neg"])
def test_bench_interval_inside_the_grid_interval_passes(polarity):
    result = sweep.compare(*grid(polarity), BENCH[polarity])
    assert result["passed"], result["reason"]
    assert result["grid"][0] < BENCH[polarity]["trip"] <= result["grid"][1]


@pytest.mark.parametrize("side", ["above", "below"])
def test_bench_interval_a_hair_outside_fails(side):
    magnitudes, states = grid("pos")
    low, high = sweep.compare(magnitudes, states, BENCH["pos"])["grid"]
    if side == "above":
        inside, outside = bench(high * (1 - HAIR), high * 1.01), bench(high * (1 + HAIR), high * 1.01)
    else:
        inside, outside = bench(low * 0.99, low * (1 + HAIR)), bench(low * 0.99, low * (1 - HAIR))
    assert sweep.compare(magnitudes, states, inside)["passed"]
    result = sweep.compare(magnitudes, states, outside)
    assert not result["passed"] and side in result["reason"]


@pytest.mark.parametrize("polarity", ["pos", "neg"])
def test_bench_interval_scaled_by_two_fails(polarity):
    doubled = {key: 2 * value for key, value in BENCH[polarity].items()}
    assert not sweep.compare(*grid(polarity), doubled)["passed"]


def test_swapped_polarities_fail():
    assert not sweep.compare(*grid("pos"), BENCH["neg"])["passed"]
    assert not sweep.compare(*grid("neg"), BENCH["pos"])["passed"]


@pytest.mark.parametrize("states, reason", [
    (["clear"] * 20, "no change, every amplitude reads clear"),
    (["set"] * 20, "no change, every amplitude reads set"),
    (["clear"] * 8 + ["set"] * 4 + ["clear"] * 8, "2 changes"),
    (["set"] * 8 + ["clear"] * 4 + ["set"] * 8, "2 changes"),
    (["set"] * 10 + ["clear"] * 10, "from set to clear"),
])
def test_grid_without_a_single_rising_change_fails(states, reason):
    result = sweep.compare(sweep.amplitudes(1.20), states, BENCH["pos"])
    assert not result["passed"] and result["grid"] is None and reason in result["reason"]


# bench log

def test_bench_log_reads_both_polarities(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert sweep.read_bench(tmp_path / "run.log") == BENCH


@pytest.mark.parametrize("change, error, message", [
    (("trip_neg_hi = 1.55585\n", ""), StudyError, "trip_neg_hi appears 0 times"),
    (("trip_pos = 1.1985\n", "trip_pos = 1.1985\ntrip_pos = 1.1985\n"), StudyError, "trip_pos appears 2 times"),
    (("trip_pos_lo = 1.19391", "trip_pos_lo = 1.19.391"), SpiceError, "trip_pos_lo in .* is not a number"),
    (("trip_neg = 1.5499", "trip_neg = nan"), SpiceError, "trip_neg in .* is not finite"),
    (("trip_pos_hi = 1.2031", "trip_pos_hi = 1.19"), StudyError, "not ordered"),
])
def test_bad_bench_log_fails(tmp_path, change, error, message):
    (tmp_path / "run.log").write_text(LOG.replace(*change))
    with pytest.raises(error, match=message):
        sweep.read_bench(tmp_path / "run.log")


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        sweep.read_bench(tmp_path / "run.log")


# typical trips

def test_committed_typical_file_reads():
    typical = sweep.read_typical(sweep.TYPICAL)
    assert set(typical) == {"pos", "neg"} and all(value > 0 for value in typical.values())


@pytest.mark.parametrize("text, message", [
    (".csparam trip_pos_typical = 1.20\n", "no .csparam trip_neg_typical"),
    (".csparam trip_pos_typical = 1.20\n.csparam trip_neg_typical = 1,54\n", "not a number"),
    (".csparam trip_pos_typical = 1.20\n.csparam trip_neg_typical 1.54\n", "cannot read line"),
])
def test_bad_typical_file_fails(tmp_path, text, message):
    (tmp_path / "typical.sp").write_text("* typical trips\n" + text)
    with pytest.raises(StudyError, match=message):
        sweep.read_typical(tmp_path / "typical.sp")


def test_missing_typical_file_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        sweep.read_typical(tmp_path / "typical.sp")


# reading one transient

@pytest.mark.parametrize("changes, outcome", [
    ({}, "set"),
    ({"q_end": 0.2 * 3.3 - 1e-6}, "clear"),
    ({"q_end": 1.65}, "neither set nor clear"),
    ({"q_start": 0.2 * 3.3 + 1e-6}, "not clear at the ring start"),
    ({"time_end": 3.4e-6}, "stopped at"),
])
def test_state(changes, outcome):
    values = {"time_end": sweep.TSTOP, "q_start": 0.0, "q_end": 0.8 * 3.3 + 1e-6, **changes}
    if outcome in ("set", "clear"):
        assert sweep.state(values, 3.3, "folder") == outcome
    else:
        with pytest.raises(StudyError, match=f"{outcome}.* in folder"):
            sweep.state(values, 3.3, "folder")


CELL_TEXT = ".subckt keep_bit VDDK VDD VSS RST Q\nX1 a b VSS rppd l=1u w=0.5u\n.ends\n"


RUN_LINES = {"tt": "* run at tt, 3.3 V, 27 C", "ff_hot": "* run at ff, 3.63 V, 125 C, res bcs, cap bcs",
             "ss_cold": "* run at ss, 2.97 V, -40 C, res wcs, cap wcs"}


def bench_run(folder, corner="tt", cell=CELL_TEXT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{RUN_LINES[corner]}\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench bit_trip\n" + cell)
    return folder / "run.log"


def test_bench_run_of_the_same_cell_and_corner_passes(tmp_path):
    sweep.check_bench_run(bench_run(tmp_path), "tt", "* extracted\n" + CELL_TEXT)


def test_bench_run_at_another_corner_fails(tmp_path):
    with pytest.raises(StudyError, match="not a run at tt"):
        sweep.check_bench_run(bench_run(tmp_path, corner="ff_hot"), "tt", CELL_TEXT)


def test_bench_run_of_another_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="another keep_bit"):
        sweep.check_bench_run(bench_run(tmp_path, cell=CELL_TEXT.replace("l=1u", "l=2u")), "tt", CELL_TEXT)


def test_bench_run_without_its_deck_fails(tmp_path):
    log = bench_run(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(StudyError, match="not found beside"):
        sweep.check_bench_run(log, "tt", CELL_TEXT)


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
def test_run_line_names_process_supply_temperature_and_passives(corner):
    assert sweep.run_line(corner) == RUN_LINES[corner]


def test_bench_run_at_a_corner_with_the_same_process_fails(tmp_path):
    with pytest.raises(StudyError, match="not a run at ss_cold_high"):
        sweep.check_bench_run(bench_run(tmp_path, corner="ss_cold"), "ss_cold_high", CELL_TEXT)


def test_cell_ports_are_checked(tmp_path):
    sweep.check_ports(".subckt keep_bit VDDK VDD\n+ VSS RST Q\n.ends\n", "cell.spice")
    with pytest.raises(StudyError, match="cell.spice: keep_bit ports are VDDK VDD VSS Q RST, the deck needs"):
        sweep.check_ports(".subckt keep_bit VDDK VDD VSS Q RST\n.ends\n", "cell.spice")
    with pytest.raises(StudyError, match="cell.spice: no .subckt keep_bit"):
        sweep.check_ports(".subckt other VDDK VDD VSS RST Q\n.ends\n", "cell.spice")
