import pytest

from keep.blocks.rc import ladder
from keep.sim.threshold import filter_values
import sizing as run

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def all_rows(corner="tt", deviation="0.5"):
    rows = [f"keep_filter{bit}_attenuation,{corner},{deviation},%,layout\n" for bit in (1, 2, 3, 4)]
    return rows + [f"keep_filter_ratio_{pair},{corner},1.65,,layout\n" for pair in ("21", "32", "43")]


def test_attenuations_from_the_deviation_rows(tmp_path):
    values = run.read_values(values_file(tmp_path, all_rows()), "tt")
    measured = run.attenuations(values)
    assert measured[1] == pytest.approx(0.9 * 1.005)
    assert measured[4] == pytest.approx(ladder(4) * 1.005)


def test_parasitic_gives_back_the_value_it_was_made_with():
    attenuation = filter_values(2, parasitic=60e-15)["a"]
    assert run.parasitic(2, attenuation) == pytest.approx(60e-15, rel=1e-9)
    assert run.parasitic(2, attenuation * 1.01) < 60e-15 < run.parasitic(2, attenuation * 0.99)


@pytest.mark.parametrize("attenuation", [0.0, 1.0, -0.2])
def test_parasitic_refuses_a_ratio_out_of_range(attenuation):
    with pytest.raises(run.StudyError, match="must lie between 0 and 1"):
        run.parasitic(1, attenuation)


def test_missing_values_file(tmp_path):
    with pytest.raises(run.StudyError, match="no values file"):
        run.read_values(tmp_path / "values.csv", "tt")


@pytest.mark.parametrize("text, message", [
    ("row,value\nkeep_filter1_attenuation,0.1\n", "header must name"),
    (HEADER + "keep_filter1_attenuation,ff_hot,0.1,%,layout\n", "is from ff_hot, not tt"),
    (HEADER + "keep_filter1_attenuation,tt,0.1.2,%,layout\n", "has no number"),
    (HEADER + "keep_filter1_attenuation,tt,0,1,%,layout\n", "fields"),
    (HEADER + "keep_filter1_attenuation,tt,nan,%,layout\n", "is nan"),
])
def test_garbled_values_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(run.StudyError, match=message):
        run.read_values(path, "tt")


def test_missing_row(tmp_path):
    values = run.read_values(values_file(tmp_path, all_rows()[1:]), "tt")
    with pytest.raises(run.StudyError, match="values lack keep_filter1_attenuation"):
        run.attenuations(values)
