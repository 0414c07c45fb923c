import math
import re

import pytest

from keep.blocks import rc
from keep.primitives.resistor import Serpentine
from keep.sim import hand, spice, threshold
from keep.sim.hand import MismatchError
from keep.sim.threshold import ThresholdError

BITS = sorted(rc.FILTERS)
TAU_X = threshold.bit_values()["tau"]
OMEGA = 2 * math.pi * threshold.FREQUENCY
DAMPING = threshold.DAMPING


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """{bit: {polarity: peak}} of every filter loaded by RX and CX, one ngspice run per filter."""
    folder = tmp_path_factory.mktemp("threshold")
    return {bit: threshold.simulate_peaks(bit, folder / f"filter{bit}") for bit in BITS}


def computed_peak(bit, polarity, attenuation=None):
    inputs = threshold.filter_inputs(bit)
    attenuation = inputs["a"] if attenuation is None else attenuation
    return threshold.peak(attenuation, inputs["tau_filter"], inputs["tau_x"], polarity)


# Hand calculation

def integrated_peak(attenuation, tau_filter, tau_x, polarity, step=threshold.GRID):
    """RK4 on the low-pass state F of VDDK and on VX, sampled on the product's grid."""
    def ring(t):
        return polarity * math.sin(OMEGA * t) * math.exp(-DAMPING * t)

    def slopes(t, state):
        low, vx = state
        vddk = attenuation * ring(t) + (1 - attenuation) * low
        return ((ring(t) - low) / tau_filter, (vddk - vx) / tau_x)

    state, top, t = (0.0, 0.0), 0.0, 0.0
    for _ in range(round(threshold.PERIODS / threshold.FREQUENCY / step)):
        k1 = slopes(t, state)
        k2 = slopes(t + step / 2, [x + step / 2 * k for x, k in zip(state, k1)])
        k3 = slopes(t + step / 2, [x + step / 2 * k for x, k in zip(state, k2)])
        k4 = slopes(t + step, [x + step * k for x, k in zip(state, k3)])
        state = [x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
        t += step
        top = max(top, attenuation * ring(t) + (1 - attenuation) * state[0] - state[1])
    return top


@pytest.mark.parametrize("tau_filter", [0.6e-6, TAU_X], ids=["apart", "equal"])
def test_hand_peak_matches_integration(tau_filter):
    for polarity in threshold.POLARITIES:
        assert threshold.peak(0.3, tau_filter, TAU_X, polarity) == pytest.approx(
            integrated_peak(0.3, tau_filter, TAU_X, polarity), rel=1e-6)


def test_unity_attenuation_is_the_ring_less_rx_droop():
    # first top of sin(w t) exp(-D t), and VX as the ring's integral over tauX up to it
    phase = math.atan(OMEGA / DAMPING)
    top = math.sin(phase) * math.exp(-DAMPING * phase / OMEGA)
    area = (OMEGA - math.exp(-DAMPING * phase / OMEGA) * (DAMPING * math.sin(phase) + OMEGA * math.cos(phase))) \
        / (DAMPING ** 2 + OMEGA ** 2)
    droop = area / TAU_X
    assert droop > 0.002
    assert threshold.peak(1.0, 0.5e-6, TAU_X, 1) == pytest.approx(top - droop, abs=1e-4 * droop / 0.002)


@pytest.mark.parametrize("attenuation", [0.2, 0.55, 0.9])
def test_low_pass_term_adds_to_the_first_lobe(attenuation):
    # the low-passed ring is positive through the first lobe, so it lifts a positive ring's
    # peak above the divider's share and lowers the second lobe of a negative ring
    for polarity, sign in ((1, 1), (-1, -1)):
        divided = attenuation * threshold.peak(1.0, 0.5e-6, TAU_X, polarity)
        assert sign * (threshold.peak(attenuation, 0.5e-6, TAU_X, polarity) - divided) > 0


def test_threshold_scales_the_bit_trip():
    assert threshold.threshold(1.2, 1.0, 0.5e-6, TAU_X, 1) == pytest.approx(1.2, rel=1e-12)
    ratio = threshold.peak(1.0, 0.5e-6, TAU_X, -1) / threshold.peak(0.4, 0.5e-6, TAU_X, -1)
    assert threshold.threshold(1.5, 0.4, 0.5e-6, TAU_X, -1) == pytest.approx(1.5 * ratio, rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 0.5e-6, 1e-6, 1), "attenuation a = 0.0"),
    ((1.2, 0.5e-6, 1e-6, 1), "attenuation a = 1.2"),
    ((0.5, -1e-9, 1e-6, 1), "tauF = -1e-09"),
    ((0.5, 0.5e-6, float("nan"), 1), "tauX = nan"),
    ((0.5, 0.5e-6, 1e-6, 0), "polarity 0"),
])
def test_bad_hand_inputs_fail(arguments, message):
    with pytest.raises(ThresholdError, match=re.escape(message)):
        threshold.peak(*arguments)


# Peak picker

@pytest.mark.parametrize("values", [[0, 0.3, 0.1, -0.2, 0, 0.5, 0.2, 0], [0, 0.5, 0.2, -0.2, 0, 0.3, 0.1, 0]],
                         ids=["larger second", "larger first"])
def test_peak_is_the_largest_lobe(values):
    assert threshold.pick_peak(values) == 0.5


@pytest.mark.parametrize("values, message", [
    ([0.0, -0.1, -0.4, -0.1, 0.0], "no positive excursion"),
    ([0.0, 0.0, 0.0], "no positive excursion"),
    ([], "empty"),
    ([0.0, 0.4, float("nan"), 0.1], "not finite numbers, the first at sample 2"),
    ([0.0, float("inf"), 0.1], "not finite numbers, the first at sample 1"),
    ([0.0, "0.4", 0.1], "not finite numbers, the first at sample 1"),
])
def test_peak_refuses_a_bad_waveform(values, message):
    with pytest.raises(ThresholdError, match=message):
        threshold.pick_peak(values)


# Comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(sign):
    tolerance = threshold.PEAK_TOLERANCE
    assert threshold.compare_peak(0.5 * (1 + sign * tolerance * 0.99), 0.5) == pytest.approx(sign * tolerance * 0.99)
    with pytest.raises(MismatchError, match="is past"):
        threshold.compare_peak(0.5 * (1 + sign * tolerance * 1.01), 0.5)


@pytest.mark.parametrize("simulated, computed, name", [
    (0.0, 0.5, "simulated"), (-0.5, 0.5, "simulated"), (float("nan"), 0.5, "simulated"),
    (None, 0.5, "simulated"), (0.5, float("inf"), "hand"), (0.5, 0.0, "hand"),
])
def test_bad_peak_fails(simulated, computed, name):
    with pytest.raises(MismatchError, match=f"{name} value .* is not a positive number"):
        threshold.compare_peak(simulated, computed)


# Typical trips

def test_committed_typical_trips_read():
    trips = threshold.read_typical()
    assert set(trips) == {1, -1}
    assert 0.5 < trips[1] < trips[-1] < 3


def test_typical_trips_read(tmp_path):
    path = tmp_path / "typical.sp"
    path.write_text("* trips\n\n.csparam trip_pos_typical = 1.2\n.CSPARAM trip_neg_typical = 1.55\n")
    assert threshold.read_typical(path) == {1: 1.2, -1: 1.55}


@pytest.mark.parametrize("text, message", [
    (".csparam trip_pos_typical = 1.2\n", "no .csparam trip_neg_typical"),
    (".csparam trip_pos_typical = 1.2\n.csparam trip_neg_typical = 1.5\n.csparam trip_pos_typical = 1.3\n",
     ":3: trip_pos_typical is given a second time"),
    (".csparam trip_pos_typical = 1.2\n.csparam trip_neg_typical = 1,5\n",
     ":2: trip_neg_typical = '1,5' is not a number"),
    (".csparam trip_pos_typical = 1.2\n.csparam trip_neg_typical = -1.5\n", "must be a positive number"),
    (".csparam trip_pos_typical = 1.2\n.csparam trip_neg_typical 1.5\n", ":2: cannot read"),
])
def test_bad_typical_trips_fail(tmp_path, text, message):
    path = tmp_path / "typical.sp"
    path.write_text(text)
    with pytest.raises(ThresholdError, match=message):
        threshold.read_typical(path)


def test_missing_typical_trips_fail(tmp_path):
    with pytest.raises(ThresholdError, match="typical trips file .*nowhere.sp not found"):
        threshold.read_typical(tmp_path / "nowhere.sp")


# Body capacitance of the kit's rppd

def kit_parameter(name):
    text = (spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").read_text()
    match = re.search(rf"\.subckt rppd\s.*?\b{name}=([0-9.eE+-]+)", text, re.IGNORECASE | re.DOTALL)
    assert match, f"{name} not found in the rppd subcircuit"
    return float(match.group(1))


def test_body_constants_are_the_kit_values():
    assert threshold.RPPD_AREA_CAPACITANCE == kit_parameter("cax")
    assert threshold.RPPD_EDGE_CAPACITANCE == kit_parameter("cpx")
    assert threshold.RPPD_HEAD_LENGTH == pytest.approx(kit_parameter("lhead") * 1e6)


def test_body_capacitance_matches_the_kit(tmp_path):
    serpentine = Serpentine(0.5, 38.5, 7)
    body = "\n".join([serpentine.circuit.netlist("tests"),
                      hand.bench_line(serpentine.circuit, {"A": "a", "B": "a", "VSS": "bulk"}),
                      "Vdrive a 0 dc 3.3 ac 1", "Vsense bulk 0 dc 0"])
    control = ["ac lin 1 50meg 50meg", "let capacitance = imag(i(vsense)) / (2 * pi * 50e6)", "print capacitance"]
    text = spice.deck("rppd body capacitance", body, control, ["res_typ"])
    simulated = spice.run(text, tmp_path, ["capacitance"])["capacitance"]
    assert simulated == pytest.approx(threshold.body_capacitance(0.5, 38.5, 7), rel=0.002)


def test_line_capacitance_limits():
    # pi model of a short line, and sqrt(C / (2 w R)) of a long one
    for ratio in (0.0, 1.0, 5.0):
        assert threshold.line_capacitance(1e3, 1e-15, ratio) == pytest.approx(1e-15 * (1 / 3 + ratio / 6), rel=1e-6)
    assert threshold.line_capacitance(1e7, 1e-12, 0.0) == pytest.approx(math.sqrt(1e-12 / (2 * OMEGA * 1e7)),
                                                                        rel=1e-6)


# Hand against ngspice

@pytest.mark.parametrize("bit", BITS)
@pytest.mark.parametrize("polarity", threshold.POLARITIES)
def test_hand_peak_matches_ngspice(simulated, bit, polarity):
    threshold.compare_peak(simulated[bit][polarity], computed_peak(bit, polarity), f"bit {bit} Va {polarity:+d}")


def doubled(bit, polarity):
    return 2 * computed_peak(bit, polarity)


def swapped(bit, polarity):
    inputs = threshold.filter_inputs(bit)
    values = threshold.filter_values(bit, parasitic=inputs["parasitic"])
    return computed_peak(bit, polarity, values["c2"] / (values["c1"] + values["c2"] + values["cp"]))


def flipped(bit, polarity):
    # VDDK = a v - (1 - a) F instead of a v + (1 - a) F: by linearity 2 a y(1) - y(a)
    inputs = threshold.filter_inputs(bit)
    times = threshold.grid()
    whole, divided = (threshold.response(attenuation, inputs["tau_filter"], inputs["tau_x"], polarity, times)
                      for attenuation in (1.0, inputs["a"]))
    return threshold.pick_peak([2 * inputs["a"] * y1 - ya for y1, ya in zip(whole, divided)])


PLANTED = []
for planted in (doubled, swapped, flipped):
    for bit in BITS:
        for polarity in threshold.POLARITIES:
            marks = []
            if planted is flipped and bit == 1:
                marks = [pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                                           reason="bit 1 has a near 0.9, so its low-pass term is under 0.1 % of "
                                                  "the peak, well inside the tolerance")]
            PLANTED.append(pytest.param(planted, bit, polarity, marks=marks,
                                        id=f"{planted.__name__}-bit{bit}-{'pos' if polarity > 0 else 'neg'}"))


@pytest.mark.parametrize("planted, bit, polarity", PLANTED)
def test_planted_error_fails_against_ngspice(simulated, planted, bit, polarity):
    with pytest.raises(MismatchError, match="is past"):
        threshold.compare_peak(simulated[bit][polarity], planted(bit, polarity), f"bit {bit} Va {polarity:+d}")


# Report

def test_main_prints_the_table(simulated, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(threshold, "simulate_peaks", lambda bit, folder: simulated[bit])
    assert threshold.main(["--run", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| bit | polarity | a | tauF (ns) |")
    assert lines[2 + 2 * len(BITS)] == ""
    assert lines[3 + 2 * len(BITS)].startswith("| bit | ak | tauFk (ns) |")
    assert len(lines) == 5 + 3 * len(BITS)


def test_converter_thresholds_follow_the_ladder():
    # Tk ak / trip is 1 less the low-pass term on a positive ring and 1 plus it on a negative one,
    # whose trip sits on the second lobe; the term is (1 - a) / (a w tauF) to a factor under 2
    trips = {1: 1.2, -1: 1.5}
    rows = [line.split("|")[1:-1] for line in threshold.converter_table(trips).splitlines()[2:]]
    assert [int(row[0]) for row in rows] == BITS
    for bit, row in zip(BITS, rows):
        values = threshold.filter_values(bit)
        attenuation, tau = values["a"], values["tau"]
        term = (1 - attenuation) / (attenuation * OMEGA * tau)
        positive, negative = (threshold.threshold(trips[polarity], attenuation, tau, TAU_X, polarity)
                              for polarity in (1, -1))
        assert 1 - 2 * term < attenuation * positive / trips[1] < 1 - term / 2
        assert 1 + term / 2 < attenuation * negative / trips[-1] < 1 + 2 * term
        assert [float(row[3]), float(row[4])] == [round(positive, 3), round(negative, 3)]
