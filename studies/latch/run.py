#!/usr/bin/env python3
"""Run the latch decks at every corner and write results.md."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = HERE / "runs"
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
    "to_0V_fast": dict(bottom=0.0, fall=1e-9, dwell=10e-9, rise=10e-9),
    "to_-1.2V_fast": dict(bottom=-1.2, fall=1e-9, dwell=10e-9, rise=10e-9),
    "to_0V_slow": dict(bottom=0.0, fall=1e-6, dwell=10e-6, rise=1e-6),
}

STEPS = {"+10%": 0.1, "-10%": -0.1}

# The default gmin of 1 pS passes more current than the devices do at -40 C and low VDD,
# and the PSP devices give ngspice no truncation error, so the step is set by tmax alone.
# The tight set repeats a bench with a quarter of the step and smaller tolerances.
TOLERANCES = {
    "standard": dict(options=dict(gmin=1e-15, abstol=1e-18), resolution=1.0),
    "tight": dict(options=dict(gmin=1e-16, abstol=1e-19, reltol=1e-4), resolution=0.25),
}
TOLERANCE = "standard"


def conditions(corner, **parameters):
    section, supply, temperature = CORNERS[corner]
    lines = [
        f"* Corner {corner}",
        f".lib {MOS_LIBRARY} {section}",
        f".temp {temperature}",
        f".param supply={supply}",
        ".option " + " ".join(f"{name}={value:g}" for name, value in TOLERANCES[TOLERANCE]["options"].items()),
        f".param resolution={TOLERANCES[TOLERANCE]['resolution']}",
    ]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def prepare(bench, name, text):
    folder = RUNS / (bench if TOLERANCE == "standard" else f"{bench}_{TOLERANCE}") / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(NGSPICE_FOLDER / ".spiceinit", folder / ".spiceinit")
    shutil.copy(HERE / "latch.cir", folder / "latch.cir")
    shutil.copy(HERE / f"{bench}.cir", folder / f"{bench}.cir")
    (folder / "conditions.cir").write_text(text)
    return folder


def simulate(job):
    bench, folder = job
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{bench}.cir"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, env=environment, check=False)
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


def complete(result):
    return result["time_end"] >= result["tstop"] * (1 - 1e-9)


def state(result, supply):
    if not complete(result):
        return "incomplete"
    high = result["out_end"] > 0.9 * supply and result["va_end"] < 0.1 * supply
    low = result["out_end"] < 0.1 * supply and result["va_end"] > 0.9 * supply
    return "set" if high else "clear" if low else "undecided"


# Run folders

def power_up_jobs():
    for corner in CORNERS:
        for ramp_name, ramp in RAMPS.items():
            name = f"{corner}_{ramp_name}"
            yield ("power_up", corner, ramp_name), prepare("power_up", name, conditions(corner, ramp=ramp))


def collapse_jobs():
    for corner in CORNERS:
        for case, parameters in COLLAPSES.items():
            name = f"{corner}_{case}"
            yield ("collapse", corner, case), prepare("collapse", name, conditions(corner, **parameters))


def step_jobs():
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        for initial, (out, va) in {"clear": (0.0, supply), "set": (supply, 0.0)}.items():
            for step_name, step in STEPS.items():
                name = f"{corner}_{initial}_{step_name.replace('%', 'pct')}"
                text = conditions(corner, step=step, edge=1e-6, dwell=5e-6, out_initial=out, va_initial=va)
                yield ("step", corner, (initial, step_name)), prepare("step", name, text)


def currents_jobs():
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        text = conditions(corner, stress=supply + 2.2) + ".csparam stress={stress}\n"
        yield ("currents", corner, None), prepare("currents", corner, text)


BENCHES = {
    "power_up": power_up_jobs,
    "collapse": collapse_jobs,
    "step": step_jobs,
    "currents": currents_jobs,
}


# Tables

def power_up_table(results):
    rows = ["| Corner | " + " | ".join(RAMPS) + " | Smallest OUT - VA (V) | VDD at OUT - VA = 0.5 V |",
            "|---" * (len(RAMPS) + 3) + "|"]
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        cells = [state(results[("power_up", corner, ramp)][0], supply) for ramp in RAMPS]
        margins = [results[("power_up", corner, ramp)][0]["margin"] for ramp in RAMPS]
        resolved = [results[("power_up", corner, ramp)][0]["vdd_resolved"] for ramp in RAMPS]
        resolved = [value for value in resolved if isinstance(value, float)]
        span = f"{min(resolved):.2f} to {max(resolved):.2f}" if resolved else "never"
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {min(margins):.3f} | {span} |")
    return "\n".join(rows)


def collapse_table(results):
    rows = ["| Corner | Case | OUT at bottom (V) | VA at bottom (V) | Smallest OUT - VA after (V) | Final |",
            "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        for case in COLLAPSES:
            result = results[("collapse", corner, case)][0]
            rows.append(f"| {corner} | {case} | {result['out_bottom']:.3f} | {result['va_bottom']:.3f} "
                        f"| {result['margin']:.3f} | {state(result, supply)} |")
    return "\n".join(rows)


def step_table(results):
    keys = [(initial, step) for initial in ("clear", "set") for step in STEPS]
    header = " | ".join(f"{initial} {step}" for initial, step in keys)
    rows = [f"| Corner | {header} | Largest OUT - VA from clear (V) |", "|---" * (len(keys) + 2) + "|"]
    for corner in CORNERS:
        supply = CORNERS[corner][1]
        cells = [state(results[("step", corner, key)][0], supply) for key in keys]
        worst = max(results[("step", corner, ("clear", step))][0]["difference_max"] for step in STEPS)
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {worst:.3f} |")
    return "\n".join(rows)


def currents_table(results):
    rows = ["| Corner | Vsg (V) | INV2 PMOS (uA) | INV3 PMOS (uA) | NMOS 0.3/0.45 (uA) | NMOS / INV3 PMOS |",
            "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        levels = set()
        for result in results[("currents", corner, None)]:
            if result["level"] in levels:
                continue
            levels.add(result["level"])
            ratio = result["reference_nmos"] / result["inv3_pmos"]
            rows.append(f"| {corner} | {result['level']:.2f} | {result['inv2_pmos'] * 1e6:.1f} "
                        f"| {result['inv3_pmos'] * 1e6:.2f} | {result['reference_nmos'] * 1e6:.1f} | {ratio:.1f} |")
    return "\n".join(rows)


TABLES = {
    "power_up": ("Power-up ramps", power_up_table),
    "collapse": ("Collapse from the set state", collapse_table),
    "step": ("Supply steps with 1 us edges", step_table),
    "currents": ("PMOS saturation currents", currents_table),
}


def main(arguments):
    global TOLERANCE
    if arguments[:1] == ["--tight"]:
        TOLERANCE = "tight"
        arguments = arguments[1:]
    benches = arguments or list(BENCHES)
    jobs = [job for bench in benches for job in BENCHES[bench]()]
    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = pool.map(simulate, [(key[0], folder) for key, folder in jobs])
        results = {key: outcome for (key, _), outcome in zip(jobs, outcomes)}

    missing = [key for key, outcome in results.items() if not outcome]
    if missing:
        sys.exit(f"no RESULT line from {len(missing)} runs, first {missing[0]}")

    sections = []
    for bench in benches:
        title, table = TABLES[bench]
        sections.append(f"## {title}\n\n{table(results)}\n")
    text = "\n".join(sections)
    name = "results.md" if TOLERANCE == "standard" else f"results_{TOLERANCE}.md"
    (HERE / name).write_text(f"# Latch results, {TOLERANCE} tolerances\n\n" + text)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
