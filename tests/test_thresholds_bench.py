import math
from pathlib import Path

import pytest

from keep.sim import spice, threshold

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "thresholds.sp"
IDEAL = ROOT / "tests" / "cases" / "converter_ideal.spice"
BITS = (1, 2, 3, 4)
TAGS = {1: "pos", -1: "neg"}
ATTENUATION = {1: 0.9, 2: 0.54545, 3: 0.33058, 4: 0.20035}
LEVEL = 1.05

# first-lobe peaks of the reference ring per volt (as in tests/test_bit_trip.py)
OMEGA, DAMPING = 2 * math.pi * 50e6, 2.62e7
PEAK = {1: math.sin(math.atan(OMEGA / DAMPING)) * math.exp(-DAMPING * math.atan(OMEGA / DAMPING) / OMEGA)}
PEAK[-1] = PEAK[1] * math.exp(-DAMPING * math.pi / OMEGA)
STEP = (1.6 / 0.6) ** (1 / 128)
SAMPLING = 1.005

FIGURES = ([f"bit{bit}_{tag}{suffix}" for bit in BITS for tag in TAGS.values() for suffix in ("", "_lo", "_hi", "_dev")]
           + [f"ratio{high}{low}_{tag}" for high, low in ((2, 1), (3, 2), (4, 3)) for tag in TAGS.values()]
           + [f"span_{tag}" for tag in TAGS.values()] + [f"bit{bit}_posneg" for bit in BITS]
           + ["codes_wrong", "transients", "time_points"])


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))


def true_threshold(bit, polarity, level=LEVEL):
    return level / (ATTENUATION[bit] * PEAK[polarity])


def typical_text(levels):
    return "".join(f".csparam {threshold.converter_name(bit, polarity)} = {levels[bit, polarity]:.6g}\n"
                   for bit in BITS for polarity in TAGS)


def bench(folder, parameters="", typical=None, extra=(), cell_file=IDEAL, vclear=None, control=None):
    """Figures of the bench on the ideal stand-in. typical is a dict of thresholds or the text of a file;
    by default the stand-in's own thresholds."""
    title, circuit, steps = spice.bench_parts(BENCH.read_text())
    # the nodesets name nodes of the real converter
    circuit = [line for line in circuit if not line.lower().startswith(".nodeset")]
    circuit = spice.replace_line(circuit, "xdut",
                                 f"xdut vdd 0 clear out1 out2 out3 out4 keep_converter level={LEVEL} {parameters}")
    if vclear is not None:
        circuit = spice.replace_line(circuit, "vclear", vclear)
    if typical is None:
        typical = {(bit, polarity): true_threshold(bit, polarity) for bit in BITS for polarity in TAGS}
    path = Path(folder) / "typical.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(typical if isinstance(typical, str) else typical_text(typical))
    circuit = spice.replace_line(circuit, ".include", f".include {path}")
    header = [".param vdd=3.3", f".include {cell_file}"]
    text = spice.bench_deck(title, header, [*circuit, *extra], control or steps, ROOT)
    return spice.run(text, Path(folder) / "run", FIGURES, kit=False)


def test_committed_typical_file_holds_a_rising_ladder():
    levels = threshold.read_converter_typical()
    for polarity in TAGS:
        assert [levels[bit, polarity] for bit in BITS] == sorted(levels[bit, polarity] for bit in BITS)


def test_thresholds_ratios_and_codes(tmp_path):
    values = bench(tmp_path)
    for bit in BITS:
        for polarity, tag in TAGS.items():
            low, high, level = (values[f"bit{bit}_{tag}{suffix}"] for suffix in ("_lo", "_hi", ""))
            assert low / SAMPLING < true_threshold(bit, polarity) < high * SAMPLING
            assert high / low == pytest.approx(STEP, rel=1e-4)
            assert level == pytest.approx(math.sqrt(low * high), rel=1e-4)
            assert values[f"bit{bit}_{tag}_dev"] == pytest.approx(
                100 * (level / true_threshold(bit, polarity) - 1), abs=1e-3)
        assert values[f"bit{bit}_posneg"] == pytest.approx(values[f"bit{bit}_pos"] / values[f"bit{bit}_neg"], rel=1e-5)
    for tag in TAGS.values():
        for high, low in ((2, 1), (3, 2), (4, 3)):
            assert values[f"ratio{high}{low}_{tag}"] == pytest.approx(
                values[f"bit{high}_{tag}"] / values[f"bit{low}_{tag}"], rel=1e-5)
            # bit order: a swapped pair would read below 1
            assert values[f"ratio{high}{low}_{tag}"] > 1.5
        assert values[f"span_{tag}"] == pytest.approx(values[f"bit4_{tag}"] / values[f"bit1_{tag}"], rel=1e-5)
    assert values["codes_wrong"] == 0
    assert values["transients"] == 56


@pytest.mark.parametrize("below, above", [((3, 1), (2, -1)), ((2, -1), (3, 1))])
def test_outside_the_bracket_prints_half_or_twice_its_end(tmp_path, below, above):
    typical = {(bit, polarity): true_threshold(bit, polarity) for bit in BITS for polarity in TAGS}
    typical[below] = true_threshold(*below) / 0.59
    typical[above] = true_threshold(*above) / 1.61
    values = bench(tmp_path, typical=typical)
    for (bit, polarity), factor, deviation in ((below, 0.3, -70), (above, 3.2, 220)):
        name = f"bit{bit}_{TAGS[polarity]}"
        assert values[name] == pytest.approx(factor * typical[bit, polarity], rel=1e-4)
        assert values[f"{name}_lo"] == values[f"{name}_hi"] == values[name]
        assert values[f"{name}_dev"] == pytest.approx(deviation, abs=0.01)
    assert values["transients"] == 58
    assert values["codes_wrong"] == 0


def test_bit_left_set_after_the_closing_pulse_is_counted(tmp_path):
    values = bench(tmp_path, vclear="vclear clear 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)")
    # every bisection sets its own bit at least once
    assert values["codes_wrong"] >= 8


def test_bit_set_before_the_ring_is_counted(tmp_path):
    values = bench(tmp_path, "clear_at=100", extra=[".ic v(xdut.xbit2.state)=3.3"])
    assert values["codes_wrong"] >= 2 * values["transients"]


def test_output_between_levels_is_counted(tmp_path):
    values = bench(tmp_path, "gain=0.5")
    # no read ever sets, so every bisection ends at its upper end, which the ring passes
    assert values["transients"] == 64
    assert values["codes_wrong"] >= 8


def test_transient_that_ends_before_its_reads_fails_the_run(tmp_path):
    # as a transient that stops early with 'timestep too small' does
    _, _, steps = spice.bench_parts(BENCH.read_text())
    tran = [line for line in steps if line.split()[:1] == ["tran"]]
    assert len(tran) == 1
    stopped = [line.replace("22.5u", "20u") if line in tran else line for line in steps]
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, control=stopped)


def test_missing_typical_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, typical=".csparam bit1_pos_typical = 1.2\n")


def test_garbled_typical_fails(tmp_path):
    levels = {(bit, polarity): 1.0 + bit for bit in BITS for polarity in TAGS}
    text = typical_text(levels).replace("bit3_neg_typical = 4", "bit3_neg_typical = abc")
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, typical=text)


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(spice.SpiceError):
        bench(tmp_path, cell_file=empty)
