import pytest

from keep.demo import ringed_array
from keep.layout import LayoutError
from keep.primitives.mos import MosArray, ParameterError

# (kind, w, l): the kit's minimum sizes
MINIMUM = {"nmos": (0.30, 0.45), "pmos": (0.30, 0.40)}

# the kit's maxima, the same for both kinds: w and l in um, then gates
MAXIMUM_LENGTH = 10.0
MAXIMUM_GATES = 100


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_limit(kind):
    w, l = MINIMUM[kind]
    MosArray(kind, w, l, 1, 0)
    with pytest.raises(ParameterError, match=r"w = 0.295 um is below the .* minimum of 0.3 um"):
        MosArray(kind, w - 0.005, l, 1, 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_limit(kind):
    w, l = MINIMUM[kind]
    MosArray(kind, w, l, 1, 0)
    with pytest.raises(ParameterError, match=rf"l = {l - 0.005:g} um is below the {kind} minimum of {l:g} um"):
        MosArray(kind, w, round(l - 0.005, 3), 1, 0)


@pytest.mark.parametrize("name, w, l", [("w", 0.302, 0.45), ("l", 0.5, 0.452)])
def test_off_grid_is_refused(name, w, l):
    MosArray("nmos", 0.305, 0.455, 1, 0)
    with pytest.raises(ParameterError, match=rf"{name} = .* off the 5 nm grid"):
        MosArray("nmos", w, l, 1, 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_maximum(kind):
    _, l = MINIMUM[kind]
    MosArray(kind, MAXIMUM_LENGTH, l, 1, 0)
    with pytest.raises(ParameterError, match=rf"w = 10.005 um is above the {kind} maximum of 10 um \({kind}HV_maxW\)"):
        MosArray(kind, MAXIMUM_LENGTH + 0.005, l, 1, 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_maximum(kind):
    w, _ = MINIMUM[kind]
    MosArray(kind, w, MAXIMUM_LENGTH, 1, 0)
    with pytest.raises(ParameterError, match=rf"l = 10.005 um is above the {kind} maximum of 10 um \({kind}HV_maxL\)"):
        MosArray(kind, w, MAXIMUM_LENGTH + 0.005, 1, 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_maximum(kind):
    w, l = MINIMUM[kind]
    array = MosArray(kind, w, l, MAXIMUM_GATES, 0)
    assert "ng=100" in array.circuit.netlist("test")
    assert len(array.layout.shapes("GatPoly")) > MAXIMUM_GATES
    with pytest.raises(ParameterError, match=rf"fingers = 101 is above the {kind} maximum of 100 gates"):
        MosArray(kind, w, l, MAXIMUM_GATES + 1, 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_dummy_maximum(kind):
    w, l = MINIMUM[kind]
    MosArray(kind, w, l, 1, MAXIMUM_GATES)
    with pytest.raises(ParameterError, match=rf"dummies = 101 per side is above the {kind} maximum of 100 gates"):
        MosArray(kind, w, l, 1, MAXIMUM_GATES + 1)


def test_finger_limit():
    MosArray("nmos", 0.3, 0.45, 1, 0)
    with pytest.raises(ParameterError, match="fingers = 0: at least one finger"):
        MosArray("nmos", 0.3, 0.45, 0, 0)


def test_dummy_limit():
    MosArray("nmos", 0.3, 0.45, 1, 0)
    with pytest.raises(ParameterError, match="dummies = -1"):
        MosArray("nmos", 0.3, 0.45, 1, -1)


def test_unknown_kind():
    with pytest.raises(ParameterError, match="kind 'nfet'"):
        MosArray("nfet", 0.3, 0.45, 1, 0)


def test_two_finger_netlist_matches_case(request):
    expected = (request.path.parent / "cases" / "nmos_w1000_l450_f2_d1.spice").read_text()
    array = MosArray("nmos", 1.0, 0.45, 2, 1)
    assert array.circuit.netlist("make netlists") == expected


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_thick_oxide_covers_every_device(kind):
    array = MosArray(kind, 0.5, 1.0, 3, 2)
    oxide = array.layout.shapes("ThickGateOx")
    assert len(oxide) == 1
    for box in array.layout.shapes("Activ") + array.layout.shapes("GatPoly"):
        assert oxide[0].contains(box)


@pytest.mark.parametrize("w, l", [("1u", 0.45), (1.0, None)])
def test_garbled_size_is_refused(w, l):
    with pytest.raises(ParameterError, match="is not a length in um"):
        MosArray("nmos", w, l, 1, 0)


def test_fraction_of_a_finger_is_refused():
    with pytest.raises(ParameterError, match="fingers = 1.5"):
        MosArray("nmos", 0.3, 0.45, 1.5, 0)


# an array written alone leaves its bulk untied: signoff's lvs and the kit's LU.a and LU.b fail on it
@pytest.mark.parametrize("kind, l", [("nmos", 0.45), ("pmos", 0.4)])
def test_array_is_not_written_alone(tmp_path, kind, l):
    array = MosArray(kind, 1.0, l, 2, 1, name=f"keep_{kind}_alone")
    with pytest.raises(LayoutError, match=f"keep_{kind}_alone is not written as a cell of its own: "
                                          "the array has no tap to tie its bulk B"):
        array.layout.write(tmp_path / "alone.gds")
    assert not (tmp_path / "alone.gds").exists()
    circuit, layout = ringed_array(f"keep_{kind}_ringed", kind, 1.0, l, 2, 1)
    layout.write(tmp_path / "ringed.gds")
    assert {label.text for label in layout.cell.labels} == set(circuit.ports)
