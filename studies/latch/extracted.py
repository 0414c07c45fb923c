#!/usr/bin/env python3
"""Repeat the power-up, collapse and step benches on the latch as extracted by signoff."""

import subprocess
import sys
from pathlib import Path

import run

ROOT = run.HERE.parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "keep_latch.spice"


def main():
    # signoff extract writes the flat netlist with Magic's wiring capacitance
    subprocess.run(["signoff", "extract", "signoff/converter.toml", "keep_latch"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    if not EXTRACTED.is_file():
        sys.exit(f"no extracted netlist at {EXTRACTED}")
    latch = (EXTRACTED.read_text() + "\n.subckt latch vdd vss out va\n"
             "xextracted va out vdd vss keep_latch\n.ends latch\n")
    root = run.HERE / "runs" / "extracted"
    study = run.Study(root, "standard", latch=latch)
    benches = ["power_up", "collapse", "step"]
    results = study.run(job for bench in benches for job in run.BENCHES[bench](study))
    text = "\n".join(f"## {run.TABLES[bench][0]}\n\n{run.TABLES[bench][1](results)}\n" for bench in benches)
    (root / "results.md").write_text("# Latch results, extracted layout\n\n" + text)
    print(text)


if __name__ == "__main__":
    main()
