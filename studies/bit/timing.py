#!/usr/bin/env python3
"""Run time of the trip bench on keep_bit and of a four-bit stand-in for the converter."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from keep.sim import spice, threshold

import run

COMMAND = "studies/bit/timing.py"
CORNER = "tt"
CELL = "keep_bit"
TYPICAL = threshold.TYPICAL
PARALLEL = 2

BENCH_FIGURES = ["trip_pos", "trip_neg", "codes_wrong", "transients", "time_points"]
BENCH_RUNS = 2
SOLVER_VARIANTS = ("klu", "klu_alter")
LEAST_TRANSIENTS = 14

# Va over trip_pos_typical, one share below the trip and one above
SHARES = (0.9, 1.1)
BITS = 4
READS = ("q_start", "q_late", "q_final")

# read levels of the bench, in V0
SET_SHARE, CLEAR_SHARE = 0.8, 0.2

# Cap on accepted time points for every single transient. The power-up at a 20 ns
# step needs about 56000, so a run that hits the cap has lost its step control.
STEP_LIMIT = 200000

# power-up
RAMP = 1e-3
RESET_HOLD = 10e-6
RESET_FALL = 10e-9
RING_DELAY = 35e-6
READ_DELAY = 15e-6
POWER_UP_SHARE = 1.6
POWER_UP_TMAX = {"ramp_200": RAMP / 200, "fixed_20n": 20e-9}

# converter thresholds run
CONVERTER_TRANSIENTS = 4 * 2 * 7
BAR = 60.0
STARTUP_MOS = (10, 20)

ANALYSIS = re.compile(r"^\s*Transient analysis time\s*=\s*(.*?)\s*$", re.MULTILINE)
MOS = re.compile(r"^\s*[xm]\S*\s.*\bsg13_(?:hv|lv)_[np]mos\b", re.IGNORECASE | re.MULTILINE)
RING = re.compile(r"^vring\s+ring\s+0\s+sin\(\s*\{vdd\}\s+(.+)\)\s*$", re.IGNORECASE)
MEASURE = re.compile(r"^meas\s+tran\s+(\w+)\s+find\s+v\(q\)\s+at\s*=\s*(\S+)$", re.IGNORECASE)


# Bench text

def mos_count(text):
    count = len(MOS.findall(text))
    if count == 0:
        raise run.StudyError("netlist holds no sg13 MOS instance")
    return count


def bench_tran(control):
    """Words of the bench's one tran line: tran, tstep, tstop, tstart, tmax."""
    found = [line.split() for line in control if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise run.StudyError(f"bench control must hold exactly one tran line, found {len(found)}")
    if len(found[0]) != 5:
        raise run.StudyError(f"bench tran line '{' '.join(found[0])}' must give tstep, tstop, tstart and tmax")
    for word in found[0][1:]:
        spice.scaled(word)
    return found[0]


def bench_reads(control):
    """{read name: time} of the bench's reads of v(q)."""
    reads = {}
    for line in control:
        match = MEASURE.match(line.strip())
        if match:
            if match.group(1) in reads:
                raise run.StudyError(f"bench reads {match.group(1)} twice")
            reads[match.group(1)] = match.group(2)
    if sorted(reads) != sorted(READS):
        found = ", ".join(reads) or "none"
        raise run.StudyError(f"bench must read exactly {', '.join(READS)} from v(q), found {found}")
    for value in reads.values():
        spice.scaled(value)
    return {name: reads[name] for name in READS}


# Decks

def instances(ports, count):
    """xbit1 to xbit<count>, all on the ring and RST, each with its own output q<n>."""
    nets = {"VDDK": "ring", "VDD": "ring", "VSS": "0", "RST": "rst", "Q": None}
    names = [port.upper() for port in ports]
    if sorted(names) != sorted(nets):
        raise run.StudyError(f"{CELL} ports {ports} must be VDDK, VDD, VSS, RST and Q, each once")
    if count < 1:
        raise run.StudyError(f"need at least one bit, not {count}")
    return [f"xbit{bit} {' '.join(nets[name] or f'q{bit}' for name in names)} {CELL}"
            for bit in range(1, count + 1)]


def printed(name, bit):
    return name.replace("q_", f"q{bit}_", 1)


def outputs(bit, reads):
    """{printed name: time} of reads of q<bit>."""
    return {printed(name, bit): at for name, at in reads.items()}


def printed_names(reads, count):
    return ["time_points", "time_end", *(name for bit in range(1, count + 1) for name in outputs(bit, reads))]


def transient_control(tran, reads, count):
    control = [f"stop after {STEP_LIMIT}", " ".join(tran), "rusage trantime",
               "let time_points = length(time)", "let last = length(time) - 1", "let time_end = time[last]",
               "print time_points time_end"]
    for bit in range(1, count + 1):
        control += [f"meas tran {name} find v(q{bit}) at={at}" for name, at in outputs(bit, reads).items()]
    return control


def transient_deck(text, netlist, ports, count, va):
    """One transient of the bench's timeline with count bits at ringing amplitude va."""
    title, circuit, control = spice.bench_parts(text)
    circuit = spice.set_param(spice.replace_line(circuit, "xbit", instances(ports, count)), "va", va)
    tran, reads = bench_tran(control), bench_reads(control)
    return run.bench_deck(netlist, CORNER, circuit, transient_control(tran, reads, count),
                          f"{title}, timing, {count} bits, Va = {va:.4g} V"), spice.scaled(tran[2]), reads


def power_up_times():
    ring_start = RAMP + RING_DELAY
    return {"release": RAMP + RESET_HOLD, "ring_start": ring_start, "tstop": ring_start + READ_DELAY}


def riding_ring(line):
    """The bench's ring source moved on top of the supply ramp."""
    match = RING.match(line.strip())
    if not match:
        raise run.StudyError(f"bench ring line '{line}' must be 'vring ring 0 sin({{vdd}} ...)'")
    return f"vring ring supply sin(0 {match.group(1)})"


def power_up_deck(text, netlist, ports, va, tmax):
    """1 ms supply ramp with RST on the supply, then one ring and reads before and after it."""
    title, circuit, control = spice.bench_parts(text)
    times = power_up_times()
    release = times["release"]
    # The bench's comments describe its own timeline, so they are dropped here.
    circuit = [line for line in circuit if not line.lstrip().startswith("*")]
    circuit = spice.replace_line(circuit, "xbit", instances(ports, BITS))
    circuit = spice.set_param(spice.set_param(circuit, "va", va), "ring_start", times["ring_start"])
    circuit = spice.replace_line(circuit, "vring", [f"vsupply supply 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
                                                    riding_ring(spice.only_line(circuit, "vring"))])
    circuit = spice.replace_line(circuit, "vrst", f"vrst rst 0 pwl(0 0 {RAMP:.6g} {{vdd}} {release:.6g} {{vdd}} "
                                                  f"{release + RESET_FALL:.6g} 0)")
    spice.only_line(circuit, "vmark")
    reads = {"q_before": f"{times['ring_start']:.6g}", "q_after": f"{times['tstop']:.6g}"}
    tran = ["tran", bench_tran(control)[1], f"{times['tstop']:.6g}", "0", f"{tmax:.6g}"]
    return run.bench_deck(netlist, CORNER, circuit, transient_control(tran, reads, BITS),
                          f"{title}, timing, power-up of {BITS} bits, tmax {tmax:.3g} s"), times["tstop"], reads


# Reading a run

def analysis_seconds(log, folder):
    """ngspice's own transient analysis time (CPU seconds) from rusage trantime."""
    found = ANALYSIS.findall(log)
    if len(found) != 1:
        raise run.StudyError(f"ngspice printed the transient analysis time {len(found)} times in {folder}")
    try:
        value = float(found[0])
    except ValueError:
        raise run.StudyError(f"transient analysis time '{found[0]}' is not a number in {folder}") from None
    if not 0 <= value < math.inf:
        raise run.StudyError(f"transient analysis time '{found[0]}' is not a time in {folder}")
    return value


def finished(values, tstop, folder):
    if values["time_end"] < tstop * (1 - 1e-9):
        raise run.StudyError(f"transient stopped at {values['time_end']:.4g} s before {tstop:.4g} s in {folder}")
    if values["time_points"] < 2 or values["time_points"] != round(values["time_points"]):
        raise run.StudyError(f"{values['time_points']:g} time points in {folder}")


def level(value, supply):
    if value > SET_SHARE * supply:
        return "set"
    if value < CLEAR_SHARE * supply:
        return "clear"
    return "between"


def states(values, reads, count, supply):
    """{read name: [state of q1 .. q<count>]}."""
    return {name: [level(values[printed(name, bit)], supply) for bit in range(1, count + 1)] for name in reads}


def load():
    return os.getloadavg()[0]


def uptime():
    result = subprocess.run(["uptime"], capture_output=True, text=True, check=True)
    return result.stdout.strip()


def simulate(text, folder, names):
    before = load()
    values = spice.timed_run(text, folder, names)
    return dict(values, load_start=before, load_end=load())


def bench_circuit(circuit, ports, count):
    """The bench's circuit with count bits on the ring; the first drives q, which the bench reads."""
    if count == 1:
        return circuit
    lines = instances(ports, count)
    lines[0] = " ".join("q" if word == "q1" else word for word in lines[0].split())
    return spice.replace_line(circuit, "xbit", lines)


def solver_variant(circuit, control, variant):
    """The bench with KLU in place of the default solver ('klu'), and with the ring's amplitude
    changed by alter in place of alterparam and reset ('klu_alter')."""
    if variant is None:
        return circuit, control
    if variant not in SOLVER_VARIANTS:
        raise run.StudyError(f"unknown solver variant {variant}; known are {', '.join(SOLVER_VARIANTS)}")
    option = spice.only_line(circuit, ".option")
    circuit = spice.replace_line(circuit, ".option", f"{option} klu")
    if variant == "klu_alter":
        words = RING.match(spice.only_line(circuit, "vring").strip())
        if not words or len(words.group(1).split()) != 4:
            raise run.StudyError("bench ring must read 'vring ring 0 sin({vdd} {va} F {ring_start} D)'")
        frequency, _, damping = words.group(1).split()[1:]
        start = spice.param_text(circuit, "ring_start")
        spice.only_line(control, "reset")
        control = [line for line in control if line.split()[:1] != ["reset"]]
        control = spice.replace_line(control, "alterparam",
                                     f"alter @vring[sin] = [ $&supply $&va_now {frequency} {start} {damping} ]")
    return circuit, control


def bench_job(text, netlist, folder, ports=None, count=1, variant=None):
    title, circuit, control = spice.bench_parts(text)
    circuit = bench_circuit(circuit, ports, count)
    circuit, control = solver_variant(circuit, control, variant)
    values = simulate(run.bench_deck(netlist, CORNER, circuit, control, f"{title}, timing, {count} bits"), folder,
                      BENCH_FIGURES)
    if values["transients"] < LEAST_TRANSIENTS:
        raise run.StudyError(f"only {values['transients']:g} transients in {folder}")
    return dict(values, seconds_per_transient=values["seconds"] / values["transients"],
                points_per_transient=values["time_points"] / values["transients"])


def single_job(built, count, expected, folder):
    text, tstop, reads = built
    values = simulate(text, folder, printed_names(reads, count))
    finished(values, tstop, folder)
    values["analysis_seconds"] = analysis_seconds((Path(folder) / "ngspice.log").read_text(), folder)
    values["states"] = states(values, reads, count, spice.CORNERS[CORNER].supply)
    values["right"] = all(state == expected.get(name, "clear") for name, found in values["states"].items()
                          for state in found)
    return values


# Estimate

def estimate(seconds_per_transient, bit_mos, bits=BITS, transients=CONVERTER_TRANSIENTS, bar=BAR,
             startup=STARTUP_MOS):
    """Converter thresholds run in s, scaled from the four-bit stand-in by the count of MOS instances."""
    if not 0 < seconds_per_transient < math.inf:
        raise run.StudyError(f"seconds per transient {seconds_per_transient!r} must be positive")
    if bit_mos < 1 or bits < 1 or transients < 1 or bar <= 0:
        raise run.StudyError("MOS count, bits, transients and bar must be positive")
    stand_in = bits * bit_mos
    rows = []
    for added in (0, *startup):
        per_transient = seconds_per_transient * (stand_in + added) / stand_in
        rows.append({"mos": stand_in + added, "seconds_per_transient": per_transient,
                     "run_seconds": per_transient * transients, "against_bar": per_transient * transients / bar})
    return rows


# Report

def load_text(values):
    return f"{values['load_start']:.1f} to {values['load_end']:.1f}"


def state_text(found):
    if len(set(found)) == 1:
        return f"all {found[0]}"
    return " ".join(found)


def growth(ratio):
    if ratio > BITS:
        return (f"Four bits took {ratio:.2f} times as long as one bit, more than in proportion to the MOS count, "
                "so the scaling may fall short for a larger circuit.")
    return (f"Four bits took {ratio:.2f} times as long as one bit, less than in proportion to the MOS count, "
            "because start-up and the sources are shared.")


def report(results, typical, bit_mos, estimates, started, ended, wall, parallel, command, step_control):
    bench_rows = [[str(index + 1), f"{values['seconds']:.1f}", f"{values['transients']:g}",
                   f"{values['time_points']:g}", f"{values['points_per_transient']:.0f}",
                   f"{values['seconds_per_transient']:.2f}", f"{values['trip_pos']:.4f}", f"{values['trip_neg']:.4f}",
                   f"{values['codes_wrong']:g}", load_text(values)]
                  for index, values in enumerate(results["bench"])]
    bench_rows += [[f"{index + 1}, {BITS} bits", f"{values['seconds']:.1f}", f"{values['transients']:g}",
                    f"{values['time_points']:g}", f"{values['points_per_transient']:.0f}",
                    f"{values['seconds_per_transient']:.2f}", f"{values['trip_pos']:.4f}", f"{values['trip_neg']:.4f}",
                    f"{values['codes_wrong']:g}", load_text(values)]
                   for index, values in enumerate(results["bench_four"])]
    bench_rows += [[f"{variant}, {BITS} bits", f"{values['seconds']:.1f}", f"{values['transients']:g}",
                    f"{values['time_points']:g}", f"{values['points_per_transient']:.0f}",
                    f"{values['seconds_per_transient']:.2f}", f"{values['trip_pos']:.4f}", f"{values['trip_neg']:.4f}",
                    f"{values['codes_wrong']:g}", load_text(values)]
                   for variant, values in results["bench_variant"].items()]
    bench = run.table(["Run", "Wall (s)", "Transients", "Time points", "Points per transient",
                       "Seconds per transient", "Trip pos (V)", "Trip neg (V)", "Codes wrong", "Load"], bench_rows)

    single_rows = []
    for key, values in results["single"].items():
        count, share = key
        single_rows.append([str(count), f"{share:g}", f"{share * typical:.3f}", f"{values['time_points']:g}",
                            f"{values['seconds']:.2f}", f"{values['analysis_seconds']:.2f}",
                            state_text(values["states"]["q_late"]), "yes" if values["right"] else "no",
                            load_text(values)])
    single = run.table(["Bits", "Va / typical", "Va (V)", "Time points", "Wall (s)", "Analysis (s)",
                        "Q late read", "Reads right", "Load"], single_rows)

    power_rows = []
    for setting, values in results["power_up"].items():
        power_rows.append([setting, f"{POWER_UP_TMAX[setting] * 1e9:g}", f"{values['time_points']:g}",
                           f"{values['seconds']:.1f}", f"{values['analysis_seconds']:.1f}",
                           state_text(values["states"]["q_before"]), state_text(values["states"]["q_after"]),
                           "yes" if values["right"] else "no", load_text(values)])
    power = run.table(["Setting", "tmax (ns)", "Time points", "Wall (s)", "Analysis (s)", "Q before ring",
                       "Q after ring", "Reads right", "Load"], power_rows)

    estimate_rows = [[basis, str(row["mos"]), f"{row['seconds_per_transient']:.2f}", f"{row['run_seconds']:.0f}",
                      f"{row['against_bar']:.2f}"]
                     for basis, rows in estimates.items() for row in rows]
    converter = run.table(["Basis", "MOS", "Seconds per transient", f"{CONVERTER_TRANSIENTS} transients (s)",
                           f"Against {BAR:g} s"], estimate_rows)

    one = sum(results["single"][(1, share)]["seconds"] for share in SHARES) / len(SHARES)
    four = sum(results["single"][(BITS, share)]["seconds"] for share in SHARES) / len(SHARES)
    wall_rows = estimates["four-bit bench"]
    low, high = wall_rows[1]["against_bar"], wall_rows[-1]["against_bar"]
    if high <= 1:
        verdict = f"The bar of {BAR:g} s is met, with the start-up cell included."
    elif wall_rows[0]["against_bar"] <= 1:
        verdict = (f"The four bits alone meet the bar of {BAR:g} s, but with the start-up cell the run misses it "
                   f"by up to a factor of {high:.2f}.")
    else:
        verdict = (f"The bar of {BAR:g} s is not met. With the start-up cell the run misses it by a factor of "
                   f"{low:.2f} to {high:.2f} (four-bit bench basis).")

    power_start = power_up_times()
    return "\n".join([
        f"# Run time of the trip bench and of a four-bit stand-in, corner {CORNER}", "",
        f"Command `{command}`, one thread per ngspice run and {parallel} runs at a time. The extracted "
        f"{CELL} holds {bit_mos} MOS instances. Load is the 1-minute load average at the start and the end "
        f"of each run. `uptime` read `{started}` before the first run and `{ended}` after the last, "
        f"and the study took {wall:.0f} s.", "",
        "## Trip bench", "",
        f"The bench's own control, with 7 bisection steps per polarity in one ngspice run, on {CELL} alone and "
        f"with {BITS} bits on the ring, the first of them driving the output that the bench reads. Its step marks are "
        f"`{step_control[0]}` and its tran line is `{step_control[1]}`. The single transients below keep both, "
        "and the power-up keeps the marks with its own tmax. A copy of the bench as run is kept in the run "
        "folder. The rows klu and klu_alter run the four-bit bench with the KLU solver, and klu_alter also sets "
        "the ring's amplitude with alter on the source in place of alterparam and reset.", "",
        bench, "",
        "## One transient", "",
        f"The bench's circuit and tran line with {CELL} once (output q1) or four times on the same ring and RST "
        f"(q1 to q4), trip_pos_typical = {typical:g} V. Wall time includes ngspice start-up and loading the "
        f"models, and the analysis time is the CPU time ngspice gives for the transient itself.", "",
        single, "",
        "## Power-up", "",
        f"Four bits, the supply ramped from 0 V to V0 in {RAMP * 1e3:g} ms with RST on it until "
        f"{RESET_HOLD * 1e6:g} us after the ramp, a ring of {POWER_UP_SHARE:g} x trip_pos_typical at "
        f"{power_start['ring_start'] * 1e3:g} ms under the bench's step marks, and reads at the ring start and "
        f"{READ_DELAY * 1e6:g} us later. Every run is capped at {STEP_LIMIT} time points.", "",
        power, "",
        "## Converter thresholds run", "",
        f"{CONVERTER_TRANSIENTS} transients, scaled from the mean four-bit transient by the MOS count "
        f"({BITS} x {bit_mos} in the bits, plus {STARTUP_MOS[0]} or {STARTUP_MOS[1]} in a start-up cell). "
        "The filter cells add rppd and cmim only, which we leave out of the scaling. The wall basis includes one "
        f"ngspice start-up per transient, which a single run of {CONVERTER_TRANSIENTS} transients pays once. "
        f"{growth(four / one)}", "",
        converter, "",
        verdict, "",
    ])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=run.ROOT / "build" / "extracted" / "keep_bit.spice")
    parser.add_argument("--name", default="timing")
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    options = parser.parse_args(arguments)
    if not 1 <= options.parallel <= PARALLEL:
        parser.error(f"--parallel must be 1 to {PARALLEL}")
    if not options.netlist.is_file():
        parser.error(f"netlist {options.netlist} not found")
    if not TYPICAL.is_file():
        parser.error(f"typical trips {TYPICAL} not found")
    command = " ".join([COMMAND, *(sys.argv[1:] if arguments is None else arguments)])

    root = run.HERE / "runs" / options.name
    root.mkdir(parents=True, exist_ok=True)
    for stale in ("results.md", "results.json"):
        (root / stale).unlink(missing_ok=True)
    cell = options.netlist.read_text()
    netlist = root / f"{CELL}.spice"
    netlist.write_text(cell)
    netlist = netlist.resolve()
    ports = spice.subckt_ports(cell, CELL)
    bit_mos = mos_count(cell)
    typical = threshold.read_typical(TYPICAL)[1]
    text = run.read_bench()
    (root / "bit_trip.sp").write_text(text)
    _, circuit, control = spice.bench_parts(text)
    step_control = (spice.only_line(circuit, "vmark").strip(), " ".join(bench_tran(control)))

    jobs = {}
    for index in range(BENCH_RUNS):
        jobs[("bench", index)] = lambda index=index: bench_job(text, netlist, root / "bench" / f"run_{index + 1}")
    for index in range(BENCH_RUNS):
        jobs[("bench_four", index)] = lambda index=index: bench_job(text, netlist, root / "bench_four" / f"run_{index + 1}",
                                                                    ports, BITS)
    for variant in SOLVER_VARIANTS:
        jobs[("bench_variant", variant)] = (lambda variant=variant:
                                            bench_job(text, netlist, root / "bench_four" / variant, ports, BITS, variant))
    for count in (1, BITS):
        for share in SHARES:
            built = transient_deck(text, netlist, ports, count, share * typical)
            expected = {"q_late": "set" if share > 1 else "clear"}
            jobs[("single", (count, share))] = (lambda built=built, count=count, expected=expected, share=share:
                                                single_job(built, count, expected,
                                                           root / "single" / f"bits_{count}_va_{share:g}"))
    for setting, tmax in POWER_UP_TMAX.items():
        built = power_up_deck(text, netlist, ports, POWER_UP_SHARE * typical, tmax)
        jobs[("power_up", setting)] = (lambda built=built, setting=setting:
                                       single_job(built, BITS, {"q_after": "set"}, root / "power_up" / setting))

    started_uptime = uptime()
    start = time.perf_counter()
    outcomes = spice.run_all(list(jobs.values()), options.parallel)
    wall = time.perf_counter() - start
    ended_uptime = uptime()

    results = {"bench": [], "bench_four": [], "bench_variant": {}, "single": {}, "power_up": {}}
    for (part, key), values in zip(jobs, outcomes):
        if part in ("bench", "bench_four"):
            results[part].append(values)
        else:
            results[part][key] = values
    four = [results["single"][(BITS, share)] for share in SHARES]
    estimates = {
        "wall": estimate(sum(values["seconds"] for values in four) / len(four), bit_mos),
        "analysis": estimate(sum(values["analysis_seconds"] for values in four) / len(four), bit_mos),
        "four-bit bench": estimate(sum(values["seconds_per_transient"] for values in results["bench_four"])
                                   / len(results["bench_four"]), bit_mos),
        **{f"four-bit bench, {variant}": estimate(results["bench_variant"][variant]["seconds_per_transient"], bit_mos)
           for variant in SOLVER_VARIANTS},
    }

    summary = report(results, typical, bit_mos, estimates, started_uptime, ended_uptime, wall, options.parallel,
                     command, step_control)
    (root / "results.md").write_text(summary)
    (root / "results.json").write_text(json.dumps({
        "command": command, "netlist": str(options.netlist), "corner": CORNER, "parallel": options.parallel,
        "trip_pos_typical": typical, "bit_mos": bit_mos, "uptime_start": started_uptime,
        "uptime_end": ended_uptime, "wall_seconds": wall,
        "bench_marks": step_control[0], "bench_tran": step_control[1], "bench": results["bench"],
        "bench_four": results["bench_four"], "bench_variant": results["bench_variant"],
        "single": {f"bits_{count}/va_{share:g}": values for (count, share), values in results["single"].items()},
        "power_up": {setting: dict(values, tmax=POWER_UP_TMAX[setting])
                     for setting, values in results["power_up"].items()},
        "estimate": {"transients": CONVERTER_TRANSIENTS, "bar_seconds": BAR, **estimates},
    }, indent=1) + "\n")
    print(summary)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.StudyError, spice.SpiceError, threshold.ThresholdError) as error:
        sys.exit(f"study stopped: {error}")
