import math
import re
from pathlib import Path

import pytest

from keep.sim import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bit_trip.sp"
TYPICAL = ROOT / "benches" / "bit_typical.sp"
IDEAL = ROOT / "tests" / "cases" / "bit_trip_ideal.spice"
FIGURES = ["trip_pos", "trip_pos_lo", "trip_pos_hi", "trip_pos_dev", "trip_neg", "trip_neg_lo", "trip_neg_hi",
           "trip_neg_dev", "codes_wrong", "transients"]
CSPARAM = re.compile(r"^\.csparam\s+(trip_(?:pos|neg)_typical)\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*$")

# Peaks of sin(w t) exp(-D t) for f = 50 MHz, D = 2.62e7 1/s: the first lobe at
# w t = atan(w / D) for a positive ring, the first rise of a negative ring half a period later.
OMEGA, DAMPING = 2 * math.pi * 50e6, 2.62e7
PEAK_POS = math.sin(math.atan(OMEGA / DAMPING)) * math.exp(-DAMPING * math.atan(OMEGA / DAMPING) / OMEGA)
PEAK_NEG = PEAK_POS * math.exp(-DAMPING * math.pi / OMEGA)
STEP = (1.6 / 0.6) ** (1 / 128)
# The step marks sample an instantaneous peak to within about 0.3 %.
SAMPLING = 1.005


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))


def typical_values(path=TYPICAL):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = CSPARAM.match(line)
        assert match, f"line not understood in {path}: {line!r}"
        assert match.group(1) not in values, f"{match.group(1)} given twice in {path}"
        values[match.group(1)] = float(match.group(2))
    assert set(values) == {"trip_pos_typical", "trip_neg_typical"}
    return values


def bench(folder, cell="", typical=None, extra=(), cell_file=IDEAL, vrst=None):
    """Figures of the bench on the ideal stand-in; typical replaces the committed file."""
    title, circuit, control = spice.bench_parts(BENCH.read_text())
    circuit = spice.replace_line(circuit, "xbit", f"xbit ring ring 0 rst q keep_bit {cell}")
    if vrst is not None:
        circuit = spice.replace_line(circuit, "vrst", vrst)
    if typical is not None:
        path = Path(folder) / "typical.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(typical if isinstance(typical, str) else
                        "".join(f".csparam trip_{key}_typical = {value:.6g}\n" for key, value in typical.items()))
        circuit = spice.replace_line(circuit, ".include", f".include {path}")
    header = [".param vdd=3.3", f".include {cell_file}"]
    text = spice.bench_deck(title, header, [*circuit, *extra], control, ROOT)
    return spice.run(text, Path(folder) / "run", FIGURES, kit=False)


def test_committed_typical_file_is_plain():
    values = typical_values()
    assert 0.5 < values["trip_pos_typical"] < values["trip_neg_typical"] < 3


def test_trip_matches_hand_calculation(tmp_path):
    values = bench(tmp_path)
    typical = typical_values()
    for polarity, peak in (("pos", PEAK_POS), ("neg", PEAK_NEG)):
        low, high, trip = values[f"trip_{polarity}_lo"], values[f"trip_{polarity}_hi"], values[f"trip_{polarity}"]
        assert low / SAMPLING < 1 / peak < high * SAMPLING
        assert high / low == pytest.approx(STEP, rel=1e-4)
        assert trip == pytest.approx(math.sqrt(low * high), rel=1e-4)
        assert values[f"trip_{polarity}_dev"] == pytest.approx(100 * (trip / typical[f"trip_{polarity}_typical"] - 1),
                                                               abs=1e-3)
    assert values["codes_wrong"] == 0
    assert values["transients"] == 14


def test_trip_follows_the_level(tmp_path):
    values = bench(tmp_path, "level=2", typical={"pos": 2 / PEAK_POS, "neg": 2 / PEAK_NEG})
    assert values["trip_pos_lo"] / SAMPLING < 2 / PEAK_POS < values["trip_pos_hi"] * SAMPLING
    assert values["trip_neg_lo"] / SAMPLING < 2 / PEAK_NEG < values["trip_neg_hi"] * SAMPLING


@pytest.mark.parametrize("below, above", [("pos", "neg"), ("neg", "pos")])
@pytest.mark.parametrize("lower_end, upper_end", [(0.59, 1.61), (0.3, 3.0)])
def test_outside_the_bracket(tmp_path, below, above, lower_end, upper_end):
    peaks = {"pos": PEAK_POS, "neg": PEAK_NEG}
    typical = {below: 1 / (lower_end * peaks[below]), above: 1 / (upper_end * peaks[above])}
    values = bench(tmp_path, typical=typical)
    assert values[f"trip_{below}"] == pytest.approx(0.3 * typical[below], rel=1e-4)
    assert values[f"trip_{below}_lo"] == values[f"trip_{below}_hi"] == values[f"trip_{below}"]
    assert values[f"trip_{below}_dev"] == pytest.approx(-70, abs=0.01)
    assert values[f"trip_{above}"] == pytest.approx(3.2 * typical[above], rel=1e-4)
    assert values[f"trip_{above}_lo"] == values[f"trip_{above}_hi"] == values[f"trip_{above}"]
    assert values[f"trip_{above}_dev"] == pytest.approx(220, abs=0.01)
    assert values["transients"] == 16
    assert values["codes_wrong"] == 0


@pytest.mark.parametrize("low_end, high_end", [("pos", "neg"), ("neg", "pos")])
def test_just_inside_the_bracket(tmp_path, low_end, high_end):
    peaks = {"pos": PEAK_POS, "neg": PEAK_NEG}
    typical = {low_end: 1 / (0.603 * peaks[low_end]), high_end: 1 / (1.597 * peaks[high_end])}
    values = bench(tmp_path, typical=typical)
    assert values[f"trip_{low_end}_lo"] == pytest.approx(0.6 * typical[low_end], rel=1e-4)
    assert values[f"trip_{high_end}_hi"] == pytest.approx(1.6 * typical[high_end], rel=1e-4)
    for polarity in ("pos", "neg"):
        assert values[f"trip_{polarity}_lo"] / SAMPLING < 1 / peaks[polarity] < values[f"trip_{polarity}_hi"] * SAMPLING
        assert values[f"trip_{polarity}_hi"] / values[f"trip_{polarity}_lo"] == pytest.approx(STEP, rel=1e-4)
    assert values["transients"] == 16


def set_steps(trip, typical):
    """Bisection steps that set, for a bit whose trip is known."""
    low, high, sets = 0.6 * typical, 1.6 * typical, 0
    for _ in range(7):
        middle = math.sqrt(low * high)
        if middle > trip:
            high, sets = middle, sets + 1
        else:
            low = middle
    return sets


def test_bit_left_set_after_the_ring_is_counted(tmp_path):
    pulse_missing = "vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)"
    values = bench(tmp_path, extra=[], vrst=pulse_missing)
    typical = typical_values()
    expected = set_steps(1 / PEAK_POS, typical["trip_pos_typical"]) + set_steps(1 / PEAK_NEG, typical["trip_neg_typical"])
    assert 0 < expected < 14
    assert values["codes_wrong"] == expected


def test_bit_set_before_the_ring_is_counted(tmp_path):
    values = bench(tmp_path, "clear_at=100", extra=[".ic v(xbit.state)=3.3"])
    assert values["codes_wrong"] == 2 * values["transients"]


def test_output_between_levels_is_counted(tmp_path):
    values = bench(tmp_path, "gain=0.5")
    assert values["transients"] == 16
    assert values["codes_wrong"] == 16


def test_missing_typical_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, typical=".csparam trip_pos_typical = 1.2\n")


def test_garbled_typical_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, typical=".csparam trip_pos_typical = abc\n.csparam trip_neg_typical = 1.5\n")


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, cell_file=empty)


@pytest.mark.xfail(strict=True, reason="listed miss keep:check:bench_typical_number: ngspice reads the number "
                   "1.2.3 as 1.2, so the bench runs on a garbled typical; the committed file is held plain by "
                   "test_committed_typical_file_is_plain")
def test_typical_with_two_points_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, typical=".csparam trip_pos_typical = 1.2.3\n.csparam trip_neg_typical = 1.5\n")
