"""KEEP cells through the kit's own KLayout LVS deck (run_lvs.py in deep mode)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db

from keep.build import cells
from keep.circuit import MODELS, CircuitError

KIT = "ihp-sg13g2"
PASS = "Comparison mode: PASS (netlists match)."
EXTRACTED = "NET_ONLY mode: extracted netlist generated from layout only."

# run_lvs.py calls klayout through the shell, and a bare PATH lacks /usr/local/bin
KLAYOUT_FOLDER = "/usr/local/bin"

OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$")

# element letters under which the kit's netlist reader builds devices
ELEMENTS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "rppd": "R", "cap_cmim": "C"}


class KitLvsError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    passed: bool
    reason: str = ""
    extracted: Path | None = None
    output: Path | None = None

    @property
    def message(self):
        return f"{self.cell}: {self.reason}" if self.reason else f"{self.cell}: PASS"

    def line(self):
        return f"{self.cell}  PASS" if self.passed else f"{self.cell}  FAIL: {self.reason}"


# kit view of a netlist

def kit_lines(circuit):
    """Element lines of every kit device below circuit, on the nets of the cell at the top."""
    lines = []
    for path, device, nets in circuit.flat_devices():
        # the project's own writer refuses an incomplete device first
        device.line()
        if device.model not in ELEMENTS:
            raise CircuitError(f"device {path}: the kit deck reads no element for '{device.model}'")
        pins, names = MODELS[device.model]
        values = " ".join(f"{name}={device.value(name)}" for name in names)
        connections = " ".join(nets[pin] for pin in pins)
        lines.append(f"{ELEMENTS[device.model]}{path} {connections} {device.model} {values}")
    return lines


def kit_view(circuit):
    """The cell as the kit deck reads it: one flat subcircuit of element lines.

    The deck builds kit devices only from M, R and C lines, so an X line naming
    sg13_hv_nmos is no device to it. We also write no subcircuit of our own. An
    array cell has no bulk tap, and its dummy islands join only through the ring
    of the cell above, so its extracted cell has more pins than our four and deep
    mode cannot pair the two. With no counterpart in this view the deck's align
    step flattens such cells on the layout side, and every device is compared at
    the top. Dummies stay in, because the deck extracts them too.
    """
    lines = [f"* {circuit.name} for the {KIT} KLayout LVS deck", "",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += kit_lines(circuit)
    lines += [f".ends {circuit.name}", ""]
    return "\n".join(lines)


# running the deck

def search_path():
    path = os.environ.get("PATH", "")
    if KLAYOUT_FOLDER in path.split(os.pathsep):
        return path
    return os.pathsep.join(part for part in (path, KLAYOUT_FOLDER) if part)


def deck_script():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitLvsError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    script = Path(pdk_root) / KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise KitLvsError(f"kit LVS script missing: {script}")
    return script


def outcomes(text):
    """Every outcome row of run_lvs.py's summary table, in order."""
    return [match.group(1) for line in text.splitlines() if (match := OUTCOME.search(line))]


def judge(text, expected):
    """None when the run's one outcome is the expected one, otherwise what is wrong."""
    found = outcomes(text)
    if not found:
        return "no outcome line in the output of run_lvs.py"
    if len(set(found)) > 1:
        return f"conflicting outcome lines {found}"
    if found[0] != expected:
        return found[0]
    return None


def mismatches(lvsdb):
    """Short account of what the comparison could not pair, from the deck's database."""
    database = klayout.db.LayoutVsSchematic()
    database.read(str(lvsdb))
    reference = database.xref()
    notes = []
    for circuits in reference.each_circuit_pair():
        if circuits.status() == klayout.db.NetlistCrossReference.Match:
            continue
        layout, schematic = circuits.first(), circuits.second()
        name = layout.name if layout else schematic.name
        devices = sum(1 for pair in reference.each_device_pair(circuits)
                      if pair.status() != klayout.db.NetlistCrossReference.Match)
        nets = sum(1 for pair in reference.each_net_pair(circuits)
                   if pair.status() != klayout.db.NetlistCrossReference.Match)
        if layout is None or schematic is None:
            side = "layout" if layout is None else "schematic"
            notes.append(f"{name} has no {side} counterpart.")
        elif devices or nets:
            notes.append(f"In {name}, {devices} devices and {nets} nets are unmatched.")
    return " ".join(notes)


class DeckRun:
    """One run of run_lvs.py; it compares when given a netlist and extracts only otherwise.

    The process starts at once and result() waits for it, so the command line can
    keep two cells running without threads.
    """

    def __init__(self, gds, cell, run_dir, netlist=None, options=()):
        self.gds, self.cell, self.run_dir = Path(gds), cell, Path(run_dir)
        self.options = list(options)
        self.netlist = None if netlist is None else Path(netlist)
        self.expected = EXTRACTED if netlist is None else PASS
        # the layout's base name, not the cell, names what the deck writes
        stem = self.gds.name.split(".")[0]
        self.extracted = self.run_dir / f"{stem}_extracted.cir"
        self.lvsdb = self.run_dir / f"{stem}.lvsdb"
        self.log = self.run_dir / f"{stem}.log"
        self.output = self.run_dir / "run_lvs.out"
        self.process = None
        self.failure = self._start()

    def _start(self):
        try:
            script = deck_script()
        except KitLvsError as error:
            return str(error)
        if not self.gds.is_file():
            return f"layout {self.gds} is missing"
        if self.netlist is not None and not self.netlist.is_file():
            return f"netlist {self.netlist} is missing"
        path = search_path()
        if shutil.which("klayout", path=path) is None:
            return f"klayout is not on PATH ({path})"

        # stale results would hide a run that writes none
        self.run_dir.mkdir(parents=True, exist_ok=True)
        for stale in (self.extracted, self.lvsdb, self.log, self.output):
            stale.unlink(missing_ok=True)

        command = [sys.executable, str(script), "--run_mode=deep", f"--layout={self.gds.resolve()}",
                   f"--topcell={self.cell}", f"--run_dir={self.run_dir.resolve()}"]
        command.append("--net_only" if self.netlist is None else f"--netlist={self.netlist.resolve()}")
        command += self.options
        environment = dict(os.environ, PATH=path, PDK=KIT, NO_COLOR="1")
        with open(self.output, "w") as output:
            self.process = subprocess.Popen(command, cwd=self.run_dir, env=environment, stdout=output,
                                            stderr=subprocess.STDOUT)
        return None

    def result(self):
        if self.failure is not None:
            return Result(self.cell, False, self.failure)
        code = self.process.wait()
        text = self.output.read_text(errors="replace")
        if code != 0:
            return Result(self.cell, False, f"run_lvs.py exited with {code} (see {self.output})", None, self.output)
        reason = judge(text, self.expected)
        if reason is not None:
            if self.expected == PASS and self.lvsdb.is_file():
                try:
                    detail = mismatches(self.lvsdb)
                except Exception as error:
                    detail = f"{self.lvsdb} unreadable ({error})"
                reason = f"{reason} {detail}".strip()
            return Result(self.cell, False, reason, None, self.output)
        if not self.extracted.is_file():
            return Result(self.cell, False, f"no extracted netlist {self.extracted}", None, self.output)
        return Result(self.cell, True, "", self.extracted, self.output)


def extract(gds, cell, run_dir, simplify=True):
    """The kit deck's extracted netlist of one cell; a failed run raises KitLvsError naming the cell.

    Without simplify every finger, resistor segment and MIM unit stays a device of its own.
    """
    result = DeckRun(gds, cell, run_dir, options=() if simplify else ("--no_simplify",)).result()
    if not result.passed:
        raise KitLvsError(result.message)
    return result.extracted


def compare(gds, netlist, cell, run_dir):
    return DeckRun(gds, cell, run_dir, netlist).result()


# command line

def check_cells(names, gds_folder, run_folder, parallel=2):
    """Kit view and comparison of each named cell, two at a time; yields results in order."""
    makers = cells()
    runs = []
    for name in names:
        if name not in makers:
            runs.append(Result(name, False, "not a cell of keep.build"))
            continue
        folder = Path(run_folder) / name
        folder.mkdir(parents=True, exist_ok=True)
        view = folder / f"{name}.cir"
        try:
            circuit, _ = makers[name]()
            view.write_text(kit_view(circuit))
        except ValueError as error:
            runs.append(Result(name, False, f"no kit view ({error})"))
            continue
        runs.append((Path(gds_folder) / f"{name}.gds", view, name, folder))

    started = []
    waiting = list(runs)
    while waiting or started:
        while waiting and len(started) < parallel:
            run = waiting.pop(0)
            if isinstance(run, Result):
                started.append(run)
            else:
                gds, view, name, folder = run
                started.append(DeckRun(gds, name, folder, view))
        first = started.pop(0)
        yield first if isinstance(first, Result) else first.result()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/kit_lvs")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    options = parser.parse_args(arguments)
    names = options.cells or list(cells())
    failed = 0
    for result in check_cells(names, options.gds, options.run):
        print(result.line(), flush=True)
        failed += not result.passed
    if failed:
        print(f"{failed} of {len(names)} cells failed the kit LVS deck", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
