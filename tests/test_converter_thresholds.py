import pytest

from keep.sim import hand, threshold

# bisection interval (0.77 %) and what the converter's own wiring adds to the filters' Cpk
TOLERANCE = 0.04

BITS = (1, 2, 3, 4)


@pytest.fixture(scope="module")
def computed():
    return threshold.converter_thresholds(threshold.read_typical())


def test_bench_thresholds_at_tt_match_the_hand_calculation(computed):
    bench = threshold.read_converter_typical()
    differences = threshold.compare_thresholds(bench, computed, TOLERANCE)
    assert sorted(differences) == sorted((bit, polarity) for bit in BITS for polarity in (1, -1))


def test_hand_ladder_runs_up_in_bit_order_and_negative_above_positive(computed):
    for polarity in (1, -1):
        levels = [computed[bit, polarity] for bit in BITS]
        assert levels == sorted(levels)
    assert all(computed[bit, -1] > computed[bit, 1] for bit in BITS)


def test_a_factor_of_two_fails(computed):
    bench = dict(threshold.read_converter_typical())
    bench[3, 1] *= 2
    with pytest.raises(hand.MismatchError, match="bit 3 threshold at \\+Va"):
        threshold.compare_thresholds(bench, computed, TOLERANCE)


def test_swapped_polarity_fails(computed):
    bench = threshold.read_converter_typical()
    swapped = {(bit, polarity): bench[bit, -polarity] for bit, polarity in bench}
    with pytest.raises(hand.MismatchError):
        threshold.compare_thresholds(swapped, computed, TOLERANCE)


def test_swapped_bit_order_fails(computed):
    bench = dict(threshold.read_converter_typical())
    bench[1, -1], bench[2, -1] = bench[2, -1], bench[1, -1]
    with pytest.raises(hand.MismatchError, match="bit 1 threshold at -Va.*bit 2 threshold at -Va"):
        threshold.compare_thresholds(bench, computed, TOLERANCE)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_passes_and_just_past_fails(computed, sign):
    bench = dict(computed)
    bench[4, 1] = computed[4, 1] * (1 + sign * (TOLERANCE - 1e-4))
    threshold.compare_thresholds(bench, computed, TOLERANCE)
    bench[4, 1] = computed[4, 1] * (1 + sign * (TOLERANCE + 1e-4))
    with pytest.raises(hand.MismatchError, match="bit 4 threshold"):
        threshold.compare_thresholds(bench, computed, TOLERANCE)


def test_a_missing_threshold_fails(computed):
    bench = dict(computed)
    del bench[2, 1]
    with pytest.raises(threshold.ThresholdError, match="no simulated threshold"):
        threshold.compare_thresholds(bench, computed, TOLERANCE)


def write(tmp_path, lines):
    path = tmp_path / "typical.sp"
    path.write_text("* typical thresholds\n" + "\n".join(lines) + "\n")
    return path


def full_lines():
    return [f".csparam {threshold.converter_name(bit, polarity)} = {bit + 0.5 * (polarity < 0)}"
            for bit in BITS for polarity in (1, -1)]


def test_typical_file_reads_every_threshold(tmp_path):
    levels = threshold.read_converter_typical(write(tmp_path, full_lines()))
    assert levels[3, -1] == 3.5 and levels[1, 1] == 1


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no .csparam bit1_pos_typical"),
    (lambda lines: lines + [".csparam bit5_pos_typical = 1"], "unknown .csparam bit5_pos_typical"),
    (lambda lines: lines[:-1] + [".csparam bit4_neg_typical = 4.5.1"], "is not a number"),
    (lambda lines: lines[:-1] + [".csparam bit4_neg_typical = -4"], "must be a positive number"),
    (lambda lines: lines + [lines[0]], "a second time"),
    (lambda lines: lines + ["bit4 8"], "cannot read line"),
])
def test_garbled_typical_file_fails(tmp_path, change, message):
    with pytest.raises(threshold.ThresholdError, match=message):
        threshold.read_converter_typical(write(tmp_path, change(full_lines())))


def test_missing_typical_file_fails(tmp_path):
    with pytest.raises(threshold.ThresholdError, match="not found"):
        threshold.read_converter_typical(tmp_path / "none.sp")
