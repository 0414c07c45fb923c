#!/usr/bin/env python3
"""Compare latch size sets on load and ringing and write runs/variants/variants.md."""

import re
import sys

import run

# W per finger (um), fingers, L (um) for INV2 PMOS, INV2 NMOS, INV3 PMOS, INV3 NMOS
VARIANTS = {
    "starting point": [(1.0, 2, 0.4), (0.3, 1, 2.0), (0.3, 1, 2.0), (1.0, 2, 0.45)],
    "chosen": None,
    "strong skew": [(1.0, 1, 0.4), (0.3, 1, 4.0), (0.3, 1, 4.0), (1.0, 2, 0.45)],
}
DEVICES = ["inv2_pmos", "inv2_nmos", "inv3_pmos", "inv3_nmos"]
LOADS = [0.0, 10e-15, 20e-15]
AMPLITUDES = [2.0, 2.5, 3.0, 3.5, -2.0, -2.5, -3.0, -3.5]


def latch_text(sizes):
    text = (run.HERE / "latch.cir").read_text()
    if sizes is None:
        return text
    for device, (width, fingers, length) in zip(DEVICES, sizes):
        text = re.sub(rf"{device}_w=\S+", f"{device}_w={width * fingers:g}u", text)
        text = re.sub(rf"{device}_l=\S+", f"{device}_l={length:g}u", text)
        text = re.sub(rf"{device}_ng=\S+", f"{device}_ng={fingers}", text)
    return text


def size_text(text):
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(line for line in text.splitlines() if line.startswith(".param"))))
    cells = []
    for device in DEVICES:
        width = float(values[f"{device}_w"].rstrip("u"))
        fingers = int(values[f"{device}_ng"])
        cells.append(f"{width / fingers:g}/{values[f'{device}_l'].rstrip('u')} x {fingers}")
    return cells


def main():
    tests = [(f"10 ns ramp, {load * 1e15:.0f} fF", ("load", "power_up"), load) for load in LOADS]
    tests += [(f"-1.2 V collapse, {load * 1e15:.0f} fF", ("load", "collapse"), load) for load in LOADS]
    tests += [(f"ringing from clear, {amplitude:+.1f} V", "ringing", ("clear", amplitude)) for amplitude in AMPLITUDES]

    size_rows = []
    failures = {}
    for number, (variant, sizes) in enumerate(VARIANTS.items()):
        text = latch_text(sizes)
        size_rows.append([variant] + size_text(text))
        study = run.Study(run.HERE / "runs" / "variants" / f"variant{number}", latch=text)
        jobs = list(run.load_jobs(study, LOADS)) + list(run.ringing_jobs(study, AMPLITUDES, []))
        jobs += list(run.coupling_jobs(study))
        results = study.run(jobs)
        shares = results[("coupling", "tt", None)][0]
        failures[(variant, "share of a VDD step at VDD = 0, tt")] = f"OUT {shares['out_share']:.3f}, VA {shares['va_share']:.3f}"
        for label, bench, key in tests:
            expected = "clear" if bench == "ringing" else "set"
            failed = [corner for corner in run.CORNERS if run.state(results[(bench, corner, key)][0], corner) != expected]
            failures[(variant, label)] = ", ".join(failed) or "none"

    header = ["Size set", "INV2 PMOS", "INV2 NMOS", "INV3 PMOS", "INV3 NMOS"]
    sizes_table = run.table(header, size_rows)
    labels = ["share of a VDD step at VDD = 0, tt"] + [label for label, _, _ in tests]
    failure_table = run.table(["Test"] + list(VARIANTS),
                              [[label] + [failures[(variant, label)] for variant in VARIANTS] for label in labels])
    text = f"# Latch size sets\n\nSizes are W per finger / L (um) x fingers.\n\n{sizes_table}\n\n" \
           f"Capacitive shares, and the corners at which each test fails:\n\n{failure_table}\n"
    (run.HERE / "runs" / "variants" / "variants.md").write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
