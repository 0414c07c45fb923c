"""Each device of our layouts against its twin, the kit's own PCell of the same size, as the kit deck extracts both."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from keep.build import cells
from keep.checks import kit_lvs
from keep.circuit import MODELS, spice_length

KIT = "ihp-sg13g2"
SCRIPT = Path(__file__).with_name("kit_pcells.py")

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "cap_cmim": "cmim"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
COMPARED = {"sg13_hv_nmos": ("w", "l", "ng"), "sg13_hv_pmos": ("w", "l", "ng"), "rppd": ("w", "l"),
            "cap_cmim": ("w", "l")}

# terminals in the order the kit's deck writes them, and the pair that may be exchanged
TERMINALS = {"M": 4, "R": 3, "C": 2}
SWAPPABLE = {"sg13_hv_nmos": (0, 2), "sg13_hv_pmos": (0, 2), "rppd": (0, 1), "cap_cmim": (0, 1)}

# lengths are compared in picometres, well below the 5 nm grid and the deck's printed digits
PICO = Decimal("1e12")

SUFFIXES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
            "f": "1e-15"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)

# a twin the kit's PCell draws broken while KLayout goes on (signoff's traps)
MINIMUM_FINGER = Decimal("0.3e-6")
CONTACT_STEP = Decimal("10e-9")
WIDE_SPACE = Decimal("0.4e-6")

MATCH_STEPS = 200000


class CompareError(RuntimeError):
    pass


def parse_value(text):
    """'0.45u' -> Decimal('4.5E-7'); anything else is an error."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise CompareError(f"'{text}' is not a SPICE number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation as error:
        raise CompareError(f"'{text}' is not a SPICE number") from error
    suffix = (match.group(2) or "").lower()
    return value * Decimal(SUFFIXES[suffix]) if suffix else value


def same(a, b):
    return round(a * PICO) == round(b * PICO)


def length_text(value):
    """Decimal metres -> '2.145u'."""
    micrometres = (round(value * PICO) / Decimal(10**6)).normalize()
    return f"{micrometres:f}u"


def value_text(name, value):
    if value is None:
        return "-"
    return str(value) if name == "ng" else length_text(value)


@dataclass
class Device:
    """One device as compared: ours from the netlist, or one found in an extraction."""
    path: str
    model: str
    nets: list
    w: Decimal | None
    l: Decimal | None
    ng: int | None = None


# our netlist

def flatten(circuit):
    """Our devices with their instance paths, on nets named at the top level or by path below it."""
    devices = []
    for path, device, nets in circuit.flat_devices():
        if device.model not in PCELLS:
            raise CompareError(f"{path}: model '{device.model}' has no kit PCell to compare with")
        pins, names = MODELS[device.model]
        missing = [name for name in COMPARED[device.model] if name not in device.params]
        if missing:
            raise CompareError(f"{path}: no {', '.join(missing)} in our netlist")
        devices.append(Device(path, device.model, [nets[pin] for pin in pins],
                              parse_value(spice_length(device.params["w"])),
                              parse_value(spice_length(device.params["l"])),
                              device.params.get("ng") if "ng" in names else None))
    return devices


# extracted netlists

@dataclass
class Element:
    name: str
    letter: str
    nets: list
    model: str
    params: dict


@dataclass
class Call:
    name: str
    nets: list
    subckt: str


@dataclass
class Subckt:
    name: str
    pins: list
    elements: list
    calls: list


def _unescape(token):
    return re.sub(r"\\(.)", r"\1", token)


def parse_netlist(text, source):
    """Subcircuits of a netlist written by the kit deck; any line not understood is an error naming it."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CompareError(f"{source}:{number}: continuation with nothing to continue: {raw}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subckts = {}
    current = None
    for number, line in lines:
        tokens = [_unescape(token) for token in line.split()]
        keyword = tokens[0].upper()

        def fail(reason):
            raise CompareError(f"{source}:{number}: {reason}: {line}")

        if keyword == ".SUBCKT":
            if current is not None or len(tokens) < 2:
                fail("misplaced .SUBCKT")
            current = Subckt(tokens[1], tokens[2:], [], [])
            if current.name in subckts:
                fail("subcircuit defined twice")
            subckts[current.name] = current
        elif keyword == ".ENDS":
            if current is None or (len(tokens) > 1 and tokens[1] != current.name):
                fail("misplaced .ENDS")
            current = None
        elif keyword == ".END" and current is None:
            continue
        elif current is None:
            fail("line outside any subcircuit")
        elif keyword[0] == "X":
            if len(tokens) < 2 or "=" in line:
                fail("subcircuit call not understood")
            current.calls.append(Call(tokens[0], tokens[1:-1], tokens[-1]))
        elif keyword[0] in TERMINALS:
            split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            nets, model = tokens[1:split - 1], tokens[split - 1] if split > 1 else ""
            if len(nets) != TERMINALS[keyword[0]] and not (keyword[0] == "R" and len(nets) == 2):
                fail(f"{keyword[0]} element with {len(nets)} terminals")
            params = {}
            for token in tokens[split:]:
                name, equals, value = token.partition("=")
                if not equals or not name:
                    fail(f"parameter '{token}' not understood")
                try:
                    params[name.lower()] = parse_value(value)
                except CompareError:
                    fail(f"parameter '{token}' not understood")
            current.elements.append(Element(tokens[0], keyword[0], nets, model, params))
        else:
            fail("element not understood")
    if current is not None:
        raise CompareError(f"{source}: subcircuit {current.name} has no .ENDS")
    return subckts


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"extracted netlist {path} is missing")
    return parse_netlist(path.read_text(errors="replace"), path)


def _sizes(element, source):
    missing = [name for name in ("w", "l") if name not in element.params]
    if missing:
        raise CompareError(f"{source}: {element.name} ({element.model}) has no {', '.join(missing)}")
    if element.params.get("m", 1) != 1:
        raise CompareError(f"{source}: {element.name} ({element.model}) has m={element.params['m']}, "
                           f"one device per line was expected")
    return element.params["w"], element.params["l"]


def _mos_key(model, nets, length):
    drain, gate, source, bulk = nets
    return model, round(length * PICO), gate, bulk, frozenset((drain, source))


def layout_devices(combined, fingers, top, source="layout"):
    """Our layout's devices, from the deck's default extraction and one without simplification.

    The default extraction combines parallel fingers into one MOS and gives its w and l. It
    reports no finger count, so ng is the number of devices in the extraction without
    simplification that are parallel to it (same subcircuit, gate, bulk, source and drain pair,
    and l), which is how the deck combines them. Resistor segments and MIM units come from the
    extraction without simplification, because the default one merges series segments and
    parallel units into one device.
    """
    local = {}
    for name, subckt in fingers.items():
        records, groups = [], {}
        for element in subckt.elements:
            if element.model not in COMPARED:
                records.append(Device(element.name, element.model, list(element.nets), None, None))
                continue
            if len(element.nets) != len(MODELS[element.model][0]):
                raise CompareError(f"{source} {name}: {element.name} ({element.model}) has {len(element.nets)} "
                                   f"terminals, {len(MODELS[element.model][0])} were expected")
            w, l = _sizes(element, f"{source} {name}")
            if element.model in MOS:
                key = _mos_key(element.model, element.nets, l)
                if key in groups:
                    groups[key].ng += 1
                    groups[key].w += w
                    continue
                groups[key] = Device(element.name, element.model, list(element.nets), w, l, 1)
                records.append(groups[key])
            else:
                records.append(Device(element.name, element.model, list(element.nets), w, l))
        if groups:
            kit = combined.get(name)
            if kit is None:
                raise CompareError(f"{source}: subcircuit {name} is missing from the default extraction")
            # the two runs number the '$N' of net names apart, so devices pair on label names
            # alone, and equal keys pair in order of width
            def labelled(model, nets, length):
                return _mos_key(model, [_named(net) for net in nets], length)

            kit_devices, bucket = {}, {}
            for element in kit.elements:
                if element.model in MOS:
                    w, l = _sizes(element, f"{source} {name}")
                    kit_devices.setdefault(labelled(element.model, element.nets, l), []).append(w)
            for group in groups.values():
                bucket.setdefault(labelled(group.model, group.nets, group.l), []).append(group)
            for key, members in bucket.items():
                widths = sorted(kit_devices.get(key, []))
                if len(widths) != len(members):
                    paths = ", ".join(group.path for group in members)
                    expected = "one was" if len(members) == 1 else f"{len(members)} were"
                    raise CompareError(f"{source} {name}: {len(widths)} devices of the default extraction stand "
                                       f"for the fingers of {paths}, {expected} expected")
                for width, group in zip(widths, sorted(members, key=lambda group: group.w)):
                    if not same(width, group.w):
                        raise CompareError(f"{source} {name}: the deck combines {group.path} to w={length_text(width)},"
                                           f" its {group.ng} fingers add up to {length_text(group.w)}")
                    group.w = width
        local[name] = records
    return flatten_extracted(fingers, top, local, source)


def flatten_extracted(subckts, top, local, source):
    if top not in subckts:
        raise CompareError(f"{source}: top cell {top} is missing from the extracted netlist")
    devices, reached = [], set()

    def walk(name, prefix, nets, depth):
        if depth > 50:
            raise CompareError(f"{source}: subcircuits nest deeper than 50 levels at {prefix}")
        subckt = subckts[name]
        reached.add(name)

        def net(local_name):
            return nets.get(local_name, prefix + local_name)

        for record in local.get(name, []):
            devices.append(Device(prefix + record.path, record.model, [net(item) for item in record.nets],
                                  record.w, record.l, record.ng))
        for call in subckt.calls:
            child = subckts.get(call.subckt)
            if child is None:
                raise CompareError(f"{source}: {prefix}{call.name} calls {call.subckt}, which is not defined")
            if len(call.nets) != len(child.pins):
                raise CompareError(f"{source}: {prefix}{call.name} gives {len(call.nets)} nets to {call.subckt}, "
                                   f"which has {len(child.pins)} pins")
            walk(call.subckt, f"{prefix}{call.name}.", {pin: net(item) for pin, item in zip(child.pins, call.nets)},
                 depth + 1)

    walk(top, "", {}, 0)
    unplaced = sorted(name for name, records in local.items() if records and name not in reached)
    if unplaced:
        raise CompareError(f"{source}: subcircuits {', '.join(unplaced)} hold devices but are not placed under {top}")
    return devices


# twins

def twin_cell(index, device):
    return f"twin{index}_" + re.sub(r"[^A-Za-z0-9]", "_", device.path)


def pcell_parameters(device):
    parameters = {"w": length_text(device.w), "l": length_text(device.l)}
    if device.model in MOS:
        parameters["ng"] = str(device.ng)
    elif device.model == "rppd":
        parameters["b"] = "0"
    return parameters


def twin_spec(top, devices):
    return {"top": top, "twins": [{"cell": twin_cell(index, device), "device": device.path,
                                   "pcell": PCELLS[device.model], "params": pcell_parameters(device)}
                                  for index, device in enumerate(devices, 1)]}


def kit_trap(pcell, drawn):
    """Why the kit's PCell would draw this twin broken, or None."""
    try:
        if pcell in ("nmosHV", "pmosHV"):
            finger = parse_value(drawn["w"]) / int(drawn["ng"])
            if finger < MINIMUM_FINGER and finger % CONTACT_STEP:
                return (f"a finger of {length_text(finger)} is under 0.3 um and no multiple of 10 nm, "
                        f"so the PCell draws it without contacts")
        elif pcell == "rppd":
            if int(drawn.get("NumberOfSegments", 1)) != 1:
                return f"{drawn['NumberOfSegments']} segments, which the PCell may draw overlapping"
            if int(drawn["b"]) % 2 == 0 and parse_value(drawn["ps"]) >= WIDE_SPACE:
                return f"b={drawn['b']} is even with ps={drawn['ps']}, which the PCell draws broken"
    except (KeyError, ValueError, ZeroDivisionError, CompareError) as error:
        return f"drawn parameters not understood ({type(error).__name__}: {error})"
    return None


def check_drawn(spec, report):
    """Problems with the drawn twins: missing, empty, or drawn with other values than asked."""
    problems = []
    drawn = {entry["cell"]: entry for entry in report}
    for twin in spec["twins"]:
        entry = drawn.get(twin["cell"])
        if entry is None:
            problems.append(f"twin of {twin['device']} was not drawn")
            continue
        if entry["empty"]:
            problems.append(f"twin of {twin['device']}: {twin['pcell']} drew nothing for {twin['params']}")
            continue
        changed = {name: entry["drawn"].get(name) for name, value in twin["params"].items()
                   if entry["drawn"].get(name) != value}
        if changed:
            problems.append(f"twin of {twin['device']}: {twin['pcell']} took {changed} for {twin['params']}")
        trap = kit_trap(twin["pcell"], entry["drawn"])
        if trap:
            problems.append(f"twin of {twin['device']}: the kit cannot draw it, {trap}")
    return problems


def twin_devices(subckts, spec, models):
    """Each twin cell as one device, keyed by the path of our device; a text instead where it is not one."""
    twins = {}
    for twin in spec["twins"]:
        path, model = twin["device"], models[twin["device"]]
        subckt = subckts.get(twin["cell"])
        elements = subckt.elements if subckt else []
        kinds = sorted({element.model for element in elements})
        if not elements or subckt.calls:
            twins[path] = f"twin {twin['cell']} extracts as no device"
            continue
        if kinds != [model]:
            twins[path] = f"twin {twin['cell']} extracts as {', '.join(kinds)}"
            continue
        sizes = [_sizes(element, f"twin {twin['cell']}") for element in elements]
        lengths = {round(l * PICO) for _, l in sizes}
        if model in MOS:
            # The kit's MOS PCell leaves each finger's gate unconnected, so the deck does not
            # combine them and we count the fingers and add their widths. Should the deck ever
            # combine them, the twin shows one finger and the comparison fails.
            if len(lengths) != 1:
                twins[path] = f"twin {twin['cell']} has fingers of unequal l"
                continue
            twins[path] = Device(twin["cell"], model, [], sum(w for w, _ in sizes), sizes[0][1], len(sizes))
        elif len(elements) != 1:
            twins[path] = f"twin {twin['cell']} extracts as {len(elements)} devices"
        else:
            twins[path] = Device(twin["cell"], model, [], *sizes[0])
    known = {twin["cell"] for twin in spec["twins"]}
    extra = [f"{name} ({', '.join(sorted({element.model for element in subckt.elements}))})"
             for name, subckt in subckts.items() if name not in known and subckt.elements]
    return twins, extra


# matching

def _named(net):
    """The label name of an extracted net ('B$1' -> 'B'), without the '$N' that each run numbers afresh;
    None for an unnamed net ('$6') or a flattened inner one ('X$1.B')."""
    if "." in net or net.startswith("$"):
        return None
    return net.split("$")[0]


def _orientations(device):
    yield device.nets
    if device.model in SWAPPABLE:
        first, second = SWAPPABLE[device.model]
        swapped = list(device.nets)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        if swapped != device.nets:
            yield swapped


def _canonical(device):
    return device.model, min(tuple(nets) for nets in _orientations(device))


def _bind(mapping, claimed, fixed, their_nets, our_nets):
    """Extends the net mapping for one pair of devices; the nets added, or None if the nets disagree."""
    added = []
    for their, our in zip(their_nets, our_nets):
        name = _named(their)
        if name is not None and name in fixed:
            agrees = name == our
        elif their in mapping:
            agrees = mapping[their] == our
        else:
            agrees = our not in claimed and our not in fixed
            if agrees:
                mapping[their], claimed[our] = our, their
                added.append(their)
        if not agrees:
            _unbind(mapping, claimed, added)
            return None
    return added


def _unbind(mapping, claimed, added):
    for their in added:
        del claimed[mapping.pop(their)]


def _search_order(ours):
    """Our devices, each next one the one with the most nets already fixed, so a chain is followed link by link."""
    order, fixed = [], set()
    remaining = list(range(len(ours)))
    while remaining:
        best = min(remaining, key=lambda index: (-sum(net in fixed or "." not in net for net in ours[index].nets),
                                                 ours[index].path))
        remaining.remove(best)
        order.append(best)
        fixed.update(ours[best].nets)
    return order


def match(ours, found, limit=MATCH_STEPS):
    """Pairs our devices with found ones of the same model whose nets agree.

    An extracted net named by a label must be our top-level net of that name, and every other
    one stands for one net of ours throughout. Parameters play no part, so a wrong size shows
    as a difference rather than as a missing device. Returns {our path: found device}, with the
    fewest of our devices left unpaired.
    """
    top_names = {net for device in ours for net in device.nets if "." not in net}
    fixed = top_names & {_named(net) for device in found for net in device.nets}
    order = _search_order(ours)
    keys = [_canonical(ours[index]) for index in order]
    earlier = [max((before for before in range(depth) if keys[before] == keys[depth]), default=None)
               for depth in range(len(order))]
    candidates = [[index for index, device in enumerate(found) if device.model == ours[position].model]
                  for position in order]
    mapping, claimed, used = {}, {}, set()
    steps = 0

    def search(depth, skips, chosen):
        nonlocal steps
        if depth == len(order):
            return chosen
        steps += 1
        if steps > limit:
            raise CompareError(f"device matching gave up after {limit} steps")
        device = ours[order[depth]]

        # equal devices of ours take found ones in increasing order, the unpaired ones last
        floor = -1
        if earlier[depth] is not None:
            if chosen[earlier[depth]] is None:
                return search(depth + 1, skips - 1, chosen + [None]) if skips else None
            floor = chosen[earlier[depth]]

        for index in candidates[depth]:
            if index in used or index <= floor:
                continue
            for nets in _orientations(found[index]):
                added = _bind(mapping, claimed, fixed, nets, device.nets)
                if added is None:
                    continue
                used.add(index)
                result = search(depth + 1, skips, chosen + [index])
                if result is not None:
                    return result
                used.discard(index)
                _unbind(mapping, claimed, added)
        return search(depth + 1, skips - 1, chosen + [None]) if skips else None

    for skips in range(len(order) + 1):
        chosen = search(0, skips, [])
        if chosen is not None:
            return {ours[order[position]].path: found[index] for position, index in enumerate(chosen)
                    if index is not None}
    return {}


# comparison

@dataclass
class Report:
    cell: str
    lines: list
    failures: int
    seconds: float = 0.0


def _values(model, first, second):
    if model not in COMPARED:
        return "(not a kind we compare)"
    return " ".join(f"{name} {value_text(name, getattr(first, name, None) if first else None)}/"
                    f"{value_text(name, getattr(second, name, None) if second else None)}"
                    for name in COMPARED[model])


def _differ(name, first, second):
    a, b = getattr(first, name), getattr(second, name)
    if a is None or b is None:
        return True
    return a != b if name == "ng" else not same(a, b)


def compare(cell, ours, found, twins, extra_twins=(), problems=()):
    """One line per device, layout value before twin value; the number of failures with them."""
    lines, failures = [], 0
    for problem in problems:
        lines.append(f"{cell} {problem}")
        failures += 1
    paired = match(ours, found)
    for device in ours:
        mine, twin = paired.get(device.path), twins.get(device.path)
        head = f"{cell} {device.path} {device.model}"
        if isinstance(twin, str) or twin is None:
            lines.append(f"{head} {_values(device.model, mine, None)} {twin or 'missing in twin'}"
                         + ("" if mine else ", missing in layout"))
            failures += 1
            continue
        if mine is None:
            lines.append(f"{head} {_values(device.model, None, twin)} missing in layout")
            failures += 1
            continue
        differ = [name for name in COMPARED[device.model] if _differ(name, mine, twin)]
        drawn = [f"{name} {value_text(name, getattr(twin, name))} for {value_text(name, getattr(device, name))}"
                 for name in COMPARED[device.model] if _differ(name, twin, device)]
        status = f"differ in {', '.join(differ)}" if differ else "match"
        if drawn:
            status += f"; twin drawn with {', '.join(drawn)}"
        lines.append(f"{head} {_values(device.model, mine, twin)} {status}")
        failures += bool(differ or drawn)
    taken = {id(device) for device in paired.values()}
    for device in found:
        if id(device) not in taken:
            lines.append(f"{cell} {device.path} {device.model} {_values(device.model, device, None)} "
                         f"extra in layout")
            failures += 1
    for name in extra_twins:
        lines.append(f"{cell} {name} extra in twins")
        failures += 1
    return lines, failures


# runs

def _kit_klayout_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CompareError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    folder = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise CompareError(f"kit KLayout folder missing: {folder}")
    return folder


def _fresh(path):
    """Removes a file that an earlier run of ours left, so that a failed run cannot pass on it."""
    path = Path(path)
    if path.is_file():
        path.unlink()
    return path


def draw_twins(spec, folder):
    """The twins' GDS, drawn by the kit's PCells in KLayout, and the problems seen while drawing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = folder / "twins.json"
    gds = _fresh(folder / f"{spec['top']}.gds")
    report_path = _fresh(folder / "drawn.json")
    spec_path.write_text(json.dumps(spec, indent=1))
    path = kit_lvs.search_path()
    klayout = shutil.which("klayout", path=path)
    if klayout is None:
        raise CompareError(f"klayout is not on PATH ({path})")

    # The kit's Python modules would otherwise leave their byte code inside the kit. Its
    # PCell library also writes and deletes fixed-name files in the temporary folder while
    # loading, so two KLayout runs sharing one folder can take each other's files away.
    temporary = folder / "tmp"
    temporary.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=path, KLAYOUT_PATH=str(_kit_klayout_folder()),
                       PYTHONPYCACHEPREFIX=str((folder / "pycache").resolve()), TMPDIR=str(temporary.resolve()))
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"spec={spec_path.resolve()}", "-rd",
               f"gds={gds.resolve()}", "-rd", f"report={report_path.resolve()}"]
    process = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace")
    output = folder / "klayout.out"
    output.write_text(process.stdout)
    if process.returncode != 0:
        last = process.stdout.strip().splitlines()[-1:] or ["no output"]
        raise CompareError(f"drawing the twins failed with exit {process.returncode}: {last[0]} (see {output})")
    if "Traceback" in process.stdout:
        raise CompareError(f"a kit PCell raised an error while drawing the twins (see {output})")
    if not gds.is_file() or not report_path.is_file():
        raise CompareError(f"drawing the twins wrote no {gds.name} or {report_path.name} (see {output})")
    return gds, check_drawn(spec, json.loads(report_path.read_text()))


def run_cell(name, ours, gds_folder, run_folder):
    start = time.monotonic()
    run_dir = Path(run_folder) / name
    try:
        if not ours:
            raise CompareError("our netlist has no kit device to compare")
        gds = Path(gds_folder) / f"{name}.gds"
        if not gds.is_file():
            raise CompareError(f"layout {gds} is missing")
        fingers = read_netlist(kit_lvs.extract(gds, name, run_dir / "fingers", simplify=False))

        # only MOS widths are taken from the default extraction, so a layout without MOS skips it
        combined = {}
        if any(element.model in MOS for subckt in fingers.values() for element in subckt.elements):
            combined = read_netlist(kit_lvs.extract(gds, name, run_dir / "layout"))
        found = layout_devices(combined, fingers, name)
        spec = twin_spec(f"{name}_twins", ours)
        twin_gds, problems = draw_twins(spec, run_dir / "twins")
        twin_netlist = read_netlist(kit_lvs.extract(twin_gds, spec["top"], run_dir / "twins" / "extracted"))
        twins, extra = twin_devices(twin_netlist, spec, {device.path: device.model for device in ours})
        lines, failures = compare(name, ours, found, twins, extra, problems)
    except (CompareError, kit_lvs.KitLvsError, OSError, ValueError) as error:
        lines, failures = [f"{name} FAIL: {error}"], 1
    return Report(name, lines, failures, time.monotonic() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each device of our cells with the kit's PCell.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/pcell_compare")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    makers = cells()
    unknown = [name for name in arguments.cells if name not in makers]
    if unknown:
        print(f"pcell_compare: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    names = arguments.cells or list(makers)

    # our netlists are built here, one at a time; only the KLayout runs go two at a time
    start = time.monotonic()
    devices, broken = {}, {}
    for name in names:
        try:
            devices[name] = flatten(makers[name]()[0])
        except (CompareError, ValueError) as error:
            broken[name] = Report(name, [f"{name} FAIL: {error}"], 1)

    def work(name):
        return broken.get(name) or run_cell(name, devices[name], arguments.gds, arguments.run)

    failed = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for report in pool.map(work, names):
            for line in report.lines:
                print(line)
            print(f"{report.cell}: {'PASS' if not report.failures else f'FAIL ({report.failures})'}"
                  f" in {report.seconds:.1f} s", flush=True)
            if report.failures:
                failed.append(report)
    # the failing lines again at the end, where a log's tail shows them
    for report in failed:
        for line in report.lines:
            if not line.endswith(" match"):
                print(f"failed: {line}")
    print(f"pcell_compare: {len(names)} cells in {time.monotonic() - start:.1f} s, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
