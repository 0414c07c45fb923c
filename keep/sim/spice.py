"""Small ngspice runner: one deck in its own folder, the printed values back as numbers."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# corner section prefix -> the kit's library that holds it
LIBRARIES = {"mos": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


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


def deck(title, body, control, sections=(), temperature=27):
    """Whole deck: title line, corner libraries, body, then a one-thread .control block."""
    lines = [f"* {title}", *library_lines(sections), f".temp {temperature:g}", ".option seed=1", "", body.rstrip(), ""]
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, names, kit=True, executable="ngspice"):
    """Run the deck in folder with ngspice -b and return {name: value} for every name it must print."""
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
    result = subprocess.run([program, "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace", check=False)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, result.stderr, result.returncode, names, folder)


def parse(stdout, stderr, status, names, folder="."):
    log = Path(folder) / "ngspice.log"
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if ERROR.match(line)]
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
        values[name] = number(name, found[0], log)
    return values


def number(name, text, log):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"value of '{name}' is not a number: '{text}' (see {log})") from None
    if not math.isfinite(value):
        raise SpiceError(f"value of '{name}' is not finite: '{text}' (see {log})")
    return value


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


def replace_line(lines, name, new):
    """lines with the one line whose first word is name replaced by new."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise SpiceError(f"bench must hold exactly one '{name}' line, found {len(found)}")
    return lines[:found[0]] + [new] + lines[found[0] + 1:]


def bench_deck(title, header, circuit, control, root):
    """Stand-alone deck: header lines (models, supply, cells) ahead of the bench, with $ROOT set to root."""
    body = [title, *header, *circuit, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(line.replace("$ROOT", str(root)) for line in body) + "\n"
