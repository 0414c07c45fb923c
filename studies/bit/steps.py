#!/usr/bin/env python3
"""Trip bench under other step controls over the ring: trips, time points and time per transient."""

import argparse
import json
import sys
import time
from pathlib import Path

from keep.sim import spice

import run

COMMAND = "studies/bit/steps.py"
RING = 300e-9

# name -> (breakpoint spacing in ns, or None for no marks; marked window in ns; tmax in ns)
SETTINGS = {
    "none": (None, 300, 20),
    "mark_1.6": (1.6, 300, 20),
    "mark_0.8": (0.8, 300, 20),
    "mark_0.4": (0.4, 300, 20),
    "mark_0.2": (0.2, 300, 20),
    "mark_0.1": (0.1, 300, 20),
    "mark_0.4_short": (0.4, 150, 20),
    "mark_0.8_short": (0.8, 150, 20),
    "mark_0.8_tmax_100": (0.8, 300, 100),
    "mark_0.8_short_tmax_100": (0.8, 150, 100),
    "mark_0.8_tmax_500": (0.8, 300, 500),
    "mark_0.8_100ns_tmax_500": (0.8, 100, 500),
    "mark_0.8_60ns_tmax_500": (0.8, 60, 500),
    "mark_1.6_60ns_tmax_500": (1.6, 60, 500),
    "mark_1.2_60ns_tmax_500": (1.2, 60, 500),
    "mark_0.8_40ns_tmax_500": (0.8, 40, 500),
}
REFERENCE = "mark_0.1"
FIGURES = ["trip_pos", "trip_pos_lo", "trip_pos_hi", "trip_neg", "trip_neg_lo", "trip_neg_hi",
           "codes_wrong", "transients", "time_points"]


def mark_line(spacing, window):
    """Pulse source whose four edges a period put a breakpoint every spacing ns, over the whole number
    of periods nearest to window ns."""
    if spacing is None:
        return "* no step marks"
    if spacing <= 0 or window <= 0:
        raise run.StudyError(f"mark spacing {spacing} ns and window {window} ns must be positive")
    pulses = round(window / (4 * spacing))
    if pulses < 1:
        raise run.StudyError(f"window {window} ns holds no mark period of {4 * spacing:g} ns")
    edge = f"{spacing:g}n"
    return f"vmark mark 0 pulse(0 1 {{ring_start}} {edge} {edge} {edge} {4 * spacing:g}n {pulses})"


def bisection_line(control, steps):
    """control with the bench's count of bisection steps set to steps."""
    found = [index for index, line in enumerate(control) if line.split()[:2] == ["let", "bisection_steps"]]
    if len(found) != 1:
        raise run.StudyError(f"bench must set bisection_steps exactly once, found {len(found)}")
    if not isinstance(steps, int) or steps < 1:
        raise run.StudyError(f"bisection steps must be a positive whole number, not {steps!r}")
    return control[:found[0]] + [f"let bisection_steps = {steps}"] + control[found[0] + 1:]


def setting_deck(text, netlist, corner, setting, steps=None):
    if setting not in SETTINGS:
        raise run.StudyError(f"unknown setting {setting}; known are {', '.join(SETTINGS)}")
    spacing, window, coarse = SETTINGS[setting]
    title, circuit, control = spice.bench_parts(text)
    circuit = spice.replace_line(circuit, "vmark", mark_line(spacing, window))
    control = spice.replace_line(control, "tran", f"tran 0.1n 21.5u 0 {coarse:g}n")
    if steps is not None:
        control = bisection_line(control, steps)
    return run.bench_deck(netlist, corner, circuit, control, f"{title}, step setting {setting}")


def simulate(text, netlist, corner, setting, folder, steps=None):
    values = spice.timed_run(setting_deck(text, netlist, corner, setting, steps), folder, FIGURES)
    if values["transients"] < 2 * (steps or 7):
        raise run.StudyError(f"only {values['transients']:g} transients in {folder}")
    return dict(values, seconds_per_transient=values["seconds"] / values["transients"])


def overlaps(low, high, other_low, other_high):
    return low <= other_high and other_low <= high


def compare(results, reference=REFERENCE):
    """Per (setting, corner, polarity): centre against the reference's, in per cent, and interval overlap."""
    table = {}
    for (setting, corner), values in results.items():
        base = results.get((reference, corner))
        if base is None:
            raise run.StudyError(f"no {reference} run at {corner} to compare {setting} with")
        for polarity in ("pos", "neg"):
            key = f"trip_{polarity}"
            shift = 100.0 * (values[key] / base[key] - 1)
            same = overlaps(values[f"{key}_lo"], values[f"{key}_hi"], base[f"{key}_lo"], base[f"{key}_hi"])
            table[(setting, corner, polarity)] = (shift, same)
    return table


def report(results, comparison, corners, settings):
    rows = []
    for setting in settings:
        for corner in corners:
            values = results[(setting, corner)]
            cells = [setting, corner]
            for polarity in ("pos", "neg"):
                shift, same = comparison[(setting, corner, polarity)]
                cells += [f"{values[f'trip_{polarity}']:.4f}", f"{shift:+.2f}{'' if same else ' (apart)'}"]
            cells += [f"{values['time_points'] / values['transients']:.0f}", f"{values['seconds_per_transient']:.2f}",
                      f"{values['codes_wrong']:g}"]
            rows.append(cells)
    header = ["Setting", "Corner", "Trip pos (V)", "Against reference (%)", "Trip neg (V)",
              "Against reference (%)", "Points per transient", "Seconds per transient", "Codes wrong"]
    return run.table(header, rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=run.ROOT / "build" / "extracted" / "keep_bit.spice")
    parser.add_argument("--corners", default="tt,ff_hot,ss_cold_high")
    parser.add_argument("--settings", default=",".join(SETTINGS))
    parser.add_argument("--reference", default=REFERENCE, help="setting that the others are compared with")
    parser.add_argument("--bisection-steps", type=int, help="bisection steps per polarity (the bench's own: 7)")
    parser.add_argument("--name", default="steps")
    parser.add_argument("--parallel", type=int, default=run.PARALLEL)
    options = parser.parse_args(arguments)

    corners = run.split(options.corners, spice.CORNERS, "corner")
    settings = run.split(options.settings, SETTINGS, "setting")
    if options.reference not in settings:
        parser.error(f"--settings must include the reference {options.reference}")
    if not 1 <= options.parallel <= run.PARALLEL:
        parser.error(f"--parallel must be 1 to {run.PARALLEL}")
    if not options.netlist.is_file():
        parser.error(f"netlist {options.netlist} not found")

    root = run.HERE / "runs" / options.name
    root.mkdir(parents=True, exist_ok=True)
    netlist = root / "keep_bit.spice"
    netlist.write_text(options.netlist.read_text())
    text = run.read_bench()

    jobs = [(setting, corner) for setting in settings for corner in corners]
    start = time.perf_counter()
    outcomes = spice.run_all([lambda job=job: simulate(text, netlist.resolve(), job[1], job[0], root / job[0] / job[1],
                                                   options.bisection_steps) for job in jobs], options.parallel)
    wall = time.perf_counter() - start
    results = dict(zip(jobs, outcomes))
    comparison = compare(results, options.reference)

    summary = report(results, comparison, corners, settings)
    (root / "results.md").write_text(f"# Step settings of the trip bench\n\nCommand: `{COMMAND} "
                                     f"{' '.join(arguments or sys.argv[1:])}`\n\n{summary}\n\n"
                                     f"{len(jobs)} bench runs in {wall:.0f} s with {options.parallel} in parallel.\n")
    (root / "results.json").write_text(json.dumps({
        "command": COMMAND, "netlist": str(options.netlist), "reference": options.reference, "wall_seconds": wall,
        "runs": {f"{setting}/{corner}": values for (setting, corner), values in results.items()},
    }, indent=1))
    print(summary)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.StudyError, spice.SpiceError) as error:
        sys.exit(f"study stopped: {error}")
