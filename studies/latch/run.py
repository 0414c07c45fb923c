#!/usr/bin/env python3
"""Run the latch decks at every corner and write results.md."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_FOLDER = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MOS_LIBRARY = NGSPICE_FOLDER / "models" / "cornerMOShv.lib"
PARALLEL = 4

CORNERS = {
    "tt": ("mos_tt", 3.3, 27),
    "ss_cold": ("mos_ss", 2.97, -40),
    "ff_hot": ("mos_ff", 3.63, 125),
    "ss_cold_high": ("mos_ss", 3.63, -40),
    "ff_hot_low": ("mos_ff", 2.97, 125),
    "sf": ("mos_sf", 3.3, 27),
    "fs": ("mos_fs", 3.3, 27),
}

RAMPS = {"10ns": 10e-9, "1us": 1e-6, "100us": 100e-6, "1ms": 1e-3}

COLLAPSES = {
    "zero_fast": ("to 0 V, 1 ns fall, 10 ns rise", dict(bottom=0.0, fall=1e-9, dwell=10e-9, rise=10e-9)),
    "negative_fast": ("to -1.2 V, 1 ns fall, 10 ns rise", dict(bottom=-1.2, fall=1e-9, dwell=10e-9, rise=10e-9)),
    "zero_slow": ("to 0 V, 1 us fall, 1 us rise", dict(bottom=0.0, fall=1e-6, dwell=10e-6, rise=1e-6)),
}

STEPS = {"+10%": 0.1, "-10%": -0.1}

AMPLITUDES = [2.0, 2.5, 3.0, 3.5, 4.0, -2.0, -2.5, -3.0, -3.5, -4.0]
SET_AMPLITUDES = [3.0, 4.0, -3.0, -4.0]
LOADS = [10e-15, 20e-15, 30e-15]

# The default gmin of 1 pS passes more current than the devices do at -40 C and low VDD,
# and the PSP devices give ngspice no truncation error, so the step is set by tmax alone.
# The tight set repeats the benches with a quarter of the step and a tenth of the gmin.
TOLERANCES = {
    "standard": dict(options=dict(gmin=1e-15, abstol=1e-16), resolution=1.0),
    "tight": dict(options=dict(gmin=1e-16, abstol=1e-16), resolution=0.25),
}


class Study:
    def __init__(self, root, tolerance="standard", latch=None):
        self.root = root
        self.tolerance = tolerance
        self.latch = latch if latch is not None else (HERE / "latch.cir").read_text()

    def conditions(self, corner, **parameters):
        section, supply, temperature = CORNERS[corner]
        tolerance = TOLERANCES[self.tolerance]
        values = dict(load=0.0)
        values.update(parameters)
        lines = [
            f"* Corner {corner}",
            f".lib {MOS_LIBRARY} {section}",
            f".temp {temperature}",
            f".param supply={supply}",
            ".option " + " ".join(f"{name}={value:g}" for name, value in tolerance["options"].items()),
            f".param resolution={tolerance['resolution']}",
        ]
        lines += [f".param {name}={value:.6g}" for name, value in values.items()]
        return "\n".join(lines) + "\n"

    def prepare(self, bench, name, text):
        folder = self.root / bench / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(NGSPICE_FOLDER / ".spiceinit", folder / ".spiceinit")
        (folder / "latch.cir").write_text(self.latch)
        shutil.copy(HERE / f"{bench}.cir", folder / f"{bench}.cir")
        (folder / "conditions.cir").write_text(text)
        return bench, folder

    def run(self, jobs):
        jobs = list(jobs)
        with ThreadPoolExecutor(PARALLEL) as pool:
            outcomes = list(pool.map(simulate, [job for _, job in jobs]))
        results = {key: outcome for (key, _), outcome in zip(jobs, outcomes)}
        missing = [key for key, outcome in results.items() if not outcome]
        if missing:
            sys.exit(f"no RESULT line from {len(missing)} runs, first {missing[0]}")
        return results


def simulate(job):
    bench, folder = job
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "-o", "ngspice.log", f"{bench}.cir"], cwd=folder,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, env=environment, check=False)
    results = []
    for line in (folder / "ngspice.log").read_text().splitlines():
        if line.startswith("RESULT"):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            results.append({key: to_number(value) for key, value in fields.items()})
    return results


def to_number(text):
    try:
        return float(text)
    except ValueError:
        return text


def state(result, corner):
    supply = CORNERS[corner][1]
    if result["time_end"] < result["tstop"] * (1 - 1e-9):
        return "incomplete"
    high = result["out_end"] > 0.9 * supply and result["va_end"] < 0.1 * supply
    low = result["out_end"] < 0.1 * supply and result["va_end"] > 0.9 * supply
    return "set" if high else "clear" if low else "undecided"


def clear_nodes(corner):
    return dict(out_initial=0.0, va_initial=CORNERS[corner][1])


def set_nodes(corner):
    return dict(out_initial=CORNERS[corner][1], va_initial=0.0)


# Run folders

def power_up_jobs(study):
    for corner in CORNERS:
        for ramp_name, ramp in RAMPS.items():
            text = study.conditions(corner, ramp=ramp)
            yield ("power_up", corner, ramp_name), study.prepare("power_up", f"{corner}_{ramp_name}", text)


def collapse_jobs(study):
    for corner in CORNERS:
        for case, (_, parameters) in COLLAPSES.items():
            text = study.conditions(corner, **parameters)
            yield ("collapse", corner, case), study.prepare("collapse", f"{corner}_{case}", text)


def step_jobs(study):
    for corner in CORNERS:
        for initial, nodes in (("clear", clear_nodes(corner)), ("set", set_nodes(corner))):
            for step_name, step in STEPS.items():
                name = f"{corner}_{initial}_{'up' if step > 0 else 'down'}"
                text = study.conditions(corner, step=step, edge=1e-6, dwell=5e-6, **nodes)
                yield ("step", corner, (initial, step_name)), study.prepare("step", name, text)


def currents_jobs(study):
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        text = study.conditions(corner, stress=supply + 2.2) + ".csparam stress={stress}\n"
        yield ("currents", corner, None), study.prepare("currents", corner, text)


def coupling_jobs(study):
    for corner in CORNERS:
        yield ("coupling", corner, None), study.prepare("coupling", corner, study.conditions(corner))


def ringing_jobs(study, amplitudes=AMPLITUDES, set_amplitudes=SET_AMPLITUDES):
    for corner in CORNERS:
        for initial, nodes, values in (("clear", clear_nodes(corner), amplitudes),
                                       ("set", set_nodes(corner), set_amplitudes)):
            for amplitude in values:
                name = f"{corner}_{initial}_{amplitude:+.1f}V"
                text = study.conditions(corner, amplitude=amplitude, **nodes)
                yield ("ringing", corner, (initial, amplitude)), study.prepare("ringing", name, text)


def load_jobs(study, loads=LOADS):
    for corner in CORNERS:
        for load in loads:
            femtofarads = f"{load * 1e15:.0f}fF"
            text = study.conditions(corner, ramp=RAMPS["10ns"], load=load)
            yield (("load", "power_up"), corner, load), study.prepare("power_up", f"{corner}_10ns_{femtofarads}", text)
            text = study.conditions(corner, load=load, **COLLAPSES["negative_fast"][1])
            yield (("load", "collapse"), corner, load), study.prepare("collapse", f"{corner}_negative_fast_{femtofarads}", text)


BENCHES = {
    "power_up": power_up_jobs,
    "collapse": collapse_jobs,
    "step": step_jobs,
    "currents": currents_jobs,
    "coupling": coupling_jobs,
    "ringing": ringing_jobs,
    "load": load_jobs,
}


# Tables

def number(value, scale=1.0, digits=3):
    return f"{value * scale:.{digits}f}" if isinstance(value, float) else "n/a"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def power_up_table(results):
    rows = []
    for corner in CORNERS:
        runs = [results[("power_up", corner, ramp)][0] for ramp in RAMPS]
        resolved = [run["vdd_resolved"] for run in runs if isinstance(run["vdd_resolved"], float)]
        span = f"{min(resolved):.2f} to {max(resolved):.2f}" if resolved else "never"
        steps = max(int(run["steps"]) for run in runs)
        rows.append([corner] + [state(run, corner) for run in runs]
                    + [f"{min(run['margin'] for run in runs) * 1e3:.1f}", span, str(steps)])
    header = ["Corner"] + list(RAMPS) + ["Lowest OUT - VA (mV)", "VDD at OUT - VA = 0.5 V", "Most steps"]
    return table(header, rows)


def collapse_table(results):
    rows = []
    for corner in CORNERS:
        for case, (label, _) in COLLAPSES.items():
            run = results[("collapse", corner, case)][0]
            rows.append([corner, label, number(run["out_bottom"]), number(run["va_bottom"]),
                         number(run["margin"]), state(run, corner)])
    header = ["Corner", "Collapse", "OUT at bottom (V)", "VA at bottom (V)", "Lowest OUT - VA after (V)", "Final"]
    return table(header, rows)


def step_table(results):
    keys = [(initial, step) for initial in ("clear", "set") for step in STEPS]
    rows = []
    for corner in CORNERS:
        runs = {key: results[("step", corner, key)][0] for key in keys}
        out_high = max(runs[("clear", step)]["out_max"] for step in STEPS)
        rows.append([corner] + [state(runs[key], corner) for key in keys] + [f"{out_high * 1e3:.2f}"])
    header = ["Corner"] + [f"From {initial}, {step}" for initial, step in keys] + ["Highest OUT from clear (mV)"]
    return table(header, rows)


def currents_table(results):
    rows = []
    for corner in CORNERS:
        levels = set()
        for run in results[("currents", corner, None)]:
            if run["level"] in levels:
                continue
            levels.add(run["level"])
            rows.append([corner, f"{run['level']:.2f}", f"{run['inv2_pmos'] * 1e6:.1f}", f"{run['inv3_pmos'] * 1e6:.2f}",
                         f"{run['reference_nmos'] * 1e6:.1f}", f"{run['reference_nmos'] / run['inv3_pmos']:.1f}"])
    header = ["Corner", "Vsg = Vsd (V)", "INV2 PMOS (uA)", "INV3 PMOS (uA)", "NMOS 0.3/0.45 (uA)", "NMOS / INV3 PMOS"]
    return table(header, rows)


def coupling_table(results):
    rows = []
    for corner in CORNERS:
        run = results[("coupling", corner, None)][0]
        rows.append([corner, f"{run['out_share']:.3f}", f"{run['va_share']:.3f}"])
    return table(["Corner", "OUT / VDD", "VA / VDD"], rows)


def ringing_table(results):
    keys = [("clear", amplitude) for amplitude in AMPLITUDES] + [("set", amplitude) for amplitude in SET_AMPLITUDES]
    rows = []
    for corner in CORNERS:
        rows.append([corner] + [state(results[("ringing", corner, key)][0], corner) for key in keys])
    header = ["Corner"] + [f"{initial} {amplitude:+.1f} V" for initial, amplitude in keys]
    return table(header, rows)


def load_table(results, loads=LOADS):
    rows = []
    for corner in CORNERS:
        cells = [state(results[(("load", bench), corner, load)][0], corner)
                 for bench in ("power_up", "collapse") for load in loads]
        rows.append([corner] + cells)
    header = ["Corner"] + [f"{name} {load * 1e15:.0f} fF" for name in ("10 ns ramp", "-1.2 V collapse") for load in loads]
    return table(header, rows)


TABLES = {
    "power_up": ("Power-up ramps", power_up_table),
    "collapse": ("Collapse from the set state", collapse_table),
    "step": ("Supply steps with 1 us edges", step_table),
    "currents": ("PMOS saturation currents", currents_table),
    "coupling": ("Capacitive share of VDD at VDD = 0", coupling_table),
    "ringing": ("Supply ringing at 50 MHz, Q = 6", ringing_table),
    "load": ("Extra load from OUT to VSS", load_table),
}


def main(arguments):
    tolerance = "standard"
    if arguments[:1] == ["--tight"]:
        tolerance = "tight"
        arguments = arguments[1:]
    benches = arguments or list(BENCHES)
    root = HERE / "runs" / tolerance
    study = Study(root, tolerance)
    results = study.run(job for bench in benches for job in BENCHES[bench](study))

    sections = [f"## {TABLES[bench][0]}\n\n{TABLES[bench][1](results)}\n" for bench in benches]
    text = "\n".join(sections)
    (root / "results.md").write_text(f"# Latch results, {tolerance} tolerances\n\n" + text)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
