#!/usr/bin/env python3
"""Cost of one thresholds transient on signoff's extracted filters, bits and start-up cell, wired as
keep_converter will be, for each way of finding the initial state and each step ceiling."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from keep.sim import spice, threshold

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
COMMAND = "studies/converter/cost.py"
CONFIG = "signoff/converter.toml"
CELLS = ["keep_filter1", "keep_filter2", "keep_filter3", "keep_filter4", "keep_bit", "keep_startup"]
BITS = (1, 2, 3, 4)
PARALLEL = 4

# the budget of one thresholds transient at tt on one thread (architecture, section Budgets)
BUDGET = 1.0

# timeline, in s: CLEAR high from the start and released 2 us before the ring; reads at the ring
# start and 15 us after it; a 1 us CLEAR pulse and a read 2 us after its end
CLEAR_RELEASE = 6e-6
RING = 8e-6
LATE = RING + 15e-6
PULSE = LATE + 1e-6
FINAL = PULSE + 1e-6 + 2e-6
STOP = FINAL + 0.5e-6
# a power-up from 0 V: the ramp, and CLEAR released once the start-up cell's hold has ended
RAMP = 1e-6
POWER_UP_SHIFT = 16e-6

# step trains (studies/startup, section Bench settings): a pulse with rise, top and fall of 2.5 c
# holds the step to about c. CLEAR edges and the RST edge behind them at 20 ns over 800 ns; the
# first two ring periods at 0.2 ns, as the trip bench; the power-up ramp at ramp/200.
CLEAR_CEILING, CLEAR_SPAN = 20e-9, 800e-9
RING_MARK, RING_MARKS = 0.8e-9, 12
RAMP_CEILING = RAMP / 200

SET_SHARE, CLEAR_SHARE = 0.8, 0.2
READS = ("start", "late", "final")

# ngspice's rusage lines that every run must print
RUSAGE = {"total": "Total iterations", "transient": "Transient iterations", "points": "Accepted timepoints",
          "rejected": "Rejected timepoints", "equations": "Circuit Equations", "analysis": "Transient analysis time"}

# the latch study's gmin; abstol of 10 fA as the start-up and filter benches, and of 1 pA
OPTIONS_FINE = ".option gmin=1e-15 abstol=1e-14 klu"
OPTIONS_PLAIN = ".option gmin=1e-15 abstol=1e-12 klu"

# settings of one transient: how the initial state is found, the options, the quiet ceiling, the
# ring's mark spacing (the step is a quarter of it) and the ceiling over the CLEAR edges, None for
# no train there
SETTINGS = {
    "op_100n": ("op", OPTIONS_FINE, 100e-9, RING_MARK, CLEAR_CEILING),
    "op_500n": ("op", OPTIONS_FINE, 500e-9, RING_MARK, CLEAR_CEILING),
    "op_plain_500n": ("op", OPTIONS_PLAIN, 500e-9, RING_MARK, CLEAR_CEILING),
    "nodeset_fine_500n": ("nodeset", OPTIONS_FINE, 500e-9, RING_MARK, CLEAR_CEILING),
    "nodeset_500n": ("nodeset", OPTIONS_PLAIN, 500e-9, RING_MARK, CLEAR_CEILING),
    "nodeset_1u_bare": ("nodeset", OPTIONS_PLAIN, 1e-6, RING_MARK, None),
    "nodeset_1u": ("nodeset", OPTIONS_PLAIN, 1e-6, RING_MARK, CLEAR_CEILING),
    "nodeset_1u_clear50n": ("nodeset", OPTIONS_PLAIN, 1e-6, RING_MARK, 50e-9),
    "nodeset_1u_ring0.5n_clear50n": ("nodeset", OPTIONS_PLAIN, 1e-6, 2e-9, 50e-9),
    "nodeset_1u_ring1n": ("nodeset", OPTIONS_PLAIN, 1e-6, 4e-9, CLEAR_CEILING),
    "nodeset_1u_ring1n_clear50n": ("nodeset", OPTIONS_PLAIN, 1e-6, 4e-9, 50e-9),
    "uic_500n": ("uic", OPTIONS_PLAIN, 500e-9, RING_MARK, CLEAR_CEILING),
}

# Guesses for the operating point with CLEAR high: the start-up cell settled (reference running,
# the supply good, the hold over) and every latch clear. Rails sit at the supply or at 0 V; the
# reference's nodes (X, and Y, RS and A below the supply) were read off operating points of the
# earlier start-up cell that ngspice found with its fallbacks at -40, 27 and 125 C, and the
# temperature nearest the corner's is taken.
RAIL_NETS = ["vdds", "pg", "td", "m", "clr", "cf"]
LOW_NETS = ["su", "pgb", "tr", "vt", "tdb", "cfb", "x2"]
REFERENCE = {-40: {"x": 0.67, "y": 0.87, "rs": 0.15, "a": 1.04},
             27: {"x": 0.57, "y": 0.77, "rs": 0.18, "a": 1.00},
             125: {"x": 0.44, "y": 0.62, "rs": 0.23, "a": 0.98}}
BIT_HIGH, BIT_LOW = ["vx", "va", "outb"], ["vg", "out"]


class StudyError(RuntimeError):
    pass


# Hand thresholds and the codes they predict

def hand_thresholds():
    """{(bit, polarity): Tk in V} of the threshold hand calculation."""
    return threshold.converter_thresholds(threshold.read_typical())


def amplitude(thresholds, polarity, below):
    """Va between the thresholds of bits below and below + 1, at their geometric mean, signed."""
    if below not in (1, 2, 3):
        raise StudyError(f"an amplitude lies between two bits' thresholds, so below must be 1 to 3, not {below!r}")
    return polarity * math.sqrt(thresholds[below, polarity] * thresholds[below + 1, polarity])


def expected(thresholds, va):
    """'set' or 'clear' for each bit at ring amplitude va."""
    polarity = 1 if va > 0 else -1
    return ["set" if thresholds[bit, polarity] < abs(va) else "clear" for bit in BITS]


def level(value, supply):
    if not math.isfinite(value):
        raise StudyError(f"a read of {value!r} is not a number")
    if value > SET_SHARE * supply:
        return "set"
    if value < CLEAR_SHARE * supply:
        return "clear"
    return "between"


def right(reads, supply, code):
    """True when every bit is clear at the ring start and after the final CLEAR, and reads the
    expected code 15 us after the ring."""
    for name in READS:
        if len(reads[name]) != len(BITS):
            raise StudyError(f"read {name} holds {len(reads[name])} bits, not {len(BITS)}")
    return ([level(value, supply) for value in reads["start"]] == ["clear"] * len(BITS)
            and [level(value, supply) for value in reads["late"]] == code
            and [level(value, supply) for value in reads["final"]] == ["clear"] * len(BITS))


# Deck

def train(name, start, ceiling, span):
    """A breakpoint train: pulses with equal rise, top and fall of 2.5 ceiling over span from start."""
    count = max(1, round(span / (10 * ceiling)))
    s = 2.5 * ceiling
    return [f"vm{name} m{name} 0 pulse(0 1 {start:.6g} {s:.6g} {s:.6g} {s:.6g} {10 * ceiling:.6g} {count})",
            f"rm{name} m{name} 0 1meg"]


def nodesets(corner):
    conditions = spice.corner(corner)
    supply = conditions.supply
    reference = REFERENCE[min(REFERENCE, key=lambda temperature: abs(temperature - conditions.temperature))]
    values = {f"xsu.{net}": supply for net in RAIL_NETS}
    values.update({f"xsu.{net}": 0.0 for net in LOW_NETS})
    values["xsu.x"] = reference["x"]
    values.update({f"xsu.{net}": supply - reference[net] for net in ("y", "rs", "a")})
    values["xsu.det"] = supply - reference["a"]
    values["rst"] = supply
    for bit in BITS:
        values[f"vddk{bit}"] = supply
        values.update({f"xb{bit}.{net}": supply for net in BIT_HIGH})
        values.update({f"xb{bit}.{net}": 0.0 for net in BIT_LOW})
        values[f"q{bit}"] = 0.0
    return [".nodeset " + " ".join(f"v({net})={value:.3f}" for net, value in values.items())]


def deck(netlists, corner, setting, va):
    """One thresholds transient at ring amplitude va."""
    if setting not in SETTINGS:
        raise StudyError(f"unknown setting {setting}; known are {', '.join(SETTINGS)}")
    start, options, ceiling, ring_mark, clear_ceiling = SETTINGS[setting]
    shift = POWER_UP_SHIFT if start == "uic" else 0.0
    release, ring, late, pulse, final, stop = (value + shift for value in
                                               (CLEAR_RELEASE, RING, LATE, PULSE, FINAL, STOP))
    lines = [f".include {path}" for path in netlists]
    lines += [f"xf{bit} vdd vddk{bit} 0 keep_filter{bit}" for bit in BITS]
    lines += [f"xb{bit} vddk{bit} vdd 0 rst q{bit} keep_bit" for bit in BITS]
    lines += ["xsu vdd 0 clear rst keep_startup"]
    lines += [f"cq{bit} q{bit} 0 100f" for bit in BITS]
    if start == "uic":
        lines += [f"vsup sup 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
                  f"vclear clear 0 pwl(0 0 {RAMP:.6g} {{vdd}} {release:.6g} {{vdd}} {release + 5e-9:.6g} 0"
                  f" {pulse:.6g} 0 {pulse + 5e-9:.6g} {{vdd}} {pulse + 1e-6:.6g} {{vdd}} {pulse + 1.005e-6:.6g} 0)"]
        lines += train("ramp", 0.0, RAMP_CEILING, RAMP)
    else:
        lines += ["vsup sup 0 dc {vdd}",
                  f"vclear clear 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 5e-9:.6g} 0"
                  f" {pulse:.6g} 0 {pulse + 5e-9:.6g} {{vdd}} {pulse + 1e-6:.6g} {{vdd}} {pulse + 1.005e-6:.6g} 0)"]
    lines += [f"vring vdd sup sin(0 {va:.6g} {threshold.FREQUENCY:g} {ring:.6g} {threshold.DAMPING:g})"]
    if clear_ceiling is not None:
        lines += train("release", release, clear_ceiling, CLEAR_SPAN)
        lines += train("pulse_on", pulse, clear_ceiling, CLEAR_SPAN)
        lines += train("pulse_off", pulse + 1e-6, clear_ceiling, CLEAR_SPAN)
    # marks over the first two ring periods, one every ring_mark with four steps between two
    count = round(RING_MARKS * RING_MARK / ring_mark)
    s = ring_mark
    lines += [f"vmring mring 0 pulse(0 1 {ring:.6g} {s:g} {s:g} {s:g} {4 * s:g} {count})", "rmring mring 0 1meg"]
    if start == "nodeset":
        lines += nodesets(corner)
    lines += [options]
    control = [" ".join(["save", *(f"v(q{bit})" for bit in BITS), "v(rst)"]),
               f"tran 0.1n {stop:.6g} 0 {ceiling:.6g}" + (" uic" if start == "uic" else ""),
               "rusage all", "let time_points = length(time)", "let last = length(time) - 1",
               "let time_end = time[last]", "print time_points time_end"]
    for name, at in zip(READS, (ring, late, final)):
        control += [f"meas tran {name}{bit} find v(q{bit}) at={at:.6g}" for bit in BITS]
    control += [f"meas tran rst_ring find v(rst) at={ring:.6g}"]
    header = [*spice.corner_lines(corner)]
    title = f"keep_converter thresholds transient, {setting}, {corner}, Va = {va:.4g} V"
    return spice.bench_deck(title, header, lines, control, ROOT), stop


# Running and reading

def init_lines(pdk_root):
    """signoff's .spiceinit for ngspice (the OSDI models in its order, one thread), with the kit's
    model folder on the source path for the corner lines."""
    tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    return ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            *(f"osdi {tech / 'osdi' / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi",
                                                          "r3_cmc.osdi")),
            f"setcs sourcepath = ( $sourcepath {tech / 'models'} )"]


def rusage(log, folder="."):
    """{key: number} of ngspice's rusage lines; every key of RUSAGE must appear once."""
    found = {}
    for key, label in RUSAGE.items():
        values = re.findall(rf"^\s*{re.escape(label)}\s*(?:\(seconds\))?\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise StudyError(f"ngspice printed '{label}' {len(values)} times in {folder}")
        found[key] = spice.number(values[0], f"'{label}'", folder)
    if found["transient"] > found["total"]:
        raise StudyError(f"{found['transient']:g} transient iterations exceed {found['total']:g} in all in {folder}")
    return found


def fallbacks(log):
    """ngspice's notes on operating-point fallbacks, in the order printed."""
    return re.findall(r"(dynamic gmin stepping|true gmin stepping|source stepping|Transient op started)", log)


def stopped(log):
    match = re.search(r"Timestep too small; time = (\S+),", log)
    return float(match.group(1)) if match else None


def signoff_init(folder):
    """folder/init/.spiceinit with init_lines(), for spice.run's userinit."""
    init = Path(folder) / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(init_lines(spice.pdk_root())) + "\n")
    return init


def run_one(text, folder, stop):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    names = ["time_points", "time_end", "rst_ring", *(f"{name}{bit}" for name in READS for bit in BITS)]
    begin = time.perf_counter()
    try:
        values = spice.run(text, folder, names, kit=False, userinit=signoff_init(folder))
        failure = None
    except spice.SpiceError as error:
        values, failure = None, error
    wall = time.perf_counter() - begin
    log_path = folder / "ngspice.log"
    log = log_path.read_text() if log_path.is_file() else ""
    record = {"wall": wall, "fallbacks": fallbacks(log), "stopped_at": stopped(log), "folder": str(folder)}
    if record["stopped_at"] is not None:
        return record
    if failure is not None:
        raise failure
    record.update(rusage(log, folder))
    if values["time_end"] < stop * (1 - 1e-9):
        raise StudyError(f"transient ended at {values['time_end']:.4g} s before {stop:.4g} s in {folder}")
    record["reads"] = {name: [values[f"{name}{bit}"] for bit in BITS] for name in READS}
    record["rst_ring"] = values["rst_ring"]
    return record


def extract(config=CONFIG, cells=CELLS):
    """signoff's extracted netlists of the cells, written to build/extracted."""
    program = shutil.which("signoff")
    if program is None:
        raise StudyError("signoff not found on PATH")
    result = subprocess.run([program, "extract", config, *cells], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    if result.returncode != 0:
        raise StudyError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StudyError(f"signoff extract wrote no {', '.join(missing)}")
    return paths


# rppd by hand, for the diagnostic with ideal resistors: sheet resistance, the model's width offset
# and its head resistance per end (resistors_mod.lib: rsh, xw and rzspec / w)
RPPD_SHEET, RPPD_WIDTH_OFFSET, RPPD_HEAD = 260.0, 0.006e-6, 35e-6
RPPD_LINE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$")


def ideal_resistors(text):
    """The netlist with every rppd written as an ideal resistor of its hand value: a diagnostic of
    what the rppd devices cost, never a cell to sign off."""
    lines, count = [], 0
    for line in text.splitlines():
        match = RPPD_LINE.match(line)
        if match:
            sizes = dict(word.split("=", 1) for word in match.group(4).split() if "=" in word)
            if sorted(sizes) != ["l", "w"]:
                raise StudyError(f"rppd line '{line}' must give l and w only")
            length, width = spice.scaled(sizes["l"]), spice.scaled(sizes["w"])
            if not length > 0 or not width > 0:
                raise StudyError(f"rppd line '{line}' has no positive size")
            value = RPPD_SHEET * length / (width + RPPD_WIDTH_OFFSET) + 2 * RPPD_HEAD / width
            lines.append(f"R{match.group(1)} {match.group(2)} {match.group(3)} {value:.6g}")
            count += 1
        elif " rppd " in f" {line} " and not line.lstrip().startswith("*"):
            raise StudyError(f"rppd line '{line}' not understood")
        else:
            lines.append(line)
    if count == 0:
        raise StudyError("the netlist holds no rppd to replace")
    return "\n".join(lines) + "\n"


def devices(path):
    """(rppd, MOS) instance counts of an extracted netlist."""
    text = Path(path).read_text()
    return (len(re.findall(r"^X\S*\s.*\srppd\s", text, re.MULTILINE)),
            len(re.findall(r"^X\S*\s.*\ssg13_hv_[np]mos\s", text, re.MULTILINE)))


# Report

def verdict(seconds, budget=BUDGET):
    if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds <= 0:
        raise StudyError(f"a transient time of {seconds!r} s is not a time")
    return "met" if seconds <= budget else "over"


# the sweep: each bit's hand threshold in both polarities times the bisection's bracket ends and 1
SWEEP_SHARES = (0.6, 1.0, 1.6)
# a read this close to a hand threshold is not judged
NEAR = 0.05


def sweep(thresholds):
    """Signed amplitudes over every bit's bracket, in the order bit, polarity, share."""
    return [polarity * share * thresholds[bit, polarity] for bit in BITS for polarity in threshold.POLARITIES
            for share in SWEEP_SHARES]


def near(thresholds, va, share=NEAR):
    """True when |va| lies within share of a hand threshold of its polarity."""
    polarity = 1 if va > 0 else -1
    return any(abs(abs(va) / thresholds[bit, polarity] - 1) < share for bit in BITS)


def row(setting, va, record, supply, code):
    if record["stopped_at"] is not None:
        return [setting, f"{va:+.3f}", "stopped", f"at {record['stopped_at'] * 1e6:.2f} us", "-", "-", "-",
                " ".join(record["fallbacks"]) or "none", "-"]
    return [setting, f"{va:+.3f}", f"{record['wall']:.2f}", f"{record['points']:g}", f"{record['transient']:g}",
            f"{record['total'] - record['transient']:g}", f"{record['analysis']:.2f}",
            ", ".join(sorted(set(record["fallbacks"]))) or "none",
            "at a threshold" if code is None else "yes" if right(record["reads"], supply, code) else "no"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="cost")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--startup", type=Path, help="an extracted keep_startup netlist in place of this build's")
    parser.add_argument("--settings", default=",".join(SETTINGS))
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    parser.add_argument("--sweep", action="store_true", help="every bit's bracket ends and threshold, both polarities")
    parser.add_argument("--ideal", default="", help="cells whose rppd become ideal resistors (a diagnostic)")
    options = parser.parse_args(arguments)
    ideal = [cell for cell in options.ideal.split(",") if cell]
    if sorted(set(ideal) - set(CELLS)):
        parser.error(f"--ideal names unknown cells {sorted(set(ideal) - set(CELLS))}; known are {', '.join(CELLS)}")
    settings = options.settings.split(",")
    unknown = sorted(set(settings) - set(SETTINGS))
    if unknown:
        parser.error(f"unknown settings {unknown}; known are {', '.join(SETTINGS)}")
    if not 1 <= options.parallel <= 8:
        parser.error("--parallel must be 1 to 8")
    if options.startup is not None and not options.startup.is_file():
        parser.error(f"start-up netlist {options.startup} not found")
    spice.corner(options.corner)
    command = " ".join([COMMAND, *(sys.argv[1:] if arguments is None else arguments)])

    root = HERE / "runs" / options.name
    root.mkdir(parents=True, exist_ok=True)
    netlists = extract()
    if options.startup is not None:
        netlists[-1] = options.startup.resolve()
    for cell, path in zip(CELLS, netlists):
        text = Path(path).read_text()
        (root / f"{cell}.spice").write_text(ideal_resistors(text) if cell in ideal else text)
    netlists = [root / f"{cell}.spice" for cell in CELLS]
    counts = {Path(path).stem: devices(path) for path in netlists}

    thresholds = hand_thresholds()
    amplitudes = sweep(thresholds) if options.sweep else [amplitude(thresholds, 1, 2), amplitude(thresholds, -1, 3)]
    supply = spice.corner(options.corner).supply
    jobs, keys = [], []
    for setting in settings:
        for va in amplitudes:
            text, stop = deck(netlists, options.corner, setting, va)
            folder = root / setting / f"va_{va:+.4f}"
            jobs.append(lambda text=text, folder=folder, stop=stop: run_one(text, folder, stop))
            keys.append((setting, va))
    started = time.perf_counter()
    records = spice.run_all(jobs, options.parallel)
    wall = time.perf_counter() - started

    rows = [row(setting, va, record, supply, None if near(thresholds, va) else expected(thresholds, va))
            for (setting, va), record in zip(keys, records)]
    table = "\n".join(["| Setting | Va (V) | Wall (s) | Points | Newton iterations | Operating-point iterations "
                       "| Analysis (s) | Fallbacks | Codes right |", "|---|---|---|---|---|---|---|---|---|"]
                      + ["| " + " | ".join(cells) + " |" for cells in rows])
    stops = sum(record["stopped_at"] is not None for record in records)
    counted = ", ".join(f"{cell} {rppd} rppd and {mos} MOS" for cell, (rppd, mos) in counts.items())
    if ideal:
        counted += f"; rppd written as ideal resistors in {', '.join(ideal)} (a diagnostic)"
    summary = "\n".join([f"# Thresholds transient cost, corner {options.corner}", "",
                         f"Command `{command}`, one thread per ngspice run and {options.parallel} runs at a time, "
                         f"{wall:.0f} s in all. Netlists: {counted}. {stops} of {len(records)} transients "
                         "stopped early.", "", table, ""])
    (root / "results.md").write_text(summary)
    (root / "results.json").write_text(json.dumps({
        "command": command, "corner": options.corner, "netlists": [str(path) for path in netlists],
        "devices": counts, "amplitudes": amplitudes, "wall_seconds": wall,
        "runs": [dict(record, setting=setting, va=va) for (setting, va), record in zip(keys, records)],
    }, indent=1) + "\n")
    print(summary)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError, threshold.ThresholdError) as error:
        sys.exit(f"study stopped: {error}")
