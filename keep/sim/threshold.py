"""Hand thresholds of the four detector bits, and the ngspice bench that holds them to the filter schematic."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

from keep.blocks import rc
from keep.circuit import Instance
from keep.sim import hand, spice

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = ROOT / "benches" / "bit_typical.sp"
CONVERTER_TYPICAL = ROOT / "benches" / "converter_typical.sp"
COMMAND = "keep.sim.threshold"

# Reference stimulus: the benches write pi f / Q = 2.618e7 as 2.62e7, and so do we
FREQUENCY = rc.RING_FREQUENCY
DAMPING = 2.62e7
SUPPLY = 3.3
POLARITIES = (1, -1)
TRIP_NAMES = {1: "trip_pos_typical", -1: "trip_neg_typical"}

# Hand grid over the first three periods. Sampling a lobe every 2 ps reads its top to 1e-7.
PERIODS = 3
GRID = 2e-12

# Bench: ring from 1 ns, 60 ns of it at a 20 ps maximum step
RING_START = 1e-9
RING_SPAN = 60e-9
MAXIMUM_STEP = 20e-12

# rppd body capacitance to bn (the rppd subcircuit in resistors_mod.lib, cax, cpx and lhead).
# Every bar carries ca a + cp p at each end, with a = (l + lhead) w / 2 and p = l + lhead + w.
RPPD_AREA_CAPACITANCE = 90e-18  # F/um2
RPPD_EDGE_CAPACITANCE = 25e-18  # F/um
RPPD_HEAD_LENGTH = 0.86  # um

# The hand peak leaves out the current RX draws from VDDK, and the body capacitance is an
# estimate. Against the schematic that leaves +0.01 % to +0.38 % on the present filters, and it
# grows as C1 + C2 shrinks against CX. A low-pass term of the wrong sign fails at bits 2 to 4 and
# passes at bit 1, where the term is under 0.1 % of the peak (a listed miss).
PEAK_TOLERANCE = 0.008


class ThresholdError(ValueError):
    pass


# Hand calculation

def check_inputs(attenuation, tau_filter, tau_x, polarity):
    for name, value in (("tauF", tau_filter), ("tauX", tau_x)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ThresholdError(f"{name} = {value!r} s must be a positive number")
    if not isinstance(attenuation, (int, float)) or not 0 < attenuation <= 1:
        raise ThresholdError(f"attenuation a = {attenuation!r} must lie in (0, 1]")
    if polarity not in POLARITIES:
        raise ThresholdError(f"polarity {polarity!r} must be +1 or -1")


def response(attenuation, tau_filter, tau_x, polarity, times):
    """VDDK - VX per volt of Va at each time after the ring start.

    The ring is Im(exp(s t)) with s = -D + j w, and VDDK - VX is H(p) = (1 + a p tauF) / (1 + p tauF)
    times p tauX / (1 + p tauX) of it. From rest, the response is H(s) exp(s t) plus the residues
    of H(p) exp(p t) / (p - s) at the poles -1/tauF and -1/tauX.
    """
    check_inputs(attenuation, tau_filter, tau_x, polarity)
    s = complex(-DAMPING, 2 * math.pi * FREQUENCY)
    pole_f, pole_x = -1 / tau_filter, -1 / tau_x
    forced = (1 + attenuation * s * tau_filter) / (1 + s * tau_filter) * s * tau_x / (1 + s * tau_x)

    # H(p) = N(p) / ((p - pole_f) (p - pole_x)), and the two residues together are the divided
    # difference of G(p) = N(p) exp(p t) / (p - s). We take it as a difference quotient while the
    # poles are apart, because the residues one by one lose every digit as the poles meet.
    def numerator(p):
        return (1 + attenuation * p * tau_filter) * p / tau_filter

    def slope(p):
        return (1 + 2 * attenuation * p * tau_filter) / tau_filter

    if abs(pole_f - pole_x) > 1e-6 * abs(pole_x):
        def natural(t):
            return (numerator(pole_f) * math.exp(pole_f * t) / (pole_f - s)
                    - numerator(pole_x) * math.exp(pole_x * t) / (pole_x - s)) / (pole_f - pole_x)
    else:
        pole = (pole_f + pole_x) / 2

        def natural(t):
            value = numerator(pole) / (pole - s)
            return math.exp(pole * t) * (slope(pole) / (pole - s) - value / (pole - s) + t * value)

    return [polarity * (forced * cmath.exp(s * t) + natural(t)).imag for t in times]


def grid(periods=PERIODS, step=GRID):
    count = round(periods / FREQUENCY / step)
    return [index * step for index in range(count + 1)]


def pick_peak(values):
    """Largest positive excursion of a waveform that rests at zero."""
    values = list(values)
    if not values:
        raise ThresholdError("waveform is empty")
    bad = [index for index, value in enumerate(values)
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise ThresholdError(f"waveform holds {len(bad)} values that are not finite numbers, "
                             f"the first at sample {bad[0]}: {values[bad[0]]!r}")
    top = max(values)
    if top <= 0:
        raise ThresholdError(f"waveform has no positive excursion (largest value {top!r})")
    return top


def peak(attenuation, tau_filter, tau_x, polarity):
    """Peak of VDDK - VX per volt of Va on the lobe that sets the bit."""
    return pick_peak(response(attenuation, tau_filter, tau_x, polarity, grid()))


def threshold(trip, attenuation, tau_filter, tau_x, polarity):
    """|Va| in V that trips bit k, from the bit's own trip with VDDK on VDD (a = 1)."""
    if not isinstance(trip, (int, float)) or not math.isfinite(trip) or trip <= 0:
        raise ThresholdError(f"bit trip {trip!r} V must be a positive number")
    return trip * peak(1.0, tau_filter, tau_x, polarity) / peak(attenuation, tau_filter, tau_x, polarity)


# Hand inputs

def body_capacitance(w, length, segments):
    """F from a serpentine of rppd bars to their bn node, in the kit's model."""
    area = (length + RPPD_HEAD_LENGTH) * w / 2
    perimeter = length + RPPD_HEAD_LENGTH + w
    return segments * 2 * (RPPD_AREA_CAPACITANCE * area + RPPD_EDGE_CAPACITANCE * perimeter)


def line_capacitance(resistance, capacitance, far_ratio):
    """F that a uniform RC line adds to its near node at the ring frequency.

    The far end swings far_ratio times the near one. At low w R C this is C (1/3 + far_ratio / 6),
    the pi model, and on a long line sqrt(C / (2 w R)).
    """
    omega = 2 * math.pi * FREQUENCY
    gamma = cmath.sqrt(1j * omega * resistance * capacitance)
    current = gamma * (1 / cmath.tanh(gamma) - far_ratio / cmath.sinh(gamma)) / resistance
    return (current - (1 - far_ratio) / resistance).imag / omega


def bit_values():
    """RX, CX, the body capacitance of RX and tauX of the detector bit at res_typ and cap_typ."""
    network = rc.bit_rc()
    resistor = network.resistor
    resistance = hand.serpentine_resistance(resistor.w, resistor.length, resistor.segments)
    capacitance = sum(array.capacitance for _, array, _ in network.capacitors)
    body = body_capacitance(resistor.w, resistor.length, resistor.segments)
    return {"rx": resistance, "cx": capacitance, "body": body, "tau": resistance * capacitance}


def filter_values(bit, parasitic=None):
    """Hand values of filter k at res_typ and cap_typ: C1, C2, Cp, RF, ak and tauF."""
    rc.ladder(bit)
    resistor, first, second = rc.FILTERS[bit]
    c1 = hand.mim_capacitance(first[0], first[1], first[2] * first[3])
    c2 = hand.mim_capacitance(second[0], second[1], second[2] * second[3])
    cp = rc.PARASITIC[bit] if parasitic is None else parasitic
    rf = hand.serpentine_resistance(*resistor)
    attenuation = c1 / (c1 + c2 + cp)
    tau = rf * (c1 + c2 + cp)
    return {"c1": c1, "c2": c2, "cp": cp, "rf": rf, "a": attenuation, "tau": tau}


def filter_inputs(bit):
    """a, tauF and tauX of filter k loaded by RX and CX, as the schematic stands.

    The schematic has no layout parasitics, but every rppd bar carries its own body capacitance.
    We add to C2 what the RF and RX lines load VDDK with at 50 MHz. The RF line's share depends
    on a through the swing at its VDD end, so a is found by iteration.
    """
    bit_rc = bit_values()
    plain = filter_values(bit, parasitic=0.0)
    w, length, segments = rc.FILTERS[bit][0]
    filter_body = body_capacitance(w, length, segments)
    rx_share = line_capacitance(bit_rc["rx"], bit_rc["body"], 0.0)

    values = plain
    for _ in range(50):
        parasitic = rx_share + line_capacitance(plain["rf"], filter_body, 1 / values["a"])
        updated = filter_values(bit, parasitic=parasitic)
        if abs(updated["a"] - values["a"]) < 1e-12:
            break
        values = updated
    else:
        raise ThresholdError(f"bit {bit}: a did not settle with the body capacitance of RF and RX")
    return {"a": updated["a"], "tau_filter": updated["tau"], "tau_x": bit_rc["tau"], "parasitic": updated["cp"],
            "plain_a": plain["a"], "plain_tau_filter": plain["tau"]}


def read_typical(path=TYPICAL):
    """{+1: V, -1: V}, the typical trips of keep_bit from the .csparam lines of path."""
    found = read_csparams(path, "typical trips")
    trips = {}
    for polarity, name in TRIP_NAMES.items():
        if name not in found:
            raise ThresholdError(f"{path}: no .csparam {name}")
        trips[polarity] = found[name]
    return trips


def converter_name(bit, polarity):
    return f"bit{bit}_{'pos' if polarity > 0 else 'neg'}_typical"


def read_converter_typical(path=CONVERTER_TYPICAL):
    """{(bit, polarity): V}, the typical thresholds of keep_converter from the .csparam lines of path."""
    found = read_csparams(path, "typical thresholds")
    levels = {}
    for bit in sorted(rc.FILTERS):
        for polarity in POLARITIES:
            name = converter_name(bit, polarity)
            if name not in found:
                raise ThresholdError(f"{path}: no .csparam {name}")
            levels[bit, polarity] = found[name]
    unknown = sorted(set(found) - {converter_name(bit, polarity) for bit, polarity in levels})
    if unknown:
        raise ThresholdError(f"{path}: unknown .csparam {', '.join(unknown)}")
    return levels


def converter_thresholds(trips):
    """{(bit, polarity): Tk in V} by hand, from keep_bit's trips and the sized filters."""
    tau_x = bit_values()["tau"]
    levels = {}
    for bit in sorted(rc.FILTERS):
        values = filter_values(bit)
        for polarity in POLARITIES:
            levels[bit, polarity] = threshold(trips[polarity], values["a"], values["tau"], tau_x, polarity)
    return levels


def compare_thresholds(simulated, computed, tolerance):
    """Relative difference of each simulated threshold from its hand value; every key of the hand
    values must be simulated, and a MismatchError names each one past the tolerance."""
    missing = sorted(set(computed) - set(simulated))
    if missing:
        raise ThresholdError(f"no simulated threshold for {missing}")
    differences, failures = {}, []
    for key in sorted(computed):
        bit, polarity = key
        try:
            differences[key] = hand.compare(f"bit {bit} threshold at {'+' if polarity > 0 else '-'}Va",
                                            simulated[key], computed[key], tolerance)
        except hand.MismatchError as error:
            failures.append(str(error))
    if failures:
        raise hand.MismatchError("; ".join(failures))
    return differences


def read_csparams(path, what):
    """{name: positive number} of the .csparam lines of path; comments and blank lines aside."""
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{what} file {path} not found")
    pattern = re.compile(r"^\.csparam\s+(\w+)\s*=\s*(\S+)$", re.IGNORECASE)
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = pattern.match(text)
        if not match:
            raise ThresholdError(f"{path}:{number}: cannot read line {text!r} as '.csparam name = value'")
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise ThresholdError(f"{path}:{number}: {name} is given a second time")
        try:
            found[name] = float(value)
        except ValueError:
            raise ThresholdError(f"{path}:{number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise ThresholdError(f"{path}:{number}: {name} = {value!r} must be a positive number")
    return found


# Bench

def bench_text(bit):
    """Filter k loaded by RX and CX, once per polarity, on a ring at Va = +1 V and -1 V."""
    filter_circuit = rc.filter_network(bit).circuit
    load = rc.bit_rc().circuit
    lines = [filter_circuit.netlist(COMMAND), load.netlist(COMMAND)]
    for polarity in POLARITIES:
        tag = "pos" if polarity > 0 else "neg"
        lines += [
            Instance(f"filter_{tag}", filter_circuit, {"VDD": f"vdd_{tag}", "VDDK": f"vddk_{tag}", "VSS": "0"}).line(),
            Instance(f"load_{tag}", load, {"VDDK": f"vddk_{tag}", "VX": f"vx_{tag}", "VSS": "0"}).line(),
            f"vring_{tag} vdd_{tag} 0 sin({SUPPLY:g} {polarity} {FREQUENCY:g} {RING_START:g} {DAMPING:g})",
        ]
    stop = RING_START + RING_SPAN
    control = [f"tran {MAXIMUM_STEP:g} {stop:g} 0 {MAXIMUM_STEP:g}"]
    for tag in ("pos", "neg"):
        # VDDK and VX rest at the supply, so the first sample is the zero of the excursion
        control += [f"let swing_{tag} = v(vddk_{tag}) - v(vx_{tag})",
                    f"let peak_{tag} = vecmax(swing_{tag}) - swing_{tag}[0]",
                    f"print peak_{tag}"]
    return spice.deck(f"keep_filter{bit} loaded by RX and CX, ring peak", "\n".join(lines), control,
                      ["res_typ", "cap_typ"])


def simulate_peaks(bit, folder):
    """{+1: peak, -1: peak} of v(vddk) - v(vx) per volt of Va, by ngspice at res_typ and cap_typ."""
    values = spice.run(bench_text(bit), folder, ["peak_pos", "peak_neg"])
    return {1: values["peak_pos"], -1: values["peak_neg"]}


def compare_peak(simulated, computed, label="peak", tolerance=PEAK_TOLERANCE):
    return hand.compare(label, simulated, computed, tolerance)


# Report

def rows(folder, trips):
    for bit in sorted(rc.FILTERS):
        inputs = filter_inputs(bit)
        simulated = simulate_peaks(bit, Path(folder) / f"filter{bit}")
        for polarity in POLARITIES:
            computed = peak(inputs["a"], inputs["tau_filter"], inputs["tau_x"], polarity)
            level = threshold(trips[polarity], inputs["a"], inputs["tau_filter"], inputs["tau_x"], polarity)
            yield bit, polarity, inputs, computed, simulated[polarity], level


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {COMMAND}",
                                     description="Hand thresholds of the four bits, and their filter peaks by ngspice")
    parser.add_argument("--run", required=True, type=Path, help="folder for the ngspice runs")
    parser.add_argument("--typical", default=TYPICAL, type=Path, help="typical trips of keep_bit")
    arguments = parser.parse_args(argv)

    trips = read_typical(arguments.typical)
    print("| bit | polarity | a | tauF (ns) | hand peak | ngspice peak | difference (%) | Tk by hand (V) |")
    print("|---|---|---|---|---|---|---|---|")
    failures = []
    for bit, polarity, inputs, computed, simulated, level in rows(arguments.run, trips):
        difference = simulated / computed - 1
        print(f"| {bit} | {'+' if polarity > 0 else '-'} | {inputs['a']:.4f} | {inputs['tau_filter'] * 1e9:.1f} | "
              f"{computed:.5f} | {simulated:.5f} | {difference * 100:+.3f} | {level:.4f} |")
        try:
            compare_peak(simulated, computed, f"bit {bit} peak at Va {polarity:+d} V")
        except hand.MismatchError as error:
            failures.append(str(error))
    print()
    print(converter_table(trips))
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


def converter_table(trips):
    """Tk by hand from ak and tauFk of the sized filters, with the Cpk of the extracted cells."""
    levels = converter_thresholds(trips)
    lines = ["| bit | ak | tauFk (ns) | Tk positive (V) | Tk negative (V) |", "|---|---|---|---|---|"]
    for bit in sorted(rc.FILTERS):
        values = filter_values(bit)
        lines.append(f"| {bit} | {values['a']:.4f} | {values['tau'] * 1e9:.0f} | {levels[bit, 1]:.3f} | "
                     f"{levels[bit, -1]:.3f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
