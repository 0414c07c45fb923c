"""ngspice decks and their runs: the corners, deck writing and bench editing, and one deck in its own
folder with the printed values back as numbers, alone or several in parallel."""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

KIT = "ihp-sg13g2"

# corner section prefix -> the kit's library that holds it
LIBRARIES = {"mos": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
# a transient that stops early, as on 'timestep too small', leaves partial vectors behind
ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)

# SPICE scale suffixes, and a number with one (trailing letters after it are units)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class Corner(NamedTuple):
    """Kit sections and conditions of one corner."""
    mos: str
    supply: float
    temperature: float
    res: str
    cap: str


# the specification's five corners, then sf and fs, which the studies add
CORNERS = {
    "tt": Corner("mos_tt", 3.3, 27, "res_typ", "cap_typ"),
    "ss_cold": Corner("mos_ss", 2.97, -40, "res_wcs", "cap_wcs"),
    "ff_hot": Corner("mos_ff", 3.63, 125, "res_bcs", "cap_bcs"),
    "ss_cold_high": Corner("mos_ss", 3.63, -40, "res_wcs", "cap_wcs"),
    "ff_hot_low": Corner("mos_ff", 2.97, 125, "res_bcs", "cap_bcs"),
    "sf": Corner("mos_sf", 3.3, 27, "res_typ", "cap_typ"),
    "fs": Corner("mos_fs", 3.3, 27, "res_typ", "cap_typ"),
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"


def library_lines(sections):
    """['res_typ'] -> ['.lib cornerRES.lib res_typ'], found through the kit's sourcepath."""
    lines = []
    for section in sections:
        prefix = section.split("_", 1)[0]
        if prefix not in LIBRARIES:
            raise SpiceError(f"corner '{section}' names no kit library (known prefixes: {', '.join(LIBRARIES)})")
        lines.append(f".lib {LIBRARIES[prefix]} {section}")
    return lines


def corner(name):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}; known are {', '.join(CORNERS)}")
    return CORNERS[name]


def corner_lines(name):
    """Kit libraries, temperature and seed of a corner, and its supply as .param vdd."""
    conditions = corner(name)
    return [*library_lines((conditions.mos, conditions.res, conditions.cap)), f".temp {conditions.temperature:g}",
            ".option seed=1", f".param vdd={conditions.supply:g}"]


def deck(title, body, control, sections=(), temperature=27):
    """Whole deck: title line, corner libraries, body, then a one-thread .control block."""
    lines = [f"* {title}", *library_lines(sections), f".temp {temperature:g}", ".option seed=1", "", body.rstrip(), ""]
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_deck(title, body, control, name):
    """deck() at the kit sections and temperature of a corner."""
    conditions = corner(name)
    return deck(title, body, control, (conditions.mos, conditions.res, conditions.cap), conditions.temperature)


def run(text, folder, names, kit=True, executable="ngspice", userinit=None):
    """Run the deck in folder with ngspice -b and return {name: value} for every name it must print.

    With userinit, ngspice reads the .spiceinit in that folder, as it does in signoff's runs."""
    program = shutil.which(executable)
    if program is None:
        raise SpiceError(f"'{executable}' not found: ngspice must be on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kit:
        source = spiceinit()
        if not source.is_file():
            raise SpiceError(f"kit .spiceinit not found at {source}: check PDK_ROOT")
        shutil.copy(source, folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    if userinit is not None:
        if not (Path(userinit) / ".spiceinit").is_file():
            raise SpiceError(f"no .spiceinit in {userinit}")
        environment["SPICE_USERINIT_DIR"] = str(userinit)
    result = subprocess.run([program, "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace", check=False)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, result.stderr, result.returncode, names, folder)


def parse(stdout, stderr, status, names, folder="."):
    log = Path(folder) / "ngspice.log"
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines()
              if ERROR.match(line) or ABORTED.search(line)]
    if status != 0:
        cause = f": {errors[0]}" if errors else ""
        raise SpiceError(f"ngspice exited with status {status}{cause} (see {log})")
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0]}' (see {log})")

    printed = {}
    for line in stdout.splitlines():
        match = VALUE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))

    values = {}
    for name in names:
        found = printed.get(name.lower(), [])
        if not found:
            raise SpiceError(f"ngspice printed no value for '{name}' (see {log})")
        if len(found) > 1:
            raise SpiceError(f"ngspice printed '{name}' {len(found)} times (see {log})")
        values[name] = number(found[0], f"value of '{name}'", log)
    return values


def number(text, what, log=None):
    """A plain finite number; what names the value in the error, and log the file to see."""
    see = f" (see {log})" if log else ""
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{what} is not a number: '{text}'{see}") from None
    if not math.isfinite(value):
        raise SpiceError(f"{what} is not finite: '{text}'{see}")
    return value


def scaled(text):
    """A SPICE number with an optional scale suffix, as in 0.8n or 2meg."""
    match = SCALED.match(text.strip())
    if not match:
        raise SpiceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def timed_run(text, folder, names, **options):
    """run(), with the wall time of the job added as 'seconds'."""
    start = time.perf_counter()
    values = run(text, folder, names, **options)
    return dict(values, seconds=time.perf_counter() - start)


def run_all(tasks, parallel):
    """Results of tasks (callables, one ngspice job each) in order, parallel at a time; the first
    failure cancels what has not started and is raised."""
    with ThreadPoolExecutor(parallel) as pool:
        futures = [pool.submit(task) for task in tasks]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            for future in pending:
                future.cancel()
            wait(futures)
            raise failed[0].exception()
        return [future.result() for future in futures]


# Benches run outside signoff

def bench_parts(text):
    """(title, circuit lines, control lines) of a bench deck with one .control block and a final .end."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SpiceError("bench must begin with a title line")
    lowered = [line.strip().lower() for line in lines]
    for keyword in (".control", ".endc", ".end"):
        if lowered.count(keyword) != 1:
            raise SpiceError(f"bench must hold exactly one '{keyword}' line, found {lowered.count(keyword)}")
    start, stop, end = lowered.index(".control"), lowered.index(".endc"), lowered.index(".end")
    if not start < stop < end or any(lowered[end + 1:]):
        raise SpiceError("bench must run title, circuit, .control ... .endc, .end in that order")
    return lines[0], lines[1:start], lines[start + 1:stop]


def line_index(lines, name):
    """Index of the one line whose first word is name."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise SpiceError(f"bench must hold exactly one '{name}' line, found {len(found)}")
    return found[0]


def only_line(lines, name):
    """The one line whose first word is name."""
    return lines[line_index(lines, name)]


def replace_line(lines, name, new):
    """lines with the one line whose first word is name replaced by new, a line or a list of lines."""
    index = line_index(lines, name)
    return lines[:index] + ([new] if isinstance(new, str) else list(new)) + lines[index + 1:]


def param_text(lines, name):
    """The value text of the one '.param name = value' line."""
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise SpiceError(f"bench must hold exactly one '.param {name}' line, found {len(found)}")
    scaled(found[0])
    return found[0]


def set_param(lines, name, value):
    """lines with the one '.param name = ...' line set to value."""
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise SpiceError(f"bench must hold exactly one '.param {name}' line, found {len(found)}")
    return lines[:found[0]] + [f".param {name} = {value:.6g}"] + lines[found[0] + 1:]


def bench_deck(title, header, circuit, control, root):
    """Stand-alone deck: header lines (models, supply, cells) ahead of the bench, with $ROOT set to root."""
    body = [title, *header, *circuit, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(line.replace("$ROOT", str(root)) for line in body) + "\n"


def corner_bench_deck(title, netlist, name, circuit, control, root):
    """bench_deck() at a corner, with the cell netlist included after the corner's lines."""
    return bench_deck(title, [*corner_lines(name), f".include {netlist}"], circuit, control, root)


def subckt_ports(text, name):
    """Ports of .subckt name, read from its line and any + continuation lines."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            tokens = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                tokens += following[1:].split()
            found.append(tokens)
    if not found:
        raise SpiceError(f"no .subckt {name} in the netlist")
    if len(found) > 1:
        raise SpiceError(f".subckt {name} is defined {len(found)} times in the netlist")
    ports = []
    for token in found[0]:
        if token.lower() == "params:" or "=" in token:
            break
        ports.append(token)
    if not ports:
        raise SpiceError(f".subckt {name} has no ports")
    return ports
