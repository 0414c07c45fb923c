#!/usr/bin/env python3
"""Trip levels of keep_bit under supply ringing, per sizing and corner, and the MPD and MR current ratios."""

import argparse
import json
import math
import shutil
import sys
import time
from pathlib import Path

from keep.blocks.bit import Bit
from keep.sim import spice
from keep.sim.spice import CORNERS

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BENCH = ROOT / "benches" / "bit_trip.sp"
COMMAND = "studies/bit/run.py"
PARALLEL = 5
WEAK_MPD_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
POLARITIES = {"pos": 1.0, "neg": -1.0}

# MP1 as (w per finger, l, fingers) and INV1's pull-down, both in um. A to D are the
# prototype's four. The rest walk the rppd length below and above them and widen MP1.
VARIANTS = {
    "A": ((2.0, 0.45, 1), ("nmos", 0.3, 2.0, 1)),
    "B": ((8.0, 0.45, 1), ("nmos", 0.3, 10.0, 1)),
    "C": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 4)),
    "D": ((2.0, 0.45, 1), ("rppd", 0.5, 37.5, 8)),
    "E": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 2)),
    "F": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 5)),
    "G": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 6)),
    "H": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 7)),
    "I": ((2.0, 0.45, 1), ("rppd", 0.5, 25.0, 8)),
    "J": ((2.0, 0.45, 1), ("rppd", 0.5, 40.0, 10)),
    "K": ((4.0, 0.45, 1), ("rppd", 0.5, 25.0, 2)),
    "L": ((4.0, 0.45, 1), ("rppd", 0.5, 25.0, 4)),
    "M": ((4.0, 0.45, 1), ("rppd", 0.5, 25.0, 8)),
}
WEAK_MPD = (0.3, 6.0, 1)
LONGEST_SEGMENT = 40.0

# ringing of eq. (1) on VDD and VDDK together
FREQUENCY = 50e6
DAMPING = 2.62e7
DELAY = 100e-9
RING = 500e-9
RESET_FALL = 40e-9
EDGE = 1e-9
TMAX = 0.1e-9
# time points; the 0.1 ns step over 600 ns needs about 6000
STEP_LIMIT = 100000

LOWEST, HIGHEST, STEPS = 0.5, 6.0, 10
SET_SHARE, CLEAR_SHARE = 0.9, 0.1
SPREAD_LIMIT = 15.0
WEAK_RISE, WEAK_LOW, WEAK_HIGH = 1.25, 0.6, 1.6
LEAST_RATIO = 2.0
PEAK_SHARE = 0.88
BIT4_SHARE = 0.2
CLAMP_SUPPLY, CLAMP_WINDOW = 3.63, 1.25

# The default gmin of 1 pS passes more current than the latch devices do at -40 C, as in
# studies/latch, so both decks run with the latch study's standard tolerances.
OPTIONS = ".option gmin=1e-15 abstol=1e-16"


class StudyError(RuntimeError):
    pass


def read_bench(path=BENCH):
    """Text of the trip bench, which the studies run outside signoff at a corner of their own."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"bench {path} not found")
    return path.read_text()


def bench_deck(netlist, corner, circuit, control, title):
    """A bench's circuit and control at a corner, on the cell in netlist."""
    return spice.corner_bench_deck(title, netlist, corner, circuit, control, ROOT)


# Netlist sources

# testbench net of each cell port; one source rings VDD and VDDK together
PORT_NETS = {"VDDK": "ring", "VDD": "ring", "VSS": "vss", "RST": "rst", "Q": "q"}


class Source:
    """One netlist and the cell under test in it, with the cell's ports in .subckt order."""

    def __init__(self, label, text, subckt, out_node="out", bit=None):
        self.label, self.text, self.subckt, self.out_node, self.bit = label, text, subckt, out_node, bit
        self.ports = spice.subckt_ports(text, subckt)
        names = [port.upper() for port in self.ports]
        missing = [port for port in PORT_NETS if port not in names]
        unknown = [port for port in self.ports if port.upper() not in PORT_NETS]
        if missing or unknown or len(set(names)) != len(names):
            raise StudyError(f"{subckt}: ports {self.ports} must be VDDK, VDD, VSS, RST and Q, each once, "
                             f"in any order (missing {missing}, unknown {unknown})")

    def instance(self):
        return f"xbit {' '.join(PORT_NETS[port.upper()] for port in self.ports)} {self.subckt}"


def variant_bit(variant, weak_mpd=False):
    if variant not in VARIANTS:
        raise StudyError(f"unknown variant {variant}; known are {', '.join(VARIANTS)}")
    mp1, pull_down = VARIANTS[variant]
    if pull_down[0] == "rppd" and pull_down[2] > LONGEST_SEGMENT:
        raise StudyError(f"variant {variant}: rppd segments of {pull_down[2]} um are longer than {LONGEST_SEGMENT} um")
    sizes = {"MP1": mp1}
    name = f"keep_bit_{variant.lower()}"
    if weak_mpd:
        sizes["MPD"] = WEAK_MPD
        name += "_weak_mpd"
    return Bit(name, sizes=sizes, pull_down=pull_down)


def schematic_source(variant, weak_mpd=False):
    bit = variant_bit(variant, weak_mpd)
    label = f"{variant}, MPD 0.3/6" if weak_mpd else variant
    return Source(label, bit.circuit.netlist(COMMAND), bit.name, bit=bit)


def describe(variant):
    (w, l, fingers), (kind, width, length, count) = VARIANTS[variant]
    mp1 = f"{fingers} x {w:g}/{l:g}" if fingers > 1 else f"{w:g}/{l:g}"
    if kind == "nmos":
        pull_down = f"nmos {count} x {width:g}/{length:g}" if count > 1 else f"nmos {width:g}/{length:g}"
    else:
        pull_down = f"rppd {width:g} x {length * count:g} um ({count} x {length:g})"
    return mp1, pull_down


# Reading one transient

def state(values, supply, tstop, folder):
    """'set' or 'clear' from the printed values, and StudyError for anything else."""
    for name in ("time_end", "q_start", "out_start", "q_end", "out_end"):
        if name not in values:
            raise StudyError(f"no value for {name} in {folder}")
        if not isinstance(values[name], float) or not math.isfinite(values[name]):
            raise StudyError(f"{name} = {values[name]!r} is not a number in {folder}")
    if values["time_end"] < tstop * (1 - 1e-9):
        raise StudyError(f"transient stopped at {values['time_end']:.4g} s before {tstop:.4g} s in {folder}")
    if not (values["q_start"] < CLEAR_SHARE * supply and values["out_start"] < CLEAR_SHARE * supply):
        raise StudyError(f"bit not clear at the start of the ring (Q {values['q_start']:.3g} V, "
                         f"OUT {values['out_start']:.3g} V) in {folder}")
    high, low = SET_SHARE * supply, CLEAR_SHARE * supply
    if values["q_end"] > high and values["out_end"] > high:
        return "set"
    if values["q_end"] < low and values["out_end"] < low:
        return "clear"
    raise StudyError(f"bit neither set nor clear at the end (Q {values['q_end']:.3g} V, "
                     f"OUT {values['out_end']:.3g} V) in {folder}")


def transient_deck(source, netlist, corner, amplitude):
    supply = CORNERS[corner].supply
    tstop = DELAY + RING
    body = "\n".join([
        OPTIONS,
        f".include {netlist}",
        f"vring ring 0 sin({supply:g} {amplitude:.9g} {FREQUENCY:g} {DELAY:g} {DAMPING:g})",
        "vss vss 0 0",
        f"vrst rst 0 pulse({supply:g} 0 {RESET_FALL:g} {EDGE:g} {EDGE:g} 1 2)",
        source.instance(),
    ])
    out = f"v(xbit.{source.out_node})"
    control = [
        f"stop after {STEP_LIMIT}",
        f"tran {TMAX:g} {tstop:g} 0 {TMAX:g}",
        "let last = length(time) - 1",
        "let steps = length(time)",
        "let time_end = time[last]",
        f"meas tran q_start find v(q) at={DELAY:g}",
        f"meas tran out_start find {out} at={DELAY:g}",
        "let q_end = v(q)[last]",
        f"let out_end = {out}[last]",
        "let ring_high = vecmax(v(ring))",
        "let ring_low = vecmin(v(ring))",
        "print steps time_end q_end out_end ring_high ring_low",
    ]
    title = f"keep_bit trip, {source.label}, corner {corner}, Va = {amplitude:+.4f} V"
    return spice.corner_deck(title, body, control, corner), tstop


TRANSIENT_VALUES = ["steps", "time_end", "q_start", "out_start", "q_end", "out_end", "ring_high", "ring_low"]


class Bench:
    def __init__(self):
        self.timings = []

    def place(self, source, folder):
        """Netlist copy in folder, which holds one subfolder per corner."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{source.subckt}.spice").write_text(source.text)

    def transient(self, source, corner, amplitude, folder):
        # run folders sit at <variant>/<corner>/<polarity>/<step>, three below the netlist
        netlist = Path("..") / ".." / ".." / f"{source.subckt}.spice"
        text, tstop = transient_deck(source, netlist, corner, amplitude)
        values = spice.timed_run(text, folder, TRANSIENT_VALUES)
        self.timings.append(values["seconds"])
        return state(values, CORNERS[corner].supply, tstop, folder), values

    def trip(self, source, corner, polarity, folder):
        runs = []

        def decide(magnitude):
            amplitude = POLARITIES[polarity] * magnitude
            name = f"{len(runs):02d}_{magnitude:.4f}V"
            outcome, values = self.transient(source, corner, amplitude, folder / name)
            runs.append({"va": amplitude, "state": outcome, "folder": str(folder / name), **values})
            return outcome

        result = bisect(decide)
        result["runs"] = runs
        return result


# Bisection and the choice of sizing

def bisect(decide, lowest=LOWEST, highest=HIGHEST, steps=STEPS):
    """Least |Va| that sets, by bisection in log amplitude after checking both ends."""
    if decide(lowest) == "set":
        return {"trip": None, "centre": None, "outside": "below", "low": None, "high": lowest}
    if decide(highest) != "set":
        return {"trip": None, "centre": None, "outside": "above", "low": highest, "high": None}
    low, high = lowest, highest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if decide(middle) == "set":
            high = middle
        else:
            low = middle
    centre = math.sqrt(low * high)
    return {"trip": float(f"{centre:.3g}"), "centre": centre, "outside": None, "low": low, "high": high}


def deviations(trips):
    """{(corner, polarity): per cent against tt of the same polarity}, None where a trip is missing."""
    result = {}
    for (corner, polarity), trip in trips.items():
        typical = trips.get(("tt", polarity))
        result[(corner, polarity)] = None if trip is None or typical is None else 100.0 * (trip / typical - 1)
    return result


def spread(trips):
    """Largest |deviation| over every corner and polarity, infinite when a trip is missing."""
    values = list(deviations(trips).values())
    return math.inf if not values or None in values else max(abs(value) for value in values)


def choose(candidates, limit=SPREAD_LIMIT):
    """(variant, reason): the lowest positive tt trip within limit, else the smallest spread.

    candidates maps a variant to its {(corner, polarity): trip} over all seven corners and both polarities.
    """
    if not candidates:
        raise StudyError("no variant to choose from")
    needed = {(corner, polarity) for corner in CORNERS for polarity in POLARITIES}
    for variant, trips in candidates.items():
        if set(trips) != needed:
            raise StudyError(f"variant {variant} lacks {sorted(needed - set(trips))} for the choice")
    within = [variant for variant, trips in candidates.items() if spread(trips) <= limit]
    if within:
        best = min(within, key=lambda variant: (candidates[variant][("tt", "pos")], candidates[variant][("tt", "neg")]))
        return best, f"lowest positive tt trip with every deviation within +-{limit:g} %"
    best = min(candidates, key=lambda variant: spread(candidates[variant]))
    if spread(candidates[best]) == math.inf:
        return None, "every variant has a trip outside the bracket, so none is chosen"
    return best, f"no variant stays within +-{limit:g} %, so the one with the smallest spread"


def clamp_voltage(typical_trip):
    return CLAMP_SUPPLY + PEAK_SHARE * CLAMP_WINDOW * typical_trip / BIT4_SHARE


def weak_mpd_flags(result, typical):
    """(past +25 %, outside 0.6 to 1.6 times typical) for one bisection result."""
    if result["outside"] == "above":
        return True, True
    if result["outside"] == "below":
        return False, True
    ratio = result["centre"] / typical
    return ratio > WEAK_RISE, not WEAK_LOW <= ratio <= WEAK_HIGH


# Current ratios

def ratio_deck(bit, corner, peak):
    supply = CORNERS[corner].supply
    mpd, mp3 = bit.arrays["MPD"].circuit.name, bit.latch.arrays["MP3"].circuit.name
    mr, mp2 = bit.arrays["MR"].circuit.name, bit.latch.arrays["MP2"].circuit.name
    body = "\n".join([
        OPTIONS,
        f".include ../../{bit.name}.spice",
        f".param peak={peak:.6g}",
        "vpeak peak 0 {peak}",
        "vhalf half 0 {peak/2}",
        "vmpd half mpd_drain 0",
        "vmp3 mp3_drain half 0",
        f"xmpd mpd_drain peak 0 0 {mpd}",
        f"xmp3 mp3_drain 0 peak peak {mp3}",
        f"vsupply supply 0 {supply:g}",
        f"vout out 0 {supply / 2:g}",
        "vmr out mr_drain 0",
        "vmp2 mp2_drain out 0",
        f"xmr mr_drain supply 0 0 {mr}",
        f"xmp2 mp2_drain 0 supply supply {mp2}",
    ])
    control = [
        "op",
        "let mpd_current = i(vmpd)",
        "let mp3_current = i(vmp3)",
        "let mr_current = i(vmr)",
        "let mp2_current = i(vmp2)",
        "print mpd_current mp3_current mr_current mp2_current",
    ]
    title = f"keep_bit current ratios, {bit.name}, corner {corner}"
    return spice.corner_deck(title, body, control, corner)


def ratios(values, folder):
    for name in ("mpd_current", "mp3_current", "mr_current", "mp2_current"):
        if values[name] <= 0:
            raise StudyError(f"{name} = {values[name]:.3g} A flows the wrong way in {folder}")
    return values["mpd_current"] / values["mp3_current"], values["mr_current"] / values["mp2_current"]


# Running

def trip_text(results, variant, corner, polarity):
    result = results[(variant, corner, polarity)]
    return outside_text(result) if result["trip"] is None else f"{result['trip']:#.3g}"


def percent(value):
    return "n/a" if value is None else f"{value:+.1f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def outside_text(result):
    return f"< {LOWEST:g}" if result["outside"] == "below" else f"> {HIGHEST:g}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="keep_bit trip levels under supply ringing")
    parser.add_argument("--name", help="run folder under studies/bit/runs (default: schematic or the subckt name)")
    parser.add_argument("--variants", default=",".join(VARIANTS), help="comma-separated, of " + ", ".join(VARIANTS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--polarities", default="pos,neg")
    parser.add_argument("--netlist", type=Path, help="netlist file holding the cell instead of the schematic")
    parser.add_argument("--subckt", help="cell in --netlist")
    parser.add_argument("--out-node", default="out", help="latch output net inside the cell (default out)")
    parser.add_argument("--no-weak-mpd", action="store_true", help="skip the MPD 0.3/6 run of the chosen variant")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    options = parser.parse_args(arguments)

    corners = split(options.corners, CORNERS, "corner")
    polarities = split(options.polarities, POLARITIES, "polarity")
    if not 1 <= options.parallel <= PARALLEL:
        parser.error(f"--parallel must be 1 to {PARALLEL}")
    if (options.netlist is None) != (options.subckt is None):
        parser.error("--netlist and --subckt go together")
    if options.netlist:
        if not options.netlist.is_file():
            parser.error(f"netlist {options.netlist} not found")
        sources = {options.subckt: Source(options.subckt, options.netlist.read_text(), options.subckt,
                                          out_node=options.out_node)}
    else:
        sources = {variant: schematic_source(variant) for variant in split(options.variants, VARIANTS, "variant")}
    name = options.name or (options.subckt if options.netlist else "schematic")
    root = HERE / "runs" / name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    bench = Bench()
    for variant, source in sources.items():
        bench.place(source, root / variant)
    started = time.perf_counter()

    # trips
    keys = [(variant, corner, polarity) for variant in sources for corner in corners for polarity in polarities]
    outcomes = spice.run_all([lambda key=key: bench.trip(sources[key[0]], key[1], key[2],
                                                          root / key[0] / key[1] / key[2])
                              for key in keys], options.parallel)
    results = dict(zip(keys, outcomes))
    # deviations and the choice use the unrounded centres
    trips = {variant: {(corner, polarity): results[(variant, corner, polarity)]["centre"]
                       for corner in corners for polarity in polarities} for variant in sources}

    # current ratios, schematic only
    ratio_results = {}
    if not options.netlist:
        ratio_keys = [(variant, corner) for variant in sources for corner in corners
                      if results.get((variant, corner, "pos"), {}).get("trip") is not None]
        ratio_results = dict(zip(ratio_keys, spice.run_all(
            [lambda key=key: ratio_run(sources[key[0]].bit, key[1], trips[key[0]][(key[1], "pos")],
                                       root / key[0] / key[1] / "ratios") for key in ratio_keys], options.parallel)))

    # choice, the weak MPD and the clamp
    chosen, reason, weak = None, None, {}
    complete = set(corners) == set(CORNERS) and set(polarities) == set(POLARITIES)
    if complete and not options.netlist:
        chosen, reason = choose(trips)
        if chosen and not options.no_weak_mpd:
            source = schematic_source(chosen, weak_mpd=True)
            bench.place(source, root / f"{chosen}_weak_mpd")
            weak_keys = WEAK_MPD_CORNERS
            weak = dict(zip(weak_keys, spice.run_all(
                [lambda corner=corner: bench.trip(source, corner, "pos", root / f"{chosen}_weak_mpd" / corner / "pos")
                 for corner in weak_keys], options.parallel)))

    wall = time.perf_counter() - started
    report = write_report(root, name, options, sources, corners, polarities, results, trips, ratio_results,
                          chosen, reason, weak, bench.timings, wall)
    print(report)


def ratio_run(bit, corner, positive_trip, folder):
    peak = CORNERS[corner].supply + PEAK_SHARE * positive_trip
    values = spice.run(ratio_deck(bit, corner, peak), folder, ["mpd_current", "mp3_current", "mr_current",
                                                               "mp2_current"])
    set_ratio, clear_ratio = ratios(values, folder)
    return {"peak": peak, "set_ratio": set_ratio, "clear_ratio": clear_ratio, **values}


def split(text, known, what):
    items = [item.strip() for item in text.split(",") if item.strip()]
    unknown = [item for item in items if item not in known]
    if unknown or not items:
        raise SystemExit(f"unknown {what} {unknown or text!r}; known are {', '.join(known)}")
    return items


def summary_table(sources, corners, polarities, results, trips):
    header = ["Variant", "MP1 (um)", "Pull-down"]
    for polarity in polarities:
        header += [f"tt trip {polarity} (V)", f"Deviation {polarity} (%)"]
    rows = []
    for variant in sources:
        deviation = deviations(trips[variant])
        row = [variant, *describe(variant)]
        for polarity in polarities:
            values = [deviation[(corner, polarity)] for corner in corners]
            row.append(trip_text(results, variant, "tt", polarity) if "tt" in corners else "n/a")
            row.append("n/a" if None in values else f"{min(values):+.1f} to {max(values):+.1f}")
        rows.append(row)
    header.append("Largest deviation (%)")
    for row, variant in zip(rows, sources):
        value = spread(trips[variant])
        row.append("n/a" if value == math.inf else f"{value:.1f}")
    return table(header, rows)


def variant_table(variant, corners, polarities, results, trips):
    deviation = deviations(trips[variant])
    header = ["Corner"] + [f"{label} {polarity}" for polarity in polarities for label in ("Trip (V)", "Deviation (%)")]
    rows = []
    for corner in corners:
        row = [corner]
        for polarity in polarities:
            row += [trip_text(results, variant, corner, polarity), percent(deviation[(corner, polarity)])]
        rows.append(row)
    return table(header, rows)


def ratio_table(sources, corners, polarities, ratio_results):
    header = ["Variant", "Corner", "Peak S (V)", "MPD (uA)", "MP3 (uA)", "MPD/MP3", "MR (uA)", "MP2 (uA)",
              "MR/MP2", "Check"]
    rows = []
    for variant in sources:
        for corner in corners:
            result = ratio_results.get((variant, corner))
            if result is None:
                cause = "positive trip outside the bracket" if "pos" in polarities else "positive polarity not run"
                rows.append([variant, corner] + ["n/a"] * 7 + [f"not run, {cause}"])
                continue
            low = [label for label, value in (("MPD/MP3", result["set_ratio"]), ("MR/MP2", result["clear_ratio"]))
                   if value < LEAST_RATIO]
            rows.append([variant, corner, f"{result['peak']:.2f}", f"{result['mpd_current'] * 1e6:.1f}",
                         f"{result['mp3_current'] * 1e6:.2f}", f"{result['set_ratio']:.2f}",
                         f"{result['mr_current'] * 1e6:.1f}", f"{result['mp2_current'] * 1e6:.1f}",
                         f"{result['clear_ratio']:.2f}", f"{' and '.join(low)} below 2" if low else "ok"])
    return table(header, rows)


def weak_table(weak, typical):
    rows = []
    for corner, result in weak.items():
        rise, outside = weak_mpd_flags(result, typical)
        trip = result["trip"]
        rows.append([corner, f"{trip:#.3g}" if trip is not None else outside_text(result),
                     f"{result['centre'] / typical:.2f}" if trip is not None else "n/a",
                     "yes" if rise else "no", "yes" if outside else "no"])
    return table(["Corner", "Trip pos (V)", "Against chosen tt", "Past +25 %", "Outside 0.6 to 1.6"], rows)


def write_report(root, name, options, sources, corners, polarities, results, trips, ratio_results,
                 chosen, reason, weak, timings, wall):
    command = " ".join([COMMAND] + sys.argv[1:])
    netlist = f"cell {options.subckt} of {options.netlist}" if options.netlist else "schematic from keep/blocks/bit.py"
    sections = [f"# keep_bit trip levels, run {name}", "",
                f"Command `{command}` on the {netlist}. {len(timings)} transients took {mean(timings):.2f} s each "
                f"on average and {max(timings):.2f} s at most, and the run took {wall:.0f} s with "
                f"{options.parallel} in parallel.", ""]
    if options.netlist:
        sections += ["The current ratios and the choice of sizing need the schematic and are not run here.", ""]
    else:
        sections += ["## Summary", "", summary_table(sources, corners, polarities, results, trips), ""]

    for variant in sources:
        title = variant if options.netlist else f"Variant {variant}, MP1 {describe(variant)[0]}, {describe(variant)[1]}"
        sections += [f"## {title}", "", variant_table(variant, corners, polarities, results, trips), ""]

    if not options.netlist:
        sections += ["## Current ratios", "", ratio_table(sources, corners, polarities, ratio_results), ""]

    clamp = None
    if chosen:
        sections += ["## Chosen variant", "", f"{chosen} ({', '.join(describe(chosen))}): {reason}.", ""]
        if weak:
            sections += [f"## {chosen} with MPD 0.3/6", "", weak_table(weak, trips[chosen][("tt", "pos")]), ""]
        typical = results[(chosen, "tt", "pos")]["centre"]
        clamp = clamp_voltage(typical)
        sections += ["## Bit 4 clamp", "",
                     f"T4 = {typical:#.3g} V / {BIT4_SHARE:g} = {typical / BIT4_SHARE:.2f} V, so the clamp must hold "
                     f"at least {CLAMP_SUPPLY:g} V + {PEAK_SHARE:g} x {CLAMP_WINDOW:g} x T4 = {clamp:.2f} V.", ""]
    elif reason:
        sections += ["## Chosen variant", "", reason[0].upper() + reason[1:] + ".", ""]
    elif not options.netlist:
        sections += ["## Chosen variant", "", "A choice needs all seven corners and both polarities.", ""]

    text = "\n".join(sections)
    (root / "results.md").write_text(text)
    data = {
        "command": command,
        "netlist": str(options.netlist) if options.netlist else "schematic",
        "corners": corners,
        "polarities": polarities,
        "variants": {variant: {
            "mp1": None if options.netlist else list(VARIANTS[variant][0]),
            "pull_down": None if options.netlist else list(VARIANTS[variant][1]),
            "trips": {f"{corner}/{polarity}": results[(variant, corner, polarity)]
                      for corner in corners for polarity in polarities},
            "deviations": {f"{corner}/{polarity}": value
                           for (corner, polarity), value in deviations(trips[variant]).items()},
        } for variant in sources},
        "ratios": {f"{variant}/{corner}": result for (variant, corner), result in ratio_results.items()},
        "chosen": chosen,
        "reason": reason,
        "weak_mpd": weak,
        "clamp_bit4": clamp,
        "transients": len(timings),
        "seconds_per_transient": {"mean": mean(timings), "max": max(timings)},
        "wall_seconds": wall,
    }
    (root / "results.json").write_text(json.dumps(data, indent=1) + "\n")
    return text


def mean(values):
    if not values:
        raise StudyError("no transient ran")
    return sum(values) / len(values)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, spice.SpiceError) as error:
        sys.exit(f"study stopped: {error}")
