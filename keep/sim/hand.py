"""Hand values for the passive cells, and the ngspice benches that hold the kit models to them."""

import math

from keep.circuit import Instance
from keep.sim import spice

# rppd at res_typ (cornerRES.lib and the rppd subcircuit in resistors_mod.lib)
RPPD_SHEET = 260.0  # ohm/sq
RPPD_HEAD = 35e-6  # ohm m, per head, over the drawn width
RPPD_WIDTH_GAIN = 0.012  # um

# cap_cmim at cap_typ (cornerCAP.lib and cmim_core in capacitors_mod.lib)
CMIM_AREA = 1.5e-15  # F/um2
CMIM_EDGE = 40e-18  # F/um

# Simulation and hand agree to 2e-6 for rppd and exactly for cmim, which is the print
# resolution. We allow 0.1 % for field effects the formula leaves out: they reach 0.06 %
# in a single 0.5 um bar at 1 V. A dropped head or width term still fails.
RESISTANCE_TOLERANCE = 0.001
CAPACITANCE_TOLERANCE = 0.001

FREQUENCY = 1e6
COMMAND = "keep.sim.hand"


class MismatchError(AssertionError):
    pass


def serpentine_resistance(w, length, segments):
    """Ohms from A to B of segments rppd bars of w x length um in series.

    Each bar is rsh squares on the electrical width plus two heads of Rzspec / w.
    The electrical width is the drawn one plus 12 nm: the kit subcircuit passes
    w + 6 nm to r3_cmc, which adds its own xw of 6 nm.
    """
    body = RPPD_SHEET * segments * length / (w + RPPD_WIDTH_GAIN)
    heads = 2 * segments * RPPD_HEAD / (w * 1e-6)
    return body + heads


def mim_capacitance(w, l, units):
    """Farads of units cap_cmim of w x l um in parallel, plate area and edge."""
    return units * (CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l))


def positive(quantity, **values):
    """A MismatchError naming the first of values that is not a positive finite number."""
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{quantity}: {name} value {value!r} is not a positive number")


def compare(quantity, simulated, hand, tolerance):
    """Relative difference of simulated from hand; a MismatchError past the tolerance."""
    positive(quantity, simulated=simulated, hand=hand)
    difference = simulated / hand - 1
    if abs(difference) > tolerance:
        raise MismatchError(f"{quantity}: simulated {simulated:.6g}, hand {hand:.6g}, "
                            f"{difference:+.3%} is past {tolerance:.2%}")
    return difference


def compare_resistance(simulated, hand):
    return compare("resistance", simulated, hand, RESISTANCE_TOLERANCE)


def compare_capacitance(simulated, hand):
    return compare("capacitance", simulated, hand, CAPACITANCE_TOLERANCE)


# Benches

def bench_line(circuit, nets):
    return Instance("bench", circuit, nets).line()


def simulate_resistance(circuit, folder):
    """Operating point at res_typ and 27 C, 1 V from A to B and VSS at ground; R = V / I into B."""
    body = "\n".join([
        circuit.netlist(COMMAND),
        bench_line(circuit, {"A": "a", "B": "b", "VSS": "0"}),
        "Vdrive a 0 dc 1",
        "Vsense b 0 dc 0",
    ])
    control = ["op", "let resistance = 1 / i(vsense)", "print resistance"]
    text = spice.deck(f"{circuit.name} resistance", body, control, ["res_typ"])
    return spice.run(text, folder, ["resistance"])["resistance"]


def simulate_capacitance(circuit, folder):
    """AC at cap_typ and 27 C, 1 V on PLUS at 1 MHz; C = Im(I) / (2 pi f V) with I out of MINUS."""
    body = "\n".join([
        circuit.netlist(COMMAND),
        bench_line(circuit, {"PLUS": "plus", "MINUS": "minus"}),
        "Vdrive plus 0 dc 0 ac 1",
        "Vsense minus 0 dc 0",
    ])
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               f"let capacitance = imag(i(vsense)) / (2 * pi * {FREQUENCY:g})",
               "print capacitance"]
    text = spice.deck(f"{circuit.name} capacitance", body, control, ["cap_typ"])
    return spice.run(text, folder, ["capacitance"])["capacitance"]


# Start-up cell: release after a fast ramp

def rail_lag(ramp, tau, supply, level):
    """Seconds from the end of a linear ramp from 0 V to supply in ramp seconds until its first-order lag with
    time constant tau reaches level; negative when the lag reaches it during the ramp."""
    positive("rail lag", ramp=ramp, tau=tau, supply=supply, level=level)
    if level >= supply:
        raise MismatchError(f"rail lag: level {level:g} V is not below the supply {supply:g} V")

    def lagged(t):
        if t <= ramp:
            return supply / ramp * (t - tau * (1 - math.exp(-t / tau)))
        return supply * (1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau))

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if lagged(middle) < level else (low, middle)
    return high - ramp


def hold_time(resistance, capacitance, supply, switching):
    """Seconds for the timer node to fall from the supply to the switching level through R into C."""
    positive("hold time", resistance=resistance, capacitance=capacitance, supply=supply, switching=switching)
    if switching >= supply:
        raise MismatchError(f"hold time: switching level {switching:g} V is not below the supply {supply:g} V")
    return resistance * capacitance * math.log(supply / switching)
